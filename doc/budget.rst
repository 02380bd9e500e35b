Budget
======

CI must end within 60 minutes, on a machine that may have only two cores, so CI characterises a fixed sample afresh and the full set is committed (see the method, Corners and the shipped set).

Runs
----

The counts below are those of the full build of the 18 variants of the six first kinds, 28 arcs in each flavour (``build/reports/runs_CORNER.json``, ``build/model/CORNER/ranges_FLAVOUR.json``). SS needs more slews on its axes (to 960 ps in R), so it runs more.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - step
     - TT
     - FF
     - SS
   * - range pass, every arc of every flavour
     - 535
     - 507
     - 591
   * - chain edge and gate loads (h = 1 to 8, INVx1 for tau and every arc)
     - 699
     - 699
     - 699
   * - lumped-load fit grid, the flavour's slews by 4 loads
     - 2464
     - 2352
     - 3024
   * - rings (one per input pin) and transfer sweeps (one per arc)
     - 129
     - 129
     - 129
   * - leakage, one DC operating point per input vector of every cell
     - 126
     - 126
     - 126
   * - input energies, one run per side state that holds the output and slew of the axis (111 states)
     - 814
     - 777
     - 999
   * - unseen lumped-load points, 14 to 17 per arc
     - 1204
     - 1176
     - 1344
   * - two-stage benches of the pin loads and the edge-shape correction, every pin as receiver with five drivers and every further side state of it with two, less the points whose pairings judged stages use
     - 2988
     - 2988
     - 2988
   * - chain benches, 56 tuning chains benched once and 32 judged chains, two input edges each
     - 176
     - 176
     - 176
   * - OpenSTA runs: the kit's Liberty and 16 candidates on the tuning chains, the kit's and the written Liberty on the judged chains
     - 2032
     - 2032
     - 2032

Before the tuning families were added, the tuning chains were benched again for every pair of pin model and form, because the bench window followed the estimate: 16 tuning chains under six pairs and 24 judged chains gave 240 chain benches a corner (192 of them tuning), with 352 OpenSTA runs over seven candidates. The window now follows the bracket's high end, which lies above every estimate that the choice tries (``test_the_bench_window_holds_every_pin_model_and_form``), so ``arc-effort correction`` benches each of the 56 tuning chains once for both edges (112 runs) and judges all six pairs on those runs, and ``arc-effort capacitance`` finds the same runs in the cache.

The further side states add 776 two-stage runs a corner to the 2212 of the first states (13 states a flavour, each at 2 drivers by 10 points, less 4 points of R whose pairings judged stages use), about 35% more; with all five drivers they would have added 1950.

The energy of every output edge comes from the table runs, whose supply charge was already measured, so power adds only the leakage and input-energy runs above.

