import concurrent.futures
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import capacitance, cells, correction, fit, kit, liberty, loads, report, sequential

EDGES = ("rise", "fall")
LOAD_MODELS = ("charge", "effective", "slew", "bench_delay", "bench_slew")

# per timing: the load of a pin for the stage delay, the load for its output slew, and whether the
# edge-shape correction of a gate-driven input applies; the estimate takes the chosen pin model
TIMINGS = {"estimate": None, "effective": ("effective", "effective", False), "charge": ("charge", "charge", False)}
DEFAULT_TIMING = "estimate"

# the bracket's candidate loads of a pin, for delay and for slew
BRACKET = ("low", "high")
BRACKET_DELAY_LOADS = ("charge", "effective", "bench_delay")
BRACKET_SLEW_LOADS = ("charge", "effective", "slew", "bench_delay", "bench_slew")
BRACKET_SLEWS = 5
CALCULATOR = ("estimate", "low", "high", "effective", "charge")
LOAD_BANDS = ((0.0, 1.0), (1.0, 2.0), (2.0, 4.0), (4.0, math.inf))

# flop kinds, whose models are flop models; one may launch a chain at its clock or capture it at its data pin
FLOPS = (sequential.KIND,)
CLOCK_EDGE = "rise"


class ChainError(RuntimeError):
    pass


class MissingModel(ChainError):
    """A stage whose cell has no model at the corner, or is left out of the written library there."""

    def __init__(self, text, cell, pin):
        super().__init__(text)
        self.cell = cell
        self.pin = pin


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
    capture: str = None


def read_chain(path):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"chain file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{path}: {error}") from None
    known = {"input_slew_ps", "stage", "about", "capture"}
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
    capture = data.get("capture")
    if capture is not None and not isinstance(capture, str):
        raise ChainError(f"{path}: capture must name a flop cell")
    chain = Chain(path.stem, stages, None if slew is None else float(slew), capture)
    check_flops(chain)
    return chain


def is_flop(name):
    try:
        return kit.split_cell(name)[0] in FLOPS
    except kit.KitError:
        return False


def launched(chain):
    """Whether the chain starts at the clock of a flop, so that its cases are the two output edges of that flop."""
    return is_flop(chain.stages[0].cell)


def check_flops(chain):
    """A flop may be the first stage, timed from its clock, and the capture flop; anywhere else it fails."""
    for number, stage in enumerate(chain.stages, 1):
        if not is_flop(stage.cell):
            continue
        where = f"{chain.name} stage {number} ({stage.cell} {stage.pin})"
        if number > 1:
            raise ChainError(f"{where}: a flop can only launch a chain as its first stage or capture it")
        if stage.pin != sequential.CLOCK:
            raise ChainError(f"{where}: a launch flop is timed from CLK only")
        if stage.side is not None:
            raise ChainError(f"{where}: a launch flop takes no side state")
    if len(chain.stages) == 1 and launched(chain) and chain.capture is None:
        raise ChainError(f"{chain.name}: a launch flop alone must drive a capture flop")
    if chain.capture is not None and not is_flop(chain.capture):
        raise ChainError(f"{chain.name}: capture {chain.capture} is not a flop; the flops are "
                         f"{', '.join(FLOPS)}")


def case_label(chain, edge):
    """A case of a chain: its input edge, or the output edge of its launch flop."""
    return f"QN {edge}" if launched(chain) else f"input {edge}"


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
    slow_ps: dict = None
    max_capacitance_ff: float = None


