Design review
=============

The architecture went through two design reviews before design work, the second after the table model, the driver-waveform replay, the effective pin load and the budget changed. A third review followed the change to corners, the CI sample and the calculator, a fourth the change to the written pin capacitance, and a fifth the plan for catalogue growth, power, sequential cells and mapped designs, before any of it was built, a sixth the plan for light paths, and a seventh the plan for the written capacitance on unseen paths, per-state pin loads and a host-scaled budget. A rebuild of release 1.0.0 on another host added one more row. A further list of cases came from a reading of the architecture and the statement of work, with nothing simulated. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1
     - A gate load written as one instance with ``m = h``: ngspice does not multiply the renamed ``NM`` devices, and the nested ``PM_`` subcircuits stop the run.
     - high
     - h separate load instances, one circuit per h, no ``m`` on kit cells.
     - ``test_gate_load_charge_scales_with_copies``: the load charge at h = 8 is 8 times that at h = 1 within 2%.
   * - O2, L3
     - NAND3xp33_R A fall at h = 8: a table indexed by h times C_in places the value at 4.13 fF, where eight gate loads act like about 3.1 fF.
     - high
     - Tables come from lumped-load runs. Gate loads give only g, p, tau and the held-out fanouts. The parameter file reports g, g_C and their ratio (0.70 to 1.20 over the 84 arc-flavours).
     - ``make``, ``build/reports/parameters_tt.csv``; ``signoff`` arcs
   * - O3, L4
     - Fanout-1 nets into smaller pins give h of 0.30 to 0.55, below a table that starts at C_in.
     - medium
     - index_2 starts at half the smallest C_in of the flavour (0.16 to 0.18 fF); the centre of the first load interval is an unseen point of every arc.
     - ``make`` (unseen points); ``test_unseen_points_avoid_fit_grid``
   * - O4
     - NAND3xp33_R ring: stage input slews of 13 and 18 ps put p_ring 40% above p, so a tolerance that wide accepts a doubled p.
     - medium
     - The ring check subtracts the table model's slew dependence between the ring's measured input slews and the chain's edge, edge by edge. Over the 45 arcs with a ring, p over p_ring lies between 0.998 and 1.125.
     - ``test_slew_correction_per_edge``; ``test_slew_correction_with_edges_in_other_order``; ``make`` (``p_ring`` in the parameter file)
   * - L1
     - DC sweep of XOR2xp5 A with B = 0: the gain never reaches -1, so VIL and VIH fail on every build.
     - high
     - VIL and VIH are taken where the gain is +1 on a positive arc and -1 on a negative one, with the sense from the function. The threshold is the vout = vin crossing where the gain magnitude exceeds 1.
     - ``test_transfer_of_known_curve`` (both senses); ``test_positive_transfer_case_measures_cleanly`` (XOR2xp5_R A with B = 0, ``tests/cases``)
   * - L2
     - XOR2xp5_R A fall: B = 0 is slower at h = 1, B = 1 at h = 8; one chosen side state is 41% low at one end.
     - high
     - Each entry of the group without ``when`` takes delay and slew from the slowest state, the written grid gains a point where the slowest state changes on the starting rows and columns, and the interpolation check refines the grid around the kink between them. A group per side state with ``when`` follows.
     - ``test_group_without_when_takes_the_slowest_state_in_both_orders``; ``test_crossover_load_is_found_on_every_row``; ``test_pin_grid_holds_the_crossover``; ``signoff`` arcs
   * - L5
     - NOR2xp33 rise and fall agree within the limit at light load, so a swap may not fail where ``signoff`` looks; a capacitance patch that scales index_2 may crash the re-simulation.
     - medium
     - The capacitance patch scales the printed attributes only. In R the swap was caught at 392 ps and 4.43 fF, where the edges differ by 13%. L is not characterised yet.
     - ``signoff`` faults, ``nor2_rise_fall_swapped`` and ``input_cap_x1000``
   * - B1
     - A model linear in slew and h missed 142 of 168 kit delay tables between 10 and 160 ps.
     - high
     - Logical effort for a step input plus a saturating slew response, with a second slew segment or a fading linear term where either fits better. Over all 84 arc-flavours at TT the worst ratio is 0.82 at any measured point and 0.78 at unseen points; over the kept arcs at FF 0.94 and 0.79, at SS 0.98 at both.
     - ``make`` (accuracy figures); ``signoff`` arcs
   * - B2
     - The keep decision looked only at held-out h, so misses at table points no check ran went through.
     - high
     - Every measured point, the fit points included, is judged, and at least 12 lumped-load points off the fit grid per arc, among them the centres of the end intervals of both written axes.
     - ``make``; ``test_unseen_points_avoid_fit_grid``; ``test_ratio_at_the_percent_limit``; ``test_ratio_at_the_floor``
   * - B3
     - The runs per arc and flavour were counted at 14 where the method needed 48.
     - high
     - Measured: 53 runs per arc and flavour (8 gate-load, 32 fit, 14 to 15 unseen, one ring per pin, one transfer sweep).
     - ``doc/budget.rst``
   * - B4
     - Decks with absolute paths miss every cache key in the copy that ``signoff`` makes for a planted fault.
     - medium
     - Decks name project files relative to the run folder, and the key holds content digests.
     - ``test_same_deck_from_two_checkouts_has_same_key``; ``test_prepared_netlist_change_changes_key``
   * - B5
     - A libngspice session keeps every vector of every run, 18 to 23 GiB for 4,000 runs.
     - medium
     - ``.save`` of the measured vectors only, ``destroy all`` after each run, a worker restarted after 200 runs.
     - peak worker memory in ``doc/budget.rst``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - At the top load the kit's R cells give output slews of 89 to 253 ps, beyond an index_1 that stops at 80 ps, so the next stage is refused.
     - high
     - The slew axis of each flavour runs from its slew floor (2.8 to 3.6 ps) up the shortest run of 10 to 480 ps that holds the output slews its own top load of 12 fF gives: 480 ps in R (up to 400 ps, NOR2xp33_R B rising), 320 ps in L (314 ps) and SL (279 ps). ``make`` prints each bound with its measurement.
     - ``make``
   * - R2
     - Crossover points give XOR2xp5 tables more points than their template, and yosys-abc stops on that.
     - high
     - One ``lu_table_template`` per table size.
     - ``test_template_matches_own_indices``; ``test_merge_writes_one_template_per_size``
   * - R3
     - If one side state of XOR2xp5_R A misses and is left out, the group without ``when`` understates the slowest state.
     - high
     - A pin with any side state that misses loses every group.
     - ``test_pin_with_missing_state_is_dropped``
   * - R4
     - Plain least squares missed a table corner that was a fit point while every unseen point passed.
     - medium
     - The fit is weighted by the limit, and fit points are judged.
     - ``make``; ``test_table_fit_recovers_surface``
   * - R5
     - A slew fit with negative m put a pole inside the table.
     - medium
     - Every parameter is bounded positive, and the written grid must be finite, positive and rising with load.
     - ``test_check_table_refuses``; ``test_check_table_accepts_rising_table``

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - The slew axis of a flavour and corner follows its slowest arc at the heaviest load (NOR2xp33 rise in every flavour). A CI sample that holds NOR2xp33 in one flavour only derives a top about 30% lower at the other corners, so every cell of the sample fails its rebuilt check, or the range rule is never checked at FF and SS.
     - high
     - A range pass over every arc of a flavour and corner (``arc-effort ranges``) runs before any table and writes ``build/model/CORNER/ranges_FLAVOUR.json``, which the table pass reads. The result is committed under ``models/CORNER/``, CI reruns the range pass of each sampled flavour and corner over all of its arcs, and a test holds it to the committed ranges.
     - ``test_fresh_ranges_equal_the_committed_ones``; ``test_ranges_that_differ_fail_and_name_the_flavour_and_corner``; ``test_top_takes_the_widest_arc_and_the_smallest_pin_in_both_orders``; ``make check``
   * - T2
     - The edge-shape correction taken from a receiver's own gate-load bench is about zero, and a form chosen on the judged chains rests the path figures on paths that a fit has seen.
     - high
     - The effect is measured in a two-stage bench (a driver, copies of a receiver pin and a wire, one receiver into a capacitor), fitted per flavour against the node slew and judged at two-stage points that the fit never saw. Tuning chains are drawn with their own seed under ``tests/cases/tuning``, and only they choose a form or a definition (the correction's form and the written pin capacitance). On them the calculator is best with no correction, so none is applied, and the slew load per pin carries the gate-load effect on node slews.
     - ``test_two_stage_point_against_a_plain_deck``; ``test_fit_recovers_a_planted_dependence``; ``test_committed_cases_are_drawn``; ``arc-effort correction`` and ``arc-effort capacitance`` read only ``tests/cases/tuning``
   * - T3
     - A supply sweep that starts at 0.30 V reports its own lower end as the lowest regenerative supply of INVx1_R, which still has a peak gain of 5.8 at 0.10 V.
     - medium
     - The sweep runs from 0.10 V, bisects to 5 mV between the steps where the peak gain reaches 1, and reports "below 0.10 V" with the gain where it still exceeds 1 there (INVx1_R: 5.38 at 0.10 V).
     - ``test_a_sweep_whose_lowest_step_still_has_gain_says_below``; ``test_bisection_with_the_crossing_just_past_and_just_before_a_step``; ``make`` (``reports/supply_lowest.csv``)
   * - T4
     - Two jobs of different corners sharing one libngspice instance in a threaded worker would cache a wrong value under a deterministic key.
     - medium
     - One single-threaded worker process per core, each with its own session and run folder (``build/run/PID``). No distributed executor is used yet.
     - not built yet (a process pool on one machine only)

Review of the pin-capacitance amendment
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - U1
     - XOR2xp5_SL B rise has C_eff 1.014 fF with A = 0 and 0.778 fF with A = 1, and the larger value reads five XOR2xp5_SL stages through B with A = 1 at fanout 4 14.9% slow.
     - high
     - Every side state of every pin with more than one state lies on some tuning chain and on some drawn judged chain. The candidates take the largest or the mean value over a pin's states, and the choice judges each by its worst error over every chain, so the state with the larger error decides.
     - ``test_drawn_set_keeps_rules`` (coverage of the 22 side states); ``arc-effort capacitance``
   * - U2
     - C_eff pin capacitances read as low as -6.7% on unseen paths, so a path shown with 5% slack can be late.
     - high
     - The written definition is the one with the smallest worst slow path error among the candidates whose fast errors stay within 2%, on the tuning chains. ``accuracy_CORNER.json`` gives the fastest and slowest signed path error of every timing over the judged chains.
     - ``test_choice_takes_the_smaller_slow_error_in_both_orders``; ``test_fast_error_just_past_the_limit_is_not_eligible``; ``test_no_eligible_candidate_takes_the_smallest_fast_error_and_says_so``
   * - U3
     - One capacitance per pin cannot match delay and slew at once (INVx1_L into four MAJIxp5_L A and 0.2 fF: the node slew reads 23% low), and no figure judged node slews.
     - medium
     - The chain bench measures every node's 10-90% slew, ``reports/chain_stages_tt.csv`` compares it with OpenSTA's and the calculator's, and candidates within one point of the best slow error go to the smaller node-slew error.
     - ``test_slow_errors_within_the_tie_go_to_the_smaller_node_slew_error``; ``test_bench_result_reads_stage_delays_and_slews_in_order``
   * - U4
     - ``signoff`` holds every capacitance of a pin to one range around the charge over both edges, so a swap of the rise and fall values of NAND3xp33_SL A passes it.
     - medium
     - Two second simulations at NAND3xp33_SL A, for both edges, within 3%. One repeats the written value's own definition from gate-load and lumped-load runs that the fit never used. The other drives four real copies from INVx1_SL against its written table at four times the written value, and misses, because an INVx1 driver sees less than the written midpoint of C_eff and C_in.
     - ``test_written_capacitance_against_its_own_definition``; ``test_written_capacitance_against_four_real_copies`` (a listed miss, 14 to 15% against 3%)
   * - U5
     - One NOR2xp33_R B on a falling edge loads a driver with 0.245 fF, under the 0.270 fF at which the tables of MAJIxp5_R started, so OpenSTA extrapolates and the calculator refuses.
     - medium
     - The load axis of every table of a flavour starts at half the smallest charge-measured pin capacitance of the flavour, under every written value (the effective loads lie at 0.68 to 1.23 of their charge).
     - ``test_every_written_capacitance_lies_inside_every_table``; ``test_capacitance_just_under_a_table_start_is_found``

Review for catalogue growth, power, sequential cells and mapped designs
-----------------------------------------------------------------------

None of these parts is built yet, so no row has a test. Each row names the part that will carry the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - With only the slew top frozen and the range test recomputing the axes over every arc, a new cell moves the axes: at SS R with 12 fF and a 320 ps input NAND2xp33_R A gives 546.6 ps and OAI22xp33_R A1 537 to 541 ps against 535.3 ps for NOR2xp33_R B, and INVxp33_R A (0.207 fF) would lower the load start, so either CI fails on every landing or a full build moves every shipped table.
     - high
     - Every axis end (slew floor and top, load start and top) is frozen in the committed ranges apart from each arc's measured ends, and changes only through a named re-axis target that rebuilds every cell. A new cell is refused with its figure below the slew floor or the load start, and cut by ``max_capacitance`` at the top. CI compares the sample's measured ends and never recomputes the axes.
     - not built yet (catalogue growth)
   * - V2
     - A DC operating point leaves a flop's stored state to the solver, and the two states leak differently (the kit's DFFHQNx1_SL at SS: 155.1 nW with QN low against 105.9 nW with QN high), so leakage with ``when`` on CLK and D holds neither.
     - high
     - Leakage is the mean supply current over a quiet window after a transient has stored the state, one group per (CLK, D, QN) vector with QN in ``when``; flop energies subtract the matching states.
     - not built yet (sequential cells)
   * - V3
     - A group without ``when`` takes slew and energy from the slowest-delay state, which jump at a crossover: XOR2xp5 A falling in the kit's TT R tables crosses at 4.76 fF for a 5 ps input and 3.58 fF for 80 ps, and the written slew at 3.7 fF reads 41.6 ps against 60.0 ps.
     - high
     - A group without ``when`` only where no crossover lies in the table or the states' slews and energies agree within a quarter of the limit there; XOR2xp5 and XNOR2xp5 get only ``when`` groups. An energy group without ``when`` takes the largest energy at each entry.
     - ``liberty.without_when``; ``test_every_written_group_without_when_holds_on_both_sides_of_its_crossovers``; ``test_the_xor_pins_have_only_their_when_groups``; ``test_a_group_without_when_stands_up_to_a_quarter_of_the_limit``; ``test_the_largest_energy_is_picked_in_both_orders``; the chain check of ``make``
   * - V4
     - A 3 by 3 constraint grid misses between its points: the kit's DFFHQNx1_R at SS, setup for D falling, interpolates to -16.5 ps at a cell middle against -20.6 ps.
     - high
     - The constraint grid spans the whole slew axis at factors of about 4 and gains points where a cell middle misses; a secant search seeded from the neighbouring point replaces bisection.
     - not built yet (sequential cells)
   * - V5
     - The whole flop in the CI sample and the range pass over every arc bring ``.ci/run`` on 2 cores to about 61 minutes, and the share of ``signoff`` was never measured.
     - high
     - CI characterises the flop's clock-to-QN tables and one setup table only, held to the committed model; the range pass covers the sample's arcs and those that set the frozen ends. ``signoff``'s share is recorded in the budget (126, 86 and 357 s for arcs, reference and faults on 2 cores).
     - not built yet (sequential cells); ``signoff``'s share is in ``doc/budget.rst``
   * - V6
     - A 3% energy cross-check fails on correct values near zero (the kit's INVx1_R falling energy lies between -0.030 and +0.046 fJ), a plain ramp is not the recorded edge, and the start state's leakage over the whole window exceeds a light-load fall energy of INVx1_SL at SS.
     - medium
     - The cross-check replays the library's driver waveform at a point where both edges exceed 0.2 fJ, and leakage is subtracted as the start state's up to the output's 50% crossing and the end state's after it.
     - ``power.edge_energy``; ``test_leakage_is_split_at_the_crossing``; ``tests/test_power_second.py``
   * - V7
     - Constraint tables that stop at 160 ps leave a flop D fed by NOR2xp33_R at SS (160 ps at 3.7 fF from a 40 ps input, axis top 960 ps) off the table.
     - medium
     - The constraint grid spans the whole slew axis, as in V4.
     - not built yet (sequential cells)
   * - V8
     - A near-zero hold (the kit's DFFHQNx1_SL at FF: 0.87 ps) leaves 0.26 ps for the 30%-short test of ``signoff``, under its 1 ps step, and a 'tool:' row would blame ``signoff`` for a difference of definition.
     - medium
     - The 10% push-out definition of that constraint kind is declared under ``[models] differs`` with its measured reason, and no 'tool:' row is written.
     - not built yet (sequential cells)
   * - V9
     - In an 8-bit accumulator the carry into bit 7 is live only when bits 1 to 6 are one, which no input vector sets, so enumerating inputs alone finds a shorter path than OpenSTA's worst.
     - medium
     - State and inputs are enumerated together, the state is reached from reset by a known sequence, and designs stay near 20 state and input bits.
     - not built yet (mapped designs)

The released set rebuilt on another host
----------------------------------------

Not a review but a measurement: a fresh clone of release 1.0.0, built on a host whose numpy found X86_V3 and not X86_V4, failed its own published-set tests and the rebuilt check of ``signoff``. The fix changed the fit, and the plan's section Model and fitting gained "Same result on every host".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - The measured values agreed and the fitted values differed from the 16th digit, and the fit amplified it: the staged form of XOR2xp5_L A (B = 0) delay fall at FF held two terms that cancel (-16.27 and +16.33 in the release, -23.53 and +23.59 on the other host), slew forms flipped on eight tables, the grids of eight arcs moved in the 4th digit, 42 runs followed, and ``signoff`` rebuilt read 52 of 54. A refit on one host with numpy on its baseline loops and another OpenBLAS kernel gave a third answer.
     - high
     - The bend of every form is written without a cancelling pair and with m between 0 and 1; every parameter but a and b is pulled weakly towards a fixed value; derivatives by complex step and tolerances of 1e-12, then Newton steps to where the exact gradient vanishes; a term whose amplitude goes to zero switched off exactly; a later start, form or refinement replaces an earlier only past a stated margin; the minimax refinement became a least-squares fit of the 16th powers of the ratios; added grid points on three significant digits; one BLAS thread in every fit (the method, Same result on every host).
     - ``test_the_sample_refits_the_same_with_its_last_bits_moved``; ``test_the_sample_refits_the_same_on_baseline_loops_and_another_kernel``; ``test_a_form_pair_that_cancels_fails_the_moved_refit`` and ``test_a_form_pair_that_cancels_fails_the_baseline_refit`` (``tests/faults/cancelling_pair.patch``); ``test_a_richer_form_is_chosen_only_past_the_margin``; ``test_a_refinement_is_kept_only_past_the_margin``; ``test_added_grid_points_lie_on_three_significant_digits``; ``test_a_fit_runs_on_one_blas_thread``; ``test_a_term_switched_off_leaves_its_knees_at_their_pulls``

Sixth review
------------

The sixth review read the plan for light paths, the locked catalogue of 45 cells and the flop's module, after release 1.1.0 read an unseen five-stage light path 7 to 9% slow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - A fanout-1 judged stage is the one-copy, no-wire point of the two-stage benches that the pin model is fitted on, so a split made and fitted on judged chains would leave ``chain_worst_pct`` judging paths that a fit has seen.
     - high
     - The split is made on the tuning chains, which gain a light family (seed 7707), and printed for the judged chains once the model is chosen. Every two-stage point whose pairing of driver arc, receiver pin, fanout and wire a judged stage uses is left out.
     - ``test_two_stage_points_leave_out_every_pairing_of_the_judged_chains``; ``test_a_judged_stage_leaves_out_exactly_its_pairing``; ``test_split_parts_add_up_to_the_estimate_error``; ``make`` (the split in ``correction.json`` and in ``accuracy_CORNER.json``)
   * - X2
     - Liberty cannot carry the calculator's two loads, because OpenSTA's table calculators take one capacitance per pin and edge for delay and slew, and its receiver models act only with CCS driver tables.
     - high
     - Liberty carries one delay load per edge, chosen by OpenSTA's own error on the tuning chains with the light family, keeping the locked 10% first and the 2% fast rule second. The two-stage delay load is a candidate. The slew load stays in the calculator, and a CCS step is planned for a second load.
     - ``test_written_capacitance_keeps_the_path_limit_first``; ``test_written_capacitance_without_a_candidate_inside_the_path_limit``; ``test_bench_capacitance_is_the_pin_delay_load``; ``make`` (``reports/capacitance_CORNER.json``)
   * - X3
     - A low end built to lie under the two-stage points proves nothing at stages never benched, and a delay load read off a table that reads slow can fall under the load start.
     - high
     - The low end is the table at the least candidate delay load (clamped at the load start) and the least candidate slew, less the arc's worst slow excess at its unseen points. Its coverage is printed on the two-stage points that the fit left out and on the judged chains.
     - ``test_bracket_low_end_takes_the_least_candidate_load_in_both_orders``; ``test_bracket_low_end_takes_the_least_slew_of_the_stage_before``; ``test_bracket_low_end_is_clamped_at_the_load_start``; ``test_bracket_low_end_is_lowered_by_the_worst_slow_excess``; ``test_slow_excess_of_fresh_and_shipped_records``
   * - X4
     - A light family drawn through every kind meets cells that are listed but not built, and redrawing it as kinds are built would swap judged cases.
     - high
     - The family is drawn over the kinds built and kept at every corner (``--light --kinds``), committed and never redrawn, and later steps add chains with new seeds. A chain with a stage that has no model is refused under its pending row, and one that no row names fails the chain check.
     - ``test_missing_model_fails``, ``test_arc_left_out_fails``, ``test_committed_cases_are_drawn`` (the light sets among them); ``test_a_light_chain_through_a_cell_without_a_model``
   * - X5
     - The two-core budget counted only ``signoff``'s arcs items, while its fault copies, its reference comparison and the judged chains grow too.
     - high
     - Each ``[[fault]]`` names the item that must fail, and the budget document gives the two-core time term by term.
     - the budget document (two-core ``.ci/run`` of the light-path change, term by term); the method, Planted faults (each named item caught)
   * - X6
     - The CI sample claimed every bench class, but the flop's hold, pulse-width and stored-state leakage benches never ran in CI.
     - low
     - The sample will run one point of every flop bench. Not built yet: the flop is not characterised.
     - none yet
   * - X7
     - Fits outside ``fit.py`` could escape the rules of Same result on every host.
     - low
     - The constraint fits in ``sequential.py`` will follow those rules, with the same last-bits and second-kernel tests. Not built yet.
     - none yet
   * - X8
     - A chain from a flop's CLK has one clock edge and QN's edge is set by D, yet the calculator times two input edges by the arc's sense.
     - low
     - Such a chain will time both QN edges and take the capture flop's setup for the D edge that arrives. Not built yet.
     - none yet

Seventh review
--------------

The seventh review read the plan for the written capacitance on unseen paths, per-state pin loads and a host-scaled CI budget, with the statement of work and the landed code, after OpenSTA on the written Liberty read 8 unseen fanout-1 chains up to 10.8, 10.7 and 10.2% slow at TT, FF and SS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Y1
     - A rule of the least of worst slow and worst fast error, applied to the tuning figures of the light-path change, picks C_eff mean at TT, the two-stage load at FF and C_eff largest at SS, each 3.9 to 4.7% fast with node slews 28 to 30% off, and two rules would then stand for one value.
     - high
     - One rule, stated once under Pin capacitance in the method: the locked 10% on every tuning path first, fast errors within 2% next, then the least worst slow error, ties within one point going to the smaller node-slew error. The candidates gain blends of the two-stage delay load with the midpoint in steps of a tenth, and a pick at either end of that range is printed as lying there with its margin under 10%.
     - ``test_choice_along_the_range_in_both_orders``; ``test_a_pick_at_the_midpoint_end_is_printed_as_such``; ``test_a_pick_at_the_two_stage_end_is_printed_as_such``; ``test_blend_lies_its_share_of_the_way_from_the_midpoint_to_the_two_stage_load``; ``make`` (``reports/capacitance_CORNER.json``)
   * - Y2
     - A two-core budget measured on one host moves with the host: the same commit took 29 min 40 s on two cores of one host and would take 55 to 61 minutes on two cores of a slower one.
     - high
     - Each two-core time is given beside a fixed reference run on the same host, and the budget is the time scaled to the slow host: at most 40 minutes, review past 50. The tests run on every core (pytest-xdist, each test file on one worker), and the refit tests refit two committed pins chosen for their forms rather than the whole CI sample.
     - the budget document (the reference run and the scaled time of the two-core runs of commits b162e84 and 1cad2d5); ``test_two_workers_never_share_a_run_folder``; ``test_the_refit_cases_are_the_chosen_arcs_with_their_forms``
   * - Y3
     - Per-state pin loads at 50 runs a state, and the tuning chains benched again for each of six pairs of pin model and form, would take a full build of 14 kinds past 4.5 hours.
     - high
     - Each tuning chain is benched once per corner, in the window of the bracket's high end, and every pair of pin model and form is judged on that one run. Every further side state of a receiver pin is benched with two drivers of unlike strength (INVx1 A and NAND3xp33 A), 20 runs a state, not five.
     - ``test_the_bench_window_holds_every_pin_model_and_form``; ``test_retimed_keeps_the_side_states_of_the_bench_or_fails``; ``test_every_side_state_of_every_pin_is_benched_once``; the budget document (chain-bench and two-stage runs before and after)
   * - Y4
     - A tuning chain through a cell left out at one corner raises a missing model, is printed as not timed, and the choice runs on fewer path-edges at that corner without an error.
     - high
     - A light and a heavy tuning family of 20 chains each (seeds 1212 and 1313) are drawn over the kinds built and kept at every corner. A tuning chain that is not timed fails the choice unless its cell or arc stands in ``signoff/pending``, where it is printed under its row, and each family must keep 16 chains timed on both edges.
     - ``test_a_family_with_fifteen_timed_chains_fails``; ``test_an_untimed_chain_through_a_cell_neither_built_nor_pending_fails``; ``test_an_untimed_chain_through_a_pending_cell_is_printed_under_its_row``; ``test_committed_cases_are_drawn``
   * - Y5
     - A stage that names no state and takes the largest load over the next pin's states mixes states: XOR2xp5_R B has its largest rising load with A = 0 and its largest falling load with A = 1.
     - low
     - A stage whose next stage names no state is timed into each state of that stage, each arrival carried with its state, so the latest arrival sets both its delay and its load; the bracket takes the least state at its low end and the largest at its high end.
     - ``test_the_latest_state_of_the_next_stage_sets_the_load_in_both_orders``; ``test_a_named_state_sets_the_load_of_the_stage_before``; ``test_a_pin_with_one_state_loads_with_that_state``; ``test_the_bracket_takes_the_least_state_low_and_the_largest_high_in_both_orders``; ``test_further_state_delay_load_against_a_plain_capacitor``

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - A chain calculator that picks the slowest side state stage by stage can miss the slowest path: XOR2xp5 A into a heavily loaded NOR2xp33 reads 45 ps through B = 0 where B = 1 gives 59 ps.
     - high
     - Where a stage names no side state, the calculator carries both output edges through every sensitising side state and keeps the latest arrival and its slew per edge, as a timing analyser does.
     - ``test_non_unate_stage_carries_both_edges_and_the_slower_path_wins``; the chain case ``vote_r`` (XOR2xp5 A into a NOR2xp33 at fanout 4 and 2.5 fF, no side state given)
   * - C2
     - Supply current averaged over each run's own length makes two flavours with equal energy per cycle look equal in power-delay product.
     - medium
     - The average current is taken over one stated period of 1000 ps for every cell, flavour and load.
     - ``test_supply_current_against_load_charge`` (a 12 fF load against C V / T); ``test_supply_figures_by_hand``
   * - C3
     - Rise and fall p swapped in the parameter file pass a check that averages the edges.
     - medium
     - g, p and tau are read back from the parameter file and each edge's FO4 delay is compared with a fresh run of NOR2xp33_R A, whose edges differ by more than the limit.
     - ``test_parameter_file_edges_against_direct_runs``
   * - C4
     - The bracket's low end was the C_eff timing and its high end the C_in timing, but C_eff lies above C_in on some pins, so the ends were not ordered: the judged chain drawn_04 with a falling input read 112.0 ps low and 111.0 ps high at FF.
     - medium
     - The bracket spans every pin load between the least and the greatest of its definitions, carried stage by stage as intervals of arrival and slew, so its low end is never above its high end. A report row whose low end lies above its high end fails.
     - ``test_bracket_is_ordered_and_holds_both_single_load_timings`` (a pin with C_eff above and one with C_eff below C_in); ``test_single_load_timings_are_ordered_either_way_so_the_old_ends_were_not``; ``test_a_low_end_above_the_high_end_fails``
   * - C5
     - Over the SS slew axis of R (5 to 960 ps) the falling delays of XOR2xp5_R A with B = 0 and B with A = 0 missed at unseen points (1.56 and 1.19), because the output follows the input through an internal stage whose slew-dependent delay does not scale with the load.
     - high
     - A fourth table form adds a saturating slew term that is independent of the load, and the minimax refinement runs on every fit where it lowers the worst ratio.
     - ``test_a_first_stage_slew_term_is_fitted_and_chosen``; ``test_refinement_lowers_the_worst_ratio``; ``make`` (XOR2xp5_R kept at SS)
   * - C6
     - Yosys's default ``abc`` script stops on the written libraries, which hold no buffer, and no document gave the mapping script.
     - low
     - The method and the README give the script that ``arc-effort map`` passes.
     - none
