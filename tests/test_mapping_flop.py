import json
import os
import re
import shutil
from pathlib import Path

import pytest

from arc_effort import cli, mapping

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "tests" / "cases" / "counter4.v"
FLOP = "DFFHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"

# abc fits each pin's delay from the first and the second-to-last load, so every table has three loads
TABLE = 'index_1 ("10, 40"); index_2 ("1, 2, 4"); values ("10, 13, 20", "15, 18, 25");'


def arc(related, sense, kind=None):
    tables = "".join(f"        {name} (made_up_2x3) {{ {TABLE} }}\n"
                     for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    extra = f"        timing_type : {kind};\n" if kind else ""
    return (f"      timing () {{\n        related_pin : \"{related}\";\n        timing_sense : {sense};\n{extra}"
            f"{tables}      }}\n")


def gate(name, inputs, function, sense, area):
    pins = "".join(f"    pin ({pin}) {{ direction : input; capacitance : 0.5; }}\n" for pin in inputs)
    arcs = "".join(arc(pin, sense) for pin in inputs)
    return (f"  cell ({name}) {{\n    area : {area};\n{pins}    pin (Y) {{\n      direction : output;\n"
            f"      function : \"{function}\";\n{arcs}    }}\n  }}\n")


def flop(name):
    return (f"  cell ({name}) {{\n    area : 6;\n    ff (IQ, IQN) {{\n      clocked_on : \"CLK\";\n"
            f"      next_state : \"D\";\n    }}\n"
            f"    pin (CLK) {{ direction : input; clock : true; capacitance : 0.5; }}\n"
            f"    pin (D) {{ direction : input; capacitance : 0.5; }}\n"
            f"    pin (QN) {{\n      direction : output;\n      function : \"IQN\";\n"
            f"{arc('CLK', 'non_unate', 'rising_edge')}    }}\n  }}\n")


def made_up_library(path, with_flop=True):
    """A made-up library with a QN-only flop; its numbers are placeholders, not measurements."""
    cells = [gate(INVERTER, ["A"], "!A", "negative_unate", 1),
             gate("NAND2xp5_ASAP7_75t_R", ["A", "B"], "!(A*B)", "negative_unate", 1.5),
             gate("XOR2xp5_ASAP7_75t_R", ["A", "B"], "(A^B)", "non_unate", 3)]
    if with_flop:
        cells.append(flop(FLOP))
    path.write_text(
        f"library ({path.stem}) {{\n  comment : \"made up for the mapping tests, not characterised\";\n"
        "  delay_model : table_lookup;\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n"
        "  capacitive_load_unit (1,ff);\n"
        "  lu_table_template (made_up_2x3) {\n    variable_1 : input_net_transition;\n"
        "    variable_2 : total_output_net_capacitance;\n    index_1 (\"10, 40\");\n    index_2 (\"1, 2, 4\");\n  }\n"
        + "".join(cells) + "}\n")
    return path


def reference_trace(rows):
    """The counter's output, cycle by cycle, counted in Python."""
    count, trace = 0, []
    for row in rows:
        if row["reset"]:
            count = 0
        elif row["enable"]:
            count = (count + 1) % 16
        trace.append(f"{count:04b}")
    return trace


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return made_up_library(tmp_path_factory.mktemp("library") / "made_up_flop.lib")


@pytest.fixture(scope="module")
def mapped(library, tmp_path_factory):
    return mapping.map_counter(library, COUNTER, tmp_path_factory.mktemp("counter"))


def planted(mapped, tmp_path, old, new, pattern=False):
    text = mapped["netlist"].read_text()
    text, count = re.subn(old, new, text, count=1) if pattern else (text.replace(old, new, 1), text.count(old))
    assert count >= 1
    netlist = tmp_path / "mapped.v"
    netlist.write_text(text)
    return netlist


# mapping and simulation

def test_counter_maps_onto_library_cells(mapped, library):
    print(f"\nmade-up library: {mapped['cells']}, {mapped['simulation']['cycles']} cycles in {mapped['seconds']} s")
    assert set(mapped["cells"]) <= mapping.library_cells(library)
    assert mapped["cells"][FLOP] == 4
    assert mapped["flops"] == 4
    assert mapped["cells"][INVERTER] >= 4
    assert mapped["ties"] == 0
    assert "$" not in mapped["netlist"].read_text().split("*/", 1)[1]
    assert mapped["simulation"] == {"cycles": mapping.CYCLES, "simulator": "iverilog"}


def test_rtl_trace_counts_wraps_and_resets(mapped):
    rows = mapping.stimulus()
    log = (mapped["netlist"].parent / "rtl_run.log").read_text()
    trace = mapping.read_trace(log, mapping.CYCLES, "RTL")
    assert trace == reference_trace(rows)

    # the bench passes a wrap from 1111 to 0000 and a reset with enable asserted
    wraps = [cycle for cycle in range(1, len(rows)) if trace[cycle - 1] == "1111" and trace[cycle] == "0000"
             and not rows[cycle]["reset"]]
    assert wraps == [18]
    assert any(row["reset"] and row["enable"] and trace[cycle - 1] != "0000" for cycle, row in enumerate(rows))


def test_flop_outputs_pass_through_the_inverter(mapped):
    text = mapped["netlist"].read_text()
    for bit in range(4):
        assert re.search(rf"{INVERTER} \S+ \(\n\s+\.A\((\S+)\),\n\s+\.Y\(q\[{bit}\]\)", text)


# planted differences

def test_netlist_with_one_gate_changed_fails(mapped, library, tmp_path):
    netlist = planted(mapped, tmp_path, "NAND2xp5_ASAP7_75t_R ", "XOR2xp5_ASAP7_75t_R ")
    with pytest.raises(mapping.MappingError, match="differs from the RTL at cycle"):
        mapping.simulate(COUNTER, netlist, library, tmp_path)


def test_netlist_without_output_inverter_fails(mapped, library, tmp_path):
    netlist = planted(mapped, tmp_path, rf"  {INVERTER} \S+ \(\n\s+\.A\((\S+)\),\n\s+\.Y\(q\[0\]\)\n\s+\);",
                      r"  assign q[0] = \1;", pattern=True)
    with pytest.raises(mapping.MappingError, match=r"differs from the RTL at cycle 0 .*: q = 0001 against 0000"):
        mapping.simulate(COUNTER, netlist, library, tmp_path)


def test_rtl_counting_by_two_fails(mapped, library, tmp_path):
    text = COUNTER.read_text()
    assert text.count("q + 4'd1") == 1
    rtl = tmp_path / "counter4.v"
    rtl.write_text(text.replace("q + 4'd1", "q + 4'd2"))
    with pytest.raises(mapping.MappingError, match=r"differs from the RTL at cycle 1 \(reset 0, enable 1\): "
                                                   r"q = 0001 against 0010"):
        mapping.simulate(rtl, mapped["netlist"], library, tmp_path)


# flops

def test_library_without_flop_fails(tmp_path):
    library = made_up_library(tmp_path / "made_up_no_flop.lib", with_flop=False)
    with pytest.raises(mapping.MappingError, match="made_up_no_flop.lib holds no flop cell"):
        mapping.map_counter(library, COUNTER, tmp_path)


def test_netlist_without_flop_cell_fails(mapped, library):
    assert mapping.check_flops(mapped["cells"], library) == 4
    without = {name: count for name, count in mapped["cells"].items() if name != FLOP}
    with pytest.raises(mapping.MappingError, match="holds no flop cell of made_up_flop.lib"):
        mapping.check_flops(without, library)


def test_unmapped_flop_primitive_fails(library, tmp_path):
    netlist = mapping.synthesise(library, COUNTER, tmp_path, mapping.COUNTER, flops=False)
    with pytest.raises(mapping.MappingError, match=r"keeps generic gates: \$_\w*DFF"):
        mapping.check_cells(netlist, library, tmp_path, mapping.COUNTER)


def test_flop_outside_library_fails(mapped, library, tmp_path):
    netlist = planted(mapped, tmp_path, f"{FLOP} ", "DFFHQNx1_ASAP7_75t_L ")
    with pytest.raises(mapping.MappingError, match="outside made_up_flop.lib: DFFHQNx1_ASAP7_75t_L"):
        mapping.check_cells(netlist, library, tmp_path, mapping.COUNTER)


def test_flop_cells_reads_ff_groups(library, tmp_path):
    assert mapping.flop_cells(library) == {FLOP}
    text = library.read_text()
    hidden = tmp_path / "hidden.lib"
    hidden.write_text(text.replace("    ff (IQ, IQN) {", "    /* ff (IQ, IQN) { */ statetable (\"D CLK\", IQ) {"))
    assert mapping.flop_cells(hidden) == frozenset()
    assert mapping.flop_cells(made_up_library(tmp_path / "no_flop.lib", with_flop=False)) == frozenset()
    with pytest.raises(mapping.MappingError, match="does not exist"):
        mapping.flop_cells(tmp_path / "nokit.lib")


# simulator and traces

@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_missing_simulator_fails(mapped, library, tmp_path, monkeypatch, missing):
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("yosys", "iverilog", "vvp"):
        if tool != missing:
            os.symlink(shutil.which(tool), tools / tool)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(mapping.MappingError, match=f"{missing} is not on PATH"):
        mapping.simulate(COUNTER, mapped["netlist"], library, tmp_path)


def test_bench_that_prints_nothing_fails(mapped, library, tmp_path, monkeypatch):
    quiet = mapping.bench_text
    monkeypatch.setattr(mapping, "bench_text", lambda top, rows: re.sub(r"\$display\([^;]*\);", ";",
                                                                        quiet(top, rows)))
    with pytest.raises(mapping.MappingError, match="simulation of the RTL printed nothing"):
        mapping.simulate(COUNTER, mapped["netlist"], library, tmp_path)


def trace_text(values):
    return "".join(f"cycle {cycle} q {value}\n" for cycle, value in enumerate(values))


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    ("VCD info: nothing\n", "printed nothing"),
    (trace_text(["0000"] * (mapping.CYCLES - 1)), f"printed {mapping.CYCLES - 1} cycles"),
    (trace_text(["0000"] * (mapping.CYCLES + 1)), f"printed {mapping.CYCLES + 1} cycles"),
    ("cycle 1 q 0000\ncycle 0 q 0000\n", "printed 2 cycles"),
])
def test_short_or_garbled_trace_fails(text, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_trace(text, mapping.CYCLES, "RTL")


def test_full_trace_reads():
    values = reference_trace(mapping.stimulus())
    assert mapping.read_trace("VCD info: nothing\n" + trace_text(values), mapping.CYCLES, "RTL") == values


@pytest.mark.parametrize("expected, found", [(["0000", "0001"], ["0000", "0011"]),
                                             (["0000", "0011"], ["0000", "0001"])])
def test_traces_differing_in_either_order_fail(expected, found):
    rows = mapping.stimulus(2)
    with pytest.raises(mapping.MappingError, match=f"at cycle 1 .*: q = {found[1]} against {expected[1]}"):
        mapping.compare_traces(expected, found, rows)


@pytest.mark.parametrize("expected", [["0000", "00x1"], ["0000", "001"]])
def test_unknown_rtl_value_fails(expected):
    with pytest.raises(mapping.MappingError, match="not a known value"):
        mapping.compare_traces(expected, list(expected), mapping.stimulus(2))


def test_traces_of_other_length_fail():
    with pytest.raises(mapping.MappingError, match="hold 1 and 2 cycles, not 2"):
        mapping.compare_traces(["0000"], ["0000", "0001"], mapping.stimulus(2))


# map command

def test_map_command_fails_loudly_without_flop(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "liberty" / "tt"
    folder.mkdir(parents=True)
    made_up_library(folder / "arc_effort_R_tt.lib")
    made_up_library(folder / "arc_effort_L_tt.lib", with_flop=False)
    monkeypatch.chdir(ROOT)

    assert cli.main(["--build", str(tmp_path / "build"), "map", "--corner", "tt"]) == 2
    printed = capsys.readouterr()
    assert "error: arc_effort_L_tt: counter4: arc_effort_L_tt.lib holds no flop cell" in printed.err
    assert re.search(r"arc_effort_R_tt: counter4: \d+ cells \(.*4 DFFHQNx1_ASAP7_75t_R.*\), 4 flops, simulated 40 "
                     r"cycles equal to the RTL", printed.out)
    assert "arc_effort_L_tt: " in printed.out

    report = json.loads((tmp_path / "build" / "reports" / "mapping.json").read_text())
    assert report["arc_effort_R_tt"]["counter4"]["simulation"]["cycles"] == 40
    assert report["arc_effort_R_tt"]["counter4"]["cells"][FLOP] == 4
    assert "holds no flop cell" in report["arc_effort_L_tt"]["counter4"]["error"]
    assert report["arc_effort_L_tt"]["cells"]


def test_map_command_passes_with_flop(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "liberty" / "tt"
    folder.mkdir(parents=True)
    made_up_library(folder / "arc_effort_R_tt.lib")
    monkeypatch.chdir(ROOT)
    assert cli.main(["--build", str(tmp_path / "build"), "map", "--corner", "tt"]) == 0
    assert "error" not in capsys.readouterr().err


def test_map_command_refuses_a_library_whose_flop_stands_in_pending(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "build" / "liberty" / "tt"
    folder.mkdir(parents=True)
    made_up_library(folder / "arc_effort_L_tt.lib", with_flop=False)
    pending = tmp_path / "pending"
    pending.write_text("arc-effort:liberty:DFFHQNx1_ASAP7_75t_L/tt/present  left out: a made-up reason\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    monkeypatch.chdir(ROOT)
    assert cli.main(["--build", str(tmp_path / "build"), "map", "--corner", "tt"]) == 0
    printed = capsys.readouterr()
    assert "arc_effort_L_tt: counter4 refused, DFFHQNx1_ASAP7_75t_L is left out" in printed.out
    report = json.loads((tmp_path / "build" / "reports" / "mapping.json").read_text())
    assert report["arc_effort_L_tt"]["counter4"] == {"refused": "arc-effort:liberty:DFFHQNx1_ASAP7_75t_L/tt/present"}

    # a row of another corner does not refuse it
    pending.write_text("arc-effort:liberty:DFFHQNx1_ASAP7_75t_L/ff/present  left out: a made-up reason\n")
    assert cli.main(["--build", str(tmp_path / "build"), "map", "--corner", "tt"]) == 2
