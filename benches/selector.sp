* ----------------------------------------------------------------------------
* selector.sp : gain and off-channel rejection of the selector alone
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, bias and band select
* ----------------------------------------------------------------------------
* vcg and vsrc are the levels of fanif_bias at tt (operating point of the
* whole circuit, extracted selector). vbn comes from a diode of one sink
* finger carrying 95 uA, as in fanif_bias, so that every corner runs near the
* 0.95 mA that the whole circuit sets at tt.
vdd   vdd   0    {vdd}
vcg   vcg   0    1.696
vsrc  vsrc  0    0.581
ibn   vdd   vbn  95u
xbn   vbn   vbn  0  0  sky130_fd_pr__nfet_g5v0d10v5 L=1 W=15 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.0193 nrs=0.0193
vlb   lb    0    {vdd}
vlbb  lbb   0    0

* ----------------------------------------------------------------------------
* IF sources, 100 ohm legs through 0.5 nF
* ----------------------------------------------------------------------------
vlbp  slbp  0  dc 0 ac 0.5
vlbn  slbn  0  dc 0 ac 0.5 180
rlbp  slbp  clbp  100
rlbn  slbn  clbn  100
clbp  clbp  inlb_p  0.5n
clbn  clbn  inlb_n  0.5n
vhbp  shbp  0  dc 0 ac 0
vhbn  shbn  0  dc 0 ac 0 180
rhbp  shbp  chbp  100
rhbn  shbn  chbn  100
chbp  chbp  inhb_p  0.5n
chbn  chbn  inhb_n  0.5n

* ----------------------------------------------------------------------------
* Selector and the degenerated pair's input as its load
* ----------------------------------------------------------------------------
xdut  vdd 0 inlb_p inlb_n inhb_p inhb_n outp outn vcg vbn vsrc lb lbb  fanif_selector
coutp outp 0 0.2p
coutn outn 0 0.2p

.control
save vdd outp outn
op
let supply = v(vdd)
set supply = $&supply

* low band selected, each band driven in turn
ac lin 1 50e6 50e6
let gain_lb_db = db(v(outp) - v(outn))
print gain_lb_db
set gain_lb = $&gain_lb_db
alter vlbp acmag=0
alter vlbn acmag=0
alter vhbp acmag=0.5
alter vhbn acmag=0.5
ac lin 1 50e6 50e6
let rej_lb_db = $gain_lb - db(v(outp) - v(outn))
print rej_lb_db
set rej_lb = $&rej_lb_db

* high band selected
alter vlb dc=0
alter vlbb dc=$supply
alter vlbp acmag=0
alter vlbn acmag=0
alter vhbp acmag=0.5
alter vhbn acmag=0.5
ac lin 1 50e6 50e6
let gain_hb_db = db(v(outp) - v(outn))
print gain_hb_db
set gain_hb = $&gain_hb_db
alter vhbp acmag=0
alter vhbn acmag=0
alter vlbp acmag=0.5
alter vlbn acmag=0.5
ac lin 1 50e6 50e6
let rej_hb_db = $gain_hb - db(v(outp) - v(outn))
print rej_hb_db

* worse band
let rej_db = $rej_lb
if rej_hb_db < rej_db
  let rej_db = rej_hb_db
end
print rej_db
.endc
.end
