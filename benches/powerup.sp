* ----------------------------------------------------------------------------
* powerup.sp : power-up into the low band, either supply first
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 first=0

* ----------------------------------------------------------------------------
* Supplies ramp over 1 us. With first = 0 vdd ramps from 0.2 us and vddl from
* 1.5 us, with first = 1 the other way round. The bias current and the
* controls follow their supplies. sel_lb falls at 8 us, the first band change
* after power-up.
* ----------------------------------------------------------------------------
vdd    vdd     0  pwl(0 0 {0.2u+first*1.3u} 0 {1.2u+first*1.3u} {vdd})
vddl   vddl    0  pwl(0 0 {1.5u-first*1.3u} 0 {2.5u-first*1.3u} {vddl})
iibias vdd     ibias  pwl(0 0 {0.2u+first*1.3u} 0 {1.2u+first*1.3u} 20u)
bsel   sel_s   0  v = v(vddl)*(1 - min(max((time - 8u)/1n, 0), 1))
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50

* ----------------------------------------------------------------------------
* IF tones, 20 mV differential: low band 20 MHz, high band 30 MHz
* ----------------------------------------------------------------------------
vlbp  slbp 0  sin(0 0.01 20e6)
vlbn  slbn 0  sin(0 -0.01 20e6)
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  sin(0 0.01 30e6)
vhbn  shbn 0  sin(0 -0.01 30e6)
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in ibias out fanif
rload out 0 1k
cload out 0 3p

.save v(out) v(vdd) v(vddl) v(sel_lb)
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 10u 0 0.25n uic
wrdata powerup_vdd_first v(out) v(vdd) v(vddl) v(sel_lb)
alterparam first = 1
reset
tran 0.25n 10u 0 0.25n uic
wrdata powerup_vddl_first v(out) v(vdd) v(vddl) v(sel_lb)
.endc
.end
