v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_amp.sch : Degenerated pair and ADC follower
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {M1, M2 and the follower M7 each sit in an isolated p-well with the body on the source,} -400 -400 0 0 0.25 0.25 {}
T {so the gain does not move with the supply through body effect. C3 to C6 are estimates} -400 -370 0 0 0.25 0.25 {}
T {of the p-well to deep n-well junctions, drawn as ideal capacitors because the PDK's} -400 -340 0 0 0.25 0.25 {}
T {well diode subcircuits break the MOS currents in ngspice (see the design notes).} -400 -310 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=vtail}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=vfol}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=gh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=200 L=0.5 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=sp}
T {input, 2/gm a fifth of the degeneration, so its spread moves the gain little} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2 W=200 L=0.5 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=sn}
T {input, matched to M1} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R4 W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l19 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {RD, two units a side, drop equal to the RL drop at tt} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R5 W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 330 0 1 {name=l22 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 180 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {RD unit} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R6 W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 330 0 1 {name=l25 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {RD unit} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=R7 W=2 L=14.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 330 0 1 {name=l28 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {RD unit} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 300 0 0 {name=M3 W=60 L=1.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l30 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l31 sig_type=std_logic lab=vtf}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l33 sig_type=std_logic lab=vss}
T {tail, 16x the vtail diode, 1.5 um long so that it stays saturated at 3.0 V and 85 C with low resistors} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 300 0 0 {name=M4 W=60 L=1.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l34 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l35 sig_type=std_logic lab=vtf}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l37 sig_type=std_logic lab=vss}
T {tail} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M7 W=400 L=0.5 nf=20 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l39 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l40 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l41 sig_type=std_logic lab=out}
T {follower, 1/gm near 30 ohm at 3.5 mA} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M8 W=200 L=0.5 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l42 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l43 sig_type=std_logic lab=vff}
C {devices/lab_pin.sym} 220 630 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l45 sig_type=std_logic lab=vss}
T {follower sink, 50x the vfol diode, 1 mA} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 600 0 0 {name=R8 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 570 0 1 {name=l46 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 520 630 0 1 {name=l47 sig_type=std_logic lab=vtf}
C {devices/lab_pin.sym} 500 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {tail filter, with C1 near 0.2 MHz} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 840 570 0 1 {name=l49 sig_type=std_logic lab=vtf}
C {devices/lab_pin.sym} 840 630 0 1 {name=l50 sig_type=std_logic lab=vss}
T {tail filter} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 600 0 0 {name=R9 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l51 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 1160 630 0 1 {name=l52 sig_type=std_logic lab=vff}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l53 sig_type=std_logic lab=vss}
T {follower sink filter} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 600 0 0 {name=C2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1480 570 0 1 {name=l54 sig_type=std_logic lab=vff}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l55 sig_type=std_logic lab=vss}
T {follower sink filter} 1420 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 600 0 0 {name=C3 value=0.2p m=1}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l56 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {M1 p-well junction, estimate} 1740 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 900 0 0 {name=C4 value=0.2p m=1}
C {devices/lab_pin.sym} 200 870 0 1 {name=l58 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 200 930 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {M2 p-well junction, estimate} 140 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 900 0 0 {name=C5 value=0.3p m=1}
C {devices/lab_pin.sym} 520 870 0 1 {name=l60 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 930 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {M7 p-well junction, estimate} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=R10 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l301 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l302 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l303 sig_type=std_logic lab=vss}
T {RS end unit, eleven in parallel at each end: the 20 dB degeneration} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=R11 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l304 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l305 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l306 sig_type=std_logic lab=vss}
T {unit 2/8.17 um: 11, 5, 5 and 11 in parallel hold the 14 dB degeneration at 888 ohm at tt} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=R12 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l307 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l308 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l309 sig_type=std_logic lab=vss}
T {RS end unit} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1200 0 0 {name=R13 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1170 0 1 {name=l310 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1160 1230 0 1 {name=l311 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l312 sig_type=std_logic lab=vss}
T {RS end unit} 1100 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1200 0 0 {name=R14 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l313 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l314 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l315 sig_type=std_logic lab=vss}
T {RS end unit} 1420 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R15 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l316 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l317 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l318 sig_type=std_logic lab=vss}
T {RS end unit} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 1200 0 0 {name=R16 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l319 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l320 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l321 sig_type=std_logic lab=vss}
T {RS end unit} 2060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 1200 0 0 {name=R17 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 1170 0 1 {name=l322 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2440 1230 0 1 {name=l323 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l324 sig_type=std_logic lab=vss}
T {RS end unit} 2380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 1200 0 0 {name=R18 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 1170 0 1 {name=l325 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2760 1230 0 1 {name=l326 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 2740 1200 0 0 {name=l327 sig_type=std_logic lab=vss}
T {RS end unit} 2700 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3080 1200 0 0 {name=R19 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3080 1170 0 1 {name=l328 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3080 1230 0 1 {name=l329 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 3060 1200 0 0 {name=l330 sig_type=std_logic lab=vss}
T {RS end unit} 3020 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 1200 0 0 {name=R20 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 1170 0 1 {name=l331 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3400 1230 0 1 {name=l332 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l333 sig_type=std_logic lab=vss}
T {RS end unit} 3340 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R21 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l334 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l335 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l336 sig_type=std_logic lab=vss}
T {RS middle unit, five in parallel in each half: ends to middle 11 to 5 sets the 6.0 dB step at tt} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1500 0 0 {name=R22 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l337 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l338 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l339 sig_type=std_logic lab=vss}
T {RS middle unit} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1500 0 0 {name=R23 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1470 0 1 {name=l340 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l341 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l342 sig_type=std_logic lab=vss}
T {RS middle unit} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1500 0 0 {name=R24 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1470 0 1 {name=l343 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1160 1530 0 1 {name=l344 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l345 sig_type=std_logic lab=vss}
T {RS middle unit} 1100 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1500 0 0 {name=R25 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1470 0 1 {name=l346 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 1480 1530 0 1 {name=l347 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l348 sig_type=std_logic lab=vss}
T {RS middle unit} 1420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1800 0 0 {name=R26 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 1 {name=l349 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 200 1830 0 1 {name=l350 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l351 sig_type=std_logic lab=vss}
T {RS middle unit} 140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1800 0 0 {name=R27 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1770 0 1 {name=l352 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 520 1830 0 1 {name=l353 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l354 sig_type=std_logic lab=vss}
T {RS middle unit} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1800 0 0 {name=R28 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l355 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l356 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l357 sig_type=std_logic lab=vss}
T {RS middle unit} 780 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1800 0 0 {name=R29 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1770 0 1 {name=l358 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l359 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l360 sig_type=std_logic lab=vss}
T {RS middle unit} 1100 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1800 0 0 {name=R30 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1770 0 1 {name=l361 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 1480 1830 0 1 {name=l362 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l363 sig_type=std_logic lab=vss}
T {RS middle unit} 1420 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2100 0 0 {name=R31 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l364 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l365 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l366 sig_type=std_logic lab=vss}
T {RS end unit, matched to R10 to R20} 140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 2100 0 0 {name=R32 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 2070 0 1 {name=l367 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 520 2130 0 1 {name=l368 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l369 sig_type=std_logic lab=vss}
T {RS end unit} 460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2100 0 0 {name=R33 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2070 0 1 {name=l370 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 840 2130 0 1 {name=l371 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l372 sig_type=std_logic lab=vss}
T {RS end unit} 780 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 2100 0 0 {name=R34 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 2070 0 1 {name=l373 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1160 2130 0 1 {name=l374 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1140 2100 0 0 {name=l375 sig_type=std_logic lab=vss}
T {RS end unit} 1100 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2100 0 0 {name=R35 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2070 0 1 {name=l376 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1480 2130 0 1 {name=l377 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l378 sig_type=std_logic lab=vss}
T {RS end unit} 1420 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2100 0 0 {name=R36 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2070 0 1 {name=l379 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l380 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l381 sig_type=std_logic lab=vss}
T {RS end unit} 1740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 2100 0 0 {name=R37 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 2070 0 1 {name=l382 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2120 2130 0 1 {name=l383 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2100 2100 0 0 {name=l384 sig_type=std_logic lab=vss}
T {RS end unit} 2060 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 2100 0 0 {name=R38 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 2070 0 1 {name=l385 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2440 2130 0 1 {name=l386 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2420 2100 0 0 {name=l387 sig_type=std_logic lab=vss}
T {RS end unit} 2380 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 2100 0 0 {name=R39 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 2070 0 1 {name=l388 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 2760 2130 0 1 {name=l389 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2740 2100 0 0 {name=l390 sig_type=std_logic lab=vss}
T {RS end unit} 2700 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3080 2100 0 0 {name=R40 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3080 2070 0 1 {name=l391 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 3080 2130 0 1 {name=l392 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3060 2100 0 0 {name=l393 sig_type=std_logic lab=vss}
T {RS end unit} 3020 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3400 2100 0 0 {name=R41 W=2 L=8.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 2070 0 1 {name=l394 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 3400 2130 0 1 {name=l395 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3380 2100 0 0 {name=l396 sig_type=std_logic lab=vss}
T {RS end unit} 3340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2600 0 0 {name=M9 W=500 L=0.5 nf=25 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l501 sig_type=std_logic lab=ma}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l502 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 220 2630 0 1 {name=l503 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 220 2600 0 1 {name=l504 sig_type=std_logic lab=mc}
T {gain switch, 500/0.5 for an on-resistance of 2.4 to 2.5% of the 20 dB degeneration at the five corners;
body on the centre tap mc in its own p-well, so Vsb is near zero} 140 2650 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2600 0 0 {name=C6 value=0.4p m=1}
C {devices/lab_pin.sym} 520 2570 0 1 {name=l505 sig_type=std_logic lab=mc}
C {devices/lab_pin.sym} 520 2630 0 1 {name=l506 sig_type=std_logic lab=vdd}
T {M9 p-well junction, estimate scaled by width from the follower's C5} 460 2650 0 0 0.2 0.2 {}
