import concurrent.futures
import json
import multiprocessing
import sys
import time
from pathlib import Path

import numpy

from . import cells, decks, engine, fit, kit, measure

FANOUTS = tuple(range(1, 9))
FO4 = 4
LOAD_LOW_SHARE = 0.25
LOAD_HIGH_FF = 12.0
FIT_LOAD_POINTS = 4
QUANTITIES = ("delay", "slew")


def model_path(build, corner, cell_name):
    _, flavour = kit.split_cell(cell_name)
    return Path(build) / "model" / corner / flavour / f"{cell_name}.json"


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
            "gate_delays_ps": {str(h): gate[h]["points"][edge].delay for h in FANOUTS}}


def characterise(build, cell_names, corner=decks.TT, workers=None, log=sys.stdout):
    """Measure, fit and judge every arc of the cells, one flavour at a time."""
    started = time.monotonic()
    header = kit.read_header(kit.header_liberty(corner.name))
    by_flavour = {}
    for name in cell_names:
        by_flavour.setdefault(kit.split_cell(name)[1], []).append(name)
    summary = {"runs": 0, "cached": 0, "failed": 0, "drivers": set(), "peak_rss_mb": 0.0}
    for flavour, names in by_flavour.items():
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

    # lumped-load fit grid
    grids, tasks = {}, []
    for cell, state in arcs:
        record = records[_arc_id(cell, state)]
        pin_capacitance = sum(record["capacitance_ff"].values()) / 2
        fit_loads = [float(value) for value in numpy.geomspace(LOAD_LOW_SHARE * pin_capacitance, LOAD_HIGH_FF,
                                                               FIT_LOAD_POINTS)]
        grid = [(slew, load) for slew in fit.GRID_SLEWS for load in fit_loads]
        grids[_arc_id(cell, state)] = (fit_loads, grid)
        tasks += runner.lumped_tasks(cell, state, shape, grid)
    print(f"{flavour}: lumped-load fit grid, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} fit grid")
    position, jobs = 0, []
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        fit_loads, grid = grids[identity]
        results = runner.lumped_results(state, grid, outcomes[position:position + len(grid)])
        position += len(grid)
        jobs.append((identity, grid, results, fit_loads))
    _print_ranges(flavour, jobs, records, log)
    print(f"{flavour}: fitting {len(jobs)} arcs", file=log, flush=True)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(runner.engine.workers, len(jobs)),
                                                mp_context=context) as pool:
        for identity, fields in zip([job[0] for job in jobs], pool.map(_fit_arc, *zip(*[job[1:] for job in jobs]))):
            records[identity].update(fields)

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
    extra = len(tasks)
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        record = records[identity]
        if record.get("grid") is None:
            unseen[identity] = []
            continue
        points = fit.unseen_points(fit.GRID_SLEWS, grids[identity][0], record["grid"]["slews"],
                                   record["grid"]["loads"])
        unseen[identity] = points
        tasks += runner.lumped_tasks(cell, state, shape, points)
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
    position = extra
    for cell, state in arcs:
        identity = _arc_id(cell, state)
        points = unseen[identity]
        results = runner.lumped_results(state, points, outcomes[position:position + len(points)])
        position += len(points)
        _judge_arc(records[identity], points, results)
        _ring_check(records[identity], tau)

    # one file per cell
    for cell in cell_objects:
        arcs_of_cell = [records[_arc_id(cell, state)] for state in cells.arcs(cell)]
        document = {
            "cell": cell.name, "flavour": flavour, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "function": cell.function, "inputs": list(cell.inputs), "area": kit.cell_area(cell.name),
            "tau_ps": tau, "inverter_slopes_ps": {"rise": rise.slope, "fall": fall.slope},
            "driver_shape": shape, "header_source": header.source, "arcs": arcs_of_cell,
        }
        path = model_path(build, corner.name, cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(document, indent=1))
        for record in arcs_of_cell:
            state = "kept" if record["kept"] else f"left out: {record['reason']}"
            print(f"  {cell.name} {record['pin']} {record['side']}: worst ratio {record['worst_ratio']:.2f} "
                  f"at {record['worst_point']}, {state}", file=log, flush=True)


