| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Iout against I1*I2/I3 | at least -5, at most 5 | 1.5 | % | ss_hot | -1.2 | 1.5 | met |
| output ripple peak-to-peak | at most 2 |  | % |  |  |  | not measured |
| vdd current \| bias-pin current | at most 1 | 0.09 | uA | tt | 0.09 | 0.09 | met |
| area | at most 5000 | 12523 | um2 | the bounding box of translinear_divider | 12523 | 12523 | missed (stretch) |
