* a line that is not SPICE inside the subckt

.subckt broken in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
.param wunit=17.5
.ends broken
