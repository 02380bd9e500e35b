import json
import re

import pytest

from arc_effort import fit, liberty

SLEWS = list(fit.GRID_SLEWS)
LOADS = [0.15, 0.36, 0.87, 2.1, 5.0, 12.0]
TABLE = {"form": "saturating", "values": [3.0, 4.0, 0.1, 0.3, 0.5], "worst_fit_ratio": 0.2}
ENERGY = {"form": "short", "knees": [40.0, 10.0], "values": [0.3, 0.002, -0.0004, 0.0008], "worst_fit_ratio": 0.2}
TEMPLATE = re.compile(r"\((delay_template_(\d+)x(\d+))\) \{\n\s*"
                      r"index_1 \(\"([^\"]*)\"\);\n\s*index_2 \(\"([^\"]*)\"\);")


def arc(pin, side="-", kept=True, slews=SLEWS, loads=LOADS):
    return {"cell": "NOR2xp33_ASAP7_75t_R", "pin": pin, "side": side, "when": "", "label": side,
            "sense": "negative_unate", "capacitance_ff": {"rise": 0.62, "fall": 0.61},
            "tables": {key: dict(TABLE) for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")},
            "energy": {key: dict(ENERGY) for key in ("energy_rise", "energy_fall")},
            "grid": {"slews": list(slews), "loads": list(loads)}, "grid_problem": None,
            "kept": kept, "reason": None if kept else "model misses"}


def document(*arcs, flavour="R"):
    return {"cell": "NOR2xp33_ASAP7_75t_R", "flavour": flavour, "corner": "tt", "vdd": 0.7, "temp": 25.0,
            "function": "!(A + B)", "inputs": ["A", "B"], "area": 0.05832, "tau_ps": 1.79,
            "driver_shape": [[-0.48, 0.0], [0.0, 0.5], [0.52, 1.0]], "max_capacitance_ff": LOADS[-1],
            "axes": {"slew_floor_ps": SLEWS[0], "slew_top_ps": SLEWS[-1], "load_start_ff": LOADS[0],
                     "load_top_ff": LOADS[-1]},
            "header_source": "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz", "arcs": list(arcs),
            "leakage": [{"when": when, "leakage_nw": value} for when, value in
                        (("!A & !B", 0.02), ("!A & B", 0.03), ("A & !B", 0.03), ("A & B", 0.04))],
            "cell_leakage_nw": 0.03,
            "input_power": [{"pin": "A", "side": "B=1", "when": "B", "held": 0, "load_ff": 0.15,
                             "slews": SLEWS[:4], "energy_rise": [-0.05, -0.05, -0.04, -0.04],
                             "energy_fall": [0.06, 0.06, 0.05, 0.05]}]}


def templates(text):
    return [(name, int(rows), int(columns), index_1.split(","), index_2.split(","))
            for name, rows, columns, index_1, index_2 in TEMPLATE.findall(text)]


def write_documents(folder, documents):
    cell_files, model_files = [], []
    for number, item in enumerate(documents):
        model = folder / f"model{number}.json"
        model.write_text(json.dumps(item))
        model_files.append(model)
        cell_files.append(liberty.write_cell(model, folder / "cells", "charge/max"))
    return cell_files, model_files


# cell text

def test_template_matches_own_indices():
    text = liberty.cell_text(document(arc("A"), arc("B", slews=SLEWS[:5], loads=LOADS[:4])), "charge/max")
    found = templates(text)
    assert len(found) == 8
    for name, rows, columns, index_1, index_2 in found:
        assert name == liberty.template_name(len(index_1), len(index_2))
        assert (rows, columns) == (len(index_1), len(index_2))
    assert {name for name, *_ in found} == {liberty.template_name(len(SLEWS), 6), "delay_template_5x4"}


def test_merge_writes_one_template_per_size(tmp_path):
    documents = [document(arc("A"), arc("B", slews=SLEWS[:5], loads=LOADS[:4])), document(arc("A"), arc("B"))]
    documents[1]["cell"] = "NAND3xp33_ASAP7_75t_R"
    cell_files, model_files = write_documents(tmp_path, documents)
    text = liberty.merge(cell_files, model_files, tmp_path / "merged.lib").read_text()
    header = text[:text.index("  cell (")]
    found = re.findall(r"lu_table_template \((delay_template_(\d+)x(\d+))\) \{.*?index_1 \(\"([^\"]*)\"\);"
                       r"\s*index_2 \(\"([^\"]*)\"\);", header, re.S)
    assert sorted(name for name, *_ in found) == sorted(["delay_template_5x4", liberty.template_name(len(SLEWS), 6)])
    for name, rows, columns, index_1, index_2 in found:
        assert (len(index_1.split(",")), len(index_2.split(","))) == (int(rows), int(columns))


def test_merge_writes_the_power_templates_of_every_size(tmp_path):
    documents = [document(arc("A"), arc("B", slews=SLEWS[:5], loads=LOADS[:4]))]
    cell_files, model_files = write_documents(tmp_path, documents)
    text = liberty.merge(cell_files, model_files, tmp_path / "merged.lib").read_text()
    header = text[:text.index("  cell (")]
    found = re.findall(r"power_lut_template \((\w+)\)", header)
    assert sorted(found) == sorted(["power_template_5x4", liberty.template_name(len(SLEWS), 6, "power"),
                                    liberty.passive_template_name(4)])
    body = text[text.index("  cell ("):]
    assert body.count("internal_power ()") == 3 and body.count("leakage_power ()") == 4
    assert "cell_leakage_power : 30;" in body


def test_input_power_tables_of_other_slews_fail_the_merge(tmp_path):
    documents = [document(arc("A"), arc("B")), document(arc("A"), arc("B"))]
    documents[1]["cell"] = "NAND3xp33_ASAP7_75t_R"
    documents[1]["input_power"][0]["slews"] = SLEWS[1:5]
    cell_files, model_files = write_documents(tmp_path, documents)
    with pytest.raises(liberty.LibertyError, match="other slews"):
        liberty.merge(cell_files, model_files, tmp_path / "merged.lib")


# kept arcs

def test_pin_with_missing_state_is_dropped():
    item = document(arc("A", "B=0"), arc("A", "B=1", kept=False), arc("B", "A=0"))
    assert [(record["pin"], record["side"]) for record in liberty.kept_arcs(item)] == [("B", "A=0")]
    assert 'related_pin : "A"' not in liberty.cell_text(item, "charge/max")


def test_no_kept_arc_fails():
    with pytest.raises(liberty.LibertyError, match="no arc is kept"):
        liberty.cell_text(document(arc("A", kept=False), arc("B", kept=False)), "charge/max")


def _state(side, sense, delay, slew):
    item = arc("A", side, loads=[0.5, 1.0, 2.0, 4.0])
    item["sense"] = sense
    item["when"] = side.replace("=1", "").replace("B=0", "!B")
    for edge in ("rise", "fall"):
        item["tables"][f"delay_{edge}"] = {"form": "saturating", "values": delay, "worst_fit_ratio": 0.1}
        item["tables"][f"slew_{edge}"] = {"form": "saturating", "values": slew, "worst_fit_ratio": 0.1}
    return item


def _groups(text):
    return re.findall(r"timing \(\) \{(.*?)\n      \}", text, re.S)


def _values(group, table):
    block = re.search(table + r" \(.*?values \((.*?)\);", group, re.S).group(1)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]


