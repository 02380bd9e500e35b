import math

import pytest

from arc_effort import decks, sequential
from arc_effort.sequential import Plan, Search, SequentialError

SHAPE = [(-0.48, 0.0), (-0.36, 0.1), (0.0, 0.5), (0.64, 0.9), (2.02, 1.0)]
SETTLED_PS = 50.0


def synthetic(push_out_of):
    """A bench whose clock to QN is pushed out by a given function of the interval; None is not captured."""
    counted = []

    def run(items):
        results = []
        for plan, interval in items:
            counted.append(interval)
            if interval is None:
                results.append({"delay": SETTLED_PS, "captured": True})
                continue
            share = push_out_of(interval)
            results.append({"delay": SETTLED_PS * (1 + (share or 0.0)), "captured": share is not None})
        return results

    return run, counted


def search(low=0.0, high=20.0, shortest=-60.0, longest=300.0):
    return Search(Plan("setup", 20.0, 20.0, 0.5, 0), low, high, shortest, longest)


def test_search_finds_the_ten_percent_point_of_a_smooth_curve():
    root = 5.0 + 2.0 * math.log(5.0)
    run, counted = synthetic(lambda x: 0.5 * math.exp(-(x - 5.0) / 2.0))
    found = sequential.drive(run, {"point": search()})["point"]
    assert found.problem is None
    assert root <= found.result <= root + sequential.RESOLUTION_PS + 1e-9
    assert found.runs == len(counted) <= 10


def test_search_across_a_capture_cliff():
    # captured with 5% push-out from 7 ps on, not captured below
    run, _ = synthetic(lambda x: 0.05 if x >= 7.0 else None)
    found = sequential.drive(run, {"point": search()})["point"]
    assert 7.0 <= found.result <= 7.0 + sequential.RESOLUTION_PS + 1e-9


def test_a_point_just_past_ten_percent_fails_and_one_just_inside_passes():
    run, _ = synthetic(lambda x: 0.1001 if x < 8.0 else 0.0999)
    found = sequential.drive(run, {"point": search()})["point"]
    assert 8.0 <= found.result <= 8.0 + sequential.RESOLUTION_PS + 1e-9
    # 55 ps over 50 ps reads a rounding step past 10%, so no interval under 8 ps may be written; the secant then
    # creeps 0.05 ps a run and runs out of runs, which fails the point rather than writing a short value
    run, _ = synthetic(lambda x: 0.1 if x < 8.0 else 0.0)
    found = sequential.drive(run, {"point": search()})["point"]
    assert found.result is None or found.result >= 8.0
    assert found.result is not None or "runs" in found.problem


def test_a_bracket_that_never_shows_the_change_fails():
    run, _ = synthetic(lambda x: 0.0)
    found = sequential.drive(run, {"point": search()})["point"]
    assert found.result is None and "still passes" in found.problem
    run, _ = synthetic(lambda x: None)
    found = sequential.drive(run, {"point": search()})["point"]
    assert found.result is None and "does not pass" in found.problem


def test_a_bracket_far_from_the_point_widens_to_it():
    run, _ = synthetic(lambda x: 0.5 * math.exp(-(x - 80.0) / 2.0))
    found = sequential.drive(run, {"point": search(0.0, 4.0)})["point"]
    assert found.problem is None and 80.0 < found.result < 85.0


def test_a_push_out_that_is_not_monotonic_fails():
    run, _ = synthetic(lambda x: 0.2 if 9.0 < x < 12.0 else (0.0 if x >= 6.0 else None))
    found = sequential.drive(run, {"point": search(5.0, 15.0)})["point"]
    assert found.result is None or not (9.0 < found.result < 12.0)


def test_a_seed_that_never_comes_fails():
    run, _ = synthetic(lambda x: 0.0)
    with pytest.raises(SequentialError, match="never come"):
        sequential.drive(run, {"point": lambda finished: None})


def test_the_worst_unseen_point_in_both_orders():
    rows = [{"ratio": 0.5, "name": "a"}, {"ratio": 0.9, "name": "b"}]
    assert sequential.worst_of(rows)["name"] == "b"
    assert sequential.worst_of(rows[::-1])["name"] == "b"
    with pytest.raises(SequentialError):
        sequential.worst_of([])
    with pytest.raises(SequentialError):
        sequential.worst_of([{"ratio": math.nan}])


def test_constraint_axis_spans_the_slew_axis():
    assert sequential.constraint_slews([3.6, 10, 20, 40, 80, 160, 320, 480]) == [3.6, 20.0, 80.0, 320.0, 480.0]
    assert sequential.constraint_slews([5.0, 960.0]) == [5.0, 20.0, 80.0, 320.0, 960.0]
    assert sequential.constraint_slews([30.0, 500.0]) == [30.0, 80.0, 320.0, 500.0]


def test_a_missed_middle_adds_its_slews_just_past_the_limit_only():
    rows = [{"related_slew": 11.8, "constrained_slew": 50.0, "ratio": 1.001},
            {"related_slew": 200.0, "constrained_slew": 400.0, "ratio": 1.0}]
    related, constrained = sequential.grown_axes([3.6, 20.0, 80.0], [3.6, 20.0, 80.0], rows)
    assert related == [3.6, 11.8, 20.0, 80.0] and constrained == [3.6, 20.0, 50.0, 80.0]


