import json
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from arc_effort import fit, report, sequential
from tests.test_same_fit import LARGEST_K, SEED, STEP, baseline_environment

ROOT = Path(__file__).resolve().parents[1]
CELLS = [(corner, sequential.flop_name(flavour)) for corner in report.CORNERS for flavour in ("R", "L", "SL")]
# TT R holds the form that bends with load and both energy forms, so it alone is refitted, as the gates' refit
# tests take a fixed few arcs
REFITTED = [("tt", sequential.flop_name("R"))]
KEYS = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "energy_rise", "energy_fall")

REFIT = """
import json, sys
from arc_effort import sequential
out = {}
for path in sys.argv[1:]:
    document = json.loads(open(path).read())
    record = document["clock_arc"]
    axes = document["axes"]
    fresh = sequential.fit_clock_arc(record["fit_points"], record["fit_slews"], record["fit_loads"],
                                     axes["load_start_ff"], axes["load_top_ff"])
    out[path] = {"tables": fresh["tables"], "energy": fresh["energy"], "grid": fresh["grid"]}
print(json.dumps(out))
"""


def committed(corner, name):
    path = report.shipped_model_path(corner, name)
    assert path.is_file(), f"{path} is missing"
    return json.loads(path.read_text())


def moved(points, seed=SEED):
    random = numpy.random.default_rng(seed)
    points = json.loads(json.dumps(points))
    for point in points:
        for key in KEYS:
            point[key] *= 1 + int(random.integers(-LARGEST_K, LARGEST_K + 1)) * STEP
    return points


def differences(reference, fresh, label):
    """Forms, grids and table values on the grid, within 1e-6."""
    problems = []
    if fresh["grid"] != reference["grid"]:
        return [f"{label}: grid {fresh['grid']} against {reference['grid']}"]
    for group in ("tables", "energy"):
        for key, table in reference[group].items():
            if fresh[group][key]["form"] != table["form"]:
                problems.append(f"{label} {key}: form {fresh[group][key]['form']} against {table['form']}")
    if problems:
        return problems
    axes = (numpy.array(reference["grid"]["slews"])[:, None], numpy.array(reference["grid"]["loads"])[None, :])
    from arc_effort import power
    for models in (fit.table_models, power.energy_models):
        mine, theirs = models(fresh), models(reference)
        for key in mine:
            first, second = mine[key](*axes), theirs[key](*axes)
            if not numpy.allclose(first, second, rtol=1e-6, atol=1e-9):
                problems.append(f"{label} {key}: values differ by up to {numpy.abs(first - second).max():.3g}")
    return problems


@pytest.mark.parametrize("corner, name", REFITTED)
def test_clock_arc_refits_the_same_with_its_last_bits_moved(corner, name):
    document = committed(corner, name)
    record = document["clock_arc"]
    fresh = sequential.fit_clock_arc(moved(record["fit_points"]), record["fit_slews"], record["fit_loads"],
                                     document["axes"]["load_start_ff"], document["axes"]["load_top_ff"])
    assert differences(record, fresh, f"{name} at {corner}") == []


def test_clock_arcs_refit_the_same_on_baseline_loops_and_another_kernel():
    paths = [str(report.shipped_model_path(corner, name)) for corner, name in REFITTED]
    environment = baseline_environment(dict(__import__("os").environ))
    done = subprocess.run([sys.executable, "-c", REFIT, *paths], capture_output=True, text=True,
                          env={**environment, "PYTHONPATH": str(ROOT)}, cwd=ROOT, timeout=1800)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout)
    problems = []
    for (corner, name), path in zip(REFITTED, paths):
        problems += differences(committed(corner, name)["clock_arc"], found[path], f"{name} at {corner}")
    assert problems == []


@pytest.mark.parametrize("corner, name", CELLS)
def test_constraint_grids_are_the_choice_of_their_own_middles(corner, name):
    """Each written constraint table, read at its cell middles, gives the committed ratios again, and with the
    measured values moved in their last bits no middle crosses the limit and no further point is added."""
    document = committed(corner, name)
    for key, table in document["constraints"].items():
        related, constrained = table["related_slews"], table["constrained_slews"]
        middles = {(row["related_slew"], row["constrained_slew"]): row["ngspice_ps"] for row in table["unseen"]}
        found = []
        for factor in (1.0, 1 + LARGEST_K * STEP, 1 - LARGEST_K * STEP):
            values = [[value * factor for value in row] for row in table["values"]]
            rows = sequential.misses(related, constrained, values,
                                     [((x, y, i, j), middles[(x, y)] / factor)
                                      for x, y, i, j in sequential.cell_middles(related, constrained)])
            found.append([row["ratio"] for row in rows])
            grown = sequential.grown_axes(related, constrained, rows)
            if table["unseen_worst_ratio"] <= 1.0:
                assert grown == (related, constrained) or list(grown) == [related, constrained], (key, grown)
        # a ratio may step by one rounding unit across a boundary, and no step crosses the limit
        assert found[0] == [row["ratio"] for row in table["unseen"]], key
        for other in found[1:]:
            assert all(abs(first - second) <= 0.0011 for first, second in zip(found[0], other)), key
            assert [ratio > 1.0 for ratio in other] == [ratio > 1.0 for ratio in found[0]], key
