v {xschem version=3.4.7 file_version=1.2
* Case for the symbol tests: the in3 pin is named in2.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* translinear_divider is defined by its own netlist, which the testbench must include"
}
V {}
S {}
E {}
L 4 -160 -120 160 -120 {}
L 4 160 -120 160 120 {}
L 4 160 120 -160 120 {}
L 4 -160 120 -160 -120 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 0 -160 0 {}
L 4 -180 40 -160 40 {}
L 4 160 0 180 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=in1 dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=in2 dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=in2 dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=ibias dir=in}
B 5 177.5 -2.5 182.5 2.5 {name=out dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {in1: 5 to 100 nA into pin} -155 -87 0 0 0.2 0.2 {}
T {in2: 5 to 100 nA out of pin} -155 -47 0 0 0.2 0.2 {}
T {in3: 30 nA out of pin} -155 -7 0 0 0.2 0.2 {}
T {ibias: 30 nA into pin} -155 33 0 0 0.2 0.2 {}
T {out: 0.8 to 333 nA into pin} 155 -7 0 1 0.2 0.2 {}
T {vdd: 3.0 to 3.6 V} 5 -115 0 0 0.2 0.2 {}
T {vss: 0 V} 5 103 0 0 0.2 0.2 {}
T {@symname} 0 60 0 0 0.3 0.3 {hcenter=true}
T {@name} 165 -135 0 0 0.2 0.2 {}
