v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_levelshift.sch : vddl to vdd level shifter
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vddl}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=1 L=0.15 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input inverter, drives one pull-down gate} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 W=2 L=0.15 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l7 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vddl}
T {twice M1 to balance the edges} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=M3 W=32 L=4 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {L=4 against negative PDK noise when on, wide for 1.62 V drive} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 0 0 0 {name=M4 W=32 L=4 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {L=4 against negative PDK noise when on, wide for 1.62 V drive} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 0 0 0 {name=M5 W=1 L=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {weak pull-up, loses to M3 at ss_cold} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=M6 W=1 L=1 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak pull-up, loses to M4 at ss_cold} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M7 W=16 L=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {L=4 keeps it out of the PDK negative-noise region when on} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 300 0 0 {name=M8 W=8 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 540 330 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 300 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {twice M7 to balance the edges} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=M9 W=16 L=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 nf=1 mult=1}
C {devices/lab_pin.sym} 860 270 0 1 {name=l33 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 860 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {L=4 keeps it out of the PDK negative-noise region when on} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 300 0 0 {name=M10 W=8 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l37 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l38 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {twice M9 to balance the edges} 1100 350 0 0 0.2 0.2 {}
