import csv
import json
import math
from pathlib import Path

import numpy
import pytest

from arc_effort import report

ROOT = Path(__file__).resolve().parents[1]
KEYS = ("corner", "flavour", "cell", "pin", "side", "edge")
TEXT = ("sense", "delay_form", "slew_form", "slowest_flavour", "fastest_flavour", "kept", "reason")


def compare_rows(committed, built, keys, share=0.01, floor=0.05, text=()):
    """Rows of a committed report that differ from the built one by more than the share or the floor."""
    index = {tuple(row[key] for key in keys): row for row in built}
    problems = [] if len(committed) == len(built) else [f"{len(committed)} committed rows, {len(built)} built"]
    for row in committed:
        key = tuple(row[name] for name in keys)
        other = index.get(key)
        if other is None:
            problems.append(f"{key} is not built")
            continue
        for name, value in row.items():
            if name in keys:
                continue
            try:
                if name in text:
                    raise ValueError(name)
                first, second = float(value), float(other[name])
            except ValueError:
                if value != other[name]:
                    problems.append(f"{key} {name}: {value!r} against {other[name]!r}")
                continue
            if math.isnan(first) and math.isnan(second):
                continue
            if not abs(first - second) <= max(share * abs(second), floor):
                problems.append(f"{key} {name}: {first} against {second}")
    return problems


def compare(committed, built):
    """Rows of the committed parameter file that differ from the built one."""
    return compare_rows(committed, built, KEYS, floor=1e-3, text=TEXT)


def built_cells(rows):
    return {row["cell"] for row in rows}


@pytest.mark.parametrize("corner", report.CORNERS)
def test_committed_parameter_file_equals_the_built_one(corner):
    # a sample build holds some cells of one flavour, so only its rows are compared, and the slowest and
    # fastest flavour and pair, which need every flavour and corner, are left to the full build
    built = report.read_parameters(ROOT / "build" / "reports" / f"parameters_{corner}.csv")
    committed = [row for row in report.read_parameters(ROOT / "reports" / f"parameters_{corner}.csv")
                 if row["cell"] in built_cells(built)]
    across = ("slowest_flavour", "fastest_flavour", "slowest_pair", "fastest_pair")
    trimmed = [[{key: value for key, value in row.items() if key not in across} for row in rows]
               for rows in (committed, built)]
    assert compare(*trimmed) == []


def _rows():
    row = {name: "1.0" for name in report.PARAMETER_COLUMNS}
    row.update(corner="tt", flavour="R", cell="INVx1_ASAP7_75t_R", pin="A", side="-", edge="rise", sense="negative_unate",
               delay_form="split", slew_form="split", slowest_flavour="R", fastest_flavour="SL", kept="yes", reason="")
    return row


def test_compare_finds_a_number_just_past_one_percent():
    built = [_rows()]
    committed = [dict(_rows(), g="1.0101")]
    assert compare(committed, built) and not compare([dict(_rows(), g="1.0099")], built)


def test_compare_finds_missing_rows_and_changed_words():
    built = [_rows(), dict(_rows(), edge="fall")]
    assert compare([_rows()], built)
    assert compare([_rows(), dict(_rows(), edge="fall", kept="no")], built)


# chain reports and the capacitance choice

def read_rows(path):
    assert path.is_file(), f"{path} is missing; run make first"
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("name, keys", [("chains_tt.csv", ("chain", "edge")),
                                        ("chain_stages_tt.csv", ("chain", "edge", "stage"))])
def test_committed_chain_report_equals_the_built_one(name, keys):
    committed = read_rows(ROOT / "reports" / name)
    built = read_rows(ROOT / "build" / "reports" / name)
    assert compare_rows(committed, built, keys) == []


def test_compare_rows_finds_a_delay_just_past_one_percent_and_a_changed_word():
    built = [{"chain": "a", "edge": "rise", "ngspice_ps": "100.0", "refused": ""}]
    assert compare_rows([dict(built[0], ngspice_ps="100.99")], built, ("chain", "edge")) == []
    assert compare_rows([dict(built[0], ngspice_ps="101.01")], built, ("chain", "edge"))
    assert compare_rows([dict(built[0], refused="stage 2 slew")], built, ("chain", "edge"))
    assert compare_rows([dict(built[0], edge="fall")], built, ("chain", "edge"))


