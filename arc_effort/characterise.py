import concurrent.futures
import copy
import json
import math
import multiprocessing
import sys
import time
from pathlib import Path

import numpy

from . import cells, decks, engine, fit, kit, measure, power, report

FANOUTS = tuple(range(1, 9))
FO4 = 4
# the smallest written pin capacitance is an effective load, which was measured at no less than 0.68 of its
# pin's charge, so half the smallest charge lies under every written value
LOAD_FLOOR_SHARE = 0.5
LOAD_HIGH_FF = 12.0
FIT_LOAD_POINTS = 4
QUANTITIES = ("delay", "slew")
TABLES = tuple(f"{quantity}_{edge}" for quantity in QUANTITIES for edge in measure.EDGES)
ENERGY_TABLES = tuple(f"energy_{edge}" for edge in measure.EDGES)
# both limits take 5% of the value, with floors of 2 ps and 0.05 fJ
ENERGY_SCALE = fit.LIMIT_PS / power.ENERGY_FLOOR_FJ
if fit.LIMIT_PERCENT != power.ENERGY_PERCENT:
    raise ImportError("the energy tables are scaled into delay units, which needs one percent for both limits")


def _arc_id(cell, state):
    return f"{cell.name}/{state.pin}/{state.label}"


def _effort_record(gate, tau, edge):
    fit_line = fit.line(fit.FIT_FANOUTS, [gate[h]["points"][edge].delay for h in fit.FIT_FANOUTS])
    effort = fit.effort(fit_line, tau)
    held = []
    for h in fit.HELD_OUT_FANOUTS:
        measured = gate[h]["points"][edge].delay
        predicted = float(effort.delay(h))
        held.append({"h": h, "ngspice_ps": measured, "model_ps": predicted,
                     "ratio": float(fit.ratio(predicted, measured))})
    return {"g": effort.g, "p": effort.p, "intercept_ps": fit_line.intercept, "slope_ps": fit_line.slope,
            "residuals_ps": fit_line.residuals, "held_out": held,
            "fo4_delay_ps": gate[FO4]["points"][edge].delay, "fo4_slew_ps": gate[FO4]["points"][edge].slew,
            "chain_input_slew_ps": gate[FO4]["points"][edge].input_slew,
            "fo4_supply_charge_fc": gate[FO4]["points"][edge].supply_charge,
            "gate_delays_ps": {str(h): gate[h]["points"][edge].delay for h in FANOUTS},
            "gate_slews_ps": {str(h): gate[h]["points"][edge].slew for h in FANOUTS},
            "slew_slope_ps": fit.line(fit.FIT_FANOUTS, [gate[h]["points"][edge].slew for h in fit.FIT_FANOUTS]).slope}


def characterise(build, cell_names, corner=decks.TT, workers=None, log=sys.stdout):
    """Measure, fit and judge every arc of the cells, one flavour at a time."""
    started = time.monotonic()
    by_flavour = {}
    for name in cell_names:
        by_flavour.setdefault(kit.split_cell(name)[1], []).append(name)
    summary = {"runs": 0, "cached": 0, "failed": 0, "drivers": set(), "peak_rss_mb": 0.0}
    for flavour, names in by_flavour.items():
        header = kit.read_header(kit.header_liberty(corner.name, flavour))
        runner = measure.Runner(build, header, corner, workers)
        _flavour(runner, build, flavour, names, corner, header, log)
        statistics = runner.engine.statistics
        summary["runs"] += statistics.runs
        summary["cached"] += statistics.cached
        summary["failed"] += statistics.failed
        summary["drivers"] |= statistics.drivers
        summary["peak_rss_mb"] = max(summary["peak_rss_mb"], statistics.peak_rss_mb)
    summary["drivers"] = sorted(summary["drivers"])
    summary["seconds"] = round(time.monotonic() - started, 1)
    summary["workers"] = runner.engine.workers
    return summary


