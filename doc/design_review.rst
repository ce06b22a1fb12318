Design review
=============

This table keeps the findings of the design review of the plan and the cases of its second review, with the test or run that covers each one in this repository. A row whose test or run does not exist yet names its key in ``signoff/pending``, where it stays until the covering part is built. The figures in the failing cases are quoted from the design review of the plan (its schematic-level ngspice runs) and from the second review (a reading of the plan), not from runs of this project.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - 1
     - Cells sized one at a time cannot share one replica bias, and a buffer with another load or tail swings from 0.11 V to 1.04 V.
     - high
     - One library unit (load, tail, unit current) in ``tcl/slice/unit.tcl``, and every cell built from whole units.
     - The swing and ``loop_error_pct`` rows, and ``tests/loop.test``. In the sign-off run of commit 00479a8 on the build machine the buffer's swing rows pass with VRFP and VRFN from ``mcml_bias_1``, at 0.433 V at tt and 0.464 V at ss.
     - ``mcml:spec:*_loop``, ``plan:test:loop``
   * - 2
     - A single-level replica overstates the swing of two-level cells, so an AND2 swings 0.321 V at tt with the replica 10 % low.
     - medium
     - A two-level replica, a bias swing error of at most 5 %, and swing taken over every input vector.
     - The ``bias_swing`` row, which passes in the sign-off run of commit 00479a8 on the build machine with the two-level replica 0.38 % from 0.40 V at tt and 2.38 % at ss, and the swing rows of the AND2, XOR2 and latch. In the same run the AND2's least swing over every input vector is 0.395 V at tt and 0.396 V at ss and its greatest 0.408 V, and the XOR2 swings 0.395 V at tt and 0.396 V at ss.
     - ``mcml:spec:dlat_*``
   * - 3
     - The latch wakes holding D rather than its stored state.
     - high
     - The latch is modelled as open while asleep. Case 2 of the second review asks for more.
     - The latch's logic and arcs checks, and the demonstrator's wake-up sequence.
     - ``plan:cell:mcml_dlat_1``, ``review:2.2``
   * - 4
     - A waking group pushes about 180 fC into VRFP and drives the swing above the ceiling for about 18 ns.
     - medium
     - One bias cell a sleep group, at most 64 unit load pairs a group, phase margin at both ends, and a group wake-up row.
     - The ``bias_group_wake``, ``bias_stability_small`` and ``bias_stability_large`` rows, measured by ``benches/bias.sp`` and ``benches/bias_loop.tcl`` with 64 buffers on wired bias nets. In the sign-off run of commit 00479a8 on the build machine the group wakes in 21.3 ns at tt and 26.6 ns at ss, and the phase margin is 49.8 and 58.9 degrees with one buffer and 76.1 and 80.3 degrees with the group. ``tests/hand.test`` checks the margin with one buffer against the overshoot of a step.
     - none
   * - 5
     - The sleep ratio is 4.3e-4 to 6.0e-4 at ff, 1.32 V and 125 °C.
     - medium
     - The limit of 1e-4 holds at tt and ss, and the loop's filter holds 5e-4 at ff_hot.
     - The sleep rows, and the ff_hot case of ``tests/limits.test``.
     - ``plan:test:limits``, ``plan:corner:ff_hot``
   * - 6
     - The swing ceiling would block the MCML-to-CMOS converter, whose output is rail to rail.
     - medium
     - Swing rows only for cells with MCML outputs.
     - The locked limits file, which has no swing row for ``m2c``, and the converter's logic check.
     - ``plan:cell:mcml_m2c_1``
   * - 7
     - The datasheet needs figures that no specification row measured.
     - medium
     - The stretch rows ``tail_ua``, ``sleep_na``, ``delay_ps`` and ``toggle_ghz``.
     - The datasheet writer ``tcl/char/write_datasheet.tcl``, which fails on a missing figure (``tests/views.test``), and ``doc/datasheets/mcml_buf_1.rst``.
     - none
   * - 8
     - Characterisation at 7 by 7 points did not fit its CI stage.
     - high
     - 5 by 5 tables, two ngspice sessions an arc (a probe of the fastest slew and the other points), 64 demonstrator vectors a corner, and stage times printed.
     - ``.ci/run`` prints the time of each stage, and ``doc/ci.rst`` keeps them for a named run against the budgets, with the cost of a point and the full library's count.
     - ``plan:budget:characterisation``
   * - 9
     - Rebuilding the loop's outputs would need the whole sweep in CI.
     - high
     - The layout source is committed, and ``make`` writes the CDL again from its parameters.
     - The ``[[rebuilt]]`` entries for the LEF and the CDL of ``mcml_buf_1``, which pass in the CI run of the first issue.
     - none

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification. Each concerns a part that is not built yet, so none was simulated, and each rule below is the description that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Pending key
   * - 2.1
     - An awake MCML-to-CMOS converter driven by a sleeping group sees both inputs near VSS, and its CMOS output is undefined.
     - high
     - Every MCML-to-CMOS converter is in the same sleep group, on the same SLEEPB, as the cell that drives it. The demonstrator's bench must show it with one group asleep.
     - ``review:2.1``
   * - 2.2
     - A latch fed by its own group wakes with no valid D, but the model wakes with a definite value, so feedback state such as a ring counter passes in simulation.
     - high
     - The latch's model holds its state unknown (X) from SLEEPB falling until CK is high with valid D. The datasheet says that feedback state needs a reset after wake-up.
     - ``review:2.2``
   * - 2.3
     - ``bias.wake_ns`` names no load. The 10 µA reference needs about 58 ns to raise 1.28 pF of tail gates by 0.45 V, against about 1 ns with one cell.
     - medium
     - ``bias.wake_ns`` is measured with a full group of 64 units on VRFN and VRFP, wiring included, and the cells' SLEEPB low. ``benches/bias.sp`` does so with 64 buffers, and the bias cell mirrors IREF up five times into VRFN so that the tail gates charge from 50 µA. In the sign-off run of commit 00479a8 on the build machine the wake-up takes 17.5 ns at tt and 23.2 ns at ss.
     - none
   * - 2.4
     - The IREF input can keep sinking 10 µA in deep sleep while ``bias.sleep_ratio`` counts only VDD current.
     - medium
     - The bias cell opens the IREF path in deep sleep, and its bench adds the IREF current to the sleep current. ``mcml_bias_1`` puts a SLEEPB-gated footer under its reference diode and that diode's mirror, and ``benches/bias.sp`` sources IREF from a PMOS mirror that stops when the footer opens. In the sign-off run of commit 00479a8 on the build machine the sleep ratio is 4.0e-6 at tt and 4.9e-5 at ss.
     - none
   * - 2.5
     - ``demo.errors`` can pass on ideal wires between cells and at any slow clock.
     - medium
     - ``demo.errors`` runs on the netlist extracted from the routed block, with wire resistance and coupling, at a clock no slower than the block's Liberty timing allows, and CI budgets that extraction.
     - ``review:2.5``

