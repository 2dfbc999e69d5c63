v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
fanif_injector.sch : RC test injector, one path a band
--------------------------------------------} -400 -520 0 0 0.4 0.4 {}
T {The MIM carries about half of |Zinj| at 20 MHz. Its corner runs against the poly's (low res goes with} -400 -400 0 0 0.25 0.25 {}
T {low cap), and it has no temperature coefficient, so the injector ratio spreads far less than a resistor's.} -400 -370 0 0 0.25 0.25 {}
T {Draw each MIM with its bottom plate on the switch side, where the pair's source node shunts its parasitic.} -400 -340 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=test_in}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=inj_lb}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=inj_hb}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=en_lb}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=en_hb}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 sig_type=std_logic lab=test_in}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {LB resistive half, three units, 6.6 kohm with the switch} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R2 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l4 sig_type=std_logic lab=rl1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l5 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {LB unit} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R3 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=rl2}
C {devices/lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {LB unit} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=C1 W=23 L=23 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l10 sig_type=std_logic lab=rl3}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l11 sig_type=std_logic lab=cl}
T {1.07 pF, 7.4 kohm at 20 MHz against 6.6 kohm of poly, and no DC from a 0 V test_in} 1100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 0 0 0 {name=M1 W=40 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l12 sig_type=std_logic lab=inj_lb}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l13 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l14 sig_type=std_logic lab=cl}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l15 sig_type=std_logic lab=vss}
T {switch at the pair end, Ron about 1% of |Zinj|} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R4 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l16 sig_type=std_logic lab=test_in}
C {devices/lab_pin.sym} 200 330 0 1 {name=l17 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {HB resistive half, matched to LB} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 300 0 0 {name=R5 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l19 sig_type=std_logic lab=rh1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l20 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {HB unit} 460 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=R6 W=2 L=12.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 270 0 1 {name=l22 sig_type=std_logic lab=rh2}
C {devices/lab_pin.sym} 840 330 0 1 {name=l23 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {HB unit} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 300 0 0 {name=C2 W=23 L=23 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l25 sig_type=std_logic lab=rh3}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l26 sig_type=std_logic lab=ch}
T {HB MIM, matched to C1} 1100 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 300 0 0 {name=M2 W=40 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l27 sig_type=std_logic lab=inj_hb}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l28 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l29 sig_type=std_logic lab=ch}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {switch at the pair end} 1420 350 0 0 0.2 0.2 {}
