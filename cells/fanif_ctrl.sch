v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_ctrl.sch : Band select and test-mode enables
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {The latch (q, qb) makes the operating point with test_en high bistable, so benches reach test mode by raising test_en after sel_lb is set.} -400 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vddl}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=sel_lb}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=test_en}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=sel}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=en_lb}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=en_hb}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=sel_lb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small, keeps sel_lb load light} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 W=1 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=sel_lb}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vddl}
T {small, keeps sel_lb load light} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=1 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sel buffer for about 50 fF} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M4 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l13 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l15 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vddl}
T {sel buffer for about 50 fF} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M5 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {test_en inverter, light load} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M6 W=1 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vddl}
T {test_en inverter, light load} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M7 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pass gate, open while test_en is low} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M8 W=1 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 540 270 0 1 {name=l31 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vddl}
T {pass gate, open while test_en is low} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M9 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {forward inverter, drives both NORs} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=M10 W=1 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l39 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l40 sig_type=std_logic lab=vddl}
T {forward inverter, drives both NORs} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 300 0 0 {name=M11 W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l41 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l42 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l43 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l44 sig_type=std_logic lab=vddl}
T {minimum size, clocked feedback} 1420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M12 W=0.42 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l45 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l46 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l47 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l48 sig_type=std_logic lab=vddl}
T {feedback is off while transparent, so it never fights the pass gate} 1740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M13 W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l49 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l50 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 220 630 0 1 {name=l51 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum size, clocked feedback} 140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 540 570 0 1 {name=l53 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 630 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum size, clocked feedback} 460 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M15 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 860 630 0 1 {name=l57 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 860 570 0 1 {name=l59 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=vddl}
T {series pull-up, four times the NMOS} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=M16 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l61 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l62 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 570 0 1 {name=l63 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l64 sig_type=std_logic lab=vddl}
T {series pull-up, four times the NMOS} 1100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 600 0 0 {name=M17 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l65 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l66 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {NOR pull-down for about 50 fF} 1420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M18 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l69 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l70 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {NOR pull-down for about 50 fF} 1740 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M19 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l73 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 180 900 0 0 {name=l74 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 220 870 0 1 {name=l75 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 220 900 0 1 {name=l76 sig_type=std_logic lab=vddl}
T {series pull-up, four times the NMOS} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=M20 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 540 930 0 1 {name=l77 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 500 900 0 0 {name=l78 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 870 0 1 {name=l79 sig_type=std_logic lab=hbp}
C {devices/lab_pin.sym} 540 900 0 1 {name=l80 sig_type=std_logic lab=vddl}
T {series pull-up, four times the NMOS} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=M21 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 860 870 0 1 {name=l81 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 820 900 0 0 {name=l82 sig_type=std_logic lab=teb}
C {devices/lab_pin.sym} 860 930 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {NOR pull-down for about 50 fF} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 900 0 0 {name=M22 W=0.5 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l85 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l86 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {NOR pull-down for about 50 fF} 1100 950 0 0 0.2 0.2 {}
