CI stage times
==============

``.ci/run`` prints the time of each stage as it ends. The table below keeps the times of one run against the budgets that the plan sets for the full library on 2 cores.

The run is ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 0141997, with a copy of the shared folder beside it, on 23 December 2026. ``taskset`` confined the run to 2 of the machine's 8 cores, so ``make`` started 2 characterisation workers. The run ended with ``SIGNOFF OPEN`` and ``CI PASSED``, with 712 tests passed and 10 failed, each of them a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 30

   * - Stage
     - ``.ci/run`` stage
     - Time
     - Budget on 2 cores
   * - tool and kit checks
     - ``setup``
     - 2 s
     - none
   * - GDS, LEF and CDL of every cell
     - ``layouts``
     - 6 s
     - 2 min
   * - ``signoff extract`` of every cell
     - ``extracted``
     - 14 s
     - 2 min
   * - characterisation at tt and ss
     - ``liberty``
     - 605 s
     - 10 min
   * - Verilog models
     - ``models``
     - 1 s
     - part of characterisation
   * - tcltest suites
     - ``suites``
     - 351 s
     - 8 min
   * - ``signoff run``, whole
     - ``signoff``
     - 638 s
     - 25 min
   * - demonstrator place and route, and its extraction
     - none yet
     - not run
     - 6 min

Within ``signoff run``, the logic check took 430 s, the specification rows 592 s, the arcs check 609 s, the abutment check 119 s, the DRC 63 s and the two planted faults 28 s. The checks run in parallel, so their times add up to more than the stage. The whole of ``.ci/run`` took about 27 minutes. The characterisation stage passed its 10-minute budget by 5 s with four cells, and it stands in ``signoff/pending``. The arcs check now simulates more than twice the items of the CI run of 39011a7 (701 against 309), because every pair has arcs from both pins. The specification rows include the chain bench, one transient of ten three-stage chains at each corner, and the suites run that bench's deck once more at tt for ``hand-chain-tt``.

Characterisation
----------------

The library holds four cells: ``mcml_buf_1``, ``mcml_and2_1``, ``mcml_xor2_1`` and the bias cell ``mcml_bias_1``. The characterisation runs 42 jobs. Each logic cell has one static job and one job for every arc at each corner (3 arcs for the buffer, 6 for the AND2 and 8 for the XOR2), and the bias cell has one static job at each corner. An arc job runs 25 grid points, 850 points in all, and a point is a rising and a falling edge of the related input, each a transient of its own. Every transient simulates the bias cell as the fixture.

An arc job runs its probe of the fastest slew at every load in one ngspice session and its other 20 points in a second. In the run above, the XOR2's A arc at ss with B at 0 ran one point again with twice its waits in a third session.

The cost of a point is the time of all jobs, summed over both workers, over the number of points. ``tclsh tcl/char/estimate.tcl build/char`` prints it from the job times that the characteriser keeps in ``build/char/times.tcl``. For the runs without that file, it is twice the stage time over the points.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Run, on 2 cores
     - Method
     - Stage
     - Cost of a point
   * - the run above, clean clone of 0141997, 23 December 2026, with the bias cell sized for mismatch as the fixture
     - present
     - 605 s
     - 1.393 s
   * - ``.ci/run`` on a clean clone of fbb5e75 on the same machine, 23 December 2026, with the thresholds and arcs of the chain timing model
     - present
     - 518 s
     - 1.217 s
   * - ``.ci/run`` on a clean clone of 39011a7 on the same machine, 23 December 2026
     - present
     - 481 s
     - 1.130 s
   * - ``.ci/run`` on a clean clone of ced6be7 on the same machine, 23 December 2026, which changes only tests and documents
     - present
     - 502 s
     - 1.160 s
   * - ``.ci/run`` on a clean clone of 92a2b11 on the same machine, 23 December 2026, which changes only tests, documents and the datasheet commands
     - present
     - 574 s
     - 1.342 s
   * - ``.ci/run`` on a clean clone of c269b2e on the same machine, 23 December 2026
     - present, standing currents at the window's end
     - 417 s
     - 0.979 s
   * - ``make layouts extracted`` and ``make liberty WORKERS=2`` under ``taskset -c 0,1`` on a clean clone of 23b0c51 on the same machine, 23 December 2026
     - earlier
     - 704 s
     - 1.66 s
   * - ``.ci/run`` on a clean clone of ec05949, 23 December 2026
     - earlier
     - 755 s
     - 1.78 s

The first six runs differ by up to 42 % with nearly the same simulations on the same machine, so you should read each figure to about that spread. The run of fbb5e75 ramps each input over 2.5 slews, where the earlier runs ramped it over 1.67, because its slew thresholds span 40 % of the swing, not 60 %. The runs of 39011a7, ced6be7 and 92a2b11 ended with ``SIGNOFF OPEN`` and ``CI PASSED`` as well, and took about 17, 22 and 23 minutes.

Where a transient spends its time
---------------------------------

