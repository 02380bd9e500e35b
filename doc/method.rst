Method
======

arc-effort characterises each arc of a cell twice. Gate-load benches give the logical-effort parameters g, p and tau that the user reads. Lumped-load benches give the Liberty tables, because OpenSTA and ``signoff`` take the table load as a capacitor. Both run on the kit's extracted netlists (``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_FLAVOUR.sp``) with the BSIM-CMG OSDI model and the corner's model card, which is the netlist and model that ``signoff`` simulates.

Thresholds and units
--------------------

The header of the kit's NLDM library for the corner (``asap7sc7p5t_SIMPLE_RVT_TT_nldm_*.lib.gz`` under ``$FLOW_HOME``) gives every threshold and unit. The reader fails on a missing file, a missing attribute or a garbled value, and never substitutes a default.

======================  =========================
attribute               TT value
======================  =========================
delay thresholds        50% of the supply, both edges
slew thresholds         10% and 90%, both edges
slew derate             1.0
units                   1ps, 1ff, 1V, 1mA, 1pW, 1kohm
======================  =========================

Cells, arcs and side states
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 35 20 30

   * - cell
     - function of Y (Liberty)
     - ports in netlist order
     - side states per pin
   * - INVx1
     - ``!A``
     - A
     - 1
   * - NAND3xp33
     - ``!(A * B * C)``
     - A B C
     - 1
   * - NOR2xp33
     - ``!(A + B)``
     - A B
     - 1
   * - AOI22xp5
     - ``!((A1 * A2) + (B1 * B2))``
     - A1 A2 B2 B1
     - 3, all negative
   * - XOR2xp5
     - ``(A ^ B)``
     - A B
     - 2, one positive and one negative
   * - MAJIxp5
     - ``!((A * B) + (A * C) + (B * C))``
     - B C A
     - 2
   * - INVxp33
     - ``!A``
     - A
     - 1
   * - NAND2xp33, NAND2xp5
     - ``!(A * B)``
     - A B
     - 1
   * - NOR3xp33 (not built)
     - ``!(A + B + C)``
     - A B C
     - 1
   * - AOI21xp33
     - ``!((A1 * A2) + B)``
     - A2 A1 B
     - 1 on A1 and A2, 3 on B
   * - OAI21xp33
     - ``!((A1 + A2) * B)``
     - A1 A2 B
     - 1 on A1 and A2, 3 on B
   * - OAI22xp33
     - ``!((A1 + A2) * (B1 + B2))``
     - A1 A2 B2 B1
     - 3
   * - XNOR2xp5
     - ``!(A ^ B)``
     - A B
     - 2, one positive and one negative

Each cell exists as ``CELL_ASAP7_75t_R``, ``_L`` and ``_SL``. The six first kinds give 18 variants with 28 arcs per flavour, and the eight kinds of the second step 34 more arcs per flavour, of which the 31 of its seven built kinds are characterised, so 39 variants with 59 arcs per flavour are shipped. NOR3xp33 is in the catalogue but not built: ngspice's transient of its gate-load benches takes 36 to 124 s a run with the default solver (NOR3xp33_R A at h = 1 and 2, NOR3xp33_L A at h = 1, about 30 Newton iterations a time point, against 0.2 to 0.5 s for the other new kinds at h = 1), and stops at "timestep too small" in the shaping chain's last inverter with KLU at h = 2 and more. Its nine variants stand in ``signoff/pending``, and a judged chain through it is refused under its row. The function is stated once. The side states that sensitise a pin, and the sense of each, are found by enumerating the other inputs, and the port order is read from the netlist. Every side state is an arc of its own: it is characterised, fitted and judged at its own unseen points.

Every arc of a flavour is fitted on the same grid of slews and loads, and the side states of a pin share one written grid. A pin with several side states is written as one timing group without ``when`` and one group per side state with ``when``. At every entry of the group without ``when`` the state with the largest delay gives both the delay and the output slew, separately for the rising and the falling output. The written grid gains a point wherever the slowest state changes along a grid row or column, so that the kink of the delay lies on a grid point. The slowest state's slew jumps at such a crossover, because the two states' slews differ there, and no table can interpolate a jump. Only the delays of the group without ``when`` therefore take part in the interpolation check. The written pin capacitance is described under Pin capacitance below.

Netlist preparation
-------------------

One cell and its ``PM_`` parasitic subcircuits are copied from the kit netlist into ``build/netlist/FLAVOUR/CELL.sp``. Continuation lines are joined, the ``$`` annotations are dropped, every ``M`` device is renamed ``NM`` (the OSDI device needs a leading N) and its ``W=`` is dropped, since the OSDI model takes the width from ``nfin``. The port order is read from the ``.subckt`` line. A subcircuit multiplier ``m`` is never used, because ngspice does not apply it to the ``N`` devices.

Benches
-------

Every bench is a Jinja2 template under ``arc_effort/templates`` and renders to a plain ngspice deck with a title line. Each run holds one rising and one falling input edge, and both output edges are measured in it.

===================  ==============================================================
element              delay bench
===================  ==============================================================
drive                four INVx1 of the flavour (gate-load bench), or the recorded chain edge replayed by a PWL source at any slew (table bench)
charge meter         0 V source ``vmeter`` in series with the pin; input capacitance is its charge over one input edge divided by the supply
side pins            DC sources at the side state's levels
cell supply          ``vdut`` feeds only the cell under test
gate load            h separate copies of the cell on the same pin, behind their own 0 V meter ``vload``, each driving one further copy
lumped load          ``cload``, set by ``alterparam``
transient            ``.tran 0.2p tstop 0 1p``; the 1 ps maximum step is the same in every run
===================  ==============================================================

The run window follows from the run's own slew and load: the half period is the full input edge plus 80 ps plus 70 ps per fF. The first window ends where the second input edge leaves its rail. The output must be within 2% of its rail at the end of each window, or the run fails. Every level of an output edge is read at the output's last crossing of that level inside the edge's own window. A fast input can pull the output through a threshold and back before the output's own edge: with XOR2xp5_R B falling in 3.6 ps (A = 0) into 0.16 fF the output dips through 90% of the supply, returns above the supply and only then falls, and its first crossing of 90% gave a 10-90% time of 20.2 ps for an edge of 7.1 ps. The chain bench reads its nodes the same way. A ``.nodeset`` gives the logic level of every driven node at time zero, because some gate-load decks found no operating point without it. A run whose operating point fails is run again with the KLU solver (``.option klu``), and if that fails too, with gmin stepping from the start (``.option noopiter``), and only then fails. The kit's device model can reach NaN inside a cell in ngspice's first direct Newton iteration, and gmin stepping, source stepping and the transient operating point then all fail from that state. No single setting served every deck. With the default solver the heavy tuning chain heavy_family_14 found no operating point at FF. With KLU for every chain bench, the light tuning chain light_family_01 found none at FF, and with gmin stepping from the start, four two-stage points of XOR2xp5_R A into four NAND3xp33_R A found none at TT, where the default passed them. Each of these decks converged, run with ``ngspice -b``, under one of the other two settings. The engine prints how many runs needed a retry.

The table benches replay the chain's own edge. The edge is recorded once per flavour from the four-inverter chain driving INVx1 at h = 1, at 13 levels from 1% to 99% of the supply. The rising and the mirrored falling shape, in units of their 10-90% slew from the 50% point, are averaged and extended linearly to 0 and 100%. The same shape is written to the Liberty as ``normalized_driver_waveform``, and ``signoff`` replays it when it simulates the tables.

The engine
----------

Each worker process holds one libngspice session, driven through InSpice 1.5 (a ctypes binding stands in if InSpice will not load). The OSDI model is loaded once per session from the run folder's ``.spiceinit``, together with ``set num_threads=1``. ngspice's OSDI device loop takes its thread count from ``num_threads`` and ignores ``OMP_NUM_THREADS``. With the default and ``OMP_WAIT_POLICY=passive`` a run took 1.1 s instead of 0.37 s. One circuit serves every lumped load and slew of an arc: values change with ``alterparam`` and ``reset``. Each worker has its own run folder ``build/run/PID`` and is restarted after 200 runs. Only the measured vectors are saved, and ``destroy all`` follows every run.

A run whose deck does not load, whose output holds an error line, or that prints no value for one of its measures raises an error naming the deck, its values and the measure. A failed run stops the characterisation. A singular matrix counts as such an error only when no gmin or source stepping completes after it: at SS (100 C) the first operating-point attempt of the AOI22xp5_R A2 gate-load deck at h = 1 ends in one, and ngspice's dynamic gmin stepping then converges. Results are cached under ``build/cache`` in one JSON file per run, keyed by the SHA-256 of the deck text, the run's values, the content digest of every included file, the OSDI file and the libngspice file. Decks name project files relative to the run folder, so a copy of the project at another path finds the same keys.

Logical effort
--------------

For every arc and output edge the gate-load delays at h = 1, 2, 6 and 8 are fitted by least squares as d = a + b h. tau is the mean of the INVx1 rise and fall slopes, so the inverter's g averages 1. Then g = b / tau and p = a / tau. The held-out fanouts h = 3, 4, 5 and 7 are run and judged.

The step-input skeleton of the table form gives the lumped-load parameters g_C = b_C C_in / tau and p_C = a_C / tau. The parameter file reports both and the ratio g / g_C. Over the 354 arc-edges at TT the ratio is 0.69 to 1.16, and below 1 on 347 of them (``arc-effort report``, ``build/reports/parameters_tt.csv``), so a gate load usually draws less charge before the 50% point than a capacitor of the same charge-measured capacitance. The seven above 1 all lie on pin B of XOR2xp5 and XNOR2xp5, the largest on XOR2xp5_SL B rising with A = 0 (1.16).

Table form
----------

Each of the four tables of an arc (delay and output slew, rise and fall) is fitted over the whole range by one smooth model in input slew s and load C. Every form holds the step-input delay D = a + b C and the bend

    B = k s - c s^2 / (D + m s)

whose slope is k at a fast input and turns to k - c / m at a slow one, near a slew of D / m.

============  ===============================================================================
form          model
============  ===============================================================================
saturating    d = D + B
damped        d = D + B, with k replaced by k (1 - f D / (D + h))
staged        d = D + B + A s / (s + w)
split         d = D + B - q u^2 / (u + r D), with u = max(s - s0, 0)
============  ===============================================================================

The damped form lets the slope at a fast input fade (f > 0) or grow (f < 0) as the load grows. It was added for the output slew of NAND3xp33_SL C falling, whose dependence on the input slew at 12 fF is half of that at the lightest load, and which the other forms then missed by a ratio of 1.18 at a fit point and 1.22 at an unseen point.

The staged form is for arcs that pass through an internal stage, such as XOR2xp5 with its output following the input. The internal stage adds a delay that grows with the input slew and saturates at A, whatever the load, and the bend cannot hold it because its knee moves with D. At SS in R, over inputs of 5 to 960 ps, the falling delay of XOR2xp5_R A with B = 0 and of B with A = 0 missed at fit points by 1.03 and 1.09 with the forms of release 1.0.0 that lacked it. Its least-squares search starts from the saturating fit, which it holds at A = 0.

The split form adds a second slew segment above s0 that joins the first with equal value and slope. s0 lies between the second fit slew and the top of the axis, because at the lightest slew the added term is a second bend of the same shape as B, and the two can trade places.

The bounds keep every denominator away from zero, so no form has a pole inside the table: a and b are positive, c, q and A are zero or more, h, r and w are positive, f lies between -1 and 1, and m between 0 and 1. At m = 1 the bend lies at a slew of D, and beyond it the bend leaves the table and c and m act only through c / m. k may be negative, because a delay can fall as the input slows.

The fit is least squares weighted by the limit at each point (residual over max(5% of the value, 2 ps)), from a fixed set of starting points: six for the saturating form (four of them drawn with a fixed seed), each of them with two knees for the damped and split forms, and the saturating fit with two first stages for the staged form. The least-squares fit of every form is then refined towards the smallest worst ratio, because least squares can leave one point near the limit that a small shift clears. The refinement is a second least-squares fit, from the first, of each ratio over the first fit's worst ratio raised to the 8th power, so it minimises the sum of the 16th powers of the ratios, which stands in for their maximum. The plain ratios at a weight of 1e-3 and the pulls (below) stay in it, so that points away from the worst still fix every direction. On the fit points of the rising delay of XOR2xp5_R B with A = 0 at TT (``build/model/tt/R/XOR2xp5_ASAP7_75t_R.json`` after ``make``) the refinement takes the worst ratio of the saturating form from 1.79 to 1.19, of the damped form from 0.29 to 0.22, of the staged form from 0.22 to 0.16 and of the split form from 0.47 to 0.39, and the staged form is kept.

Same result on every host
-------------------------

A fit must be a function of the measured values alone, because numpy and OpenBLAS choose their SIMD loops and kernels per CPU and their sums differ in the last bits from host to host. Release 1.0.0 amplified those bits: rebuilt on a host without AVX-512, its measured values agreed and its fitted values differed from the 16th digit on, and the forms of eight slew tables, the grids of eight arcs and the 42 runs at their moved points followed. The cause was a direction that the points left free. The staged form of XOR2xp5_L A (B = 0) delay fall at FF then held the bend as k s + e s D / (D + m s), and k and e cancelled as m went to zero (-16.27 and +16.33 in the release, -23.53 and +23.59 on the other host, with the same sum). The fit now follows these rules.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - rule
     - how
   * - no pair of terms cancels
     - the bend is written with its fast slope k and its curvature c, so the earlier pair k and e is one term (k + e, c = e m), and m = 0 is the pure quadratic c s^2 / D; m stops at 1
   * - no direction is left free
     - every parameter but a and b is pulled weakly towards a fixed value by one more residual each: k, c, m, f and q towards zero with a weight of 1e-3 per unit, A per 10 ps, r per 100 and s0 per 1000 ps, and the knees h and w in log towards 100 and 50 ps with a weight of 1e-2; a term whose amplitude (c, q or A) falls under 1e-12 of its unit is switched off exactly, and its knees, which then move no value, are set where their pulls hold them
   * - every fit converges
     - derivatives by complex step, exact to the last bits; tolerances of 1e-12 on the cost, the step and the gradient; 4000 evaluations a start and 2000 for the refinement, counted, not timed; then up to 30 Newton steps on the exact gradient of the same cost (its Hessian by central differences of that gradient), which end where the gradient vanishes on the parameters that no bound holds, because the trust region of least squares can stall short of that along a curved valley at a point that the last bits of its path decide
   * - ties go to a fixed order
     - a later start replaces an earlier one only when its cost is lower by 1e-6 of it; the forms are tried as in the table above, and a later form replaces the one chosen only when it lowers the worst ratio at the fit points by 0.05; the refinement is kept on the same rule
   * - grid points lie on a rounded grid
     - every point that the written grid gains (interval midpoints and side-state crossovers) and the inner loads of the starting grid are rounded to three significant digits (91.6 ps, 0.918 fF); the fit loads are those that the decks print, to six
   * - one BLAS thread
     - every table fit runs inside a limit of one thread on every loaded BLAS library (``threadpoolctl``), in the package and not only in make

