* Selector and bias subcircuits as a run folder holds them, lengths in um
.subckt fanif_selector vdd vss inlb_p inlb_n outp outn
XM1 outp gcl inlb_p vss sky130_fd_pr__nfet_g5v0d10v5 l=0.7 w=300 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 outn gcl inlb_n vss sky130_fd_pr__nfet_g5v0d10v5 l=0.7 w=300 nf=20
XM5 inlb_p gsl vss vss sky130_fd_pr__nfet_g5v0d10v5
+ l=1 w=150 nf=10
XM9 gsl lb vbn vss sky130_fd_pr__nfet_g5v0d10v5 l=4 w=4 nf=1
XM11 gcl lbb vcg vcg sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 nf=1
XR1 outp vdd vss sky130_fd_pr__res_high_po w=2 l=10.9
C1 outp vss 12f
.ends
.subckt fanif_bias vdd vss vbn
XM9 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2.5 w=4 nf=1
.ends