Review of the bias cell
-----------------------

A fault hunt against the plan's requirements covered the schematic of ``mcml_bias_1``, its benches and the way it sits in a row of its group, before the cell's layout was final. The failing cases below come from its schematic-level ngspice runs, except cases 3.2 and 3.7, which were found by reading the LEF. Each case names the test of ``tests/hand.test`` that now probes it on the extracted cell, or the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, or pending key
   * - 3.1
     - Device mismatch alone moves the replica swing by 8.7 % (one sigma) at tt, and 22 of 40 mismatch samples fall outside 5 %. The single 0.4/0.5 µm reference diode and its mirror give most of it.
     - high
     - Larger IREF diode, mirror and level shifters (see finding 25 under "Bias mismatch" below). The spread is not yet inside 5 %.
     - ``hand-bias-mismatch-tt``, listed as ``test:hand.test:hand-bias-mismatch-tt``
   * - 3.2
     - The bias cell's SLEEPB lies on the slices' SLEEPB track under the same name. A block that bridges every gap of a group's row shorts it to the group's SLEEPB, and light sleep becomes deep sleep, which no bench row notices.
     - high
     - The block's script must treat the bias cell's track piece as a net of its own and bridge by net name. The README states the rule.
     - ``review:3.2``
   * - 3.3
     - With the reference on a supply 10 % above VDD at ss, the PMOS of the IREF pass gate conducts in deep sleep, and the sleep ratio is 1.24e-4.
     - medium
     - The pass gate is replaced by a SLEEPB-gated footer under the reference diode and its mirror, so IREF has no path in deep sleep.
     - ``hand-bias-sleep-high-reference``, which gives 4.8e-5 in a run of ``tests/hand.test`` on commit 00479a8
   * - 3.4
     - The swing target follows the resistor corner and the supply apart from the process corner: +7.4 % with tt devices and worst resistors, −10.1 % with best resistors, −6.6 % with ss devices and typical resistors.
     - medium
     - A target that is a ratio of like resistors, or a loop gain high enough that no offset is needed. Not made yet.
     - ``hand-bias-swing-*``, listed as ``test:hand.test:hand-bias-swing-*`` where they fail
   * - 3.5
     - At ff_hot the deep-sleep ratio is 1.06e-3, mostly from eight VRFN-gated sinks whose drains are held at VDD.
     - medium
     - Footers under those sinks and a header on the reference resistor. Not made yet.
     - ``hand-bias-sleep-ff_hot``, listed as ``test:hand.test:hand-bias-sleep-ff_hot``
   * - 3.6
     - A bias cell put to sleep while its group is awake leaves both outputs of every cell falling towards VSS, which the models do not show.
     - medium
     - The bias cell sleeps only after its group and wakes no later. The README states the order, and the sleep driver must build it in.
     - ``review:3.6``
   * - 3.7
     - The LEFs of both cells carry ``NOWIREEXTENSIONATPIN``, a poly obstruction and no ``SHAPE ABUTMENT`` on the rails, against the slice template.
     - low
     - The LEF is rewritten after Magic writes it (``tcl/slice/lef.tcl``), with the rails' shape added and the statement and the poly obstruction dropped. The output straps are still obstructions that touch their pins.
     - ``tests/slice.test`` (``lef-*``), and ``review:3.7`` for the straps