def _print_ranges(flavour, jobs, records, log):
    top = max(fit.GRID_SLEWS)
    slowest = max((result[edge].slew, identity) for identity, grid, results, _ in jobs
                  for (slew, load), result in zip(grid, results) if load == LOAD_HIGH_FF
                  for edge in measure.EDGES)
    inverter = [record for record in records.values() if record["cell"].startswith("INVx1_")]
    inverter_capacitance = sum(inverter[0]["capacitance_ff"].values()) / 2 if inverter else float("nan")
    print(f"{flavour}: input slew {min(fit.GRID_SLEWS):g} to {top:g} ps, because the top load gives output "
          f"slews up to {slowest[0]:.1f} ps ({slowest[1]}), each of which is some stage's input slew", file=log)
    print(f"{flavour}: load {LOAD_LOW_SHARE:g} C_in of the pin to {LOAD_HIGH_FF:g} fF, because a fanout-1 net "
          f"into a smaller pin gives h below 1, and {LOAD_HIGH_FF:g} fF is "
          f"{LOAD_HIGH_FF / inverter_capacitance:.1f} C_in of INVx1 with room for wire", file=log, flush=True)
    if slowest[0] > top:
        print(f"{flavour}: note that the slowest output slew is above the top input slew of the grid", file=log)


def _fit_arc(grid, results, fit_loads):
    record = {"fit_loads": fit_loads, "tables": {}}
    record["fit_points"] = [{"slew": slew, "load": load,
                             **{f"{quantity}_{edge}": getattr(result[edge], quantity)
                                for quantity in QUANTITIES for edge in measure.EDGES},
                             **{f"supply_charge_{edge}": result[edge].supply_charge for edge in measure.EDGES}}
                            for (slew, load), result in zip(grid, results)]
    slews = numpy.array([slew for slew, _ in grid])
    loads = numpy.array([load for _, load in grid])
    models = {}
    try:
        for quantity in QUANTITIES:
            for edge in measure.EDGES:
                measured = numpy.array([getattr(result[edge], quantity) for result in results])
                chosen = fit.table_fit(slews, loads, measured)
                models[f"{quantity}_{edge}"] = chosen
                record["tables"][f"{quantity}_{edge}"] = {"form": chosen.form, "values": chosen.values,
                                                          "worst_fit_ratio": chosen.worst_fit_ratio}
        slew_axis, load_axis = fit.written_grid(list(models.values()), fit_loads[0], fit_loads[-1])
        record["grid"] = {"slews": slew_axis, "loads": load_axis}
        problems = []
        for key, model in models.items():
            problem = fit.check_table(model(numpy.array(slew_axis)[:, None], numpy.array(load_axis)[None, :]))
            if problem:
                problems.append(f"{key}: {problem}")
        record["grid_problem"] = "; ".join(problems) or None
    except fit.FitError as error:
        record["grid"] = None
        record["grid_problem"] = str(error)
    return record


def _ring_check(record, tau):
    if "ring" not in record or not record.get("tables"):
        return
    delay_tables = {edge: fit.TableFit(record["tables"][f"delay_{edge}"]["form"],
                                       record["tables"][f"delay_{edge}"]["values"], 0.0, ())
                    for edge in measure.EDGES}
    capacitance = sum(record["capacitance_ff"].values()) / 2
    record["ring"].update(measure.ring_p(record["ring"], record["gate"], tau, delay_tables, capacitance))
    record["ring"]["p_fitted"] = (record["gate"]["rise"]["p"] + record["gate"]["fall"]["p"]) / 2


def _judge_arc(record, points, results):
    record["unseen_points"] = []
    ratios, labels = [], []
    if record["grid"] is not None:
        models = {key: fit.TableFit(table["form"], table["values"], table["worst_fit_ratio"], ())
                  for key, table in record["tables"].items()}
        for kind, items in (("fit", [((point["slew"], point["load"]), point) for point in record["fit_points"]]),
                            ("unseen", [((slew, load), {f"{quantity}_{edge}": getattr(result[edge], quantity)
                                                        for quantity in QUANTITIES for edge in measure.EDGES})
                                        for (slew, load), result in zip(points, results)])):
            for (slew, load), values in items:
                entry = {"slew": slew, "load": load, "kind": kind}
                for key, model in models.items():
                    predicted = float(model(slew, load))
                    share = float(fit.ratio(predicted, values[key]))
                    entry[key] = {"ngspice_ps": values[key], "model_ps": predicted, "ratio": share}
                    ratios.append(share)
                    labels.append(f"{key} {kind} slew {slew:g} ps load {load:g} fF")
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
    if record["gate_heldout_worst_ratio"] > 1.0:
        reasons.append(f"gate-load model misses by ratio {record['gate_heldout_worst_ratio']:.2f} at held-out h")
    record["kept"] = not reasons
    record["reason"] = "; ".join(reasons) or None
