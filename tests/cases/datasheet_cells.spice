* The cells of bench transfer
* translinear_divider, extracted by Magic
.subckt translinear_divider in1 in2 in3 ibias out vdd vss
X0 vss in3 d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8
.ends
