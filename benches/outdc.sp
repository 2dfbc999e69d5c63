* ----------------------------------------------------------------------------
* outdc.sp : output DC level, band from {lb}
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 lb=1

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

* A transient, so that the latch in fanif_ctrl starts from its input.
.save v(out) v(vdd)
.control
tran 1n 1u
meas tran out_dc_v avg v(out) from=0.8u to=1u
let top = v(vdd) - v(out)
meas tran out_top_v avg top from=0.8u to=1u
.endc
.end
