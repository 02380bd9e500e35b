import io

import pytest

from arc_effort import characterise, fit, measure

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
    """Output slew of every arc as a function of the input slew, and a pin charge of every arc in fC."""

    def __init__(self, outputs, charges=None):
        self.outputs = outputs
        self.charges = charges or {}
        self.starts = []

    def lumped_tasks(self, cell, state, shape, grid):
        return [(cell, grid[0][0])]

    def run(self, tasks, label):
        self.starts.append(tasks[0][1])
        return tasks

    def lumped_results(self, state, grid, outcomes):
        (cell, slew), = outcomes
        value = self.outputs[cell.name](slew)
        charge = self.charges.get(cell.name, 0.35)
        return [{edge: measure.Point(edge, slew, 1.0, value, grid[0][1], 0, 0.0, charge) for edge in measure.EDGES}]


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


# top

def _top(outputs, charges=None, tops=characterise.TOP_SLEWS):
    runner = FakeRunner(outputs, charges)
    arcs = [(FakeCell(name), FakeState()) for name in outputs]
    return characterise._slew_top(runner, arcs, None, "R", 0.7, io.StringIO(), tops)


def test_top_is_the_first_slew_whose_input_holds_its_outputs():
    assert _top({"arc": lambda slew: 0.3 * slew + 250})[0] == 480.0
    assert _top({"arc": lambda slew: 0.5 * slew + 100})[0] == 320.0


def test_top_at_exactly_its_output_and_just_past_it():
    assert _top({"arc": lambda slew: 310.0 + 0.03125 * slew})[0] == 320.0
    assert _top({"arc": lambda slew: 310.01 + 0.03125 * slew})[0] == 480.0


def test_top_takes_the_widest_arc_and_the_smallest_pin_in_both_orders():
    outputs = {"narrow": lambda slew: 50.0, "wide": lambda slew: 300.0}
    charges = {"narrow": 0.63, "wide": 0.21}
    first = _top(outputs, charges)
    second = _top(dict(reversed(list(outputs.items()))), dict(reversed(list(charges.items()))))
    assert first[0] == second[0] == 320.0
    assert first[1]["arc"].startswith("wide") and second[1]["arc"].startswith("wide")
    assert first[2] == second[2] and first[2][0] == pytest.approx(0.3) and first[2][1].startswith("wide")


def test_top_fails_when_no_slew_holds():
    with pytest.raises(fit.FitError, match="above the top"):
        _top({"arc": lambda slew: 2 * slew})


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
