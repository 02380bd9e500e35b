import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from arc_effort import kit
from tests.liberty_reader import only, read_liberty

ROOT = Path(__file__).resolve().parents[1]
CELL = "XOR2xp5_ASAP7_75t_R"
PORTS = {"VSS": "0", "VDD": "vdd", "A": "a", "B": "0", "Y": "y"}
START_PS = 20.0
ENERGY_PERCENT = 3.0
LEAKAGE_PERCENT = 1.0
SETTLE_FRACTION = 0.02


def sources(name=CELL):
    return {"cell": ROOT / "liberty/tt" / f"{name}.lib", "model": ROOT / "models/tt" / f"{name}.json"}


def terms(when):
    return frozenset(term.strip() for term in when.split("&"))


def numbers(text):
    return [float(value) for value in text.split(",")]


def table(group, name):
    found = only(group.children(name), f"{name} table")
    values = numpy.array([numbers(row) for row in found.attributes["values"]])
    slews, loads = (numbers(found.attributes[key][0]) for key in ("index_1", "index_2"))
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"{name}: {values.shape} values for {len(slews)} slews and {len(loads)} loads")
    return slews, loads, values


def written_cell(name=CELL):
    # a committed cell file holds no library group, so one is put round it
    text = sources(name)["cell"].read_text().join(("library (arc_effort) {\n", "}\n"))
    return only(read_liberty(text).children("cell", name), f"cell {name}")


def leakage_pw(cell, when):
    groups = [group for group in cell.children("leakage_power") if terms(group.attributes["when"]) == terms(when)]
    return float(only(groups, f"leakage_power group with when {when}").attributes["value"])


def power_group(cell, pin, when):
    output = only([group for group in cell.children("pin") if group.names == ["Y"]], "pin Y")
    groups = [group for group in output.children("internal_power")
              if group.attributes.get("related_pin") == pin
              and terms(group.attributes.get("when", "")) == terms(when)]
    return only(groups, f"internal_power group from {pin} with when {when}")


def driver_shape(path):
    """The edge that the library's driver waveform holds, as (time in 10-90% slews, level)."""
    return [(float(time), float(level)) for time, level in json.loads(Path(path).read_text())["driver_shape"]]


# ngspice

