* a divider with one port fewer than the benches wire

.subckt translinear_divider in1 in2 in3 ibias out vdd
XM1_1 out in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1
.ends translinear_divider
