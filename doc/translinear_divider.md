# translinear_divider

The divider computes Iout = I1·I2/I3 with a stacked NMOS translinear loop, the NMOS form of the one-quadrant multiplier/divider in Nonlinear Mean Analog Filters (Section 3, Fig. 3 and Eq. 3). Around the loop VGS1 + VGS2 = VGS3 + VGS4, so with four equal devices in weak inversion, each with its body tied to its source, I1·I2 = I3·Iout.

## Circuit

I1 is pushed into node b (pin in1), the drain of M1 and the gate of the two followers M2 and M3. M2 sinks I2 from node a (pin in2), which gates M1, so the feedback through M2 and M1 sets the gate voltage of M1 to carry I1. M3 carries I3 out of node c (pin in3), which gates M4, and M4 carries the output. The follower drains and the output drain go through native cascodes, so no loop node sits on the supply and the output voltage does not reach M4.

| Pin | Sense | Range | Node |
|---|---|---|---|
| in1 | current into the pin | 5 to 100 nA | b |
| in2 | current out of the pin; the settling figures are for an ideal sink, and a sink's own capacitance on node a slows the I2 edges, so a larger sink than a simple mirror, such as the transfer bench's cascoded mirror, can miss the settling row | 5 to 100 nA | a |
| in3 | current out of the pin | 30 nA | c |
| ibias | current into the pin | 30 nA | cascode gate cb |
| out | current into the pin; the ripple figures are for out held at a fixed voltage to vss, and a load whose voltage follows vdd, such as a PMOS mirror's diode on vdd, misses the ripple row | 0.8 to 333 nA | drain of MC4 |
| vdd | | 3.0 to 3.6 V | |
| vss | | 0 V | substrate |

The sources and tubs of M1 and M4 sit on a lift node vl instead of vss. VGS1 and VGS4 are both taken from vl, so the lift cancels around the loop and only raises nodes a, b and c. A flipped voltage follower holds vl: MLF carries a fixed feed current from vr to vl, and MLS, gated from MLF's drain ib, sinks I1 + Iout (5.8 to 433 nA) into vss. CG, a native capacitor from ib to vl, is the follower's Miller compensation. The level of vl is VGS(MR2) - VGS(MLF) at the same 30 nA, with MR2 a 1.2/10 diode and MLF four 19.5/1.8 units, so it is n·UT times the log of a 361:1 current-density ratio. It grows with temperature, which gives most lift at the hot corners where node c is lowest, and least at ss_cold where the output compliance is tightest.

The divider is drawn as three cells. translinear_core holds the loop, the lift, the cascodes, CB, CR and the damping network, translinear_rail the supply low-pass, and translinear_bias the replica and the feed:

- The bias current runs down a native diode MB and MR1 (four loop units in their own tub) into MR2. The cascode gate cb is then VGS(MB) + VGS(MR1) above vr, and vr is VGS(MLF) above vl, so the replica carries the lift and the cascode sources d2 and d3 follow node b over process, supply and temperature. MB has its body on vss, as the cascodes have, so its body effect cancels against theirs.
- The output cascode MC4 takes its gate from vr rather than cb. That lowers d4 by the two diode drops, so MC4 keeps its saturation at 1.5 V at ss_cold with the lift in place.
- MN copies the MR2 current, and a cascoded PMOS mirror (MPD, MPE, MPO, MPC) returns it to ib as the feed of MLF. CP and CPC tie the PMOS gates pd and pc to vq, the mirror's supply, so that what ripple vq carries leaves the feed current alone.

The core and the bias cell draw from a quiet rail vq instead of vdd. The third cell, translinear_rail, holds the supply low-pass: RQA, RQB and RQC, three 0.42/20 PMOS devices in series with their gates on vss, run in triode from vdd to vq, and CQA and CQB, eight 10/20 MOS capacitors, hold vq to vss. The cascode drains, the feed mirror, CP and CPC, and the n-well rings of every guard ring and tub of the core and the bias cell sit on vq, so supply ripple reaches no node of the divider except through the low-pass (Supply rejection over the input range).

CB decouples cb and CR decouples vr, both inside the core, so that every core placed in the filter brings its own capacitors. The loop from b to a has two poles and rings when undamped. Node b carries a series RC to vss (RD from b to bd, CD from bd to vss), which adds a zero near the loop's crossover.

## Devices and sizes

| Device | Cell | Kit device | Size | Units | Terminals D G S B |
|---|---|---|---|---|---|
| M1 | core | nfet_g5v0d10v5 | 19.5/1.8 | 4 | b a vl vl (own tub) |
| M2 | core | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d2 b a a (own tub) |
| M3 | core | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d3 b c c (own tub) |
| M4 | core | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d4 c vl vl (own tub) |
| MC2, MC3 | core | nfet_03v3_nvt | 10/0.9 | 1 each | vq cb d2/d3 vss |
| MC4 | core | nfet_03v3_nvt | 1/0.9 | 1 | out vr d4 vss |
| MLF | core | nfet_g5v0d10v5 | 19.5/1.8 | 4 | ib vr vl vss |
| MLS | core | nfet_g5v0d10v5 | 10/2 | 1 | vl ib vss vss |
| CG | core | nfet_03v3_nvt | 10/0.9 | 4 | vl ib vl vss |
| CB | core | nfet_g5v0d10v5 | 20/20 | 1 | vss cb vss vss |
| CR | core | nfet_g5v0d10v5 | 10/10 | 2 | vss vr vss vss |
| RD | core | res_xhigh_po_0p35 | l = 40 um | 12 in series | b to bd, body on vss |
| CD | core | nfet_g5v0d10v5 | 10/6 | 2 | vss bd vss vss |
| MB | bias | nfet_03v3_nvt | 10/0.9 | 1 | cb cb r1 vss |
| MR1 | bias | nfet_g5v0d10v5 | 19.5/1.8 | 4 | r1 r1 vr vr (own tub) |
| MR2 | bias | nfet_g5v0d10v5 | 1.2/10 | 1 | vr vr vss vss |
| MN | bias | nfet_g5v0d10v5 | 1.2/10 | 1 | pc vr vss vss |
| MPD, MPO | bias | pfet_g5v0d10v5 | 2/4 | 1 each | pd/px pd vq vq |
| MPE | bias | pfet_g5v0d10v5 | 2/4 | 1 | pc pc pd pd |
| MPC | bias | pfet_g5v0d10v5 | 2/4 | 1 | ib pc px px |
| CP | bias | pfet_g5v0d10v5 | 10/8 | 2 | vq pd vq vq |
| CPC | bias | pfet_g5v0d10v5 | 10/8 | 1 | vq pc vq vq |
| RQA, RQB, RQC | rail | pfet_g5v0d10v5 | 0.42/20 | 1 each | in series from vdd to vq, gates on vss, each body on its source |
| CQA, CQB | rail | nfet_g5v0d10v5 | 10/20 | 4 each | vss vq vss vss |

Sizes are in um (W/L). Each loop device is 78/1.8, with 140 um² of gate like the 70/2 starting point, so the mismatch estimate of about 2.5 % for the loop ratio is unchanged.

| Passive | Value | Basis |
|---|---|---|
| RD | 3.54 MΩ (tt), 4.07 MΩ (res high), 3.01 MΩ (res low) | 295, 339 and 251 kΩ for each 40 um segment, from an op of one segment with the signoff corner headers |
| CD | 0.25 to 0.34 pF | 120 um² of gate, node bd at 0.42 to 1.45 V |
| CB | about 1.1 pF | 400 um² of gate, cb at 1.06 to 1.80 V |
| CR | about 0.55 pF | 200 um² of gate, vr at 0.73 to 0.94 V |
| RQA to RQC | 1.23 MΩ (ff_cold) to 3.25 MΩ (ss_hot), 2.05 MΩ at tt | the drop from vdd to vq over the vdd current of 190 nA at I1 = I2 = 100 nA, from an op of signoff's extracted psr netlists |
| CQA, CQB | about 4.6 pF | 1,600 um² of gate, vq at 2.4 to 3.5 V |

