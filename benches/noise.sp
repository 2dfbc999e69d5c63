* ----------------------------------------------------------------------------
* noise.sp : input-referred noise at 50 MHz, amplifier alone
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 gain=0

* ----------------------------------------------------------------------------
* Supplies, bias and controls, all bench resistors noiseless
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  {vddl}
rsel   sel_s   sel_lb   50 noisy=0
vten   ten_s   0  0
rten   ten_s   test_en  50 noisy=0
vtin   tin_s   0  0
rtin   tin_s   test_in  50 noisy=0
vgh    gh_s    0  {gain*vddl}
rgh    gh_s    gain_hi  50 noisy=0

* ----------------------------------------------------------------------------
* IF sources: one source a band, its mirror on the other leg
* ----------------------------------------------------------------------------
vlbp  slbp 0  dc 0 ac 1
elbn  slbn 0  slbp 0 -1
rlbp  slbp clbp 100 noisy=0
rlbn  slbn clbn 100 noisy=0
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  dc 0 ac 1
ehbn  shbn 0  shbp 0 -1
rhbp  shbp chbp 100 noisy=0
rhbn  shbn chbn 100 noisy=0
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k noisy=0
cload out 0 3p

* Every contributor is printed in V^2/Hz at the output, and the post script
* refuses a negative or undefined one before it reports the figures. The
* input-referred density is doubled, because each source drives half of the
* differential voltage. The sweeps feed the datasheet's noise plot. The 20 dB
* setting follows in the same run, with the gain switch fully on.
.control
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(out) vlbp lin 1 50e6 50e6 1
print all > contributors_lb.txt
noise v(out) vlbp dec 10 5e6 500e6
setplot previous
wrdata spectrum_lb inoise_spectrum
alter vsel dc=0
noise v(out) vhbp lin 1 50e6 50e6 1
print all > contributors_hb.txt
noise v(out) vhbp dec 10 5e6 500e6
setplot previous
wrdata spectrum_hb inoise_spectrum

* 20 dB setting
alterparam gain = 1
reset
noise v(out) vlbp lin 1 50e6 50e6 1
print all > contributors20_lb.txt
noise v(out) vlbp dec 10 5e6 500e6
setplot previous
wrdata spectrum20_lb inoise_spectrum
alter vsel dc=0
noise v(out) vhbp lin 1 50e6 50e6 1
print all > contributors20_hb.txt
noise v(out) vhbp dec 10 5e6 500e6
setplot previous
wrdata spectrum20_hb inoise_spectrum
.endc
.end
