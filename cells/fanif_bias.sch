v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_bias.sch : Constant-gm core and bias distribution
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {The core current scales as 1/(mu R^2) with R1 and R8 to R12 the loads' own unit, so 1/gm of the} -400 -400 0 0 0.25 0.25 {}
T {common-gate pairs follows the load resistors over corners. The tail line takes half of its typical} -400 -370 0 0 0.25 0.25 {}
T {current from ibias, so that at 3.0 V and 85 C with low resistors the degenerated pair's drops} -400 -340 0 0 0.25 0.25 {}
T {leave the tails and the follower their headroom. vcg and vbn are buffered, so that a band change} -400 -310 0 0 0.25 0.25 {}
T {does not pull them for longer than the switch-over allows.} -400 -280 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=vcg}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=vsrc}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=vtail}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=vfol}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, long for mirror accuracy over supply} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20 uA into the PMOS reference} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M4 W=1.2 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {ibias share of vcp, 6 uA} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=M5 W=12 L=16 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {vcp diode, 16 um long so that vcp keeps pace with the mirrors' Vdsat from -40 to 85 C} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {20 uA for the NMOS cascode bias} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M7 W=10 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 220 270 0 1 {name=l27 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cascode, keeps vcn flat from 3 to 5 V} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=M8 W=1 L=1.45 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 270 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NMOS cascode bias, puts n1 near 0.5 V, mid-way in the window of M9 and M10} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=M9 W=48 L=4 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {core unit device, long and large against offset, 48 um for 47 uA on R1 and R8 to R12} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 300 0 0 {name=M10 W=60 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l37 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode, equal drain voltage on M9 and M11} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 300 0 0 {name=M11 W=96 L=4 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l41 sig_type=std_logic lab=n2c}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l42 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l43 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {core, twice M9} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=M12 W=60 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l47 sig_type=std_logic lab=n2c}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode, matched to M10} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R1 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l49 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 200 630 0 1 {name=l50 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {core resistor, load unit, with R8 to R12 three strings of two, 1.3 kohm} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 600 0 0 {name=M13 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 630 0 1 {name=l52 sig_type=std_logic lab=p13}
C {devices/lab_pin.sym} 500 600 0 0 {name=l53 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 570 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {core mirror diode side, large for matching} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=M14 W=20 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l56 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l57 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 860 570 0 1 {name=l58 sig_type=std_logic lab=p13}
C {devices/lab_pin.sym} 860 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {cascode} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 600 0 0 {name=M15 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l60 sig_type=std_logic lab=p15}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l61 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {core mirror} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 600 0 0 {name=M16 W=20 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l64 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l65 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l66 sig_type=std_logic lab=p15}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {cascode} 1420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=M17 W=1 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l68 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l69 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {start-up pull-up, 1 uA} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=M18 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 870 0 1 {name=l72 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 180 900 0 0 {name=l73 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 220 930 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 900 0 1 {name=l75 sig_type=std_logic lab=vss}
T {core current sense, releases the start-up} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 900 0 0 {name=M19 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 870 0 1 {name=l76 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 500 900 0 0 {name=l77 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 540 930 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l79 sig_type=std_logic lab=vss}
T {start-up kick into the mirror} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 900 0 0 {name=M20 W=80 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 930 0 1 {name=l80 sig_type=std_logic lab=p20}
C {devices/lab_pin.sym} 820 900 0 0 {name=l81 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 870 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 900 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {sink bias mirror, twice the core current} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 900 0 0 {name=M21 W=40 L=1 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l84 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l85 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l86 sig_type=std_logic lab=p20}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {cascode} 1100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 900 0 0 {name=M22 W=15 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l88 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l89 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l91 sig_type=std_logic lab=vss}
T {sink diode, one sink finger at the sink length, so that the ratio of 10 holds over corners} 1420 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 900 0 0 {name=M23 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l92 sig_type=std_logic lab=p23}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l93 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {vcg replica mirror} 1740 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=M24 W=20 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l96 sig_type=std_logic lab=vcgr}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l97 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l98 sig_type=std_logic lab=p23}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {cascode} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=M25 W=15 L=0.7 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l100 sig_type=std_logic lab=vcgr}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l101 sig_type=std_logic lab=vcgr}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l102 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l103 sig_type=std_logic lab=vss}
T {common-gate replica, 1/20 of a CG device} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1200 0 0 {name=R2 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l104 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l105 sig_type=std_logic lab=vr2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {replica drop, six RL units, sets the sink drain near 2 Vdsat} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 1200 0 0 {name=R3 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 1170 0 1 {name=l107 sig_type=std_logic lab=vr2}
C {devices/lab_pin.sym} 1160 1230 0 1 {name=l108 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l109 sig_type=std_logic lab=vss}
T {replica unit} 1100 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1200 0 0 {name=R4 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 1170 0 1 {name=l110 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 1480 1230 0 1 {name=l111 sig_type=std_logic lab=vr4}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {replica unit} 1420 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R5 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l113 sig_type=std_logic lab=vr4}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l114 sig_type=std_logic lab=vr5}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l115 sig_type=std_logic lab=vss}
T {replica unit} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1500 0 0 {name=R6 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1470 0 1 {name=l116 sig_type=std_logic lab=vr5}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l117 sig_type=std_logic lab=vr6}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l118 sig_type=std_logic lab=vss}
T {replica unit} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1500 0 0 {name=R7 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l119 sig_type=std_logic lab=vr6}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l121 sig_type=std_logic lab=vss}
T {replica unit} 460 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1500 0 0 {name=M26 W=20 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l122 sig_type=std_logic lab=p26}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l123 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {tail bias mirror, the core's half of the tail line} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1500 0 0 {name=M27 W=10 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 1530 0 1 {name=l126 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l127 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l128 sig_type=std_logic lab=p26}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {cascode} 1100 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1500 0 0 {name=M28 W=15 L=6 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l130 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l131 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1500 0 1 {name=l133 sig_type=std_logic lab=vss}
T {tail diode, W/L a sixteenth of a tail, four tail lengths for matching} 1420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1500 0 0 {name=M29 W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l134 sig_type=std_logic lab=p29}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l135 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {20 uA for the follower sink} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=M30 W=10 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l138 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l139 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l140 sig_type=std_logic lab=p29}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {cascode} 140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=M31 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l142 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l143 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l145 sig_type=std_logic lab=vss}
T {follower sink diode, 1/50 of the sink} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1800 0 0 {name=C1 W=50 L=50 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l146 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l147 sig_type=std_logic lab=vss}
T {5 pF, filters the sink diode gate ahead of its buffer} 780 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1800 0 0 {name=C2 W=70 L=70 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1160 1770 0 1 {name=l148 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l149 sig_type=std_logic lab=vss}
T {9.8 pF on the common-gate line, holds its first dip while the buffer recovers} 1100 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1800 0 0 {name=M32 W=30 L=0.7 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l150 sig_type=std_logic lab=dsrc}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l151 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1500 1830 0 1 {name=l152 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1500 1800 0 1 {name=l153 sig_type=std_logic lab=vss}
T {hold line follower, a tenth of one common-gate half at its density} 1420 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1800 0 0 {name=M33 W=15 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l154 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l155 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l157 sig_type=std_logic lab=vss}
T {its sink, a tenth of a selector sink} 1740 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2100 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l158 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l159 sig_type=std_logic lab=vss}
T {1.8 pF on the hold line} 140 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2100 0 0 {name=M34 W=30 L=0.7 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 2070 0 1 {name=l160 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l161 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l162 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l163 sig_type=std_logic lab=vss}
T {sink diode cascode, two CG fingers at their density, holds the diode drain at the sink drain level} 460 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2100 0 0 {name=R8 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2070 0 1 {name=l164 sig_type=std_logic lab=rc1}
C {devices/lab_pin.sym} 840 2130 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l166 sig_type=std_logic lab=vss}
T {core unit, in series with R1} 780 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 2100 0 0 {name=R9 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 2070 0 1 {name=l167 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1160 2130 0 1 {name=l168 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1140 2100 0 0 {name=l169 sig_type=std_logic lab=vss}
T {core unit} 1100 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 2100 0 0 {name=R10 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2070 0 1 {name=l170 sig_type=std_logic lab=rc2}
C {devices/lab_pin.sym} 1480 2130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {core unit} 1420 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2100 0 0 {name=R11 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2070 0 1 {name=l173 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l174 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l175 sig_type=std_logic lab=vss}
T {core unit} 1740 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 2400 0 0 {name=R12 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 2370 0 1 {name=l176 sig_type=std_logic lab=rc3}
C {devices/lab_pin.sym} 200 2430 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l178 sig_type=std_logic lab=vss}
T {core unit} 140 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 2400 0 0 {name=M35 W=8 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 2370 0 1 {name=l179 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l180 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 540 2430 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2400 0 1 {name=l182 sig_type=std_logic lab=vss}
T {core share of vcp, 8 uA, so that vcp follows the mirrors' Vdsat with the core current} 460 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2400 0 0 {name=M36 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l183 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l184 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l186 sig_type=std_logic lab=vss}
T {20 uA for the cascode bias of the ibias mirrors} 780 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 2400 0 0 {name=M37 W=1.8 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 2370 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2400 0 0 {name=l188 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 1180 2430 0 1 {name=l189 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 1180 2400 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {cascode bias of M6 and M29, which run at the ibias density} 1100 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 2400 0 0 {name=M38 W=120 L=1 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=l191 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l192 sig_type=std_logic lab=vcgr}
C {devices/lab_pin.sym} 1500 2430 0 1 {name=l193 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 1500 2400 0 1 {name=l194 sig_type=std_logic lab=vss}
T {vcg buffer input, 1/gm near 750 ohm, small enough in gate area to keep the loop flat} 1420 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2400 0 0 {name=M39 W=120 L=1 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l195 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l196 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l197 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l198 sig_type=std_logic lab=vss}
T {vcg buffer feedback input, matched to M38} 1740 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2700 0 0 {name=M40 W=80 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l200 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l201 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {buffer load diode, long, so that the drain voltage step to vcg offsets it by 5 mV at most} 140 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 2700 0 0 {name=M41 W=80 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 2670 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2700 0 0 {name=l204 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 540 2730 0 1 {name=l205 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 540 2700 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {buffer load, drives vcg} 460 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2700 0 0 {name=M42 W=40 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l207 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l208 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 860 2730 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2700 0 1 {name=l210 sig_type=std_logic lab=vss}
T {buffer tail, near 4 times the core current} 780 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 2700 0 0 {name=M43 W=96 L=1 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 2670 0 1 {name=l211 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1140 2700 0 0 {name=l212 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 1180 2730 0 1 {name=l213 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1180 2700 0 1 {name=l214 sig_type=std_logic lab=bt}
T {vbn buffer input, own n-well on its source for headroom at 3 V} 1100 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 2700 0 0 {name=M44 W=96 L=1 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 2670 0 1 {name=l215 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1460 2700 0 0 {name=l216 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 2730 0 1 {name=l217 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 2700 0 1 {name=l218 sig_type=std_logic lab=bt}
T {vbn buffer feedback input, matched to M43} 1420 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2700 0 0 {name=M45 W=12 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l219 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l220 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l222 sig_type=std_logic lab=vss}
T {buffer load diode at the sink density, so that both inputs sit at the same drain voltage} 1740 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 3000 0 0 {name=M46 W=12 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l223 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 3000 0 0 {name=l224 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 220 3030 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 3000 0 1 {name=l226 sig_type=std_logic lab=vss}
T {buffer load, drives vbn} 140 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3000 0 0 {name=M47 W=128 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 2970 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l228 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 3030 0 1 {name=l229 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 540 3000 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {buffer tail, 3.2 times the core current, for 1/gm near 1.3 kohm on vbn} 460 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3000 0 0 {name=C4 W=50 L=50 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 840 2970 0 1 {name=l231 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 3030 0 1 {name=l232 sig_type=std_logic lab=vss}
T {5 pF on the buffered sink line, holds its first dip} 780 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3000 0 0 {name=C5 W=50 L=50 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1160 2970 0 1 {name=l233 sig_type=std_logic lab=vcgr}
C {devices/lab_pin.sym} 1160 3030 0 1 {name=l234 sig_type=std_logic lab=vss}
T {5 pF on the replica, which the buffer input would otherwise load through its gate} 1100 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 3000 0 0 {name=R13 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 2970 0 1 {name=l235 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 1480 3030 0 1 {name=l236 sig_type=std_logic lab=vbnm}
C {devices/lab_pin.sym} 1460 3000 0 0 {name=l237 sig_type=std_logic lab=vss}
T {level shift, 50 mV at tt, so that M34 keeps its margin where vcg is high} 1420 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3000 0 0 {name=R14 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2970 0 1 {name=l238 sig_type=std_logic lab=vbnm}
C {devices/lab_pin.sym} 1800 3030 0 1 {name=l239 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l240 sig_type=std_logic lab=vss}
T {level shift unit} 1740 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 3300 0 0 {name=M48 W=12 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l241 sig_type=std_logic lab=vbnd}
C {devices/lab_pin.sym} 180 3300 0 0 {name=l242 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 220 3330 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 3300 0 1 {name=l244 sig_type=std_logic lab=vss}
T {level shift current, a quarter of the core current} 140 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 3300 0 0 {name=M49 W=10 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 3270 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 3300 0 0 {name=l246 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 3330 0 1 {name=l247 sig_type=std_logic lab=p49}
C {devices/lab_pin.sym} 540 3300 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {returns the level shift current to vbnr, so that M22 carries the M20 current alone} 460 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 3300 0 0 {name=M50 W=5 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 3270 0 1 {name=l249 sig_type=std_logic lab=p49}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l250 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 860 3330 0 1 {name=l251 sig_type=std_logic lab=vbnr}
C {devices/lab_pin.sym} 860 3300 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {cascode} 780 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 3300 0 0 {name=R15 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 3270 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 3330 0 1 {name=l254 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1140 3300 0 0 {name=l255 sig_type=std_logic lab=vss}
T {M32 drain load, five load units at a tenth of the CG current, so that vsrc meets the CG sources within 1 mV} 1100 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 3300 0 0 {name=R16 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 3270 0 1 {name=l256 sig_type=std_logic lab=rd1}
C {devices/lab_pin.sym} 1480 3330 0 1 {name=l257 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 1460 3300 0 0 {name=l258 sig_type=std_logic lab=vss}
T {M32 drain load unit} 1420 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3300 0 0 {name=R17 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3270 0 1 {name=l259 sig_type=std_logic lab=rd2}
C {devices/lab_pin.sym} 1800 3330 0 1 {name=l260 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l261 sig_type=std_logic lab=vss}
T {M32 drain load unit} 1740 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 3600 0 0 {name=R18 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 3570 0 1 {name=l262 sig_type=std_logic lab=rd3}
C {devices/lab_pin.sym} 200 3630 0 1 {name=l263 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 180 3600 0 0 {name=l264 sig_type=std_logic lab=vss}
T {M32 drain load unit} 140 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 3600 0 0 {name=R19 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 3570 0 1 {name=l265 sig_type=std_logic lab=rd4}
C {devices/lab_pin.sym} 520 3630 0 1 {name=l266 sig_type=std_logic lab=dsrc}
C {devices/lab_pin.sym} 500 3600 0 0 {name=l267 sig_type=std_logic lab=vss}
T {M32 drain load unit} 460 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 3600 0 0 {name=M51 W=11.75 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 3630 0 1 {name=l268 sig_type=std_logic lab=p51}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l269 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 860 3570 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 3600 0 1 {name=l271 sig_type=std_logic lab=vdd}
T {ibias half of the tail line, 23.5 uA, as M3 is to 20 uA} 780 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 3600 0 0 {name=M52 W=11.75 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 3630 0 1 {name=l272 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1140 3600 0 0 {name=l273 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 1180 3570 0 1 {name=l274 sig_type=std_logic lab=p51}
C {devices/lab_pin.sym} 1180 3600 0 1 {name=l275 sig_type=std_logic lab=vdd}
T {cascode} 1100 3650 0 0 0.2 0.2 {}