def _crossing_pair(second_slew):
    # delays 3 + 4 C and 6 + 2 C cross at 1.5 fF
    return (_state("B=0", "positive_unate", [3.0, 4.0, 1e-9, 1e-9, 1.0], [30.0, 1.0, 1e-9, 1e-9, 1.0]),
            _state("B=1", "negative_unate", [6.0, 2.0, 1e-9, 1e-9, 1.0], [second_slew, 1.0, 1e-9, 1e-9, 1.0]))


def test_group_without_when_takes_the_slowest_state_in_both_orders():
    # the output slews differ by 0.2 ps, a tenth of the limit, so the group stands and the source state shows
    steep, flat = _crossing_pair(30.2)
    for order in ((steep, flat), (flat, steep)):
        text = liberty.cell_text(document(*order, arc("B", "A=0")), "charge/max")
        groups = [group for group in _groups(text) if 'related_pin : "A"' in group]
        assert len(groups) == 3
        plain = [group for group in groups if "when" not in group][0]
        assert "non_unate" in plain
        delays = _values(plain, "cell_rise")
        slews = _values(plain, "rise_transition")
        for row_delay, row_slew in zip(delays, slews):
            for load, delay, slew in zip([0.5, 1.0, 2.0, 4.0], row_delay, row_slew):
                expected_delay = max(3 + 4 * load, 6 + 2 * load)
                expected_slew = 30 + load if 3 + 4 * load > 6 + 2 * load else 30.2 + load
                assert delay == pytest.approx(expected_delay, rel=1e-3)
                assert slew == pytest.approx(expected_slew, rel=1e-3)
        senses = sorted(re.search(r"timing_sense : (\w+)", group).group(1) for group in groups if "when" in group)
        assert senses == ["negative_unate", "positive_unate"]