def _flavour(runner, build, flavour, names, corner, header, log):
    inverter_name = decks.inverter(flavour)
    for name in {inverter_name, *names}:
        kit.write_prepared(name, build)
    engine.prepare_build(build, corner.name)
    cell_objects = [cells.cell(name) for name in names]
    inverter = cells.cell(inverter_name)
    inverter_state = inverter.side_states("A")[0]
    arcs = [(cell, state) for cell in cell_objects for state in cells.arcs(cell)]

    # chain edge and gate loads
    tasks = [runner.shape_task(flavour)] + runner.gate_tasks(inverter, inverter_state, FANOUTS)
    for cell, state in arcs:
        tasks += runner.gate_tasks(cell, state, FANOUTS)
    print(f"{flavour}: chain edge and gate loads, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} gate loads")
    shape = measure.shape_from_levels(outcomes[0].values)
    step = len(FANOUTS)
    inverter_gate = runner.gate_results(inverter_state, FANOUTS, outcomes[1:1 + step])
    rise = fit.line(fit.FIT_FANOUTS, [inverter_gate[h]["points"]["rise"].delay for h in fit.FIT_FANOUTS])
    fall = fit.line(fit.FIT_FANOUTS, [inverter_gate[h]["points"]["fall"].delay for h in fit.FIT_FANOUTS])
    tau = fit.tau_from_inverter(rise, fall)
    records = {}
    for number, (cell, state) in enumerate(arcs):
        chunk = outcomes[1 + step * (number + 1): 1 + step * (number + 2)]
        gate = runner.gate_results(state, FANOUTS, chunk)
        capacitance = gate[FO4]["capacitance"]
        records[_arc_id(cell, state)] = {
            "cell": cell.name, "pin": state.pin, "side": state.text, "when": state.when, "label": state.label,
            "sense": state.sense, "capacitance_ff": capacitance,
            "gate": {edge: _effort_record(gate, tau, edge) for edge in measure.EDGES},
        }

    # leakage of every input vector, for the energies of the table runs
    tasks, vectors = [], []
    for cell in cell_objects:
        deck = decks.leakage_bench(cell, corner)
        for levels, output in cell.vectors():
            vectors.append((cell, levels, output))
            tasks.append(engine.Task(deck, decks.leakage_parameters(levels), power.leakage_measures(cell.inputs),
                                     f"vector {power.vector_when(levels)}"))
    print(f"{flavour}: leakage of every input vector, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} leakage")
    leakage = {cell.name: {} for cell in cell_objects}
    for (cell, levels, output), outcome in zip(vectors, outcomes):
        leakage[cell.name][levels] = power.leakage_of(outcome.values, corner.vdd, levels, output,
                                                      f"{outcome.task.title} ({outcome.task.label})")

    # ranges of the flavour and corner, from its own range pass
    path = ranges_path(build, corner.name, flavour)
    ranges = read_ranges(path)
    if (ranges.get("flavour"), ranges.get("corner")) != (flavour, corner.name):
        raise fit.FitError(f"{path} holds the ranges of {ranges.get('flavour')} at {ranges.get('corner')}, not of "
                           f"{flavour} at {corner.name}")
    load_floor, slews = ranges["load_floor_ff"], tuple(ranges["slews"])
    print(f"{flavour}: input slew {slews[0]:g} to {slews[-1]:g} ps and load {load_floor:.4g} to "
          f"{ranges['load_top_ff']:g} fF from {path}", file=log, flush=True)

    # lumped-load fit grid, one load span for the flavour, at the loads that the decks print
    fit_loads = [float(f"{value:.6g}") for value in numpy.geomspace(load_floor, ranges["load_top_ff"],
                                                                     FIT_LOAD_POINTS)]
    grid = [(slew, load) for slew in slews for load in fit_loads]
    grids, tasks = {}, []
    for cell, state in arcs:
        grids[_arc_id(cell, state)] = (fit_loads, grid)
        tasks += runner.lumped_tasks(cell, state, shape, grid)
    print(f"{flavour}: lumped-load fit grid, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} fit grid")
    jobs = _lumped_jobs(runner, arcs, grids, outcomes, leakage, shape)
    for identity, *_ in jobs:
        records[identity]["fit_slews"] = list(slews)
    print(f"{flavour}: fitting {len(jobs)} arcs", file=log, flush=True)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(runner.engine.workers, len(jobs)),
                                                mp_context=context) as pool:
        for identity, fields in zip([job[0] for job in jobs], pool.map(_fit_arc, *zip(*[job[1:] for job in jobs]))):
            records[identity].update(fields)

        # one written grid per pin
        pins = [(cell, pin) for cell in cell_objects for pin in cell.inputs]
        pin_records = [[records[_arc_id(cell, state)] for state in cell.side_states(pin)] for cell, pin in pins]
        print(f"{flavour}: written grids of {len(pins)} pins", file=log, flush=True)
        for group, fields in zip(pin_records, pool.map(_pin_grid, pin_records)):
            for record in group:
                record.update(fields[record["label"]])

    # unseen points, rings and transfer sweeps
    tasks, unseen = [], {}
    ring_pins = []
    for cell in cell_objects:
        for pin in cell.inputs:
            fo1 = [records[_arc_id(cell, state)]["gate"][edge]["gate_delays_ps"]["1"]
                   for state in cell.side_states(pin) for edge in measure.EDGES]
            ring_pins.append((cell, pin))
            tasks.append(runner.ring_task(cell, pin, sum(fo1) / len(fo1)))
    for cell, state in arcs:
        tasks.append(runner.transfer_task(cell, state))
    holding = [(cell, state) for cell in cell_objects for pin in cell.inputs for state in cell.holding_states(pin)]
    for cell, state in holding:
        tasks += runner.input_energy_tasks(cell, state, shape, slews, load_floor)
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        unseen[identity] = _unseen_of(records[identity])
        tasks += runner.lumped_tasks(cell, state, shape, unseen[identity])
    print(f"{flavour}: rings, transfer sweeps and unseen points, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} unseen points")
    rings = {}
    for (cell, pin), outcome in zip(ring_pins, outcomes):
        rings[(cell.name, pin)] = runner.ring_results(outcome)
    for number, (cell, state) in enumerate(arcs):
        record = records[_arc_id(cell, state)]
        record["transfer"] = runner.transfer_results(state, outcomes[len(ring_pins) + number])
        ring_state = decks.inverting_state(cell, state.pin)
        if ring_state == state:
            record["ring"] = rings[(cell.name, state.pin)]
    position = len(ring_pins) + len(arcs)
    input_power = {cell.name: [] for cell in cell_objects}
    for cell, state in holding:
        chunk = outcomes[position:position + len(slews)]
        position += len(slews)
        held = int(state.sense.split()[-1])
        energies = [power.input_energies(outcome.values, slew, load_floor, held,
                                         _state_leakage(leakage[cell.name], state), shape, header, corner,
                                         f"{outcome.task.title} ({outcome.task.label})")
                    for slew, outcome in zip(slews, chunk)]
        input_power[cell.name].append({"pin": state.pin, "side": state.text, "when": state.when, "held": held,
                                       "load_ff": load_floor, "slews": list(slews),
                                       **{f"energy_{edge}": [item[edge] for item in energies]
                                          for edge in measure.EDGES},
                                       "largest_bump_v": max(item[f"moved_{edge}_v"] for item in energies
                                                             for edge in measure.EDGES)})
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        points = unseen[identity]
        chunk = outcomes[position:position + len(points)]
        results = runner.lumped_results(state, points, chunk)
        position += len(points)
        measured = [{**_values(result), **_point_energies(result, point, state, leakage[cell.name], shape, header,
                                                           corner, outcome.task.title)}
                    for result, point, outcome in zip(results, points, chunk)]
        _judge_arc(records[identity], points, measured)
        _ring_check(records[identity], tau)

    # one file per cell
    for cell in cell_objects:
        arcs_of_cell = [records[_arc_id(cell, state)] for state in cells.arcs(cell)]
        document = {
            "cell": cell.name, "flavour": flavour, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "function": cell.function, "inputs": list(cell.inputs), "area": kit.cell_area(cell.name),
            "tau_ps": tau, "inverter_slopes_ps": {"rise": rise.slope, "fall": fall.slope},
            "driver_shape": shape, "header_source": header.source,
            "leakage": [{"when": power.vector_when(levels), "levels": dict(levels), "output": output,
                         **leakage[cell.name][levels]} for levels, output in cell.vectors()],
            "input_power": input_power[cell.name], "arcs": arcs_of_cell,
        }
        document["cell_leakage_nw"] = sum(item["leakage_nw"] for item in document["leakage"]) / len(
            document["leakage"])
        path = report.model_path(build, corner.name, cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document, indent=1))
        for record in arcs_of_cell:
            state = "kept" if record["kept"] else f"left out: {record['reason']}"
            print(f"  {cell.name} {record['pin']} {record['side']}: worst ratio {record['worst_ratio']:.2f} "
                  f"at {record['worst_point']}, {state}", file=log, flush=True)