@pytest.mark.parametrize("corner", report.CORNERS)
def test_committed_capacitance_choice_follows_its_rule_and_the_build(corner):
    # a sample build makes no choice of its own and writes with the committed one
    from arc_effort import capacitance
    committed = json.loads((ROOT / "reports" / f"capacitance_{corner}.json").read_text())
    assert capacitance.choose(committed["candidates"])[0] == committed["chosen"]
    fresh = ROOT / "build" / "reports" / f"capacitance_{corner}.json"
    if fresh.is_file():
        built = json.loads(fresh.read_text())
        assert committed["chosen"] == built["chosen"]
        for candidate, values in built["candidates"].items():
            for key, value in values.items():
                assert committed["candidates"][candidate][key] == pytest.approx(value, abs=0.05)


@pytest.mark.parametrize("corner", report.CORNERS)
def test_committed_correction_follows_its_rule_and_the_build(corner):
    from arc_effort import correction
    committed = json.loads((report.shipped_root() / corner / "correction.json").read_text())
    assert correction.choose_pair(committed["tuning"]) == f"{committed['pin_model']}/{committed['chosen']}"
    fresh = ROOT / "build" / "model" / corner / "correction.json"
    if fresh.is_file():
        built = json.loads(fresh.read_text())
        assert (committed["chosen"], committed["pin_model"]) == (built["chosen"], built["pin_model"])
        for form, values in built["forms"].items():
            for flavour, constant in values["constants"].items():
                assert committed["forms"][form]["constants"][flavour] == pytest.approx(constant, rel=0.01,
                                                                                        abs=1e-5)


# shipped models and ranges against the fresh sample

def compare_models(committed, built, share=0.01, floor_ps=0.5, floor_fj=0.005):
    """Differences of a committed model from a fresh one: the arcs kept, their grids, the delay, slew and energy
    tables on those grids, the leakage of every vector, the pin charges and the logical-effort terms."""
    from arc_effort import fit, power
    problems = []
    name = built["cell"]
    arcs = {(record["pin"], record["label"]): record for record in committed["arcs"]}
    if len(arcs) != len(built["arcs"]):
        problems.append(f"{name}: {len(arcs)} committed arcs, {len(built['arcs'])} built")
    for record in built["arcs"]:
        other = arcs.get((record["pin"], record["label"]))
        label = f"{name} {record['pin']} {record['side']}"
        if other is None:
            problems.append(f"{label} is not committed")
            continue
        if other["kept"] != record["kept"] or other.get("grid") != record.get("grid"):
            problems.append(f"{label}: kept or grid differ")
            continue
        for edge in ("rise", "fall"):
            for key, value in (("capacitance", record["capacitance_ff"][edge]), ("g", record["gate"][edge]["g"]),
                               ("p", record["gate"][edge]["p"])):
                found = other["capacitance_ff"][edge] if key == "capacitance" else other["gate"][edge][key]
                if abs(found - value) > share * abs(value):
                    problems.append(f"{label} {key} {edge}: {found} against {value}")
        if record.get("grid"):
            axes = ([[value] for value in record["grid"]["slews"]], [record["grid"]["loads"]])
            mine, theirs = fit.table_models(record), fit.table_models(other)
            for key in mine:
                difference = abs(theirs[key](*axes) - mine[key](*axes))
                if (difference > numpy.maximum(share * abs(mine[key](*axes)), floor_ps)).any():
                    problems.append(f"{label} {key}: tables differ by up to {difference.max():.3g} ps")
            mine, theirs = power.energy_models(record), power.energy_models(other)
            for key in mine:
                difference = abs(theirs[key](*axes) - mine[key](*axes))
                if (difference > numpy.maximum(share * abs(mine[key](*axes)), floor_fj)).any():
                    problems.append(f"{label} {key}: tables differ by up to {difference.max():.3g} fJ")
    leakage = {item["when"]: item["leakage_nw"] for item in committed.get("leakage", [])}
    for item in built["leakage"]:
        found = leakage.get(item["when"])
        if found is None or abs(found - item["leakage_nw"]) > share * item["leakage_nw"]:
            problems.append(f"{name} leakage at {item['when']}: {found} nW against {item['leakage_nw']} nW")
    return problems