Review of the two-level slice
-----------------------------

A fault hunt against the plan's requirements covered the circuit of ``mcml_and2_1`` and ``mcml_xor2_1`` (their levels, how they join the bias and sleep nets, their timing and their loading) before their layouts existed. The failing cases below come from its schematic-level ngspice runs with VRFN and VRFP from the extracted ``mcml_bias_1``, or from an ideal copy of its replica where a case says so. The AND2 then had its B_N device straight on Y. Each case names the fix made, and the run or test that covers it, or the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, or pending key
   * - 4.1
     - Device mismatch in the cell alone (the replica ideal and without mismatch) gives a swing sigma of about 50 mV. At tt 8 of 20 AND2 samples fall below 0.35 V and 2 rise above 0.50 V, and even the buffer goes over 0.50 V in 6 of 20. At ss 7 of 30 AND2 samples pass 0.50 V. The loads at the edge of saturation turn a few per cent of current mismatch into 10 to 15 % of swing.
     - high
     - A unit sized for mismatch (larger load and tail gate areas, the load kept linear at ss), chosen by the loop's library stage, and a mismatch row for every cell's swing. Not made yet.
     - ``hand-and2-mismatch-tt`` on the extracted AND2, listed as ``test:hand.test:hand-and2-mismatch-tt``, and ``review:4.1``
   * - 4.2
     - With the B_N device straight on Y, the AND2's common source steps by 70 mV with every B edge. 64 AND2 cells switching B together on the group's bias nets move VRFP by 21.7 mV at tt, and a quiet buffer of the group needs 2.7 ns to come back within 5 mV.
     - medium
     - The AND2's B_N current now passes an upper device held on (``MD``, gate on VDD), so every vector has two levels, as the replica has, and the common source no longer depends on B. A bias-bench case with a full group of the worst cell switching together, with a limit on VRFP's movement, is not written yet.
     - ``review:4.2``
   * - 4.3
     - The B arcs are slower than the A arcs (166.6 ps against 120.6 ps for the AND2 at tt), so a bench that toggles only A, as the buffer's does, reports a delay 28 % low and a toggle rate up to 26 % high.
     - medium
     - The benches time every edge of A and of B with the other input sensitising, start from the DC operating point and report the slowest edge and the lowest toggle rate. The Liberty files hold separate A and B arcs.
     - ``benches/and2.sp``, ``benches/xor2.sp`` and the arcs check
   * - 4.4
     - With the B_N device straight on Y, Y glitches by 171 mV when B rises with A low, and by 209 mV when A falls as B rises, because MID must discharge before the upper pair takes the current.
     - low
     - The held-on device of case 4.2 gives the B_N branch the same delay, and in the review's check of that fix the glitches fall to 59 and 101 mV at tt. A case of an AND2 driving the MCML-to-CMOS converter is not written, because the converter is not built.
     - ``review:4.4``
   * - 4.5
     - At ss the tail runs in its linear region in the two-level state (VDS 0.30 V against VDSAT 0.31 V) and the loads saturate at the low level in three of the AND2's four vectors, so Y has two low levels 57 mV apart.
     - medium
     - The held-on device of case 4.2 puts every vector on the same stack, so the low levels agree. A unit with more headroom at ss (a wider tail and a load kept linear) is the loop's to choose. Not made yet.
     - ``review:4.5``
   * - 4.6
     - The AND2's Y carries twice the pair drains of Y_N, and falls 23 % slower at tt.
     - low
     - Y and Y_N keep their own delay and slew tables in Liberty, and the bench and the datasheet take the slower output. The held-on device adds its drains to Y as well.
     - the Liberty files and ``benches/and2.sp``
   * - 4.7
     - An input's charge depends on the other input's state by up to 1.6 times (2.5 fF for A with B low against 4.1 fF with B high at tt).
     - low
     - The characteriser takes each pin's capacitance from the arcs in which the other input sensitises the cell, which is the heavier state, and the benches load each output in that state.
     - the Liberty files, ``benches/and2.sp`` and ``benches/xor2.sp``
   * - 4.8
     - When a cell and its drivers sleep together, the pairs turn off and the outputs stay near their last levels (0.93 V and −0.16 V for the AND2 at tt after 200 ns), not near VSS as the plan says.
     - low
     - The README calls the outputs of a sleeping group undefined and bases every sleep rule on SLEEPB. The models keep ``Y = f & SLEEPB``, which holds while the inputs stay at MCML levels.
     - README, section on pins

