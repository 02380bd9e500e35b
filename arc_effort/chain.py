import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import cells, fit, kit, report

EDGES = ("rise", "fall")
LOAD_MODELS = ("charge", "effective")
DEFAULT_LOAD_MODEL = "effective"


class ChainError(RuntimeError):
    pass


@dataclass
class Stage:
    cell: str
    pin: str
    fanout: int
    wire_ff: float
    side: str = None


@dataclass
class Chain:
    name: str
    stages: list
    input_slew_ps: float = None


def read_chain(path):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"chain file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path}: {error}") from None
    known = {"input_slew_ps", "stage", "about"}
    unknown = set(data) - known
    if unknown:
        raise ChainError(f"{path}: unknown keys {sorted(unknown)}")
    stages = []
    for number, item in enumerate(data.get("stage", []), 1):
        unknown = set(item) - {"cell", "pin", "side", "fanout", "wire_ff"}
        if unknown or "cell" not in item or "pin" not in item:
            raise ChainError(f"{path} stage {number}: needs cell and pin, and knows side, fanout and wire_ff only")
        fanout = item.get("fanout", 1)
        wire = item.get("wire_ff", 0.0)
        if not isinstance(fanout, int) or fanout < 1 or not isinstance(wire, (int, float)) or wire < 0:
            raise ChainError(f"{path} stage {number}: fanout must be a whole number of 1 or more and wire_ff "
                             f"0 or more")
        stages.append(Stage(item["cell"], item["pin"], fanout, float(wire), item.get("side")))
    if not stages:
        raise ChainError(f"{path}: no stage")
    slew = data.get("input_slew_ps")
    if slew is not None and (not isinstance(slew, (int, float)) or slew <= 0):
        raise ChainError(f"{path}: input_slew_ps must be positive")
    return Chain(path.stem, stages, None if slew is None else float(slew))


# models of the written library

@dataclass
class Arc:
    cell: str
    pin: str
    state: cells.SideState
    tables: dict
    slews: tuple
    loads: tuple
    capacitance: dict
    g: dict
    p: dict
    slope_per_copy: dict
    chain_slew: dict
    kept: bool


class Library:
    def __init__(self, build, corner="tt"):
        self.build = Path(build)
        self.corner = corner
        self.documents = {}

    def document(self, name):
        if name not in self.documents:
            try:
                kit.split_cell(name)
            except kit.KitError as error:
                raise ChainError(str(error)) from None
            path = report.model_path(self.build, self.corner, name)
            if not path.is_file():
                raise ChainError(f"{name} has no model at {path}; characterise it first")
            self.documents[name] = json.loads(path.read_text())
        return self.documents[name]

    def cell(self, name):
        """The cell as its model states it, so that the kit netlist need not be read."""
        document = self.document(name)
        base, flavour = kit.split_cell(name)
        inputs = tuple(document["inputs"])
        return cells.Cell(name, base, flavour, document["function"], inputs, "Y", ("VSS", "VDD") + inputs + ("Y",))

    def arcs(self, name, pin):
        document = self.document(name)
        cell = self.cell(name)
        states = {state.label: state for state in cell.side_states(pin)}
        found = []
        for record in document["arcs"]:
            if record["pin"] != pin:
                continue
            found.append(Arc(
                cell=name, pin=pin, state=states[record["label"]], tables=fit.table_models(record) if record.get(
                    "tables") else {},
                slews=tuple((record.get("grid") or {}).get("slews", ())),
                loads=tuple((record.get("grid") or {}).get("loads", ())),
                capacitance=record["capacitance_ff"],
                g={edge: record["gate"][edge]["g"] for edge in EDGES},
                p={edge: record["gate"][edge]["p"] for edge in EDGES},
                slope_per_copy={edge: record["gate"][edge]["slope_ps"] for edge in EDGES},
                chain_slew={edge: record["gate"][edge]["chain_input_slew_ps"] for edge in EDGES},
                kept=record["kept"]))
        if not found:
            raise ChainError(f"{name} has no pin {pin}; its inputs are {', '.join(document['inputs'])}")
        return found

    def pin_load(self, name, pin, edge, model):
        """Load of one copy of a pin for an edge arriving at it, fF."""
        arcs = self.arcs(name, pin)
        if model == "charge":
            return max(arc.capacitance[edge] for arc in arcs)
        if model != "effective":
            raise ChainError(f"unknown load model {model!r}")
        return max(effective_capacitance(arc, edge) for arc in arcs)


