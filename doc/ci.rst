CI stage times
==============

``.ci/run`` prints the time of each stage as it ends. The table below keeps the times of one run against the budgets that the plan sets for the full library on 2 cores.

The run is ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit ec05949, with a copy of the shared folder beside it, on 23 December 2026. ``taskset`` confined the run to 2 of the machine's 8 cores, so ``make`` started 2 characterisation workers. The run ended with ``SIGNOFF OPEN`` and ``CI PASSED``, with 491 tests passed, none failed and 9 listed misses.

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
     - 7 s
     - 2 min
   * - ``signoff extract`` of every cell
     - ``extracted``
     - 8 s
     - 2 min
   * - characterisation at tt and ss
     - ``liberty``
     - 755 s
     - 10 min
   * - Verilog models
     - ``models``
     - 1 s
     - part of characterisation
   * - tcltest suites
     - ``suites``
     - 121 s
     - 8 min
   * - ``signoff run``, whole
     - ``signoff``
     - 376 s
     - 25 min
   * - demonstrator place and route, and its extraction
     - none yet
     - not run
     - 6 min

The library holds four cells: ``mcml_buf_1``, ``mcml_and2_1``, ``mcml_xor2_1`` and the bias cell ``mcml_bias_1``. The characterisation runs 42 ngspice sessions. Each logic cell has one static session and one session for every arc at each corner (3 arcs for the buffer, 6 for the AND2 and 8 for the XOR2), with 25 transients in each arc, 850 transients in all, and the bias cell adds one static session at each corner. Every transient simulates the bias cell as the fixture. The stage took 755 s, which is over the 10-minute budget with 4 of the plan's 12 cells built, and the plan's 3,200 transients would take about 47 minutes at that rate. This stands in ``signoff/pending`` as ``plan:budget:characterisation``.

The largest time step of a transient is 20 ps. Before this run it was 10 ps. Both steps were run on the XOR2's B arc at ss at four grid points (input slews of 10 and 200 ps, loads of 2 and 40 fF) on this machine on 23 December 2026, with other jobs sharing it. The 20 ps step gave delays within 0.3 ps and slews within 0.7 ps of the 10 ps step, and took 9 s against 23 s.

Within ``signoff run``, the logic check and the specification rows took 358 s each, the arcs check 360 s, the abutment check 72 s, the DRC 54 s and the two planted faults 16 s. The checks run in parallel, so their times add up to more than the stage. The whole of ``.ci/run`` took about 21 minutes.
