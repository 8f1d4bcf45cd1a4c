# Filter skewed mismatch at -40 C, attempt 3: eight units in M2 and M3 of the reciprocal loops

Idea: attempt 2 gave M1 and M2 more gate alone, which breaks the loop's size ratio. Around a loop in weak inversion I1·I2/(W1·W2) = I3·I4/(W3·W4), so a reciprocal output stays Ir²/x only while W1·W2 = W3·W4, and every pair that keeps it holds M3 or M4, whose source or gate is the input node. The cheapest such pair for that node is M3 with M1 or M2: in the fourth divider's measured split of node c4 (the filter's note, The bound) M3 puts 48 fF per unit on its source node and M4 70 fF. With one device of each pair at eight units and the other two at six, the loop's sigma falls to √(2/6 + 2/8)/√(4/6) = 0.935 of its value, and by the note's budget at -40 C (reciprocal loop 2.27 %, fourth loop 1.75 %, copies 0.95 %) the skewed point from about 3.0 to 2.9 %.

Choice of pair: the schematic step bench (`signoff sim signoff/hmean.toml step --schematic`) at the three corners where the extracted design settles slowest, worst edge in us:

| Schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| design built (six units in each loop device) | 11.46 | 12.40 | 13.83 |
| M1 and M3 of eight units | 16.13 | 16.24 | 18.75 |
| M2 and M3 of eight units | 15.72 | 13.16 | 15.31 |

Change: XM2_7, XM2_8, XM3_7 and XM3_8 added to translinear_core_rail in `cells/harmonic_mean3.spice`, M1 and M4 kept at six units. The core recipe draws every loop tub of the core with the eight-unit outline, and M1 and M4 fill theirs with dummies. Built in a scratch copy of 81c0158 with `make all` and judged by a whole `signoff run signoff/hmean.toml` (verdict OPEN on settling alone). The fresh draws are `python -m zamtranslinear.freshmc` on that run's ss_cold and ff_cold sample decks, seeds 1001 to 1200, no seed voided.

| Figure | 81c0158 (layout of 53d9d61) | Attempt 3 |
|---|---|---|
| DRC, LVS, planted faults | pass | pass |
| mismatch rows at tt, signoff's 30 seeds | 1.80, 1.80, 1.80 %, skewed 2.04 % | 1.66, 1.66, 1.66 %, skewed 2.03 % |
| mismatch_skew_cold_30, signoff's 30 seeds | 2.59 % (ss_cold), 2.60 % (ff_cold) | 2.59 % (ss_cold), 2.60 % (ff_cold) |
| fresh seeds at ss_cold, equal points and skewed point | 2.44 to 2.45 %, 2.99 % | 2.24 to 2.26 %, 3.00 % |
| fresh seeds at ff_cold | 2.45 to 2.46 %, 3.00 % | 2.25 to 2.27 %, 3.01 % |
| settling, worst edge | 18.51 us (ff_hot) | 20.94 us (tt), 13 % worse |
| settling by corner, four edges (tt, ss_cold, ss_hot, ff_cold, ff_hot) | 15.9, 15.9, 12.9, 13.9; 12.0, 15.2, 10.8, 11.4; 12.1, 17.7, 10.1, 14.9; 14.0, 13.3, 11.4, 12.0; 18.4, 18.5, 14.4, 15.8 | 17.2, 20.9, 14.5, 15.1; 13.6, 17.6, 11.9, 12.3; 19.3, 18.7, 15.8, 16.6; 14.4, 18.3, 12.4, 12.8; 20.0, 19.3, 16.5, 17.3 |
| error | -0.66 to +3.42 % | -0.70 to +3.84 % |
| ripple | 0.07 to 0.50 % | 0.07 to 0.51 % |
| area | 201,001 um² | 207,120 um² (3.0 % more) |

The edges are in the bench's order: all three inputs up, all down, x1 up, x1 down. Every edge at every corner is slower, the steps of all three inputs as well as those of x1 alone: on the all-down edge at tt the schematic output swings to -35.5 % at 5 us, +6.6 % at 9 us and -1.32 % at 14 us, against -32.6, +5.1 and -0.97 % for the design built, so its third swing leaves the 1 % band later.

The equal points fell by 0.2 points, which is more than the budget's 0.05, and the skewed point did not move. A draw of 200 samples has a standard error of about 0.15 points at 3 %, and two draws on different device lists are independent, so a change of 0.1 points, which is what the budget gives for this lever, is not resolved by one draw each.

Result: settling worsens by more than a tenth, the skewed point reads 3.00 and 3.01 % against a fresh draw, and the change is left out.
