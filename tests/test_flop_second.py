import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from arc_effort import kit
from tests.test_power_second import read_results

ROOT = Path(__file__).resolve().parents[1]
CELL = "DFFHQNx1_ASAP7_75t_R"
SLEW_PS = 20.0
PUSH_OUT = 0.10
WITHIN_PS = 1.0
CLOCK_PS = (100.0, 500.0, 1000.0)
STOP_PS = 1500.0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    program = shutil.which("ngspice")
    if not program:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("flop_second")
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    netlist = kit.write_prepared(CELL, folder)
    ports = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    names = {"VSS": "0", "VDD": "vdd", "CLK": "clk", "D": "d", "QN": "qn"}
    model = json.loads((ROOT / "models/tt" / f"{CELL}.json").read_text())
    return {"program": program, "folder": folder, "netlist": netlist, "model": model,
            "ports": " ".join(names[port.upper()] for port in ports)}


def ramp(shape, middle_ps, low, high, vdd):
    """The model's recorded edge at the slew, its 50% point at the given time."""
    return " ".join(f"{middle_ps + SLEW_PS * time:.4f}p {(low + (high - low) * level) * vdd:.6g}"
                    for time, level in shape)


def deck(bench, data_rises, setup_ps):
    """A plain deck: the first CLK edge stores the opposite of the new value, D moves to it setup_ps before
    the judged edge at 1000 ps, and QN's 50% crossing after that edge is read."""
    vdd, temp = bench["model"]["vdd"], bench["model"]["temp"]
    old, new = (0, 1) if data_rises else (1, 0)
    first, fall, judged = CLOCK_PS
    shape = bench["model"]["driver_shape"]
    clock = " ".join((ramp(shape, first, 0, 1, vdd), ramp(shape, fall, 1, 0, vdd), ramp(shape, judged, 0, 1, vdd)))
    data = ramp(shape, judged - setup_ps, old, new, vdd)
    return (f"* plain setup deck {CELL}\n"
            f".include \"{kit.model_file('tt')}\"\n"
            f".include \"{bench['netlist']}\"\n"
            f".temp {temp:g}\n"
            f"vsupply vdd 0 {vdd:g}\n"
            f"vclock clk 0 pwl(0 0 {clock})\n"
            f"vdata d 0 pwl(0 {old * vdd:g} {data})\n"
            f"xflop {bench['ports']} {CELL}\n"
            f"cload qn 0 {bench['model']['axes']['load_start_ff']:g}f\n"
            f".tran 0.2p {STOP_PS:g}p 0 1p uic\n"
            f".meas tran before find v(qn) at={judged - 40:g}p\n"
            f".meas tran after find v(qn) at={STOP_PS - 1:g}p\n"
            f".meas tran crossing when v(qn)={vdd / 2:g} cross=LAST from={judged - 30:g}p to={STOP_PS:g}p\n"
            f".end\n")


def clock_to_qn(bench, data_rises, setup_ps, name):
    path = bench["folder"] / f"{name}.sp"
    path.write_text(deck(bench, data_rises, setup_ps))
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    result = subprocess.run([bench["program"], "-b", path.name], cwd=bench["folder"], env=environment,
                            capture_output=True, text=True, timeout=300)
    vdd = bench["model"]["vdd"]
    values = read_results(result.stdout, ["before", "after"])
    stored_before = 0 if data_rises else 1
    assert abs(values["before"] - (1 - stored_before) * vdd) < 0.1 * vdd, f"{name}: the first edge did not store"
    captured = abs(values["after"] - stored_before * vdd) < 0.1 * vdd
    if not captured:
        return None
    crossing = read_results(result.stdout, ["crossing"])["crossing"]
    return crossing * 1e12 - CLOCK_PS[2]


