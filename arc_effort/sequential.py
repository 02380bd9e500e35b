import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import decks, engine, fit, kit, measure, power, ranges, report

KIND = "DFFHQNx1"
CLOCK, DATA, OUTPUT = "CLK", "D", "QN"
EDGES = ("rise", "fall")
PUSH_OUT = 0.10
RESOLUTION_PS = 0.1
STEP_PS = 0.01
SEARCH_RUNS = 24
WIDENINGS = 6
GAP_PS = 20.0
SETTLE_PS = {"tt": 120.0, "ff": 100.0, "ss": 240.0}
LEVEL_SHARE = 0.1
# the time step is held to 4 ps: against 1 ps clock to QN moves by at most 0.2 ps at the CLK slews tried
# (3.6 to 320 ps), and at 16 ps a 320 ps CLK edge stops with a time step too small
MAX_STEP = "4p"
STEP_FAILURE = "Timestep too small"
STEP_REMEDIES = (({"maxstep": "4p"}, "abstol=1e-11"), ({"maxstep": "1p"}, "abstol=1e-11"),
                 ({"maxstep": "1p"}, "method=gear"))
CLOCK_CROSSING = re.compile(r"^\.meas tran clk_middle when .*$", re.M)
CLOCK_DATA_SLEW_PS = 20.0
FIT_LOAD_POINTS = 4

# the slow nodes of the stored state leak their start charge away over tens of ns, so the quiet window sits
# at the end of a 200 ns run, with the wider time step that a run of that length needs
LEAKAGE_STOP_PS = 200000.0
LEAKAGE_WINDOW_PS = 50000.0
LEAKAGE_SLEW_PS = 20.0
LEAKAGE_MAX_STEP = "20p"

# constraint grid: the floor, then 20 ps times powers of 4 under the top, then the top
CONSTRAINT_BASE_PS = 20.0
CONSTRAINT_FACTOR = 4.0
CONSTRAINT_MAX_POINTS = 9
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
PULSES = ("high", "low")

TIMING_MEASURES = ("qn_before", "qn_end", "clk_middle", "out_middle", "out_low", "out_high", "charge_supply",
                   "charge_supply_late", "charge_clk", "charge_clk_late", "charge_d", "charge_d_supply")
LEAKAGE_MEASURES = ("qn_end", "quiet_supply", "quiet_ground", "quiet_clk", "quiet_d")


class SequentialError(RuntimeError):
    pass


def flop_name(flavour):
    return f"{KIND}_ASAP7_75t_{flavour}"


# decks

def _check_header(header):
    for name in ("delay_rise", "delay_fall", "output_rise", "output_fall"):
        if getattr(header, name) != 50.0:
            raise SequentialError(f"the flop bench reads its intervals at 50%, and the header's {name} is "
                                  f"{getattr(header, name):g}%")
    if header.slew_derate != 1.0:
        raise SequentialError(f"the flop bench writes transitions with a derate of 1, not {header.slew_derate:g}")


def flop_deck(name, shape, header, corner, leakage=False):
    _check_header(header)
    flavour = name.rsplit("_", 1)[1]
    ports = {"VSS": "vss", "VDD": "vdd_dut", CLOCK: "clk", DATA: "d", OUTPUT: "qn"}
    order = kit.ports(name)
    if sorted(order) != sorted(ports):
        raise SequentialError(f"{name} has the ports {order}, not {sorted(ports)}")
    context = {
        "kind": "leakage" if leakage else "timing", "cell": name,
        "model": f"{decks.RUN_TO_BUILD}/{decks.model_link(corner)}",
        "netlist": f"{decks.RUN_TO_BUILD}/netlist/{flavour}/{name}.sp",
        "vdd": corner.vdd, "temp": corner.temp,
        "shape": [(f"{time:.6g}", f"{level:.6g}") for time, level in shape],
        "dut_ports": " ".join(ports[port] for port in order),
        "max_step": LEAKAGE_MAX_STEP,
        "in_delay": f"{header.delay_rise / 100:g}", "out_delay": f"{header.output_rise / 100:g}",
        "out_low": f"{header.slew_lower_rise / 100:g}", "out_high": f"{header.slew_upper_rise / 100:g}",
    }
    return decks._environment.get_template("flop.sp.j2").render(context)


def _extent(shape):
    times = [time for time, _ in shape]
    return -min(times), max(times)


def _ps(value):
    return f"{value:.6g}p"


@dataclass(frozen=True)
class Plan:
    """One bench run: what it judges, its slews and load, the level of D before its first edge, and the
    interval under search (None for the relaxed run)."""
    kind: str
    clock_slew: float
    data_slew: float
    load: float
    d0: int
    interval: float = None


def relaxed(plan, shape, corner):
    """The longest interval of a search, where the flop is settled."""
    early, late = _extent(shape)
    settle = SETTLE_PS[corner.name] + decks.WINDOW_PS_PER_FF[corner.name] * plan.load
    sclk, sd = plan.clock_slew, plan.data_slew
    return {"setup": sd * late + settle + sclk * early, "hold": sclk * late + settle + sd * early,
            "high": sclk * late + settle + sclk * early, "low": sclk * (early + late) + settle,
            "clock": None, "quiet": None}[plan.kind]


def shortest(plan, shape):
    """The shortest interval that a search may try."""
    early, late = _extent(shape)
    sclk, sd = plan.clock_slew, plan.data_slew
    return {"setup": -(sclk * late + sd * early + GAP_PS), "hold": -(sclk * early + sd * late + GAP_PS),
            "high": STEP_PS, "low": STEP_PS}[plan.kind]


