* The cells of bench transfer
* harmonic_mean3, extracted by Magic
.subckt harmonic_mean3 x1 x2 x3 ibias out vdd vss
X0 vss x1 xr1_d4 vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8
.ends
