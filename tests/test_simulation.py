import json
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from arc_effort import cells, decks, engine, fit, kit, measure, report

import misses

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R")
SHAPE = [(-0.625, 0.0), (0.625, 1.0)]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    engine.prepare_build(folder, "tt")
    for name in CELLS:
        kit.write_prepared(name, folder)
    return folder


@pytest.fixture(scope="module")
def runner(build):
    return measure.Runner(str(build), kit.read_header(kit.header_liberty("tt")), workers=2)


def _arc(name, pin):
    cell = cells.cell(name)
    return cell, cell.side_states(pin)[0]


# gate load

def test_gate_load_charge_scales_with_copies(runner):
    cell, state = _arc("NAND3xp33_ASAP7_75t_R", "A")
    fanouts = (1, 8)
    outcomes = runner.run(runner.gate_tasks(cell, state, fanouts), "gate load charge")
    charge = {h: outcome.values["charge_load_rise"] for h, outcome in zip(fanouts, outcomes)}
    assert charge[8] / charge[1] == pytest.approx(8.0, rel=0.02)


# input capacitance against a small-signal sweep

def test_charge_capacitance_against_ac_sweep(runner):
    cell, state = _arc("NAND3xp33_ASAP7_75t_R", "A")
    outcomes = runner.run(runner.gate_tasks(cell, state, (4,)), "charge capacitance")
    by_charge = measure.input_capacitance(outcomes[0].values, 0.7)
    biases = numpy.linspace(0.0, 0.7, 71)
    deck = decks.ac_bench(cell, state)
    tasks = [engine.Task(deck, {"bias": f"{bias:.6g}"}, ("current_imag",)) for bias in biases]
    currents = [outcome.values["current_imag"] for outcome in runner.run(tasks, "ac sweep")]
    by_ac = measure.quasi_static_capacitance(biases, currents, 0.7)
    for edge in measure.EDGES:
        assert by_charge[edge] == pytest.approx(by_ac, rel=0.10)


# engine against ngspice -b

def test_engine_matches_batch_run_of_same_deck(runner, build, tmp_path):
    cell, state = _arc("NOR2xp33_ASAP7_75t_R", "A")
    tasks = runner.lumped_tasks(cell, state, SHAPE, [(40.0, 3.0)])
    in_engine = runner.run(tasks, "engine")[0].values
    folder = Path(build) / "run" / "batch"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(decks.with_parameters(tasks[0].deck, tasks[0].params))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120, env=environment)
    in_batch, missing = engine.parse_measures(result.stdout, measure.BENCH_MEASURES)
    assert not missing
    for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        assert in_batch[name] == pytest.approx(in_engine[name], rel=1e-3)


# supply current against C V f

def test_supply_current_against_load_charge(runner):
    cell, state = _arc("NAND3xp33_ASAP7_75t_R", "A")
    load = 12.0
    outcome = runner.run(runner.lumped_tasks(cell, state, SHAPE, [(20.0, load)]), "supply")[0]
    result = measure.points(outcome.values, state, 0.7, load=load)
    figures = report.supply_figures(result["rise"].supply_charge, result["fall"].supply_charge,
                                    result["rise"].delay, result["fall"].delay, 0.7)
    hand = load * 0.7 / report.SWITCHING_PERIOD_PS * 1000
    assert figures["supply_current_ua"] == pytest.approx(hand, rel=0.10)


# failures

def test_run_too_short_to_settle_fails(runner):
    cell, state = _arc("NAND3xp33_ASAP7_75t_R", "A")
    task = runner.lumped_tasks(cell, state, SHAPE, [(20.0, 12.0)])[0]
    task.params.update(half="300p", tsecond="310p", tstop="622.5p")
    outcome = runner.engine.run([task], "short")[0]
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.points(outcome.values, state, 0.7, load=12.0)


def test_measure_that_prints_nothing_fails(runner):
    cell, state = _arc("INVx1_ASAP7_75t_R", "A")
    task = runner.lumped_tasks(cell, state, SHAPE, [(20.0, 1.0)])[0]
    task.measures = task.measures + ("delay_sideways",)
    with pytest.raises(measure.MeasureError, match="delay_sideways"):
        runner.run([task], "missing measure")


# parameter file against direct runs

def test_parameter_file_edges_against_direct_runs(runner):
    rows = report.read_parameters(ROOT / "build" / "reports" / "parameters_tt.csv")
    chosen = {row["edge"]: row for row in rows if row["cell"] == "NOR2xp33_ASAP7_75t_R" and row["pin"] == "A"}
    cell, state = _arc("NOR2xp33_ASAP7_75t_R", "A")
    outcome = runner.run(runner.gate_tasks(cell, state, (4,)), "direct fo4")[0]
    direct = measure.points(outcome.values, state, 0.7, h=4)
    predicted = {edge: row["tau_ps"] * (row["g"] * 4 + row["p"]) for edge, row in chosen.items()}
    for edge in measure.EDGES:
        assert fit.ratio(predicted[edge], direct[edge].delay) <= 1.0

    # the edges differ by more than the limit, so a swap in the file would fail above
    swapped = {"rise": predicted["fall"], "fall": predicted["rise"]}
    assert max(fit.ratio(swapped[edge], direct[edge].delay) for edge in measure.EDGES) > 1.0


