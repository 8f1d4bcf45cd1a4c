* reciprocal core: the divider's core with six units in each loop device, the drains of MC2 and MC3 on a rail of
* their own, and MC4 as a stack of natives

.subckt translinear_core_rail in1 in2 in3 out cb vr ib vc vdd vss

* LOOP
XM1_1 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_2 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_3 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_4 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_5 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_6 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_1 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_2 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_3 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_4 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_5 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_6 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_1 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_2 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_3 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_4 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_5 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_6 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_1 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_2 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_3 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_4 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_5 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_6 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1

* CASCODES
XMC2_1 vc cb d2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC3_1 vc cb d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
* MC4 is five narrow natives in series, so that its source d4 sits low enough for it to saturate under c4
XMC4A_1 out vr m4a vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1
XMC4B_1 m4a vr m4b vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1
XMC4C_1 m4b vr m4c vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1
XMC4D_1 m4c vr m4d vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1
XMC4E_1 m4d vr d4 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 nf=1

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

.ends translinear_core_rail

* fourth divider core: the divider's core with twelve units in each loop device

.subckt translinear_core_final in1 in2 in3 out cb vr ib vc vdd vss

* LOOP
XM1_1 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_2 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_3 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_4 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_5 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_6 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_7 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_8 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_9 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_10 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_11 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM1_12 in1 in2 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_1 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_2 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_3 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_4 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_5 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_6 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_7 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_8 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_9 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_10 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_11 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM2_12 d2 in1 in2 in2 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_1 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_2 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_3 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_4 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_5 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_6 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_7 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_8 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_9 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_10 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_11 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM3_12 d3 in1 in3 in3 sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_1 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_2 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_3 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_4 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_5 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_6 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_7 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_8 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_9 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_10 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_11 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XM4_12 d4 in3 vl vl sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1

* CASCODES
XMC2_1 vc cb d2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC3_1 vc cb d3 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMC4_1 out vr d4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1

* LIFT
XMLF_1 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_2 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_3 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_4 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_5 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_6 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_7 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLF_8 ib vr vl vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMLS_1 vl ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XCG_1 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_2 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_3 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_4 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_5 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XCG_6 vl ib vl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1

* DECOUPLING
XCB_1 vss cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1
XCR_1 vss vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1
XCR_2 vss vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1

* DAMPING
XRD_1 in1 rd1 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_2 rd1 rd2 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_3 rd2 rd3 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_4 rd3 rd4 vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRD_5 rd4 bd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XCD_1 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1
XCD_2 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1
XCD_3 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1
XCD_4 vss bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=1

.ends translinear_core_final

* shared replica of the three reciprocal cores, with a lift feed for each

.subckt translinear_bias3 cb vr ib1 ib2 ib3 vf vdd vss


* REPLICA
XMB_1 cb cb r1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMR1_1 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_2 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_3 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_4 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_5 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_6 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR2_1 vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10.0 nf=1

* LIFT FEED
XMN_1 pc vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10.0 nf=1
XMPD_1 pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPE_1 pc pc pd pd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPO1_1 px1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPC1_1 ib1 pc px1 px1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPO2_1 px2 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPC2_1 ib2 pc px2 px2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPO3_1 px3 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPC3_1 ib3 pc px3 px3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPOF_1 pxf pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPCF_1 vf pc pxf pxf sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XCP_1 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCP_2 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCP_3 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCPC_1 vdd pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCPC_2 vdd pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1

* START-UP
* The kick node follows vdd up through XCK and pulls cb up until vn is up, then XMKR holds it at vss.
XCK_1 vdd kick vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XMKR_1 kick vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1
XMKU_1 vdd kick cb vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1

.ends translinear_bias3

* replica and lift reference of the fourth divider

.subckt translinear_bias_final cb vr ib vn vc vdd vss

* CURRENTS
XMN_1 pc vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 nf=1
XMPD_1 pd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPE_1 pc pc pd pd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
* y2 and cb sit only 0.6 V under vdd at ss_cold, where a cascode falls into triode and couples pc into them.
XMPOA_1 y2 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPOB_1 cb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPOC_1 pxc pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPOC_2 pxc pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPOC_3 pxc pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPCC_1 ib pc pxc pxc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPCC_2 ib pc pxc pxc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMPCC_3 ib pc pxc pxc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XCP_1 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCP_2 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCP_3 vdd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCPC_1 vdd pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCPC_2 vdd pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1

