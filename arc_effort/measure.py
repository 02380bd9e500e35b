from dataclasses import dataclass

import numpy

from . import cells, decks, engine, power

EDGES = ("rise", "fall")
SETTLE_FRACTION = 0.02
SHAPE_LEVELS = (0.01, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.97, 0.99)
RING_STAGES = 11
RING_FIRST_CYCLE = 3
RING_LAST_CYCLE = 6
BENCH_MEASURES = tuple(f"{name}_{edge}" for name in ("input_slew", "delay", "slew", "charge_supply", "settled")
                       for edge in EDGES) + ("charge_pin_rise", "charge_pin_fall")
GATE_MEASURES = BENCH_MEASURES + ("charge_load_rise", "charge_load_fall")


class MeasureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    """One output edge of one run, in ps, fF and fC."""
    edge: str
    input_slew: float
    delay: float
    slew: float
    load: float
    h: int
    supply_charge: float
    pin_charge: float


def output_edges(state):
    if state.sense == "positive_unate":
        return {"rise": "rise", "fall": "fall"}
    return {"rise": "fall", "fall": "rise"}


def points(values, state, vdd, load=0.0, h=0, title=""):
    """Both output edges of one run, after the settle check."""
    result = {}
    inputs = {output: input_edge for input_edge, output in output_edges(state).items()}
    for edge in EDGES:
        settled = values[f"settled_{edge}"]
        rail = vdd if edge == "rise" else 0.0
        if abs(settled - rail) > SETTLE_FRACTION * vdd:
            raise MeasureError(f"{title}: output {edge} settled at {settled:.4g} V, not within "
                               f"{SETTLE_FRACTION:.0%} of {rail:g} V before the next edge")
        # a slow input can cross 50% after a fast output does, so only the slews must be positive
        for name in ("slew", "input_slew"):
            if values[f"{name}_{edge}"] <= 0:
                raise MeasureError(f"{title}: {name}_{edge} = {values[f'{name}_{edge}']:.4g} s is not positive")
        result[edge] = Point(
            edge=edge,
            input_slew=values[f"input_slew_{edge}"] * 1e12,
            delay=values[f"delay_{edge}"] * 1e12,
            slew=values[f"slew_{edge}"] * 1e12,
            load=load,
            h=h,
            supply_charge=-values[f"charge_supply_{edge}"] * 1e15,
            pin_charge=abs(values[f"charge_pin_{inputs[edge]}"]) * 1e15,
        )
    return result


def input_capacitance(values, vdd):
    """Pin capacitance by charge over swing for the rising and falling input edge, fF."""
    return {edge: abs(values[f"charge_pin_{edge}"]) * 1e15 / vdd for edge in EDGES}


def shape_from_levels(values, levels=SHAPE_LEVELS):
    """Normalised input edge: time in units of the 10-90% slew from the 50% point, per level."""
    shapes = []
    for edge in EDGES:
        times = numpy.array([values[f"edge_{edge}_{index}"] for index in range(len(levels))])
        if numpy.any(numpy.diff(times) <= 0):
            raise MeasureError(f"recorded {edge} edge is not monotonic")
        lower = numpy.interp(0.1, levels, times)
        upper = numpy.interp(0.9, levels, times)
        middle = numpy.interp(0.5, levels, times)
        shapes.append((times - middle) / (upper - lower))
    average = (shapes[0] + shapes[1]) / 2
    levels = numpy.array(levels)
    first = average[0] - (average[1] - average[0]) * levels[0] / (levels[1] - levels[0])
    last = average[-1] + (average[-1] - average[-2]) * (1 - levels[-1]) / (levels[-1] - levels[-2])
    times = [first, *average, last]
    return [(round(float(time), 6), float(level)) for time, level in zip(times, [0.0, *levels, 1.0])]