class Library:
    """The fitted models of one corner: the shipped ones under models/, or the fresh ones of a build."""

    def __init__(self, build, corner="tt", shipped=False):
        self.build = Path(build)
        self.corner = kit.check_corner(corner)
        self.shipped = shipped
        self.documents = {}
        self._correction = None
        self._pin_model = None
        self._bench = None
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
                raise MissingModel(f"{name} has no model at corner {self.corner} ({path})", name, None)
            self.documents[name] = json.loads(path.read_text())
        return self.documents[name]

    def cell(self, name):
        """The cell as its model states it, so that the kit netlist need not be read."""
        document = None if is_flop(name) else self.document(name)
        if document is None or document.get("kind") == "flop":
            raise ChainError(f"{name} is a flop, which a chain takes only at its start or as its capture")
        base, flavour = kit.split_cell(name)
        inputs = tuple(document["inputs"])
        return cells.Cell(name, base, flavour, document["function"], inputs, "Y", ("VSS", "VDD") + inputs + ("Y",))

    def arcs(self, name, pin):
        if (name, pin) not in self._arcs:
            self._arcs[(name, pin)] = [self._clock_arc(name, pin)] if is_flop(name) else self._read_arcs(name, pin)
        return self._arcs[(name, pin)]

    def arcs_of_cell(self, name):
        if is_flop(name):
            return self.arcs(name, self.flop(name).get("clock"))
        return [arc for pin in self.cell(name).inputs for arc in self.arcs(name, pin)]

    def flop(self, name):
        """The model of a flop; one left out of the written library stands for a missing model."""
        document = self.document(name)
        if document.get("kind") != "flop":
            raise ChainError(f"{name}: its model at {self.corner} is not a flop model")
        clock_arc = document.get("clock_arc")
        if not isinstance(clock_arc, dict):
            raise ChainError(f"{name}: its model at {self.corner} holds no clock arc")
        if document.get("kept") is not True or clock_arc.get("kept") is not True:
            reason = document.get("reason") or clock_arc.get("reason") or "no reason given"
            raise MissingModel(f"{name} is left out of the written library at {self.corner} ({reason})", name, None)
        return document

    def _clock_arc(self, name, pin):
        document = self.flop(name)
        clock = document.get("clock")
        if pin != clock:
            raise ChainError(f"{name} is timed from its clock {clock} only, not from {pin}")
        record = document["clock_arc"]
        where = f"{name}: the clock arc of its model at {self.corner}"
        try:
            tables = fit.table_models(record)
            gate = record["gate"]
            arc = Arc(cell=name, pin=pin, state=cells.SideState(pin, (), "rising_edge"), tables=tables,
                      slews=tuple(record["grid"]["slews"]), loads=tuple(record["grid"]["loads"]),
                      capacitance={edge: float(document["capacitance_ff"][pin][edge]) for edge in EDGES},
                      g={edge: gate[edge]["g"] for edge in EDGES}, p={edge: gate[edge]["p"] for edge in EDGES},
                      slope_per_copy={}, chain_slew={edge: gate[edge].get("chain_input_slew_ps") for edge in EDGES},
                      kept=True, slow_ps=slow_excess({**record, "cell": name, "side": "-"}),
                      max_capacitance_ff=self.max_capacitance(name))
        except (KeyError, TypeError, ValueError) as error:
            raise ChainError(f"{where} is garbled: {error!r}") from None
        missing = sorted({f"{kind}_{edge}" for kind in ("delay", "slew") for edge in EDGES} - set(tables))
        if missing:
            raise ChainError(f"{where} holds no {', '.join(missing)} table")
        return arc

    def capture_load(self, name, edge):
        """Capacitance of the data pin of a flop for an edge arriving at it, fF."""
        document = self.flop(name)
        try:
            value = document["capacitance_ff"][document["data"]][edge]
        except (KeyError, TypeError):
            raise ChainError(f"{name}: its model at {self.corner} holds no {edge} capacitance of its data pin") \
                from None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ChainError(f"{name}: the {edge} capacitance of its data pin is {value!r}, not a positive number")
        return float(value)

    def setup(self, name, edge):
        """The setup table of a flop for a data edge."""
        document = self.flop(name)
        key = f"setup_{edge}"
        record = (document.get("constraints") or {}).get(key)
        if not isinstance(record, dict):
            raise ChainError(f"{name}: its model at {self.corner} holds no {key} constraint")
        try:
            table = Constraint(tuple(float(value) for value in record["related_slews"]),
                               tuple(float(value) for value in record["constrained_slews"]),
                               numpy.array(record["values"], dtype=float))
        except (KeyError, TypeError, ValueError) as error:
            raise ChainError(f"{name}: the {key} constraint at {self.corner} is garbled: {error!r}") from None
        for axis in (table.related_slews, table.constrained_slews):
            if len(axis) < 2 or any(not math.isfinite(value) for value in axis) \
                    or any(second <= first for first, second in zip(axis, axis[1:])):
                raise ChainError(f"{name}: a slew axis of {key} at {self.corner} does not rise over two points "
                                 f"or more")
        if table.values.shape != (len(table.related_slews), len(table.constrained_slews)) \
                or not numpy.all(numpy.isfinite(table.values)):
            raise ChainError(f"{name}: the {key} values at {self.corner} are not a finite table of its axes")
        return table

    def max_capacitance(self, name):
        """The largest load of the cell's output pin, fF, as its model states it."""
        try:
            return liberty.model_figure(self.document(name), "max_capacitance_ff")
        except liberty.LibertyError as error:
            raise ChainError(f"{error} (corner {self.corner})") from None

    def _read_arcs(self, name, pin):
        document = self.document(name)
        cell = self.cell(name)
        limit = self.max_capacitance(name)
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
                slew_slope_per_copy={edge: record["gate"][edge].get("slew_slope_ps") for edge in EDGES},
                slow_ps=slow_excess(record), max_capacitance_ff=limit))
        if not found:
            raise ChainError(f"{name} has no pin {pin}; its inputs are {', '.join(document['inputs'])}")
        return found

    def correction(self):
        if self._correction is None:
            try:
                self._correction = correction.read(self._model_file("correction.json"))
            except correction.CorrectionError as error:
                raise ChainError(str(error)) from None
        return self._correction

    def _model_file(self, name):
        return (report.shipped_root() / self.corner if self.shipped else Path(self.build) / "model" / self.corner) / name

    def pin_model(self):
        """The chosen pin model of the estimate."""
        if self._pin_model is None:
            try:
                self._pin_model = correction.read_pin_model(self._model_file("correction.json"))
            except correction.CorrectionError as error:
                raise ChainError(str(error)) from None
        return self._pin_model

    def bench_load(self, name, pin, state, edge, quantity):
        """The load of one copy of a pin at one side state, read off the two-stage benches, for delay or for the
        slew handed on."""
        if self._bench is None:
            try:
                self._bench = loads.read(self._model_file("loads.json"))
            except loads.LoadsError as error:
                raise ChainError(str(error)) from None
        if (name, pin, state.label, edge) not in self._bench:
            raise ChainError(f"{name} {pin} ({state.text}) has no two-stage load for a {edge} edge at {self.corner}")
        return self._bench[(name, pin, state.label, edge)][quantity]

    def pin_load(self, name, pin, edge, model, state):
        """Load of one copy of a pin at one side state for an edge arriving at it, fF."""
        key = (name, pin, edge, model, state.label)
        if key not in self._loads:
            self._loads[key] = self._pin_load(name, pin, edge, model, state)
        return self._loads[key]

    def _pin_load(self, name, pin, edge, model, state):
        if model in ("bench_delay", "bench_slew"):
            return self.bench_load(name, pin, state, edge, model.split("_")[1])
        arc = state_arc(self.arcs(name, pin), state)
        if model == "charge":
            return arc.capacitance[edge]
        if model == "effective":
            return effective_capacitance(arc, edge)
        if model == "slew":
            return slew_capacitance(arc, edge)
        raise ChainError(f"unknown load model {model!r}")


