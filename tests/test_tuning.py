from pathlib import Path

import pytest

from arc_effort import chain, correction, tuning
from arc_effort.cli import read_pending

ROOT = Path(__file__).resolve().parents[1]
PENDING = read_pending(ROOT / "signoff" / "pending")


def names(light, heavy):
    return [f"light_family_{number:02d}" for number in range(1, light + 1)] + \
        [f"heavy_family_{number:02d}" for number in range(1, heavy + 1)] + ["tuning_01"]


def pairs_of(chains, edges=chain.EDGES):
    return [(name, edge) for name in chains for edge in edges]


def test_families_by_file_name():
    assert tuning.family_of("light_family_03") == "light"
    assert tuning.family_of("heavy_family_20") == "heavy"
    assert tuning.family_of("light_tuning_03") is None
    assert tuning.family_of("tuning_01") is None


def test_the_committed_families_hold_spare_chains():
    found = [path.stem for path in tuning.paths()]
    for family in tuning.FAMILIES:
        assert sum(tuning.family_of(name) == family for name in found) > tuning.LEAST_TIMED


def test_sixteen_timed_chains_a_family_pass():
    chains = names(16, 17)
    lines = tuning.check(chains, pairs_of(chains), [], "tt", PENDING)
    assert "light family: 16 chains timed on both input edges" in lines
    assert "heavy family: 17 chains timed on both input edges" in lines


@pytest.mark.parametrize("light, heavy, short", [(15, 16, "light"), (16, 15, "heavy")])
def test_a_family_with_fifteen_timed_chains_fails(light, heavy, short):
    chains = names(light, heavy)
    with pytest.raises(tuning.TuningError, match=f"the {short} family has 15 chains timed, fewer than 16"):
        tuning.check(chains, pairs_of(chains), [], "tt", PENDING)


def test_a_chain_timed_on_one_edge_only_does_not_count():
    chains = names(16, 16)
    pairs = [pair for pair in pairs_of(chains) if pair != ("light_family_01", "fall")]
    assert tuning.timed_counts(chains, pairs) == {"light": 15, "heavy": 16}
    with pytest.raises(tuning.TuningError, match="light family has 15"):
        tuning.check(chains, pairs, [], "tt", PENDING)


def test_a_missing_family_fails():
    chains = names(16, 0)
    with pytest.raises(tuning.TuningError, match="the heavy family has 0 chains timed"):
        tuning.check(chains, pairs_of(chains), [], "tt", PENDING)


def _untimed(build, cell):
    """A chain through a cell without a model, timed as the choices time their tuning chains."""
    case = chain.Chain("light_family_99", [chain.Stage("INVx1_ASAP7_75t_R", "A", 1, 0.0),
                                           chain.Stage(cell, "A", 1, 0.0, "B=0 C=0")], 20.0)
    cases, untimed = chain.timed_cases(chain.Library(build, "tt"), [case], correction.NONE, "gate")
    assert cases == [] and len(untimed) == 2
    return untimed


def test_an_untimed_chain_through_a_pending_cell_is_printed_under_its_row(tmp_path):
    untimed = _untimed(tmp_path, "NOR3xp33_ASAP7_75t_R")
    chains = names(16, 16)
    lines = tuning.check(chains, pairs_of(chains), untimed, "tt", PENDING)
    refused = [line for line in lines if line.startswith("refused under arc-effort:liberty:NOR3xp33_ASAP7_75t_R/tt")]
    assert len(refused) == 2 and "light_family_99" in refused[0]


def test_an_untimed_chain_through_a_cell_neither_built_nor_pending_fails(tmp_path):
    untimed = _untimed(tmp_path, "NOR3xp67_ASAP7_75t_R")
    chains = names(16, 16)
    with pytest.raises(tuning.TuningError, match="2 tuning chain and input edge pairs have a stage without a model "
                                                 "that no pending row names"):
        tuning.check(chains, pairs_of(chains), untimed, "tt", PENDING)


@pytest.mark.parametrize("corner", ("tt", "ff", "ss"))
def test_the_bench_window_holds_every_pin_model_and_form(corner):
    # the window follows the bracket's high end, which must lie above every estimate that the choice tries
    import json
    from arc_effort import report
    library = chain.Library(ROOT / "build", corner, shipped=True)
    forms = json.loads((report.shipped_root() / corner / "correction.json").read_text())["forms"]
    for path in tuning.paths():
        case = chain.read_chain(path)
        for edge in chain.EDGES:
            high = chain.latest(chain.bracket(library, case, edge, extrapolate=True)["high"])[1]["path_ps"]
            for pin_model in ("gate", "bench"):
                for form, values in forms.items():
                    shift = correction.Correction(form, values["constants"])
                    estimate = chain.time_chain(library, case, edge, "estimate", extrapolate=True, correction=shift,
                                                pin_model=pin_model)
                    assert chain.latest(estimate)[1]["path_ps"] <= high, (case.name, edge, pin_model, form)


def test_the_bench_takes_its_window_from_the_high_end_and_its_states_from_the_estimate():
    from arc_effort import decks, kit
    library = chain.Library(ROOT / "build", "tt", shipped=True)
    case = chain.read_chain(ROOT / "tests" / "cases" / "chains" / "vote_r.toml")
    estimate = chain.time_chain(library, case, "rise", "estimate")
    high = chain.bracket(library, case, "rise")["high"]
    shape = library.document(case.stages[0].cell)["driver_shape"]
    header = kit.read_header(kit.header_liberty("tt"))
    task, _ = chain.bench_task(case, estimate, "rise", header, shape, decks.kit_corner("tt"), window=high)
    _, path = chain.latest(high)
    wanted = chain.bench_window(shape, case.input_slew_ps or path["stages"][0].input_slew_ps, path["path_ps"],
                                path["stages"][-1].output_slew_ps)
    assert task.params == wanted
    assert chain.latest(estimate)[1]["path_ps"] < path["path_ps"]
    plain, _ = chain.bench_task(case, estimate, "rise", header, shape, decks.kit_corner("tt"))
    assert plain.deck == task.deck and plain.params != task.params
