import json
import math
from pathlib import Path

from scipy import optimize

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
# the calculator's pin models: the load of one copy of a pin for the stage delay and for the slew handed on
PIN_MODELS = {"gate": ("effective", "slew"), "bench": ("bench_delay", "bench_slew")}
# a fitted load lies within these factors of the pin's charge over swing
SEARCH_FACTORS = (0.2, 3.0)
DIGITS = 5


class LoadsError(RuntimeError):
    pass


def driver_samples(point, values, driver_arc, receiver_cell, receiver_pin, receiver_state):
    """Both input edges of one two-stage run as driver samples: the receiver's pin and side state, the driver's
    input slew, the copies and wire on its output, its measured delay and node slew, and its own tables."""
    found = []
    for edge in EDGES:
        out_edge = edge if driver_arc.state.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        measured = {}
        for quantity in QUANTITIES:
            key = f"{quantity}_{edge}_1"
            value = values.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
                raise LoadsError(f"two-stage {driver_arc.cell} {driver_arc.pin} into {point['copies']} "
                                 f"{receiver_cell} {receiver_pin}, {edge} input: {key} is {value!r}")
            measured[quantity] = value * 1e12
        found.append({"cell": receiver_cell, "pin": receiver_pin, "state": receiver_state, "edge": out_edge,
                      "kind": point["kind"],
                      "copies": point["copies"], "wire_ff": point["wire_ff"], "slew_ps": point["slew_ps"],
                      "delay_ps": measured["delay"], "slew_out_ps": measured["slew"],
                      "driver": f"{driver_arc.cell} {driver_arc.pin} {driver_arc.state.text}",
                      "tables": {quantity: driver_arc.tables[f"{quantity}_{out_edge}"] for quantity in QUANTITIES}})
    return found


def _measured(sample, quantity):
    return sample["delay_ps"] if quantity == "delay" else sample["slew_out_ps"]


def predicted(sample, quantity, load):
    """The driver's table at the sample's input slew and its copies of a pin of the given load plus the wire."""
    return float(sample["tables"][quantity](sample["slew_ps"], sample["copies"] * load + sample["wire_ff"]))


def _cost(samples, quantity, load):
    return sum((predicted(sample, quantity, load) / _measured(sample, quantity) - 1) ** 2 for sample in samples)


def fit_load(samples, quantity, charge):
    """The load of one copy that brings the driver's table closest to ngspice, in relative least squares, over
    the samples of one pin and edge; a load at either end of the search fails."""
    if not samples:
        raise LoadsError(f"no two-stage sample to fit a {quantity} load")
    if not charge > 0:
        raise LoadsError(f"charge over swing {charge!r} fF is not positive")
    low, high = (factor * charge for factor in SEARCH_FACTORS)
    found = optimize.minimize_scalar(lambda load: _cost(samples, quantity, load), bounds=(low, high),
                                     method="bounded", options={"xatol": 1e-7})
    if not found.success or not math.isfinite(found.x):
        raise LoadsError(f"the {quantity} load search failed: {found.message}")
    if found.x < low * 1.001 or found.x > high * 0.999:
        raise LoadsError(f"the {quantity} load {found.x:.4g} fF lies at an end of the search, {low:.4g} to "
                         f"{high:.4g} fF")
    return round(float(found.x), DIGITS)


def judge(samples, quantity, load):
    """Root mean square and worst signed error of the driver's table at the fitted load, percent."""
    errors = [100 * (predicted(sample, quantity, load) / _measured(sample, quantity) - 1) for sample in samples]
    if not errors:
        raise LoadsError("no sample to judge")
    worst = max(errors, key=lambda value: (abs(value), value))
    return {"rms_pct": float(math.sqrt(sum(value * value for value in errors) / len(errors))),
            "worst_pct": float(worst), "points": len(errors)}


def fit_pins(samples, charges):
    """Delay and slew load of every pin, side state and edge from the fit samples, judged on the unseen ones;
    charges maps each cell, pin and side-state label to the charge over swing of that state's arc."""
    grouped = {}
    for sample in samples:
        grouped.setdefault((sample["cell"], sample["pin"], sample["state"], sample["edge"]), []).append(sample)
    pins = {}
    for (cell, pin, state, edge), items in sorted(grouped.items()):
        fitted = [item for item in items if item["kind"] == "fit"]
        unseen = [item for item in items if item["kind"] == "unseen"]
        if (cell, pin, state) not in charges:
            raise LoadsError(f"{cell} {pin} ({state}): no charge over swing")
        entry = {"fit_points": len(fitted), "unseen_points": len(unseen)}
        for quantity in QUANTITIES:
            try:
                load = fit_load(fitted, quantity, charges[(cell, pin, state)][edge])
            except LoadsError as error:
                raise LoadsError(f"{cell} {pin} ({state}) {edge}: {error}") from None
            entry[f"{quantity}_ff"] = load
            entry[f"{quantity}_fit"] = judge(fitted, quantity, load)
            if unseen:
                entry[f"{quantity}_unseen"] = judge(unseen, quantity, load)
        pins.setdefault(cell, {}).setdefault(pin, {}).setdefault(state, {})[edge] = entry
    for (cell, pin, state) in charges:
        for edge in EDGES:
            if edge not in pins.get(cell, {}).get(pin, {}).get(state, {}):
                raise LoadsError(f"{cell} {pin} ({state}) {edge}: no two-stage sample")
    return pins


def worst_unseen(pins):
    """The worst signed error at the unseen points of each quantity over every pin, state and edge, with where
    it lies."""
    found = {}
    for cell, cell_pins in pins.items():
        for pin, states in cell_pins.items():
            for state, edges in states.items():
                for edge, entry in edges.items():
                    for quantity in QUANTITIES:
                        judged = entry.get(f"{quantity}_unseen")
                        if judged is None:
                            continue
                        value = judged["worst_pct"]
                        best = found.get(quantity)
                        if best is None or (abs(value), value) > (abs(best["worst_pct"]), best["worst_pct"]):
                            found[quantity] = {"worst_pct": value, "cell": cell, "pin": pin, "state": state,
                                               "edge": edge}
    missing = [quantity for quantity in QUANTITIES if quantity not in found]
    if missing:
        raise LoadsError(f"no pin has an unseen point that judges its {' or '.join(missing)} load")
    return found


# files

def path_of(build, corner):
    return Path(build) / "model" / corner / "loads.json"


def write(path, corner, pins, runs):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "two_stage_runs": runs, "pins": pins}, indent=1) + "\n")
    return path


def read(path):
    """Delay and slew load of every pin, side-state label and edge, fF."""
    path = Path(path)
    if not path.is_file():
        raise LoadsError(f"{path} is missing; run arc-effort correction first")
    try:
        pins = json.loads(path.read_text())["pins"]
        found = {(cell, pin, state, edge): {quantity: float(values[f"{quantity}_ff"]) for quantity in QUANTITIES}
                 for cell, cell_pins in pins.items() for pin, states in cell_pins.items()
                 for state, edges in states.items() for edge, values in edges.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise LoadsError(f"{path} is garbled: {error}") from None
    if any(edge not in EDGES or not all(math.isfinite(value) and value > 0 for value in values.values())
           for (_, _, _, edge), values in found.items()):
        raise LoadsError(f"{path}: an edge or a load is not usable")
    return found


def pin_model(name):
    if name not in PIN_MODELS:
        raise LoadsError(f"unknown pin model {name!r}; the models are {', '.join(PIN_MODELS)}")
    return PIN_MODELS[name]

