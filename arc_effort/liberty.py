import json
import math
import re
from pathlib import Path

import numpy

from . import capacitance, fit, kit, power

WAVEFORM_NAME = "arc_effort_chain"
TABLES = (("cell_rise", "delay_rise"), ("cell_fall", "delay_fall"),
          ("rise_transition", "slew_rise"), ("fall_transition", "slew_fall"))
PG_PINS = ("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n"
           "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n")


class LibertyError(RuntimeError):
    pass


class LeftOut(LibertyError):
    """A cell that the library cannot hold, which write_libraries leaves out and names."""

    def __init__(self, cell, reason):
        super().__init__(f"{cell}: {reason}")
        self.cell = cell
        self.reason = reason


def model_figure(document, name):
    """A positive figure of a cell model: max_capacitance_ff, or an axis end named as axes.FIELD."""
    cell = document.get("cell", "a model")
    if name.startswith("axes."):
        axes = document.get("axes")
        if axes is None:
            raise LibertyError(f"{cell}: the model holds no axes")
        if not isinstance(axes, dict):
            raise LibertyError(f"{cell}: axes is not a table of axis ends")
        value = axes.get(name.split(".", 1)[1])
    else:
        value = document.get(name)
    if value is None:
        raise LibertyError(f"{cell}: the model holds no {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{cell}: {name} is {value!r}, not a positive number")
    return float(value)


def pin_capacitance_problem(pin, values, start):
    """Why a pin's written capacitance cannot stand, or None: any of the three written figures under the load
    axis start, where one copy of the pin would be read off below every table."""
    written = {"capacitance": (values["rise"] + values["fall"]) / 2, "rise_capacitance": values["rise"],
               "fall_capacitance": values["fall"]}
    for name, value in written.items():
        if float(f"{value:.5f}") < start:
            return f"pin {pin} {name} {value:.5f} fF lies under the load start {start:g} fF"
    return None


def _numbers(values, digits=5):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def template_name(rows, columns, kind="delay"):
    return f"{kind}_template_{rows}x{columns}"


def passive_template_name(count):
    return f"passive_power_template_{count}"


def constraint_template_name(rows, columns):
    return f"constraint_template_{rows}x{columns}"


def pulse_template_name(count):
    return f"mpw_template_{count}"


def _values_table(name, template, index_1, index_2, values):
    rows = ", \\\n".join(f'          "{_numbers(row)}"' for row in values)
    return (f"        {name} ({template}) {{\n"
            f'          index_1 ("{_numbers(index_1)}");\n'
            f'          index_2 ("{_numbers(index_2)}");\n'
            f"          values ( \\\n{rows} \\\n          );\n"
            f"        }}\n")


def _table(name, model, slews, loads, kind="delay", scale=1.0):
    values = model(numpy.array(slews)[:, None], numpy.array(loads)[None, :]) * scale
    return _values_table(name, template_name(len(slews), len(loads), kind), slews, loads, values)


def _group(pin, sense, models, grid, when=None, timing_type="combinational"):
    out = ["      timing () {\n",
           f"        related_pin : \"{pin}\";\n",
           f"        timing_sense : {sense};\n",
           f"        timing_type : {timing_type};\n"]
    if when:
        out.append(f"        when : \"{when}\";\n")
    for name, key in TABLES:
        out.append(_table(name, models[key], grid["slews"], grid["loads"]))
    out.append("      }\n")
    return "".join(out)


POWER_TABLES = (("rise_power", "energy_rise"), ("fall_power", "energy_fall"))


def energy_factor(header):
    """fJ in the unit of an internal-power table."""
    return 1e-15 / header.energy_scale


def _power_group(pin, models, grid, header, when=None):
    out = ["      internal_power () {\n",
           f"        related_pin : \"{pin}\";\n",
           "        related_pg_pin : VDD;\n"]
    if when:
        out.append(f"        when : \"{when}\";\n")
    for name, key in POWER_TABLES:
        out.append(_table(name, models[key], grid["slews"], grid["loads"], "power", energy_factor(header)))
    out.append("      }\n")
    return "".join(out)


