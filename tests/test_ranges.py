import io
import json
import re

import pytest

from arc_effort import measure, ranges

# floors

def test_slew_floor_settles_at_the_input_when_outputs_are_slower():
    assert ranges.settle_floor(5.0, 6.2) == (5.0, 5.0)
    assert ranges.settle_floor(5.0, 5.0) == (5.0, 5.0)


def test_slew_floor_settles_just_inside_two_percent_and_not_just_past():
    following, floor = ranges.settle_floor(4.0, 0.98 * 4.0)
    assert floor == pytest.approx(3.9)
    following, floor = ranges.settle_floor(4.0, 0.98 * 4.0 - 0.001)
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


def _floor(outputs, rounds=ranges.SLEW_FLOOR_ROUNDS):
    runner = FakeRunner(outputs)
    arcs = [(FakeCell(name), FakeState()) for name in outputs]
    floor, reason = ranges._slew_floor(runner, arcs, None, 0.1, "R", io.StringIO(), rounds)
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
    with pytest.raises(ranges.RangeError, match="still fell"):
        _floor({"arc": lambda slew: 0.5 * slew}, rounds=3)


# top

def _top(outputs, charges=None, tops=ranges.TOP_SLEWS):
    runner = FakeRunner(outputs, charges)
    arcs = [(FakeCell(name), FakeState()) for name in outputs]
    return ranges._slew_top(runner, arcs, None, "R", 0.7, io.StringIO(), tops)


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
    with pytest.raises(ranges.RangeError, match="above the top"):
        _top({"arc": lambda slew: 2 * slew})


def test_ranges_read_back_and_missing_or_garbled_files_fail(tmp_path):
    path = tmp_path / "ranges_R.json"
    with pytest.raises(ranges.RangeError, match="missing"):
        ranges.read_ranges(path)
    ranges.write_ranges(path, {"load_floor_ff": 0.09, "load_top_ff": 12.0, "slews": [3.1, 10.0, 20.0]})
    assert ranges.read_ranges(path)["slews"] == [3.1, 10.0, 20.0]
    path.write_text('{"load_floor_ff": 0.09, "load_top_ff": 12.0}')
    with pytest.raises(ranges.RangeError, match="garbled"):
        ranges.read_ranges(path)
    path.write_text('{"load_floor_ff": 0.09, "load_top_ff": 12.0, "slews": [10.0, 5.0]}')
    with pytest.raises(ranges.RangeError, match="rising"):
        ranges.read_ranges(path)
    path.write_text("{not json")
    with pytest.raises(ranges.RangeError, match="garbled"):
        ranges.read_ranges(path)


# frozen ends of a flavour and corner

INV = "INVx1_ASAP7_75t_R"
NOR = "NOR2xp33_ASAP7_75t_R"


def _frozen():
    return {"flavour": "R", "corner": "tt", "vdd": 0.7, "temp": 25.0, "load_floor_ff": 0.164872,
            "load_top_ff": 12.0, "slews": [3.6, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0],
            "load_floor": {"smallest_ff": 0.3297442857142857, "arc": f"{NOR}/A/B0"},
            "slew_floor": {"fastest_ps": 3.62432, "arc": f"{INV}/A/none", "input_ps": 3.6, "load_ff": 0.164872,
                           "rounds": 3},
            "slew_top": {"slowest_ps": 400.194, "arc": f"{NOR}/B/A0", "input_ps": 480.0}}


def test_end_cells_are_the_cells_of_the_three_end_arcs():
    assert ranges.end_cells(_frozen()) == [INV, NOR]


# max_capacitance search

def _search(slew_of, load_start=0.164872, load_top=12.0, top=480.0, **options):
    calls = []

    def slowest_at(load):
        calls.append(load)
        return slew_of(load), f"{NOR}/B/A0"

    return ranges.search_max_capacitance(slowest_at, top, load_start, load_top, **options), calls


def _on_grid(load, step=ranges.MAX_CAPACITANCE_STEP_FF):
    return abs(load / step - round(load / step)) < 1e-6


def test_max_capacitance_is_the_load_top_where_its_slew_holds_the_top():
    for slowest in (400.0, 480.0):
        (load, (slew, arc)), calls = _search(lambda load: slowest)
        assert load == 12.0 and slew == slowest and arc == f"{NOR}/B/A0" and calls == [12.0]
    (load, (slew, _)), calls = _search(lambda load: 300.0 + 180.01 * load / 12.0)
    assert load == 11.99 and slew <= 480.0 and len(calls) == 3


