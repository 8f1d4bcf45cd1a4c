# Release notes: first release

The first release holds two blocks on SKY130 at 3.3 V: the translinear multiplier and divider `translinear_divider` and the three-input harmonic-mean filter `harmonic_mean3`. This file says what each block does, its pins, every row of the specification with its figure and the run that made it, and every row still open. The release is not cut: `signoff/pending` still holds rows that are neither met nor shown out of reach (Release run, below).

## What the release holds

| Block | Does | Schematic | Layout recipe | LEF abstract | xschem symbol | Design note | Datasheet |
|---|---|---|---|---|---|---|---|
| translinear_divider | Iout = I1·I2/I3, with I3 = 30 nA, in weak inversion | `cells/translinear_divider.spice` | `cells/translinear_divider.py` | `lef/translinear_divider.lef` | `xschem/translinear_divider.sym` | `doc/translinear_divider.md` | `doc/translinear_divider_datasheet.md` |
| harmonic_mean3 | H = 3/(1/x1 + 1/x2 + 1/x3), from three reciprocal dividers, a summing node and a fourth divider (Nonlinear Mean Analog Filters, Section 2) | `cells/harmonic_mean3.spice` | `cells/harmonic_mean3.py` | `lef/harmonic_mean3.lef` | `xschem/harmonic_mean3.sym` | `doc/harmonic_mean3.md` | `doc/harmonic_mean3_datasheet.md` |

The layouts, netlists and benches are built from source by `make`; the LEF abstracts are written by Magic from the built GDS (`make lef`) and compared with the committed ones by signoff's rebuilt check. No GDS is committed.

## Pins

The pins are in the schematics' port order, which the symbols and the LEF abstracts keep. A current "into pin" flows from the user's circuit into the block.

translinear_divider:

| Pin | Sense and range |
|---|---|
| in1 | 5 to 100 nA into the pin (I1) |
| in2 | 5 to 100 nA out of the pin (I2); the pin stays at 0.3 V or more; the settling figures are for an ideal sink, and a larger sink than a simple mirror, such as the transfer bench's cascoded mirror, can miss the settling row |
| in3 | 30 nA out of the pin (I3); the pin stays at 0.3 V or more |
| ibias | 30 nA into the pin |
| out | I1·I2/I3, 0.8 to 333 nA into the pin, held within 1 % down to the compliance row's voltage; the ripple figures are for out held at a fixed voltage to vss, and a load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row |
| vdd | 3.0 to 3.6 V; the block draws it through its own low-pass onto an inner rail vq, which carries every guard ring's n-well and has about 0.2 uA to spare, so a neighbour that injects into the substrate needs a guard ring of its own on vdd |
| vss | 0 V |

harmonic_mean3:

| Pin | Sense and range |
|---|---|
| x1, x2, x3 | 5 to 100 nA out of each pin; each pin stays at 0.3 V or more |
| ibias | 30 nA into the pin, at 2.6 V or less |
| out | H, 5 to 100 nA into the pin, held within 1 % down to the compliance row's voltage; the ripple figures are for out held at a fixed voltage to vss, and a load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row |
| vdd | 3.0 to 3.6 V; the block draws it through its own low-pass onto an inner rail vs, which carries every guard ring's n-well and sits up to 0.28 V under vdd at x = 5, 5, 5 nA, so a neighbour that injects into the substrate needs a guard ring of its own on vdd; inputs drawn while vdd is down pull the x pins below vss |
| vss | 0 V |

## translinear_divider: every row

