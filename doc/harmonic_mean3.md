# harmonic_mean3 (not built yet)

The filter computes H = 3/(1/x1 + 1/x2 + 1/x3) from three reciprocal dividers, a 1:1 summing mirror and a fourth divider, as in Nonlinear Mean Analog Filters (Section 2, Table 1 and Fig. 2a). Nothing of it is drawn or simulated yet. This note keeps the rules that a second review of the plan added, so that they are in place when the work starts.

## Rules from the second review

- The quiet rail's gate reference must be fed by a current that does not come from vq. Every PMOS device sits on vq and ibias goes straight into the cascode-bias replica, so nothing else can lift the follower's gate above vq, and a reference fed from vq itself can stay at 0 V after power-up. One small PMOS mirror on vdd, driven from the ibias NMOS reference, may feed the decoupled gate reference alone. The filter gets a bench that ramps vdd from 0 V with ibias present and checks that vq and the output come up. The pin voltage of ibias is checked too, because an ideal bench source hides a pin that needs 2.8 V.
- Node c of the fourth divider is the drain of the NMOS mirror that draws S, and it is lowest when S is largest (x1 = x2 = x3 = 5 nA, S = 540 nA, H = 5 nA). The mirror needs its output in saturation there at ff_hot. If the drain-voltage match or the cascode that the plan asks for leaves less than about 8·UT plus the mirror's overdrive, the joined sources and tubs of M1 and M4 of the fourth divider are lifted by about 0.3 V, which cancels in the loop, and its cascode bias follows. With the standalone divider's sizes, node c sits at 0.36 V at ff, 85 C and 3.6 V with in1 = 30 nA, in2 = 90 nA and in3 = 540 nA (a single ngspice operating point of the schematic with the kit's ff models, out at 1.5 V).

Both items are listed in `signoff/pending` until the filter is built.