def test_states_whose_slews_step_at_a_crossover_get_only_their_when_groups():
    # slews of 31.5 and 61.5 ps at the crossover
    steep, flat = _crossing_pair(60.0)
    for order in ((steep, flat), (flat, steep)):
        text = liberty.cell_text(document(*order, arc("B", "A=0")), "charge/max")
        groups = [group for group in _groups(text) if 'related_pin : "A"' in group]
        assert len(groups) == 2 and all("when" in group for group in groups)
        power = re.findall(r"internal_power \(\) \{(.*?)\n      \}", text, re.S)
        assert len([group for group in power if 'related_pin : "A"' in group and "when" in group]) == 2
        assert len([group for group in power if 'related_pin : "A"' in group]) == 2


def test_side_states_on_other_grids_fail():
    first = _state("B=0", "positive_unate", [3.0, 4.0, 0.1, 0.1, 1.0], [30.0, 1.0, 0.1, 0.1, 1.0])
    second = _state("B=1", "negative_unate", [6.0, 2.0, 0.1, 0.1, 1.0], [60.0, 1.0, 0.1, 0.1, 1.0])
    second["grid"]["loads"] = [0.5, 1.0, 2.0, 5.0]
    with pytest.raises(liberty.LibertyError, match="one grid"):
        liberty.cell_text(document(first, second, arc("B", "A=0")), "charge/max")


def test_merge_refuses_two_flavours(tmp_path):
    second = document(arc("A"), arc("B"), flavour="L")
    second["cell"] = "NOR2xp33_ASAP7_75t_L"
    cell_files, model_files = write_documents(tmp_path, [document(arc("A"), arc("B")), second])
    with pytest.raises(liberty.LibertyError, match="flavour"):
        liberty.merge(cell_files, model_files, tmp_path / "merged.lib")


def test_written_capacitance_follows_the_candidate():
    item = arc("A")
    for key in item["tables"]:
        item["tables"][key] = {"form": "saturating", "values": [3.0, 4.0, 0.1, 0.0, 0.5], "worst_fit_ratio": 0.1}
    item["gate"] = {"rise": {"slope_ps": 2.0, "chain_input_slew_ps": 10.0},
                    "fall": {"slope_ps": 1.6, "chain_input_slew_ps": 10.0}}
    other = json.loads(json.dumps(item))
    other["pin"] = "B"
    text = liberty.cell_text(document(item, other), "effective/max")
    assert "rise_capacitance : 0.50000;" in text and "fall_capacitance : 0.40000;" in text
    assert "capacitance : 0.45000;" in text
    text = liberty.cell_text(document(item, other), "charge/max")
    assert "rise_capacitance : 0.62000;" in text and "fall_capacitance : 0.61000;" in text


def test_pin_without_an_effective_load_fails():
    item = arc("A")
    with pytest.raises(liberty.LibertyError, match="pin A"):
        liberty.cell_text(document(item, arc("B")), "effective/max")


# max_capacitance, default_max_transition and the load start

def _output_pin(text):
    return text[text.index("    pin (Y) {"):]


@pytest.mark.parametrize("limit, written", [(12.0, "12"), (7.8312, "7.8312")])
def test_max_capacitance_is_written_on_the_output_pin(limit, written):
    item = document(arc("A", loads=LOADS[:5] + [limit]), arc("B", loads=LOADS[:5] + [limit]))
    item["max_capacitance_ff"] = limit
    text = liberty.cell_text(item, "charge/max")
    assert text.count("max_capacitance :") == 1
    assert f"      max_capacitance : {written};\n" in _output_pin(text)


@pytest.mark.parametrize("top", [960.0, 480.0])
def test_default_max_transition_is_the_slew_axis_top(tmp_path, top):
    documents = [document(arc("A"), arc("B")), document(arc("A"), arc("B"))]
    documents[1]["cell"] = "NAND3xp33_ASAP7_75t_R"
    for item in documents:
        item["axes"]["slew_top_ps"] = top
    cell_files, model_files = write_documents(tmp_path, documents)
    text = liberty.merge(cell_files, model_files, tmp_path / "merged.lib").read_text()
    header = text[:text.index("  cell (")]
    assert re.findall(r"default_max_transition : ([^;]*);", text) == [f"{top:g}"]
    assert "default_max_transition" in header


@pytest.mark.parametrize("tops", [(960.0, 959.99), (959.99, 960.0)])
def test_a_merge_of_two_slew_tops_fails_in_both_orders(tmp_path, tops):
    documents = [document(arc("A"), arc("B")), document(arc("A"), arc("B"))]
    documents[1]["cell"] = "NAND3xp33_ASAP7_75t_R"
    for item, top in zip(documents, tops):
        item["axes"]["slew_top_ps"] = top
    cell_files, model_files = write_documents(tmp_path, documents)
    with pytest.raises(liberty.LibertyError, match=r"one slew axis top, not 959.99 ps \(\w+\), 960 ps"):
        liberty.merge(cell_files, model_files, tmp_path / "merged.lib")