@dataclass
class Constraint:
    related_slews: tuple
    constrained_slews: tuple
    values: numpy.ndarray


def state_arc(arcs, state):
    """The arc of a pin at one side state."""
    found = [arc for arc in arcs if arc.state == state]
    if not found:
        first = arcs[0] if arcs else None
        raise ChainError(f"{first.cell if first else 'a cell'} {state.pin} has no arc at side state {state.text}")
    return found[0]


def slow_excess(record):
    """Worst excess of each delay and slew table over ngspice at the arc's unseen points, ps, and 0 where the
    table never reads slow there; a fresh record holds both values, a shipped one the excess."""
    found = {}
    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        values = []
        for entry in record.get("unseen_points", []):
            if key not in entry:
                continue
            item = entry[key]
            if "excess_ps" in item:
                values.append(item["excess_ps"])
            elif "model_ps" in item and "ngspice_ps" in item:
                values.append(item["model_ps"] - item["ngspice_ps"])
            else:
                raise ChainError(f"{record['cell']} {record['pin']} ({record['side']}): an unseen point of {key} "
                                 f"holds no excess over ngspice")
        found[key] = max([0.0] + values)
    return found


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
    if arc.max_capacitance_ff is None:
        raise ChainError(f"stage {number} ({arc.cell} {arc.pin} {arc.state.text}) has no max_capacitance")
    # past max_capacitance the load axis problem is not repeated, because a cell's load axis ends there
    if load > arc.max_capacitance_ff:
        problems.append(f"load {load:.6g} fF past max_capacitance {arc.max_capacitance_ff:.6g} fF")
    elif not arc.loads[0] <= load <= arc.loads[-1]:
        problems.append(f"load {load:.4g} fF outside {arc.loads[0]:g} to {arc.loads[-1]:g} fF")
    if problems and not extrapolate:
        raise ChainError(f"stage {number} ({arc.cell} {arc.pin} {arc.state.text}): {'; '.join(problems)}; "
                         f"use --extrapolate to time it anyway")
    return problems


def load_states(library, chain, number):
    """The side states of the pin that a stage drives: the next stage's named state or every state of its pin;
    the last stage drives copies of itself, each in the state of the arc being timed."""
    stage = chain.stages[number]
    following = chain.stages[number + 1] if number + 1 < len(chain.stages) else stage
    arcs = library.arcs(following.cell, following.pin)
    if following.side is not None:
        return [library.cell(following.cell).side_state(following.pin, following.side)]
    return [arc.state for arc in arcs]


def stage_loads(library, chain, model):
    """Load on every stage's output per side state of the pin that it drives and per output edge: fanout copies
    of the next pin in that state plus wire. The last stage of a chain with a capture flop drives copies of its
    data pin, whatever the load model, because a flop model holds only that pin's charge."""
    found = []
    for number, stage in enumerate(chain.stages):
        if chain.capture is not None and number + 1 == len(chain.stages):
            found.append({state.label: {edge: stage.fanout * library.capture_load(chain.capture, edge)
                                        + stage.wire_ff for edge in EDGES}
                          for state in load_states(library, chain, number)})
            continue
        following = chain.stages[number + 1] if number + 1 < len(chain.stages) else stage
        found.append({state.label: {edge: stage.fanout * library.pin_load(following.cell, following.pin, edge,
                                                                           model, state) + stage.wire_ff
                                    for edge in EDGES}
                      for state in load_states(library, chain, number)})
    return found


