# Filter skewed mismatch at -40 C, attempt 1: eight units in every reciprocal loop device

Idea: the reciprocal loop of the smallest input enters the skewed point with weight 0.91 (the filter's note, Sigma budget), so more gate in all four devices of each reciprocal loop lowers the point directly. Eight units instead of six take that loop's sigma to √(6/8) = 0.87 of its value.

Change: M1 to M4 of translinear_core_rail each take units 7 and 8 of 19.5/1.8; the recipes read the sizes from the schematic, so the loop tubs and rings grew with them. Built on the layout in two rows before the supply low-pass (arrangement 10 in the filter's note, Area) in a scratch copy of the tree with `make all`, and judged by `signoff run signoff/hmean.toml`.

| Figure | Six units (design of that time) | Eight units |
|---|---|---|
| settling over the corners and edges | 10.8 to 18.4 us | 15.3 to 25.96 us |
| area | 156,632 um² | 156,632 um² |

Only these figures of the run were kept. Its mismatch figures were not recorded, and no fresh draw was run on it.

The worst edge grew by 1.41 for 1.33 times the gate, about the rate at which the divider's settling grows with its gate (the divider's note, Mismatch at -40 C).

Result: settling worsens by more than a tenth, and the change is left out.
