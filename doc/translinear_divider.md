# translinear_divider

The divider computes Iout = I1·I2/I3 with a stacked NMOS translinear loop, the NMOS form of the one-quadrant multiplier/divider in Nonlinear Mean Analog Filters (Section 3, Fig. 3 and Eq. 3). Around the loop VGS1 + VGS2 = VGS3 + VGS4, so with four equal devices in weak inversion, each with its body tied to its source, I1·I2 = I3·Iout.

## Circuit

I1 is pushed into node b (pin in1), the drain of M1 and the gate of the two followers M2 and M3. M2 sinks I2 from node a (pin in2), which gates M1, so the feedback through M2 and M1 sets the gate voltage of M1 to carry I1. M3 carries I3 out of node c (pin in3), which gates M4, and M4 carries the output. The follower drains and the output drain go through native cascodes, so no loop node sits on vdd and the output voltage does not reach M4.

| Pin | Sense | Range | Node |
|---|---|---|---|
| in1 | current into the pin | 5 to 100 nA | b |
| in2 | current out of the pin | 5 to 100 nA | a |
| in3 | current out of the pin | 30 nA | c |
| ibias | current into the pin | 30 nA | cascode gate cb |
| out | current into the pin | 0.8 to 333 nA | drain of MC4 |
| vdd | | 3.0 to 3.6 V | |
| vss | | 0 V | substrate |

The cascode gate is the ibias pin itself. The bias current runs down a native diode MB and two thick-oxide diodes MR1 and MR2 to vss. MR1 sits in its own tub with its body on its source and MR2 in the substrate, so neither has body effect, and the pair tracks the level of node b over process, supply and temperature. MB has its body on vss, as the cascodes have, so its body effect cancels against theirs. The cascode sources d2, d3 and d4 then sit near the level of node b. CB decouples the cascode gate to vss.

The loop from b to a has two poles and rings when undamped. Node b carries a series RC to vss (RD from b to bd, CD from bd to vss), which adds a zero near the loop's crossover.

## Devices and sizes

| Device | Kit device | Size | Units | Terminals D G S B |
|---|---|---|---|---|
| M1 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | b a vss vss |
| M2 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d2 b a a |
| M3 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d3 b c c |
| M4 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | d4 c vss vss |
| MC2, MC3 | nfet_03v3_nvt | 10/0.9 | 1 each | vdd cb d2/d3 vss |
| MC4 | nfet_03v3_nvt | 1/0.9 | 1 | out cb d4 vss |
| MB | nfet_03v3_nvt | 10/0.9 | 1 | cb cb r1 vss |
| MR1 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | r1 r1 r2 r2 (own tub) |
| MR2 | nfet_g5v0d10v5 | 19.5/1.8 | 4 | r2 r2 vss vss (substrate) |
| CB | nfet_g5v0d10v5 | 20/20 | 1 | vss cb vss vss |
| RD | res_xhigh_po_0p35 | l = 40 um | 12 in series | b to bd, body on vss |
| CD | nfet_g5v0d10v5 | 20/6 | 1 | vss bd vss vss |

Sizes are in um (W/L). Each loop device is 78/1.8, with 140 um² of gate like the 70/2 starting point, so the mismatch estimate of about 2.5 % for the loop ratio is unchanged.

| Passive | Value | Basis |
|---|---|---|
| RD | 3.54 MΩ (tt), 4.07 MΩ (res high), 3.01 MΩ (res low) | 295, 339 and 251 kΩ for each 40 um segment, from an op of one segment with the signoff corner headers |
| CD | 0.25 to 0.34 pF | 120 um² of gate, node bd at 0.42 to 1.45 V |
| CB | about 1.1 pF | 400 um² of gate, cb at 0.67 to 1.50 V |

The MOS capacitors were measured with a 100 kHz .ac of a 20/20 nfet_g5v0d10v5 with its gate swept and drain, source and body on vss. The model gives 2.77 fF/um² at 0.9 V, 2.85 fF/um² at 1.5 V and 2.87 fF/um² at 1.8 V (tt), against 2.98 fF/um² from εox/toxe with toxe = 11.6 nm. It falls to 2.1 fF/um² at 0.45 V and 1.3 fF/um² at 0 V (depletion), and ss_cold and ff_hot agree within 0.1 fF/um² above 0.9 V. Both capacitors stay above 0.4 V at every corner, so the gate sits in or near inversion.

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

