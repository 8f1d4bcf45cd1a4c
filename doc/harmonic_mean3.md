# harmonic_mean3

The filter computes H = 3/(1/x1 + 1/x2 + 1/x3) from four translinear dividers, after Nonlinear Mean Analog Filters (Section 2, Table 1 and Fig. 2a). Three reciprocal dividers take in1 = in2 = Ir = 30 nA and in3 = xk, so each gives rk = Ir²/xk. Their outputs sink current and are wired straight to node c4 of a fourth divider, so S = r1 + r2 + r3 is summed there and no mirror sits in the S path. The fourth divider takes in1 = Ir and in2 = 3·Ir, and its output is H = 3·Ir²/S. Ir cancels out of H, and so does any error common to all its copies.

The schematic is `cells/harmonic_mean3.spice`. Its reciprocal core translinear_core_rail is the divider's core from `cells/translinear_divider.spice` with the drains of MC2 and MC3 on a port of their own, so a change to the divider's core must be copied there by hand. The layout is built from it by `cells/harmonic_mean3.py` (Layout, below), and `signoff run signoff/hmean.toml` judges every row on the extracted layout.

## Circuit

| Instance | Cell | Role |
|---|---|---|
| Xr1, Xr2, Xr3 | translinear_core_rail | reciprocal dividers, out on node c4, cascode drains on the rail vc |
| Xrb | translinear_bias3 | their shared replica (cb on the ibias pin, vr = vn), one lift feed each, the feed vf of the NMOS reference, and the start-up kick on cb |
| Xf | translinear_divider_final | the fourth divider: translinear_core_final (the divider's core with twelve units in each loop device) and translinear_bias_final (its replica and lift reference) |
| Xa | bias_array | the Ir copies, the quiet rail vq and the cascode rail vc |

| Pin | Sense | Range | Node |
|---|---|---|---|
| x1, x2, x3 | current out of the pin | 5 to 100 nA | in3 of a reciprocal divider |
| ibias | current into the pin | 30 nA | cb of the reciprocal cores; not to be driven while vdd is down, when the kick's native passes it into vdd (review V4) |
| out | current into the pin | 5 to 100 nA | out of the fourth divider |
| vdd | | 3.0 to 3.6 V | |
| vss | | 0 V | |

Each reciprocal core keeps its own CB and CR on the shared cb and vn nets (T2), and its own lift, fed from Xrb. The reciprocal outputs take their cascode gate from vn, which sits one MLF gate-source voltage above their lift. Node c4 is their output, so it must stay high enough for their cascodes to saturate.

The fourth divider has a lift vl4 of its own, because node c4 must clear the reciprocal outputs. Its MLF gate vr4 (net vr inside Xf) is VGS(MA) + VGS(MBD) - VGS(MF), a long-device gate-source voltage plus a difference at a fixed density ratio, which stays at 1.22 to 1.31 V over the corners. vl4 = vr4 - VGS(MLF), so it rises from 0.43 V at -40 C to 0.65 V at 85 C, and node c4 keeps 0.76 V or more. The output cascode MC4 of the fourth divider sits on vr4 too, and the filter's output complies down to 1.08 V at worst. MLS of the fourth divider is a 0.5/20 device, so that its gate stays above vl4 by enough to keep MLF saturated at the hot corners.

The bias array makes the Ir copies in strong inversion, as the budget below asks. A four-unit NMOS stack fed from vdd through Xrb is the reference for six NMOS copies out of the in2 nodes (one for each reciprocal divider and three for the fourth). A PMOS stack on vq, fed by an NMOS sink on vn, is the reference for four PMOS copies into the in1 nodes. The reference errors are common to every copy of a kind and cancel in H.

The quiet rail vq is the source of a native follower MQ, whose gate gq sits on a stack of three diodes decoupled by 400 um² of MOS capacitance (CQ). gq is fed from vdd by its own PMOS mirror, driven from vn, so vq does not depend on itself to start (S1).

No drain of a core's cascode sits on vdd. MC2 and MC3 of the three reciprocal cores draw from the rail vc, the source of a second native follower MQC on gq. In the fourth divider MC2, MC3 and the reference follower MF draw from a rail of its own (vc inside Xf), the source of the native follower MH, whose gate is the reference y2, decoupled by CY. The PMOS feeds of y2 and cb4 (MPOA, MPOB) have no cascode, because at ss_cold y2 and cb4 sit only 0.6 V under vdd, where a cascode falls into triode and couples pc into them. Rule R2 (a copy matches its diode's voltage within 50 mV or is cascoded) covers the Ir copies. MPOA carries 2.6 % less than the cascoded lift feed at ss_cold, and y2 is a decoupled reference whose error the lift cancels (review V3).

The start-up kick in Xrb lifts node kick through the PMOS capacitor CK while vdd ramps, and the native MKU then pulls cb (the ibias pin) up from vdd. MKR, gated from vn, holds kick at vss once the replica is up, so the kick draws no current in operation. With vdd up and no ibias the kick lifts cb to 1.26 V, and the charge bleeds away over some hundreds of us, so the output reads about 0.9 nA at 290 us instead of zero. Once ibias arrives the output settles in 133 to 148 us (review V5).

## Sigma budget

The mismatch rows hold sigma/mean of H to 3 % over 30 Monte Carlo samples at tt, with all three inputs at 30, 5 or 100 nA. We aim at 2.5 % or less. A 30-sample estimate of sigma has a relative standard error of 1/sqrt(2·29), about 13 %, so at a true 2.5 % one draw in 17 reads above 3 % (chi-square with 29 degrees of freedom), and at the 2.43 % of the budget below one draw in 28.

### How each term enters H

We write ε4 for the ratio error of the fourth loop, εk for that of reciprocal loop k, δp for the relative error of a PMOS copy into in1 and δn for that of an NMOS copy out of in2. To first order

δH/H = ε4 + δp4 + (δn4,1 + δn4,2 + δn4,3)/3 − Σk (rk/S)·(εk + δpk + δnk)

and with equal inputs every rk/S is one third, so

σH² = σ4² + σp4² + σn4²/3 + (σr² + σp² + σn²)/3

- The fourth loop and the PMOS copy into in1 of the fourth divider enter fully.
- The three NMOS units into in2 of the fourth divider enter as their mean, σn4/√3.
- Each reciprocal loop enters with weight one third, so the three together give σr/√3.
- rk carries Ir twice, once through the PMOS copy into in1 and once through the NMOS copy out of in2. These are separate devices, so each enters once with weight one third, and the three of each kind together give σp/√3 and σn/√3. Only a copy that fed both pins would count twice.
- An error shared by every copy of one kind cancels, because the weights rk/S add up to one, just as Ir itself cancels. This covers ibias, the NMOS reference diode, the NMOS copy that feeds the PMOS diode and the PMOS diode itself. A copy's term is therefore the deviation of its own output device, which is its pair sigma over √2.

