import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from arc_effort import cells, decks, engine, kit

ROOT = Path(__file__).resolve().parents[1]
SHAPE = [(-0.625, 0.0), (0.625, 1.0)]


def _checkout(folder):
    engine.prepare_build(folder, "tt")
    for name in ("INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"):
        kit.write_prepared(name, folder)
    return folder


def _key(folder, deck, params):
    return engine.cache_key(deck, params, folder, "osdi", "simulator")


def _deck():
    cell = cells.cell("NAND3xp33_ASAP7_75t_R")
    state = cell.side_states("A")[0]
    header = kit.read_header(kit.header_liberty("tt"))
    return decks.delay_bench(cell, state, header, drive="pwl", shape=SHAPE)


def test_same_deck_from_two_checkouts_has_same_key(tmp_path):
    first = _checkout(tmp_path / "one" / "build")
    second = _checkout(tmp_path / "elsewhere" / "deeper" / "build")
    deck = _deck()
    params = decks.parameters(20, 1.0, "pwl", SHAPE)
    assert _key(first, deck, params) == _key(second, deck, params)


def test_prepared_netlist_change_changes_key(tmp_path):
    folder = _checkout(tmp_path / "build")
    deck = _deck()
    params = decks.parameters(20, 1.0, "pwl", SHAPE)
    before = _key(folder, deck, params)
    netlist = folder / "netlist" / "R" / "NAND3xp33_ASAP7_75t_R.sp"
    netlist.write_text(netlist.read_text().replace("L=2e-08", "L=4e-08", 1))
    assert _key(folder, deck, params) != before


def test_parameter_change_changes_key(tmp_path):
    folder = _checkout(tmp_path / "build")
    deck = _deck()
    assert _key(folder, deck, decks.parameters(20, 1.0, "pwl", SHAPE)) != \
        _key(folder, deck, decks.parameters(20, 1.01, "pwl", SHAPE))


def test_missing_include_fails(tmp_path):
    folder = tmp_path / "build"
    (folder / "run").mkdir(parents=True)
    with pytest.raises(engine.RunError, match="missing"):
        _key(folder, _deck(), {})


def test_measure_parsing_and_failures():
    output = "delay_rise          =  1.234e-11 targ= 2e-11 trig= 1e-11\nslew_rise = 5e-12\n"
    values, missing = engine.parse_measures(output, ("delay_rise", "slew_rise", "slew_fall"))
    assert values["delay_rise"] == pytest.approx(1.234e-11)
    assert missing == ["slew_fall"]
    failed = ".meas tran delay_fall trig v(in) val=0.35 fall=1 targ v(out) val=0.35 rise=1 failed!"
    assert engine.failure_lines(failed)
    assert engine.failure_lines("doAnalyses: TRAN:  Timestep too small; time = 8e-10")
    assert not engine.failure_lines("unrecognized parameter (version) - ignored")


def test_singular_matrix_counts_unless_stepping_completed_after_it():
    singular = "Warning: singular matrix:  check nodes n.xfar0.nm4#di and vvdd#branch"
    assert not engine.failure_lines(f"{singular}\nNote: Starting dynamic gmin stepping\n"
                                    f"Note: Dynamic gmin stepping completed\n")
    assert not engine.failure_lines(f"{singular}\nNote: Source stepping completed\n")
    assert engine.failure_lines(f"{singular}\nNote: Starting dynamic gmin stepping\n")
    assert engine.failure_lines(f"Note: Dynamic gmin stepping completed\n{singular}\n")
    assert engine.failure_lines(f"{singular}\nNote: Dynamic gmin stepping completed\n"
                                f"doAnalyses: TRAN:  Timestep too small; time = 8e-10")


def test_window_follows_slew_and_load():
    light = decks.run_window(5, 0.2, "pwl", SHAPE)
    heavy = decks.run_window(320, 12.0, "pwl", SHAPE)
    assert heavy["half"] > light["half"]
    assert heavy["tsecond"] < heavy["tstart"] + heavy["half"]
    with pytest.raises(ValueError):
        decks.delay_bench(cells.cell("INVx1_ASAP7_75t_R"), cells.cell("INVx1_ASAP7_75t_R").side_states("A")[0],
                          kit.read_header(kit.header_liberty("tt")), drive="pwl")


# drivers

RC_DECK = """* rc step
v1 a 0 pulse(0 1 10p 1p 1p 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 1p 4n
.meas tran delay_rc trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.end
"""

DRIVER_SCRIPT = """
import sys
from arc_effort import engine
session = getattr(engine, sys.argv[1])()
session.load(sys.argv[2])
values, missing = engine.parse_measures(session.command("run"), ("delay_rc",))
print(values["delay_rc"] if not missing else "missing")
"""


@pytest.mark.parametrize("driver", ["_InSpiceSession", "_CtypesSession"])
def test_driver_runs_an_rc_step(driver, tmp_path):
    # each driver in its own process, because libngspice is one instance per process
    result = subprocess.run([sys.executable, "-c", DRIVER_SCRIPT, driver, RC_DECK], capture_output=True,
                            text=True, timeout=60, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr[-2000:]
    assert float(result.stdout.split()[-1]) == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.01)