def _input_power(item, header):
    factor = energy_factor(header)
    out = ["      internal_power () {\n",
           "        related_pg_pin : VDD;\n"]
    if item.get("when") is not None:
        out.append(f"        when : \"{item['when']}\";\n")
    for name, key in POWER_TABLES:
        out.append(f"        {name} ({passive_template_name(len(item['slews']))}) {{\n"
                   f'          index_1 ("{_numbers(item["slews"])}");\n'
                   f'          values ("{_numbers([value * factor for value in item[key]])}");\n'
                   f"        }}\n")
    out.append("      }\n")
    return "".join(out)


def leakage_text(document, header):
    """cell_leakage_power as the mean over the input vectors, and one leakage_power group per vector."""
    factor = 1e-9 / header.leakage_scale
    items = document.get("leakage")
    if not items:
        raise LibertyError(f"{document['cell']}: the model holds no leakage")
    out = [f"    cell_leakage_power : {document['cell_leakage_nw'] * factor:.5g};\n"]
    for item in items:
        out.append("    leakage_power () {\n"
                   f"      when : \"{item['when']}\";\n"
                   f"      value : {item['leakage_nw'] * factor:.5g};\n"
                   "      related_pg_pin : VDD;\n"
                   "    }\n")
    return "".join(out)


def kept_arcs(document):
    """Arcs written to the library: a pin with any side state that misses loses every group."""
    missing = {record["pin"] for record in document["arcs"] if not record["kept"]}
    return [record for record in document["arcs"] if record["pin"] not in missing]


def without_when(records):
    """Whether a pin gets groups without when, and why not: a crossover of its slowest delay inside the table
    where the crossing states' slews or energies differ by more than a quarter of the limit."""
    grid = records[0]["grid"]
    problem = power.without_when_problem(records, numpy.array(grid["slews"]), numpy.array(grid["loads"]))
    return problem is None, problem


def _input_head(pin, values, clock=False):
    mean = (values["rise"] + values["fall"]) / 2
    lines = [f"    pin ({pin}) {{\n", "      direction : input;\n"]
    if clock:
        lines.append("      clock : true;\n")
    lines += ["      related_power_pin : VDD;\n",
              "      related_ground_pin : VSS;\n",
              f"      capacitance : {mean:.5f};\n",
              f"      rise_capacitance : {values['rise']:.5f};\n",
              f"      fall_capacitance : {values['fall']:.5f};\n",
              f"      driver_waveform_rise : \"{WAVEFORM_NAME}\";\n",
              f"      driver_waveform_fall : \"{WAVEFORM_NAME}\";\n"]
    return "".join(lines)


def cell_text(document, candidate, header=None, bench=None):
    kind = document.get("kind")
    if kind not in (None, "flop"):
        raise LibertyError(f"{document.get('cell', 'a model')}: the model is of kind {kind!r}, not a flop")
    header = header or kit.read_header(kit.header_liberty(document["corner"], document["flavour"]))
    if kind == "flop":
        return flop_cell_text(document, header)
    arcs = kept_arcs(document)
    if not arcs:
        raise LibertyError(f"{document['cell']}: no arc is kept")
    max_capacitance = model_figure(document, "max_capacitance_ff")
    load_start = model_figure(document, "axes.load_start_ff")
    pins = {}
    for record in arcs:
        pins.setdefault(record["pin"], []).append(record)
    out = [f"  cell ({document['cell']}) {{\n",
           f"    area : {document['area']:g};\n",
           PG_PINS,
           leakage_text(document, header)]
    for pin in document["inputs"]:
        records = [record for record in document["arcs"] if record["pin"] == pin]
        try:
            values = capacitance.pin_values(records, candidate, bench)
        except capacitance.CapacitanceError as error:
            raise LibertyError(f"{document['cell']} pin {pin}: {error}") from None
        out.append(_input_head(pin, values))
        problem = pin_capacitance_problem(pin, values, load_start)
        if problem:
            raise LeftOut(document["cell"], problem)
        for item in document.get("input_power", []):
            if item["pin"] == pin:
                out.append(_input_power(item, header))
        out.append("    }\n")
    out.append("    pin (Y) {\n"
               "      direction : output;\n"
               f"      function : \"{document['function']}\";\n"
               f"      max_capacitance : {_numbers([max_capacitance])};\n"
               "      related_power_pin : VDD;\n"
               "      related_ground_pin : VSS;\n")
    for pin, records in pins.items():
        grid = records[0]["grid"]
        if any(record["grid"] != grid for record in records):
            raise LibertyError(f"{document['cell']} pin {pin}: the side states do not share one grid")
        senses = {record["sense"] for record in records}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        if len(records) == 1:
            out.append(_group(pin, sense, fit.table_models(records[0]), grid))
            out.append(_power_group(pin, power.energy_models(records[0]), grid, header))
            continue
        allowed, _ = without_when(records)
        if allowed:
            out.append(_group(pin, sense, fit.slowest_models(records), grid))
            out.append(_power_group(pin, power.largest_models(records), grid, header))
        for record in records:
            out.append(_group(pin, record["sense"], fit.table_models(record), grid, when=record["when"]))
            out.append(_power_group(pin, power.energy_models(record), grid, header, when=record["when"]))
    out.append("    }\n  }\n")
    return "".join(out)