def fresh_models(corner):
    paths = sorted((ROOT / "build" / "model" / corner).glob("*/*.json"))
    assert paths, f"no fresh model at {corner}; run make check first"
    return paths


@pytest.mark.parametrize("corner", report.CORNERS)
def test_fresh_sample_models_equal_the_shipped_ones(corner):
    problems = []
    for path in fresh_models(corner):
        built = report.published(json.loads(path.read_text()))
        committed = json.loads(report.shipped_model_path(corner, built["cell"]).read_text())
        problems += compare_models(committed, built)
    assert problems == []


def compare_ranges(committed, built, share=0.01):
    """Differences of fresh ranges from the committed ones, each naming the flavour and corner: the frozen keys
    exactly, the measured ends of every fresh arc within the share, every fresh cell's cut and refusal, and the
    arcs that set the frozen ends."""
    from arc_effort import ranges
    label = f"{committed.get('flavour', built.get('flavour'))} at {committed.get('corner', built.get('corner'))}"
    problems = [f"{label}: {key} {committed.get(key)!r} committed, {built.get(key)!r} built" for key in ranges.FROZEN
                if key not in committed or key not in built or committed[key] != built[key]]
    garbled = [f"{label}: the {name} file holds no {key}" for name, document in (("committed", committed),
                                                                                  ("built", built))
               for key in ("arcs", "cells") if not isinstance(document.get(key), dict)]
    if garbled:
        return problems + garbled

    # the arcs that set the frozen ends are measured by every range pass
    for key in ("slew_floor", "slew_top", "load_floor"):
        end = committed.get(key)
        arc = end.get("arc") if isinstance(end, dict) else None
        if arc not in built["arcs"]:
            problems.append(f"{label}: {arc}, which sets {key}, is not in the built file")

    for identity, values in built["arcs"].items():
        other = committed["arcs"].get(identity)
        if other is None:
            problems.append(f"{label}: {identity} is not committed")
            continue
        for key in ("fastest_slew_ps", "slowest_slew_ps", "pin_capacitance_ff"):
            try:
                first, second = float(other[key]), float(values[key])
            except (KeyError, TypeError, ValueError):
                problems.append(f"{label}: {identity} {key} {other.get(key)!r} committed, {values.get(key)!r} built")
                continue
            if not abs(first - second) <= share * abs(first):
                problems.append(f"{label}: {identity} {key} {first} committed, {second} built")

    for name, entry in built["cells"].items():
        other = committed["cells"].get(name)
        if other is None:
            problems.append(f"{label}: {name} is not committed")
            continue
        # a refusal's text carries its figures, which the measured ends above hold
        for key, same in (("max_capacitance_ff", lambda one, two: one == two),
                          ("refused", lambda one, two: bool(one) == bool(two))):
            if key not in other or key not in entry or not same(other[key], entry[key]):
                problems.append(f"{label}: {name} {key} {other.get(key)!r} committed, {entry.get(key)!r} built")
    return problems


@pytest.mark.parametrize("corner", report.CORNERS)
def test_fresh_ranges_equal_the_committed_ones(corner):
    paths = sorted((ROOT / "build" / "model" / corner).glob("ranges_*.json"))
    assert paths, f"no fresh range pass at {corner}; run make check first"
    problems = []
    for path in paths:
        problems += compare_ranges(json.loads((report.shipped_root() / corner / path.name).read_text()),
                                   json.loads(path.read_text()))
    assert problems == []


RANGES = {"flavour": "L", "corner": "ff", "vdd": 0.77, "temp": 0.0, "load_floor_ff": 0.188401, "load_top_ff": 12.0,
          "slews": [2.4, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0],
          "load_floor": {"smallest_ff": 0.3768025974025974, "arc": "NOR2xp33_ASAP7_75t_L/A/B0"},
          "slew_floor": {"fastest_ps": 2.46753, "arc": "INVx1_ASAP7_75t_L/A/none", "input_ps": 2.5,
                         "load_ff": 0.1884012987012987, "rounds": 3},
          "slew_top": {"slowest_ps": 232.99499999999998, "arc": "NOR2xp33_ASAP7_75t_L/B/A0", "input_ps": 320.0},
          "arcs": {"INVx1_ASAP7_75t_L/A/none": {"fastest_slew_ps": 2.5, "slowest_slew_ps": 150.0,
                                                "pin_capacitance_ff": 0.5},
                   "NOR2xp33_ASAP7_75t_L/A/B0": {"fastest_slew_ps": 4.0, "slowest_slew_ps": 200.0,
                                                 "pin_capacitance_ff": 0.4},
                   "NOR2xp33_ASAP7_75t_L/B/A0": {"fastest_slew_ps": 4.5, "slowest_slew_ps": 233.0,
                                                 "pin_capacitance_ff": 0.45}},
          "cells": {"INVx1_ASAP7_75t_L": {"refused": None, "max_capacitance_ff": 12.0},
                    "NOR2xp33_ASAP7_75t_L": {"refused": None, "max_capacitance_ff": 12.0}},
          "runs": 30}


