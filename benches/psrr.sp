* ----------------------------------------------------------------------------
* psrr.sp : vdd-to-out gain, each band
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* The 1 V of AC rides on vdd alone. ibias hangs from vdd as in the other
* benches, but its source is ideal, so no ripple current reaches the core
* through it. A real reference with finite output impedance would add that
* path on the board.
vdd    vdd     0  dc {vdd} ac 1
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  {vddl}
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  0
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF inputs terminated, 100 ohm legs through 0.5 nF
* ----------------------------------------------------------------------------
rlbp  0 clbp 100
rlbn  0 clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
rhbp  0 chbp 100
rhbn  0 chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

* The sum of each band's measures is never printed. It uses every one of
* them, so a measure that finds nothing voids the run instead of keeping an
* old value.
.save v(out)
.control
set wr_singlescale
set wr_vecnames

* low band selected
ac dec 20 0.5e6 200e6
wrdata psrr_lb vdb(out)
meas ac psrr_lb_1m_db  find vdb(out) at=1e6
meas ac psrr_lb_10m_db find vdb(out) at=10e6
meas ac psrr_lb_50m_db find vdb(out) at=50e6
let found_lb = psrr_lb_1m_db + psrr_lb_10m_db + psrr_lb_50m_db

* high band selected
alter vsel dc=0
ac dec 20 0.5e6 200e6
wrdata psrr_hb vdb(out)
meas ac psrr_hb_1m_db  find vdb(out) at=1e6
meas ac psrr_hb_10m_db find vdb(out) at=10e6
meas ac psrr_hb_50m_db find vdb(out) at=50e6
let found_hb = psrr_hb_1m_db + psrr_hb_10m_db + psrr_hb_50m_db
.endc
.end
