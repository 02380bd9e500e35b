Releases
========

Release 1.1.0
-------------

Release 1.1.0 adds power to every cell at every corner: internal power of every arc and of every input pin at a side state where the output holds, and leakage of every input vector (the method, Power). It holds the same cells, arcs and corners as release 1.0.1 with the same delay and slew fits, and the energy tables now take part in the interpolation check of the written grid, so 16 pins at FF gained grid points and 124 unseen points. A pin whose side states cross inside its table with slews or energies that differ by more than a quarter of their limits lost its groups without ``when``. The written leakage of a vector is the power of every source, the supply and the inputs held high: a first build took the supply alone, and ``signoff``'s leakage items showed MAJIxp5_R at FF with every input high at 8.2 pW written against 16.5 pW from all sources in ngspice, so half of that state's leakage is gate leakage fed by the inputs (16.2 pW written now).

What changed
~~~~~~~~~~~~

Every runs' count below is of ``make`` on the cache of release 1.0.1's build (``build/model/CORNER/*/*.json``, ``build/reports/runs_CORNER.json``).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - item
     - TT
     - FF
     - SS
   * - leakage runs, one DC operating point per input vector
     - 126
     - 126
     - 126
   * - input-energy runs (111 side states that hold the output, by the flavour's slews)
     - 814
     - 777
     - 999
   * - new unseen points of the grids that the energy tables moved
     - 0
     - 124
     - 0
   * - energy tables, short / kicked form
     - 51 / 117
     - 20 / 148
     - 90 / 78
   * - worst ratio of an energy table at its fit and unseen points
     - 0.38
     - 0.51
     - 0.32
   * - worst share of the limit lost by bilinear interpolation of an energy table on its written grid
     - 0.22
     - 0.23
     - 0.15
   * - largest bump of a holding output during an input edge
     - 0.13 V
     - 0.15 V
     - 0.11 V

The groups without ``when`` are written for 42 of the 81 pins with more than one side state over the three flavours and corners. XOR2xp5 A and B and MAJIxp5 C lost them in every flavour at every corner, AOI22xp5 B1 and B2 in L at FF and SS and in SL at every corner, and AOI22xp5_R A2 at SS and MAJIxp5_L A at SS once each. The judged chain figures below are unchanged at TT and SS, and at FF the worst path of OpenSTA on the written Liberty moved from 7.87% to 7.89% with the new grid points. The chain check ties every side pin to a constant (``1'b0`` or ``1'b1``) in the netlist that OpenSTA reads, and OpenSTA then takes the ``when`` group of each stage's state, with or without a group without ``when`` beside it.

Figures
~~~~~~~

Each figure is the worst over the judged points or paths of its corner, release 1.0.1 against 1.1.0 (``make``, ``build/reports/accuracy_CORNER.json``, and ``build/signoff/arc-effort/report.json`` of the run below).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - figure
     - TT
     - FF
     - SS
     - limit
   * - worst unseen-point ratio, energy tables (new)
     - 0.34
     - 0.47
     - 0.29
     - 1.0
   * - worst unseen-point ratio, table form
     - 0.68 to 0.68
     - 0.67 to 0.69
     - 0.74 to 0.74
     - 1.0
   * - worst ratio at the fanouts left out of the fit, gate-load form
     - 0.17 to 0.17
     - 0.14 to 0.14
     - 0.29 to 0.29
     - 1.0
   * - worst path error of the calculator's estimate against ngspice
     - 6.8% to 6.8%
     - 7.7% to 7.7%
     - 5.6% to 5.6%
     - 10%
   * - worst path error of OpenSTA on the written Liberty against ngspice
     - 7.03% to 7.03%
     - 7.87% to 7.89%
     - 5.95% to 5.95%
     - 10%
   * - median path error of the calculator against OpenSTA on the kit's Liberty
     - 3.2% to 3.2%
     - 4.3% to 4.3%
     - 1.9% to 1.9%
     - 25%
   * - judged path-edges outside the calculator's bracket, of 32
     - 10 to 10
     - 15 to 15
     - 8 to 8
     - listed

The review chains drawn with seeds 3303, 4404 and 5505 read the same on the new models at TT and SS, and at FF only OpenSTA on the written Liberty moved, by up to 0.2 points on a path (worst estimate 8.7%, 8.3% and 6.0% slow, OpenSTA on the written Liberty 8.2%, 8.1% and 5.5%). Eight new review chains drawn with seed 6606 (``power_*``) read 5.2%, 6.5% and 4.1% slow at worst at TT, FF and SS with the estimate, and 6.0%, 7.1% and 5.1% with OpenSTA on the written Liberty (``reports/review/chains_CORNER.csv``).

Second simulations
~~~~~~~~~~~~~~~~~~

XOR2xp5_R A with B = 0 at TT, at 480 ps and 12 fF (``tests/test_power_second.py``): the written rise_power 0.3010 fJ against 0.2961 fJ from a deck of its own (-1.6%), the written fall_power 0.7125 fJ against 0.7202 fJ (+1.1%), and the leakage at A = 1, B = 0, from the supply and the high input, 108.8 pW against 108.9 pW (+0.07%). The measured point of the characterisation at the same entry gave 0.2963 and 0.7200 fJ, so the two energy figures are the error of the energy form there.

Same fit on every host
~~~~~~~~~~~~~~~~~~~~~~

The energy forms are linear in their fitted parameters once the knees are chosen from fixed lists, and the refits of ``tests/test_same_fit.py`` now move the energies too. Over the whole set of 54 models (``characterise.refit`` on ``build/model/*/*/*.json``, eight workers) every energy form and knee, every grid and every unseen point came out equal in both refits, and no energy table moved by more than 1e-6 of its value. The delay and slew tables missed the bounds in both refits. With the energies moved as well, the random draw moves every value differently, and the moved refit found three tables past 1e-6 (AOI22xp5_R A2 with A1 = 1, B2 = 0, B1 = 1 delay fall at 5.3e-6, whose damping share f also moved past its bound, MAJIxp5_SL B slew fall at 3.8e-6 and NAND3xp33_L C slew fall at 1.0e-6), where release 1.0.1's draw found none. The refit on baseline loops found the same four tables as in release 1.0.1 (largest 3.5e-6). The CI sample holds none of them.

Sign-off run
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - result
   * - ``make``
     - exit 0 in 9 min 44 s on six workers pinned to cores 2 to 7 of an eight-core machine, from the cache of the earlier builds of this release (``build/reports/runs_CORNER.json``: 84, 126 and 126 runs simulated at TT, FF and SS, the leakage runs with the inputs' currents, none failed)
   * - ``make publish``
     - the set committed with this release
   * - ``signoff run signoff/arc-effort.toml --release``
     - ``SIGNOFF PASS arc-effort: 8 passed; not applicable: goals`` in 3 min 42 s on cores 2 to 7
   * - items
     - lock 3 of 3, spec 8 of 8 (``energy_unseen_worst_ratio`` 0.4746 among them), liberty 174 of 174, logic 54 of 54, rebuilt 54 of 54, arcs 2845 of 2845, reference 3 of 3 (median error against the kit's tables 4.39%, 4.51% and 4.88% at TT, FF and SS), faults 5 of 5; goals not applicable (no goal has a bound)
   * - energy and leakage in ``arcs``
     - 162 energy items, 54 for the output of every cell at every corner (rise_power plus fall_power of one related pin and state at the first grid entry, against the supplies in ngspice less leakage and the load's C vdd^2; the worst 1.12 apart, MAJIxp5_R at TT) and 108 for the input pins' internal power, and 196 leakage items, 142 states and 54 cell means (the worst state 1.15 apart, NAND3xp33_R at TT with A high and B and C low, the stacked state of the method's Power section); every item within the factor of 1.35
   * - planted faults
     - ``leakage_x10`` is caught by 142 leakage-state items, the first INVx1_R at TT with A low (354.1 pW written, 35.4 pW in ngspice); the four earlier faults are caught as the method's Planted faults lists

``.ci/run`` on fresh clones with an empty HOME: commit d7a02f6 on eight cores, exit 0 in 13 min 28 s, 480 tests passed, ``SIGNOFF PASS``, lock 3 of 3; commit 690b97d pinned to two cores, exit 0 in 23 min 46 s, 481 tests passed, ``SIGNOFF PASS``, both with ``signoff/pending`` printed empty (0 rows).

Release 1.0.1
-------------

Release 1.0.1 holds the same cells, arcs and corners as release 1.0.0, fitted again with a fit that the last bits of a float cannot move (the method, Same result on every host). A fresh clone of release 1.0.0 built on a host without AVX-512 failed its own published-set tests and the rebuilt check of ``signoff``, because its fit amplified differences in the 16th digit into other forms, grids and runs. Every simulation of this release came from the cache of a full build of release 1.0.0's code on the same host, except the unseen points that the new grids moved (988, 844 and 766 runs at TT, FF and SS).

What changed
~~~~~~~~~~~~

The table forms keep their names, but the bend is written as k s - c s^2 / (D + m s) with m between 0 and 1, the damped form fades its slope by a share f between -1 and 1, the staged form adds A s / (s + w), and the split form starts above the second fit slew. Every parameter but a and b is pulled weakly towards a fixed value, a richer form, a later start and the refinement each replace what they follow only past a stated margin, the refinement minimises the 16th powers of the ratios, Newton steps take every fit to where its exact gradient vanishes, the points that the written grid gains lie on three significant digits, and every fit runs on one BLAS thread. The margin chooses the simpler form far more often.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - corner
     - delay tables, saturating / damped / staged / split, 1.0.0 to 1.0.1
     - slew tables, same order
   * - TT
     - 1 / 16 / 54 / 97 to 1 / 164 / 2 / 1
     - 25 / 104 / 16 / 23 to 120 / 47 / 0 / 1
   * - FF
     - 0 / 15 / 56 / 97 to 3 / 164 / 1 / 0
     - 26 / 120 / 8 / 14 to 107 / 61 / 0 / 0
   * - SS
     - 1 / 14 / 55 / 98 to 0 / 156 / 6 / 6
     - 20 / 109 / 5 / 34 to 108 / 56 / 0 / 4

Figures
~~~~~~~

Each figure is the worst over the judged points or paths of its corner, release 1.0.0 against 1.0.1 (``make``, ``build/reports/accuracy_CORNER.json``, and ``build/signoff/arc-effort/report.json`` of the run below).

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - figure
     - TT
     - FF
     - SS
     - limit
   * - worst unseen-point ratio, table form
     - 0.68 to 0.68
     - 0.79 to 0.67
     - 0.86 to 0.74
     - 1.0
   * - worst ratio at the fanouts left out of the fit, gate-load form
     - 0.17 to 0.17
     - 0.14 to 0.14
     - 0.29 to 0.29
     - 1.0
   * - worst path error of the calculator's estimate against ngspice
     - 6.0% to 6.8%
     - 6.2% to 7.7%
     - 4.2% to 5.6%
     - 10%
   * - worst path error of OpenSTA on the written Liberty against ngspice
     - 6.3% to 7.0%
     - 6.6% to 7.9%
     - 4.8% to 6.0%
     - 10%
   * - median path error of the calculator against OpenSTA on the kit's Liberty
     - 3.6% to 3.2%
     - 4.8% to 4.3%
     - 2.1% to 1.9%
     - 25%
   * - median error against the kit's tables (``signoff`` reference)
     - 4.5% to 4.5%
     - 4.8% to 4.5%
     - 5.0% to 4.9%
     - 25%
   * - judged path-edges outside the calculator's bracket, of 32
     - 8 to 10
     - 11 to 15
     - 7 to 8
     - listed
   * - chain and input edge pairs timed
     - 32
     - 32
     - 32
     - 12 or more

The well-posed fit does not recover the judged-chain figure that release 1.0.0 lost: the worst path, drawn_03 falling with light loads at every corner, reads 6.8%, 7.7% and 5.6% slow, against 6.0%, 6.2% and 4.2% in release 1.0.0 and 4.7% and 4.9% at TT and FF before it. The tables are closer to ngspice at the unseen points than before (below 1 fF and at inputs up to 40 ps at TT the delay error averages +0.06 ps with an rms of 0.18 ps, against -0.10 ps and 0.33 ps in release 1.0.0), and the earlier slight fast bias had offset part of the calculator's slow reading on paths of light stages. The tuning chains show the same move (worst 4.2% to 5.2% at TT), and no variant of the fit tried on them at TT took it back (5.0 to 5.5% with the refinement left out, its plain squares at a weight of 0.1, no margin, m unbounded or up to 10, or the split free to start at zero). The review chains drawn with seeds 3303, 4404 and 5505, timed on the shipped models at every corner (``reports/review/chains_CORNER.csv``), read 8.7%, 8.3% and 6.0% slow at worst at TT, FF and SS, against 5.5%, 6.1% and 5.4% for the first two sets in release 1.0.0. Every figure stays within its limit.

Same fit on every host
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_same_fit.py`` refits the sample with its measured values moved and in a process on numpy's baseline loops and another OpenBLAS kernel. The same check was run over the whole set of 54 models as well (``characterise.refit`` on ``build/model/*/*/*.json``, eight workers).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - refit
     - CI sample, 7 models
     - whole set, 54 models
   * - every value moved by k 1e-12, k up to 1000
     - no difference; largest move of a table value 1.5e-8 (INVx1_SL A, slew fall)
     - no difference; largest 9.9e-7 (NAND3xp33_L C, slew fall, at one corner)
   * - numpy on X86_V2 only, OpenBLAS kernel Prescott (reported as Katmai) against SkylakeX
     - no difference; largest move 4.0e-9 (INVx1_SL A, delay rise)
     - four tables past 1e-6 (largest 3.5e-6, AOI22xp5_R A2 with A1 = 1, B2 = 0, B1 = 1, delay fall, at one corner), every other result equal

In all four refits the forms, the arcs kept, the written grids and the unseen points, and so the run counts, were equal everywhere. The whole-set refit on baseline loops is the one figure that misses the test's bound of 1e-6, on four tables whose damped or saturating fits leave a direction with little curvature; the CI sample holds none of them. Before the Newton steps and the switching-off of terms with no amplitude were added, the whole set showed 22 and 13 differences past the bounds in the two refits, table values and parameters (largest table move 2.1e-5 and 7.2e-5), with every discrete result equal. The planted case ``tests/faults/cancelling_pair.patch`` brings back the cancelling pair k s + c s D / (D + m s) without a pull, and its moved refit of XOR2xp5_L at FF finds k and c moved on three tables (from -1495 to -1554 and from -641 to -918 among them) and table values moved by up to 0.44 of their value; its refit on baseline loops differs from its own plain refit as well (``test_a_form_pair_that_cancels_fails_the_baseline_refit``).

Sign-off run
~~~~~~~~~~~~

The set was built and judged at commit 753ded4 on an eight-core machine whose numpy (``numpy.show_runtime()``) reports the baseline X86_V2, and X86_V3, X86_V4 and AVX512_ICL found, AVX512_SPR not found.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - step
     - result
   * - ``make``
     - exit 0 in 8 min 12 s on seven workers, every characterisation run from the cache of the build of the same fit before its last two changes (``build/reports/runs_CORNER.json``: 4496, 4356 and 5196 runs found at TT, FF and SS, none simulated, none failed)
   * - ``make publish``
     - the set committed with this release
   * - ``signoff run signoff/arc-effort.toml --release``
     - ``SIGNOFF PASS arc-effort: 8 passed; not applicable: goals`` in 2 min 52 s on eight cores, beside the whole-set refit above
   * - items
     - lock 3 of 3, spec 7 of 7, liberty 174 of 174, logic 54 of 54, rebuilt 54 of 54, arcs 3015 of 3015, reference 3 of 3, faults 4 of 4; goals not applicable (no goal has a bound)

Commit da409f9, which adds this document and the planted case on the final fit, passed ``.ci/run`` on a fresh clone with an empty HOME, pinned to two cores (``taskset -c 0,1``) on the same machine: exit 0 in 21 min 0 s, 426 tests passed (``tests/test_same_fit.py`` included), ``SIGNOFF PASS``, with ``signoff/pending`` printed empty (0 rows). A clone outside the workspace has no locked specification beside it, so the lock check was not applicable in that run, and it passed in the run above.

Release 1.0.0
-------------

Release 1.0.0 holds the Liberty and the fitted models of the six first cell kinds in the R, L and SL flavours at the kit's three corners, and the chain calculator that reads them. It is the first set that ``signoff run signoff/arc-effort.toml --release`` signed off: every check passed with ``signoff/pending`` empty.

Contents
~~~~~~~~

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
~~~~~~~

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
~~~~~~~~~~~~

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
