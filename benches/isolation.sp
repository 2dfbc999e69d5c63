* ----------------------------------------------------------------------------
* isolation.sp : production gain and isolation steps, stimulus on
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* The steps of fanif_seq, 1 us each, in its own order. Every step takes
* test_en low, sets sel_lb and raises test_en again, so the injector latches
* the band that sel_lb then holds: low-band gain, high-band gain, low-band
* isolation (latched on the low band, sel_lb falls 50 ns after test_en rises)
* and high-band isolation (latched on the high band, sel_lb rises).
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  pwl(0 {vddl} 1.05u {vddl} 1.051u 0 2.05u 0 2.051u {vddl} 2.15u {vddl} 2.151u 0 3.15u 0 3.151u {vddl})
rsel   sel_s   sel_lb   50
vten   ten_s   0  pwl(0 0 0.1u 0 0.101u {vddl} 1u {vddl} 1.001u 0 1.1u 0 1.101u {vddl} 2u {vddl} 2.001u 0 2.1u 0 2.101u {vddl} 3u {vddl} 3.001u 0 3.1u 0 3.101u {vddl})
rten   ten_s   test_en  50
vtin   tin_s   0  dc 0 sin(0 0.2 20e6)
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

.save v(out) v(xdut.enl) v(xdut.enh)
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 4u 0 0.25n
wrdata isolation v(out) v(xdut.enl) v(xdut.enh)
.endc
.end
