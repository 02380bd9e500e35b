import concurrent.futures
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import capacitance, cells, correction, fit, kit, report

EDGES = ("rise", "fall")
LOAD_MODELS = ("charge", "effective", "slew")

# per timing: the load of a pin for the stage delay, the load for its output slew, and whether the
# edge-shape correction of a gate-driven input applies
TIMINGS = {"estimate": ("effective", "slew", True), "effective": ("effective", "effective", False),
           "charge": ("charge", "charge", False)}
DEFAULT_TIMING = "estimate"

# the bracket spans every pin load between its smallest and largest definition, for delay and for slew
BRACKET = ("low", "high")
BRACKET_DELAY_LOADS = ("charge", "effective")
BRACKET_SLEW_LOADS = ("charge", "effective", "slew")
BRACKET_SLEWS = 5
CALCULATOR = ("estimate", "low", "high", "effective", "charge")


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


def chain_files(items):
    """Chain files named one by one or as folders, in order; a missing name or an empty folder fails."""
    found = []
    for item in items:
        path = Path(item)
        if path.is_dir():
            inside = sorted(path.glob("*.toml"))
            if not inside:
                raise ChainError(f"folder {path} holds no chain file")
            found += inside
        elif path.is_file():
            found.append(path)
        else:
            raise ChainError(f"chain file {path} is missing")
    if not found:
        raise ChainError("no chain file named")
    return found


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
    slew_slope_per_copy: dict = None


class Library:
    """The fitted models of one corner: the shipped ones under models/, or the fresh ones of a build."""

    def __init__(self, build, corner="tt", shipped=False):
        self.build = Path(build)
        self.corner = kit.check_corner(corner)
        self.shipped = shipped
        self.documents = {}
        self._correction = None
        self._arcs = {}
        self._loads = {}

    def document(self, name):
        if name not in self.documents:
            try:
                kit.split_cell(name)
            except kit.KitError as error:
                raise ChainError(str(error)) from None
            path = report.shipped_model_path(self.corner, name) if self.shipped else \
                report.model_path(self.build, self.corner, name)
            if not path.is_file():
                raise ChainError(f"{name} has no model at corner {self.corner} ({path})")
            self.documents[name] = json.loads(path.read_text())
        return self.documents[name]

    def cell(self, name):
        """The cell as its model states it, so that the kit netlist need not be read."""
        document = self.document(name)
        base, flavour = kit.split_cell(name)
        inputs = tuple(document["inputs"])
        return cells.Cell(name, base, flavour, document["function"], inputs, "Y", ("VSS", "VDD") + inputs + ("Y",))

    def arcs(self, name, pin):
        if (name, pin) not in self._arcs:
            self._arcs[(name, pin)] = self._read_arcs(name, pin)
        return self._arcs[(name, pin)]

    def arcs_of_cell(self, name):
        return [arc for pin in self.cell(name).inputs for arc in self.arcs(name, pin)]

    def _read_arcs(self, name, pin):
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
                kept=record["kept"],
                slew_slope_per_copy={edge: record["gate"][edge].get("slew_slope_ps") for edge in EDGES}))
        if not found:
            raise ChainError(f"{name} has no pin {pin}; its inputs are {', '.join(document['inputs'])}")
        return found

    def correction(self):
        if self._correction is None:
            try:
                folder = report.shipped_root() / self.corner if self.shipped else None
                self._correction = correction.read(folder / "correction.json" if folder else
                                                   correction.path_of(self.build, self.corner))
            except correction.CorrectionError as error:
                raise ChainError(str(error)) from None
        return self._correction

    def pin_load(self, name, pin, edge, model):
        """Load of one copy of a pin for an edge arriving at it, fF."""
        key = (name, pin, edge, model)
        if key not in self._loads:
            self._loads[key] = self._pin_load(name, pin, edge, model)
        return self._loads[key]

    def _pin_load(self, name, pin, edge, model):
        arcs = self.arcs(name, pin)
        if model == "charge":
            return max(arc.capacitance[edge] for arc in arcs)
        if model == "effective":
            return max(effective_capacitance(arc, edge) for arc in arcs)
        if model == "slew":
            return max(slew_capacitance(arc, edge) for arc in arcs)
        raise ChainError(f"unknown load model {model!r}")


