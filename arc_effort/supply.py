import math
from pathlib import Path

import numpy

from . import cells, decks, engine, measure, report

SUPPLIES = tuple(round(0.10 + 0.05 * step, 2) for step in range(15))
RESOLUTION_V = 0.005
BISECTIONS = 8
COLUMNS = ("flavour", "cell", "pin", "side", "sense", "vdd_v", "peak_gain", "vol_v", "voh_v", "threshold_v", "vil_v",
           "vih_v", "nml_v", "nmh_v", "result")
LOWEST_COLUMNS = ("flavour", "cell", "pin", "side", "lowest_supply", "gain_there", "steps_with_gain")


class SupplyError(RuntimeError):
    pass


def corner_at(supply, temperature=25.0):
    """The typical corner's model card at another supply."""
    return decks.Corner("tt", round(float(supply), 4), temperature)


def task(cell, state, supply, temperature=25.0):
    corner = corner_at(supply, temperature)
    deck = decks.transfer_bench(cell, state, corner)
    count = int(round(corner.vdd / decks.TRANSFER_STEP)) + 1
    return engine.Task(deck, {}, tuple(f"out_{index}" for index in range(count)),
                       f"transfer {state.label} at {corner.vdd:g} V")


def curve(values, supply):
    """Input levels and output of one sweep; a short or missing sweep fails."""
    count = int(round(supply / decks.TRANSFER_STEP)) + 1
    try:
        outputs = [float(values[f"out_{index}"]) for index in range(count)]
    except (KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"the sweep at {supply:g} V is short or garbled: {error}") from None
    if not all(math.isfinite(value) for value in outputs):
        raise SupplyError(f"the sweep at {supply:g} V holds a value that is not finite")
    return [index * decks.TRANSFER_STEP for index in range(count)], outputs


def peak_gain(levels, outputs):
    if len(levels) < 5 or len(levels) != len(outputs):
        raise SupplyError("a transfer curve needs five or more points")
    return float(numpy.max(numpy.abs(numpy.gradient(numpy.asarray(outputs), numpy.asarray(levels)))))


def figures(levels, outputs, sense, supply):
    """Noise-margin figures at one supply. A curve whose gain never reaches 1 in magnitude, or that has no
    unity-gain point on either side of its threshold, is a result and not a failed run."""
    gain = peak_gain(levels, outputs)
    found = {"vdd_v": supply, "peak_gain": gain}
    if gain < 1:
        return {**found, "result": "no gain of 1"}
    try:
        margins = measure.transfer_figures(levels, outputs, sense, supply)
    except measure.MeasureError as error:
        return {**found, "result": f"no noise margin: {error}"}
    return {**found, **{f"{key}_v": value for key, value in (
        ("vol", margins["vol"]), ("voh", margins["voh"]), ("threshold", margins["threshold"]),
        ("vil", margins["vil"]), ("vih", margins["vih"]), ("nml", margins["nml"]), ("nmh", margins["nmh"]))},
        "result": "noise margins"}


def bisect(low, high, gain_at, resolution=RESOLUTION_V, limit=BISECTIONS):
    """The lowest supply between low (gain under 1) and high (gain of 1 or more) at which the peak gain reaches 1,
    to the resolution, with the gain there; the count of halvings is bounded."""
    if not low < high:
        raise SupplyError(f"bisection needs a low supply under the high one, not {low:g} and {high:g}")
    gain_high = gain_at(high)
    for _ in range(limit):
        if high - low <= resolution:
            return high, gain_high
        middle = round((low + high) / 2, 4)
        gain = gain_at(middle)
        if gain >= 1:
            high, gain_high = middle, gain
        else:
            low = middle
    if high - low <= resolution:
        return high, gain_high
    raise SupplyError(f"bisection did not reach {resolution * 1000:g} mV in {limit} halvings")


