from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import cells, kit

TEMPLATES = Path(__file__).parent / "templates"
RUN_TO_BUILD = "../.."
MAX_STEP = "1p"
CHAIN_START_PS = 20.0
_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                  lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


TT = Corner("tt", 0.7, 25.0)


def kit_corner(name):
    """The corner's supply and temperature as the kit's NLDM header of every flavour states them."""
    found = set()
    for flavour in kit.FLAVOURS:
        header = kit.read_header(kit.header_liberty(name, flavour))
        found.add((header.nom_voltage, header.nom_temperature))
    if len(found) != 1:
        raise kit.KitError(f"the kit headers of corner {name} disagree on supply and temperature: {sorted(found)}")
    voltage, temperature = found.pop()
    return Corner(name, voltage, temperature)


def model_link(corner):
    return f"kit/7nm_{kit.CORNERS[corner.name]}.pm"


def inverter(flavour):
    return f"INVx1_ASAP7_75t_{flavour}"


def _port_map(cell, mapping):
    return " ".join(mapping[port] for port in cell.ports)


def _edges(state, header, window):
    first, second = window
    edges = []
    for number, input_edge in enumerate(("rise", "fall")):
        positive = state.sense == "positive_unate"
        output_edge = input_edge if positive else ("fall" if input_edge == "rise" else "rise")
        lower_in = getattr(header, f"slew_lower_{input_edge}") / 100
        upper_in = getattr(header, f"slew_upper_{input_edge}") / 100
        lower_out = getattr(header, f"slew_lower_{output_edge}") / 100
        upper_out = getattr(header, f"slew_upper_{output_edge}") / 100
        edges.append({
            "input": input_edge,
            "output": output_edge,
            "in_first": lower_in if input_edge == "rise" else upper_in,
            "in_second": upper_in if input_edge == "rise" else lower_in,
            "in_delay": getattr(header, f"delay_{input_edge}") / 100,
            "out_delay": getattr(header, f"output_{output_edge}") / 100,
            "out_first": lower_out if output_edge == "rise" else upper_out,
            "out_second": upper_out if output_edge == "rise" else lower_out,
            "window_from": "0" if number == 0 else first,
            "window_to": first if number == 0 else second,
        })
    return edges


def _start_levels(cell, state, h, drive):
    """Logic level of every driven node at time zero, when the input is low."""
    tree = cells.parse(cell.function)
    sides = dict(state.levels)

    def output(level):
        return cells.evaluate(tree, {**sides, state.pin: level})

    levels = [("s1", 1), ("s2", 0), ("s3", 1), ("s4", 0)] if drive == "chain" else [("s4", 0)]
    out = output(0)
    levels.append(("out", out))
    if h:
        levels.append(("loads", out))
    for index in range(h):
        levels += [(f"lo{index}", output(out)), (f"lf{index}", output(output(out)))]
    return levels


