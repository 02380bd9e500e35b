import concurrent.futures
import copy
import math
import multiprocessing

import numpy

from . import fit, power
from .tables import ENERGY_TABLES, TABLES, fit_points, judge_arc, pin_grid, unseen_of

FITTED = ("tables", "energy", "fit_problem", "grid", "grid_problem", "unseen_points", "fit_judged", "worst_ratio",
          "worst_point", "table_unseen_worst_ratio", "energy_worst_ratio", "energy_worst_point",
          "energy_unseen_worst_ratio", "kept", "reason", "gate_heldout_worst_ratio")


def _unseen_key(slew, load):
    return round(float(slew), 4), round(float(load), 5)


# the arcs that the refit tests refit: a staged form (XOR2xp5_R A at SS, B = 0), and a split form with
# energies at their knees (INVx1_R A at TT); each case holds every side state of its pin, because the grid of
# a pin is shared by its states
REFIT_CASES = (("ss", "XOR2xp5_ASAP7_75t_R", "A"), ("tt", "INVx1_ASAP7_75t_R", "A"))


def pin_case(document, pin):
    """A copy of a built model that holds the arcs of one pin only, with every measured value for a refit."""
    arcs = [record for record in document["arcs"] if record["pin"] == pin]
    if not arcs:
        raise fit.FitError(f"{document['cell']} has no arc of pin {pin}")
    missing = [record["side"] for record in arcs if "fit_points" not in record]
    if missing:
        raise fit.FitError(f"{document['cell']} {pin}: the arcs of {', '.join(missing)} hold no measured values; "
                           f"a refit case needs a fresh model of the build")
    return {**copy.deepcopy(document), "arcs": copy.deepcopy(arcs)}


def refit(documents, workers=1, judged=True):
    """Fit, grid and judge the arcs of built models again from the values that their runs measured, without a
    run. A grid that asks for an unseen point that the build did not run fails, naming the point. Unjudged, the
    arcs get their unseen points without values and no keep decision."""
    documents = copy.deepcopy(documents)
    records = [record for document in documents for record in document["arcs"]]
    measured = [{_unseen_key(entry["slew"], entry["load"]): {**{key: entry[key]["ngspice_ps"] for key in TABLES},
                                                             **{key: entry[key]["ngspice_fj"] for key in ENERGY_TABLES}}
                 for entry in record.get("unseen_points", [])} if judged else {} for record in records]
    for record in records:
        for key in FITTED:
            record.pop(key, None)
    jobs = [(record["fit_points"], record["fit_loads"]) for record in records]
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
            fitted = list(pool.map(fit_points, *zip(*jobs)))
    else:
        fitted = [fit_points(*job) for job in jobs]
    for record, fields in zip(records, fitted):
        record.update(fields)
    for document in documents:
        pins = {}
        for record in document["arcs"]:
            pins.setdefault(record["pin"], []).append(record)
        for group in pins.values():
            fields = pin_grid(group)
            for record in group:
                record.update(fields[record["label"]])
    for record, values in zip(records, measured):
        points = unseen_of(record)
        if not judged:
            record.update(unseen_points=[{"slew": slew, "load": load} for slew, load in points], kept=None)
            continue
        missing = [point for point in points if _unseen_key(*point) not in values]
        if missing:
            raise fit.FitError(f"{record['cell']} {record['pin']} {record['side']}: the refitted grid asks for "
                               f"unseen points that the build did not run, first at slew {missing[0][0]:g} ps "
                               f"load {missing[0][1]:g} fF")
        judge_arc(record, points, [values[_unseen_key(*point)] for point in points])
    return documents


REFIT_FLOOR_PS = 0.001
REFIT_FLOOR_FJ = 0.001
PARAMETER_SHARE = 1e-3