def test_ranges_that_differ_fail_and_name_the_flavour_and_corner():
    inverter, nor = sorted(RANGES["cells"])

    def fresh(change=lambda document: None, committed=False):
        document = json.loads(json.dumps(RANGES))
        change(document)
        return compare_ranges(document, RANGES) if committed else compare_ranges(RANGES, document)

    def end(arc, **values):
        return lambda document: document["arcs"][arc].update(values)

    assert fresh() == []
    assert fresh(lambda document: document.update(runs=31)) == []

    # measured ends within 1% of the committed ones, either way
    for key, committed in (("fastest_slew_ps", 2.5), ("slowest_slew_ps", 150.0), ("pin_capacitance_ff", 0.5)):
        assert fresh(end(f"{inverter}/A/none", **{key: committed * 1.0099})) == []
        assert fresh(end(f"{inverter}/A/none", **{key: committed * 0.9901})) == []
        for value in (committed * 1.0101, committed * 0.9899, float("nan"), None):
            found = fresh(end(f"{inverter}/A/none", **{key: value}))
            assert len(found) == 1 and found[0].startswith("L at ff: ") and key in found[0]
    assert fresh(lambda document: document["arcs"][f"{inverter}/A/none"].pop("slowest_slew_ps"))

    # a sample build holds fewer arcs and cells than the committed file, never one the file lacks
    def more(document):
        document["arcs"][f"{inverter}/B/none"] = RANGES["arcs"][f"{inverter}/A/none"]
        document["cells"]["BUFx2_ASAP7_75t_L"] = RANGES["cells"][inverter]

    assert fresh(more, committed=True) == []
    assert fresh(lambda document: document["arcs"].update({f"{inverter}/B/none": RANGES["arcs"][f"{inverter}/A/none"]}))
    assert fresh(lambda document: document["cells"].update(BUFx2_ASAP7_75t_L=RANGES["cells"][inverter]))

    # every arc that sets a frozen end
    for key in ("slew_floor", "slew_top", "load_floor"):
        found = fresh(lambda document: document["arcs"].pop(RANGES[key]["arc"]))
        assert found and key in found[0] and found[0].startswith("L at ff: ")

    # frozen keys exactly as stored
    for key, value in (("slews", [2.4, 10.0, 20.0, 40.0, 80.0, 160.0, 480.0]), ("load_floor_ff", 0.1884011),
                       ("load_top_ff", 12.000001), ("vdd", 0.7), ("corner", "ss"),
                       ("slew_floor", dict(RANGES["slew_floor"], input_ps=2.4))):
        found = fresh(lambda document: document.update({key: value}))
        assert found and key in found[0] and found[0].startswith("L at ff: ")
    assert fresh(lambda document: document.pop("slew_top"))

    # cuts and refusals exactly
    assert fresh(lambda document: document["cells"][nor].update(max_capacitance_ff=11.99))
    assert fresh(lambda document: document["cells"][nor].update(refused="pin capacitance 0.18 fF lies under the "
                                                                         "load start 0.188401 fF"))

    # garbled files
    for key in ("arcs", "cells"):
        assert fresh(lambda document: document.pop(key))[0].startswith("L at ff: ")
        assert fresh(lambda document: document.pop(key), committed=True)[0].startswith("L at ff: ")
    assert fresh(lambda document: document.update(arcs=[]))


