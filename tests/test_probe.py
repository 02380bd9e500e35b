import pytest

from arc_effort import characterise


def _documents():
    record = {"cell": "INVx1_ASAP7_75t_R", "pin": "A", "side": "-", "kept": True,
              "grid": {"slews": [5.0, 480.0], "loads": [0.15, 12.0]}}
    other = dict(record, cell="NOR2xp33_ASAP7_75t_R", side="B=0")
    left_out = dict(record, cell="XOR2xp5_ASAP7_75t_R", side="B=0", kept=False)
    return [{"cell": "INVx1_ASAP7_75t_R", "arcs": [record]}, {"cell": "NOR2xp33_ASAP7_75t_R", "arcs": [other]},
            {"cell": "XOR2xp5_ASAP7_75t_R", "arcs": [left_out]}]


def _draw(seed):
    return [(record["cell"], slew, load) for _, record, slew, load in characterise.probe_points(_documents(), seed,
                                                                                                 12)]


def test_same_seed_draws_the_same_points():
    assert _draw(3) == _draw(3)


def test_other_seed_draws_other_points():
    assert _draw(3) != _draw(4)


def test_points_lie_inside_the_written_ranges_of_kept_arcs():
    for cell, slew, load in _draw(5):
        assert cell != "XOR2xp5_ASAP7_75t_R"
        assert 5.0 <= slew <= 480.0 and 0.15 <= load <= 12.0


def test_probe_without_points_or_kept_arcs_fails():
    with pytest.raises(ValueError, match="positive count"):
        characterise.probe_points(_documents(), 3, 0)
    with pytest.raises(ValueError, match="kept arcs"):
        characterise.probe_points(_documents()[2:], 3, 5)


def test_probe_runs_on_a_build_that_holds_only_a_shipped_model_of_another_cell(tmp_path):
    import shutil

    from arc_effort import decks, report
    name = "NOR2xp33_ASAP7_75t_R"
    target = report.model_path(tmp_path, "tt", name)
    target.parent.mkdir(parents=True)
    shutil.copyfile(report.shipped_model_path("tt", name), target)
    results = characterise.probe(tmp_path, 7, 2, decks.kit_corner("tt"), workers=1)
    assert len(results) == 8
    assert all(row["arc"].startswith(name) and row["ngspice_ps"] > 0 for row in results)
