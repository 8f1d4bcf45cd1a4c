# harmonic_mean3

The filter computes H = 3/(1/x1 + 1/x2 + 1/x3) from four translinear dividers, after Nonlinear Mean Analog Filters (Section 2, Table 1 and Fig. 2a). Three reciprocal dividers take in1 = in2 = Ir = 30 nA and in3 = xk, so each gives rk = Ir²/xk. Their outputs sink current and are wired straight to node c4 of a fourth divider, so S = r1 + r2 + r3 is summed there and no mirror sits in the S path. The fourth divider takes in1 = Ir and in2 = 3·Ir, and its output is H = 3·Ir²/S. Ir cancels out of H, and so does any error common to all its copies.

The schematic is `cells/harmonic_mean3.spice`. Its reciprocal core translinear_core_rail is the divider's core from `cells/translinear_divider.spice` with six units in each loop device, the drains of MC2 and MC3 on a port of their own and MC4 as a stack of five natives, so a change to the divider's core must be copied there by hand. The layout is built from it by `cells/harmonic_mean3.py` (Layout, below), and `signoff run signoff/hmean.toml` judges every row on the extracted layout.

## Circuit

| Instance | Cell | Role |
|---|---|---|
| Xr1, Xr2, Xr3 | translinear_core_rail | reciprocal dividers, out on node c4, cascode drains on the rail vc |
| Xrb | translinear_bias3 | their shared replica (cb on the ibias pin, vr = vn), one lift feed each, the feed vf of the NMOS reference, and the start-up kick on cb |
| Xf | translinear_divider_final | the fourth divider: translinear_core_final (the divider's core with twelve units in each loop device) and translinear_bias_final (its replica and lift reference) |
| Xa | bias_array | the Ir copies, the quiet rail vq and the cascode rail vc |
| Xrail | hmean_rail | the supply low-pass between the vdd pin and the rail vs, from which every other cell draws |

| Pin | Sense | Range | Node |
|---|---|---|---|
| x1, x2, x3 | current out of the pin | 5 to 100 nA | in3 of a reciprocal divider |
| ibias | current into the pin | 30 nA | cb of the reciprocal cores; not to be driven while vdd is down, when the kick's native passes it into vs (review V4) |
| out | current into the pin; the ripple figures are for out held at a fixed voltage to vss, and a load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row | 5 to 100 nA | out of the fourth divider |
| vdd | | 3.0 to 3.6 V | the supply low-pass alone; the rest of the filter draws from its rail vs |
| vss | | 0 V | |

The supply low-pass Xrail stands between the vdd pin and the rail vs. RQ, a 2/20 PMOS device in triode with its gate on vss, carries the filter's whole supply current, and CQ, 16 units of 10/20 MOS capacitance (about 9 pF), holds vs to vss. RQ is 0.10 to 0.22 MΩ over the corners, so at x = 5, 5, 5 nA, where the filter draws most (1.28 to 1.30 uA), vs sits 0.13 to 0.28 V under vdd (Operating points), and at 1 MHz vs carries 6 to 13 % of the supply ripple (Supply rejection over the input range). Every other device of the filter, every PMOS feed and n-well among them, draws from vs, and so does every guard ring's n-well. The divider's low-pass is the same circuit (the divider's note, Supply rejection over the input range).

Each reciprocal core keeps its own CB and CR on the shared cb and vn nets (T2), and its own lift, fed from Xrb. The reciprocal outputs take their cascode gate from vn, which sits one MLF gate-source voltage above their lift. Node c4 is their output, so it must stay high enough for their cascodes to saturate. Each output cascode MC4 is five 0.7/0.9 natives in series (MC4A to MC4E), which puts its source d4 lower under vn than one native would: at 180 nA by 0.13 V at ff_hot and 0.19 V at ss_cold (Sum headroom, below).

The fourth divider has a lift vl4 of its own, because node c4 must clear the reciprocal outputs. Its MLF gate vr4 (net vr inside Xf) is VGS(MA) + VGS(MBD) - VGS(MF). MA is three 0.5/20 units in series and MBD two, both deep in strong inversion, and MF has eight units of 19.5/1.8 (MF and MF2, in two columns), so vr4 stays at 1.43 to 1.60 V over the corners. vl4 = vr4 - VGS(MLF), so it rises from 0.57 V at -40 C to 0.85 V at 85 C, and node c4 keeps 0.96 V or more at x = 5 nA. The output cascode MC4 of the fourth divider sits on vr4 too, and the filter's output complies down to 1.31 V at worst (ss_hot; 1.11 to 1.31 V over the corners, by the compliance row). MLS of the fourth divider is a 0.5/20 device, so that its gate stays above vl4 by enough to keep MLF saturated at the hot corners.

The bias array makes the Ir copies in strong inversion, as the budget below asks. An NMOS stack of eight 1/20 units fed from vs through Xrb is the reference for six NMOS copies out of the in2 nodes (one for each reciprocal divider and three for the fourth). A PMOS stack of six 2/20 units on vq, fed by an NMOS sink on vn, is the reference for four PMOS copies into the in1 nodes. The reference errors are common to every copy of a kind and cancel in H.

The quiet rail vq is the source of a native follower MQ, whose gate gq sits on a stack of two diodes decoupled by 400 um² of MOS capacitance (CQ). Each diode is two 0.5/20 units in series (MG1 and MG1B, MG2 and MG2B), deep in strong inversion, where the gate-source voltage moves little with temperature: vq is 2.20 to 2.33 V at every corner, against 1.54 V at ff_hot with the three weak-inversion diodes before, and gq leaves its feed MGO 0.415 V at ss_cold. gq is fed from vs by its own PMOS mirror, driven from vn, so vq does not depend on itself to start (S1).

No drain of a core's cascode sits on vdd. MC2 and MC3 of the three reciprocal cores draw from the rail vc, the source of a second native follower MQC on gq. In the fourth divider MC2, MC3 and the reference follower MF draw from a rail of its own (vc inside Xf), the source of the native follower MH, whose gate is the reference y2, decoupled by CY. The PMOS feeds of y2 and cb4 (MPOA, MPOB) have no cascode, because at ss_cold y2 and cb4 sit close under vs (y2 by 0.17 V at x = 5 nA), where a cascode falls into triode and couples pc into them. Rule R2 (a copy matches its diode's voltage within 50 mV or is cascoded) covers the Ir copies. MPOA carries 2.6 % less than the cascoded lift feed at ss_cold, and y2 is a decoupled reference whose error the lift cancels (review V3).

The start-up kick in Xrb lifts node kick through the PMOS capacitor CK while vdd ramps, and the native MKU then pulls cb (the ibias pin) up from vs. MKR, gated from vn, holds kick at vss once the replica is up, so the kick draws no current in operation. With vdd up and no ibias the kick lifts cb to 1.26 V, and the charge bleeds away over some hundreds of us, so the output reads about 0.9 nA at 290 us instead of zero. Once ibias arrives the output settles in 133 to 148 us (review V5).

## Sigma budget

The mismatch rows hold sigma/mean of H to 3 % over 30 Monte Carlo samples at tt, with all three inputs at 30, 5 or 100 nA. We aim at 2.5 % or less. A 30-sample estimate of sigma has a relative standard error of 1/sqrt(2·29), about 13 %, so at a true 2.5 % one draw in 17 reads above 3 % (chi-square with 29 degrees of freedom), at the 2.37 % that the budget below gives at the skewed point one draw in 47, and at its 1.88 % at equal inputs about one in 140,000.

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

With one small input, the reciprocal divider of that input carries most of S. At x = (5, 100, 100) nA its weight is 0.91 and the other two weigh 0.045 each, so its loop and its two copies enter almost fully and the reciprocal terms are no longer divided by three. The mismatch_skew row checks this point. With the sizes of the first landing (four-unit reciprocal loops, three 1.5/20 PMOS units, four 0.5/20 NMOS units) the terms below give 2.99 % there (the fourth loop and its copies 1.73 %, the reciprocal terms 2.43 %), and two draws of 200 fresh seeds of the extracted filter read 3.056 % (seeds 1001 to 1200) and 3.255 % (241201 to 241400), against 2.68 % on signoff's 30 fixed seeds. The sizes built now take the copies to a third of their former share and the reciprocal loops to six units (Budget, below), and a draw of 200 fresh seeds of the extracted filter as built (seeds 1001 to 1200, `python -m zamtranslinear.freshmc build/signoff/hmean/spec/mc/tt_sample_1 WORK --first 1001 --count 200 --figure ratio_skew` and the other three figures, on the sample deck of the run of this landing) reads 2.58 % at the skewed point and 2.06 % at the equal points, and a second draw (seeds 241201 to 241400) reads 2.37 % and 1.77 %. The row is met on the design's sigma as well as on signoff's 30 fixed seeds (2.53 %), and plan:hmean-mismatch-skew-fresh is gone from signoff/pending.

The mc deck's op under mismatch does not converge by Newton alone at most points of this filter, so ngspice falls back to a homotopy. Its default, dynamic gmin stepping, drove the trial voltage across an xhigh_po body until the body's voltage term overflowed (`Error: ... out of range for ^` in `b.xdut.x361.x0.brbody` and others) in about one sample of 200, which voids the sample in signoff. True gmin stepping (gminsteps=20) was worse: it failed on every op and overflowed on 13 of seeds 1001 to 1200. Both mc decks then set gminsteps=0, so ngspice went from Newton straight to source stepping; the divider's still does, and the filter's is a transient since its supply low-pass (The mc check). With it, seeds 1001 to 1200 and 241201 to 241400 of the filter's deck and of the divider's deck ran with no ngspice error (800 samples, freshmc exit 0), every op of the filter on source stepping. The operating points are the same: over seeds 1001 to 1200 every figure moved by at most 4.3e-5 of itself against the dynamic gmin runs, and signoff's fixed-seed figures moved in the fifth digit (2.472, 2.469, 2.477 and 2.677 %).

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
| nfet 0.5/20, 4 in series (first landing) | 40 | | | 1.10 | |
| nfet 1/20, 8 in series (built) | 160 | | | 0.57 | |
| pfet 1.5/20, 3 in series (first landing) | 90 | | | 1.39 | |
| pfet 2/20, 6 in series (built) | 240 | | | 0.73 | |

