* Selector and bias subcircuits with the vcg buffer's input pair, lengths in um
.subckt fanif_selector vdd vss inlb_p inlb_n outp outn vcg
XM1 outp vcg inlb_p vss sky130_fd_pr__nfet_g5v0d10v5 l=0.7 w=300 nf=20
XM2 outn vcg inlb_n vss sky130_fd_pr__nfet_g5v0d10v5 l=0.7 w=300 nf=20
.ends
.subckt fanif_bias vdd vss vcg vbn
XM38 ga vcgr gt vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=120 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM39 vcg vcg gt vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=120 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM40 ga ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80 nf=2
XM41 vcg ga vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=80 nf=2
XC2 vcg vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
.ends
