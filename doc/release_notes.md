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
| vdd | 3.0 to 3.6 V |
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

From `signoff run signoff/hmean.toml` on 8a7af39 (SIGNOFF OPEN: settling is missed and stands in `signoff/pending`). The table is signoff's own table of that run, copied here; the run on dc54844, the same layout, gave the same table. The ripple row comes from the run on fea7be1, where the psr bench holds the ends of the input range too (SIGNOFF OPEN on settling and ripple, every other row the same): the row is missed at the low end of the input range and at the skewed points.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output against the harmonic mean of x1, x2, x3, inputs 5 to 100 nA | at least -5, at most 5 | 3.415 | % | ss_hot | -0.65712 | 3.415 | met |
| Monte Carlo sigma of output over ideal, 30 nA inputs | at most 0.03 | 0.020712 |  | tt, sigma/mean of 30 samples | 0.020712 | 0.020712 | met |
| Monte Carlo sigma of output over ideal, 5 nA inputs | at most 0.03 | 0.020648 |  | tt, sigma/mean of 30 samples | 0.020648 | 0.020648 | met |
| Monte Carlo sigma of output over ideal, 100 nA inputs | at most 0.03 | 0.02077 |  | tt, sigma/mean of 30 samples | 0.02077 | 0.02077 | met |
| Monte Carlo sigma of output over ideal, inputs 5, 100 and 100 nA | at most 0.03 | 0.019238 |  | tt, sigma/mean of 30 samples | 0.019238 | 0.019238 | met |
| output ripple peak-to-peak, 100 mV amplitude at 1 MHz on vdd | at most 2 | 11.24 | % | ss_hot | 0.20568 | 11.24 | missed |
| DC output shift over vdd from 3.0 to 3.6 V | at most 1 | 0.0069955 | % | ss_hot | 0.0012747 | 0.0069955 | met |
| 1 % settling for a 30 to 60 nA step and back | at most 10 | 18.443 | us | ff_hot | 10.77 | 18.443 | missed |
| vdd current plus bias-pin current at 30 nA inputs | at most 1 | 0.96754 | uA | ff_hot | 0.95263 | 0.96754 | met |
| area | at most 25000 | 1.5663e+05 | um2 | the bounding box of harmonic_mean3 | 1.5663e+05 | 1.5663e+05 | missed (stretch) |
| lowest x pin voltage over the dc points, which a real current sink needs | at least 0.3 | 0.49142 | V | ff_hot | 0.49142 | 0.7878 | met |
| lowest output voltage within 1 % of the output current, must be at most the 1.5 V at which the benches hold out | at most 1.5 | 1.3057 | V | ss_hot | 1.1054 | 1.3057 | met |
| highest ibias pin voltage over the dc points, which a user's PMOS current source from vdd must reach | at most 2.6 | 1.7758 | V | ss_cold | 1.0328 | 1.7758 | met |
| time from the start of a 10 us ramp of vdd and ibias until the output stays within 1 % of its final value | at most 300 | 213.36 | us | ss_hot | 177.46 | 213.36 | met |
| lowest voltage of a tub node that carries a junction diode, over the dc points | at least 0.1 | 0.18676 | V | ss_cold | 0.18676 | 0.27098 | met |
| lowest drain-source voltage of the reciprocal output cascodes MC4 under node c4, over the dc points | at least 0.2 | 0.22802 | V | ff_hot | 0.22802 | 0.39892 | met |

DRC, LVS, pex, the LEF check, the rebuilt check and the three planted faults (double_width in the fourth divider caught by the error row, body_to_ground by LVS, ring_removed by the ring check) pass in the same run. The run on dc54844 failed only its ring_removed fault, because the ring check of that commit did not yet follow the met4 that feeds the second row's supplies, so the check failed without the fault too; 8a7af39 taught it met4.

## Rows still open

