Budget
======

CI must end within 60 minutes, on a machine that may have only two cores. The figures below were measured with ``/usr/bin/time -v bash .ci/run`` on fresh clones with an empty cache, once pinned to two cores with ``taskset -c 0,1`` and once on the remaining six cores of the eight-core machine, both at the same time. The worker count follows the usable cores.

Runs
----

The set is all 18 cell variants at TT, 28 arcs in each of the three flavours.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step
     - runs per flavour
     - runs in all
   * - chain edge
     - 1
     - 3
   * - gate loads, h = 1 to 8, INVx1 for tau and every arc
     - 232
     - 696
   * - slew floor, every arc at the load floor, three rounds
     - 84
     - 252
   * - lumped-load fit grid, 7 slews by 4 loads, and 4 more loads at 480 ps where the flavour needs them (R)
     - 784 or 896
     - 2464
   * - rings (one per input pin) and transfer sweeps (one per arc)
     - 43
     - 129
   * - unseen lumped-load points, 14 to 15 per arc
     - 392 or 420
     - 1204
   * - total characterisation (``make``, ``build/reports/runs_tt.json``)
     -
     - 4748
   * - two-stage benches of the edge-shape correction, 25 driver and receiver pairs at 10 points
     - 250
     - 750
   * - chain benches, 8 tuning and 16 judged chains, two input edges each
     -
     - 48
   * - OpenSTA runs, the kit's Liberty and six candidate libraries on the tuning chains, the kit's and the written Liberty on the judged chains
     -
     - 176

A table-bench run takes 0.06 s for a short window and about 0.7 s for 480 ps slews at 12 fF, on one core with the 1 ps maximum step. A gate-load run of AOI22xp5 at h = 8 holds 17 copies of the cell and took about 4 s. ``signoff run`` then simulates the tables again and plants the four faults, one of which characterises NAND3xp33_R afresh in its copy.

Times
-----

The first table is the first release's, measured before the slew floor, the tuning chains and the four timings were added. The second is this build's, on a fresh clone of main with all eight cores (``/usr/bin/time -v bash .ci/run``). No two-core run was made of this build.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - measure, first release
     - 2 cores
     - 6 cores
   * - ``.ci/run`` whole, fresh clone
     - 58 min 22 s
     - 22 min 42 s
   * - characterisation (``make``)
     - 3046 s (4496 runs)
     - 1056 s (4496 runs)
   * - unit and simulation tests
     - 41 s
     - 40 s
   * - ``signoff run``, faults included
     - about 6.5 min (faults 231 s)
     - about 4 min (faults 134 s)
   * - peak memory of one worker
     - 158 MB
     - 158 MB

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - measure, this build
     - 8 cores
   * - ``.ci/run`` whole, fresh clone
     - 22 min 4 s
   * - characterisation (``make``)
     - 933 s (4692 runs simulated, 56 found in the cache of the same run)
   * - unit and simulation tests
     - 45 s (279 tests)
   * - ``signoff run``, faults included
     - about 4 min (faults 108 s)
   * - peak memory of the whole run
     - 589 MB

The virtual environment is installed from PyPI in each fresh clone, and its time is part of the whole. Both first-release runs and this build's run ended in SIGNOFF PASS with every check passing.

On two cores the first release stayed under the 60 minutes with less than two minutes to spare, and its characterisation alone took 51 minutes, past the 50 minutes at which the architecture calls for CI to characterise a fixed sample. This build adds 252 slew-floor runs, 32 more chain benches and the OpenSTA runs of the tuning chains, about 6% more simulation, so a two-core run of it is expected to pass 60 minutes. The fixed CI sample of the plan (Build, CI and budgets) is the remedy, and the unseen points are not thinned for it.

Calculator speed
----------------

``arc-effort chain`` times many chains in one process, so a path costs the model's time and not Python's start. The 16 judged chains were named 32 times on one command line, 1024 path and input edge timings, each with its estimate, low end and high end (``/usr/bin/time arc-effort chain tests/cases/chains ... --csv``, one process on an otherwise idle machine). The chain bench in ngspice was timed on five of the same chains as single ``ngspice -b`` runs, each of which times both input edges.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - measure
     - time
   * - 1024 path timings in one process
     - 4.45 s in all, about 4.0 ms a path and input edge after the 0.35 s start
   * - one chain file, one process
     - 0.38 s
   * - chain bench in ngspice, both input edges (decoder_r, parity_sl, vote_r, drawn_05, drawn_02)
     - 2.5, 3.6, 7.9, 11.0 and 22.4 s

A path in the calculator therefore costs about one thousandth of its direct run (7.9 s for two paths at the median, against 8 ms). The calculator reads only the model files of the cells it times, and no kit netlist. The first times rose to 19.6 s for the 1024 timings until the arcs and pin loads of a cell were kept once read.

Engine settings that the times depend on
----------------------------------------

ngspice's OSDI device loop takes its thread count from ``num_threads`` and ignores ``OMP_NUM_THREADS``. With its default and ``OMP_WAIT_POLICY=passive`` a short run took 1.1 s instead of 0.37 s, so every run folder's ``.spiceinit`` sets ``num_threads=1``. A maximum step of 2 ps halved the run times but made the operating point of AOI22xp5_R B1 gate-load decks at h = 4 and 5 end in "Timestep too small", so the step stays at 1 ps. The gate-load window assumes 0.7 fF a copy, which halved the gate-load time against a first setting of 1.5 fF with no run failing its settle check.
