Chain timing
============

A Liberty file must time whole paths, not only single arcs at their grid points. The chain bench (``benches/chain.sp`` and ``benches/chain_sta.tcl``) therefore simulates chains of three extracted cells of each kind in ngspice, times the same chains in OpenSTA from the corner's Liberty file, and compares the arrival of every single-ended output edge after the chain's drive as (STA − simulation) / simulation. Every output drives two inputs of its own kind. The specification's ``sta_chain_error_min`` and ``sta_chain_error_max`` rows bound the most optimistic and the most pessimistic edge from −5 % to 30 % at tt and ss. The README describes the bench.

All figures below come from the full ``signoff run signoff/mcml.toml`` of commit a676191 on the project's build machine on 23 December 2026, which ended with ``SIGNOFF OPEN``. Its chain bench wrote the transients in ``build/signoff/mcml/spec/chain``. The rows of the model table were timed on those transients by ``tclsh tcl/chain/compare.tcl``, which runs the bench's own reader and OpenSTA on other Liberty files, so every model was judged on the same simulation.

Kit cells in the same bench
---------------------------

The kit's ``sg13g2_buf_1``, ``sg13g2_and2_1`` and ``sg13g2_xor2_1`` run through the same bench, extracted by ``signoff`` as the slices are, and are timed from the kit's Liberty files (``sg13g2_stdcell_typ_1p20V_25C.lib`` at tt and ``sg13g2_stdcell_slow_1p08V_125C.lib`` at ss). They show what the method gives for a library that was characterised elsewhere, and every edge is pessimistic. The bench prints their extremes as ``kit_sta_error_min_pct`` and ``kit_sta_error_max_pct`` in every run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Chain
     - Error at tt
     - Error at ss
   * - ``kit_buf_a``
     - +4.6 to +13.9 %
     - +2.4 to +10.3 %
   * - ``kit_and2_a``
     - +8.9 to +13.0 %
     - +7.1 to +10.3 %
   * - ``kit_and2_b``
     - +9.0 to +14.3 %
     - +7.3 to +11.8 %
   * - ``kit_xor2_a``
     - +15.2 to +29.4 %
     - +12.7 to +25.8 %
   * - ``kit_xor2_b``
     - +7.7 to +20.1 %
     - +5.3 to +16.9 %
   * - all
     - +4.6 to +29.4 %
     - +2.4 to +25.8 %

Models tried
------------

Each model below is a Liberty file of the four cells at both corners. The first is the committed Liberty of commit ba9a564. The others were characterised on the build machine on 23 December 2026 by the characteriser of commit a676191 with the thresholds and arcs of the row, except the rows with scaled pin capacitance, whose A, A_N, B and B_N capacitances were multiplied in the text of the unscaled file with the same arcs and thresholds. Thresholds are shares of each pin's swing from its low level. Every model drives the characterisation with a straight ramp, so the ``[models] waveform`` of the configuration is unset.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - Arcs of a pair
     - Output threshold
     - Slew thresholds
     - Pin capacitance
     - tt
     - ss
     - Both rows
   * - true pin only
     - 50 %
     - 20 to 80 %
     - charge over swing
     - −35.2 to +57.9 %
     - −33.9 to +65.4 %
     - miss
   * - true pin only
     - 65 %
     - 50 to 90 %
     - charge over swing
     - −16.6 to +28.7 %
     - −19.2 to +28.2 %
     - miss
   * - true pin only
     - 65 %
     - 50 to 90 %
     - 0.85 times
     - −27.3 to +17.2 %
     - −29.7 to +16.9 %
     - miss
   * - both pins
     - 60 %
     - 50 to 90 %
     - charge over swing
     - −6.8 to +20.6 %
     - −7.0 to +23.6 %
     - miss
   * - both pins (chosen)
     - 65 %
     - 50 to 90 %
     - charge over swing
     - −3.3 to +28.7 %
     - −3.6 to +28.2 %
     - hold
   * - both pins
     - 70 %
     - 50 to 90 %
     - charge over swing
     - −1.3 to +36.6 %
     - −1.9 to +36.5 %
     - miss
   * - both pins
     - 65 %
     - 50 to 90 %
     - 0.9 times
     - −11.3 to +21.1 %
     - −11.5 to +20.6 %
     - miss
   * - both pins
     - 65 %
     - 50 to 90 %
     - 1.1 times
     - +2.4 to +37.7 %
     - +1.1 to +35.8 %
     - miss

The input threshold is 50 % in every model. Under the first model the falling pin of a pair is stamped at its 50 % point long after the pair has crossed, so OpenSTA times the next stage from the wrong moment, and a stage's output can even be simulated to switch before its true input reaches 50 %. An output threshold of 65 % stamps both outputs of a pair near their crossing. The slews from 50 % to 90 % of a rising and a falling output of the second buffer stage at tt are 118 and 154 to 161 ps, where their slews from 20 % to 80 % are 128 and 327 to 366 ps, so the table of the true pin is read at a slew that fits both pins. With arcs from the true pin only, the XOR2 and the AND2 are still optimistic by up to 19 %, because the twin of a pair can arrive later than the true pin. The arcs from the twin give OpenSTA the later of the two arrivals. The output threshold and the pin capacitance each move every edge together, so they shift the range without narrowing it.

The chosen model
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Chain
     - Error at tt
     - Error at ss
   * - ``buf_a``
     - +8.8 to +28.3 %
     - +12.2 to +24.8 %
   * - ``and2_a``
     - +5.0 to +28.7 %
     - +2.8 to +28.2 %
   * - ``and2_b``
     - −2.3 to +7.6 %
     - −3.6 to +6.6 %
   * - ``xor2_a``
     - −3.3 to +22.7 %
     - −3.6 to +22.5 %
   * - ``xor2_b``
     - −2.1 to +6.5 %
     - −2.9 to +7.8 %

In the same run the bench printed ``sta_error_min_pct`` −3.26 % and ``sta_error_max_pct`` 28.75 % at tt, and −3.65 % and 28.17 % at ss. The most optimistic edge is the first XOR2 stage's Y falling after the drive falls, and the most pessimistic is the second AND2 stage's Y_N falling after the drive rises, at both corners. Both margins are under 2 points, so a change of a cell or of the characterisation must be judged by the bench again.

Under the chosen model Liberty is pessimistic for a stage driven by the ideal ramp. ``hand-delay-liberty-tt`` of ``tests/hand.test`` measures the buffer with two buffer loads 14 % faster than Liberty at twice the A pin's capacitance, because the loads take less charge before the output reaches 65 % of its swing than over the whole swing. A smaller pin capacitance would remove that pessimism, but the rows above show that it moves the XOR2's first stage past −5 %.