def _without(item, name):
    if "." in name:
        del item["axes"][name.split(".")[1]]
    else:
        del item[name]
    return item


@pytest.mark.parametrize("name", ["max_capacitance_ff", "axes", "axes.load_start_ff"])
def test_a_missing_field_fails_the_cell_and_names_it(name):
    item = _without(document(arc("A"), arc("B")), name)
    with pytest.raises(liberty.LibertyError, match=f"NOR2xp33_ASAP7_75t_R: the model holds no {name}$") as found:
        liberty.cell_text(item, "charge/max")
    assert not isinstance(found.value, liberty.LeftOut)


def test_a_missing_slew_top_fails_the_merge_and_names_the_cell(tmp_path):
    documents = [document(arc("A"), arc("B")), _without(document(arc("A"), arc("B")), "axes.slew_top_ps")]
    documents[1]["cell"] = "NAND3xp33_ASAP7_75t_R"
    cell_files, model_files = write_documents(tmp_path, documents)
    with pytest.raises(liberty.LibertyError, match="NAND3xp33_ASAP7_75t_R: the model holds no axes.slew_top_ps"):
        liberty.merge(cell_files, model_files, tmp_path / "merged.lib")


@pytest.mark.parametrize("value", ["12", 0.0, -12.0, float("nan"), True, [12.0]])
def test_a_garbled_max_capacitance_fails(value):
    item = document(arc("A"), arc("B"))
    item["max_capacitance_ff"] = value
    with pytest.raises(liberty.LibertyError, match="max_capacitance_ff is .*, not a positive number"):
        liberty.cell_text(item, "charge/max")


def _pin_capacitance(rise, fall):
    item = document(arc("A"), arc("B"))
    for record in item["arcs"]:
        record["capacitance_ff"] = {"rise": rise, "fall": fall}
    return item


@pytest.mark.parametrize("rise, fall, name, figure", [(0.14999, 0.2, "rise_capacitance", "0.14999"),
                                                      (0.2, 0.14999, "fall_capacitance", "0.14999"),
                                                      (0.14999, 0.15, "capacitance", "0.14999")])
def test_a_pin_capacitance_just_under_the_load_start_leaves_the_cell_out(tmp_path, rise, fall, name, figure):
    # the load start is 0.15 fF, and the mean of 0.14999 and 0.15 is held as 0.1499949... and written as 0.14999
    item = _pin_capacitance(rise, fall)
    other = document(arc("A"), arc("B"))
    other["cell"] = "NAND3xp33_ASAP7_75t_R"
    models = []
    for number, entry in enumerate((item, other)):
        models.append(tmp_path / f"model{number}.json")
        models[-1].write_text(json.dumps(entry))
    stale = tmp_path / "out" / "cells" / "NOR2xp33_ASAP7_75t_R.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("earlier")
    lines = []
    written = liberty.write_libraries(models, "tt", "charge/max", tmp_path / "out", log=lines.append)
    assert lines[0].startswith(f"NOR2xp33_ASAP7_75t_R left out at tt: pin A {name} {figure} fF lies under "
                               f"the load start 0.15 fF")
    assert len(lines) == 1 and not stale.exists()
    text = written["R"].read_text()
    assert "cell (NAND3xp33_ASAP7_75t_R)" in text and "cell (NOR2xp33_ASAP7_75t_R)" not in text
    with pytest.raises(liberty.LeftOut, match=f"pin A {name} {figure} fF lies under the load start 0.15 fF"):
        liberty.cell_text(item, "charge/max")


def test_a_pin_capacitance_just_over_the_load_start_is_written(tmp_path):
    item = _pin_capacitance(0.15001, 0.15001)
    model = tmp_path / "model.json"
    model.write_text(json.dumps(item))
    lines = []
    written = liberty.write_libraries([model], "tt", "charge/max", tmp_path / "out", log=lines.append)
    assert not lines
    text = written["R"].read_text()
    assert "rise_capacitance : 0.15001;" in text and "fall_capacitance : 0.15001;" in text
    assert "capacitance : 0.15001;" in text


def test_axes_that_are_no_table_fail():
    item = document(arc("A"), arc("B"))
    item["axes"] = [0.15, 12.0]
    with pytest.raises(liberty.LibertyError, match="NOR2xp33_ASAP7_75t_R: axes is not a table of axis ends"):
        liberty.cell_text(item, "charge/max")
