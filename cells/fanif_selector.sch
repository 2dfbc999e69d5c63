v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_selector.sch : Band-selected common-gate input pairs
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {The 5 V NMOS switches that sit fully on during .noise are 4 um long, because shorter} -400 -400 0 0 0.25 0.25 {}
T {ones give negative thermal noise in the PDK model at high gate drive.} -400 -370 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=inlb_p}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=inlb_n}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=inhb_p}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=inhb_n}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=vcg}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=vsrc}
C {devices/ipin.sym} -400 130 0 0 {name=p12 lab=lb}
C {devices/ipin.sym} -400 160 0 0 {name=p13 lab=lbb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=300 L=0.7 nf=20 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=inlb_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {LB common gate, 1/(gm+gmb) near 100 ohm at 0.55 mA, L=0.7 for ro} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=M2 W=300 L=0.7 nf=20 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=inlb_n}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {LB common gate, matched to M1} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 W=300 L=0.7 nf=20 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=gch}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=inhb_p}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {HB common gate} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M4 W=300 L=0.7 nf=20 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=gch}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=inhb_n}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {HB common gate} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=M5 W=150 L=1 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=inlb_p}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=gsl}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {LB sink, 20x the vbn diode, Vdsat 0.15-0.3 V} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=150 L=1 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=inlb_n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=gsl}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {LB sink} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M7 W=150 L=1 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=inhb_p}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=gsh}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {HB sink} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 300 0 0 {name=M8 W=150 L=1 nf=10 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 270 0 1 {name=l29 sig_type=std_logic lab=inhb_n}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=gsh}
C {devices/lab_pin.sym} 540 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {HB sink} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=R1 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 270 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 330 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 300 0 0 {name=l35 sig_type=std_logic lab=vss}
T {RL, two 2 kohm units a side, same unit as the core resistor} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 300 0 0 {name=R2 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {RL unit} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 300 0 0 {name=R3 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l40 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l41 sig_type=std_logic lab=vss}
T {RL unit} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=R4 W=2 L=10.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {RL unit} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M9 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l45 sig_type=std_logic lab=gsl}
C {devices/lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 220 630 0 1 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {LB sink gate pass, only charges the gate line} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 600 0 0 {name=M10 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 570 0 1 {name=l49 sig_type=std_logic lab=gsl}
C {devices/lab_pin.sym} 500 600 0 0 {name=l50 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 540 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {LB sink gate pull-down} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=M11 W=10 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l53 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 820 600 0 0 {name=l54 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 860 570 0 1 {name=l55 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 860 600 0 1 {name=l56 sig_type=std_logic lab=vcg}
T {LB gate line pass, own n-well on vcg so that body effect does not starve it} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 600 0 0 {name=M12 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l57 sig_type=std_logic lab=gcl}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l58 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {LB gate line pull-down cuts the pair off} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 600 0 0 {name=M13 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l61 sig_type=std_logic lab=gsh}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l62 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {HB sink gate pass} 1420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=M14 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l65 sig_type=std_logic lab=gsh}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l66 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {HB sink gate pull-down} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M15 W=10 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l69 sig_type=std_logic lab=gch}
C {devices/lab_pin.sym} 180 900 0 0 {name=l70 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 220 870 0 1 {name=l71 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 220 900 0 1 {name=l72 sig_type=std_logic lab=vcg}
T {HB gate line pass, n-well on vcg} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 900 0 0 {name=M16 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 870 0 1 {name=l73 sig_type=std_logic lab=gch}
C {devices/lab_pin.sym} 500 900 0 0 {name=l74 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 540 930 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l76 sig_type=std_logic lab=vss}
T {HB gate line pull-down} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 900 0 0 {name=M17 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 870 0 1 {name=l77 sig_type=std_logic lab=inlb_p}
C {devices/lab_pin.sym} 820 900 0 0 {name=l78 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 860 930 0 1 {name=l79 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 860 900 0 1 {name=l80 sig_type=std_logic lab=vss}
T {holds a deselected source at its operating level, so reselection needs no slew} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 900 0 0 {name=M18 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l81 sig_type=std_logic lab=inlb_n}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l82 sig_type=std_logic lab=lbb}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l83 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {LB source hold} 1100 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 900 0 0 {name=M19 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l85 sig_type=std_logic lab=inhb_p}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l86 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l87 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {HB source hold} 1420 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=M20 W=4 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l89 sig_type=std_logic lab=inhb_n}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l90 sig_type=std_logic lab=lb}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l91 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {HB source hold} 1740 950 0 0 0.2 0.2 {}