``tests/test_same_fit.py`` holds a fixed few arcs, chosen for their forms, to these rules in ``make test``: the refit cases under ``tests/cases/refit``, written from the fresh models of a full build by ``arc-effort refit-cases``, which hold XOR2xp5_R A at SS (the staged form on both delay tables with B = 0) and INVx1_R A at TT (the split form of its falling slew, energies with their knees), each with every side state of its pin, because a pin's grid is shared by its states. Every measured value of the cases, fit points and unseen points, is multiplied by 1 + k 1e-12, with k a whole number from -1000 to 1000 drawn with seed 2512, and the cases are fitted, gridded and judged again without a run (``characterise.refit``). Before the budget change the test refitted the whole CI sample; ``make refit`` runs the same refits over every fresh model of a full build. The same refit runs once more in a process whose numpy is limited to its baseline loops (every dispatched feature that the host has named in ``NPY_DISABLE_CPU_FEATURES``) and whose OpenBLAS runs another kernel (``OPENBLAS_CORETYPE=Prescott``, or ``Nehalem`` where Prescott's is the host's own). Against the sample as built, the forms, the arcs kept, the written grids and the unseen points that they ask for must be equal, every table value on the grid must agree within 1e-6 of its value (of 1 fs under it), and every parameter within 1e-3 of its value or of its pull's unit (knees in log). The parameters show a free direction where the table values hardly move. A copy of the package patched with ``tests/faults/cancelling_pair.patch``, which brings the cancelling pair back without a pull, must fail both refits of XOR2xp5_L A with B = 0 at FF of the sample, moved and on baseline loops (an unjudged refit needs no other state of the pin).

Ranges and grid
---------------

The two axes are chosen together for each flavour and corner, because every output slew is some stage's input slew. Their ends (slew floor and top, load start and top) are frozen in the committed ranges file ``models/CORNER/ranges_FLAVOUR.json``, and change only through ``make re-axis`` (``arc-effort ranges --re-axis``), which sets them afresh from every arc of the flavour's built kinds and after which every cell must be built again and published. A kind added to the catalogue takes the axes as they are, so no table of a cell already shipped moves. The frozen ends below were set by the six first kinds.

The range pass (``arc-effort ranges``) runs before any table. For every named cell, and for the cells of the three arcs that set the frozen ends, it runs each arc twice: at the load start from the input slew that settled the slew floor, and at the load top from the top slew. It writes each arc's fastest and slowest output slew and its smallest charge-measured pin capacitance, with each cell's ``max_capacitance``, to ``build/model/CORNER/ranges_FLAVOUR.json``, beside a copy of the frozen ends. The table pass reads that file and fails for a cell that the pass did not measure or refused. ``arc-effort publish`` merges the measured ends into the committed file and fails if a frozen end differs. The CI range pass measures only the sample's cells and the three end arcs, and a test holds the frozen ends of every fresh file equal to the committed ones, each fresh arc's measured ends within 1% of the committed arc's, and fails when a fresh file lacks an end arc.

A cell is refused, with its figure, when its fastest output slew at the load start lies under the slew floor or its charge-measured pin capacitance lies under the load start, because either would need a re-axis of the flavour. The Liberty writer likewise leaves out a cell whose written pin capacitance lies under the load start. A cell whose slowest output slew at the load top passes the slew top gets a load axis that ends where that slew reaches the top, and that load is written as the output pin's ``max_capacitance``. It is found by regula falsi between the load start and the load top on a 0.01 fF grid, within 1% under the top, in at most eight rounds, or the range pass fails. Every other cell's ``max_capacitance`` is the load top, 12 fF, and every library header carries ``default_max_transition`` equal to the slew top. The calculator refuses a stage whose load passes the cell's ``max_capacitance`` unless ``--extrapolate`` is given, and the chain check prints such a refusal beside the range refusals.

Of the new kinds, only INVxp33_L and NAND2xp33_L at TT pass the slew top (``arc-effort ranges --corner tt L``): their ``max_capacitance`` is 11.45 and 11.33 fF, where NAND2xp33_L A reaches 319.9 ps from 320 ps (334.7 ps at 12 fF). No new cell is refused. Their nearest figures to the frozen ends, over the nine flavour and corner pairs, are a fastest output slew 0.75 to 1.87 ps above the floor (AOI21xp33 B at A1 = 0, A2 = 1 in every pair), a smallest pin capacitance 0.10 to 0.12 fF above the load start (INVxp33 A), and a slowest output slew at the load top 15.8 ps (SS SL) to 212 ps (SS R) under the top outside TT L (NAND2xp33 A in every pair).

The frozen ends were set by the pass that ``make re-axis`` runs. It records the chain edge, runs every arc at the top load of 12 fF with inputs of 80, 160, 320, 480, 640 and 960 ps in turn until the output slews from that input are no slower than it, and takes the charge-measured pin capacitances from those runs. Output slews rise with the input slew, so the input at the top is the slowest case under it. The slew floor then follows from runs at the load start, as below. That pass took 140 to 200 runs per flavour and corner over the six first kinds, and the pass over the cells at the frozen ends takes two runs an arc.

The load axis of every table of a flavour runs from half the smallest charge-measured pin capacitance of the six first kinds of the flavour to 12 fF, or to the cell's ``max_capacitance``. The written pin capacitance is an effective load (see Pin capacitance), and over the 1062 arc-edges of the three corners the effective load of a pin lies between 0.68 and 1.23 times its charge (``reports/parameters_CORNER.csv``, ``ceff`` over ``cin``), so half the smallest charge lies under every written value and a fanout-1 net into the smallest pin lies inside every table. A test holds every written capacitance inside every table of its library. 12 fF is 18 to 19.5 C_in of INVx1, which leaves room for wire.

The slew axis starts at the fastest output slew that the lightest load gives from the fastest input. Every arc of the flavour is run at the load floor with a 5 ps input, then again from the fastest output slew found, until that slew falls by less than 2% from one round to the next (three rounds at most, or the range pass fails). The floor is the last fastest slew rounded down to 0.1 ps, or 5 ps if no arc is faster. The axis then runs through 10, 20, 40, 80, 160 ps and on up to the top. The fit grid has these slews by four loads.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 58

   * - corner, flavour
     - load (fF)
     - input slew (ps)
     - reason (``arc-effort ranges``, ``build/model/CORNER/ranges_FLAVOUR.json``)
   * - TT, R
     - 0.165 to 12
     - 3.6 to 480
     - smallest pin NOR2xp33_R A, 0.330 fF; INVx1_R at the load floor gives 3.62 ps; the top load gives up to 400 ps (NOR2xp33_R B rising) from 480 ps
   * - TT, L
     - 0.172 to 12
     - 3.1 to 320
     - NOR2xp33_L A, 0.344 fF; INVx1_L 3.15 ps; up to 314 ps (NOR2xp33_L B)
   * - TT, SL
     - 0.179 to 12
     - 2.8 to 320
     - NOR2xp33_SL A, 0.357 fF; INVx1_SL 2.88 ps; up to 279 ps (NOR2xp33_SL B)
   * - FF, R
     - 0.180 to 12
     - 2.6 to 320
     - NOR2xp33_R A, 0.360 fF; INVx1_R 2.69 ps; up to 263 ps (NOR2xp33_R B)
   * - FF, L
     - 0.188 to 12
     - 2.4 to 320
     - NOR2xp33_L A, 0.377 fF; INVx1_L 2.47 ps; up to 233 ps (NOR2xp33_L B)
   * - FF, SL
     - 0.197 to 12
     - 2.3 to 320
     - NOR2xp33_SL A, 0.393 fF; INVx1_SL 2.33 ps; up to 217 ps (NOR2xp33_SL B)
   * - SS, R
     - 0.157 to 12
     - 5.0 to 960
     - NOR2xp33_R A, 0.314 fF; INVx1_R 5.21 ps, so the floor stays at 5 ps; up to 701 ps (NOR2xp33_R B) from 960 ps
   * - SS, L
     - 0.162 to 12
     - 4.3 to 640
     - NOR2xp33_L A, 0.324 fF; INVx1_L 4.33 ps; up to 528 ps (NOR2xp33_L B) from 640 ps
   * - SS, SL
     - 0.167 to 12
     - 3.8 to 480
     - NOR2xp33_SL A, 0.334 fF; INVx1_SL 3.89 ps; up to 435 ps (NOR2xp33_SL B) from 480 ps

The fit grid has four loads spaced evenly in log over the load span. The written grid starts from the flavour's slews and six loads, and gains an interval midpoint wherever bilinear interpolation of a model misses the model by more than a quarter of the limit at the midpoint of an edge or at the centre of a cell, up to 32 points on either axis, past which the pin's arcs fail. Every table names a ``lu_table_template`` of its own size. The written values must be finite and rise with load, and the slews must be positive. A delay may be negative: with an input of 320 ps and the lightest load the output of INVx1_SL crosses 50% before its input does, so the linear slew term of the table form may be negative too.

Note that a stage of one flavour can produce a slew that a library of another flavour does not hold (an R stage at 12 fF into an L or SL pin), and the calculator refuses such a stage unless ``--extrapolate`` is given.

Judging an arc
--------------

An arc is kept only if every measured point, the fit points included, and every unseen point lies within the limit. The figure of a point is its ratio abs(model - ngspice) / max(5% of ngspice, 2 ps). The unseen points of an arc are the four held-out fanouts on both edges and at least 12 lumped-load points off the fit grid: one between each pair of fit slews at a load between fit loads, the centres of the first and last intervals of both written axes, and those centres paired with a middle slew or load. An arc whose worst ratio is above 1, whose fit does not converge, or whose written grid fails its check is left out of the library, printed with its measured error, and listed in ``signoff/pending`` as ``arc:CELL/PIN``. If any side state of a pin misses, every group of that pin is left out.

Pin capacitance
---------------

OpenSTA takes each input pin as a capacitor of its written capacitance. A gate draws much of its charge after the driving edge has passed 50% (its Miller charge), so the charge over the full swing, C_in, overstates the load for delay. The effective load C_eff of a pin, for an edge arriving at it, is the capacitor that loads a driver like one copy of the pin: the slope of the gate-load delay per copy over the slope of the lumped-load table per fF, at the chain's edge and a load of four times C_in. Both slopes come from the pin's own gate-load and lumped-load benches, with the pin's own cell as driver.

The written ``rise_capacitance`` and ``fall_capacitance`` follow one definition for the whole library, chosen among 16 candidates on the tuning chains under ``tests/cases/tuning``. Six candidates are a value per side state (C_in, C_eff, or their midpoint) and a rule over the side states of a pin (the largest or the mean), because one value serves every state of a pin. The seventh is the pin's two-stage delay load (see Pin loads), largest over its side states like the midpoint, one value per pin and edge. The other nine are blends that lie a tenth, two tenths and so on up to nine tenths of the way from the midpoint, largest over the states, to the two-stage delay load, so that these two and the blends form one range in steps of a tenth. ``capacitance`` is the mean of the two edges. OpenSTA's table calculators take one capacitance per pin and edge for delay and for slew alike, so Liberty carries a delay load only, and the calculator's slew load has no place in it. A second load would need receiver capacitances, which OpenSTA 3.1.0 uses only with CCS driver tables, and the project writes none yet.

One capacitance per pin and edge sits between a light end and a heavy end. A lone copy on a bare node loads a fast driver less than its midpoint value, so OpenSTA reads fanout-1 paths slow, while many copies on a slower node load it more than the two-stage delay load, so OpenSTA reads heavy paths fast on that value. The tuning set therefore holds both ends: the eight chains of seed 2202, the eight light chains of seed 7707, and a light and a heavy family of 20 chains each (seeds 1212 and 1313, see Chain check). A family must keep 16 chains timed on both input edges at every corner, and a tuning chain that is not timed fails the choice unless its cell or arc stands in ``signoff/pending``, where it is printed under its row. ``arc-effort capacitance`` and ``arc-effort correction`` print each family's count.