# flops

FLOP_ARC = ("rising_edge", "non_unate")
FLOP_CHECKS = (("setup_rising", "setup"), ("hold_rising", "hold"))
CONSTRAINT_EDGES = (("rise_constraint", "rise"), ("fall_constraint", "fall"))
PULSE_PHASES = (("rise_constraint", "high"), ("fall_constraint", "low"))


def _field(document, path):
    """A field of a model by its dotted path, or a LibertyError that names the first part missing."""
    value = document
    keys = path.split(".")
    for number, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise LibertyError(f"{document.get('cell', 'a model')}: the model holds no {'.'.join(keys[:number + 1])}")
        value = value[key]
    return value


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def _positive(cell, name, value):
    if not _is_number(value) or not math.isfinite(value) or value <= 0:
        raise LibertyError(f"{cell}: {name} is {value!r}, not a positive number")
    return float(value)


def _figure(document, path):
    return _positive(document["cell"], path, _field(document, path))


def _row(cell, name, values, count, positive=False):
    if not isinstance(values, list) or not all(_is_number(value) for value in values):
        raise LibertyError(f"{cell}: {name} is not a list of numbers")
    if len(values) != count:
        raise LibertyError(f"{cell}: {name} holds {len(values)} values, not {count}")
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{cell}: {name} holds a value that is not finite")
    if positive and min(values) <= 0:
        raise LibertyError(f"{cell}: {name} holds a value that is not positive")
    return [float(value) for value in values]


def _axis(document, path):
    """A table index of positive slews or loads that still rises once written to five digits."""
    cell = document["cell"]
    values = _field(document, path)
    values = _row(cell, path, values, len(values) if isinstance(values, list) else 0, positive=True)
    written = [float(f"{value:.5g}") for value in values]
    if len(written) < 2:
        raise LibertyError(f"{cell}: {path} holds {len(written)} points, not two or more")
    if any(later <= earlier for earlier, later in zip(written, written[1:])):
        raise LibertyError(f"{cell}: {path} does not rise at every point as written to five digits")
    return values


def _flop_leakage(document, header, pins):
    cell = document["cell"]
    items = _field(document, "leakage")
    if not isinstance(items, list):
        raise LibertyError(f"{cell}: leakage is not a list of vectors")
    vectors = set()
    for item in items:
        levels = item.get("levels") if isinstance(item, dict) else None
        if (not isinstance(levels, dict) or sorted(levels) != sorted(pins)
                or any(level not in (0, 1) for level in levels.values())):
            raise LibertyError(f"{cell}: a leakage vector does not set each of {', '.join(pins)} to 0 or 1")
        when = item.get("when")
        terms = {name if level else f"!{name}" for name, level in levels.items()}
        if not isinstance(when, str) or {term.strip() for term in when.split("&")} != terms:
            raise LibertyError(f"{cell}: leakage when {when!r} is not its vector "
                               f"{power.vector_when((name, levels[name]) for name in pins)}")
        vector = tuple(levels[name] for name in pins)
        if vector in vectors:
            raise LibertyError(f"{cell}: leakage holds the vector {when} twice")
        vectors.add(vector)
        _positive(cell, f"leakage_nw of {when}", item.get("leakage_nw"))
    if len(vectors) != 2 ** len(pins):
        raise LibertyError(f"{cell}: leakage holds {len(vectors)} of the {2 ** len(pins)} vectors of "
                           f"{', '.join(pins)}")
    _figure(document, "cell_leakage_nw")
    return leakage_text(document, header)


