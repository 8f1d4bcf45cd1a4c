* a subckt cut short by .end

.subckt open in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
.end
