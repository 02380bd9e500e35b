import math

import numpy
import pytest

from arc_effort import fit

INDEX_1 = (5.0, 20.0, 80.0)
INDEX_2 = (0.1, 1.0, 4.0)
VALUES = [[1 + 2 * i + 5 * j + 0.7 * i * j for j in range(3)] for i in range(3)]
FIT_LOADS = (0.15382, 0.65727, 2.80842, 12.0)
WRITTEN_SLEWS = (5.0, 10.0, 20.0, 40.0, 56.5685, 80.0, 113.1371, 160.0, 226.2742, 320.0)
WRITTEN_LOADS = (0.15382, 0.36767, 0.56842, 0.87879, 1.35864, 2.10048, 3.24739, 5.02053, 7.76186, 12.0)


def curved(slew, load):
    return 10 + 40 * numpy.sqrt(slew) + 3 * load


def midpoint_shares(model, slews, loads):
    table = model(numpy.array(slews)[:, None], numpy.array(loads)[None, :])
    shares = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            for u, v in ((0.5, 0.0), (0.0, 0.5), (0.5, 0.5), (0.5, 1.0), (1.0, 0.5)):
                x = slews[i] + u * (slews[i + 1] - slews[i])
                y = loads[j] + v * (loads[j + 1] - loads[j])
                shares.append(float(fit.ratio(fit.bilinear(slews, loads, table, x, y), model(x, y))))
    return shares


# gate-load effort

def test_line_and_effort_recover_g_and_p():
    tau, g, p = 1.8, 1.4, 2.6
    fanouts = fit.FIT_FANOUTS
    delays = [tau * (g * h + p) for h in fanouts]
    line = fit.line(fanouts, delays)
    assert (line.slope, line.intercept) == (pytest.approx(tau * g), pytest.approx(tau * p))
    effort = fit.effort(line, tau)
    assert (effort.g, effort.p) == (pytest.approx(g), pytest.approx(p))
    assert effort.delay(4) == pytest.approx(tau * (4 * g + p))


def test_line_needs_two_fanouts():
    with pytest.raises(fit.FitError, match="two distinct"):
        fit.line([3, 3], [5.0, 5.1])


def test_tau_is_mean_of_slopes():
    rise, fall = fit.Line(4.5, 1.9, []), fit.Line(4.7, 1.7, [])
    assert fit.tau_from_inverter(rise, fall) == pytest.approx(1.8)


def test_tau_must_be_positive():
    with pytest.raises(fit.FitError, match="not positive"):
        fit.tau_from_inverter(fit.Line(4.5, 1.0, []), fit.Line(4.7, -1.0, []))


# ratio and worst

def test_ratio_at_the_percent_limit():
    assert fit.ratio(105.0, 100.0) == 1.0
    assert fit.ratio(105.01, 100.0) > 1


def test_ratio_at_the_floor():
    assert fit.ratio(12.0, 10.0) == 1.0
    assert fit.ratio(12.01, 10.0) > 1


def test_ratio_refuses_nan():
    with pytest.raises(fit.FitError, match="not finite"):
        fit.ratio(float("nan"), 10.0)


def test_worst_in_both_orders():
    assert fit.worst([0.3, 0.9], ["low", "high"]) == (0.9, "high")
    assert fit.worst([0.9, 0.3], ["high", "low"]) == (0.9, "high")


def test_worst_keeps_first_on_tie():
    assert fit.worst([0.2, 0.5, 0.5], ["a", "b", "c"]) == (0.5, "b")


def test_worst_refuses_empty():
    with pytest.raises(fit.FitError, match="no ratios"):
        fit.worst([], [])


def test_worst_refuses_mismatched_labels():
    with pytest.raises(fit.FitError, match="no ratios"):
        fit.worst([0.1, 0.2], ["only"])


# table fit

