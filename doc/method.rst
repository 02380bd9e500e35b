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

The run window follows from the run's own slew and load: the half period is the full input edge plus 80 ps plus 70 ps per fF. The first window ends where the second input edge leaves its rail. The output must be within 2% of its rail at the end of each window, or the run fails. A ``.nodeset`` gives the logic level of every driven node at time zero, because some gate-load decks found no operating point without it.

The table benches replay the chain's own edge. The edge is recorded once per flavour from the four-inverter chain driving INVx1 at h = 1, at 13 levels from 1% to 99% of the supply. The rising and the mirrored falling shape, in units of their 10-90% slew from the 50% point, are averaged and extended linearly to 0 and 100%. The same shape is written to the Liberty as ``normalized_driver_waveform``, and ``signoff`` replays it when it simulates the tables.

The engine
----------

Each worker process holds one libngspice session, driven through InSpice 1.5 (a ctypes binding stands in if InSpice will not load). The OSDI model is loaded once per session from the run folder's ``.spiceinit``, together with ``set num_threads=1``. ngspice's OSDI device loop takes its thread count from ``num_threads`` and ignores ``OMP_NUM_THREADS``. With the default and ``OMP_WAIT_POLICY=passive`` a run took 1.1 s instead of 0.37 s. One circuit serves every lumped load and slew of an arc: values change with ``alterparam`` and ``reset``. Each worker has its own run folder ``build/run/PID`` and is restarted after 200 runs. Only the measured vectors are saved, and ``destroy all`` follows every run.

A run whose deck does not load, whose output holds an error line, or that prints no value for one of its measures raises an error naming the deck, its values and the measure. A failed run stops the characterisation. Results are cached under ``build/cache`` in one JSON file per run, keyed by the SHA-256 of the deck text, the run's values, the content digest of every included file, the OSDI file and the libngspice file. Decks name project files relative to the run folder, so a copy of the project at another path finds the same keys.

Logical effort
--------------

For every arc and output edge the gate-load delays at h = 1, 2, 6 and 8 are fitted by least squares as d = a + b h. tau is the mean of the INVx1 rise and fall slopes, so the inverter's g averages 1. Then g = b / tau and p = a / tau. The held-out fanouts h = 3, 4, 5 and 7 are run and judged.

The step-input skeleton of the table form gives the lumped-load parameters g_C = b_C C_in / tau and p_C = a_C / tau. The parameter file reports both and the ratio g / g_C. On the R cells the ratio is 0.70 to 0.89 (``make``, ``build/reports/parameters_tt.csv``), so a gate load draws less charge before the 50% point than a capacitor of the same charge-measured capacitance.

Table form
----------

Each of the four tables of an arc (delay and output slew, rise and fall) is fitted over the whole range by one smooth model in input slew s and load C. Two forms are fitted and the one with the smaller worst ratio at the fit points is kept.

============  =================================================================
form          model
============  =================================================================
saturating    d = D + k s + e s D / (D + m s), with D = a + b C
split         the saturating form less q u^2 / (u + r D), with u = max(s - s0, 0)
============  =================================================================

The split form adds a second slew segment above s0 that joins the first with equal value and slope. Every parameter is bounded positive, so neither form has a pole inside the table. The fit is least squares weighted by the limit at each point (residual over max(5% of the value, 2 ps)), from six starting points with a fixed seed. On the R cells the split form was kept for every delay table and the saturating form for half of the slew tables.

Ranges and grid
---------------

================  ==================  ====================================================
axis              range               reason
================  ==================  ====================================================
input slew        5 to 480 ps         the top load gives output slews up to 400 ps (NOR2xp33_R B rising, 480 ps input), and every output slew is some stage's input slew
load              0.25 C_in to 12 fF  a fanout-1 net into a smaller pin gives h below 1, and 12 fF is 19.5 C_in of INVx1, which leaves room for wire
================  ==================  ====================================================

``make`` prints both bounds with the measurement behind them. The fit grid is the slews 5, 10, 20, 40, 80, 160, 320 and 480 ps by four loads spaced evenly in log from 0.25 C_in to 12 fF. The written grid starts from the same slews and six loads, and gains an interval midpoint wherever bilinear interpolation of the model misses the model by more than a quarter of the limit at the midpoint of an edge or at the centre of a cell. On the R cells the written tables are 12 slews by 10 or 11 loads. Every table names a ``lu_table_template`` of its own size, and the written values must be finite, positive and rising with load.

