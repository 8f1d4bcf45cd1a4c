# Divider mismatch at -40 C, attempt 3: a second damping network on node c

Change: attempt 1's loop, with a series RC from node c (in3) to vss added to signoff's extracted step decks as ideal elements, in the same throwaway script as attempt 2, with RD and CD rescaled as well. Node c is the output of the follower M3 and carries M4's gate. On the I1-to-Iout AC transfer at 30/30 nA, 3 MΩ and 0.3 pF took the peaking of five units from 1.14 to 1.00, at the cost of bandwidth.

At ff_hot alone, 36 points (R of 4, 6 and 8 MΩ, C of 0.2, 0.3 and 0.45 pF, RD scaled by 1.0 or 1.3, CD by 1.0 or 1.3) read 10.51 to 18.12 us. The three best, over the five corners:

| R, C, RD scale, CD scale | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|
| 8 MΩ, 0.2 pF, 1.0, 1.0 | 10.07 | 9.63 | 11.38 | 9.70 | 10.71 | 11.38 |
| 4 MΩ, 0.2 pF, 1.3, 1.0 | 10.03 | 9.67 | 11.50 | 9.33 | 10.51 | 11.50 |
| 6 MΩ, 0.2 pF, 1.3, 1.0 | 10.27 | 9.64 | 11.77 | 9.47 | 10.82 | 11.77 |

Across attempts 1 to 3 the worst settling time t and the loop's cold sigma σ keep t·σ² near 87 us·%²: 9.07 us × (3.11 %)² for four units, and 11.31 us × (2.78 %)² for five. Here 3.11 % is the fresh-seed figure at ss_cold (seeds 1001 to 1200), and 2.78 % is that figure scaled by the root of the gate area. Within 10 us, σ is then at least 2.96 % at -40 C.

Result: 11.38 us at best, against 10 us. Not landed. The rows are out of reach with this loop and its RC damping while the settling row holds.
