import json
import math
import sys
from pathlib import Path

from . import cells, engine, fit, kit, measure, report

# the smallest written pin capacitance is an effective load, which was measured at no less than 0.68 of its
# pin's charge, so half the smallest charge lies under every written value
LOAD_FLOOR_SHARE = 0.5
LOAD_HIGH_FF = 12.0
SLEW_FLOOR_ROUNDS = 3
SLEW_FLOOR_SETTLED = 0.02
SLEW_FLOOR_STEP_PS = 0.1
TOP_SLEWS = (80.0, 160.0, 320.0, 480.0, 640.0, 960.0)
# the search for a load whose slowest output slew reaches the slew top
MAX_CAPACITANCE_STEP_FF = 0.01
MAX_CAPACITANCE_SHARE = 0.01
MAX_CAPACITANCE_ROUNDS = 8
FROZEN = ("flavour", "corner", "vdd", "temp", "load_floor_ff", "load_top_ff", "slews", "load_floor", "slew_floor",
          "slew_top")


class RangeError(fit.FitError):
    pass


def catalogue(flavour):
    return [f"{base}_ASAP7_75t_{flavour}" for base in cells.built_kinds()]


def arc_id(cell, state):
    return f"{cell.name}/{state.pin}/{state.label}"


def ranges_path(build, corner_name, flavour):
    return Path(build) / "model" / corner_name / f"ranges_{flavour}.json"


def frozen_path(corner_name, flavour):
    return report.shipped_root() / corner_name / f"ranges_{flavour}.json"


def write_ranges(path, ranges):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(ranges, indent=1) + "\n")
    temporary.replace(path)


def read_ranges(path):
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path} is missing; run the range pass of the flavour and corner first")
    try:
        ranges = json.loads(path.read_text())
        floor, top, slews = float(ranges["load_floor_ff"]), float(ranges["load_top_ff"]), ranges["slews"]
        slews = [float(value) for value in slews]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RangeError(f"{path} is garbled: {error}") from None
    if not 0 < floor < top or len(slews) < 2 or slews[0] <= 0 or any(b <= a for a, b in zip(slews, slews[1:])):
        raise RangeError(f"{path}: the loads must run from a positive floor up to the top, and the slews must "
                         f"be positive and rising")
    return {**ranges, "load_floor_ff": floor, "load_top_ff": top, "slews": slews}


def cell_load_top(ranges, name):
    """The top of one cell's load axis: the frozen load top, or the cut at its max_capacitance."""
    entry = ranges.get("cells", {}).get(name)
    if entry is None:
        raise RangeError(f"the range pass of {ranges.get('flavour')} at {ranges.get('corner')} did not measure "
                         f"{name}; run it with the cell named")
    if entry.get("refused"):
        raise RangeError(f"{name} is refused by the range pass: {entry['refused']}")
    cut = entry.get("max_capacitance_ff")
    if isinstance(cut, bool) or not isinstance(cut, (int, float)) or \
            not ranges["load_floor_ff"] < cut <= ranges["load_top_ff"]:
        raise RangeError(f"{name}: max_capacitance {cut!r} fF does not lie above the load start "
                         f"{ranges['load_floor_ff']:g} fF and up to the load top {ranges['load_top_ff']:g} fF")
    return float(cut)


# the range pass of cells against the frozen ends

def end_cells(frozen):
    """The cells of the arcs that set the frozen ends, which every range pass measures again."""
    return sorted({frozen[key]["arc"].split("/")[0] for key in ("load_floor", "slew_floor", "slew_top")})