class Runner:
    def __init__(self, build, header, corner=decks.TT, workers=None):
        self.build = build
        self.header = header
        self.corner = corner
        self.engine = engine.Engine(build, workers=workers)

    def run(self, tasks, label):
        outcomes = self.engine.run(tasks, label)
        errors = [outcome.error for outcome in outcomes if outcome.error]
        if errors:
            for error in errors[:10]:
                print(f"  failed run: {error}")
            raise MeasureError(f"{len(errors)} of {len(outcomes)} runs failed; the first: {errors[0]}")
        return outcomes

    def shape_task(self, flavour):
        inverter = cells.cell(decks.inverter(flavour))
        state = inverter.side_states("A")[0]
        deck = decks.delay_bench(inverter, state, self.header, self.corner, h=1, drive="chain",
                                 levels=SHAPE_LEVELS)
        measures = BENCH_MEASURES + tuple(f"edge_{edge}_{index}" for edge in EDGES
                                          for index in range(len(SHAPE_LEVELS)))
        return engine.Task(deck, decks.parameters(0, 0, "chain", gate_load_ff=2, corner=self.corner), measures,
                           "edge shape")

    def gate_tasks(self, cell, state, fanouts):
        tasks = []
        for h in fanouts:
            deck = decks.delay_bench(cell, state, self.header, self.corner, h=h, drive="chain")
            tasks.append(engine.Task(deck, decks.gate_parameters(h, self.corner),
                                     GATE_MEASURES if h else BENCH_MEASURES, f"h={h}"))
        return tasks

    def gate_results(self, state, fanouts, outcomes):
        results = {}
        for h, outcome in zip(fanouts, outcomes):
            results[h] = {"points": points(outcome.values, state, self.corner.vdd, h=h, title=outcome.task.title),
                          "capacitance": input_capacitance(outcome.values, self.corner.vdd)}
        return results

    def lumped_tasks(self, cell, state, shape, grid):
        deck = decks.delay_bench(cell, state, self.header, self.corner, h=0, drive="pwl", shape=shape)
        return [engine.Task(deck, decks.parameters(slew, load, "pwl", shape, corner=self.corner), BENCH_MEASURES,
                            f"slew={slew:g} load={load:g}") for slew, load in grid]

    def input_energy_tasks(self, cell, state, shape, slews, load):
        """Both edges of one input at a side state where the output holds, at every slew of the axis."""
        deck = decks.pin_energy_bench(cell, state, self.header, shape, self.corner)
        return [engine.Task(deck, decks.parameters(slew, load, "pwl", shape, corner=self.corner),
                            power.INPUT_ENERGY_MEASURES, f"slew={slew:g} load={load:g}") for slew in slews]

    def ring_task(self, cell, pin, fo1_delay_ps):
        state = decks.inverting_state(cell, pin)
        deck = decks.ring_bench(cell, state, self.header, self.corner, stages=RING_STAGES,
                                first_cycle=RING_FIRST_CYCLE, last_cycle=RING_LAST_CYCLE)
        period = 2 * RING_STAGES * fo1_delay_ps
        stop = (RING_LAST_CYCLE + 2) * period * 1.3
        measures = ("period", "swing_high", "swing_low") + tuple(
            f"{name}_{edge}" for name in ("delay", "input_slew", "slew") for edge in EDGES)
        return engine.Task(deck, {"tstop": f"{stop:.6g}p"}, measures, f"ring {pin}")

    def ring_results(self, outcome):
        return ring_result(outcome.values, self.corner.vdd, RING_STAGES, RING_LAST_CYCLE - RING_FIRST_CYCLE,
                           outcome.task.title)

    def transfer_task(self, cell, state):
        deck = decks.transfer_bench(cell, state, self.corner)
        count = int(round(self.corner.vdd / decks.TRANSFER_STEP)) + 1
        return engine.Task(deck, {}, tuple(f"out_{index}" for index in range(count)), f"transfer {state.label}")

    def transfer_results(self, state, outcome):
        count = len(outcome.task.measures)
        levels = [index * decks.TRANSFER_STEP for index in range(count)]
        outputs = [outcome.values[f"out_{index}"] for index in range(count)]
        return transfer_figures(levels, outputs, state.sense, self.corner.vdd)

    def lumped_results(self, state, grid, outcomes):
        return [points(outcome.values, state, self.corner.vdd, load=load, title=outcome.task.title)
                for (slew, load), outcome in zip(grid, outcomes)]


