# Filter ripple over the input range, attempt 1: the divider's supply low-pass drawn in the filter

Change: a fifth cell in the filter's top row, hmean_rail, holds one 1/20 PMOS in triode from vdd to a rail vs, its gate on vss (0.2 to 0.4 MΩ over the corners), and 36 single 10/20 MOS capacitors on vs, about 21 pF. Every other cell of the filter takes vs on its vdd port, so the cascode rails, the quiet rail vq, the feeds, the start-up kick and every guard ring's n-well draw from vs. The assembly was given the rings' net as a parameter, so that vdd became a signal pin of the low-pass cell, and the ring check took vs by a label. Built in a scratch copy of the tree with `make all` and judged by `signoff run signoff/hmean.toml`, which was stopped in its mc bench at ff_cold.

| Row | Design built | With the low-pass |
|---|---|---|
| DRC, LVS, LEF, rebuilt | pass | pass |
| ripple | 0.21 to 11.24 % | 0.06 to 0.41 % over the five points and five corners |
| error | -0.66 to +3.41 % | -0.66 to +3.53 % |
| settling | 10.8 to 18.4 us | 10.1 to 18.4 us |
| startup (at most 300 us) | 177.5 to 213.4 us | 186.9 to 249.6 us |
| bias (at most 1 uA) | 0.97 uA at most | 0.965 uA at most |
| supply shift | 0.0013 to 0.0070 % | 0.0005 to 0.017 % |
| compliance (at most 1.5 V) | 1.11 to 1.31 V | 1.07 to 1.29 V |
| mismatch at tt, equal points and skewed point | 2.07 and 1.92 % | 2.05 and 2.66 % |
| mismatch at ss_cold | 2.52 to 2.62 %, skewed 2.38 % | not measured: the op of most samples failed |
| area (stretch) | 156,632 um² | 199,650 um² |

The corners run tt, ss_cold, ss_hot, ff_cold, ff_hot. At ss_cold the mc deck's op failed on most of signoff's samples: Newton from the nodeset on vq, then source stepping, failed, and the 1 ms transient op of `optran 1 0 1 1u 1m 0` stopped with "Transient op failed, timestep too small" at node vout#branch. On the deck of ss_cold sample 24, a 100 us supply ramp in the transient op (`optran 1 0 1 1u 1m 100u` and `optran 1 0 0 1u 1m 100u`) and a nodeset of 2.75 V on vs failed the same way. The startup bench, a 10 us ramp of vdd and ibias in a transient with a fine step, reached the powered state at every corner, so the failure is the mc deck's route to its operating point, not power-up. With the op failing at -40 C the three cold mismatch rows and the skewed one read no value, and the run cannot pass.

Result: the ripple row is met at every point and corner, and the mismatch rows at -40 C cannot be measured by the mc deck as it stands. Not landed.

A second try replaced the PMOS by one 40 um xhigh_po bar (about 0.3 MΩ), with the same 21 pF. On the deck of ss_cold sample 24, source stepping then reached the op where the PMOS had failed, and so it did for seeds 1 to 8 at 30 nA. DRC, LVS and the ring check passed (194,130 um²). signoff's run, stopped in its mc bench, found tt sample 7 at 100, 100, 100 nA on a state with vs at -8.0 V and 1.84 A through the bar, which the bar's voltage term allows and no supply could give, after source stepping reported success: ratio_high read 0.106 there and the row 16.9 %. That layout is not landed either.
