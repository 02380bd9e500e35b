import csv
from pathlib import Path

import numpy
import pytest

from arc_effort import decks, supply

ROOT = Path(__file__).resolve().parents[1]


def linear_gain(crossing, slope=20.0):
    """A made-up peak gain that reaches 1 exactly at the crossing supply."""
    return lambda value: 1.0 + slope * (value - crossing)


@pytest.mark.parametrize("crossing, interval", [(0.2001, (0.20, 0.25)), (0.1999, (0.15, 0.20))])
def test_bisection_with_the_crossing_just_past_and_just_before_a_step(crossing, interval):
    gain = linear_gain(crossing)
    calls = []

    def gain_at(value):
        calls.append(value)
        return gain(value)

    text, found = supply.lowest({value: gain(value) for value in supply.SUPPLIES}, gain_at)
    value = float(text.split()[0])
    assert value - supply.RESOLUTION_V < crossing <= value and found >= 1
    assert all(interval[0] <= call <= interval[1] for call in calls) and len(calls) <= supply.BISECTIONS + 1


def test_a_sweep_whose_lowest_step_still_has_gain_says_below():
    text, found = supply.lowest({value: 5.8 for value in supply.SUPPLIES}, lambda value: pytest.fail("no bisection"))
    assert text == "below 0.10 V" and found == 5.8


def test_no_step_with_gain_and_a_bad_interval_fail():
    with pytest.raises(supply.SupplyError, match="stays under 1"):
        supply.lowest({value: 0.5 for value in supply.SUPPLIES}, linear_gain(1.0))
    with pytest.raises(supply.SupplyError, match="low supply under the high"):
        supply.bisect(0.3, 0.2, linear_gain(0.25))
    with pytest.raises(supply.SupplyError, match="halvings"):
        supply.bisect(0.1, 0.8, linear_gain(0.45), limit=2)


def test_short_or_garbled_sweep_output_fails():
    count = int(round(0.3 / decks.TRANSFER_STEP)) + 1
    values = {f"out_{index}": 0.3 - index * decks.TRANSFER_STEP for index in range(count)}
    levels, outputs = supply.curve(values, 0.3)
    assert len(levels) == count
    with pytest.raises(supply.SupplyError, match="short or garbled"):
        supply.curve({key: value for key, value in values.items() if key != f"out_{count - 1}"}, 0.3)
    with pytest.raises(supply.SupplyError, match="short or garbled"):
        supply.curve(dict(values, out_3="nan-ish"), 0.3)
    with pytest.raises(supply.SupplyError, match="not finite"):
        supply.curve(dict(values, out_3=float("nan")), 0.3)


def test_a_curve_without_gain_is_a_result():
    levels = list(numpy.linspace(0.0, 0.1, 41))
    flat = [0.1 - 0.5 * level for level in levels]
    assert supply.figures(levels, flat, "negative_unate", 0.1)["result"] == "no gain of 1"
    steep = [0.1 / (1 + numpy.exp((level - 0.05) / 0.004)) for level in levels]
    found = supply.figures(levels, steep, "negative_unate", 0.1)
    assert found["result"] == "noise margins" and found["nml_v"] > 0 and found["nmh_v"] > 0


def _row(flavour, text):
    return {"flavour": flavour, "cell": f"INVx1_ASAP7_75t_{flavour}", "pin": "A", "side": "-", "lowest_supply": text}


def test_lowest_supply_of_the_flavours_in_both_orders():
    rows = [_row("R", "0.215 V"), _row("L", "0.180 V"), _row("SL", "below 0.10 V")]
    for order in (rows, rows[::-1]):
        found = supply.pick_lowest(order)[("INVx1", "A", "-")]
        assert found == {"lowest": "SL", "highest": "R"}
    tied = [_row("SL", "below 0.10 V"), _row("R", "below 0.10 V")]
    assert supply.pick_lowest(tied)[("INVx1", "A", "-")] == {"lowest": "R", "highest": "R"}


# the sweep of the build

def read(path):
    assert path.is_file(), f"{path} is missing; run make first"
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def test_sweep_at_the_typical_supply_equals_the_parameter_file():
    sweep = [row for row in read(ROOT / "build" / "reports" / "supply_sweep.csv") if float(row["vdd_v"]) == 0.7]
    parameters = {(row["cell"], row["pin"], row["side"]): row
                  for row in read(ROOT / "build" / "reports" / "parameters_tt.csv")}
    assert sweep
    for row in sweep:
        other = parameters[(row["cell"], row["pin"], row["side"])]
        for key in ("vil_v", "vih_v", "nml_v", "nmh_v"):
            assert float(row[key]) == pytest.approx(float(other[key]), abs=1e-4)
        assert float(row["threshold_v"]) == pytest.approx(float(other["switching_threshold_v"]), abs=1e-4)


def test_committed_sweep_equals_the_built_one():
    built = read(ROOT / "build" / "reports" / "supply_sweep.csv")
    committed = {(row["cell"], row["pin"], row["side"], row["vdd_v"]): row
                 for row in read(ROOT / "reports" / "supply_sweep.csv")}
    for row in built:
        other = committed[(row["cell"], row["pin"], row["side"], row["vdd_v"])]
        assert other["result"] == row["result"]
        for key in ("peak_gain", "nml_v", "nmh_v", "threshold_v"):
            if row[key]:
                assert float(other[key]) == pytest.approx(float(row[key]), rel=0.01, abs=1e-4)