``arc-effort capacitance`` writes a library per candidate and times every tuning chain and input edge with OpenSTA on each and with the chain bench in ngspice. The choice follows one rule. The candidates whose path errors all stay within the locked 10% go on, then those whose fast path errors stay within 2%, and of those the one with the least worst slow path error is written. Candidates within one percentage point of that slow error go to the one with the smaller worst node-slew error, because one capacitance per pin cannot match delay and slew at once. If no candidate kept every path within 10%, all would go on to the fast rule, and if none kept its fast errors within 2%, the one with the smallest fast error would be written. The choice file says which rule decided. A pick at either end of the blend range (the midpoint or the two-stage delay load) is printed as lying at that end, with the margin that its worst tuning path leaves under 10%, because a better value may then lie beyond the range. The tuning and the drawn judged chains pass through every side state of every pin of the six first kinds with more than one state, so that the state with the larger error decides between the largest and the mean.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - candidate (``make``, ``build/reports/capacitance_CORNER.json``)
     - TT paths, node slews
     - FF
     - SS
   * - C_in, largest over states
     - +2.3% to +15.4%, 22.7%
     - +2.1% to +15.1%, 24.0%
     - +1.8% to +14.1%, 22.3%
   * - C_in, mean over states
     - +1.5% to +15.4%, 22.7%
     - +1.5% to +15.1%, 24.0%
     - +1.7% to +14.1%, 22.3%
   * - C_eff, largest
     - -6.0% to +5.2%, 32.3%
     - -5.2% to +6.8%, 28.8%
     - -7.8% to +4.1%, 33.1%
   * - C_eff, mean
     - -7.0% to +3.8%, 32.3%
     - -6.6% to +5.1%, 29.2%
     - -8.5% to +2.7%, 33.2%
   * - midpoint, largest (written at TT and SS)
     - -1.3% to +9.1%, 26.2%
     - -0.6% to +9.5%, 22.3%
     - -1.7% to +8.4%, 27.0%
   * - midpoint, mean
     - -1.6% to +9.0%, 26.2%
     - -1.1% to +9.4%, 22.4%
     - -2.1% to +8.3%, 27.1%
   * - two-stage delay load
     - -6.7% to +3.2%, 33.2%
     - -6.6% to +4.6%, 31.3%
     - -6.6% to +2.6%, 33.8%
   * - blend, 0.1 of the way to the two-stage load
     - -1.7% to +8.3%, 26.9%
     - -1.0% to +8.8%, 23.0%
     - -2.2% to +7.7%, 27.7%
   * - blend, 0.2 of the way to the two-stage load (written at FF)
     - -2.2% to +7.5%, 27.6%
     - -1.5% to +8.0%, 23.9%
     - -2.6% to +7.0%, 28.4%
   * - blend, 0.3 of the way to the two-stage load
     - -2.7% to +6.8%, 28.3%
     - -1.9% to +7.2%, 24.8%
     - -3.0% to +6.3%, 29.0%
   * - blend, 0.4 of the way to the two-stage load
     - -3.2% to +6.0%, 29.0%
     - -2.4% to +6.6%, 25.7%
     - -3.4% to +5.6%, 29.7%
   * - blend, 0.5 of the way to the two-stage load
     - -3.7% to +5.2%, 29.7%
     - -3.1% to +6.2%, 26.6%
     - -3.9% to +4.9%, 30.4%
   * - blend, 0.6 of the way to the two-stage load
     - -4.2% to +4.6%, 30.4%
     - -3.8% to +5.9%, 27.6%
     - -4.3% to +4.2%, 31.1%
   * - blend, 0.7 of the way to the two-stage load
     - -4.7% to +4.2%, 31.1%
     - -4.4% to +5.6%, 28.5%
     - -4.8% to +3.5%, 31.7%
   * - blend, 0.8 of the way to the two-stage load
     - -5.2% to +3.9%, 31.8%
     - -5.1% to +5.3%, 29.5%
     - -5.4% to +2.9%, 32.4%
   * - blend, 0.9 of the way to the two-stage load
     - -6.0% to +3.5%, 32.5%
     - -5.9% to +4.9%, 30.4%
     - -6.0% to +2.7%, 33.1%

Over the 112 tuning chain and input edge pairs of each corner the midpoint of C_eff and C_in, largest over the side states of a pin, is written at TT and SS, and the second blend, two tenths of the way from it to the two-stage delay load, at FF. At every corner the fast side is set by one heavy chain, heavy_family_01 with a falling input, and the slow side by the light family (light_family_17 and light_family_13). At TT the midpoint, its mean over the states and the first blend keep their fast errors within 2%, the first blend reads the light family least slow (8.3% against 9.1%), and the three lie within one point, so the smaller node-slew error (26.2% against 26.9%) takes the midpoint. The second blend reads heavy_family_01 2.2% fast. At SS only the midpoint keeps its fast errors within 2% (-1.7%, the first blend -2.2%). At FF the blends up to the third keep their fast errors within 2% (the third -1.9%), the third reads 7.2% slow, and the second (8.0%) lies within one point of it with the smaller node-slew error (23.9% against 24.8%). The pick at TT and SS lies at the midpoint end of the blend range, with its worst tuning path 9.11% and 8.35% slow, 0.89 and 1.65 points under 10%; at FF the worst tuning path reads 7.98% slow, 2.02 points under. C_in alone reads slow by up to 15.4% and falls out on the path limit, and C_eff and the two-stage delay load read heavy chains 5 to 8.5% fast. The parameter file prints C_in, C_eff and the written value of every arc and edge.

With one two-stage delay load per pin, fitted in one side state, the first blend was written at FF (-1.0% to +8.8%), and the two-stage load read heavy chains 8.0 to 8.9% fast. Taking that load as the largest over the states (see Pin loads) moves the blends towards the midpoint on pins whose further states load more, so at FF the third blend came inside the 2% fast limit and the second was written; TT and SS pick the midpoint as before, and their written files do not move.

Before the families were added, the choice ran over the 32 pairs of the first two tuning sets and wrote the midpoint at every corner (-0.2% to +6.7%, -0.5% to +7.8% and -0.3% to +6.0%), and on the committed Liberty of that choice OpenSTA read the light family up to 9.1%, 9.5% and 8.4% slow and the heavy family from -1.3% to +3.6%, -0.6% to +4.3% and -1.7% to +3.2% (``arc-effort chains`` on the shipped models, a folder of its own). One capacitance per pin and edge cannot bring both families within the 5% aim. Blends that bring the light family nearer read the heavy family more than 2% fast, which the 2% rule forbids because a fast read is the dangerous side for a margin screen.

The written value belongs to no single driver. An INVx1 driver sees less than either C_eff or C_in of a pin: INVx1_SL into four copies of NAND3xp33_SL A behaves like 0.37 fF a copy on a rising and 0.41 fF on a falling edge, read off its own table, where 0.47 and 0.51 fF are written, so the INVx1_SL table at four times the written value reads that stage 14 to 15% slow (11 to 13% with the fit of release 1.0.0). This case is a listed miss in ``tests/misses.toml``. The written value is held to its own definition by a second simulation at the same pin instead (see Second simulations).

Supply figures
--------------

The charge drawn from ``vdut`` is integrated over each edge's window in the FO4 gate-load run. The average supply current is the sum of the rising and falling charges over one stated switching period of 1000 ps, the same for every cell, flavour and load. The energy per output edge is the supply times its charge, and the power-delay product is the average power times the mean FO4 delay. The charge for a falling output is close to zero and can be slightly negative, since charge returns to the supply through the pull-up network's coupling.

Power
-----

