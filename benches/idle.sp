* ----------------------------------------------------------------------------
* idle.sp : supply current in either band
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param vddl=1.8 gain=0

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
* The bias current comes from its own bench supply, so that it is not counted
* as supply current. The band changes at 2 us.
vdd    vdd     0  {vdd}
vddl   vddl    0  {vddl}
vbias  bsup    0  {vdd}
iibias bsup    ibias  20u
vsel   sel_s   0  pwl(0 {vddl} 2u {vddl} 2.001u 0)
rsel   sel_s   sel_lb   50
vten   ten_s   0  0
rten   ten_s   test_en  50
vtin   tin_s   0  0
rtin   tin_s   test_in  50
vgh    gh_s    0  {gain*vddl}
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

.save i(vdd) i(vddl)
.control
tran 1n 4u
let supply = -(i(vdd) + i(vddl))*1000
meas tran idd_lb_ma avg supply from=1.5u to=2u
meas tran idd_hb_ma avg supply from=3.5u to=4u
let idd_ma = idd_lb_ma
if idd_hb_ma > idd_lb_ma
  let idd_ma = idd_hb_ma
end
print idd_ma
.endc
.end
