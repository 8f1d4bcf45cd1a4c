Design review
=============

Before any layout was drawn, we gave the first-release plan and the requirements to three reviewers who had not worked on the plan. Each one searched the whole design for one kind of failure (normal operation, limits and mode changes, budgets), working at schematic level in ngspice with the kit's models. Their findings are recorded in *Design review of the first-release plan*, and the plan was corrected before layout started. A later change to the architecture is reviewed in the same way by a fresh reviewer who is given only the requirements and the plan. The table below lists every finding with its fix and the test or run that covers it.

.. list-table:: Findings of the first-release review
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The divider loop rings and fails the settling row. With 70/2 loop devices at tt and I1 stepping from 60 to 30 nA, Iout falls to about 20 nA, rings with a period near 5 us and needs 13.4 us to stay within 1 % (13.9 us on the I2 edge, 17 to 18 us once 70 to 100 fF of tub capacitance is placed on nodes a and c). The earlier figures timed the first entry into the band and so missed this. No loop of equal devices met settling and mismatch together (40/2 gives 8.3 us and 3.25 %, 70/2 gives 13.9 us and 2.46 %).
     - high
     - Node b is damped to vss by a series resistor and capacitor made of kit devices. An ideal 1 MOhm with 1 pF brings 70/2 to 7.8 us. The probe and the step bench both time the output until it stays inside 1 %, and the sizing study includes the tub capacitance.
     - The step bench through signoff run at all five corners on the extracted netlist: worst edge 8.95 us (I2 rising, ss_hot) against 10 us.
   * - R2
     - In the filter, the 3:1 PMOS summing diode sees about 0.9 V source-drain while its output sees about 2.7 V. The pfet_g5v0d10v5 output then carries 12 to 23 % extra current, and lengths from 2 to 20 um do not remove it. H reads 10 to 19 % low at tt with 30 nA inputs, and the supply shift is 2.9 to 6.4 % against a 1 % limit.
     - high
     - The PMOS copies are series stacks in strong inversion (three units of 1.5/20 on vq), where a difference in source-drain voltage moves the current little. A cascode did not fit: the stack needs 0.4 V and vq leaves the copy into the fourth divider 0.32 V at the hot corners. The NMOS copies are four units of 0.5/20 in series.
     - The filter's dc bench at schematic level (error -2.05 to +1.82 % over 27 points and five corners). The 50 mV match is not met (copy 0.32 to 0.97 V against the diode's 1.14 to 1.37 V), open
   * - R3
     - PMOS devices on vdd couple supply ripple into signal nodes. A 100 mV, 1 MHz sine on vdd gives 4.5 to 10 % peak-to-peak at the filter output over the five corners. One PMOS copy feeding in1 takes the divider ripple from 0.4 % to 4 to 8 %. A coupling of 1.4 fF on the summing node already uses the whole 2 % row, so the earlier 5 fF allowance was 3.5 times too large.
     - high
     - Every PMOS device sits on a local rail vq, the source of a native follower whose gate is referenced to vss and decoupled. The ibias pin feeds the cascode-bias replica directly, so cb needs no PMOS. The ripple on vq is budgeted at 1 mV peak-to-peak.
     - The filter's psr bench at schematic level: 2.00 to 3.55 % with 3.3 to 7.3 mV on vq, open in signoff/pending
   * - R4
     - The filter mismatch budget does not close. With every loop and mirror device at 140 um² in weak inversion, sigma of H is 4.7 to 4.9 % against the 3 % limit, and the four loops alone contribute 2.6 to 3.0 %. Meeting the limit by area alone would take about 42,000 um², above the 25,000 um² stretch row.
     - high
     - The budget is written term by term in the filter's note. The fourth divider's loop devices have 421 um² each and the copies run in strong inversion, so the copies take about 1.1 % and the loops 1.95 %.
     - The filter's mc rows at schematic level, 1.91 % over signoff's 30 samples (2.44 % in an earlier draw)
   * - R5
     - The filter is too slow. With 70/2 loops, a step of all inputs from 30 to 60 nA and back settles in 11.3 to 15.0 us. A 1:1 NMOS mirror stepping from 30 to 15 nA needs 25 us at 480 um² and 70 us at 1,400 um².
     - high
     - Node b of every divider in the filter is damped. The summing mirror is 1:1 and the factor of 3 is applied at in2 of the fourth divider, so the mirrors carry S (27 to 540 nA) and not S/3. The mirrors are sized for sigma and settling together.
     - The filter's step bench at schematic level: 11.5 to 13.7 us against 10 us, open in signoff/pending. The paper's mirror form was slower again (24.2 us at tt, 76.8 us at ss_hot)
   * - R6
     - The double_width fault cancels in the filter. When all four dividers share one cell, doubling M1 there scales every divider alike and the ratio in H is unchanged. At tt, H went from 26.97 nA to 26.62 nA, so spec:error would still pass with the fault planted.
     - high
     - The fourth divider is a cell of its own, translinear_core_final with twelve units in each loop device, and the filter's double_width fault is to be planted only there.
     - not covered yet: the filter's faults come with its layout (plan:hmean-faults)
   * - R7
     - The ring check could pass with the loop's guard ring removed. Each IsolatedNfet tub already has a closed p+ tap ring inside a closed deep n-well ring, which look like a guard ring. A check that only counts two closed rings around each transistor would still pass without the DoubleGuardRing of the loop.
     - medium
     - The check follows nets and requires a p+ ring on vss inside an n-well ring on vdd. The rings of a tub itself are not counted, and the ring_removed fault removes the loop's own guard ring.
     - The ring check's tests (tubs only on a source net and on vss, a one-grid-step gap in either ring, a ring on the wrong net, rings nested in the wrong order, a missing or unreadable GDS) and the divider's ring_removed fault in signoff run. A group hidden inside a good outer ring pair is a known miss.
   * - R8
     - Body effect in the native cascodes shifts cb and the output compliance. With the native body on vss, the cascode source is 0.07 V above cb at 27 C and up to 0.09 V below it at ss and -40 C. At cb = 0.9 V, ss, -40 C, 3.0 V and 100 nA inputs, M3 is left with 0.07 V and the error is -4.7 % (-91 % at 0.7 V). A cb made of two stacked diodes ranges from 0.70 V at ff_hot to 1.36 V at ss_cold. With cb at 1.1 V the output needs about 1.4 V, not the 1.0 V first assumed, while the benches held out at 1.2 V.
     - medium
     - The cb replica includes the body effect of the native device, and cb is set to about 1.1 V or more. The benches hold out at 1.5 V, and the datasheet gives the compliance from a sweep.
     - The dc bench through signoff run on the extracted netlist at ss_cold with 100 nA inputs and out at 1.5 V, and the compliance row (1.09 V at ss_cold, 5/5 nA, against 1.5 V), compared once with a hand calculation in the divider's design note.
   * - R9
     - Open items under plan: keys would keep CI failing. A configured block whose bench or layout is missing fails signoff run unless the row is listed under signoff's own key (NAME:spec:ROW), and a plan: row does not open it. Every landing would then fail CI until the whole design was built.
     - medium
     - Open items of a configured block are listed under signoff's keys, and each row is removed once nothing fails under it. plan: rows are kept for items that have no configuration yet.
     - The first landing's CI: every open item of the configured divider is listed under signoff's own keys, plan: rows only for items without a configuration, and the run ends in SIGNOFF OPEN.
   * - R10
     - The hot, low-current corner has little margin. 70/2 loop devices at ss, 85 C and 5 nA on both inputs give -4.4 % against the -5 % limit (-3.85 % with 24 um² drain junctions). Scaling S3·S4 by 2 moves that point to +0.9 % but raises the loop sigma from 2.46 % to 2.61 %.
     - medium
     - The divider sizing study chooses between the S3·S4 lever, channel length and current density with every row in view.
     - The dc bench at ss_hot and ff_hot on the extracted netlist in signoff run (-1.28 % worst at ss_hot), and the crossing run outside CI (python -m zamtranslinear.crossings).