def _state_leakage(leakage, state):
    """Leakage in nW that the cell's own supply delivers at a side state, with its pin low and with it high."""
    levels = dict(state.levels)
    out = []
    for level in (0, 1):
        vector = {**levels, state.pin: level}
        matches = [value["supply_nw"] for key, value in leakage.items() if dict(key) == vector]
        if len(matches) != 1:
            raise power.PowerError(f"no leakage of the vector {vector}")
        out.append(matches[0])
    return tuple(out)


def _point_energies(result, point, state, leakage, shape, header, corner, title):
    """Energies of both output edges of one table run."""
    slew, load = point
    values = {f"{name}_{edge}": getattr(result[edge], attribute) for edge in measure.EDGES
              for name, attribute in (("delay", "delay"), ("supply_charge", "supply_charge"))}
    return power.arc_energies(values, slew, load, state.sense, _state_leakage(leakage, state), shape, header,
                              corner, title)


def _lumped_jobs(runner, arcs, grids, outcomes, leakage, shape):
    position, jobs = 0, []
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        fit_loads, grid = grids[identity]
        chunk = outcomes[position:position + len(grid)]
        results = runner.lumped_results(state, grid, chunk)
        energies = [_point_energies(result, point, state, leakage[cell.name], shape, runner.header, runner.corner,
                                    outcome.task.title) for result, point, outcome in zip(results, grid, chunk)]
        position += len(grid)
        jobs.append((identity, grid, results, fit_loads, energies))
    return jobs


