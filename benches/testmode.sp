* ----------------------------------------------------------------------------
* testmode.sp : test-mode gain against mission-mode gain at 20 MHz
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 band=1 fix=0 inj=0 other=0 gain=0

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* The latch in fanif_ctrl takes the band while test_en is low, so every run
* that needs test mode is a transient that raises test_en after the band is
* set, as the tester does. An operating point with test_en high has two
* solutions.
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
iibias vdd     ibias  20u
vsel   sel_s   0  {band*vddl}
rsel   sel_s   sel_lb   50
vten   ten_s   0  pwl(0 0 1u 0 1.001u {vddl})
rten   ten_s   test_en  50
vtin   tin_s   0  dc 0 sin(0 0.2 20e6 1u)
rtin   tin_s   test_in  50
vgh    gh_s    0  {gain*vddl}
rgh    gh_s    gain_hi  50

* ----------------------------------------------------------------------------
* IF sources, 100 ohm legs through 0.5 nF, 20 mV until test_en rises
* ----------------------------------------------------------------------------
blbp  slbp 0  v = {band*0.01}*sin(2*pi*20e6*time)*(time < 1u ? 1 : 0)
blbn  slbn 0  v = {-band*0.01}*sin(2*pi*20e6*time)*(time < 1u ? 1 : 0)
rlbp  slbp clbp 100
rlbn  slbn clbn 100
clbp  clbp inlb_p 0.5n
clbn  clbn inlb_n 0.5n
bhbp  shbp 0  v = {(1-band)*0.01}*sin(2*pi*20e6*time)*(time < 1u ? 1 : 0)
bhbn  shbn 0  v = {-(1-band)*0.01}*sin(2*pi*20e6*time)*(time < 1u ? 1 : 0)
rhbp  shbp chbp 100
rhbn  shbn chbn 100
chbp  chbp inhb_p 0.5n
chbn  chbn inhb_n 0.5n

xdut vdd vddl 0 inlb_p inlb_n inhb_p inhb_n sel_lb test_en test_in gain_hi ibias out fanif
rload out 0 1k
cload out 0 3p

* ----------------------------------------------------------------------------
* Fixture for the common-mode term: copies of one injector path (resistors
* and MIM) into either leg of the selected band, used in mission mode with the
* real injector open. The copy on the n leg stands for the injector.
* ----------------------------------------------------------------------------
vfixi fixi_s 0 dc 0 ac {inj}
xi1   fixi_s i1 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xi2   i1     i2 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xi3   i2     i3 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xic   i3     inj_c  sky130_fd_pr__cap_mim_m3_1 W=23 L=23
rilb  inj_c  inlb_n {1e-3+(1-fix*band)*1e12}
rihb  inj_c  inhb_n {1e-3+(1-fix*(1-band))*1e12}
vfixo fixo_s 0 dc 0 ac {other}
xo1   fixo_s o1 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xo2   o1     o2 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xo3   o2     o3 vdd sky130_fd_pr__res_high_po W=2 L=12.1
xoc   o3     other_c  sky130_fd_pr__cap_mim_m3_1 W=23 L=23
rolb  other_c inlb_p {1e-3+(1-fix*band)*1e12}
rohb  other_c inhb_p {1e-3+(1-fix*(1-band))*1e12}

* The selector is probed only through nets labelled in its layout: the two
* common-gate lines and the pair sources.
.save v(out) v(test_in) v(tin_s) v(xdut.enl) v(xdut.enh) v(xdut.xsel.gcl) v(xdut.xsel.gch) v(inlb_p) v(inlb_n) v(inhb_p) v(inhb_n)

.control
set wr_singlescale
set wr_vecnames
foreach band 1 0
  if $band = 1
    set name = lb
  else
    set name = hb
  end

* error terms in mission mode, with the fixtures
  alterparam band = $band
  alterparam fix = 1
  alterparam inj = 1
  alterparam other = 0
  reset
  ac lin 3 19e6 21e6
  meas ac i_re find vr(out) at=20e6
  meas ac i_im find vi(out) at=20e6
  set i_re = $&i_re
  set i_im = $&i_im
  alterparam inj = 0
  alterparam other = 1
  reset
  ac lin 3 19e6 21e6
  meas ac o_re find vr(out) at=20e6
  meas ac o_im find vi(out) at=20e6
  set o_re = $&o_re
  set o_im = $&o_im
  let one_leg = sqrt(($i_re)^2 + ($i_im)^2)
  let balanced = sqrt(($i_re - $o_re)^2 + ($i_im - $o_im)^2)/2
  let cm_term = 20*log10(one_leg/balanced)
  echo "cm_term_db_$name = $&cm_term"

* mission then test mode, one transient
  alterparam fix = 0
  alterparam inj = 0
  alterparam other = 0
  reset
  tran 0.25n 2u 0 0.25n
  wrdata testmode_$name v(out) v(test_in) v(tin_s) v(xdut.enl) v(xdut.enh) v(xdut.xsel.gcl) v(xdut.xsel.gch) v(inlb_p) v(inlb_n) v(inhb_p) v(inhb_n)
  destroy all
end
.endc
.end