def _clock_models(document, grid):
    """The clock arc's delay, slew and energy tables, each finite over the written grid."""
    cell = document["cell"]
    for key in [key for _, key in TABLES]:
        _field(document, f"clock_arc.tables.{key}")
    for key in [key for _, key in POWER_TABLES]:
        _field(document, f"clock_arc.energy.{key}")
    slews, loads = numpy.array(grid["slews"])[:, None], numpy.array(grid["loads"])[None, :]
    try:
        models = fit.table_models(document["clock_arc"])
        energies = power.energy_models(document["clock_arc"])
        values = {name: model(slews, loads) for name, model in [*models.items(), *energies.items()]}
    except (KeyError, TypeError, ValueError, fit.FitError, power.PowerError) as error:
        raise LibertyError(f"{cell}: the clock arc's tables cannot be evaluated "
                           f"({type(error).__name__}: {error})") from None
    for name, table in values.items():
        if not numpy.all(numpy.isfinite(table)):
            raise LibertyError(f"{cell}: clock arc {name} is not finite on the written grid")
    return models, energies


def _passive(document, path, header, when=None):
    slews = _axis(document, f"{path}.slews")
    rise, fall = (_row(document["cell"], f"{path}.{edge}", _field(document, f"{path}.{edge}"), len(slews))
                  for edge in ("rise", "fall"))
    return _input_power({"when": when, "slews": slews, "energy_rise": rise, "energy_fall": fall}, header)


def _pulse_group(document, clock):
    slews = _axis(document, "min_pulse_width.slews")
    out = ["      timing () {\n",
           f"        related_pin : \"{clock}\";\n",
           "        timing_type : min_pulse_width;\n"]
    for name, phase in PULSE_PHASES:
        path = f"min_pulse_width.{phase}"
        widths = _row(document["cell"], path, _field(document, path), len(slews), positive=True)
        out.append(f"        {name} ({pulse_template_name(len(slews))}) {{\n"
                   f'          index_1 ("{_numbers(slews)}");\n'
                   f'          values ("{_numbers(widths)}");\n'
                   f"        }}\n")
    out.append("      }\n")
    return "".join(out)


def _constraint(document, key, name):
    """One constraint table: CLK slews down the rows, D slews across."""
    cell = document["cell"]
    path = f"constraints.{key}"
    related = _axis(document, f"{path}.related_slews")
    constrained = _axis(document, f"{path}.constrained_slews")
    rows = _field(document, f"{path}.values")
    if not isinstance(rows, list) or len(rows) != len(related):
        count = len(rows) if isinstance(rows, list) else "no"
        raise LibertyError(f"{cell}: {path}.values holds {count} rows, not one per related slew ({len(related)})")
    rows = [_row(cell, f"{path}.values[{number}]", row, len(constrained)) for number, row in enumerate(rows)]
    return _values_table(name, constraint_template_name(len(related), len(constrained)), related, constrained, rows)


def _check_group(document, clock, timing_type, check):
    out = ["      timing () {\n",
           f"        related_pin : \"{clock}\";\n",
           f"        timing_type : {timing_type};\n"]
    out += [_constraint(document, f"{check}_{edge}", name) for name, edge in CONSTRAINT_EDGES]
    out.append("      }\n")
    return "".join(out)