# ring oscillator

def test_ring_that_does_not_start_fails(runner):
    cell = cells.cell("NAND3xp33_ASAP7_75t_R")
    stuck = cells.SideState("A", (("B", 0), ("C", 1)), "negative_unate")
    deck = decks.ring_bench(cell, stuck, runner.header)
    task = engine.Task(deck, {"tstop": "1n"}, ("period", "swing_high", "swing_low"), "stuck ring")
    with pytest.raises(measure.MeasureError, match="period"):
        runner.run([task], "stuck ring")


def test_ring_stage_against_delay_bench_at_same_slew(runner):
    cell, state = _arc("NAND3xp33_ASAP7_75t_R", "A")
    ring = runner.ring_results(runner.run([runner.ring_task(cell, "A", 10.0)], "ring")[0])
    shape = measure.shape_from_levels(runner.run([runner.shape_task("R")], "shape")[0].values)
    deck = decks.delay_bench(cell, state, runner.header, h=1, drive="pwl", shape=shape)
    for edge in measure.EDGES:
        slew = ring["input_slew"][edge]
        task = engine.Task(deck, decks.parameters(slew, 0.0, "pwl", shape, gate_load_ff=decks.GATE_COPY_FF),
                           measure.GATE_MEASURES, f"slew {slew:.3g}")
        bench = measure.points(runner.run([task], "bench at ring slew")[0].values, state, 0.7, h=1)[edge]
        assert bench.delay == pytest.approx(ring["delay"][edge], rel=0.10)
        assert bench.slew == pytest.approx(ring["slew"][edge], rel=0.10)

    # the output slews of the two edges differ by more than that, so a swap would fail above
    assert abs(ring["slew"]["rise"] / ring["slew"]["fall"] - 1) > 0.2


# dc transfer

def test_inverter_threshold_against_tied_operating_point(runner, build):
    cell, state = _arc("INVx1_ASAP7_75t_R", "A")
    transfer = runner.transfer_results(state, runner.run([runner.transfer_task(cell, state)], "transfer")[0])
    deck = (ROOT / "tests" / "cases" / "inverter_tied.sp").read_text()
    tied = runner.run([engine.Task(deck, {}, ("tied_level",), "tied")], "tied")[0].values["tied_level"]
    assert transfer["threshold"] == pytest.approx(tied, abs=0.005)


def test_positive_transfer_case_measures_cleanly(runner):
    case = tomllib.loads((ROOT / "tests" / "cases" / "transfer_xor2_a_b0.toml").read_text())
    cell = cells.cell(case["cell"])
    state = cell.side_state(case["pin"], case["side"])
    assert state.sense == case["sense"]
    figures = runner.transfer_results(state, runner.run([runner.transfer_task(cell, state)], "xor")[0])
    assert figures["vol"] < figures["vil"] < figures["threshold"] < figures["vih"] < figures["voh"]
    assert figures["nml"] > 0 and figures["nmh"] > 0


# written pin capacitance against real copies

def test_written_capacitance_against_four_real_copies(runner, build):
    # INVx1_SL into four copies of NAND3xp33_SL A (B = C = 1), each copy driving one more, against the
    # written INVx1_SL table at four times the written capacitance of that pin, for both edges
    from arc_effort import chain
    from liberty_reader import lookup, pin_group, read_liberty, timing_group
    built = ROOT / "build"
    path = built / "liberty" / "tt" / "arc_effort_SL_tt.lib"
    assert path.is_file(), f"{path} is missing; run make first"
    library = read_liberty(path.read_text())
    pin = pin_group(library, "NAND3xp33_ASAP7_75t_SL", "A")
    written = {edge: float(pin.attributes[f"{edge}_capacitance"]) for edge in measure.EDGES}
    shape = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_SL").read_text())["driver_shape"]
    stages = [chain.Stage("INVx1_ASAP7_75t_SL", "A", 4, 0.0), chain.Stage("NAND3xp33_ASAP7_75t_SL", "A", 1, 0.0)]
    states = [cells.cell(stages[0].cell).side_states("A")[0],
              cells.cell(stages[1].cell).side_state("A", "B=1 C=1")]
    for stage in stages:
        kit.write_prepared(stage.cell, build)
    deck, _ = decks.chain_bench("capacitance_copies", stages, states, kit.read_header(kit.header_liberty("tt", "SL")),
                                shape)
    slew = 20.0
    task = engine.Task(deck, chain.bench_window(shape, slew, 60.0, 60.0), ("delay_rise_1", "delay_fall_1"))
    values = runner.run([task], "four copies")[0].values
    driver = timing_group(library, "INVx1_ASAP7_75t_SL", "A", {})
    found = {}
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        measured = values[f"delay_{input_edge}_1"] * 1e12
        table = lookup(driver, f"cell_{output_edge}", slew, 4 * written[output_edge])
        swapped = lookup(driver, f"cell_{output_edge}", slew, 4 * written[input_edge])
        doubled = lookup(driver, f"cell_{output_edge}", slew, 8 * written[output_edge])
        found[output_edge] = (measured, table, swapped, doubled)
    for output_edge, (measured, table, swapped, doubled) in found.items():
        assert doubled != pytest.approx(measured, rel=0.03), found
    misses.judge("test_written_capacitance_against_four_real_copies",
                 [100 * (table / measured - 1) for measured, table, _, _ in found.values()], 3.0)


