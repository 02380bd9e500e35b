import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

FORMS = ("none", "linear", "slow_node")
DRIVERS = (("INVx1", "A", None), ("NAND3xp33", "A", "B=1 C=1"), ("NOR2xp33", "B", "A=0"),
           ("MAJIxp5", "A", "B=1 C=0"), ("XOR2xp5", "A", "B=1"))
RECEIVERS = (("INVx1", "A", None), ("NAND3xp33", "C", "A=1 B=1"), ("MAJIxp5", "A", "B=0 C=1"),
             ("NOR2xp33", "A", "B=0"), ("AOI22xp5", "A1", "A2=1 B1=0 B2=0"))
FIT_POINTS = tuple((copies, wire, slew) for copies in (1, 4) for wire in (0.0, 1.8) for slew in (10.0, 40.0))
UNSEEN_POINTS = ((2, 0.6, 20.0), (3, 1.2, 28.0))
RECEIVER_LOAD_FF = 1.0
DELAY_FLOOR_PS = 2.0
TIE_PCT = 0.25


class CorrectionError(RuntimeError):
    pass


# forms

def term(form, node_slew, table_delay):
    """The shape of the extra delay of a receiver whose input node is driven by a gate, in ps per unit constant.

    linear: the node's 10-90% slew. slow_node: the node slew times its ratio to the receiver's own table delay,
    which grows where the receiver switches while its input is still on its way; the delay is held at 2 ps or
    more, because a slow input at a light load can give a delay near zero."""
    if form == "none":
        return 0.0
    if form == "linear":
        return node_slew
    if form == "slow_node":
        return node_slew ** 2 / max(table_delay, DELAY_FLOOR_PS)
    raise CorrectionError(f"unknown correction form {form!r}; the forms are {', '.join(FORMS)}")


def fit_constant(form, samples):
    """Least-squares constant of a form over two-stage samples, each with node_slew, table_ps and delta_ps."""
    if form == "none":
        return 0.0
    if not samples:
        raise CorrectionError(f"form {form}: no samples to fit")
    terms = numpy.array([term(form, sample["node_slew_ps"], sample["table_ps"]) for sample in samples])
    deltas = numpy.array([sample["delta_ps"] for sample in samples])
    if not numpy.all(numpy.isfinite(terms)) or not numpy.all(numpy.isfinite(deltas)) or not numpy.any(terms):
        raise CorrectionError(f"form {form}: the samples are not finite or give no term")
    return float(terms @ deltas / (terms @ terms))


def residuals(form, constant, samples):
    return [sample["delta_ps"] - constant * term(form, sample["node_slew_ps"], sample["table_ps"])
            for sample in samples]


def judge(form, constant, samples):
    """Root-mean-square and worst residual in ps, and the worst ratio of the corrected delay to the limit."""
    found = residuals(form, constant, samples)
    if not found:
        raise CorrectionError("no samples to judge")
    ratios = [abs(residual) / max(0.05 * abs(sample["measured_ps"]), 2.0)
              for residual, sample in zip(found, samples)]
    return {"rms_ps": float(math.sqrt(sum(value * value for value in found) / len(found))),
            "worst_ps": float(max(abs(value) for value in found)), "worst_ratio": float(max(ratios)),
            "points": len(found)}


@dataclass
class Correction:
    form: str
    constants: dict

    def __call__(self, flavour, node_slew, table_delay):
        if self.form == "none":
            return 0.0
        if flavour not in self.constants:
            raise CorrectionError(f"the {self.form} correction has no constant for flavour {flavour}")
        return self.constants[flavour] * term(self.form, node_slew, table_delay)


NONE = Correction("none", {})