def timeline(plan, shape, corner):
    """Times of one timing run in ps. Every kind stores 1 - d0's opposite, d0, at the first CLK edge and judges
    the second edge at t2, where QN must go to d0."""
    early, late = _extent(shape)
    settle = SETTLE_PS[corner.name] + decks.WINDOW_PS_PER_FF[corner.name] * plan.load
    sclk, sd = plan.clock_slew, plan.data_slew
    t1 = GAP_PS + sclk * early
    interval = plan.interval
    longest = relaxed(plan, shape, corner)
    if interval is not None and longest is not None and interval > longest + STEP_PS / 2:
        raise SequentialError(f"{plan.kind} interval {interval:g} ps is past the relaxed {longest:g} ps")
    far = None
    if plan.kind == "low":
        # D takes the new value while CLK is still high after the first edge; the low phase is the interval
        td1 = t1 + sclk * late + settle + sd * early
        t2 = td1 + sd * late + settle + sclk * early + longest
        tf = t2 - (longest if interval is None else interval)
    else:
        tf = t1 + sclk * late + settle + sclk * early
        low_start = tf + sclk * late + GAP_PS + sd * early
        setup_relaxed = relaxed(Plan("setup", sclk, sd, plan.load, plan.d0), shape, corner)
        t2 = low_start + setup_relaxed
        td1 = t2 - (interval if plan.kind == "setup" and interval is not None else setup_relaxed)
    t3 = td2 = None
    if plan.kind == "hold":
        td2 = t2 + (longest if interval is None else interval)
    if plan.kind == "high":
        t3 = t2 + (longest if interval is None else interval)
    if plan.kind == "quiet":
        # D holds the stored value, and CLK falls again once QN has settled
        td1 = None
        t3 = t2 + relaxed(Plan("high", sclk, sd, plan.load, plan.d0), shape, corner)
    ends = [t2 + sclk * late]
    if plan.kind == "setup":
        ends.append(td1 + sd * late)
    if td2 is not None:
        ends.append(td2 + sd * late)
    if t3 is not None:
        ends.append(t3 + sclk * late)
    tforce = max(ends) + settle
    # a few time steps after tforce, so that the forced level is read before the run stops
    tstop = tforce + 12.0
    far = tstop + 10.0 + 3 * (sclk + sd) * (early + late)
    td1_time = far if td1 is None else td1
    td2_time = far + 10.0 + 3 * sd * (early + late) if td2 is None else td2
    if td2 is not None and td2_time <= td1_time:
        raise SequentialError(f"the D edges at {td1_time:g} and {td2_time:g} ps are out of order")
    t3_time = far if t3 is None else t3
    tmid = (t3 - sclk * early - 1.0) if plan.kind == "quiet" else tforce - 1.0
    data_edge = td1_time if td1 is not None else t2
    return {
        "t1": t1, "tf": tf, "t2": t2, "t3": t3_time, "td1": td1_time, "td2": td2_time,
        "tbefore": min(t2 - sclk * early, tf - sclk * early if plan.kind == "low" else t2) - 0.5,
        "tfrom": t2 - sclk * early - 1.0, "tmid": tmid, "tforce": tforce, "tstop": tstop,
        "tdfrom": data_edge - sd * early - 1.0, "tdto": data_edge + sd * late + GAP_PS,
    }


def parameters(plan, shape, corner):
    times = timeline(plan, shape, corner)
    values = {name: _ps(value) for name, value in times.items()}
    values.update({"cload": f"{plan.load:.6g}f", "sclk": _ps(plan.clock_slew), "sd": _ps(plan.data_slew),
                   "d0": str(plan.d0), "qnew": str(plan.d0), "maxstep": MAX_STEP})
    return values


def leakage_parameters(levels, corner):
    """A run that stores the vector's QN and then sets CLK and D to its levels, averaged over the quiet end."""
    stored = 1 - levels[OUTPUT]
    sclk = sd = LEAKAGE_SLEW_PS
    early, late = _extent(((-0.5, 0.0), (2.5, 1.0)))
    settle = SETTLE_PS[corner.name]
    t1 = GAP_PS + sclk * early
    td1 = t1 + sclk * late + settle + sd * early
    tf = td1 + sd * late + settle + sclk * early
    times = {"t1": t1, "tf": tf if levels[CLOCK] == 0 else LEAKAGE_STOP_PS + 1000.0,
             "t2": LEAKAGE_STOP_PS + 2000.0, "t3": LEAKAGE_STOP_PS + 3000.0,
             "td1": td1 if levels[DATA] != stored else LEAKAGE_STOP_PS + 1000.0, "td2": LEAKAGE_STOP_PS + 4000.0,
             "tbefore": t1, "tfrom": LEAKAGE_STOP_PS - LEAKAGE_WINDOW_PS, "tmid": LEAKAGE_STOP_PS,
             "tforce": LEAKAGE_STOP_PS, "tstop": LEAKAGE_STOP_PS + 2.0, "tdfrom": 0.0, "tdto": 1.0}
    values = {name: _ps(value) for name, value in times.items()}
    values.update({"cload": "0f", "sclk": _ps(sclk), "sd": _ps(sd), "d0": str(stored), "qnew": str(1 - stored)})
    return values


LEAKAGE_VECTORS = tuple({CLOCK: clock, DATA: data, OUTPUT: output}
                        for clock in (1, 0) for data in (1, 0) for output in (0, 1))


def vector_when(levels):
    return " & ".join(name if levels[name] else f"!{name}" for name in (CLOCK, DATA, OUTPUT))


# one run's figures

def run_figures(values, plan, times, vdd, title=""):
    """Delay, slew, charges and capture of one timing run. A first edge that did not store d0 fails the run."""
    for name in TIMING_MEASURES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SequentialError(f"{title}: {name} is missing or not a number")
    before = (1 - plan.d0) * vdd
    if abs(values["qn_before"] - before) > LEVEL_SHARE * vdd:
        raise SequentialError(f"{title}: QN sits at {values['qn_before']:.4g} V before the judged edge, not at "
                              f"{before:g} V, so the first edge did not store the opposite value")
    force = times["tforce"] * 1e-12
    if plan.kind == "quiet" and abs(values["qn_end"] - before) > LEVEL_SHARE * vdd:
        raise SequentialError(f"{title}: QN ends at {values['qn_end']:.4g} V, not holding at {before:g} V")
    captured = abs(values["qn_end"] - plan.d0 * vdd) <= LEVEL_SHARE * vdd and values["out_middle"] < force - 0.5e-12
    return {
        "delay": (values["out_middle"] - values["clk_middle"]) * 1e12,
        "slew": abs(values["out_high"] - values["out_low"]) * 1e12,
        "captured": bool(captured),
        "supply_charge": -values["charge_supply"] * 1e15,
        "supply_charge_late": -values["charge_supply_late"] * 1e15,
        "clock_charge": abs(values["charge_clk"]) * 1e15,
        "clock_charge_late": abs(values["charge_clk_late"]) * 1e15,
        "data_charge": abs(values["charge_d"]) * 1e15,
        "data_supply_charge": -values["charge_d_supply"] * 1e15,
    }


def push_out(result, settled):
    """Clock to QN past its settled value, as a share of it; a run that did not capture reads as infinite."""
    if not settled["captured"] or not settled["delay"] > 0:
        raise SequentialError("the relaxed run did not capture, so no push-out can be read against it")
    if not result["captured"]:
        return math.inf
    return result["delay"] / settled["delay"] - 1.0