* REFERENCE
* vr sits at VGS(MA) + VGS(MBD) - VGS(MF), where MA is three 0.5/20 units in series, MBD two, and MF with MF2
* eight units of 19.5/1.8 in two columns. The long units lift vr, and with it the lift and node c4, so that the
* reciprocal outputs keep their headroom.
XMA_1 y1 y1 ya vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA2_1 ya y1 yc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMA3_1 yc y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMBD_1 y2 y2 yb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMBD2_1 yb y2 y1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMF_1 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF_2 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF_3 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF_4 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF2_1 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF2_2 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF2_3 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMF2_4 vc y2 vr vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMK_1 vr vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 nf=1
XMK_2 vr vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 nf=1
XCY_1 vss y2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1

* CASCODE RAIL
* MF and the core's MC2 and MC3 draw from vc, a follower of the decoupled y2, so that no drain of theirs is on vdd.
XMH_1 vdd y2 vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMH_2 vdd y2 vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMH_3 vdd y2 vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMH_4 vdd y2 vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1

* REPLICA
XMB_1 cb cb r1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMR1_1 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_2 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_3 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_4 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_5 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_6 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_7 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
XMR1_8 r1 r1 vr vr sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1.8 nf=1
.ends translinear_bias_final

* fourth divider, H = Ir·3Ir/S, with its own lift and replica

.subckt translinear_divider_final in1 in2 in3 vn out vdd vss
Xcore in1 in2 in3 out cb vr ib vc vdd vss translinear_core_final
Xbias cb vr ib vn vc vdd vss translinear_bias_final
.ends translinear_divider_final

* Ir copies and the quiet rail

.subckt bias_array vn vf p1 p2 p3 p4 n1 n2 n3 n4 vq vc vdd vss

* NMOS REFERENCE
* Copies run in strong inversion, where a given threshold mismatch moves the current least. The
* reference's own error is common to every copy and cancels in H.
XMNR_1 vf vf mnrs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_2 mnrs1 vf mnrs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_3 mnrs2 vf mnrs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_4 mnrs3 vf mnrs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_5 mnrs4 vf mnrs5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_6 mnrs5 vf mnrs6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_7 mnrs6 vf mnrs7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMNR_8 mnrs7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1

* NMOS COPIES
XMN1_1 n1 vf mn1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_2 mn1s1 vf mn1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_3 mn1s2 vf mn1s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_4 mn1s3 vf mn1s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_5 mn1s4 vf mn1s5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_6 mn1s5 vf mn1s6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_7 mn1s6 vf mn1s7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN1_8 mn1s7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_1 n2 vf mn2s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_2 mn2s1 vf mn2s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_3 mn2s2 vf mn2s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_4 mn2s3 vf mn2s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_5 mn2s4 vf mn2s5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_6 mn2s5 vf mn2s6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_7 mn2s6 vf mn2s7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN2_8 mn2s7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_1 n3 vf mn3s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_2 mn3s1 vf mn3s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_3 mn3s2 vf mn3s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_4 mn3s3 vf mn3s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_5 mn3s4 vf mn3s5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_6 mn3s5 vf mn3s6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_7 mn3s6 vf mn3s7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN3_8 mn3s7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_1 n4 vf mn4as1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_2 mn4as1 vf mn4as2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_3 mn4as2 vf mn4as3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_4 mn4as3 vf mn4as4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_5 mn4as4 vf mn4as5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_6 mn4as5 vf mn4as6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_7 mn4as6 vf mn4as7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4A_8 mn4as7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_1 n4 vf mn4bs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_2 mn4bs1 vf mn4bs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_3 mn4bs2 vf mn4bs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_4 mn4bs3 vf mn4bs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_5 mn4bs4 vf mn4bs5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_6 mn4bs5 vf mn4bs6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_7 mn4bs6 vf mn4bs7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4B_8 mn4bs7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_1 n4 vf mn4cs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_2 mn4cs1 vf mn4cs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_3 mn4cs2 vf mn4cs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_4 mn4cs3 vf mn4cs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_5 mn4cs4 vf mn4cs5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_6 mn4cs5 vf mn4cs6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_7 mn4cs6 vf mn4cs7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1
XMN4C_8 mn4cs7 vf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1

