"""Switching energy of output and input edges, leakage of input vectors, and the fitted energy tables."""
import math
from dataclasses import dataclass

import numpy

from . import decks, fit

EDGES = ("rise", "fall")
ENERGY_PERCENT = 5.0
ENERGY_FLOOR_FJ = 0.05
# nW times ps in fJ
NW_PS_IN_FJ = 1e-6
# an output that holds must not reach the middle of the supply during the pin's edge; a fast edge couples
# through the gate-drain capacitance and bumps it (NAND3xp33_R A at B=0 C=1, TT, 3.6 ps, 0.16 fF: 0.075 V)
HOLD_SHARE = 0.5
# a group without when stands only where the crossing states agree within this share of the limit
AGREEMENT_SHARE = 0.25


class PowerError(RuntimeError):
    pass


def energy_ratio(model, measured):
    """|model - ngspice| / max(5% of |E|, 0.05 fJ)."""
    return fit.ratio(model, measured, ENERGY_PERCENT, ENERGY_FLOOR_FJ)


def agreement(first, second, percent, floor):
    """Difference of two values as a share of the limit taken on the larger of them."""
    first, second = float(first), float(second)
    if not math.isfinite(first) or not math.isfinite(second):
        raise PowerError("a compared value is not finite")
    return abs(first - second) / max(percent / 100 * max(abs(first), abs(second)), floor)


# leakage

def leakage_measures(inputs):
    return ("supply_current", "ground_current", "output_level") + tuple(f"input_current_{name.lower()}"
                                                                        for name in inputs)


def _number(values, name, title):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PowerError(f"{title}: {name} is missing or not a number")
    return value


def _positive(value, text, title):
    if not value > 0:
        raise PowerError(f"{title}: {text} {value:.4g} nW, not a positive leakage")
    return value


def leakage_of(values, vdd, levels, output, title=""):
    """Leakage of one input vector in nW: the power that every source of the DC operating point delivers
    (``leakage_nw``, which the Liberty holds) and the part of it that the cell's own supply delivers
    (``supply_nw``, which the energies take off). The output must sit at the level that the function gives."""
    level = _number(values, "output_level", title)
    rail = vdd if output else 0.0
    if abs(level - rail) > 0.02 * vdd:
        raise PowerError(f"{title}: the output sits at {level:.4g} V, not at {rail:g} V")
    # ngspice counts a source's current from its positive node through the source, so a source that
    # delivers current reads negative and one that sinks it reads positive
    currents = {name: _number(values, f"input_current_{name.lower()}", title) for name, _ in levels}
    inputs = sum(-currents[name] * vdd * 1e9 for name, high in levels if high)
    if output:
        # a high output leaves the pull-down off, and its stack's current is read where it is sunk: through the
        # supply it is the difference of much larger node currents and moved by tens of percent with the solver
        sunk = _number(values, "ground_current", title) + sum(currents[name] for name, high in levels if not high)
        total = _positive(sunk * vdd * 1e9, "the sources deliver", title)
        supply = _positive(total - inputs, "the supply delivers", title)
    else:
        supply = _positive(-_number(values, "supply_current", title) * vdd * 1e9, "the supply delivers", title)
        total = _positive(supply + inputs, "the sources deliver", title)
    return {"leakage_nw": total, "supply_nw": supply}


def vector_when(levels):
    return " & ".join(name if level else f"!{name}" for name, level in levels)


# energy of one edge

def edge_energy(supply_charge_fc, vdd, crossing_ps, window_ps, leakage_nw, load_ff=0.0, rising_output=False):
    """Energy of one edge in fJ: the supply's energy over the window, less the start state's leakage up to the
    crossing and the end state's after it, less C_load vdd^2 on a rising output."""
    start, end = window_ps
    values = (supply_charge_fc, vdd, crossing_ps, start, end, load_ff, *leakage_nw)
    if not all(math.isfinite(value) for value in values):
        raise PowerError("an energy input is not finite")
    if not start <= crossing_ps <= end:
        raise PowerError(f"the crossing at {crossing_ps:.4g} ps lies outside the window {start:g} to {end:g} ps")
    if min(leakage_nw) < 0 or load_ff < 0:
        raise PowerError("leakage and load must not be negative")
    leakage = (leakage_nw[0] * (crossing_ps - start) + leakage_nw[1] * (end - crossing_ps)) * NW_PS_IN_FJ
    energy = vdd * supply_charge_fc - leakage
    if rising_output:
        energy -= load_ff * vdd * vdd
    return energy


def _rounded(value):
    # the decks print every time to six significant digits
    return float(f"{value:.6g}")