def test_max_capacitance_lies_on_the_grid_within_one_percent_under_the_top():
    # the linear slew crosses 480 ps at 9.4293 fF
    slew_of = lambda load: 100.0 + 40.3 * load
    (load, (slew, _)), calls = _search(slew_of)
    assert _on_grid(load) and 0.99 * 480.0 <= slew <= 480.0 and slew == slew_of(load)
    assert slew_of(load + ranges.MAX_CAPACITANCE_STEP_FF) > 480.0
    assert len(calls) <= ranges.MAX_CAPACITANCE_ROUNDS + 2


def test_max_capacitance_that_never_comes_within_one_percent_in_the_count_fails():
    # a steep rise near the load top keeps the false position creeping up from below
    steep = lambda load: 100.0 + 380.0 * (load / 10.0) ** 8
    with pytest.raises(ranges.RangeError, match="rounds"):
        _search(steep)
    (load, (slew, _)), _ = _search(steep, rounds=40)
    assert 0.99 * 480.0 <= slew <= 480.0


def test_max_capacitance_across_a_jump_of_the_slew_fails():
    # no load comes within 1% under the top, yet the search closes its bracket at 4.90 and 4.91 fF in its
    # eight rounds
    jump = lambda load: 400.0 if load < 4.905 else 600.0
    with pytest.raises(ranges.RangeError):
        print(_search(jump))


def test_max_capacitance_just_above_the_load_start_lies_on_the_grid():
    # 300 ps/fF crossing the top at 0.178 fF, so 0.17 fF gives 477.6 ps
    (load, (slew, _)), _ = _search(lambda load: 480.0 + 300.0 * (load - 0.178))
    assert _on_grid(load) and 0.99 * 480.0 <= slew <= 480.0, load


def test_max_capacitance_fails_when_the_load_start_passes_the_top():
    with pytest.raises(ranges.RangeError, match="already passes"):
        _search(lambda load: 480.5 + load)


# judgement of a cell

def _ends(fastest=5.0, slowest=300.0, pin=0.5):
    return {"fastest_slew_ps": fastest, "slowest_slew_ps": slowest, "pin_capacitance_ff": pin}


def test_a_floor_slew_just_under_the_floor_is_refused_and_one_at_it_is_not():
    entry = ranges.judge_cell(INV, {f"{INV}/A/none": _ends(fastest=3.599)}, _frozen())
    assert "3.599 ps" in entry["refused"] and f"{INV}/A/none" in entry["refused"]
    assert entry["max_capacitance_ff"] is None
    entry = ranges.judge_cell(INV, {f"{INV}/A/none": _ends(fastest=3.6)}, _frozen())
    assert entry["refused"] is None and entry["max_capacitance_ff"] == 12.0


def test_a_pin_capacitance_just_under_the_load_start_is_refused_and_one_at_it_is_not():
    entry = ranges.judge_cell(INV, {f"{INV}/A/none": _ends(pin=0.1648)}, _frozen())
    assert "0.1648 fF" in entry["refused"] and f"{INV}/A/none" in entry["refused"]
    entry = ranges.judge_cell(INV, {f"{INV}/A/none": _ends(pin=0.164872)}, _frozen())
    assert entry["refused"] is None and entry["max_capacitance_ff"] == 12.0


def test_refusal_figures_read_under_their_limits():
    # a figure printed at four digits can round up to the limit it lies under
    entry = ranges.judge_cell(INV, {f"{INV}/A/none": _ends(fastest=3.5996, pin=0.16486)}, _frozen())
    slew = float(re.search(r"fastest output slew ([0-9.]+) ps", entry["refused"]).group(1))
    pin = float(re.search(r"pin capacitance ([0-9.]+) fF", entry["refused"]).group(1))
    assert slew < 3.6 and pin < 0.164872, entry["refused"]


def test_a_slowest_slew_just_past_the_top_leaves_the_cut_to_the_search():
    assert ranges.judge_cell(NOR, {f"{NOR}/B/A0": _ends(slowest=480.0)}, _frozen())["max_capacitance_ff"] == 12.0
    entry = ranges.judge_cell(NOR, {f"{NOR}/B/A0": _ends(slowest=480.01)}, _frozen())
    assert entry["refused"] is None and entry["max_capacitance_ff"] is None