## Schematic results

The dc and bias figures come from `signoff sim signoff/divider.toml dc --schematic --corner CORNER` and `signoff sim signoff/divider.toml bias --schematic --corner CORNER`, with the benches rendered by `python -m zamtranslinear.benches build/benches`.

| Corner | error_pct min | error_pct max | vin2_min_v | vin3_min_v | idd_ua |
|---|---|---|---|---|---|
| tt | -0.62 | +1.42 | 0.389 | 0.287 | 0.0900 |
| ss_cold | -0.74 | +1.54 | 0.593 | 0.513 | 0.0900 |
| ss_hot | -1.59 | +0.78 | 0.262 | 0.140 | 0.0900 |
| ff_cold | -0.69 | +1.57 | 0.540 | 0.461 | 0.0900 |
| ff_hot | -0.93 | +1.06 | 0.208 | 0.087 | 0.0901 |

The bias current is I2 + I3 through MC2 and MC3 plus the 30 nA into ibias, which adds up to 90 nA. The lowest in2 voltage is at I1 = 5 nA and the lowest in3 voltage at I1 = I2 = 5 nA, where node c is VGS4 at 0.83 nA.

Drain-source voltages over the 25 dc points, from the same circuit in a throwaway deck with the signoff corner headers, which gives the same error extremes as signoff. The point named is the one with the lowest value (I1/I2 in nA). M1's drain-source voltage is node b, lowest at 5/5 nA: 0.42 V at ff_hot and 0.53 V at ss_hot.

| Corner | cb V | M2 | M3 | M4 | MC2 | MC3 | MC4 |
|---|---|---|---|---|---|---|---|
| tt | 1.007 | 0.468 (100/100) | 0.431 (100/100) | 0.879 (100/100) | 2.19 (5/5) | 2.24 (5/5) | 0.443 (5/5) |
| ss_cold | 1.499 | 0.633 (100/100) | 0.605 (100/100) | 1.211 (100/100) | 1.58 (5/5) | 1.62 (100/100) | 0.133 (5/5) |
| ss_hot | 0.775 | 0.397 (100/100) | 0.351 (100/100) | 0.696 (100/100) | 2.05 (5/5) | 2.10 (5/5) | 0.600 (5/5) |
| ff_cold | 1.330 | 0.593 (100/100) | 0.564 (100/100) | 1.131 (100/100) | 2.27 (5/5) | 2.31 (5/5) | 0.217 (5/5) |
| ff_hot | 0.665 | 0.413 (100/100) | 0.368 (100/100) | 0.668 (100/100) | 2.68 (5/5) | 2.74 (5/5) | 0.631 (5/5) |

Settling at schematic level, from the throwaway transient above with 80 fF of tub capacitance, as rise/fall in us:

| Corner | I1 edges | I2 edges |
|---|---|---|
| tt | 5.0 / 5.2 | 7.3 / 5.9 |
| ss_cold | 4.3 / 6.0 | 6.2 / 6.9 |
| ss_hot | 5.4 / 5.9 | 8.3 / 6.4 |
| ff_cold | 4.3 / 6.1 | 6.0 / 5.0 |
| ff_hot | 4.4 / 6.9 | 7.0 / 8.2 |

A second simulation at tt with tran 2n and the band crossings found by ngspice's own `meas ... cross=last` gives 4.98 us and 5.23 us for the I1 edges.

## Open points

