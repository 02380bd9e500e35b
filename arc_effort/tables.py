import numpy

from . import fit, measure, power

QUANTITIES = ("delay", "slew")
TABLES = tuple(f"{quantity}_{edge}" for quantity in QUANTITIES for edge in measure.EDGES)
ENERGY_TABLES = tuple(f"energy_{edge}" for edge in measure.EDGES)
# both limits take 5% of the value, with floors of 2 ps and 0.05 fJ
ENERGY_SCALE = fit.LIMIT_PS / power.ENERGY_FLOOR_FJ
if fit.LIMIT_PERCENT != power.ENERGY_PERCENT:
    raise ImportError("the energy tables are scaled into delay units, which needs one percent for both limits")


# measured values of one run

def state_leakage(leakage, state):
    """Leakage in nW that the cell's own supply delivers at a side state, with its pin low and with it high."""
    levels = dict(state.levels)
    out = []
    for level in (0, 1):
        vector = {**levels, state.pin: level}
        matches = [value["supply_nw"] for key, value in leakage.items() if dict(key) == vector]
        if len(matches) != 1:
            raise power.PowerError(f"no leakage of the vector {vector}")
        out.append(matches[0])
    return tuple(out)


def point_energies(result, point, state, leakage, shape, header, corner, title):
    """Energies of both output edges of one table run."""
    slew, load = point
    values = {f"{name}_{edge}": getattr(result[edge], attribute) for edge in measure.EDGES
              for name, attribute in (("delay", "delay"), ("supply_charge", "supply_charge"))}
    return power.arc_energies(values, slew, load, state.sense, state_leakage(leakage, state), shape, header,
                              corner, title)


def table_values(result):
    return {f"{quantity}_{edge}": getattr(result[edge], quantity) for quantity in QUANTITIES for edge in measure.EDGES}


# table and energy fits

def fit_arc(grid, results, fit_loads, energies):
    points = [{"slew": slew, "load": load, **table_values(result),
               **{f"supply_charge_{edge}": result[edge].supply_charge for edge in measure.EDGES}, **energy}
              for (slew, load), result, energy in zip(grid, results, energies)]
    return fit_points(points, fit_loads)


def fit_points(points, fit_loads, forms=fit.FORMS):
    """The table form of every table of an arc, fitted on its measured points."""
    record = {"fit_loads": fit_loads, "tables": {}, "energy": {}, "fit_problem": None, "fit_points": points}
    slews = numpy.array([point["slew"] for point in points])
    loads = numpy.array([point["load"] for point in points])
    try:
        for key in TABLES:
            chosen = fit.table_fit(slews, loads, numpy.array([point[key] for point in points]), forms)
            record["tables"][key] = {"form": chosen.form, "values": chosen.values,
                                     "worst_fit_ratio": chosen.worst_fit_ratio}
        for key in ENERGY_TABLES:
            chosen = power.energy_fit(slews, loads, numpy.array([point[key] for point in points]))
            record["energy"][key] = {"form": chosen.form, "knees": chosen.knees, "values": chosen.values,
                                     "worst_fit_ratio": chosen.worst_fit_ratio}
    except (fit.FitError, power.PowerError) as error:
        record["fit_problem"] = str(error)
    return record


# written grid of a pin

def pin_grid(records):
    """The written grid of a pin, and each side state's problem with it."""
    out = {record["label"]: {"grid": None, "grid_problem": None} for record in records}
    failed = [record["label"] for record in records if record["fit_problem"]]
    if failed:
        for record in records:
            out[record["label"]]["grid_problem"] = record["fit_problem"] or f"side state {failed[0]} has no fit"
        return out
    states = [fit.table_models(record) for record in records]
    # the energy tables join the interpolation check in units where their limit is that of a delay
    energies = [{key: fit.Scaled(model, ENERGY_SCALE) for key, model in power.energy_models(record).items()}
                for record in records]
    try:
        slews, loads = fit.pin_grid([{**state, **energy} for state, energy in zip(states, energies)],
                                    records[0]["fit_loads"][0], records[0]["fit_loads"][-1],
                                    slews=records[0]["fit_slews"])
    except fit.FitError as error:
        for record in records:
            out[record["label"]]["grid_problem"] = str(error)
        return out
    axes = (numpy.array(slews)[:, None], numpy.array(loads)[None, :])
    shared = []
    if len(records) > 1:
        # the slowest state's slew can step down with load where a faster-switching state takes over
        for key, model in fit.slowest_models(records).items():
            problem = fit.check_table(model(*axes), rising=key.startswith("delay"),
                                      positive=key.startswith("slew"))
            if problem:
                shared.append(f"slowest {key}: {problem}")
    for record, models in zip(records, states):
        problems = list(shared)
        for key, model in models.items():
            problem = fit.check_table(model(*axes), positive=key.startswith("slew"))
            if problem:
                problems.append(f"{key}: {problem}")
        out[record["label"]] = {"grid": {"slews": slews, "loads": loads}, "grid_problem": "; ".join(problems) or None}
    return out


