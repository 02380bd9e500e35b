import json
import re
from pathlib import Path

import pytest

from arc_effort import chain, ranges, report

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
FLAVOURS = ("R", "L", "SL")
# the load axis of a delay table; a flop's constraint tables hold slews on theirs
INDEX_2 = re.compile(r'\(delay_template_\d+x\d+\) \{\n\s*index_1 \("[^"]*"\);\n\s*index_2 \("([^"]*)"\);')
PIN_CAPACITANCE = re.compile(r"^\s*(rise_capacitance|fall_capacitance) : ([0-9.eE+-]+);", re.M)


def capacitances_outside(text):
    """Written pin capacitances that some delay table of the library does not hold between its first and last load."""
    # the header's driver waveform has voltages on index_2, so only the cells are read
    start = text.find("cell (")
    text = text[start:] if start >= 0 else ""
    tables = [[float(value) for value in found.split(",")] for found in INDEX_2.findall(text)]
    values = [float(value) for _, value in PIN_CAPACITANCE.findall(text)]
    if not tables or not values:
        raise ValueError("the library holds no table or no pin capacitance")
    return [(value, loads[0], loads[-1]) for value in values for loads in tables if not loads[0] <= value <= loads[-1]]


def _library(loads, capacitance):
    return (f'  cell (INVx1_ASAP7_75t_R) {{\n  cell_rise (delay_template_2x3) {{\n  index_1 ("5, 10");\n'
            f'  index_2 ("{", ".join(str(value) for value in loads)}");\n'
            f"      rise_capacitance : {capacitance};\n      fall_capacitance : 0.5;\n")


def test_capacitance_just_under_a_table_start_is_found():
    assert capacitances_outside(_library([0.1, 1.0, 12.0], 0.1)) == []
    assert capacitances_outside(_library([0.1, 1.0, 12.0], 0.0999)) == [(0.0999, 0.1, 12.0)]
    with pytest.raises(ValueError):
        capacitances_outside("library (empty) { }")


@pytest.mark.parametrize("corner", report.CORNERS)
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_every_written_capacitance_lies_inside_every_table(flavour, corner):
    path = BUILD / "liberty" / corner / f"arc_effort_{flavour}_{corner}.lib"
    assert path.is_file(), f"{path} is missing; run make first"
    assert capacitances_outside(path.read_text()) == []


@pytest.mark.parametrize("corner", report.CORNERS)
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_slew_just_under_the_floor_is_refused_and_just_above_is_timed(flavour, corner):
    floor = ranges.read_ranges(report.shipped_root() / corner / f"ranges_{flavour}.json")["slews"][0]
    library = chain.Library(BUILD, corner, shipped=True)
    stages = [chain.Stage(f"INVx1_ASAP7_75t_{flavour}", "A", 1, 0.0)]
    for edge in chain.EDGES:
        chain.time_chain(library, chain.Chain("floor", stages, floor + 0.01), edge)
        with pytest.raises(chain.ChainError, match="slew"):
            chain.time_chain(library, chain.Chain("floor", stages, floor - 0.01), edge)


def test_bare_fanout_one_chains_time_without_extrapolation():
    library = chain.Library(BUILD, shipped=True)
    bare = [chain.read_chain(path) for path in sorted((ROOT / "tests" / "cases" / "chains").glob("*.toml"))]
    bare = [item for item in bare if all(stage.fanout == 1 and stage.wire_ff == 0 for stage in item.stages)]
    assert len(bare) >= 2
    for item in bare:
        for model in chain.CALCULATOR:
            for edge in chain.EDGES:
                chain.time_chain(library, item, edge, model)


def test_a_cell_left_out_at_a_corner_is_refused_there_and_timed_elsewhere(tmp_path):
    # a copy of the shipped models of XOR2xp5_R in which one arc of the SS model misses
    name = "XOR2xp5_ASAP7_75t_R"
    for corner in report.CORNERS:
        document = json.loads(report.shipped_model_path(corner, name).read_text())
        assert all(record["kept"] for record in document["arcs"])
        if corner == "ss":
            document["arcs"][-1].update(kept=False, reason="table model misses by ratio 1.20 at a planted point")
        path = report.model_path(tmp_path, corner, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document))
    stages = [chain.Stage(name, "A", 1, 0.0, "B=0")]
    with pytest.raises(chain.ChainError, match="left out of the written library at ss"):
        chain.time_chain(chain.Library(tmp_path, "ss"), chain.Chain("left", stages, 20.0), "rise", "effective")
    for corner in ("tt", "ff"):
        chain.time_chain(chain.Library(tmp_path, corner), chain.Chain("left", stages, 20.0), "rise", "effective")