def test_written_capacitance_against_its_own_definition(build):
    # NAND3xp33_SL A: C_eff again from gate loads at h = 3 and 5 and lumped loads either side of 4 C_in,
    # none of which the fit used, the charge from the h = 4 run, and the chosen definition of the two; a blend
    # takes the pin's two-stage delay load from the loads file, whose own second simulation is the delay-load test
    from arc_effort import capacitance
    from liberty_reader import pin_group, read_liberty
    built = ROOT / "build"
    library = read_liberty((built / "liberty" / "tt" / "arc_effort_SL_tt.lib").read_text())
    pin = pin_group(library, "NAND3xp33_ASAP7_75t_SL", "A")
    written = {edge: float(pin.attributes[f"{edge}_capacitance"]) for edge in measure.EDGES}
    from arc_effort.cli import bench_loads, written_choice
    definition, aggregate = capacitance.split(written_choice(built, "tt"))
    bench = bench_loads(built, "tt")
    name = "NAND3xp33_ASAP7_75t_SL"
    kit.write_prepared(name, build)
    kit.write_prepared("INVx1_ASAP7_75t_SL", build)
    shape = json.loads(report.shipped_model_path("tt", name).read_text())["driver_shape"]
    runner = measure.Runner(str(build), kit.read_header(kit.header_liberty("tt", "SL")), workers=2)
    cell, state = _arc(name, "A")
    gate = runner.gate_results(state, (3, 4, 5), runner.run(runner.gate_tasks(cell, state, (3, 4, 5)), "gate loads"))
    charge = gate[4]["capacitance"]
    load = 4 * (charge["rise"] + charge["fall"]) / 2
    second = {}
    for edge in measure.EDGES:
        slew = gate[4]["points"][edge].input_slew
        points = [(slew, 0.95 * load), (slew, 1.05 * load)]
        lumped = runner.lumped_results(state, points, runner.run(runner.lumped_tasks(cell, state, shape, points),
                                                                 "lumped loads"))
        per_ff = (lumped[1][edge].delay - lumped[0][edge].delay) / (0.1 * load)
        per_copy = (gate[5]["points"][edge].delay - gate[3]["points"][edge].delay) / 2
        effective = per_copy / per_ff
        two_stage = bench[("NAND3xp33_ASAP7_75t_SL", "A", "B1C1", edge)]["delay"]
        share = int(aggregate) / 100 if definition == "blend" else 0.0
        second[edge] = {"charge": charge[edge], "effective": effective, "midpoint": (effective + charge[edge]) / 2,
                        "bench": two_stage,
                        "blend": (1 - share) * (effective + charge[edge]) / 2 + share * two_stage}[definition]
    for edge in measure.EDGES:
        assert written[edge] == pytest.approx(second[edge], rel=0.03), (written, second)

    # the two edges differ by more than the tolerance, so a swap or a doubled value fails above
    assert abs(written["rise"] / second["fall"] - 1) > 0.03 or abs(written["fall"] / second["rise"] - 1) > 0.03


# two-stage bench against a plain deck

PLAIN_TWO_STAGE = """* plain two-stage deck: INVx1_R into two NAND3xp33_R C (A = B = 1) and 0.6 fF, one receiver into 1 fF
.include "../../kit/7nm_TT.pm"
.include "../../netlist/R/INVx1_ASAP7_75t_R.sp"
.include "../../netlist/R/NAND3xp33_ASAP7_75t_R.sp"
.temp 25
vdd vdd 0 0.7
vss vss 0 0
vhigh high 0 0.7
vin a 0 pwl(0 0 {rise} 500p 0.7 {fall})
xdriver vss vdd a node INVx1_ASAP7_75t_R
cwire node 0 0.6f
xreceiver vss vdd high high node out NAND3xp33_ASAP7_75t_R
cload out 0 1f
xcopy vss vdd high high node copy NAND3xp33_ASAP7_75t_R
xfar vss vdd high high copy far NAND3xp33_ASAP7_75t_R
.tran 0.2p 1000p 0 1p
.meas tran node_high when v(node)=0.63 fall=LAST from=0 to=480p
.meas tran node_low when v(node)=0.07 fall=LAST from=0 to=480p
.meas tran node_middle when v(node)=0.35 fall=LAST from=0 to=480p
.meas tran out_middle when v(out)=0.35 rise=LAST from=0 to=480p
.meas tran node_slew param='node_low-node_high'
.meas tran receiver_delay param='out_middle-node_middle'
.end
"""