Cascodes, lifts and cascode-bias replicas move drain voltages only, and the lifts cancel around each loop, so they are not budgeted. The copies carry 30 nA at every input and the loop devices stay in weak inversion up to S = 540 nA, so to first order the budget is the same for the three rows.

With one small input, the reciprocal divider of that input carries most of S. At x = (5, 100, 100) nA its weight is 0.91, the other two weigh 0.045 each, and the budget below gives 3.06 % (the fourth loop and its copies 1.83 %, the reciprocal terms 2.40 %). The mismatch_skew row checks this point. Signoff's 30 fixed seeds read 2.68 % on the extracted filter (`signoff run signoff/hmean.toml`), but the row is on the design's sigma, and fresh seeds put that above 3 %. Two draws of 200 fresh seeds each rerun signoff's tt mc deck of the extracted filter (`python -m zamtranslinear.freshmc build/signoff/hmean/spec/mc/tt_sample_1 WORK --first N --count 200 --figure ratio_skew` and the other three figures): seeds 1001 to 1200 read 3.056 % and seeds 241201 to 241400 read 3.255 %, against 2.22 % and 2.49 % at the equal points of the same samples. The budget's 3.06 % agrees with them. The row is therefore not met, and stands in signoff/pending as plan:hmean-mismatch-skew-fresh until a 200-seed fresh draw on the built filter reads 3 % or less. Moving the budget belongs to the work on the fourth divider's speed, which frees sigma from the loops.

The mc deck's op under mismatch does not converge by Newton alone at most points of this filter, so ngspice falls back to a homotopy. Its default, dynamic gmin stepping, drove the trial voltage across an xhigh_po body until the body's voltage term overflowed (`Error: ... out of range for ^` in `b.xdut.x361.x0.brbody` and others) in about one sample of 200, which voids the sample in signoff. True gmin stepping (gminsteps=20) was worse: it failed on every op and overflowed on 13 of seeds 1001 to 1200. Both mc decks now set gminsteps=0, so ngspice goes from Newton straight to source stepping. With it, seeds 1001 to 1200 and 241201 to 241400 of the filter's deck and of the divider's deck ran with no ngspice error (800 samples, freshmc exit 0), every op of the filter on source stepping. The operating points are the same: over seeds 1001 to 1200 every figure moved by at most 4.3e-5 of itself against the dynamic gmin runs, and signoff's fixed-seed figures moved in the fifth digit (2.472, 2.469, 2.477 and 2.677 %).

### Copy mismatch

