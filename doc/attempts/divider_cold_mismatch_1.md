# Divider mismatch at -40 C, attempt 1: five units per loop device

Change: M1 to M4 of translinear_core each take a fifth 19.5/1.8 unit (25 % more gate per loop device). The layout recipes read the sizes from the schematic, so the loop tubs and rings grew with them. Damping, lift, replica and cascodes were left as drawn. Built in a scratch copy of the tree with `make all` and judged by `signoff run signoff/divider.toml`.

| Row | Four units (design built) | Five units |
|---|---|---|
| mismatch_cold, _low_cold, _high_cold (ss_cold) | 3.21, 3.18, 3.29 % | 2.41, 2.39, 2.46 % |
| mismatch, _low, _high (tt) | 2.50, 2.49, 2.56 % | 1.88, 1.87, 1.91 % |
| settling, worst edge | 9.07 us (ff_hot) | 12.76 us (ff_hot) |
| settling by corner | 7.87, 7.65, 8.94, 7.40, 9.07 us | 10.46, 9.41, 11.31, 9.73, 12.76 us |
| error | -2.36 to +2.07 % | -2.24 to +2.08 % |
| area | 18,031 um² | 17,669 um² |

The corners run tt, ss_cold, ss_hot, ff_cold, ff_hot. The worst edge is the I1 step from 60 to 30 nA. Its response undershoots by 11.5 % at 5 us and comes back over +1 % (1.33 % at 11 us) before it settles, while with four units the second swing peaks at 0.72 %.

The same gate area in other shapes, in the same way: four units of 24.4/1.8 settle in 12.91 us at ff_hot. Four units of 19.5/2.25 settle in 12.72 us and take the error row to -8.94 % at ss_hot.

Result: the cold rows are met and the settling row is missed. Not landed.