def test_table_fit_recovers_surface():
    slews, loads = numpy.meshgrid([5.0, 20.0, 80.0, 320.0], [0.2, 0.8, 3.0, 12.0], indexing="ij")
    slews, loads = slews.ravel(), loads.ravel()
    measured = fit.Form().evaluate((3.0, 4.0, 0.1, 0.3, 0.5), slews, loads)
    result = fit.table_fit(slews, loads, measured)
    assert result.worst_fit_ratio < 0.05
    assert float(fit.ratio(result(40.0, 1.5), fit.Form().evaluate((3.0, 4.0, 0.1, 0.3, 0.5), 40.0, 1.5))) < 0.05


def test_a_first_stage_slew_term_is_fitted_and_chosen():
    # a two-stage arc: the first stage adds 30 s / (s + 100) ps whatever the load, over an SS slew axis
    slews, loads = numpy.meshgrid([5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0, 640.0, 960.0],
                                  [0.157, 0.666, 2.83, 12.0], indexing="ij")
    slews, loads = slews.ravel(), loads.ravel()
    values = (25.0, 5.5, 0.12, 0.05, 0.5, 30.0, 100.0)
    measured = fit.StagedForm().evaluate(values, slews, loads)
    assert fit.table_fit(slews, loads, measured, forms=(fit.Form(),)).worst_fit_ratio > 1.0
    chosen = fit.table_fit(slews, loads, measured)
    assert chosen.form == "staged" and chosen.worst_fit_ratio < 0.05
    assert float(fit.ratio(chosen(113.0, 0.2), fit.StagedForm().evaluate(values, 113.0, 0.2))) < 0.05


def test_table_fit_needs_eight_points():
    slews, loads = numpy.arange(1.0, 8.0), numpy.arange(1.0, 8.0)
    with pytest.raises(fit.FitError, match="too few"):
        fit.table_fit(slews, loads, 5 + slews + loads)


# table checks

@pytest.mark.parametrize("values, word", [([[1.0, math.inf], [2.0, 3.0]], "finite"),
                                          ([[1.0, 2.0], [-1.0, 3.0]], "positive"),
                                          ([[1.0, math.nan], [2.0, 3.0]], "finite"),
                                          ([[2.0, 1.0], [3.0, 4.0]], "rise")])
def test_check_table_refuses(values, word):
    assert word in fit.check_table(values)


def test_check_table_accepts_rising_table():
    assert fit.check_table([[1.0, 2.0, 4.0], [1.5, 2.5, 5.0]]) is None


# bilinear lookup

def test_bilinear_first_interval():
    # u = 0.25 and v = 0.75 from corners 1, 3, 6 and 8.7
    expected = 0.75 * 0.25 * 1 + 0.25 * 0.25 * 3 + 0.75 * 0.75 * 6 + 0.25 * 0.75 * 8.7
    assert fit.bilinear(INDEX_1, INDEX_2, VALUES, 8.75, 0.775) == pytest.approx(expected)
    assert expected == pytest.approx(5.38125)


def test_bilinear_last_interval():
    # u = 0.25 and v = 0.75 from corners 8.7, 11.4, 14.4 and 17.8
    expected = 0.75 * 0.25 * 8.7 + 0.25 * 0.25 * 11.4 + 0.75 * 0.75 * 14.4 + 0.25 * 0.75 * 17.8
    assert fit.bilinear(INDEX_1, INDEX_2, VALUES, 35.0, 3.25) == pytest.approx(expected)
    assert expected == pytest.approx(13.78125)


def test_bilinear_exact_on_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert fit.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_refuses_mismatched_shape():
    with pytest.raises(fit.FitError, match="indices"):
        fit.bilinear(INDEX_1, INDEX_2[:2], VALUES, 10.0, 0.5)


def test_bilinear_refuses_falling_index():
    with pytest.raises(fit.FitError, match="rise"):
        fit.bilinear((5.0, 80.0, 20.0), INDEX_2, VALUES, 10.0, 0.5)


# written grid

def test_bilinear_model_keeps_starting_axes():
    slews, loads = fit.written_grid([lambda slew, load: 2 + 0.5 * slew + 3 * load + 0.1 * slew * load], 0.2, 6.0)
    assert slews == list(fit.GRID_SLEWS)
    assert loads == pytest.approx(list(fit.starting_loads(0.2, 6.0, 6)), abs=1e-5)
    assert loads[1:-1] == [0.395, 0.78, 1.54, 3.04]