Every cell carries internal and leakage power from its own runs. The table benches already integrate the current of ``vdut``, which feeds only the cell under test, over each edge's window, so the energy of an output edge comes with its delay and needs no further transient.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Liberty item
     - definition
   * - energy of an output edge
     - vdd times the charge that ``vdut`` delivers over the edge's window, less leakage, less C_load vdd^2 on a rising output (the charge that the supply hands to the load)
   * - leakage in an edge's window
     - the start state's leakage from the window's start to the output's 50% crossing, then the end state's to the window's end
   * - ``internal_power`` of an arc
     - ``rise_power`` and ``fall_power`` (the energy of the output's rising and falling edge) on the grid of the arc's delay tables, one group per side state with the arc's ``related_pin`` and ``when``
   * - group without ``when``
     - where the pin has a timing group without ``when``, one power group without ``when`` that takes at each entry the largest energy over the side states
   * - ``internal_power`` of an input pin
     - the energy of each input edge at a side state where the output holds, one group per such state with ``when``, over the flavour's input slews at the load floor
   * - ``leakage_power``
     - one group per input vector with ``when``, the power that every source delivers at a DC operating point of that vector: vdd times the current that the ground and the inputs held low sink where the output is high, and vdd times the current of ``vdut`` and of every input held high where it is low (see below); ``cell_leakage_power`` is the mean over the vectors

The window of the input's rising edge runs from the start of the run to the point where the replayed falling edge leaves its rail, and the falling edge's from there to 0.5 ps before the stop. The input crosses its delay threshold at ``tstart`` and ``tstart + half``, and the output 50% crossing lies one measured delay later. Leakage is split at that crossing because the two states can leak differently. The energy takes off only the part of the leakage that ``vdut`` delivers, since it measures only that source's charge. At SS the supply of INVx1_SL delivers 13.6 nW with its input low and 32.8 nW with it high, so at the first fit point (3.8 ps, 0.167 fF) the split takes 0.0036 fJ from the falling edge, where the start state's leakage over the whole window would take 0.0016 fJ, against a fall energy of -0.043 fJ (``make``, ``build/model/ss/SL/INVx1_ASAP7_75t_SL.json``). A measured negative energy is written as measured, since a falling output can return charge to the supply through the pMOS gate-drain capacitance (INVx1_R at TT lies between -0.062 and +0.085 fJ on its falling edge over the written grid). Energies are in fJ, the kit's capacitance unit times its voltage unit squared, and leakage in the kit's ``leakage_power_unit`` (1 pW).

An input-energy run drives one pin with the recorded edge at each slew of the flavour's axis while the side pins hold the output. A fast input couples into the output through the gate-drain capacitance (NAND3xp33_R A at B = 0, C = 1, TT, 3.6 ps, 0.16 fF: 0.075 V), so the run counts as holding while the output stays short of half the supply, and the largest bump of each state is kept in the model. INVx1, INVxp33, XOR2xp5 and XNOR2xp5 have no such state, and their input pins carry no internal power. An input held high leaks through its gates into the cell, and that current comes from the driving cell's supply, whose own leakage is taken with its output open, so the written leakage counts it with the cell that dissipates it. It is up to half of a vector's leakage (MAJIxp5_R at FF with every input high: 16.2 pW, of which the supply delivers 8.2 pW).

The operating point of a state with stacked off transistors is poorly conditioned where its leakage is read through the supply. The deck of NAND3xp33_R at TT with A high and B and C low gives a supply current of 25.5 pA with the default solver, 34.8 pA with KLU and 27.7 pA with every resistor of the netlist 0.01% larger (written to twelve digits), a spread of 36.7%, while every node voltage agrees within 0.6 uV. No solver setting brings the three within 5%. The absolute current tolerance down to 1e-16 A, the voltage tolerance down to 1e-10 V and gmin from 1e-18 to 1e-10 S change no printed digit, ``pivrel=1`` widens the spread to 38.0%, and a relative tolerance of 1e-5 or less finds no operating point (120 runs of the project's leakage deck with ``ngspice -b``, each with one option line or netlist changed). The output net of the netlist holds a 1e-5 ohm resistor, across which the smallest voltage step of a double carries about 11 pA, and the current into the ground of the same three runs agrees to 0.03%.

The bench therefore reads the leakage of a vector whose output is high where its current is sunk, at the ground source and the inputs held low, and the leakage of a vector whose output is low at the supply and the inputs held high. By Kirchhoff's current law both give the power that every source delivers, and the part that the supply delivers, which the energies take off, follows as the total less what the high inputs deliver. The state above then reads 20.337, 20.337 and 20.331 pW under the default solver, KLU and the larger resistors, against 17.8 pW written from the supply before, and 20.5 pW in ``signoff``'s deck. Over the stacked states of NAND2xp33, NAND2xp5, OAI22xp33 and NOR3xp33 in R at TT the three readings differ by at most 2.3% (NOR3xp33_R with every input high, read at the supply), and at FF and SS the NAND3xp33_R state above by 0.04% and 0.003%. Two states without a stack move by 0.19% (XOR2xp5_R at A = 1, B = 0) and 0.02% (INVx1_R at A = 0) from the reading through the supply. ``test_written_stack_leakage_matches_second_simulations`` holds the written value of the NAND3xp33_R state within 5% of plain decks read at the ground under both solvers. A leakage run whose output is not within 2% of the level that the function gives fails, as does a current that is missing or not a number, a supply that takes current in, or a total that is not positive.

Energy tables
~~~~~~~~~~~~~

The energy tables follow a smooth form in input slew s and load C, fitted on the same points as the delay tables and chosen by its worst ratio at the fit points.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - form
     - model
   * - short
     - E = a + b C + c s + k s^2 / (s + w + v C)
   * - kicked
     - the short form plus A s / (s + u)

The last term of the short form is the short-circuit charge, which grows with the input slew and fades as the load slows the output, and the kicked term is the charge that a fast input couples into the cell's own nodes, which fades as the input slows. The knees w and u are taken from 5, 10, 20, 40, 80, 160 and 320 ps and v from 2, 5, 10, 20, 40 and 80 ps/fF, and the other parameters from least squares weighted by the limit of each point. The knees with the smallest worst ratio are kept, a later set only when it is lower by 1e-6, and the kicked form only when it lowers the worst ratio of the short form by 0.05, the margin of the delay forms. The form is linear in every fitted parameter once the knees are fixed, so it has one solution on every host.

An energy table is judged at the fit points and at the unseen points of the delay tables, whose runs measured the supply charge too. The figure of a point is abs(model - ngspice) / max(5% of abs(E), 0.05 fJ), because a falling output's energy can sit near zero, where a percentage means nothing. An arc whose energy ratio passes 1 is left out with its cell, as for delay, and the accuracy bench prints the worst energy ratio over the kept arcs as ``energy_unseen_worst_ratio``, which ``signoff`` holds to 1 by the locked ``[[spec]]`` row of that name.

The parameter file gives each arc's energy per output edge at FO4 from its energy form (``fo4_energy_fj``, at the chain edge's slew and a load of four times the pin's charge-measured capacitance), the form, and the cell's lowest and highest leakage over its input vectors. The energy of the gate-load bench (``energy_per_edge_fj``, see Supply figures) includes the charge that the supply hands to the gate load, so the two differ by about C_load vdd^2 on a rising output.

Groups without ``when``
~~~~~~~~~~~~~~~~~~~~~~~

A group without ``when`` takes its delay and slew from the side state with the largest delay at each entry. Where two states cross, the delay only kinks, but the slew of the slowest state steps from one state's value to the other's, and no table interpolates a step. The Liberty writer therefore finds every crossover of the slowest delay on the rows and columns of the pin's written grid, and writes the timing and power groups without ``when`` only where no crossover lies in the table, or where the two crossing states' slews and energies agree within a quarter of their limits at every crossover. Otherwise the pin gets only its ``when`` groups, and OpenSTA times each state with its own slew. The energy group without ``when`` takes the largest energy at each entry, never the energy of the state chosen by delay, so it cannot step.

Sequential cells
----------------

DFFHQNx1 is a rising-edge flop with ports CLK, D and QN. It is characterised in R, L and SL at every corner by ``arc-effort flop`` (``arc_effort/sequential.py`` and ``templates/flop.sp.j2``) and written as ``ff (IQ, IQN)`` with ``clocked_on : "CLK"``, ``next_state : "D"`` and QN's ``function : "IQN"``.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Liberty item
     - content
     - bench
   * - CLK to QN
     - ``rising_edge``, ``non_unate``; ``cell_rise`` and ``rise_transition`` are QN rising (D = 0 stored), ``cell_fall`` and ``fall_transition`` QN falling (D = 1 stored), over CLK slew by load
     - relaxed runs on the fit grid of the flavour's frozen axes (all slews by four loads), the table form of ``fit.py``, unseen points as for combinational arcs
   * - QN internal power
     - ``rise_power`` and ``fall_power`` related to CLK on the same grid
     - the supply's energy over the judged edge's window, less the leakage of the start and end states and C_load vdd^2 on a rising QN
   * - D: ``setup_rising``, ``hold_rising``
     - ``rise_constraint`` and ``fall_constraint`` over CLK slew (``related_pin_transition``, index_1) by D slew (``constrained_pin_transition``, index_2)
     - a search at every grid point and in the middle of every grid cell
   * - CLK: ``min_pulse_width``
     - ``rise_constraint`` the high phase, ``fall_constraint`` the low phase, over CLK slew; the longer of the two stored values
     - a search at each CLK slew of the constraint axis
   * - CLK and D pins
     - capacitance by charge over swing at the 20 ps edge; CLK's internal power with QN holding, D's with CLK low and QN holding, over slew
     - CLK edges with D equal to the stored value, D edges of the relaxed runs
   * - leakage
     - one ``leakage_power`` group per (CLK, D, QN) vector with QN in ``when``, and their mean
     - the mean supply current over the last 50 ns of a 200 ns run that has stored the state

**Bench.** D and CLK replay the recorded chain edge of the flavour (the edge that drives every table bench) at the point's slews, QN drives a capacitor, and the flop has its own supply. Each CLK edge and each D edge is a PWL source of its own, in series, so that a pulse shorter than its two edges is cut short as a real pulse is. ngspice finds no operating point for DFFHQNx1_R with CLK low, so every run starts from ``uic``. A first CLK edge stores the opposite of the value that the judged second edge stores, and a run in which QN does not sit at the opposite rail before the judged edge fails. The relaxed run of a point has D settled 120 ps (TT), 100 ps (FF) or 240 ps (SS), plus the window's 70 or 110 ps per fF, before the CLK edge starts. QN is read through a copy that takes the expected level at the end of the window, so a run whose QN never takes that level reads a crossing at the end, a delay past every limit, and never fails its measures. The maximum time step is 4 ps. Against 1 ps it moved clock to QN of DFFHQNx1_R at TT by 0.04 to 0.21 ps at CLK slews of 3.6 to 320 ps and halved the run time, and at 16 ps a run at a 320 ps CLK edge stopped with a time step too small.

**Setup, hold and pulse width.** The push-out of a run is its clock to QN over that of the relaxed run of the same slews, load and stored value, less one, and a run that did not capture reads as infinite. Setup is the shortest D-to-CLK interval (50% to 50%) with a push-out of at most 10% and the new value stored, hold the shortest CLK-to-D interval after which QN still holds the value stored at the edge within the same push-out, each with the other relaxed, and the pulse width of a phase the shortest pulse after which the flop still captures within it. The constraints are taken at the load start of the flavour. The search (``Search``) holds a bracket whose low end fails and whose high end passes. It steps by the secant of the push-out less 10%, by the Illinois rule when one end is kept twice, and by bisection while the failing end did not capture or pushes out by more than 100%. Every interval tried lies on a 0.01 ps grid and at least 0.05 ps inside the bracket. The search stops when the bracket is 0.1 ps wide and writes its passing end. A bracket that shows no change after six widenings, a relaxed end that fails, a push-out that passes below a failing interval, or more than 24 runs fails the point, and a failed point fails the flop's characterisation. The first point of a table is bracketed at -1 to 2 FO4 delays of the flavour's INVx1 (1 to 4 for a pulse width), every other point at 30% (at least 2 ps) either side of the value found at its neighbour, the previous D slew or, at the first D slew, the previous CLK slew. No committed value seeds a search.

**Constraint grid.** Both axes start at the flavour's slew floor, take 20 ps times powers of 4 under the slew top, and end at the top (TT R: 3.6, 20, 80, 320 and 480 ps). The middle of every grid cell is searched as an unseen point and judged against the bilinear table with the delay ratio |table - ngspice| / max(5%, 2 ps), rounded to three decimals. A cell whose middle passes 1 adds its middle slews to both axes, on the grid of three significant digits, and the new points and middles are searched, up to nine points an axis. ``constraint_unseen_worst_ratio`` is the worst middle over the kept flops, a ``[[spec]]`` row of the sign-off with ``max = 1``. The flop is left out, and named in ``signoff/pending`` with its figure, when a table still misses, when setup plus hold of one point and D edge is not positive, or when its clock arc misses.

**Same result on every host.** The clock-to-QN tables go through ``fit.table_fit`` and ``power.energy_fit`` on one BLAS thread, and the written grid through ``fit.written_grid``. The constraint tables hold measured values, so the only choice is the grid, made on ratios rounded to three decimals. ``tests/test_flop_fit.py`` refits the clock arc of DFFHQNx1_R at TT, which holds the form that bends with load and both energy forms, with its measured values moved by up to 1e-9 relative, and again in a process on numpy's baseline loops and another OpenBLAS kernel, and requires the same forms and grids and values within 1e-6. It reads every committed constraint table at its middles with the values moved: a ratio may step by one rounding unit, none crosses the limit, and no point is added.

**Results.** ``arc-effort flop`` at every corner and flavour (``models/CORNER/DFFHQNx1_ASAP7_75t_FLAVOUR.json``; the values at 20 ps are read off the written tables, clock to QN at 1 fF):

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 12 14 14 14 14

   * - corner, flavour
     - kept
     - clock to QN rise / fall (ps)
     - g_C, p_C (QN rise)
     - setup D rise / fall (ps)
     - hold D rise / fall (ps)
     - pulse high / low (ps)
     - worst constraint middle
   * - TT R
     - yes
     - 56.1 / 55.7
     - 1.56, 25.9
     - 9.25 / 0.92
     - -4.26 / 13.92
     - 40.5 / 29.3
     - 0.79
   * - TT L
     - yes
     - 43.3 / 42.0
     - 1.43, 22.2
     - 6.33 / 1.87
     - -2.75 / 11.12
     - 30.4 / 23.5
     - 0.88
   * - TT SL
     - no
     - 35.9 / 33.7
     - 1.26, 19.4
     - 4.87 / 2.22
     - -1.63 / 10.19
     - 24.7 / 20.2
     - 2.81 (setup, D falling)
   * - FF R
     - yes
     - 40.1 / 39.2
     - 1.47, 23.9
     - 5.89 / 0.45
     - -3.06 / 10.00
     - 28.8 / 21.7
     - 0.93
   * - FF L
     - no
     - 32.6 / 30.9
     - 1.32, 20.6
     - 4.27 / 1.38
     - -2.00 / 8.63
     - 23.1 / 18.4
     - 2.44 (setup, D falling)
   * - FF SL
     - no
     - 28.0 / 26.0
     - 1.16, 18.2
     - 3.40 / 2.15
     - -1.14 / 8.46
     - 19.8 / 16.7
     - 1.75 (setup, D falling)
   * - SS R
     - yes
     - 82.7 / 84.7
     - 1.64, 26.4
     - 16.20 / 3.24
     - -6.42 / 21.01
     - 61.9 / 43.7
     - 0.92
   * - SS L
     - yes
     - 61.0 / 60.8
     - 1.50, 22.8
     - 10.90 / 3.73
     - -4.08 / 15.64
     - 44.0 / 32.8
     - 0.63
   * - SS SL
     - no
     - 49.0 / 47.0
     - 1.33, 20.0
     - 8.17 / 3.99
     - -2.37 / 13.86
     - 33.7 / 26.9
     - 1.52 (setup, D falling)

Every clock arc holds (worst ratio 0.21 to 0.37 at fit and unseen points, energy 0.12 to 0.84), and every one takes the form that bends with load for its delays. Without it the damped form missed at fit points (TT L QN falling, ratio 1.04 at 10 ps and 2.91 fF): clock to QN rises by 7.5 ps per fF at the light end and by 3.3 ps per fF at 12 fF. g_C lies at 1.2 to 1.7 and p_C at 16 to 27, which is the flop's internal delay over tau. Setup plus hold is positive at every point of every table.

Four flavour-corners are left out, each by its setup table of D falling at slow CLK edges, and stand in ``signoff/pending`` with the middle that missed. There the push-out of a falling D stays near 10% over some 10 ps of interval. TT SL at a 200 ps CLK edge and a 2.8 ps D edge reads 9.7 to 10.2% from -8 to -2 ps, and at a 320 ps CLK edge 11.2 to 11.9% from -10 to 0 ps, crossing 10% only at +5 ps. The 10% setup therefore jumps by 11 ps between neighbouring CLK slews (-6.8 ps at 200 ps, +4.8 ps at 320 ps), and no grid of nine points an axis holds it. The other three constraints of these flops hold (worst 0.88). A definition that does not stand on a flat part of the push-out is a matter for design review.

A flavour and corner takes 1168 (TT L) to 2910 (SS R) bench runs, 17,627 in all, about 9 a search (the ``runs`` and ``search_runs`` of each model, counted from the cache on a last pass). The nine flavour-corners ran at the same time on the eight cores in about 70 minutes, restarted three times from the cache after mends to the bench.

Ring oscillator
---------------

Every input pin of a cell is also run as a ring of 11 stages through that pin, each stage driving only the next stage's same pin, with the side pins at the first side state that inverts. An initial condition of 0 V on the first node starts it. The period is measured from the third to the sixth rising crossing of the first node, and one stage's rise and fall delays, input slews and output slews from its crossings in the third cycle. The first node must swing to within 2% of both rails in the second half of the run, or the run fails. The stop time follows from the FO1 delay of the pin.

The ring's stage sees h = 1 and its own output edge as input, which is slower than the chain's edge. The p check therefore subtracts the table model's slew dependence at the pin's charge-measured C_in, edge by edge:

    p_ring = (d_ring - (d(s_ring) - d(s_chain))) / tau - g

and averages the two edges. Over the 96 arcs with a ring at TT, p over p_ring lies between 0.985 and 1.114 (``arc-effort report``, ``reports/spreads_tt.json``).

DC transfer sweep
-----------------

One pin is swept from 0 to the supply in 2.5 mV steps with the other pins at the side state. The output is read at every step. VOL and VOH are the output at the two ends of the sweep, the switching threshold is the point where the output equals the input and the gain magnitude exceeds 1, and VIL and VIH are the nearest points on either side of the threshold where the gain is -1 on a negative arc or +1 on a positive arc. The noise margins are NML = VIL - VOL and NMH = VOH - VIH. A curve with no such crossing fails.

Supply sweep
------------

``arc-effort sweep`` runs the same DC bench for every arc of every flavour at TT (the TT model card at 25 C) at supplies from 0.10 to 0.80 V in 50 mV steps, and writes VOL, VOH, the switching threshold, VIL, VIH, NML and NMH of every arc and supply to ``supply_sweep.csv``, with one picture per flavour of both margins against the supply (``build/reports/supply_FLAVOUR.png``). At low supplies the peak gain of a curve can stay under 1 in magnitude, and then the arc has no noise margin in this definition. Such a curve, or one with no unity-gain point on both sides of its threshold, is a result and is written as such. A run that errors, or a sweep that is short or holds a value that is not a number, fails.

The lowest supply at which the peak gain reaches 1 is found per arc. Between the highest step without that gain and the lowest step with it, the supply is halved to 5 mV (eight halvings at most). Where the gain still exceeds 1 at 0.10 V, the report says "below 0.10 V" with the gain found there, and never gives 0.10 V as a value, because the sweep does not go lower. The results are in ``supply_lowest.csv``. At 0.7 V the sweep's figures equal the TT figures of the parameter file, and the switching threshold of INVx1_R at 0.3 and 0.7 V agrees with the operating point of the inverter with its input tied to its output within 5 mV.

Sizing sweep
------------

Following the inverter-sizing example of the SpiceGen paper (A Collaborative Platform for Facilitating Standard Cell Characterization, section V, Using SpiceGen), ``arc-effort sizing`` sweeps the device sizes of INVx1 of each flavour at TT. A copy of the prepared netlist is made under a new subcircuit name for every sizing, with the gate length and fin count of its nMOS and pMOS set, and is run in the FO4 gate-load bench: the four-inverter chain of the kit's own INVx1, and four copies of the sized inverter, each driving one more. The extracted parasitics stay those of the kit's INVx1 layout in every copy, because no layout exists for the other sizes, so the sweep shows the devices' part of the delay and not a resized cell's.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - sweep
     - values
     - runs per flavour
   * - gate lengths, nMOS by pMOS
     - 20 to 30 nm in 1 nm steps, 3 fins each
     - 121
   * - fin counts, nMOS by pMOS
     - 1 to 6, 20 nm each
     - 36

The kit's INVx1 has 20 nm and 3 fins on both devices, and both sweeps hold that sizing as one run. Its FO4 delay equals the characterised FO4 delay of INVx1 within 1%, as a test holds. ``sizing_sweep.csv`` holds every run, and ``build/reports/sizing_FLAVOUR_length.png`` and ``sizing_FLAVOUR_fins.png`` draw the rise, fall and mean FO4 delay as contours with the kit's sizing and the smallest mean marked.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff`` applies to a copy of the project, followed by the build that the ``[[fault]]`` entry names. The copy's build folder holds the cache, so only what the patch touches is simulated again. The items below are the failed items of each copy's run (``signoff run signoff/arc-effort.toml --release``, ``build/signoff/arc-effort/faults/FAULT/run/report.json``).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 28 24

   * - fault
     - patch
     - build
     - caught by (``signoff`` items of the whole check)
     - item named in the ``[[fault]]`` entry
   * - nor2_rise_fall_swapped
     - Liberty writer, NOR2xp33 tables
     - ``make library``
     - arcs, 94 delay and slew items of NOR2xp33 in every flavour at every corner, the first R at TT, A-Y fall at 392 ps and 5.09 fF (-11.5%)
     - ``arcs:NOR2xp33_ASAP7_75t_R/tt/delay/A-Y/fall``
   * - input_cap_x1000
     - printed pin capacitances only
     - ``make library``
     - arcs, 135 capacitance items, every pin of every cell at every corner
     - ``arcs:INVx1_ASAP7_75t_R/tt/capacitance/A`` (538.3 fF written, 0.614 fF by charge)
   * - nand3_positive_unate
     - Liberty writer, NAND3xp33 A sense
     - ``make library``
     - liberty, the senses of NAND3xp33 in every flavour at every corner
     - ``liberty:NAND3xp33_ASAP7_75t_R/tt/senses``
   * - nand3_long_nmos
     - netlist preparation, M1 of NAND3xp33_R
     - ``make characterise library`` of NAND3xp33_R
     - arcs, 10 items of NAND3xp33_R at TT, 4 delay and 4 slew items of the falling edge and 2 leakage states, the first the leakage at A & !B & !C (14.0 pW written, 20.5 pW in ngspice)
     - ``arcs:NAND3xp33_ASAP7_75t_R/tt/delay/C-Y/fall/between`` (72.1 ps written at 6.8 ps and 6.46 fF, 64.8 ps in ngspice, +11.3%)
   * - setup_halved
     - Liberty writer, every setup value of the flop
     - ``make library``
     - arcs, the setup items of DFFHQNx1 where it is written (``signoff`` judges the named item only)
     - ``arcs:DFFHQNx1_ASAP7_75t_R/tt/setup/CLK-D/rise`` (16.14 ps written at CLK 20 ps and D 320 ps, half of the 32.28 ps measured; the cell still fails at 18.14 ps, 2 ps past the table)
   * - leakage_x10
     - Liberty writer, every leakage value
     - ``make library``
     - arcs, 142 leakage-state items, every cell at every corner, the first INVx1_R at TT with A low (354.1 pW written, 35.4 pW in ngspice)
     - ``arcs:INVx1_ASAP7_75t_R/tt/leakage/!A``

Each ``[[fault]]`` entry names one item that must fail, so that the sign-off judges that item in the copy. With the items named, ``signoff run signoff/arc-effort.toml --only faults`` caught every fault by its named item in 197 s on eight cores, against 229 s for the faults of the whole run before (``build/signoff/arc-effort/report.json``). The named item of nand3_long_nmos is a falling delay, the change that the fault makes, and not the leakage of a stacked off-state, which the method knows only to tens of percent (see Power).

Chain calculator
----------------

``arc-effort chain FILE...`` times chains of cells with the table form of the model, evaluated directly rather than read from the written tables. It takes chain files and folders of them and times them all in one process, for a rising and a falling input each. It prints each path stage by stage, or with ``--csv`` one row per path and input edge (chain, input and output edge, the estimate, its low and high ends, and the count of stages outside the written ranges).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - ``input_slew_ps``
     - slew at the first stage's input; without it, the chain's own edge of the first stage's flavour
   * - ``stage.cell``
     - full cell name, for example ``AOI22xp5_ASAP7_75t_SL``
   * - ``stage.pin``
     - input pin on the path
   * - ``stage.side``
     - side state, for example ``A2=1 B1=0 B2=0``; without it every sensitising side state is timed
   * - ``stage.fanout``
     - copies of the next stage's pin on this stage's output, the next stage included; for the last stage, copies of its own pin
   * - ``stage.wire_ff``
     - wire capacitance on the stage output

The load of a stage is its fanout times the load of one copy of the next pin, plus the wire. A copy loads the driver differently for its delay and for its output slew, so the calculator carries two loads per pin and edge arriving at it, the pin model. Two pin models are built. The gate model takes ratios of a gate-load slope per copy to a lumped-load slope per fF, from the pin's own benches at the chain's edge and a load of four times C_in (C_eff for delay, C_slew for slew). The bench model takes the loads that bring a driver's own tables closest to ngspice on the two-stage benches (see Pin loads). The estimate uses the pin model chosen on the tuning chains.

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 35

   * - timing
     - delay load of a copy
     - slew load of a copy
     - use
   * - estimate
     - the chosen pin model's delay load (two-stage delay load, or C_eff)
     - the chosen pin model's slew load (two-stage slew load, or C_slew)
     - the best estimate, with the edge-shape correction of the chosen form
   * - effective
     - C_eff
     - C_eff
     - reported beside the estimate, no correction
   * - charge
     - C_in (charge)
     - C_in
     - reported beside the estimate, no correction
   * - low and high
     - C_in, C_eff and the two-stage delay load
     - C_in, C_eff, C_slew and both two-stage loads
     - the bracket (see Bracket)

A copy slows the driver's output edge more than the capacitor of equal delay does (the slew loads lie above the delay loads on most pins), so a calculator that used one load for both read every gate-loaded node's slew low and the next stage fast (node slews 30% low at worst on the judged chains with C_eff). Both pin models take the loads of the side state in which the next stage is timed: the gate model that state's C_eff and C_slew, the bench model that state's two-stage loads (see Pin loads).

The calculator propagates arrivals like a timing analyser. Each stage is timed from every output edge of the stage before, through every side state that the stage allows, and for each output edge the latest arrival is kept with its slew. A stage that names no side state is therefore timed through all of its states, so an XOR2xp5 stage cannot hide its slower output edge from the stages after it. The load that a stage drives depends on the side state of the next pin: XOR2xp5_R B loads a driver more on a rising than on a falling edge with A = 0 and the other way round with A = 1. Where the next stage names its state, the stage is timed into that state's loads. Where it names none, the stage is timed once into each state of the next stage (at most three), each arrival is kept with the state whose load it saw, and the next stage is timed in each state from the arrival that saw that state's load, so the latest arrival at the output sets both a stage's delay and the load that it was timed into. The last stage drives copies of itself in the state in which it is timed. The path delay of an input edge is the latest arrival at the chain output over its output edges. A stage whose input slew or load lies outside the written grid is an error that names the stage and the range, unless ``--extrapolate`` is given, and then the stage is marked.

A chain may begin at a flop's CLK and end at a flop's D. The first stage is then ``cell = "DFFHQNx1_ASAP7_75t_FLAVOUR"`` with ``pin = "CLK"``, and ``capture = "DFFHQNx1_ASAP7_75t_FLAVOUR"`` names the flop whose D the last stage drives, with D's capacitance of the arriving edge as the last stage's load per copy. A flop anywhere else fails the chain. A chain from CLK has one clock edge, so its two cases are QN rising (D = 0 stored) and QN falling (D = 1 stored), timed from the clock arc's tables at the CLK slew. With ``--period PS`` the calculator prints for each D edge that arrives the arrival, the capture flop's setup for that edge read off its written table bilinearly at the capture CLK slew (``--clock-slew``, else the chain's input slew) and the arriving D slew, the required time (period less setup) and the margin (required time less arrival), and the least margin of the path. A slew outside the constraint table's axes is refused unless ``--extrapolate`` is given. The margin takes the estimate only, not the bracket, and hold is not checked. ``tests/test_chain_flop.py`` recomputes one margin from the tables with its own interpolation and shows that swapped setup edges change it. The chain check cannot bench a chain with a flop, so no chain from CLK is among the judged chains.

Two-stage benches
-----------------

A two-stage bench is a driver fed the recorded edge, with a number of copies of a receiver pin and a wire on its node, and one receiver into 1 fF. The drivers are INVx1 A, NAND3xp33 A (B = C = 1), NOR2xp33 B (A = 0), MAJIxp5 A (B = 1, C = 0) and XOR2xp5 A (B = 1). Every input pin of the built kinds is a receiver, in one side state (the first that the cell's side states list, or the state that the first benches of the correction used), with all five drivers, 32 pins a flavour. Every further side state of a pin is a receiver too, with two drivers of unlike strength, INVx1 A and NAND3xp33 A: two states more for each pin of AOI22xp5 and OAI22xp33 and for pin B of AOI21xp33 and OAI21xp33, one more for each pin of XOR2xp5, XNOR2xp5 and MAJIxp5, 27 a flavour. So every pin and side state of the calculator has loads of its own. The fit points are 1 and 4 copies, 0 and 1.8 fF of wire and driver inputs of 10 and 40 ps. The unseen points are 2 copies with 0.6 fF at 20 ps and 3 copies with 1.2 fF at 28 ps. A point whose pairing of driver arc (cell, pin and side state), receiver pin (in any of its side states), fanout and wire is used by a stage of a judged chain is left out, so that no judged stage is a point that a fit has seen (the last stage of a chain drives copies of its own pin). That leaves 6378 of the 6420 points of the three flavours at every corner (4762 of 4800 with the first states alone), each run once for a rising and a falling input (``arc-effort correction``, ``reports/correction_CORNER.json``).

Each run gives two things. The driver's own delay and node slew, at its own input edge, give the pin loads (see Pin loads). The receiver's delay against its table at the node's measured slew gives the edge-shape correction, which is fitted on the five-driver benches alone, so that the further states move no constant of it.

Pin loads
---------

The pin loads of the bench model are the loads of one copy of a pin that bring the driver's own tables closest to ngspice over the two-stage fit points: for the delay load, the driver's delay table at its input slew and at copies times the load plus the wire, against the measured driver delay, and for the slew load, its slew table against the measured node slew. Each is one value per pin, side state and edge arriving at the pin, fitted by bounded least squares of the relative error over the drivers and eight fit points (40 runs for a first state, 16 for a further one), between 0.2 and 3 times the charge over swing of the pin in that state, and written on five digits. A load at either end of that search fails the fit, and so does a pin and state without samples of both edges, naming the pin and state. The fitted loads are judged at the unseen points of the same pin, state and edge, and ``build/model/CORNER/loads.json`` holds every load with its root-mean-square and worst error at the fit and the unseen points. Each corner has loads of 177 pins and states, 59 a flavour, fitted and judged on 6378 two-stage runs, 1616 of them for the further states (``arc-effort correction``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure (``make``, ``build/model/CORNER/loads.json``)
     - TT
     - FF
     - SS
   * - delay load over C_in of the same state, least to greatest
     - 0.65 to 1.14
     - 0.66 to 1.18
     - 0.68 to 1.08
   * - delay, worst error at an unseen point, first states (five drivers)
     - -3.1% (NOR2xp33_R A, falling)
     - +3.7% (NOR2xp33_R A, falling)
     - -3.0% (MAJIxp5_SL A, B = 0, C = 1, rising)
   * - delay, worst error at an unseen point, further states (two drivers)
     - -3.1% (OAI22xp33_R A1, A2 = 0, B1 = 0, B2 = 1, falling)
     - +2.8% (OAI22xp33_R A1, A2 = 0, B1 = 0, B2 = 1, falling)
     - -2.9% (MAJIxp5_SL A, B = 1, C = 0, rising)
   * - node slew, worst error at an unseen point, first states
     - -12.5% (XOR2xp5_R B, A = 0, rising)
     - -12.5% (XOR2xp5_R B, A = 0, rising)
     - +12.1% (MAJIxp5_L B, A = 1, C = 0, falling)
   * - node slew, worst error at an unseen point, further states
     - -13.6% (MAJIxp5_R A, B = 1, C = 0, falling)
     - -12.8% (MAJIxp5_R A, B = 1, C = 0, falling)
     - -12.9% (MAJIxp5_R A, B = 1, C = 0, falling)

The further states read within the first states' figures for delay, from two drivers where the first states have five; their worst node slew, on MAJIxp5_R A with B = 1 and C = 0, lies 1.1, 0.4 and 0.8 points past the first states' worst. Each state keeps its own loads where they differ: XOR2xp5_R B loads a driver with 0.839 fF on a rising and 0.674 fF on a falling edge with A = 0, and with 0.684 and 0.753 fF with A = 1 (TT), so the edges swap order between the states, and a plain capacitor of equal delay under four copies with A = 1 reads 0.682 and 0.743 fF a copy (see Second simulations).

One constant per pin and edge is a compromise over the drivers and loads. A lone copy on a bare node loads a fast driver less than copies on a slower node, because less of its Miller charge flows before the node's 50% point: INVx1_SL at 20 ps into one copy of NAND3xp33_SL A reads 0.29 fF (rising) and 0.32 fF (falling) off its own table, into four copies 0.36 and 0.40 fF, where the fitted loads are 0.378 and 0.426 fF. That is a listed miss (see Second simulations). A load that follows the node's slew would remove it, and is not built.

The estimate's pin model (gate or bench) and the edge-shape correction's form are chosen together on the tuning chains, by the smallest worst path error of the estimate. The gate model comes first and the forms in their order, and a later pair must beat an earlier one by a quarter of a percentage point.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - pin model and form (``make``, ``build/model/CORNER/correction.json``)
     - tuning paths, TT
     - FF
     - SS
   * - gate, none
     - -1.85% to +8.43%
     - -1.19% to +8.78%
     - -2.28% to +6.93%
   * - gate, linear
     - -0.66% to +9.63%
     - -0.65% to +9.34%
     - -0.64% to +8.28%
   * - gate, slow_node
     - -1.10% to +9.03%
     - -0.77% to +9.09%
     - -1.27% to +7.60%
   * - bench, none (chosen at every corner)
     - -3.95% to +5.93%
     - -3.95% to +6.59%
     - -3.86% to +5.59%
   * - bench, linear
     - -2.83% to +6.97%
     - -3.10% to +6.89%
     - -2.73% to +6.92%
   * - bench, slow_node
     - -3.14% to +6.48%
     - -3.40% to +6.80%
     - -3.29% to +6.25%

The figures are over the 112 tuning chain and input edge pairs of each corner, the light and heavy families among them, each benched once in the window of the bracket's high end (see Chain check). With one load per pin, in one side state, the bench model with no correction was chosen as well, with -3.27% to +5.99%, -3.23% to +6.59% and -3.34% to +5.59%; the loads of each state move its fastest path by 0.5 to 0.7 points and its slowest by no more than 0.06. Before the families were added, over the 32 pairs of the first two tuning sets, the bench model with no correction was chosen too, with -1.84% to +4.75%, -1.94% to +5.93% and -1.93% to +3.68%. The kinds of the second step moved only the rows with a correction, whose constants are fitted over the receivers of every built kind (see Edge-shape correction).

Edge-shape correction
---------------------

The tables replay the recorded chain edge. A node driven by a gate, with the receivers' Miller charge on it, slows just after 50%, so a receiver on such a node can be slower than its table at the node's own 10-90% slew. This belongs to the driving node, and a receiver's own gate-load bench cannot see it, because its input comes from the same inverter chain as the recorded edge. The difference between a two-stage receiver's delay and its table at the node's measured slew is the extra delay.

Two forms are fitted per flavour by least squares, each one constant times a term: the node slew (linear), or the node slew times its ratio to the receiver's own table delay (slow_node), which grows where the receiver switches while its input is still on its way. The receiver delay in that ratio is held at 2 ps or more, because a slow input at a light load can give a delay near zero. The form is chosen with the pin model (see Pin loads).

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 24 22

   * - form (``make``, ``build/model/tt/correction.json``)
     - flavour
     - constant
     - rms, fit / unseen points (ps)
     - worst unseen point (ps)
   * - none
     - R, L, SL
     - 0
     - 0.92 / 0.73, 0.61 / 0.45, 0.44 / 0.32
     - 5.16, 2.90, 1.65
   * - linear
     - R, L, SL
     - 0.0097, 0.0085, 0.0052
     - 0.77 / 0.69, 0.47 / 0.38, 0.38 / 0.29
     - 4.20, 2.19, 1.26
   * - slow_node
     - R, L, SL
     - 0.0040, 0.0027, 0.0013
     - 0.73 / 0.67, 0.45 / 0.35, 0.37 / 0.27
     - 4.17, 2.23, 1.31

At the two-stage points the receiver reads up to 5.2 ps over its table in R at TT, and a correction removes about a fifth of the worst unseen residual. Over the receivers of the six first kinds alone the rms without correction was 1.13 / 0.93, 0.75 / 0.57 and 0.53 / 0.41 ps, with the same worst unseen points, so the receivers of the second step read closer to their tables on the whole. On the tuning chains, though, the estimate is best with no correction (see Pin loads), and so none is applied. The two-stage figures stay in the choice file, and the form is chosen again at every build.

Bracket
-------

Each path is printed as the estimate and a bracket, carried stage by stage. A stage's input slew lies in an interval, and each pin copy on its output may take any of its candidate loads in any side state that the next stage allows: C_in, C_eff and the two-stage delay load for the stage delay, and C_in, C_eff, C_slew and both two-stage loads for the output slew. The low end so takes the least state's load and the high end the largest state's.

The high end takes the greatest delay and output slew of the table form over five input slews spread evenly in log across the slew interval and over the least, the middle and the greatest candidate load. The low end takes the table at the least input slew and at the least candidate load, clamped at the load axis start, less the arc's worst slow excess at its unseen points (the largest amount by which that delay table read above ngspice there, or nought). The least output slew, at the least slew load, becomes the next stage's least input slew. Where several side states or input edges reach one output edge, each end of the latest arrival is the latest of that end, and the output slew interval is the union of theirs. No edge-shape correction is applied to either end. The clamped least load is one of the loads of the high end, so the low end is never above the high end, and a report row whose low end lies above its high end fails the check.

Neither end is a proven bound on the circuit. The high end carries no excess of its own, and a receiver that reads slower than its table on a gate-driven node (the edge-shape effect) can lie above it. Coverage is counted on the two-stage points that the fit left out, by ``arc-effort correction``, and on the judged chains, by ``arc-effort chains``, which lists every judged path outside the bracket by name.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - inside the bracket (``arc-effort correction``, ``arc-effort chains``)
     - TT
     - FF
     - SS
   * - two-stage unseen points, both input edges
     - 2457 of 2568
     - 2473 of 2568
     - 2316 of 2568
   * - judged chains, both input edges
     - 88 of 88
     - 88 of 88
     - 88 of 88

Every two-stage point outside lies above the high end (111 at TT, 95 at FF and 252 at SS), and most have an XOR2xp5 or XNOR2xp5 receiver (93, 84 and 135 of them), whose delay on a gate-driven node exceeds its table most. The receivers of the six first kinds give 57, 52 and 84 of those points, as before the second step, and the new kinds 54, 43 and 168, of which AOI21xp33 and OAI22xp33 give 39 and 51 at SS. Over the six first kinds, before the further states were benched, 44, 43 and 57 of the 900 points of the first states lay outside, all above the high end, and the 312 points of the further states and the per-state loads of the bracket brought 13, 9 and 27 more outside. Release 1.1.0's bracket, whose low end was the least of the C_in and C_eff timings, left 10, 15 and 8 of its 32 judged paths outside at TT, FF and SS, and 15, 16 and 8 of the 16 light judged paths, every one of them under the low end.

Chain check
-----------

Two sets of chains are timed. The judged chains under ``tests/cases/chains`` give the path figures and never take part in a choice. There are 44 of them, 88 chain and input edge pairs a corner: eight written for the first release (the named set), eight drawn with seed 1101 (``drawn_*``), the eight light chains drawn with seed 8808 and four more drawn through the kinds of the second step with seed 1414 (``light_*``), eight more light chains drawn with seed 9909 (``bare_*``), and eight chains through every side state of the kinds of the second step drawn with seed 1515 (``newkinds_*``). The tuning chains under ``tests/cases/tuning`` (eight drawn with seed 2202, eight light ones with seed 7707, and the light and the heavy family of 20 chains each, seeds 1212 and 1313) choose the pin model, the correction's form and the written pin capacitance, and are never reported as path figures. ``python -m arc_effort.draw`` draws every set: five to eight stages, at least three cell kinds per chain, half the chains in one flavour and half mixed unless ``--mixed`` gives the number of mixed chains (7 of 20 for the families, 3 of 8 for the seed 9909 set), an input slew of 10 to 40 ps, and every side state of every pin with more than one state on some stage. A plain set has fanout 1 to 4 and wire 0 to 2.5 fF, with two chains of fanout 1 and no wire on every stage. A light set (``--light --kinds``) has fanout 1 and no wire on every stage, and a heavy set (``--heavy --kinds``) fanout 3 or 4 and 0 to 2.5 fF of wire on every stage. Both are drawn over the named kinds only, each of which must be built and kept in every flavour at every corner. A plain set is drawn over the six first kinds unless kinds are named, so a grown catalogue redraws no committed set. A later catalogue step adds chains through its new kinds with a new seed, numbered on from the last file of a set with ``--first``. ``--every-state`` runs the chains through every side state of every pin of the named kinds, also of pins with one state, and ``--plain`` gives such a draw the fanouts and wires of the plain set. The second step drew ``light_09`` to ``light_12`` with ``--first 9 --light`` and ``newkinds_*`` with ``--every-state --plain``, both over its seven built kinds.

The estimate's error at every stage is split into three parts that add up to it, for the stage delay and for the output slew: the table at ngspice's own input slew and at the pin's charge over swing (the load that ngspice measured for the pin), the move from that load to the estimate's load, and the move from ngspice's input slew to the slew that the estimate handed on. ``arc-effort correction`` prints the split over the tuning chains, per band of charge load, and ``arc-effort chains`` prints it over the judged chains, with the pin model already chosen. Every stage row of ``chain_stages_CORNER.csv`` carries its parts.

A stage whose cell has no model at the corner, or is left out of the written library there, cannot be timed. The chain is then printed as refused under the pending row that names the cell (``arc-effort:liberty:CELL/CORNER/present``) or its arc (``arc:CELL/PIN``), and a chain that no row covers fails the chain check.

Every chain is timed four ways for a rising and a falling input.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - timing
     - how
   * - calculator
     - the estimate, the low end and the high end (see Chain calculator)
   * - ngspice
     - the chain bench: the first stage driven by the recorded edge at the chain's input slew, every stage with its fanout copies as separate instances (each driving one further copy) and a wire capacitor, side pins tied to the states of the calculator's slowest path, every stage delay and every node's 10-90% slew measured, in a window set by the bracket's high end, so that one run serves every pin model, form and candidate capacitance
   * - OpenSTA, kit
     - the same netlist on the kit's shipped TT Liberty (``sta/chain.tcl``)
   * - OpenSTA, written
     - the same netlist on the merged libraries that ``make`` writes

OpenSTA sees the side pins tied by constants in the Verilog and disables every arc whose ``when`` is false. Its delay calculation would still merge the slews of those arcs, and of the group without ``when``, into the output slew of the stage, so the script disables them by constraint as well. It disables a group without ``when`` only where the same pin pair has ``when`` groups, because OpenSTA's own switch for such groups (``sta_cond_default_arcs_enabled``) also drops the only arc of a pin that has none in a cell whose other pins have them, which left no path through AOI21xp33 A2 and OAI21xp33 A1 in the kit's library (``arc-effort chains``, newkinds_01 at TT). Over the judged chains timed before that change, every OpenSTA report came out the same with the new script. Every stage is reported with its delay and its output slew. A chain whose stage lies outside the written ranges is refused by the calculator, timed again with ``--extrapolate`` so that the other three timings still cover it, and left out of the calculator's figures.

``arc-effort chains`` writes ``chains_CORNER.csv`` (one row per chain and input edge, with the signed error of every timing against ngspice and whether ngspice lies inside the bracket) and ``chain_stages_CORNER.csv`` (the delay and output slew of every stage in every timing). ``accuracy_CORNER.json`` holds the locked figures and the fastest, slowest and median signed error of every timing, for paths and for node slews.

A test times two R chains on the written library and recomputes stage delays and output slews from its tables, at the input slew and load of the stage. They must agree with OpenSTA within 1%.

Spreads and flavours
--------------------

tau and p are each compared with runs that their fit did not use, closely enough that a value written at half or twice its size fails (the bound is a factor of 1.4 either way).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - figure
     - independent estimate
     - report
   * - tau of a flavour
     - (d_FO4 - d_ring) / 3 of INVx1, averaged over the edges, with the ring's stage delay moved to the chain's edge by the slew correction of the ring check
     - ``reports/spreads_CORNER.json``
   * - p of an arc
     - p_ring of the ring check
     - the same file, and ``p_ring`` in the parameter file

``arc-effort flavours`` prints, for every arc and edge, the slowest and the fastest flavour at FO4 at one corner and the spread between them, and the slowest and fastest flavour and corner pair over all nine. Equal delays go to the first flavour in the order R, L, SL, and for pairs to the first of TT, FF, SS. The parameter files hold the same names in ``slowest_flavour``, ``fastest_flavour``, ``slowest_pair`` and ``fastest_pair``; ``arc-effort flavours --write`` fills the pairs once every corner is built. At every corner R is slowest and SL fastest on every one of the 354 arc-edges, and over all nine pairs R at SS is slowest everywhere and SL at FF fastest (``arc-effort flavours --write``, ``reports/parameters_CORNER.csv``).

Error histograms
----------------

``arc-effort report`` bins the error at every unseen point, as signed percent and as the ratio to the limit, per flavour and per arc class (inverter, NAND, NOR, AOI, OAI, XOR and majority, with XNOR2xp5 in the XOR class), for the gate-load and the table form separately, and the error of the energy tables at the same points as signed fJ (bins of 0.01 fJ from -0.05 to +0.05 fJ) and as the ratio to the energy limit. The pictures are written to ``build/reports/histogram_*.png`` and the counts to ``histograms_CORNER.txt``, whose committed copies are under ``reports/``. A bin holds its lower edge, the last bin also its upper edge, and the counts below and above the range are given.

Size study
----------

Two pairs of the catalogue repeat a kind at another size: NAND2xp33 and NAND2xp5, and INVxp33 and INVx1. Logical effort predicts g and p independent of size, with the input capacitance and the energy scaling with it. ``arc-effort sizes`` pairs the rows of the parameter files of every corner and writes ``size_study.csv`` (large over small for g, p, the charge-measured C_in, the written capacitance and the FO4 energy, per flavour, pin and edge). The ranges below run over the three flavours and both NAND2 pins (``make``, ``reports/size_study.csv``).

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 14 16 26

   * - pair, large over small
     - edge
     - g
     - p
     - C_in
     - FO4 energy
   * - NAND2xp5 over NAND2xp33
     - rise
     - 0.695 to 0.754
     - 0.825 to 0.893
     - 1.442 to 1.507
     - 1.469 to 1.541
   * - NAND2xp5 over NAND2xp33
     - fall
     - 0.946 to 1.004
     - 0.996 to 1.046
     - 1.442 to 1.507
     - 1.636 to 2.350, of small negative energies
   * - INVx1 over INVxp33
     - rise
     - 0.731 to 0.797
     - 0.895 to 0.960
     - 2.217 to 2.370
     - 2.179 to 2.378
   * - INVx1 over INVxp33
     - fall
     - 0.747 to 0.800
     - 0.931 to 1.003
     - 2.217 to 2.370
     - 2.711 to 3.375, of small negative energies

The kit's cells follow logical effort only where the two sizes keep the ratio of drive to input. NAND2xp5 has 3 nMOS and 2 pMOS fins against 2 and 1 in NAND2xp33, and INVx1 3 and 3 against 1 and 1 in INVxp33 (the kit netlists), while the input capacitance grows only 1.44 to 1.51 and 2.22 to 2.37 times. g falls to about C_in over the drive ratio: 0.70 to 0.75 on the rising NAND2 edge (1.47 over 2 pMOS fins), 0.95 to 1.00 on the falling one (1.47 over 1.5 nMOS fins), and 0.73 to 0.80 on both INV edges (2.3 over 3). p falls less, by up to 17.5% on the rising NAND2 edge and 10.5% on the rising INV edge, since the parasitic load grows with the fins too. The rising FO4 energy follows C_in within 4%. The falling FO4 energies are small negative numbers (-0.015 to -0.054 fJ at TT), so their ratios say little about scaling. g and p of one size therefore cannot stand for the other, and every size is characterised as a cell of its own.

Random probe
------------

``arc-effort probe --seed N --count K`` draws K kept arcs, each with a slew and a load spread evenly in log over its written grid, runs each point directly and prints the worst ratio and every point above 1. It is a score and gates nothing.

Corners and the shipped set
---------------------------

Every cell is characterised at the kit's three corners, each with its own model card (``7nm_TT.pm``, ``7nm_FF.pm``, ``7nm_SS.pm``) and the supply and temperature of the kit's NLDM headers of that corner, which every flavour's header must state alike: TT 0.7 V and 25 C, FF 0.77 V and 0 C, SS 0.63 V and 100 C. Nothing is scaled from TT. The chain edge and the driver waveform, tau, C_in, the ranges, the fits, the unseen points, the rings, the transfer sweeps, the edge-shape correction and the choice of the written pin capacitance are measured afresh at each corner, in engine sessions of that corner. The run window allows 70 ps per fF of load at TT and FF and 110 ps at SS, whose edges are half as long again.

``make`` builds every corner, and ``make publish`` commits the shipped set: one Liberty file per cell and corner under ``liberty/CORNER/``, the models under ``models/CORNER/`` without their raw measurements (the fit points and the measured values of the unseen points are dropped, their ratios kept), the ranges and the correction, and the reports of every corner. The calculator and the chain check read the shipped models, so that chains can be timed on a fresh clone with no characterisation. ``make library`` writes every cell file again from a model, the fresh one where the build holds it and the shipped one otherwise, and merges them per flavour and corner.

CI characterises a fixed sample afresh: INVx1, NAND3xp33 and NOR2xp33 in R at TT, INVx1, XOR2xp5 and MAJIxp5 in L at FF, and INVx1 in SL at SS. That is every corner in one flavour, every one of the six first kinds but AOI22xp5, and the cells that the planted faults touch. The kinds of the second step are not in the sample, and CI judges them by ``signoff``'s runs of their shipped tables. AOI22xp5_SL at SS was in the sample until ``.ci/run`` took 51 min 50 s on two cores with it, past the 50 minutes at which the sample shrinks by whole cells (see the budget). The range pass runs first, over the sample's cells and the arcs that set the frozen ends (see Ranges and grid). Tests hold the fresh ranges and the fresh models to the shipped ones (ranges to their slews exactly and their loads within 1%, models to their tables on their own grids within 1% or 0.5 ps), and ``signoff`` holds every cell file just written to the committed one within 1% or 0.5 ps. ``signoff run`` then judges the libraries of all three corners, which re-simulates every table of every cell, the shipped ones included, against the transistors.

The accuracy bench prints every figure as the worst over the corners and over the fresh and the committed reports (``reports/accuracy_CORNER.json``): the largest of a figure with a ceiling, the smallest of one with a floor. A committed report that is missing, or any report that is garbled, fails it.

Accuracy
--------

The figures below were produced by ``make`` on all 39 cells at three corners, with the flop DFFHQNx1 where it is kept (``arc-effort report`` and ``arc-effort chains``, ``reports/accuracy_CORNER.json``). The flop's clock arcs count among the table and energy rows, and its constraint middles and clock-arc unseen points among the unseen points. The two ``signoff`` rows are those of the whole ``signoff run signoff/arc-effort.toml`` on the 39 cells and the five kept flop variants (``build/signoff/arc-effort/report.json``). The same run notes the flop's constraints at 14%, 29% and 12% from the kit's at the median at TT, FF and SS, which it does not judge because the definitions differ. The first three and the chain figures are ``[[spec]]`` rows of the sign-off, printed by the ``accuracy`` bench as the worst over the corners. The chain figures are taken over the 44 judged chains (see Chain check) and both input edges at each corner. Every arc is kept at every corner, so every pair is timed.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - figure
     - TT
     - FF
     - SS
     - limit
   * - worst held-out ratio, gate-load form, kept arcs
     - 0.21
     - 0.16
     - 0.35
     - 1.0
   * - worst unseen-point ratio, table form, kept arcs
     - 0.68
     - 0.69
     - 0.74
     - 1.0
   * - worst unseen-point ratio, energy tables, kept arcs
     - 0.34
     - 0.53
     - 0.35
     - 1.0
   * - worst ratio in the middle of a constraint grid cell, kept flops (see Sequential cells)
     - 0.88
     - 0.93
     - 0.92
     - 1.0
   * - unseen points judged
     - 4110
     - 3944
     - 4478
     - 16 or more
   * - ``signoff`` arcs items (delay, slew, capacitance, energy and leakage, on and between grid points and at bends; the flop's setup, hold and pulse width at one grid point each), every written cell
     - 5971 of 5971 pass over the three corners
     -
     -
     - 5% or 2 ps
   * - median error against the kit's tables of the corner (``signoff`` reference), every written cell
     - 4.40%
     - 4.39%
     - 5.10%
     - 25%
   * - worst path error of the calculator's estimate against the chain bench
     - 4.5%
     - 4.6%
     - 3.7%
     - 10%
   * - worst path error of OpenSTA on the written Liberty against the chain bench
     - 8.1%
     - 8.0%
     - 6.4%
     - 10%
   * - median path error of the calculator against OpenSTA on the kit's Liberty
     - 5.0%
     - 6.1%
     - 3.1%
     - 25%
   * - chain and input edge pairs timed without refusal
     - 88
     - 88
     - 88
     - 12 or more

Release 1.1.0 read the same 48 pairs (its 32 and the light family timed on its models) with a worst estimate error of 7.4%, 8.5% and 6.4% at TT, FF and SS, all on light_06 with a falling input, and 6.8%, 7.7% and 5.6% over its own 32 pairs. The bench pin model took that to 5.2%, 6.0% and 4.0%, still on light_06, a chain of fanout-1 stages whose pins load a lone copy less than their fitted constant (see Pin loads), and its loads per side state take it to 3.8%, 4.6% and 3.7%, on drawn_03. OpenSTA on the written Liberty reads drawn_03 7.0%, 6.7% and 6.0% slow over the same pairs, above the 5% that the calculator now meets at every corner.

The random probe (``arc-effort probe --corner CORNER --seed 2026 --count 40``, on a build folder holding copies of the shipped models of the six first kinds, before the second step) scored worst ratios of 0.672 at TT (NAND3xp33_SL C, output slew falling, at 117 ps and 2.63 fF), 0.858 at FF (the same arc at 112 ps and 2.72 fF) and 0.704 at SS (MAJIxp5_SL C, output slew falling, at 84 ps and 1.23 fF), 160 values at each corner, none above 1. The same probe on XOR2xp5_R alone at SS with seed 1919 scored 0.597 (A with B = 0, delay falling, at 12.7 ps and 2.40 fF). It is a score and gates nothing.

Four sets of chains that took part in no choice are timed at every review, each drawn at a review with a seed used nowhere else: ``review_*`` (seed 3303), ``release_*`` (4404), ``rebuild_*`` (5505) and ``power_*`` (6606), all under ``tests/cases/review``. They were timed at each corner on the models of this build by ``arc-effort chains --corner CORNER tests/cases/review/*.toml`` on the shipped models, in a build folder of their own (``reports/review/chains_CORNER.csv``). Signed path errors, fastest to slowest, with the median, over 16 path-edges per set and corner:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - set
     - estimate, TT
     - OpenSTA written, TT
     - estimate, FF
     - OpenSTA written, FF
     - estimate, SS
     - OpenSTA written, SS
   * - ``review_*``
     - -3.1 to +4.3% (-1.1%)
     - -0.9 to +7.0% (+1.9%)
     - -3.7 to +4.8% (-0.5%)
     - -1.1 to +6.7% (+2.1%)
     - -2.4 to +3.1% (-0.8%)
     - -1.1 to +5.4% (+2.0%)
   * - ``release_*``
     - -2.5 to +7.1% (+0.1%)
     - +0.0 to +8.2% (+2.1%)
     - -2.0 to +6.7% (+0.0%)
     - -0.4 to +7.5% (+1.8%)
     - -2.7 to +4.9% (+0.2%)
     - -0.4 to +5.5% (+1.9%)
   * - ``rebuild_*``
     - -3.2 to +4.0% (-0.0%)
     - +0.1 to +5.2% (+1.7%)
     - -2.6 to +4.1% (+0.4%)
     - -0.1 to +5.9% (+1.6%)
     - -2.9 to +3.1% (+0.1%)
     - -0.3 to +5.2% (+1.4%)
   * - ``power_*``
     - -1.6 to +3.7% (-0.4%)
     - +0.3 to +6.0% (+1.7%)
     - -1.7 to +5.1% (-0.1%)
     - -0.4 to +6.6% (+2.2%)
     - -1.7 to +2.9% (+0.2%)
     - +0.5 to +5.1% (+1.5%)

ngspice lies inside the bracket on every one of the 64 path-edges at every corner. The worst estimate, 7.1%, 6.7% and 4.9% at TT, FF and SS, all on release_04 with a rising input, compares with 8.7%, 8.3% and 6.0% on release 1.1.0's models over the first three sets, and OpenSTA on the written Liberty reads up to 8.2% slow. Against the same sets on the Liberty written before the tuning families (``midpoint/max`` at every corner), the FF library written with ``blend/10`` moves OpenSTA's slowest figure of each set down by 0.4 to 0.6 points and its fastest by 0.3 to 0.4 points; TT and SS keep ``midpoint/max``, and their figures, like the estimates at every corner, move by no more than 0.05 point, from the pin loads refitted without the pairings of the new judged chains.

Signed path errors against the chain bench over the 88 judged pairs of each corner (``make``, ``arc-effort chains``, ``reports/chains_CORNER.csv``), fastest, median and slowest:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - timing
     - TT
     - FF
     - SS
   * - calculator, estimate (bench pin model, loads per side state)
     - -2.5, +1.2, +4.5%
     - -2.6, +1.3, +4.6%
     - -2.6, +1.0, +3.7%
   * - the estimate with one load per pin (the 64 pairs before the second step)
     - -2.3, +1.6, +7.6%
     - -2.4, +1.9, +8.2%
     - -2.6, +1.5, +5.9%
   * - release 1.1.0's estimate (gate pin model, 48 pairs)
     - -1.0, +2.5, +7.4%
     - -0.9, +2.9, +8.5%
     - -3.2, +2.5, +6.4%
   * - calculator, low end of the bracket
     - -19.2, -7.9, -2.6%
     - -11.6, -6.5, -2.3%
     - -31.8, -11.7, -3.3%
   * - calculator, high end of the bracket
     - +0.1, +7.8, +14.9%
     - +0.6, +7.6, +14.6%
     - +0.1, +7.4, +13.9%
   * - calculator, C_eff loads (effective)
     - -7.3, -0.0, +3.3%
     - -5.9, +0.6, +4.7%
     - -9.6, -0.8, +2.3%
   * - calculator, C_in loads (charge)
     - -2.0, +6.8, +13.2%
     - -2.1, +6.6, +13.2%
     - -1.7, +6.4, +12.3%
   * - OpenSTA on the written Liberty
     - -2.0, +3.2, +8.1%
     - -1.7, +2.6, +8.0%
     - -1.8, +2.6, +6.4%
   * - OpenSTA on the kit's Liberty
     - +0.1, +5.7, +14.0%
     - +1.0, +7.2, +16.8%
     - -1.4, +3.6, +11.2%

The estimate reads slow on most paths (59, 63 and 59 of the 88), with a median of +1.0 to +1.3%, and the light and bare sets read slow on most paths (medians +1.8%, +2.3% and +1.5%). Its worst path is bare_04 with a falling input at TT (4.5%) and drawn_03 at FF and SS (4.6% with a falling and 3.7% with a rising input), so the estimate meets the 5% aim on every judged path at every corner. With one load per pin, taken in one side state, bare_04 falling read 7.6%, 8.2% and 5.9%: its first stage, NOR2xp33_R B, drives XOR2xp5_R B with A = 1 on a rising edge, whose load is 0.684 fF at TT, where the one load of the pin, fitted with A = 0, was 0.839 fF. The row of one load per pin is over the 64 pairs of the sets before the second step, and the row of release 1.1.0 over the 48 pairs of that time, without the second light family. ngspice lies inside the bracket on every judged pair at every corner, where release 1.1.0's bracket left 25, 31 and 16 of the 48 outside, all under the low end. The bracket is wider than before: its low end runs 2 to 32% under ngspice. Every path outside would be listed in ``accuracy_CORNER.json`` and printed by ``arc-effort chains``. OpenSTA on the written Liberty reads bare_04 falling 8.1% and 8.0% slow at TT and FF and light_10 falling 6.4% slow at SS, and OpenSTA on the kit's Liberty reads slow on nearly every path, by up to 16.8% at FF.

Signed path errors per judged set, fastest to slowest (``arc-effort chains``, ``reports/accuracy_CORNER.json``):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - set (pairs)
     - estimate, TT
     - OpenSTA written, TT
     - estimate, FF
     - OpenSTA written, FF
     - estimate, SS
     - OpenSTA written, SS
   * - named (16)
     - -1.3 to +2.6%
     - +0.2 to +3.9%
     - -1.4 to +2.3%
     - -0.8 to +3.5%
     - -2.6 to +2.1%
     - -1.7 to +3.7%
   * - ``drawn_*`` (16)
     - -2.5 to +3.8%
     - -2.0 to +7.0%
     - -2.6 to +4.6%
     - -1.7 to +6.7%
     - -2.3 to +3.7%
     - -1.8 to +6.0%
   * - ``light_*`` (24)
     - -0.6 to +3.6%
     - +2.2 to +8.1%
     - -0.4 to +4.0%
     - +1.6 to +7.5%
     - -0.5 to +3.2%
     - +1.0 to +6.4%
   * - ``bare_*`` (16)
     - -0.8 to +4.5%
     - +0.5 to +8.1%
     - -0.6 to +4.3%
     - +0.2 to +8.0%
     - -0.9 to +3.2%
     - -0.1 to +6.2%
   * - ``newkinds_*`` (16)
     - -2.5 to +3.2%
     - +0.5 to +6.4%
     - -2.1 to +3.4%
     - -0.3 to +6.4%
     - -2.6 to +2.4%
     - +0.1 to +4.3%

On the chains through the kinds of the second step the estimate lies within -2.6% and +3.4% (``newkinds_*``) and within -0.6% and +4.0% (``light_09`` to ``light_12``) at every corner, and OpenSTA on the written Liberty reads them up to 6.4% and 8.1% slow.

The split of the estimate's stage errors over the judged chains, with the pin model chosen (``make``, ``arc-effort chains``, mean per band of charge load, ps):

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 12 11 11

   * - corner, band
     - stages
     - delay error
     - table
     - load
     - slew in
     - output slew error
     - table
     - load
   * - TT, 0 to 1 fF
     - 320
     - +0.22
     - +0.96
     - -0.77
     - +0.03
     - +0.22 (+1.7%)
     - -0.11
     - +0.30
   * - TT, 1 to 2 fF
     - 90
     - +0.02
     - +1.46
     - -1.47
     - +0.03
     - -0.05 (+0.6%)
     - -0.66
     - +0.60
   * - TT, 2 to 4 fF
     - 124
     - -0.29
     - +1.51
     - -1.85
     - +0.06
     - +0.05 (+0.2%)
     - -0.72
     - +0.72
   * - TT, 4 fF and above
     - 34
     - -0.16
     - +1.61
     - -2.02
     - +0.25
     - +0.59 (+1.1%)
     - -0.73
     - +1.16
   * - FF, 0 to 1 fF
     - 286
     - +0.20
     - +0.74
     - -0.55
     - +0.01
     - +0.15 (+1.7%)
     - -0.19
     - +0.33
   * - FF, 1 to 2 fF
     - 118
     - +0.11
     - +0.85
     - -0.78
     - +0.04
     - +0.11 (+1.1%)
     - -0.44
     - +0.53
   * - FF, 2 to 4 fF
     - 116
     - -0.19
     - +1.01
     - -1.25
     - +0.04
     - +0.09 (+0.4%)
     - -0.70
     - +0.74
   * - FF, 4 fF and above
     - 48
     - -0.19
     - +1.32
     - -1.63
     - +0.13
     - +0.31 (+0.7%)
     - -0.99
     - +1.19
   * - SS, 0 to 1 fF
     - 337
     - +0.23
     - +1.26
     - -1.06
     - +0.02
     - +0.14 (+1.1%)
     - -0.27
     - +0.40
   * - SS, 1 to 2 fF
     - 79
     - +0.05
     - +2.35
     - -2.32
     - +0.02
     - +0.07 (+0.7%)
     - -0.82
     - +0.89
   * - SS, 2 to 4 fF
     - 124
     - -0.40
     - +2.09
     - -2.52
     - +0.04
     - -0.09 (-0.1%)
     - -0.96
     - +0.83
   * - SS, 4 fF and above
     - 28
     - +0.07
     - +2.44
     - -2.90
     - +0.53
     - +1.18 (+1.5%)
     - -0.95
     - +1.74

The table part reads slow and the load part fast at every band, because the pin's charge over swing overstates the load that the driver's delay sees. Their sum leaves the mean stage delay error within 0.5 ps in every band. The output slews lie between 0.09 ps under and 1.2 ps over ngspice on average, and meet the aim of 0.5 ps in 10 of the 12 bands, against 7 with one load per pin over the 64 pairs before the second step. The slew handed on moves the next stage's delay by 0.5 ps at most on average (the slew-in part).

Node slews are read less well than path delays: against the measured 10-90% slews of the chain bench the estimate lies between -16% and +22% over the corners (-16% and +29% with one load per pin over the 64 pairs before the second step), the C_eff timing between -33% and +16%, OpenSTA on the written Liberty between -25% and +12%, and OpenSTA on the kit's Liberty between -20% and +20% (``arc-effort chains``, ``reports/accuracy_CORNER.json``).

Signed path errors of the estimate over the judged chains per flavour, release 1.1.0's gate pin model (before) and the bench pin model with loads per side state (after), fastest, median and slowest, over the same 48 pairs, which leave out the second light family:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - chains
     - TT before
     - TT after
     - FF before
     - FF after
     - SS before
     - SS after
   * - R (14 pairs)
     - -1.0, +2.9, +6.3
     - -2.5, +1.3, +3.6
     - -0.9, +2.6, +5.7
     - -2.6, +1.0, +3.1
     - -3.2, +2.3, +5.2
     - -2.6, +1.4, +3.2
   * - L (8)
     - -0.3, +2.0, +5.7
     - -2.5, +1.4, +3.0
     - -0.0, +2.3, +6.7
     - -2.2, +1.5, +3.9
     - -0.6, +1.6, +4.8
     - -2.3, +1.4, +2.7
   * - SL (8)
     - +0.6, +2.3, +4.4
     - -0.4, +0.7, +2.2
     - +0.7, +2.8, +5.2
     - -0.2, +1.1, +3.2
     - +0.6, +2.4, +4.1
     - -0.3, +0.8, +2.1
   * - mixed flavours (18)
     - -1.0, +3.5, +7.4
     - -2.3, +1.3, +3.8
     - -0.4, +3.8, +8.5
     - -1.6, +1.6, +4.6
     - -0.9, +2.7, +6.4
     - -2.2, +0.8, +3.7

Spreads against independent runs (``make``, ``reports/spreads_CORNER.json``):

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - corner, flavour
     - tau (ps)
     - (d_FO4 - d_ring) / 3 (ps)
     - ratio
   * - TT, R
     - 1.792
     - 1.927
     - 0.93
   * - TT, L
     - 1.615
     - 1.704
     - 0.95
   * - TT, SL
     - 1.547
     - 1.595
     - 0.97
   * - FF, R
     - 1.377
     - 1.466
     - 0.94
   * - FF, L
     - 1.310
     - 1.364
     - 0.96
   * - FF, SL
     - 1.296
     - 1.323
     - 0.98
   * - SS, R
     - 2.646
     - 2.859
     - 0.93
   * - SS, L
     - 2.246
     - 2.392
     - 0.94
   * - SS, SL
     - 2.063
     - 2.143
     - 0.96

p over p_ring lies between 0.985 and 1.114 on the 96 arcs with a ring at TT, 0.991 and 1.130 at FF, and 0.972 and 1.111 at SS (``arc-effort report``, ``reports/spreads_CORNER.json``).

The ripple adder maps onto AOI21xp33, INVx1, MAJIxp5, NAND2xp33, NOR2xp33, OAI21xp33, XNOR2xp5 and XOR2xp5, in counts that differ between the libraries, and Yosys proves each mapped netlist equal to the RTL (``arc-effort map``, ``build/mapping/LIBRARY/mapped.v``). A 4-bit counter (``tests/cases/counter4.v``, synchronous reset and enable) is mapped with ``dfflibmap`` onto the flop and with ``abc`` onto the gates, and the mapped netlist, with Verilog models that Yosys writes from the library's functions and ``ff`` groups, is simulated with Icarus Verilog for 40 cycles, through a wrap-around of the count and a reset, against the RTL cycle by cycle. In the five libraries that hold the flop it maps onto 4 DFFHQNx1, 8 INVx1, 4 OAI21xp33, 3 AOI21xp33 and 3 NAND3xp33, and every cycle matches. A library whose flop is left out refuses the counter under the flop's pending row (``arc-effort map``, ``build/reports/mapping.json``). The libraries hold no buffer, so the ``&nf`` mapper of Yosys's default ``abc`` script stops on every one of them with "Cannot find buffer gate in the library", and ABC fails with status B. Both designs are mapped with ``abc -script FILE -liberty LIB``, as ``arc-effort map`` does, where FILE holds this script, which ends in ABC's classic mapper::

   strash
   &get -n
   &fraig -x
   &put
   scorr
   dc2
   dretime
   strash
   dch -f
   map

.. list-table::
   :header-rows: 1
   :widths: 19 9 9 9 9 9 9 9 9 9

   * - libraries
     - AOI21xp33
     - INVx1
     - MAJIxp5
     - NAND2xp33
     - NOR2xp33
     - OAI21xp33
     - XNOR2xp5
     - XOR2xp5
     - cells
   * - R at TT, every flavour at SS
     - 1
     - 6
     - 2
     - 4
     - 2
     - 1
     - 5
     - 1
     - 22
   * - L and SL at TT, R at FF
     - 1
     - 6
     - 2
     - 4
     - 2
     - 1
     - 3
     - 3
     - 22
   * - L and SL at FF
     - 1
     - 2
     - 1
     - 3
     - 4
     - 2
     - 2
     - 4
     - 19

Second simulations
------------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - figure
     - second simulation or hand calculation
     - test
   * - input capacitance by charge
     - small-signal capacitance at 1 GHz over 71 DC bias points, integrated over the swing, within 10% (NAND3xp33_R A: 0.509 and 0.492 fF)
     - ``test_charge_capacitance_against_ac_sweep``
   * - delay and slew from the engine
     - the same rendered deck run with ``ngspice -b``, within 0.1%
     - ``test_engine_matches_batch_run_of_same_deck``
   * - average supply current
     - C V / T of a 12 fF load, within 10%
     - ``test_supply_current_against_load_charge``
   * - gate load
     - load charge at h = 8 is 8 times that at h = 1, within 2%
     - ``test_gate_load_charge_scales_with_copies``
   * - g, p and tau in the parameter file
     - a fresh FO4 run of NOR2xp33_R A, rise and fall judged separately
     - ``test_parameter_file_edges_against_direct_runs``
   * - ring stage delay and slew
     - the delay bench at h = 1 driven at the ring's own input slew, each edge within 10% (NAND3xp33_R A)
     - ``test_ring_stage_against_delay_bench_at_same_slew``
   * - switching threshold
     - the operating point of INVx1_R with its input tied to its output, within 5 mV
     - ``test_inverter_threshold_against_tied_operating_point``
   * - written pin capacitance, both edges
     - NAND3xp33_SL A: C_eff again from gate loads at h = 3 and 5 and lumped loads 5% either side of four times C_in, none of them used by the fit, with the charge of the h = 4 run, combined by the chosen definition, within 3%; its rise and fall values differ by more than 3%, so a swap or a doubled value fails
     - ``test_written_capacitance_against_its_own_definition``
   * - written pin capacitance, against a driver
     - INVx1_SL into four real copies of NAND3xp33_SL A against its written table at four times the written value, within 3%; it misses by 14 to 15% (listed in ``tests/misses.toml``, see Pin capacitance), and a doubled value must miss
     - ``test_written_capacitance_against_four_real_copies``
   * - rise and fall energy of the written Liberty
     - XOR2xp5_R A with B = 0 at TT, at the entry of the written grid where the smaller of the two energies is largest (480 ps, 12 fF), from a deck of its own that replays the library's driver edge into a capacitor (``ngspice -b``), with leakage taken from the written ``leakage_power`` groups, each within 3%; the two energies differ by more than 6%, so a swap of rise and fall or a doubled table fails
     - ``test_written_energies_match_a_second_simulation``
   * - leakage of one input vector
     - XOR2xp5_R at A = 1, B = 0, TT, the power of the supply and of the high input at an operating point of a deck of its own (``ngspice -b``), within 1% (108.8 pW written, 108.9 pW)
     - ``test_written_leakage_matches_a_second_simulation``
   * - OpenSTA stage delay and slew on the written Liberty
     - bilinear interpolation of the written table at the stage's input slew and load, within 1% (decoder_r and a chain through ``when`` groups)
     - ``test_stage_delay_against_written_table``
   * - two-stage delay load of a pin, both edges
     - INVx1_SL at 20 ps into one and into four real copies of a pin (NAND3xp33_SL A, and XOR2xp5_SL B), each copy driving one more, in a plain deck (``ngspice -b``); the load of a copy read off the INVx1_SL delay table at the measured delay against the fitted delay load, within 5%. Both pins miss at one copy (29 to 32% and 15 to 18% high) and hold within 6% and 1.3% at four, and both are listed in ``tests/misses.toml``. XOR2xp5_SL B's fitted edges lie 31% apart, and at four copies each read-off load must lie nearer its own edge's fitted value than the other's, which a swap would break
     - ``test_delay_load_against_one_and_four_real_copies``
   * - slew handed on at a two-stage point
     - INVx1_R into two copies of NAND3xp33_R C and 0.6 fF at 20 ps: the INVx1_R falling slew table at two copies of the pin's fitted slew load plus the wire, evaluated directly from the model, against the node slew of a plain deck (``ngspice -b``), within 5%; it reads 6.0% high (listed), and the rising table at the rising load, the swapped edge, reads 36% high and must lie further off
     - ``test_two_stage_point_against_a_plain_deck``
   * - OpenSTA stage delay on the written Liberty, both edges
     - INVx1_R at 20 ps into one real copy of XOR2xp5_R B (A = 0), which drives one more, in a plain deck (``ngspice -b``) against OpenSTA's delay of the driver stage on the written TT library, within 5%; it reads 5.5% (rising output) and 13.7% (falling output) slow (listed in ``tests/misses.toml``, see Pin capacitance), and each edge lies nearer its own measured delay than the other edge's (6.0% and 27.7% off), so a swap of the edges fails
     - ``test_opensta_stage_delay_against_one_real_copy``
   * - two-stage delay load of a further side state, both edges
     - INVx1_R at 20 ps into four real copies of XOR2xp5_R B with A = 1, each into 1 fF, against a plain capacitor of equal 50% delay, found by a search over decks of its own (``ngspice -b``, 12 runs), divided by four: 0.682 fF rising and 0.743 fF falling a copy against the fitted 0.684 and 0.753 fF (TT), within 5%; each edge's fitted load lies nearer its own plain value than the other edge's (10.5% and 8.0% off), so a swap of the edges or of the states fails
     - ``test_further_state_delay_load_against_a_plain_capacitor``
   * - gate-load line of a new kind, both edges
     - OAI21xp33_R B at A1 = 0, A2 = 1 at SS, driven through four INVx1_R, at h = 1, 2, 6 and 8 copies, each driving one more, in plain decks (``ngspice -b``); the line fitted to those delays against the model's intercept and slope, within 2%: 8.21 ps and 3.05 ps a copy rising, 10.21 ps and 4.37 ps falling, each within 0.02%; the other edge's slope lies 43% off, so a swap of the edges fails
     - ``test_gate_load_line_at_ss_against_plain_decks``
   * - leakage of a stacked off-state
     - NAND3xp33_R at A & !B & !C at TT in plain decks under the default solver and KLU, read at the ground, against the written ``leakage_power`` within 5%: 20.332 pW under both, against 20.337 pW written; read at the supply the same decks give 17.829 and 24.425 pW
     - ``test_written_stack_leakage_matches_second_simulations``
   * - setup of the flop, both D edges
     - DFFHQNx1_R at TT with CLK and D at 20 ps and the model's recorded edge, in plain decks with the 1 ps step (``ngspice -b``): 1 ps longer than the written setup holds the 10% push-out and 1 ps shorter does not. D rising (9.25 ps written) pushes out by 7.2% and 17.8%, D falling (0.92 ps written) by 9.0% and 12.7%; at the written value itself the plain decks read 10.9% and 10.5%, about 0.15 ps of setup past the bench's. The two setups lie 8.3 ps apart, so a swap of the D edges fails
     - ``test_a_setup_point_of_each_d_edge_against_a_plain_deck``
   * - the flop's stored states
     - the project's leakage deck of DFFHQNx1_R at TT run with ``ngspice -b`` for CLK = 1, D = 0 with either value stored: 0.1453 nW with QN high and 0.1683 nW with QN low, which must differ by more than 2%; and a timing deck whose first edge stores the new value must fail the run
     - ``test_the_two_stored_states_of_one_input_vector_leak_differently``, ``test_a_bench_whose_first_edge_stores_the_new_value_fails``
   * - margin of a path from CLK to a capture flop
     - clock to QN from the table form, one stage, and the capture flop's setup interpolated bilinearly in the test's own code, against ``arc-effort chain --period``, within 1e-9 ps, on made-up tables; swapped setup edges change the margin
     - ``test_the_margin_of_one_path_by_hand``, ``test_swapped_setup_edges_change_the_margin``