Chain timing
------------

The plan's review of the first four cells found that Liberty timed real chains optimistically, and its review of the changes that followed found that arcs from both pins alone would overshoot. Both findings are covered by the chain bench and the specification's ``sta_chain`` rows, and ``doc/studies/chain_timing.rst`` gives the models tried with their errors. The figures below come from the full ``signoff run signoff/mcml.toml`` of commit a676191 on the build machine on 23 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - 18
     - Liberty with arcs from the true pin only, at 50 % delay and 20 to 80 % slew thresholds, times chains of three extracted cells from −35.2 % to +57.9 % of the simulation at tt and from −33.9 % to +65.4 % at ss (the chain bench in the run above, on the Liberty of commit ba9a564).
     - high
     - The chain bench, and a characterisation model chosen by its result: an output threshold of 65 % of each output's swing, slew thresholds of 50 % and 90 %, and arcs from both pins of each pair.
     - The ``sta_chain_error_min`` and ``sta_chain_error_max`` rows, which pass in the run above at −3.26 % and 28.75 % at tt and −3.65 % and 28.17 % at ss. The kit's cells give +4.6 to +29.4 % at tt and +2.4 to +25.8 % at ss in the same bench. ``hand-chain-tt`` of ``tests/hand.test`` checks one edge of the bench against a deck of its own.
     - none
   * - 26
     - Arcs from both pins with the pair switching together would time the slow twin from its 50 % point, long after the pair has crossed.
     - high
     - The model was chosen by the chain bench. At a 65 % output threshold both pins of a pair are stamped near their crossing, so the twin's arc adds only the spread between the two arrivals (−3.3 to +28.7 % at tt, against −16.6 to +28.7 % from the true pin alone at the same thresholds).
     - The ``sta_chain`` rows, and the liberty, arcs and logic checks, which pass in the run above with the new model.
     - none