``tclsh tcl/char/profile.tcl mcml_xor2_1 ss B_A0_SLEEPB1 build/profile`` at commit c269b2e runs the XOR2's B arc at ss as one ngspice session of all 25 points, each edge with the full window of its load as the probe has it, and then the same deck with one part changed at a time. It ran on one core of the machine above on 23 December 2026 while other jobs used other cores. One point of two edges took 1.116 s.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part of one point
     - Time
     - Share
   * - model loading and the two settled-level operating points, shared by 25 points
     - 0.028 s
     - 3 %
   * - the operating points of its two transients
     - 0.251 s
     - 22 %
   * - the two transients
     - 0.837 s
     - 75 %
   * - of the transients, the second half of every settling window
     - 0.340 s
     - 30 %
   * - the fixture's devices, in the operating points and the transients
     - 0.796 s
     - 71 %

The same run gave the cost of the changes that the characteriser does not make.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change
     - Time added to a point
     - Share
   * - a reset before each transient, as ``alterparam`` needs
     - 0.638 s
     - 57 %
   * - every vector saved
     - 0.115 s
     - 10 %
   * - a largest time step of 10 ps in place of 20 ps
     - 0.835 s
     - 75 %
   * - VRFP and VRFN held at the fixture's operating point, with no fixture
     - −0.796 s
     - −71 %

Holding VRFP and VRFN at their operating point would remove most of the cost, but it moves the slew of Y_N rising at 200 ps and 20 fF by 26.05 ps (3.40 %) in the same run, because the fixture's loop answers every edge of the cell. It is therefore not used.

How the method keeps its accuracy
---------------------------------

The characteriser changes its points by ``alter`` with no reset, saves only the vectors that it reads, and starts every edge from the operating point of the level before it. It waits after each ramp as long as the probe of the fastest slew at that load took to settle, times 1.25 plus 0.2 ns, and refuses a window that ends with an output more than 1 % of its swing from its settled level, which it runs again with twice its waits. It takes each edge's standing currents from the operating point that the edge ends at.

Two cases of ``tests/hand.test`` compare the method with the earlier one, at the library's present thresholds. In the run above, ``hand-char-method-ss`` ran the XOR2's B arc at ss at 80 ps and 40 fF, a point that takes its waits from the probe, and its 8 delays and slews came within 0.30 ps of the earlier method. ``hand-char-settled-ss`` ran the XOR2's A arc at ss at 500 ps and 2 fF, where the earlier method started its falling edge before the outputs had settled, and its 8 delays and slews came within 0.01 ps of the earlier method with windows four times as long. The arcs check of ``signoff run`` passed 701 of 701 items in the same run.

The full library
----------------

``tclsh tcl/char/estimate.tcl build/char`` counts the points of the plan's full library from the arcs that the characteriser would derive for each cell's function, with 25 points an arc at 2 corners. The latch is counted with 3 arcs of its pairs (D to Q, and CK to Q with D at 0 and 1) and 2 SLEEPB arcs, and with setup and hold of a rising and a falling D, recovery and removal of SLEEPB, each over a 3 by 3 table of slews, and the CK pulse width over 3 slews, each table entry a bisection of 8 points.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 21 21

   * - Cell
     - Pair arcs a corner
     - Other arcs a corner
     - Points, both pins from the same points
     - Points, each pin its own
   * - ``mcml_buf_1``
     - 1
     - 2
     - 150
     - 200
   * - ``mcml_and2_1``
     - 2
     - 4
     - 300
     - 400
   * - ``mcml_xor2_1``
     - 4
     - 4
     - 400
     - 600
   * - ``mcml_or2_1``
     - 2
     - 4
     - 300
     - 400
   * - ``mcml_mux2_1``
     - 6
     - 8
     - 700
     - 1000
   * - ``mcml_fasum_1``
     - 12
     - 8
     - 1000
     - 1600
   * - ``mcml_facarry_1``
     - 6
     - 8
     - 700
     - 1000
   * - ``mcml_c2m_1``
     - 0
     - 3
     - 150
     - 150
   * - ``mcml_m2c_1``
     - 1
     - 1
     - 100
     - 150
   * - ``mcml_sleepdrv_1``
     - 0
     - 1
     - 50
     - 50
   * - ``mcml_dlat_1``
     - 3
     - 2
     - 1162
     - 1312
   * - full library
     -
     -
     - 5012
     - 6862

At 1.393 s a point, the slowest cost of the present method in the runs above (the run of 0141997), 2 workers need 3,491 s (58 minutes) for the 5,012 points and 4,779 s (80 minutes) for the 6,862 points. The earlier method cost 7 % more a point in the run of ec05949 than in the run of 23b0c51, so on that machine the estimate is about 62 and 85 minutes. The characteriser takes the arcs of a pair's twin from the same points as those of its true pin, so the library needs the 5,012 points of the first column. Either count is over the 10-minute budget by a factor of 6 to 9, and this stands in ``signoff/pending`` as ``plan:budget:characterisation``. Most of the cost that remains is the fixture, whose 80 devices outnumber the 16 to 32 of each cell built so far, and the operating point of each transient.

The largest time step of a transient is 20 ps. Both 10 ps and 20 ps were run on the XOR2's B arc at ss at four grid points (input slews of 10 and 200 ps, loads of 2 and 40 fF) on this machine on 23 December 2026, with other jobs sharing it. The 20 ps step gave delays within 0.3 ps and slews within 0.7 ps of the 10 ps step.
