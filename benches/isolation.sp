* ----------------------------------------------------------------------------
* isolation.sp : production gain and isolation steps, stimulus on
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* The steps of the tester, 1 us each: low-band gain (test_en rises with
* sel_lb high and latches the low-band injector), low-band isolation (sel_lb
* falls, test_en stays high), high-band gain (test_en falls and rises again
* with sel_lb low), high-band isolation (sel_lb rises).
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  pwl(0 {vddl} 1.1u {vddl} 1.101u 0 3.1u 0 3.101u {vddl})
rsel   sel_s   sel_lb   50
vten   ten_s   0  pwl(0 0 0.1u 0 0.101u {vddl} 2.1u {vddl} 2.101u 0 2.15u 0 2.151u {vddl})
rten   ten_s   test_en  50
vtin   tin_s   0  dc 0 sin(0 0.2 20e6)
rtin   tin_s   test_in  50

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

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in ibias out fanif
rload out 0 1k
cload out 0 3p

.save v(out) v(xdut.enl) v(xdut.enh)
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 4.1u 0 0.25n
wrdata isolation v(out) v(xdut.enl) v(xdut.enh)
.endc
.end
