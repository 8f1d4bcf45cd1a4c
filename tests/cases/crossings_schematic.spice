* divider schematic with the two RD segments of crossings_cells.spice
.subckt translinear_divider in1 in2 in3 ibias out vdd vss
XM1_1 vl in3 d4 vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8
XR_1 in1 rd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40.16
XR_2 rd1 bd vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends translinear_divider
