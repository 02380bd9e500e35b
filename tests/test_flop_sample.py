import copy
import json
from pathlib import Path

import numpy
import pytest

from arc_effort import fit, power, report, sequential

ROOT = Path(__file__).resolve().parents[1]
CORNER, FLAVOUR = "tt", "R"
# two search resolutions and a half: a search seeded from another bracket may stop at the other end of its
# last 0.1 ps bracket
CONSTRAINT_PS = 2.5 * sequential.RESOLUTION_PS


def compare_sample(committed, sample, share=0.01, floor_ps=0.5, floor_fj=0.005, constraint_ps=CONSTRAINT_PS):
    """Differences of the CI sample of the flop from its committed model: the clock-to-QN tables and energies on
    the written grid, the setup table of D rising and its middles, one hold point, one pulse width and one
    stored-state leakage."""
    problems = []
    name = committed["cell"]
    mine, theirs = sample["clock_arc"], committed["clock_arc"]
    if mine["kept"] != theirs["kept"] or mine["grid"] != theirs["grid"]:
        problems.append(f"{name} clock to QN: kept or grid differ")
    else:
        axes = ([[value] for value in mine["grid"]["slews"]], [mine["grid"]["loads"]])
        for models, floor, unit in ((fit.table_models, floor_ps, "ps"), (power.energy_models, floor_fj, "fJ")):
            fresh, shipped = models(mine), models(theirs)
            for key in fresh:
                difference = abs(shipped[key](*axes) - fresh[key](*axes))
                if (difference > numpy.maximum(share * abs(fresh[key](*axes)), floor)).any():
                    problems.append(f"{name} {key}: tables differ by up to {difference.max():.3g} {unit}")
    table = committed["constraints"]["setup_rise"]
    fresh = sample["setup_rise"]
    if fresh["related_slews"] != table["related_slews"] or fresh["constrained_slews"] != table["constrained_slews"]:
        problems.append(f"{name} setup_rise: the axes differ")
    else:
        for row, other in zip(fresh["values"], table["values"]):
            for value, found in zip(row, other):
                if not abs(value - found) <= constraint_ps:
                    problems.append(f"{name} setup_rise: {found} ps committed, {value} ps built")
        middles = {(row["related_slew"], row["constrained_slew"]): row["ngspice_ps"] for row in table["unseen"]}
        if len(fresh["middles"]) != len(middles):
            problems.append(f"{name} setup_rise: {len(middles)} middles committed, {len(fresh['middles'])} built")
        for row in fresh["middles"]:
            found = middles.get((row["related_slew"], row["constrained_slew"]))
            if found is None or not abs(row["ngspice_ps"] - found) <= constraint_ps:
                problems.append(f"{name} setup_rise middle at {row['related_slew']:g}, {row['constrained_slew']:g} "
                                f"ps: {found} ps committed, {row['ngspice_ps']} ps built")
    hold = committed["constraints"]["hold_rise"]
    point = sample["hold_rise"]
    found = hold["values"][hold["related_slews"].index(point["related_slew"])][
        hold["constrained_slews"].index(point["constrained_slew"])]
    if not abs(point["value"] - found) <= constraint_ps:
        problems.append(f"{name} hold_rise: {found} ps committed, {point['value']} ps built")
    widths = committed["min_pulse_width"]
    point = sample["min_pulse_width_high"]
    found = widths["high"][widths["slews"].index(point["slew"])]
    if not abs(point["value"] - found) <= constraint_ps:
        problems.append(f"{name} high pulse: {found} ps committed, {point['value']} ps built")
    leakage = {item["when"]: item["leakage_nw"] for item in committed["leakage"]}
    for item in sample["leakage"]:
        found = leakage.get(item["when"])
        if found is None or not abs(found - item["leakage_nw"]) <= share * item["leakage_nw"]:
            problems.append(f"{name} leakage at {item['when']}: {found} nW committed, {item['leakage_nw']} nW built")
    return problems


def documents():
    path = sequential.sample_path(ROOT / "build", CORNER, FLAVOUR)
    assert path.is_file(), f"{path} is missing; run make check first"
    committed = json.loads(report.shipped_model_path(CORNER, sequential.flop_name(FLAVOUR)).read_text())
    return committed, json.loads(path.read_text())


def test_fresh_flop_sample_equals_the_committed_model():
    committed, sample = documents()
    assert compare_sample(committed, sample) == []


def test_a_flop_sample_just_past_each_limit_fails():
    committed, sample = documents()
    for change, words in ((lambda found: found["setup_rise"]["values"][0].__setitem__(
                               0, found["setup_rise"]["values"][0][0] + CONSTRAINT_PS + 0.01), "setup_rise"),
                          (lambda found: found["hold_rise"].__setitem__(
                               "value", found["hold_rise"]["value"] - CONSTRAINT_PS - 0.01), "hold_rise"),
                          (lambda found: found["min_pulse_width_high"].__setitem__(
                               "value", found["min_pulse_width_high"]["value"] + CONSTRAINT_PS + 0.01), "pulse"),
                          (lambda found: found["leakage"][0].__setitem__(
                               "leakage_nw", found["leakage"][0]["leakage_nw"] * 1.0102), "leakage"),
                          (lambda found: found["setup_rise"]["middles"].pop(), None)):
        changed = copy.deepcopy(sample)
        change(changed)
        problems = compare_sample(committed, changed)
        assert problems, words
        if words:
            assert any(words in problem for problem in problems)
    changed = copy.deepcopy(sample)
    changed["clock_arc"]["grid"] = {"slews": [1.0, 2.0], "loads": [1.0, 2.0]}
    assert compare_sample(committed, changed)
