import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from arc_effort import characterise, fit

ROOT = Path(__file__).resolve().parents[1]
SEED = 2512
STEP = 1e-12
WORKERS = max(1, min(len(os.sched_getaffinity(0)), 8))

# the last bits are moved by k 1e-12 with k a whole number of up to a thousand, so that every value moves by far
# more than a host's own rounding would move it
LARGEST_K = 1000


CASES = ROOT / "tests" / "cases" / "refit"


def sample_paths():
    """The refit cases: a fixed few arcs chosen for their forms, committed; with ARC_EFFORT_REFIT=build (make
    refit), every fresh model of the build instead."""
    if os.environ.get("ARC_EFFORT_REFIT") == "build":
        paths = sorted((ROOT / "build" / "model").glob("*/*/*.json"))
        assert paths, "no fresh model; run make first"
        return paths
    paths = sorted(CASES.glob("*.json"))
    assert paths, f"no refit case under {CASES}"
    return paths


def test_the_refit_cases_are_the_chosen_arcs_with_their_forms():
    paths = sorted(CASES.glob("*.json"))
    assert sorted(path.stem for path in paths) == sorted(
        f"{corner}_{name}_{pin}" for corner, name, pin in characterise.REFIT_CASES)
    forms, knees = set(), 0
    for path in paths:
        document = json.loads(path.read_text())
        for record in document["arcs"]:
            assert record["fit_points"], f"{path.name}: {record['side']} holds no measured value"
            forms |= {table["form"] for table in record["tables"].values()}
            knees += sum(bool(energy.get("knees")) for energy in record["energy"].values())
    assert {"staged", "split"} <= forms and knees > 0, (forms, knees)


def test_a_refit_case_of_a_pin_without_arcs_or_measurements_fails():
    document = json.loads((CASES / "tt_INVx1_ASAP7_75t_R_A.json").read_text())
    with pytest.raises(fit.FitError, match="no arc of pin B"):
        characterise.pin_case(document, "B")
    del document["arcs"][0]["fit_points"]
    with pytest.raises(fit.FitError, match="hold no measured values"):
        characterise.pin_case(document, "A")


def moved(documents, seed=SEED):
    """A copy of the documents with every measured value of their arcs multiplied by 1 + k 1e-12."""
    random = numpy.random.default_rng(seed)
    documents = json.loads(json.dumps(documents))
    for document in documents:
        for record in document["arcs"]:
            for point in record["fit_points"]:
                for key in characterise.TABLES + characterise.ENERGY_TABLES:
                    point[key] *= 1 + int(random.integers(-LARGEST_K, LARGEST_K + 1)) * STEP
            # an unjudged refit holds its unseen points without values
            for entry in record["unseen_points"]:
                for key, unit in [(key, "ngspice_ps") for key in characterise.TABLES] + [
                        (key, "ngspice_fj") for key in characterise.ENERGY_TABLES]:
                    if key in entry:
                        entry[key][unit] *= 1 + int(random.integers(-LARGEST_K, LARGEST_K + 1)) * STEP
    return documents


def all_problems(references, refitted):
    problems, worst = [], (0.0, None)
    for reference, other in zip(references, refitted):
        found, largest = characterise.refit_problems(reference, other)
        problems += found
        if not largest[0] <= worst[0]:
            worst = largest
    return problems, worst


def test_the_sample_refits_the_same_with_its_last_bits_moved():
    references = [json.loads(path.read_text()) for path in sample_paths()]
    problems, worst = all_problems(references, characterise.refit(moved(references), workers=WORKERS))
    print(f"largest move of a table value: {worst[0]:.3g} of its value ({worst[1]})")
    assert problems == []


# a refit in a process whose numpy runs only its baseline loops and whose OpenBLAS runs another kernel