def choose(figures, tie=TIE_PCT):
    """The form with the smallest worst absolute path error; a later form must beat an earlier one by the tie."""
    if not figures:
        raise CorrectionError("no form to choose from")
    chosen = None
    for form in FORMS:
        if form not in figures:
            continue
        value = figures[form].get("worst_pct") if isinstance(figures[form], dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CorrectionError(f"form {form} lacks a finite worst_pct")
        if chosen is None or value < figures[chosen]["worst_pct"] - tie:
            chosen = form
    unknown = set(figures) - set(FORMS)
    if unknown:
        raise CorrectionError(f"unknown correction forms {sorted(unknown)}")
    return chosen


# files

def path_of(build, corner):
    return Path(build) / "model" / corner / "correction.json"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CorrectionError(f"{path} is missing; run arc-effort correction first")
    try:
        document = json.loads(path.read_text())
        form = document["chosen"]
        constants = {flavour: float(value) for flavour, value in document["forms"][form]["constants"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CorrectionError(f"{path} is garbled: {error}") from None
    if form not in FORMS or not all(math.isfinite(value) for value in constants.values()):
        raise CorrectionError(f"{path}: form {form!r} or its constants are not usable")
    return Correction(form, constants)


# two-stage benches

def cell_name(base, flavour):
    return f"{base}_ASAP7_75t_{flavour}"


def points(flavour):
    """Every driver, receiver and two-stage point of a flavour, with whether the fit sees it."""
    found = []
    for driver in DRIVERS:
        for receiver in RECEIVERS:
            for kind, items in (("fit", FIT_POINTS), ("unseen", UNSEEN_POINTS)):
                for copies, wire, slew in items:
                    found.append({"flavour": flavour, "driver": driver, "receiver": receiver, "copies": copies,
                                  "wire_ff": wire, "slew_ps": slew, "kind": kind})
    return found


def two_stage_task(point, library, header, shape, corner=None):
    """The chain bench of a driver with copies of the receiver's pin and a wire, and one receiver into a capacitor."""
    from . import cells, chain, decks
    flavour = point["flavour"]
    (driver, driver_pin, driver_side), (receiver, receiver_pin, receiver_side) = point["driver"], point["receiver"]
    stages = [chain.Stage(cell_name(driver, flavour), driver_pin, point["copies"], point["wire_ff"], driver_side),
              chain.Stage(cell_name(receiver, flavour), receiver_pin, 0, RECEIVER_LOAD_FF, receiver_side)]
    states = []
    for stage in stages:
        cell = cells.cell(stage.cell)
        states.append(cell.side_state(stage.pin, stage.side) if stage.side else cell.side_states(stage.pin)[0])
    name = f"two-stage {stages[0].cell} {driver_pin} into {point['copies']} {stages[1].cell} {receiver_pin}"
    deck, last_level = decks.chain_bench(name, stages, states, header, shape, corner or decks.TT)
    measures = tuple(f"{kind}_{edge}_{number}" for kind in ("delay", "slew") for edge in ("rise", "fall")
                     for number in (1, 2)) + ("path_rise", "path_fall", "settled_end")
    from . import engine
    return engine.Task(deck, chain.bench_window(shape, point["slew_ps"], 100.0, 100.0), measures,
                       f"wire {point['wire_ff']:g} fF, slew {point['slew_ps']:g} ps"), states, last_level


def samples_of(point, states, values, library, last_level, vdd):
    """Both input edges of one two-stage run as samples: the receiver against its table at the measured node slew."""
    from . import chain
    for edge in ("rise", "fall"):
        chain.bench_result(values, edge, last_level, vdd, point["driver"][0])
    found = []
    receiver = cell_name(point["receiver"][0], point["flavour"])
    arc = [item for item in library.arcs(receiver, point["receiver"][1]) if item.state == states[1]][0]
    for edge in ("rise", "fall"):
        node_edge = edge if states[0].sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        out_edge = node_edge if states[1].sense == "positive_unate" else ("fall" if node_edge == "rise" else "rise")
        node_slew = values[f"slew_{edge}_1"] * 1e12
        measured = values[f"delay_{edge}_2"] * 1e12
        table = float(arc.tables[f"delay_{out_edge}"](node_slew, RECEIVER_LOAD_FF))
        found.append({**point, "edge": edge, "node_slew_ps": node_slew, "measured_ps": measured, "table_ps": table,
                      "delta_ps": measured - table})
    return found