- The in3 pin falls to 0.087 V at ff_hot and 0.140 V at ss_hot with I1 = I2 = 5 nA. This follows from the topology, since node c is the gate of M4 at 0.83 nA. The dc bench sinks I3 with an ideal source, and a real weak-inversion sink at 85 C needs about 4·UT (0.12 V) to stay within a few percent.
- The schematic carries no junction areas. Extraction adds drain junctions and their leakage at 85 C and the DNW capacitance of the M2 and M3 tubs on nodes a and c.
- The step row is met at schematic level with about 15 % margin for tub capacitance up to 120 fF.
- The xhigh_po segment simulates at 294.8 kΩ at -40, 27 and 85 C (tt), although its model carries a temperature coefficient of about -1.5e-3 /K. Real silicon may then hold about 10 % less RD at 85 C than we simulated, with less damping at the hot corners.

## Layout

The layout is built from source by `cells/translinear_divider.py`, which reads every size from the schematic, checks each W and L against the kit's model bins and writes the Magic script that paints the cell flat. `make` runs it in Magic in batch and writes `build/mag` and `build/gds`.

Each loop device is an `IsolatedNfet`: one diffusion strip with four fingers and a dummy finger at each end, the dummies' gates and outer diffusion on the source. The strip sits in a p-well tub inside its own deep n-well. The tub's p+ tap ring and the deep n-well's n-well ring are both strapped in met1 to the device source, so the body is tied to the source and the n-well to p-well junction is shorted. The n-well ring carries a thick-oxide n+ tap, which makes Magic treat the whole ring as a thick-oxide well and avoids the hvi.5 spacing fault that its own deep n-well helper draws.

| Place | Device | Drawn | Connections leave towards |
|---|---|---|---|
| top left | M1 | as drawn | centre channel (gate a, drain b), guard ring (source vss) |
| top right | M4 | flipped top to bottom | centre channel (gate c), side channel (drain d4), guard ring (source vss) |
| bottom left | M3 | as drawn | centre channel (gate b, source c), left side (drain d3) |
| bottom right | M2 | flipped top to bottom | centre channel (gate b, source a), side channel (drain d2) |

The placement comes from `patterns.loop_2x2`, with the clockwise devices M1 and M2 on one diagonal, so a linear threshold gradient cancels in the loop. The right-hand tubs are flipped so that, in each row, every met2 connection reaches its met3 track in the 5.5 um channel between the tubs without crossing another net's connection. The tracks run c, b, a from left to right and rise to the pins in3, in1 and in2. The tubs are 6.3 um apart in deep n-well (dnwell.3), and the loop's double guard ring (p+ on vss inside an n-well ring on vdd) keeps its n-well 4.5 um from every deep n-well (dnwell.5).

The cascodes, the bias replica, the capacitors and the damping resistor stand in three columns to the right of the loop, each inside its own double guard ring: the natives and CB, then MR1 and MR2, then CD and RD. Each column's connections run left in met2 to a channel of met3 tracks between its ring and the ring before it, and nets that reach more than one channel (in1, d3 and r1) are joined by met2 runs above the rings. MR1 sits in its own tub with a 2.7 um keep-out, so that its column's guard ring clears its deep n-well by 4.5 um. RD is twelve straight res_xhigh_po_0p35 bars of 40 um joined end to end in met1. Pins are met3 squares at the top edge, and vdd and vss are taken from the loop's guard rings. The rings of neighbouring columns are joined in met1 (vdd) and met2 (vss) near their bottom edges.

| Figure | Value | Run |
|---|---|---|
| Magic full rules and the kit's KLayout deck | no error | `signoff run signoff/divider.toml` |
| LVS (Magic extraction, netgen) | match | same run |
| error_pct, 25 points at five corners, extracted | -1.28 to +1.57 % | same run |
| idd_ua, extracted | 0.0900 to 0.0901 uA | same run |
| vin2_min_v, vin3_min_v at ff_hot, extracted | 0.208 V, 0.087 V | same run |
| bounding box | 12,523 um² | same run |