REFIT = """
import json, sys
import numpy, scipy.linalg, threadpoolctl
from numpy._core._multiarray_umath import __cpu_dispatch__, __cpu_features__
import arc_effort
from arc_effort import characterise
documents = [json.loads(open(path).read()) for path in sys.argv[3:]]
refitted = characterise.refit(documents, workers=int(sys.argv[1]), judged=sys.argv[2] == "judged")
print(json.dumps({"documents": refitted, "package": arc_effort.__file__,
                  "features": [name for name in __cpu_dispatch__ if __cpu_features__.get(name)],
                  "kernels": sorted({pool["architecture"] for pool in threadpoolctl.threadpool_info()
                                     if pool["internal_api"] == "openblas"})}))
"""


def kernels():
    import threadpoolctl
    return sorted({pool["architecture"] for pool in threadpoolctl.threadpool_info()
                   if pool["internal_api"] == "openblas"})


def enabled_features():
    from numpy._core._multiarray_umath import __cpu_dispatch__, __cpu_features__
    return [name for name in __cpu_dispatch__ if __cpu_features__.get(name)]


def baseline_environment(environment=None, enabled=None, own_kernels=None):
    """The child disables what this process found enabled and what this process was told to disable, because
    a feature disabled here reads as absent and would come back in the child."""
    environment = dict(os.environ if environment is None else environment)
    enabled = enabled_features() if enabled is None else enabled
    own_kernels = kernels() if own_kernels is None else own_kernels
    told = environment.get("NPY_DISABLE_CPU_FEATURES", "").replace(",", " ").split()
    names = list(dict.fromkeys(told + list(enabled)))
    core = "Nehalem" if "Prescott" in own_kernels or "Katmai" in own_kernels else "Prescott"
    return {**environment, "NPY_DISABLE_CPU_FEATURES": " ".join(names), "OPENBLAS_CORETYPE": core}


def test_the_child_disables_what_the_parent_was_told_to_disable():
    found = baseline_environment({"NPY_DISABLE_CPU_FEATURES": "X86_V3 X86_V4", "OPENBLAS_CORETYPE": "Prescott"},
                                 enabled=["SSE41", "SSE42"], own_kernels=["Prescott"])
    assert found["NPY_DISABLE_CPU_FEATURES"].split() == ["X86_V3", "X86_V4", "SSE41", "SSE42"]
    assert found["OPENBLAS_CORETYPE"] == "Nehalem"
    found = baseline_environment({"NPY_DISABLE_CPU_FEATURES": "AVX512F,X86_V3"}, enabled=["X86_V3"],
                                 own_kernels=["Haswell"])
    assert found["NPY_DISABLE_CPU_FEATURES"].split() == ["AVX512F", "X86_V3"]
    assert found["OPENBLAS_CORETYPE"] == "Prescott"
    assert baseline_environment({}, enabled=[], own_kernels=["Haswell"])["NPY_DISABLE_CPU_FEATURES"] == ""


def run_refit(paths, environment, project=ROOT, judged=True, timeout=1800):
    # the process starts in the project whose package it must import, because python -c puts the working
    # folder ahead of every other on the path, an editable install included
    environment = {**environment, "PYTHONPATH": str(project)}
    arguments = [str(WORKERS), "judged" if judged else "unjudged", *map(str, paths)]
    done = subprocess.run([sys.executable, "-c", REFIT, *arguments], capture_output=True,
                          text=True, env=environment, cwd=project, timeout=timeout)
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout)
    assert Path(found["package"]).resolve().parent == (Path(project) / "arc_effort").resolve()
    return found


def test_the_sample_refits_the_same_on_baseline_loops_and_another_kernel():
    paths = sample_paths()
    references = [json.loads(path.read_text()) for path in paths]
    found = run_refit(paths, baseline_environment())
    assert found["features"] == []
    assert found["kernels"] and set(found["kernels"]).isdisjoint(kernels())
    problems, worst = all_problems(references, found["documents"])
    print(f"kernels {kernels()} against {found['kernels']}; largest move of a table value: {worst[0]:.3g} of "
          f"its value ({worst[1]})")
    assert problems == []


# the planted case: a pair of terms that cancel, so the points leave a direction free