Second review
-------------

A second review of the plan read the plan and the specification without simulating. We ran the shortest simulation for each case and kept the ones that held.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The quiet rail of the filter has no start-up path. Its follower's gate must sit near or above vq, which no device on vq can lift, and a reference fed from vq can stay at 0 V after power-up while every bench starts from a solved operating point.
     - high
     - The gate reference gq of the quiet rail is fed from vdd by its own PMOS mirror, driven from the NMOS reference, and never from vq. The startup bench ramps vdd from 0 V in 10 us with ibias and the inputs present.
     - The filter's startup bench, with ibias ramping with vdd: vq and the output come up at every corner, in 285 to 412 us against the 300 us row (open, U3)
   * - S2
     - Pin in3 of the divider falls to 0.087 V at ff_hot and 0.140 V at ss_hot with I1 = I2 = 5 nA, because node c is the gate of M4 at 0.83 nA. A real sink needs more, while the bench's ideal sink works at any voltage. Pin in2 falls to 0.208 V at ff_hot.
     - medium
     - The sources and tubs of M1 and M4 sit on a lift node vl, held by a flipped voltage follower whose level is the difference of two gate-source voltages at a fixed current-density ratio, so it grows with temperature. The replica carries the same lift through MR2, and the output cascode takes its gate from the lifted replica node vr. The dc bench prints the lowest in2 and in3 voltages and the project rows in2_headroom and in3_headroom hold them to 0.3 V.
     - signoff run, rows in2_headroom and in3_headroom on the extracted netlist with tub leakage (figures in the divider's design note)
   * - S3
     - In the filter, node c of the fourth divider is lowest when the S mirror carries its largest current, so the mirror may leave saturation at ff_hot with all inputs at 5 nA. With the standalone divider's sizes node c sits at 0.36 V there.
     - medium
     - With no S mirror, node c4 must keep the reciprocal output cascodes saturated. The fourth divider is lifted by vl4 (0.43 to 0.65 V) from a replica of its own.
     - The operating-point table of the filter's note: node c4 keeps 0.76 V, but the reciprocal output cascodes keep only 0.06 V at ff_hot with x = 5 nA, open in signoff/pending

Review of the filter plan
-------------------------

A fresh reviewer read the requirements and the plan with the built divider's figures, and searched the changed parts (the source lift, junction leakage and the whole filter) at schematic level. The findings are recorded in *Review of the filter plan after the first landing*. T5 bears on the divider and is closed with the lifted divider. The others concern the harmonic-mean filter, whose schematic is now held to its rows by signoff at schematic level, and whose layout follows.

.. list-table:: Findings of the review of the filter plan
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A mirror in the sum path cannot meet the sigma aim and settling together. At the binding mismatch point (all x = 100 nA) the mirrors carry 27 nA, and at ss_cold with x = 5 nA they must fit under 2.6 V, which rules out strong inversion. At a 2.5 % total the two mirrors need 1,430 and 495 um² and settle in 18.7 and 22.3 us.
     - high
     - No mirror in the sum path. The reciprocal outputs sink directly into node c of the fourth divider, with output cascodes biased low enough to comply down to node c, and the fourth divider is lifted so that node c clears that compliance.
     - The filter's step and mc benches at schematic level, and the recorded run of the paper's form in the filter's note
   * - T2
     - One cb capacitor for four cores quadruples the cascode-bias ripple. With one 1.1 pF CB for four cores, a core's output ripple at 1 MHz goes from 0.37 % to 0.89 % at tt and from 0.50 % to 1.10 % at ss_cold before extraction.
     - high
     - Each core carries its own CB on the shared cb net, and only the replicas are shared. The divider's core cell now holds CB, so every core placed in the filter brings its own.
     - The filter's psr bench prints the cb ripple: 0.90 to 0.96 mV at schematic level
   * - T3
     - Node c of the fourth divider sits at 0.158 to 0.210 V at ff_hot with 540 nA into in3, not 0.36 V, and its lift cannot share the replica of the reciprocal dividers.
     - medium
     - The fourth divider gets a bias cell of its own carrying its lift. The divider's bias cell is a separate Magic cell, so the filter can place a second one.
     - The filter's dc bench at every corner (x = 5 nA at ff_hot and 100 nA at ss_cold among the 27 points) and the operating-point table of the filter's note
   * - T4
     - The native follower of the quiet rail puts 5 to 9 mV of a 200 mV peak-to-peak supply ripple on vq, and vq cannot reach 2.6 V at ss_cold.
     - medium
     - The vq target keeps the feed saturated at ss_cold under full load, each PMOS copy is cascoded and gated from a reference on vq, and the vq ripple is budgeted from the output ripple it causes.
     - The filter's psr bench with the vq ripple printed (3.3 to 7.3 mV), and the operating-point table at ss_cold (gq 0.225 V under vdd). The ripple row is missed, open
   * - T5
     - One tub for M1 and M4 breaks the loop's centroid rule, because M2 and M3 then sit in tubs of their own at least a tub pitch apart.
     - medium
     - The loop keeps four tubs in the 2 x 2 pattern. The tubs of M1 and M4 sit on the lift node vl, and their n+ rings are joined in metal over the loop's central channel.
     - the placement pattern tests (centroid difference zero for every loop pattern), and LVS of the rebuilt divider in signoff run

Review of the filter's schematic
--------------------------------

A fresh reviewer was given the filter's locked specification, its configuration, the plan and the filter's design note, and searched the schematic for failures at the five corners, with short ngspice runs through signoff in a scratch copy. The findings stand as found. U2, U3 and U1 are open rows in signoff/pending.

.. list-table:: Findings of the review of the filter's schematic
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The ripple row fails at every corner (2.00 to 3.55 %), and the quiet rail is not the cause: with vq held by an ideal capacitor ss_cold still reads 3.53 %. Holding the sources of the native cascodes MC2 and MC3 (drains on vdd) and the fourth divider's reference y2 (28 mV of ripple) removes it.
     - high
     - Not done yet. Feed the fourth divider's reference and replica from a quiet rail and decouple y2, vr4 and cb4 together, and give the cascode drains a quiet rail or a second cascode.
     - the filter's psr bench at schematic level (open)
   * - U2
     - The settling row fails at every corner (11.5 to 13.7 us), and by more (14.9 to 17.6 us) once the tub junctions, which the schematic lacks, are added to the step deck.
     - high
     - Not done yet. Re-damp the fourth divider with the tubs present, or return to eight units per loop device and take the sigma back from the copies.
     - the filter's step bench at schematic level (open)
   * - U3
     - Start-up took 119 to 162 us only because the bench's fixed ibias source charged the pin in the operating point at t = 0. With ibias ramping with vdd it takes 285 to 412 us against 300 us.
     - high
     - The startup bench now ramps ibias with vdd, and the row is open. A start-up pull-up on cb that lets go once vn is up, or a faster first charge of gq, is still to be built.
     - the filter's startup bench at schematic level (open)
   * - U4
     - The Ir copies are not cascoded, against rule R2: the PMOS copies see 0.32 to 0.96 V against a diode VSG of 1.14 to 1.37 V, and the copy into b4 reads -1.44 % against its diode at ss_hot with 0.32 V across it.
     - medium
     - Not done yet. A cascode needs vq headroom that the hot corners lack.
     - the filter's dc bench (error within -2.05 to +1.82 %); R2 stays open
   * - U5
     - The reciprocal output cascodes keep 0.062 V at ff_hot with x = 5 nA and leave saturation.
     - medium
     - Not done yet. Raise vl4 at the hot corners or give the reciprocal cascodes a gate below vn.
     - plan:hmean-sum-headroom in signoff/pending
   * - U6
     - With the tub junctions added, the startup deck stops with a time step too small, because the ideal x sinks pull the x pins to -0.49 V at t = 0 and forward-bias the tubs.
     - low
     - The startup bench carries no tub junctions. A deck that adds them needs x sinks that stop at 0 V.
     - not covered yet
   * - U7
     - With unequal inputs the mismatch is 2.94 % over 200 samples at x = (5, 100, 100) nA, against 2.23 % at 30 nA, and no row checks it.
     - low
     - Stated in the filter's note. A row at unequal inputs or larger reciprocal loops would cover it.
     - not covered yet
   * - U8
     - A step of all inputs from 5 to 100 nA takes the output near zero for 1.5 us and then to 202 nA, settling in 15.4 us (31.8 us down).
     - low
     - Stated in the filter's note, for the datasheet.
     - not covered yet
   * - U9
     - The supply current rises with S to 1.23 to 1.25 uA at x = 5 nA, against 0.90 uA at the bias row's 30 nA point.
     - low
     - Stated in the filter's note, for the datasheet.
     - not covered yet

Review of the filter's cascode rails and start-up kick
-------------------------------------------------------

After the filter's first layout, its cascode drains were moved from vdd to rails of their own (vc of the reciprocal cores from a native follower on gq, vc of the fourth divider from a follower on the decoupled y2), the cascodes of the fourth divider's y2 and cb4 feeds were removed, a start-up kick was added on cb, and the gq capacitor lost a unit. A fresh reviewer was given the filter's locked specification, its configuration, the plan and the changed schematic, without the design notes, and searched it for failures at schematic level with short runs through signoff in a scratch copy. The findings stand as found. V1 is the open settling row in signoff/pending.

.. list-table:: Findings of the review of the cascode rails and start-up kick
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The settling row fails at every corner on the schematic (11.46 to 13.57 us, 8 of 20 edges over 10 us). At ff_hot the rising step of all inputs first dips to -56 % and overshoots to +20 %. The change neither caused nor fixed it (11.54 to 13.73 us before).
     - high
     - Not fixed. The slow mode was traced to node c4 of the fourth divider pulling b4 and the lift through M3 and M4. A candidate with eight-unit loop devices, no CG and a larger lift feed reached 7.9 to 11.1 us after extraction, and one with four-unit M1 and M4 met the row on the fixed seeds with the mismatch at 2.76 % and unequal loop tubs, so neither is built (filter note, Settling).
     - hmean:spec:settling in signoff/pending
   * - V2
     - The gq feed MGO keeps 0.225 V of source-drain voltage at ss_cold and 3.0 V, about 0.125 V at the trough of the psr bench's sine, which is 45 mV above 4·UT. gq now sets both vq and vc.
     - medium
     - Not changed. The psr row holds at ss_cold with 1.04 % after extraction. Lowering gq at ss_cold (wider MG1 to MG3) would need R2 rechecked for the PMOS copies on vq.
     - the filter's psr bench (met)
   * - V3
     - MPOA and MPOB have no cascode and keep 0.583 and 0.837 V against 1.144 V on their diode at ss_cold, so MPOA carries 29.09 nA against 29.87 nA in the cascoded lift feed (-2.6 %), against a literal reading of rule R2.
     - low
     - Kept. y2 and cb4 are decoupled bias nodes, not Ir copies, and y2 moves by about 1.5 mV, which the lift cancels. The filter's note says that R2 covers the Ir copies.
     - the filter's dc bench (error within -1.71 to +1.73 %)
   * - V4
     - With ibias present and vdd at 0 V, MKU holds the ibias pin at 1 to 8 mV and the 30 nA flows into the vdd pin.
     - low
     - Written in the filter's ports table: ibias should not be driven while vdd is down. Start-up after such a case took 136 to 145 us.
     - not covered by a bench
   * - V5
     - With vdd up and no ibias, the kick lifts cb to 1.26 V and vn to 0.79 V, and the output reads 0.9 nA at 290 us while the charge bleeds away. Once ibias arrives the output settles in 133 to 148 us.
     - low
     - Written in the filter's note, for the datasheet.
     - not covered by a bench
   * - V6
     - The reciprocal output cascode MC4 keeps 0.013 V at ff_hot with x = (100, 5, 5) nA and leaves saturation, while M4 keeps 0.51 V and the error is -0.05 %.
     - low
     - The condition existed before the change (plan:hmean-sum-headroom). Not fixed.
     - plan:hmean-sum-headroom in signoff/pending
   * - V7
     - With a fresh seed the mismatch reads 2.64 % (2.14 % with another), above the plan's 2.5 % aim and under the 3 % row.
     - low
     - None. The scatter of a 30-sample estimate is about 13 %.
     - the filter's mc bench (2.51 % after extraction)
