import json
import math
from pathlib import Path

from . import fit

EDGES = ("rise", "fall")
DEFINITIONS = ("charge", "effective", "midpoint")
AGGREGATES = ("max", "mean")
# the two-stage delay load is fitted per pin and side state and written, like the midpoint, as the largest over
# the states; a blend lies the given percentage of the way from the one to the other
BLEND_ENDS = ("midpoint/max", "bench/pin")
BLEND_STEPS = tuple(range(10, 100, 10))
CANDIDATES = tuple(f"{definition}/{aggregate}" for definition in DEFINITIONS for aggregate in AGGREGATES) + \
    ("bench/pin",) + tuple(f"blend/{step}" for step in BLEND_STEPS)
PATH_LIMIT_PCT = 10.0
FAST_LIMIT_PCT = 2.0
SLOW_TIE_PCT = 1.0
FIGURE_KEYS = ("fastest_pct", "slowest_pct", "node_slew_worst_pct")


class CapacitanceError(RuntimeError):
    pass


# definitions

def effective_load(delay_model, slope_per_copy, slew, charge):
    """The capacitor that loads a driver like one copy of the pin: the gate-load slope per copy over the
    lumped-load slope per fF, at the given input slew and a load near FO4."""
    load = 4 * charge
    step = 0.05 * load
    slope = float(delay_model(slew, load + step) - delay_model(slew, load - step)) / (2 * step)
    if not slope > 0:
        raise CapacitanceError(f"lumped-load slope {slope:.4g} ps/fF is not positive")
    if not slope_per_copy > 0:
        raise CapacitanceError(f"gate-load slope {slope_per_copy:.4g} ps per copy is not positive")
    return slope_per_copy / slope


def _gate(record, edge, key):
    try:
        return record["gate"][edge][key]
    except KeyError as error:
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) {edge}: no gate-load "
                               f"{error} in the record") from None


def slew_load(record, edge):
    """The capacitor that slows a driver's output edge like one copy of the pin: the gate-load slope of the
    output slew per copy over the lumped-load slew slope per fF, for an edge arriving at the pin, fF."""
    if not record.get("tables"):
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) has no table model")
    model = fit.table_models(record)[f"slew_{edge}"]
    charge = sum(record["capacitance_ff"].values()) / 2
    try:
        return effective_load(model, _gate(record, edge, "slew_slope_ps"), _gate(record, edge, "chain_input_slew_ps"),
                              charge)
    except CapacitanceError as error:
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) {edge}: {error}") from None


def effective(record, edge):
    """C_eff of the pin of an arc record for an edge arriving at the pin, fF."""
    if not record.get("tables"):
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) has no table model")
    model = fit.table_models(record)[f"delay_{edge}"]
    charge = sum(record["capacitance_ff"].values()) / 2
    try:
        gate = record["gate"][edge]
        return effective_load(model, gate["slope_ps"], gate["chain_input_slew_ps"], charge)
    except KeyError as error:
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) {edge}: no gate-load "
                               f"{error} in the record") from None
    except CapacitanceError as error:
        raise CapacitanceError(f"{record['cell']} {record['pin']} ({record['side']}) {edge}: {error}") from None


def state_value(record, definition, edge):
    charge = record["capacitance_ff"][edge]
    if definition == "charge":
        return charge
    if definition == "effective":
        return effective(record, edge)
    if definition == "midpoint":
        return (effective(record, edge) + charge) / 2
    raise CapacitanceError(f"unknown capacitance definition {definition!r}")


def uses_bench(candidate):
    return split(candidate)[0] in ("bench", "blend")


def split(candidate):
    if candidate not in CANDIDATES:
        raise CapacitanceError(f"unknown capacitance candidate {candidate!r}; the candidates are "
                               f"{', '.join(CANDIDATES)}")
    return candidate.split("/")


def pin_values(records, candidate, bench=None):
    """Written rise and fall capacitance of one pin from the arc records of its side states, or from the
    two-stage delay loads of those states, largest over them (bench maps cell, pin, side-state label and edge
    to the loads)."""
    if not records:
        raise CapacitanceError("a pin needs at least one arc record")
    definition, aggregate = split(candidate)
    if definition == "blend":
        weight = int(aggregate) / 100
        ends = [pin_values(records, end, bench) for end in BLEND_ENDS]
        return {edge: (1 - weight) * ends[0][edge] + weight * ends[1][edge] for edge in EDGES}
    if definition == "bench":
        values = {}
        for record in records:
            cell, pin, label = record["cell"], record["pin"], record["label"]
            try:
                found = {edge: bench[(cell, pin, label, edge)]["delay"] for edge in EDGES}
            except (KeyError, TypeError):
                raise CapacitanceError(f"{cell} {pin} ({record['side']}) has no two-stage delay load") from None
            values = {edge: max(values.get(edge, 0.0), found[edge]) for edge in EDGES}
        return values
    values = {}
    for edge in EDGES:
        states = [state_value(record, definition, edge) for record in records]
        values[edge] = max(states) if aggregate == "max" else sum(states) / len(states)
    return values


