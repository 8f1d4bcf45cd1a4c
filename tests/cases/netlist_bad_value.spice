* a width that is not a number

.subckt sized in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wunit} l=2 nf=1
.ends sized
