* ----------------------------------------------------------------------------
* headroom.sp : signal-path margins above Vdsat, band from {lb}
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

.control
op

* Selected band's source and drain nodes
if v(sel_s) > 0.5
  let source_p = v(inlb_p)
  let source_n = v(inlb_n)
else
  let source_p = v(inhb_p)
  let source_n = v(inhb_n)
end
let drain_p = v(xdut.outp)
let drain_n = v(xdut.outn)

* Replicas in fanif_bias of the selector's devices
* The extracted selector's devices are renumbered, so its sinks and CG devices
* are judged from labelled nets. The sink diode M22 is one sink finger at the
* sinks' gate and drain level, and the cascode M34 two CG fingers at the CG
* current density, so their Vdsat stand for those of a sink and a CG device.
let vdsat_sink = @m.xdut.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let vdsat_cg   = @m.xdut.xbias.xm34.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

* ----------------------------------------------------------------------------
* Signal-path devices
* ----------------------------------------------------------------------------
* One line a device: margin[n] = Vds - Vdsat in V, printed as margin_v_n.
* A PMOS line takes abs() of both terms. headroom_device is the n of the
* least margin. Slots left at 1e9 hold no device, and a twenty-first device
* needs a longer vector (ngspice crashes on a write past its end).
*    1  fanif_amp M1, pair, p side       6  fanif_amp M8, follower sink
*    2  fanif_amp M2, pair, n side       7  selector sink, p side
*    3  fanif_amp M3, tail, p side       8  selector sink, n side
*    4  fanif_amp M4, tail, n side       9  selector CG device, p side
*    5  fanif_amp M7, follower          10  selector CG device, n side
let margin = unitvec(21)*1e9
let margin[1]  = @m.xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[2]  = @m.xdut.xamp.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[3]  = @m.xdut.xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[4]  = @m.xdut.xamp.xm4.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm4.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[5]  = @m.xdut.xamp.xm7.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm7.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[6]  = @m.xdut.xamp.xm8.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xamp.xm8.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin[7]  = source_p - vdsat_sink
let margin[8]  = source_n - vdsat_sink
let margin[9]  = drain_p - source_p - vdsat_cg
let margin[10] = drain_n - source_n - vdsat_cg

* ----------------------------------------------------------------------------
* Least margin
* ----------------------------------------------------------------------------
let headroom_v = 1e9
let headroom_device = 0
let index = 1
while index < length(margin)
  if margin[index] < 1e8
    let value = margin[index]
    set number = $&index
    echo "margin_v_$number = $&value"
    if value < headroom_v
      let headroom_v = value
      let headroom_device = index
    end
  end
  let index = index + 1
end
if headroom_device > 0
  print headroom_v headroom_device
end
.endc
.end