def _driven(loads_of_stage, arc, last):
    """The side states that a stage's output may drive, with their loads: the arc's own state on the last stage."""
    if last:
        return {arc.state.label: loads_of_stage[arc.state.label]}
    return loads_of_stage


def timing_of(model, pin_model=None):
    """Delay load, slew load and correction of a timing; the estimate's loads are those of its pin model."""
    if model not in TIMINGS:
        raise ChainError(f"unknown timing {model!r}; the timings are {', '.join(TIMINGS)}, and the bracket ends "
                         f"{', '.join(BRACKET)}")
    if TIMINGS[model] is None:
        try:
            return (*loads.pin_model(pin_model), True)
        except loads.LoadsError as error:
            raise ChainError(str(error)) from None
    return TIMINGS[model]


def _first_slew(library, chain, input_edge, input_slew_ps):
    if input_slew_ps is None:
        input_slew_ps = chain.input_slew_ps
    if input_slew_ps is None:
        first = chain.stages[0]
        input_slew_ps = library.arcs(first.cell, first.pin)[0].chain_slew.get(input_edge)
        if input_slew_ps is None:
            raise ChainError(f"{chain.name}: the model of {first.cell} holds no chain input slew; give the chain "
                             f"an input_slew_ps")
    return input_slew_ps


def _first_edge(chain, input_edge):
    """The edge at the chain's input: a launch flop's clock rises whichever output edge the case times."""
    return CLOCK_EDGE if launched(chain) else input_edge


def _edge_out(chain, number, arc, edge_in, input_edge):
    if number == 1 and launched(chain):
        return input_edge
    return _output_edge(arc, edge_in)


def _stage_arcs(library, stage, number):
    arcs = library.arcs(stage.cell, stage.pin)
    if stage.side is not None:
        state = library.cell(stage.cell).side_state(stage.pin, stage.side)
        arcs = [arc for arc in arcs if arc.state == state]
    if not all(arc.kept for arc in library.arcs_of_cell(stage.cell)):
        raise MissingModel(f"stage {number} ({stage.cell}) is left out of the written library at "
                           f"{library.corner}, because an arc of it misses", stage.cell, stage.pin)
    return arcs


def _output_edge(arc, edge_in):
    return edge_in if arc.state.sense == "positive_unate" else _flip(edge_in)