def test_middle_ratios_do_not_move_with_the_last_bits():
    related, constrained = [3.6, 20.0, 80.0], [3.6, 20.0, 80.0]
    values = [[10.0, 12.0, 20.0], [5.0, 8.0, 15.0], [-4.0, -1.0, 6.0]]
    middles = sequential.cell_middles(related, constrained)
    measured = [((x, y, i, j), 7.0 + i - j) for x, y, i, j in middles]
    first = sequential.misses(related, constrained, values, measured)
    nudged = [[value * (1 + k * 1e-12) for k, value in enumerate(row)] for row in values]
    second = sequential.misses(related, constrained, nudged,
                               [(key, value * (1 - 1e-12)) for key, value in measured])
    assert [row["ratio"] for row in first] == [row["ratio"] for row in second]


def values(**changed):
    base = {"qn_before": 0.7, "qn_end": 0.0, "clk_middle": 800e-12, "out_middle": 850e-12, "out_low": 845e-12,
            "out_high": 855e-12, "charge_supply": -1e-15, "charge_supply_late": 0.0, "charge_clk": 3e-16,
            "charge_clk_late": 0.0, "charge_d": 3e-16, "charge_d_supply": -1e-16}
    base.update(changed)
    return base


def times():
    return {"tforce": 1200.0}


def test_run_figures_of_a_capturing_run():
    found = sequential.run_figures(values(), Plan("clock", 20.0, 20.0, 0.5, 0), times(), 0.7)
    assert found["captured"] and found["delay"] == pytest.approx(50.0) and found["slew"] == pytest.approx(10.0)


def test_a_first_edge_that_stored_the_new_value_fails_the_run():
    with pytest.raises(SequentialError, match="did not store the opposite value"):
        sequential.run_figures(values(qn_before=0.0), Plan("clock", 20.0, 20.0, 0.5, 0), times(), 0.7)


def test_a_garbled_flop_result_fails():
    garbled = values()
    del garbled["out_middle"]
    with pytest.raises(SequentialError, match="out_middle"):
        sequential.run_figures(garbled, Plan("clock", 20.0, 20.0, 0.5, 0), times(), 0.7)
    with pytest.raises(SequentialError, match="charge_d"):
        sequential.run_figures(values(charge_d=math.nan), Plan("clock", 20.0, 20.0, 0.5, 0), times(), 0.7)


def test_a_run_that_reaches_the_forced_level_did_not_capture():
    found = sequential.run_figures(values(out_middle=1199.8e-12), Plan("setup", 20.0, 20.0, 0.5, 0, 5.0), times(),
                                   0.7)
    assert not found["captured"]
    assert sequential.push_out(found, {"captured": True, "delay": 50.0}) == math.inf


def test_leakage_of_a_state_that_was_not_stored_fails():
    levels = {"CLK": 1, "D": 0, "QN": 1}
    good = {"qn_end": 0.7, "quiet_supply": -2e-10, "quiet_ground": 2e-10, "quiet_clk": 1e-12, "quiet_d": 0.0}
    assert sequential.leakage_figures(good, levels, 0.7)["supply_nw"] == pytest.approx(0.14)
    with pytest.raises(SequentialError, match="not stored"):
        sequential.leakage_figures({**good, "qn_end": 0.0}, levels, 0.7)
    with pytest.raises(SequentialError, match="quiet_d"):
        sequential.leakage_figures({key: value for key, value in good.items() if key != "quiet_d"}, levels, 0.7)


def test_timeline_keeps_every_edge_in_order():
    for kind, interval in (("setup", -30.0), ("setup", 60.0), ("hold", -10.0), ("hold", 40.0), ("high", 0.5),
                           ("low", 0.5), ("clock", None), ("quiet", None)):
        plan = Plan(kind, 80.0, 320.0, 1.0, 1, interval)
        found = sequential.timeline(plan, SHAPE, decks.TT)
        assert found["t1"] < found["tf"] < found["t2"] < found["tforce"] < found["tstop"]
        assert found["tbefore"] < found["tfrom"] + 1.0
    with pytest.raises(SequentialError, match="past the relaxed"):
        plan = Plan("setup", 20.0, 20.0, 0.5, 0)
        sequential.timeline(Plan("setup", 20.0, 20.0, 0.5, 0, sequential.relaxed(plan, SHAPE, decks.TT) + 1.0),
                            SHAPE, decks.TT)


def test_constraint_edges_set_the_level_of_d():
    # setup of a rising D starts low; hold of a rising D keeps a stored 0, so the first edge stores 1
    assert sequential.plans_of("setup_rise", 20.0, 20.0, 0.5).d0 == 0
    assert sequential.plans_of("setup_fall", 20.0, 20.0, 0.5).d0 == 1
    assert sequential.plans_of("hold_rise", 20.0, 20.0, 0.5).d0 == 1
    assert sequential.plans_of("hold_fall", 20.0, 20.0, 0.5).d0 == 0


def test_the_clock_arc_takes_the_form_that_bends_with_load_and_gates_do_not():
    import numpy
    from arc_effort import fit
    assert "loaded" not in [form.name for form in fit.FORMS]
    assert "loaded" in [form.name for form in fit.CLOCK_FORMS]
    slews = numpy.repeat([3.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], 4)
    loads = numpy.tile([0.17, 0.7, 2.9, 12.0], 7)
    # clock to QN of the shape measured: 7 ps per fF at the light end, 3 ps per fF at the heavy end
    truth = fit.LoadedForm().evaluate(numpy.array([30.0, 3.0, 0.08, 0.05, 0.3, 0.2, 50.0, 8.0, 1.5]), slews, loads)
    chosen = fit.table_fit(slews, loads, truth, fit.CLOCK_FORMS)
    plain = fit.table_fit(slews, loads, truth)
    assert chosen.form == "loaded" and chosen.worst_fit_ratio < 0.1
    assert plain.worst_fit_ratio > chosen.worst_fit_ratio + fit.CHOICE_MARGIN
