v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_bias.sch : Constant-gm core and bias distribution
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {The core current scales as 1/(mu R^2) with R2 matched to the loads, so 1/gm of the} -400 -400 0 0 0.25 0.25 {}
T {common-gate and degenerated pairs follows the load resistors over corners.} -400 -370 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M4 W=4 L=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {20 uA for the PMOS cascode bias} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=M5 W=1.5 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS cascode bias, leaves 0.7 V across the mirror devices} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {20 uA for the NMOS cascode bias} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M7 W=10 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 330 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 270 0 1 {name=l27 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cascode, keeps vcn flat from 3 to 5 V} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=M8 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 270 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {NMOS cascode bias, core drains 0.1 V or more above Vdsat} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=M9 W=60 L=4 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {core unit device, long and large, since its offset moves the core current} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 300 0 0 {name=M10 W=60 L=1 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l37 sig_type=std_logic lab=n1c}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode, equal drain voltage on M9 and M11} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 300 0 0 {name=M11 W=120 L=4 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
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
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=R1 W=4 L=13.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l49 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 200 630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 600 0 0 {name=l51 sig_type=std_logic lab=vss}
T {core resistor, wide because the core current goes as 1/R^2} 140 650 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1180 930 0 1 {name=l84 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l85 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l86 sig_type=std_logic lab=p20}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {cascode} 1100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 900 0 0 {name=M22 W=15 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l88 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l89 sig_type=std_logic lab=vbn}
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
C {devices/lab_pin.sym} 220 1230 0 1 {name=l96 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l97 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l98 sig_type=std_logic lab=p23}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {cascode} 140 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=M25 W=15 L=0.7 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l100 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l101 sig_type=std_logic lab=vcg}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1500 0 0 {name=M26 W=40 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l122 sig_type=std_logic lab=p26}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l123 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {tail bias mirror} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1500 0 0 {name=M27 W=20 L=1 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 1530 0 1 {name=l126 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1140 1500 0 0 {name=l127 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 1470 0 1 {name=l128 sig_type=std_logic lab=p26}
C {devices/lab_pin.sym} 1180 1500 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {cascode} 1100 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1500 0 0 {name=M28 W=15 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 1470 0 1 {name=l130 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1460 1500 0 0 {name=l131 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1500 1530 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1500 0 1 {name=l133 sig_type=std_logic lab=vss}
T {tail diode, W/L a sixteenth of a tail, long for matching} 1420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1500 0 0 {name=M29 W=10 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l134 sig_type=std_logic lab=p29}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l135 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {20 uA for the follower sink} 1740 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1800 0 0 {name=M30 W=10 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l138 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l139 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l140 sig_type=std_logic lab=p29}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {cascode} 140 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1800 0 0 {name=M31 W=4 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l142 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l143 sig_type=std_logic lab=vfol}
C {devices/lab_pin.sym} 540 1830 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1800 0 1 {name=l145 sig_type=std_logic lab=vss}
T {follower sink diode, 1/50 of the sink} 460 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1800 0 0 {name=C1 W=100 L=100 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l146 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l147 sig_type=std_logic lab=vss}
T {20 pF, keeps the sink line within 5% when a pair switches on} 780 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1800 0 0 {name=C2 W=100 L=100 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1160 1770 0 1 {name=l148 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1160 1830 0 1 {name=l149 sig_type=std_logic lab=vss}
T {20 pF, same for the common-gate line} 1100 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1800 0 0 {name=M32 W=30 L=0.7 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l150 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 540 2070 0 1 {name=l160 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l161 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l162 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 540 2100 0 1 {name=l163 sig_type=std_logic lab=vss}
T {sink diode cascode, two CG fingers at their density, holds the diode drain at the sink drain level} 460 2150 0 0 0.2 0.2 {}
