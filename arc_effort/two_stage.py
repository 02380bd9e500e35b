from pathlib import Path

from . import cells, chain, decks, engine, kit, loads, measure

DRIVERS = (("INVx1", "A", None), ("NAND3xp33", "A", "B=1 C=1"), ("NOR2xp33", "B", "A=0"),
           ("MAJIxp5", "A", "B=1 C=0"), ("XOR2xp5", "A", "B=1"))
# the receivers of the correction's first benches keep their side states; every other pin takes its first
FIRST_RECEIVERS = {("INVx1", "A"): None, ("NAND3xp33", "C"): "A=1 B=1", ("MAJIxp5", "A"): "B=0 C=1",
                   ("NOR2xp33", "A"): "B=0", ("AOI22xp5", "A1"): "A2=1 B1=0 B2=0"}
# every further side state of a receiver pin is benched with two drivers of unlike strength
FURTHER_DRIVERS = (("INVx1", "A", None), ("NAND3xp33", "A", "B=1 C=1"))
FIT_POINTS = tuple((copies, wire, slew) for copies in (1, 4) for wire in (0.0, 1.8) for slew in (10.0, 40.0))
UNSEEN_POINTS = ((2, 0.6, 20.0), (3, 1.2, 28.0))
RECEIVER_LOAD_FF = 1.0
JUDGED = Path(__file__).resolve().parents[1] / "tests" / "cases" / "chains"


def cell_name(base, flavour):
    return f"{base}_ASAP7_75t_{flavour}"


def receivers():
    """Every input pin of the kinds built as a receiver, with the side state that its five-driver bench holds."""
    found = []
    for base in cells.built_kinds():
        cell = cells.cell(cell_name(base, "R"))
        for pin in cell.inputs:
            if (base, pin) in FIRST_RECEIVERS:
                found.append((base, pin, FIRST_RECEIVERS[(base, pin)]))
            else:
                found.append((base, pin, cell.side_states(pin)[0].text if len(cell.inputs) > 1 else None))
    return tuple(found)


def further_receivers():
    """Every other side state of every receiver pin, each benched with the two further drivers."""
    found = []
    for base, pin, side in receivers():
        cell = cells.cell(cell_name(base, "R"))
        first = cell.side_state(pin, side) if side else cell.side_states(pin)[0]
        found += [(base, pin, state.text) for state in cell.side_states(pin) if state != first]
    return tuple(found)


def _levels(name, pin, side):
    cell = cells.cell(name)
    states = [cell.side_state(pin, side)] if side else cell.side_states(pin)
    return [tuple(sorted(state.levels)) for state in states]


def pairings_of(chains):
    """Every (driver cell, driver pin, driver side levels, receiver cell, receiver pin, fanout, wire) that a stage
    of the chains uses; a stage without a side state stands for every state of its pin, and the last stage
    drives copies of itself."""
    found = set()
    for case in chains:
        for number, stage in enumerate(case.stages):
            following = case.stages[number + 1] if number + 1 < len(case.stages) else stage
            for levels in _levels(stage.cell, stage.pin, stage.side):
                found.add((stage.cell, stage.pin, levels, following.cell, following.pin, stage.fanout,
                           round(stage.wire_ff, 6)))
    return found


def judged_pairings(folder=JUDGED):
    return pairings_of(chain.read_chain(path) for path in chain.chain_files([folder]))


def pairing(point):
    flavour = point["flavour"]
    (driver, driver_pin, driver_side), (receiver, receiver_pin, _) = point["driver"], point["receiver"]
    levels = _levels(cell_name(driver, flavour), driver_pin, driver_side)[0]
    return (cell_name(driver, flavour), driver_pin, levels, cell_name(receiver, flavour), receiver_pin,
            point["copies"], round(point["wire_ff"], 6))


def points(flavour, left_out=None):
    """Every driver, receiver and two-stage point of a flavour, with whether the fit sees it; a point whose
    pairing of driver arc, receiver pin, fanout and wire a judged chain uses is left out."""
    left_out = judged_pairings() if left_out is None else left_out
    found = []
    for drivers, items, further in ((DRIVERS, receivers(), False), (FURTHER_DRIVERS, further_receivers(), True)):
        for driver in drivers:
            for receiver in items:
                for kind, grid in (("fit", FIT_POINTS), ("unseen", UNSEEN_POINTS)):
                    for copies, wire, slew in grid:
                        point = {"flavour": flavour, "driver": driver, "receiver": receiver, "copies": copies,
                                 "wire_ff": wire, "slew_ps": slew, "kind": kind, "further": further}
                        if pairing(point) not in left_out:
                            found.append(point)
    return found