def _load_ratio(arc, edge, quantity, per_copy):
    if not arc.tables or not per_copy or per_copy.get(edge) is None:
        raise ChainError(f"{arc.cell} {arc.pin} has no {quantity} table or no gate-load {quantity} slope")
    try:
        return capacitance.effective_load(arc.tables[f"{quantity}_{edge}"], per_copy[edge], arc.chain_slew[edge],
                                          (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2)
    except capacitance.CapacitanceError as error:
        raise ChainError(f"{arc.cell} {arc.pin}: {error}") from None


def effective_capacitance(arc, edge):
    """C_eff of one copy of the arc's pin for an edge arriving at it, as the written library defines it."""
    return _load_ratio(arc, edge, "delay", arc.slope_per_copy)


def slew_capacitance(arc, edge):
    """The capacitor that slows a driver's output edge like one copy of the arc's pin, for an edge arriving at it."""
    return _load_ratio(arc, edge, "slew", arc.slew_slope_per_copy)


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
    slew_load_ff: float = None
    correction_ps: float = 0.0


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


def timing_of(model):
    """Delay load, slew load and correction of a timing."""
    if model not in TIMINGS:
        raise ChainError(f"unknown timing {model!r}; the timings are {', '.join(TIMINGS)}, and the bracket ends "
                         f"{', '.join(BRACKET)}")
    return TIMINGS[model]


def _first_slew(library, chain, input_edge, input_slew_ps):
    if input_slew_ps is None:
        input_slew_ps = chain.input_slew_ps
    if input_slew_ps is None:
        first = chain.stages[0]
        input_slew_ps = library.arcs(first.cell, first.pin)[0].chain_slew[input_edge]
    return input_slew_ps


def _stage_arcs(library, stage, number):
    arcs = library.arcs(stage.cell, stage.pin)
    if stage.side is not None:
        state = library.cell(stage.cell).side_state(stage.pin, stage.side)
        arcs = [arc for arc in arcs if arc.state == state]
    if not all(arc.kept for arc in library.arcs_of_cell(stage.cell)):
        raise ChainError(f"stage {number} ({stage.cell}) is left out of the written library at "
                         f"{library.corner}, because an arc of it misses")
    return arcs


def _output_edge(arc, edge_in):
    return edge_in if arc.state.sense == "positive_unate" else _flip(edge_in)


def time_chain(library, chain, input_edge, model=DEFAULT_TIMING, input_slew_ps=None, extrapolate=False,
               correction=None):
    """Latest arrival per edge through every allowed side state, stage by stage; low and high are the ends
    of the bracket."""
    if model in BRACKET:
        return bracket(library, chain, input_edge, input_slew_ps, extrapolate)[model]
    delay_model, slew_model, corrected = timing_of(model)
    if corrected and correction is None:
        correction = library.correction()
    input_slew_ps = _first_slew(library, chain, input_edge, input_slew_ps)
    loads = stage_loads(library, chain, delay_model)
    slew_loads = loads if slew_model == delay_model else stage_loads(library, chain, slew_model)
    arrivals = {input_edge: (0.0, input_slew_ps, [])}
    for number, stage in enumerate(chain.stages, 1):
        arcs = _stage_arcs(library, stage, number)
        reached = {}
        for edge_in, (time, slew, history) in arrivals.items():
            for arc in arcs:
                edge_out = _output_edge(arc, edge_in)
                load = loads[number - 1][edge_out]
                slew_load = slew_loads[number - 1][edge_out]
                outside = _check_range(arc, slew, load, number, extrapolate)
                if slew_load != load:
                    outside += [problem for problem in _check_range(arc, slew, slew_load, number, extrapolate)
                                if problem not in outside]
                delay = float(arc.tables[f"delay_{edge_out}"](slew, load))
                # the input of every stage but the first is a gate-driven node
                shift = correction(kit.split_cell(stage.cell)[1], slew, delay) if corrected and number > 1 else 0.0
                out_slew = float(arc.tables[f"slew_{edge_out}"](slew, slew_load))
                pin_capacitance = (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
                timing = StageTiming(number, stage.cell, stage.pin, arc.state.text, edge_in, edge_out, load,
                                     load / pin_capacitance, arc.g[edge_out], arc.p[edge_out], slew, out_slew,
                                     delay + shift, time + delay + shift, outside, slew_load, shift)
                if edge_out not in reached or timing.arrival_ps > reached[edge_out][0]:
                    reached[edge_out] = (timing.arrival_ps, out_slew, history + [timing])
        arrivals = reached
    return {edge: {"path_ps": time, "stages": history} for edge, (time, _, history) in arrivals.items()}


def _spread(values):
    low, high = min(values), max(values)
    return numpy.array(sorted({low, math.sqrt(low * high), high}))


def bracket(library, chain, input_edge, input_slew_ps=None, extrapolate=False):
    """Both ends of the bracket of every output edge.

    Each pin load lies anywhere between its smallest and its largest definition, so a stage carries an
    interval of arrival and of slew. A stage's delay and output slew span the model's least and greatest
    value over its input slew interval and its load interval, and the ends of the latest arrival are the
    latest low and the latest high end over the side states and input edges. The low end is therefore never
    above the high end, whichever way C_eff and C_in of a pin are ordered."""
    input_slew_ps = _first_slew(library, chain, input_edge, input_slew_ps)
    delay_options = [stage_loads(library, chain, model) for model in BRACKET_DELAY_LOADS]
    slew_options = [stage_loads(library, chain, model) for model in BRACKET_SLEW_LOADS]
    arrivals = {input_edge: {"low": (0.0, []), "high": (0.0, []), "slews": (input_slew_ps, input_slew_ps)}}
    for number, stage in enumerate(chain.stages, 1):
        arcs = _stage_arcs(library, stage, number)
        reached = {}
        for edge_in, carried in arrivals.items():
            slew_low, slew_high = carried["slews"]
            slews = numpy.geomspace(slew_low, slew_high, BRACKET_SLEWS) if slew_high > slew_low \
                else numpy.array([slew_low])
            for arc in arcs:
                edge_out = _output_edge(arc, edge_in)
                loads = _spread([option[number - 1][edge_out] for option in delay_options])
                slew_loads = _spread([option[number - 1][edge_out] for option in slew_options])
                outside = []
                for slew in (slew_low, slew_high):
                    for load in (loads[0], loads[-1], slew_loads[0], slew_loads[-1]):
                        outside += [problem for problem in _check_range(arc, slew, load, number, extrapolate)
                                    if problem not in outside]
                delays = numpy.asarray(arc.tables[f"delay_{edge_out}"](slews[:, None], loads[None, :]))
                out_slews = numpy.asarray(arc.tables[f"slew_{edge_out}"](slews[:, None], slew_loads[None, :]))
                pin_capacitance = (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
                ends = {"low": (float(delays.min()), float(out_slews.min()), loads[0], slew_loads[0], slew_low),
                        "high": (float(delays.max()), float(out_slews.max()), loads[-1], slew_loads[-1], slew_high)}
                target = reached.setdefault(edge_out, {"slews": (math.inf, -math.inf)})
                target["slews"] = (min(target["slews"][0], ends["low"][1]), max(target["slews"][1], ends["high"][1]))
                for end in BRACKET:
                    time, history = carried[end]
                    delay, out_slew, load, slew_load, slew = ends[end]
                    timing = StageTiming(number, stage.cell, stage.pin, arc.state.text, edge_in, edge_out,
                                         float(load), float(load) / pin_capacitance, arc.g[edge_out],
                                         arc.p[edge_out], slew, out_slew, delay, time + delay, outside,
                                         float(slew_load))
                    if end not in target or timing.arrival_ps > target[end][0]:
                        target[end] = (timing.arrival_ps, history + [timing])
        arrivals = reached
    return {end: {edge: {"path_ps": carried[end][0], "stages": carried[end][1]} for edge, carried in arrivals.items()}
            for end in BRACKET}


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


def bench_task(chain, result, input_edge, header, shape, corner=None):
    from . import decks, engine
    states = states_of(result)
    deck, last_level = decks.chain_bench(chain.name, chain.stages, states, header, shape, corner or decks.TT)
    edge, path = latest(result)
    slew = path["stages"][0].input_slew_ps
    params = bench_window(shape, slew, path["path_ps"], path["stages"][-1].output_slew_ps)
    count = len(chain.stages)
    measures = tuple(f"{kind}_{input_edge}_{number}" for kind in ("delay", "slew")
                     for number in range(1, count + 1)) + (f"path_{input_edge}", "settled_end")
    return engine.Task(deck, params, measures, f"{chain.name} {input_edge}"), last_level


def bench_result(values, input_edge, last_level, vdd, title):
    settled = values["settled_end"]
    if abs(settled - last_level * vdd) > 0.02 * vdd:
        raise ChainError(f"{title}: the chain output settled at {settled:.3g} V, not at its starting rail")

    def series(kind):
        names = sorted((name for name in values if name.startswith(f"{kind}_{input_edge}_")),
                       key=lambda name: int(name.rsplit("_", 1)[1]))
        return [values[name] * 1e12 for name in names]

    slews = series("slew")
    if any(not value > 0 for value in slews):
        raise ChainError(f"{title}: a node slew is not positive")
    return {"path_ps": values[f"path_{input_edge}"] * 1e12, "stages_ps": series("delay"), "slews_ps": slews}


def signed_pct(model, reference):
    if not reference > 0:
        raise ChainError(f"reference {reference} is not positive")
    return 100 * (model / reference - 1)


def error_pct(model, reference):
    return abs(signed_pct(model, reference))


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


def extremes(values):
    """Fastest and slowest signed error, their median and the worst magnitude, in percent."""
    values = list(values)
    if not values:
        raise ChainError("no errors to summarise")
    return {"fastest_pct": min(values), "slowest_pct": max(values), "median_pct": median(values),
            "worst_pct": max(abs(value) for value in values)}


def sta_stages(chain, result):
    return [{"cell": stage.cell, "pin": stage.pin, "side": dict(state.levels), "fanout": stage.fanout,
             "wire_ff": stage.wire_ff} for stage, state in zip(chain.stages, states_of(result))]


def own_libraries(build, corner="tt"):
    files = sorted((Path(build) / "liberty" / corner).glob(f"arc_effort_*_{corner}.lib"))
    if not files:
        raise ChainError(f"no written library under {Path(build) / 'liberty' / corner}")
    return files


def _sta_jobs(cases, corner, folder, library_sets, workers):
    """OpenSTA on the kit's Liberty and on every library set, for every case, a few processes at a time."""
    from . import sta
    jobs = {}
    for number, case in enumerate(cases):
        stages = sta_stages(case["chain"], case["timed"][DEFAULT_TIMING])
        slew = latest(case["timed"][DEFAULT_TIMING])[1]["stages"][0].input_slew_ps
        place = Path(folder) / f"{case['chain'].name}_{case['edge']}"
        jobs[(number, "kit")] = (stages, slew, place / "kit", None)
        for name, files in library_sets.items():
            jobs[(number, name)] = (stages, slew, place / name.replace("/", "-"), files)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(sta.run_chain, stages, slew, place, libraries=files, corner=corner)
                   for key, (stages, slew, place, files) in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def time_cases(build, paths, corner="tt", workers=None, library_sets=None, folder="chains", correction=None,
               opensta=True, shipped=False):
    """Each chain and input edge timed by the calculator's three timings, by the chain bench in ngspice, and
    by OpenSTA on the kit's Liberty and on every named set of written libraries."""
    from . import decks, engine, measure
    library_sets = library_sets or {}
    library = Library(build, corner, shipped)
    chains = [read_chain(path) for path in paths]
    if not chains:
        raise ChainError("no chain cases")
    correction = correction or library.correction()
    kit_corner = decks.kit_corner(corner)
    cases, tasks, headers, untimed = [], [], {}, []
    for chain in chains:
        for input_edge in EDGES:
            refused = ""
            try:
                timed = {name: time_chain(library, chain, input_edge, name, correction=correction)
                         for name in TIMINGS}
                timed.update(bracket(library, chain, input_edge))
            except ChainError as error:
                # a stage outside the written ranges is still timed, so that the other timings cover the case;
                # a cell left out of the library cannot be timed at all, and the case is listed
                refused = str(error)
                try:
                    timed = {name: time_chain(library, chain, input_edge, name, extrapolate=True,
                                              correction=correction) for name in TIMINGS}
                    timed.update(bracket(library, chain, input_edge, extrapolate=True))
                except ChainError as again:
                    untimed.append({"chain": chain.name, "edge": input_edge, "reason": str(again)})
                    continue
            first = library.document(chain.stages[0].cell)
            flavour = first["flavour"]
            if flavour not in headers:
                headers[flavour] = kit.read_header(kit.header_liberty(corner, flavour))
            for stage in chain.stages:
                kit.write_prepared(stage.cell, build)
            task, last_level = bench_task(chain, timed[DEFAULT_TIMING], input_edge, headers[flavour],
                                          first["driver_shape"], kit_corner)
            cases.append({"chain": chain, "edge": input_edge, "timed": timed, "last_level": last_level,
                          "refused": refused})
            tasks.append(task)
    engine.prepare_build(build, corner)
    runner = measure.Runner(str(build), None, kit_corner, workers=workers)
    outcomes = runner.run(tasks, "chain benches")
    timings = _sta_jobs(cases, corner, Path(build) / "sta" / folder, library_sets, runner.engine.workers) \
        if opensta else {}

    rows, stage_rows = [], []
    for number, (case, outcome) in enumerate(zip(cases, outcomes)):
        chain, input_edge = case["chain"], case["edge"]
        direct = bench_result(outcome.values, input_edge, case["last_level"], kit_corner.vdd, outcome.task.title)
        paths = {name: latest(case["timed"][name])[1] for name in CALCULATOR}
        sta_names = ["kit", *library_sets] if opensta else []
        flavours = {kit.split_cell(stage.cell)[1] for stage in chain.stages}
        row = {"chain": chain.name, "edge": input_edge, "stages": len(chain.stages),
               "flavour": flavours.pop() if len(flavours) == 1 else "mixed", "ngspice_ps": direct["path_ps"],
               **{f"{name}_ps": path["path_ps"] for name, path in paths.items()},
               **{f"opensta_{name}_ps": timings[(number, name)].delays[input_edge] for name in sta_names},
               "refused": case["refused"]}
        rows.append(row)
        for index, stage in enumerate(paths["estimate"]["stages"]):
            plain = paths["effective"]["stages"][index]
            item = {"chain": chain.name, "edge": input_edge, "stage": index + 1, "cell": stage.cell,
                    "pin": stage.pin, "side": stage.side, "output_edge": stage.output_edge,
                    "load_ff": stage.load_ff, "slew_load_ff": stage.slew_load_ff,
                    "correction_ps": stage.correction_ps, "ngspice_delay_ps": direct["stages_ps"][index],
                    "ngspice_slew_ps": direct["slews_ps"][index], "estimate_delay_ps": stage.delay_ps,
                    "estimate_slew_ps": stage.output_slew_ps, "effective_delay_ps": plain.delay_ps,
                    "effective_slew_ps": plain.output_slew_ps}
            for name in sta_names:
                reported = timings[(number, name)].stages[input_edge][index]
                item[f"opensta_{name}_delay_ps"] = reported.delay
                item[f"opensta_{name}_slew_ps"] = reported.slew
            stage_rows.append(item)
    return rows, stage_rows, untimed


def path_errors(rows, timing, timed_only=False):
    return [signed_pct(row[f"{timing}_ps"], row["ngspice_ps"]) for row in rows
            if not (timed_only and row["refused"])]


def slew_errors(stage_rows, timing):
    return [signed_pct(row[f"{timing}_slew_ps"], row["ngspice_slew_ps"]) for row in stage_rows]


def summarise(rows, stage_rows):
    """The chain figures of the accuracy report, and both signed extremes of every timing."""
    timed = [row for row in rows if not row["refused"]]
    if not timed:
        raise ChainError("no chain was timed without refusal")
    summary = {
        "chain_worst_pct": extremes(path_errors(rows, "estimate", timed_only=True))["worst_pct"],
        "liberty_path_worst_pct": extremes(path_errors(rows, "opensta_own"))["worst_pct"],
        "opensta_median_pct": median([error_pct(row["estimate_ps"], row["opensta_kit_ps"]) for row in timed]),
        "chains_timed": len(timed),
        "refused": [{"chain": row["chain"], "edge": row["edge"], "reason": row["refused"]} for row in rows
                    if row["refused"]],
        "default_timing": DEFAULT_TIMING,
        "paths": {timing: extremes(path_errors(rows, timing, timed_only=timing in CALCULATOR))
                  for timing in CALCULATOR + ("opensta_own", "opensta_kit")},
        "node_slews": {timing: extremes(slew_errors(stage_rows, timing))
                       for timing in ("estimate", "effective", "opensta_own", "opensta_kit")},
        "outside_bracket": [{"chain": row["chain"], "edge": row["edge"], "ngspice_ps": row["ngspice_ps"],
                             "low_ps": row["low_ps"], "high_ps": row["high_ps"]} for row in timed
                            if not inside_bracket(row)],
        "by_flavour": {group: {name: extremes(path_errors([row for row in timed if row["flavour"] == group], name))
                               for name in ("effective", "estimate")}
                       for group in sorted({row["flavour"] for row in timed})},
    }
    summary["bracket_outside_count"] = len(summary["outside_bracket"])
    return summary


def inside_bracket(row):
    """Whether ngspice lies between the low and the high end; a low end above the high end fails."""
    low, high = row["low_ps"], row["high_ps"]
    if not low <= high:
        raise ChainError(f"{row.get('chain')} {row.get('edge')}: the low end {low} ps lies above the high end "
                         f"{high} ps")
    return low <= row["ngspice_ps"] <= high


CHAIN_COLUMNS = ("chain", "edge", "stages", "flavour", "ngspice_ps", "estimate_ps", "low_ps", "high_ps",
                 "effective_ps", "charge_ps", "opensta_own_ps", "opensta_kit_ps", "estimate_error_pct",
                 "low_error_pct", "high_error_pct", "effective_error_pct", "charge_error_pct",
                 "opensta_own_error_pct", "opensta_kit_error_pct", "inside_bracket", "refused")
STAGE_COLUMNS = ("chain", "edge", "stage", "cell", "pin", "side", "output_edge", "load_ff", "slew_load_ff",
                 "correction_ps", "ngspice_delay_ps", "estimate_delay_ps", "effective_delay_ps",
                 "opensta_own_delay_ps", "opensta_kit_delay_ps", "ngspice_slew_ps", "estimate_slew_ps",
                 "effective_slew_ps", "opensta_own_slew_ps", "opensta_kit_slew_ps")


def write_rows(path, rows, columns):
    return report.write_csv(path, rows, columns)


def chain_report_rows(rows):
    out = []
    for row in rows:
        out.append({**row, **{f"{timing}_error_pct": signed_pct(row[f"{timing}_ps"], row["ngspice_ps"])
                              for timing in CALCULATOR + ("opensta_own", "opensta_kit")},
                    "inside_bracket": "yes" if inside_bracket(row) else "no"})
    return out