def unseen_of(record):
    """The unseen points that the written grid of an arc asks for, none without a grid."""
    if record.get("grid") is None:
        return []
    return fit.unseen_points(record["fit_slews"], record["fit_loads"], record["grid"]["slews"],
                             record["grid"]["loads"])


# judging

def ring_check(record, tau):
    if "ring" not in record or not record.get("tables"):
        return
    models = fit.table_models(record)
    delay_tables = {edge: models[f"delay_{edge}"] for edge in measure.EDGES}
    capacitance = sum(record["capacitance_ff"].values()) / 2
    record["ring"].update(measure.ring_p(record["ring"], record["gate"], tau, delay_tables, capacitance))
    record["ring"]["p_fitted"] = (record["gate"]["rise"]["p"] + record["gate"]["fall"]["p"]) / 2


def judge_arc(record, points, measured):
    """Keep an arc only if its tables hold at every fit point and at every unseen point (``measured`` holds the
    values of each table at each of ``points``) and its gate-load model holds at the fanouts that its fit left out."""
    record["unseen_points"] = []
    ratios, labels, energy_ratios, energy_labels = [], [], [], []
    if record["grid"] is not None:
        models = fit.table_models(record)
        energy = power.energy_models(record)
        for kind, items in (("fit", [((point["slew"], point["load"]), point) for point in record["fit_points"]]),
                            ("unseen", list(zip(points, measured)))):
            for (slew, load), values in items:
                entry = {"slew": slew, "load": load, "kind": kind}
                for group, judge, unit, found, names in ((models, fit.ratio, "ps", ratios, labels),
                                                         (energy, power.energy_ratio, "fj", energy_ratios,
                                                          energy_labels)):
                    for key, model in group.items():
                        predicted = float(model(slew, load))
                        share = float(judge(predicted, values[key]))
                        entry[key] = {f"ngspice_{unit}": values[key], f"model_{unit}": predicted, "ratio": share}
                        found.append(share)
                        names.append(f"{key} {kind} slew {slew:g} ps load {load:g} fF")
                if kind == "unseen":
                    record["unseen_points"].append(entry)
                else:
                    entry.pop("kind")
        record["fit_judged"] = True
    held = [entry["ratio"] for edge in measure.EDGES for entry in record["gate"][edge]["held_out"]]
    held_labels = [f"gate-load {edge} h={entry['h']}" for edge in measure.EDGES
                   for entry in record["gate"][edge]["held_out"]]
    record["gate_heldout_worst_ratio"] = fit.worst(held, held_labels)[0]
    reasons = []
    if record["grid"] is None or record["grid_problem"]:
        reasons.append(record["grid_problem"] or "no grid")
        record["worst_ratio"], record["worst_point"] = float("nan"), "-"
    else:
        record["worst_ratio"], record["worst_point"] = fit.worst(ratios, labels)
        unseen_ratios = [entry[key]["ratio"] for entry in record["unseen_points"] for key in record["tables"]]
        record["table_unseen_worst_ratio"] = max(unseen_ratios)
        if record["worst_ratio"] > 1.0:
            reasons.append(f"table model misses by ratio {record['worst_ratio']:.2f} at {record['worst_point']}")
        record["energy_worst_ratio"], record["energy_worst_point"] = fit.worst(energy_ratios, energy_labels)
        record["energy_unseen_worst_ratio"] = max(entry[key]["ratio"] for entry in record["unseen_points"]
                                                  for key in record["energy"])
        if record["energy_worst_ratio"] > 1.0:
            reasons.append(f"energy model misses by ratio {record['energy_worst_ratio']:.2f} at "
                           f"{record['energy_worst_point']}")
    if record["gate_heldout_worst_ratio"] > 1.0:
        reasons.append(f"gate-load model misses by ratio {record['gate_heldout_worst_ratio']:.2f} at held-out h")
    record["kept"] = not reasons
    record["reason"] = "; ".join(reasons) or None