# ranges

SLEW_FLOOR_ROUNDS = 3
SLEW_FLOOR_SETTLED = 0.02
SLEW_FLOOR_STEP_PS = 0.1
TOP_SLEWS = (80.0, 160.0, 320.0, 480.0, 640.0, 960.0)


def catalogue(flavour):
    return [f"{base}_ASAP7_75t_{flavour}" for base in cells.CATALOGUE]


def ranges_path(build, corner_name, flavour):
    return Path(build) / "model" / corner_name / f"ranges_{flavour}.json"


def ranges_pass(build, flavour, corner, workers=None, log=sys.stdout):
    """Load and slew axes of a flavour and corner from every arc of its catalogue, before any table."""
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
        raise fit.FitError(f"{flavour}: pin capacitance {smallest[0]:.4g} fF of {smallest[1]} is not positive")
    slew_floor, slew_reason = _slew_floor(runner, arcs, shape, load_floor, flavour, log)
    slews = [slew_floor] + [slew for slew in fit.GRID_SLEWS[1:] if slew_floor < slew <= top]
    ranges = {"flavour": flavour, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "load_floor_ff": round(load_floor, 6), "load_top_ff": LOAD_HIGH_FF, "slews": slews,
              "load_floor": {"smallest_ff": smallest[0], "arc": smallest[1]}, "slew_floor": slew_reason,
              "slew_top": top_reason, "runs": runner.engine.statistics.runs + runner.engine.statistics.cached}
    print(f"{flavour} {corner.name}: input slew {slews[0]:g} to {top:g} ps, because the load floor gives output "
          f"slews down to {slew_reason['fastest_ps']:.2f} ps ({slew_reason['arc']}) from a "
          f"{slew_reason['input_ps']:g} ps input, and the top load gives output slews up to "
          f"{top_reason['slowest_ps']:.1f} ps ({top_reason['arc']}) from a {top:g} ps input; every output slew is "
          f"some stage's input slew", file=log)
    print(f"{flavour} {corner.name}: load {load_floor:.4g} to {LOAD_HIGH_FF:g} fF, half the smallest pin "
          f"capacitance of the flavour, {smallest[0]:.4g} fF ({smallest[1]}), so that every written pin "
          f"capacitance lies inside every table", file=log, flush=True)
    path = ranges_path(build, corner.name, flavour)
    write_ranges(path, ranges)
    return path, ranges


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
            identity = _arc_id(cell, state)
            for edge in measure.EDGES:
                slowest = max(slowest or (result[edge].slew, identity), (result[edge].slew, identity))
                charge = (result[edge].pin_charge / vdd, identity)
                smallest = min(smallest or charge, charge)
        if slowest[0] <= top:
            return top, {"slowest_ps": slowest[0], "arc": slowest[1], "input_ps": top}, smallest
    raise fit.FitError(f"{flavour}: the top load gives output slews above the top slew of {tops[-1]:g} ps")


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
        fastest = min((result[edge].slew, _arc_id(cell, state))
                      for (cell, state), outcome in zip(arcs, outcomes)
                      for result in runner.lumped_results(state, [(start, load)], [outcome])
                      for edge in measure.EDGES)
        following, floor = settle_floor(start, fastest[0])
        if floor is not None:
            if not floor > 0:
                raise fit.FitError(f"{flavour}: the fastest output slew {fastest[0]:.4g} ps gives no slew floor")
            return round(floor, 4), {"fastest_ps": fastest[0], "arc": fastest[1], "input_ps": start,
                                     "load_ff": load, "rounds": number}
        start = following
    raise fit.FitError(f"{flavour}: the fastest output slew at {load:.4g} fF still fell after {rounds} rounds "
                       f"(last {fastest[0]:.4g} ps from {start:g} ps)")