def quasi_static_capacitance(biases, currents, vdd, frequency=decks.AC_FREQUENCY):
    """Charge over swing from small-signal capacitances across the bias sweep, fF."""
    biases = numpy.asarray(biases, dtype=float)
    capacitance = numpy.asarray(currents, dtype=float) / (2 * numpy.pi * frequency) * 1e15
    if len(biases) < 3 or abs(biases[0]) > 1e-9 or abs(biases[-1] - vdd) > 1e-9:
        raise MeasureError("the bias sweep must run from 0 to the supply")
    return float(numpy.trapezoid(capacitance, biases) / vdd)


# ring oscillator

def ring_result(values, vdd, stages, cycles, title=""):
    """Period and one stage's delays and slews, after the rail-to-rail check."""
    high, low = values["swing_high"], values["swing_low"]
    if high < (1 - SETTLE_FRACTION) * vdd or low > SETTLE_FRACTION * vdd:
        raise MeasureError(f"{title}: the ring swings from {low:.3g} to {high:.3g} V, not rail to rail")
    period = values["period"] * 1e12 / cycles
    if not period > 0:
        raise MeasureError(f"{title}: period {period:.4g} ps is not positive")
    result = {"period_ps": period, "stage_delay_ps": period / (2 * stages)}
    for name in ("delay", "input_slew", "slew"):
        result[name] = {edge: values[f"{name}_{edge}"] * 1e12 for edge in EDGES}
    return result


def ring_p(ring, gate, tau, delay_tables, capacitance):
    """p from the ring's stage delay, less the model's slew dependence between the ring's and the chain's edge."""
    per_edge, corrections = {}, {}
    for edge in EDGES:
        model = delay_tables[edge]
        corrections[edge] = float(model(ring["input_slew"][edge], capacitance)
                                  - model(gate[edge]["chain_input_slew_ps"], capacitance))
        per_edge[edge] = (ring["delay"][edge] - corrections[edge]) / tau - gate[edge]["g"]
    return {"p_ring": (per_edge["rise"] + per_edge["fall"]) / 2, "p_ring_edges": per_edge,
            "slew_correction_ps": corrections}


# dc transfer

def _crossings(x, y):
    """Every x where y changes sign, by linear interpolation."""
    found = []
    for index in range(len(y) - 1):
        if y[index] == 0:
            found.append(float(x[index]))
        elif y[index] * y[index + 1] < 0:
            found.append(float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index])))
    return found


def transfer_figures(levels, outputs, sense, vdd):
    """VOL, VOH, switching threshold, VIL, VIH and noise margins of one swept arc."""
    levels = numpy.asarray(levels, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if len(levels) < 5 or len(levels) != len(outputs) or numpy.any(numpy.diff(levels) <= 0):
        raise MeasureError("the transfer curve needs five or more points on a rising sweep")
    gain = numpy.gradient(outputs, levels)
    if sense == "negative_unate":
        high, low, unity = outputs[0], outputs[-1], -1.0
    elif sense == "positive_unate":
        low, high, unity = outputs[0], outputs[-1], 1.0
    else:
        raise MeasureError(f"a transfer curve needs a unate arc, not {sense}")
    thresholds = [level for level in _crossings(levels, outputs - levels)
                  if abs(numpy.interp(level, levels, gain)) > 1]
    if len(thresholds) != 1:
        raise MeasureError(f"the curve crosses vout = vin with gain above 1 at {len(thresholds)} points, not one")
    threshold = thresholds[0]
    unity_points = _crossings(levels, gain - unity)
    below = [level for level in unity_points if level < threshold]
    above = [level for level in unity_points if level > threshold]
    if not below or not above:
        raise MeasureError(f"the gain does not reach {unity:+g} on both sides of the threshold")
    input_low, input_high = below[-1], above[0]
    return {"vol": float(low), "voh": float(high), "threshold": threshold, "vil": input_low, "vih": input_high,
            "nml": input_low - float(low), "nmh": float(high) - input_high}
