| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output against the harmonic mean of x1, x2, x3, inputs 5 to 100 nA | at least -5, at most 5 | -2.05 | % | ss_hot | -2.05 | 1.8 | met |
| output ripple peak-to-peak, 100 mV amplitude at 1 MHz on vdd | at most 2 | 3.55 | % | ss_hot | 2.0 | 3.55 | missed |
| vdd current plus bias-pin current at 30 nA inputs | at most 1 | 0.903 | uA | ss_hot | 0.894 | 0.903 | met |
| area | at most 25000 | 21400 | um2 | the bounding box of harmonic_mean3 | 21400 | 21400 | met (stretch) |
| time from the start of a 10 us ramp of vdd and ibias until the output stays within 1 % of its final value | at most 300 |  | us |  |  |  | not measured |
