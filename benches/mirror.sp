* ----------------------------------------------------------------------------
* mirror.sp : sink mirror ratio, bias headroom and the line loops
* ----------------------------------------------------------------------------
.include ../netlist/fanif.spice
.param lbsel=1 ramp=0 acvcg=0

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

* 1 uA steps into vbn and then vcg, with a unit AC current into one of them
* for its impedance
itest  0       vbn     dc 0 ac {1-acvcg} pwl(0 0 200n 0 201n {(1-ramp)*1u})
itestg 0       vcg     dc 0 ac {acvcg}   pwl(0 0 1.2u 0 1.201u {(1-ramp)*1u})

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
* Headroom of the bias devices, low band
* ----------------------------------------------------------------------------
* Vds less Vdsat of every core, mirror and buffer device, as magnitudes. The
* start-up devices M17 to M19 are off in steady state and are left out.
let margin_m1_v    = abs(@m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m2_v    = abs(@m.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m3_v    = abs(@m.xbias.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m4_v    = abs(@m.xbias.xm4.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m5_v    = abs(@m.xbias.xm5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m6_v    = abs(@m.xbias.xm6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm6.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m7_v    = abs(@m.xbias.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m8_v    = abs(@m.xbias.xm8.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm8.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m9_v    = abs(@m.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm9.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m10_v   = abs(@m.xbias.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m11_v   = abs(@m.xbias.xm11.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm11.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m12_v   = abs(@m.xbias.xm12.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm12.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m13_v   = abs(@m.xbias.xm13.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm13.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m14_v   = abs(@m.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm14.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m15_v   = abs(@m.xbias.xm15.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm15.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m16_v   = abs(@m.xbias.xm16.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm16.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m20_v   = abs(@m.xbias.xm20.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm20.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m21_v   = abs(@m.xbias.xm21.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm21.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m22_v   = abs(@m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm22.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m23_v   = abs(@m.xbias.xm23.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm23.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m24_v   = abs(@m.xbias.xm24.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm24.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m25_v   = abs(@m.xbias.xm25.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm25.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m26_v   = abs(@m.xbias.xm26.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm26.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m27_v   = abs(@m.xbias.xm27.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm27.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m28_v   = abs(@m.xbias.xm28.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm28.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m29_v   = abs(@m.xbias.xm29.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm29.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m30_v   = abs(@m.xbias.xm30.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm30.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m31_v   = abs(@m.xbias.xm31.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm31.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m32_v   = abs(@m.xbias.xm32.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm32.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m33_v   = abs(@m.xbias.xm33.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm33.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m34_v   = abs(@m.xbias.xm34.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm34.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m35_v   = abs(@m.xbias.xm35.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm35.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m36_v   = abs(@m.xbias.xm36.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm36.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m37_v   = abs(@m.xbias.xm37.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm37.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m38_v   = abs(@m.xbias.xm38.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm38.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m39_v   = abs(@m.xbias.xm39.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm39.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m40_v   = abs(@m.xbias.xm40.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm40.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m41_v   = abs(@m.xbias.xm41.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm41.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m42_v   = abs(@m.xbias.xm42.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm42.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m43_v   = abs(@m.xbias.xm43.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm43.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m44_v   = abs(@m.xbias.xm44.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm44.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m45_v   = abs(@m.xbias.xm45.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm45.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m46_v   = abs(@m.xbias.xm46.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm46.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m47_v   = abs(@m.xbias.xm47.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm47.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m48_v   = abs(@m.xbias.xm48.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xbias.xm48.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin_m49_v   = abs(@m.xbias.xm49.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm49.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m50_v   = abs(@m.xbias.xm50.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm50.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m51_v   = abs(@m.xbias.xm51.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm51.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin_m52_v   = abs(@m.xbias.xm52.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xbias.xm52.msky130_fd_pr__pfet_g5v0d10v5[vdsat])

compose bias_devices values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
let bias_margins = vector(49)
let bias_margins[0] = margin_m1_v
let bias_margins[1] = margin_m2_v
let bias_margins[2] = margin_m3_v
let bias_margins[3] = margin_m4_v
let bias_margins[4] = margin_m5_v
let bias_margins[5] = margin_m6_v
let bias_margins[6] = margin_m7_v
let bias_margins[7] = margin_m8_v
let bias_margins[8] = margin_m9_v
let bias_margins[9] = margin_m10_v
let bias_margins[10] = margin_m11_v
let bias_margins[11] = margin_m12_v
let bias_margins[12] = margin_m13_v
let bias_margins[13] = margin_m14_v
let bias_margins[14] = margin_m15_v
let bias_margins[15] = margin_m16_v
let bias_margins[16] = margin_m20_v
let bias_margins[17] = margin_m21_v
let bias_margins[18] = margin_m22_v
let bias_margins[19] = margin_m23_v
let bias_margins[20] = margin_m24_v
let bias_margins[21] = margin_m25_v
let bias_margins[22] = margin_m26_v
let bias_margins[23] = margin_m27_v
let bias_margins[24] = margin_m28_v
let bias_margins[25] = margin_m29_v
let bias_margins[26] = margin_m30_v
let bias_margins[27] = margin_m31_v
let bias_margins[28] = margin_m32_v
let bias_margins[29] = margin_m33_v
let bias_margins[30] = margin_m34_v
let bias_margins[31] = margin_m35_v
let bias_margins[32] = margin_m36_v
let bias_margins[33] = margin_m37_v
let bias_margins[34] = margin_m38_v
let bias_margins[35] = margin_m39_v
let bias_margins[36] = margin_m40_v
let bias_margins[37] = margin_m41_v
let bias_margins[38] = margin_m42_v
let bias_margins[39] = margin_m43_v
let bias_margins[40] = margin_m44_v
let bias_margins[41] = margin_m45_v
let bias_margins[42] = margin_m46_v
let bias_margins[43] = margin_m47_v
let bias_margins[44] = margin_m48_v
let bias_margins[45] = margin_m49_v
let bias_margins[46] = margin_m50_v
let bias_margins[47] = margin_m51_v
let bias_margins[48] = margin_m52_v

let bias_margin_v = minimum(bias_margins)
let bias_margin_device = 0
let index = 0
while index < length(bias_margins)
  if bias_margins[index] = bias_margin_v
    let bias_margin_device = bias_devices[index]
  end
  let index = index + 1
end
print margin_m1_v margin_m2_v margin_m3_v margin_m4_v margin_m5_v margin_m6_v
print margin_m7_v margin_m8_v margin_m9_v margin_m10_v margin_m11_v margin_m12_v
print margin_m13_v margin_m14_v margin_m15_v margin_m16_v margin_m20_v margin_m21_v
print margin_m22_v margin_m23_v margin_m24_v margin_m25_v margin_m26_v margin_m27_v
print margin_m28_v margin_m29_v margin_m30_v margin_m31_v margin_m32_v margin_m33_v
print margin_m34_v margin_m35_v margin_m36_v margin_m37_v margin_m38_v margin_m39_v
print margin_m40_v margin_m41_v margin_m42_v margin_m43_v margin_m44_v margin_m45_v
print margin_m46_v margin_m47_v margin_m48_v margin_m49_v margin_m50_v margin_m51_v
print margin_m52_v
print bias_margin_v bias_margin_device

* ----------------------------------------------------------------------------
* vbn and vcg loops, low band
* ----------------------------------------------------------------------------
* The sink diode loop and the two line buffers close inside fanif_bias, so
* they are judged from outside: the impedance of each line must not rise above
* its low-frequency value, and a current step must settle without overshoot.
ac dec 20 1e3 1e9
let zbn = db(v(vbn))
let vbn_peak_db = maximum(zbn) - zbn[0]
print vbn_peak_db

tran 0.5n 2u
meas tran vbn_before find v(vbn) at=199n
meas tran vbn_after  find v(vbn) at=1u
meas tran vbn_top    max  v(vbn) from=200n to=1u
let vbn_overshoot_pct = (vbn_top - vbn_after)/(vbn_after - vbn_before)*100
let vbn_step_mv       = (vbn_after - vbn_before)*1000
print vbn_overshoot_pct vbn_step_mv
meas tran vcg_before find v(vcg) at=1.199u
meas tran vcg_after  find v(vcg) at=2u
meas tran vcg_top    max  v(vcg) from=1.2u to=2u
let vcg_overshoot_pct = (vcg_top - vcg_after)/(vcg_after - vcg_before)*100
let vcg_step_mv       = (vcg_after - vcg_before)*1000
print vcg_overshoot_pct vcg_step_mv

alterparam acvcg = 1
reset
ac dec 20 1e3 1e9
let zcg = db(v(vcg))
let vcg_peak_db = maximum(zcg) - zcg[0]
print vcg_peak_db
alterparam acvcg = 0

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
