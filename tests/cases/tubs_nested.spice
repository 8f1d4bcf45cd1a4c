* two levels below the divider, for tub nodes

.subckt tubs_inner p q vss
XM1_1 q p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
XM2_1 out q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends tubs_inner

.subckt tubs_outer a b vss
Xinner a m vss tubs_inner
XM3_1 b m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends tubs_outer

.subckt translinear_divider in1 in2 in3 ibias out vdd vss
Xouter in2 mid vss tubs_outer
XM4_1 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends translinear_divider
