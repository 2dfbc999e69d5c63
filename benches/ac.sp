* ----------------------------------------------------------------------------
* ac.sp : gain, flatness and off-channel rejection
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8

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
* low band selected
alter vhbp acmag=0
alter vhbn acmag=0
ac dec 40 5e6 200e6
wrdata response_lb vdb(out)
meas ac gain_lb_db find vdb(out) at=50e6
meas ac top_lb max vdb(out) from=10e6 to=100e6
meas ac bottom_lb min vdb(out) from=10e6 to=100e6
let flat_lb_db = top_lb - gain_lb_db
if (gain_lb_db - bottom_lb) > flat_lb_db
  let flat_lb_db = gain_lb_db - bottom_lb
end
print flat_lb_db
set gain_lb = $&gain_lb_db
alter vlbp acmag=0
alter vlbn acmag=0
alter vhbp acmag=0.5
alter vhbn acmag=0.5
ac lin 3 49e6 51e6
meas ac leak_lb find vdb(out) at=50e6
let rej_lb_db = $gain_lb - leak_lb
print rej_lb_db

* high band selected
alter vsel dc=0
alter vlbp acmag=0
alter vlbn acmag=0
ac dec 40 5e6 200e6
wrdata response_hb vdb(out)
meas ac gain_hb_db find vdb(out) at=50e6
meas ac top_hb max vdb(out) from=10e6 to=100e6
meas ac bottom_hb min vdb(out) from=10e6 to=100e6
let flat_hb_db = top_hb - gain_hb_db
if (gain_hb_db - bottom_hb) > flat_hb_db
  let flat_hb_db = gain_hb_db - bottom_hb
end
print flat_hb_db
set gain_hb = $&gain_hb_db
alter vhbp acmag=0
alter vhbn acmag=0
alter vlbp acmag=0.5
alter vlbn acmag=0.5
ac lin 3 49e6 51e6
meas ac leak_hb find vdb(out) at=50e6
let rej_hb_db = $gain_hb - leak_hb
print rej_hb_db
.endc
.end
