Budget
======

CI must end within 60 minutes on a machine of two cores. The figures below were measured with ``/usr/bin/time -v bash .ci/run`` on a fresh clone with an empty cache, once pinned to two cores with ``taskset -c 0,1`` and once on all eight cores of the machine. The worker count follows the usable cores.

Runs
----

The default set is INVx1, NAND3xp33 and NOR2xp33 in R at TT, six arcs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - step
     - runs per arc and flavour
     - runs of the default set
   * - chain edge
     - once per flavour
     - 1
   * - gate loads, h = 1 to 8
     - 8
     - 56
   * - lumped-load fit grid, 8 slews by 4 loads
     - 32
     - 192
   * - unseen lumped-load points
     - 14 to 15
     - 90
   * - rings, one per input pin
     - 1
     - 6
   * - transfer sweeps
     - 1
     - 6
   * - total
     - 
     - 357

A table-bench run took 0.37 s on one core for a short window. Runs at 480 ps input slew and 12 fF last up to 4.2 ns of simulated time with the 1 ps maximum step, and take about 1.5 s.

Times
-----

==========================================  ==========  ==========
measure                                     2 cores     8 cores
==========================================  ==========  ==========
``.ci/run`` whole, fresh clone              3 min 40 s  2 min 12 s
characterisation (``make``, 339 runs)       144 s       57 s
unit and simulation tests                   24 s        19 s
``signoff run``                             about 10 s  about 10 s
peak memory of one worker                   128 MB      128 MB
peak memory of the whole run                245 MB      237 MB
==========================================  ==========  ==========

The virtual environment is installed in each fresh clone, from PyPI, and its time is part of the whole.

Outlook
-------

The full set of the specification is 84 arc-flavours (28 arcs in each of R, L and SL), 14 times the present six. Scaled from the two-core characterisation above it needs about 34 minutes, before rings, transfer sweeps and the copies that ``signoff`` makes for planted faults. If the whole exceeds 50 minutes on two cores, CI will characterise a fixed sample under its own configuration, and the unseen points are not thinned.