def flop_cell_text(document, header):
    """The cell group of a flop model, or LeftOut when the model or its clock arc is not kept."""
    cell = _field(document, "cell")
    if not _field(document, "kept"):
        raise LeftOut(cell, document.get("reason") or "the model is not kept")
    clock, data, output = (_field(document, name) for name in ("clock", "data", "output"))
    if not _field(document, "clock_arc.kept"):
        raise LeftOut(cell, f"{clock} to {output}: {document['clock_arc'].get('reason') or 'not kept'}")
    arc = (_field(document, "clock_arc.timing_type"), _field(document, "clock_arc.sense"))
    if arc != FLOP_ARC:
        raise LibertyError(f"{cell}: the clock arc is {arc[0]} {arc[1]}, and only a {' '.join(FLOP_ARC)} arc "
                           "is written")
    max_capacitance = model_figure(document, "max_capacitance_ff")
    load_start = model_figure(document, "axes.load_start_ff")
    grid = {"slews": _axis(document, "clock_arc.grid.slews"), "loads": _axis(document, "clock_arc.grid.loads")}
    models, energies = _clock_models(document, grid)

    # input pins
    heads = {}
    for pin in (clock, data):
        values = {edge: _figure(document, f"capacitance_ff.{pin}.{edge}") for edge in ("rise", "fall")}
        problem = pin_capacitance_problem(pin, values, load_start)
        if problem:
            raise LeftOut(cell, problem)
        heads[pin] = _input_head(pin, values, clock=pin == clock)

    out = [f"  cell ({cell}) {{\n",
           f"    area : {_figure(document, 'area'):g};\n",
           PG_PINS,
           _flop_leakage(document, header, (clock, data, output)),
           "    ff (IQ, IQN) {\n",
           f"      clocked_on : \"{_field(document, 'clocked_on')}\";\n",
           f"      next_state : \"{_field(document, 'next_state')}\";\n",
           "    }\n",
           heads[clock],
           _passive(document, "clock_power", header),
           _pulse_group(document, clock),
           "    }\n",
           heads[data],
           _passive(document, "data_power", header, when=f"!{clock}"),
           *(_check_group(document, clock, timing_type, check) for timing_type, check in FLOP_CHECKS),
           "    }\n",
           f"    pin ({output}) {{\n",
           "      direction : output;\n",
           f"      function : \"{_field(document, 'function')}\";\n",
           f"      max_capacitance : {_numbers([max_capacitance])};\n",
           "      related_power_pin : VDD;\n",
           "      related_ground_pin : VSS;\n",
           _group(clock, FLOP_ARC[1], models, grid, timing_type=FLOP_ARC[0]),
           _power_group(clock, energies, grid, header),
           "    }\n  }\n"]
    return "".join(out)


def write_cell(model_file, out_folder, candidate, bench=None):
    document = json.loads(Path(model_file).read_text())
    text = cell_text(document, candidate, bench=bench)
    path = Path(out_folder) / f"{document['cell']}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _waveform(shape, slews):
    times = numpy.array([time for time, _ in shape])
    levels = [level for _, level in shape]
    rows = ", \\\n".join(f'      "{_numbers(slew * (times - times[0]))}"' for slew in slews)
    return (f"  normalized_driver_waveform (driver_waveform_template) {{\n"
            f"    driver_waveform_name : \"{WAVEFORM_NAME}\";\n"
            f'    index_1 ("{_numbers(slews)}");\n'
            f'    index_2 ("{_numbers(levels)}");\n'
            f"    values ( \\\n{rows} \\\n    );\n"
            f"  }}\n")