def leakage_figures(values, levels, vdd, title=""):
    """Leakage of a stored state in nW: every source's mean power over the quiet window, and the supply's part."""
    for name in LEAKAGE_MEASURES:
        value = values.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SequentialError(f"{title}: {name} is missing or not a number")
    rail = levels[OUTPUT] * vdd
    if abs(values["qn_end"] - rail) > LEVEL_SHARE * vdd:
        raise SequentialError(f"{title}: QN ends at {values['qn_end']:.4g} V, not at {rail:g} V, so the state "
                              f"{vector_when(levels)} was not stored")
    supply = -values["quiet_supply"] * vdd * 1e9
    inputs = sum(-values[f"quiet_{name}"] * vdd * 1e9 for name, pin in (("clk", CLOCK), ("d", DATA)) if levels[pin])
    if not supply > 0:
        raise SequentialError(f"{title}: the supply delivers {supply:.4g} nW, not a positive leakage")
    return {"leakage_nw": supply + inputs, "supply_nw": supply}


# search of one constraint point

def on_step(value):
    return round(round(value / STEP_PS) * STEP_PS, 2)


@dataclass
class Search:
    """Shortest passing interval of one point: a secant search on the push-out less its limit, inside a
    bracket that must hold a failing and a passing end, to RESOLUTION_PS."""
    plan: Plan
    low: float
    high: float
    shortest: float
    longest: float
    settled: dict = None
    failing: tuple = None
    passing: tuple = None
    runs: int = 0
    widenings: int = 0
    retained: str = ""
    result: float = None
    problem: str = None
    trace: list = field(default_factory=list)

    @property
    def done(self):
        return self.result is not None or self.problem is not None

    def first(self):
        low, high = on_step(max(self.low, self.shortest)), on_step(min(self.high, self.longest))
        if not low < high:
            high = on_step(min(self.longest, low + 2.0))
            low = on_step(max(self.shortest, high - 2.0))
        self.low, self.high = low, high
        return [None, low, high]

    def _score(self, result):
        share = push_out(result, self.settled)
        return share - PUSH_OUT

    def take(self, tried, results):
        """Feed the runs of the last round; returns the intervals of the next one."""
        self.runs += len(tried)
        if self.runs > SEARCH_RUNS:
            self.problem = f"no result within {SEARCH_RUNS} runs"
            return []
        scored = []
        for interval, result in zip(tried, results):
            if interval is None:
                self.settled = result
                continue
            scored.append((interval, self._score(result)))
            self.trace.append((interval, result["delay"], result["captured"]))
        for interval, score in scored:
            if score <= 0:
                if self.passing is None or interval < self.passing[0]:
                    self.passing = (interval, score)
            elif self.failing is None or interval > self.failing[0]:
                self.failing = (interval, score)
        if self.passing is not None and self.failing is not None and self.failing[0] > self.passing[0]:
            self.problem = (f"the push-out is not monotonic: {self.failing[0]:g} ps fails above a passing "
                            f"{self.passing[0]:g} ps")
            return []
        if self.passing is None or self.failing is None:
            return self._widen()
        return self._step(scored)

    def _widen(self):
        if self.widenings >= WIDENINGS:
            self.problem = f"the bracket shows no change after {WIDENINGS} widenings"
            return []
        self.widenings += 1
        width = max(self.high - self.low, 2.0)
        if self.passing is None:
            if self.high >= self.longest - STEP_PS / 2:
                self.problem = f"the relaxed end {self.longest:g} ps does not pass"
                return []
            self.low, self.high = self.high, on_step(min(self.longest, self.high + 2 * width))
            return [self.high]
        if self.low <= self.shortest + STEP_PS / 2:
            self.problem = f"the shortest interval {self.shortest:g} ps still passes, so the bracket shows no change"
            return []
        self.high, self.low = self.low, on_step(max(self.shortest, self.low - 2 * width))
        return [self.low]

    def _step(self, scored):
        low, low_score = self.failing
        high, high_score = self.passing
        if high - low <= RESOLUTION_PS + STEP_PS / 2:
            self.result = high
            return []
        # Illinois: an end kept twice in a row has its score halved
        kept = "failing" if scored and scored[-1][1] <= 0 else "passing"
        if kept == self.retained:
            if kept == "failing":
                low_score /= 2
                self.failing = (low, low_score)
            else:
                high_score /= 2
                self.passing = (high, high_score)
        self.retained = kept
        if math.isinf(low_score) or low_score > 1.0:
            guess = (low + high) / 2
        else:
            guess = high - high_score * (high - low) / (high_score - low_score)
        # keep off the ends, so that each run narrows the bracket
        margin = min(RESOLUTION_PS / 2, (high - low) / 4)
        guess = on_step(min(max(guess, low + margin), high - margin))
        if not low < guess < high:
            guess = on_step((low + high) / 2)
        if not low < guess < high:
            self.result = high
            return []
        return [guess]


def drive(run, searches, log=None, label="searches"):
    """Round after round, the next runs of every open search in one batch, until every search is done.
    ``searches`` maps a key to a Search or to a function of the finished searches that returns one."""
    open_searches, pending, finished = {}, dict(searches), {}
    asked = {}
    while pending or open_searches:
        for key in list(pending):
            item = pending[key]
            search = item(finished) if callable(item) else item
            if search is None:
                continue
            del pending[key]
            open_searches[key] = search
            asked[key] = search.first()
        if not open_searches:
            raise SequentialError(f"{len(pending)} searches wait on seeds that never come")
        batch = [(key, interval) for key, intervals in asked.items() for interval in intervals]
        results = run([(open_searches[key].plan, interval) for key, interval in batch])
        grouped = {}
        for (key, interval), result in zip(batch, results):
            grouped.setdefault(key, ([], []))
            grouped[key][0].append(interval)
            grouped[key][1].append(result)
        asked = {}
        for key, (tried, outcome) in grouped.items():
            search = open_searches[key]
            following = search.take(tried, outcome)
            if search.done:
                finished[key] = open_searches.pop(key)
            else:
                asked[key] = following
        if log:
            print(f"  {label}: {len(finished)} done, {len(open_searches)} open, {len(pending)} waiting",
                  file=log, flush=True)
    return finished


# grids

def constraint_slews(slews):
    """The constraint axis: the flavour's slew floor, 20 ps times powers of 4 under its top, and the top."""
    floor, top = float(slews[0]), float(slews[-1])
    axis = [floor]
    value = CONSTRAINT_BASE_PS
    while value < top * (1 - 1e-9):
        if value > floor * (1 + 1e-9):
            axis.append(value)
        value *= CONSTRAINT_FACTOR
    axis.append(top)
    return axis