def lowest(gains, gain_at):
    """The lowest supply with a peak gain of 1 or more, from the gains at the steps (supply to gain), with
    bisection between the steps where it changes, or a text naming the lowest step where it still holds."""
    steps = sorted(gains)
    if not steps:
        raise SupplyError("no supply steps")
    holding = [supply for supply in steps if gains[supply] >= 1]
    if not holding:
        raise SupplyError(f"the peak gain stays under 1 at every supply up to {steps[-1]:g} V")
    first = min(holding)
    if first == steps[0]:
        return f"below {first:.2f} V", gains[first]
    below = max(supply for supply in steps if supply < first)
    supply, gain = bisect(below, first, gain_at)
    return f"{supply:.3f} V", gain


def pick_lowest(rows):
    """Per cell, pin and side: the flavour whose lowest supply is the lowest, and the one whose is the highest;
    a supply written as below a step counts as that step, and ties go to the first of R, L, SL."""
    order = ("R", "L", "SL")

    def value(row):
        text = row["lowest_supply"]
        number = float(text.split()[-2] if text.startswith("below") else text.split()[0])
        return number - (1e-6 if text.startswith("below") else 0.0)

    groups = {}
    for row in rows:
        groups.setdefault((row["cell"].split("_")[0], row["pin"], row["side"]), []).append(row)
    out = {}
    for key, items in groups.items():
        items = sorted(items, key=lambda row: order.index(row["flavour"]))
        low = min(items, key=lambda row: (value(row), order.index(row["flavour"])))
        high = max(items, key=lambda row: (value(row), -order.index(row["flavour"])))
        out[key] = {"lowest": low["flavour"], "highest": high["flavour"]}
    return out


def write_rows(path, rows, columns):
    return report.write_csv(path, rows, columns, digits=5)


def sweep(build, names, workers=None, supplies=SUPPLIES):
    """Every arc of the cells at every supply step, and the lowest regenerative supply of each by bisection."""
    runner = measure.Runner(str(build), None, corner_at(0.7), workers=workers)
    arcs = [(cells.cell(name), state) for name in names for state in cells.arcs(cells.cell(name))]
    tasks = [task(cell, state, supply) for cell, state in arcs for supply in supplies]
    outcomes = iter(runner.run(tasks, "supply sweep"))
    rows, lowest_rows = [], []
    for cell, state in arcs:
        label = {"flavour": cell.flavour, "cell": cell.name, "pin": state.pin, "side": state.text}
        gains = {}
        for supply in supplies:
            levels, outputs = curve(next(outcomes).values, supply)
            found = figures(levels, outputs, state.sense, supply)
            gains[supply] = found["peak_gain"]
            rows.append({**label, "sense": state.sense, **found})

        def gain_at(supply, cell=cell, state=state):
            outcome = runner.run([task(cell, state, supply)], "supply bisection")[0]
            return peak_gain(*curve(outcome.values, supply))

        text, gain = lowest(gains, gain_at)
        lowest_rows.append({**label, "lowest_supply": text, "gain_there": gain,
                            "steps_with_gain": sum(1 for value in gains.values() if value >= 1)})
    return rows, lowest_rows


def draw(rows, folder):
    """One picture per flavour of both noise margins against the supply, an arc a line."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    paths = []
    for flavour in sorted({row["flavour"] for row in rows}):
        figure, axes = pyplot.subplots(1, 2, figsize=(11, 4.5), sharey=True)
        arcs = {}
        for row in rows:
            if row["flavour"] == flavour and row["result"] == "noise margins":
                arcs.setdefault((row["cell"].split("_")[0], row["pin"], row["side"]), []).append(row)
        for (base, pin, side), items in sorted(arcs.items()):
            for axis, key in zip(axes, ("nml_v", "nmh_v")):
                axis.plot([item["vdd_v"] for item in items], [item[key] for item in items], linewidth=0.8,
                          label=f"{base} {pin} {side}")
        for axis, name in zip(axes, ("NML", "NMH")):
            axis.set_xlabel("supply (V)")
            axis.set_title(f"{name}, {flavour} flavour at TT")
            axis.grid(True, linewidth=0.3)
        axes[0].set_ylabel("noise margin (V)")
        axes[1].legend(fontsize=5, ncol=2)
        path = Path(folder) / f"supply_{flavour}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        paths.append(path)
    return paths
