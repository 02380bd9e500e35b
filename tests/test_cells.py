import itertools

import pytest

from arc_effort import cells, kit

REFERENCE = {
    "INVx1": lambda pins: not pins["A"],
    "NAND3xp33": lambda pins: not (pins["A"] and pins["B"] and pins["C"]),
    "NOR2xp33": lambda pins: not (pins["A"] or pins["B"]),
    "AOI22xp5": lambda pins: not ((pins["A1"] and pins["A2"]) or (pins["B1"] and pins["B2"])),
    "XOR2xp5": lambda pins: pins["A"] != pins["B"],
    "MAJIxp5": lambda pins: not ((pins["A"] and pins["B"]) or (pins["A"] and pins["C"]) or (pins["B"] and pins["C"])),
    "INVxp33": lambda pins: not pins["A"],
    "NAND2xp33": lambda pins: not (pins["A"] and pins["B"]),
    "NAND2xp5": lambda pins: not (pins["A"] and pins["B"]),
    "NOR3xp33": lambda pins: not (pins["A"] or pins["B"] or pins["C"]),
    "AOI21xp33": lambda pins: not ((pins["A1"] and pins["A2"]) or pins["B"]),
    "OAI21xp33": lambda pins: not ((pins["A1"] or pins["A2"]) and pins["B"]),
    "OAI22xp33": lambda pins: not ((pins["A1"] or pins["A2"]) and (pins["B1"] or pins["B2"])),
    "XNOR2xp5": lambda pins: pins["A"] == pins["B"],
}
# the input ports of the kit netlists in their order, read from the netlists once
PORTS = {"INVxp33": "A", "NAND2xp33": "A B", "NAND2xp5": "A B", "NOR3xp33": "A B C", "AOI21xp33": "A2 A1 B",
         "OAI21xp33": "A1 A2 B", "OAI22xp33": "A1 A2 B2 B1", "XNOR2xp5": "A B"}
# arcs of each new kind, counted from its function
ARCS = {"INVxp33": 1, "NAND2xp33": 2, "NAND2xp5": 2, "NOR3xp33": 3, "AOI21xp33": 5, "OAI21xp33": 5,
        "OAI22xp33": 12, "XNOR2xp5": 4}


def truth_table(text):
    tree = cells.parse(text)
    names = sorted(cells.variables(tree))
    table = {}
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        table[levels] = cells.evaluate(tree, values)
    return names, table


def side_texts(cell, pin):
    return [(state.text, state.sense) for state in cells.cell(cell).side_states(pin)]


# boolean functions

@pytest.mark.parametrize("base", sorted(cells.CATALOGUE))
def test_catalogue_function(base):
    names, table = truth_table(cells.CATALOGUE[base])
    for levels, value in table.items():
        assert value == int(REFERENCE[base](dict(zip(names, levels))))


@pytest.mark.parametrize("base", sorted(PORTS))
@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_new_kinds_match_their_netlist_ports(base, flavour):
    cell = cells.cell(f"{base}_ASAP7_75t_{flavour}")
    assert cell.inputs == tuple(PORTS[base].split()) and cell.output == "Y"
    assert set(kit.ports(cell.name)) == {*PORTS[base].split(), "Y", "VDD", "VSS"}
    assert len(cells.arcs(cell)) == ARCS[base]


def test_a_function_that_names_another_pin_fails(monkeypatch):
    monkeypatch.setitem(cells.CATALOGUE, "OAI21xp33", "!((A1 + A3) * B)")
    with pytest.raises(cells.CellError, match="do not match the function"):
        cells.cell("OAI21xp33_ASAP7_75t_R")


@pytest.mark.parametrize("text, same", [("A B", "A * B"), ("A B C", "A & B & C"), ("A'", "!A"),
                                        ("(A + B)'", "!(A | B)"), ("A ^ B", "(A B') + (A' B)"),
                                        ("A B + C", "(A * B) + C")])
def test_notation_agrees(text, same):
    assert truth_table(text) == truth_table(same)


@pytest.mark.parametrize("text", ["A + * B", "(A + B", "A B)", "!", ""])
def test_garbled_function_fails(text):
    with pytest.raises(cells.CellError, match="parse|parentheses"):
        cells.parse(text)


# side states and senses

def test_nand3_side_state():
    assert side_texts("NAND3xp33_ASAP7_75t_R", "A") == [("B=1 C=1", "negative_unate")]


def test_nor2_side_state():
    assert side_texts("NOR2xp33_ASAP7_75t_R", "A") == [("B=0", "negative_unate")]


def test_aoi22_side_states():
    states = side_texts("AOI22xp5_ASAP7_75t_R", "A1")
    assert len(states) == 3
    assert {sense for _, sense in states} == {"negative_unate"}


def test_xor2_side_states():
    cell = cells.cell("XOR2xp5_ASAP7_75t_R")
    assert side_texts(cell.name, "A") == [("B=0", "positive_unate"), ("B=1", "negative_unate")]
    assert cell.timing_sense("A") == "non_unate"


def test_majority_side_states():
    states = side_texts("MAJIxp5_ASAP7_75t_R", "A")
    assert sorted(text for text, _ in states) == ["B=0 C=1", "B=1 C=0"]


def test_wrong_flavour_fails():
    with pytest.raises(kit.KitError, match="cell name"):
        cells.cell("INVx1_ASAP7_75t_XL")


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="catalogue"):
        cells.cell("nokit_ASAP7_75t_R")


def test_unknown_pin_lists_inputs():
    with pytest.raises(cells.CellError, match="A, B, C"):
        cells.cell("NAND3xp33_ASAP7_75t_R").side_states("D")


def test_unknown_side_state_lists_states():
    with pytest.raises(cells.CellError, match="B=0 C=1, B=1 C=0"):
        cells.cell("MAJIxp5_ASAP7_75t_R").side_state("A", "B=1 C=1")


def test_side_state_in_any_order():
    cell = cells.cell("MAJIxp5_ASAP7_75t_R")
    assert cell.side_state("C", "A=1 B=0") == cell.side_state("C", "B=0 A=1")
    with pytest.raises(cells.CellError, match="side state"):
        cell.side_state("C", "A=1 B=1")
    with pytest.raises(cells.CellError, match="side state"):
        cell.side_state("C", "A=x B=0")