def test_two_stage_point_against_a_plain_deck(runner, build):
    from arc_effort import chain, two_stage
    shape = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_R").read_text())["driver_shape"]
    point = {"flavour": "R", "driver": ("INVx1", "A", None), "receiver": ("NAND3xp33", "C", "A=1 B=1"),
             "copies": 2, "wire_ff": 0.6, "slew_ps": 20.0, "kind": "unseen"}
    library = chain.Library(ROOT / "build", shipped=True)
    task, states, last_level = two_stage.two_stage_task(point, library, kit.read_header(kit.header_liberty("tt")),
                                                        shape)
    values = runner.run([task], "two-stage point")[0].values

    # the same rising input edge, written out point by point from the recorded shape
    start, slew = 20.0, 20.0
    rise = " ".join(f"{start + slew * time:.4f}p {0.7 * level:.5f}" for time, level in shape)
    fall = " ".join(f"{500 + start + slew * time:.4f}p {0.7 * (1 - level):.5f}" for time, level in shape)
    folder = Path(build) / "run" / "plain"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(PLAIN_TWO_STAGE.replace("{rise}", rise).replace("{fall}", fall))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120, env=environment)
    plain, missing = engine.parse_measures(result.stdout, ("node_slew", "receiver_delay"))
    assert not missing, result.stdout[-2000:]
    assert plain["node_slew"] == pytest.approx(values["slew_rise_1"], rel=0.01)
    assert plain["receiver_delay"] == pytest.approx(values["delay_rise_2"], rel=0.01)

    # the slew handed on, evaluated from the model: the INVx1_R falling-output table at two copies of the pin's slew load
    # plus the wire, against the plain deck's node slew; the rising table at the rising load misses
    from arc_effort import loads
    bench = loads.read(report.shipped_root() / "tt" / "loads.json")
    record = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_R").read_text())["arcs"][0]
    tables = fit.table_models(record)
    measured = plain["node_slew"] * 1e12
    by_hand = {edge: float(tables[f"slew_{edge}"](slew, 2 * bench[("NAND3xp33_ASAP7_75t_R", "C", "A1B1", edge)]["slew"]
                                                   + 0.6)) for edge in measure.EDGES}
    error, swapped = (100 * (by_hand[edge] / measured - 1) for edge in ("fall", "rise"))
    assert abs(error) < abs(swapped), (by_hand, measured)
    misses.judge("test_two_stage_point_against_a_plain_deck", [error], SLEW_HANDED_ON_PCT)


SLEW_HANDED_ON_PCT = 5.0
DELAY_LOAD_PCT = 5.0

# the driver's delay to the node for both input edges, the closing lines of the plain decks below
DRIVER_DELAYS = """.tran 0.2p 1000p 0 1p
.meas tran in_rise when v(a)=0.35 rise=1
.meas tran node_fall when v(node)=0.35 fall=1
.meas tran in_fall when v(a)=0.35 fall=1
.meas tran node_rise when v(node)=0.35 rise=1
.meas tran delay_fall param='node_fall-in_rise'
.meas tran delay_rise param='node_rise-in_fall'
.end
"""

PLAIN_COPIES = """* plain deck: INVx1_{flavour} into {what}
.include "../../kit/7nm_TT.pm"
.include "../../netlist/{flavour}/INVx1_ASAP7_75t_{flavour}.sp"
.include "../../netlist/{flavour}/{receiver}.sp"
.temp 25
vdd vdd 0 0.7
vss vss 0 0
vhigh high 0 0.7
vlow low 0 0
vin a 0 pwl(0 0 {rise} 500p 0.7 {fall})
xdriver vss vdd a node INVx1_ASAP7_75t_{flavour}
{copies}
""" + DRIVER_DELAYS


def _plain_edges(shape, start, slew):
    """The recorded rising and falling input edge, written out point by point for a plain deck."""
    rise = " ".join(f"{start + slew * time:.4f}p {0.7 * level:.5f}" for time, level in shape)
    fall = " ".join(f"{500 + start + slew * time:.4f}p {0.7 * (1 - level):.5f}" for time, level in shape)
    return rise, fall