def time_chain(library, chain, input_edge, model=DEFAULT_TIMING, input_slew_ps=None, extrapolate=False,
               correction=None, pin_model=None):
    """Latest arrival per edge through every allowed side state, stage by stage; low and high are the ends
    of the bracket."""
    if model in BRACKET:
        return bracket(library, chain, input_edge, input_slew_ps, extrapolate)[model]
    if TIMINGS.get(model, ()) is None and pin_model is None:
        pin_model = library.pin_model()
    delay_model, slew_model, corrected = timing_of(model, pin_model)
    if corrected and correction is None:
        correction = library.correction()
    check_flops(chain)
    input_slew_ps = _first_slew(library, chain, input_edge, input_slew_ps)
    loads = stage_loads(library, chain, delay_model)
    slew_loads = loads if slew_model == delay_model else stage_loads(library, chain, slew_model)
    # an arrival is kept per output edge and per side state of the pin that it drives, so that the next stage
    # is timed through the state whose load the arrival saw
    arrivals = {(_first_edge(chain, input_edge), None): (0.0, input_slew_ps, [])}
    count = len(chain.stages)
    for number, stage in enumerate(chain.stages, 1):
        arcs = _stage_arcs(library, stage, number)
        reached = {}
        for (edge_in, state_in), (time, slew, history) in arrivals.items():
            for arc in arcs:
                if state_in is not None and arc.state.label != state_in:
                    continue
                edge_out = _edge_out(chain, number, arc, edge_in, input_edge)
                driven = _driven(loads[number - 1], arc, number == count)
                for label, by_edge in driven.items():
                    load = by_edge[edge_out]
                    slew_load = slew_loads[number - 1][label][edge_out]
                    outside = _check_range(arc, slew, load, number, extrapolate)
                    if slew_load != load:
                        outside += [problem for problem in _check_range(arc, slew, slew_load, number, extrapolate)
                                    if problem not in outside]
                    delay = float(arc.tables[f"delay_{edge_out}"](slew, load))
                    # the input of every stage but the first is a gate-driven node
                    shift = correction(kit.split_cell(stage.cell)[1], slew, delay) if corrected and number > 1 \
                        else 0.0
                    out_slew = float(arc.tables[f"slew_{edge_out}"](slew, slew_load))
                    pin_capacitance = (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
                    timing = StageTiming(number, stage.cell, stage.pin, arc.state.text, edge_in, edge_out, load,
                                         load / pin_capacitance, arc.g[edge_out], arc.p[edge_out], slew, out_slew,
                                         delay + shift, time + delay + shift, outside, slew_load, shift)
                    key = (edge_out, None if number == count else label)
                    if key not in reached or timing.arrival_ps > reached[key][0]:
                        reached[key] = (timing.arrival_ps, out_slew, history + [timing])
        arrivals = reached
    return {edge: {"path_ps": time, "stages": history} for (edge, _), (time, _, history) in arrivals.items()}


def _spread(values):
    low, high = min(values), max(values)
    return numpy.array(sorted({low, math.sqrt(low * high), high}))


def bracket(library, chain, input_edge, input_slew_ps=None, extrapolate=False):
    """Both ends of the bracket of every output edge.

    The high end takes, at each stage, the greatest delay and output slew of the model over the stage's input
    slew interval and every candidate load. The low end takes the table at the least candidate load, clamped
    at the load axis start, and at the least input slew, less the arc's worst slow excess at its unseen
    points, so that a table that reads slow there cannot lift it. The ends of the latest arrival are the
    latest low and the latest high end over the side states and input edges."""
    check_flops(chain)
    input_slew_ps = _first_slew(library, chain, input_edge, input_slew_ps)
    delay_options = [stage_loads(library, chain, model) for model in BRACKET_DELAY_LOADS]
    slew_options = [stage_loads(library, chain, model) for model in BRACKET_SLEW_LOADS]
    arrivals = {_first_edge(chain, input_edge): {"low": (0.0, []), "high": (0.0, []),
                                                 "slews": (input_slew_ps, input_slew_ps)}}
    for number, stage in enumerate(chain.stages, 1):
        arcs = _stage_arcs(library, stage, number)
        reached = {}
        for edge_in, carried in arrivals.items():
            slew_low, slew_high = carried["slews"]
            slews = numpy.geomspace(slew_low, slew_high, BRACKET_SLEWS) if slew_high > slew_low \
                else numpy.array([slew_low])
            for arc in arcs:
                edge_out = _edge_out(chain, number, arc, edge_in, input_edge)
                # the least state at the low end and the largest at the high end
                last = number == len(chain.stages)
                delay_loads = [by_edge[edge_out] for option in delay_options
                               for by_edge in _driven(option[number - 1], arc, last).values()]
                slew_loads = [by_edge[edge_out] for option in slew_options
                              for by_edge in _driven(option[number - 1], arc, last).values()]
                outside = []
                for slew in (slew_low, slew_high):
                    for load in (min(delay_loads), max(delay_loads), min(slew_loads), max(slew_loads)):
                        outside += [problem for problem in _check_range(arc, slew, load, number, extrapolate)
                                    if problem not in outside]
                start = arc.loads[0]
                least_load, least_slew_load = max(min(delay_loads), start), max(min(slew_loads), start)
                high_loads = numpy.array(sorted(set(_spread(delay_loads)) | {least_load}))
                high_slew_loads = numpy.array(sorted(set(_spread(slew_loads)) | {least_slew_load}))
                delays = numpy.asarray(arc.tables[f"delay_{edge_out}"](slews[:, None], high_loads[None, :]))
                out_slews = numpy.asarray(arc.tables[f"slew_{edge_out}"](slews[:, None], high_slew_loads[None, :]))
                low_delay = float(arc.tables[f"delay_{edge_out}"](slew_low, least_load)) \
                    - arc.slow_ps[f"delay_{edge_out}"]
                low_slew = float(arc.tables[f"slew_{edge_out}"](slew_low, least_slew_load))
                pin_capacitance = (arc.capacitance["rise"] + arc.capacitance["fall"]) / 2
                ends = {"low": (low_delay, low_slew, least_load, least_slew_load, slew_low),
                        "high": (float(delays.max()), float(out_slews.max()), float(high_loads[-1]),
                                 float(high_slew_loads[-1]), slew_high)}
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


# margin at a capture flop

@dataclass
class Margin:
    edge: str
    arrival_ps: float
    setup_ps: float
    required_ps: float
    margin_ps: float
    clock_slew_ps: float
    data_slew_ps: float
    outside: list = field(default_factory=list)


def setup_time(table, clock_slew, data_slew, where, extrapolate=False):
    """Setup read off a written constraint table by bilinear interpolation, as OpenSTA reads it; a slew off
    either axis is refused unless extrapolated."""
    problems = []
    for name, value, axis in (("CLK slew", clock_slew, table.related_slews),
                              ("D slew", data_slew, table.constrained_slews)):
        if not axis[0] <= value <= axis[-1]:
            problems.append(f"{name} {value:.2f} ps outside {axis[0]:g} to {axis[-1]:g} ps")
    if problems and not extrapolate:
        raise ChainError(f"{where}: {'; '.join(problems)}; use --extrapolate to time it anyway")
    try:
        value = fit.bilinear(table.related_slews, table.constrained_slews, table.values, clock_slew, data_slew)
    except fit.FitError as error:
        raise ChainError(f"{where}: {error}") from None
    return value, problems


def margins(library, chain, result, period_ps, clock_slew_ps=None, extrapolate=False):
    """Required time and margin of the path to every data edge of a timing result at the capture flop. The
    capture clock's slew is the one given, else the slew at the chain's first input."""
    if chain.capture is None:
        raise ChainError(f"{chain.name} names no capture flop, so its paths have no setup and no margin")
    if not isinstance(period_ps, (int, float)) or not math.isfinite(period_ps) or period_ps <= 0:
        raise ChainError(f"period {period_ps!r} ps is not a positive number")
    found = {}
    for edge, path in result.items():
        last = path["stages"][-1]
        clock_slew = path["stages"][0].input_slew_ps if clock_slew_ps is None else clock_slew_ps
        if not clock_slew > 0:
            raise ChainError(f"clock slew {clock_slew!r} ps is not positive")
        where = f"{chain.name} capture {chain.capture} setup_{edge}"
        setup, outside = setup_time(library.setup(chain.capture, edge), clock_slew, last.output_slew_ps, where,
                                    extrapolate)
        required = period_ps - setup
        found[edge] = Margin(edge, path["path_ps"], setup, required, required - path["path_ps"], clock_slew,
                             last.output_slew_ps, outside)
    return found


def least_margin(found):
    """The data edge with the least margin; a tie keeps the rising edge."""
    if not found:
        raise ChainError("no path to take a margin of")
    return min(found.values(), key=lambda item: (item.margin_ps, item.edge != "rise"))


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


def bench_task(chain, result, input_edge, header, shape, corner=None, window=None):
    """The chain bench of a case through the side states of a timing result, in the window of another timing
    result where one is given."""
    from . import decks, engine
    states = states_of(result)
    deck, last_level = decks.chain_bench(chain.name, chain.stages, states, header, shape, corner or decks.TT)
    edge, path = latest(window or result)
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


def timed_cases(library, chains, correction, pin_model):
    """Each chain and input edge timed by the calculator's timings and the bracket; a chain with a stage that
    has no model is not timed and is listed with its cell and pin."""
    cases, untimed = [], []
    for chain in chains:
        for input_edge in EDGES:
            refused = ""
            try:
                timed = {name: time_chain(library, chain, input_edge, name, correction=correction,
                                          pin_model=pin_model) for name in TIMINGS}
                timed.update(bracket(library, chain, input_edge))
            except ChainError as error:
                # a stage outside the written ranges is still timed, so that the other timings cover the case;
                # a cell left out of the library cannot be timed at all, and the case is listed
                refused = str(error)
                try:
                    timed = {name: time_chain(library, chain, input_edge, name, extrapolate=True,
                                              correction=correction, pin_model=pin_model) for name in TIMINGS}
                    timed.update(bracket(library, chain, input_edge, extrapolate=True))
                except MissingModel as again:
                    untimed.append({"chain": chain.name, "edge": input_edge, "reason": str(again),
                                    "cell": again.cell, "pin": again.pin})
                    continue
            cases.append({"chain": chain, "edge": input_edge, "timed": timed, "refused": refused})
    return cases, untimed


def retimed(library, cases, correction, pin_model):
    """The cases with the estimate of another pin model and correction, which must pass through the side
    states that the bench ran."""
    found = []
    for case in cases:
        chain, input_edge = case["chain"], case["edge"]
        estimate = time_chain(library, chain, input_edge, DEFAULT_TIMING, correction=correction, pin_model=pin_model,
                              extrapolate=bool(case["refused"]))
        if states_of(estimate) != states_of(case["timed"][DEFAULT_TIMING]):
            raise ChainError(f"{chain.name} {input_edge}: the estimate of pin model {pin_model} passes through other "
                             f"side states than the bench ran; the chain must name the state of every stage")
        found.append({**case, "timed": {**case["timed"], DEFAULT_TIMING: estimate}})
    return found


def bench_cases(build, library, cases, workers=None):
    """One chain bench in ngspice per case, through the estimate's side states and in the window of the
    bracket's high end, which moves with none of the pin model, the correction and the written capacitance, so
    that one run serves all of them."""
    from . import decks, engine, measure
    for case in cases:
        chain = case["chain"]
        if launched(chain) or chain.capture is not None:
            raise ChainError(f"{chain.name}: the chain bench runs combinational stages only, and this chain has "
                             f"a flop")
    kit_corner = decks.kit_corner(library.corner)
    tasks, levels, headers = [], [], {}
    for case in cases:
        chain = case["chain"]
        first = library.document(chain.stages[0].cell)
        flavour = first["flavour"]
        if flavour not in headers:
            headers[flavour] = kit.read_header(kit.header_liberty(library.corner, flavour))
        for stage in chain.stages:
            kit.write_prepared(stage.cell, build)
        task, last_level = bench_task(chain, case["timed"][DEFAULT_TIMING], case["edge"], headers[flavour],
                                      first["driver_shape"], kit_corner, window=case["timed"]["high"])
        tasks.append(task)
        levels.append(last_level)
    engine.prepare_build(build, library.corner)
    runner = measure.Runner(str(build), None, kit_corner, workers=workers)
    outcomes = runner.run(tasks, "chain benches")
    directs = [bench_result(outcome.values, case["edge"], level, kit_corner.vdd, outcome.task.title)
               for case, outcome, level in zip(cases, outcomes, levels)]
    return directs, runner.engine.workers


def compared(library, cases, directs, correction, timings=None, sta_names=()):
    """Path rows and stage rows of the cases against their chain benches and their OpenSTA runs."""
    rows, stage_rows = [], []
    for number, (case, direct) in enumerate(zip(cases, directs)):
        chain, input_edge = case["chain"], case["edge"]
        paths = {name: latest(case["timed"][name])[1] for name in CALCULATOR}
        flavours = {kit.split_cell(stage.cell)[1] for stage in chain.stages}
        parts = split_stages(library, chain, paths["estimate"], direct, correction)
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
                    "effective_slew_ps": plain.output_slew_ps, **parts[index]}
            for name in sta_names:
                reported = timings[(number, name)].stages[input_edge][index]
                item[f"opensta_{name}_delay_ps"] = reported.delay
                item[f"opensta_{name}_slew_ps"] = reported.slew
            stage_rows.append(item)
    return rows, stage_rows