def cell_middles(related, constrained):
    return [((related[i] + related[i + 1]) / 2, (constrained[j] + constrained[j + 1]) / 2, i, j)
            for i in range(len(related) - 1) for j in range(len(constrained) - 1)]


def misses(related, constrained, values, unseen):
    """Cells whose middle the bilinear table misses, with every middle's ratio rounded to three decimals, so
    that the last bits of a run cannot add a point."""
    rows = []
    for (x, y, i, j), measured in unseen:
        table = fit.bilinear(related, constrained, values, x, y)
        share = round(float(fit.ratio(table, measured)), 3)
        rows.append({"related_slew": x, "constrained_slew": y, "ngspice_ps": measured, "table_ps": table,
                     "ratio": share, "cell": (i, j)})
    return rows


def worst_of(rows):
    """The largest ratio and its point; the first of equal ratios in the given order."""
    if not rows:
        raise SequentialError("no unseen constraint point to judge")
    best = None
    for row in rows:
        if not math.isfinite(row["ratio"]):
            raise SequentialError(f"an unseen constraint ratio is {row['ratio']}")
        if best is None or row["ratio"] > best["ratio"]:
            best = row
    return best


def grown_axes(related, constrained, rows, limit=1.0):
    """The axes with the middle slews of every cell that missed added, on the rounded grid."""
    new_related, new_constrained = set(related), set(constrained)
    for row in rows:
        if row["ratio"] > limit:
            new_related.add(fit.on_grid(row["related_slew"]))
            new_constrained.add(fit.on_grid(row["constrained_slew"]))
    return sorted(new_related), sorted(new_constrained)


# the flop of one flavour and corner

@dataclass
class Context:
    name: str
    flavour: str
    corner: object
    header: object
    shape: list
    frozen: dict
    fo4_ps: float
    tau_ps: float
    chain_slew_ps: float


class Bench:
    """Runs of one flavour and corner through the engine, each plan's deck rendered once."""

    def __init__(self, build, context, workers=None):
        self.context = context
        self.engine = engine.Engine(build, workers=workers)
        self.deck = flop_deck(context.name, context.shape, context.header, context.corner)
        self.leakage_deck = flop_deck(context.name, context.shape, context.header, context.corner, leakage=True)

    def tasks(self, items):
        tasks = []
        for plan, interval in items:
            if interval is None and plan.kind not in ("clock", "quiet"):
                plan = Plan("clock", plan.clock_slew, plan.data_slew, plan.load, plan.d0)
            elif interval is not None:
                plan = Plan(plan.kind, plan.clock_slew, plan.data_slew, plan.load, plan.d0, interval)
            tasks.append((plan, engine.Task(self.deck, parameters(plan, self.context.shape, self.context.corner),
                                            TIMING_MEASURES, f"{plan.kind} {plan.interval}")))
        return tasks

    def run(self, items, label="flop runs"):
        planned = self.tasks(items)
        outcomes = self.engine.run([task for _, task in planned], label)
        # a fast D edge inside a slow CLK edge can stop the 4 ps step with a time step too small, and such a
        # run is taken again under each remedy in turn
        for values, option in STEP_REMEDIES:
            again = [index for index, outcome in enumerate(outcomes)
                     if outcome.error and STEP_FAILURE in outcome.error]
            if not again:
                break
            retried = [engine.Task(engine.with_option(planned[index][1], option),
                                   {**planned[index][1].params, **values}, planned[index][1].measures,
                                   f"{planned[index][1].label} with {option} at {values['maxstep']}")
                       for index in again]
            for index, outcome in zip(again, self.engine.run(retried, f"{label} with {option}")):
                outcomes[index] = outcome
                planned[index] = (planned[index][0], outcome.task)
        # a pulse shorter than its edges can keep CLK from crossing 50% at the judged edge;
        # clock to QN is then taken from t2, the 50% time of the judged edge's own source
        again = [index for index, outcome in enumerate(outcomes)
                 if outcome.error and "clk_middle" in outcome.error and planned[index][0].kind in PULSES]
        if again:
            retried = [engine.Task(CLOCK_CROSSING.sub(".meas tran clk_middle param='t2'", planned[index][1].deck),
                                   planned[index][1].params, planned[index][1].measures,
                                   f"{planned[index][1].label} from t2")
                       for index in again]
            for index, outcome in zip(again, self.engine.run(retried, f"{label} from t2")):
                outcomes[index] = outcome
                planned[index] = (planned[index][0], outcome.task)
        results = []
        for (plan, task), outcome in zip(planned, outcomes):
            if outcome.error:
                raise SequentialError(outcome.error)
            times = timeline(plan, self.context.shape, self.context.corner)
            results.append(run_figures(outcome.values, plan, times, self.context.corner.vdd,
                                       f"{task.title} {task.label} {task.params}"))
        return results

    def leakage(self, vectors=LEAKAGE_VECTORS):
        tasks = [engine.Task(self.leakage_deck, leakage_parameters(levels, self.context.corner), LEAKAGE_MEASURES,
                             vector_when(levels)) for levels in vectors]
        outcomes = self.engine.run(tasks, "flop leakage")
        out = []
        for levels, outcome in zip(vectors, outcomes):
            if outcome.error:
                raise SequentialError(outcome.error)
            figures = leakage_figures(outcome.values, levels, self.context.corner.vdd,
                                      f"{self.context.name} {vector_when(levels)}")
            out.append({"when": vector_when(levels), "levels": dict(levels), **figures})
        return out


def data_level(edge):
    """D before its edge: a rising D edge starts low."""
    return 0 if edge == "rise" else 1


def plans_of(constraint, clock_slew, data_slew, load):
    kind, edge = constraint.split("_")
    # setup: D leaves d0 before the edge; hold: D comes back to d0 after it, so d0 is the level after D's edge
    d0 = data_level(edge) if kind == "setup" else 1 - data_level(edge)
    return Plan(kind, clock_slew, data_slew, load, d0)


def seeded(plan, neighbour, fo4_ps, shape, corner, first_span):
    if neighbour is None:
        low, high = first_span[0] * fo4_ps, first_span[1] * fo4_ps
    else:
        reach = max(2.0, 0.3 * abs(neighbour))
        low, high = neighbour - reach, neighbour + reach
    return Search(plan, low, high, shortest(plan, shape), relaxed(plan, shape, corner))


CONSTRAINT_SPAN = (-1.0, 2.0)
PULSE_SPAN = (1.0, 4.0)


