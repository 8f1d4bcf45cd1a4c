# Filter skewed mismatch at -40 C, attempt 2: twelve units in M1 and M2 of the reciprocal loops

Attempt 1, eight units in every reciprocal loop device, is in the filter's note (The mc check): settling 15.3 to 25.96 us against 10.8 to 18.4 us, left out.

Idea: in a reciprocal core, in1 and in2 carry Ir and do not move when an input steps, so M1 and M2 (gates on in2 and in1) should take more gate without slowing the loop, while every device's threshold offset still enters r = Ir²/x alike. With M1 and M2 of twelve units and M3 and M4 of six, the loop's sigma falls to √(2/12 + 2/6)/√(4/6) = 0.87 of its value, and the skewed point at -40 C, by the note's budget (reciprocal loop 2.27 %, fourth loop 1.75 %, copies 0.95 %), from about 3.0 to 2.8 %.

Change: XM1_7 to XM1_12 and XM2_7 to XM2_12 added to translinear_core_rail in `cells/harmonic_mean3.spice`; the core recipe draws every loop tub of the core with the twelve-unit outline, M3 and M4 filling theirs with dummies. Built in a scratch copy of 53d9d61 with `make all` and judged by `signoff run signoff/hmean.toml`, stopped in its faults; the fresh draw is `python -m zamtranslinear.freshmc` on that run's ss_cold sample deck with the bench's present holds (seeds 1001 to 1200).

| Figure | 53d9d61 | Attempt 2 |
|---|---|---|
| DRC, LVS | pass | pass |
| mismatch_skew_cold_30, signoff's 30 seeds | 2.59 % (ss_cold), 2.60 % (ff_cold) | 3.30 % (ff_cold), missed |
| fresh seeds at ss_cold, equal points and skewed point | 2.44 to 2.45 %, 2.99 % | 2.33 to 2.35 %, 2.96 % |
| fresh seeds at ff_cold | 2.45 to 2.46 %, 3.00 % | not run: every sample read about four times the ideal output (below) |
| settling | 10.1 to 18.5 us | 8.0 to 35.4 us (worst ss_hot) |
| error | -0.66 to +3.42 % | not measured: the dc bench read +300 % at ff_cold |
| ripple | 0.07 to 0.50 % | 0.05 to 0.31 % |
| area | 201,001 um² | 219,344 um² (reciprocal core 176.1 by 90.8 um instead of 151.0) |

The filter read about four times the ideal output: the dc bench's error row read +300 %, its worst figure, and the mc bench's power-up at ff_cold read ratios of 3.97 to 4.07 on sample 1. This is not a second state. Around a loop the gate-source voltages give I1·I2/(W1·W2) = I3·I4/(W3·W4) in weak inversion, so with M1 and M2 twice as wide as M3 and M4 each reciprocal output is a quarter of Ir²/x, S a quarter of its value and H four times the harmonic mean, at every operating point. The attempt was drawn wrong: M1 and M2 cannot grow alone, and a loop keeps W1·W2 = W3·W4 only if M3 or M4, whose gate or source is on the moving input node, grows with them. Its figures are those of a filter with the reciprocal outputs at a quarter of their current, so they do not measure the lever.

The skewed point at ss_cold read 0.03 points less and the equal points 0.10 less. Two independent draws of 200 seeds each differ with a standard error of about 0.2 points at 3 %, so these figures neither confirm nor refute the 0.2 points that the budget gave for the lever.

Result: the change breaks the filter's transfer (error +300 %), settling worsened by almost twice, and the change is left out. It does not test its idea, which the loop's size ratio rules out.