def write_ranges(path, ranges):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(ranges, indent=1))
    temporary.replace(path)


def read_ranges(path):
    path = Path(path)
    if not path.is_file():
        raise fit.FitError(f"{path} is missing; run the range pass of the flavour and corner first")
    try:
        ranges = json.loads(path.read_text())
        floor, top, slews = float(ranges["load_floor_ff"]), float(ranges["load_top_ff"]), ranges["slews"]
        slews = [float(value) for value in slews]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise fit.FitError(f"{path} is garbled: {error}") from None
    if not 0 < floor < top or len(slews) < 2 or slews[0] <= 0 or any(b <= a for a, b in zip(slews, slews[1:])):
        raise fit.FitError(f"{path}: the loads must run from a positive floor up to the top, and the slews must "
                           f"be positive and rising")
    return {**ranges, "load_floor_ff": floor, "load_top_ff": top, "slews": slews}


def _unseen_of(record):
    """The unseen points that the written grid of an arc asks for, none without a grid."""
    if record.get("grid") is None:
        return []
    return fit.unseen_points(record["fit_slews"], record["fit_loads"], record["grid"]["slews"],
                             record["grid"]["loads"])


def _values(result):
    return {f"{quantity}_{edge}": getattr(result[edge], quantity) for quantity in QUANTITIES for edge in measure.EDGES}


def _fit_arc(grid, results, fit_loads, energies):
    points = [{"slew": slew, "load": load, **_values(result),
               **{f"supply_charge_{edge}": result[edge].supply_charge for edge in measure.EDGES}, **energy}
              for (slew, load), result, energy in zip(grid, results, energies)]
    return _fit_points(points, fit_loads)


def _fit_points(points, fit_loads):
    """The table form of every table of an arc, fitted on its measured points."""
    record = {"fit_loads": fit_loads, "tables": {}, "energy": {}, "fit_problem": None, "fit_points": points}
    slews = numpy.array([point["slew"] for point in points])
    loads = numpy.array([point["load"] for point in points])
    try:
        for key in TABLES:
            chosen = fit.table_fit(slews, loads, numpy.array([point[key] for point in points]))
            record["tables"][key] = {"form": chosen.form, "values": chosen.values,
                                     "worst_fit_ratio": chosen.worst_fit_ratio}
        for key in ENERGY_TABLES:
            chosen = power.energy_fit(slews, loads, numpy.array([point[key] for point in points]))
            record["energy"][key] = {"form": chosen.form, "knees": chosen.knees, "values": chosen.values,
                                     "worst_fit_ratio": chosen.worst_fit_ratio}
    except (fit.FitError, power.PowerError) as error:
        record["fit_problem"] = str(error)
    return record


def _pin_grid(records):
    """The written grid of a pin, and each side state's problem with it."""
    out = {record["label"]: {"grid": None, "grid_problem": None} for record in records}
    failed = [record["label"] for record in records if record["fit_problem"]]
    if failed:
        for record in records:
            out[record["label"]]["grid_problem"] = record["fit_problem"] or f"side state {failed[0]} has no fit"
        return out
    states = [fit.table_models(record) for record in records]
    # the energy tables join the interpolation check in units where their limit is that of a delay
    energies = [{key: fit.Scaled(model, ENERGY_SCALE) for key, model in power.energy_models(record).items()}
                for record in records]
    try:
        slews, loads = fit.pin_grid([{**state, **energy} for state, energy in zip(states, energies)],
                                    records[0]["fit_loads"][0], records[0]["fit_loads"][-1],
                                    slews=records[0]["fit_slews"])
    except fit.FitError as error:
        for record in records:
            out[record["label"]]["grid_problem"] = str(error)
        return out
    axes = (numpy.array(slews)[:, None], numpy.array(loads)[None, :])
    shared = []
    if len(records) > 1:
        # the slowest state's slew can step down with load where a faster-switching state takes over
        for key, model in fit.slowest_models(records).items():
            problem = fit.check_table(model(*axes), rising=key.startswith("delay"),
                                      positive=key.startswith("slew"))
            if problem:
                shared.append(f"slowest {key}: {problem}")
    for record, models in zip(records, states):
        problems = list(shared)
        for key, model in models.items():
            problem = fit.check_table(model(*axes), positive=key.startswith("slew"))
            if problem:
                problems.append(f"{key}: {problem}")
        out[record["label"]] = {"grid": {"slews": slews, "loads": loads}, "grid_problem": "; ".join(problems) or None}
    return out