@pytest.fixture(scope="module")
def cancelling(tmp_path_factory):
    """A copy of the package with the cancelling pair planted, and its refit of XOR2xp5_L A (B = 0) of the sample."""
    folder = tmp_path_factory.mktemp("cancelling")
    copy = folder / "project"
    shutil.copytree(ROOT / "arc_effort", copy / "arc_effort")
    patch = ROOT / "tests" / "faults" / "cancelling_pair.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    # XOR2xp5_L A with B = 0 at FF, of the sample, is the arc whose terms cancel; an unjudged refit needs no
    # other state of the pin
    source = ROOT / "build" / "model" / "ff" / "L" / "XOR2xp5_ASAP7_75t_L.json"
    assert source.is_file(), "the case needs XOR2xp5_ASAP7_75t_L of the sample; run make sample first"
    case = characterise.pin_case(json.loads(source.read_text()), "A")
    case["arcs"] = [record for record in case["arcs"] if record["side"] == "B=0"]
    assert case["arcs"], "XOR2xp5_ASAP7_75t_L has no arc of A with B = 0"
    paths = [folder / "XOR2xp5_ASAP7_75t_L_A_B0.json"]
    paths[0].write_text(json.dumps(case))
    # the patched fit moves the grids away from the points that the build ran, so no refit of it is judged
    plain = run_refit(paths, dict(os.environ), project=copy, judged=False)["documents"]
    return folder, copy, plain


def test_a_form_pair_that_cancels_fails_the_moved_refit(cancelling):
    folder, copy, plain = cancelling
    shifted = folder / "moved"
    shifted.mkdir()
    for document in moved(plain):
        (shifted / f"{document['cell']}.json").write_text(json.dumps(document))
    refitted = run_refit(sorted(shifted.glob("*.json")), dict(os.environ), project=copy, judged=False)["documents"]
    problems, worst = all_problems(plain, refitted)
    assert problems, f"the cancelling pair moved no table by more than {worst[0]:.3g} of its value"


def test_a_form_pair_that_cancels_fails_the_baseline_refit(cancelling):
    folder, copy, plain = cancelling
    written = folder / "plain"
    written.mkdir(exist_ok=True)
    for document in plain:
        (written / f"{document['cell']}.json").write_text(json.dumps(document))
    found = run_refit(sorted(written.glob("*.json")), baseline_environment(), project=copy, judged=False)
    problems, worst = all_problems(plain, found["documents"])
    assert problems, f"the cancelling pair moved no table by more than {worst[0]:.3g} of its value"


# the comparison itself

def _document(values=(3.0, 4.0, 0.1, 0.02, 0.3), form="saturating", kept=True, grid=None, points=None):
    table = {"form": form, "values": list(values), "worst_fit_ratio": 0.1}
    record = {"pin": "A", "label": "none", "side": "-", "kept": kept,
              "grid": grid or {"slews": [5.0, 40.0, 320.0], "loads": [0.2, 1.5, 12.0]},
              "tables": {key: dict(table) for key in characterise.TABLES},
              "unseen_points": [{"slew": slew, "load": load} for slew, load in (points or [(22.5, 0.85)])]}
    return {"cell": "INVx1_ASAP7_75t_R", "arcs": [record]}


def test_refit_problems_take_a_move_just_under_the_share_and_find_one_just_past():
    reference = _document()
    assert characterise.refit_problems(reference, _document())[0] == []
    assert characterise.refit_problems(reference, _document(values=(3.0 * (1 + 0.9e-6), 4.0, 0.1, 0.02, 0.3)))[0] == []
    found, worst = characterise.refit_problems(reference, _document(values=(3.0 * (1 + 1.1e-5), 4.0, 0.1, 0.02, 0.3)))
    assert len(found) == 4 and worst[0] > 1e-6


