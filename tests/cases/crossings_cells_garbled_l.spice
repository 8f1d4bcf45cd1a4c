* divider with a garbled RD length
.subckt translinear_divider in1 in2 in3 ibias out vdd vss
X0 vl in3 d4 vl sky130_fd_pr__nfet_g5v0d10v5 ad=2.8275 pd=19.79 as=2.8275 ps=19.79 w=19.5 l=1.8
X2 in1 rd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40.16
* X9 holds a sky130_fd_pr__res_xhigh_po_0p35 l=1 in a comment
X3 rd1 bd vss sky130_fd_pr__res_xhigh_po_0p35 l=2.0.0
Cw0 ib ibias 2.28828e-15
.ends translinear_divider
