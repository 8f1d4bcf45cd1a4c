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
     - ``signoff run signoff/divider.toml``, step bench (row settling) at the five corners on the extracted netlist: worst edge 9.07 us at ff_hot against 10 us, and 9.41 us at the crossings with RD scaled (``python -m zamtranslinear.crossings step``, outside CI). The rule that the output must stay inside 1 % is held by ``tests/test_measure.py::test_last_excursion_wins_in_either_order`` and ``tests/test_measure.py::test_hair_outside_the_band_counts``.
   * - R2
     - In the filter, the 3:1 PMOS summing diode sees about 0.9 V source-drain while its output sees about 2.7 V. The pfet_g5v0d10v5 output then carries 12 to 23 % extra current, and lengths from 2 to 20 um do not remove it. H reads 10 to 19 % low at tt with 30 nA inputs, and the supply shift is 2.9 to 6.4 % against a 1 % limit.
     - high
     - The PMOS copies are series stacks in strong inversion (three units of 1.5/20 on vq), where a difference in source-drain voltage moves the current little. A cascode did not fit: the stack needs 0.4 V and vq leaves the copy into the fourth divider 0.32 V at the hot corners. The NMOS copies are four units of 0.5/20 in series.
     - ``signoff run signoff/hmean.toml`` on the extracted netlist: dc bench (row error, -1.71 to +1.73 % over 27 points and five corners) and supply bench (row supply_shift, 0.129 % at worst, ss_hot). The 50 mV match is open with no pending row: the PMOS copies keep 0.32 to 0.97 V in the operating-point table of the filter's note and are not cascoded, because vq lacks the headroom at the hot corners (U4).
   * - R3
     - PMOS devices on vdd couple supply ripple into signal nodes. A 100 mV, 1 MHz sine on vdd gives 4.5 to 10 % peak-to-peak at the filter output over the five corners. One PMOS copy feeding in1 takes the divider ripple from 0.4 % to 4 to 8 %. A coupling of 1.4 fF on the summing node already uses the whole 2 % row, so the earlier 5 fF allowance was 3.5 times too large.
     - high
     - Every PMOS device sits on a local rail vq, the source of a native follower whose gate is referenced to vss and decoupled. The ibias pin feeds the cascode-bias replica directly, so cb needs no PMOS. The ripple on vq is budgeted at 1 mV peak-to-peak.
     - ``signoff run signoff/hmean.toml``, psr bench (row ripple): 0.60 to 0.96 % after extraction, with 6.11 to 9.65 mV on vq printed. The 1 mV budget on vq was replaced by one set from the output ripple (T4).
   * - R4
     - The filter mismatch budget does not close. With every loop and mirror device at 140 um² in weak inversion, sigma of H is 4.7 to 4.9 % against the 3 % limit, and the four loops alone contribute 2.6 to 3.0 %. Meeting the limit by area alone would take about 42,000 um², above the 25,000 um² stretch row.
     - high
     - The budget is written term by term in the filter's note. The fourth divider's loop devices have 421 um² each and the copies run in strong inversion, so the copies take about 1.1 % and the loops 1.95 %.
     - ``signoff run signoff/hmean.toml``, mc bench (rows mismatch, mismatch_low and mismatch_high): 2.47 to 2.48 % over 30 samples after extraction, against 2.43 % in the budget table of the filter's note (Sigma budget).
   * - R5
     - The filter is too slow. With 70/2 loops, a step of all inputs from 30 to 60 nA and back settles in 11.3 to 15.0 us. A 1:1 NMOS mirror stepping from 30 to 15 nA needs 25 us at 480 um² and 70 us at 1,400 um².
     - high
     - Node b of every divider in the filter is damped. The summing mirror is 1:1 and the factor of 3 is applied at in2 of the fourth divider, so the mirrors carry S (27 to 540 nA) and not S/3. The mirrors are sized for sigma and settling together.
     - ``hmean:spec:settling`` in signoff/pending, open: the step bench of ``signoff run signoff/hmean.toml`` reads 9.9 to 19.6 us after extraction against 10 us. The paper's mirror form was slower again (24.2 us at tt, 76.8 us at ss_hot, on the schematic).
   * - R6
     - The double_width fault cancels in the filter. When all four dividers share one cell, doubling M1 there scales every divider alike and the ratio in H is unchanged. At tt, H went from 26.97 nA to 26.62 nA, so spec:error would still pass with the fault planted.
     - high
     - The fourth divider is a cell of its own, translinear_core_final with twelve units in each loop device, and the filter's double_width fault is planted only there.
     - The double_width fault of signoff/hmean.toml (``tests/faults/hmean_double_width.patch``, must fail spec:error) in ``signoff run signoff/hmean.toml``: caught.
   * - R7
     - The ring check could pass with the loop's guard ring removed. Each IsolatedNfet tub already has a closed p+ tap ring inside a closed deep n-well ring, which look like a guard ring. A check that only counts two closed rings around each transistor would still pass without the DoubleGuardRing of the loop.
     - medium
     - The check follows nets and requires a p+ ring on vss inside an n-well ring on vdd. The rings of a tub itself are not counted, and the ring_removed fault removes the loop's own guard ring.
     - In ``tests/test_ring_check.py``: ``test_tub_rings_do_not_count`` (tubs on a source net and on vss), ``test_gap_of_one_grid_step_in_p_ring_fails``, ``test_gap_of_one_grid_step_in_n_well_ring_fails``, ``test_p_ring_on_a_signal_fails``, ``test_n_well_ring_on_vss_fails``, ``test_n_well_ring_inside_p_ring_fails``, ``test_missing_file_exits_2`` and ``test_unreadable_file_exits_2``. The ring_removed fault runs in ``signoff run signoff/divider.toml`` and in ``signoff run signoff/hmean.toml``. A group hidden inside a good outer ring pair is a known miss, kept as the strict expected failure ``test_missing_inner_ring_inside_outer_pair_is_named``.
   * - R8
     - Body effect in the native cascodes shifts cb and the output compliance. With the native body on vss, the cascode source is 0.07 V above cb at 27 C and up to 0.09 V below it at ss and -40 C. At cb = 0.9 V, ss, -40 C, 3.0 V and 100 nA inputs, M3 is left with 0.07 V and the error is -4.7 % (-91 % at 0.7 V). A cb made of two stacked diodes ranges from 0.70 V at ff_hot to 1.36 V at ss_cold. With cb at 1.1 V the output needs about 1.4 V, not the 1.0 V first assumed, while the benches held out at 1.2 V.
     - medium
     - The cb replica includes the body effect of the native device, and cb is set to about 1.1 V or more. The benches hold out at 1.5 V, and the datasheet gives the compliance from a sweep.
     - ``signoff run signoff/divider.toml`` on the extracted netlist: dc bench (row error) with out at 1.5 V, -2.36 to -0.39 % at ss_cold over the 25 points, and compliance bench (row compliance), 0.718 V at ss_cold and 0.774 V at worst (ff_hot, 5/5 nA) against 1.5 V, printed in the datasheet. The filter's compliance row reads 1.081 V at worst (ss_hot). The divider's note compares the ramp with a dc sweep (0.744 V against 0.75 V at tt) but records no hand calculation, so that comparison is open.
   * - R9
     - Open items under plan: keys would keep CI failing. A configured block whose bench or layout is missing fails signoff run unless the row is listed under signoff's own key (NAME:spec:ROW), and a plan: row does not open it. Every landing would then fail CI until the whole design was built.
     - medium
     - Open items of a configured block are listed under signoff's keys, and each row is removed once nothing fails under it. plan: rows are kept for items that have no configuration yet.
     - CI (``bash .ci/run``, Sign-off in CI in both notes): ``signoff run signoff/divider.toml`` ends in SIGNOFF PASS and ``signoff run signoff/hmean.toml`` in SIGNOFF OPEN. The filter's open row is listed under signoff's key ``hmean:spec:settling``. plan: rows hold the stretch rows and items that no configured row gates (``plan:divider-area``, ``plan:hmean-area``, ``plan:divider-transfer``) and the blocks of the second release, which have no configuration yet.
   * - R10
     - The hot, low-current corner has little margin. 70/2 loop devices at ss, 85 C and 5 nA on both inputs give -4.4 % against the -5 % limit (-3.85 % with 24 um² drain junctions). Scaling S3·S4 by 2 moves that point to +0.9 % but raises the loop sigma from 2.46 % to 2.61 %.
     - medium
     - The divider sizing study chooses between the S3·S4 lever, channel length and current density with every row in view.
     - ``signoff run signoff/divider.toml``, dc bench on the extracted netlist over the 25 points, 5/5 nA among them: -1.47 to +1.66 % at ss_hot and -1.15 to +2.07 % at ff_hot. The crossing run outside CI (``python -m zamtranslinear.crossings dc``) holds the 30/30 nA point only, so the 5/5 nA point at the crossings is open.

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
     - ``signoff run signoff/hmean.toml``, startup bench (row startup), which ramps vdd and ibias together from 0 V with the inputs present (``tests/test_benches.py::test_hmean_startup``): the output settles in 141.0 to 162.5 us after extraction against 300 us. The bench traces vq, but no row judges it. The ibias_pin row reads 1.06 to 1.80 V against 2.6 V.
   * - S2
     - Pin in3 of the divider falls to 0.087 V at ff_hot and 0.140 V at ss_hot with I1 = I2 = 5 nA, because node c is the gate of M4 at 0.83 nA. A real sink needs more, while the bench's ideal sink works at any voltage. Pin in2 falls to 0.208 V at ff_hot.
     - medium
     - The sources and tubs of M1 and M4 sit on a lift node vl, held by a flipped voltage follower whose level is the difference of two gate-source voltages at a fixed current-density ratio, so it grows with temperature. The replica carries the same lift through MR2, and the output cascode takes its gate from the lifted replica node vr. The dc bench prints the lowest in2 and in3 voltages and the project rows in2_headroom and in3_headroom hold them to 0.3 V.
     - ``signoff run signoff/divider.toml`` on the extracted netlist with tub leakage, rows in2_headroom and in3_headroom: in2 0.478 V and in3 0.357 V at ff_hot against 0.3 V. The filter's x_headroom row reads 0.518 V at ff_hot in ``signoff run signoff/hmean.toml``.
   * - S3
     - In the filter, node c of the fourth divider is lowest when the S mirror carries its largest current, so the mirror may leave saturation at ff_hot with all inputs at 5 nA. With the standalone divider's sizes node c sits at 0.36 V there.
     - medium
     - With no S mirror, node c4 must keep the reciprocal output cascodes saturated. The fourth divider is lifted by vl4 (0.43 to 0.65 V) from a replica of its own.
     - ``signoff run signoff/hmean.toml``, headroom bench (project row sum_headroom): the reciprocal output cascodes keep 0.228 V or more over the dc grid at every corner since vl4 rose to 0.57 to 0.85 V (U5), and the error row holds (-0.66 to +3.41 %).