The kit models mismatch as a threshold shift of each device, σVT = A/sqrt(W·L), which its device subcircuits add to delvto when MC_MM_SWITCH is set (the tt_mm library, and the header of signoff's mc bench). The matching constants in the kit's continuous models are:

| Device | Kit parameter | A per device mV·um | A_VT of a pair mV·um | Kit's note |
|---|---|---|---|---|
| nfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | 8.2 | 11.6 | from data |
| pfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 | 12.0 | 17.0 | estimated |

The oxide-thickness mismatch line is commented out of both subcircuits and there is no mobility term, so the kit carries no current-factor term and neither this budget nor the mc rows see one. The current of a copy varies as

σI/I = sqrt((gm/I)²·σVT² + σβ²)

with σβ = 0 in the kit. On silicon a current-factor term adds in quadrature, and even 2 %·um would raise the total below only from 2.43 to 2.46 %.

In weak inversion gm/I = 1/(n·UT) does not depend on size. At 30 nA and tt we read 17.8 /V for an nfet 10/2 and 20.8 /V for a pfet 10/2, so a copy costs 14.6 %·um (nfet) or 24.9 %·um (pfet) over the square root of its gate area, and only area helps. The same reading gives the loop by hand: 2 × 8.2 mV·um × 17.8 /V = 29 %·um, against the divider's measured 28 %/sqrt(W·L in um²) (2.34 % over 200 fresh-seed samples at 140 um², zamtranslinear architecture, Budgets). In moderate inversion gm/I falls as W/L falls at a given current, so a long, narrow copy gives less current sigma for the same gate area. The models stop at L = 20 um, so such a copy is a series stack of 1/20 units with one gate and one body (vss for the NMOS units, vq for the PMOS units).

We checked this with scratch decks under signoff's tt header with the kit's mismatch on: a diode-connected reference fed 30 nA and one copy with its drain held at the diode's voltage. The 1,000-sample column calls setseed 1001 to 2000 before each reset; the 30-sample column runs seeds 1 to 30 with `.option seed`, as signoff's mc bench does. Hand is sqrt(2)·(gm/I)·A/sqrt(W·L), with gm/I from a 1 % current step at tt.

| Pair at 30 nA | Gate area um² | gm/I 1/V | Hand % | 1,000 samples % | 30 samples % |
|---|---|---|---|---|---|
| nfet 10/2 | 20 | 17.8 | 4.61 | 4.60 | |
| pfet 10/2 | 20 | 20.8 | 7.88 | 7.78 | 10.28 |
| nfet 1/20, 3 in series | 60 | 8.38 | 1.25 | 1.31 | 1.26 |
| nfet 1/20, 4 in series | 80 | 7.39 | 0.96 | 1.00 | 1.01 |
| pfet 1/20, 4 in series | 80 | 4.75 | 0.90 | 1.02 | 1.17 |
| pfet 1/20, 8 in series | 160 | 3.30 | 0.44 | 0.56 | 0.57 |

The single devices agree with the hand figure within 1.3 %, which confirms the constants and the gm/I reading. The stacks read 4 to 27 % above it, because the units of a stack do not weigh equally in its current, so the budget takes the 1,000-sample figures for stacks. The 30-sample column scatters as expected (the pfet 10/2 reads 32 % high).

### Budget

The table is for tt, equal inputs and the sizes proposed below. A loop's sigma is 28 % over the square root of one loop device's gate area in um², and a copy's sigma is its 1,000-sample pair figure over √2.

| Term | Enters H | Device assumed | Gate area um² | Sigma of one % | Contribution % |
|---|---|---|---|---|---|
| fourth loop (M1 to M4 of translinear_divider_final) | fully | 8 fingers of 19.5/1.8 per loop device | 281 per device | 1.67 | 1.67 |
| reciprocal loops, three | one third each | 4 fingers of 19.5/1.8, the core as built | 140 per device | 2.36 | 1.36 |
| PMOS copy into in1 of the fourth divider | fully | pfet 1/20, 4 in series | 80 | 0.72 | 0.72 |
| NMOS units into in2 of the fourth divider, three | as their mean | nfet 1/20, 3 in series | 60 each | 0.93 | 0.53 |
| PMOS copies into in1 of the reciprocal dividers, three | one third each | pfet 1/20, 4 in series | 80 each | 0.72 | 0.42 |
| NMOS copies out of in2 of the reciprocal dividers, three | one third each | nfet 1/20, 3 in series | 60 each | 0.93 | 0.53 |
| references and the feed of the PMOS diode | cancel | the same stacks | 80 or 60 | | 0 |
| current factor | not in the kit | | | 0 | 0 |
| loops together | | | | | 2.16 |
| copies together | | | | | 1.13 |
| total (root-sum-square) | | | | | 2.43 |

The total meets the aim with the loop constant of 28 %·um. With 29.6 %·um, which the 2.50 % of signoff's last 30 samples at 140 um² would imply (translinear_divider, Results after extraction), it is 2.54 %. With 300 um² loop devices in the fourth divider it is 2.40 %. The loops take 4.65 of the 5.92 %², so the copies are no longer the large term.

Weak-inversion copies reach the same 1.13 % only with about 4,800 um² of gate. Filling the whole 1.60 %² that the loops leave under 2.5 % would still take about 3,800 um² (1,210 um² for the PMOS copy into in1 of the fourth divider, 400 um² for each other PMOS copy and 240 um² for each NMOS unit). The copies carry a fixed 30 nA, so their gate area costs no settling, only capacitance on bias nodes that are decoupled anyway.

### Sizes proposed in the budget

| Part | Kit device | Size | Count | Gate area um² |
|---|---|---|---|---|
| loop devices of the fourth divider | nfet_g5v0d10v5 | 8 fingers of 19.5/1.8 each | 4 | 1,123 |
| PMOS copies into in1 | pfet_g5v0d10v5 | 4 units of 1/20 in series | 4 | 320 |
| NMOS units out of in2 | nfet_g5v0d10v5 | 3 units of 1/20 in series | 6 | 360 |
| PMOS diode | pfet_g5v0d10v5 | 4 units of 1/20 in series | 1 | 80 |
| NMOS diode, NMOS feed of the PMOS diode | nfet_g5v0d10v5 | 3 units of 1/20 in series | 2 | 120 |

The reciprocal cores keep the divider's 140 um² loop devices (1,685 um² of gate for the three). The fourth divider uses the core's 19.5/1.8 finger, eight per device instead of four, and its tubs grow with them. The budget adds 1,123 um² of gate for the fourth loop and 880 um² for the copies and their references. Their drawn area, with tubs, wells and cascodes, comes with the layout. Among the stacks we ran, this is the least gate area that meets the aim. PMOS stacks of three units would give 2.55 %, so the PMOS copies keep four units.

Points for the sizing:

- Every copy repeats its reference's arrangement exactly. A larger copy made of the same units in another arrangement is not 1:1: two parallel stacks of eight against a diode stack of four read 2.5 % low at tt (nominal scratch run), and an error in the PMOS copy into in1 of the fourth divider enters H fully. The stack is therefore chosen once for each kind.
- The stacks cost headroom. At 30 nA the PMOS stack needs VSG = 1.35 V at tt, 1.45 V at ss_cold and 1.25 V at ff_hot (against 0.89, 1.07 and 0.73 V for a pfet 10/2), and keeps its current within 1 % of the matched value down to 0.40 to 0.42 V of source-drain voltage. The NMOS stack needs VGS = 1.01, 1.09 and 0.93 V, and 0.28 to 0.32 V of drain-source voltage. The PMOS copy into in1 of the fourth divider feeds node b of the lifted divider, the highest of the in1 nodes, and must keep that 0.4 V plus its cascode under vq at ss_cold. The NMOS copies and their cascodes must fit under the in2 nodes at ff_hot. Both go into the operating-point table.
- If the filter's first mc reads above 2.5 %, the cheapest steps are to lengthen the stacks of one kind together, not to enlarge the fourth loop. NMOS stacks of four units give 2.38 % (2.50 % at 29.6 %·um) for 160 um² more gate. Eight PMOS units in series then bring each PMOS copy to 0.40 % and the total to 2.28 % for 400 um² more, at 1.53 V of VSG (tt) and up to 0.52 V of source-drain voltage.

### Sizes built and the mc check

The schematic departs from the proposal in three places, each for a reason found in the operating points:

- The fourth divider's loop devices have twelve fingers of 19.5/1.8 (421 um² each, 1.36 % by the loop constant) instead of eight, which takes the loops from 2.16 to 1.95 % and leaves the copies more room.
- The PMOS copies and their diode are three units of 1.5/20 in series (90 um²) instead of four units of 1/20. The wider unit needs less source-drain voltage, and at the hot corners vq leaves the copy into in1 of the fourth divider only 0.32 V.
- The NMOS copies, their reference and the three units into the fourth divider are four units of 0.5/20 in series (40 um²), which sit deeper in strong inversion than 1/20 units for less area.

signoff's mc rows at tt over 30 samples read 1.91 % for 30, 5 and 100 nA (`signoff run signoff/hmean.toml`, schematic), and 2.44 % in an earlier run with three more RD segments, which drew other samples. An earlier draft with weak-inversion copies (PMOS 2/4, NMOS 1.2/10) read 9.8 %, which is what the copy terms above predict for 8 and 12 um² devices.

## Operating points

Schematic operating points at every corner, with x1 = x2 = x3 = 5 nA (S = 540 nA, H = 5 nA) and 100 nA, out at 1.5 V (throwaway decks with signoff's corner headers, `op` of the filter with the bench's sources). Voltages in V. The drain-source columns give the lower of the two points.

| Corner | vq | vdd - gq | vn | vl (recip.) | vr4 | vl4 | c4 at 5 nA | b4 | x pins |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.003 | 1.197 | 0.829 | 0.232 | 1.268 | 0.551 | 0.878 | 1.472 | 0.655 to 0.827 |
| ss_cold | 2.498 | 0.225 | 0.942 | 0.187 | 1.308 | 0.453 | 0.998 | 1.750 | 0.806 to 0.940 |
| ss_hot | 1.668 | 1.311 | 0.780 | 0.271 | 1.307 | 0.654 | 0.841 | 1.347 | 0.573 to 0.777 |
| ff_cold | 2.389 | 1.020 | 0.890 | 0.187 | 1.229 | 0.433 | 0.925 | 1.625 | 0.754 to 0.888 |
| ff_hot | 1.544 | 2.123 | 0.726 | 0.270 | 1.221 | 0.629 | 0.763 | 1.215 | 0.518 to 0.723 |

| Corner | M2, M3, M4 (fourth) | MC4 (fourth) | MLF (fourth) | M2, M3, M4 (recip.) | MC4 (recip.) | vq - b1 | vq - b4 |
|---|---|---|---|---|---|---|---|
| tt | 0.758, 0.721, 0.593 | 0.267 | 0.475 | 0.654, 0.597, 0.490 | 0.155 | 0.787 | 0.531 |
| ss_cold | 0.874, 0.846, 0.637 | 0.334 | 0.664 | 0.788, 0.744, 0.551 | 0.259 | 0.965 | 0.748 |
| ss_hot | 0.702, 0.656, 0.539 | 0.205 | 0.370 | 0.597, 0.528, 0.424 | 0.146 | 0.628 | 0.321 |
| ff_cold | 0.832, 0.803, 0.652 | 0.340 | 0.604 | 0.748, 0.704, 0.564 | 0.174 | 0.960 | 0.764 |
| ff_hot | 0.689, 0.643, 0.554 | 0.216 | 0.310 | 0.606, 0.537, 0.431 | 0.062 | 0.612 | 0.328 |

The headroom at ss_cold and 3.0 V is set by the quiet rail. gq sits 0.225 V under vdd, which leaves its PMOS feed just in saturation, and vq = 2.50 V leaves the PMOS copy into b4 0.75 V. At the hot corners the same stack puts vq at 1.54 to 1.67 V, and the copy into b4 keeps only 0.32 V, under the 0.40 V at which the budget's PMOS stack stays within 1 % of its matched current. The reciprocal output cascodes keep 0.06 V at ff_hot with x = 5 nA and leave saturation there, while their M4 keeps 0.43 V. The error rows still hold at both points.

The bias current at 30 nA inputs is 0.89 to 0.90 uA: 0.27 uA through the reciprocal cores (I2, I3 and the lift feed of each), 0.21 uA through the fourth divider, 0.15 uA in Xrb's feeds and the NMOS reference, 0.12 uA in Xfb, 0.15 uA on vq for the PMOS reference and copies, 0.06 uA for the gq feed and its reference, and 0.03 uA into ibias (estimated branch by branch from the design currents; the bias bench gives the total).

## Layout

The layout is built from source by one recipe for each Magic cell, and every size is read from the schematic. `zamtranslinear.assembly` places the subcells of a cell in one row, left to right, with their pins on one line at the top. Every pin rises in met3, nets on two or more pins meet in met2 runs above all the cells, and the ports of the cell sit above those runs. vdd and vss never run in those jogs. They pass from each cell's last guard ring to the next cell's first ring in met1 (vdd) and met2 (vss), across the gap only, at a height where no signal wire, vss shield or ring landing lies within reach, and the vdd and vss pins stay on the pin line. The divider is built by the same routine.

| Instance | Cell | Recipe | Size um |
|---|---|---|---|
| xa | bias_array | `cells/bias_array.py` | 158.2 by 121.4 |
| xrb | translinear_bias3 | `cells/translinear_bias3.py` | 105.6 by 94.3 |
| xr1, xr2, xr3 | translinear_core_rail | `cells/translinear_core_rail.py`, the divider's core recipe on the reciprocal core's schematic | 137.4 by 80.1 |
| xf | translinear_divider_final | `cells/translinear_divider_final.py`, which places the next two | 367.8 by 93.3 |
| xf.xcore | translinear_core_final | `cells/translinear_core_final.py`, the core's recipe on the fourth divider's schematic | 198.3 by 80.1 |
| xf.xbias | translinear_bias_final | `cells/translinear_bias_final.py` | 166.5 by 85.5 |

The three reciprocal dividers are three instances of one cell. All four cores are drawn by the divider's core recipe (the fourth with twelve fingers in each loop tub), so a change to the core's drawing reaches all four cores and the divider at once, while a change to the fourth divider's schematic reaches that cell alone. Node c4 joins the outputs of xr1 to xr3 and in3 of xf, so those four cells stand side by side and c4 runs in one met2 jog above them, away from every vdd and vq wire. vq never leaves the bias array.

### Bias array

The Ir copies are series stacks of identical units (four 0.5/20 NMOS units, three 1.5/20 PMOS units), and each group of stacks is one `MirrorArray` (`zamtranslinear/mirror.py`). Unit k of every stack sits in row k of a grid with one column for each stack and a dummy at both ends of every row. The columns of each row are a permutation chosen by `patterns.stack_grid`, so that the centroid of every stack, reference and copies alike, lies at the centre of the array. For the four-unit NMOS stacks rows 0 and 1 take column i and rows 2 and 3 take column N-1-i. For the three-unit PMOS stacks the rows take column i, i shifted by (N-1)/2, and 3(N-1)/2 minus both, which is a permutation for an odd count. The series nodes are wired between the rows in met1 and met2, every gate of a row is one poly sheet, and the dummies have gate, drain and source on the body net.

| Array | Stacks | Rows by columns, dummies included | Box um |
|---|---|---|---|
| NCOPY | MNR (reference, centre column), MN1, MN2, MN3, MN4A, MN4B, MN4C | 4 by 9 | 18.7 by 106.2 |
| PCOPY | MQD (reference, centre column), MQO1 to MQO4, in one n-well on vq | 3 by 7 | 23.7 by 77.9 |

The rest of the array is drawn in columns as in the divider: NCOPY alone, the diode stack MG1 to MG3 with the followers MQ and MQC and the sinks MNG and MNQ, the gq feed mirror on vdd, CQ in a column of its own, and CQD on vq beside PCOPY. A 20 um MOS capacitor unit keeps its far edge within 15 um of a p+ tap (LU.2) only with no other device between it and the ring, so CQ stands alone and CY of the fourth divider sits in its narrowest column. The NMOS stack array has no taps of its own either, so the column refuses one whose middle lies 15 um or more from its p+ ring (LU.2): Magic's check passes at 26.7 um of array width (11 stacks of 0.5 um) and fails at 30.7 um (13 stacks), and NCOPY is 18.7 um wide.

### Supply rejection in the layout

- No signal node runs beside a vdd strap. vdd reaches the cells only along their guard rings and across the gaps between them, and the supply pins stay below the signal jogs.
- Every signal wire that crosses an n-well ring has a vss met1 shield under it. The track of d3, which climbs over the loop's p+ ring, is drawn beside the n-well band and not over it, so it needs no shield.
- Only PCOPY and CQD sit on vq. The gq reference and each core's cb capacitor are decoupled on their own nets (CQ, and CB in every core), and so is y2 (CY).
- vc runs from the bias array to the three reciprocal cores in one met2 jog above the cells, like every other net between cells.
- Node c4 is one met2 jog above the cores, between other signal jogs.

### Tubs

The recipe writes each tub's deep n-well area and perimeter to build/tubs/harmonic_mean3.txt, which the dc-type benches read for the junction diodes. It replaces the estimates of the schematic stage. The reciprocal tubs are the divider's (442.02 um², 85.58 um). The fourth divider's loop tubs are 34.15 by 25.36 um (866.04 um², 119.02 um), 35 % smaller than the estimate from gate area, because the ring and the strip ends do not grow with the finger count. Its replica tub on vr is 654.03 um².

### Checks

| Figure | Value | Run |
|---|---|---|
| Magic full rules and the kit's KLayout deck | no error | `signoff run signoff/hmean.toml` |
| LVS (Magic extraction, netgen) | match | same run |
| ring check | 28 transistor groups, every one inside its rings | `make ringcheck-hmean` |
| bounding box of harmonic_mean3 | 1,058.8 by 143.6 um, 152,093 um² | `signoff run signoff/hmean.toml` |

### Area

The area is 6.1 times the 25,000 um² stretch row, and the row stays open in signoff/pending. The cells themselves take 96,504 um². The rest is the row's uneven height (the bias array is 121 um tall, the cores 80 um), the met2 jogs above the cells (about 23 um of height along the whole row) and the gaps between cells. Each periphery column pays about 13 um of width for its met3 channel and its own double guard ring, and every loop pays the deep n-well spacings.

| Attempt | Arrangement | Area um² |
|---|---|---|
| 1 | six cells in one row, each periphery column in its own double guard ring, CQ in a column with MQ | DRC fails (LU.2 in CQ) |
| 2 | as 1, with CQ in a column of its own | 159,255 |
| 3 | the cascode rails, the kick and CY added, one CQ unit, CY in the narrowest column of translinear_bias_final (in a 41 um wide column it failed LU.2) | 159,209 |
| 4 | a third CP and a second CPC unit in both PMOS feeds | 161,538 |
| 5 | MNG and MNQ moved from under NCOPY to the diode-stack column, so that the bias array, the tallest cell, loses 9 um | 152,090 |

Stacking the cells in two rows (xa, xrb, xr1, xr2 over xr3, xf) would bring the box to about 135,000 um² by our estimate from the cell sizes (553 um wide, 245 um tall with the jogs), and packing all cores inside one double guard ring, as the plan suggests, would save the per-column rings and channels. Neither is built, and neither comes near 25,000 um².

## Results after extraction

From `signoff run signoff/hmean.toml` on the layout of the commit that moves MNG and MNQ beside the diode stack (the run of this landing). Settling is the worst of the four edges.

| Corner | error_pct | ripple_pct | vq ripple mV | cb ripple mV | settle_us | shift_pct | idd_ua | vx_min_v | vout_min_v | ibias_v_max | startup_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.76 to +1.09 | 0.63 | 6.76 | 0.48 | 19.33 | 0.001 | 0.902 | 0.655 | 1.013 | 1.37 | 149.2 |
| ss_cold | -0.80 to +0.92 | 0.96 | 9.65 | 0.53 | 19.47 | 0.001 | 0.894 | 0.806 | 0.941 | 1.80 | 159.9 |
| ss_hot | -1.71 to +1.45 | 0.61 | 6.99 | 0.51 | 18.45 | 0.129 | 0.897 | 0.572 | 1.081 | 1.18 | 162.5 |
| ff_cold | -0.77 to +0.97 | 0.85 | 6.53 | 0.48 | 16.86 | 0.001 | 0.903 | 0.754 | 0.941 | 1.63 | 141.0 |
| ff_hot | -1.50 to +1.73 | 0.60 | 6.11 | 0.51 | 19.56 | 0.121 | 0.904 | 0.518 | 1.078 | 1.06 | 144.0 |

The mismatch rows read 2.47, 2.47 and 2.48 % at 30, 5 and 100 nA over signoff's 30 samples at tt (2.51 % and 2.41 % in the two runs before, which drew other samples, and 1.91 % on the schematic), and the lowest tub node sits at 0.187 V (ss_cold). Every row is met but settling, which misses at every corner and every edge but two (9.86 and 10.01 us, x1 alone at ss_hot and ff_hot), 9.9 to 19.6 us against 10 us, and stays in signoff/pending. The extracted netlist carries the tub and wiring capacitance that the schematic lacks, as review U2 foresaw, and the slow edge is a step of all three inputs.

The first layout, before the cascode rails and the kick, read 1.00 to 2.55 % of ripple (2.55 % at ss_cold, 2.29 % at ss_hot), 297 to 442 us of start-up and 11.0 to 19.6 us of settling on the same benches, with the mismatch rows at 2.38 %. With the rails and the kick but two CP units, it read 0.97 to 1.79 % of ripple and 134 to 159 us of start-up (Cascode rails and start-up kick), and with the third CP unit 0.68 to 1.04 % (Supply rejection after extraction).

## Supply rejection after extraction

With the cascode rails in place the first extracted run read 0.97 to 1.79 % of ripple against 0.38 to 0.47 % on the schematic. We traced the difference at ss_cold and ff_cold as for the divider, deleting groups of extracted capacitors from copies of signoff's psr deck and rerunning it (ngspice with signoff's start-up settings, measured by the psr post step). The untouched copies reproduce signoff's 1.792 % and 1.665 %, and with every extracted capacitor deleted they read 0.487 % and 0.414 %, so the whole excess comes from the extracted capacitance.

