* ----------------------------------------------------------------------------
* steps.sp : model bench, open injector, test mode and isolation
* ----------------------------------------------------------------------------
.include dut.spice

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* Seven steps with a 20 MHz tone on test_in throughout: open injector with
* the low band selected, low-band test mode (test_en rises at 0.8 us and
* latches the low band), low-band isolation (sel_lb falls at 1.6 us),
* high-band test mode (test_en falls at 2.4 us and rises at 2.45 us with
* sel_lb low) and high-band isolation (sel_lb rises at 3.25 us), all at
* 14 dB. gain_hi then rises with test_en low at 4.05 us for low-band test
* mode at 20 dB (test_en rises at 4.1 us) and high-band test mode at 20 dB
* (test_en falls at 4.9 us, sel_lb falls at 4.92 us, test_en rises at
* 4.95 us).
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  pwl(0 {vddl} 1.6u {vddl} 1.601u 0 3.25u 0 3.251u {vddl} 4.92u {vddl} 4.921u 0)
rsel   sel_s   sel_lb   50
vten   ten_s   0  pwl(0 0 0.8u 0 0.801u {vddl} 2.4u {vddl} 2.401u 0 2.45u 0 2.451u {vddl}
+                      4.05u {vddl} 4.051u 0 4.1u 0 4.101u {vddl} 4.9u {vddl} 4.901u 0 4.95u 0 4.951u {vddl})
rten   ten_s   test_en  50
vtin   tin_s   0  dc 0 sin(0 0.2 20e6)
rtin   tin_s   test_in  50
vgh    gh_s    0  pwl(0 0 4.05u 0 4.051u {vddl})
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

.save v(out) v(test_in) v(sel_lb) v(test_en) v(gain_hi)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 5.75u 0 0.5n
wrdata steps v(out) v(test_in) v(sel_lb) v(test_en) v(gain_hi)
.endc
.end
