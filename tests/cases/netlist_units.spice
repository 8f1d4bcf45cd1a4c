* unit groups that group_units must refuse

.subckt model_differs in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
XM1_2 out in vss vss sky130_fd_pr__pfet_g5v0d10v5 w=17.5 l=2 nf=1
.ends

.subckt size_differs in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
XM1_2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=2 nf=1
.ends

.subckt nets_differ in out vss
XM1_1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
XM1_2 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
.ends

.subckt no_unit_number in out vss
XM1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
.ends

.subckt letter_unit in out vss
XM1_a out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1
.ends