def _run_plain(folder, deck, measures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values, missing = engine.parse_measures(result.stdout, measures)
    assert not missing, result.stdout[-2000:]
    return values


def _copies_deck(receiver, pin, side, count, rise, fall, flavour="SL", load_ff=None):
    """The driver into copies of a pin, each driving one more copy, or each into a capacitor of load_ff."""
    cell = cells.cell(receiver)

    def ports(input_node, output_node):
        nets = {"VSS": "vss", "VDD": "vdd", pin: input_node, cell.output: output_node}
        nets.update({name: "high" if level else "low" for name, level in side.items()})
        return " ".join(nets[port] for port in cell.ports)

    lines = []
    for index in range(count):
        lines.append(f"xcopy{index} {ports('node', f'copy{index}')} {receiver}")
        if load_ff is None:
            lines.append(f"xfar{index} {ports(f'copy{index}', f'far{index}')} {receiver}")
        else:
            lines.append(f"cload{index} copy{index} 0 {load_ff:g}f")
    text = " ".join(f"{name}={level}" for name, level in side.items())
    each = "each driving one more" if load_ff is None else f"each into {load_ff:g} fF"
    return PLAIN_COPIES.format(what=f"{count} copies of {receiver} {pin} ({text}), {each}",
                               receiver=receiver, rise=rise, fall=fall, copies="\n".join(lines), flavour=flavour)


def _read_off_loads(build, receiver, pin, side):
    """The load of one copy read off the INVx1_SL table at its delay into one and into four copies at 20 ps."""
    from scipy import optimize
    document = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_SL").read_text())
    tables = fit.table_models(document["arcs"][0])
    shape = document["driver_shape"]
    for item in ("INVx1_ASAP7_75t_SL", receiver):
        kit.write_prepared(item, build)
    slew = 20.0
    rise, fall = _plain_edges(shape, 20.0, slew)
    found = {}
    for count in (1, 4):
        values = _run_plain(Path(build) / "run" / f"plain_{receiver}_{pin}_{count}",
                            _copies_deck(receiver, pin, side, count, rise, fall), ("delay_rise", "delay_fall"))
        for edge in measure.EDGES:
            measured = values[f"delay_{edge}"] * 1e12
            found[(count, edge)] = optimize.brentq(
                lambda load: float(tables[f"delay_{edge}"](slew, count * load)) - measured, 0.05, 3.0, xtol=1e-6)
    return found


@pytest.mark.parametrize("receiver, pin, side", [("NAND3xp33_ASAP7_75t_SL", "A", {"B": 1, "C": 1}),
                                                 ("XOR2xp5_ASAP7_75t_SL", "B", {"A": 0})])
def test_delay_load_against_one_and_four_real_copies(build, receiver, pin, side):
    # the load of a copy read off the driver's own table at the measured delay, into one and into four copies,
    # against the two-stage delay load of the pin and edge; the other edge's load is the swapped case
    from arc_effort import loads
    bench = loads.read(report.shipped_root() / "tt" / "loads.json")
    found = _read_off_loads(build, receiver, pin, side)
    label = "".join(f"{name}{level}" for name, level in side.items())
    errors, swapped = [], []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for count in (1, 4):
            errors.append(100 * (bench[(receiver, pin, label, edge)]["delay"] / found[(count, edge)] - 1))
            swapped.append(100 * (bench[(receiver, pin, label, other)]["delay"] / found[(count, edge)] - 1))
    print(f"{receiver} {pin}: read off {found}; errors {errors}; swapped {swapped}")
    # a swap is told apart where the fitted edges lie more than 20% apart, at four copies
    split = abs(bench[(receiver, pin, label, "rise")]["delay"] / bench[(receiver, pin, label, "fall")]["delay"] - 1)
    if split > 0.2:
        for index in (1, 3):
            assert abs(errors[index]) < abs(swapped[index]), (errors, swapped)
    misses.judge(f"test_delay_load_against_one_and_four_real_copies[{receiver}]", errors, DELAY_LOAD_PCT)


# FO4 at the other corners against a plain deck

PLAIN_FO4 = """* plain FO4 deck: INVx1_R driven by four INVx1_R from a pulse, into four INVx1_R each driving one more
.include "../../kit/7nm_{CORNER}.pm"
.include "../../netlist/R/INVx1_ASAP7_75t_R.sp"
.temp {TEMP}
vdd vdd 0 {VDD}
vss vss 0 0
vin s0 0 pulse(0 {VDD} 20p 10p 10p 590p 1200p)
xs1 vss vdd s0 s1 INVx1_ASAP7_75t_R
xs2 vss vdd s1 s2 INVx1_ASAP7_75t_R
xs3 vss vdd s2 s3 INVx1_ASAP7_75t_R
xs4 vss vdd s3 in INVx1_ASAP7_75t_R
xdut vss vdd in out INVx1_ASAP7_75t_R
{LOADS}
.tran 0.2p 1200p 0 1p
.meas tran fall_in when v(in)={HALF} rise=1
.meas tran fall_out when v(out)={HALF} fall=1
.meas tran rise_in when v(in)={HALF} fall=1
.meas tran rise_out when v(out)={HALF} rise=1
.meas tran plain_fall param='fall_out-fall_in'
.meas tran plain_rise param='rise_out-rise_in'
.end
"""


@pytest.mark.parametrize("corner_name", ["ff", "ss"])
def test_fo4_delay_at_the_corner_against_a_plain_deck(build, corner_name):
    corner = decks.kit_corner(corner_name)
    engine.prepare_build(build, corner_name)
    kit.write_prepared("INVx1_ASAP7_75t_R", build)
    runner = measure.Runner(str(build), kit.read_header(kit.header_liberty(corner_name)), corner, workers=2)
    cell, state = _arc("INVx1_ASAP7_75t_R", "A")
    outcome = runner.run(runner.gate_tasks(cell, state, (4,)), f"fo4 {corner_name}")[0]
    bench = measure.points(outcome.values, state, corner.vdd, h=4)

    loads = "\n".join(f"xload{index} vss vdd out load{index} INVx1_ASAP7_75t_R\n"
                      f"xfar{index} vss vdd load{index} far{index} INVx1_ASAP7_75t_R" for index in range(4))
    deck = (PLAIN_FO4.replace("{CORNER}", corner_name.upper()).replace("{TEMP}", f"{corner.temp:g}")
            .replace("{VDD}", f"{corner.vdd:g}").replace("{HALF}", f"{corner.vdd / 2:g}").replace("{LOADS}", loads))
    folder = Path(build) / "run" / f"plain_fo4_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120, env=environment)
    plain, missing = engine.parse_measures(result.stdout, ("plain_rise", "plain_fall"))
    assert not missing, result.stdout[-2000:]
    for edge in measure.EDGES:
        assert plain[f"plain_{edge}"] * 1e12 == pytest.approx(bench[edge].delay, rel=0.02)


# a judged chain at SS against a plain deck

def _plain_chain_deck(chain_case, states, shape, corner, slew, start, half):
    """The chain written out instance by instance, without the templates: each stage with its copies (each
    driving one more) and its wire, the side pins tied, and the recorded edge as a point list."""
    from arc_effort import cells
    lines = [f"* plain chain deck {chain_case.name} at {corner.name}",
             f'.include "../../kit/7nm_{corner.name.upper()}.pm"']
    lines += [f'.include "../../netlist/{stage.cell.rsplit("_", 1)[1]}/{stage.cell}.sp"'
              for stage in {stage.cell: stage for stage in chain_case.stages}.values()]
    lines += [f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", f"vhigh high 0 {corner.vdd:g}",
              "vlow low 0 0"]
    points = [f"{start + slew * time:.4f}p {corner.vdd * level:.5f}" for time, level in shape]
    points += [f"{start + half + slew * time:.4f}p {corner.vdd * (1 - level):.5f}" for time, level in shape]
    lines.append("vin n0 0 pwl(0 0 " + " ".join(points) + ")")

    def instance(name, cell_name, state, node_in, node_out):
        cell = cells.cell(cell_name)
        pins = {"VSS": "vss", "VDD": "vdd", state.pin: node_in, "Y": node_out}
        pins.update({side: "high" if level else "low" for side, level in state.levels})
        return f"{name} " + " ".join(pins[port] for port in cell.ports) + f" {cell_name}"

    for number, (stage, state) in enumerate(zip(chain_case.stages, states), 1):
        lines.append(instance(f"xstage{number}", stage.cell, state, f"n{number - 1}", f"n{number}"))
        last = number == len(chain_case.stages)
        copy_stage, copy_state = (stage, state) if last else (chain_case.stages[number], states[number])
        for index in range(stage.fanout if last else stage.fanout - 1):
            lines.append(instance(f"xcopy{number}_{index}", copy_stage.cell, copy_state, f"n{number}",
                                  f"c{number}_{index}"))
            lines.append(instance(f"xfar{number}_{index}", copy_stage.cell, copy_state, f"c{number}_{index}",
                                  f"f{number}_{index}"))
        lines.append(f"cwire{number} n{number} 0 {stage.wire_ff:g}f")
    end = len(chain_case.stages)
    lines += [f".tran 0.2p {start + 2 * half:.4f}p 0 1p",
              f".meas tran path_in when v(n0)={corner.vdd / 2:g} rise=1",
              f".meas tran path_out when v(n{end})={corner.vdd / 2:g} cross=1",
              ".meas tran plain_path param='path_out-path_in'", ".end"]
    return "\n".join(lines) + "\n"


def test_a_judged_chain_at_ss_against_a_plain_deck(build):
    from arc_effort import chain, cells
    corner = decks.kit_corner("ss")
    case = chain.read_chain(ROOT / "tests" / "cases" / "chains" / "decoder_r.toml")
    library = chain.Library(ROOT / "build", "ss", shipped=True)
    timed = chain.time_chain(library, case, "rise", "estimate")
    shape = library.document(case.stages[0].cell)["driver_shape"]
    engine.prepare_build(build, "ss")
    for stage in case.stages:
        kit.write_prepared(stage.cell, build)
    task, _ = chain.bench_task(case, timed, "rise", kit.read_header(kit.header_liberty("ss")), shape, corner)
    runner = measure.Runner(str(build), None, corner, workers=2)
    bench = runner.run([task], "chain at ss")[0].values["path_rise"] * 1e12

    slew = float(task.params["slew"].rstrip("p"))
    start, half = (float(task.params[name].rstrip("p")) for name in ("tstart", "half"))
    folder = Path(build) / "run" / "plain_chain_ss"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(_plain_chain_deck(case, chain.states_of(timed), shape, corner, slew, start, half))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300, env=environment)
    plain, missing = engine.parse_measures(result.stdout, ("plain_path",))
    assert not missing, result.stdout[-2000:]
    assert plain["plain_path"] * 1e12 == pytest.approx(bench, rel=0.01)


