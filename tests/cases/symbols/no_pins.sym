v {xschem version=3.4.7 file_version=1.2
* Case for the symbol tests: every pin is left out.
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
T {in1: 5 to 100 nA into pin} -155 -87 0 0 0.2 0.2 {}
T {in2: 5 to 100 nA out of pin} -155 -47 0 0 0.2 0.2 {}
T {in3: 30 nA out of pin} -155 -7 0 0 0.2 0.2 {}
T {ibias: 30 nA into pin} -155 33 0 0 0.2 0.2 {}
T {out: 0.8 to 333 nA into pin} 155 -7 0 1 0.2 0.2 {}
T {vdd: 3.0 to 3.6 V} 5 -115 0 0 0.2 0.2 {}
T {vss: 0 V} 5 103 0 0 0.2 0.2 {}
T {@symname} 0 60 0 0 0.3 0.3 {hcenter=true}
T {@name} 165 -135 0 0 0.2 0.2 {}