The last four rows come from a second set of scratch decks with the same header and method (a diode fed 30 nA and one copy with its drain at the diode's voltage, setseed 1001 to 2000 before each reset, 1,000 samples each); the PMOS pair sits on a 2.5 V rail. The single devices agree with the hand figure within 1.3 %, which confirms the constants and the gm/I reading. The stacks read 4 to 27 % above it, because the units of a stack do not weigh equally in its current, so the budget takes the 1,000-sample figures for stacks. The 30-sample column scatters as expected (the pfet 10/2 reads 32 % high).

### Budget

The table is for tt and the sizes built. A loop's sigma is 28 %·um over the square root of its device's gate area, summed over the four devices as 14 %·um each in quadrature (equal devices give 28 % over the square root of one device's area), and a copy's sigma is its 1,000-sample pair figure over √2. The skewed column is x = (5, 100, 100) nA, with the reciprocal weights 0.91, 0.045 and 0.045.

| Term | Device built | Gate area um² | Sigma of one % | Equal inputs, contribution % | Skewed point, contribution % |
|---|---|---|---|---|---|
| fourth loop (M1 to M4 of translinear_core_final) | 12 fingers of 19.5/1.8 per device | 421 per device | 1.36 | 1.36 | 1.36 |
| PMOS copy into in1 of the fourth divider | pfet 2/20, 6 in series | 240 | 0.51 | 0.51 | 0.51 |
| NMOS units into in2 of the fourth divider, three | nfet 1/20, 8 in series | 160 each | 0.40 | 0.23 (their mean) | 0.23 |
| reciprocal loops, three | 6 fingers of 19.5/1.8 per device | 211 per device | 1.93 | 1.11 (one third each) | 1.76 (0.91 of one) |
| PMOS copies into in1 of the reciprocal dividers | pfet 2/20, 6 in series | 240 each | 0.51 | 0.29 | 0.46 |
| NMOS copies out of in2 of the reciprocal dividers | nfet 1/20, 8 in series | 160 each | 0.40 | 0.23 | 0.36 |
| the two reciprocal loops of weight 0.045 and their copies | | | | | 0.13 |
| references and the feed of the PMOS diode | the same stacks | | | 0 (they cancel) | 0 |
| total (root-sum-square) | | | | 1.88 | 2.37 |

The copies take 0.67 % together at equal inputs, against 1.30 % with the first landing's stacks (by the same 1,000-sample figures), which is the issue's aim of about 0.6 %. The PMOS stack keeps the 1.5/20 stack's W/L over twice its length, and the NMOS stack the 0.5/20 stack's W/L over twice its length, so each needs the same gate-source voltage and the current sigma halves (in strong inversion the current sigma of a stack of fixed W/L goes as one over its length). A wider PMOS unit (3/20) would have the same sigma for less voltage, but seven columns of it leave the middle of the array more than 15 um from the n-well's tap (LU.3), and Magic's check fails.

Before the first landing the copies had been weak-inversion devices, which need about 4,800 um² of gate for the same share; the copies carry a fixed 30 nA, so their gate area costs no settling, only capacitance on decoupled bias nodes and area (the bias array grows from 158 by 121 um to 175 by 223 um, and the filter's box from 152,093 um² to the figure in Area).

The reciprocal loops grow from four to six units because the skewed point needs it: with four units the skewed column reads 2.67 % by the table's figures, and signoff's 30 fixed seeds read 3.35 % on the extracted filter (attempt 8 in Settling). The fourth loop keeps twelve units, since the bound in Settling shows that no size of it meets the settling row at this current.

### The mc check

signoff's mc bench of the filter (`templates/hmean/mc.sp.j2`) is one transient per sample. vdd, ibias and the three inputs ramp up together over 10 us, as in the startup bench, and the inputs then step through the four points, 30, 30, 30, then 5, 5, 5, then 100, 100, 100 and last 5, 100, 100 nA, held 400, 200, 120 and 150 us with a maximum step of 1 us. Each point reads the mean output over the last 5 us of its hold, and a transient that stops early divides by zero, an ngspice error that voids the sample. The bench left operating points behind with the supply low-pass: on signoff's extracted ss_cold decks with a 1/20 RQ, source stepping failed at every point of the samples tried and the 1 ms transient op from zero stopped on "timestep too small" in 11 of 27 points, and on the schematic an op at ff_cold (sample 4) landed on a state with 0.0002 of the ideal output. An xhigh_po chain beside RQ carried source stepping through the low supplies, but then ops landed on states with its bodies at hundreds of volts, which the resistor's voltage term allows. The tub diodes stay out of the bench, as out of the other transient benches, because with them the transient stops on a time step too small while the ramp pulls the x pins below ground; their leakage is 1.6 pA per tub at 27 C (an op of one 866 um² tub at 1.5 V), and in a dc op at tt they move the ratios by 0.016 % at most (the review of the low-pass, Y3).

The bench was checked against a second simulation. Where source stepping did reach the op on the same extracted ss_cold decks (the op bench, tub diodes included), the transient reads the same within 0.017 %: sample 3 at 100 nA 0.986557 against 0.986509, and sample 6 at 5 nA 1.07366 against 1.07384. The 1 ms transient op from zero, which the op bench fell back to, read up to 0.7 % apart (sample 7 at the skewed point, 1.03954 against 1.03248), because it had not settled. The first version of the bench held the points 600, 250, 150 and 200 us with a maximum step of 500 ns. On it, samples 1 and 7 held at the skewed point to 2,400 us read within 2e-5 of the bench's figure, a maximum step of 100 ns, 500 ns or 1 us gave the same four figures to six digits (ss_cold sample 1), and the reviewer found the same at tt against the op bench (within 4e-5) and with holds of 1,200, 1,000, 600 and 800 us (within 1e-5). The bench as built reads within 2e-5 of that version on tt sample 1, ss_cold samples 1 and 7 and ff_cold sample 3 (the CI run's sample decks, rerun by hand), at about a third of the time steps.

signoff's 30 fixed seeds read 1.80, 1.80, 1.80 and 2.04 % at tt, 2.27, 2.27, 2.28 and 2.59 % at ss_cold and 2.29, 2.28, 2.29 and 2.60 % at ff_cold, at 30, 5 and 100 nA and the skewed point (`signoff run signoff/hmean.toml` on 53d9d61). These seeds draw anew whenever the extracted device list changes: with a 1/20 RQ the same seeds read 2.87 % at the skewed point at tt and 3.65 % at ff_cold, and before the low-pass 1.92 and 2.54 %. Shorting vs to vdd in those decks moved no figure by more than 0.05 %, so the low-pass itself leaves the spread as it was (review Y1). A fresh draw of 200 seeds on signoff's sample decks (`python -m zamtranslinear.freshmc`, seeds 1001 to 1200, no seed voided) is the measure:

| Corner | 30 nA | 5 nA | 100 nA | 5, 100, 100 nA |
|---|---|---|---|---|
| tt | 1.93 | 1.93 | 1.93 | 2.36 |
| ss_cold | 2.44 | 2.44 | 2.45 | 2.99 |
| ff_cold | 2.45 | 2.45 | 2.46 | 3.00 |

A 200-sample estimate of sigma has a relative standard error of 5 %, against 13 % for 30 samples, so the skewed point sits at the 3 % limit at -40 C. The project row mismatch_skew_cold judges that point over signoff's seeds 1 to 200 at ff_cold, where it reads 3.09 %, and is missed. With the row also at ss_cold it read 3.08 % there (`signoff run signoff/hmean.toml` in the clean-clone CI run on 7b77fcc, on the layout of 53d9d61), and `python -m zamtranslinear.freshmc` on the same sample decks with seeds 1 to 200 reads the same figures. The same seeds draw the same offsets at both cold corners, so the row runs at ff_cold alone, which keeps the CI run on two cores within the plan's 60 minutes (Sign-off in CI). It stays in signoff/pending, out of reach with four records beside this note (Filter skewed mismatch at -40 C, attempts 1 to 4):

| Attempt | Change | Skewed point at -40 C, seeds 1001 to 1200 | Settling, worst edge | Result |
|---|---|---|---|---|
| design built | six units in each reciprocal loop device | 2.99 % (ss_cold), 3.00 % (ff_cold) | 18.51 us | |
| 1 | eight units in every reciprocal loop device | not run | 25.96 us, against 18.4 us then | left out |
| 2 | twelve units in M1 and M2 of the reciprocal loops | 2.96 % (ss_cold) | 35.4 us | left out: a loop needs W1·W2 = W3·W4, so H read four times its value, and the attempt does not test its idea |
| 3 | eight units in M2 and M3 of the reciprocal loops | 3.00 %, 3.01 % | 20.94 us | left out |
| 4 | the copies and references without mismatch, a bound and not a circuit | 2.79 %, 2.79 % | 18.51 us | no copy that fits the bias row, its headroom and a tenth of area gains 0.1 point |

Every pair of loop devices that keeps a reciprocal output at Ir²/x holds M3 or M4, whose source or gate is the input node, so more gate in the loops slows the input steps, and the edges of all three inputs with them; by the bound in Settling the same holds for the fourth loop. The loops give about 2.8 % of the skewed point at -40 C by attempt 4, so by these attempts the row is out of reach unless settling is made worse by more than a tenth.

## Operating points

Schematic operating points of the design built at every corner, with x1 = x2 = x3 = 5 nA (S = 540 nA, H = 5 nA), where the filter draws the most current and the rail vs sits lowest, and out at 1.5 V (throwaway decks with the corner headers of `signoff sim signoff/hmean.toml bias --schematic` and the bias bench's sources and tub diodes, inputs at 5 nA, `op` of the filter). Voltages in V.

| Corner | vq | vdd - vs | vs - gq | vs - y2 | vn | vl (recip.) | vr4 | vl4 | c4 at 5 nA | b4 | vq - b1 | vq - b4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.257 | 0.201 | 0.704 | 0.624 | 0.829 | 0.232 | 1.512 | 0.718 | 1.045 | 1.639 | 1.087 | 0.618 |
| ss_cold | 2.320 | 0.179 | 0.240 | 0.174 | 0.942 | 0.187 | 1.511 | 0.592 | 1.137 | 1.889 | 0.823 | 0.431 |
| ss_hot | 2.265 | 0.280 | 0.338 | 0.246 | 0.780 | 0.271 | 1.590 | 0.848 | 1.038 | 1.541 | 1.280 | 0.724 |
| ff_cold | 2.246 | 0.132 | 1.045 | 0.981 | 0.890 | 0.187 | 1.427 | 0.568 | 1.061 | 1.760 | 0.854 | 0.486 |
| ff_hot | 2.190 | 0.205 | 1.179 | 1.090 | 0.726 | 0.270 | 1.499 | 0.819 | 0.955 | 1.406 | 1.313 | 0.784 |

The headroom at ss_cold and ss_hot, at 3.0 V, is set by the rail's drop and the feeds of the references gq and y2: gq leaves MGO 0.240 V and y2 leaves MPOA 0.174 V at ss_cold, and vq leaves the PMOS copy into b4 0.431 V. The PMOS feeds run in weak inversion, where 0.1 V keeps them in saturation at -40 C. With a 1/20 RQ (0.2 to 0.5 MΩ) the drop was 0.38 V at ss_cold and 0.63 V at ss_hot, gq's feed kept 0.065 and 0.061 V and vq fell to 2.186 V at ss_hot, so RQ is 2/20. At the hot corners vq stays above 2.19 V, so the copy into b4 keeps 0.72 to 0.78 V, against 0.32 V with the weak-inversion diodes of the first landing, where it fell short of the 0.40 V at which the stack stays within 1 % of its matched current. The first landing's tables (vq 1.54 V, c4 0.76 V and vq - b4 0.33 V at ff_hot) are in the history of this note.

The bias current at 30 nA inputs is 0.946 to 0.965 uA by the bias bench: the first landing's 0.90 uA, 60 nA more for the lift feed of three units, and a few nA in the larger replica of Xrb.

## Sum headroom

The reciprocal outputs sink S from node c4 through their output cascodes MC4, whose gate is vn. The headroom bench (`build/benches/hmean/headroom.sp`, from `templates/hmean/headroom.sp.j2`) takes every point of the dc grid (27 points of 5, 30 and 100 nA), reads c4 - d4 and d4 - vl of each of the three reciprocal cores, and prints the least of each (mc4_vds_min_v, m4_vds_min_v). The project row sum_headroom holds mc4_vds_min_v to 0.2 V at every corner. If a node of the bench is missing from the netlist, fewer than 81 readings are taken and both figures read -1 V, which fails the row; the bench's tests (`tests/test_benches.py`) check the least in both orders against resistor stand-ins, a case just past the row, and a misspelt node.

The worst case is the core with x = 100 nA (rk = 9 nA, so MC4's gate-source voltage is least and d4 highest) while the other two inputs are 5 nA (S = 369 nA, so c4 is lowest). Three changes give MC4 its room, all three needed at ff_hot:

| Design, schematic, ff_hot | c4 at x = (100, 5, 5) nA | c4 - d4 of the x = 100 core | d4 - vl of an x = 5 core | vq - b4 |
|---|---|---|---|---|
| first landing (one 1/0.9 native, gate vn) | 0.76 | 0.013 | 0.43 | 0.33 |
| MC4 as five 0.7/0.9 natives in series (attempt 5) | 0.817 | 0.066 | 0.34 | 0.275 |
| and vq on strong-inversion diodes | 0.819 | 0.069 | 0.35 | 0.92 |
| and vr4 lifted (MA of three units, MBD of two, MF of eight): built | 0.983 | 0.225 | 0.35 | 0.79 |

The stack alone gains little at the worst point, because at 9 nA the five natives are still in weak inversion, where their gate-source voltage is only 0.03 V above that of one native at ff_hot (the stack gains 0.13 V at 180 nA). Lifting c4 needs vq to rise with it, since b4 rises by the same amount and the PMOS copy into b4 must keep its 0.4 V. The quiet rail's new diodes and the taller reference do both. M4 of the x = 5 cores keeps 0.31 V or more at every corner (m4_vds_min_v).

What saturation takes for this stack was measured in scratch decks with the kit's models: a stack with its gate and source held, the drain swept down from 0.5 V over the source, against a copy at 2 V of drain. Its current falls 1 % below the line through its values from 0.3 to 0.5 V at 0.20 to 0.23 V of drain-source voltage (9 and 180 nA, ss_cold, ss_hot and ff_hot), and it carries 8 to 12 % less current at 0.5 V than at 1.4 V, the channel-length modulation of 0.9 um natives. The row's 0.2 V is therefore at the knee by that measure, and the bench reads 0.228 V at worst (ff_hot; 0.297 to 0.399 V at the other corners), with M4 below keeping 0.318 V or more after extraction (`signoff run signoff/hmean.toml`). The current of the cascode is set by M4 below it, so what the margin protects is M4's drain voltage, which moves by the stack's output conductance, not the current itself; the error rows hold at the same points.

## Layout

The layout is built from source by one recipe for each Magic cell, and every size is read from the schematic. `zamtranslinear.assembly` places the subcells of a cell by the recipe's floorplan: a list of rows, top row first, each a list of instances left to right, where an entry `^` keeps the place of the cell at the same position in the row above (a cell that reaches down beside the next row). Each row's cells have their pins on one line at the top of the row. Every pin of the top row rises in met3, nets on two or more pins meet in met2 runs above all the cells, and the signal ports of the cell sit above those runs, on the top edge of its box.

The signal pins of a lower row never cross a cell. Each climbs in met4 to a met3 level of its net in the gap above its row, the level runs right to the net's met4 track in a channel right of every cell, and the track climbs to the runs above the top row. The ports, and the nets that the recipe names as shielded, run between vss shields there: a shield level from the row's first signal pin to the vss track lies between each two of them, and a shield track between each two of their tracks, so that each such net has vss on both sides for its whole length. A lower row stands as far below the boxes above it as its levels need (0.9 um each), and at least 3 um. In each row the rings' supply (vdd in the divider, vs in the filter) and vss never run in the jogs: they pass from each cell's last guard ring to the next cell's first ring in met1 (the rings' supply) and met2 (vss), across the gap only, at a height where no signal wire, vss shield or ring landing lies within reach. Their pins stay on the top row's pin line, and a lower row takes its supplies from the cell above its first cell: that cell's supply pins climb in met4 to the bottom side of the guard ring above them and drop onto the n+ ring and the p+ ring. Those pins lie left of every signal pin of the row, so the climb crosses no level. The divider is built by the same routine, in one row.

The filter stands in two rows (arrangement 10 in Area). The bias array at the left reaches down beside the second row. The three reciprocal cores, whose inputs x1 to x3 and output c4 are with out the filter's most sensitive nodes, stand in the top row beside it. The supply low-pass xrail ends the top row, lower than the cores. Every guard ring of the filter carries vs, the rail that xrail makes, and xrail's vsup pin is the only place that vdd reaches: the vdd port rises from it to the top edge like a signal port, and a label names vs on the supply pin of the bias array, for the ring check. The fourth divider and the replica cell xrb stand in the second row, their nets reach the channel at the right, and the second row takes vs and vss from the loop ring of xr1. The recipe shields c4, a4, b4 and ib1 to ib3 (each carries a current into a high-impedance node) besides the ports out and ibias; vn and vf, gate voltages held by diodes, run unshielded.

Two drafts came first. In arrangement 7 the pins of the lower rows climbed in met4 straight over the cells above them, and the ripple row read 8.2 to 9.4 % against 2 %: the fourth divider's out riser ran over the bias array (0.76 fF to vdd and 4.9 fF to vq, which the bench's output source turns straight into output current), and the lower rows' vdd risers ran over the NCOPY array and the loops of the cores above them. In the first draft of the channel, vdd and vss took levels and tracks of their own and no net was shielded: the levels of out and vdd ran side by side along the whole row (34 fF between them) and the psr deck read 145 % of ripple. With out alone between shields it read 3.10 % at ss_hot (0.34 fF from out to vdd, where the vdd level crossed out's track), with the current nets shielded 2.75 %, and with the supplies taken from the ring above 1.35 % at ss_hot and 0.38 % at tt (the design built, but for the 0.6 um met3 pad that Magic's met3.6 then asked for on each supply climb), against 1.34 % at ss_hot for the layout of e5b7327 in one row. These psr figures come from signoff's psr deck rerun by hand on `signoff extract` netlists of each draft, measured by the psr post step; the figures of the design built are those of the whole run in Results after extraction.

| Instance | Cell | Recipe | Size um |
|---|---|---|---|
| xa | bias_array | `cells/bias_array.py` | 122.9 by 220.4 |
| xrb | translinear_bias3 | `cells/translinear_bias3.py` | 109.8 by 94.3 |
| xr1, xr2, xr3 | translinear_core_rail | `cells/translinear_core_rail.py`, the divider's core recipe on the reciprocal core's schematic, with its own cascode column | 151.0 by 90.8 |
| xf | translinear_divider_final | `cells/translinear_divider_final.py`, which places the next two | 379.1 by 93.3 |
| xf.xcore | translinear_core_final | `cells/translinear_core_final.py`, the core's recipe on the fourth divider's schematic | 198.6 by 80.1 |
| xf.xbias | translinear_bias_final | `cells/translinear_bias_final.py` | 177.5 by 85.5 |
| xrail | hmean_rail | `cells/hmean_rail.py`: CQA and CQB, CQC and CQD, and RQ, each column in its own double guard ring | 212.0 by 35.0 |

The three reciprocal dividers are three instances of one cell. All four cores are drawn by the divider's core recipe (the reciprocal cores with six fingers in each loop tub, the fourth with twelve), so a change to the core's drawing reaches all four cores and the divider at once, while a change to the fourth divider's schematic reaches that cell alone. The recipe draws every loop tub of a core with the outline of its largest device: a device with fewer fingers fills its strip with dummies at both ends, so the 2 x 2 centroid of the loop holds for unequal devices too (attempt 5 in Settling). A difference in finger count must be even, and the recipe refuses an odd one. The reciprocal core's cascode column holds the five natives of MC4 split round MC2 (MC4A to MC4C above it, MC4D and MC4E below), because a stub of the stack at the height of the loop's d4 stub ran into it, and in one order Magic found two met2 spacings of 0.085 um beside the d2 stub. Node c4 joins the outputs of xr1 to xr3 and in3 of xf in one met2 jog above the top row, which xf reaches by the channel, away from every vdd and vq wire. vq never leaves the bias array.

### Bias array

The Ir copies are series stacks of identical units (four 0.5/20 NMOS units, three 1.5/20 PMOS units), and each group of stacks is one `MirrorArray` (`zamtranslinear/mirror.py`). Unit k of every stack sits in row k of a grid with one column for each stack and a dummy at both ends of every row. The columns of each row are a permutation chosen by `patterns.stack_grid`, so that the centroid of every stack, reference and copies alike, lies at the centre of the array. For the four-unit NMOS stacks rows 0 and 1 take column i and rows 2 and 3 take column N-1-i. For the three-unit PMOS stacks the rows take column i, i shifted by (N-1)/2, and 3(N-1)/2 minus both, which is a permutation for an odd count. The series nodes are wired between the rows in met1 and met2, every gate of a row is one poly sheet, and the dummies have gate, drain and source on the body net.

| Array | Stacks | Rows by columns, dummies included | Box um |
|---|---|---|---|
| NCOPY | MNR (reference, centre column), MN1, MN2, MN3, MN4A, MN4B, MN4C | 8 by 9 | 23.2 by 207.6 |
| PCOPY | MQD (reference, centre column), MQO1 to MQO4, in one n-well on vq | 6 by 7 | 27.2 by 150.3 |

The rest of the array is drawn in columns as in the divider: NCOPY alone; one column with the diode stack MG1, MG1B, MG2 and MG2B, the followers MQ and MQC, the sinks MNG and MNQ, the gq feed mirror on vs with CG and CGC, and CQ at its foot; and CQD on vq below PCOPY. Until arrangement 7 the diode stack, CQ and the feed mirror stood in three columns of their own. A 20 um MOS capacitor unit keeps its far edge within 15 um of a p+ tap (LU.2) only with no other device between it and the ring's side, so CQ sits at the foot of its column, in a column no wider than itself, and CY of the fourth divider sits in its narrowest column. The NMOS stack array has no taps of its own either, so the column refuses one whose middle lies 15 um or more from its p+ ring (LU.2): Magic's check passes at 26.7 um of array width (11 stacks of 0.5 um) and fails at 30.7 um (13 stacks), and NCOPY is 23.2 um wide. PCOPY has the same limit against its n-well tap (LU.3): seven columns of 3 um units failed it, and the built 2 um units pass.

### Supply rejection in the layout

- Only the supply low-pass and the vdd port's riser sit on vdd; every other cell and every guard ring is on vs. In each row vs reaches the cells along their guard rings and across the gaps between them, the lower row takes it from the ring above its first cell, and the supply pins stay below the signal jogs.
- A column of the low-pass without routing tracks (the capacitor columns) still keeps the room of one track from the ring on its left, which holds the two rings' n-wells 2 um apart (nwell.8).
- No signal wire crosses a cell: the lower row's nets reach the channel in the gap above the row, and the ports and the current nets among them run between vss shields there.
- Every signal wire that crosses an n-well ring has a vss met1 shield under it. The track of d3, which climbs over the loop's p+ ring, is drawn beside the n-well band and not over it, so it needs no shield.
- Only PCOPY and CQD sit on vq. The gq reference and each core's cb capacitor are decoupled on their own nets (CQ, and CB in every core), and so is y2 (CY).
- vc runs from the bias array to the three reciprocal cores in one met2 jog above the cells, like every other net between cells.
- Node c4 is one met2 jog above the cores, between other signal jogs.

### Tubs

The recipe writes each tub's deep n-well area and perimeter to build/tubs/harmonic_mean3.txt, which the dc-type benches read for the junction diodes. It replaces the estimates of the schematic stage. The reciprocal tubs hold six fingers (548.03 um², 93.94 um). The fourth divider's loop tubs are 34.15 by 25.36 um (866.04 um², 119.02 um), 35 % smaller than the estimate from gate area, because the ring and the strip ends do not grow with the finger count. Its replica tub on vr is 654.03 um².

### Checks

| Figure | Value | Run |
|---|---|---|
| Magic full rules and the kit's KLayout deck | no error | `signoff run signoff/hmean.toml` on 53d9d61 |
| LVS (Magic extraction, netgen) | match | same run |
| LEF abstract (`lef/harmonic_mean3.lef`) | true of the layout, and equal to the one just built | same run, checks lef and rebuilt |
| ring check | 29 transistor groups, each inside a p+ ring on vss inside an n-well ring on vdd or on the labelled rail vs | `make ringcheck-hmean` on the same tree |
| bounding box of harmonic_mean3 | 824.5 by 243.8 um, 201,001 um² | the signoff run above |

### Area

The area is 8.0 times the 25,000 um² stretch row, and the row stays open in signoff/pending; the area floor now lies above it (Area floor). The first landing's cells took 96,504 um², and the rest of its box was the row's uneven height, the met2 jogs above the cells (about 23 um of height along the whole row) and the gaps between cells. Each periphery column pays about 13 um of width for its met3 channel and its own double guard ring, and every loop pays the deep n-well spacings. Arrangements 7 to 10 place the cells in rows with the floorplan routine (Layout). The bias array, 220 um tall with the copy stacks of attempt 9 in Settling, sets the height of every arrangement tried, and the fourth divider, 379 um wide, the width of its row.

| Attempt | Arrangement | Area um² |
|---|---|---|
| 1 | six cells in one row, each periphery column in its own double guard ring, CQ in a column with MQ | DRC fails (LU.2 in CQ) |
| 2 | as 1, with CQ in a column of its own | 159,255 |
| 3 | the cascode rails, the kick and CY added, one CQ unit, CY in the narrowest column of translinear_bias_final (in a 41 um wide column it failed LU.2) | 159,209 |
| 4 | a third CP and a second CPC unit in both PMOS feeds | 161,538 |
| 5 | MNG and MNQ moved from under NCOPY to the diode-stack column, so that the bias array, the tallest cell, loses 9 um | 152,090 |
| 6 | the sizes of the fourth divider's speed work (attempt 9 in Settling): copy stacks twice as long, so the bias array is 223 um tall; six-unit reciprocal loops; the MC4 stacks in the cascode column | 277,370 |
| 7 | three rows (xa, xr1, xr2 over xa, xr3, xrb over xf), the bias array in three columns instead of five (122.9 by 220.4 um instead of 175.2 by 222.8), lower rows' pins climbing in met4 over the cells above and nudged clear of the pins above | 147,083; ripple 8.2 to 9.4 %, fails |
| 8 | two rows (xa, xr1, xr2, xr3 over xa, xf, xrb), pins as in 7 | 152,049 (`--only drc,lvs` in a clone of 97dbfc0, DRC and LVS pass, not simulated) |
| 9 | three rows (xa, xf, xr1 over xa, xf, xr2 over xa, xrb, xr3) with the fourth divider itself in two rows, pins as in 7 | LVS fails (same kind of run): a met4 riser of the third row ran into the fourth divider's own met4 |
| 10 | as 8, the lower row's pins carried to a channel right of the cells, the ports and current nets between vss shields, its supplies taken from the ring of xr1 | 156,632 (`signoff run signoff/hmean.toml` on dc54844, every binding row but settling met) |
| 11 | as 10, with the supply low-pass xrail (212.0 by 35.0 um) at the end of the top row, which widens the box by 182 um to 824.5 by 243.8 um (built) | 201,001 (`signoff run signoff/hmean.toml` on 53d9d61, every binding row but settling met) |

Between 8 and 10 two drafts of the channel stood: with vdd and vss in the channel and nothing shielded, 155,051 um² by the recipe's box, and with the shields, 157,697 um²; neither went through signoff, and their psr figures are in Layout. Arrangement 7 with the first draft of the channel would have been 157,222 um² by the recipe's box. Below 147,000 um² the cells themselves stand in the way: the six instances take 114,000 um² as drawn (bias array 27,100, the three reciprocal cores 41,100, the fourth divider 35,400 and xrb 10,400), and each is seven to twelve times its gate and resistor area (the table under Area floor), because every periphery column pays a channel and a double guard ring of its own. An aim of 100,000 um² needs cells of another style, with several columns inside one ring, and none is built.

### Area floor

The floor sums the same five terms as the divider's, by the same rules (translinear_divider, Area floor), over every instance of the schematic, so the three reciprocal cores count three times. It is a lower bound on the area of the filter as designed, and it leaves out diffusion, dummies, tub taps, the resistor heads and all routing.

| Term | How computed | um² |
|---|---|---|
| MOS gate area | W·L of the 400 units in the next table, MOS capacitors included | 16,957.6 |
| xhigh_po bodies | 41 segments of 0.35 by 40 um, twelve in each reciprocal core and five in the fourth divider | 574.0 |
| Deep n-well tubs, beyond the gates they hold | 13 tubs of six units at 566.2 less 210.6, four of twelve units at 874.5 less 421.2, and one of eight units at 669.0 less 280.8 | 6,824.5 |
| PMOS n-wells, beyond the gates they hold | eleven wells, on vs (1,144 um² of gate), vq (1,280), pxc (24), vdd (RQ, 40) and seven nets with a single 2/4 unit | 653.1 |
| Double guard ring round the block | the 1.74 um band round a square of the 25,009.2 um² above | 1,112.8 |
| Floor | | 26,122.0 |

The gate area by cell, from `cells/harmonic_mean3.spice`, with unit sizes W/L in um:

| Cell | Instances | nfet_g5v0d10v5 | nfet_03v3_nvt | pfet_g5v0d10v5 | Gate of one instance um² |
|---|---|---|---|---|---|
| translinear_core_rail | 3 | 28 of 19.5/1.8, 1 of 20/20, 2 of 10/10, 2 of 10/6, 1 of 10/2 | 6 of 10/0.9, 5 of 0.7/0.9 | | 1,779.95 |
| translinear_core_final | 1 | 56 of 19.5/1.8, 1 of 20/20, 2 of 10/10, 4 of 10/6, 1 of 0.5/20 | 8 of 10/0.9, 1 of 1/0.9 | | 2,888.50 |
| translinear_bias3 | 1 | 6 of 19.5/1.8, 1 of 10/2, 2 of 1.2/10 | 2 of 10/0.9 | 6 of 10/8, 10 of 2/4 | 832.60 |
| translinear_bias_final | 1 | 16 of 19.5/1.8, 1 of 20/20, 5 of 0.5/20, 3 of 1.2/10 | 5 of 10/0.9 | 5 of 10/8, 10 of 2/4 | 1,572.60 |
| bias_array | 1 | 56 of 1/20, 4 of 0.5/20, 2 of 1.2/10, 1 of 20/20 | 4 of 10/0.9 | 30 of 2/20, 3 of 10/8, 3 of 2/4 | 3,084.00 |
| hmean_rail | 1 | 16 of 10/20 | | 1 of 2/20 | 3,240.00 |
| harmonic_mean3 | | 279 units, 14,070.20 | 53 units, 343.35 | 68 units, 2,544.00 | 16,957.55 |

We checked the sum by a second route. By hand, one reciprocal core is the divider's core (1,496.9 um²) with 28 loop and MLF units of 35.1 um² instead of 20 (280.8 more) and five 0.7/0.9 natives in place of the 1/0.9 MC4 (2.25 more), 1,779.95 um². A plain text sum of w·l over the X lines of each subcircuit, made without `zamtranslinear.netlist` and weighted by the instance counts, gives the same five figures and the same total.

Each tub is sized as in the divider. Its gates fill at least 19.5 um by 1.8 um for each unit, its n diffusion keeps 0.34 um from the n-well ring, the ring reaches 1.03 um inside the deep n-well edge, and half of the 6.3 um tub spacing belongs to it on every side. The isolated devices are the loop devices of all four cores and the replica diode MR1 of translinear_bias3 and of translinear_bias_final.

| Tubs | Units each | Drawn deep n-well | Least deep n-well | Least with half the spacing |
|---|---|---|---|---|
| M1 to M4 of xr1, xr2 and xr3, MR1 of xrb (vn) | 6 | 21.61 by 25.36 um, 548.0 um² | 13.54 by 22.24 um, 301.1 um² | 19.84 by 28.54 um, 566.2 um² |
| M1 to M4 of xf | 12 | 34.15 by 25.36 um, 866.0 um² | 24.34 by 22.24 um, 541.3 um² | 30.64 by 28.54 um, 874.5 um² |
| MR1 of xf (vr) | 8 | 25.79 by 25.36 um, 654.0 um² | 17.14 by 22.24 um, 381.2 um² | 23.44 by 28.54 um, 669.0 um² |
| All 18 | | 11,242.6 um² | 6,461.2 um² | 11,527.9 um² |

The PMOS devices need wells on eleven nets. They are vs (the feed mirrors and their capacitors in xrb, xf and xa, 1,144 um² of gate), vq (the PMOS copies and CQD, 1,280 um²), pxc (the three MPCC units, 24 um²), vdd (RQ of the supply low-pass, 40 um²), and seven nets that each carry one 2/4 unit (pd of xrb and of xf, pdg, px1, px2, px3 and pxf). With (√A + 0.66 + 2.0)² for each, they take 1,331.0, 1,477.4, 57.1, 80.7 and 7 × 30.1 um².

Round a square of 25,009.2 um² (158.14 um a side) the 1.74 um band takes 4·1.74·158.14 + 4·1.74² = 1,112.8 um².

The floor lies 1,122 um² above the 25,000 um² stretch row, so the row is out of reach for this schematic: the supply low-pass's capacitor alone holds 3,200 um² of gate. Before the low-pass the floor was 22,726 um², 2,274 um² under the row. The filter as drawn is 7.7 times its floor (Area), and the divider 4.8 times its own.

For comparison, the drawn boxes, from each layout recipe at commit e5b7327, and the block's area from the last `signoff run signoff/hmean.toml` on that commit:

| Cell | Box um | um² | Gate and resistor body um² |
|---|---|---|---|
| bias_array (xa) | 175.22 by 222.80 | 39,039 | 3,084.0 |
| translinear_bias3 (xrb) | 109.81 by 94.30 | 10,355 | 832.6 |
| translinear_core_rail (xr1 to xr3, each) | 150.99 by 90.78 | 13,707 | 1,948.0 |
| translinear_divider_final (xf) | 379.13 by 93.34 | 35,388 | 4,531.1 |
| translinear_core_final (xf.xcore) | 198.62 by 80.06 | 15,902 | 2,958.5 |
| translinear_bias_final (xf.xbias) | 177.51 by 85.54 | 15,184 | 1,572.6 |
| harmonic_mean3 | 1,132.13 by 245.00 | 277,370 | 14,291.6 |

The six instances took 125,903 um² at that commit, 45 % of the box. The rest was the row's uneven height, the jogs above the cells and the gaps between them. In the two rows built (dc54844) the bias array is 122.9 by 220.4 um (27,088 um²), the six instances take 113,952 um², and the box is 156,632 um², 73 % of it cells.

## Results after extraction

From `signoff run signoff/hmean.toml` on 53d9d61 (RQ of 2/20), the layout in two rows (arrangement 11 in Area) of the design built (attempt 9 in Settling). Settling is the worst of the four edges, ripple and the vq and cb ripple the worst of the psr bench's five points, and mc4_vds_min_v is the headroom bench's figure.

| Corner | error_pct | ripple_pct | vq ripple mV | cb ripple mV | settle_us | shift_pct | idd_ua | vx_min_v | vout_min_v | ibias_v_max | startup_us | mc4_vds_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.38 to +1.93 | 0.21 | 0.59 | 0.040 | 15.92 | 0.002 | 0.961 | 0.632 | 1.206 | 1.34 | 180.4 | 0.310 |
| ss_cold | -0.46 to +1.68 | 0.27 | 0.81 | 0.047 | 15.17 | 0.007 | 0.950 | 0.788 | 1.106 | 1.78 | 201.0 | 0.396 |
| ss_hot | -0.65 to +3.42 | 0.50 | 0.55 | 0.032 | 17.73 | 0.008 | 0.958 | 0.545 | 1.301 | 1.15 | 216.6 | 0.330 |
| ff_cold | -0.46 to +1.67 | 0.47 | 0.73 | 0.062 | 14.00 | 0.003 | 0.962 | 0.736 | 1.105 | 1.61 | 160.4 | 0.296 |
| ff_hot | -0.66 to +3.38 | 0.44 | 0.50 | 0.042 | 18.51 | 0.001 | 0.966 | 0.491 | 1.291 | 1.03 | 180.6 | 0.226 |

The ripple at each point of the psr bench, in %:

| Corner | 30,30,30 | 5,5,5 | 100,100,100 | 100,5,5 | 5,100,100 |
|---|---|---|---|---|---|
| tt | 0.15 | 0.21 | 0.09 | 0.20 | 0.18 |
| ss_cold | 0.19 | 0.27 | 0.12 | 0.17 | 0.17 |
| ss_hot | 0.12 | 0.50 | 0.07 | 0.38 | 0.22 |
| ff_cold | 0.24 | 0.47 | 0.16 | 0.18 | 0.15 |
| ff_hot | 0.12 | 0.44 | 0.08 | 0.32 | 0.20 |

The mismatch rows read 1.80, 1.80 and 1.80 % at 30, 5 and 100 nA and 2.04 % at x = (5, 100, 100) nA over signoff's 30 samples at tt, and 2.27 to 2.29 % and 2.59 to 2.60 % at ss_cold and ff_cold (The mc check gives the fresh draws). The lowest tub node sits at 0.187 V (ss_cold). Every row is met but settling, 10.1 to 18.5 us against 10 us, which stays in signoff/pending; without the low-pass the same benches read 10.8 to 18.4 us. The extracted netlists of each layout number their devices differently, so the same seeds draw other mismatch for each device, and the fixed-seed figures move by more than the layout does: the same layout with a 1/20 RQ read 2.09 and 2.87 % at tt and 2.65 and 3.65 % at ff_cold on the same seeds, and the layout without the low-pass 2.07 and 1.92 % and 2.63 and 2.54 %. The fresh draws of The mc check are the measure of the spread.

The layout in one row (e5b7327, an earlier landing) read the same error, 0.26 to 1.34 % of ripple at 30 nA inputs, 10.7 to 18.4 us of settling and 177 to 212 us of start-up. Its own first landing read -1.71 to +1.73 % of error, 9.9 to 19.6 us of settling, 0.90 uA of bias and 141 to 163 us of start-up. The error grew at the hot corners with x = 5 nA, where the loops carry 180 to 540 nA and the copy into b4 no longer sits in triode: at ff_hot that copy read 3.8 % low at the first landing and had cancelled part of the loops' moderate-inversion error (schematic probes of the copies' currents). Start-up is longer because gq and y2 now charge to 2.2 to 2.6 V.

The first layout, before the cascode rails and the kick, read 1.00 to 2.55 % of ripple (2.55 % at ss_cold, 2.29 % at ss_hot), 297 to 442 us of start-up and 11.0 to 19.6 us of settling on the same benches, with the mismatch rows at 2.38 %. With the rails and the kick but two CP units, it read 0.97 to 1.79 % of ripple and 134 to 159 us of start-up (Cascode rails and start-up kick), and with the third CP unit 0.68 to 1.04 % (Supply rejection after extraction).

## Supply rejection after extraction

This section traces the layout before the supply low-pass, at 30 nA inputs. With the cascode rails in place the first extracted run read 0.97 to 1.79 % of ripple against 0.38 to 0.47 % on the schematic. We traced the difference at ss_cold and ff_cold as for the divider, deleting groups of extracted capacitors from copies of signoff's psr deck and rerunning it (ngspice with signoff's start-up settings, measured by the psr post step). The untouched copies reproduce signoff's 1.792 % and 1.665 %, and with every extracted capacitor deleted they read 0.487 % and 0.414 %, so the whole excess comes from the extracted capacitance.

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