| Group deleted, ss_cold | Count, fF | ripple_pct |
|---|---|---|
| none | 800, 6,025 | 1.792 |
| gate of the lift-feed mirror pd in translinear_bias3 to vss | 1, 18.4 | 1.027 |
| pd and pc of the fourth divider's feed to vss | 2, 26.7 | 1.527 |
| pc in translinear_bias3 to vss | 1, 15.8 | 1.720 |
| every PMOS feed gate to vss (pd, pc, pdg, pcg, kick) | 7, 96.5 | 0.897 |
| vdd to the fourth divider's d4 and out | 2, 0.196 | 1.396 |
| vdd to the fourth divider's loop nodes | 9, 4.13 | 1.278 |
| vdd to the reciprocal loop nodes | 28, 10.65 | 1.509 |
| vdd to every net but vss | 69, 137.6 | 1.580 |
| vc to a4 (neighbouring jogs above the cells) | 1, 28.4 | 1.583 |

The shares do not add, because the vdd couplings and the feed gates' capacitance to vss reach the output at different phases (1.42 % at 167° and 1.38 % at 80° of the layout's 1.80 %), so deleting the vdd group alone gains only 0.21 %. The largest term is the mechanism the divider showed: the gate of a PMOS feed mirror on vdd must follow vdd, and wiring capacitance to vss holds it back. translinear_bias3 drives four feeds from one pd and pc, so its gate nets are long. We gave CP a third unit and CPC a second in translinear_bias3 and in translinear_bias_final, a sizing change. `signoff sim signoff/hmean.toml psr` on the extracted layout then read 0.72 (tt), 1.04 (ss_cold), 0.69 (ss_hot), 0.91 (ff_cold) and 0.68 % (ff_hot), and with the units added in translinear_bias3 alone 1.13 % at ss_cold.

