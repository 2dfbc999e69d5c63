* ----------------------------------------------------------------------------
* ac.sp : gain, gain step, flatness and off-channel rejection
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 gain=0

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  {vddl}
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  {gain*vddl}
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF sources, 100 ohm legs through 0.5 nF
* ----------------------------------------------------------------------------
vlbp  slbp 0  dc 0 ac 0.5
vlbn  slbn 0  dc 0 ac 0.5 180
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
vhbp  shbp 0  dc 0 ac 0.5
vhbn  shbn 0  dc 0 ac 0.5 180
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

.control
set wr_singlescale
set wr_vecnames

* The 14 dB setting runs first and keeps its figure names; the 20 dB figures
* carry 20 after their stem. Flatness takes the response at 10 and 100 MHz
* as well as every point between, since neither lies on the sweep's grid.
foreach setting 14 20
  if $setting = 20
    alterparam gain = 1
    reset
    set tag = 20
  else
    set tag = ""
  end

  foreach selected 1 0
    if $selected = 1
      set band = lb
      set other = hb
    else
      set band = hb
      set other = lb
      alter vsel dc=0
    end

* selected band driven
    alter v{$band}p acmag=0.5
    alter v{$band}n acmag=0.5
    alter v{$other}p acmag=0
    alter v{$other}n acmag=0
    ac dec 40 5e6 200e6
    wrdata response{$tag}_{$band} vdb(out)
    meas ac gain{$tag}_{$band}_db find vdb(out) at=50e6
    meas ac top{$tag}_{$band} max vdb(out) from=10e6 to=100e6
    meas ac bottom{$tag}_{$band} min vdb(out) from=10e6 to=100e6
    meas ac low{$tag}_{$band} find vdb(out) at=10e6
    meas ac high{$tag}_{$band} find vdb(out) at=100e6
    let gain = gain{$tag}_{$band}_db
    let top = max(top{$tag}_{$band}, max(low{$tag}_{$band}, high{$tag}_{$band}))
    let bottom = min(bottom{$tag}_{$band}, min(low{$tag}_{$band}, high{$tag}_{$band}))
    let flat = max(top - gain, gain - bottom)
    echo "flat{$tag}_{$band}_db = $&flat"
    set gain_now = $&gain
    set gain{$setting}_{$band} = $&gain

* other band driven
    alter v{$band}p acmag=0
    alter v{$band}n acmag=0
    alter v{$other}p acmag=0.5
    alter v{$other}n acmag=0.5
    ac lin 3 49e6 51e6
    meas ac leak{$tag}_{$band} find vdb(out) at=50e6
    let rejection = $gain_now - leak{$tag}_{$band}
    echo "rej{$tag}_{$band}_db = $&rejection"
  end
end

* step between the settings
let step = $gain20_lb - $gain14_lb
echo "step_lb_db = $&step"
let step = $gain20_hb - $gain14_hb
echo "step_hb_db = $&step"
.endc
.end