Judging an arc
--------------

An arc is kept only if every measured point, the fit points included, and every unseen point lies within the limit. The figure of a point is its ratio abs(model - ngspice) / max(5% of ngspice, 2 ps). The unseen points of an arc are the four held-out fanouts on both edges and at least 12 lumped-load points off the fit grid: one between each pair of fit slews at a load between fit loads, the centres of the first and last intervals of both written axes, and those centres paired with a middle slew or load. An arc whose worst ratio is above 1, whose fit does not converge, or whose written grid fails its check is left out of the library, printed with its measured error, and listed in ``signoff/pending`` as ``arc:CELL/PIN``. If any side state of a pin misses, every group of that pin is left out. Pins with several side states are refused by the writer until the slowest-state group is built.

Supply figures
--------------

The charge drawn from ``vdut`` is integrated over each edge's window in the FO4 gate-load run. The average supply current is the sum of the rising and falling charges over one stated switching period of 1000 ps, the same for every cell, flavour and load. The energy per output edge is the supply times its charge, and the power-delay product is the average power times the mean FO4 delay. The charge for a falling output is close to zero and can be slightly negative, since charge returns to the supply through the pull-up network's coupling.

Ring oscillator
---------------

Every input pin of a cell is also run as a ring of 11 stages through that pin, each stage driving only the next stage's same pin, with the side pins at the first side state that inverts. An initial condition of 0 V on the first node starts it. The period is measured from the third to the sixth rising crossing of the first node, and one stage's rise and fall delays, input slews and output slews from its crossings in the third cycle. The first node must swing to within 2% of both rails in the second half of the run, or the run fails. The stop time follows from the FO1 delay of the pin.

The ring's stage sees h = 1 and its own output edge as input, which is slower than the chain's edge. The p check therefore subtracts the table model's slew dependence at the pin's charge-measured C_in, edge by edge:

    p_ring = (d_ring - (d(s_ring) - d(s_chain))) / tau - g

and averages the two edges. On the R cells p_ring lies 0.3% to 9% below the fitted p (``make``, column ``p_ring`` of ``build/reports/parameters_tt.csv``).

DC transfer sweep
-----------------

One pin is swept from 0 to the supply in 2.5 mV steps with the other pins at the side state. The output is read at every step. VOL and VOH are the output at the two ends of the sweep, the switching threshold is the point where the output equals the input and the gain magnitude exceeds 1, and VIL and VIH are the nearest points on either side of the threshold where the gain is -1 on a negative arc or +1 on a positive arc. The noise margins are NML = VIL - VOL and NMH = VOH - VIH. A curve with no such crossing fails.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff`` applies to a copy of the project, followed by the build that the ``[[fault]]`` entry names. The copy's build folder holds the cache, so only what the patch touches is simulated again.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - fault
     - patch
     - build
     - caught by (``signoff`` item)
   * - nor2_rise_fall_swapped
     - Liberty writer, NOR2xp33 tables
     - ``make library``
     - arcs, NOR2xp33_R delay A-Y fall at 392 ps and 4.43 fF (-13.1%)
   * - input_cap_x1000
     - printed pin capacitances only
     - ``make library``
     - arcs, capacitance of every pin
   * - nand3_positive_unate
     - Liberty writer, NAND3xp33 A sense
     - ``make library``
     - liberty, NAND3xp33_R senses
   * - nand3_long_nmos
     - netlist preparation, M1 of NAND3xp33_R
     - ``make characterise library`` of NAND3xp33_R
     - arcs, NAND3xp33_R delay B-Y fall at 113 ps and 0.129 fF (+30.6%)

Accuracy
--------

The figures below were produced by ``make`` followed by ``signoff run signoff/arc-effort.toml`` on the R cells at TT.

===========================================================  ==========  =====
figure                                                       value       limit
===========================================================  ==========  =====
worst held-out ratio, gate-load form, kept arcs              0.12        1.0
worst unseen-point ratio, table form, kept arcs              0.53        1.0
unseen points judged                                         138         16
worst ratio at any measured point, table form                0.61        1.0
worst ratio of a ``signoff`` arcs item (48 delay and slew)   0.48        1.0
median error against the kit's TT tables (``signoff``)       5.0%        25%
===========================================================  ==========  =====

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