The area is 2.5 times the 5,000 um² stretch row. The loop with its guard ring takes 56 by 69 um, and the deep n-well spacings (6.3 um between tubs, 4.5 um to the guard ring's n-well) take about a third of it. The three periphery columns each pay about 6.6 um of width for their rings.

| Attempt | Arrangement | Area um² |
|---|---|---|
| 1 | all periphery devices in one column | 20,463 |
| 2 | three columns: natives and CB, MR1 and MR2, RD and CD (kept) | 12,523 |
| 3 | natives alone, then MR1, MR2 and CD turned to 6/20, then RD and CB | 12,063, not kept |

The third arrangement gained under 4 %, because the two right-hand columns then grew below the loop, and it left a met1 spacing fault at a ring bridge. The loop with its guard ring alone takes 3,860 um², so the 5,000 um² row would leave about 1,100 um² for the bias replica, two capacitors of 520 um² of gate and the damping resistor with their rings. We see no arrangement of the present circuit that reaches it, and the row stays open.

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

## Results after extraction

The datasheet, with the specification table, the figures by corner and the transfer plot, is generated by `make datasheet` into a page of its own beside this note.

Every figure below is from one `signoff run signoff/divider.toml` on the layout of this note (12,523 um², vss shields in place), on the netlist that Magic extracts from the GDS. Settling lists the worst of the four edges, and mismatch is sigma/mean over 30 samples at tt.

| Corner | error_pct | ripple_pct | settle_us | shift_pct | idd_ua | vin2_min_v | vin3_min_v |
|---|---|---|---|---|---|---|---|
| tt | -0.62 to +1.42 | 1.35 | 7.84 | 4e-5 | 0.0900 | 0.389 | 0.287 |
| ss_cold | -0.74 to +1.54 | 1.65 | 7.46 | 6e-5 | 0.0900 | 0.593 | 0.513 |
| ss_hot | -1.28 to +0.78 | 1.28 | 8.95 | 4e-5 | 0.0900 | 0.262 | 0.140 |
| ff_cold | -0.69 to +1.57 | 1.45 | 6.46 | 2e-5 | 0.0900 | 0.540 | 0.461 |
| ff_hot | -0.62 to +1.06 | 1.16 | 8.83 | 5e-5 | 0.0901 | 0.208 | 0.087 |

| Mismatch figure | sigma/mean |
|---|---|
| ratio (30/30 nA) | 0.0208 |
| ratio_low (5/5 nA) | 0.0206 |
| ratio_high (100/100 nA) | 0.0213 |

The loop sigma of 2.1 % is below the 2.5 % hand estimate for 140 um² of gate per device. The worst settling edge is the I2 rise at ss_hot, 8.95 us against 10 us, so the extracted tub capacitance left about 10 % of the margin that the schematic study had. The supply shift sits at the solver's numerical floor, which shows only that it is far below 1 %. At tt, ngspice's own vecmax and vecmin on signoff's supply deck give 3.98e-5 %, the figure that `zamtranslinear.measure` prints, and the same sweep at reltol = 1e-7 gives 2.8e-5 %. The two headroom rows are the second review's case and stay open.

## Output compliance

The compliance bench sweeps the out voltage from 0.5 V to vdd in 10 mV steps with the inputs at 30/30, 100/100 and 5/5 nA, and prints the lowest out voltage from which Iout stays within 1 % of its value at vdd - 0.3 V. The project row compliance holds it to 1.5 V, the voltage at which the other benches hold the output (extracted, `signoff run signoff/divider.toml`):

| Corner | 30/30 nA V | 100/100 nA V | 5/5 nA V | vout_min_v |
|---|---|---|---|---|
| tt | 0.61 | 0.56 | 0.82 | 0.82 |
| ss_cold | 0.88 | 0.81 | 1.09 | 1.09 |
| ss_hot | 0.5 or less | 0.5 or less | 0.67 | 0.67 |
| ff_cold | 0.83 | 0.77 | 1.05 | 1.05 |
| ff_hot | 0.5 or less | 0.5 or less | 0.68 | 0.68 |

The 5/5 nA point sets the figure, because its 0.83 nA output leaves d4 highest. A hand calculation with the probe's VGS tables, the kit's ss threshold shifts and the native's body effect from its model gives cb = 0.99 V at tt and 1.46 V at ss_cold (1.007 and 1.499 V simulated) and d4 = 1.07 and 1.36 V (1.08 and 1.40 V simulated). MC4 then leaves saturation at d4 + 4.6 UT, 1.19 V at tt and 1.46 V at ss_cold, where the sweep shows the knee at about 1.1 and 1.4 V. The figure sits about 0.3 V below the knee, because M4 sets the current and Iout falls only with M4's drain conductance once MC4 is in triode. The output therefore works to 1.1 V at every corner, and MC4 keeps the output resistance of a cascode down to about 1.5 V at ss_cold.

## Crossings outside CI

The dc bench at 30/30 nA was run once at the crossings that the five corners leave out, on the extracted netlist (`python -m zamtranslinear.crossings`, which takes signoff's own run decks of the four outer corners and changes their vdd and passive lines):

| Crossing | Process | vdd V | Temp C | Res, cap | error_pct | in2 V | in3 V |
|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | -40 | high | -0.112 | 0.673 | 0.673 |
| ss_hot_3v6 | ss | 3.6 | 85 | high | +0.054 | 0.384 | 0.384 |
| ff_cold_3v0 | ff | 3.0 | -40 | low | -0.069 | 0.620 | 0.620 |
| ff_hot_3v0 | ff | 3.0 | 85 | low | +0.262 | 0.331 | 0.331 |
| ss_cold_rc_low | ss | 3.0 | -40 | low | -0.112 | 0.673 | 0.673 |
| ss_hot_rc_low | ss | 3.0 | 85 | low | +0.054 | 0.384 | 0.384 |
| ff_cold_rc_high | ff | 3.6 | -40 | high | -0.069 | 0.620 | 0.620 |
| ff_hot_rc_high | ff | 3.6 | 85 | high | +0.262 | 0.331 | 0.331 |

The block works at every crossing and meets the error row. The dc point is nearly blind to vdd and to the passives, since RD carries no current and CD is open at dc. The passives set the damping instead, and the step bench was not run at the crossings, so the step row at ss with low resistance and at ff with high resistance is not covered by this table.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project before it rebuilds with `make`. The same three are planned for the filter.

| Fault | Patch changes | Must fail | Caught by (`signoff run signoff/divider.toml`) |
|---|---|---|---|
| double_width | W of every M1 unit doubled in the schematic, the layout follows | spec:error | -52.0 to -48.2 % over 125 points |
| body_to_ground | M2's p-well tap ring cut from node a and strapped to the loop's vss ring, in the layout recipe only | lvs | in2 lacks one nfet body, vss has one more |
| ring_removed | the loop's double guard ring drawn into a discarded layout | the project's ring check (`make ringcheck`) | missing p+ ring on vss, for the loop group first |

## Ring check

`checks/ring_check.py` reads the GDS with KLayout, extracts the nets through tap, licon, li, the metals and the n-well, and names them from the supply labels on li, met1, met2 or met3. Every transistor must sit inside a closed, contacted p+ ring on vss, which must sit inside a closed n-well ring on vdd. A ring is closed when the merged layer keeps a hole after necks below the minimum width are cut, so a gap of one 5 nm grid step opens it. The shapes are trimmed on a grid of half a database unit, so that a neck one unit under the minimum width opens the ring and a neck at the minimum keeps it closed, whatever the unit of the GDS. A p+ ring that touches deep n-well and an n-well ring over a deep n-well edge belong to a tub and never count. `make test` runs it on the built divider, which gives 4 transistor groups (the loop and the three periphery columns), and its own tests draw small layouts in a temporary folder.

With the ring_removed fault planted, the check names the loop group, and also the three periphery groups, because the vdd and vss pins and the ties between the rings sit on the loop's guard ring. The check has one known miss, kept as an expected failure in its tests: a good outer ring pair hides a group inside it that lacks its own rings, since the check cannot tell which rings a group was meant to have. A filter that wraps its dividers in one outer double ring would need the fault planted on that outer ring.

## Sign-off in CI

`bash .ci/run` on a clean clone of main, with an empty HOME, took 84 s in all on this 8-core machine: venv 24 s, make 1 s, make test 9 s (the ring check on the built layout and 360 tests) and signoff run 50 s (DRC, LVS, extraction, the 12 rows at five corners and the three faults). Its last signoff line was SIGNOFF OPEN, and every open item is listed in `signoff/pending`.
