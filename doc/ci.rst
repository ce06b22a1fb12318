CI stage times
==============

``.ci/run`` prints the time of each stage as it ends. The table below keeps the times of one run against the budgets that the plan sets for the full library on 2 cores.

The run is ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 2249181, with a copy of the shared folder beside it, on 22 December 2026. ``taskset`` confined the run to 2 of the machine's 8 cores, so ``make`` started 2 characterisation workers. The run ended with ``SIGNOFF OPEN`` and ``CI PASSED``.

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
     - 1 s
     - 2 min
   * - ``signoff extract`` of every cell
     - ``extracted``
     - 2 s
     - 2 min
   * - characterisation at tt and ss
     - ``liberty``
     - 73 s
     - 10 min
   * - Verilog models
     - ``models``
     - 0 s
     - part of characterisation
   * - tcltest suites
     - ``suites``
     - 29 s
     - 8 min
   * - ``signoff run``, whole
     - ``signoff``
     - 61 s
     - 25 min
   * - demonstrator place and route, and its extraction
     - none yet
     - not run
     - 6 min

The library holds one cell, ``mcml_buf_1``, so every stage is far inside its budget. Its characterisation runs 8 ngspice sessions (one static session and three arcs at each corner) with 25 transients in each arc, 150 transients in all. At that rate the plan's 3,200 transients would take about 26 minutes on 2 cores, which is over the characterisation budget and stands in ``signoff/pending`` as ``plan:budget:characterisation``.

Within ``signoff run``, the arcs check took 43 s, the abutment check 42 s, the DRC 35 s, the specification rows 26 s, the logic check 18 s and the two planted faults 17 s. The checks run in parallel, so their times add up to more than the stage.
