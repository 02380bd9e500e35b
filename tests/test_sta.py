import re
import tomllib
from pathlib import Path

import pytest

from arc_effort import sta
from liberty_reader import lookup, only, pin_group, read_liberty, timing_group

R = "_ASAP7_75t_R"


def stage(cell, pin="A", side=None, fanout=1, wire_ff=0.0):
    return {"cell": cell + R, "pin": pin, "side": side or {}, "fanout": fanout, "wire_ff": wire_ff}


def instances(text):
    return re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.M)


FIVE_STAGES = [
    stage("INVx1", fanout=1, wire_ff=0.5),
    stage("NAND3xp33", side={"B": 1, "C": 1}, fanout=2, wire_ff=1.0),
    stage("NOR2xp33", side={"B": 0}, fanout=3, wire_ff=1.5),
    stage("INVx1", fanout=4, wire_ff=2.0),
    stage("INVx1", fanout=2, wire_ff=3.0),
]


# netlist

def test_two_stage_netlist():
    text = sta.netlist([stage("NAND3xp33", side={"B": 1, "C": 1}, fanout=3),
                        stage("NOR2xp33", side={"B": 0}, fanout=2)])
    found = instances(text)
    assert len(found) == 6
    assert [name for _, name, _ in found if name.startswith("stage")] == ["stage1", "stage2"]
    assert sum(1 for cell, _, pins in found if cell == "NOR2xp33" + R and ".A(net1)" in pins) == 3
    assert sum(1 for cell, _, pins in found if cell == "NOR2xp33" + R and ".A(chain_out)" in pins) == 2
    assert text.count("1'b1") == 2
    assert text.count(".B(1'b0)") == 5
    assert sum(1 for _, _, pins in found if ".Y(chain_out)" in pins) == 1


def test_last_stage_of_fanout_one_has_one_copy():
    found = instances(sta.netlist([stage("INVx1", fanout=1)]))
    assert [name for _, name, _ in found] == ["stage1", "load1_1"]


@pytest.mark.parametrize("change, message", [
    ({"fanout": 0}, "fanout"),
    ({"wire_ff": -0.1}, "wire_ff"),
    ({"side": {"B": 1}}, "exactly B, C"),
    ({"side": {"B": 0, "C": 1}}, "blocks"),
    ({"pin": "D"}, "no input"),
    ({"side": "B=1 C=1"}, "must map"),
])
def test_bad_stage_fails(change, message):
    with pytest.raises(sta.StaError, match=message):
        sta.netlist([{**stage("NAND3xp33", side={"B": 1, "C": 1}), **change}])


# kit liberty

@pytest.mark.parametrize("corner, label", [("tt", "TT"), ("ff", "FF"), ("ss", "SS")])
def test_liberty_files_of_chain(corner, label):
    names = [path.name for path in sta.liberty_files(["INVx1" + R, "NOR2xp33" + R, "INVx1" + R], corner)]
    assert len(names) == 2
    assert names[0].startswith(f"asap7sc7p5t_INVBUF_RVT_{label}_nldm_")
    assert names[1].startswith(f"asap7sc7p5t_SIMPLE_RVT_{label}_nldm_")


def test_nokit_cell_fails():
    with pytest.raises(sta.StaError, match="nokit_ASAP7_75t_R is in none"):
        sta.liberty_files(["nokit_ASAP7_75t_R"])


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(sta.StaError, match="found 0"):
        sta.liberty_files(["INVx1" + R])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(sta.StaError, match="unknown corner 'nokit'; the kit has tt, ff, ss"):
        sta.run_chain([stage("INVx1")], 20, tmp_path, corner="nokit")


def test_missing_own_liberty_fails(tmp_path):
    missing = tmp_path / "arc_effort_R_tt.lib"
    with pytest.raises(sta.StaError, match=f"Liberty file missing: {re.escape(str(missing))}"):
        sta.run_chain([stage("INVx1")], 20, tmp_path / "run", libraries=[missing])


# output parsing

