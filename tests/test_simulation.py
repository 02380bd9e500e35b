import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from arc_effort import cells, decks, engine, fit, kit, measure, report

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R")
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