def time_cases(build, paths, corner="tt", workers=None, library_sets=None, folder="chains", correction=None,
               opensta=True, shipped=False, pin_model=None):
    """Each chain and input edge timed by the calculator's timings, by the chain bench in ngspice, and by
    OpenSTA on the kit's Liberty and on every named set of written libraries; a chain with a stage that has
    no model is not timed and is listed with its cell and pin."""
    library_sets = library_sets or {}
    library = Library(build, corner, shipped)
    chains = [read_chain(path) for path in paths]
    if not chains:
        raise ChainError("no chain cases")
    correction = correction or library.correction()
    pin_model = pin_model or library.pin_model()
    cases, untimed = timed_cases(library, chains, correction, pin_model)
    directs, workers = bench_cases(build, library, cases, workers)
    timings = _sta_jobs(cases, corner, Path(build) / "sta" / folder, library_sets, workers) if opensta else {}
    sta_names = ["kit", *library_sets] if opensta else []
    rows, stage_rows = compared(library, cases, directs, correction, timings, sta_names)
    return rows, stage_rows, untimed


def _arc_of(library, stage):
    for arc in library.arcs(stage.cell, stage.pin):
        if arc.state.text == stage.side:
            return arc
    raise ChainError(f"{stage.cell} {stage.pin} has no side state {stage.side}")


