import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import loads

FORMS = ("none", "linear", "slow_node")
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


def read_pin_model(path):
    """The pin model that the estimate takes, as the tuning chains chose it."""
    path = Path(path)
    if not path.is_file():
        raise CorrectionError(f"{path} is missing; run arc-effort correction first")
    try:
        chosen = json.loads(path.read_text())["pin_model"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CorrectionError(f"{path} holds no pin model: {error}") from None
    if chosen not in loads.PIN_MODELS:
        raise CorrectionError(f"{path}: unknown pin model {chosen!r}")
    return chosen


def choose_pair(figures, tie=TIE_PCT):
    """The pin model and form with the smallest worst absolute path error, named MODEL/FORM; a later pair must
    beat an earlier one by the tie, the pin models in their order, then the forms."""
    order = [f"{model}/{form}" for model in loads.PIN_MODELS for form in FORMS]
    if not figures:
        raise CorrectionError("no pin model and form to choose from")
    unknown = set(figures) - set(order)
    if unknown:
        raise CorrectionError(f"unknown pin model and form pairs {sorted(unknown)}")
    chosen = None
    for name in order:
        if name not in figures:
            continue
        value = figures[name].get("worst_pct") if isinstance(figures[name], dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CorrectionError(f"pair {name} lacks a finite worst_pct")
        if chosen is None or value < figures[chosen]["worst_pct"] - tie:
            chosen = name
    return chosen
