* ----------------------------------------------------------------------------
* swing.sp : output swing at 1 dB compression, 20 MHz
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

.save v(out)
.control
set wr_singlescale
set wr_vecnames
ac lin 3 19e6 21e6
meas ac gain_20m find vm(out) at=20e6
set gain = $&gain_20m
echo "gain = $gain" > steps.txt

* Bisection on the source amplitude between 0.25 and 4 Vpp of linear output.
* The loop state is kept in shell variables because every analysis opens a new
* plot. The in-loop estimate steers the search and the post script judges it.
let bound = 0.125/$gain
set low = $&bound
let bound = 2/$gain
set high = $&bound
set step = 0
repeat 7
  let next = $step + 1
  set step = $&next
  let amplitude = sqrt($low*$high)
  set amplitude = $&amplitude
  alterparam vamp = $amplitude
  reset
  tran 0.25n 1.5u 0 0.25n
  let vc = v(out)*cos(2*pi*20e6*time)
  let vs = v(out)*sin(2*pi*20e6*time)
  meas tran ci integ vc from=1.3u to=1.5u
  meas tran si integ vs from=1.3u to=1.5u
  let compression = 20*log10(sqrt(ci^2 + si^2)/100e-9/($gain*$amplitude))
  echo "amplitude_$step = $amplitude" >> steps.txt
  wrdata wave_$step v(out)
  if compression < -1
    set high = $amplitude
  else
    set low = $amplitude
  end
end
.endc
.end