GOOD = """stage rise stage1 INVx1_ASAP7_75t_R fall 11.4535 12.0210
path rise 11.4535 fall
stage fall stage1 INVx1_ASAP7_75t_R rise 13.1056 15.3318
path fall 13.1056 rise
"""

TWO_STAGES = """stage rise stage1 INVx1_ASAP7_75t_R fall 12.3626 13.2037
stage rise stage2 NAND3xp33_ASAP7_75t_R rise 16.2736 21.5367
path rise 28.6362 rise
stage fall stage1 INVx1_ASAP7_75t_R rise 14.2447 16.3333
stage fall stage2 NAND3xp33_ASAP7_75t_R fall 19.4006 27.8489
path fall 33.6453 fall
"""


def test_output_parses():
    timing = sta.parse_output(GOOD, [stage("INVx1")])
    assert timing.delays == {"rise": 11.4535, "fall": 13.1056}
    assert timing.end_edges == {"rise": "fall", "fall": "rise"}


def test_output_with_slews_parses():
    timing = sta.parse_output(TWO_STAGES, [stage("INVx1"), stage("NAND3xp33", side={"B": 1, "C": 1})])
    assert [(item.delay, item.slew) for item in timing.stages["rise"]] == [(12.3626, 13.2037), (16.2736, 21.5367)]
    assert [(item.delay, item.slew) for item in timing.stages["fall"]] == [(14.2447, 16.3333), (19.4006, 27.8489)]
    assert [item.output_edge for item in timing.stages["fall"]] == ["rise", "fall"]