def _ring_check(record, tau):
    if "ring" not in record or not record.get("tables"):
        return
    models = fit.table_models(record)
    delay_tables = {edge: models[f"delay_{edge}"] for edge in measure.EDGES}
    capacitance = sum(record["capacitance_ff"].values()) / 2
    record["ring"].update(measure.ring_p(record["ring"], record["gate"], tau, delay_tables, capacitance))
    record["ring"]["p_fitted"] = (record["gate"]["rise"]["p"] + record["gate"]["fall"]["p"]) / 2


def _judge_arc(record, points, measured):
    """Keep an arc only if its tables hold at every fit point and at every unseen point (``measured`` holds the
    values of each table at each of ``points``) and its gate-load model holds at the fanouts that its fit left out."""
    record["unseen_points"] = []
    ratios, labels, energy_ratios, energy_labels = [], [], [], []
    if record["grid"] is not None:
        models = fit.table_models(record)
        energy = power.energy_models(record)
        for kind, items in (("fit", [((point["slew"], point["load"]), point) for point in record["fit_points"]]),
                            ("unseen", list(zip(points, measured)))):
            for (slew, load), values in items:
                entry = {"slew": slew, "load": load, "kind": kind}
                for group, judge, unit, found, names in ((models, fit.ratio, "ps", ratios, labels),
                                                         (energy, power.energy_ratio, "fj", energy_ratios,
                                                          energy_labels)):
                    for key, model in group.items():
                        predicted = float(model(slew, load))
                        share = float(judge(predicted, values[key]))
                        entry[key] = {f"ngspice_{unit}": values[key], f"model_{unit}": predicted, "ratio": share}
                        found.append(share)
                        names.append(f"{key} {kind} slew {slew:g} ps load {load:g} fF")
                if kind == "unseen":
                    record["unseen_points"].append(entry)
                else:
                    entry.pop("kind")
        record["fit_judged"] = True
    held = [entry["ratio"] for edge in measure.EDGES for entry in record["gate"][edge]["held_out"]]
    held_labels = [f"gate-load {edge} h={entry['h']}" for edge in measure.EDGES
                   for entry in record["gate"][edge]["held_out"]]
    record["gate_heldout_worst_ratio"] = fit.worst(held, held_labels)[0]
    reasons = []
    if record["grid"] is None or record["grid_problem"]:
        reasons.append(record["grid_problem"] or "no grid")
        record["worst_ratio"], record["worst_point"] = float("nan"), "-"
    else:
        record["worst_ratio"], record["worst_point"] = fit.worst(ratios, labels)
        unseen_ratios = [entry[key]["ratio"] for entry in record["unseen_points"] for key in record["tables"]]
        record["table_unseen_worst_ratio"] = max(unseen_ratios)
        if record["worst_ratio"] > 1.0:
            reasons.append(f"table model misses by ratio {record['worst_ratio']:.2f} at {record['worst_point']}")
        record["energy_worst_ratio"], record["energy_worst_point"] = fit.worst(energy_ratios, energy_labels)
        record["energy_unseen_worst_ratio"] = max(entry[key]["ratio"] for entry in record["unseen_points"]
                                                  for key in record["energy"])
        if record["energy_worst_ratio"] > 1.0:
            reasons.append(f"energy model misses by ratio {record['energy_worst_ratio']:.2f} at "
                           f"{record['energy_worst_point']}")
    if record["gate_heldout_worst_ratio"] > 1.0:
        reasons.append(f"gate-load model misses by ratio {record['gate_heldout_worst_ratio']:.2f} at held-out h")
    record["kept"] = not reasons
    record["reason"] = "; ".join(reasons) or None


def probe_points(documents, seed, count):
    """Random arcs, loads and slews inside the written ranges of kept arcs; the same seed draws the same points."""
    random = numpy.random.default_rng(seed)
    arcs = [(document, record) for document in documents for record in document["arcs"] if record["kept"]]
    if not arcs or count < 1:
        raise ValueError("the probe needs kept arcs and a positive count")
    points = []
    for _ in range(count):
        document, record = arcs[int(random.integers(len(arcs)))]
        slews, loads = record["grid"]["slews"], record["grid"]["loads"]
        slew = float(numpy.exp(random.uniform(numpy.log(slews[0]), numpy.log(slews[-1]))))
        load = float(numpy.exp(random.uniform(numpy.log(loads[0]), numpy.log(loads[-1]))))
        points.append((document, record, round(slew, 3), round(load, 5)))
    return points