The remaining terms are vdd to d4 and out of the fourth divider, where they cross the ring of the cascode column (0.1 fF is worth about 0.4 %), and vc beside a4 in the jogs above the cells. Both are left as they are while the row holds with this margin.

## Cascode rails and start-up kick

The first layout missed ripple and start-up. A study at schematic level (whole `signoff run signoff/hmean.toml` runs in a scratch copy, schematic rows) found the changes that the Circuit section now describes, and they were then built into the layout.

| Row | Schematic before | Schematic after | Extracted before | Extracted after, two CP units |
|---|---|---|---|---|
| ripple % | 2.00 to 3.55 | 0.38 to 0.47 | 1.00 to 2.55 | 0.97 to 1.79 |
| start-up us | 285 to 412 | 128 to 152 | 297 to 442 | 134 to 159 |
| settling us | 11.5 to 13.7 | 11.5 to 13.6 | 11.0 to 19.6 | 9.8 to 19.5 |

Moving the cascode drains off vdd alone took ss_cold from 3.55 to 1.86 % on the schematic, and the rest came from the fourth divider's PMOS feeds, whose cascodes sat in triode at ss_cold. Without CY the figure was 1.04 %. The cb kick alone gave 187 us of start-up at ss_cold on the schematic, and one CQ unit less took that to 128 to 152 us at all corners. In a trial after extraction without the cascode rails, the kick with one CQ unit gave 108.7 to 175.9 us, but the smaller CQ raised the ripple from 2.50 to 3.15 % at ss_cold (2.50 % with the second unit back), which the rails now absorb.