def two_stage_task(point, library, header, shape, corner=None):
    """The chain bench of a driver with copies of the receiver's pin and a wire, and one receiver into a capacitor."""
    flavour = point["flavour"]
    (driver, driver_pin, driver_side), (receiver, receiver_pin, receiver_side) = point["driver"], point["receiver"]
    stages = [chain.Stage(cell_name(driver, flavour), driver_pin, point["copies"], point["wire_ff"], driver_side),
              chain.Stage(cell_name(receiver, flavour), receiver_pin, 0, RECEIVER_LOAD_FF, receiver_side)]
    states = []
    for stage in stages:
        cell = cells.cell(stage.cell)
        states.append(cell.side_state(stage.pin, stage.side) if stage.side else cell.side_states(stage.pin)[0])
    name = f"two-stage {stages[0].cell} {driver_pin} into {point['copies']} {stages[1].cell} {receiver_pin}"
    deck, last_level = decks.chain_bench(name, stages, states, header, shape, corner or decks.TT)
    measures = tuple(f"{kind}_{edge}_{number}" for kind in ("delay", "slew") for edge in ("rise", "fall")
                     for number in (1, 2)) + ("path_rise", "path_fall", "settled_end")
    return engine.Task(deck, chain.bench_window(shape, point["slew_ps"], 100.0, 100.0), measures,
                       f"wire {point['wire_ff']:g} fF, slew {point['slew_ps']:g} ps"), states, last_level


def samples_of(point, states, values, library, last_level, vdd):
    """Both input edges of one two-stage run as samples: the receiver against its table at the measured node slew."""
    for edge in ("rise", "fall"):
        chain.bench_result(values, edge, last_level, vdd, point["driver"][0])
    found = []
    receiver = cell_name(point["receiver"][0], point["flavour"])
    arc = [item for item in library.arcs(receiver, point["receiver"][1]) if item.state == states[1]][0]
    for edge in ("rise", "fall"):
        node_edge = edge if states[0].sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        out_edge = node_edge if states[1].sense == "positive_unate" else ("fall" if node_edge == "rise" else "rise")
        node_slew = values[f"slew_{edge}_1"] * 1e12
        measured = values[f"delay_{edge}_2"] * 1e12
        table = float(arc.tables[f"delay_{out_edge}"](node_slew, RECEIVER_LOAD_FF))
        found.append({**point, "edge": edge, "node_slew_ps": node_slew, "measured_ps": measured, "table_ps": table,
                      "delta_ps": measured - table})
    return found


def run(build, corner, library, workers=None):
    """Every two-stage bench of every flavour: the receivers' samples for the correction, the drivers' samples
    for the pin loads, and the charge over swing of every receiver pin."""
    kit_corner = decks.kit_corner(corner)
    tasks, items = [], []
    for flavour in kit.FLAVOURS:
        header = kit.read_header(kit.header_liberty(corner, flavour))
        shape = library.document(cell_name("INVx1", flavour))["driver_shape"]
        for point in points(flavour):
            for base, _, _ in (point["driver"], point["receiver"]):
                kit.write_prepared(cell_name(base, flavour), build)
            task, states, last_level = two_stage_task(point, library, header, shape, kit_corner)
            tasks.append(task)
            items.append((point, states, last_level))
    runner = measure.Runner(str(build), None, kit_corner, workers=workers)
    outcomes = runner.run(tasks, "two-stage benches")
    samples, drivers, charges = [], [], {}
    for (point, states, last_level), outcome in zip(items, outcomes):
        found = samples_of(point, states, outcome.values, library, last_level, kit_corner.vdd)
        # the edge-shape correction keeps to the five-driver benches
        if not point["further"]:
            samples += found
        flavour = point["flavour"]
        driver = cell_name(point["driver"][0], flavour)
        receiver, pin = cell_name(point["receiver"][0], flavour), point["receiver"][1]
        driver_arc = [arc for arc in library.arcs(driver, point["driver"][1]) if arc.state == states[0]][0]
        drivers += loads.driver_samples(point, outcome.values, driver_arc, receiver, pin, states[1].label)
        charges[(receiver, pin, states[1].label)] = {
            edge: library.pin_load(receiver, pin, edge, "charge", states[1]) for edge in loads.EDGES}
    return tasks, items, outcomes, samples, drivers, charges


def bracket_coverage(library, items, outcomes):
    """The bracket of every two-stage point that the fit left out, against the bench's own path delay."""
    found = {"pairs": 0, "inside": 0, "outside": []}
    for (point, states, _), outcome in zip(items, outcomes):
        if point["kind"] != "unseen":
            continue
        flavour = point["flavour"]
        (driver, driver_pin, _), (receiver, receiver_pin, _) = point["driver"], point["receiver"]
        stages = [chain.Stage(cell_name(driver, flavour), driver_pin, point["copies"], point["wire_ff"],
                              states[0].text if states[0].levels else None),
                  chain.Stage(cell_name(receiver, flavour), receiver_pin, 0, RECEIVER_LOAD_FF,
                              states[1].text if states[1].levels else None)]
        case = chain.Chain(outcome.task.title, stages, point["slew_ps"])
        for edge in chain.EDGES:
            ends = chain.bracket(library, case, edge, extrapolate=True)
            low, high = (chain.latest(ends[end])[1]["path_ps"] for end in chain.BRACKET)
            measured = outcome.values[f"path_{edge}"] * 1e12
            found["pairs"] += 1
            if low <= measured <= high:
                found["inside"] += 1
            else:
                found["outside"].append({"name": case.name, "edge": edge, "ngspice_ps": measured, "low_ps": low,
                                         "high_ps": high})
    return found