def read_results(output, names):
    """The value of every named measure or print line; a name without a finite value fails."""
    found = {name.lower(): value for name, value in
             re.findall(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf)\b", output, re.M | re.I)}
    values = {}
    for name in names:
        if name not in found:
            raise LookupError(f"ngspice printed no value for {name}")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise LookupError(f"ngspice printed {found[name]} for {name}")
    return values


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    program = shutil.which("ngspice")
    if not program:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("power_second")
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    netlist = kit.write_prepared(CELL, folder)
    ports = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    model = json.loads(sources()["model"].read_text())
    return {"program": program, "folder": folder, "model": kit.model_file("tt"), "netlist": netlist,
            "ports": " ".join(PORTS[port] for port in ports), "vdd": float(model["vdd"]),
            "temp": float(model["temp"])}


def simulate(bench, name, deck, names):
    path = bench["folder"] / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    result = subprocess.run([bench["program"], "-b", path.name], cwd=bench["folder"], env=environment,
                            capture_output=True, text=True, timeout=300)
    try:
        return read_results(result.stdout, names)
    except LookupError as error:
        failures = [line.strip() for line in result.stderr.splitlines() if re.search(r"error|failed", line, re.I)]
        raise LookupError(f"{name}: {error} ({'; '.join(failures[:3]) or f'exit code {result.returncode}'})")


def deck_head(bench, title, netlist=None):
    return (f"* {title}\n"
            f".include \"{bench['model']}\"\n"
            f".include \"{netlist or bench['netlist']}\"\n"
            f".temp {bench['temp']:g}\n\n"
            f"vsupply vdd 0 {bench['vdd']:g}\n")


# energy of one edge

def edge_energy(charge, vdd, window, crossing, leakage, load=0.0):
    """Energy in J of the charge that the supply delivers over the window, less the start state's leakage up
    to the output crossing and the end state's after it, less the load's C vdd^2 on a rising output."""
    start, end = window
    return vdd * charge - leakage[0] * (crossing - start) - leakage[1] * (end - crossing) - load * vdd * vdd


def energy_deck(bench, shape, slew_ps, load_ff):
    vdd = bench["vdd"]
    times = [time - shape[0][0] for time, _ in shape]
    ramp = slew_ps * times[-1]
    # the windows are longer than those of the characterisation bench, which changes nothing because the
    # leakage over them is taken off
    settle = 500.0 + 200.0 * load_ff
    second = START_PS + ramp + settle
    stop = second + ramp + settle
    points = ["0 0"]
    points += [f"{START_PS + slew_ps * time:.6g}p {vdd * level:.6g}" for time, (_, level) in zip(times, shape)]
    points += [f"{second + slew_ps * time:.6g}p {vdd * (1 - level):.6g}" for time, (_, level) in zip(times, shape)]
    windows = {"rise": (0.0, second), "fall": (second, stop)}
    lines = [deck_head(bench, f"{CELL} A to Y at B=0, slew {slew_ps:g} ps, load {load_ff:g} fF"),
             f"vin a 0 pwl({' '.join(points)})",
             f"xcell {bench['ports']} {CELL}",
             f"cload y 0 {load_ff:.6g}f",
             "",
             f".tran 0.2p {stop:.6g}p 0 1p",
             ""]
    for edge, (start, end) in windows.items():
        span = f"from={start:.6g}p to={end:.6g}p"
        lines += [f".meas tran charge_{edge} integ i(vsupply) {span}",
                  f".meas tran crossing_{edge} when v(y)={vdd / 2:.6g} {edge}=last {span}",
                  f".meas tran level_{edge} find v(y) at={end:.6g}p"]
    lines.append(".end")
    return "\n".join(lines) + "\n", windows


def test_written_energies_match_a_second_simulation(bench):
    cell = written_cell()
    group = power_group(cell, "A", "!B")
    slews, loads, rise = table(group, "rise_power")
    fall_slews, fall_loads, fall = table(group, "fall_power")
    assert (fall_slews, fall_loads) == (slews, loads)

    # entry where the smaller energy is largest
    smaller = numpy.minimum(rise, fall)
    row, column = numpy.unravel_index(int(numpy.argmax(smaller)), smaller.shape)
    slew, load = slews[row], loads[column]
    written = {"rise": float(rise[row, column]), "fall": float(fall[row, column])}
    assert min(written.values()) > 0.2, f"slew {slew} ps load {load} fF: {written}"
    # a swap of the two tables must miss the bound
    assert abs(written["rise"] - written["fall"]) > 2 * ENERGY_PERCENT / 100 * max(written.values()), written

    deck, windows = energy_deck(bench, driver_shape(sources()["model"]), slew, load)
    names = [f"{name}_{edge}" for edge in windows for name in ("charge", "crossing", "level")]
    values = simulate(bench, "energy", deck, names)

    # A rises with B at 0, so Y rises and the start state has A low; the written leakage holds the high
    # input's share too, some pW, which moves an energy here by less than 1e-4 fJ
    vdd = bench["vdd"]
    low, high = leakage_pw(cell, "!A & !B") * 1e-12, leakage_pw(cell, "A & !B") * 1e-12
    states = {"rise": (low, high), "fall": (high, low)}
    rails = {"rise": vdd, "fall": 0.0}
    simulated = {}
    for edge, (start, end) in windows.items():
        assert abs(values[f"level_{edge}"] - rails[edge]) < SETTLE_FRACTION * vdd, values
        window = (start * 1e-12, end * 1e-12)
        load_farad = load * 1e-15 if edge == "rise" else 0.0
        simulated[edge] = edge_energy(-values[f"charge_{edge}"], vdd, window, values[f"crossing_{edge}"],
                                      states[edge], load_farad) * 1e15
    for edge in windows:
        difference = 100 * (simulated[edge] - written[edge]) / written[edge]
        print(f"{edge}_power at {slew:g} ps {load:g} fF: written {written[edge]:.5g} fJ, ngspice "
              f"{simulated[edge]:.5g} fJ ({difference:+.2f}%)")
        assert abs(difference) <= ENERGY_PERCENT, (
            f"{edge}_power at slew {slew} ps load {load} fF: written {written[edge]:.5g} fJ, "
            f"ngspice {simulated[edge]:.5g} fJ ({difference:+.2f}%)")


# leakage of one vector

def test_written_leakage_matches_a_second_simulation(bench):
    written = leakage_pw(written_cell(), "A & !B")
    vdd = bench["vdd"]
    deck = (deck_head(bench, f"{CELL} leakage at A=1 B=0")
            + f"va a 0 {vdd:g}\n"
            f"xcell {bench['ports']} {CELL}\n\n"
            ".control\n"
            "op\n"
            "let supply_current = i(vsupply)\n"
            "let input_current = i(va)\n"
            "let output_level = v(y)\n"
            "print supply_current input_current output_level\n"
            ".endc\n"
            ".end\n")
    values = simulate(bench, "leakage", deck, ["supply_current", "input_current", "output_level"])
    assert abs(values["output_level"] - vdd) < SETTLE_FRACTION * vdd, values

    # every source that delivers current, the supply and the high input, reads negative in ngspice
    simulated = -(values["supply_current"] + values["input_current"]) * vdd * 1e12
    difference = 100 * (simulated - written) / written
    print(f"leakage at A & !B: written {written:.5g} pW, ngspice {simulated:.5g} pW ({difference:+.2f}%)")
    assert abs(difference) <= LEAKAGE_PERCENT, (
        f"leakage at A & !B: written {written:.5g} pW, ngspice {simulated:.5g} pW ({difference:+.2f}%)")


# leakage of a stacked off-state

STACK_CELL = "NAND3xp33_ASAP7_75t_R"
STACK_PERCENT = 5.0


def stack_deck(bench, netlist, solver):
    vdd = bench["vdd"]
    option = ".option klu\n" if solver == "klu" else ""
    # the stack's current is read where it is sunk, at the ground source and the low inputs, because the
    # supply's reading is the difference of much larger node currents and moves by tens of percent with the
    # solver; the supply's reading is printed beside it
    return (deck_head(bench, f"{STACK_CELL} leakage at A=1 B=0 C=0, {solver} solver", netlist)
            + "vground vss 0 0\n"
            f"va a 0 {vdd:g}\n"
            "vb b 0 0\n"
            "vc c 0 0\n"
            f"xcell vss vdd a b c y {STACK_CELL}\n"
            f"{option}\n"
            ".control\n"
            "op\n"
            "let supply_current = i(vsupply)\n"
            "let high_input_current = i(va)\n"
            "let ground_current = i(vground)\n"
            "let low_input_current = i(vb) + i(vc)\n"
            "let output_level = v(y)\n"
            "print supply_current high_input_current ground_current low_input_current output_level\n"
            ".endc\n"
            ".end\n")


def test_written_stack_leakage_matches_second_simulations(bench):
    written = leakage_pw(written_cell(STACK_CELL), "A & !B & !C")
    netlist = kit.write_prepared(STACK_CELL, bench["folder"])
    ports = re.search(rf"^\.subckt\s+{STACK_CELL}\s+(.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    assert [port.upper() for port in ports] == ["VSS", "VDD", "A", "B", "C", "Y"], ports
    vdd = bench["vdd"]
    names = ["supply_current", "high_input_current", "ground_current", "low_input_current", "output_level"]
    found = {}
    for solver in ("default", "klu"):
        values = simulate(bench, f"stack_leakage_{solver}", stack_deck(bench, netlist, solver), names)
        assert abs(values["output_level"] - vdd) < SETTLE_FRACTION * vdd, (solver, values)
        sunk = (values["ground_current"] + values["low_input_current"]) * vdd * 1e12
        delivered = -(values["supply_current"] + values["high_input_current"]) * vdd * 1e12
        assert sunk > 0, (solver, values)
        found[solver] = (sunk, delivered)
    for solver, (sunk, delivered) in found.items():
        difference = 100 * (written - sunk) / sunk
        print(f"leakage of {STACK_CELL} at A & !B & !C, {solver} solver: written {written:.5g} pW, ngspice at "
              f"ground {sunk:.5g} pW ({difference:+.2f}%), ngspice at the supply {delivered:.5g} pW")
    for solver, (sunk, _) in found.items():
        difference = 100 * (written - sunk) / sunk
        assert abs(difference) <= STACK_PERCENT, (
            f"leakage at A & !B & !C, {solver} solver: written {written:.5g} pW, ngspice at ground {sunk:.5g} pW "
            f"({difference:+.2f}%)")


# result reading

@pytest.mark.parametrize("output", [
    "charge_rise         =   -8.82368e-15 from=  0.00000e+00 to=  4.12208e-09\n",
    "charge_rise         =   -8.82368e-15\n .meas tran crossing_rise when v(y)=0.35 rise=last failed!\n",
    "charge_rise         =   -8.82368e-15\ncrossing_rise       =   nan\n",
])
def test_a_result_without_its_measure_fails(output):
    with pytest.raises(LookupError, match="crossing_rise"):
        read_results(output, ["charge_rise", "crossing_rise"])