def range_pass(build, flavour, corner, names, workers=None, log=sys.stdout, frozen_file=None):
    """Each arc's measured ends at the frozen axes of its flavour and corner, and each cell's max_capacitance,
    or its refusal with the figure that would need a re-axis."""
    frozen = read_ranges(frozen_file or frozen_path(corner.name, flavour))
    if (frozen.get("flavour"), frozen.get("corner")) != (flavour, corner.name):
        raise RangeError(f"the frozen ranges hold {frozen.get('flavour')} at {frozen.get('corner')}, not "
                         f"{flavour} at {corner.name}")
    names = list(names) + [name for name in end_cells(frozen) if name not in names]
    header = kit.read_header(kit.header_liberty(corner.name, flavour))
    runner = measure.Runner(build, header, corner, workers)
    for name in names:
        kit.write_prepared(name, build)
    engine.prepare_build(build, corner.name)
    shape = measure.shape_from_levels(runner.run([runner.shape_task(flavour)], f"{flavour} chain edge")[0].values)
    cell_objects = [cells.cell(name) for name in names]
    arcs = [(cell, state) for cell in cell_objects for state in cells.arcs(cell)]
    print(f"{flavour} {corner.name}: ends of {len(arcs)} arcs of {len(names)} cells at the frozen axes, slews "
          f"{frozen['slews'][0]:g} to {frozen['slews'][-1]:g} ps, loads {frozen['load_floor_ff']:g} to "
          f"{frozen['load_top_ff']:g} fF", file=log, flush=True)
    measured = measure_ends(runner, arcs, shape, frozen, corner.vdd)
    found = {}
    for cell in cell_objects:
        own = {key: value for key, value in measured.items() if key.startswith(f"{cell.name}/")}
        found[cell.name] = judge_cell(cell.name, own, frozen)
        if found[cell.name]["refused"] is None and found[cell.name]["max_capacitance_ff"] is None:
            found[cell.name].update(max_capacitance(runner, cell, shape, frozen, log))
    for name, entry in found.items():
        if entry["refused"]:
            print(f"  {name}: refused, {entry['refused']}", file=log, flush=True)
        else:
            print(f"  {name}: max_capacitance {entry['max_capacitance_ff']:g} fF ({entry['reason']})", file=log,
                  flush=True)
    statistics = runner.engine.statistics
    ranges = {**{key: frozen[key] for key in FROZEN}, "arcs": measured, "cells": found,
              "runs": statistics.runs + statistics.cached}
    path = ranges_path(build, corner.name, flavour)
    write_ranges(path, ranges)
    return path, ranges


def measure_ends(runner, arcs, shape, frozen, vdd):
    """Per arc: the fastest output slew at the load start from the input that settled the slew floor, and the
    slowest output slew and the smallest charge-measured pin capacitance at the load top from the top slew."""
    floor_point = (frozen["slew_floor"]["input_ps"], frozen["load_floor_ff"])
    top_point = (frozen["slews"][-1], frozen["load_top_ff"])
    tasks = []
    for cell, state in arcs:
        tasks += runner.lumped_tasks(cell, state, shape, [floor_point])
        tasks += runner.lumped_tasks(cell, state, shape, [top_point])
    outcomes = runner.run(tasks, "range ends")
    measured = {}
    for number, (cell, state) in enumerate(arcs):
        floor = runner.lumped_results(state, [floor_point], [outcomes[2 * number]])[0]
        top = runner.lumped_results(state, [top_point], [outcomes[2 * number + 1]])[0]
        measured[arc_id(cell, state)] = {
            "fastest_slew_ps": min(floor[edge].slew for edge in measure.EDGES),
            "slowest_slew_ps": max(top[edge].slew for edge in measure.EDGES),
            "pin_capacitance_ff": min(top[edge].pin_charge / vdd for edge in measure.EDGES)}
    return measured


def judge_cell(name, measured, frozen):
    """A cell's refusal, or its max_capacitance where its slowest output slew at the load top holds the slew
    top; None where a search must find it."""
    if not measured:
        raise RangeError(f"{name}: the range pass measured no arc")
    slew_floor, slew_top = frozen["slews"][0], frozen["slews"][-1]
    load_start, load_top = frozen["load_floor_ff"], frozen["load_top_ff"]
    fastest = min((values["fastest_slew_ps"], identity) for identity, values in measured.items())
    smallest = min((values["pin_capacitance_ff"], identity) for identity, values in measured.items())
    slowest = max((values["slowest_slew_ps"], identity) for identity, values in measured.items())
    reasons = []
    if fastest[0] < slew_floor:
        reasons.append(f"fastest output slew {fastest[0]:.6g} ps ({fastest[1]}) at the load start "
                       f"{load_start:g} fF from {frozen['slew_floor']['input_ps']:g} ps lies under the slew floor "
                       f"{slew_floor:g} ps")
    if smallest[0] < load_start:
        reasons.append(f"pin capacitance {smallest[0]:.6g} fF ({smallest[1]}) lies under the load start "
                       f"{load_start:g} fF")
    entry = {"refused": "; ".join(reasons) or None, "fastest_slew_ps": fastest[0], "fastest_arc": fastest[1],
             "smallest_pin_ff": smallest[0], "smallest_arc": smallest[1], "slowest_slew_ps": slowest[0],
             "slowest_arc": slowest[1], "max_capacitance_ff": None, "reason": None}
    if not reasons and slowest[0] <= slew_top:
        entry.update(max_capacitance_ff=load_top, reason=f"the load top, where {slowest[1]} gives "
                                                         f"{slowest[0]:.1f} ps from {slew_top:g} ps")
    return entry


