import copy
import json
import math
import re
import shutil
import subprocess

import pytest

from arc_effort import liberty
from liberty_reader import only, pin_group, read_liberty
from test_liberty import arc, document

CELL = "DFFHQNx1_ASAP7_75t_R"
PINS = ("CLK", "D", "QN")
SLEWS = [5.0, 40.0, 320.0]
LOADS = [0.2, 2.0, 12.0]
CLOCK_SLEWS = [5.0, 80.0, 320.0]
DATA_SLEWS = [5.0, 80.0]
TABLE = {"form": "saturating", "values": [30.0, 4.0, 0.1, 0.0, 0.5], "worst_fit_ratio": 0.2}
ENERGY = {"form": "short", "knees": [40.0, 10.0], "values": [0.9, 0.002, -0.0004, 0.0008], "worst_fit_ratio": 0.2}
DELETE = object()
PROBLEM = re.compile(r"^\s*(Error|Warning)\b.*$", re.M | re.I)
NETLIST = """module top (clk, d, q);
  input clk, d;
  output q;
  wire launched, gated;
  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .QN(launched));
  NOR2xp33_ASAP7_75t_R gate (.A(launched), .B(1'b0), .Y(gated));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(gated), .QN(q));
endmodule
"""


def constraint(start):
    values = [[start - shift, start - shift + 1.5] for shift in (0.0, 2.0, 7.0)]
    return {"related_slews": list(CLOCK_SLEWS), "constrained_slews": list(DATA_SLEWS), "values": values,
            "unseen": [], "unseen_worst_ratio": 0.3, "load_ff": 0.6}


def vector_when(levels):
    return " & ".join(name if level else f"!{name}" for name, level in zip(PINS, levels))


# made up, three points per axis; no figure comes from a run
def flop(cell=CELL):
    vectors = [(clock, data, output) for clock in (1, 0) for data in (1, 0) for output in (0, 1)]
    return {"kind": "flop", "cell": cell, "flavour": "R", "corner": "tt", "vdd": 0.7, "temp": 25.0,
            "clock": "CLK", "data": "D", "output": "QN", "clocked_on": "CLK", "next_state": "D", "function": "IQN",
            "area": 0.2916, "max_capacitance_ff": LOADS[-1],
            "axes": {"slew_floor_ps": 5.0, "slew_top_ps": 960.0, "load_start_ff": LOADS[0], "load_top_ff": LOADS[-1]},
            "driver_shape": [[-0.48, 0.0], [0.0, 0.5], [0.52, 1.0]],
            "capacitance_ff": {"CLK": {"rise": 0.47, "fall": 0.45}, "D": {"rise": 0.6, "fall": 0.58}},
            "leakage": [{"when": vector_when(levels), "levels": dict(zip(PINS, levels)),
                         "leakage_nw": 0.1 + 0.01 * number, "supply_nw": 0.1}
                        for number, levels in enumerate(vectors)],
            "cell_leakage_nw": 0.135,
            "clock_arc": {"pin": "CLK", "output": "QN", "timing_type": "rising_edge", "sense": "non_unate",
                          "fit_slews": list(SLEWS), "fit_loads": list(LOADS),
                          "tables": {key: copy.deepcopy(TABLE) for key in ("delay_rise", "delay_fall", "slew_rise",
                                                                  "slew_fall")},
                          "energy": {key: copy.deepcopy(ENERGY) for key in ("energy_rise", "energy_fall")},
                          "grid": {"slews": list(SLEWS), "loads": list(LOADS)}, "kept": True, "reason": None},
            "constraints": {"setup_rise": constraint(12.0), "setup_fall": constraint(22.0),
                            "hold_rise": constraint(-3.0), "hold_fall": constraint(4.0)},
            "min_pulse_width": {"slews": list(CLOCK_SLEWS), "high": [30.0, 35.0, 60.0], "low": [25.0, 31.0, 55.0]},
            "clock_power": {"slews": list(CLOCK_SLEWS), "rise": [0.4, 0.45, 0.6], "fall": [0.3, 0.35, 0.5]},
            "data_power": {"slews": list(CLOCK_SLEWS), "rise": [0.2, 0.25, 0.3], "fall": [0.1, 0.15, 0.2]},
            "kept": True, "reason": None}