def split_stages(library, chain, path, direct, correction):
    """The estimate's error of every stage in three parts that add up to it, for delay and for output slew:
    the table at ngspice's own input slew and at the pin's charge over swing (the load that ngspice measured
    for it), the move from that load to the estimate's load, and the move from ngspice's input slew to the
    slew that the estimate handed on."""
    charges = stage_loads(library, chain, "charge")
    found = []
    for index, stage in enumerate(path["stages"]):
        arc = _arc_of(library, stage)
        flavour = kit.split_cell(stage.cell)[1]
        edge = stage.output_edge
        # the charge of the pin that the stage drives, in the state that the path times it in
        driven = path["stages"][min(index + 1, len(path["stages"]) - 1)]
        charge = charges[index][_arc_of(library, driven).state.label][edge]
        own_slew = stage.input_slew_ps if index == 0 else direct["slews_ps"][index - 1]
        delay_table, slew_table = arc.tables[f"delay_{edge}"], arc.tables[f"slew_{edge}"]

        def delay(slew, load):
            value = float(delay_table(slew, load))
            return value + (correction(flavour, slew, value) if index > 0 else 0.0)

        def out_slew(slew, load):
            return float(slew_table(slew, load))

        found.append({
            "charge_load_ff": charge, "ngspice_input_slew_ps": own_slew,
            "delay_table_ps": delay(own_slew, charge) - direct["stages_ps"][index],
            "delay_load_ps": delay(own_slew, stage.load_ff) - delay(own_slew, charge),
            "delay_slew_ps": stage.delay_ps - delay(own_slew, stage.load_ff),
            "slew_table_ps": out_slew(own_slew, charge) - direct["slews_ps"][index],
            "slew_load_ps": out_slew(own_slew, stage.slew_load_ff) - out_slew(own_slew, charge),
            "slew_slew_ps": stage.output_slew_ps - out_slew(own_slew, stage.slew_load_ff)})
    return found


SPLIT_PARTS = ("delay_table_ps", "delay_load_ps", "delay_slew_ps", "slew_table_ps", "slew_load_ps", "slew_slew_ps")


def band_of(load):
    for low, high in LOAD_BANDS:
        if low <= load < high:
            return f"{low:g} to {high:g} fF" if math.isfinite(high) else f"{low:g} fF and above"
    raise ChainError(f"load {load!r} fF lies in no band")


