Release 1.0.0
=============

Release 1.0.0 holds the Liberty and the fitted models of the six first cell kinds in the R, L and SL flavours at the kit's three corners, and the chain calculator that reads them. It is the first set that ``signoff run signoff/arc-effort.toml --release`` signed off: every check passed with ``signoff/pending`` empty.

Contents
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - content
   * - cells
     - INVx1, NAND3xp33, NOR2xp33, AOI22xp5, XOR2xp5 and MAJIxp5, each as ``_ASAP7_75t_R``, ``_L`` and ``_SL``: 18 variants, 28 arcs per flavour, every arc kept at every corner
   * - corners
     - TT (0.7 V, 25 C), FF (0.77 V, 0 C) and SS (0.63 V, 100 C), each from its own model card and ngspice runs
   * - Liberty
     - ``liberty/CORNER/CELL.lib``, 54 cell files with delay and slew tables, senses, functions, pin capacitances, area and power pins; ``make library`` merges them into ``arc_effort_FLAVOUR_CORNER.lib``
   * - models
     - ``models/CORNER/``: the fitted tables, logical-effort parameters and judged errors of every arc, the ranges per flavour and the edge-shape correction, read by ``arc-effort chain``
   * - reports
     - ``reports/``: parameters, accuracy, histograms, spreads, the capacitance and correction choices, the judged and review chains, and the supply and sizing sweeps
   * - packages
     - ``constraints.txt``, the version of every Python package that fitted the set

The release holds timing only. Power, setup and hold, sequential cells and the further kinds of the catalogue are not built, and the locked specification does not name them yet. One test case is a listed miss in ``tests/misses.toml``: an INVx1_SL driver into four real copies of NAND3xp33_SL A reads its own table at four times the written capacitance 12.6% slow, against 3% (see the method, Pin capacitance). The bracket of the calculator is not a proven bound: ngspice lies under its low end on 8, 11 and 7 of 32 judged path-edges at TT, FF and SS, by at most 1.8 ps.

Figures
-------

Each figure is the worst over the judged points or paths of its corner (``make``, ``build/reports/accuracy_CORNER.json``, and ``build/signoff/arc-effort/report.json`` of the run below).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - figure
     - TT
     - FF
     - SS
     - limit
   * - worst unseen-point ratio, table form
     - 0.68
     - 0.79
     - 0.86
     - 1.0
   * - worst held-out ratio, gate-load form
     - 0.17
     - 0.14
     - 0.29
     - 1.0
   * - unseen points judged
     - 1876
     - 1848
     - 2016
     - 16 or more
   * - worst path error of the calculator's estimate against ngspice
     - 6.0%
     - 6.2%
     - 4.2%
     - 10%
   * - worst path error of OpenSTA on the written Liberty against ngspice
     - 6.3%
     - 6.6%
     - 4.8%
     - 10%
   * - median path error of the calculator against OpenSTA on the kit's Liberty
     - 3.6%
     - 4.8%
     - 2.1%
     - 25%
   * - median error against the kit's tables (``signoff`` reference)
     - 4.5%
     - 4.8%
     - 5.0%
     - 25%
   * - chain and input edge pairs timed
     - 32
     - 32
     - 32
     - 12 or more

Sign-off run
------------

The set was built and judged at commit 5807f3a on an eight-core machine of the kind that CI uses.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - result
   * - ``taskset -c 2-7 make``
     - exit 0 in 20 min 57 s on six cores; every characterisation run came from the cache of the earlier builds of this release (``build/reports/runs_CORNER.json``: 4496, 4356 and 5196 runs found at TT, FF and SS, none simulated, none failed)
   * - ``make publish``
     - no change against the committed set
   * - ``pytest -q tests`` (``tests/test_published.py`` included)
     - 395 passed in 65 s
   * - ``taskset -c 2-7 signoff run signoff/arc-effort.toml --release``
     - ``SIGNOFF PASS arc-effort: 8 passed; not applicable: goals`` in 6 min 6 s on six cores, peak resident 1.22 GB
   * - items
     - lock 3 of 3, spec 7 of 7, liberty 174 of 174, logic 54 of 54, rebuilt 54 of 54, arcs 3021 of 3021, reference 3 of 3, faults 4 of 4; goals not applicable (no goal has a bound)

The same commit passed ``.ci/run`` on a fresh clone with an empty HOME, pinned to two cores (``taskset -c 0,1``) beside the build above: exit 0 in 35 min 27 s, 395 tests passed, ``SIGNOFF PASS``, with ``signoff/pending`` printed empty (0 rows).
