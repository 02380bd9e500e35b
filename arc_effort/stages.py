import concurrent.futures
import json
import multiprocessing

import numpy

from . import cells, decks, engine, fit, kit, measure, power, ranges, report, tables

FANOUTS = tuple(range(1, 9))
FO4 = 4
FIT_LOAD_POINTS = 4


def arc_id(cell, state):
    return f"{cell.name}/{state.pin}/{state.label}"


# prepare

def prepare(build, flavour, names, corner):
    """Prepared netlists of the cells and of the flavour's inverter; the cells, the inverter's arc and every arc."""
    inverter_name = decks.inverter(flavour)
    for name in {inverter_name, *names}:
        kit.write_prepared(name, build)
    engine.prepare_build(build, corner.name)
    cell_objects = [cells.cell(name) for name in names]
    inverter = cells.cell(inverter_name)
    inverter_state = inverter.side_states("A")[0]
    arcs = [(cell, state) for cell in cell_objects for state in cells.arcs(cell)]
    return cell_objects, inverter, inverter_state, arcs


# chain edge and gate loads

def effort_record(gate, tau, edge):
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


def gate_loads(runner, flavour, inverter, inverter_state, arcs, log):
    """The driver shape, tau from the inverter's gate loads with its two slopes, and the effort record of every
    arc."""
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
        records[arc_id(cell, state)] = {
            "cell": cell.name, "pin": state.pin, "side": state.text, "when": state.when, "label": state.label,
            "sense": state.sense, "capacitance_ff": capacitance,
            "gate": {edge: effort_record(gate, tau, edge) for edge in measure.EDGES},
        }
    return shape, tau, {"rise": rise.slope, "fall": fall.slope}, records


# leakage of every input vector, for the energies of the table runs

def vector_leakage(runner, flavour, cell_objects, corner, log):
    tasks, vectors = [], []
    for cell in cell_objects:
        deck = decks.leakage_bench(cell, corner)
        for levels, output in cell.vectors():
            vectors.append((cell, levels, output))
            tasks.append(engine.Task(deck, decks.leakage_parameters(levels), power.leakage_measures(cell.inputs),
                                     f"vector {power.vector_when(levels)}"))
    print(f"{flavour}: leakage of every input vector, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} leakage")
    out = {cell.name: {} for cell in cell_objects}
    for (cell, levels, output), outcome in zip(vectors, outcomes):
        out[cell.name][levels] = power.leakage_of(outcome.values, corner.vdd, levels, output,
                                                  f"{outcome.task.title} ({outcome.task.label})")
    return out


# frozen axes of the flavour and corner, each cell's load top cut at its max_capacitance

def frozen_axes(build, flavour, corner, cell_objects, log):
    path = ranges.ranges_path(build, corner.name, flavour)
    frozen = ranges.read_ranges(path)
    if (frozen.get("flavour"), frozen.get("corner")) != (flavour, corner.name):
        raise fit.FitError(f"{path} holds the ranges of {frozen.get('flavour')} at {frozen.get('corner')}, not of "
                           f"{flavour} at {corner.name}")
    load_tops = {cell.name: ranges.cell_load_top(frozen, cell.name) for cell in cell_objects}
    load_floor, slews = frozen["load_floor_ff"], tuple(frozen["slews"])
    print(f"{flavour}: input slew {slews[0]:g} to {slews[-1]:g} ps and load {load_floor:.4g} to "
          f"{frozen['load_top_ff']:g} fF from {path}", file=log, flush=True)
    return frozen, load_tops, load_floor, slews


# lumped-load fit grid, table and energy fits, and the written grid of every pin

def lumped_jobs(runner, arcs, grids, outcomes, leakage, shape):
    position, jobs = 0, []
    for cell, state in arcs:
        identity = arc_id(cell, state)
        fit_loads, grid = grids[identity]
        chunk = outcomes[position:position + len(grid)]
        results = runner.lumped_results(state, grid, chunk)
        energies = [tables.point_energies(result, point, state, leakage[cell.name], shape, runner.header,
                                          runner.corner, outcome.task.title)
                    for result, point, outcome in zip(results, grid, chunk)]
        position += len(grid)
        jobs.append((identity, grid, results, fit_loads, energies))
    return jobs


def table_fits(runner, flavour, cell_objects, arcs, records, load_tops, load_floor, slews, leakage, shape, log):
    """Fit every arc on its lumped-load grid, one load span for each cell at the loads that the decks print, and
    give every pin its written grid; the records gain both."""
    grids, tasks = {}, []
    for cell, state in arcs:
        fit_loads = [float(f"{value:.6g}") for value in numpy.geomspace(load_floor, load_tops[cell.name],
                                                                         FIT_LOAD_POINTS)]
        grid = [(slew, load) for slew in slews for load in fit_loads]
        grids[arc_id(cell, state)] = (fit_loads, grid)
        tasks += runner.lumped_tasks(cell, state, shape, grid)
    print(f"{flavour}: lumped-load fit grid, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} fit grid")
    jobs = lumped_jobs(runner, arcs, grids, outcomes, leakage, shape)
    for identity, *_ in jobs:
        records[identity]["fit_slews"] = list(slews)
    print(f"{flavour}: fitting {len(jobs)} arcs", file=log, flush=True)
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(runner.engine.workers, len(jobs)),
                                                mp_context=context) as pool:
        for identity, fields in zip([job[0] for job in jobs],
                                    pool.map(tables.fit_arc, *zip(*[job[1:] for job in jobs]))):
            records[identity].update(fields)

        # one written grid per pin
        pins = [(cell, pin) for cell in cell_objects for pin in cell.inputs]
        pin_records = [[records[arc_id(cell, state)] for state in cell.side_states(pin)] for cell, pin in pins]
        print(f"{flavour}: written grids of {len(pins)} pins", file=log, flush=True)
        for group, fields in zip(pin_records, pool.map(tables.pin_grid, pin_records)):
            for record in group:
                record.update(fields[record["label"]])