# choice on the tuning chains

def figures_of(path_errors_pct, node_slew_errors_pct):
    """Fastest and slowest signed path error and the worst node-slew error of one candidate."""
    values = list(path_errors_pct) + list(node_slew_errors_pct)
    if not path_errors_pct or not node_slew_errors_pct or not all(math.isfinite(value) for value in values):
        raise CapacitanceError("a candidate needs finite path and node-slew errors")
    return {"fastest_pct": min(path_errors_pct), "slowest_pct": max(path_errors_pct),
            "node_slew_worst_pct": max(abs(value) for value in node_slew_errors_pct)}


def choose(figures, fast_limit=FAST_LIMIT_PCT, tie=SLOW_TIE_PCT, path_limit=PATH_LIMIT_PCT):
    """The candidate with the smallest worst slow error among those whose path errors stay within the path
    limit and whose fast errors stay within the fast limit.

    The path limit comes first: when no candidate keeps every path within it, all candidates go on to the fast
    rule. Candidates within the tie of the best slow error go to the smallest node-slew error. When no
    candidate keeps its fast errors within the limit, the one with the smallest fast error is chosen."""
    if not figures:
        raise CapacitanceError("no candidate to choose from")
    for name, values in figures.items():
        split(name)
        if not isinstance(values, dict) or any(
                not isinstance(values.get(key), (int, float)) or not math.isfinite(values[key])
                for key in FIGURE_KEYS):
            raise CapacitanceError(f"candidate {name} lacks a finite {', '.join(FIGURE_KEYS)}")
    order = {name: CANDIDATES.index(name) for name in figures}
    within = {name: values for name, values in figures.items()
              if max(-values["fastest_pct"], values["slowest_pct"]) <= path_limit}
    limited = within or figures
    eligible = [name for name in limited if limited[name]["fastest_pct"] >= -fast_limit]
    if not eligible:
        chosen = max(limited, key=lambda name: (limited[name]["fastest_pct"], -order[name]))
        return chosen, (f"no candidate keeps its fast path errors within {fast_limit:g}%, so the one with the "
                        f"smallest fast error is written")
    slow = {name: max(0.0, figures[name]["slowest_pct"]) for name in eligible}
    best = min(slow.values())
    tied = [name for name in eligible if slow[name] <= best + tie]
    chosen = min(tied, key=lambda name: (figures[name]["node_slew_worst_pct"], slow[name], order[name]))
    first = f"whose paths stay within {path_limit:g}% and " if within else \
        f"(none keeps every path within {path_limit:g}%) "
    return chosen, (f"smallest worst slow path error among the candidates {first}whose fast errors stay within "
                    f"{fast_limit:g}%, ties within {tie:g} percentage points going to the smaller node-slew error")


def blend_position(candidate):
    """Percentage of the way from the midpoint end to the two-stage end of the blend range, or None for a
    candidate off the range."""
    definition, aggregate = split(candidate)
    if candidate in BLEND_ENDS:
        return 100 * BLEND_ENDS.index(candidate)
    return int(aggregate) if definition == "blend" else None


def range_note(chosen, figures, path_limit=PATH_LIMIT_PCT):
    """A line for a pick at either end of the blend range, with the margin that its worst tuning path leaves
    under the path limit, or None."""
    if chosen not in BLEND_ENDS:
        return None
    end = ("midpoint", "two-stage")[BLEND_ENDS.index(chosen)]
    values = figures[chosen]
    worst = max(-values["fastest_pct"], values["slowest_pct"])
    return (f"{chosen} lies at the {end} end of the blend range from {BLEND_ENDS[0]} to {BLEND_ENDS[1]}; its "
            f"worst tuning path error is {worst:.2f}%, {path_limit - worst:.2f} points under {path_limit:g}%")


def read_choice(path):
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} is missing; run arc-effort capacitance first")
    try:
        chosen = json.loads(path.read_text())["chosen"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CapacitanceError(f"{path} is garbled: {error}") from None
    split(chosen)
    return chosen
