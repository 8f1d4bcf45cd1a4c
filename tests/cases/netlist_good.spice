* two small cells for the netlist reader

.SUBCKT pair in out
+ vss
* loop units, one of them split over a continuation
XM1_1 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1 ; first unit
XM1_2 in in vss vss sky130_fd_pr__nfet_g5v0d10v5 w = 17.5 l = 2 $ spaces around =
+ nf=1
xm2_1 out in vss vss SKY130_FD_PR__NFET_G5V0D10V5 W=17.5 L=2 NF=1 m=1
xm2_2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=2 nf=1 m=1
XMC_A_1 vdd$1 out vss vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=1
.ENDS pair

.subckt suffixes a b
XS_1 a b probe p1=1meg p2=1m p3=0.35u p4=10k p5=1e-6 p6=1MEG p7=1M p8=17.5 p9=2 p10=4.7f p11=2G p12=-3n
.ends

.end