def test_curved_model_adds_slews():
    slews, loads = fit.written_grid([curved], 0.2, 6.0)
    assert len(slews) > len(fit.GRID_SLEWS)
    assert set(fit.GRID_SLEWS) <= set(slews)
    assert max(midpoint_shares(curved, slews, loads)) <= fit.INTERPOLATION_SHARE


# unseen points

def test_unseen_points_avoid_fit_grid():
    points = fit.unseen_points(fit.GRID_SLEWS, FIT_LOADS, WRITTEN_SLEWS, WRITTEN_LOADS)
    assert len(points) >= 12
    for x, y in points:
        assert not any(math.isclose(x, slew) for slew in fit.GRID_SLEWS) \
            or not any(math.isclose(y, load) for load in FIT_LOADS)

    slew_ends = ((5.0 + 10.0) / 2, (226.2742 + 320.0) / 2)
    load_ends = ((0.15382 + 0.36767) / 2, (7.76186 + 12.0) / 2)
    for x in slew_ends:
        for y in load_ends:
            assert (round(x, 4), round(y, 5)) in points


def test_unseen_points_drop_fit_point_with_unrounded_loads():
    # the fit loads are left unrounded as the flow passes them, and the first written load interval
    # is centred on the second of them
    fit_loads = [float(value) for value in numpy.geomspace(0.15382410714285716, 12.0, 4)]
    written_loads = (0.15382, 2 * fit_loads[1] - 0.15382, 3.0, 12.0)
    written_slews = (5.0, 15.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    points = fit.unseen_points(fit.GRID_SLEWS, fit_loads, written_slews, written_loads)
    assert not [(x, y) for x, y in points if any(math.isclose(x, slew) for slew in fit.GRID_SLEWS)
                and any(math.isclose(y, load, rel_tol=1e-5) for load in fit_loads)]


# slowest side state

def _steep(slew, load):
    return 10.0 + 0.0 * numpy.asarray(slew) + 2.0 * numpy.asarray(load)


def _flat(slew, load):
    return 14.0 + 0.0 * numpy.asarray(slew) + 1.0 * numpy.asarray(load)


def _constant(value):
    return lambda slew, load: value + 0.0 * numpy.asarray(slew) * numpy.asarray(load)


def test_slowest_takes_delay_and_slew_from_one_state_in_both_orders():
    for delays, slews in (([_steep, _flat], [_constant(100.0), _constant(50.0)]),
                          ([_flat, _steep], [_constant(50.0), _constant(100.0)])):
        delay = fit.Slowest(delays, delays)
        slew = fit.Slowest(delays, slews)
        assert float(delay(20.0, 2.0)) == pytest.approx(16.0)
        assert float(slew(20.0, 2.0)) == pytest.approx(50.0)
        assert float(delay(20.0, 6.0)) == pytest.approx(22.0)
        assert float(slew(20.0, 6.0)) == pytest.approx(100.0)


def test_crossover_load_is_found_on_every_row():
    slews, loads = fit.crossovers([_steep, _flat], numpy.array([10.0, 20.0]), numpy.array([1.0, 2.0, 5.0, 8.0]))
    assert slews == []
    assert loads == pytest.approx([4.0, 4.0])


def test_pin_grid_holds_the_crossover():
    states = [{"delay_rise": _steep, "delay_fall": _steep, "slew_rise": _constant(100.0),
               "slew_fall": _constant(100.0)},
              {"delay_rise": _flat, "delay_fall": _flat, "slew_rise": _constant(50.0), "slew_fall": _constant(50.0)}]
    slews, loads = fit.pin_grid(states, 1.0, 8.0)
    assert any(abs(load - 4.0) < 1e-4 for load in loads)


def test_slowest_needs_matching_models():
    with pytest.raises(fit.FitError, match="one delay and one value"):
        fit.Slowest([_steep], [_constant(1.0), _constant(2.0)])


def test_check_table_may_allow_a_falling_slowest_slew():
    stepping = [[10.0, 12.0, 11.0], [11.0, 13.0, 12.5]]
    assert "rise" in fit.check_table(stepping)
    assert fit.check_table(stepping, rising=False) is None
    assert "positive" in fit.check_table([[1.0, -1.0]], rising=False)


def _pulled_surface(top):
    # a surface of the saturating form with two points pulled apart, which least squares splits unevenly
    slews = numpy.repeat([5.0, 20.0, 80.0, 320.0], 4)
    loads = numpy.tile([0.2, 0.8, 3.0, 12.0], 4)
    measured = fit.Form().evaluate([3.0, 8.0, 0.1, 0.3, 0.5], slews, loads)
    measured[-1] *= top
    measured[-2] *= 0.95
    return slews, loads, measured


@pytest.mark.parametrize("top", [1.05, 1.09])
def test_refinement_lowers_the_worst_ratio(top):
    slews, loads, measured = _pulled_surface(top)
    plain = fit._fit_form(fit.Form(), slews, loads, measured)
    plain_worst = float(fit.ratio(fit.Form().evaluate(plain.x, slews, loads), measured).max())
    refined = fit._refine(fit.Form(), plain.x, slews, loads, measured)
    assert float(fit.ratio(fit.Form().evaluate(refined, slews, loads), measured).max()) < plain_worst - 0.03


def test_a_refinement_that_raises_the_worst_ratio_is_dropped(monkeypatch):
    slews, loads, measured = _pulled_surface(1.05)
    plain = fit._fit_form(fit.Form(), slews, loads, measured)
    monkeypatch.setattr(fit, "_refine", lambda form, values, *rest: numpy.asarray(values) * 1.2)
    chosen = fit.table_fit(slews, loads, measured, forms=(fit.Form(),))
    assert chosen.values == pytest.approx(list(plain.x), rel=1e-12)


# same result on every host

def _surface(form, values):
    slews = numpy.repeat([3.6, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0], 4)
    loads = numpy.tile([0.165, 0.688, 2.87, 12.0], 8)
    return slews, loads, form.evaluate(values, slews, loads)


class Judged(fit.Form):
    """A form whose worst ratio is its first value, on points where 5% of the value governs the limit."""

    def __init__(self, name, worst):
        self.name, self.worst = name, worst

    def evaluate(self, values, slew, load):
        return MEASURED * (1 + fit.LIMIT_PERCENT / 100 * values[0])


MEASURED = numpy.linspace(40.0, 200.0, 12)


def _judged(monkeypatch, refined_by=0.0):
    from types import SimpleNamespace
    monkeypatch.setattr(fit, "_fit_form", lambda form, *rest: SimpleNamespace(x=numpy.array([form.worst])))
    monkeypatch.setattr(fit, "_refine", lambda form, values, *rest: numpy.asarray(values) - refined_by)
    return numpy.full(12, 20.0), numpy.full(12, 1.0)


def test_a_richer_form_is_chosen_only_past_the_margin(monkeypatch):
    slews, loads = _judged(monkeypatch)
    margin = fit.CHOICE_MARGIN
    forms = (Judged("saturating", 0.5), Judged("damped", 0.5 - margin + 0.001), Judged("staged", 0.5 - margin - 0.001))
    assert fit.table_fit(slews, loads, MEASURED, forms=forms).form == "staged"
    forms = (Judged("saturating", 0.5), Judged("damped", 0.5 - margin + 0.001), Judged("staged", 0.5 - margin + 0.002))
    assert fit.table_fit(slews, loads, MEASURED, forms=forms).form == "saturating"


def test_the_lower_worst_ratio_is_chosen_in_both_orders(monkeypatch):
    slews, loads = _judged(monkeypatch)
    assert fit.table_fit(slews, loads, MEASURED, forms=(Judged("first", 0.4), Judged("second", 0.6))).form == "first"
    assert fit.table_fit(slews, loads, MEASURED, forms=(Judged("first", 0.6), Judged("second", 0.4))).form == "second"


@pytest.mark.parametrize("step, kept", [(fit.CHOICE_MARGIN - 0.001, False), (fit.CHOICE_MARGIN + 0.001, True)])
def test_a_refinement_is_kept_only_past_the_margin(monkeypatch, step, kept):
    slews, loads = _judged(monkeypatch, refined_by=step)
    chosen = fit.table_fit(slews, loads, MEASURED, forms=(Judged("saturating", 0.5),))
    assert chosen.worst_fit_ratio == pytest.approx(0.5 - step if kept else 0.5)


def test_the_pulls_fix_a_knee_whose_term_is_off():
    # with no first stage in the points, the staged form's amplitude goes to zero and its knee w does nothing;
    # the pull holds w at its centre, so every start and every host ends at the same w
    form = fit.StagedForm()
    slews, loads, measured = _surface(fit.Form(), [3.0, 8.0, 0.1, 0.02, 0.3])
    result = fit._fit_form(form, slews, loads, measured, {})
    named = dict(zip(form.names, result.x))
    assert named["A"] < 1e-6
    assert named["w"] == pytest.approx(form.knees["w"], rel=1e-3)


@pytest.mark.parametrize("form, amplitude, knees", [(fit.Form(), "c", {"m": 0.0}),
                                                     (fit.StagedForm(), "A", {"w": 50.0, "m": 0.3}),
                                                     (fit.SplitForm(), "q", {"r": 1e-9, "s0": 10.0, "m": 0.3})])
def test_a_term_switched_off_leaves_its_knees_at_their_pulls(form, amplitude, knees):
    slews, loads, _ = _surface(fit.Form(), [3.0, 8.0, 0.1, 0.02, 0.3])
    start = {"a": 3.0, "b": 8.0, "k": 0.1, "c": 0.02, "m": 0.3, "A": 5.0, "w": 7.0, "q": 0.1, "r": 3.0, "s0": 60.0}
    scale = form.pulled[amplitude]
    for value, off in ((0.9e-12 * scale, True), (1.1e-12 * scale, False)):
        values = [dict(start, **{amplitude: value})[name] for name in form.names]
        settled = dict(zip(form.names, form.settled(values, slews)))
        if off:
            assert settled[amplitude] == 0.0
            assert all(settled[knee] == centre for knee, centre in knees.items())
            assert form.evaluate(list(settled.values()), slews, loads) == pytest.approx(
                form.evaluate(values, slews, loads), rel=1e-9)
        else:
            assert list(settled.values()) == values


def test_the_split_form_starts_above_the_fastest_fit_slew():
    slews, loads, measured = _surface(fit.Form(), [3.0, 8.0, 0.1, 0.02, 0.3])
    lower, upper = fit.SplitForm().bounds(slews)
    index = fit.SplitForm().names.index("s0")
    assert (lower[index], upper[index]) == (10.0, 480.0)
    assert fit.Form().bounds(slews)[1][fit.Form().names.index("m")] == 1.0


def test_a_fit_runs_on_one_blas_thread(monkeypatch):
    from threadpoolctl import threadpool_info
    seen = []

    def inner(*arguments):
        seen.extend(pool["num_threads"] for pool in threadpool_info() if pool["user_api"] == "blas")
        return "fitted"

    monkeypatch.setattr(fit, "_table_fit", inner)
    assert fit.table_fit([1.0], [1.0], [1.0]) == "fitted"
    assert seen and set(seen) == {1}


@pytest.mark.parametrize("value, expected", [(91.60915, 91.6), (0.917594, 0.918), (435.959, 436.0),
                                             (0.0019951, 0.002), (12.0, 12.0)])
def test_added_grid_points_lie_on_three_significant_digits(value, expected):
    assert fit.on_grid(value) == expected
    assert fit.on_grid(value * (1 + 1e-12)) == fit.on_grid(value * (1 - 1e-12)) == expected


def test_a_crossover_is_written_on_the_rounded_grid():
    states = [{"delay_rise": _steep, "delay_fall": _steep, "slew_rise": _constant(100.0),
               "slew_fall": _constant(100.0)},
              {"delay_rise": _constant(14.0734), "delay_fall": _constant(14.0734), "slew_rise": _constant(50.0),
               "slew_fall": _constant(50.0)}]
    slews, loads = fit.pin_grid(states, 1.0, 8.0)
    assert 2.04 in loads and not any(abs(load - 2.0367) < 1e-9 for load in loads)