def constraint_searches(context, constraint, related, constrained, load, done_values):
    """Searches of a constraint table, each seeded from a neighbour already found: the one before it along the
    D slews, or at the first D slew the one before it along the CLK slews."""
    searches = {}
    for i, x in enumerate(related):
        for j, y in enumerate(constrained):
            key = (constraint, x, y)
            if key in done_values:
                continue
            if j > 0:
                source = (constraint, x, constrained[j - 1])
            elif i > 0:
                source = (constraint, related[i - 1], y)
            else:
                source = None

            def make(finished, x=x, y=y, source=source):
                plan = plans_of(constraint, x, y, load)
                if source is None:
                    return seeded(plan, None, context.fo4_ps, context.shape, context.corner, CONSTRAINT_SPAN)
                value = done_values.get(source)
                if value is None and source in finished:
                    value = finished[source].result
                    if value is None:
                        raise SequentialError(f"{context.name} {source}: {finished[source].problem}")
                if value is None:
                    return None
                return seeded(plan, value, context.fo4_ps, context.shape, context.corner, CONSTRAINT_SPAN)

            searches[key] = make
    return searches


def _nearest(done_values, constraint, x, y):
    keys = [key for key in done_values if key[0] == constraint]
    return min(keys, key=lambda key: (abs(math.log(key[1] / x)) + abs(math.log(key[2] / y)), key[1], key[2]))


def constraint_tables(bench, context, load, log):
    """Every constraint table on its grid, grown where an unseen middle misses, with its unseen points."""
    axis = constraint_slews(context.frozen["slews"])
    axes = {constraint: (list(axis), list(axis)) for constraint in CONSTRAINTS}
    done_values, searches_run = {}, {}
    tables = {}
    open_constraints = list(CONSTRAINTS)
    for _ in range(CONSTRAINT_MAX_POINTS):
        searches = {}
        for constraint in open_constraints:
            related, constrained = axes[constraint]
            searches.update(constraint_searches(context, constraint, related, constrained, load, done_values))
        finished = drive(bench.run, searches, log, f"{context.name} constraint grid")
        _collect(finished, done_values, searches_run, context)
        unseen = {}
        for constraint in open_constraints:
            related, constrained = axes[constraint]
            for x, y, i, j in cell_middles(related, constrained):
                key = (constraint, x, y)
                if key in done_values:
                    continue
                source = _nearest({k: v for k, v in done_values.items() if k[1] in related and k[2] in constrained},
                                  constraint, x, y)
                plan = plans_of(constraint, x, y, load)
                unseen[key] = seeded(plan, done_values[source], context.fo4_ps, context.shape, context.corner,
                                     CONSTRAINT_SPAN)
        finished = drive(bench.run, unseen, log, f"{context.name} unseen constraint points")
        _collect(finished, done_values, searches_run, context)
        grown = []
        for constraint in open_constraints:
            related, constrained = axes[constraint]
            values = [[done_values[(constraint, x, y)] for y in constrained] for x in related]
            rows = misses(related, constrained, values,
                          [((x, y, i, j), done_values[(constraint, x, y)])
                           for x, y, i, j in cell_middles(related, constrained)])
            for row in rows:
                row.pop("cell")
            tables[constraint] = {"related_slews": related, "constrained_slews": constrained, "values": values,
                                  "unseen": rows, "unseen_worst_ratio": worst_of(rows)["ratio"], "load_ff": load}
            if tables[constraint]["unseen_worst_ratio"] > 1.0:
                new_axes = grown_axes(related, constrained, rows)
                if max(len(new_axes[0]), len(new_axes[1])) > CONSTRAINT_MAX_POINTS:
                    continue
                axes[constraint] = new_axes
                grown.append(constraint)
        if not grown:
            break
        print(f"  {context.name}: {', '.join(grown)} gain points where a middle missed", file=log, flush=True)
        open_constraints = grown
    return tables, searches_run


def _collect(finished, done_values, searches_run, context):
    for key, search in finished.items():
        if search.problem:
            raise SequentialError(f"{context.name} {key[0]} at CLK {key[1]:g} ps, D {key[2]:g} ps: {search.problem}")
        done_values[key] = search.result
        searches_run[key] = search.runs


def pulse_widths(bench, context, slews, load, log):
    """The shortest high and low CLK pulse that still captures, for either D value, at each CLK slew; the
    written width is the longer of the two D values."""
    searches = {}
    for phase in PULSES:
        for d0 in (0, 1):
            for index, slew in enumerate(slews):
                key = (phase, d0, slew)
                source = (phase, d0, slews[index - 1]) if index else None

                def make(finished, phase=phase, d0=d0, slew=slew, source=source):
                    plan = Plan(phase, slew, CLOCK_DATA_SLEW_PS, load, d0)
                    if source is None:
                        return seeded(plan, None, context.fo4_ps, context.shape, context.corner, PULSE_SPAN)
                    if source not in finished:
                        return None
                    if finished[source].problem:
                        raise SequentialError(f"{context.name} {source}: {finished[source].problem}")
                    return seeded(plan, finished[source].result, context.fo4_ps, context.shape, context.corner,
                                  PULSE_SPAN)

                searches[key] = make
    finished = drive(bench.run, searches, log, f"{context.name} pulse widths")
    out = {"slews": list(slews), "runs": 0}
    for phase in PULSES:
        widths = []
        for slew in slews:
            found = []
            for d0 in (0, 1):
                search = finished[(phase, d0, slew)]
                if search.problem:
                    raise SequentialError(f"{context.name} {phase} pulse at CLK {slew:g} ps, D {d0}: "
                                          f"{search.problem}")
                found.append(search.result)
                out["runs"] += search.runs
            widths.append(max(found))
        out[phase] = widths
    return out


def clock_points(bench, context, chosen, label):
    """Measured clock-to-QN delay, slew and energy of both QN edges at the given CLK slews and loads."""
    # both stored values in one batch, the runs of d0 = 0 first
    found = bench.run([(Plan("clock", slew, CLOCK_DATA_SLEW_PS, load, d0), None)
                       for d0 in (0, 1) for slew, load in chosen], label)
    results = {0: found[:len(chosen)], 1: found[len(chosen):]}
    points = []
    for index, (slew, load) in enumerate(chosen):
        point = {"slew": slew, "load": load}
        # D = 1 stores 1 and QN falls; D = 0 stores 0 and QN rises, so the run that starts with d0 = 1 rises
        for edge, d0 in (("rise", 1), ("fall", 0)):
            result = results[d0][index]
            if not result["captured"]:
                raise SequentialError(f"{context.name}: the relaxed run at CLK {slew:g} ps, {load:g} fF, "
                                      f"d0 = {d0} did not capture")
            point[f"delay_{edge}"] = result["delay"]
            point[f"slew_{edge}"] = result["slew"]
            point[f"energy_{edge}"] = clock_energy(result, point, edge, bench.leakage_values, context)
        points.append(point)
    return points