def changed(item, path, value):
    *parents, last = [int(key) if key.isdigit() else key for key in path.split(".")]
    target = item
    for key in parents:
        target = target[key]
    if value is DELETE:
        del target[last]
    else:
        target[last] = value
    return item


def write_models(folder, documents):
    models = []
    for number, item in enumerate(documents):
        models.append(folder / f"model{number}.json")
        models[-1].write_text(json.dumps(item))
    return models


def library(folder, *documents):
    lines = []
    written = liberty.write_libraries(write_models(folder, [*documents, document(arc("A"), arc("B"))]), "tt",
                                      "charge/max", folder / "out", log=lines.append)
    return written["R"], lines


def numbers(table, key="values"):
    return [[float(value) for value in row.split(",")] for row in table.attributes[key]]


# tools

def run(command, folder):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not PROBLEM.findall(text), text
    return text


def test_opensta_reads_the_flop_and_times_its_checks(tmp_path):
    path, _ = library(tmp_path, flop())
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "run.tcl").write_text(f"read_liberty {{{path}}}\nread_verilog top.v\nlink_design top\n"
                                      "create_clock -name clk -period 500 [get_ports clk]\n"
                                      "set_input_transition 20 [all_inputs]\n"
                                      "set_input_delay 0 -clock clk [get_ports d]\n"
                                      "report_checks -path_delay min_max -from [get_pins launch/CLK]\n"
                                      "report_check_types -min_pulse_width -verbose\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], tmp_path)
    for line in ("library setup time", "library hold time", "required pulse width (high)"):
        assert line in text


def test_yosys_reads_the_flop(tmp_path):
    path, _ = library(tmp_path, flop())
    text = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert "Imported 2 cell types" in text


# garbled models

@pytest.mark.parametrize("path, value, message", [
    ("constraints", DELETE, "the model holds no constraints$"),
    ("constraints.hold_fall", DELETE, "the model holds no constraints.hold_fall$"),
    ("constraints.setup_fall.values", [[22.0, 23.5]], r"values holds 1 rows, not one per related slew \(3\)"),
    ("constraints.setup_fall.values.1", [20.0], r"setup_fall.values\[1\] holds 1 values, not 2"),
    ("constraints.hold_rise.values.2.1", math.nan, r"hold_rise.values\[2\] holds a value that is not finite"),
    ("constraints.setup_rise.related_slews.2", 80.00001, "related_slews does not rise at every point as written"),
    ("min_pulse_width.low.0", math.inf, "min_pulse_width.low holds a value that is not finite"),
    ("min_pulse_width.high.0", 0.0, "min_pulse_width.high holds a value that is not positive"),
    ("clock_power.rise", [0.4, 0.45], "clock_power.rise holds 2 values, not 3"),
    ("clock_arc.tables.slew_fall.values.0", math.nan, "clock arc slew_fall is not finite on the written grid"),
    ("clock_arc.tables.delay_rise.form", "nokit", "the clock arc's tables cannot be evaluated"),
    ("clock_arc.timing_type", "falling_edge", "only a rising_edge non_unate arc is written"),
    ("capacitance_ff.D", DELETE, "the model holds no capacitance_ff.D$"),
    ("leakage.3.when", "CLK & !D", "leakage when 'CLK & !D' is not its vector CLK & !D & QN"),
    ("leakage.7", DELETE, "leakage holds 7 of the 8 vectors of CLK, D, QN"),
    ("kind", "latch", "the model is of kind 'latch', not a flop"),
])
def test_a_garbled_flop_model_fails(path, value, message):
    with pytest.raises(liberty.LibertyError, match=message) as found:
        liberty.cell_text(changed(flop(), path, value), "charge/max")
    assert not isinstance(found.value, liberty.LeftOut)


@pytest.mark.parametrize("owner, logged", [("", "setup_rise misses by ratio 1.4"),
                                          ("clock_arc.", "CLK to QN: setup_rise misses by ratio 1.4")])
def test_a_flop_that_is_not_kept_is_left_out_and_named(tmp_path, owner, logged):
    item = changed(changed(flop(), f"{owner}kept", False), f"{owner}reason", "setup_rise misses by ratio 1.4")
    written, lines = library(tmp_path, item)
    assert lines == [f"{CELL} left out at tt: {logged}"]
    assert f"cell ({CELL})" not in written.read_text()


@pytest.mark.parametrize("rise, problem", [(0.19999, "pin D rise_capacitance 0.19999 fF lies under the load start"),
                                           (0.20001, None)])
def test_a_data_capacitance_at_the_load_start(rise, problem):
    item = changed(changed(flop(), "capacitance_ff.D.rise", rise), "capacitance_ff.D.fall", 0.3)
    if problem:
        with pytest.raises(liberty.LeftOut, match=problem):
            liberty.cell_text(item, "charge/max")
    else:
        assert f"rise_capacitance : {rise:.5f};" in liberty.cell_text(item, "charge/max")


# written groups

def test_constraint_tables_land_in_their_own_groups(tmp_path):
    written = read_liberty(library(tmp_path, flop())[0].read_text())
    model = flop()
    groups = {group.attributes["timing_type"]: group for group in pin_group(written, CELL, "D").children("timing")}
    assert sorted(groups) == ["hold_rising", "setup_rising"]
    for timing_type, check in (("setup_rising", "setup"), ("hold_rising", "hold")):
        for name, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            table = only(groups[timing_type].children(name), name)
            assert numbers(table, "index_1") == [CLOCK_SLEWS] and numbers(table, "index_2") == [DATA_SLEWS]
            assert numbers(table)[2][1] == model["constraints"][f"{check}_{edge}"]["values"][2][1]
    pulse = only(pin_group(written, CELL, "CLK").children("timing"), "pulse-width group")
    assert pulse.attributes["timing_type"] == "min_pulse_width"
    assert numbers(only(pulse.children("rise_constraint"), "high")) == [model["min_pulse_width"]["high"]]
    assert numbers(only(pulse.children("fall_constraint"), "low")) == [model["min_pulse_width"]["low"]]


def test_leakage_of_each_stored_state_is_its_own(tmp_path):
    written = read_liberty(library(tmp_path, flop())[0].read_text())
    cell = only(written.children("cell", CELL), f"cell {CELL}")
    values = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.children("leakage_power")}
    assert len(values) == 8
    assert values["CLK & !D & !QN"] == pytest.approx(120.0) and values["CLK & !D & QN"] == pytest.approx(130.0)


def test_merge_declares_the_constraint_and_pulse_templates(tmp_path):
    text = library(tmp_path, flop())[0].read_text()
    header = text[:text.index("  cell (")]
    assert ('  lu_table_template (constraint_template_3x2) {\n    variable_1 : related_pin_transition;\n'
            '    variable_2 : constrained_pin_transition;\n    index_1 ("5, 80, 320");\n    index_2 ("5, 80");\n'
            in header)
    assert ('  lu_table_template (mpw_template_3) {\n    variable_1 : related_pin_transition;\n'
            '    index_1 ("5, 80, 320");\n  }\n' in header)


def test_tables_of_one_size_with_other_slews_keep_their_own_index(tmp_path):
    # each constraint table grows its own axes, so two tables of one size can carry other slews
    second = flop()
    changed(second, "constraints.hold_fall.related_slews", [5.0, 80.0, 480.0])
    text = library(tmp_path, second)[0].read_text()
    header = text[:text.index("  cell (")]
    assert '    index_1 ("5, 80, 320");\n    index_2 ("5, 80");\n' in header
    assert text.count('index_1 ("5, 80, 480");') == 1
