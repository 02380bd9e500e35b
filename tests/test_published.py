import csv
import json
import math
from pathlib import Path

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


def test_committed_parameter_file_equals_the_built_one():
    committed = report.read_parameters(ROOT / "reports" / "parameters_tt.csv")
    built = report.read_parameters(ROOT / "build" / "reports" / "parameters_tt.csv")
    assert compare(committed, built) == []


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


def test_committed_capacitance_choice_equals_the_built_one():
    committed = json.loads((ROOT / "reports" / "capacitance_tt.json").read_text())
    built = json.loads((ROOT / "build" / "reports" / "capacitance_tt.json").read_text())
    assert committed["chosen"] == built["chosen"]
    for candidate, values in built["candidates"].items():
        for key, value in values.items():
            assert committed["candidates"][candidate][key] == pytest.approx(value, abs=0.05)


def test_committed_correction_equals_the_built_one():
    committed = json.loads((ROOT / "reports" / "correction_tt.json").read_text())
    built = json.loads((ROOT / "build" / "model" / "tt" / "correction.json").read_text())
    assert committed["chosen"] == built["chosen"]
    for form, values in built["forms"].items():
        for flavour, constant in values["constants"].items():
            assert committed["forms"][form]["constants"][flavour] == pytest.approx(constant, rel=0.01, abs=1e-5)
