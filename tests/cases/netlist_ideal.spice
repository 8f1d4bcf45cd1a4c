* an ideal resistor inside the subckt

.subckt damped in vss
XM1_1 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
R1 in vss 1meg
.ends damped