# rings, transfer sweeps, input energies and unseen points

def unseen_runs(runner, flavour, cell_objects, arcs, records, load_floor, slews, leakage, shape, header, corner,
                log):
    """One batch of runs: a ring per pin and a transfer sweep per arc, whose results the records gain, the input
    energies of every holding state, and the unseen points of every arc. Gives the input power of each cell and,
    per arc, its unseen points with the values measured there."""
    tasks, unseen = [], {}
    ring_pins = []
    for cell in cell_objects:
        for pin in cell.inputs:
            fo1 = [records[arc_id(cell, state)]["gate"][edge]["gate_delays_ps"]["1"]
                   for state in cell.side_states(pin) for edge in measure.EDGES]
            ring_pins.append((cell, pin))
            tasks.append(runner.ring_task(cell, pin, sum(fo1) / len(fo1)))
    for cell, state in arcs:
        tasks.append(runner.transfer_task(cell, state))
    holding = [(cell, state) for cell in cell_objects for pin in cell.inputs for state in cell.holding_states(pin)]
    for cell, state in holding:
        tasks += runner.input_energy_tasks(cell, state, shape, slews, load_floor)
    for cell, state in arcs:
        identity = arc_id(cell, state)
        unseen[identity] = tables.unseen_of(records[identity])
        tasks += runner.lumped_tasks(cell, state, shape, unseen[identity])
    print(f"{flavour}: rings, transfer sweeps and unseen points, {len(tasks)} runs", file=log, flush=True)
    outcomes = runner.run(tasks, f"{flavour} unseen points")

    # rings and transfer sweeps
    rings = {}
    for (cell, pin), outcome in zip(ring_pins, outcomes):
        rings[(cell.name, pin)] = runner.ring_results(outcome)
    for number, (cell, state) in enumerate(arcs):
        record = records[arc_id(cell, state)]
        record["transfer"] = runner.transfer_results(state, outcomes[len(ring_pins) + number])
        ring_state = decks.inverting_state(cell, state.pin)
        if ring_state == state:
            record["ring"] = rings[(cell.name, state.pin)]
    position = len(ring_pins) + len(arcs)

    # input energies
    input_power = {cell.name: [] for cell in cell_objects}
    for cell, state in holding:
        chunk = outcomes[position:position + len(slews)]
        position += len(slews)
        held = int(state.sense.split()[-1])
        energies = [power.input_energies(outcome.values, slew, load_floor, held,
                                         tables.state_leakage(leakage[cell.name], state), shape, header, corner,
                                         f"{outcome.task.title} ({outcome.task.label})")
                    for slew, outcome in zip(slews, chunk)]
        input_power[cell.name].append({"pin": state.pin, "side": state.text, "when": state.when, "held": held,
                                       "load_ff": load_floor, "slews": list(slews),
                                       **{f"energy_{edge}": [item[edge] for item in energies]
                                          for edge in measure.EDGES},
                                       "largest_bump_v": max(item[f"moved_{edge}_v"] for item in energies
                                                             for edge in measure.EDGES)})

    # unseen points
    measured = {}
    for cell, state in arcs:
        identity = arc_id(cell, state)
        points = unseen[identity]
        chunk = outcomes[position:position + len(points)]
        results = runner.lumped_results(state, points, chunk)
        position += len(points)
        measured[identity] = (points, [{**tables.table_values(result),
                                        **tables.point_energies(result, point, state, leakage[cell.name], shape,
                                                                header, corner, outcome.task.title)}
                                       for result, point, outcome in zip(results, points, chunk)])
    return input_power, measured


# judging

def judge(arcs, records, measured, tau):
    for cell, state in arcs:
        identity = arc_id(cell, state)
        tables.judge_arc(records[identity], *measured[identity])
        tables.ring_check(records[identity], tau)


# one file per cell

def write_models(build, flavour, corner, header, cell_objects, records, leakage, input_power, frozen, load_tops,
                 shape, tau, slopes, log):
    load_floor, slews = frozen["load_floor_ff"], tuple(frozen["slews"])
    for cell in cell_objects:
        arcs_of_cell = [records[arc_id(cell, state)] for state in cells.arcs(cell)]
        document = {
            "cell": cell.name, "flavour": flavour, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "function": cell.function, "inputs": list(cell.inputs), "area": kit.cell_area(cell.name),
            "max_capacitance_ff": load_tops[cell.name],
            "axes": {"slew_floor_ps": slews[0], "slew_top_ps": slews[-1], "load_start_ff": load_floor,
                     "load_top_ff": frozen["load_top_ff"]},
            "tau_ps": tau, "inverter_slopes_ps": slopes,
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