The MOS capacitors were measured with a 100 kHz .ac of a 20/20 nfet_g5v0d10v5 with its gate swept and drain, source and body on vss. The model gives 2.77 fF/um² at 0.9 V, 2.85 fF/um² at 1.5 V and 2.87 fF/um² at 1.8 V (tt), against 2.98 fF/um² from εox/toxe with toxe = 11.6 nm. It falls to 2.1 fF/um² at 0.45 V and 1.3 fF/um² at 0 V (depletion), and ss_cold and ff_hot agree within 0.1 fF/um² above 0.9 V. CD and CB stay above 0.4 V at every corner, so their gates sit in or near inversion. CR sits at 0.73 V or more, where the model still gives about 2.5 fF/um². CD and CR are each drawn as two parallel units of half the width, which LVS merges into the single device of the same gate area.

### Loop length

At 85 C and I1 = I2 = 5 nA the output is 0.83 nA, where the model's subthreshold slope flattens and the output reads low (the design review of the first-release plan, R10). We found that this error follows the channel length much more than the current density, and that it changes smoothly through L = 2 um, so it is not a bin edge. We kept 140 um² of gate and shortened L. The table gives the extremes of the 25 dc points, with the replica still a single 17.5/2 diode pair and 10/0.9 cascodes (throwaway decks with the signoff corner headers).

| Unit W/L | ss_hot | ff_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 16.7/2.1 | -5.30 to +1.45 | -4.66 to +1.58 | -0.66 to +1.84 | -0.61 to +1.95 |
| 17.5/2.0 | -3.68 to +1.30 | -3.05 to +1.42 | -0.58 to +1.82 | -0.53 to +1.93 |
| 18.4/1.9 | -2.28 to +1.21 | -1.65 to +1.40 | -0.49 to +1.83 | -0.42 to +1.96 |
| 19.4/1.8 | -0.99 to +1.25 | -0.34 to +1.53 | -0.39 to +1.85 | -0.31 to +1.99 |
| 20/1.75 | -0.40 to +1.30 | +0.26 to +1.60 | -0.34 to +1.86 | -0.26 to +2.01 |
| 21.9/1.6 | +0.30 to +1.52 | +0.53 to +2.04 | -0.18 to +1.91 | -0.09 to +2.09 |

We chose 19.5/1.8. It centres the hot and cold extremes and leaves room for the drain junctions that the layout adds, which move the hot 5/5 point positive (R10 quotes about +0.55 %). The S3·S4 lever is not used, so the four devices keep one unit size and the loop sigma stays at its lowest for the area.

### Cascode bias

The replica sets cb = VGS(MB) + VGS(MR1) + VGS(MR2) at 30 nA, so cb moves by about 0.8 V between ff_hot and ss_cold. Two margins pull against each other. M3 needs d3 well above node c at 100/100 nA at the hot corners, and MC4 needs d4 below the 1.5 V output at 5/5 nA at the cold corners, where its current is 0.83 nA and d4 is highest. A wider replica lowers cb at every corner, and a narrow MC4 lowers d4 alone. Results for the 19.5/1.8 loop, as minimum drain-source voltages over the 25 points:

| Replica diode (each of MR1, MR2) | MC4 | cb ss_cold / ff_hot V | MC4 VDS ss_cold V | M3 VDS ff_hot V |
|---|---|---|---|---|
| 19.5/1.8 | 10/0.9 | 1.636 / 0.854 | 0.004 | 0.531 |
| 39/1.8 | 10/0.9 | 1.567 / 0.760 | 0.029 | 0.450 |
| 78/1.8 | 10/0.9 | 1.499 / 0.666 | 0.082 | 0.369 |
| 39/1.8 | 1/0.9 | 1.567 / 0.760 | 0.076 | 0.450 |
| 4 units of 19.5/1.8 | 1/0.9 | 1.499 / 0.665 | 0.133 | 0.368 |

We chose four units per diode, which makes each replica diode a copy of a loop device, and MC4 at 1/0.9. Every device is then in saturation at every corner and point with the output at 1.5 V. With one unit the error row is still met, because M4 keeps over 1.2 V, but MC4 runs in triode at the cold corners and adds no output resistance there. The replica costs a second tub of four units for MR1 and four more units in the substrate for MR2, which the area row has to absorb.

This study was made before the lift. The lifted replica keeps MR1 as four loop units and replaces the substrate diode MR2 by a 1.2/10 device, whose gate-source voltage sets the lift (see Source lift).

### Damping

We sized RD and CD with a throwaway transient of the schematic at the signoff corner headers: I1 (and separately I2) steps 30 to 60 nA at 20 us and back at 60 us with 10 ns edges, out at 1.5 V, 80 fF from in2 and in3 to vss for the tub capacitance, tran 5n 100u. The figure is the time from the edge until Iout stays within 1 % of its final value (the mean of the last 5 us before the next edge). Undamped, the I1 step back to 30 nA takes 15.5 us at tt with the 19.5/1.8 loop.

The I2 edges set the size. After an I2 step, node b must move by n·UT·ln 2 while the only charging current is M1's error current, so the slow pole is close to gm1/CD and a large CD makes the I2 rise slow (11.7 us at ss_hot with 1.2 MΩ and 0.78 pF). A small CD then needs a large RD to damp the a-node pole. The worst of the four edges over tt, ss_hot and ff_hot:

| RD segments (MΩ at tt) | CD | worst edge, 80 fF us | worst edge, 120 fF us |
|---|---|---|---|
| 4 (1.18) | 20/14 | 11.7 (all five corners) | |
| 6 (1.77) | 20/7 | 9.32 | |
| 10 (2.95) | 20/7 | 8.62 | 9.09 |
| 10 (2.95) | 20/6 | 8.57 (all five corners) | 10.37 |
| 12 (3.54) | 20/6 | 8.25 (all five corners) | 8.68 (all five corners) |

We chose 12 segments and 20/6. With 100 fF of tub the worst edge is 8.43 us, and with 150 fF it is 10.37 us, so the step row depends on the extracted tub capacitance staying near 120 fF or below.

With the lift in place we checked RD and CD again on the extracted netlist of the rebuilt layout. We took signoff's step decks and netlists at the five corners, scaled the l of every RD segment and the W of CD in the netlist, and reran ngspice (throwaway script, no tub diodes, as in the step bench). The worst edge in us:

| RD, CD | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.9, 1.0 | 7.83 | 7.61 | 8.48 | 7.00 | 9.34 |
| 1.0, 0.85 | 8.57 | 7.70 | 9.30 | 7.93 | 10.56 |
| 1.0, 1.0 (drawn) | 7.87 | 7.65 | 8.94 | 7.40 | 9.07 |
| 1.0, 1.15 | 8.45 | 7.72 | 9.80 | 7.34 | 8.72 |
| 1.1, 1.0 | 8.08 | 7.68 | 9.27 | 7.56 | 8.74 |
| 1.2, 1.0 | 8.85 | 7.97 | 9.58 | 7.63 | 8.38 |
| 1.3, 1.0 | 9.04 | 8.21 | 10.05 | 7.67 | 8.78 |

No scaling in the grid beats the drawn values by more than 0.2 us at its worst corner, so RD and CD stay as they are. Node a is the sensitive node. In a first extracted run, which still had the tub diodes in the step deck and so counted the tubs' capacitance twice, the ff_hot worst edge was 11.39 us, and deleting the extracted 58 fF from in2 to vss (the deep n-well of M2's tub) brought it to 7.90 us. The step and psr benches have no tub diodes since then.

