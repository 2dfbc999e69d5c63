* ----------------------------------------------------------------------------
* loop.sp : loops bench, gain of one broken bias loop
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

* The copy of fanif_bias in dut.spice drives the broken gate, loop_gate, from
* its own AC source and copies the net that the gate came from to
* loop_return, so this deck serves every loop.
.save v(xdut.xbias.loop_gate) v(xdut.xbias.loop_return)
.control
set wr_singlescale
set wr_vecnames
foreach band 1 0
  if $band = 1
    set name = lb
  else
    set name = hb
    alter vsel dc=0
  end
  op
  let gate = v(xdut.xbias.loop_gate)
  let return = v(xdut.xbias.loop_return)
  echo "gate_dc_$name = $&gate" >> loop_values.txt
  echo "return_dc_$name = $&return" >> loop_values.txt

  ac dec 40 1 10e9
  wrdata loop_$name vr(xdut.xbias.loop_gate) vi(xdut.xbias.loop_gate) vr(xdut.xbias.loop_return) vi(xdut.xbias.loop_return)
end
.endc
.end