def header_text(header, corner, vdd, temperature, flavour, shape, sizes, template_indices, waveform_slews,
                max_transition, passive=None, constraints=None, pulses=None):
    name = f"arc_effort_{flavour}_{corner}"
    condition = f"PVT_{str(vdd).replace('.', 'P')}V_{temperature:g}C"
    out = [f"library ({name}) {{\n",
           "  comment : \"logical-effort model tables from arc-effort ngspice runs\";\n",
           "  delay_model : table_lookup;\n",
           f"  time_unit : \"{header.time_unit}\";\n",
           f"  voltage_unit : \"{header.voltage_unit}\";\n",
           f"  current_unit : \"{header.current_unit}\";\n",
           f"  pulling_resistance_unit : \"{header.pulling_resistance_unit}\";\n",
           f"  leakage_power_unit : \"{header.leakage_power_unit}\";\n",
           "  capacitive_load_unit (1,ff);\n"]
    for key, field in (("input_threshold_pct_rise", "delay_rise"), ("input_threshold_pct_fall", "delay_fall"),
                       ("output_threshold_pct_rise", "output_rise"), ("output_threshold_pct_fall", "output_fall"),
                       ("slew_lower_threshold_pct_rise", "slew_lower_rise"),
                       ("slew_upper_threshold_pct_rise", "slew_upper_rise"),
                       ("slew_lower_threshold_pct_fall", "slew_lower_fall"),
                       ("slew_upper_threshold_pct_fall", "slew_upper_fall"),
                       ("slew_derate_from_library", "slew_derate")):
        out.append(f"  {key} : {getattr(header, field):g};\n")
    out.append(f"  default_max_transition : {_numbers([max_transition])};\n")
    out += [f"  nom_process : 1;\n", f"  nom_temperature : {temperature:g};\n", f"  nom_voltage : {vdd:g};\n",
            f"  voltage_map (VDD, {vdd:g});\n", "  voltage_map (VSS, 0);\n",
            f"  operating_conditions ({condition}) {{\n    process : 1;\n    temperature : {temperature:g};\n"
            f"    voltage : {vdd:g};\n  }}\n",
            f"  default_operating_conditions : {condition};\n"]
    for rows, columns in sorted(sizes):
        slews, loads = template_indices[(rows, columns)]
        out.append(f"  lu_table_template ({template_name(rows, columns)}) {{\n"
                   "    variable_1 : input_net_transition;\n"
                   "    variable_2 : total_output_net_capacitance;\n"
                   f'    index_1 ("{_numbers(slews)}");\n'
                   f'    index_2 ("{_numbers(loads)}");\n'
                   "  }\n")
        out.append(f"  power_lut_template ({template_name(rows, columns, 'power')}) {{\n"
                   "    variable_1 : input_transition_time;\n"
                   "    variable_2 : total_output_net_capacitance;\n"
                   f'    index_1 ("{_numbers(slews)}");\n'
                   f'    index_2 ("{_numbers(loads)}");\n'
                   "  }\n")
    for count, slews in sorted((passive or {}).items()):
        out.append(f"  power_lut_template ({passive_template_name(count)}) {{\n"
                   "    variable_1 : input_transition_time;\n"
                   f'    index_1 ("{_numbers(slews)}");\n'
                   "  }\n")
    for (rows, columns), (related, constrained) in sorted((constraints or {}).items()):
        out.append(f"  lu_table_template ({constraint_template_name(rows, columns)}) {{\n"
                   "    variable_1 : related_pin_transition;\n"
                   "    variable_2 : constrained_pin_transition;\n"
                   f'    index_1 ("{_numbers(related)}");\n'
                   f'    index_2 ("{_numbers(constrained)}");\n'
                   "  }\n")
    for count, slews in sorted((pulses or {}).items()):
        out.append(f"  lu_table_template ({pulse_template_name(count)}) {{\n"
                   "    variable_1 : related_pin_transition;\n"
                   f'    index_1 ("{_numbers(slews)}");\n'
                   "  }\n")
    out.append(f"  lu_table_template (driver_waveform_template) {{\n"
               "    variable_1 : input_net_transition;\n"
               "    variable_2 : normalized_voltage;\n"
               f'    index_1 ("{_numbers(waveform_slews)}");\n'
               f'    index_2 ("{_numbers([level for _, level in shape])}");\n'
               "  }\n")
    out.append(_waveform(shape, waveform_slews))
    return "".join(out)


_TABLE = re.compile(r"\((delay_template_(\d+)x(\d+))\) \{\n\s*index_1 \(\"([^\"]*)\"\);\n\s*index_2 \(\"([^\"]*)\"\);")
_PASSIVE = re.compile(r"\(passive_power_template_(\d+)\) \{\n\s*index_1 \(\"([^\"]*)\"\);")
_CONSTRAINT = re.compile(r"\(constraint_template_(\d+)x(\d+)\) \{\n\s*index_1 \(\"([^\"]*)\"\);\n\s*"
                         r"index_2 \(\"([^\"]*)\"\);")
_PULSE = re.compile(r"\(mpw_template_(\d+)\) \{\n\s*index_1 \(\"([^\"]*)\"\);")


def _slews(text):
    return [float(value) for value in text.split(",")]


def _fit_slews(document):
    if document.get("kind") == "flop":
        return [_axis(document, "clock_arc.fit_slews")]
    return [record["fit_slews"] for record in document["arcs"] if record.get("fit_slews")]