def probe(build, seed, count, corner=decks.TT, workers=None):
    """Direct runs at random points, each judged against the table form of its arc."""
    documents = report.load_models(build, corner.name)
    points = probe_points(documents, seed, count)
    results = []
    by_flavour = {}
    for point in points:
        by_flavour.setdefault(point[0]["flavour"], []).append(point)
    engine.prepare_build(build, corner.name)
    for flavour, items in by_flavour.items():
        runner = measure.Runner(build, kit.read_header(kit.header_liberty(corner.name, flavour)), corner, workers)
        # every delay bench includes the flavour's inverter, which a build of other cells may not have prepared
        kit.write_prepared(decks.inverter(flavour), build)
        tasks = []
        for document, record, slew, load in items:
            kit.write_prepared(document["cell"], build)
            cell = cells.cell(document["cell"])
            state = cell.side_state(record["pin"], record["side"])
            tasks += runner.lumped_tasks(cell, state, document["driver_shape"], [(slew, load)])
        outcomes = runner.run(tasks, f"{flavour} probe")
        for (document, record, slew, load), outcome in zip(items, outcomes):
            cell = cells.cell(document["cell"])
            state = cell.side_state(record["pin"], record["side"])
            measured = measure.points(outcome.values, state, corner.vdd, load=load, title=outcome.task.title)
            models = fit.table_models(record)
            for key, model in models.items():
                quantity, edge = key.split("_")
                value = getattr(measured[edge], quantity)
                predicted = float(model(slew, load))
                results.append({"arc": f"{record['cell']}/{record['pin']}", "side": record["side"], "table": key,
                                "slew": slew, "load": load, "ngspice_ps": value, "model_ps": predicted,
                                "ratio": float(fit.ratio(predicted, value))})
    return results


# refit without a run

FITTED = ("tables", "energy", "fit_problem", "grid", "grid_problem", "unseen_points", "fit_judged", "worst_ratio",
          "worst_point", "table_unseen_worst_ratio", "energy_worst_ratio", "energy_worst_point",
          "energy_unseen_worst_ratio", "kept", "reason", "gate_heldout_worst_ratio")


def _unseen_key(slew, load):
    return round(float(slew), 4), round(float(load), 5)


# the arcs that the refit tests refit: a staged form (XOR2xp5_R A at SS, B = 0), and a split form with
# energies at their knees (INVx1_R A at TT); each case holds every side state of its pin, because the grid of
# a pin is shared by its states
REFIT_CASES = (("ss", "XOR2xp5_ASAP7_75t_R", "A"), ("tt", "INVx1_ASAP7_75t_R", "A"))


def pin_case(document, pin):
    """A copy of a built model that holds the arcs of one pin only, with every measured value for a refit."""
    arcs = [record for record in document["arcs"] if record["pin"] == pin]
    if not arcs:
        raise fit.FitError(f"{document['cell']} has no arc of pin {pin}")
    missing = [record["side"] for record in arcs if "fit_points" not in record]
    if missing:
        raise fit.FitError(f"{document['cell']} {pin}: the arcs of {', '.join(missing)} hold no measured values; "
                           f"a refit case needs a fresh model of the build")
    return {**copy.deepcopy(document), "arcs": copy.deepcopy(arcs)}


def refit(documents, workers=1, judged=True):
    """Fit, grid and judge the arcs of built models again from the values that their runs measured, without a
    run. A grid that asks for an unseen point that the build did not run fails, naming the point. Unjudged, the
    arcs get their unseen points without values and no keep decision."""
    documents = copy.deepcopy(documents)
    records = [record for document in documents for record in document["arcs"]]
    measured = [{_unseen_key(entry["slew"], entry["load"]): {**{key: entry[key]["ngspice_ps"] for key in TABLES},
                                                             **{key: entry[key]["ngspice_fj"] for key in ENERGY_TABLES}}
                 for entry in record.get("unseen_points", [])} if judged else {} for record in records]
    for record in records:
        for key in FITTED:
            record.pop(key, None)
    jobs = [(record["fit_points"], record["fit_loads"]) for record in records]
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            fitted = list(pool.map(_fit_points, *zip(*jobs)))
    else:
        fitted = [_fit_points(*job) for job in jobs]
    for record, fields in zip(records, fitted):
        record.update(fields)
    for document in documents:
        pins = {}
        for record in document["arcs"]:
            pins.setdefault(record["pin"], []).append(record)
        for group in pins.values():
            fields = _pin_grid(group)
            for record in group:
                record.update(fields[record["label"]])
    for record, values in zip(records, measured):
        points = _unseen_of(record)
        if not judged:
            record.update(unseen_points=[{"slew": slew, "load": load} for slew, load in points], kept=None)
            continue
        missing = [point for point in points if _unseen_key(*point) not in values]
        if missing:
            raise fit.FitError(f"{record['cell']} {record['pin']} {record['side']}: the refitted grid asks for "
                               f"unseen points that the build did not run, first at slew {missing[0][0]:g} ps "
                               f"load {missing[0][1]:g} fF")
        _judge_arc(record, points, [values[_unseen_key(*point)] for point in points])
    return documents