Bias mismatch
-------------

The plan's review found that the bias cell's own mismatch would fill the swing window before any unit is chosen. The figures below come from ``make mismatch SAMPLES=100`` of commit 00479a8 on the build machine on 23 December 2026, from the same script on the extracted netlist of commit 0814445, and from schematic simulations of the bias cell with the sizes changed one at a time (``tcl/mismatch`` on a scratch netlist written from ``bias_devices``, which is not kept in the repository), and from operating points of the extracted cell. The README's bias section gives the whole split by device group.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Pending key
   * - 25
     - The replica's swing spreads with a sigma of 10.5 % (41.9 mV) over 100 mismatch samples at tt, 7.15 % over the 20 seeds of ``hand-bias-mismatch-tt``, mostly from the single-finger IREF diode and mirror (22.4 and 23.8 mV) and the level shifters (18.1 mV).
     - high
     - The IREF diode and mirror grew to 0.67/1.0 µm and the shifters to two 0.67/0.5 µm fingers, which brings the sigma to 6.6 % over 100 samples (7.44 % over the 20 seeds). The target current still passes three mirror stages, one of them the VRFN diode at the unit tail's size (9.7 mV alone), so the 2 % goal is not met.
     - ``hand-bias-mismatch-tt`` and ``hand-bias-mismatch-sigma-tt`` of ``tests/hand.test``, and ``make mismatch``.
     - ``plan:bias:mismatch_sigma``, ``test:hand.test:hand-bias-mismatch-tt``
   * - 25.1
     - With the target sink's gate on the IREF diode (one mirror stage), and the shifters, their sinks and the amplifier enlarged, the sigma over 20 samples falls to 2.6 % in schematic simulations. But the target's drop then reads 6.4 % higher at ss than at tt, where the rppd sits at its worst-case corner and 125 °C, and the amplifier's offset adds to it (the swing read 17 % high at ss).
     - high
     - None yet. Such a target needs a reference current that follows the rppd, or a target that is centred between the resistor corners, and an amplifier that keeps its gain at ss.
     - None.
     - ``probe:bias_target_corner``
   * - 25.2
     - On the extracted cell at ss the amplifier's mirror output stands at VDS 0.195 V against a saturation voltage of 0.212 V, so its gain falls to about 10 and the replica sits 27 mV above the target. The ss swing row passes only because the mirror chain gives a target 4.3 % low, and any sizing that changes the chain's corner behaviour moves the ss swing by several per cent.
     - high
     - None yet. The amplifier's output stage needs its gain at VRFP near 0.2 V.
     - ``hand-bias-amplifier-saturation-ss`` of ``tests/hand.test``, and the ``bias_swing`` row at ss, which passes at 2.38 % in the run of 00479a8.
     - ``test:hand.test:hand-bias-amplifier-saturation-ss``