* QUIET RAIL
* The gate reference gq is fed from vdd through its own mirror, never from vq, so vq comes up with vdd.
XMNG_1 pcg vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 nf=1
XMGD_1 pdg pdg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMGE_1 pcg pcg pdg pdg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XMGO_1 gq pdg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1
XCG_1 vdd pdg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
XCGC_1 vdd pcg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
* Two diodes of two long 0.5/20 units each, deep in strong inversion, where VGS moves little with
* temperature, so that vq stays high at the hot corners and gq leaves the feed MGO its headroom at ss_cold
XMG1_1 g1 g1 g1m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMG1B_1 g1m g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMG2_1 gq gq g2m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XMG2B_1 g2m gq g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 nf=1
XCQ_1 vss gq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1
XMQ_1 vdd gq vq vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMQ_2 vdd gq vq vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMQC_1 vdd gq vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
XMQC_2 vdd gq vc vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1

* PMOS COPIES ON VQ
XMNQ_1 pdq vn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=10 nf=1
XMQD_1 pdq pdq mqds1 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQD_2 mqds1 pdq mqds2 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQD_3 mqds2 pdq mqds3 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQD_4 mqds3 pdq mqds4 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQD_5 mqds4 pdq mqds5 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQD_6 mqds5 pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_1 p1 pdq mqo1s1 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_2 mqo1s1 pdq mqo1s2 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_3 mqo1s2 pdq mqo1s3 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_4 mqo1s3 pdq mqo1s4 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_5 mqo1s4 pdq mqo1s5 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO1_6 mqo1s5 pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_1 p2 pdq mqo2s1 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_2 mqo2s1 pdq mqo2s2 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_3 mqo2s2 pdq mqo2s3 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_4 mqo2s3 pdq mqo2s4 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_5 mqo2s4 pdq mqo2s5 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO2_6 mqo2s5 pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_1 p3 pdq mqo3s1 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_2 mqo3s1 pdq mqo3s2 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_3 mqo3s2 pdq mqo3s3 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_4 mqo3s3 pdq mqo3s4 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_5 mqo3s4 pdq mqo3s5 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO3_6 mqo3s5 pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_1 p4 pdq mqo4s1 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_2 mqo4s1 pdq mqo4s2 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_3 mqo4s2 pdq mqo4s3 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_4 mqo4s3 pdq mqo4s4 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_5 mqo4s4 pdq mqo4s5 vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XMQO4_6 mqo4s5 pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XCQD_1 vq pdq vq vq sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 nf=1
.ends bias_array

* SUPPLY LOW-PASS
* Every other cell draws from the rail vs. RQ is a PMOS device in triode with its gate on vss, 0.10 to 0.22 MOhm
* over the corners, and CQA to CQD, 16 units of 10/20 gate, about 9 pF, hold vs to vss, so that at 1 MHz vs
* carries 6 to 13 % of the supply ripple.

.subckt hmean_rail vsup vdd vss
XRQ_1 vdd vss vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 nf=1
XCQA_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQA_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQB_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQC_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQC_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQC_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQC_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQD_1 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQD_2 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQD_3 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
XCQD_4 vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 nf=1
.ends hmean_rail

* harmonic-mean filter, H = 3/(1/x1 + 1/x2 + 1/x3)

.subckt harmonic_mean3 x1 x2 x3 ibias out vdd vss
Xrail vdd vs vss hmean_rail
Xr1 b1 a1 x1 c4 ibias vn ib1 vc vs vss translinear_core_rail
Xr2 b2 a2 x2 c4 ibias vn ib2 vc vs vss translinear_core_rail
Xr3 b3 a3 x3 c4 ibias vn ib3 vc vs vss translinear_core_rail
Xrb ibias vn ib1 ib2 ib3 vf vs vss translinear_bias3
Xf b4 a4 c4 vn out vs vss translinear_divider_final
Xa vn vf b1 b2 b3 b4 a1 a2 a3 a4 vq vc vs vss bias_array
.ends harmonic_mean3