def test_cache_lands_under_a_relative_build_folder(tmp_path, monkeypatch):
    # the workers change into their run folders, so a relative build path must not follow them there
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "run").mkdir(parents=True)
    runner = engine.Engine("build", workers=1, progress=False)
    outcome = runner.run([engine.Task(RC_DECK, {}, ("delay_rc",), "rc")])[0]
    assert outcome.error is None
    assert len(list((tmp_path / "build" / "cache").glob("*/*.json"))) == 1
    assert runner.run([engine.Task(RC_DECK, {}, ("delay_rc",), "rc")])[0].cached


def test_runs_past_one_pool_of_runs_each_complete(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(engine, "RUNS_PER_WORKER", 2)
    (tmp_path / "build" / "run").mkdir(parents=True)
    runner = engine.Engine("build", workers=2, progress=False)
    decks_of_runs = [engine.Task(RC_DECK.replace("1k", f"{resistance}k"), {}, ("delay_rc",), "rc")
                     for resistance in range(1, 6)]
    outcomes = runner.run(decks_of_runs)
    assert [outcome.error for outcome in outcomes] == [None] * 5
    assert [outcome.values["delay_rc"] for outcome in outcomes] == pytest.approx(
        [resistance * 1e3 * 1e-12 * math.log(2) for resistance in range(1, 6)], rel=0.01)


def test_a_parameter_that_the_deck_lacks_fails_the_run(tmp_path, monkeypatch):
    # ngspice skips an alterparam of a name it does not know and runs on with the old value
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "run").mkdir(parents=True)
    deck = RC_DECK.replace("r1 a b 1k", ".param res=1k\nr1 a b {res}")
    runner = engine.Engine("build", workers=1, progress=False)
    good, bad = runner.run([engine.Task(deck, {"res": "2k"}, ("delay_rc",), "rc"),
                            engine.Task(deck, {"level_A": "2k"}, ("delay_rc",), "rc")])
    assert good.values["delay_rc"] == pytest.approx(2e3 * 1e-12 * math.log(2), rel=0.01)
    assert bad.error and "alterparam level_A=2k failed" in bad.error


# operating-point retries

class FakeSession:
    name = "fake"

    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.loaded = []

    def load(self, text):
        self.loaded.append(text)
        return ""

    def command(self, text):
        return self.outputs.pop(0) if text == "run" else ""


NO_OPERATING_POINT = "Error: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n"
MEASURED = "delay_rise          =  1.234e-11 targ= 2e-11 trig= 1e-11\n"
TASK = engine.Task("* retry deck\nvin a 0 0.7\n.tran 1p 1n\n.end\n", {"slew": "20p"}, ("delay_rise",), "test")


def _session(tmp_path, monkeypatch, outputs):
    session = FakeSession(outputs)
    monkeypatch.setattr(engine, "_worker", {"build": str(tmp_path), "session": session, "loaded": None})
    return session


def test_a_run_that_passes_is_not_retried(tmp_path, monkeypatch):
    session = _session(tmp_path, monkeypatch, [MEASURED])
    values, _, _, _, retry = engine._run(TASK, "ab" * 32)
    assert values == {"delay_rise": pytest.approx(1.234e-11)} and retry == ""
    assert session.loaded == [TASK.deck]


def test_an_operating_point_failure_is_run_again_with_klu(tmp_path, monkeypatch):
    session = _session(tmp_path, monkeypatch, [NO_OPERATING_POINT, MEASURED])
    values, _, _, _, retry = engine._run(TASK, "ab" * 32)
    assert retry == "klu" and values["delay_rise"] == pytest.approx(1.234e-11)
    assert session.loaded[-1] == "* retry deck\nvin a 0 0.7\n.tran 1p 1n\n.option klu\n.end\n"
    assert engine.cache_read(tmp_path, "ab" * 32) == values


def test_then_with_gmin_stepping_from_the_start(tmp_path, monkeypatch):
    session = _session(tmp_path, monkeypatch, [NO_OPERATING_POINT, NO_OPERATING_POINT, MEASURED])
    assert engine._run(TASK, "ab" * 32)[4] == "noopiter"
    assert session.loaded[-1].endswith(".tran 1p 1n\n.option noopiter\n.end\n") and "klu" not in session.loaded[-1]


def test_a_run_that_finds_no_operating_point_with_any_option_fails(tmp_path, monkeypatch):
    _session(tmp_path, monkeypatch, [NO_OPERATING_POINT] * 3)
    with pytest.raises(engine.RunError, match="operating point could not be simulated.*after retries with "
                                              r"\.option klu, then noopiter"):
        engine._run(TASK, "ab" * 32)
    assert engine.cache_read(tmp_path, "ab" * 32) is None


def test_a_failure_after_the_operating_point_is_not_retried(tmp_path, monkeypatch):
    session = _session(tmp_path, monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 8e-10\n"])
    with pytest.raises(engine.RunError, match="Timestep too small") as error:
        engine._run(TASK, "ab" * 32)
    assert "retries" not in str(error.value) and len(session.loaded) == 1


def test_an_option_needs_the_end_line():
    with pytest.raises(engine.RunError, match="does not end with .end"):
        engine.with_option(engine.Task("* no end\nvin a 0 0.7\n", {}, ()), "klu")