def next_load(low, high, step=MAX_CAPACITANCE_STEP_FF):
    """A load on the step grid strictly between a point under the slew top and one past it, by linear
    interpolation, or None where no grid point lies between them; each point is (load, slowest slew less the
    top)."""
    (load_low, under), (load_high, over) = low, high
    first = (math.floor(load_low / step + 1e-9) + 1) * step
    last = (math.ceil(load_high / step - 1e-9) - 1) * step
    if first > last + 1e-9:
        return None
    load = math.floor((load_low + (load_high - load_low) * (-under) / (over - under)) / step + 1e-9) * step
    return round(min(max(load, first), last), 6)


def search_max_capacitance(slowest_at, top, load_start, load_top, step=MAX_CAPACITANCE_STEP_FF,
                           share=MAX_CAPACITANCE_SHARE, rounds=MAX_CAPACITANCE_ROUNDS):
    """The load on the step grid whose slowest output slew lies within the share under the top, by regula falsi
    from the load start and the load top. ``slowest_at(load)`` returns the slowest slew and its arc."""
    first = slowest_at(load_top)
    if first[0] <= top:
        return load_top, first
    start = slowest_at(load_start)
    if start[0] > top:
        raise RangeError(f"the slowest output slew at the load start, {start[0]:.6g} ps ({start[1]}), already "
                         f"passes the slew top {top:g} ps")
    low, high = (load_start, start[0] - top), (load_top, first[0] - top)
    for _ in range(rounds):
        load = next_load(low, high, step)
        if load is None:
            break
        found = slowest_at(load)
        if found[0] <= top:
            low = (load, found[0] - top)
            if found[0] >= (1 - share) * top:
                return load, found
        else:
            high = (load, found[0] - top)
    raise RangeError(f"no load on the {step:g} fF grid gives a slowest output slew within {share:.0%} under the "
                     f"slew top {top:g} ps after {rounds} rounds (between {low[0]:g} fF, {low[1] + top:.6g} ps, "
                     f"and {high[0]:g} fF, {high[1] + top:.6g} ps)")


def max_capacitance(runner, cell, shape, frozen, log):
    top, load_start, load_top = frozen["slews"][-1], frozen["load_floor_ff"], frozen["load_top_ff"]
    arcs = cells.arcs(cell)

    def slowest_at(load):
        tasks = [task for state in arcs for task in runner.lumped_tasks(cell, state, shape, [(top, load)])]
        outcomes = runner.run(tasks, f"{cell.name} max_capacitance")
        return max((result[edge].slew, arc_id(cell, state)) for state, outcome in zip(arcs, outcomes)
                   for result in runner.lumped_results(state, [(top, load)], [outcome]) for edge in measure.EDGES)

    load, (slew, arc) = search_max_capacitance(slowest_at, top, load_start, load_top)
    print(f"  {cell.name}: the slowest output slew reaches the top {top:g} ps at {load:g} fF ({arc}, "
          f"{slew:.1f} ps)", file=log, flush=True)
    return {"max_capacitance_ff": load, "reason": f"{arc} gives {slew:.1f} ps from {top:g} ps"}


def merged(committed, fresh):
    """The committed ranges with the fresh measured ends of the arcs and cells that a build ran."""
    problems = [key for key in FROZEN if committed.get(key) != fresh.get(key)]
    if problems:
        raise RangeError(f"the fresh ranges of {fresh.get('flavour')} at {fresh.get('corner')} differ from the "
                         f"frozen ones in {', '.join(problems)}; only a re-axis changes them")
    return {**committed, "arcs": {**committed.get("arcs", {}), **fresh["arcs"]},
            "cells": {**committed.get("cells", {}), **fresh["cells"]}}


# the re-axis: new frozen ends from every arc of the catalogue