@pytest.mark.parametrize("text, message", [
    ("Startpoint: chain_in (input port)\npath rise\n  11.45 v stage1/Y\n", "no path line for a rise or fall"),
    (GOOD.replace("path fall 13.1056 rise", "path fall 13.1O56 rise"), "no path line for a fall"),
    ("Warning: net1 has no driver\n" + GOOD, "Warning: net1"),
    (GOOD + "Error: chain.v line 4, syntax error\n", "Error: chain.v"),
    (GOOD.replace("stage1 INVx1", "load1_1 INVx1", 1), "runs through"),
    (GOOD.replace(" 15.3318", ""), "cannot read the stage line 'stage fall stage1 INVx1_ASAP7_75t_R rise 13.1056'"),
    (GOOD.replace("15.3318", "n/a"), "cannot read the stage line"),
    (GOOD.replace("stage fall stage1", "stage fall"), "cannot read the stage line"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.parse_output(text, [stage("INVx1")])


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.time_chain(FIVE_STAGES, 20, tmp_path / "run")


# opensta runs

def test_five_stage_chain(tmp_path):
    timing = sta.run_chain(FIVE_STAGES, 20, tmp_path)
    for edge in sta.EDGES:
        stages = timing.stages[edge]
        assert len(stages) == 5
        assert all(item.delay > 0 for item in stages)
        assert timing.delays[edge] == pytest.approx(sum(item.delay for item in stages), abs=0.1)
    assert timing.end_edges == {"rise": "fall", "fall": "rise"}
    assert [item.output_edge for item in timing.stages["rise"]] == ["fall", "rise", "fall", "rise", "fall"]
    assert abs(timing.delays["rise"] - timing.delays["fall"]) > 1.0
    assert sta.time_chain(FIVE_STAGES, 20, tmp_path) == timing.delays


def test_three_stage_chain_has_slews(tmp_path):
    stages = [stage("INVx1", fanout=2, wire_ff=0.3), stage("NAND3xp33", pin="B", side={"A": 1, "C": 1}, wire_ff=0.5),
              stage("NOR2xp33", side={"B": 0}, fanout=3, wire_ff=0.2)]
    timing = sta.run_chain(stages, 20, tmp_path)
    for edge in sta.EDGES:
        assert len(timing.stages[edge]) == 3
        assert all(item.slew > 0 for item in timing.stages[edge])


def test_xor_side_state_selects_arc(tmp_path):
    timings = {level: sta.run_chain([stage("XOR2xp5", side={"B": level}, fanout=2, wire_ff=1.0)], 20,
                                    tmp_path / f"b{level}") for level in (0, 1)}
    assert timings[0].end_edges == {"rise": "rise", "fall": "fall"}
    assert timings[1].end_edges == {"rise": "fall", "fall": "rise"}
    assert timings[0].delays["rise"] > timings[1].delays["rise"] + 1.0
    assert timings[1].delays["fall"] > timings[0].delays["fall"] + 1.0


# written liberty

BUILT = Path(__file__).resolve().parent.parent / "build" / "liberty" / "tt"
DECODER = Path(__file__).resolve().parent / "cases" / "chains" / "decoder_r.toml"
TINY = """library (tiny) {
  cell (INVx1_ASAP7_75t_R) {
    pin (A) { rise_capacitance : 0.6; }
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("5, 10");
          index_2 ("0.5, 1");
          values ( \\
          "4, 6", \\
          "5, 7" \\
          );
        }
      }
    }
  }
}
"""


def test_liberty_reader():
    library = read_liberty(TINY)
    group = timing_group(library, "INVx1" + R, "A", {})
    assert lookup(group, "cell_rise", 7.5, 0.75) == pytest.approx(5.5)
    assert pin_group(library, "INVx1" + R, "A").attributes["rise_capacitance"] == "0.6"
    with pytest.raises(LookupError, match="cell NAND3xp33"):
        pin_group(library, "NAND3xp33" + R, "A")
    with pytest.raises(LookupError, match="pin B of"):
        pin_group(library, "INVx1" + R, "B")
    with pytest.raises(LookupError, match="timing group of INVx1_ASAP7_75t_R from B"):
        timing_group(library, "INVx1" + R, "B", {})
    with pytest.raises(LookupError, match="cell_fall table"):
        lookup(group, "cell_fall", 7.5, 0.75)


def decoder_chain():
    case = tomllib.loads(DECODER.read_text())
    stages = [{"cell": item["cell"], "pin": item["pin"], "fanout": item["fanout"], "wire_ff": item["wire_ff"],
               "side": {name: int(level) for name, level in
                        (term.split("=") for term in item.get("side", "").split())}}
              for item in case["stage"]]
    return stages, case["input_slew_ps"]


# the decoder's NAND3 and NOR2 pins have one sensitising side state each, so this chain is timed
# as well to reach when groups. The AOI22 state is its fastest, so a slew merged in from the
# disabled arcs would show.
WHEN_CHAIN = [stage("INVx1", wire_ff=0.3), stage("XOR2xp5", side={"B": 0}, fanout=2, wire_ff=0.5),
              stage("AOI22xp5", pin="A1", side={"A2": 1, "B1": 0, "B2": 0}, fanout=2, wire_ff=0.4),
              stage("INVx1", fanout=3, wire_ff=1.0)]


@pytest.mark.parametrize("stages, input_slew, numbers", [(*decoder_chain(), (2, 4)), (WHEN_CHAIN, 20.0, (2, 3))],
                         ids=["decoder_r", "when_groups"])
def test_stage_delay_against_written_table(tmp_path, stages, input_slew, numbers):
    assert BUILT.is_dir(), f"{BUILT} is missing, so the written library cannot be checked"
    path = BUILT / "arc_effort_R_tt.lib"
    timing = sta.run_chain(stages, input_slew, tmp_path, libraries=[path])
    library = read_liberty(path.read_text())

    for edge in sta.EDGES:
        reported = timing.stages[edge]
        for number in numbers:
            current = stages[number - 1]
            following = stages[number] if number < len(stages) else current
            output = reported[number - 1].output_edge
            slew = reported[number - 2].slew if number > 1 else input_slew
            pin = pin_group(library, following["cell"], following["pin"])
            load = current["fanout"] * float(pin.attributes[f"{output}_capacitance"]) + current["wire_ff"]
            group = timing_group(library, current["cell"], current["pin"], current["side"])
            assert lookup(group, f"cell_{output}", slew, load) == pytest.approx(reported[number - 1].delay, rel=0.01)
            assert lookup(group, f"{output}_transition", slew, load) == pytest.approx(reported[number - 1].slew,
                                                                                     rel=0.01)
