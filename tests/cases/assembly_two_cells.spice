* Test input of the assembly tests: the divider's core and bias cell placed by a top cell of two instances.
* The subcircuits come from the built parts of cells/translinear_divider.spice.

.subckt translinear_divider in1 in2 in3 ibias out vdd vss
Xcore in1 in2 in3 out ibias vr ib vdd vss translinear_core
Xbias ibias vr ib vdd vss translinear_bias
.ends translinear_divider