def _leakage_of(leakage, levels):
    for item in leakage:
        if item["levels"] == levels:
            return item["supply_nw"]
    raise SequentialError(f"no stored-state leakage of {vector_when(levels)}")


def clock_energy(result, point, edge, leakage, context):
    """Energy of a QN edge from the supply over the run's window, less the start and end states' leakage and
    the load's charge on a rising QN."""
    stored = 0 if edge == "rise" else 1
    start = {CLOCK: 0, DATA: stored, OUTPUT: stored}
    end = {CLOCK: 1, DATA: stored, OUTPUT: 1 - stored}
    plan = Plan("clock", point["slew"], CLOCK_DATA_SLEW_PS, point["load"], 1 - stored)
    times = timeline(plan, context.shape, context.corner)
    crossing = times["t2"] + result["delay"]
    return power.edge_energy(result["supply_charge"], context.corner.vdd, crossing, (times["tfrom"], times["tmid"]),
                             (_leakage_of(leakage, start), _leakage_of(leakage, end)), point["load"],
                             rising_output=edge == "rise")


def quiet_power(bench, context, slews, load):
    """Energy of the CLK edges with QN holding, over CLK slew: the larger of the two stored values; and the CLK
    pin's capacitance by charge over swing at the chain's edge."""
    vdd = context.corner.vdd
    items = [(Plan("quiet", slew, CLOCK_DATA_SLEW_PS, load, d0), None) for slew in slews for d0 in (0, 1)]
    results = bench.run(items, f"{context.name} CLK edges with QN holding")
    out = {"slews": list(slews), "rise": [], "fall": []}
    for index, slew in enumerate(slews):
        energies = {"rise": [], "fall": []}
        for d0 in (0, 1):
            result = results[2 * index + d0]
            plan = items[2 * index + d0][0]
            times = timeline(plan, context.shape, context.corner)
            low = {CLOCK: 0, DATA: d0, OUTPUT: 1 - d0}
            high = {CLOCK: 1, DATA: d0, OUTPUT: 1 - d0}
            energies["rise"].append(power.edge_energy(
                result["supply_charge"], vdd, times["t2"], (times["tfrom"], times["tmid"]),
                (_leakage_of(bench.leakage_values, low), _leakage_of(bench.leakage_values, high))))
            energies["fall"].append(power.edge_energy(
                result["supply_charge_late"], vdd, times["t3"], (times["tmid"], times["tforce"]),
                (_leakage_of(bench.leakage_values, high), _leakage_of(bench.leakage_values, low))))
        for edge in EDGES:
            out[edge].append(max(energies[edge]))
    return out


def clock_capacitance(bench, context, load):
    items = [(Plan("quiet", CLOCK_DATA_SLEW_PS, CLOCK_DATA_SLEW_PS, load, d0), None) for d0 in (0, 1)]
    results = bench.run(items, f"{context.name} CLK pin")
    vdd = context.corner.vdd
    return {"rise": max(result["clock_charge"] for result in results) / vdd,
            "fall": max(result["clock_charge_late"] for result in results) / vdd}


def data_power(bench, context, clock_slew, slews, load):
    """Energy of the D edges with CLK low and QN holding over D slew, and D's capacitance by charge over swing at
    the chain's edge, both from the relaxed runs."""
    vdd = context.corner.vdd
    items = [(Plan("clock", clock_slew, slew, load, d0), None) for slew in slews for d0 in (0, 1)]
    results = bench.run(items, f"{context.name} D edges")
    out = {"slews": list(slews), "rise": [], "fall": []}
    for index, slew in enumerate(slews):
        for d0 in (0, 1):
            result = results[2 * index + d0]
            plan = items[2 * index + d0][0]
            times = timeline(plan, context.shape, context.corner)
            start = {CLOCK: 0, DATA: d0, OUTPUT: 1 - d0}
            end = {CLOCK: 0, DATA: 1 - d0, OUTPUT: 1 - d0}
            energy = power.edge_energy(result["data_supply_charge"], vdd, times["td1"],
                                       (times["tdfrom"], times["tdto"]),
                                       (_leakage_of(bench.leakage_values, start),
                                        _leakage_of(bench.leakage_values, end)))
            out["rise" if d0 == 0 else "fall"].append(energy)
    items = [(Plan("clock", clock_slew, CLOCK_DATA_SLEW_PS, load, d0), None) for d0 in (0, 1)]
    results = bench.run(items, f"{context.name} D pin")
    capacitance = {"rise": results[0]["data_charge"] / vdd, "fall": results[1]["data_charge"] / vdd}
    return out, capacitance


def gate_terms(models, capacitance_ff, tau_ps, slew, fanouts=fit.FIT_FANOUTS):
    """g_C and p_C of each QN edge: the clock-to-QN table at the chain's CLK edge as a line in
    h = C_load / C_in(CLK)."""
    out = {}
    for edge in EDGES:
        delays = [float(models[f"delay_{edge}"](slew, h * capacitance_ff)) for h in fanouts]
        line = fit.line(list(fanouts), delays)
        out[edge] = {"g": line.slope / tau_ps, "p": line.intercept / tau_ps, "slope_ps": line.slope,
                     "intercept_ps": line.intercept, "slew_ps": slew, "chain_input_slew_ps": slew}
    return out


def fit_clock_arc(points, slews, fit_loads, load_floor, load_top):
    """The table form of each clock-to-QN table and energy, and the written grid."""
    from . import tables

    record = tables.fit_points(points, fit_loads, fit.CLOCK_FORMS)
    record.update({"pin": CLOCK, "output": OUTPUT, "timing_type": "rising_edge", "sense": "non_unate",
                   "fit_slews": list(slews)})
    if record["fit_problem"]:
        record.update({"grid": None, "grid_problem": record["fit_problem"]})
        return record
    models = list(fit.table_models(record).values())
    models += [fit.Scaled(model, tables.ENERGY_SCALE) for model in power.energy_models(record).values()]
    try:
        grid_slews, grid_loads = fit.written_grid(models, load_floor, load_top, slews=slews)
        record["grid"], record["grid_problem"] = {"slews": grid_slews, "loads": grid_loads}, None
    except fit.FitError as error:
        record["grid"], record["grid_problem"] = None, str(error)
        return record
    axes = (numpy.array(grid_slews)[:, None], numpy.array(grid_loads)[None, :])
    problems = []
    for key, model in fit.table_models(record).items():
        problem = fit.check_table(model(*axes), positive=key.startswith("slew"))
        if problem:
            problems.append(f"{key}: {problem}")
    record["grid_problem"] = "; ".join(problems) or None
    return record


