from pathlib import Path

import pytest

from arc_effort import mapping

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "liberty" / "tt" / "arc_effort_R_tt.lib"
ADDER = ROOT / "tests" / "cases" / "ripple_adder.v"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return mapping.map_adder(LIBRARY, ADDER, tmp_path_factory.mktemp("mapped_R"))


def swap_first(text, first, second):
    head, tail = text.index(first), text.index(second)
    assert head < tail
    return text[:head] + second + text[head + len(first):tail] + first + text[tail + len(second):]


# mapping and proof

def test_adder_maps_onto_library_cells(mapped):
    print(f"\nR library: {mapped['cells']} in {mapped['seconds']} s")
    assert set(mapped["cells"]) <= mapping.library_cells(LIBRARY)
    assert sum(mapped["cells"].values()) > 0
    assert mapped["ties"] == 0
    assert "$" not in mapped["netlist"].read_text().split("*/", 1)[1]


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="does not exist"):
        mapping.map_adder(tmp_path / "arc_effort_R_tt.lib", ADDER, tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mapping.MappingError, match="not on PATH"):
        mapping.map_adder(LIBRARY, ADDER, tmp_path)


# cell check

@pytest.mark.parametrize("cell, replacement, message", [
    ("INVx1_ASAP7_75t_R ", "\\$_NOT_ ", "generic gates: \\$_NOT_"),
    ("INVx1_ASAP7_75t_R ", "INVx1_ASAP7_75t_L ", "outside arc_effort_R_tt.lib: INVx1_ASAP7_75t_L"),
])
def test_cell_outside_library_fails(mapped, tmp_path, cell, replacement, message):
    netlist = tmp_path / "mapped.v"
    netlist.write_text(mapped["netlist"].read_text().replace(cell, replacement, 1))
    with pytest.raises(mapping.MappingError, match=message):
        mapping.check_cells(netlist, LIBRARY, tmp_path)


def test_constant_input_counts_as_tie(mapped, tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text(mapped["netlist"].read_text().replace("(cin)", "(1'b0)", 1))
    assert mapping.check_cells(netlist, LIBRARY, tmp_path) == {"cells": mapped["cells"], "ties": 1}


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module ripple_adder (a, b\n")
    with pytest.raises(mapping.MappingError, match="exited with status"):
        mapping.check_cells(netlist, LIBRARY, tmp_path)


# proof

def test_adder_with_xnor_fails_proof(mapped, tmp_path):
    text = ADDER.read_text()
    assert text.count("a ^ b ^ cin") == 1
    rtl = tmp_path / "ripple_adder.v"
    rtl.write_text(text.replace("a ^ b ^ cin", "a ^ b ~^ cin"))
    with pytest.raises(mapping.MappingError, match="differs from the RTL"):
        mapping.prove(rtl, mapped["netlist"], LIBRARY, tmp_path)


def test_netlist_with_swapped_pins_fails_proof(mapped, tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text(swap_first(mapped["netlist"].read_text(), "(a[3])", "(cin)"))
    assert mapping.check_cells(netlist, LIBRARY, tmp_path)["cells"] == mapped["cells"]
    with pytest.raises(mapping.MappingError, match="differs from the RTL"):
        mapping.prove(ADDER, netlist, LIBRARY, tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "SAT proof finished - no model found: SUCCESS!\n",
    "Import proof for assert: trigger\nSAT proof finished - model found\n",
])
def test_proof_without_verdict_fails(text):
    with pytest.raises(mapping.MappingError, match="no verdict"):
        mapping.verdict(text)