### Source lift

Without a lift, in3 fell to 0.087 V and in2 to 0.208 V at ff_hot with I1 = I2 = 5 nA (the second review, case 2), while the rows in2_headroom and in3_headroom ask for 0.3 V. A fixed lift large enough for ff_hot would have cost the output cascode its saturation at ss_cold, where a 0.143 V lift left MC4 only 14 mV at 1.5 V. The lift is therefore a difference of two gate-source voltages at a 361:1 current-density ratio, which rises from 0.187 V at -40 C to 0.271 V at 85 C, and MC4 takes its gate from vr, two diode drops below cb.

The follower must hold vl while its load steps by the step bench's currents, and it must not add a slow pole to the loop. MLS is sized for the 433 nA load at ss_cold within the headroom between vl and vss, and CG (about 0.1 pF from ib to vl) splits the follower's two poles. Without CG the follower oscillated in the step bench. The PMOS feed started as a simple mirror, which gave up to 1.09 % of ripple at schematic level, and the cascode MPC with the gate capacitor CP brought it back to the level of the unlifted divider.

Operating points over the 25 dc points at schematic level, from a probe deck with the dc bench's points and tub diodes (`signoff sim` with `--schematic` at each corner, deck written from build/benches/dc.sp). Drain-source voltages are the lowest over the points:

| Corner | vl V | vr V | cb V | M1 | M2 | M3 | M4 | MC4 at 1.5 V |
|---|---|---|---|---|---|---|---|---|
| tt | 0.232 | 0.829 | 1.369 | 0.779 | 0.554 | 0.517 | 0.497 | 0.594 |
| ss_cold | 0.187 | 0.942 | 1.796 | 1.187 | 0.708 | 0.681 | 0.553 | 0.610 |
| ss_hot | 0.271 | 0.780 | 1.181 | 0.526 | 0.477 | 0.432 | 0.429 | 0.596 |
| ff_cold | 0.187 | 0.890 | 1.627 | 1.081 | 0.670 | 0.641 | 0.572 | 0.594 |
| ff_hot | 0.269 | 0.726 | 1.061 | 0.419 | 0.487 | 0.441 | 0.449 | 0.580 |

vl moves by less than 1 mV between the lightest and the heaviest load. Every loop device and MC4 keeps at least 0.42 V, so all of them stay saturated. M4's drain-source voltage fell by about 0.3 V against the unlifted divider, and its drain-induced barrier lowering moves every dc point by about -1.3 %, which the error row absorbs.

### Junction leakage

