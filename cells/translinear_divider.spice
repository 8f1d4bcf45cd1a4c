* translinear divider, Iout = I1*I2/I3

.subckt translinear_divider in1 in2 in3 ibias out vdd vss

* LOOP
XM1_1 in1 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_2 in1 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_3 in1 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_4 in1 in2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_1 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_2 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_3 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_4 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_1 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_2 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_3 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_4 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_1 d4 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_2 d4 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_3 d4 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_4 d4 in3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1

* CASCODES
XMC2_1 vdd ibias d2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC3_1 vdd ibias d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC4_1 out ibias d4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1

* CASCODE BIAS
XMB_1 ibias ibias r1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMR1_1 r1 r1 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_2 r1 r1 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_3 r1 r1 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_4 r1 r1 r2 r2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_1 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_2 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_3 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_4 r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XCB_1 vss ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1

* DAMPING
XRD_1 in1 rd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_2 rd1 rd2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_3 rd2 rd3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_4 rd3 rd4 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_5 rd4 rd5 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_6 rd5 rd6 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_7 rd6 rd7 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_8 rd7 rd8 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_9 rd8 rd9 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_10 rd9 rd10 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_11 rd10 rd11 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_12 rd11 bd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XCD_1 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=6 nf=1

.ends translinear_divider