Review of the filter plan
-------------------------

A fresh reviewer read the requirements and the plan with the built divider's figures, and searched the changed parts (the source lift, junction leakage and the whole filter) at schematic level. The findings are recorded in *Review of the filter plan after the first landing*. T5 bears on the divider and is closed with the lifted divider. The others concern the harmonic-mean filter, which signoff now holds to its rows on the extracted layout.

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
     - ``signoff run signoff/hmean.toml``: the mc bench reads 2.47 to 2.48 % and the x_headroom and compliance rows hold (0.518 V, 1.081 V), but the step bench reads 9.9 to 19.6 us, open under ``hmean:spec:settling``. The recorded run of the paper's form is in the filter's note (The paper's form).
   * - T2
     - One cb capacitor for four cores quadruples the cascode-bias ripple. With one 1.1 pF CB for four cores, a core's output ripple at 1 MHz goes from 0.37 % to 0.89 % at tt and from 0.50 % to 1.10 % at ss_cold before extraction.
     - high
     - Each core carries its own CB on the shared cb net, and only the replicas are shared. The divider's core cell now holds CB, so every core placed in the filter brings its own.
     - ``signoff run signoff/hmean.toml``, psr bench, which prints the cb ripple: 0.48 to 0.53 mV after extraction, with the ripple row at 0.60 to 0.96 %.
   * - T3
     - Node c of the fourth divider sits at 0.158 to 0.210 V at ff_hot with 540 nA into in3, not 0.36 V, and its lift cannot share the replica of the reciprocal dividers.
     - medium
     - The fourth divider gets a bias cell of its own carrying its lift. The divider's bias cell is a separate Magic cell, so the filter can place a second one.
     - ``signoff run signoff/hmean.toml``, dc bench at every corner over the 27 points, which include x = 5 nA and 100 nA (``tests/test_benches.py::test_hmean_every_point_once``): error -1.71 to +1.73 % after extraction. The operating-point table of the filter's note gives vl4 of 0.43 to 0.65 V and c4 of 0.76 V or more.
   * - T4
     - The native follower of the quiet rail puts 5 to 9 mV of a 200 mV peak-to-peak supply ripple on vq, and vq cannot reach 2.6 V at ss_cold.
     - medium
     - The vq target keeps the feed saturated at ss_cold under full load, each PMOS copy is cascoded and gated from a reference on vq, and the vq ripple is budgeted from the output ripple it causes.
     - ``signoff run signoff/hmean.toml``: psr bench with the vq ripple printed (6.11 to 9.65 mV after extraction) and the ripple row met (0.60 to 0.96 %), and the startup row met (141.0 to 162.5 us). The operating-point table of the filter's note gives gq 0.225 V under vdd at ss_cold (V2).
   * - T5
     - One tub for M1 and M4 breaks the loop's centroid rule, because M2 and M3 then sit in tubs of their own at least a tub pitch apart.
     - medium
     - The loop keeps four tubs in the 2 x 2 pattern. The tubs of M1 and M4 sit on the lift node vl, and their n+ rings are joined in metal over the loop's central channel.
     - ``tests/test_patterns.py::test_loop_2x2_is_balanced`` (centroid difference zero in both senses for every loop pattern), and LVS in ``signoff run signoff/divider.toml`` and in ``signoff run signoff/hmean.toml``.

Review of the filter's schematic
--------------------------------

A fresh reviewer was given the filter's locked specification, its configuration, the plan and the filter's design note, and searched the schematic for failures at the five corners, with short ngspice runs through signoff in a scratch copy. The findings stand as found. U1 and U3 were met by the cascode rails and the start-up kick (next section), and U2 stays open under hmean:spec:settling in signoff/pending.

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
     - Done with the cascode rails. MC2 and MC3 of the reciprocal cores draw from vc, the source of the native follower MQC on gq, and MC2, MC3 and MF of the fourth divider from a rail of their own, the source of the native follower MH on y2, which CY decouples. The cascodes of the y2 and cb4 feeds (MPOA, MPOB) were removed. After extraction CP got a third unit and CPC a second in both PMOS feeds.
     - ``signoff run signoff/hmean.toml``, psr bench (row ripple): 0.60 to 0.96 % after extraction, and 0.38 to 0.47 % on the schematic against 2.00 to 3.55 % before the rails (filter's note, Cascode rails and start-up kick, Supply rejection after extraction).
   * - U2
     - The settling row fails at every corner (11.5 to 13.7 us), and by more (14.9 to 17.6 us) once the tub junctions, which the schematic lacks, are added to the step deck.
     - high
     - Not fixed. Re-damping node b4 (attempt 1) and eight units per loop device (attempt 3, extracted) are among the four attempts in the filter's note (Settling), and none is kept in the schematic.
     - ``hmean:spec:settling`` in signoff/pending, open: the step bench of ``signoff run signoff/hmean.toml`` reads 9.9 to 19.6 us on the extracted netlist, which carries the tub capacitance.
   * - U3
     - Start-up took 119 to 162 us only because the bench's fixed ibias source charged the pin in the operating point at t = 0. With ibias ramping with vdd it takes 285 to 412 us against 300 us.
     - high
     - The startup bench ramps ibias with vdd. A start-up kick on cb was added (CK lifts node kick while vdd ramps, MKU pulls cb up from vdd, and MKR, gated from vn, holds kick at vss once the replica is up), and gq lost one CQ unit, which gave 128 to 152 us on the schematic.
     - ``signoff run signoff/hmean.toml``, startup bench (row startup): 141.0 to 162.5 us after extraction against 300 us, met. The ramp of ibias is held by ``tests/test_benches.py::test_hmean_startup``.
   * - U4
     - The Ir copies are not cascoded, against rule R2: the PMOS copies see 0.32 to 0.96 V against a diode VSG of 1.14 to 1.37 V, and the copy into b4 reads -1.44 % against its diode at ss_hot with 0.32 V across it.
     - medium
     - Not done yet. A cascode needs vq headroom that the hot corners lack.
     - ``signoff run signoff/hmean.toml``, dc bench (row error): -1.71 to +1.73 % after extraction. The 50 mV match of R2 stays open, with no pending row.
   * - U5
     - The reciprocal output cascodes keep 0.062 V at ff_hot with x = 5 nA and leave saturation.
     - medium
     - Both: MC4 is five 0.7/0.9 natives in series, so its source sits lower under vn, and vr4, vl4 and c4 rise by about 0.2 V (MA of three 0.5/20 units, MBD of two, MF of eight units), with the quiet rail's diodes in strong inversion so that vq rises with them at the hot corners (the filter's note, Sum headroom).
     - ``signoff run signoff/hmean.toml``, headroom bench (project row sum_headroom, at least 0.2 V over the 27 dc points): 0.228 V at worst (ff_hot) after extraction. The bench's least-of and missing-node cases are in ``tests/test_benches.py`` (``test_headroom_takes_the_least_of_every_core``, ``test_headroom_just_past_the_row``, ``test_headroom_missing_node_fails``).
   * - U6
     - With the tub junctions added, the startup deck stops with a time step too small, because the ideal x sinks pull the x pins to -0.49 V at t = 0 and forward-bias the tubs.
     - low
     - The startup bench carries no tub junctions. A deck that adds them needs x sinks that stop at 0 V.
     - The startup bench in ``signoff run signoff/hmean.toml`` carries no tub diodes, held by ``tests/test_benches.py::test_hmean_diodes_in_static_decks``. A startup deck with tub junctions and x sinks that stop at 0 V is open, and no pending row holds it.
   * - U7
     - With unequal inputs the mismatch is 2.94 % over 200 samples at x = (5, 100, 100) nA, against 2.23 % at 30 nA, and no row checks it.
     - low
     - Stated in the filter's note. The locked limits now hold the row mismatch_skew (3 % over 30 samples at x = 5, 100 and 100 nA).
     - ``signoff run signoff/hmean.toml``, mc bench (row mismatch_skew), whose point is checked by ``tests/test_benches.py::test_hmean_mc_points_once`` and ``tests/test_benches.py::test_hmean_mc_ratios_by_hand``. The 30 fixed seeds read 2.68 % after extraction, but fresh draws of 200 seeds read 3.056 % (1001 to 1200) and 3.255 % (241201 to 241400) with ``python -m zamtranslinear.freshmc``, so the row was open as ``plan:hmean-mismatch-skew-fresh`` in signoff/pending. With the copies and reciprocal loops of the speed work the fixed seeds read 2.53 % and 200 fresh seeds (1001 to 1200) 2.58 %, and seeds 241201 to 241400 2.37 %, so the pending row is gone (the filter's note, Sigma budget).
   * - U8
     - A step of all inputs from 5 to 100 nA takes the output near zero for 1.5 us and then to 202 nA, settling in 15.4 us (31.8 us down).
     - low
     - Stated in the filter's note, for the datasheet.
     - Open: no bench steps the inputs over the full range, and the datasheet does not print the case yet (filter's note, Open points).
   * - U9
     - The supply current rises with S to 1.23 to 1.25 uA at x = 5 nA, against 0.90 uA at the bias row's 30 nA point.
     - low
     - Stated in the filter's note, for the datasheet.
     - Open: the bias bench reads the 30 nA point only (0.894 to 0.904 uA after extraction), and the datasheet does not print the 5 nA figure yet (filter's note, Open points).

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
     - ``hmean:spec:settling`` in signoff/pending, open: 9.9 to 19.6 us after extraction in ``signoff run signoff/hmean.toml``.
   * - V2
     - The gq feed MGO keeps 0.225 V of source-drain voltage at ss_cold and 3.0 V, about 0.125 V at the trough of the psr bench's sine, which is 45 mV above 4·UT. gq now sets both vq and vc.
     - medium
     - Not changed. The psr row holds at ss_cold with 1.04 % after extraction. Lowering gq at ss_cold (wider MG1 to MG3) would need R2 rechecked for the PMOS copies on vq.
     - ``signoff run signoff/hmean.toml``: the ripple row holds (0.96 % at ss_cold after extraction), and so does the startup row. MGO's own headroom has no row and is open (gq 0.225 V under vdd at ss_cold in the note's operating-point table).
   * - V3
     - MPOA and MPOB have no cascode and keep 0.583 and 0.837 V against 1.144 V on their diode at ss_cold, so MPOA carries 29.09 nA against 29.87 nA in the cascoded lift feed (-2.6 %), against a literal reading of rule R2.
     - low
     - Kept. y2 and cb4 are decoupled bias nodes, not Ir copies, and y2 moves by about 1.5 mV, which the lift cancels. The filter's note says that R2 covers the Ir copies.
     - ``signoff run signoff/hmean.toml``, dc bench (row error): -1.71 to +1.73 % after extraction.
   * - V4
     - With ibias present and vdd at 0 V, MKU holds the ibias pin at 1 to 8 mV and the 30 nA flows into the vdd pin.
     - low
     - Written in the filter's ports table: ibias should not be driven while vdd is down. Start-up after such a case took 136 to 145 us.
     - Open: no bench drives ibias while vdd is down. The ports table of the filter's note gives the rule.
   * - V5
     - With vdd up and no ibias, the kick lifts cb to 1.26 V and vn to 0.79 V, and the output reads 0.9 nA at 290 us while the charge bleeds away. Once ibias arrives the output settles in 133 to 148 us.
     - low
     - Written in the filter's note, for the datasheet.
     - Open: the startup bench always ramps ibias with vdd, so no bench runs without ibias. The filter's note records the case.
   * - V6
     - The reciprocal output cascode MC4 keeps 0.013 V at ff_hot with x = (100, 5, 5) nA and leaves saturation, while M4 keeps 0.51 V and the error is -0.05 %.
     - low
     - Fixed with U5: the worst point is this one, the core with x = 100 nA while the others take 5 nA.
     - As U5: the headroom bench reads every core at every point of the dc grid.
   * - V7
     - With a fresh seed the mismatch reads 2.64 % (2.14 % with another), above the plan's 2.5 % aim and under the 3 % row.
     - low
     - None. The scatter of a 30-sample estimate is about 13 %.
     - ``signoff run signoff/hmean.toml``, mc bench (rows mismatch, mismatch_low and mismatch_high): 2.47 to 2.48 % over 30 samples after extraction (2.51 % and 2.41 % in the two runs before).

Review of the plan for speed, floorplan and the second release
--------------------------------------------------------------

After the filter's first layout the plan gained its second part: the speed levers of the fourth divider, a floorplan in two dimensions, the release steps and the second release (log and antilog cells, geometric-mean filter, smoothing low-pass). A fresh reviewer read those sections with the requirements and searched them for failures in operation, at limits and against the budgets, with short schematic runs where a case was cheap to confirm. The findings are recorded in *Design review of the first-release plan*, section "Review of the plan for speed, floorplan and the second release", and the plan was corrected as each fix says. Nothing of the second release is built yet, so every row is open. W3 is held by the filter's settling row and the others by plan: rows in signoff/pending.

.. list-table:: Findings of the review of the plan for speed, floorplan and the second release
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With an xhigh_po resistor the low-pass cannot hold cutoff and settling together, and ngspice hides it. The kit gives the xhigh_po body tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6, so R is about 1.18 times nominal at -40 C and 0.87 at 85 C, not the +12 % and -7 % first assumed. With the sheet corners R spreads 1.84:1 from ss_cold to ff_hot, while the cutoff and settling rows leave 78 to 150 kHz (1.92:1), and a low-pass centred at 100 kHz reads 73.6 kHz at ss_cold and settles in 9.95 us. ngspice applies neither coefficient to the kit's expression body (a 0.35/40 segment reads 294.8 kOhm at -40, 27 and 85 C), so signoff's benches would pass it. res_high_po follows its +0.05 %/K in ngspice.
     - high
     - I0 of the low-pass comes from res_high_po (+0.05 %/K, applied by ngspice), or from xhigh_po compensated in series by a resistor of opposite coefficient and checked at the crossings with every xhigh_po scaled. A figure that depends on the absolute value of an xhigh_po over temperature is run outside CI with R scaled by the kit's coefficients. The MOS capacitor's node stays above 0.9 V, where a 20/15 unit holds 0.86 pF within 1 % at every corner.
     - Open, held by ``plan:gmc_lowpass`` in signoff/pending until signoff/lowpass.toml exists. Then the ac bench (row cutoff, 75 to 150 kHz) and the step bench (row settling, 10 us) of signoff/lowpass.limits.toml at the five corners in ``signoff run signoff/lowpass.toml``, and a crossing run outside CI with every xhigh_po scaled (``python -m zamtranslinear.crossings``).
   * - W2
     - The log cell as first planned takes its input as I1, a current into node b, while the x pins of the geometric-mean filter sink current. Each log cell would then need a PMOS copy of x on vq in the signal path, the mirror that T1 ruled out for sigma and settling and that R3 tied to ripple. Sized for its share of sigma it has a time constant near 1 us at 30 nA, about 4.6 us of the 10 us budget before the loop and the antilog (reasoned).
     - high
     - x enters the log cell at node c as I3 and is sunk there, as in3 of the reciprocal dividers is. Iz (about 150 to 300 nA) is made from the 30 nA bias at node b and a size ratio in the loop, and the replica is an NMOS sink at node a, so L = (nUT/R1)·ln(Iz/x) stays positive over 5 to 100 nA. The antilog takes R2 on the side of its loop that makes its output decay, and no signal path holds a PMOS device.
     - Open, held by ``plan:log_cell`` and ``plan:geometric_mean3`` in signoff/pending until signoff/geomean.toml exists. Then the log bench (row log_conformity of signoff/geomean.limits.toml) at the five corners and the geometric-mean filter's dc and step benches (rows error and settling) in ``signoff run signoff/geomean.toml``.
   * - W3
     - The first speed lever starts from a loop that is already slower than the 9 us target. Attempt 4 of the filter's note settled in 9.41 us at ss_cold with RD flat in temperature, and RD's coefficient added up to 3 us to the cold edges at the crossings. Six-unit reciprocal loops would stretch S from 3.4 to 5.8 us to about 5 to 9 us. With four-unit reciprocal loops, attempt 4's fourth loop (2.05 %) and copies at 0.6 %, the budget is 2.53 % at 28 %·um and 2.67 % at 29.6 %·um, above the 2.5 % aim (reasoned). With 0.32 V across the copy into b4 at ss, 85 C, six 1.5/20 units in series read -4.6 %, six 3/20 units -0.9 % and the three 1.5/20 units as built -1.5 % (simulated).
     - medium
     - The plan keeps four-unit reciprocal loops and adds copy area as width. Every settling figure counts RD's temperature coefficient, through a resistor that ngspice models in temperature or a crossing run with RD scaled. The target is every edge within 9 us at the five corners and within 10 us at every crossing with RD scaled, with sigma near the 2.5 % aim over 200 fresh-seed samples. The feed-forward lever is tried before any out-of-reach claim, and the bound t·sigma²·I includes RD's coefficient.
     - ``hmean:spec:settling`` in signoff/pending, out of reach within the bias row by the bound and attempts 5 to 9 of the filter's note (Settling). Copy area went into length at the same W/L (six 2/20 PMOS units, eight 1/20 NMOS units), because 3 um PMOS units broke LU.3 in the copy array. The reciprocal loops went to six units after all, because with four the skewed mismatch row read 3.35 % on the fixed seeds (attempt 8). The step bench of ``signoff run signoff/hmean.toml`` at the five corners, the crossing step run with RD scaled (``python -m zamtranslinear.crossings --block hmean step``, outside CI) and the mc rows over 200 fresh-seed samples (``python -m zamtranslinear.freshmc``) are in the note.
   * - W4
     - Resistor mismatch nearly fills the geometric-mean sigma row. The kit gives xhigh_po 4.64 %·um/sqrt(W·L) for each instance, 1.24 % for a 0.35/40 segment. With R1 of 19 segments (5.6 MOhm) and R2 = R1/3 the ratio term is 0.52 % times ln(Iz/G), 1.7 % where that logarithm is about 3, and with a loop and copy budget like the harmonic-mean filter's 2.43 % the total is about 3.0 % (reasoned).
     - medium
     - The budget of G carries a resistor line with the chosen segment width and unit count. The segments are wider, so the resistor body is about 3,900 um² for a 0.8 % term, and it goes into the area table.
     - Open, held by ``plan:geometric_mean3`` in signoff/pending until signoff/geomean.toml exists. Then the mc bench (rows mismatch, mismatch_low, mismatch_high and mismatch_skew of signoff/geomean.limits.toml) in ``signoff run signoff/geomean.toml``, with the budget table held against it.
   * - W5
     - The double_width fault cannot fail the log and antilog cells' own rows. A log-cell loop device at twice its W adds (nUT/R1)·ln 2 to L at every input, and one in the antilog scales its output by 2 or one half. The conformity rows fit an offset and a scale freely, so they absorb it (reasoned).
     - medium
     - The double_width fault is planted in one log cell inside geometric_mean3 and caught by the filter's error row in the shared configuration, where G moves by 2^(1/3) (26 %). The conformity rows stay as the cells' shape rows.
     - Open, held by ``plan:geometric_mean3-fault-double_width`` in signoff/pending until signoff/geomean.toml exists. Then the double_width fault of that configuration, which must fail spec:error in ``signoff run signoff/geomean.toml``.

Review of the fourth divider's speed work and the sum headroom
--------------------------------------------------------------

The speed work changed the filter's quiet rail, the fourth divider's reference and the reciprocal output cascodes (the filter's note, Circuit, Sigma budget and Sum headroom). A fresh reviewer was given the plan, the locked specification and the schematic alone, and searched at schematic level in ngspice, with a bench of its own and the kit's models, for failures at start-up, in the headroom of the PMOS feeds at ss_cold, in operating-point convergence under mismatch, in supply rejection and in the output error. It worked on the schematic with four-unit reciprocal loops (attempt 8) and reran the step bench, the dc grid and the cascode headroom on the six-unit loops built. Its bench has no tub diodes and no extraction.

.. list-table:: Findings of the review of the speed work and the sum headroom
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Settling misses even on the schematic: 7 of 20 edges above 10 us with four-unit reciprocal loops (worst 13.2 us at ff_hot), 16 of 20 with six (worst 13.9 us). RD of 8 or 3 segments and CG of 3 or 10 units moved no edge below the row at tt and ff_hot.
     - high
     - None within the bias row: the bound and attempts 5 to 9 in the filter's note (Settling) show the row out of reach with this architecture, and the six-unit reciprocal loops stay because the skewed mismatch row needs them.
     - ``hmean:spec:settling`` in signoff/pending, with the step bench of ``signoff run signoff/hmean.toml`` (10.7 to 18.4 us) and the crossing step run with RD scaled (15.5 to 18.6 us) in the note.
   * - X2
     - The fourth divider's output cascode MC4 sits in triode with out at 1.5 V, because its gate vr4 rose with the lift: 0.061 V at tt, 0.014 V at ff_hot and 0.009 V at ss_hot at x = 5 nA. The output current moves 0.13 % per 50 mV of output there instead of 0.01 %, and MC4 saturates from about 1.55 to 1.6 V. The error holds, because M4 keeps 0.63 to 0.66 V.
     - medium
     - Not fixed. Gating MC4 from in2 of the fourth divider gives it 0.33 V at ss_hot with out at 1.5 V, but leaves M4 0.22 V at 100 nA and moves the error at x = 100 nA from -0.5 to -3.0 % (schematic, ss_hot); a stack of natives there reads -9 %. A gate of its own just above vl4 is the fix the plan names.
     - Open, named in the filter's note (Open points). The compliance row (at most 1.5 V, within 1 % of the output current) reads 1.31 V at ss_hot after extraction.
   * - X3
     - Operating-point convergence under mismatch is marginal: 2 of 100 seeds at tt fell back to true gmin stepping on the schematic, with singular-matrix warnings at the damping nodes. With gmin stepping off, as the mc decks run, source stepping converged on 30 of 30 seeds. In attempt 6's extracted deck one sample (seed 3) found a non-physical state after source stepping failed.
     - low
     - None in the design built: its 30 signoff samples and 400 fresh samples all converged (the filter's note, The mc check). A sample whose op lands on a non-physical state is read by signoff as an outlier, not a void; that stays a known weakness of the mc bench.
     - ``signoff run signoff/hmean.toml``, mc bench, and ``python -m zamtranslinear.freshmc``, which voids a seed with an ngspice error or a missing figure.
   * - X4
     - The PMOS Ir copies have no cascode, and their source-drain voltage differs from the diode's by up to 0.85 V (copy into b4, ss_cold). The copies read -0.02 to -0.42 % into b1 and -0.22 to -0.70 % into b4, and the difference goes into H.
     - low
     - Kept as R2 left it: the stack is in strong inversion, so the difference moves its current by under 1 %, and a cascode has no room under vq at ss_cold (0.437 V for the copy into b4).
     - ``signoff run signoff/hmean.toml``, dc bench (row error, -0.66 to +3.41 %) and supply bench (row supply_shift, 0.007 %).
   * - X5
     - The cascode rail vc of the reciprocal cores and the rail vc of the fourth divider are separate nets, but the reviewer found both MQC (gate gq) and MH (gate y2) able to drive a vc at 2.2 to 2.6 V, with the split between them moving under mismatch.
     - low
     - No change: in the schematic MQC drives the top-level vc of the reciprocal cores and MH the fourth divider's own vc (a net inside Xf, not on its ports), so each rail has one follower; the finding reads the two as one net. Neither rail's current reaches H.
     - LVS of ``signoff run signoff/hmean.toml`` (the two rails are distinct nets), and the ripple row (0.26 to 1.34 %).
   * - X6
     - The bias row has little margin: 0.952 to 0.970 uA against 1 uA, crossings included.
     - low
     - None now; any new branch must be paid for from the copies or the lift feed (the filter's note, The bound).
     - ``signoff run signoff/hmean.toml``, bias bench (row bias, 0.953 to 0.967 uA).

Findings of the floorplan work
------------------------------

The floorplan in rows changed the layout of both blocks' assembly routine, not the circuit, so no fresh review of the plan was run. These are the failures that the floorplan work itself found, by whole and partial signoff runs and by signoff's psr deck rerun on extracted netlists of each draft (the filter's note, Layout and Area).

.. list-table:: Findings of the floorplan work
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Pins of a lower row that climb in met4 straight over the cells above them couple the filter's output to vdd and vq (0.76 fF and 4.9 fF where out crossed the bias array) and the lower row's vdd to the NCOPY gate and the loops above: ripple 8.2 to 9.4 % against 2 % (arrangement 7).
     - high
     - The lower rows' signal pins reach a channel right of all cells in met3 levels above their rows, so that no wire crosses a cell.
     - ``signoff run signoff/hmean.toml`` (row ripple); ``test_filter_lower_row_wires_cross_no_cell_above`` in tests/test_assembly.py.
   * - F2
     - In the channel, a level runs beside its neighbours along the whole row: the out and vdd levels side by side gave 34 fF and 145 % of ripple; with out shielded, the vdd level crossing out's track still gave 0.34 fF and 3.10 %, and the unshielded current nets 2.75 %.
     - high
     - The ports and the nets that a recipe names (the filter: c4, a4, b4, ib1 to ib3) run between vss shield levels and shield tracks, and a lower row takes vdd and vss from the guard ring above its first cell, left of every level, instead of from the channel: 1.35 % at ss_hot on the psr deck.
     - ``signoff run signoff/hmean.toml`` (row ripple); ``test_channel_puts_the_shielded_nets_between_shields`` and ``test_filter_out_track_lies_between_its_shields``.
   * - F3
     - A cell that is itself assembled in rows carries met4 of its own, and a pin of a row below it that climbs in met4 over it shorts to that met4 (arrangement 9: LVS merged vn and the fourth divider's vr).
     - high
     - Removed with F1: no wire of a parent crosses a subcell, so a subcell's own met4 and channel stay inside its box.
     - ``test_filter_lower_row_wires_cross_no_cell_above``; arrangement 9 was not rebuilt with the channel.
   * - F4
     - The met3 pad of a via stack from li to met4 is 0.176 um², under met3.6 (0.24 um²).
     - low
     - The supply climb paints a 0.6 um met3 square at each stack.
     - Magic's full rules in ``signoff run signoff/hmean.toml``.
   * - F5
     - A lower row's first cell needs a guard ring of the cell above over its supply pins; the divider with the core under the bias cell has none (the bias cell's first ring is narrower than the core and stands left of the core's pins).
     - low
     - The routine refuses such a floorplan with a RoutingError rather than leave the row unfed.
     - ``test_lower_supply_pins_need_a_ring_above``.
   * - F6
     - With the layout in two rows, fresh seed 1161 of 200 (seeds 1001 to 1200, extracted tt deck) read a ratio of -0.52 at x = 5 nA: the op, started from the default guess, landed on a state with the quiet rail vq at 1.23 V, gq at 1.21 V and the x pins 0.04 V below ground. A ramp of vdd and ibias from 0 V with the same seed and inputs reaches vq = 2.28 V and a ratio of 1.034 (signoff's startup deck with the seed and the inputs changed by hand). This is finding X3 again: the design built in one row had not shown such a seed in 430 samples.
     - medium
     - The filter's mc deck sets ``.nodeset v(xdut.vq)=2.2``, so Newton starts from the powered rail; with it the seed reads 1.034, as the ramp does. The startup bench keeps checking that power-up reaches that state. The bench still cannot tell a state that power-up does reach from an outlier, if such a sample exists.
     - ``test_hmean_mc_points_once`` in tests/test_benches.py (the nodeset line); the fresh draw in the filter's note, The mc check.

The psr benches were judged over the whole input range after a reported miss; the finding is kept here, and the attempts at a mend are in the divider's note (Supply rejection over the input range).

.. list-table:: Finding of the supply-rejection work
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Psr benches ran 30 nA only; at 5/5 nA the divider read 11.2 to 13.6 %, the filter 2.9 to 11.2 % at 5, 5, 5 nA.
     - high
     - Both blocks draw from a low-passed rail: divider vq (0.91 % worst), filter vs (0.50 % worst); the filter's mc bench became a transient.
     - Ripple rows at five points and corners.

The mismatch rows were judged at -40 C after a reported miss; the attempts are in the divider's note (Mismatch at -40 C) and in the filter's records (Filter skewed mismatch at -40 C, attempts 1 to 4).

.. list-table:: Findings of the mismatch work at -40 C
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Mismatch rows ran at tt only; the divider reads 3.21 % at ss_cold and ff_cold.
     - medium
     - Cold rows added; out of reach while settling holds (t·σ² near 87 us·%²).
     - Cold mismatch rows; fresh draws (divider's note).
   * - M2
     - Filter's skewed point at -40 C: 3.08 and 3.09 % over 200 samples; 30 fixed seeds pass.
     - medium
     - 200-sample row added; out of reach: loop gate slows settling over a tenth, mismatch-free copies leave 2.79 %.
     - mismatch_skew_cold; attempts 1 to 4.

Review of the divider's supply low-pass
---------------------------------------

A fresh reviewer was given the divider's locked specification, the plan, the earlier review findings, the schematic and a description of the change (the core and the bias cell on a rail vq behind three triode PMOS devices and 4.6 pF, with every guard ring's n-well on vq), and searched it with throwaway ngspice decks of the schematic beside a copy wired straight to vdd. It found no row that fails at schematic level. Start-up from ramps of 1 and 100 us, supply steps of 0.3 V, settling, dc error at 25 points, noise and leakage were checked with no failure. The extracted layout, Monte Carlo and the layout's latch-up behaviour were not in its runs.

.. list-table:: Findings of the review of the divider's supply low-pass
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - vq has little spare current: at ss_hot with 100/100 nA, an extra 210 nA drawn from vq moves the error by 1 % and 250 nA stops the divider (340 nA at ss_cold). Substrate current that the n-well rings collect from a neighbour loads vq.
     - medium
     - Not fixed. Within the block nothing draws from vq but the divider itself; the release notes and the divider's note say that vq is not to be loaded and that an injecting neighbour needs a guard ring of its own on vdd.
     - The reviewer's dc sweep of a sink on vq; no bench of ours.
   * - N2
     - In a 5 us dip of vdd to 1.5 V, vq stays above vdd and forward-biases RQA's drain junction by up to 0.76 V, 0.67 uA at its peak (ff_hot, 5/5 nA).
     - low
     - Not fixed: the current is below a microampere, limited by RQ, and the output recovers faster than on vdd (0 to 21 us against 9 to 51 us).
     - The reviewer's dip transient at five corners.
   * - N3
     - The schematic's comment gave RQ as 1.5 to 2.9 MΩ, against 1.23 to 3.26 MΩ measured; the plan still puts the guard rings' n-wells on vdd.
     - low
     - The comment gives 1.2 to 3.3 MΩ. The plan is not the project's to edit; the divider's note gives the rings on vq.
     - Read.
   * - N4
     - vq moves by 1.04 to 1.34 times vdd at 1 kHz, because the triode resistance falls as vdd rises.
     - low
     - None needed: the supply shift reads 0.0010 to 0.0014 % after extraction against 1 %.
     - supply_shift row in ``signoff run signoff/divider.toml``.
   * - N5
     - CQ adds 1,600 um² of gate to a block already 3.6 times its 5,000 um² stretch row.
     - low
     - Accepted: the area floor rises to 6,086 um², above the row, which the pending list and the release notes give.
     - Area row (stretch) in ``signoff run signoff/divider.toml``.

A fresh reviewer, given the requirements, the plan and the change, reviewed the filter's supply low-pass and its transient mc bench with throwaway decks built from signoff's extracted sample decks and nominal decks at four corners (start-up variants, brown-outs, supply ramps, longer holds, the tub diodes added, the rail shorted, the op method of the earlier bench). It ran no fresh-seed draw, no schematic deck and no noise analysis. The reviewer's labels R1 to R7 are Y1 to Y7 here.

.. list-table:: Findings of the review of the filter's supply low-pass
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - With a 1/20 RQ, mismatch_skew_cold_30 read 3.64 % (ss_cold) and 3.65 % (ff_cold) on signoff's fixed seeds, and mismatch_skew 2.87 % at tt, against 2.38, 2.54 and 1.92 % before. Shorting vs to vdd in the same decks moves each sample by 0.05 % or less: the 17 new devices reorder the mismatch draws.
     - high
     - Not a change of the circuit's spread: the fixed seeds draw anew with every change of the extracted device list (with RQ of 2/20 they read 2.59 and 2.60 % at -40 C and 2.04 % at tt). The fresh draw of 200 seeds (1001 to 1200) is the measure: 2.99 % at ss_cold and 3.00 % at ff_cold at the skewed point.
     - The fresh draws in the filter's note, The mc check; row mismatch_skew_cold in ``signoff run signoff/hmean.toml``.
   * - Y2
     - At x = 5, 5, 5 nA the filter draws 1.25 to 1.29 uA and a 1/20 RQ dropped 0.47 V at tt, 0.38 V at ss_cold and 0.63 V at ss_hot; at ss_hot vq fell from 2.285 to 2.186 V, and a 0.5 V/ms ramp of vdd down moved the output at 5 nA by up to 1.07 %.
     - low
     - RQ is 2/20: the drop is 0.13 to 0.28 V at 5 nA (schematic ops), gq's feed keeps 0.24 V and y2's 0.17 V at ss_cold, and the ripple reads 0.50 % at worst. The note gives the drop at 5 nA.
     - The filter's note, Operating points; supply_shift row (0.0075 % at worst).
   * - Y3
     - The mc transient with the tub diodes added stops with "timestep too small" (at 94 us at tt, 11 to 13 us at ss_cold), while the inputs, ramped with vdd, pull x1 to -0.68 V (tt) and -1.04 V (ss_cold).
     - low
     - The bench's comment and the note say that the run fails with the diodes and why; by dc op at tt the diodes move the ratios by 0.016 % at most. The release notes say that inputs drawn while vdd is down pull the x pins below vss.
     - ``test_hmean_diodes_in_static_decks`` (mc.sp among the transients); the note, The mc check.
   * - Y4
     - The area grows from 156,632 to 201,001 um², because the low-pass cell ends the top row and widens the whole box.
     - low
     - Accepted: the floor, 26,122 um², now lies above the stretch row, which stays listed.
     - Area row (stretch); signoff/pending.
   * - Y5
     - In ``feed_lower_rows`` the new ``ring`` argument was overwritten by the ring rectangle inside the loop, so a second lower row would look for a pin named by a rectangle.
     - low
     - The rectangle has a name of its own (``band``).
     - ``test_filter_in_three_rows_feeds_each_lower_row_from_the_rings_net`` in tests/test_assembly.py.
   * - Y6
     - The unfiltered vdd riser of the low-pass now runs beside the shielded channel: 0.12 to 0.14 fF from it to b4, vn, a4, vf, c4, ib1 to ib3 and ibias each.
     - low
     - Accepted: the ripple row reads 0.50 % at worst with it.
     - Ripple row.
   * - Y7
     - When vdd falls in 1 us, vs stays 0.94 to 1.14 V above vdd for about 1 us and forward-biases RQ's drain junction (about 25 pC from CQ); a 20 us dip to 1 V takes the output to 126 to 203 nA and back within 1 % 117 to 129 us after vdd returns.
     - low
     - Accepted: the charge is bounded by CQ and nothing sustains it. The note's open points give the glitch.
     - The reviewer's dip transients at four corners.