def judge_clock_arc(record, unseen_points):
    """Keep the clock arc if its tables and energies hold at every fit point and every unseen point."""
    if record.get("grid") is None or record.get("grid_problem"):
        record.update({"kept": False, "reason": record.get("grid_problem") or "no grid", "unseen_points": []})
        return record
    groups = ((fit.table_models(record), fit.ratio, "ps"), (power.energy_models(record), power.energy_ratio, "fj"))
    found = {"ps": {"fit": [], "unseen": []}, "fj": {"fit": [], "unseen": []}}
    record["unseen_points"] = []
    for kind, points in (("fit", record["fit_points"]), ("unseen", unseen_points)):
        for point in points:
            entry = {"slew": point["slew"], "load": point["load"]}
            for models, judge, unit in groups:
                for key, model in models.items():
                    predicted = float(model(point["slew"], point["load"]))
                    share = float(judge(predicted, point[key]))
                    entry[key] = {f"ngspice_{unit}": point[key], f"model_{unit}": predicted, "ratio": share}
                    found[unit][kind].append((share, f"{key} {kind} slew {point['slew']:g} ps load "
                                                     f"{point['load']:g} fF"))
            if kind == "unseen":
                record["unseen_points"].append(entry)
    if not found["ps"]["unseen"]:
        raise SequentialError("the clock arc has no unseen point")
    record["worst_ratio"], record["worst_point"] = fit.worst(*zip(*(found["ps"]["fit"] + found["ps"]["unseen"])))
    record["energy_worst_ratio"], record["energy_worst_point"] = fit.worst(
        *zip(*(found["fj"]["fit"] + found["fj"]["unseen"])))
    record["table_unseen_worst_ratio"] = max(share for share, _ in found["ps"]["unseen"])
    record["energy_unseen_worst_ratio"] = max(share for share, _ in found["fj"]["unseen"])
    reasons = []
    if record["worst_ratio"] > 1.0:
        reasons.append(f"table model misses by ratio {record['worst_ratio']:.2f} at {record['worst_point']}")
    if record["energy_worst_ratio"] > 1.0:
        reasons.append(f"energy model misses by ratio {record['energy_worst_ratio']:.2f} at "
                       f"{record['energy_worst_point']}")
    record["kept"] = not reasons
    record["reason"] = "; ".join(reasons) or None
    return record


def read_context(build, flavour, corner):
    name = flop_name(flavour)
    header = kit.read_header(kit.header_liberty(corner.name, flavour))
    inverter = report.model_path(build, corner.name, decks.inverter(flavour))
    if not inverter.is_file():
        raise SequentialError(f"{inverter} is missing: the flop bench takes the recorded chain edge, tau and the "
                              f"FO4 delay of its bracket from the flavour's inverter, so characterise it first")
    document = json.loads(inverter.read_text())
    gate = document["arcs"][0]["gate"]
    tau = float(document["tau_ps"])
    fo4 = sum(tau * (4 * gate[edge]["g"] + gate[edge]["p"]) for edge in EDGES) / 2
    frozen = ranges.read_ranges(ranges.frozen_path(corner.name, flavour))
    # the inverter's falling output comes from a rising input, the edge that a CLK pin sees
    chain_slew = float(gate["fall"]["chain_input_slew_ps"])
    return Context(name, flavour, corner, header, document["driver_shape"], frozen, fo4, tau, chain_slew)


def characterise(build, flavour, corner, workers=None, log=sys.stdout):
    """Every bench of the flop of one flavour and corner, and its model file."""
    kit.write_prepared(flop_name(flavour), build)
    engine.prepare_build(build, corner.name)
    context = read_context(build, flavour, corner)
    bench = Bench(build, context, workers)
    start = bench.engine.statistics.runs + bench.engine.statistics.cached
    load_floor, load_top = context.frozen["load_floor_ff"], context.frozen["load_top_ff"]
    print(f"{context.name} at {corner.name}: FO4 {context.fo4_ps:.2f} ps, slews {context.frozen['slews']}",
          file=log, flush=True)

    bench.leakage_values = bench.leakage()
    fit_loads = [float(value) for value in fit.starting_loads(load_floor, load_top, FIT_LOAD_POINTS)]
    points = clock_points(bench, context, [(slew, load) for slew in context.frozen["slews"] for load in fit_loads],
                          f"{context.name} clock to QN")
    record = fit_clock_arc(points, context.frozen["slews"], fit_loads, load_floor, load_top)
    unseen = []
    if record.get("grid"):
        chosen = fit.unseen_points(record["fit_slews"], record["fit_loads"], record["grid"]["slews"],
                                   record["grid"]["loads"])
        unseen = clock_points(bench, context, chosen, f"{context.name} unseen clock to QN")
    judge_clock_arc(record, unseen)

    axis = constraint_slews(context.frozen["slews"])
    clock_cap = clock_capacitance(bench, context, load_floor)
    if record.get("tables"):
        record["gate"] = gate_terms(fit.table_models(record), (clock_cap["rise"] + clock_cap["fall"]) / 2,
                                    context.tau_ps, context.chain_slew_ps)
    data, data_cap = data_power(bench, context, axis[0], axis, load_floor)
    clock_power = quiet_power(bench, context, axis, load_floor)
    constraints, searches_run = constraint_tables(bench, context, load_floor, log)
    widths = pulse_widths(bench, context, axis, load_floor, log)
    reasons = []
    if not record["kept"]:
        reasons.append(f"clock to QN: {record['reason']}")
    for constraint, table in constraints.items():
        if table["unseen_worst_ratio"] > 1.0:
            reasons.append(f"{constraint} misses an unseen point by ratio {table['unseen_worst_ratio']:.2f}")
        for row in table["values"]:
            if not all(math.isfinite(value) for value in row):
                reasons.append(f"{constraint} holds a value that is not finite")
    for edge in EDGES:
        setup, hold = constraints[f"setup_{edge}"], constraints[f"hold_{edge}"]
        for i, x in enumerate(setup["related_slews"]):
            for j, y in enumerate(setup["constrained_slews"]):
                if x in hold["related_slews"] and y in hold["constrained_slews"]:
                    total = setup["values"][i][j] + hold["values"][hold["related_slews"].index(x)][
                        hold["constrained_slews"].index(y)]
                    if not total > 0:
                        reasons.append(f"setup plus hold of D {edge} at CLK {x:g} ps, D {y:g} ps is "
                                       f"{total:.2f} ps, not positive")
    document = {
        "kind": "flop", "cell": context.name, "flavour": flavour, "corner": corner.name, "vdd": corner.vdd,
        "temp": corner.temp, "clock": CLOCK, "data": DATA, "output": OUTPUT, "clocked_on": CLOCK,
        "next_state": DATA, "function": "IQN", "area": kit.cell_area(context.name),
        "max_capacitance_ff": load_top,
        "axes": {"slew_floor_ps": context.frozen["slews"][0], "slew_top_ps": context.frozen["slews"][-1],
                 "load_start_ff": load_floor, "load_top_ff": load_top},
        "driver_shape": context.shape, "header_source": context.header.source, "tau_ps": context.tau_ps,
        "fo4_ps": context.fo4_ps,
        "capacitance_ff": {CLOCK: clock_cap, DATA: data_cap},
        "leakage": bench.leakage_values,
        "cell_leakage_nw": sum(item["leakage_nw"] for item in bench.leakage_values) / len(bench.leakage_values),
        "clock_arc": record, "constraints": constraints, "min_pulse_width": widths,
        "clock_power": clock_power, "data_power": data,
        "search_runs": {f"{key[0]} {key[1]:g} {key[2]:g}": runs for key, runs in sorted(searches_run.items())},
        "runs": bench.engine.statistics.runs + bench.engine.statistics.cached - start,
        "kept": not reasons, "reason": "; ".join(reasons) or None,
        "arcs": [],
    }
    path = report.model_path(build, corner.name, context.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=1))
    state = "kept" if document["kept"] else f"left out: {document['reason']}"
    print(f"  {context.name} at {corner.name}: clock to QN worst ratio {record.get('worst_ratio', math.nan):.2f}, "
          f"constraint unseen worst {max(t['unseen_worst_ratio'] for t in constraints.values()):.2f}, "
          f"{document['runs']} runs, {state}", file=log, flush=True)
    return document


