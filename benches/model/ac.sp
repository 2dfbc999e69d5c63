* ----------------------------------------------------------------------------
* ac.sp : model bench, response and leakage of each band
* ----------------------------------------------------------------------------
.include dut.spice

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
vgh    gh_s    0  0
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
vhbp  shbp 0  dc 0 ac 0
vhbn  shbn 0  dc 0 ac 0 180
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

* Each band: the output level at the operating point, then in each gain
* setting the response from 1 to 500 MHz, the gain at exactly 50 MHz (middle
* row of a three-point run) and the other band's input leaking through at
* 50 MHz.
.control
set wr_singlescale
set wr_vecnames
let logic = @vddl[dc]
foreach band 1 0
  if $band = 1
    set name = lb
  else
    set name = hb
    alter vsel dc=0
  end
  op
  let level = v(out)
  echo "out_dc_$name = $&level" >> ac_values.txt

  foreach setting 14 20
    if $setting = 20
      set run = "20_$name"
      alter vgh dc=$&logic
    else
      set run = "_$name"
    end
    alter vlbp acmag=$band/2
    alter vlbn acmag=$band/2
    alter vhbp acmag=(1-$band)/2
    alter vhbn acmag=(1-$band)/2
    ac dec 40 1e6 500e6
    wrdata response$run vr(out) vi(out)
    ac lin 3 49e6 51e6
    wrdata gain$run vr(out) vi(out)

    alter vlbp acmag=(1-$band)/2
    alter vlbn acmag=(1-$band)/2
    alter vhbp acmag=$band/2
    alter vhbn acmag=$band/2
    ac lin 3 49e6 51e6
    wrdata leak$run vr(out) vi(out)
  end
  alter vgh dc=0
end
.endc
.end
