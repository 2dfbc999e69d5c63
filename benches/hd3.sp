* ----------------------------------------------------------------------------
* hd3.sp : third harmonic at 1 Vpp out, 20 MHz
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 lb=1 vamp=0 gain=0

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
vgh    gh_s    0  {gain*vddl}
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF sources on the selected band, 100 ohm legs through 0.5 nF
* ----------------------------------------------------------------------------
vlbp  slbp 0  dc 0 ac {lb/2}      sin(0 {lb*vamp/2} 20e6)
vlbn  slbn 0  dc 0 ac {lb/2} 180  sin(0 {-lb*vamp/2} 20e6)
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  dc 0 ac {(1-lb)/2}      sin(0 {(1-lb)*vamp/2} 20e6)
vhbn  shbn 0  dc 0 ac {(1-lb)/2} 180  sin(0 {-(1-lb)*vamp/2} 20e6)
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

* The common-gate drains and the pair's output drain are saved too, so that
* each stage's share of the third harmonic is printed beside the output's.
.save v(out) v(xdut.outp) v(xdut.outn) v(xdut.xamp.dn)
.control
set wr_singlescale
set wr_vecnames
ac lin 3 19e6 21e6
meas ac gain_20m find vm(out) at=20e6

* Source amplitude for 1 Vpp of linear output
let amplitude = 0.5/gain_20m
set amplitude = $&amplitude
alterparam vamp = $amplitude
reset
tran 0.1n 1.5u 0 0.1n
wrdata wave v(out) v(xdut.outp) v(xdut.outn) v(xdut.xamp.dn)
.endc
.end