SAMPLE_LEAKAGE = {CLOCK: 1, DATA: 1, OUTPUT: 0}


def sample_path(build, corner_name, flavour):
    return Path(build) / "reports" / f"flop_sample_{corner_name}_{flavour}.json"


def characterise_sample(build, flavour, corner, committed, workers=None, log=sys.stdout):
    """The CI sample of the flop: the clock-to-QN tables, the setup table of D rising on the committed axes,
    and one point of the hold, pulse-width and stored-state leakage benches, for a test to hold to the
    committed model."""
    kit.write_prepared(flop_name(flavour), build)
    engine.prepare_build(build, corner.name)
    context = read_context(build, flavour, corner)
    bench = Bench(build, context, workers)
    load_floor, load_top = context.frozen["load_floor_ff"], context.frozen["load_top_ff"]
    vector = bench.leakage([SAMPLE_LEAKAGE])
    bench.leakage_values = committed["leakage"]
    fit_loads = [float(value) for value in fit.starting_loads(load_floor, load_top, FIT_LOAD_POINTS)]
    points = clock_points(bench, context, [(slew, load) for slew in context.frozen["slews"] for load in fit_loads],
                          f"{context.name} clock to QN")
    record = fit_clock_arc(points, context.frozen["slews"], fit_loads, load_floor, load_top)
    if record.get("grid"):
        chosen = fit.unseen_points(record["fit_slews"], record["fit_loads"], record["grid"]["slews"],
                                   record["grid"]["loads"])
        judge_clock_arc(record, clock_points(bench, context, chosen, f"{context.name} unseen clock to QN"))
    else:
        judge_clock_arc(record, [])
    table = committed["constraints"]["setup_rise"]
    related, constrained = table["related_slews"], table["constrained_slews"]
    searches = constraint_searches(context, "setup_rise", related, constrained, load_floor, {})
    done, runs = {}, {}
    _collect(drive(bench.run, searches, log, f"{context.name} setup of D rising"), done, runs, context)
    values = [[done[("setup_rise", x, y)] for y in constrained] for x in related]
    unseen = {}
    for x, y, i, j in cell_middles(related, constrained):
        source = _nearest(done, "setup_rise", x, y)
        unseen[("setup_rise", x, y)] = seeded(plans_of("setup_rise", x, y, load_floor), done[source],
                                              context.fo4_ps, context.shape, context.corner, CONSTRAINT_SPAN)
    middles = {}
    _collect(drive(bench.run, unseen, log, f"{context.name} unseen setup of D rising"), middles, runs, context)
    first = constraint_slews(context.frozen["slews"])[0]
    single = {("hold_rise", first, first): seeded(plans_of("hold_rise", first, first, load_floor), None,
                                                  context.fo4_ps, context.shape, context.corner, CONSTRAINT_SPAN)}
    for d0 in (0, 1):
        single[("high", d0, first)] = seeded(Plan("high", first, CLOCK_DATA_SLEW_PS, load_floor, d0), None,
                                             context.fo4_ps, context.shape, context.corner, PULSE_SPAN)
    finished = drive(bench.run, single, log, f"{context.name} one hold and pulse-width point")
    for key, search in finished.items():
        if search.problem:
            raise SequentialError(f"{context.name} {key}: {search.problem}")
    document = {
        "cell": context.name, "corner": corner.name, "flavour": flavour,
        "generated_by": "arc-effort flop --sample",
        "leakage": vector, "clock_arc": {key: record.get(key) for key in (
            "tables", "energy", "grid", "fit_slews", "fit_loads", "kept", "reason", "worst_ratio",
            "table_unseen_worst_ratio", "energy_unseen_worst_ratio")},
        "setup_rise": {"related_slews": related, "constrained_slews": constrained, "values": values,
                       "middles": [{"related_slew": x, "constrained_slew": y, "ngspice_ps": middles[("setup_rise", x, y)]}
                                   for x, y, _, _ in cell_middles(related, constrained)]},
        "hold_rise": {"related_slew": first, "constrained_slew": first,
                      "value": finished[("hold_rise", first, first)].result},
        "min_pulse_width_high": {"slew": first, "value": max(finished[("high", d0, first)].result for d0 in (0, 1))},
        "runs": bench.engine.statistics.runs + bench.engine.statistics.cached,
    }
    path = sample_path(build, corner.name, flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=1))
    print(f"  {context.name} sample at {corner.name}: {document['runs']} runs, written to {path}", file=log,
          flush=True)
    return document