def test_judge_picks_the_slowest_fastest_and_smallest_arcs_in_both_orders():
    # the arc sorted first by name is never the one picked
    first, second = f"{NOR}/A/B0", f"{NOR}/B/A0"
    pairs = [({first: _ends(slowest=300.0), second: _ends(slowest=420.0)}, "slowest", second),
             ({first: _ends(fastest=6.0), second: _ends(fastest=4.0)}, "fastest", second),
             ({first: _ends(pin=0.6), second: _ends(pin=0.4)}, "smallest", second)]
    for measured, key, picked in pairs:
        for order in (measured, dict(reversed(list(measured.items())))):
            entry = ranges.judge_cell(NOR, order, _frozen())
            assert entry[f"{key}_arc"] == picked
    entry = ranges.judge_cell(NOR, {first: _ends(slowest=300.0), second: _ends(slowest=420.0)}, _frozen())
    assert entry["slowest_slew_ps"] == 420.0 and second in entry["reason"]


def test_judge_of_an_empty_measurement_fails():
    with pytest.raises(ranges.RangeError, match="no arc"):
        ranges.judge_cell(INV, {}, _frozen())


# merging a build into the committed file

def _document(arcs, cells):
    return {**_frozen(), "arcs": arcs, "cells": cells, "runs": 12}


def test_merged_fails_on_a_changed_frozen_key():
    committed = _document({}, {})
    for key, value in (("slews", [3.5] + _frozen()["slews"][1:]), ("load_floor_ff", 0.1648721),
                       ("slew_top", dict(_frozen()["slew_top"], arc=f"{INV}/A/none"))):
        with pytest.raises(ranges.RangeError, match=key):
            ranges.merged(committed, {**_document({}, {}), key: value})
    with pytest.raises(ranges.RangeError, match="load_floor_ff"):
        ranges.merged(committed, {key: value for key, value in _document({}, {}).items() if key != "load_floor_ff"})


def test_merged_replaces_arcs_and_cells_of_the_same_id_and_keeps_the_others():
    cut = {"refused": None, "max_capacitance_ff": 9.42}
    committed = _document({f"{INV}/A/none": _ends(), f"{NOR}/A/B0": _ends()},
                          {INV: {"refused": None, "max_capacitance_ff": 12.0}, NOR: cut})
    fresh = _document({f"{INV}/A/none": _ends(fastest=4.0)}, {INV: {"refused": "x", "max_capacitance_ff": None}})
    found = ranges.merged(json.loads(json.dumps(committed)), fresh)
    assert found["arcs"] == {f"{INV}/A/none": _ends(fastest=4.0), f"{NOR}/A/B0": _ends()}
    assert found["cells"] == {INV: {"refused": "x", "max_capacitance_ff": None}, NOR: cut}
    assert all(found[key] == committed[key] for key in ranges.FROZEN)


# axes of one cell

def test_cell_load_top_fails_for_a_cell_not_measured_or_refused():
    document = _document({}, {INV: {"refused": "pin capacitance 0.1 fF lies under the load start",
                                    "max_capacitance_ff": None}})
    with pytest.raises(ranges.RangeError, match="did not measure"):
        ranges.cell_load_top(document, NOR)
    with pytest.raises(ranges.RangeError, match="did not measure"):
        ranges.cell_load_top(_frozen(), INV)
    with pytest.raises(ranges.RangeError, match="refused"):
        ranges.cell_load_top(document, INV)


def test_cell_load_top_of_a_cut_cell_is_its_max_capacitance():
    document = _document({}, {NOR: {"refused": None, "max_capacitance_ff": 9.42},
                              INV: {"refused": None, "max_capacitance_ff": 12.0}})
    assert ranges.cell_load_top(document, NOR) == 9.42
    assert ranges.cell_load_top(document, INV) == 12.0


def test_cell_load_top_of_a_garbled_cell_entry_fails():
    # a cut that is missing, a word, past the load top or under the load start
    taken = []
    for garbled in (None, "9.42", 12.5, 0.1):
        document = _document({}, {NOR: {"refused": None, "max_capacitance_ff": garbled}})
        try:
            taken.append(ranges.cell_load_top(document, NOR))
        except ranges.RangeError:
            pass
    assert taken == []
