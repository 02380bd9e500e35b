import re

import pytest

from arc_effort import sta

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

def test_liberty_files_of_chain():
    names = [path.name for path in sta.liberty_files(["INVx1" + R, "NOR2xp33" + R, "INVx1" + R])]
    assert len(names) == 2
    assert names[0].startswith("asap7sc7p5t_INVBUF_RVT_TT_nldm_")
    assert names[1].startswith("asap7sc7p5t_SIMPLE_RVT_TT_nldm_")


def test_nokit_cell_fails():
    with pytest.raises(sta.StaError, match="nokit_ASAP7_75t_R is in none"):
        sta.liberty_files(["nokit_ASAP7_75t_R"])


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(sta.StaError, match="found 0"):
        sta.liberty_files(["INVx1" + R])


# output parsing

GOOD = """stage rise stage1 INVx1_ASAP7_75t_R fall 11.4535
path rise 11.4535 fall
stage fall stage1 INVx1_ASAP7_75t_R rise 13.1056
path fall 13.1056 rise
"""


def test_output_parses():
    timing = sta.parse_output(GOOD, [stage("INVx1")])
    assert timing.delays == {"rise": 11.4535, "fall": 13.1056}
    assert timing.end_edges == {"rise": "fall", "fall": "rise"}


@pytest.mark.parametrize("text, message", [
    ("Startpoint: chain_in (input port)\npath rise\n  11.45 v stage1/Y\n", "no path line for a rise or fall"),
    (GOOD.replace("path fall 13.1056 rise", "path fall 13.1O56 rise"), "no path line for a fall"),
    ("Warning: net1 has no driver\n" + GOOD, "Warning: net1"),
    (GOOD + "Error: chain.v line 4, syntax error\n", "Error: chain.v"),
    (GOOD.replace("stage1 INVx1", "load1_1 INVx1", 1), "runs through"),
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


def test_xor_side_state_selects_arc(tmp_path):
    timings = {level: sta.run_chain([stage("XOR2xp5", side={"B": level}, fanout=2, wire_ff=1.0)], 20,
                                    tmp_path / f"b{level}") for level in (0, 1)}
    assert timings[0].end_edges == {"rise": "rise", "fall": "fall"}
    assert timings[1].end_edges == {"rise": "fall", "fall": "rise"}
    assert timings[0].delays["rise"] > timings[1].delays["rise"] + 1.0
    assert timings[1].delays["fall"] > timings[0].delays["fall"] + 1.0