def written_setup(model, edge):
    table = model["constraints"][f"setup_{edge}"]
    row = table["related_slews"].index(SLEW_PS)
    column = table["constrained_slews"].index(SLEW_PS)
    return table["values"][row][column]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_setup_point_of_each_d_edge_against_a_plain_deck(bench, edge):
    """The plain deck's 10% setup lies within 1 ps of the written one: 1 ps longer holds the push-out, 1 ps shorter
    does not. The two D edges' setups lie 8 ps apart here, so a swap of the edges fails."""
    data_rises = edge == "rise"
    written = written_setup(bench["model"], edge)
    settled = clock_to_qn(bench, data_rises, 300.0, f"settled_{edge}")
    longer = clock_to_qn(bench, data_rises, written + WITHIN_PS, f"longer_{edge}")
    shorter = clock_to_qn(bench, data_rises, written - WITHIN_PS, f"shorter_{edge}")
    print(f"setup of D {edge} at CLK and D {SLEW_PS:g} ps: written {written:.2f} ps; plain deck clock to QN "
          f"settled {settled:.2f} ps, {WITHIN_PS:g} ps longer {longer}, {WITHIN_PS:g} ps shorter {shorter}")
    assert settled is not None
    assert longer is not None and longer <= settled * (1 + PUSH_OUT), (
        f"the plain deck pushes out by more than 10% {WITHIN_PS:g} ps over the written {written:.2f} ps")
    assert shorter is None or shorter > settled * (1 + PUSH_OUT), (
        f"the plain deck holds its delay {WITHIN_PS:g} ps under the written {written:.2f} ps")


# the project's own flop decks run with ngspice -b

def own_deck(bench, text):
    """A rendered flop deck with its includes pointed at the kit's model card and the prepared netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".include") and line.endswith('.pm"'):
            line = f'.include "{kit.model_file("tt")}"'
        elif line.startswith(".include"):
            line = f'.include "{bench["netlist"]}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_own(bench, name, text, names):
    path = bench["folder"] / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    result = subprocess.run([bench["program"], "-b", path.name], cwd=bench["folder"], env=environment,
                            capture_output=True, text=True, timeout=600)
    return read_results(result.stdout, names)


def header():
    return kit.read_header(kit.header_liberty("tt", "R"))


def test_the_two_stored_states_of_one_input_vector_leak_differently(bench):
    from arc_effort import decks, sequential
    text = sequential.flop_deck(CELL, bench["model"]["driver_shape"], header(), decks.TT, leakage=True)
    found = {}
    for stored in (0, 1):
        levels = {"CLK": 1, "D": 0, "QN": 1 - stored}
        values = run_own(bench, f"leakage_{stored}",
                         own_deck(bench, decks.with_parameters(text, sequential.leakage_parameters(levels, decks.TT))),
                         sequential.LEAKAGE_MEASURES)
        found[stored] = sequential.leakage_figures(values, levels, bench["model"]["vdd"])["leakage_nw"]
    print(f"{CELL} leakage at CLK = 1, D = 0: {found[0]:.5g} nW with QN high, {found[1]:.5g} nW with QN low")
    assert abs(found[0] - found[1]) > 0.02 * max(found.values()), found


def test_a_bench_whose_first_edge_stores_the_new_value_fails(bench):
    from arc_effort import decks, sequential
    shape = bench["model"]["driver_shape"]
    text = sequential.flop_deck(CELL, shape, header(), decks.TT)
    plan = sequential.Plan("clock", SLEW_PS, SLEW_PS, 0.5, 0)
    times = sequential.timeline(plan, shape, decks.TT)
    values = sequential.parameters(plan, shape, decks.TT)
    good = run_own(bench, "start_good", own_deck(bench, decks.with_parameters(text, values)),
                   sequential.TIMING_MEASURES)
    assert sequential.run_figures(good, plan, times, bench["model"]["vdd"])["captured"]
    # D starts at the new value, so the first edge stores what the judged edge should store
    values["d0"] = "1"
    bad = run_own(bench, "start_bad", own_deck(bench, decks.with_parameters(text, values)),
                  sequential.TIMING_MEASURES)
    with pytest.raises(sequential.SequentialError, match="did not store the opposite value"):
        sequential.run_figures(bad, plan, times, bench["model"]["vdd"])