REFIT_FLOOR_PS = 0.001
REFIT_FLOOR_FJ = 0.001
PARAMETER_SHARE = 1e-3


def parameter_moves(form_name, first, second, share=PARAMETER_SHARE):
    """Parameters of one table form that moved by more than the share of their value or of their pull's scale.
    A direction that the points leave free shows here even where the table values hardly move."""
    form = fit.form_by_name(form_name)
    moved = []
    for name, one, other in zip(form.names, first, second):
        if name in form.knees:
            size = abs(math.log(other / one)) if one > 0 and other > 0 else math.inf
        else:
            size = abs(other - one) / max(abs(one), form.pulled.get(name, 0.0))
        if not size <= share:
            moved.append(name)
    return moved


def refit_problems(reference, refitted, share=1e-6):
    """Differences of a refitted model from its reference: the form of every table and its parameters, the form
    and knees of every energy table, the arcs kept, the written grids, the unseen points that the grids ask for,
    and every table value on the grid that moved by more than the share of its value (of 1 fs or 0.001 fJ for a
    value under it). Also the largest such move and its table."""
    problems = []
    name = reference.get("cell")
    if name != refitted.get("cell") or len(reference["arcs"]) != len(refitted["arcs"]):
        return [f"{name}: the refitted model holds other cells or arcs"], (math.inf, name)
    worst = (0.0, None)
    for first, second in zip(reference["arcs"], refitted["arcs"]):
        label = f"{name} {first['pin']} {first['side']}"
        if (first["pin"], first["label"]) != (second["pin"], second["label"]):
            problems.append(f"{label}: the refitted arcs are in another order")
            continue
        for key in TABLES:
            tables = [record["tables"].get(key, {}) for record in (first, second)]
            if tables[0].get("form") != tables[1].get("form"):
                problems.append(f"{label} {key}: form {tables[0].get('form')} against {tables[1].get('form')}")
            elif tables[0]:
                moved = parameter_moves(tables[0]["form"], tables[0]["values"], tables[1]["values"])
                if moved:
                    problems.append(f"{label} {key}: parameters {', '.join(moved)} moved")
        for key in ENERGY_TABLES:
            tables = [record.get("energy", {}).get(key, {}) for record in (first, second)]
            if (tables[0].get("form"), tables[0].get("knees")) != (tables[1].get("form"), tables[1].get("knees")):
                problems.append(f"{label} {key}: form {tables[0].get('form')} {tables[0].get('knees')} against "
                                f"{tables[1].get('form')} {tables[1].get('knees')}")
        if first["kept"] != second["kept"]:
            problems.append(f"{label}: kept {first['kept']} against {second['kept']}")
        if first.get("grid") != second.get("grid"):
            problems.append(f"{label}: the written grids differ")
            continue
        points = [[_unseen_key(entry["slew"], entry["load"]) for entry in record["unseen_points"]]
                  for record in (first, second)]
        if points[0] != points[1]:
            problems.append(f"{label}: {len(points[0])} unseen points against {len(points[1])}, or others")
        if not first.get("grid"):
            continue
        axes = (numpy.array(first["grid"]["slews"])[:, None], numpy.array(first["grid"]["loads"])[None, :])
        models = [fit.table_models(record) for record in (first, second)]
        energies = [power.energy_models(record) if record.get("energy") else {} for record in (first, second)]
        for pair, keys, floor in ((models, TABLES, REFIT_FLOOR_PS), (energies, ENERGY_TABLES, REFIT_FLOOR_FJ)):
            for key in keys:
                if key not in pair[0] or key not in pair[1] or \
                        (pair[0][key].form, getattr(pair[0][key], "knees", None)) != \
                        (pair[1][key].form, getattr(pair[1][key], "knees", None)):
                    continue
                values = [model[key](*axes) for model in pair]
                difference = float(numpy.max(numpy.abs(values[1] - values[0])
                                             / numpy.maximum(numpy.abs(values[0]), floor)))
                if not difference <= share:
                    problems.append(f"{label} {key}: table values differ by {difference:.3g} of their value")
                if not difference <= worst[0]:
                    worst = (difference, f"{label} {key}")
    return problems, worst
