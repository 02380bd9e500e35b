import math
from pathlib import Path

import pytest

from arc_effort import report

ROOT = Path(__file__).resolve().parents[1]
KEYS = ("corner", "flavour", "cell", "pin", "side", "edge")
TEXT = ("sense", "delay_form", "slew_form", "slowest_flavour", "fastest_flavour", "kept", "reason")


def compare(committed, built, share=0.01):
    """Rows of the committed parameter file that differ from the built one."""
    index = {tuple(row[key] for key in KEYS): row for row in built}
    problems = []
    if len(committed) != len(built):
        problems.append(f"{len(committed)} committed rows, {len(built)} built")
    for row in committed:
        key = tuple(row[name] for name in KEYS)
        other = index.get(key)
        if other is None:
            problems.append(f"{key} is not built")
            continue
        for name, value in row.items():
            if name in KEYS:
                continue
            if name in TEXT or value == "" or other[name] == "":
                if value != other[name]:
                    problems.append(f"{key} {name}: {value!r} against {other[name]!r}")
                continue
            first, second = float(value), float(other[name])
            if math.isnan(first) and math.isnan(second):
                continue
            if abs(first - second) > max(share * abs(second), 1e-3):
                problems.append(f"{key} {name}: {first} against {second}")
    return problems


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
