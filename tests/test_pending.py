from pathlib import Path

import pytest

from arc_effort import cells, kit, report
from arc_effort.cli import parse_pending as parse_rows

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"
ACCURACY_PREFIXES = ("arc-effort:arcs", "arc-effort:reference", "arc-effort:spec")


def accuracy_keys(rows):
    return [key for key, _ in rows if key.startswith(ACCURACY_PREFIXES)]


# the repository file

def test_no_accuracy_check_is_pending():
    assert PENDING.is_file()
    rows = parse_rows(PENDING.read_text().splitlines())
    assert accuracy_keys(rows) == []


def test_every_row_has_key_and_reason():
    for key, reason in parse_rows(PENDING.read_text().splitlines()):
        assert key and reason


def unbuilt_rows(rows, unbuilt):
    """The cells of the unbuilt kinds that do not stand in the pending rows as not present."""
    keys = {key for key, _ in rows}
    return [f"{base}_ASAP7_75t_{flavour}/{corner}" for base in unbuilt for flavour in kit.FLAVOURS
            for corner in report.CORNERS
            if f"arc-effort:liberty:{base}_ASAP7_75t_{flavour}/{corner}/present" not in keys]


def test_every_cell_of_a_kind_not_built_stands_in_the_list():
    assert cells.UNBUILT and set(cells.UNBUILT) <= set(cells.CATALOGUE)
    assert unbuilt_rows(parse_rows(PENDING.read_text().splitlines()), cells.UNBUILT) == []


def test_a_kind_not_built_without_its_rows_fails():
    rows = [(f"arc-effort:liberty:NOR3xp33_ASAP7_75t_{flavour}/{corner}/present", "not built")
            for flavour in kit.FLAVOURS for corner in report.CORNERS]
    assert unbuilt_rows(rows, ["NOR3xp33"]) == []
    assert unbuilt_rows(rows[1:], ["NOR3xp33"]) == ["NOR3xp33_ASAP7_75t_R/tt"]
    assert len(unbuilt_rows([], ["NOR3xp33"])) == 9


# the row parser

def test_accuracy_rows_are_flagged():
    rows = parse_rows(["bench:ring  the ring bench is not built yet",
                       "arc-effort:arcs:NOR2xp33_ASAP7_75t_R/A  misses at high slew",
                       "arc-effort:reference:plain  not compared yet",
                       "arc-effort:spec:unseen_points  too few points"])
    assert accuracy_keys(rows) == ["arc-effort:arcs:NOR2xp33_ASAP7_75t_R/A", "arc-effort:reference:plain",
                                   "arc-effort:spec:unseen_points"]


def test_other_rows_pass():
    rows = parse_rows(["arc-effort:liberty:*/tt/present  not characterised yet",
                       "arc:*  left out of the written library", "corner:ff  not characterised yet"])
    assert accuracy_keys(rows) == []


def test_comments_and_blank_lines_are_ignored():
    rows = parse_rows(["# arc-effort:spec:unseen_points  commented out", "", "   ",
                       "calc:chain  the chain calculator is not built yet"])
    assert rows == [("calc:chain", "the chain calculator is not built yet")]


def test_row_without_reason_fails():
    with pytest.raises(ValueError, match="reason"):
        parse_rows(["fault:input_cap_x1000"])