@pytest.mark.parametrize("voltage", [0.3, 0.7])
def test_inverter_threshold_of_the_supply_sweep_against_tied_operating_point(runner, voltage):
    from arc_effort import supply
    cell, state = _arc("INVx1_ASAP7_75t_R", "A")
    outcome = runner.run([supply.task(cell, state, voltage)], "sweep point")[0]
    found = supply.figures(*supply.curve(outcome.values, voltage), state.sense, voltage)
    deck = (ROOT / "tests" / "cases" / "inverter_tied.sp").read_text().replace(".param vdd=0.7",
                                                                                f".param vdd={voltage:g}")
    tied = runner.run([engine.Task(deck, {}, ("tied_level",), "tied")], "tied")[0].values["tied_level"]
    assert found["threshold_v"] == pytest.approx(tied, abs=0.005)
    assert tied == pytest.approx(voltage / 2, abs=0.1 * voltage)


# OpenSTA's stage delay on the written library against one real copy

STAGE_DELAY_PCT = 5.0


def test_opensta_stage_delay_against_one_real_copy(build):
    # INVx1_R at 20 ps into one copy of XOR2xp5_R B (A = 0), which drives one more: OpenSTA's delay of the
    # driver on the written library against a plain deck of the same circuit, for both output edges; the other
    # edge's measured delay is the swapped case
    from arc_effort import sta
    receiver, pin, side = "XOR2xp5_ASAP7_75t_R", "B", {"A": 0}
    libraries = sorted((ROOT / "build" / "liberty" / "tt").glob("arc_effort_*_tt.lib"))
    assert libraries, "no written library under build/liberty/tt; run make first"
    stages = [{"cell": "INVx1_ASAP7_75t_R", "pin": "A", "side": {}, "fanout": 1, "wire_ff": 0.0},
              {"cell": receiver, "pin": pin, "side": side, "fanout": 1, "wire_ff": 0.0}]
    slew = 20.0
    timing = sta.run_chain(stages, slew, Path(build) / "sta" / "one_copy", libraries=libraries)
    reported = {}
    for input_edge in measure.EDGES:
        first = timing.stages[input_edge][0]
        reported[first.output_edge] = first.delay

    shape = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_R").read_text())["driver_shape"]
    kit.write_prepared(receiver, build)
    rise, fall = _plain_edges(shape, 20.0, slew)
    plain = _run_plain(Path(build) / "run" / "plain_one_copy",
                       _copies_deck(receiver, pin, side, 1, rise, fall, flavour="R"), ("delay_rise", "delay_fall"))
    measured = {edge: plain[f"delay_{edge}"] * 1e12 for edge in measure.EDGES}
    errors = {edge: 100 * (reported[edge] / measured[edge] - 1) for edge in measure.EDGES}
    swapped = {edge: 100 * (reported[other] / measured[edge] - 1)
               for edge, other in (("rise", "fall"), ("fall", "rise"))}
    print(f"OpenSTA {reported} ps, plain deck {measured} ps, errors {errors}, swapped {swapped}")
    for edge in measure.EDGES:
        assert abs(errors[edge]) < abs(swapped[edge]), (reported, measured)
    misses.judge("test_opensta_stage_delay_against_one_real_copy", list(errors.values()), STAGE_DELAY_PCT)


