* ----------------------------------------------------------------------------
* mirror.sp : sink mirror ratio and the vbn loop
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param lbsel=1 ramp=0

* ----------------------------------------------------------------------------
* Supplies, bias and band
* ----------------------------------------------------------------------------
* With ramp = 1 the supply and the bias current rise from zero over 1 us.
* The selector takes its supply through vsink. The selected pair's two sinks
* carry all of that current, so nothing inside the selector is probed and the
* bench runs unchanged on its extracted layout.
vdd    vdd     0       pwl(0 {(1-ramp)*vdd} 0.2u {(1-ramp)*vdd} 1.2u {vdd})
vsink  vdd     selvdd  0
iibias vdd     ibias   pwl(0 {(1-ramp)*20u} 0.2u {(1-ramp)*20u} 1.2u 20u)
vlb    lb      0       {lbsel*vdd}
vlbb   lbb     0       {(1-lbsel)*vdd}

* A 1 uA step into vbn, with a unit AC current for its impedance
itest  0       vbn     dc 0 ac 1 pwl(0 0 200n 0 201n {(1-ramp)*1u})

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

xbias vdd    0 ibias vbn vcg vsrc vtail vfol                              fanif_bias
xsel  selvdd 0 inlb_p inlb_n inhb_p inhb_n outp outn vcg vbn vsrc lb lbb  fanif_selector

.control
* ----------------------------------------------------------------------------
* Ratio, low band
* ----------------------------------------------------------------------------
op
let idiode_lb_ua = @m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let isink_lb_ma  = i(vsink)/2*1000
let ratio_lb     = isink_lb_ma*1000/idiode_lb_ua
let vds_sink_lb  = v(inlb_p)
let vds_diode_lb = v(xbias.ndiode)
print idiode_lb_ua isink_lb_ma ratio_lb vds_sink_lb vds_diode_lb

* ----------------------------------------------------------------------------
* vbn loop, low band
* ----------------------------------------------------------------------------
* The loop closes inside fanif_bias, so it is judged from outside: the
* impedance of vbn must not rise above its low-frequency value, and a current
* step must settle without overshoot.
ac dec 20 1e3 1e9
let zbn = db(v(vbn))
let vbn_peak_db = maximum(zbn) - zbn[0]
print vbn_peak_db

tran 0.5n 1u
meas tran vbn_before find v(vbn) at=199n
meas tran vbn_after  find v(vbn) at=1u
meas tran vbn_top    max  v(vbn) from=200n to=1u
let vbn_overshoot_pct = (vbn_top - vbn_after)/(vbn_after - vbn_before)*100
let vbn_step_mv       = (vbn_after - vbn_before)*1000
print vbn_overshoot_pct vbn_step_mv

* ----------------------------------------------------------------------------
* Ratio, high band
* ----------------------------------------------------------------------------
alterparam lbsel = 0
reset
op
let idiode_hb_ua = @m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let isink_hb_ma  = i(vsink)/2*1000
let ratio_hb     = isink_hb_ma*1000/idiode_hb_ua
let vds_sink_hb  = v(inhb_p)
print idiode_hb_ua isink_hb_ma ratio_hb vds_sink_hb
set idiode_op = $&idiode_hb_ua

* ----------------------------------------------------------------------------
* Start-up from zero, low band
* ----------------------------------------------------------------------------
alterparam lbsel = 1
alterparam ramp = 1
reset
save i(vsink) @m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 6u 0 1n uic
let idiode_start = @m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let isink_start  = i(vsink)/2*1000
meas tran idiode_end_ua find idiode_start at=6u
meas tran isink_end_ma  find isink_start  at=6u
meas tran isink_peak_ma max  isink_start
let start_pct = idiode_end_ua/$idiode_op*100
let ratio_start = isink_end_ma*1000/idiode_end_ua
print start_pct ratio_start
.endc
.end