def test_a_parameter_without_effect_that_moves_is_found():
    # with c at zero the knee m changes no value, so only the parameters show the free direction
    reference = _document(values=(3.0, 4.0, 0.1, 0.0, 0.3))
    assert characterise.refit_problems(reference, _document(values=(3.0, 4.0, 0.1, 0.0, 0.3009)))[0] == []
    found = characterise.refit_problems(reference, _document(values=(3.0, 4.0, 0.1, 0.0, 0.3011)))[0]
    assert found and all("parameters m moved" in problem for problem in found)


@pytest.mark.parametrize("name, centre, inside, outside", [("k", 0.1, 0.1009, 0.1011), ("k", 1e-5, 9e-4, 1.1e-3),
                                                           ("h", 100.0, 100.099, 100.101), ("a", 3.0, 3.0029,
                                                                                           3.0031)])
def test_parameter_moves_just_inside_and_just_past_the_share(name, centre, inside, outside):
    form = characterise.fit.DampedForm()
    values = dict(zip(form.names, (3.0, 4.0, 0.1, 0.02, 0.3, 0.5, 100.0)), **{name: centre})
    for moved, found in ((inside, []), (outside, [name])):
        other = dict(values, **{name: moved})
        assert characterise.parameter_moves("damped", list(values.values()), list(other.values())) == found


def test_refit_problems_name_a_form_a_kept_arc_a_grid_and_the_unseen_points():
    reference = _document()
    assert characterise.refit_problems(reference, _document(form="damped", values=(3, 4, 0.1, 0.02, 0.3, 0, 100)))[0]
    assert characterise.refit_problems(reference, _document(kept=False))[0]
    assert characterise.refit_problems(reference, _document(grid={"slews": [5.0, 40.0, 320.0],
                                                                  "loads": [0.2, 1.51, 12.0]}))[0]
    assert characterise.refit_problems(reference, _document(points=[(22.5, 0.85), (180.0, 6.75)]))[0]


def test_refit_problems_report_the_largest_move_in_both_orders():
    reference = {"cell": "INVx1_ASAP7_75t_R", "arcs": _document()["arcs"] * 2}
    small = _document(values=(3.0 * (1 + 2e-6), 4.0, 0.1, 0.02, 0.3))["arcs"][0]
    large = _document(values=(3.0 * (1 + 9e-6), 4.0, 0.1, 0.02, 0.3))["arcs"][0]
    largest = characterise.refit_problems(_document(), {"cell": "INVx1_ASAP7_75t_R", "arcs": [large]})[1][0]
    assert largest > 3 * characterise.refit_problems(_document(), {"cell": "INVx1_ASAP7_75t_R",
                                                                   "arcs": [small]})[1][0]
    for arcs in ([small, large], [large, small]):
        _, worst = characterise.refit_problems(reference, {"cell": "INVx1_ASAP7_75t_R", "arcs": arcs})
        assert worst[0] == largest


def test_refit_problems_fail_on_other_arcs_and_garbled_tables():
    reference = _document()
    assert characterise.refit_problems(reference, {"cell": "INVx1_ASAP7_75t_R", "arcs": []})[0]
    garbled = _document(values=(float("nan"), 4.0, 0.1, 0.02, 0.3))
    assert characterise.refit_problems(reference, garbled)[0]
    with pytest.raises(KeyError):
        characterise.refit_problems(reference, {"cell": "INVx1_ASAP7_75t_R", "arcs": [{"pin": "A"}]})


def test_a_refit_of_a_garbled_fit_point_fails():
    document = json.loads(sample_paths()[0].read_text())
    document["arcs"][0]["fit_points"][3]["delay_rise"] = "garbled"
    with pytest.raises(ValueError):
        characterise.refit([document])


def test_a_refit_whose_grid_asks_for_an_unrun_point_fails():
    document = json.loads((CASES / "tt_INVx1_ASAP7_75t_R_A.json").read_text())
    for record in document["arcs"]:
        record["unseen_points"] = record["unseen_points"][1:]
    with pytest.raises(characterise.fit.FitError, match="did not run"):
        characterise.refit([document])