# the delay load of a further side state against a plain capacitor



def test_further_state_delay_load_against_a_plain_capacitor(build):
    # INVx1_R at 20 ps into four copies of XOR2xp5_R B with A = 1, each copy into 1 fF, against a plain
    # capacitor of equal 50% delay found by a search of its own decks, divided by four; neither deck reads a
    # table. The other edge's two-stage load is the swapped case
    from scipy import optimize

    from arc_effort import loads
    bench = loads.read(report.shipped_root() / "tt" / "loads.json")
    fitted = {edge: bench[("XOR2xp5_ASAP7_75t_R", "B", "A1", edge)]["delay"] for edge in measure.EDGES}
    shape = json.loads(report.shipped_model_path("tt", "INVx1_ASAP7_75t_R").read_text())["driver_shape"]
    for name in ("INVx1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"):
        kit.write_prepared(name, build)
    rise, fall = _plain_edges(shape, 20.0, 20.0)
    measures = ("delay_rise", "delay_fall")
    folder = Path(build) / "run"
    receiver = "XOR2xp5_ASAP7_75t_R"
    copies = _run_plain(folder / "plain_further_copies",
                        _copies_deck(receiver, "B", {"A": 1}, 4, rise, fall, flavour="R", load_ff=1.0), measures)
    runs = []

    def capacitor(value_ff):
        runs.append(value_ff)
        deck = PLAIN_COPIES.format(what=f"a capacitor of {value_ff:.6f} fF (the netlist of {receiver} unused)",
                                   receiver=receiver, rise=rise, fall=fall, copies=f"cplain node 0 {value_ff:.6f}f",
                                   flavour="R")
        return _run_plain(folder / f"plain_further_capacitor_{len(runs)}", deck, measures)

    found = {}
    for edge in measure.EDGES:
        target = copies[f"delay_{edge}"]
        found[edge] = optimize.brentq(lambda value: capacitor(value)[f"delay_{edge}"] - target, 1.0, 6.0,
                                      xtol=1e-4) / 4
    errors = {edge: 100 * (fitted[edge] / found[edge] - 1) for edge in measure.EDGES}
    swapped = {edge: 100 * (fitted[other] / found[edge] - 1) for edge, other in (("rise", "fall"), ("fall", "rise"))}
    print(f"plain capacitor a copy {found} fF, two-stage loads {fitted} fF, errors {errors}, swapped {swapped}, "
          f"{len(runs)} capacitor runs")
    # the two edges lie apart by more than the errors, so a swap of the edges fails here
    for edge in measure.EDGES:
        assert abs(errors[edge]) < abs(swapped[edge]), (found, fitted)
    misses.judge("test_further_state_delay_load_against_a_plain_capacitor", list(errors.values()), DELAY_LOAD_PCT)


# the gate-load line of a grown-catalogue arc at SS against plain decks

GATE_LINE_PCT = 2.0

