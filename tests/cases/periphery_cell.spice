* devices of every kind the columns draw

.subckt demo a b c vdd vss
XMN_1 a b vss vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMT_1 b b c c sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMT_2 b b c c sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMS_1 c a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMS_2 c a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMP_1 a a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XCC_1 vss b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=6 nf=1
XRD_1 a r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_2 r1 c vss sky130_fd_pr__res_xhigh_po_0p35 l=40
.ends demo

.subckt floating_pmos a vdd vss
XMP_1 a a vdd a sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
.ends floating_pmos

.subckt split_tub a b vss
XMT_1 a a b a sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
.ends split_tub

.subckt pmos_gate_on_vss a b vss
XMR_1 a vss b b sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
.ends pmos_gate_on_vss

.subckt caps_only a vdd vss
XCA_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCB_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCS_1 vss a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
.ends caps_only