def delay_bench(cell, state, header, corner=TT, h=0, drive="chain", shape=None, levels=()):
    """Deck text of the delay bench; the run values are .param lines that alterparam changes."""
    if drive not in ("chain", "pwl"):
        raise ValueError(f"unknown drive {drive!r}")
    if drive == "pwl" and not shape:
        raise ValueError("a pwl drive needs the recorded edge shape")
    if not 0 <= h <= 16:
        raise ValueError(f"gate load h = {h} is outside 0 to 16")
    dut = {"VSS": "vss", "VDD": "vdd_dut", state.pin: "in", cell.output: "out"}
    side = []
    for name, level in state.levels:
        dut[name] = f"side_{name}"
        side.append((name, level))
    load_ports, far_ports = [], []
    for index in range(h):
        mapping = dict(dut, VDD="vdd", **{state.pin: "loads", cell.output: f"lo{index}"})
        load_ports.append(_port_map(cell, mapping))
        mapping = dict(dut, VDD="vdd", **{state.pin: f"lo{index}", cell.output: f"lf{index}"})
        far_ports.append(_port_map(cell, mapping))
    netlists = [f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{inverter(cell.flavour)}.sp"]
    if cell.name != inverter(cell.flavour):
        netlists.append(f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp")
    start_levels = _start_levels(cell, state, h, drive)
    rise = fall = ()
    if shape:
        rise = [(f"{time:.6g}", f"{level:.6g}") for time, level in shape]
        fall = [(f"{time:.6g}", f"{1 - level:.6g}") for time, level in shape]
    context = {
        "kind": "gate-load" if h else ("lumped-load" if drive == "pwl" else "chain lumped-load"),
        "cell": cell.name, "pin": state.pin, "side_text": state.text, "h": h,
        "model": f"{RUN_TO_BUILD}/{model_link(corner)}", "netlists": netlists,
        "vdd": corner.vdd, "temp": corner.temp, "cload": "0", "slew": "0", "tstart": "20p", "tsecond": "420p",
        "half": "400p", "tstop": "800p", "drive": drive, "inverter": inverter(cell.flavour),
        "rise": rise, "fall": fall, "dut_ports": _port_map(cell, dut), "side": side,
        "load_ports": load_ports, "far_ports": far_ports, "max_step": MAX_STEP, "start_levels": start_levels,
        "levels": [(f"{level:.6g}", f"{1 - level:.6g}") for level in levels],
        "edges": _edges(state, header, ("{tsecond}", "{tstop-0.5p}")),
    }
    return _environment.get_template("delay.sp.j2").render(context)


# time the output is allowed per fF of load; the slow corner's edges are half as long again
WINDOW_PS_PER_FF = {"tt": 70.0, "ff": 70.0, "ss": 110.0}


def run_window(slew_ps, load_ff, drive, shape=None, per_ff=WINDOW_PS_PER_FF["tt"]):
    """Start, half period and stop time in ps for one run, from its own slew and load."""
    if drive == "chain":
        start = CHAIN_START_PS
        ramp = 60.0
    else:
        early = -min(time for time, _ in shape)
        late = max(time for time, _ in shape)
        start = 10.0 + slew_ps * early
        ramp = slew_ps * (early + late)
    half = ramp + 80.0 + per_ff * load_ff
    # a replayed second edge leaves the rail before tstart + half, so the first window ends there
    second = start + half if drive == "chain" else start + half - slew_ps * early
    return {"tstart": start, "half": half, "tsecond": second, "tstop": start + 2 * half}


# load of one gate-load copy for the run window only; the pins here are 0.3 to 0.7 fF
GATE_COPY_FF = 0.7


def gate_parameters(h, corner=TT):
    return parameters(0, 0, "chain", gate_load_ff=GATE_COPY_FF * h, corner=corner)


def parameters(slew_ps, load_ff, drive, shape=None, gate_load_ff=0.0, corner=TT):
    window = run_window(slew_ps, load_ff + gate_load_ff, drive, shape, WINDOW_PS_PER_FF[corner.name])
    return {
        "cload": f"{load_ff:.6g}f",
        "slew": f"{slew_ps:.6g}p",
        "tstart": f"{window['tstart']:.6g}p",
        "half": f"{window['half']:.6g}p",
        "tsecond": f"{window['tsecond']:.6g}p",
        "tstop": f"{window['tstop']:.6g}p",
    }


def with_parameters(text, values):
    """The same deck with one run's values written into its .param line, to run with ngspice -b."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".param vdd="):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            fields.update(values)
            line = ".param " + " ".join(f"{name}={value}" for name, value in fields.items())
        lines.append(line)
    return "\n".join(lines) + "\n"


AC_FREQUENCY = 1e9


def ac_bench(cell, state, corner=TT):
    """Small-signal input current of one pin at a DC bias that alterparam sets."""
    dut = {"VSS": "vss", "VDD": "vdd_dut", state.pin: "in", cell.output: "out"}
    for name, _ in state.levels:
        dut[name] = f"side_{name}"
    context = {
        "cell": cell.name, "pin": state.pin, "side_text": state.text,
        "model": f"{RUN_TO_BUILD}/{model_link(corner)}",
        "netlist": f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp",
        "vdd": corner.vdd, "temp": corner.temp, "side": list(state.levels), "dut_ports": _port_map(cell, dut),
        "frequency": AC_FREQUENCY,
    }
    return _environment.get_template("ac.sp.j2").render(context)


def inverting_state(cell, pin):
    """The first side state of the pin whose arc inverts, for a ring."""
    for state in cell.side_states(pin):
        if state.sense == "negative_unate":
            return state
    raise ValueError(f"{cell.name} pin {pin} has no inverting side state, so it cannot form a ring")


def ring_bench(cell, state, header, corner=TT, stages=11, first_cycle=3, last_cycle=6):
    """Ring of the cell through one pin; the stop time comes from alterparam tstop."""
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd stage count of 3 or more, not {stages}")
    if state.sense != "negative_unate":
        raise ValueError(f"{cell.name} {state.pin} {state.text} does not invert, so it cannot form a ring")
    if not 1 <= first_cycle < last_cycle:
        raise ValueError("the period is measured over at least one cycle after start-up")
    stage_ports = []
    for index in range(stages):
        mapping = {"VSS": "vss", "VDD": "vdd", state.pin: f"n{index}",
                   cell.output: f"n{(index + 1) % stages}"}
        for name, _ in state.levels:
            mapping[name] = f"side_{name}"
        stage_ports.append(_port_map(cell, mapping))
    edges = _edges(state, header, ("0", "{tstop}"))
    context = {
        "cell": cell.name, "pin": state.pin, "side_text": state.text, "stages": stages,
        "model": f"{RUN_TO_BUILD}/{model_link(corner)}",
        "netlist": f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp",
        "vdd": corner.vdd, "temp": corner.temp, "tstop": "2n", "side": list(state.levels),
        "stage_ports": stage_ports, "max_step": MAX_STEP, "middle": header.delay_rise / 100,
        "first_cycle": first_cycle, "last_cycle": last_cycle, "settle_fraction": 0.5, "edges": edges,
    }
    return _environment.get_template("ring.sp.j2").render(context)


TRANSFER_STEP = 0.0025


def transfer_bench(cell, state, corner=TT, step=TRANSFER_STEP):
    """DC sweep of one pin with the other pins at the side state."""
    dut = {"VSS": "vss", "VDD": "vdd", state.pin: "in", cell.output: "out"}
    for name, _ in state.levels:
        dut[name] = f"side_{name}"
    count = int(round(corner.vdd / step))
    context = {
        "cell": cell.name, "pin": state.pin, "side_text": state.text,
        "model": f"{RUN_TO_BUILD}/{model_link(corner)}",
        "netlist": f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp",
        "vdd": corner.vdd, "temp": corner.temp, "side": list(state.levels), "dut_ports": _port_map(cell, dut),
        "step": f"{step:.6g}", "sweep_end": f"{corner.vdd + step:.6g}", "points": [(index, f"{index * step:.6g}") for index in range(count + 1)],
    }
    return _environment.get_template("transfer.sp.j2").render(context)


def chain_bench(name, stages, states, header, shape, corner=TT):
    """Deck of a chain of kit cells driven by the recorded edge, and the last node's level at the start."""
    netlists = sorted({f"{RUN_TO_BUILD}/netlist/{cells.cell(stage.cell).flavour}/{stage.cell}.sp"
                       for stage in stages})
    rendered, levels = [], [("n0", 0)]
    level = 0

    def ports(cell, state, input_node, output_node):
        mapping = {"VSS": "vss", "VDD": "vdd", state.pin: input_node, cell.output: output_node}
        for side, value in state.levels:
            mapping[side] = "high" if value else "low"
        return _port_map(cell, mapping)

    def output_level(cell, state, value):
        return cells.evaluate(cells.parse(cell.function), {**dict(state.levels), state.pin: value})

    for number, (stage, state) in enumerate(zip(stages, states), 1):
        cell = cells.cell(stage.cell)
        if number < len(stages):
            copy_cell, copy_state, count = cells.cell(stages[number].cell), states[number], stage.fanout - 1
        else:
            copy_cell, copy_state, count = cell, state, stage.fanout
        level_out = output_level(cell, state, level)
        copies = []
        for index in range(count):
            copy_out = output_level(copy_cell, copy_state, level_out)
            copies.append({"number": index, "cell": copy_cell.name,
                           "ports": ports(copy_cell, copy_state, f"n{number}", f"c{number}_{index}"),
                           "far_ports": ports(copy_cell, copy_state, f"c{number}_{index}", f"f{number}_{index}")})
            levels += [(f"c{number}_{index}", copy_out),
                       (f"f{number}_{index}", output_level(copy_cell, copy_state, copy_out))]
        rendered.append({"number": number, "cell": cell.name,
                         "ports": ports(cell, state, f"n{number - 1}", f"n{number}"),
                         "copies": copies, "wire": f"{stage.wire_ff:.6g}"})
        levels.append((f"n{number}", level_out))
        level = level_out

    # node edges for a rising first input, then the crossings of both input edges, each inside its own
    # window, which ends where the second input edge leaves its rail
    node_edges = ["rise"]
    for state in states:
        node_edges.append(node_edges[-1] if state.sense == "positive_unate"
                          else ("fall" if node_edges[-1] == "rise" else "rise"))
    early = -min(time for time, _ in shape)
    boundary = f"{{tstart+half-slew*{early:.6g}}}"
    crossings, measures = [], []
    for input_edge, window in (("rise", ("0", boundary)), ("fall", (boundary, "{tstop-0.5p}"))):
        flip = input_edge == "fall"
        edges = [("fall" if edge == "rise" else "rise") if flip else edge for edge in node_edges]
        for node, edge in enumerate(edges):
            lower = getattr(header, f"slew_lower_{edge}") / 100
            upper = getattr(header, f"slew_upper_{edge}") / 100
            marks = [("middle", getattr(header, f"output_{edge}" if node else f"delay_{edge}") / 100)]
            if node:
                marks += [("first", lower if edge == "rise" else upper), ("second", upper if edge == "rise" else lower)]
            for label, fraction in marks:
                crossings.append({"name": f"{label}_{input_edge}_{node}", "node": node, "edge": edge, "level": fraction,
                                  "from": window[0], "to": window[1]})
        for number in range(1, len(stages) + 1):
            measures.append((f"delay_{input_edge}_{number}", f"middle_{input_edge}_{number}",
                             f"middle_{input_edge}_{number - 1}"))
            measures.append((f"slew_{input_edge}_{number}", f"second_{input_edge}_{number}",
                             f"first_{input_edge}_{number}"))
        measures.append((f"path_{input_edge}", f"middle_{input_edge}_{len(stages)}", f"middle_{input_edge}_0"))
    context = {
        "name": name, "model": f"{RUN_TO_BUILD}/{model_link(corner)}", "netlists": netlists, "vdd": corner.vdd,
        "temp": corner.temp, "slew": "20p", "tstart": "20p", "half": "400p", "tstop": "820p",
        "rise": [(f"{time:.6g}", f"{value:.6g}") for time, value in shape],
        "fall": [(f"{time:.6g}", f"{1 - value:.6g}") for time, value in shape],
        "stages": rendered, "start_levels": levels, "crossings": crossings, "measures": measures,
        "max_step": MAX_STEP,
    }
    # after both input edges the last node is back at its starting level
    return _environment.get_template("chain.sp.j2").render(context), level


def leakage_bench(cell, corner=TT):
    """DC operating point of the cell at one input vector, which alterparam sets by the level of every input."""
    dut = {"VSS": "vss", "VDD": "vdd_dut", cell.output: "out"}
    for name in cell.inputs:
        dut[name] = f"input_{name}"
    context = {
        "cell": cell.name, "model": f"{RUN_TO_BUILD}/{model_link(corner)}",
        "netlist": f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp",
        "vdd": corner.vdd, "temp": corner.temp, "inputs": list(cell.inputs), "dut_ports": _port_map(cell, dut),
        "saved": "".join(f" i(vinput_{name})" for name in cell.inputs),
    }
    return _environment.get_template("leakage.sp.j2").render(context)


def leakage_parameters(levels):
    """The alterparam values of one input vector, a level of 0 or 1 per input."""
    # ngspice keeps parameter names in lower case, and alterparam finds them only so
    return {f"level_{name.lower()}": str(int(level)) for name, level in levels}


def pin_energy_bench(cell, state, header, shape, corner=TT):
    """Both edges of one input at a side state where the output holds, for the supply's charge of each."""
    if not shape:
        raise ValueError("the input-energy bench needs the recorded edge shape")
    dut = {"VSS": "vss", "VDD": "vdd_dut", state.pin: "in", cell.output: "out"}
    for name, _ in state.levels:
        dut[name] = f"side_{name}"
    edges = []
    for number, input_edge in enumerate(("rise", "fall")):
        lower = getattr(header, f"slew_lower_{input_edge}") / 100
        upper = getattr(header, f"slew_upper_{input_edge}") / 100
        edges.append({"input": input_edge,
                      "in_first": lower if input_edge == "rise" else upper,
                      "in_second": upper if input_edge == "rise" else lower,
                      "window_from": "0" if number == 0 else "{tsecond}",
                      "window_to": "{tsecond}" if number == 0 else "{tstop-0.5p}"})
    context = {
        "cell": cell.name, "pin": state.pin, "side_text": state.text,
        "model": f"{RUN_TO_BUILD}/{model_link(corner)}",
        "netlist": f"{RUN_TO_BUILD}/netlist/{cell.flavour}/{cell.name}.sp",
        "vdd": corner.vdd, "temp": corner.temp, "cload": "0", "slew": "0", "tstart": "20p", "tsecond": "420p",
        "half": "400p", "tstop": "800p", "side": list(state.levels), "dut_ports": _port_map(cell, dut),
        "rise": [(f"{time:.6g}", f"{level:.6g}") for time, level in shape],
        "fall": [(f"{time:.6g}", f"{1 - level:.6g}") for time, level in shape],
        "max_step": MAX_STEP, "edges": edges,
    }
    return _environment.get_template("pin_energy.sp.j2").render(context)
