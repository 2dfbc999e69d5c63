* ----------------------------------------------------------------------------
* powerup.sp : power-up into the low band, either supply first
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 first=0 hb=0

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* Supplies ramp over 1 us. With first = 0 vdd ramps from 0.2 us and vddl from
* 1.5 us, with first = 1 the other way round. The bias current and the
* controls follow their supplies. sel_lb falls at 8 us, the first band change
* after power-up. The dc values serve the AC runs that predict each band's
* tone at this corner and supply.
vdd    vdd     0  dc {vdd} pwl(0 0 {0.2u+first*1.3u} 0 {1.2u+first*1.3u} {vdd})
vddl   vddl    0  dc {vddl} pwl(0 0 {1.5u-first*1.3u} 0 {2.5u-first*1.3u} {vddl})
iibias vdd     ibias  dc 20u pwl(0 0 {0.2u+first*1.3u} 0 {1.2u+first*1.3u} 20u)
bsel   sel_s   0  v = v(vddl)*(1 - {hb})*(1 - min(max((time - 8u)/1n, 0), 1))
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  0
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF tones, 20 mV differential: low band 20 MHz, high band 30 MHz
* ----------------------------------------------------------------------------
vlbp  slbp 0  sin(0 0.01 20e6) ac {0.01*(1-hb)}
vlbn  slbn 0  sin(0 -0.01 20e6) ac {0.01*(1-hb)} 180
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  sin(0 0.01 30e6) ac {0.01*hb}
vhbn  shbn 0  sin(0 -0.01 30e6) ac {0.01*hb} 180
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

.save v(out) v(vdd) v(vddl) v(sel_lb) @m.xdut.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]
.control
set wr_singlescale
set wr_vecnames

* core current at the operating point, predicted tones
op
let core_op_ua = 1e6*@m.xdut.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]
print core_op_ua > powerup_core_op.txt
ac lin 1 20e6 20e6
let predicted_lb = mag(v(out))
print predicted_lb > powerup_predicted_lb.txt
alterparam hb = 1
reset
ac lin 1 30e6 30e6
let predicted_hb = mag(v(out))
print predicted_hb > powerup_predicted_hb.txt
alterparam hb = 0
reset

* both supply orders from zero
tran 0.25n 10u 0 0.25n uic
wrdata powerup_vdd_first v(out) v(vdd) v(vddl) v(sel_lb) @m.xdut.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]
alterparam first = 1
reset
tran 0.25n 10u 0 0.25n uic
wrdata powerup_vddl_first v(out) v(vdd) v(vddl) v(sel_lb) @m.xdut.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