def effective_capacitance(arc, edge):
    """The capacitor that loads the driver like one copy of the pin: gate-load slope per copy over the lumped
    slope per fF, both for the driver's output edge, at the chain's edge and a load near FO4."""
    if not arc.tables:
        raise ChainError(f"{arc.cell} {arc.pin} has no table model")
    model = arc.tables[f"delay_{edge}"]
    load = 4 * (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
    step = 0.05 * load
    slope = float(model(arc.chain_slew[edge], load + step) - model(arc.chain_slew[edge], load - step)) / (2 * step)
    if not slope > 0:
        raise ChainError(f"{arc.cell} {arc.pin}: lumped-load slope {slope:.4g} ps/fF is not positive")
    return arc.slope_per_copy[edge] / slope


# timing

@dataclass
class StageTiming:
    number: int
    cell: str
    pin: str
    side: str
    input_edge: str
    output_edge: str
    load_ff: float
    h: float
    g: float
    p: float
    input_slew_ps: float
    output_slew_ps: float
    delay_ps: float
    arrival_ps: float
    outside: list = field(default_factory=list)


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def _check_range(arc, slew, load, number, extrapolate):
    problems = []
    if not arc.slews or not arc.loads:
        raise ChainError(f"stage {number} ({arc.cell} {arc.pin} {arc.state.text}) is not in the written library")
    if not arc.slews[0] <= slew <= arc.slews[-1]:
        problems.append(f"input slew {slew:.2f} ps outside {arc.slews[0]:g} to {arc.slews[-1]:g} ps")
    if not arc.loads[0] <= load <= arc.loads[-1]:
        problems.append(f"load {load:.4g} fF outside {arc.loads[0]:g} to {arc.loads[-1]:g} fF")
    if problems and not extrapolate:
        raise ChainError(f"stage {number} ({arc.cell} {arc.pin} {arc.state.text}): {'; '.join(problems)}; "
                         f"use --extrapolate to time it anyway")
    return problems


def stage_loads(library, chain, model):
    """Load on every stage's output per output edge: fanout copies of the next pin plus wire."""
    loads = []
    for number, stage in enumerate(chain.stages):
        following = chain.stages[number + 1] if number + 1 < len(chain.stages) else stage
        loads.append({edge: stage.fanout * library.pin_load(following.cell, following.pin, edge, model)
                      + stage.wire_ff for edge in EDGES})
    return loads


def time_chain(library, chain, input_edge, model="charge", input_slew_ps=None, extrapolate=False):
    """Latest arrival per edge through every allowed side state, stage by stage."""
    first = chain.stages[0]
    if input_slew_ps is None:
        input_slew_ps = chain.input_slew_ps
    if input_slew_ps is None:
        arc = library.arcs(first.cell, first.pin)[0]
        input_slew_ps = arc.chain_slew["rise" if input_edge == "rise" else "fall"]
    loads = stage_loads(library, chain, model)
    arrivals = {input_edge: (0.0, input_slew_ps, [])}
    for number, stage in enumerate(chain.stages, 1):
        arcs = library.arcs(stage.cell, stage.pin)
        if stage.side is not None:
            state = library.cell(stage.cell).side_state(stage.pin, stage.side)
            arcs = [arc for arc in arcs if arc.state == state]
        if not all(arc.kept for arc in arcs):
            raise ChainError(f"stage {number} ({stage.cell} {stage.pin}) has a side state that is left out of "
                             f"the written library")
        reached = {}
        for edge_in, (time, slew, history) in arrivals.items():
            for arc in arcs:
                edge_out = edge_in if arc.state.sense == "positive_unate" else _flip(edge_in)
                load = loads[number - 1][edge_out]
                outside = _check_range(arc, slew, load, number, extrapolate)
                delay = float(arc.tables[f"delay_{edge_out}"](slew, load))
                out_slew = float(arc.tables[f"slew_{edge_out}"](slew, load))
                pin_capacitance = (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
                timing = StageTiming(number, stage.cell, stage.pin, arc.state.text, edge_in, edge_out, load,
                                     load / pin_capacitance, arc.g[edge_out], arc.p[edge_out], slew, out_slew,
                                     delay, time + delay, outside)
                if edge_out not in reached or timing.arrival_ps > reached[edge_out][0]:
                    reached[edge_out] = (timing.arrival_ps, out_slew, history + [timing])
        arrivals = reached
    return {edge: {"path_ps": time, "stages": history} for edge, (time, _, history) in arrivals.items()}


def latest(result):
    """The slowest complete path of a timing result, over its output edges."""
    edge = max(result, key=lambda name: (result[name]["path_ps"], name == "rise"))
    return edge, result[edge]


# checks against ngspice and OpenSTA

def states_of(result):
    """Side state of every stage on the slowest path of a timing result."""
    _, path = latest(result)
    return [cells.cell(stage.cell).side_state(stage.pin, stage.side) for stage in path["stages"]]


def bench_window(shape, slew_ps, path_ps, last_slew_ps):
    early = -min(time for time, _ in shape)
    late = max(time for time, _ in shape)
    start = 10.0 + slew_ps * early
    half = slew_ps * (early + late) + 100.0 + 3.0 * (path_ps + last_slew_ps)
    return {"slew": f"{slew_ps:.6g}p", "tstart": f"{start:.6g}p", "half": f"{half:.6g}p",
            "tstop": f"{start + 2 * half:.6g}p"}


def bench_task(chain, result, input_edge, header, shape):
    from . import decks, engine
    states = states_of(result)
    deck, last_level = decks.chain_bench(chain.name, chain.stages, states, header, shape)
    edge, path = latest(result)
    slew = path["stages"][0].input_slew_ps
    params = bench_window(shape, slew, path["path_ps"], path["stages"][-1].output_slew_ps)
    measures = tuple(f"delay_{input_edge}_{number}" for number in range(1, len(chain.stages) + 1)) + (
        f"path_{input_edge}", "settled_end")
    return engine.Task(deck, params, measures, f"{chain.name} {input_edge}"), last_level


def bench_result(values, input_edge, last_level, vdd, title):
    settled = values["settled_end"]
    if abs(settled - last_level * vdd) > 0.02 * vdd:
        raise ChainError(f"{title}: the chain output settled at {settled:.3g} V, not at its starting rail")
    return {"path_ps": values[f"path_{input_edge}"] * 1e12,
            "stages_ps": [values[name] * 1e12 for name in sorted(
                (name for name in values if name.startswith(f"delay_{input_edge}_")),
                key=lambda name: int(name.rsplit("_", 1)[1]))]}


def error_pct(model, reference):
    if not reference > 0:
        raise ChainError(f"reference path delay {reference} is not positive")
    return 100 * abs(model - reference) / reference


def median(values):
    values = sorted(values)
    if not values:
        raise ChainError("no values to take a median of")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def worst(values):
    if not values:
        raise ChainError("no values to take a worst of")
    return max(values)


def sta_stages(chain, result):
    return [{"cell": stage.cell, "pin": stage.pin, "side": dict(state.levels), "fanout": stage.fanout,
             "wire_ff": stage.wire_ff} for stage, state in zip(chain.stages, states_of(result))]


def check_chains(build, paths, corner="tt", workers=None):
    """Every chain case timed by the calculator with both load models, by ngspice and by OpenSTA."""
    from . import decks, engine, measure, sta
    library = Library(build, corner)
    chains = [read_chain(path) for path in paths]
    if not chains:
        raise ChainError("no chain cases")
    cases, tasks, refused = [], [], []
    headers = {}
    for chain in chains:
        for input_edge in EDGES:
            timed = {}
            try:
                for model in LOAD_MODELS:
                    timed[model] = time_chain(library, chain, input_edge, model)
            except ChainError as error:
                refused.append({"chain": chain.name, "edge": input_edge, "reason": str(error)})
                continue
            first = library.document(chain.stages[0].cell)
            flavour = first["flavour"]
            if flavour not in headers:
                headers[flavour] = kit.read_header(kit.header_liberty(corner, flavour))
            for stage in chain.stages:
                kit.write_prepared(stage.cell, build)
            # the direct run uses the side states of the default model's slowest path
            task, last_level = bench_task(chain, timed[DEFAULT_LOAD_MODEL], input_edge, headers[flavour],
                                          first["driver_shape"])
            cases.append({"chain": chain, "edge": input_edge, "timed": timed, "last_level": last_level})
            tasks.append(task)
    engine.prepare_build(build, corner)
    runner = measure.Runner(str(build), None, workers=workers)
    outcomes = runner.run(tasks, "chain benches")
    rows = []
    for case, outcome in zip(cases, outcomes):
        chain, input_edge = case["chain"], case["edge"]
        direct = bench_result(outcome.values, input_edge, case["last_level"], decks.TT.vdd, outcome.task.title)
        default = case["timed"][DEFAULT_LOAD_MODEL]
        reference = sta.time_chain(sta_stages(chain, default), latest(default)[1]["stages"][0].input_slew_ps,
                                   Path(build) / "sta" / f"{chain.name}_{input_edge}")[input_edge]
        row = {"chain": chain.name, "edge": input_edge, "stages": len(chain.stages), "ngspice_ps": direct["path_ps"],
               "opensta_ps": reference}
        for model in LOAD_MODELS:
            path = latest(case["timed"][model])[1]
            row[f"{model}_ps"] = path["path_ps"]
            row[f"{model}_error_pct"] = error_pct(path["path_ps"], direct["path_ps"])
            row[f"{model}_opensta_pct"] = error_pct(path["path_ps"], reference)
            row[f"{model}_outside"] = sum(1 for stage in path["stages"] if stage.outside)
        row["ngspice_stages_ps"] = direct["stages_ps"]
        row["calculator_stages_ps"] = [stage.delay_ps for stage in latest(default)[1]["stages"]]
        rows.append(row)
    summary = {"rows": rows, "refused": refused, "default_load_model": DEFAULT_LOAD_MODEL,
               "chains_timed": len(rows)}
    for model in LOAD_MODELS:
        summary[f"{model}_worst_pct"] = worst([row[f"{model}_error_pct"] for row in rows])
        summary[f"{model}_opensta_median_pct"] = median([row[f"{model}_opensta_pct"] for row in rows])
    summary["chain_worst_pct"] = summary[f"{DEFAULT_LOAD_MODEL}_worst_pct"]
    summary["opensta_median_pct"] = summary[f"{DEFAULT_LOAD_MODEL}_opensta_median_pct"]
    summary["opensta_vs_ngspice_pct"] = [100 * (row["opensta_ps"] / row["ngspice_ps"] - 1) for row in rows]
    return summary