### Supply rejection over the input range

Without the supply low-pass the psr bench, which holds the ends of the input range too, read 2.92 % at x = 5, 5, 5 nA at tt and 7.75 to 11.24 % at the other corners, and 2.40 to 6.83 % at the skewed points at the extreme corners, after extraction. At 5, 5, 5 nA the output ripple is not the fourth loop's current moving: on the schematic at ss_hot, c4 - vl4 moves by 0.083 mV at 1 MHz, which moves M4's current by 0.24 % peak to peak, while the output read 3.99 %. The rest is charge. The lift node vl4 and node c4 ripple, and through the drain junction of M4's twelve units to its tub on vl4, and M4's gate overlap, they drive d4, whose current MC4 passes to the output. At -40 C the ripple arrives with the summed reciprocal currents on c4 (an AC sensitivity of the extracted ss_cold deck ranks c4's 224 fF to vss first), and at the hot corners MC4, its gate on vr4, runs in triode with out at 1.5 V. A capacitor on vl4, a lower gate for MC4 and capacitors on the rails, tried in signoff's extracted decks, mended no corner at -40 C.

The low-pass keeps the ripple off every node instead. With RQ and CQ between vdd and vs (Circuit) the psr bench reads 0.07 to 0.50 % at every point and corner (Results after extraction), worst at 5, 5, 5 nA at ss_hot, where RQ is highest, and vq carries 0.50 to 0.81 mV of the 100 mV. vs itself carries 8.9 % of the supply ripple at tt, 13.3 % at ff_cold and 6.4 % at ss_hot at 30 nA inputs (signoff's extracted psr decks of that run, rerun by hand with a measure of v(xdut.vs) peak to peak). By hand, 1/(ωRC) with RQ from the schematic ops (0.154, 0.101 and 0.219 MΩ) and CQ's 9.2 pF alone gives 11.2, 17.1 and 7.9 %; the measured figures are 0.78 to 0.82 of those at all three corners, which about 2.4 pF of the filter's own capacitance on vs accounts for. With a 1/20 RQ, twice the resistance, the same layout read 0.06 to 0.36 %, but the rail then fell 0.38 to 0.63 V at 3.0 V (Operating points). The mc bench had to change with it, because behind the rail the op of a mismatch sample is not found reliably (The mc check). An attempt with a larger capacitor and an xhigh_po bar as the resistor is recorded in Filter ripple over the input range, attempt 1, beside this note.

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

Attempts, each recorded with its figures. Edges are in the bench's order (all three inputs up, all down, x1 up, x1 down), worst of the five corners unless the corner is named. Attempts 5 to 9 are the issue on the fourth divider's speed; each built one is a whole `signoff run signoff/hmean.toml` of the layout drawn from that schematic, with the figures from its report.

| Attempt | Change | Result |
|---|---|---|
| 1 | RD from 3 to 15 segments and CD from 2 to 8 units at node b4 (schematic, tt and ff_hot) | nothing better than six segments and four units, apart from 12.0 us with nine segments at ff_hot |
| 2 | lift feed of the fourth divider doubled or tripled (schematic, two corners) | 10.2 to 10.6 us when tripled, for about 60 nA more bias |
| 3 | eight units per loop device in the fourth divider, CG removed, RD five segments, lift feed three units (built and extracted) | 9.0 (tt), 10.1 (ss_cold), 9.3 (ss_hot), 7.9 (ff_cold), 11.1 us (ff_hot), with bias 0.964 uA and error -1.46 to +2.69 % at the corners run, loop sigma up from about 1.36 to 1.67 % by the budget, and the lift loop left without compensation |
| 4 | in the fourth divider M1 and M4 of four units (M4 19.6 um wide) and M2 and M3 of eight, RD five segments, lift feed three units, CG six units (built, extracted, whole run in a scratch copy) | settling met at every corner, worst 9.41 us at ss_cold, but mismatch 2.76 % against 3 %, ripple 1.69 % at ff_cold, error -2.49 % at ss_hot, bias 0.964 uA, and the loop tubs of unequal width break the centroid rule by the width difference (8.4 um); without CG it rang, and with four CG units the ripple missed |
| 5 | attempt 4's loop, with M1 and M4 filling tubs of the eight-unit outline with dummies (the 2 x 2 centroid holds); the copies as six 2/20 PMOS and eight 1/20 NMOS units; MC4 of the reciprocal cores as five natives in series (built, extracted) | edges tt 8.4, 6.4, 5.4, 5.6; ss_cold 9.2, 9.5, 7.9, 6.1; ss_hot 8.1, 8.1, 6.4, 6.8; ff_cold 7.2, 9.3, 6.1, 5.9; ff_hot 8.4, 8.4, 6.8, 7.2 us: within 10 us everywhere, within 9 us but for ss_cold and ff_cold. Mismatch 2.61, 2.62, 2.62 % and 3.22 % at the skewed point (missed); error -5.22 % at ss_hot (missed: the PMOS copy into b4 has 0.275 V at the hot corners); supply shift 0.96 %; ripple 0.60 to 1.58 %; bias 0.953 to 0.964 uA; MC4 0.068 V at ff_hot |
| 6 | attempt 5 with the reciprocal loops of six units (for the skewed point), the quiet rail's diodes in strong inversion (vq 2.2 V at the hot corners), vr4 lifted by MA and MBD of two units each and MLF of eight (built, extracted) | edges tt 15.6, 11.9, 10.1, 10.2; ss_cold 12.9, 12.8, 8.2, 8.1; ss_hot 13.8, 13.4, 11.0, 7.7; ff_cold 13.4, 13.1, 8.6, 8.8; ff_hot 14.7, 14.3, 11.7, 11.9 us. Skewed point 2.42 %; the three equal-input rows void, because one sample (seed 3) found a non-physical operating point (ratio -0.14) after source stepping failed and ngspice fell back to a transient; error -0.73 to +4.80 %; supply shift 0.007 %; ripple 0.50 to 1.20 %; bias 0.953 to 0.967 uA; MC4 0.226 V |
| 7 | feed-forward of the c4 kick into b4 (lever 4): capacitors into b4 from each x pin, from d4 of the fourth divider, from d3 of each reciprocal core (which moves against c4 about 1 us ahead of it), and from the x pins through an RC low-pass, swept from 0.05 to 2 pF (ideal capacitors added to copies of signoff's extracted step decks of the first landing, 119 runs, not built) | best 0.9 pF from each reciprocal d3: worst edge 11.4 (tt), 8.7 (ss_cold), 14.1 (ss_hot), 8.8 (ff_cold), 14.4 us (ff_hot) against 19.6 us untouched; with 1 pF more from each d3 into the lift, 13.5 us at worst; as a kit MIM capacitor, whose corner moves against the circuit's need, 17.6 us. The useful window is narrow (0.75 to 0.8 pF at ff_hot, 0.9 to 1 pF at ss_cold), a single-input edge wants about 25 % less than a step of all three, and once b4 stops moving the pole of c4 itself sets the time, so the lever is not built |
| 8 | the first landing's twelve-unit fourth loop with attempt 5's copies, damping, CG and lift feed; the quiet rail as in 6; vr4 lifted by MA of three units, MBD of two and MF of eight; reciprocal loops of four units (built, extracted) | edges tt 15.7, 15.1, 8.3, 8.4; ss_cold 12.5, 12.1, 10.4, 10.1; ss_hot 12.4, 16.5, 9.4, 9.4; ff_cold 13.6, 12.8, 10.8, 10.7; ff_hot 17.8, 17.3, 9.6, 9.7 us. Mismatch 2.75, 2.75, 2.76 % and 3.35 % at the skewed point (missed); error -0.71 to +2.78 %; ripple 0.30 to 1.36 %; bias 0.953 to 0.968 uA; MC4 0.228 V |
| 9 | attempt 8 with the reciprocal loops of six units: the design built (built, extracted) | edges tt 15.6, 18.4, 12.9, 13.5; ss_cold 12.0, 15.8, 10.7, 11.1; ss_hot 17.3, 16.9, 14.0, 14.8; ff_cold 13.1, 16.6, 11.2, 11.6; ff_hot 18.2, 17.7, 14.8, 15.6 us (10.7 to 18.4 us). Mismatch 1.81, 1.81, 1.81 % and 2.53 % at the skewed point; error -0.66 to +3.41 %; ripple 0.26 to 1.34 %; supply shift 0.007 %; bias 0.953 to 0.967 uA; MC4 0.228 V; start-up 177 to 212 us |

Attempt 5 shows that the row can be met at the five corners with a fourth loop whose M3 and M4 carry a third of the gate of the first landing, and attempt 6 shows that the reciprocal loops must grow to hold the skewed point; together they do not meet the row (attempt 6 is slower than 5 by about 6 us, because S itself now settles more slowly). The design built keeps the twelve-unit fourth loop, which holds every mismatch row with margin, and leaves settling open with the figures of attempt 9. Attempt 8 to 9 shows the price of the six-unit reciprocal loops: the steps of x1 alone, which the reciprocal loop sets, went from 8.3 to 10.8 us to 10.7 to 15.6 us.

### The bound

A loop device of gate area A at current I settles with A·nUT/I and matches with 1/sqrt(A), so t·sigma² is fixed by the current. We measured the parts of the c4 pole on copies of signoff's extracted step decks of the first landing (tt, ss_cold and ff_hot, all inputs at 30 nA and at 60 nA, so S = 90 and 45 nA): every other net held by a large capacitor, a 1 A ac current into the node from 1 kHz to 1 MHz, C from the imaginary part of the admittance (flat within 1e-3 over the range), the split from the operating-point capacitances and the extracted capacitors, and gm/I from a ±0.5 % current step (it agrees with the op's gm/id within 0.2 %).

| Corner, S = 45 nA | C(c4) fF | loop gates (M3, M4) fF | rest fF | nUT mV (M3) | τ = C·nUT/S us | 4.6 τ us |
|---|---|---|---|---|---|---|
| tt | 1717 | 1418 (578, 840) | 299 | 57.4 | 2.21 | 10.2 |
| ss_cold | 1845 | 1544 (614, 930) | 301 | 44.6 | 1.87 | 8.6 |
| ff_hot | 1635 | 1340 (560, 780) | 295 | 68.3 | 2.50 | 11.5 |

The rest is the tub of M3 (104 fF, Magic's deep n-well capacitance, within 31 fF of the kit's junction diode at the op voltage), the c4 jog (162 fF, most of it to b4, vl, d4 and d3 of the fourth divider and to a reciprocal lift feed) and the junctions of the reciprocal output cascodes. With the loop-gate part k_g·A for a device of A um² (k_g = 3.18 fF/um² at ff_hot, 3.37 at tt, 3.67 at ss_cold, M3 and M4 together) and the rest C_fixed, the c4 pole alone needs

t = 4.6·(k_g·A + C_fixed)·nUT/S ≤ 9 us, and σ4 = 28 %·um/sqrt(A),

so t·σ4² = 4.6·nUT·28²·(k_g + C_fixed/A)/S. At ff_hot that is 17.5 us·%² + 1,621 us·%²·um²/A, and the largest A is 310 um² (8.8 units of 19.5/1.8), so σ4 ≥ 1.59 %. The bound is necessary, not sufficient: the b4 loop and the lift come on top of it. With the copies and reciprocal loops built now (Budget), a fourth loop at that bound gives 2.0 % at equal inputs and 2.5 % at the skewed point; with four-unit reciprocal loops the skewed point is 2.8 % by the table (attempt 5, whose fourth loop came to 2.05 %, read 3.22 % there on signoff's 30 fixed seeds). More current in the fourth divider moves the bound as 1/k: raising S and in2 by k costs (k - 1)·180 nA at 30 nA inputs, and the bias row, at 0.967 uA now, leaves 33 nA, so k ≤ 1.18; at k = 1.2, just past it, the bound gives 391 um² and 1.42 %.

So at this current the five-corner row and the skewed mismatch row can be met together only by a fourth loop near the bound together with reciprocal loops of six units, and attempt 6 shows that the larger reciprocal loops add several us of their own. Together with attempts 5 to 9 this is the analysis that the plan asks for (zamtranslinear architecture, Speed of the fourth divider): the settling row is out of reach within the bias row with this architecture, and it stays in signoff/pending with its best figure, that of attempt 5 (9.47 us at ss_cold, every edge within 10 us) for a design that misses the skewed mismatch row, and 18.4 us (tt, all three inputs falling) for the design built, against 19.6 us at the first landing.

### RD's temperature coefficient

RD is xhigh_po, which ngspice holds flat over temperature. The crossing run with RD scaled by the kit's coefficients is in Crossings outside CI for the design built: its worst edge is 15.4 to 19.0 us over the 18 cases, and scaling RD moves an edge by at most 1.3 us. RD was not changed to res_high_po: the row is out of reach for reasons that RD does not touch (the c4 pole, The bound), and the crossing run covers the coefficient.

## Crossings outside CI

The dc and step benches were run on the extracted layout of the design built (attempt 9 in Settling) in two rows (arrangement 10 in Area) at the crossings that the five corners leave out, with `python -m zamtranslinear.crossings --block hmean dc` and `python -m zamtranslinear.crossings --block hmean step` on 8a7af39, after its whole `signoff run signoff/hmean.toml`. As for the divider (translinear_divider, Crossings outside CI), the script takes signoff's own corner decks and extracted netlist, changes their vdd and passive lines and reruns ngspice with signoff's start-up settings. At the five corners its figures match signoff's to every printed digit. The extracted netlist is flat, so the script names the inner tub nodes as signoff's decks do (xr1_vl for xr1.vl), and it stops if its tub diodes differ from those of signoff's deck. An earlier version left the inner tub diodes on floating nodes, which moved the divider's figures by less than the printed precision and the filter's tub_min_v to 0 V.

The dc bench at 30/30/30 nA, on the design built:

| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at 30/30/30 nA | vx_min V |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nom, nom | +0.471 | 0.701 |
| ss_cold | ss | 3.0 | -40 | high, high | +0.335 | 0.841 |
| ss_hot | ss | 3.0 | 85 | high, high | +0.644 | 0.628 |
| ff_cold | ff | 3.6 | -40 | low, low | +0.325 | 0.789 |
| ff_hot | ff | 3.6 | 85 | low, low | +0.643 | 0.574 |
| ss_cold_3v6 | ss | 3.6 | -40 | high, high | +0.340 | 0.842 |
| ss_hot_3v6 | ss | 3.6 | 85 | high, high | +0.637 | 0.628 |
| ff_cold_3v0 | ff | 3.0 | -40 | low, low | +0.322 | 0.789 |
| ff_hot_3v0 | ff | 3.0 | 85 | low, low | +0.645 | 0.573 |
| ss_cold_rc_low | ss | 3.0 | -40 | low, low | +0.335 | 0.841 |
| ss_hot_rc_low | ss | 3.0 | 85 | low, low | +0.644 | 0.628 |
| ff_cold_rc_high | ff | 3.6 | -40 | high, high | +0.325 | 0.789 |
| ff_hot_rc_high | ff | 3.6 | 85 | high, high | +0.643 | 0.574 |

Every dc row holds at this point at every crossing. The passives do not move it, because RD carries no current and CD is open at dc, and vdd moves it by 0.007 % at most (0.13 % at the first landing, before vq stopped falling with temperature).

The step run repeats each case with the l of every RD segment scaled by its temperature coefficients, as in the divider's note. The scaling reaches all 41 RD segments of the extracted netlist (twelve in each reciprocal core, five in the fourth divider), and the script stops if the count differs from the schematic's.

| Crossing | Process | vdd V | Temp C | Res, cap | RD factor | X1 X2 X3 rise us | X1 X2 X3 fall us | X1 rise us | X1 fall us | Worst us | At most 10 us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nom, nom | 1.0000 | 15.91 | 15.61 | 12.94 | 13.72 | 15.91 | no |
| tt_rd_tc | tt | 3.3 | 27 | nom, nom | 0.9951 | 15.94 | 15.62 | 12.95 | 13.73 | 15.94 | no |
| ss_cold | ss | 3.0 | -40 | high, high | 1.0000 | 12.06 | 15.62 | 10.77 | 11.26 | 15.62 | no |
| ss_cold_rd_tc | ss | 3.0 | -40 | high, high | 1.1817 | 11.25 | 15.52 | 10.51 | 10.97 | 15.52 | no |
| ss_hot | ss | 3.0 | 85 | high, high | 1.0000 | 16.95 | 17.42 | 13.54 | 14.84 | 17.42 | no |
| ss_hot_rd_tc | ss | 3.0 | 85 | high, high | 0.8525 | 18.14 | 17.90 | 14.24 | 15.38 | 18.14 | no |
| ff_cold | ff | 3.6 | -40 | low, low | 1.0000 | 13.67 | 16.13 | 11.33 | 11.80 | 16.13 | no |
| ff_cold_rd_tc | ff | 3.6 | -40 | low, low | 1.1622 | 12.94 | 15.68 | 11.01 | 11.50 | 15.68 | no |
| ff_hot | ff | 3.6 | 85 | low, low | 1.0000 | 18.44 | 18.21 | 14.61 | 15.70 | 18.44 | no |
| ff_hot_rd_tc | ff | 3.6 | 85 | low, low | 0.8705 | 18.79 | 18.43 | 15.04 | 16.02 | 18.79 | no |
| ss_cold_rc_low | ss | 3.0 | -40 | low, low | 1.0000 | 13.84 | 16.33 | 11.40 | 11.85 | 16.33 | no |
| ss_cold_rc_low_rd_tc | ss | 3.0 | -40 | low, low | 1.1622 | 13.12 | 15.86 | 11.07 | 11.56 | 15.86 | no |
| ss_hot_rc_low | ss | 3.0 | 85 | low, low | 1.0000 | 18.67 | 18.20 | 14.76 | 15.77 | 18.67 | no |
| ss_hot_rc_low_rd_tc | ss | 3.0 | 85 | low, low | 0.8705 | 19.00 | 18.42 | 15.16 | 16.08 | 19.00 | no |
| ff_cold_rc_high | ff | 3.6 | -40 | high, high | 1.0000 | 11.96 | 15.50 | 10.71 | 11.20 | 15.50 | no |
| ff_cold_rc_high_rd_tc | ff | 3.6 | -40 | high, high | 1.1817 | 11.22 | 15.44 | 10.46 | 10.92 | 15.44 | no |
| ff_hot_rc_high | ff | 3.6 | 85 | high, high | 1.0000 | 16.60 | 17.42 | 13.25 | 14.72 | 17.42 | no |
| ff_hot_rc_high_rd_tc | ff | 3.6 | 85 | high, high | 0.8525 | 17.87 | 17.90 | 14.06 | 15.29 | 17.90 | no |

Settling misses at every crossing, with the worst edge from 15.44 to 19.00 us (ss_hot with low passives and RD scaled), and stays listed under the settling row. At the five corners the script's figures match signoff's to the printed digit. Scaling RD slows the hot cases by 0.3 to 1.3 us (the rise of all three inputs at ff_hot with high passives, from 16.60 to 17.87 us) and speeds the cold ones by up to 0.8 us. The layout in one row (e5b7327) read 15.46 to 18.64 us at worst, with the fall of x1 alone at ss_cold slowed by 2.3 us when RD was scaled, and the first landing's table 16.2 to 20.4 us.

The psr bench was also run at the supply crossings nearest its worst corners, on the layout before MNG and MNQ moved (area attempt 4), from signoff's extracted decks with only the vdd parameter changed (ngspice in a scratch folder with signoff's start-up settings, measured by the psr post step). ss_cold reads 0.88 % at 3.6 V (1.04 % at 3.0 V), ff_cold 1.03 % at 3.0 V (0.91 % at 3.6 V), ss_hot 0.61 % at 3.6 V and ff_hot 0.75 % at 3.0 V, all within the 2 % row.

## Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| double_width | W of M1 doubled in translinear_core_final only | spec:error | caught |
| body_to_ground | M2's tap ring strapped to vss in the core's recipe, which draws all four cores | lvs | caught |
| ring_removed | the loop's double guard ring left out of the core's recipe, the only ring round each loop | the ring check (`make ringcheck-hmean`), with its own message | caught |

Each fault rebuilds the filter alone (`make benches-hmean` or its GDS), and the divider's faults rebuild the divider alone. With M1 doubled in the divider's core, the filter's recipe first found no room for a vdd link beside the loop ring of the next core, because the track of d3 had a vss shield along the whole n-well band. The track now runs beside the band, and the filter builds with either core.

## Sign-off in CI

`bash .ci/run` on a clean clone of main (ad456f6), with an empty HOME and CI=true, pinned to two cores (`taskset -c 0,1`) as on the plan's 2-core machine, exited 0 in 3,364 s: venv 17 s, make 14 s, make test 96 s (1,066 passed and one listed miss), the divider's signoff run 212 s, and the filter's 3,025 s, of which spec 2,622 s. A second clean clone of the same commit ran on the other six cores over the first 22 minutes of it and exited 0 in 1,322 s (make test 97 s, the divider 86 s, the filter 1,109 s), so the two-core figure is, if anything, high. The filter's run holds DRC and LVS of the eight cells of its hierarchy, extraction, the LEF and rebuilt checks, the benches at five corners with 30 mc samples at tt and ss_cold and 200 at ff_cold, and the three faults, each of which rebuilds the filter alone. An mc sample is about 6 s of ngspice time on one core, about 2 s of it in reading the deck and the kit's models and most of the rest in the power-up, so the 170 samples past 30 at ff_cold take about 17 minutes of one core. With 200 samples at ss_cold as well, the run on two cores took 3,764 s (7b77fcc), over the plan's 60 minutes, so the 200-sample row runs at ff_cold alone (The mc check). The filter's last signoff line was SIGNOFF OPEN, with settling and the 200-sample row listed in `signoff/pending`. On 0e2b8cc, where that row takes the name mismatch_skew_cold, a clean-clone CI run on eight cores exited 0 in 1,102 s with the same figures (the filter's signoff 938 s). These clones had no ../shared beside them, so signoff's lock check read N/A in them; on 49451b0, with the lock beside the clone, the lock check passed in both signoff runs and CI exited 0 in 1,237 s on eight cores. The subcells carry port labels, which hierarchical extraction and LVS need, and only the top cell's labels are the block's pins.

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

- Settling misses after extraction (10.1 to 18.5 us over the corners and edges) and at the crossings with RD scaled (Crossings outside CI, run before the low-pass). The bound and attempts 5 to 9 in Settling show the row out of reach within the bias row with this architecture; it stays in signoff/pending with its best figure.
- At -40 C the skewed point misses 3 % over 200 samples (mismatch_skew_cold) while signoff's 30 fixed seeds pass mismatch_skew_cold_30; four recorded attempts show it out of reach while settling holds (The mc check).
- The mc bench powers the filter up in a transient and leaves the tub diodes out, because with them the transient stops on a time step too small while the x pins sit below ground during the ramp (The mc check). A sample whose power-up landed on a wrong state would read as an outlier of the sample, not as a void.
- vs carries the whole filter's current, so a neighbour that injects into the substrate loads it through the n-well rings; at x = 5, 5, 5 nA and ss_hot it already sits 0.28 V under vdd (Operating points). A fall of vdd in 1 us leaves vs up to 1.1 V above vdd for about 1 us, which forward-biases RQ's drain junction, and a 20 us dip to 1 V takes the output to 126 to 203 nA and back within 1 % 117 to 129 us after vdd returns (the review of the low-pass, R7).
- A full-range step of all inputs from 5 to 100 nA takes the output first to near zero and then to about twice its final value, settling in 15.4 us up and 31.8 us down on the schematic of the first landing (review U8). The supply current rises with S to about 1.3 uA at x = 5 nA (U9). The datasheet generator does not print either yet.
- The bias current is 0.950 to 0.966 uA against 1 uA, so a faster fourth loop cannot simply take more current (Settling, The bound).
- The reciprocal core translinear_core_rail repeats the divider's core in the schematic, so a change to one must be copied to the other.
- The area is 8.0 times the stretch row (201,001 um² in two rows with the low-pass), and the area floor, 26,122 um², lies above the row (Area floor).

## Rules from the second review

- The quiet rail's gate reference must be fed by a current that does not come from vq. Every PMOS device sits on vq and ibias goes straight into the cascode-bias replica, so nothing else can lift the follower's gate above vq, and a reference fed from vq itself can stay at 0 V after power-up. One small PMOS mirror on vdd, driven from the ibias NMOS reference, may feed the decoupled gate reference alone. The filter gets a bench that ramps vdd from 0 V with ibias present and checks that vq and the output come up. The pin voltage of ibias is checked too, because an ideal bench source hides a pin that needs 2.8 V.
- Node c of the fourth divider carries S, and it is lowest when S is largest (x1 = x2 = x3 = 5 nA, S = 540 nA, H = 5 nA). The reciprocal outputs sink S straight into it, so their output cascodes must stay in saturation down to node c at ff_hot. Before any lift, node c sits at 0.210 V with the standalone divider's loop devices and at 0.158 V with 300 um² loop devices, at ff, 85 C and 3.6 V with in1 = 30 nA, in2 = 90 nA and in3 = 540 nA (schematic operating points, Review of the filter plan after the first landing, T3), not at the 0.36 V first estimated. The joined sources and tubs of M1 and M4 of the fourth divider are therefore lifted by vl4, which cancels in the loop, and its cascode bias comes from a replica of its own that carries vl4.

The first rule is met by the gq feed and checked by the startup bench. The second is met for the fourth divider's own devices and, since the sum headroom work, for the reciprocal output cascodes at every corner and every point of the dc grid (Sum headroom).