The deep n-well of every tub off vss forms a junction to the substrate that Magic's extraction leaves out. The layout recipe writes the area and perimeter of each such tub to build/tubs/translinear_divider.txt (five tubs of 442.0 um² and 85.6 um: two on vl, one each on in2, in3 and vr), and the dc, mc, supply, bias, compliance and transfer benches add the kit's diode sky130_fd_pr__model__parasitic__diode_ps2dn on each tub node. The kit's subcircuit takes area and perim, and ignores pj without a warning. The psr and step benches leave the diodes out, because the extraction already holds each tub's capacitance to the substrate (Magic's dnwell area capacitance, 53 fF for one tub) and the diode would count it twice. The dc bench prints the lowest tub-node voltage, and the project row tub_bias holds it above 0.1 V, because a diode on a misspelt inner node would sit at 0 V on a node of its own.

By hand from the model card (Js = 6.1049e-17 A/um², Jsw = 8.1115e-16 A/um, N = 1.0791, EG = 1.17 eV, XTI = 1, reference 30 C), one tub leaks 18.45 pA through its area and 79.62 pA through its edge at 85 C and 0.3 V, plus 0.30 pA through ngspice's minimum conductance, 98.36 pA in all. A one-diode ngspice run gives 98.19 pA (`tests/test_benches.py`, which runs that comparison). At 27 C the leakage is 0.36 pA. The leakage adds to I2 and I3 alike, and moves the 100/5 nA point by +1.62 % at ss_hot and ff_hot and by +0.015 % at the other corners (dc bench at schematic level, with and without the diodes).

## Schematic results

The figures come from `signoff sim signoff/divider.toml BENCH --schematic` for each bench, with the benches rendered by `make benches` (which reads the tub table written by the layout recipe, so the dc-type benches carry the tub diodes at schematic level too). Settling is the worst of the four edges, and ripple spans the five points of the psr bench.

| Corner | error_pct | vin2_min_v | vin3_min_v | tub_min_v | idd_ua | ripple_pct | settle_us | vout_min_v |
|---|---|---|---|---|---|---|---|---|
| tt | -1.61 to +0.31 | 0.621 | 0.519 | 0.232 | 0.150 | 0.012 to 0.052 | 6.97 | 0.744 |
| ss_cold | -2.37 to -0.39 | 0.780 | 0.700 | 0.187 | 0.149 | 0.017 to 0.087 | 6.42 | 0.721 |
| ss_hot | -1.47 to +1.65 | 0.533 | 0.412 | 0.271 | 0.150 | 0.008 to 0.034 | 8.10 | 0.741 |
| ff_cold | -2.10 to -0.10 | 0.727 | 0.647 | 0.187 | 0.150 | 0.020 to 0.096 | 6.09 | 0.758 |
| ff_hot | -1.16 to +2.06 | 0.478 | 0.357 | 0.269 | 0.151 | 0.010 to 0.039 | 7.02 | 0.774 |

The bias current is I2 + I3 through MC2 and MC3, the 30 nA into ibias and the two 30 nA branches of the feed mirror (MPD with MN, MPO with MPC), 150 nA in all, all of it through the low-pass. The lowest in2 voltage is at I1 = 5 nA and the lowest in3 voltage at I1 = I2 = 5 nA, where node c is VGS4 at 0.83 nA above the lift. The supply shift is 0.0010 to 0.0014 %.

## Open points

- The lift's feed node ib sits at a very high impedance, and ngspice's Newton steps often fail between the points of a dc sweep. Its gmin fallback can then land on a solution with in1 at kilovolts, which the ideal input source allows, or with in1, ib and vl a volt below ground. The compliance bench therefore ramps the output in a transient, the supply and transfer benches step vdd and I1 in staircases in a transient, and the configuration allows 1,000 Newton steps for an operating point.
- The loop sigma is 2.40 % over 200 fresh seeds against the 3 % row at tt, so a fresh draw of 30 samples may land near the limit, and it reads 3.08 % at -40 C. signoff's 30 fixed seeds read 2.77 % there on the layout built, so the cold mismatch rows pass in signoff while the design misses them against a fresh draw, and with the settling row held they are out of reach (Mismatch at -40 C).
- The settling row holds with 9 % margin at ff_hot after extraction (9.10 us), and with 6 % (9.44 us) once RD is scaled by its temperature coefficients (see Crossings outside CI), both with the step bench's ideal sources.
- The ripple row holds at every point of the input range with a margin of 2.2 at its worst, ff_cold at I1 = I2 = 5 nA, where the low-pass resistance is lowest (Supply rejection over the input range).

## Layout

The layout is built from source by four recipes. `cells/translinear_core.py`, `cells/translinear_bias.py` and `cells/translinear_rail.py` each draw one cell, reading every size from the schematic and checking each W and L against the kit's model bins. `cells/translinear_divider.py` places the three as subcells (instances xcore, xbias and xrail), routes the nets between them and writes one Magic script for all four cells, together with the tub table build/tubs/translinear_divider.txt. `make` runs the script in Magic in batch and writes `build/mag` and `build/gds`. LVS flattens the hierarchy, and the schematic holds the same four subcircuits.

Each loop device is an `IsolatedNfet`: one diffusion strip with four fingers and a dummy finger at each end, the dummies' gates and outer diffusion on the source. The strip sits in a p-well tub inside its own deep n-well. The tub's p+ tap ring and the deep n-well's n-well ring are both strapped in met1 to the device source, so the body is tied to the source and the n-well to p-well junction is shorted. The n-well ring carries a thick-oxide n+ tap, which makes Magic treat the whole ring as a thick-oxide well and avoids the hvi.5 spacing fault that its own deep n-well helper draws.

| Place | Device | Drawn | Connections leave towards |
|---|---|---|---|
| top left | M1 | as drawn | centre channel (gate a, drain b, n+ ring vl) |
| top right | M4 | flipped top to bottom | centre channel (gate c, n+ ring vl), side channel (drain d4) |
| bottom left | M3 | as drawn | centre channel (gate b, source c), left side (drain d3) |
| bottom right | M2 | flipped top to bottom | centre channel (gate b, source a), side channel (drain d2) |

The placement comes from `patterns.loop_2x2`, with the clockwise devices M1 and M2 on one diagonal, so a linear threshold gradient cancels in the loop. The tracks in the 5.5 um channel between the tubs run c, b, a and vl from left to right. M1 and M4 reach vl from the top side of their tubs' n+ rings, which are strapped in met1 and tied to their sources, so their met2 runs clear every gate and source connection of the row. The tubs are 6.3 um apart in deep n-well (dnwell.3), and the loop's double guard ring (p+ on vss inside an n-well ring on the core's vdd port, which the top cell ties to vq) keeps its n-well 4.5 um from every deep n-well (dnwell.5).

Every other device stands in a column beside the loop, inside the column's own double guard ring, drawn by `zamtranslinear.periphery`. A column stacks its devices top to bottom, and every gate, drain and source leaves to the left in met2, to a channel of met3 tracks between the column's ring and the ring before it. Terminals on vss bridge right onto the column's p+ ring, and terminals on vdd cross it in met2 onto the n+ ring. A PMOS terminal on vss climbs to met2 as well, because a met1 bridge would cross the PMOS's own well tap, which carries its body. Each cell's n+ rings carry its vdd port, which the top cell ties to vq for the core and the bias cell and which is vq inside the rail cell too. Nets that reach more than one channel are joined by met2 runs above the rings, and the rings of neighbouring columns are joined in met1 (vdd) and met2 (vss) at a height where no signal crosses.

| Cell | Column | Devices |
|---|---|---|
| translinear_core | loop | M1 to M4 in four tubs |
| translinear_core | 1 | MC4, MC3, MC2, MLS, CG |
| translinear_core | 2 | MLF, CB, CR |
| translinear_core | 3 | RD (twelve 40 um bars joined in met1), CD |
| translinear_bias | 1 | MR1 in its own tub, MB, MR2, MN |
| translinear_bias | 2 | MPD, MPE, MPO, MPC, CP, CPC |
| translinear_rail | 1 | CQA, CQB (four 10/20 units each) |
| translinear_rail | 2 | RQA, RQB, RQC, each in a well of its own |

Each PMOS is a `WellPfet`, a strip of thick-oxide p diffusion in an n-well of its own with an n+ tap ring tied to its source, because every PMOS here has its body on its source. Magic applies nwell.8 (2.0 um) between any two thick-oxide n-wells, whatever their nets, so the PMOS wells stand 2.4 um apart and 2.09 um from the column's n-well ring. MR1's tub keeps 2.7 um of keep-out, so that the column's ring clears its deep n-well by 4.5 um. The core's pins are met3 squares at its top edge, and vdd and vss are taken from the loop's guard ring. In the top cell every subcell pin rises in met3, the nets cb (the ibias pin), vr and ib meet in met2 runs above both cells, and the signal pins sit above those runs. The vdd and vss pins stay on the pin line of the cells, so that no supply riser crosses the runs: vss on the core's, and vdd on the rail cell's, where RQA's source takes it. vq joins the three cells in a met2 run above them and from ring to ring across the gaps, and vss passes from ring to ring too. The top cell labels vq on its first riser, and no port is made of it, so that the ring check can take vq by its label. The rail cell's CQ column stands first, because a column without channel tracks would bring its ring within 1.6 um of the next ring's n-well (nwell.8), and its 10 um units keep every n diffusion within 15 um of a p+ tap (LU.2), which 20 um units between the PMOS wells did not. An earlier draft joined them in long met2 runs beside cb, vr and ib, which gave 5.1 fF from vdd to ib and 4.72 % of ripple at ss_cold.

| Figure | Value | Run |
|---|---|---|
| Magic full rules and the kit's KLayout deck | no error | `signoff run signoff/divider.toml` |
| LVS (Magic extraction, netgen) | match | same run |
| ring check | 8 transistor groups, every one inside its rings | `make ringcheck` |
| translinear_core | 136.1 by 80.1 um | layout recipe |
| translinear_bias | 68.9 by 71.6 um | layout recipe |
| translinear_rail | 123.4 by 35.0 um | layout recipe |
| bounding box of translinear_divider | 29,386 um² (334.5 by 87.9 um) | `signoff run signoff/divider.toml` |

The area is 5.9 times the 5,000 um² stretch row. The rail cell adds 126 um of width to the row, and the 53 um under it are empty. Before the low-pass the divider took 18,031 um². The loop with its guard ring takes 53 by 69 um, the deep n-well spacings take about a third of it, and each of the five periphery columns pays about 13 um of width for its channel and ring. Against the unlifted divider (12,523 um²) the layout gained the follower, its Miller capacitor, CR and a bias cell of its own with six PMOS devices in separate wells. The columns were packed so that none reaches below the loop:

| Attempt | Arrangement | Area um² |
|---|---|---|
| 1 | core columns MC4 to CG, then MLF, CB and CR as 20/10, then RD and CD as 20/6, reaching 7.5 um below the loop | 19,506 |
| 2 | CD and CR each split into two parallel units of half the width, so that every core column fits beside the loop | 18,024 |
| 3 | vdd and vss joined ring to ring between the cells instead of in runs above them | 17,538 |
| 4 | CP doubled and CPC added for supply rejection, PMOS wells 2.4 um apart (kept) | 18,031 |
| 5 | the bias cell left of the core, in one row | 18,031 (`signoff run signoff/divider.toml --only drc,lvs` in a clone of 97dbfc0; DRC and LVS pass) |
| 6 | two rows, the core above the bias cell, whose pins climb in met4 over the core | 22,279 (same kind of run; DRC and LVS pass) |
| 7 | two rows as 6, the bias cell's pins carried to a channel right of both cells (the routine the filter uses) | 23,623 by the recipe's bounding box, not run through signoff |

The floorplan routine of the filter (harmonic_mean3, Layout) places the divider's two cells in rows too, but the bias cell is 69 by 72 um beside a core of 136 by 80 um, so a second row adds its whole height and saves only its width, and the channel adds width again. Packing the periphery columns does not help either: every pair of the core's three columns (55, 57 and 58 um tall) and of the bias cell's two (54 and 60 um) is taller than the loop together, so joining two columns would make the cell taller than the 80 um that the loop sets. The divider stays in one row (attempt 4). These arrangements hold the core and the bias cell before the supply low-pass was added. With the low-pass, the area floor below lies at 6,086 um², above the row, because CQ alone holds 1,600 um² of gate, and the row stays listed in signoff/pending.

### Area floor

The floor is a lower bound on the area of this schematic under the kit's rules, with no layout style assumed beyond what those rules force. It sums five terms that no arrangement avoids, and it leaves out everything a layout adds on top of them, such as source and drain diffusion, dummies, tub taps, the resistor heads and all routing.

| Term | How computed | um² |
|---|---|---|
| MOS gate area | W·L of the 58 units in the next table, MOS capacitors included | 3,567.5 |
| xhigh_po bodies | the 12 segments of RD, each 0.35 um (the model's default w, which the schematic does not set) by 40 um | 168.0 |
| Deep n-well tubs, beyond the gates they hold | five tubs (M1, M2, M3, M4 and MR1) of four 19.5/1.8 units, each 463.5 less 140.4 | 1,615.4 |
| PMOS n-wells, beyond the gates they hold | six wells, on vq (256 um² of gate), pd (8), px (8), vdd (8.4), and the two nodes between RQA, RQB and RQC (8.4 each) | 203.9 |
| Double guard ring round the block | a band of 1.74 um round a square of the 5,554.8 um² above | 530.8 |
| Floor | | 6,085.6 |

The gate area by unit size, from `cells/translinear_divider.spice` (one instance each of translinear_core, translinear_bias and translinear_rail):

| Kit device | Unit W/L um | Units | Devices | um² |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 19.5/1.8 | 24 | M1 to M4, MLF and MR1, four units each | 842.4 |
| nfet_g5v0d10v5 | 20/20 | 1 | CB | 400.0 |
| nfet_g5v0d10v5 | 10/10 | 2 | CR | 200.0 |
| nfet_g5v0d10v5 | 10/6 | 2 | CD | 120.0 |
| nfet_g5v0d10v5 | 10/2 | 1 | MLS | 20.0 |
| nfet_g5v0d10v5 | 1.2/10 | 2 | MR2, MN | 24.0 |
| nfet_03v3_nvt | 10/0.9 | 7 | MC2, MC3, MB and the four CG units | 63.0 |
| nfet_03v3_nvt | 1/0.9 | 1 | MC4 | 0.9 |
| pfet_g5v0d10v5 | 10/8 | 3 | CP (two units), CPC | 240.0 |
| pfet_g5v0d10v5 | 2/4 | 4 | MPD, MPE, MPO, MPC | 32.0 |
| nfet_g5v0d10v5 | 10/20 | 8 | CQA, CQB | 1,600.0 |
| pfet_g5v0d10v5 | 0.42/20 | 3 | RQA, RQB, RQC | 25.2 |
| Total | | 58 | | 3,567.5 |

We checked the sum by a second route. Counted by hand from Devices and sizes, the core holds 20 units of 35.1 um² (the loop and MLF, 702.0), CB, CR, CD and MLS (740.0), six natives of 9 um² (MC2, MC3 and CG, 54.0) and MC4 (0.9), 1,496.9 um² in all, the bias cell holds 445.4 um² and the rail cell 1,625.2 um². A plain text sum of w·l over the X lines of each subcircuit, made without `zamtranslinear.netlist`, gives the same three figures.

A tub must hold the gates of its device. The units are 19.5 um wide, so four of them fill at least 19.5 by 7.2 um. The device's n diffusion keeps 0.34 um from the n-well ring (difftap.9), and the ring reaches 1.03 um inside the deep n-well edge (nwell.7), so the deep n-well is at least 22.24 by 9.94 um (221.1 um²), well above the 3.0 um width of dnwell.2. In a packed array each tub owns half of the 6.3 um spacing of dnwell.3 on every side, which makes 28.54 by 16.24 um, or 463.5 um² for 140.4 um² of gate. The drawn tubs are those of the recipe's tub table (Junction leakage). They add the p+ tap ring and its spacings, the gate contacts, the two dummies and the contacted diffusion between fingers.

| Tubs | Units each | Drawn deep n-well | Least deep n-well | Least with half the spacing |
|---|---|---|---|---|
| M1 and M4 (vl), M2 (in2), M3 (in3), MR1 (vr) | 4 | 17.43 by 25.36 um, 442.0 um² | 9.94 by 22.24 um, 221.1 um² | 16.24 by 28.54 um, 463.5 um² |
| All five | | 2,210.1 um² | 1,105.4 um² | 2,317.4 um² |

Every PMOS has its body on its source, so the nine devices need wells on six nets, and wells on one net may merge. A well encloses its p diffusion by 0.33 um (difftap.17) and keeps 2.0 um from a thick-oxide well on another net (nwell.8). A packed well of gate area A therefore takes at least (√A + 0.66 + 2.0)², because a square needs the least margin for a given area. That is 348.2 um² for the 256 um² on vq (MPD, MPO, CP and CPC), 30.1 um² each for MPE and MPC and 30.9 um² each for RQA, RQB and RQC.

The guard ring's band follows `DoubleGuardRing` with every dimension at the kit's minimum. From the inside out it holds 0.37 um from the enclosed n diffusion to the p+ tap (difftap.15b), the contacted p+ tap of 0.29 um, 0.13 um from the tap to the n-well (difftap.11) and an n-well ring of 0.95 um, which is a 0.29 um n+ tap enclosed by 0.33 um (difftap.19). That makes 1.74 um a side, against 3.72 um with the primitive's defaults (gaps of 1.0 um and a 1.43 um n-well ring). Round a square of 5,554.8 um² (74.53 um a side) the band takes 4·1.74·74.53 + 4·1.74² = 530.8 um².

The 5,000 um² stretch row lies 1,086 um² below the floor, so no arrangement of this schematic meets it. Without the supply low-pass the floor is 4,307 um², 693 um² under the row, and the 1,600 um² of CQ, which the ripple row needs (Supply rejection over the input range), put it above. The choices that the floor fixes do not bring it under the row:

- With the primitive's default band the ring takes 1,164.3 um² and the floor is 6,719 um².
- With the tubs in one double ring and the rest in a second, as the loop and the columns are drawn now, the floor rises further.
- M1 and M4 in one tub on vl would take 258 um² off, 5,828 um², but that breaks the loop's centroid (T5), so the floor keeps five tubs.
- Each tub is charged half the tub spacing, as in a packed array. Along the outer edge of the array an n diffusion may stand 0.74 um from the deep n-well, so the floor may be high there by a few hundred um², less than its 1,086 um² above the row.

For comparison, the drawn boxes, from each layout recipe, and the block's area from `signoff run signoff/divider.toml` on the layout with the low-pass:

| Cell | Box um | um² | Gate and resistor body um² |
|---|---|---|---|
| translinear_core | 136.13 by 80.06 | 10,899 | 1,664.9 |
| translinear_bias | 68.94 by 71.60 | 4,936 | 445.4 |
| translinear_rail | 123.39 by 34.96 | 4,314 | 1,625.2 |
| translinear_divider | 334.46 by 87.86 | 29,386 | 3,735.5 |

The drawn divider is 4.8 times its floor. The three cells take 20,149 um², and the gaps between them, the empty space under the rail cell and the runs above them take the other 9,237 um².

### Supply rejection after extraction

The first extracted layout missed the ripple row by a wide margin, while the schematic met it (`signoff sim signoff/divider.toml psr --corner tt`, 0.37 % on the schematic and 3.41 % extracted). The guard rings' n+ rings were strapped in met1 on vdd, and every met2 or met3 signal that left a ring crossed or ran beside that strap. We took the tt psr deck that signoff ran, deleted one extracted coupling capacitor to vdd at a time and ran it again in ngspice:

| Capacitor to vdd removed | Value fF | ripple_pct at tt |
|---|---|---|
| none | | 3.42 |
| d4 (source of the output cascode) | 0.43 | 2.10 |
| out | 0.18 | 2.69 |
| in1 (node b) | 1.75 | 2.69 |
| bd, ibias, d2, d3, r1 | 1.3 to 2.3 each | 3.36 to 3.52 |

Charge injected at d4 or at out reaches the output directly, so 0.1 fF there is worth about 0.4 % of ripple. Node b sets every loop voltage, while the nodes behind the decoupled bias barely matter. We made three changes:

- The n+ ring of every double guard ring is strapped in li only, and vdd reaches it through single contacts at the pins and bridges.
- Where a signal in met2 or met3 crosses an n-well ring, a vss met1 patch from the p+ ring lies between them (`CellRecipe.shield_rings`).
- MC4 is placed at the top of its column beside the out pin, and d3 climbs on the loop's p+ ring instead of beside its n-well ring. RD is turned so that in1 enters at its top.

The coupling to vdd then fell to 0.20 fF on d4, 0.02 fF on out and 0.64 fF on in1. The tt ripple fell to 1.35 %, and the whole run gives 1.16 to 1.65 % over the five corners, worst at ss_cold (`signoff run signoff/divider.toml`).

The lifted divider met the row on the schematic again but read 2.80 to 4.72 % after extraction. With vdd and vss joined ring to ring instead of in runs beside the bias nets it still read 3.39 % at ss_cold. We repeated the deletion study on the ss_cold psr deck, this time deleting every extracted capacitor of one net:

| Capacitors of one net removed | ripple_pct at ss_cold |
|---|---|
| none | 3.39 |
| pc (cascode gate of the feed) | 1.52 |
| pd (gate of the feed mirror) | 2.11 |
| px, vl, ib, vr, in1 | 3.34 to 5.15 |
| with 250 fF added from pc to vdd and 250 fF from pd to vdd | 0.99 |

The feed's gates pc and pd must follow vdd, and 10 to 13 fF of wiring and well to vss on each held them back against the one CP of about 0.24 pF. CP was doubled and CPC (10/8 from pc to vdd) added. The whole run then gives 0.88 to 1.25 % over the five corners, worst at ss_hot (0.87 to 1.27 % after the cells were placed by the filter's routine).

### Supply rejection over the input range

The figures above are of the divider before its supply low-pass, at I1 = I2 = 30 nA. The psr bench runs one transient at each of 30/30, 5/5, 100/100, 5/100 and 100/5 nA (I1/I2, I3 = 30 nA, out held at 1.5 V) and prints ripple_pct for each, and the ripple row applies to every one of them. At 5/5 nA the output is 0.83 nA, so 2 % peak-to-peak is 17 pA, which 100 mV at 1 MHz drives through about 13 aF: each aF of effective coupling from the supply to the output path is worth about 0.15 % there. The supply reaches the circuit through the drains of MC2 and MC3, the PMOS feed of the lift, and the n-well rings and tubs, whose couplings reach the output wire, d4 and the loop nodes. Drawn straight on vdd, the divider read 11.2 to 13.6 % at 5/5 nA and 3.6 to 3.7 % at 100/100 nA at -40 C, and on the schematic alone 2.8 % at tt at 5/5 nA.

The core and the bias cell therefore draw from vq behind the low-pass of translinear_rail (Circuit), so that every one of those paths starts from vq. At 1 MHz CQ is about 35 kΩ against 1.2 to 3.3 MΩ of RQ, so by hand vq carries 100 mV/(ωRQ·CQ), 2.8 mV at ff_cold and 1.7 mV at tt. The 1 MHz AC transfer of signoff's extracted psr decks (a throwaway script that adds an AC source on vdd and probes vq, and gives the transient's ripple_pct within 0.1 %) reads 2.5 mV at ff_cold and 1.0 to 1.6 mV at the other corners; the wells and the wiring add to CQ. vq then sits 0.23 V (ff_cold) to 0.62 V (ss_hot) under vdd at 100/100 nA, where the divider draws 190 nA, and the feed's cascode gate pc keeps 0.34 V at ss_cold, its least. The ripple row holds at every point and corner (`signoff run signoff/divider.toml`):

| Corner | 30/30 | 5/5 | 100/100 | 5/100 | 100/5 |
|---|---|---|---|---|---|
| tt | 0.047 | 0.544 | 0.063 | 0.067 | 0.089 |
| ss_cold | 0.060 | 0.589 | 0.103 | 0.076 | 0.122 |
| ss_hot | 0.031 | 0.363 | 0.033 | 0.045 | 0.054 |
| ff_cold | 0.084 | 0.908 | 0.151 | 0.106 | 0.177 |
| ff_hot | 0.044 | 0.560 | 0.049 | 0.064 | 0.080 |

The 5/5 nA point sets the figure, at about 0.36 % for each mV of ripple on vq, and ff_cold is worst because RQ is lowest there. vq has little current to spare: a fresh review of the change found that 210 nA more drawn from vq moves the error by 1 % at ss_hot with 100/100 nA, and 250 nA stops the divider. Nothing outside the block may load vq, and since every guard ring's n-well sits on vq, a neighbour that injects into the substrate needs a guard ring of its own on vdd. The low-pass costs area (Area floor) and a start-up time constant RQ·CQ of 6 to 15 us, and it leaves the dc rows where they were: the error range moved by less than 0.01 points and the supply shift stays under 0.0015 %.

## Results after extraction

The datasheet, with the specification table, the figures by corner and the transfer plot, is generated by `make datasheet` into a page of its own beside this note.

The transfer bench feeds each input through a cascoded mirror of kit devices, PMOS from vdd into in1 and NMOS to vss out of in2 and in3, as a user's source would. Its cascode gates are held 0.4 V (PMOS) and 0.25 V (NMOS) beyond the diode's gate, because in3 sits as low as 0.36 V at ff_hot. With ideal sources, one op per point at I1 = 36.84 nA and I2 = 30 nA had landed on a solution with in1 at -1.38 V and 98 % too little output. With the mirrors and one op per point, I1 = 32.52 nA and I2 = 5 nA landed on another solution with in1 at 4.33 V, above vdd, and a dc sweep of I1 for each I2, each point starting from the one before, left the powered state at tt from I1 = 85 nA on at I2 = 30 nA (in1, ib and vl a volt below ground, no output). The bench therefore steps I1 in a staircase within a transient for each I2, each level held 200 us and read 180 us after its edge. Where the dc sweep held, the two agree within 2.3e-5 of the output at tt and 1.2e-5 at ss_hot. `signoff sim signoff/divider.toml transfer` on the extracted netlist gives every point of all five corners its pins at 0.357 V or more and its input currents within 0.097 % of their set values (worst at ff_hot), and the datasheet generator refuses a point that breaks either bound.

Every figure below is from one `signoff run signoff/divider.toml` (SIGNOFF PASS) on the layout of this note (29,386 um²), on the netlist that Magic extracts from the GDS, with the tub diodes in the dc-type benches. Settling lists the worst of the four edges, ripple the worst of the five points (Supply rejection over the input range gives each), and mismatch is sigma/mean over 30 samples at tt.

| Corner | error_pct | ripple_pct | settle_us | shift_pct | idd_ua | vin2_min_v | vin3_min_v | tub_min_v |
|---|---|---|---|---|---|---|---|---|
| tt | -1.61 to +0.30 | 0.54 | 7.85 | 0.0012 | 0.150 | 0.621 | 0.519 | 0.232 |
| ss_cold | -2.37 to -0.39 | 0.59 | 7.67 | 0.0013 | 0.149 | 0.780 | 0.700 | 0.187 |
| ss_hot | -1.47 to +1.66 | 0.36 | 8.98 | 0.0014 | 0.150 | 0.533 | 0.412 | 0.271 |
| ff_cold | -2.10 to -0.10 | 0.91 | 7.34 | 0.0010 | 0.150 | 0.727 | 0.647 | 0.187 |
| ff_hot | -1.16 to +2.07 | 0.56 | 9.10 | 0.0012 | 0.151 | 0.478 | 0.357 | 0.269 |

| Mismatch figure | signoff's 30 seeds | fresh seeds 1001 to 1200 |
|---|---|---|
| ratio (30/30 nA) | 0.0216 | 0.0240 |
| ratio_low (5/5 nA) | 0.0215 | 0.0239 |
| ratio_high (100/100 nA) | 0.0221 | 0.0246 |

Both pin rows are met with margin: in3 keeps 0.357 V and in2 0.478 V at ff_hot against 0.3 V. The error range is about 1.3 % lower than that of the unlifted divider, from M4's lower drain-source voltage, and the tub leakage moves the hot 100/5 nA point up by 1.6 %. The hand estimate of the loop sigma for 140 um² of gate is 2.5 %. signoff's 30 fixed seeds read 2.16 % at tt, and a fresh draw of 200 seeds on the extracted divider's tt mc deck (`python -m zamtranslinear.freshmc build/signoff/divider/spec/mc/tt_sample_1 WORK --first 1001 --count 200` with the three figures) reads 2.40, 2.39 and 2.46 %, with no ngspice error. A 30-sample estimate scatters by about 13 %, and each time the device list changes the fixed seeds draw other numbers for the loop devices: on the layout before the low-pass they read 2.50 %, against 2.42 % on the same fresh seeds. Against the fresh figure a 30-sample draw reads above 3 % about once in twenty for each row, so the rows hold with little margin. More margin needs larger loop devices, at the cost of area and settling. The mc deck sets gminsteps=0, as the filter's does, so that an op that Newton alone misses goes to source stepping and not to the gmin stepping that voided samples of the filter (the filter's design note, Sigma budget).

### Mismatch at -40 C

The locked mismatch rows run at tt alone. signoff/divider.toml holds a copy of each at ss_cold and ff_cold (mismatch_cold, mismatch_low_cold, mismatch_high_cold, 30 samples, sigma/mean at most 3 %), because in weak inversion a threshold shift moves a loop current by ΔVT/(n·UT) and UT falls by 233/300 from 27 to -40 C. On the layout of this note signoff's fixed seeds meet them, and a fresh draw misses them:

| Figure | 30/30 nA | 5/5 nA | 100/100 nA | Run |
|---|---|---|---|---|
| signoff's 30 samples, ss_cold and ff_cold | 2.77 % | 2.75 % | 2.84 % | `signoff run signoff/divider.toml` |
| fresh seeds 1001 to 1200, ss_cold | 3.08 % | 3.05 % | 3.16 % | `python -m zamtranslinear.freshmc` on signoff's ss_cold mc deck |

The ratio of the fresh figures to those at tt (2.40 %) is 1.28, the 300/233 of UT. On the layout before the low-pass signoff's seeds read 3.21, 3.18 and 3.29 %, and the same fresh seeds 3.11, 3.08 and 3.19 %. The loop sigma falls only with gate area, and the settling row holds at 9.07 us at ff_hot, so the two rows pull against each other. Attempts, in a scratch copy, none landed:

| Attempt | Change | mismatch_cold (30 samples) | Worst settling over the corners |
|---|---|---|---|
| 1 | five units of 19.5/1.8 in each loop device instead of four (25 % more gate), damping as drawn | 2.41, 2.39, 2.46 % | 12.76 us at ff_hot (`signoff run signoff/divider.toml`) |
| 2 | attempt 1 with RD scaled by 1.0, 1.3 and 1.6 and CD by 0.7, 1.0 and 1.3 in signoff's extracted step decks (a throwaway script that rescales the netlists and reruns ngspice, measured by the step post step) | as attempt 1 | 11.31 us at best (RD 1.0, CD 1.3: ss_hot 11.31, ff_hot 10.82 us) |
| 3 | attempt 1 with a second series RC from node c to vss (1 to 8 MΩ, 0.15 to 0.45 pF, ideal elements in the same decks) together with RD scaled by 1.0 or 1.3 and CD by 1.0 or 1.3 | as attempt 1 | 11.38 us at best (8 MΩ and 0.2 pF: ss_hot 11.38, ff_hot 10.71 us); 10.51 us at ff_hot alone with 4 MΩ, 0.2 pF and RD 1.3, which reads 11.50 us at ss_hot |

Two other shapes of the same gate area behave alike. Four units of 24.4/1.8 settle in 12.91 us at ff_hot, as five units of 19.5/1.8 do, and four units of 19.5/2.25 settle in 12.72 us and take the error row to -8.94 % at ss_hot, the channel-length effect of Loop length (`signoff run signoff/divider.toml` on each).

What slows the loop is its gate capacitance. In signoff's step deck of five units at ff_hot a 2:1 step of I1 moves node b by 47 mV, so n·UT is about 68 mV and n about 2.2 for these devices, and in weak inversion the gate then holds (n - 1)/n, about 55 %, of its oxide capacitance. M1's gate loads node a and M4's gate loads node c, the outputs of the two followers, and the response to an I1 step rings (the I1-to-Iout AC transfer of the same deck at 30/30 nA peaks by 1.08 at 75 kHz with four units and by 1.14 at 71 kHz with five). Attempts 2 and 3 find the damping that minimises the worst edge for a given gate area, and that edge grows with the area. Across the attempts the worst settling time t and the cold sigma σ of the loop obey t·σ² ≈ 87 us·%²: 9.07 us × (3.11 %)² with four units, and 11.31 us × (2.78 %)² with five, where 2.78 % is the fresh-seed figure scaled by the root of the gate area. Within 10 us the loop's sigma at -40 C is therefore at least 2.96 %, where a 30-sample figure, with its 13 % scatter, reads above 3 % nearly half the time. The three cold rows are out of reach with this loop and its RC damping against a fresh draw (3.05 to 3.16 %). signoff's seeds meet them on this layout, and signoff refuses a pending row that nothing fails, so signoff/pending holds the miss as plan:divider-mismatch-cold-fresh, a row whose reason starts with 'tool:', with the fresh draw standing in; the datasheet and the release notes say that the rows are missed against a fresh draw. Each attempt has a record of its own beside this note (Divider mismatch at -40 C, attempts 1 to 3), and the three cold rows carry those records as signoff's out_of_reach records.

## Output compliance

The compliance bench ramps the out voltage from 0.5 V to vdd in 1 s with the inputs at 30/30, 100/100 and 5/5 nA, and prints the lowest out voltage from which Iout stays within 1 % of its value at vdd - 0.3 V. The project row compliance holds it to 1.5 V, the voltage at which the other benches hold the output. The ramp replaced a dc sweep in 10 mV steps, which at tt jumped to a non-physical solution at the 30/30 nA point (see Open points). Where the dc sweep converges the two agree: 0.744 V from the ramp and 0.75 V from the sweep at tt, 5/5 nA. Extracted, `signoff run signoff/divider.toml`:

| Corner | 30/30 nA V | 100/100 nA V | 5/5 nA V | vout_min_v |
|---|---|---|---|---|
| tt | 0.616 | 0.585 | 0.744 | 0.744 |
| ss_cold | 0.603 | 0.568 | 0.718 | 0.718 |
| ss_hot | 0.621 | 0.593 | 0.738 | 0.738 |
| ff_cold | 0.625 | 0.588 | 0.755 | 0.755 |
| ff_hot | 0.637 | 0.609 | 0.774 | 0.774 |

The 5/5 nA point sets the figure, because its 0.83 nA output needs the least gate drive on MC4. With its gate on vr, MC4 holds d4 near vr minus its own small gate-source voltage, so the knee follows vr (0.73 to 0.94 V) instead of cb (1.06 to 1.80 V). The output now works down to 0.78 V at every corner, against 1.09 V at ss_cold before the lift, and keeps 0.58 V across MC4 at the benches' 1.5 V.

## Crossings outside CI

The benches were run once at the crossings that the five corners leave out, on the extracted netlist of the layout with the low-pass, with `python -m zamtranslinear.crossings dc` and `python -m zamtranslinear.crossings step`. The script takes signoff's own decks and netlists of the corners, changes their vdd and passive lines and reruns ngspice with signoff's start-up settings, so that its figures at the corners themselves agree with signoff's (within 2e-5 for the dc error and 1e-4 us for settling).

The dc bench at 30/30 nA:

| Crossing | Process | vdd V | Temp C | Res, cap | error_pct at 30/30 nA | in2 V | in3 V |
|---|---|---|---|---|---|---|---|
| ss_cold | ss | 3.0 | -40 | high, high | -1.759 | 0.860 | 0.860 |
| ss_hot | ss | 3.0 | 85 | high, high | -0.717 | 0.656 | 0.656 |
| ff_cold | ff | 3.6 | -40 | low, low | -1.509 | 0.807 | 0.807 |
| ff_hot | ff | 3.6 | 85 | low, low | -0.380 | 0.601 | 0.601 |
| ss_cold_3v6 | ss | 3.6 | -40 | high, high | -1.757 | 0.860 | 0.860 |
| ss_hot_3v6 | ss | 3.6 | 85 | high, high | -0.716 | 0.655 | 0.655 |
| ff_cold_3v0 | ff | 3.0 | -40 | low, low | -1.510 | 0.808 | 0.808 |
| ff_hot_3v0 | ff | 3.0 | 85 | low, low | -0.381 | 0.601 | 0.601 |
| ss_cold_rc_low | ss | 3.0 | -40 | low, low | -1.759 | 0.860 | 0.860 |
| ss_hot_rc_low | ss | 3.0 | 85 | low, low | -0.717 | 0.656 | 0.656 |
| ff_cold_rc_high | ff | 3.6 | -40 | high, high | -1.509 | 0.807 | 0.807 |
| ff_hot_rc_high | ff | 3.6 | 85 | high, high | -0.380 | 0.601 | 0.601 |

The dc point is nearly blind to vdd and to the passives, since RD carries no current and CD is open at dc. The passives set the damping instead. The kit's xhigh_po body is an expression resistor, for which ngspice ignores the model's tc1 and tc2, so a 40 um segment simulates at 294.8 kOhm at -40, 27 and 85 C. The step run therefore repeats each case with the l of every RD segment scaled by 1 + tc1·dT + tc2·dT², with tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6 from the model and rs the corner's sheet resistance. The factor is 0.853 (high passives) to 0.871 (low) at 85 C and 1.162 to 1.182 at -40 C, so RD is about 14 % lower at 85 C than the corners simulate. A one-segment ngspice run with l scaled by the 85 C factor gives 253,952 Ohm against 253,976 Ohm from 294.8 kOhm times the factor (`tests/test_crossings.py`).

| Crossing | Process | vdd V | Temp C | Passives | RD factor | Worst edge us |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nominal | 1 | 7.85 |
| tt, RD scaled | tt | 3.3 | 27 | nominal | 0.995 | 7.84 |
| ss_cold | ss | 3.0 | -40 | high | 1 | 7.67 |
| ss_cold, RD scaled | ss | 3.0 | -40 | high | 1.182 | 7.72 |
| ss_hot | ss | 3.0 | 85 | high | 1 | 8.98 |
| ss_hot, RD scaled | ss | 3.0 | 85 | high | 0.853 | 8.46 |
| ff_cold | ff | 3.6 | -40 | low | 1 | 7.34 |
| ff_cold, RD scaled | ff | 3.6 | -40 | low | 1.162 | 7.60 |
| ff_hot | ff | 3.6 | 85 | low | 1 | 9.10 |
| ff_hot, RD scaled | ff | 3.6 | 85 | low | 0.871 | 9.44 |
| ss_cold_rc_low | ss | 3.0 | -40 | low | 1 | 7.45 |
| ss_cold_rc_low, RD scaled | ss | 3.0 | -40 | low | 1.162 | 7.60 |
| ss_hot_rc_low | ss | 3.0 | 85 | low | 1 | 9.00 |
| ss_hot_rc_low, RD scaled | ss | 3.0 | 85 | low | 0.871 | 9.35 |
| ff_cold_rc_high | ff | 3.6 | -40 | high | 1 | 7.70 |
| ff_cold_rc_high, RD scaled | ff | 3.6 | -40 | high | 1.182 | 7.76 |
| ff_hot_rc_high | ff | 3.6 | 85 | high | 1 | 8.97 |
| ff_hot_rc_high, RD scaled | ff | 3.6 | 85 | high | 0.853 | 8.56 |

Every case meets the settling row. The worst is ff_hot with low passives and RD scaled, 9.44 us against 10 us. At the hot corners a lower RD slows the low-passive cases and speeds the high-passive ones, in line with the grid in Damping.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds with `make`. The same three are planned for the filter.

| Fault | Patch changes | Must fail | Caught by (`signoff run signoff/divider.toml`) |
|---|---|---|---|
| double_width | W of every M1 unit doubled in the schematic, the layout follows | spec:error | -51.6 to -48.7 % over 125 points |
| body_to_ground | M2's p-well tap ring cut from its source (node a) and strapped in met2 to the loop's vss ring, in the core's layout recipe only | lvs | in2 lacks one nfet body, vss has one more |
| ring_removed | the loop's double guard ring drawn into a discarded layout in the core's recipe | the project's ring check (`make ringcheck`) | missing p+ ring on vss, for the loop group first |

## Ring check

`checks/ring_check.py` reads the GDS with KLayout, extracts the nets through tap, licon, li, the metals and the n-well, and names them from the supply labels on li, met1, met2 or met3. Every transistor must sit inside a closed, contacted p+ ring on vss, which must sit inside a closed n-well ring on vdd or on a quiet rail that the command names by a label in the top cell (`--rail vq`). A ring is closed when the merged layer keeps a hole after necks below the minimum width are cut, so a gap of one 5 nm grid step opens it. The shapes are trimmed on a grid of half a database unit, so that a neck one unit under the minimum width opens the ring and a neck at the minimum keeps it closed, whatever the unit of the GDS. A p+ ring that touches deep n-well and an n-well ring over a deep n-well edge belong to a tub and never count. The check flattens the hierarchy first. `make test` runs it on the built divider with `--rail vq`, which gives 8 transistor groups (the loop, the three core columns, the two bias columns and the two rail columns), and its own tests draw small layouts in a temporary folder. Without the rail named, every group reads as missing its n-well ring on vdd, since only RQA's source and its well sit on vdd.

With the ring_removed fault planted, the check names the loop group, and also the three core columns, because the core's vdd and vss pins and the ties between its rings sit on the loop's guard ring. The bias cell's rings stay good, because the top cell joins them to the core's last ring and to the top pins. The check has one known miss, kept as an expected failure in its tests: a good outer ring pair hides a group inside it that lacks its own rings, since the check cannot tell which rings a group was meant to have. A filter that wraps its dividers in one outer double ring would need the fault planted on that outer ring.

## Sign-off in CI

`bash .ci/run` on a clean clone of main (ad456f6), with an empty HOME and CI=true, exited 0 in 3,364 s pinned to two cores (`taskset -c 0,1`), as on the plan's 2-core machine: venv 17 s, make 14 s, make test 96 s (the ring check on both layouts, 1,066 tests passed and one listed miss), signoff run of the divider 212 s (DRC, LVS, extraction, its rows at five corners and the three faults) and of the filter 3,025 s (the filter's note gives its share). A clean clone of the same commit on the other six cores exited 0 in 1,322 s, with the divider's run 86 s. The divider's last signoff line was SIGNOFF PASS, and the filter's SIGNOFF OPEN, with every open item listed in `signoff/pending`. These clones had no ../shared beside them, so signoff's lock check read N/A in them; on 49451b0, with the lock beside the clone, the lock check passed in both signoff runs and CI exited 0 in 1,237 s on eight cores.
