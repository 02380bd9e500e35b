import io

import pytest

from arc_effort import characterise, fit, measure

SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0)


def _job(output_slew):
    """One arc whose output slew at the top load is the input slew times a factor, plus 10 ps."""
    grid = [(slew, load) for slew in SLEWS for load in (0.1, characterise.LOAD_HIGH_FF)]
    results = [{edge: measure.Point(edge, slew, 10.0, 10.0 + output_slew(slew) if load > 1 else 5.0, load, 0, 1.0,
                                    0.1) for edge in measure.EDGES} for slew, load in grid]
    return ("arc", grid, results, [0.1, characterise.LOAD_HIGH_FF])


def test_axis_stops_at_the_first_slew_that_holds_its_outputs():
    assert characterise.slew_axis([_job(lambda slew: 0.3 * slew + 250)])[-1] == 480.0
    assert characterise.slew_axis([_job(lambda slew: 0.5 * slew + 100)])[-1] == 320.0


def test_axis_at_exactly_the_top_and_just_past_it():
    # output slew 320 at 320 in is held, 320.01 needs the next slew
    assert characterise.slew_axis([_job(lambda slew: slew - 10.0)])[-1] == 10.0
    assert characterise.slew_axis([_job(lambda slew: 310.0 + 0.0 * slew)])[-1] == 320.0
    assert characterise.slew_axis([_job(lambda slew: 310.01 + 0.0 * slew)])[-1] == 480.0


def test_axis_takes_the_widest_arc_in_both_orders():
    narrow, wide = _job(lambda slew: 50.0), _job(lambda slew: 300.0)
    assert characterise.slew_axis([narrow, wide]) == characterise.slew_axis([wide, narrow])
    assert characterise.slew_axis([narrow, wide])[-1] == 320.0


def test_axis_fails_when_no_slew_holds():
    with pytest.raises(fit.FitError, match="above the top"):
        characterise.slew_axis([_job(lambda slew: 2 * slew)])


# floors

def test_slew_floor_settles_at_the_input_when_outputs_are_slower():
    assert characterise.settle_floor(5.0, 6.2) == (5.0, 5.0)
    assert characterise.settle_floor(5.0, 5.0) == (5.0, 5.0)


def test_slew_floor_settles_just_inside_two_percent_and_not_just_past():
    following, floor = characterise.settle_floor(4.0, 0.98 * 4.0)
    assert floor == pytest.approx(3.9)
    following, floor = characterise.settle_floor(4.0, 0.98 * 4.0 - 0.001)
    assert floor is None and following == pytest.approx(3.9)


class FakeRunner:
    """Output slew of every arc at the lightest load as a function of the input slew."""

    def __init__(self, outputs):
        self.outputs = outputs
        self.starts = []

    def lumped_tasks(self, cell, state, shape, grid):
        return [(cell, grid[0][0])]

    def run(self, tasks, label):
        self.starts.append(tasks[0][1])
        return tasks

    def lumped_results(self, state, grid, outcomes):
        (cell, slew), = outcomes
        value = self.outputs[cell.name](slew)
        return [{edge: measure.Point(edge, slew, 1.0, value, grid[0][1], 0, 0.0, 0.0) for edge in measure.EDGES}]


class FakeState:
    label = "none"
    pin = "A"


class FakeCell:
    def __init__(self, name):
        self.name = name


def _floor(outputs, rounds=characterise.SLEW_FLOOR_ROUNDS):
    runner = FakeRunner(outputs)
    arcs = [(FakeCell(name), FakeState()) for name in outputs]
    floor, reason = characterise._slew_floor(runner, arcs, None, 0.1, "R", io.StringIO(), rounds)
    return floor, reason, runner.starts


def test_slew_floor_follows_the_fastest_arc_in_both_orders():
    fast = lambda slew: 3.0 + 0.05 * slew
    slow = lambda slew: 6.0 + 0.05 * slew
    first = _floor({"fast": fast, "slow": slow})
    second = _floor({"slow": slow, "fast": fast})
    assert first[0] == second[0] == pytest.approx(3.1)
    assert first[1]["arc"].startswith("fast") and second[1]["arc"].startswith("fast")
    assert first[2] == [5.0, 3.2]


def test_slew_floor_that_keeps_falling_fails():
    with pytest.raises(fit.FitError, match="still fell"):
        _floor({"arc": lambda slew: 0.5 * slew}, rounds=3)


def test_load_floor_is_half_the_smallest_pin_in_both_orders():
    small = {"capacitance_ff": {"rise": 0.40, "fall": 0.36}}
    large = {"capacitance_ff": {"rise": 0.90, "fall": 1.10}}
    for records in ({"small": small, "large": large}, {"large": large, "small": small}):
        floor, reason = characterise.load_floor_of(records)
        assert floor == pytest.approx(0.18) and reason["arc"] == "small"


def test_load_floor_of_a_pin_without_charge_fails():
    with pytest.raises(fit.FitError, match="not positive"):
        characterise.load_floor_of({"arc": {"capacitance_ff": {"rise": 0.0, "fall": 0.3}}})


def test_ranges_read_back_and_missing_or_garbled_files_fail(tmp_path):
    path = tmp_path / "ranges_R.json"
    with pytest.raises(fit.FitError, match="missing"):
        characterise.read_ranges(path)
    characterise.write_ranges(path, {"load_floor_ff": 0.09, "load_top_ff": 12.0, "slews": [3.1, 10.0, 20.0]})
    assert characterise.read_ranges(path)["slews"] == [3.1, 10.0, 20.0]
    path.write_text('{"load_floor_ff": 0.09, "load_top_ff": 12.0}')
    with pytest.raises(fit.FitError, match="garbled"):
        characterise.read_ranges(path)
    path.write_text('{"load_floor_ff": 0.09, "load_top_ff": 12.0, "slews": [10.0, 5.0]}')
    with pytest.raises(fit.FitError, match="rising"):
        characterise.read_ranges(path)
    path.write_text("{not json")
    with pytest.raises(fit.FitError, match="garbled"):
        characterise.read_ranges(path)
