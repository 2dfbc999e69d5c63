* Selector subcircuit as an extraction gives it: renumbered, lengths in metres
.subckt fanif_selector vdd vss inlb_p inlb_n outp outn
X0 outp gcl inlb_p vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5e-05 l=7e-07
X1 outn gcl inlb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5e-05 l=7e-07
X7 inlb_p gsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5e-05 l=1e-06
X12 gsl lb vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=4e-06 l=4e-06
X13 outp vdd vss sky130_fd_pr__res_high_po w=2e-06 l=1.09e-05
C0 outp vss 3.2e-15
.ends
