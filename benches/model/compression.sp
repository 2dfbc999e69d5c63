* ----------------------------------------------------------------------------
* compression.sp : model bench, 20 MHz tone in twelve steps
* ----------------------------------------------------------------------------
.include dut.spice
.param lb=1

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  {lb*vddl}
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  0
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF source on the selected band, 100 ohm legs through 0.5 nF
* ----------------------------------------------------------------------------
* The differential source steps every 0.3 us, at a zero crossing of the tone,
* from 20 to 420 mV peak, about 0.1 to 2.1 V peak of linear output.
.func level(t) pwl(t, 0,0.02, 0.3u,0.02, 0.301u,0.04, 0.6u,0.04, 0.601u,0.06, 0.9u,0.06,
+ 0.901u,0.084, 1.2u,0.084, 1.201u,0.11, 1.5u,0.11, 1.501u,0.14, 1.8u,0.14, 1.801u,0.17,
+ 2.1u,0.17, 2.101u,0.2, 2.4u,0.2, 2.401u,0.24, 2.7u,0.24, 2.701u,0.29, 3.0u,0.29,
+ 3.001u,0.35, 3.3u,0.35, 3.301u,0.42, 3.6u,0.42)
blbp  slbp 0  v = {lb/2}*level(time)*sin(2*pi*20e6*time)
blbn  slbn 0  v = {-lb/2}*level(time)*sin(2*pi*20e6*time)
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
bhbp  shbp 0  v = {(1-lb)/2}*level(time)*sin(2*pi*20e6*time)
bhbn  shbn 0  v = {-(1-lb)/2}*level(time)*sin(2*pi*20e6*time)
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

.save v(out) v(slbp) v(slbn) v(shbp) v(shbn)
.control
set wr_singlescale
set wr_vecnames
tran 1n 3.6u 0 1n
wrdata compression_lb v(out) v(slbp) v(slbn)
alterparam lb = 0
reset
tran 1n 3.6u 0 1n
wrdata compression_hb v(out) v(shbp) v(shbn)
.endc
.end