From `signoff run signoff/divider.toml` on the layout with the supply low-pass (SIGNOFF PASS). The table is signoff's own table of that run, copied here. The three rows at -40 C are met on signoff's 30 fixed seeds, while a fresh draw of 200 seeds reads 3.05 to 3.16 % (the divider's note, Mismatch at -40 C), so the design misses them against a fresh draw.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Iout against I1*I2/I3 with I3 = 30 nA, inputs 5 to 100 nA | at least -5, at most 5 | -2.3651 | % | ss_cold | -2.3651 | 2.068 | met |
| Monte Carlo sigma of output over ideal, 30 nA inputs | at most 0.03 | 0.021619 |  | tt, sigma/mean of 30 samples | 0.021619 | 0.021619 | met |
| Monte Carlo sigma of output over ideal, 5 nA inputs | at most 0.03 | 0.021513 |  | tt, sigma/mean of 30 samples | 0.021513 | 0.021513 | met |
| Monte Carlo sigma of output over ideal, 100 nA inputs | at most 0.03 | 0.022107 |  | tt, sigma/mean of 30 samples | 0.022107 | 0.022107 | met |
| output ripple peak-to-peak, 100 mV amplitude at 1 MHz on vdd | at most 2 | 0.90758 | % | ff_cold | 0.031278 | 0.90758 | met |
| DC output shift over vdd from 3.0 to 3.6 V | at most 1 | 0.0014365 | % | ss_hot | 0.0010158 | 0.0014365 | met |
| 1 % settling for a 30 to 60 nA step and back | at most 10 | 9.0997 | us | ff_hot | 4.7708 | 9.0997 | met |
| vdd current plus bias-pin current at 30 nA inputs | at most 1 | 0.15066 | uA | ff_hot | 0.14943 | 0.15066 | met |
| area | at most 5000 | 29386 | um2 | the bounding box of translinear_divider | 29386 | 29386 | missed (stretch) |
| lowest in2 pin voltage over the dc points | at least 0.3 | 0.47817 | V | ff_hot | 0.47817 | 0.78007 | met |
| lowest in3 pin voltage over the dc points | at least 0.3 | 0.35723 | V | ff_hot | 0.35723 | 0.70013 | met |
| lowest voltage of a tub node that carries a junction diode, over the dc points | at least 0.1 | 0.18686 | V | ss_cold | 0.18686 | 0.27094 | met |
| lowest output voltage within 1 % of the output current, must be at most the 1.5 V at which the dc and mc benches hold out | at most 1.5 | 0.77367 | V | ff_hot | 0.7182 | 0.77367 | met |
| Monte Carlo sigma of output over ideal, 30 nA inputs, at -40 C | at most 0.03 | 0.027731 |  | ss_cold, sigma/mean of 30 samples | 0.027723 | 0.027731 | met |
| Monte Carlo sigma of output over ideal, 5 nA inputs, at -40 C | at most 0.03 | 0.027489 |  | ss_cold, sigma/mean of 30 samples | 0.027479 | 0.027489 | met |
| Monte Carlo sigma of output over ideal, 100 nA inputs, at -40 C | at most 0.03 | 0.028415 |  | ss_cold, sigma/mean of 30 samples | 0.028393 | 0.028415 | met |

DRC (Magic's full rules and the kit's KLayout deck), LVS, pex, the LEF check, the rebuilt check and the three planted faults (double_width caught by the error row, body_to_ground by LVS, ring_removed by the ring check) pass in the same run.

## harmonic_mean3: every row

From `signoff run signoff/hmean.toml` in the clean-clone CI run on 0e2b8cc, on the layout of 53d9d61 (SIGNOFF OPEN: settling and mismatch_skew_cold are missed and stand in `signoff/pending`). The table is signoff's own table of that run, copied here. The psr bench holds the ends of the input range (x = 5, 5, 5, 100, 100, 100, 100, 5, 5 and 5, 100, 100 nA) beside 30, 30, 30 nA.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output against the harmonic mean of x1, x2, x3, inputs 5 to 100 nA | at least -5, at most 5 | 3.4245 | % | ss_hot | -0.65829 | 3.4245 | met |
| Monte Carlo sigma of output over ideal, 30 nA inputs | at most 0.03 | 0.017986 |  | tt, sigma/mean of 30 samples | 0.017986 | 0.017986 | met |
| Monte Carlo sigma of output over ideal, 5 nA inputs | at most 0.03 | 0.018007 |  | tt, sigma/mean of 30 samples | 0.018007 | 0.018007 | met |
| Monte Carlo sigma of output over ideal, 100 nA inputs | at most 0.03 | 0.018025 |  | tt, sigma/mean of 30 samples | 0.018025 | 0.018025 | met |
| Monte Carlo sigma of output over ideal, inputs 5, 100 and 100 nA | at most 0.03 | 0.020435 |  | tt, sigma/mean of 30 samples | 0.020435 | 0.020435 | met |
| output ripple peak-to-peak, 100 mV amplitude at 1 MHz on vdd | at most 2 | 0.50184 | % | ss_hot | 0.066117 | 0.50184 | met |
| DC output shift over vdd from 3.0 to 3.6 V | at most 1 | 0.0075264 | % | ss_hot | 0.00091373 | 0.0075264 | met |
| 1 % settling for a 30 to 60 nA step and back | at most 10 | 18.505 | us | ff_hot | 10.124 | 18.505 | missed |
| vdd current plus bias-pin current at 30 nA inputs | at most 1 | 0.96647 | uA | ff_hot | 0.95034 | 0.96647 | met |
| area | at most 25000 | 2.01e+05 | um2 | the bounding box of harmonic_mean3 | 2.01e+05 | 2.01e+05 | missed (stretch) |
| lowest x pin voltage over the dc points, which a real current sink needs | at least 0.3 | 0.49138 | V | ff_hot | 0.49138 | 0.78774 | met |
| lowest output voltage within 1 % of the output current, must be at most the 1.5 V at which the benches hold out | at most 1.5 | 1.3007 | V | ss_hot | 1.1054 | 1.3007 | met |
| highest ibias pin voltage over the dc points, which a user's PMOS current source from vdd must reach | at most 2.6 | 1.7758 | V | ss_cold | 1.0328 | 1.7758 | met |
| time from the start of a 10 us ramp of vdd and ibias until the output stays within 1 % of its final value | at most 300 | 216.56 | us | ss_hot | 160.4 | 216.56 | met |
| lowest voltage of a tub node that carries a junction diode, over the dc points | at least 0.1 | 0.18685 | V | ss_cold | 0.18685 | 0.27109 | met |
| lowest drain-source voltage of the reciprocal output cascodes MC4 under node c4, over the dc points | at least 0.2 | 0.22599 | V | ff_hot | 0.22599 | 0.39567 | met |
| Monte Carlo sigma of output over ideal, 30 nA inputs, at -40 C | at most 0.03 | 0.022853 |  | ff_cold, sigma/mean of 30 samples | 0.022735 | 0.022853 | met |
| Monte Carlo sigma of output over ideal, 5 nA inputs, at -40 C | at most 0.03 | 0.022839 |  | ff_cold, sigma/mean of 30 samples | 0.02272 | 0.022839 | met |
| Monte Carlo sigma of output over ideal, 100 nA inputs, at -40 C | at most 0.03 | 0.022908 |  | ff_cold, sigma/mean of 30 samples | 0.02279 | 0.022908 | met |
| Monte Carlo sigma of output over ideal, inputs 5, 100 and 100 nA, at -40 C | at most 0.03 | 0.026034 |  | ff_cold, sigma/mean of 30 samples | 0.025912 | 0.026034 | met |
| Monte Carlo sigma of output over ideal, inputs 5, 100 and 100 nA, at ff_cold, over 200 samples | at most 0.03 | 0.030939 |  | ff_cold, sigma/mean of 200 samples | 0.030939 | 0.030939 | missed |

DRC, LVS, pex, the LEF check, the rebuilt check and the three planted faults (double_width in the fourth divider caught by the error row, body_to_ground by LVS, ring_removed by the ring check) pass in the same run.

## Rows still open

| Row | Best figure | Run | Reason | Out of reach? |
|---|---|---|---|---|
| harmonic_mean3 settling (at most 10 us) | 9.47 us with every edge within 10 us (attempt 5 in the filter's note, Settling); the design built reads 10.1 to 18.5 us | attempt 5: its own signoff run, recorded in the note; the design built: `signoff run signoff/hmean.toml` on 53d9d61 | the bound t·sigma²·I from the measured capacitances and gm/I: within the 1 uA bias row the c4 pole alone needs a smaller fourth loop than the skewed mismatch row allows; attempt 5 met settling and missed mismatch_skew (3.22 %) and the error row; attempts 6 to 9 are recorded in the note | yes, by the bound and five recorded attempts; signoff's `out_of_reach` key cannot be given to it (see Release run) |
| harmonic_mean3 area (stretch, at most 25,000 um²) | 201,001 um² for the design built (arrangement 11), 156,632 um² before the supply low-pass | `signoff run signoff/hmean.toml` on the commits named in the filter's note, Area | the floor of 26,122 um² (the filter's note, Area floor) lies above the row, because the low-pass capacitor holds 3,200 um² of gate | yes, by the floor |
| translinear_divider mismatch at -40 C (the project's copies of the three mismatch rows at ss_cold and ff_cold, at most 3 %) | met on signoff's 30 samples (2.77, 2.75 and 2.84 % at ss_cold); 3.08, 3.05 and 3.16 % over 200 fresh seeds at ss_cold | `signoff run signoff/divider.toml` on the layout with the supply low-pass; `python -m zamtranslinear.freshmc` | the loop ratio moves by 2·ΔVT·gm/I, and gm/I grows by the 300/233 of UT at -40 C; settling grows with the loop's gate area and sigma falls with its root, and over three recorded attempts t·σ² stays near 87 us·%², so within 10 us σ is at least 2.96 % at -40 C (the divider's note, Mismatch at -40 C); signoff's fixed seeds sit low on this layout | yes, against a fresh draw |
| harmonic_mean3 mismatch at -40 C at the skewed point (the project's mismatch_skew_cold, at most 3 % over 200 samples at ff_cold) | 3.09 % at ff_cold over signoff's seeds 1 to 200 for the design built (3.08 % at ss_cold on the same seeds); 2.99 and 3.00 % over fresh seeds 1001 to 1200; signoff's 30 seeds pass mismatch_skew_cold_30 (2.59 and 2.60 %) | `signoff run signoff/hmean.toml` with the row, on the layout of 53d9d61; `python -m zamtranslinear.freshmc` | the reciprocal loop of the smallest input and the fourth loop set the point; every pair of loop devices that keeps a reciprocal output at Ir²/x holds one on the input node, so more loop gate slows settling by more than a tenth (attempts 1 and 3), twelve units in M1 and M2 break the loop's size ratio (attempt 2), and copies without mismatch still leave 2.79 % (attempt 4) | yes, by four recorded attempts, which the row carries as `out_of_reach` |
| translinear_divider area (stretch, at most 5,000 um²) | 29,386 um² with the supply low-pass (18,031 um² before it) | `signoff run signoff/divider.toml` on the layout with the supply low-pass | the floor of 6,086 um² (the divider's note, Area floor) lies above the row, because the low-pass capacitor holds 1,600 um² of gate | yes, by the floor |
| The second release (log and antilog cells, geometric-mean filter, gm-C low-pass, and their faults) | not built | none | not built yet; each has its row in `signoff/pending` | no |

## Release run

`signoff run signoff/divider.toml --release` was run on the working tree of the change that added the divider's supply low-pass, and `signoff run signoff/hmean.toml --release` on 7b77fcc, in the clean clone of its CI run.

| Configuration | Verdict | What failed |
|---|---|---|
| signoff/divider.toml | SIGNOFF PASS | nothing; its area row is a stretch row, which gates nothing, and its three mismatch rows at -40 C pass on signoff's fixed seeds |
| signoff/hmean.toml | SIGNOFF FAIL (release) | spec: settling, 10.1 to 18.5 us against 10 us. mismatch_skew_cold (named mismatch_skew_cold_200 on that commit; 3.08 % at ss_cold and 3.09 % at ff_cold, when the row still ran at both) fails too, but the report marks it as one that may stand, by its `out_of_reach` records. At a release an open row fails unless its row carries signoff's `out_of_reach` records, and the row is one of the locked limits file, which the configuration cannot give a key: a row of the same name in `signoff/hmean.toml` is refused by `signoff validate` ("needs a name of its own") |

The release is not cut. The filter's settling row, which the bound and five recorded attempts show out of reach, cannot carry its records to signoff. The divider's three mismatch rows at -40 C pass on signoff's fixed seeds but are missed against a fresh draw, which the bound and three recorded attempts show out of reach, and `signoff/pending` holds them as a row whose reason starts with 'tool:', since signoff refuses a pending row that nothing fails. The filter's skewed point at -40 C misses over 200 samples (mismatch_skew_cold), which four recorded attempts show out of reach; that row is the project's own and carries the records as `out_of_reach`. `signoff/pending` also holds both stretch area rows, whose floors lie above their limits and so show them out of reach, and every block, row and fault of the second release, which are not built yet.