def edge_times(slew_ps, load_ff, shape, header, corner):
    """The window of each input edge of a replayed-edge run and the time at which the input crosses its
    delay threshold in it, in ps."""
    window = decks.run_window(slew_ps, load_ff, "pwl", shape, decks.WINDOW_PS_PER_FF[corner.name])
    start, half = _rounded(window["tstart"]), _rounded(window["half"])
    second, stop = _rounded(window["tsecond"]), _rounded(window["tstop"])
    times = numpy.array([time for time, _ in shape])
    levels = numpy.array([level for _, level in shape])
    rise = numpy.interp(header.delay_rise / 100, levels, times)
    # the falling edge replays the shape as 1 - level
    fall = numpy.interp(1 - header.delay_fall / 100, levels, times)
    return {"rise": {"window": (0.0, second), "crossing": start + slew_ps * float(rise)},
            "fall": {"window": (second, stop - 0.5), "crossing": start + half + slew_ps * float(fall)}}


INPUT_ENERGY_MEASURES = tuple(f"{name}_{edge}" for name in ("input_slew", "charge_supply", "out_high", "out_low")
                              for edge in EDGES)


def output_edge(sense, input_edge):
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def arc_energies(values, slew_ps, load_ff, sense, leakage, shape, header, corner, title=""):
    """Energy of both output edges of one table run. ``values`` holds the delay and supply charge of each output
    edge; ``leakage`` the leakage in nW with the pin low and with it high."""
    times = edge_times(slew_ps, load_ff, shape, header, corner)
    out = {}
    for input_edge in EDGES:
        edge = output_edge(sense, input_edge)
        for name in (f"delay_{edge}", f"supply_charge_{edge}"):
            _number(values, name, title)
        start, end = (leakage[0], leakage[1]) if input_edge == "rise" else (leakage[1], leakage[0])
        timing = times[input_edge]
        out[f"energy_{edge}"] = edge_energy(values[f"supply_charge_{edge}"], corner.vdd,
                                            timing["crossing"] + values[f"delay_{edge}"], timing["window"],
                                            (start, end), load_ff, rising_output=edge == "rise")
    return out


def input_energies(values, slew_ps, load_ff, held, leakage, shape, header, corner, title=""):
    """Energy of the rising and the falling input edge at a side state where the output holds at ``held``."""
    times = edge_times(slew_ps, load_ff, shape, header, corner)
    rail = corner.vdd if held else 0.0
    out = {}
    for edge in EDGES:
        for name in (f"charge_supply_{edge}", f"out_high_{edge}", f"out_low_{edge}"):
            _number(values, name, title)
        moved = max(abs(values[f"out_high_{edge}"] - rail), abs(values[f"out_low_{edge}"] - rail))
        if not moved < HOLD_SHARE * corner.vdd:
            raise PowerError(f"{title}: the output moves {moved:.3g} V from {rail:g} V on the {edge} input edge, "
                             f"{HOLD_SHARE:.0%} of the supply or more, so it does not hold")
        out[f"moved_{edge}_v"] = moved
        start, end = (leakage[0], leakage[1]) if edge == "rise" else (leakage[1], leakage[0])
        timing = times[edge]
        out[edge] = edge_energy(-values[f"charge_supply_{edge}"] * 1e15, corner.vdd, timing["crossing"],
                                timing["window"], (start, end))
    return out


# energy tables

KNEES_PS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
KNEE_PS_PER_FF = (2.0, 5.0, 10.0, 20.0, 40.0, 80.0)
# a later knee replaces an earlier one only if its worst ratio is lower by this much, so that no choice
# hangs on the last bits of a least-squares solution
KNEE_MARGIN = 1e-6


def _short(slew, load, w, v):
    return slew * slew / (slew + w + v * load)


class EnergyForm:
    """E = a + b C + c s + k s^2 / (s + w + v C): a fixed part, the charge of the cell's own nodes that the load
    shares, and the short-circuit charge, which grows with the input slew and fades as the load slows the output.
    The knees w and v come from fixed lists, the rest from weighted least squares."""
    name = "short"
    knee_names = ("w", "v")

    def knee_sets(self):
        return [(w, v) for w in KNEES_PS for v in KNEE_PS_PER_FF]

    def bases(self, slew, load, knees):
        w, v = knees[:2]
        slew = numpy.asarray(slew, dtype=float)
        load = numpy.asarray(load, dtype=float)
        slew, load = numpy.broadcast_arrays(slew, load)
        return numpy.stack([numpy.ones_like(slew), load, slew, _short(slew, load, w, v)], axis=-1)


class KickedEnergyForm(EnergyForm):
    """The short form and A s / (s + u), the charge that a fast input couples into the output and its
    neighbours, which fades as the input slows."""
    name = "kicked"
    knee_names = ("w", "v", "u")

    def knee_sets(self):
        return [(w, v, u) for w, v in super().knee_sets() for u in KNEES_PS]

    def bases(self, slew, load, knees):
        first = super().bases(slew, load, knees)
        slew = numpy.broadcast_arrays(numpy.asarray(slew, dtype=float), numpy.asarray(load, dtype=float))[0]
        return numpy.concatenate([first, (slew / (slew + knees[2]))[..., None]], axis=-1)


ENERGY_FORMS = (EnergyForm(), KickedEnergyForm())


