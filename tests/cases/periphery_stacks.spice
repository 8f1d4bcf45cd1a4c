* series stacks for mirror arrays, good and broken

.subckt stacks vf n1 pd p1 vq vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XQD_1 pd pd qds1 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQD_2 qds1 pd qds2 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQD_3 qds2 pd vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQA_1 p1 pd qas1 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQA_2 qas1 pd qas2 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQA_3 qas2 pd vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQB_1 vq pd qbs1 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQB_2 qbs1 pd qbs2 vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XQB_3 qbs2 pd vq vq sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 nf=1
XCQ_1 vq pd vq vq sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
.ends stacks

.subckt broken_chain vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas2 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends broken_chain

.subckt other_gate vf vg n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends other_gate

.subckt mixed vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vf vss vss sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends mixed

.subckt tapped_node vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XCT_1 vss mas1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1
.ends tapped_node

.subckt short_stack vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends short_stack

.subckt gap_in_units vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_3 mas1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends gap_in_units

.subckt tub_stack vf n1 vt vss
XMR_1 vf vf mrs1 vt sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vt vt sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vt sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vf vt vt sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
.ends tub_stack

.subckt other_width vf n1 vss
XMR_1 vf vf mrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMR_2 mrs1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_1 n1 vf mas1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA_2 mas1 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 nf=1
.ends other_width