def _model(scale=1.0, kept=True, energy=1.0, leakage=1.0):
    table = {"form": "saturating", "values": [3.0 * scale, 4.0, 0.1, 0.0, 0.5], "worst_fit_ratio": 0.1}
    energy_table = {"form": "short", "knees": [40.0, 10.0], "values": [0.4 * energy, 0.0, 0.0, 0.0],
                    "worst_fit_ratio": 0.1}
    record = {"pin": "A", "label": "none", "side": "-", "kept": kept,
              "grid": {"slews": [5.0, 40.0], "loads": [0.2, 4.0]}, "capacitance_ff": {"rise": 0.6, "fall": 0.6},
              "gate": {edge: {"g": 1.0, "p": 2.5} for edge in ("rise", "fall")},
              "tables": {key: dict(table) for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")},
              "energy": {key: dict(energy_table) for key in ("energy_rise", "energy_fall")}}
    return {"cell": "INVx1_ASAP7_75t_R", "arcs": [record],
            "leakage": [{"when": "!A", "leakage_nw": 0.03 * leakage}, {"when": "A", "leakage_nw": 0.04}]}


def test_a_sample_model_that_differs_from_its_committed_copy_fails():
    assert compare_models(_model(), _model()) == []
    assert compare_models(_model(1.1), _model()) == []
    assert compare_models(_model(1.2), _model())
    assert compare_models(_model(kept=False), _model())


def test_a_sample_energy_or_leakage_just_past_one_percent_fails():
    # 0.4 fJ moved by 1% is 0.004 fJ, under the 0.005 fJ floor; 2% is past it
    assert compare_models(_model(energy=1.01), _model()) == []
    assert "energy_rise" in compare_models(_model(energy=1.02), _model())[0]
    assert compare_models(_model(leakage=1.009), _model()) == []
    assert "leakage at !A" in compare_models(_model(leakage=1.011), _model())[0]


def test_a_published_model_writes_the_same_liberty_and_holds_no_measurement():
    from arc_effort import liberty
    from arc_effort.cli import written_choice
    for path in fresh_models("tt"):
        document = json.loads(path.read_text())
        shipped = report.published(document)
        candidate = written_choice(ROOT / "build", "tt")

        def text(found):
            # a cell left out is left out for the same reason from either
            try:
                return liberty.cell_text(found, candidate)
            except liberty.LeftOut as error:
                return f"left out: {error.reason}"

        assert text(shipped) == text(document)
        for record in shipped["arcs"]:
            assert "fit_points" not in record
            # a delay or slew table keeps its signed excess over ngspice, an energy table its ratio only
            for point in record["unseen_points"]:
                for key, value in point.items():
                    if isinstance(value, dict):
                        assert set(value) == ({"ratio"} if key.startswith("energy") else {"ratio", "excess_ps"})
            assert all(set(entry) == {"h", "ratio"} for edge in ("rise", "fall")
                       for entry in record["gate"][edge]["held_out"])


def test_publish_removes_the_liberty_of_a_cell_left_out_of_the_build(tmp_path, monkeypatch):
    from arc_effort import cli
    name = "XOR2xp5_ASAP7_75t_R"
    build, root = tmp_path / "build", tmp_path / "repository"
    monkeypatch.setattr(report, "ROOT", root)
    monkeypatch.setattr(report, "shipped_root", lambda: root / "models")
    monkeypatch.setattr(cli, "all_cells", lambda: [name])
    monkeypatch.setattr(cli, "all_models", lambda: [name])
    model = report.model_path(build, "ss", name)
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"cell": name, "corner": "ss", "arcs": []}))
    for file, text in (("ranges_R.json", '{"arcs": {}, "cells": {}}'), ("correction.json", "{}"), ("loads.json", "{}")):
        (build / "model" / "ss" / file).write_text(text)
    earlier = root / "liberty" / "ss" / f"{name}.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("library (earlier) {}\n")
    assert cli.main(["--build", str(build), "publish", "--corner", "ss"]) == 0
    assert not earlier.exists()
    assert (root / "models" / "ss" / f"{name}.json").is_file()
    cell_file = build / "liberty" / "ss" / "cells" / f"{name}.lib"
    cell_file.parent.mkdir(parents=True)
    cell_file.write_text("library (fresh) {}\n")
    assert cli.main(["--build", str(build), "publish", "--corner", "ss"]) == 0
    assert earlier.read_text() == "library (fresh) {}\n"