def split_summary(stage_rows):
    """Mean estimate error of stage delay and output slew per band of the charge load, with its three parts."""
    if not stage_rows:
        raise ChainError("no stage to split")
    bands = {}
    for row in stage_rows:
        values = [row[key] for key in SPLIT_PARTS] + [row["estimate_delay_ps"], row["ngspice_delay_ps"],
                                                      row["estimate_slew_ps"], row["ngspice_slew_ps"]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ChainError(f"{row.get('chain')} stage {row.get('stage')}: a split part is not a finite number")
        bands.setdefault(band_of(row["charge_load_ff"]), []).append(row)
    found = {}
    for low, high in LOAD_BANDS:
        name = band_of(low)
        rows = bands.get(name, [])
        if not rows:
            continue
        count = len(rows)
        found[name] = {"stages": count,
                       "delay_error_ps": sum(row["estimate_delay_ps"] - row["ngspice_delay_ps"] for row in rows) / count,
                       "slew_error_ps": sum(row["estimate_slew_ps"] - row["ngspice_slew_ps"] for row in rows) / count,
                       "slew_error_pct": sum(signed_pct(row["estimate_slew_ps"], row["ngspice_slew_ps"])
                                             for row in rows) / count,
                       **{key: sum(row[key] for row in rows) / count for key in SPLIT_PARTS}}
    return found


def split_table(summary):
    """The split as a Markdown table."""
    lines = ["| charge load | stages | delay error (ps) | table | load | slew in | output slew error (ps) | "
             "table | load | slew in |", "|---|---|---|---|---|---|---|---|---|---|"]
    for band, values in summary.items():
        lines.append(f"| {band} | {values['stages']} | {values['delay_error_ps']:+.2f} | "
                     f"{values['delay_table_ps']:+.2f} | {values['delay_load_ps']:+.2f} | "
                     f"{values['delay_slew_ps']:+.2f} | {values['slew_error_ps']:+.2f} "
                     f"({values['slew_error_pct']:+.1f}%) | {values['slew_table_ps']:+.2f} | "
                     f"{values['slew_load_ps']:+.2f} | {values['slew_slew_ps']:+.2f} |")
    return "\n".join(lines)


def pending_row(item, corner, rows):
    """The pending row under which a chain that was not timed is refused, or None: the cell's row at the
    corner or the row of its arc."""
    import fnmatch
    keys = [f"arc-effort:liberty:{item['cell']}/{corner}/present"]
    if item.get("pin"):
        keys.append(f"arc:{item['cell']}/{item['pin']}")
    for key, reason in rows:
        if any(fnmatch.fnmatchcase(wanted, key) for wanted in keys):
            return f"{key}  {reason}"
    return None


def refusals(untimed, corner, rows):
    """A line for every chain that was not timed, refused under its pending row, and the count of those that no
    row names, each of which fails the chain check."""
    lines, unlisted = [], 0
    for item in untimed:
        row = pending_row(item, corner, rows)
        item["pending"] = row
        if row:
            lines.append(f"refused under {row}: {item['chain']} {item['edge']}: {item['reason']}")
        else:
            unlisted += 1
            lines.append(f"not timed, and no pending row names its cell: {item['chain']} {item['edge']}: "
                         f"{item['reason']}")
    return lines, unlisted


def set_of(name):
    """The drawn set of a chain, named by its file name without the number, or "named" for a chain of its own."""
    found = re.fullmatch(r"(\w+?)_\d+", name)
    return found.group(1) if found else "named"


def set_extremes(rows, timing):
    """Pairs, fastest and slowest signed path error of a timing per drawn set."""
    found = {}
    for row in rows:
        found.setdefault(set_of(row["chain"]), []).append(signed_pct(row[f"{timing}_ps"], row["ngspice_ps"]))
    return {name: {"count": len(values), "fastest_pct": min(values), "slowest_pct": max(values)}
            for name, values in sorted(found.items())}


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
        "by_set": {timing: set_extremes(timed, timing) for timing in ("estimate", "opensta_own", "opensta_kit")},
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
                 "charge_load_ff", "correction_ps", "ngspice_delay_ps", "estimate_delay_ps", "effective_delay_ps",
                 "opensta_own_delay_ps", "opensta_kit_delay_ps", "ngspice_slew_ps", "estimate_slew_ps",
                 "effective_slew_ps", "opensta_own_slew_ps", "opensta_kit_slew_ps", "ngspice_input_slew_ps",
                 *SPLIT_PARTS)


def write_rows(path, rows, columns):
    return report.write_csv(path, rows, columns)


def chain_report_rows(rows):
    out = []
    for row in rows:
        out.append({**row, **{f"{timing}_error_pct": signed_pct(row[f"{timing}_ps"], row["ngspice_ps"])
                              for timing in CALCULATOR + ("opensta_own", "opensta_kit")},
                    "inside_bracket": "yes" if inside_bracket(row) else "no"})
    return out