def re_axis(build, flavour, corner, workers=None, log=sys.stdout):
    """Load and slew axes of a flavour and corner from every arc of its catalogue, written as the frozen ends.
    Every cell must then be built again."""
    header = kit.read_header(kit.header_liberty(corner.name, flavour))
    runner = measure.Runner(build, header, corner, workers)
    names = catalogue(flavour)
    for name in names:
        kit.write_prepared(name, build)
    engine.prepare_build(build, corner.name)
    shape = measure.shape_from_levels(runner.run([runner.shape_task(flavour)], f"{flavour} chain edge")[0].values)
    arcs = [(cell, state) for cell in map(cells.cell, names) for state in cells.arcs(cell)]
    top, top_reason, smallest = _slew_top(runner, arcs, shape, flavour, corner.vdd, log)
    load_floor = LOAD_FLOOR_SHARE * smallest[0]
    if not load_floor > 0:
        raise RangeError(f"{flavour}: pin capacitance {smallest[0]:.4g} fF of {smallest[1]} is not positive")
    slew_floor, slew_reason = _slew_floor(runner, arcs, shape, load_floor, flavour, log)
    slews = [slew_floor] + [slew for slew in fit.GRID_SLEWS[1:] if slew_floor < slew <= top]
    ranges = {"flavour": flavour, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "load_floor_ff": round(load_floor, 6), "load_top_ff": LOAD_HIGH_FF, "slews": slews,
              "load_floor": {"smallest_ff": smallest[0], "arc": smallest[1]}, "slew_floor": slew_reason,
              "slew_top": top_reason, "arcs": {}, "cells": {},
              "runs": runner.engine.statistics.runs + runner.engine.statistics.cached}
    print(f"{flavour} {corner.name}: input slew {slews[0]:g} to {top:g} ps and load {load_floor:.4g} to "
          f"{LOAD_HIGH_FF:g} fF, set by {slew_reason['arc']}, {top_reason['arc']} and {smallest[1]}", file=log,
          flush=True)
    write_ranges(frozen_path(corner.name, flavour), ranges)
    return frozen_path(corner.name, flavour), ranges


def _slew_top(runner, arcs, shape, flavour, vdd, log, tops=TOP_SLEWS):
    """The first top slew whose input at the top load gives output slews no slower than itself, and the
    smallest charge-measured pin capacitance seen on the way. Output slews rise with the input slew, so the
    input at the top is the slowest case below it."""
    smallest = None
    for top in tops:
        tasks = [task for cell, state in arcs
                 for task in runner.lumped_tasks(cell, state, shape, [(top, LOAD_HIGH_FF)])]
        print(f"{flavour}: output slews at {LOAD_HIGH_FF:g} fF from {top:g} ps, {len(tasks)} runs", file=log,
              flush=True)
        outcomes = runner.run(tasks, f"{flavour} slew top")
        slowest = None
        for (cell, state), outcome in zip(arcs, outcomes):
            result = runner.lumped_results(state, [(top, LOAD_HIGH_FF)], [outcome])[0]
            identity = arc_id(cell, state)
            for edge in measure.EDGES:
                slowest = max(slowest or (result[edge].slew, identity), (result[edge].slew, identity))
                charge = (result[edge].pin_charge / vdd, identity)
                smallest = min(smallest or charge, charge)
        if slowest[0] <= top:
            return top, {"slowest_ps": slowest[0], "arc": slowest[1], "input_ps": top}, smallest
    raise RangeError(f"{flavour}: the top load gives output slews above the top slew of {tops[-1]:g} ps")


def settle_floor(start, fastest, settled=SLEW_FLOOR_SETTLED, step=SLEW_FLOOR_STEP_PS):
    """The next trial input slew, or the settled floor of the slew axis as a second value."""
    if fastest >= start:
        return start, start
    if fastest >= (1 - settled) * start:
        return start, math.floor(fastest / step) * step
    return math.floor(fastest / step) * step, None


def _slew_floor(runner, arcs, shape, load, flavour, log, rounds=SLEW_FLOOR_ROUNDS):
    """The fastest output slew that the lightest load gives from the fastest input, by repeated runs of every arc."""
    start = fit.GRID_SLEWS[0]
    for number in range(1, rounds + 1):
        tasks = [task for cell, state in arcs for task in runner.lumped_tasks(cell, state, shape, [(start, load)])]
        print(f"{flavour}: fastest output slew at {load:.4g} fF from {start:g} ps, {len(tasks)} runs", file=log,
              flush=True)
        outcomes = runner.run(tasks, f"{flavour} slew floor")
        fastest = min((result[edge].slew, arc_id(cell, state))
                      for (cell, state), outcome in zip(arcs, outcomes)
                      for result in runner.lumped_results(state, [(start, load)], [outcome])
                      for edge in measure.EDGES)
        following, floor = settle_floor(start, fastest[0])
        if floor is not None:
            if not floor > 0:
                raise RangeError(f"{flavour}: the fastest output slew {fastest[0]:.4g} ps gives no slew floor")
            return round(floor, 4), {"fastest_ps": fastest[0], "arc": fastest[1], "input_ps": start,
                                     "load_ff": load, "rounds": number}
        start = following
    raise RangeError(f"{flavour}: the fastest output slew at {load:.4g} fF still fell after {rounds} rounds "
                     f"(last {fastest[0]:.4g} ps from {start:g} ps)")