The core's vdd port is also the n-well of its guard rings, so the rail needs a port of its own. The filter therefore has its own reciprocal core, translinear_core_rail, drawn by the divider's core recipe, and the divider is unchanged. The change leaves settling where it was (next section). In one version of the study the mc bench stopped on an ngspice error in one sample (an out-of-range power during gmin stepping in an RD segment); the extracted run of this landing has no such error.

## Settling

Settling is the one row still missed after extraction. The slow edge is a step of all three inputs, and at ff_hot the rising step first dips by more than half and then overshoots. We traced the mode in throwaway decks that hold nodes of the extracted netlist with ideal sources (ff_hot, worst edge of four, deck reproducing signoff's figures). On an S step node c4 of the fourth divider must move by about nUT·ln 2 (40 to 48 mV). It drags b4 by about 20 mV through M3's gate capacitance and the lift vl by 8 to 20 mV through M4's, so the output first moves by 20 to 25 % the wrong way and then waits for the b4 loop and the lift loop. c4's own pole is slowest at S = 45 nA, on the downward step. The reciprocal side is not the limit, since S itself settles within 1 % in 3.4 to 5.8 us.

| Extracted, ff_hot | Four edges us |
|---|---|
| as built | 19.5, 17.7, 10.0, 14.7 |
| vl held | 12.3, 15.6, 9.3, 9.4 |
| b4 held | 12.3, 11.2, 4.7, 4.9 |
| vl and b4 held | 10.8, 5.1, 4.0, 4.2 |

Attempts so far, each recorded with its figures:

| Attempt | Change | Result |
|---|---|---|
| 1 | RD from 3 to 15 segments and CD from 2 to 8 units at node b4 (schematic, tt and ff_hot) | nothing better than six segments and four units, apart from 12.0 us with nine segments at ff_hot |
| 2 | lift feed of the fourth divider doubled or tripled (schematic, two corners) | 10.2 to 10.6 us when tripled, for about 60 nA more bias |
| 3 | eight units per loop device in the fourth divider, CG removed, RD five segments, lift feed three units (built and extracted) | 9.0 (tt), 10.1 (ss_cold), 9.3 (ss_hot), 7.9 (ff_cold), 11.1 us (ff_hot), with bias 0.964 uA and error -1.46 to +2.69 % at the corners run, loop sigma up from about 1.36 to 1.67 % by the budget, and the lift loop left without compensation |
| 4 | in the fourth divider M1 and M4 of four units (M4 19.6 um wide) and M2 and M3 of eight, RD five segments, lift feed three units, CG six units (built, extracted, whole run in a scratch copy) | settling met at every corner, worst 9.41 us at ss_cold, but mismatch 2.76 % against 3 %, ripple 1.69 % at ff_cold, error -2.49 % at ss_hot, bias 0.964 uA, and the loop tubs of unequal width break the centroid rule by the width difference (8.4 um); without CG it rang, and with four CG units the ripple missed |

Removing CG was the largest single gain for the loop (MLS as 0.5/10 or two parallel units did the same), but it leaves the lift loop ringing and the ripple missing. Damping alone cannot close the gap, because the best RD and CD differ between the cold and the hot corners. A capacitance from each x pin to b4 helped at ss_cold and hurt at ff_hot, because x moves within about 0.3 us while c4 lags. Attempt 4 meets the row on the fixed seeds, and we keep it out of the schematic, because a fresh 30-sample draw would read above 3 % about one time in four at its 2.76 % (chi-square with 29 degrees of freedom, 0.23), its settling margin of 0.59 us is smaller than the 3 us that RD's temperature coefficient added to the cold edges at the crossings, and the unequal loop tubs break the loop's centroid rule. The row stays open. A larger in1 current for the fourth divider, which the bias row limits, and loop tubs padded to equal width are the levers still to try.

## Crossings outside CI

The dc and step benches were run once on the extracted layout with the third CP unit (area attempt 4) at the crossings that the five corners leave out, with `python -m zamtranslinear.crossings --block hmean dc` and `python -m zamtranslinear.crossings --block hmean step` after the whole `signoff run signoff/hmean.toml` of commit af5074c. As for the divider (translinear_divider, Crossings outside CI), the script takes signoff's own corner decks and extracted netlist, changes their vdd and passive lines and reruns ngspice with signoff's start-up settings. At the five corners its figures match signoff's to every printed digit. The extracted netlist is flat, so the script names the inner tub nodes as signoff's decks do (xr1_vl for xr1.vl), and it stops if its tub diodes differ from those of signoff's deck. An earlier version left the inner tub diodes on floating nodes, which moved the divider's figures by less than the printed precision and the filter's tub_min_v to 0 V.

The dc bench at 30/30/30 nA:

| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at 30/30/30 nA | vx_min V |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nom, nom | +0.153 | 0.724 |
| ss_cold | ss | 3.0 | -40 | high, high | +0.055 | 0.860 |
| ss_hot | ss | 3.0 | 85 | high, high | -0.283 | 0.654 |
| ff_cold | ff | 3.6 | -40 | low, low | +0.086 | 0.808 |
| ff_hot | ff | 3.6 | 85 | low, low | -0.063 | 0.600 |
| ss_cold_3v6 | ss | 3.6 | -40 | high, high | +0.053 | 0.860 |
| ss_hot_3v6 | ss | 3.6 | 85 | high, high | -0.154 | 0.654 |
| ff_cold_3v0 | ff | 3.0 | -40 | low, low | +0.087 | 0.807 |
| ff_hot_3v0 | ff | 3.0 | 85 | low, low | -0.183 | 0.600 |
| ss_cold_rc_low | ss | 3.0 | -40 | low, low | +0.055 | 0.860 |
| ss_hot_rc_low | ss | 3.0 | 85 | low, low | -0.283 | 0.654 |
| ff_cold_rc_high | ff | 3.6 | -40 | high, high | +0.086 | 0.808 |
| ff_hot_rc_high | ff | 3.6 | 85 | high, high | -0.063 | 0.600 |

Every dc row holds at this point at every crossing. The passives do not move it, because RD carries no current and CD is open at dc, and vdd moves it only at 85 C (by up to 0.13 %).

The step run repeats each case with the l of every RD segment scaled by its temperature coefficients, as in the divider's note. The scaling reaches all 42 RD segments of the extracted netlist (twelve in each reciprocal core, six in the fourth divider), and the script stops if the count differs from the schematic's.

| Crossing | Process | vdd V | Temp C | Res, cap | RD factor | X1 X2 X3 rise us | X1 X2 X3 fall us | X1 rise us | X1 fall us | Worst us | At most 10 us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nom, nom | 1.0000 | 16.78 | 19.36 | 13.16 | 13.19 | 19.36 | no |
| tt_rd_tc | tt | 3.3 | 27 | nom, nom | 0.9951 | 16.80 | 19.37 | 13.18 | 13.20 | 19.37 | no |
| ss_cold | ss | 3.0 | -40 | high, high | 1.0000 | 13.22 | 19.47 | 11.17 | 11.10 | 19.47 | no |
| ss_cold_rd_tc | ss | 3.0 | -40 | high, high | 1.1817 | 12.55 | 19.83 | 10.91 | 14.31 | 19.83 | no |
| ss_hot | ss | 3.0 | 85 | high, high | 1.0000 | 18.47 | 16.89 | 9.85 | 14.45 | 18.47 | no |
| ss_hot_rd_tc | ss | 3.0 | 85 | high, high | 0.8525 | 19.44 | 17.39 | 14.28 | 14.90 | 19.44 | no |
| ff_cold | ff | 3.6 | -40 | low, low | 1.0000 | 14.07 | 16.87 | 11.50 | 11.36 | 16.87 | no |
| ff_cold_rd_tc | ff | 3.6 | -40 | low, low | 1.1622 | 13.52 | 16.53 | 11.22 | 11.09 | 16.53 | no |
| ff_hot | ff | 3.6 | 85 | low, low | 1.0000 | 19.56 | 17.67 | 10.00 | 14.77 | 19.56 | no |
| ff_hot_rd_tc | ff | 3.6 | 85 | low, low | 0.8705 | 20.02 | 17.98 | 14.65 | 15.14 | 20.02 | no |
| ss_cold_rc_low | ss | 3.0 | -40 | low, low | 1.0000 | 14.34 | 17.27 | 11.75 | 11.61 | 17.27 | no |
| ss_cold_rc_low_rd_tc | ss | 3.0 | -40 | low, low | 1.1622 | 13.83 | 16.91 | 11.46 | 11.35 | 16.91 | no |
| ss_hot_rc_low | ss | 3.0 | 85 | low, low | 1.0000 | 20.01 | 17.76 | 14.95 | 15.27 | 20.01 | no |
| ss_hot_rc_low_rd_tc | ss | 3.0 | 85 | low, low | 0.8705 | 20.41 | 18.06 | 15.43 | 15.59 | 20.41 | no |
| ff_cold_rc_high | ff | 3.6 | -40 | high, high | 1.0000 | 12.87 | 16.24 | 10.95 | 10.84 | 16.24 | no |
| ff_cold_rc_high_rd_tc | ff | 3.6 | -40 | high, high | 1.1817 | 12.23 | 19.11 | 10.72 | 10.60 | 19.11 | no |
| ff_hot_rc_high | ff | 3.6 | 85 | high, high | 1.0000 | 17.53 | 16.73 | 9.71 | 13.77 | 17.53 | no |
| ff_hot_rc_high_rd_tc | ff | 3.6 | 85 | high, high | 0.8525 | 18.89 | 17.27 | 9.88 | 14.32 | 18.89 | no |

Settling misses at every crossing, with the worst edge from 16.24 to 20.41 us (ss_hot with low passives and RD scaled), and stays listed under the settling row. Scaling RD slows the hot cases by 0.4 to 1.0 us and, with high passives, the cold fall of all three inputs by about 3 us.

The psr bench was also run at the supply crossings nearest its worst corners, on the layout before MNG and MNQ moved (area attempt 4), from signoff's extracted decks with only the vdd parameter changed (ngspice in a scratch folder with signoff's start-up settings, measured by the psr post step). ss_cold reads 0.88 % at 3.6 V (1.04 % at 3.0 V), ff_cold 1.03 % at 3.0 V (0.91 % at 3.6 V), ss_hot 0.61 % at 3.6 V and ff_hot 0.75 % at 3.0 V, all within the 2 % row.

## Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| double_width | W of M1 doubled in translinear_core_final only | spec:error | caught |
| body_to_ground | M2's tap ring strapped to vss in the core's recipe, which draws all four cores | lvs | caught |
| ring_removed | the loop's double guard ring left out of the core's recipe, the only ring round each loop | the ring check (`make ringcheck-hmean`), with its own message | caught |

Each fault rebuilds the filter alone (`make benches-hmean` or its GDS), and the divider's faults rebuild the divider alone. With M1 doubled in the divider's core, the filter's recipe first found no room for a vdd link beside the loop ring of the next core, because the track of d3 had a vss shield along the whole n-well band. The track now runs beside the band, and the filter builds with either core.

## Sign-off in CI

`bash .ci/run` on a clean clone of main (commit b448d15), with an empty HOME and CI=true, took 386 s in all on this 8-core machine, against the 60-minute budget that the plan sets for a 2-core machine: venv 19 s, make 2 s, make test 63 s (954 passed and one listed miss), the divider's signoff run 30 s, and the filter's 272 s (DRC and LVS of the seven cells of its hierarchy, extraction, nine benches at five corners with 30 mc samples, and the three faults, each of which rebuilds the filter alone). An earlier run on af5074c took 624 s under the load of parallel runs. The filter's last signoff line was SIGNOFF OPEN with the settling row listed in `signoff/pending`, and the divider's SIGNOFF PASS. The subcells carry port labels, which hierarchical extraction and LVS need, and only the top cell's labels are the block's pins.

## Results at schematic level

From `signoff run signoff/hmean.toml`, which holds each row on the schematic while the layout is missing. Settling is the worst of the four edges (all three inputs 30 to 60 nA and back, then x1 alone).

| Corner | error_pct | ripple_pct | vq ripple mV | settle_us | shift_pct | idd_ua | vx_min_v | vout_min_v | startup_us |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.75 to +1.08 | 2.15 | 4.20 | 11.54 | 0.003 | 0.902 | 0.655 | 1.013 | 325.4 |
| ss_cold | -0.80 to +0.92 | 3.55 | 7.32 | 12.88 | 0.001 | 0.894 | 0.806 | 0.943 | 412.2 |
| ss_hot | -2.05 to +1.50 | 2.20 | 4.48 | 12.53 | 0.158 | 0.898 | 0.572 | 1.081 | 326.3 |
| ff_cold | -0.77 to +0.97 | 2.39 | 3.92 | 13.17 | 0.0005 | 0.903 | 0.754 | 0.941 | 370.6 |
| ff_hot | -1.79 to +1.82 | 2.00 | 3.32 | 13.73 | 0.147 | 0.903 | 0.518 | 1.071 | 284.5 |