def energy_form(name):
    for form in ENERGY_FORMS:
        if form.name == name:
            return form
    raise PowerError(f"unknown energy form {name!r}")


@dataclass
class EnergyFit:
    form: str
    knees: list
    values: list
    worst_fit_ratio: float
    worst_fit_point: tuple

    def __call__(self, slew, load):
        return energy_form(self.form).bases(slew, load, self.knees) @ numpy.asarray(self.values, dtype=float)


def _weighted_solution(matrix, measured, scale):
    rows = matrix / scale[:, None]
    norms = numpy.sqrt(numpy.sum(rows * rows, axis=0))
    if not numpy.all(norms > 0):
        raise PowerError("an energy basis vanishes at every fit point")
    solution = numpy.linalg.lstsq(rows / norms, measured / scale, rcond=None)[0]
    return solution / norms


def energy_fit(slew, load, measured, forms=ENERGY_FORMS):
    """Every form in order at every knee of its lists; the simplest form is kept unless a richer one lowers the
    worst ratio at the fit points by the choice margin of the delay forms."""
    from threadpoolctl import threadpool_limits

    slew = numpy.asarray(slew, dtype=float)
    load = numpy.asarray(load, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    if len(measured) < 8 or len(slew) != len(measured) or len(load) != len(measured):
        raise PowerError(f"{len(measured)} energies are too few for an energy fit, or the points do not match")
    if not numpy.all(numpy.isfinite(measured)):
        raise PowerError("a measured energy is not finite")
    scale = numpy.maximum(ENERGY_PERCENT / 100 * numpy.abs(measured), ENERGY_FLOOR_FJ)
    chosen = None
    with threadpool_limits(limits=1):
        for form in forms:
            best = None
            for knees in form.knee_sets():
                matrix = form.bases(slew, load, knees)
                values = _weighted_solution(matrix, measured, scale)
                ratios = energy_ratio(matrix @ values, measured)
                index = int(numpy.argmax(ratios))
                candidate = EnergyFit(form.name, [float(knee) for knee in knees], [float(value) for value in values],
                                      float(ratios[index]), (float(slew[index]), float(load[index])))
                if best is None or candidate.worst_fit_ratio < best.worst_fit_ratio - KNEE_MARGIN:
                    best = candidate
            if chosen is None or best.worst_fit_ratio < chosen.worst_fit_ratio - fit.CHOICE_MARGIN:
                chosen = best
    return chosen


def energy_models(record):
    """The fitted energy tables of one arc record as callables of slew and load."""
    return {key: EnergyFit(table["form"], table["knees"], table["values"], table["worst_fit_ratio"], ())
            for key, table in record["energy"].items()}


class Largest:
    """The energy of a group without when: at each entry the largest energy over the side states."""

    def __init__(self, models):
        if not models:
            raise PowerError("the largest energy needs one model per state")
        self.models = models

    def __call__(self, slew, load):
        return numpy.max(numpy.stack([model(slew, load) for model in self.models]), axis=0)


def largest_models(records):
    states = [energy_models(record) for record in records]
    return {key: Largest([state[key] for state in states]) for key in states[0]}


# groups without when

def crossing_states(records, slews, loads):
    """Every crossover of the slowest delay on the rows and columns of a written grid, with the two states
    that trade places and how far their slews and energies differ there, as shares of the limits."""
    states = [fit.table_models(record) for record in records]
    energies = [energy_models(record) for record in records]
    found = []
    for edge in EDGES:
        delays = [state[f"delay_{edge}"] for state in states]
        for slew, load, first, second in fit.crossover_points(delays, slews, loads):
            slew_share = agreement(states[first][f"slew_{edge}"](slew, load),
                                   states[second][f"slew_{edge}"](slew, load), fit.LIMIT_PERCENT, fit.LIMIT_PS)
            energy_share = agreement(energies[first][f"energy_{edge}"](slew, load),
                                     energies[second][f"energy_{edge}"](slew, load), ENERGY_PERCENT,
                                     ENERGY_FLOOR_FJ)
            found.append({"edge": edge, "slew": slew, "load": load, "states": (records[first]["label"],
                                                                                 records[second]["label"]),
                          "slew_share": slew_share, "energy_share": energy_share})
    return found


def without_when_problem(records, slews, loads):
    """Why a pin may not have a group without when, or None. A pin of one side state always may."""
    if len(records) < 2:
        return None
    for crossing in crossing_states(records, slews, loads):
        worst = max(crossing["slew_share"], crossing["energy_share"])
        if worst > AGREEMENT_SHARE:
            name = "slews" if crossing["slew_share"] >= crossing["energy_share"] else "energies"
            return (f"the slowest {crossing['edge']} delay passes from {crossing['states'][0]} to "
                    f"{crossing['states'][1]} at slew {crossing['slew']:.4g} ps load {crossing['load']:.4g} fF, "
                    f"where their {name} differ by {worst:.2f} of the limit")
    return None