At TT alone the supply sweep adds 1260 DC runs (84 arcs at 15 supplies; no arc needed a bisection) and the sizing sweep 471 FO4 runs (157 per flavour, the kit's sizing shared by both sweeps). A table-bench run takes 0.06 s for a short window and about 0.7 s for 480 ps slews at 12 fF, on one core with the 1 ps maximum step, and the SS runs at 960 ps are longer again. A gate-load run of AOI22xp5 at h = 8 holds 17 copies of the cell and took about 4 s.

The CI sample runs the range pass of its cells and the three end arcs (13, 27 and 7 runs at TT, FF and SS, 563 before the axes were frozen) and about 1600 characterisation runs, then the chain check at the three corners (264 chain benches and 528 OpenSTA runs over the 44 judged chains), the supply sweep of its TT cells (90 runs) and the sizing sweep of INVx1_R (157 runs).

The seven built kinds of the second step add 31 arcs a flavour, 93 a corner, to 59 arcs a flavour and 39 variants in all. Their build ran with every run of the first six kinds in the cache, so the runs simulated below are theirs, with the leakage runs of every cell, whose bench changed with this step (``build/reports/runs_CORNER.json``, ``build/model/CORNER/correction.json``, the logs of the steps).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - step of the second build
     - TT
     - FF
     - SS
   * - range pass at the frozen axes, two runs an arc of every cell of the catalogue, three flavours
     - 387
     - 375
     - 375
   * - characterisation runs simulated (gate loads, leakage, fit grid, rings, transfer sweeps, input energies, unseen points)
     - 5612
     - 5670
     - 6828
   * - characterisation runs found in the cache
     - 5747
     - 5319
     - 6381
   * - two-stage benches, every pin of the built kinds as receiver, 1616 of them for further side states
     - 6378 (3390 new)
     - 6378 (3390 new)
     - 6378 (3390 new)
   * - chain benches, 56 tuning chains once and 44 judged chains, two input edges each
     - 200 (24 new)
     - 200 (24 new)
     - 200 (24 new)

Each corner's steps ran on seven workers of the eight-core machine, the characterisation of one corner beside the correction and capacitance steps of the corner before. The characterisation took 794, 1629 and 2960 s at TT, FF and SS, the correction step 20, 32 and 16 min and the capacitance step 6, 6 and 4 min. The range pass counts include NOR3xp33, which is measured at the frozen ends though it is not built; its gate-load runs took 36 to 124 s each on one core with the default solver (one NOR3xp33_R gate-load run at h = 2 took 108710 Newton iterations for its transient), so a build of its nine variants was stopped.

The CI range pass now measures only the sample's cells and the cells of the three arcs that set the frozen ends, two runs an arc: 13 runs at TT (R), 27 at FF (L) and 7 at SS (SL), against 563 for the passes over every arc of the sampled flavours before.

The flop DFFHQNx1 adds its own benches (``arc-effort flop``). One flavour and corner ran 1168 (TT L) to 2910 (SS R) bench runs, 17,627 over the nine, against about 1,100 in the plan's estimate: a search takes about 9 runs rather than 6 (the relaxed run, the two bracket ends and six steps), the grids of the slow corner and of the four setup tables of D falling gained rows and columns, and every grid cell's middle is a search of its own. A flop run takes 1 to 6 s on one core with the 4 ps step, the longer at slow CLK edges and at SS, and a stored-state leakage run of 200 ns about 10 s. The nine ran at the same time, two workers each, on the eight cores in about 70 minutes, restarted three times from the cache after mends to the bench.

The CI sample runs DFFHQNx1_R at TT (``arc-effort flop --sample``): the clock-to-QN tables on the fit grid and at their unseen points, the setup table of D rising at its 25 grid points and 16 middles on the committed axes, one hold point, the high pulse width at the first CLK slew for either stored value, and one stored-state leakage, 525 runs. On cores 0 and 1 of the eight-core machine, with an empty cache and the rest of the machine busy with tests, it took 5 min 47 s (564 s of user time).

Times
-----

Hosts differ in speed, so from the twelfth column on a two-core time is given with the time of one fixed ngspice run on the same host (``../shared/tools/reference-run``), where that run was taken; the thirteenth has none. The reference run is taken outside CI, which never calls it. The budget is the two-core time scaled to a slow host whose reference run takes 16 s, that is the two-core time times 16 s over the host's reference time. It must stay at 40 minutes or under. Past 50 minutes the sample shrinks by whole cells and the plan goes back to design review. No unseen point, fault, judged chain or ``signoff`` item is cut to meet it.

Every ``.ci/run`` below ran on a fresh clone with an empty cache and an empty HOME, under ``/usr/bin/time -v``. The first two ran at the same time, pinned with ``taskset``, one on cores 0 and 1 and one on cores 2 to 7 of the eight-core machine, with AOI22xp5_SL still in the SS sample. The third ran pinned to cores 0 and 1 of a later eight-core machine of the same kind, at commit 99a2888, beside the full ``make`` on cores 2 to 7. The fourth ran unpinned and alone on all eight cores of that machine, at commit b2fa9fb, which later commits change only in their documents. The fifth ran pinned to cores 0 and 1 at commit 5807f3a, the release 1.0.0 set fitted with the staged form and the refinement of every fit, beside the release build and its sign-off on cores 2 to 7. The sixth and seventh ran at the same time at commit da409f9, the release 1.0.1 set, one pinned to cores 0 and 1 and one to cores 2 to 7 of a later eight-core machine of the same kind. The eighth ran unpinned on all eight cores at commit d7a02f6, the first build of release 1.1.0, beside the refits of ``tests/test_same_fit.py`` over all 54 models on the same cores for its first minutes, and the ninth pinned to cores 0 and 1 at commit 690b97d, which differs from the released set only in the leakage values, beside a full ``make`` and the release sign-off on cores 2 to 7. The tenth and eleventh ran at the same time at commit 8927ae9, the light paths, on cores 0 and 1 and on cores 2 to 7. The twelfth ran pinned to cores 0 and 1 at commit b162e84, the tuning families, beside the build of the pin loads per side state on cores 2 to 7; a six-core run started beside it was stopped to free those cores. Its reference run, 15.25 s, was taken beside other runs on the remaining cores. The thirteenth ran pinned to cores 0 and 1 at commit fe18bca, the pin loads per side state, beside refit runs on cores 2 to 7. The fourteenth ran pinned to cores 0 and 1 at commit 1cad2d5, with the tests on every core and the refit tests on two committed pins, alone on the machine; its reference run was taken on the idle machine just before and twice just after it. The fifteenth and sixteenth ran at the same time at commit 6f67535, the seven more kinds, one pinned to cores 0 and 1 with ``TIMED`` set and one to cores 2 to 7, alone on the machine; the reference run was taken three times on the idle machine just before them and twice just after. The worker count follows the usable cores.

.. list-table::
   :header-rows: 1
   :widths: 13 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6

   * - measure
     - 2 cores, with AOI22xp5_SL
     - 6 cores, with AOI22xp5_SL
     - 2 cores, without it
     - 8 cores, without it
     - 2 cores, release 1.0.0
     - 2 cores, release 1.0.1
     - 6 cores, release 1.0.1
     - 8 cores, release 1.1.0
     - 2 cores, release 1.1.0
     - 6 cores, light paths
     - 2 cores, light paths
     - 2 cores, tuning families
     - 2 cores, pin loads per side state
     - 2 cores, tests on every core
     - 2 cores, seven more kinds
     - 6 cores, seven more kinds
   * - ``.ci/run`` whole
     - 51 min 50 s
     - 22 min 23 s
     - 35 min 8 s
     - 16 min 21 s
     - 35 min 27 s
     - 21 min 0 s
     - 11 min 3 s
     - 13 min 28 s
     - 23 min 46 s
     - 16 min 33 s
     - 29 min 40 s
     - 60 min 9 s
     - 44 min 9 s
     - 33 min 26 s
     - 51 min 21 s
     - 25 min 31 s
   * - reference run (``../shared/tools/reference-run``, the same host)
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - 15.25 s
     - not measured beside it
     - 11.40 s before, 14.33 and 14.47 s after
     - 16.91, 17.38 and 17.35 s before, 11.09 and 15.08 s after
     - the same readings
   * - two-core time scaled to the slow host (times 16 s over the reference run)
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - 63 min 7 s
     - -
     - 37 min 20 s on the median reference (46 min 56 s on the fastest)
     - 48 min 35 s on the median reference (74 min 5 s on the fastest)
     - -
   * - sample characterisation, TT / FF / SS
     - 135 / 553 / 540 s
     - 63 / 187 / 197 s
     - 134 / 474 / 60 s
     - 63 / 183 / 60 s
     - 212 / 490 / 50 s
     - 71 / 187 / 14 s
     - 26 / 70 / 11 s
     - 21 / 51 / 19 s
     - 58 / 154 / 18 s
     - 45 / 103 / 15 s
     - 108 / 237 / 24 s
     - 187 / 457 / 33 s
     - 157 / 468 / 30 s
     - 107 / 301 / 30 s
     - 176 / 390 / 40 s
     - 74 / 158 / 25 s
   * - unit and simulation tests
     - 84 s
     - 76 s
     - 62 s
     - 61 s
     - 57 s
     - 267 s
     - 172 s
     - 280 s
     - 437 s
     - 408 s
     - 463 s
     - 1102 s
     - 697 s
     - 264 s
     - 306 s
     - 269 s
   * - ``signoff`` arcs, reference and faults
     - 164, 118 and 452 s
     - 70, 113 and 234 s
     - 126, 86 and 357 s
     - 54, 88 and 143 s
     - 96, 68 and 392 s
     - 47, 32 and 154 s
     - 28, 36 and 114 s
     - 28, 36 and 77 s
     - 56, 39 and 167 s
     - 50, 60 and 64 s
     - 94, 54 and 130 s
     - 147, 97 and 197 s
     - 90, 58 and 112 s
     - 111, 72 and 136 s
     - 200, 126 and 159 s
     - 150, 192 and 127 s
   * - peak resident memory of the whole run
     - 1.17 GB
     - 1.20 GB
     - 1.20 GB
     - 1.23 GB
     - 1.21 GB
     - 1.17 GB
     - 1.19 GB
     - 1.23 GB
     - 1.25 GB
     - 1.23 GB
     - 1.23 GB
     - 1.23 GB
     - 1.21 GB
     - 1.18 GB
     - 1.98 GB
     - 1.99 GB

The light-path change (commit 8927ae9) was measured with two runs at the same time, one pinned to cores 0 and 1 and one to cores 2 to 7. On two cores the run grew from 23 min 46 s to 29 min 40 s. The chain check at three corners, now 24 judged chains with the light family, took 8 min 26 s (148, 144 and 214 s at TT, FF and SS, from the report files' times), against 2 min 50 s on six cores. ``signoff``'s faults fell from 167 to 130 s on two cores, because each ``[[fault]]`` now names the one item that must fail, while its arcs check took 94 s with the same 2845 items (56 s in release 1.1.0's two-core run) and its logic check 55 s, with the six-core run beside it. The sample characterisation took 108, 237 and 24 s, the tests 463 s. The eight kinds of the next catalogue step add cells to ``signoff``'s arcs, logic and reference checks and chains through them to the chain check, and none of these shrink with the sample, so that step is to be measured term by term on two cores before it lands.

With the tests on every core and the refit tests on two committed pins (commit 1cad2d5), the two-core run took 33 min 26 s. Its terms, each with its wall time and the CPU seconds of its processes (``TIMED`` set on ``make check``, see ``Makefile``): the environment 34 s, the range passes 39, 28 and 48 s (75, 54 and 94 s of CPU), the sample characterisation 107, 301 and 30 s (211, 587 and 43 s), the sweeps, the Liberty, the reports and the flavours 64 s (109 s), the chain check 278, 226 and 326 s (551, 443 and 643 s), the mapping 6 s, the tests 264 s (400 s) and ``signoff`` 255 s (449 s), 3696 s of CPU in all. The tests took 697 s in the run before the change, single-process; ``tests/test_same_fit.py`` took 443 s on one worker of a four-worker run with the planted case on both states of XOR2xp5_L A, most of it in that case's three refits, and 193 s alone on two cores with the planted case on B = 0 alone. The reference run of this host read 11.40 s before the run and 14.33 and 14.47 s after it, on an idle machine, a spread like the slow host's 13.5 to 18.9 s. On the median reading the budget is 37 min 20 s, under the 40 minutes; on the fastest it would be 46 min 56 s, over 40 and under 50. The chain check is now the largest term (830 s of wall time, 1637 s of CPU), then the characterisation, the tests and ``signoff``. A first run of commit 360a180 took 34 min 2 s on cores 2 and 3, with six stray refit processes of an interrupted measurement on the same cores, and is not in the table.

The tuning families (commit b162e84) took the two-core run to 60 min 9 s, past the 60 minutes of the specification. Its terms, from the file times of the run's build folder: the environment 45 s, the range passes 194 s, the sample characterisation 187, 457 and 33 s, the sweeps, the Liberty and the reports 77 s, the chain check 1152 s (310, 346 and 496 s at TT, FF and SS, against 148, 144 and 214 s for the light paths), the tests 1102 s (463 s) and ``signoff`` about 350 s. The chain check now benches 32 judged chains at each corner in the window of the bracket's high end, longer than the window of the estimate, and the tests gained the bench-window test over the three corners' tuning chains and OpenSTA's stage delay against a plain deck. The run was made beside a build on the other six cores, as the tenth was; how much of the growth is that build's is not measured here. The next change of the budget (tests on every core and refit tests on a small sample, with the time scaled by a reference run) answers it.

With the flop (commit 7436077) the two-core run took 1 h 16 min 8 s and ended SIGNOFF OPEN, with only the pending rows open. It ran pinned to cores 0 and 1 beside a six-core run of the same commit on cores 2 to 7 for its first 42 minutes, and beside the eight-core check of the next commit for its last 22. The six-core run took 42 min 12 s with the same verdict. The two-core terms, from the ``step`` lines of ``TIMED``, each with its wall time and the CPU seconds of its processes:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - term
     - wall
     - CPU
   * - range passes, TT / FF / SS
     - 6 / 10 / 4 s
     - 8 / 18 / 5 s
   * - sample characterisation, TT / FF / SS
     - 178 / 404 / 38 s
     - 335 / 784 / 51 s
   * - flop sample (``arc-effort flop --sample``, 525 runs)
     - 461 s
     - 757 s
   * - sweeps, Liberty, reports and flavours
     - 95 s
     - 149 s
   * - chain check, TT / FF / SS
     - 736 / 619 / 739 s
     - 1435 / 1204 / 1442 s
   * - mapping, adder and counter, three corners
     - 14 s
     - 11 s
   * - tests
     - 721 s
     - 1272 s
   * - ``signoff`` (arcs 298 s over 5971 items, logic 158 s, reference 166 s, faults 187 s over six)
     - 501 s
     - 863 s

The host's reference run read 13.32 and 17.00 s before the runs and 14.77 s after the two-core run, beside the eight-core check. On the median reading the budget is 82 min 28 s, over the 40 minutes, over the 50 at which the sample shrinks by whole cells, and over the 60 minutes that CI must keep. Every term but the range passes grew against the run of the seven more kinds, partly because six or eight other cores were busy beside it: the chain check by 449 s on the same chains, the tests by 415 s (the refits of all nine clock arcs, about 40 s each with the loaded form, of which the next commit keeps one), ``signoff`` by 129 s and the flop sample added 461 s. The next commit (da3700f) takes MAJIxp5_L out of the FF sample and refits one clock arc. Its two-core time was not measured: it would save part of the FF sample's 404 s and of the tests' 721 s, which leaves the run over 60 minutes on two cores. The chain check, 35 minutes here, is the term that must come down, and that goes back to design review; no judged chain, unseen point, fault or ``signoff`` item is cut to meet the budget.

With the seven more kinds (commit 6f67535) the two-core run took 51 min 21 s and ended SIGNOFF OPEN, with only the rows of NOR3xp33 and DFFHQNx1 open; the six-core run beside it took 25 min 31 s with the same verdict. Its terms, from the ``step`` lines of ``TIMED``, each with its wall time and the CPU seconds of its processes: the environment and the rest 49 s, the range passes 5, 10 and 4 s (8, 18 and 6 s of CPU), against 39, 28 and 48 s before, because they now run only the sample's cells and the three end arcs; the sample characterisation 176, 390 and 40 s (341, 759 and 52 s); the sweeps, the Liberty, the reports and the flavours 81 s (135 s); the chain check 481, 532 and 632 s (953, 1048 and 1251 s), against 278, 226 and 326 s with 32 judged chains; the mapping 5 s; the tests 306 s (496 s); and ``signoff`` 372 s (652 s), of which arcs 200 s over 5858 items (2845 before), reference 126 s, faults 159 s and logic 124 s. That is 5772 s of CPU in all, against 3696 s. The chain check, now 44 judged chains and 88 pairs a corner, is more than half of the run: the eight ``newkinds_`` chains hold five to eight stages at fanouts up to 4 with wire, so their benches are longer than those of the light sets.

The host's reference run read 16.91, 17.38 and 17.35 s before the run and 11.09 and 15.08 s after it, a wider spread than the slow host's. On the median reading the budget is 48 min 35 s, over the 40 minutes and under the 50 at which the sample shrinks by whole cells; on the fastest it would be 74 min 5 s. The 40 minutes are therefore missed. The sample is not the term that grew: the chain check grew by 815 s and ``signoff`` by 117 s, while the range passes fell by 96 s. Shrinking the sample by whole cells would take at most the FF sample's 390 s, and no judged chain, unseen point, fault or ``signoff`` item is cut to meet the budget. The next step, the flop, adds its own sample and chains, so the chain check's cost per chain has to come down first; that is not built here.

With AOI22xp5_SL at SS in the sample the two-core run took 51 min 50 s, past the 50 minutes at which the architecture has the sample shrink by whole cells, so AOI22xp5_SL left it; without it the two-core run took 35 min 8 s, and 35 min 27 s for release 1.0.0, whose TT sample took 212 s against 134 s with the fourth form and the refinement of every fit, while the faults took longer beside the release build on the other six cores. The unseen points were not thinned. The two two-core runs were made on different machines of the same kind, so their difference is not all the sample's. The chain check at three corners took about 17 minutes of the first two-core run, most of it in the 96 chain benches. Release 1.0.1 ran in 21 minutes on two cores, of which ``tests/test_same_fit.py`` took about 3.5 minutes more than the tests of release 1.0.0; the shorter characterisation against release 1.0.0's two-core run is mostly the later machine's, which was also free of a build beside the run. Release 1.1.0 ran in 23 min 46 s on two cores. Its sample adds 88 input-energy and 21 leakage runs at TT, 48 and 12 at FF and 2 leakage runs at SS, and its tests take 170 s more than those of release 1.0.1, most of it in the shipped-set checks of ``tests/test_power.py`` (crossovers and interpolation of every energy table, about 26 s each on one core) and the wider refits of ``tests/test_same_fit.py``.

The full ``make`` at three corners, on a fresh clone pinned to six cores (``taskset -c 2-7 make``), took 1 h 16 min 12 s at commit 99a2888: characterisation 989 s at TT, 768 s at FF and 1198 s at SS on six workers (4185, 4073 and 4745 runs simulated, 311, 283 and 451 found in the cache of the same run, none failed), then the supply and sizing sweeps and the chain check at three corners, with a peak resident memory of 295 MB. Its first 35 minutes ran beside the third ``.ci/run``. ``signoff run signoff/arc-effort.toml --release`` on that build failed its rebuilt check at first, because the committed TT model of XOR2xp5_R had been fitted before the minimax refinement of the fit was added (worst fit ratio 0.89 committed against 0.74 and 0.78 fresh); the fresh set was published, and the run then ended SIGNOFF OPEN with only XOR2xp5_R at SS open.

The set of release 1.0.0 was fitted again with the staged form and the refinement of every fit. Its simulations came from the cache of a full build of the earlier code, made beside it (1 h 27 min on six workers, 4185, 4073 and 4745 runs simulated), and only the unseen points that the new grids moved were simulated afresh: 268 runs at TT, 234 at FF and 343 at SS. ``make`` on that cache, with every characterisation run found in it, took 20 min 57 s on eight workers: the characterisation step, with nothing to simulate, took 292, 260 and 328 s at TT, FF and SS, most of it fitting, and the chain benches were run again, because their windows follow the calculator's timing of each path.

The set of release 1.0.1 was fitted with the fit of the method's section Same result on every host. A full ``make`` of release 1.0.0's code on a fresh clone, pinned to six workers, took 1 h 1 min and simulated 4185, 4073 and 4745 runs at TT, FF and SS; the new fit then simulated only the unseen points that its grids moved, 988, 844 and 766 runs, in a characterisation step of 237, 134 and 236 s on six workers. Its last ``make``, on the full cache, took 8 min 12 s on seven workers, of which the characterisation step, all of it fitting, took 148, 102 and 147 s. The fit of one table takes 2 to 15 s on one core, about 50% more than in release 1.0.0, most of it in the complex-step derivatives and the Newton steps. ``tests/test_same_fit.py`` refits the CI sample twice and the planted case three times: 3 min 10 s on eight cores, alone.

Calculator speed
----------------

``arc-effort chain`` times many chains in one process, so a path costs the model's time and not Python's start. The 16 judged chains were named 32 times on one command line, 1024 path and input edge timings, each with its estimate, low end and high end (``/usr/bin/time arc-effort chain tests/cases/chains ... --csv``, one process on an otherwise idle machine). The chain bench in ngspice was timed on five of the same chains as single ``ngspice -b`` runs, each of which times both input edges.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - measure
     - time
   * - 1024 path timings in one process
     - 6.5 s in all, about 6 ms a path and input edge after the 0.4 s start
   * - one chain file, one process
     - 0.4 to 0.5 s
   * - chain bench in ngspice, both input edges (decoder_r, parity_sl, vote_r, drawn_05, drawn_02)
     - 2.5, 3.6, 7.9, 11.0 and 22.4 s

A path in the calculator therefore costs about one thousandth of its direct run (7.9 s for two paths at the median, against 12 ms). The bracket, carried as intervals over five input slews and three loads per stage, took the 1024 timings from 4.45 to 6.5 s. The calculator reads only the model files of the cells it times, and no kit netlist. The first times rose to 19.6 s for the 1024 timings until the arcs and pin loads of a cell were kept once read.

Engine settings that the times depend on
----------------------------------------

ngspice's OSDI device loop takes its thread count from ``num_threads`` and ignores ``OMP_NUM_THREADS``. With its default and ``OMP_WAIT_POLICY=passive`` a short run took 1.1 s instead of 0.37 s, so every run folder's ``.spiceinit`` sets ``num_threads=1``. A maximum step of 2 ps halved the run times but made the operating point of AOI22xp5_R B1 gate-load decks at h = 4 and 5 end in "Timestep too small", so the step stays at 1 ps. The gate-load window assumes 0.7 fF a copy, which halved the gate-load time against a first setting of 1.5 fF with no run failing its settle check.
