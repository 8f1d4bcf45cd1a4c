# Filter skewed mismatch at -40 C, attempt 4: the copies' share, bounded by copies without mismatch

Idea: the Ir copies carry a fixed 30 nA, so their gate area costs no settling. By the filter's note (Budget) they give about 0.95 % at the skewed point at -40 C, against about 2.9 % from the loops. Removing their share is the most that any change of the copies can do.

Measure: the skewed point with every copy and reference stack of the bias array free of mismatch. In signoff's ss_cold and ff_cold sample decks of the layout of 53d9d61, with the mc bench of 6de5cdc, the 56 NMOS units with gate vf and the 30 PMOS units with gate pdq are instantiated through a wrapper subcircuit that passes their sizes to the kit's device and sets MC_MM_SWITCH = 0 for its own instance. ngspice hands a subcircuit's parameter down to the subcircuits it calls, where it shadows the global switch. This was checked on a deck of three devices: a wrapped device read its nominal current with the switch on globally, and it drew a mismatch with the wrapper's switch at 1 and the global switch at 0. The references' own errors cancel in H, so removing them changes nothing else. The draws are `python -m zamtranslinear.freshmc` on the two decks, seeds 1001 to 1200, no seed voided.

| Figure, seeds 1001 to 1200 | Design built | Copies without mismatch |
|---|---|---|
| ss_cold, equal points and skewed point | 2.44 to 2.45 %, 2.99 % | 2.38 to 2.40 %, 2.79 % |
| ff_cold, equal points and skewed point | 2.45 to 2.46 %, 3.00 % | 2.38 to 2.40 %, 2.79 % |
| settling, ripple, area | 10.1 to 18.5 us, 0.07 to 0.50 %, 201,001 um² | the same (no circuit is changed) |

By the difference of the two draws the copies give about √(2.99² - 2.79²) = 1.1 % at -40 C. The draws are on different device lists, so the difference carries the standard error of both (about 0.15 points each). Even copies without any mismatch leave the skewed point at 2.79 %, 0.21 points under the limit, or 1.4 standard errors of a 200-sample draw.

A real change of the copies reaches much less than this bound:

- In strong inversion a stack's current sigma goes as one over its length at a given width, and its overdrive as the square root of length over width (the filter's note, Budget). So at a given overdrive, halving the sigma takes twice the length and twice the width, which is four times the gate.
- The PMOS copies give about 70 % of the copies' share by the budget (0.51 % from the copy into b4 and 0.46 % from the copy into b1, at tt). The copy into b4 keeps vq - b4 = 0.431 V at ss_cold (the filter's note, Operating points), against the 0.40 V at which a stack stays within 1 % of its matched current. So the PMOS stacks cannot grow longer at their width, and every PMOS copy mirrors the one diode MQD, so none can grow alone.
- Four times the PMOS gate is 4,800 um² in PCOPY. Columns of 2 um units stop at seven by the n-well tap rule (LU.3; the filter's note, Bias array), so that is about three arrays of 200 um height, two bias-array columns more than now. Each column costs 40 to 50 um of width over the whole height of the box, which takes the area more than a tenth over 201,001 um².
- The NMOS stacks have room to grow: in2 of the reciprocal dividers sits at 0.79 to 0.84 V against 1.16 to 1.22 V on the diode's gate vf (schematic op at ff_cold and ss_cold). They give about 28 % of the copies' share, so halving their sigma lowers the skewed point by about 0.03 points.

Result: no change of the copies alone brings the skewed point below 2.79 %, and the ones that fit the bias row, the headroom and a tenth of area gain less than 0.1 point, under the standard error of a 200-sample draw. No copy change is built.
