CI stage times
==============

``.ci/run`` prints the time of each stage as it ends. The table below keeps the times of one run against the budgets that the plan sets for the full library on 2 cores.

The run is ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit d80202f, with a copy of the shared folder beside it, on 22 December 2026. ``taskset`` confined the run to 2 of the machine's 8 cores, so ``make`` started 2 characterisation workers. The run ended with ``SIGNOFF OPEN`` and ``CI PASSED``.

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
     - 4 s
     - 2 min
   * - ``signoff extract`` of every cell
     - ``extracted``
     - 5 s
     - 2 min
   * - characterisation at tt and ss
     - ``liberty``
     - 230 s
     - 10 min
   * - Verilog models
     - ``models``
     - 1 s
     - part of characterisation
   * - tcltest suites
     - ``suites``
     - 67 s
     - 8 min
   * - ``signoff run``, whole
     - ``signoff``
     - 319 s
     - 25 min
   * - demonstrator place and route, and its extraction
     - none yet
     - not run
     - 6 min

The library holds two cells, ``mcml_buf_1`` and the bias cell ``mcml_bias_1``. The buffer's characterisation runs 8 ngspice sessions (one static session and three arcs at each corner) with 25 transients in each arc, 150 transients in all, and the bias cell adds one static session at each corner. Every transient simulates the bias cell as the fixture, so the stage took 230 s against 73 s in the CI run of commit 2249181, which had an ideal fixture. At that rate the plan's 3,200 transients would take about 83 minutes on 2 cores, which is over the characterisation budget and stands in ``signoff/pending`` as ``plan:budget:characterisation``.

Within ``signoff run``, the logic check and the specification rows took 302 s each, the arcs check 78 s, the abutment check 72 s, the DRC 58 s and the two planted faults 16 s. The bias bench runs two 600 ns transients with 64 buffers and two loop-gain runs at each corner. The checks run in parallel, so their times add up to more than the stage. The whole of ``.ci/run`` took about 11 minutes.
