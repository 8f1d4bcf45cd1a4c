* translinear divider core: loop, source lift, cascodes and damping

.subckt translinear_core in1 in2 in3 out cb vr ib vdd vss

* LOOP
XM1_1 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_2 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_3 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_4 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_1 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_2 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_3 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_4 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_1 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_2 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_3 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_4 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_1 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_2 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_3 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_4 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1

* CASCODES
XMC2_1 vdd cb d2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC3_1 vdd cb d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC4_1 out vr d4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1

* LIFT
XMLF_1 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_2 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_3 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_4 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLS_1 vl ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XCG_1 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_2 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_3 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_4 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1

* DECOUPLING
XCB_1 vss cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1
XCR_1 vss vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1
XCR_2 vss vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1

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
XCD_1 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1
XCD_2 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1

.ends translinear_core

* cascode bias and lift reference

.subckt translinear_bias cb vr ib vdd vss

* REPLICA
XMB_1 cb cb r1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMR1_1 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_2 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_3 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_4 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_1 vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10.0 nf=1

* LIFT FEED
XMN_1 pc vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10.0 nf=1
XMPD_1 pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPE_1 pc pc pd pd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPO_1 px pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPC_1 ib pc px px sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XCP_1 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCP_2 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCPC_1 vdd pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1

.ends translinear_bias

* SUPPLY LOW-PASS
* The core and the bias cell draw from vq. RQA, RQB and RQC are PMOS devices in triode with their gates on vss,
* 1.2 to 3.3 MOhm in series over the corners, and CQA and CQB, 4.6 pF of gate, hold vq to vss, so that at 1 MHz
* vq carries about 2 % of the supply ripple.

.subckt translinear_rail vsup vdd vss
XRQA_1 rqa vss vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XRQB_1 rqb vss rqa rqa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XRQC_1 vdd vss rqb rqb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1
XCQA_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
.ends translinear_rail

* translinear divider, Iout = I1*I2/I3

.subckt translinear_divider in1 in2 in3 ibias out vdd vss
Xrail vdd vq vss translinear_rail
Xcore in1 in2 in3 out ibias vr ib vq vss translinear_core
Xbias ibias vr ib vq vss translinear_bias
.ends translinear_divider