The mismatch rows read 1.91 % at all three levels over signoff's 30 samples at tt. The same schematic with nine RD segments instead of six read 2.44 % (an earlier run), because the random draws follow the device count, which shows the scatter of a 30-sample estimate. The ibias pin sits at 1.06 to 1.80 V, against the 2.6 V that a cascoded PMOS source on vdd at 3.0 V can reach. The cb ripple is 0.90 to 0.96 mV at every corner. Start-up is the time from the start of a 10 us ramp of vdd and ibias together until the output stays within 1 % of its final value, and the startup row holds it to 300 us. The 30 nA into ibias first charges the cb capacitors of the three cores to 1.1 to 1.8 V, and the gq feed then charges the 800 um² of gate on gq. A first version of the bench held ibias at 30 nA from t = 0, which charged the pin in the operating point and gave 119 to 162 us (review U3).

Three rows miss and are listed in signoff/pending:

- Ripple misses at every corner (2.00 to 3.55 %). It is not the quiet rail: 2 pF more on vq cut its ripple from 7.3 to 3.0 mV at ss_cold and left the output at 3.53 %. The review of the filter (U1) held nodes ideal one group at a time and found the sources of the native cascodes MC2 and MC3, whose drains sit on vdd, and the undecoupled reference y2 of the fourth divider, which moves 28 mV and carries vr4, vl4 and cb4 with it. With nine RD segments the ripple read 1.89 to 3.18 %, so the fourth divider's damping moves it too.
- Settling misses at every corner (11.5 to 13.7 us), and by more (14.9 to 17.6 us) with the tub junctions added to the step deck, which the schematic lacks until extraction (review U2). The reciprocal dividers alone settle an in3 step in 4 to 7 us (a standalone divider deck with in3 stepping 30 to 60 nA, tt and ss_hot). The fourth divider is the slow part: its twelve-unit loop devices carry three times the reciprocal gate capacitance at the same currents, and node b4 rings after each S step.

## Damping of the fourth divider

We scaled the fourth divider's RD (length of each segment) and CD (width) in throwaway decks with signoff's tt header and ran the filter's step sequence. Worst edge of four in us, twelve-unit loop:

| RD, CD | tt |
|---|---|
| 0.25, 1 / 2 / 4 | 21.7 / 14.8 / 13.3 |
| 0.5, 1 / 2 / 4 | 20.7 / 11.5 / 14.7 |
| 0.75, 1 / 2 / 4 | 19.9 / 14.5 / 15.4 |
| 1, 1 / 2 / 4 | 19.4 / 17.3 / 20.5 |
| 2, 1 / 2 / 4 | 22.6 / 22.2 / 22.2 |

We kept RD at 0.5 (six segments) and CD at twice the divider's (four units of 10/6), which gives 11.5 to 13.7 us over the corners in signoff's step bench. A larger CD (six units) gained at ff_hot and lost at tt. With eight units per loop device, RD at 0.5 and CD at 2 gave 9.7 us at tt and 10.6 us at ss_hot, against a loop sigma of 1.67 % instead of 1.36 %, which the budget would then take back from the copies. A faster MLS (2/10 or 10/2) gained up to 7 us on one edge at ss_hot but left MLF with 0.09 V at ff_hot.

## The paper's form

The paper sums the reciprocal outputs with a 1:1 PMOS mirror on vq and draws S from node c4 with an NMOS mirror. We built it once at schematic level on an earlier draft of this schematic (weak-inversion copies, cascoded PMOS copies), with both mirrors sized for a 2.5 % total as the review estimated (18 units of 4/20 per PMOS device and 6 of 20/4 per NMOS device, 3,929 um² of gate with cascodes), and ran it against the direct sum of the same draft (throwaway decks through `signoff sim`, tt and ss_hot).

| Figure | Direct, tt | Mirrors, tt | Direct, ss_hot | Mirrors, ss_hot |
|---|---|---|---|---|
| worst settling edge us | 12.2 | 24.2 | 29.2 | 76.8 |
| error at x = 30 nA % | -0.81 | -1.36 | -0.29 | -0.98 |
| error at x = 100 nA % | -1.67 | -3.25 | -0.92 | -3.37 |
| mirror gain sigma over 30 samples % | | 1.23 | | |

The mirrors double the settling time, add 1.2 % of mismatch and a gain error of +1.6 to +2.6 %, so the filter keeps the direct sum (T1).

## Open points

- Settling misses after extraction at every corner (9.9 to 19.6 us) and at every crossing (16.2 to 20.4 us). The mode and three attempts are in Settling above.
- Ripple holds with 0.96 % at ss_cold. The largest remaining couplings are vdd to d4 and out of the fourth divider and vc beside a4 above the cells.
- The gq feed keeps about 0.125 V at the trough of the psr bench's sine at ss_cold (review V2), and the reciprocal output cascodes leave saturation at ff_hot (U5, V6).
- With unequal inputs the mismatch is higher and the row is not met: 3.056 % and 3.255 % over two fresh draws of 200 seeds at x = (5, 100, 100) nA after extraction (2.94 % over 200 on the schematic), against 2.22 to 2.49 % at the equal points (review U7). Signoff's 30 fixed seeds read 2.68 %. The row is plan:hmean-mismatch-skew-fresh in signoff/pending.
- A full-range step of all inputs from 5 to 100 nA takes the output first to near zero and then to about twice its final value, settling in 15.4 us up and 31.8 us down on the schematic (review U8). The supply current rises with S to 1.23 to 1.25 uA at x = 5 nA (U9). The datasheet generator does not print either yet.
- The bias current is 0.90 uA against 1 uA, so a faster fourth loop cannot simply take more current.
- The reciprocal core translinear_core_rail repeats the divider's core in the schematic, so a change to one must be copied to the other.
- The area is 6.1 times the stretch row.

## Rules from the second review

- The quiet rail's gate reference must be fed by a current that does not come from vq. Every PMOS device sits on vq and ibias goes straight into the cascode-bias replica, so nothing else can lift the follower's gate above vq, and a reference fed from vq itself can stay at 0 V after power-up. One small PMOS mirror on vdd, driven from the ibias NMOS reference, may feed the decoupled gate reference alone. The filter gets a bench that ramps vdd from 0 V with ibias present and checks that vq and the output come up. The pin voltage of ibias is checked too, because an ideal bench source hides a pin that needs 2.8 V.
- Node c of the fourth divider carries S, and it is lowest when S is largest (x1 = x2 = x3 = 5 nA, S = 540 nA, H = 5 nA). The reciprocal outputs sink S straight into it, so their output cascodes must stay in saturation down to node c at ff_hot. Before any lift, node c sits at 0.210 V with the standalone divider's loop devices and at 0.158 V with 300 um² loop devices, at ff, 85 C and 3.6 V with in1 = 30 nA, in2 = 90 nA and in3 = 540 nA (schematic operating points, Review of the filter plan after the first landing, T3), not at the 0.36 V first estimated. The joined sources and tubs of M1 and M4 of the fourth divider are therefore lifted by vl4, which cancels in the loop, and its cascode bias comes from a replica of its own that carries vl4.

The first rule is met by the gq feed and checked by the startup bench. The second is met for the fourth divider's own devices and not yet for the reciprocal output cascodes at ff_hot, which stays a row in signoff/pending.