def merge(cell_files, model_files, out_path, corner="tt"):
    """Header from the kit reader, one template per table size, then the cells in name order."""
    documents = [json.loads(Path(path).read_text()) for path in model_files]
    if not documents:
        raise LibertyError("no model files to merge")
    flavours = {document["flavour"] for document in documents}
    if len(flavours) != 1:
        raise LibertyError(f"one library holds one flavour, not {sorted(flavours)}")
    first = documents[0]
    tops = {}
    for document in documents:
        tops.setdefault(model_figure(document, "axes.slew_top_ps"), document["cell"])
    if len(tops) != 1:
        raise LibertyError("one library holds one slew axis top, not " +
                           ", ".join(f"{value:g} ps ({cell})" for value, cell in sorted(tops.items())))
    header = kit.read_header(kit.header_liberty(corner, first["flavour"]))
    bodies = [Path(path).read_text() for path in sorted(cell_files, key=lambda path: Path(path).name)]
    if not bodies:
        raise LibertyError("no cell files to merge")
    indices = {}
    for body in bodies:
        for _, rows, columns, index_1, index_2 in _TABLE.findall(body):
            indices.setdefault((int(rows), int(columns)),
                               ([float(value) for value in index_1.split(",")],
                                [float(value) for value in index_2.split(",")]))
    passive = {}
    for body in bodies:
        for count, index_1 in _PASSIVE.findall(body):
            slews = [float(value) for value in index_1.split(",")]
            if passive.setdefault(int(count), slews) != slews:
                raise LibertyError(f"two input-power tables of {count} points have other slews")
    # each constraint table grows its own axes where a middle misses and carries them in its own index, so the
    # template of a size takes the first table's, as the delay templates do
    constraints, pulses = {}, {}
    for body in bodies:
        for rows, columns, index_1, index_2 in _CONSTRAINT.findall(body):
            constraints.setdefault((int(rows), int(columns)), (_slews(index_1), _slews(index_2)))
        for count, index_1 in _PULSE.findall(body):
            pulses.setdefault(int(count), _slews(index_1))
    # the replayed edge must reach down to the flavour's slew floor
    waveform_slews = sorted(set(fit.GRID_SLEWS) | {min(slews) for document in documents
                                                   for slews in _fit_slews(document)})
    text = header_text(header, corner, first["vdd"], first["temp"], first["flavour"], first["driver_shape"],
                       set(indices), indices, waveform_slews, next(iter(tops)), passive, constraints, pulses)
    text += "".join(bodies) + "}\n"
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    return out_path


def write_libraries(models, corner, candidate, out_root, log=print, bench=None):
    """One file per cell under out_root/cells and one merged library per flavour, with the candidate's pin
    capacitances; a cell with an arc that misses, or with a written pin capacitance under the load start, is
    left out and named."""
    if not models:
        raise LibertyError("no models to write")
    by_flavour = {}
    for path in models:
        document = json.loads(Path(path).read_text())
        if document["corner"] != corner:
            raise LibertyError(f"{path} is a model of corner {document['corner']}, not {corner}")
        # a cell with an arc that misses is left out whole, because a cell without the arcs of one pin
        # would still be mapped by its function, and yosys-abc stops on it
        missed = [] if document.get("kind") == "flop" else [record for record in document["arcs"]
                                                            if not record["kept"]]
        if missed:
            for record in missed:
                log(f"{document['cell']} left out at {corner}: {record['pin']} {record['side']}: {record['reason']}")
            (Path(out_root) / "cells" / f"{document['cell']}.lib").unlink(missing_ok=True)
            continue
        try:
            cell_file = write_cell(path, Path(out_root) / "cells", candidate, bench)
        except LeftOut as error:
            log(f"{document['cell']} left out at {corner}: {error.reason}")
            (Path(out_root) / "cells" / f"{document['cell']}.lib").unlink(missing_ok=True)
            continue
        by_flavour.setdefault(document["flavour"], []).append((cell_file, path))
    written = {}
    for flavour, items in sorted(by_flavour.items()):
        out = Path(out_root) / f"arc_effort_{flavour}_{corner}.lib"
        merge([cell for cell, _ in items], [model for _, model in items], out, corner)
        written[flavour] = out
    return written