| Row | Best figure | Run | Reason | Out of reach? |
|---|---|---|---|---|
| harmonic_mean3 settling (at most 10 us) | 9.47 us with every edge within 10 us (attempt 5 in the filter's note, Settling); the design built reads 10.8 to 18.4 us | attempt 5: its own signoff run, recorded in the note; the design built: `signoff run signoff/hmean.toml` on dc54844 | the bound t·sigma²·I from the measured capacitances and gm/I: within the 1 uA bias row the c4 pole alone needs a smaller fourth loop than the skewed mismatch row allows; attempt 5 met settling and missed mismatch_skew (3.22 %) and the error row; attempts 6 to 9 are recorded in the note | yes, by the bound and five recorded attempts; signoff's `out_of_reach` key cannot be given to it (see Release run) |
| harmonic_mean3 area (stretch, at most 25,000 um²) | 147,083 um² (arrangement 7, which misses the ripple row); 156,632 um² for the design built (arrangement 10) | `signoff run signoff/hmean.toml` on the commits named in the filter's note, Area | the floor of 22,726 um² (the filter's note, Area floor) lies below the row, so analysis does not put it out of reach; every arrangement tried is 6 to 11 times the row, because each periphery column of each cell pays a channel and a double guard ring of its own | no |
| harmonic_mean3 ripple (at most 2 %) | 2.92 to 11.24 % at x = 5, 5, 5 nA, 2.40 to 6.83 % at the skewed points at the extreme corners | `signoff run signoff/hmean.toml` on fea7be1 | the ripple of the fourth divider's lift node vl4 and of node c4 reaches the output as charge through M4's drain junction, and at -40 C it arrives on c4 with the summed reciprocal currents; three netlist changes (a capacitor on vl4, a lower gate for MC4, capacitors on the rails) mend no corner after extraction; the divider's supply low-pass, as an ideal 0.3 MΩ and 20 pF in the filter's extracted decks, reads 0.07 to 0.24 % at x = 5, 5, 5 nA; drawn in a scratch copy it met the row at every point and corner (0.06 to 0.41 %), but the mc deck's op failed at -40 C on most samples with a PMOS rail resistor, and with an xhigh_po bar one sample at tt found a non-physical state with the rail at -8 V, so neither is landed (the filter's note, Supply rejection over the input range; Filter ripple over the input range, attempt 1) | no |
| translinear_divider mismatch at -40 C (the project's copies of the three mismatch rows at ss_cold and ff_cold, at most 3 %) | met on signoff's 30 samples (2.77, 2.75 and 2.84 % at ss_cold); 3.08, 3.05 and 3.16 % over 200 fresh seeds at ss_cold | `signoff run signoff/divider.toml` on the layout with the supply low-pass; `python -m zamtranslinear.freshmc` | the loop ratio moves by 2·ΔVT·gm/I, and gm/I grows by the 300/233 of UT at -40 C; settling grows with the loop's gate area and sigma falls with its root, and over three recorded attempts t·σ² stays near 87 us·%², so within 10 us σ is at least 2.96 % at -40 C (the divider's note, Mismatch at -40 C); signoff's fixed seeds sit low on this layout | yes, against a fresh draw |
| harmonic_mean3 mismatch at -40 C at the skewed point (the project's mismatch_skew_cold, at most 3 %) | met on signoff's 30 samples (2.38 % at ss_cold); 3.24 % over 99 fresh seeds at ss_cold | `signoff run signoff/hmean.toml` on b4c702a; `python -m zamtranslinear.freshmc` | the fixed seeds sit low; more gate in the reciprocal loops slows the filter by more than a tenth (eight units per loop device: 15.3 to 25.96 us of settling, against 10.8 to 18.4 us; the filter's note, The mc check) | no |
| translinear_divider area (stretch, at most 5,000 um²) | 29,386 um² with the supply low-pass (18,031 um² before it) | `signoff run signoff/divider.toml` on the layout with the supply low-pass | the floor of 6,086 um² (the divider's note, Area floor) lies above the row, because the low-pass capacitor holds 1,600 um² of gate | yes, by the floor |
| The second release (log and antilog cells, geometric-mean filter, gm-C low-pass, and their faults) | not built | none | not built yet; each has its row in `signoff/pending` | no |

## Release run

`signoff run signoff/divider.toml --release` was run on the working tree of the change that added the divider's supply low-pass, and `signoff run signoff/hmean.toml --release` on the working tree of 8a7af39 with the filter's mc deck of the next commit (its nodeset; the figures it prints are those of the tables above to four digits). The filter's layout and benches are the same since.

| Configuration | Verdict | What failed |
|---|---|---|
| signoff/divider.toml | SIGNOFF PASS | nothing; its area row is a stretch row, which gates nothing, and its three mismatch rows at -40 C pass on signoff's fixed seeds |
| signoff/hmean.toml | SIGNOFF FAIL (release) | spec: settling, 10.8 to 18.4 us against 10 us. At a release an open row fails unless its row carries signoff's `out_of_reach` records, and the row is one of the locked limits file, which the configuration cannot give a key: a row of the same name in `signoff/hmean.toml` is refused by `signoff validate` ("needs a name of its own") |

The release is not cut. The filter's ripple row is missed at the low end of the input range and at the skewed points, and its settling row, which the bound and five recorded attempts show out of reach, cannot carry its records to signoff. The divider's three mismatch rows at -40 C pass on signoff's fixed seeds but are missed against a fresh draw, which the bound and three recorded attempts show out of reach, and the filter's skewed mismatch row at -40 C likewise passes on the fixed seeds and misses against a fresh draw; `signoff/pending` holds both as rows whose reasons start with 'tool:', since signoff refuses a pending row that nothing fails. `signoff/pending` also holds the filter's stretch area row, whose floor lies below its limit, the divider's stretch area row, whose floor lies above its limit and so shows it out of reach, and every block, row and fault of the second release, which are not built yet.
