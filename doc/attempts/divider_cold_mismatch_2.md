# Divider mismatch at -40 C, attempt 2: damping retuned for five units

Change: attempt 1's loop, with the length of every RD segment and the width of CD scaled in signoff's extracted step decks. A throwaway script copies each corner's run.sp and cells.spice, rescales the netlist, reruns ngspice with one thread, and measures the output with the step bench's own post step (`python -m zamtranslinear.measure step`). The mismatch rows do not depend on RD or CD, and they read as in attempt 1.

Worst edge over the five corners, us, with the corner that sets it:

| RD scale | CD 0.7 | CD 1.0 | CD 1.3 |
|---|---|---|---|
| 1.0 | 14.85 (ff_hot) | 12.76 (ff_hot) | 11.31 (ss_hot) |
| 1.3 | 14.22 (ff_hot) | 11.44 (ff_hot) | 12.47 (ss_hot) |
| 1.6 | 13.53 (ff_hot) | 12.39 (ss_hot) | 14.07 (ss_hot) |

At the best point (RD 1.0, CD 1.3) ff_hot reads 10.82 us. A wider search at ff_hot alone, with RD scaled by 2.0 and 2.5 and CD by 0.5 to 1.0, read 12.16 to 13.83 us. A plain capacitor on node b (RD scaled by 0.02, CD by 1.5, 2.5 and 4) read 15.26 to 18.05 us there.

Result: 11.31 us at best, against 10 us. Not landed.