PLAIN_GATE_LOAD = """* plain gate-load deck: {cell} {pin} ({side_text}) at {corner}, through four INVx1_{flavour}, h = {h}
.include "../../kit/7nm_{corner_upper}.pm"
.include "../../netlist/{flavour}/INVx1_ASAP7_75t_{flavour}.sp"
.include "../../netlist/{flavour}/{cell}.sp"
.temp {temp:g}
vdd vdd 0 {vdd:g}
vss vss 0 0
vhigh high 0 {vdd:g}
vlow low 0 0
vin s0 0 pulse(0 {vdd:g} 20p 10p 10p {width:g}p {period:g}p)
xs1 vss vdd s0 s1 INVx1_ASAP7_75t_{flavour}
xs2 vss vdd s1 s2 INVx1_ASAP7_75t_{flavour}
xs3 vss vdd s2 s3 INVx1_ASAP7_75t_{flavour}
xs4 vss vdd s3 in INVx1_ASAP7_75t_{flavour}
{instances}
.tran 0.2p {stop:g}p 0 1p
.meas tran fall_in when v(in)={half:g} rise=1
.meas tran fall_out when v(out)={half:g} fall=1
.meas tran rise_in when v(in)={half:g} fall=1
.meas tran rise_out when v(out)={half:g} rise=1
.meas tran plain_fall param='fall_out-fall_in'
.meas tran plain_rise param='rise_out-rise_in'
.meas tran settled_fall find v(out) at={first_end:g}p
.meas tran settled_rise find v(out) at={stop:g}p
.end
"""


def _gate_load_deck(cell, state, h, corner):
    """The cell under test and its h copies, each driving one more, all with the side pins of the state."""
    def ports(input_node, output_node):
        nets = {"VSS": "vss", "VDD": "vdd", state.pin: input_node, cell.output: output_node}
        nets.update({name: "high" if level else "low" for name, level in state.levels})
        return " ".join(nets[port] for port in cell.ports)

    lines = [f"xdut {ports('in', 'out')} {cell.name}"]
    for index in range(h):
        lines.append(f"xload{index} {ports('out', f'load{index}')} {cell.name}")
        lines.append(f"xfar{index} {ports(f'load{index}', f'far{index}')} {cell.name}")
    # one long period for every h, so both edges settle at eight copies at the slow corner
    width = 1000.0
    return PLAIN_GATE_LOAD.format(cell=cell.name, pin=state.pin, side_text=state.text, corner=corner.name,
                                  corner_upper=corner.name.upper(), flavour=cell.flavour, temp=corner.temp,
                                  vdd=corner.vdd, half=corner.vdd / 2, width=width, period=2 * width + 40,
                                  first_end=width + 20, stop=2 * width + 40, h=h, instances="\n".join(lines))


def test_gate_load_line_at_ss_against_plain_decks(build):
    # OAI21xp33_R B at A1 = 0, A2 = 1, the first of its three side states: the line of delay over h at the fit
    # fanouts, from plain decks of its own, against the model's intercept and slope for both output edges
    name, corner = "OAI21xp33_ASAP7_75t_R", decks.kit_corner("ss")
    cell = cells.cell(name)
    state = cell.side_state("B", "A1=0 A2=1")
    path = report.shipped_model_path("ss", name)
    assert path.is_file(), f"{path} is missing; the SS model of {name} is not published"
    document = json.loads(path.read_text())
    arcs = [arc for arc in document["arcs"] if arc["pin"] == state.pin and arc["label"] == state.label]
    assert len(arcs) == 1, f"{path} holds {len(arcs)} arcs of {state.pin} at {state.text}"
    model = {edge: (arcs[0]["gate"][edge]["intercept_ps"], arcs[0]["gate"][edge]["slope_ps"])
             for edge in measure.EDGES}

    engine.prepare_build(build, "ss")
    for item in ("INVx1_ASAP7_75t_R", name):
        kit.write_prepared(item, build)
    delays = {edge: [] for edge in measure.EDGES}
    for h in fit.FIT_FANOUTS:
        values = _run_plain(Path(build) / "run" / f"plain_gate_ss_{h}", _gate_load_deck(cell, state, h, corner),
                            ("plain_rise", "plain_fall", "settled_rise", "settled_fall"))
        for edge, rail in (("rise", corner.vdd), ("fall", 0.0)):
            assert abs(values[f"settled_{edge}"] - rail) < 0.02 * corner.vdd, (h, values)
            delays[edge].append(values[f"plain_{edge}"] * 1e12)
    plain = {}
    for edge in measure.EDGES:
        slope, intercept = numpy.polyfit(fit.FIT_FANOUTS, delays[edge], 1)
        plain[edge] = (float(intercept), float(slope))

    errors, swapped = {}, {}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        errors[edge] = [100 * (model[edge][index] / plain[edge][index] - 1) for index in (0, 1)]
        swapped[edge] = [100 * (model[other][index] / plain[edge][index] - 1) for index in (0, 1)]
        print(f"{name} B {state.text} {edge}: plain intercept {plain[edge][0]:.4g} ps slope {plain[edge][1]:.4g} ps, "
              f"model {model[edge][0]:.4g} ps and {model[edge][1]:.4g} ps ({errors[edge][0]:+.2f}%, "
              f"{errors[edge][1]:+.2f}%), other edge's model {swapped[edge][0]:+.2f}% and {swapped[edge][1]:+.2f}%; "
              f"delays at h = {fit.FIT_FANOUTS}: {[round(value, 3) for value in delays[edge]]} ps")
    for edge in measure.EDGES:
        assert all(abs(error) <= GATE_LINE_PCT for error in errors[edge]), (edge, plain, model)

    # the edges' slopes lie further apart than the limit, so a swap of rise and fall fails above
    for edge in measure.EDGES:
        assert abs(swapped[edge][1]) > GATE_LINE_PCT, (plain, model)
