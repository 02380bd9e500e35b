import math
from dataclasses import dataclass

import numpy
from scipy import optimize

LIMIT_PERCENT = 5.0
LIMIT_PS = 2.0
FIT_FANOUTS = (1, 2, 6, 8)
HELD_OUT_FANOUTS = (3, 4, 5, 7)
STARTS = 6
SEED = 7


class FitError(RuntimeError):
    pass


def ratio(model, measured, percent=LIMIT_PERCENT, floor=LIMIT_PS):
    """Error as a share of the limit: |model - measured| / max(percent of measured, floor)."""
    model = numpy.asarray(model, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    if not numpy.all(numpy.isfinite(model)) or not numpy.all(numpy.isfinite(measured)):
        raise FitError("a model or measured value is not finite")
    return numpy.abs(model - measured) / numpy.maximum(percent / 100 * numpy.abs(measured), floor)


def worst(ratios, labels):
    """Largest ratio and its label; ties keep the first."""
    ratios = list(ratios)
    if not ratios or len(ratios) != len(labels):
        raise FitError("no ratios to judge")
    index = max(range(len(ratios)), key=lambda position: (ratios[position], -position))
    return float(ratios[index]), labels[index]


# gate-load logical effort

@dataclass
class Line:
    intercept: float
    slope: float
    residuals: list

    def __call__(self, h):
        return self.intercept + self.slope * numpy.asarray(h, dtype=float)


def line(fanouts, delays):
    fanouts = numpy.asarray(fanouts, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if len(fanouts) < 2 or len(set(fanouts)) < 2:
        raise FitError("a line needs two distinct fanouts")
    slope, intercept = numpy.polyfit(fanouts, delays, 1)
    residuals = delays - (intercept + slope * fanouts)
    return Line(float(intercept), float(slope), [float(value) for value in residuals])


def tau_from_inverter(rise, fall):
    """tau as the mean of the INVx1 rise and fall slopes, so the inverter's g averages 1."""
    tau = (rise.slope + fall.slope) / 2
    if not tau > 0:
        raise FitError(f"inverter slopes give tau = {tau:.4g} ps, not positive")
    return tau


@dataclass
class Effort:
    g: float
    p: float
    tau: float
    line: Line

    def delay(self, h):
        return self.tau * (self.g * numpy.asarray(h, dtype=float) + self.p)


def effort(fit_line, tau):
    return Effort(g=fit_line.slope / tau, p=fit_line.intercept / tau, tau=tau, line=fit_line)


# table form

def _saturating(slew, base, k, e, m):
    return base + k * slew + e * slew * base / (base + m * slew)


class Form:
    """d = D + k s + e s D / (D + m s) with D = a + b C, and variants."""
    name = "saturating"
    names = ("a", "b", "k", "e", "m")

    def evaluate(self, values, slew, load):
        a, b, k, e, m = values
        return _saturating(slew, a + b * load, k, e, m)

    def starts(self, slew, load, measured, random):
        order = numpy.argsort(slew)
        fast = order[: max(2, len(order) // 4)]
        b, a = numpy.polyfit(load[fast], measured[fast], 1)
        a, b = max(a, 0.5), max(b, 1.0)
        guesses = [numpy.array([a, b, 0.05, 0.2, 0.5])]
        for _ in range(STARTS - 1):
            guesses.append(numpy.array([a, b, 0.05, 0.2, 0.5]) * numpy.exp(random.normal(0, 0.8, 5)))
        return guesses


class SplitForm(Form):
    """Two slew segments that join with equal value and slope at s0: above s0 a quadratic in s - s0 is added."""
    name = "split"
    names = ("a", "b", "k", "e", "m", "q", "r", "s0")

    def evaluate(self, values, slew, load):
        a, b, k, e, m, q, r, s0 = values
        base = a + b * load
        above = numpy.maximum(numpy.asarray(slew, dtype=float) - s0, 0.0)
        return _saturating(slew, base, k, e, m) - q * above ** 2 / (above + r * base + 1e-9)

    def starts(self, slew, load, measured, random):
        guesses = []
        for guess in super().starts(slew, load, measured, random):
            for split in (40.0, 80.0):
                guesses.append(numpy.concatenate([guess, [0.05, 1.0, split]]))
        return guesses


FORMS = (Form(), SplitForm())


@dataclass
class TableFit:
    form: str
    values: list
    worst_fit_ratio: float
    worst_fit_point: tuple

    def __call__(self, slew, load):
        return form_by_name(self.form).evaluate(numpy.asarray(self.values), numpy.asarray(slew, dtype=float),
                                                numpy.asarray(load, dtype=float))


def form_by_name(name):
    for form in FORMS:
        if form.name == name:
            return form
    raise FitError(f"unknown table form {name!r}")


def _fit_form(form, slew, load, measured):
    random = numpy.random.default_rng(SEED)
    scale = numpy.maximum(LIMIT_PERCENT / 100 * measured, LIMIT_PS)

    def residual(values):
        return (form.evaluate(values, slew, load) - measured) / scale

    best = None
    for guess in form.starts(slew, load, measured, random):
        upper = numpy.full(len(guess), numpy.inf)
        if form.name == "split":
            upper[-1] = max(slew)
            guess[-1] = min(guess[-1], 0.9 * max(slew))
        lower = numpy.full(len(guess), 1e-9)
        try:
            result = optimize.least_squares(residual, numpy.clip(guess, lower * 2, None), bounds=(lower, upper),
                                            max_nfev=4000, x_scale="jac")
        except ValueError:
            continue
        if not result.success:
            continue
        if best is None or result.cost < best.cost:
            best = result
    if best is None:
        raise FitError(f"form {form.name}: no start converged")
    return best


def table_fit(slew, load, measured, forms=FORMS):
    """Fit every form, keep the one with the smallest worst ratio at the fit points."""
    slew = numpy.asarray(slew, dtype=float)
    load = numpy.asarray(load, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    if len(measured) < 8:
        raise FitError(f"{len(measured)} points are too few for a table fit")
    chosen = None
    for form in forms:
        try:
            result = _fit_form(form, slew, load, measured)
        except FitError:
            continue
        ratios = ratio(form.evaluate(result.x, slew, load), measured)
        index = int(numpy.argmax(ratios))
        candidate = TableFit(form.name, [float(value) for value in result.x], float(ratios[index]),
                             (float(slew[index]), float(load[index])))
        if chosen is None or candidate.worst_fit_ratio < chosen.worst_fit_ratio - 1e-9:
            chosen = candidate
    if chosen is None:
        raise FitError("no table form converged")
    return chosen


# written grid

GRID_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0)
INTERPOLATION_SHARE = 0.25
MAX_AXIS_POINTS = 16


def bilinear(index_1, index_2, values, x, y):
    """Liberty table lookup as OpenSTA does it: linear in each axis, from the enclosing cell."""
    index_1 = numpy.asarray(index_1, dtype=float)
    index_2 = numpy.asarray(index_2, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise FitError(f"table is {values.shape}, indices are {len(index_1)} by {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2 or numpy.any(numpy.diff(index_1) <= 0) \
            or numpy.any(numpy.diff(index_2) <= 0):
        raise FitError("table indices must rise and hold two points or more")
    i = int(numpy.clip(numpy.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(numpy.clip(numpy.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _interpolation_misses(models, slews, loads):
    """Intervals whose midpoints the bilinear table misses by more than its share of the limit."""
    slew_misses, load_misses = set(), set()
    for model in models:
        table = model(slews[:, None], loads[None, :])
        for i in range(len(slews) - 1):
            for j in range(len(loads) - 1):
                for u, v in ((0.5, 0.0), (0.0, 0.5), (0.5, 0.5), (0.5, 1.0), (1.0, 0.5)):
                    x = slews[i] + u * (slews[i + 1] - slews[i])
                    y = loads[j] + v * (loads[j + 1] - loads[j])
                    exact = float(model(x, y))
                    share = float(ratio(bilinear(slews, loads, table, x, y), exact))
                    if share > INTERPOLATION_SHARE:
                        if u == 0.5:
                            slew_misses.add(i)
                        if v == 0.5:
                            load_misses.add(j)
    return slew_misses, load_misses


def written_grid(models, load_low, load_high, slews=GRID_SLEWS, load_points=6):
    """Slew and load axes on which every model, read back bilinearly, stays within a quarter of the limit."""
    slews = numpy.array(slews, dtype=float)
    loads = numpy.geomspace(load_low, load_high, load_points)
    for _ in range(2 * MAX_AXIS_POINTS):
        slew_misses, load_misses = _interpolation_misses(models, slews, loads)
        if not slew_misses and not load_misses:
            return [round(float(value), 4) for value in slews], [round(float(value), 5) for value in loads]
        if slew_misses:
            slews = numpy.sort(numpy.concatenate([slews, [math.sqrt(slews[i] * slews[i + 1]) for i in slew_misses]]))
        if load_misses:
            loads = numpy.sort(numpy.concatenate([loads, [math.sqrt(loads[j] * loads[j + 1]) for j in load_misses]]))
        if len(slews) > MAX_AXIS_POINTS or len(loads) > MAX_AXIS_POINTS:
            break
    raise FitError(f"no grid of up to {MAX_AXIS_POINTS} points a side holds the interpolation within "
                   f"{INTERPOLATION_SHARE} of the limit")


def check_table(values):
    """A written table must be finite, positive and rising with load."""
    values = numpy.asarray(values, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        return "table holds a value that is not finite"
    if numpy.any(values <= 0):
        return "table holds a value that is not positive"
    if numpy.any(numpy.diff(values, axis=1) <= 0):
        return "table does not rise with load"
    return None


def unseen_points(fit_slews, fit_loads, slews, loads):
    """Points no fit used: between fit slews and loads, and the centres of the end intervals of the written grid."""
    def middle(values, index):
        return math.sqrt(values[index] * values[index + 1])

    def centre(values, index):
        return (values[index] + values[index + 1]) / 2

    fit_load_mids = [middle(fit_loads, j) for j in range(len(fit_loads) - 1)]
    chosen = []
    for i in range(len(fit_slews) - 1):
        chosen.append((middle(fit_slews, i), fit_load_mids[i % len(fit_load_mids)]))
    slew_ends = (centre(slews, 0), centre(slews, len(slews) - 2))
    load_ends = (centre(loads, 0), centre(loads, len(loads) - 2))
    for x in slew_ends:
        for y in load_ends:
            chosen.append((x, y))
    middle_slew = middle(fit_slews, len(fit_slews) // 2 - 1)
    middle_load = fit_load_mids[len(fit_load_mids) // 2]
    chosen += [(x, middle_load) for x in slew_ends] + [(middle_slew, y) for y in load_ends]
    def key(x, y):
        return round(x, 4), round(y, 5)

    seen = {key(x, y) for x in fit_slews for y in fit_loads}
    unique = []
    for x, y in chosen:
        if key(x, y) not in seen and key(x, y) not in unique:
            unique.append(key(x, y))
    return unique
