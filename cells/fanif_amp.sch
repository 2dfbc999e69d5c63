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
T {so the gain does not move with the supply through body effect. C3 to C5 are estimates} -400 -370 0 0 0.25 0.25 {}
T {of the p-well to deep n-well junctions, drawn as ideal capacitors because the PDK's} -400 -340 0 0 0.25 0.25 {}
T {well diode subcircuits break the MOS currents in ngspice (see the design notes).} -400 -310 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=vtail}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=vfol}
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
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=2 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {RS, three units in parallel} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 0 0 0 {name=R2 W=2 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l12 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l13 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {RS unit} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=R3 W=2 L=15.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l15 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l16 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {RS unit} 1420 50 0 0 0.2 0.2 {}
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