def parameter_moves(form_name, first, second, share=PARAMETER_SHARE):
    """Parameters of one table form that moved by more than the share of their value or of their pull's scale.
    A direction that the points leave free shows here even where the table values hardly move."""
    form = fit.form_by_name(form_name)
    moved = []
    for name, one, other in zip(form.names, first, second):
        if name in form.knees:
            size = abs(math.log(other / one)) if one > 0 and other > 0 else math.inf
        else:
            size = abs(other - one) / max(abs(one), form.pulled.get(name, 0.0))
        if not size <= share:
            moved.append(name)
    return moved


def refit_problems(reference, refitted, share=1e-6):
    """Differences of a refitted model from its reference: the form of every table and its parameters, the form
    and knees of every energy table, the arcs kept, the written grids, the unseen points that the grids ask for,
    and every table value on the grid that moved by more than the share of its value (of 1 fs or 0.001 fJ for a
    value under it). Also the largest such move and its table."""
    problems = []
    name = reference.get("cell")
    if name != refitted.get("cell") or len(reference["arcs"]) != len(refitted["arcs"]):
        return [f"{name}: the refitted model holds other cells or arcs"], (math.inf, name)
    worst = (0.0, None)
    for first, second in zip(reference["arcs"], refitted["arcs"]):
        label = f"{name} {first['pin']} {first['side']}"
        if (first["pin"], first["label"]) != (second["pin"], second["label"]):
            problems.append(f"{label}: the refitted arcs are in another order")
            continue
        for key in TABLES:
            tables = [record["tables"].get(key, {}) for record in (first, second)]
            if tables[0].get("form") != tables[1].get("form"):
                problems.append(f"{label} {key}: form {tables[0].get('form')} against {tables[1].get('form')}")
            elif tables[0]:
                moved = parameter_moves(tables[0]["form"], tables[0]["values"], tables[1]["values"])
                if moved:
                    problems.append(f"{label} {key}: parameters {', '.join(moved)} moved")
        for key in ENERGY_TABLES:
            tables = [record.get("energy", {}).get(key, {}) for record in (first, second)]
            if (tables[0].get("form"), tables[0].get("knees")) != (tables[1].get("form"), tables[1].get("knees")):
                problems.append(f"{label} {key}: form {tables[0].get('form')} {tables[0].get('knees')} against "
                                f"{tables[1].get('form')} {tables[1].get('knees')}")
        if first["kept"] != second["kept"]:
            problems.append(f"{label}: kept {first['kept']} against {second['kept']}")
        if first.get("grid") != second.get("grid"):
            problems.append(f"{label}: the written grids differ")
            continue
        points = [[_unseen_key(entry["slew"], entry["load"]) for entry in record["unseen_points"]]
                  for record in (first, second)]
        if points[0] != points[1]:
            problems.append(f"{label}: {len(points[0])} unseen points against {len(points[1])}, or others")
        if not first.get("grid"):
            continue
        axes = (numpy.array(first["grid"]["slews"])[:, None], numpy.array(first["grid"]["loads"])[None, :])
        models = [fit.table_models(record) for record in (first, second)]
        energies = [power.energy_models(record) if record.get("energy") else {} for record in (first, second)]
        for pair, keys, floor in ((models, TABLES, REFIT_FLOOR_PS), (energies, ENERGY_TABLES, REFIT_FLOOR_FJ)):
            for key in keys:
                if key not in pair[0] or key not in pair[1] or \
                        (pair[0][key].form, getattr(pair[0][key], "knees", None)) != \
                        (pair[1][key].form, getattr(pair[1][key], "knees", None)):
                    continue
                values = [model[key](*axes) for model in pair]
                difference = float(numpy.max(numpy.abs(values[1] - values[0])
                                             / numpy.maximum(numpy.abs(values[0]), floor)))
                if not difference <= share:
                    problems.append(f"{label} {key}: table values differ by {difference:.3g} of their value")
                if not difference <= worst[0]:
                    worst = (difference, f"{label} {key}")
    return problems, worst
