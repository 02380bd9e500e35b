import math
from dataclasses import dataclass

import numpy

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

def _core(slew, base, k, c, m):
    return base + k * slew - c * slew ** 2 / (base + m * slew)


class Form:
    """d = D + k s - c s^2 / (D + m s) with D = a + b C: slope k at a fast input, bending to k - c / m."""
    name = "saturating"
    names = ("a", "b", "k", "c", "m")
    evaluations = 4000

    # every parameter but a and b is pulled weakly towards a fixed value, slopes and amplitudes towards zero in
    # units of their scale and knees in log, so that no direction that the points leave free stays free
    pulled = {"k": 1.0, "c": 1.0, "m": 1.0}
    knees = {}

    # amplitudes and the knees that act only through them
    switches = {"c": ("m",)}

    def evaluate(self, values, slew, load):
        a, b, k, c, m = values
        return _core(slew, a + b * load, k, c, m)

    def starts(self, slew, load, measured, random, fitted=None):
        order = numpy.argsort(slew, kind="stable")
        fast = order[: max(2, len(order) // 4)]
        b, a = numpy.polyfit(load[fast], measured[fast], 1)
        a, b = max(a, 0.5), max(b, 1.0)
        guesses = [numpy.array([a, b, 0.05, 0.2, 0.5]), numpy.array([a, b, -0.05, 0.3, 0.5])]
        for _ in range(STARTS - 2):
            guesses.append(numpy.array([a, b, 0.05, 0.2, 0.5]) * numpy.exp(random.normal(0, 0.8, 5)))
        return [numpy.array([a, b, k + e, e * m, m]) for a, b, k, e, m in guesses]

    def pulls(self, values):
        named = dict(zip(self.names, values))
        rows = [RIDGE * named[name] / scale for name, scale in self.pulled.items()]
        rows += [KNEE_RIDGE * numpy.log(named[name] / centre) for name, centre in self.knees.items()]
        return numpy.array(rows)

    def settled(self, values, slew):
        """The values with every term whose amplitude has gone to zero switched off exactly: its knees then move
        no value, and are set where their pulls hold them, clipped to their bounds."""
        values = numpy.array(values, dtype=float)
        lower, upper = self.bounds(slew)
        for amplitude, knees in self.switches.items():
            index = self.names.index(amplitude)
            if abs(values[index]) >= OFF * self.pulled.get(amplitude, 1.0):
                continue
            values[index] = 0.0
            for knee in knees:
                position = self.names.index(knee)
                values[position] = min(max(self.knees.get(knee, 0.0), lower[position]), upper[position])
        return values

    def bounds(self, slew):
        lower = numpy.array([LOW.get(name, 0.0) for name in self.names])
        upper = numpy.array([HIGH.get(name, numpy.inf) for name in self.names])
        if "s0" in self.names:
            # the split starts above the fastest fit slew, or the added term is a second knee that can trade
            # places with the first
            order = numpy.unique(slew)
            lower[self.names.index("s0")], upper[self.names.index("s0")] = order[1], order[-1]
        return lower, upper


# a and b stay positive so D does, and every knee but m stays positive so no denominator can reach zero;
# m stops at 1, where the bend lies at a slew of D, because beyond it the bend leaves the table and c and m
# act only through c / m
LOW = {"a": 1e-9, "b": 1e-9, "k": -numpy.inf, "r": 1e-9, "h": 1e-9, "w": 1e-9, "f": -1.0, "l": 1e-9}
HIGH = {"f": 1.0, "m": 1.0}


class SplitForm(Form):
    """Two slew segments that join with equal value and slope at s0: above s0, q u^2 / (u + r D) with
    u = s - s0 is taken off."""
    name = "split"
    names = ("a", "b", "k", "c", "m", "q", "r", "s0")
    pulled = {"k": 1.0, "c": 1.0, "m": 1.0, "q": 1.0, "r": 100.0, "s0": 1000.0}
    switches = {"c": ("m",), "q": ("r", "s0")}

    def evaluate(self, values, slew, load):
        a, b, k, c, m, q, r, s0 = values
        base = a + b * load
        difference = numpy.asarray(slew, dtype=float) - s0
        above = numpy.where(numpy.real(difference) > 0, difference, 0.0)
        return _core(slew, base, k, c, m) - q * above ** 2 / (above + r * base + 1e-9)

    def starts(self, slew, load, measured, random, fitted=None):
        guesses = []
        for guess in super().starts(slew, load, measured, random):
            for split in (40.0, 80.0):
                guesses.append(numpy.concatenate([guess, [0.05, 1.0, min(split, 0.9 * max(slew))]]))
        return guesses


class DampedForm(Form):
    """The slope at a fast input fades by the share f as the output's own time grows: k (1 - f D / (D + h))."""
    name = "damped"
    names = ("a", "b", "k", "c", "m", "f", "h")
    pulled = {"k": 1.0, "c": 1.0, "m": 1.0, "f": 1.0}
    knees = {"h": 100.0}

    def evaluate(self, values, slew, load):
        a, b, k, c, m, f, h = values
        base = a + b * load
        return _core(slew, base, k * (1 - f * base / (base + h)), c, m)

    def starts(self, slew, load, measured, random, fitted=None):
        return [numpy.concatenate([guess, [0.5, damping]]) for guess in super().starts(slew, load, measured, random)
                for damping in (20.0, 100.0)]


class StagedForm(Form):
    """A first stage whose delay follows the input slew whatever the load: A s / (s + w) is added."""
    name = "staged"
    names = ("a", "b", "k", "c", "m", "A", "w")
    pulled = {"k": 1.0, "c": 1.0, "m": 1.0, "A": 10.0}
    knees = {"w": 50.0}
    switches = {"c": ("m",), "A": ("w",)}

    def evaluate(self, values, slew, load):
        a, b, k, c, m, amplitude, w = values
        slew = numpy.asarray(slew, dtype=float)
        return _core(slew, a + b * numpy.asarray(load, dtype=float), k, c, m) + amplitude * slew / (slew + w)

    def starts(self, slew, load, measured, random, fitted=None):
        nested = (fitted or {}).get("saturating")
        if nested is None:
            nested = _fit_form(Form(), slew, load, measured).x
        return [numpy.concatenate([nested, knee]) for knee in ((10.0, 50.0), (100.0, 200.0))]


class LoadedForm(DampedForm):
    """The damped form whose output time bends with load: D = a + b C + e C / (C + l). A flop's clock to QN
    rises by less per fF at a large load than at a small one."""
    name = "loaded"
    names = ("a", "b", "k", "c", "m", "f", "h", "e", "l")
    pulled = {"k": 1.0, "c": 1.0, "m": 1.0, "f": 1.0, "e": 10.0}
    knees = {"h": 100.0, "l": 1.0}
    switches = {"c": ("m",), "e": ("l",)}

    def evaluate(self, values, slew, load):
        a, b, k, c, m, f, h, e, knee = values
        load = numpy.asarray(load, dtype=float)
        base = a + b * load + e * load / (load + knee)
        return _core(slew, base, k * (1 - f * base / (base + h)), c, m)

    def starts(self, slew, load, measured, random, fitted=None):
        nested = (fitted or {}).get("damped")
        if nested is None:
            nested = _fit_form(DampedForm(), slew, load, measured).x
        return [numpy.concatenate([nested, bend]) for bend in ((5.0, 1.0), (10.0, 3.0))]


# the simplest form first: a richer one is chosen only when it lowers the worst ratio by the margin
FORMS = (Form(), DampedForm(), StagedForm(), SplitForm())
# the clock arc of a flop may also take the form that bends with load
CLOCK_FORMS = FORMS + (LoadedForm(),)
RIDGE = 1e-3
KNEE_RIDGE = 1e-2
CHOICE_MARGIN = 0.05
OFF = 1e-12
START_MARGIN = 1e-6
TOLERANCE = 1e-12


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
    for form in CLOCK_FORMS:
        if form.name == name:
            return form
    raise FitError(f"unknown table form {name!r}")


STEP = 1e-30


def _residuals(form, values, slew, load, measured, scale):
    return numpy.concatenate([(form.evaluate(values, slew, load) - measured) / scale, form.pulls(values)])


def _jacobian(function, values):
    """Derivatives by complex step, exact to the last bits and free of a difference step's rounding."""
    values = numpy.asarray(values, dtype=float)
    columns = []
    for index in range(len(values)):
        moved = values.astype(complex)
        moved[index] += 1j * STEP
        columns.append(numpy.imag(function(moved)) / STEP)
    return numpy.stack(columns, axis=1)


REFINE_POWER = 8
REFINE_SQUARES = 1e-3
REFINE_EVALUATIONS = 2000


def _refine(form, values, slew, load, measured):
    """A fit moved from its least-squares values towards the smallest worst ratio, because least squares can
    leave one point near the limit that a small shift clears. The sum of the ratios' 16th powers stands in for
    their maximum, with the plain squares and the pulls kept at a small weight, so that points away from the
    worst still fix every direction."""
    from scipy import optimize
    scale = numpy.maximum(LIMIT_PERCENT / 100 * measured, LIMIT_PS)
    count = len(measured)
    lower, upper = form.bounds(slew)
    start = numpy.clip(numpy.asarray(values, dtype=float), lower, upper)
    top = max(float(numpy.max(numpy.abs(_residuals(form, start, slew, load, measured, scale)[:count]))), 1e-9)

    def residual(point):
        rows = _residuals(form, point, slew, load, measured, scale)
        return numpy.concatenate([(rows[:count] / top) ** REFINE_POWER, math.sqrt(REFINE_SQUARES) * rows[:count],
                                  rows[count:]])

    try:
        result = optimize.least_squares(residual, start, jac=lambda point: _jacobian(residual, point),
                                        bounds=(lower, upper), max_nfev=REFINE_EVALUATIONS, x_scale="jac",
                                        ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE)
    except ValueError:
        return start
    if not numpy.all(numpy.isfinite(result.x)):
        return start
    return form.settled(_polish(residual, result.x, lower, upper), slew)


POLISH_STEPS = 30
POLISH_HALVINGS = 40


def _polish(residual, values, lower, upper):
    """Newton steps on the exact gradient of half the sum of squared residuals, to where it vanishes on the free
    parameters. The trust region of least squares can stall short of that along a curved valley, at a point that
    the last bits of its path decide."""
    def cost_and_gradient(point):
        rows = residual(point)
        return 0.5 * float(rows @ rows), _jacobian(residual, point).T @ rows

    point = numpy.asarray(values, dtype=float).copy()
    cost, gradient = cost_and_gradient(point)
    for _ in range(POLISH_STEPS):
        free = ~(((point <= lower) & (gradient > 0)) | ((point >= upper) & (gradient < 0)))
        if not free.any():
            break
        index = numpy.flatnonzero(free)
        steps = 1e-6 * numpy.maximum(numpy.abs(point), 1e-3)
        hessian = numpy.empty((len(index), len(index)))
        for column, i in enumerate(index):
            ahead, behind = point.copy(), point.copy()
            ahead[i] += steps[i]
            behind[i] -= steps[i]
            difference = cost_and_gradient(ahead)[1][index] - cost_and_gradient(behind)[1][index]
            hessian[:, column] = difference / (2 * steps[i])
        hessian = (hessian + hessian.T) / 2
        try:
            step = -numpy.linalg.solve(hessian, gradient[index])
        except numpy.linalg.LinAlgError:
            break
        if not step @ gradient[index] < 0:
            break
        accepted = False
        for _ in range(POLISH_HALVINGS):
            trial = point.copy()
            trial[index] += step
            trial = numpy.clip(trial, lower, upper)
            trial_cost, trial_gradient = cost_and_gradient(trial)
            if trial_cost <= cost:
                accepted = True
                break
            step = step / 2
        if not accepted or numpy.array_equal(trial, point):
            break
        point, cost, gradient = trial, trial_cost, trial_gradient
    return point


def _fit_form(form, slew, load, measured, fitted=None):
    from scipy import optimize
    random = numpy.random.default_rng(SEED)
    scale = numpy.maximum(LIMIT_PERCENT / 100 * measured, LIMIT_PS)

    def residual(values):
        return _residuals(form, values, slew, load, measured, scale)

    def jacobian(values):
        return _jacobian(residual, values)

    lower, upper = form.bounds(slew)
    best = None
    for guess in form.starts(slew, load, measured, random, fitted):
        try:
            result = optimize.least_squares(residual, numpy.clip(guess, lower + 1e-9, upper), jac=jacobian,
                                            bounds=(lower, upper), max_nfev=form.evaluations, x_scale="jac",
                                            ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE)
        except ValueError:
            continue
        if not result.success:
            continue
        # starts that reach one minimum differ in their last bits, so a later start must be lower by a margin
        if best is None or result.cost < best.cost * (1 - START_MARGIN):
            best = result
    if best is None:
        raise FitError(f"form {form.name}: no start converged")
    best.x = form.settled(_polish(residual, best.x, lower, upper), slew)
    return best


def table_fit(slew, load, measured, forms=FORMS):
    """Fit every form in order and keep the simplest whose worst ratio at the fit points no richer form beats by
    the margin. The refinement of a form is kept on the same rule."""
    from threadpoolctl import threadpool_limits

    # one BLAS thread, because a kernel that splits its sums over threads changes their last bits
    with threadpool_limits(limits=1):
        return _table_fit(slew, load, measured, forms)


def _table_fit(slew, load, measured, forms):
    slew = numpy.asarray(slew, dtype=float)
    load = numpy.asarray(load, dtype=float)
    measured = numpy.asarray(measured, dtype=float)
    if len(measured) < 8:
        raise FitError(f"{len(measured)} points are too few for a table fit")
    chosen, fitted = None, {}
    for form in forms:
        try:
            result = _fit_form(form, slew, load, measured, fitted)
        except FitError:
            continue
        values = fitted[form.name] = result.x
        ratios = ratio(form.evaluate(values, slew, load), measured)
        refined = _refine(form, values, slew, load, measured)
        refined_ratios = ratio(form.evaluate(refined, slew, load), measured)
        if refined_ratios.max() < ratios.max() - CHOICE_MARGIN:
            values, ratios = refined, refined_ratios
        index = int(numpy.argmax(ratios))
        candidate = TableFit(form.name, [float(value) for value in values], float(ratios[index]),
                             (float(slew[index]), float(load[index])))
        if chosen is None or candidate.worst_fit_ratio < chosen.worst_fit_ratio - CHOICE_MARGIN:
            chosen = candidate
    if chosen is None:
        raise FitError("no table form converged")
    return chosen


# written grid

GRID_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0, 640.0, 960.0)
INTERPOLATION_SHARE = 0.25
MAX_AXIS_POINTS = 32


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
    """Intervals whose midpoints the bilinear table misses by more than its share of the limit.

    An edge midpoint that misses marks its own axis. A cell centre that misses while the four edge
    midpoints hold marks both axes."""
    slew_misses, load_misses = set(), set()
    for model in models:
        table = model(slews[:, None], loads[None, :])

        def misses(x, y):
            return float(ratio(bilinear(slews, loads, table, x, y), float(model(x, y)))) > INTERPOLATION_SHARE

        for i in range(len(slews) - 1):
            middle_slew = (slews[i] + slews[i + 1]) / 2
            for j in range(len(loads) - 1):
                middle_load = (loads[j] + loads[j + 1]) / 2
                along_slew = misses(middle_slew, loads[j]) or misses(middle_slew, loads[j + 1])
                along_load = misses(slews[i], middle_load) or misses(slews[i + 1], middle_load)
                if along_slew:
                    slew_misses.add(i)
                if along_load:
                    load_misses.add(j)
                if not along_slew and not along_load and misses(middle_slew, middle_load):
                    slew_misses.add(i)
                    load_misses.add(j)
    return slew_misses, load_misses


GRID_DIGITS = 3


def on_grid(value):
    """A grid point that the fit adds, rounded to three significant digits, so that a difference in the last
    bits of a fit cannot move it."""
    return float(f"{float(value):.{GRID_DIGITS}g}")


def _insert(axis, values):
    merged = sorted(set(float(value) for value in axis) | set(on_grid(value) for value in values))
    kept = [merged[0]]
    for value in merged[1:]:
        if value > kept[-1] * (1 + 1e-3):
            kept.append(value)
    return numpy.array(kept)


def starting_loads(load_low, load_high, load_points):
    """Loads spaced evenly in log between the ends, the inner ones on the rounded grid."""
    inner = numpy.geomspace(load_low, load_high, load_points)[1:-1]
    return numpy.array([float(load_low), *[on_grid(value) for value in inner], float(load_high)])


def written_grid(models, load_low, load_high, slews=GRID_SLEWS, load_points=6, loads=None,
                 max_points=MAX_AXIS_POINTS):
    """Slew and load axes on which every model, read back bilinearly, stays within a quarter of the limit."""
    slews = numpy.array(slews, dtype=float)
    loads = starting_loads(load_low, load_high, load_points) if loads is None else numpy.array(loads, dtype=float)
    for _ in range(2 * max_points):
        slew_misses, load_misses = _interpolation_misses(models, slews, loads)
        if not slew_misses and not load_misses:
            return [round(float(value), 4) for value in slews], [round(float(value), 5) for value in loads]
        if slew_misses:
            slews = _insert(slews, [math.sqrt(slews[i] * slews[i + 1]) for i in slew_misses])
        if load_misses:
            loads = _insert(loads, [math.sqrt(loads[j] * loads[j + 1]) for j in load_misses])
        if len(slews) > max_points or len(loads) > max_points:
            break
    raise FitError(f"no grid of up to {max_points} points a side holds the interpolation within "
                   f"{INTERPOLATION_SHARE} of the limit")


class Scaled:
    """A model times a fixed factor."""

    def __init__(self, model, factor):
        self.model = model
        self.factor = factor

    def __call__(self, slew, load):
        return self.factor * self.model(slew, load)


class Slowest:
    """The table of a group without when: at each entry the state with the largest delay gives the value."""

    def __init__(self, delays, values):
        if not delays or len(delays) != len(values):
            raise FitError("the slowest state needs one delay and one value model per state")
        self.delays = delays
        self.values = values

    def state(self, slew, load):
        slew, load = numpy.broadcast_arrays(numpy.asarray(slew, dtype=float), numpy.asarray(load, dtype=float))
        return numpy.argmax(numpy.stack([model(slew, load) for model in self.delays]), axis=0)

    def __call__(self, slew, load):
        slew, load = numpy.broadcast_arrays(numpy.asarray(slew, dtype=float), numpy.asarray(load, dtype=float))
        index = self.state(slew, load)
        stacked = numpy.stack([model(slew, load) for model in self.values])
        return numpy.take_along_axis(stacked, index[None, ...], axis=0)[0]


def _crossings(delays, slews, loads):
    """Crossovers of the slowest state along every slew row, then along every load column, each as (slew, load,
    state before, state after)."""
    from scipy import optimize
    slowest = Slowest(delays, delays)
    on_rows, on_columns = [], []
    for row, column, along, found in ((slews, None, loads, on_rows), (None, loads, slews, on_columns)):
        for fixed in (row if row is not None else column):
            if row is not None:
                states = slowest.state(fixed, numpy.asarray(along))
            else:
                states = slowest.state(numpy.asarray(along), fixed)
            for index in range(len(along) - 1):
                first, second = int(states[index]), int(states[index + 1])
                if first == second:
                    continue

                def difference(position):
                    arguments = (fixed, position) if row is not None else (position, fixed)
                    return float(delays[first](*arguments) - delays[second](*arguments))

                position = optimize.brentq(difference, along[index], along[index + 1], xtol=1e-6)
                point = (float(fixed), position) if row is not None else (position, float(fixed))
                found.append((*point, first, second))
    return on_rows, on_columns


def crossover_points(delays, slews, loads):
    """Every point on a slew row or a load column where the slowest state changes, as (slew, load, state before,
    state after), rows first."""
    on_rows, on_columns = _crossings(delays, slews, loads)
    return on_rows + on_columns


def crossovers(delays, slews, loads):
    """Loads along every slew row and slews along every load column where the slowest state changes."""
    on_rows, on_columns = _crossings(delays, slews, loads)
    return [slew for slew, _, _, _ in on_columns], [load for _, load, _, _ in on_rows]


def pin_grid(states, load_low, load_high, max_points=MAX_AXIS_POINTS, load_points=6, slews=GRID_SLEWS):
    """One grid for every side state of a pin, with points where the slowest state changes on the starting grid."""
    models = [model for state in states for model in state.values()]
    if len(states) == 1:
        return written_grid(models, load_low, load_high, slews=slews, load_points=load_points,
                            max_points=max_points)

    # the slowest state's slew jumps where the states cross, which no table interpolates, so only the
    # slowest delay joins the interpolation check; the crossovers on the starting rows and columns
    # become grid points, and the refinement takes care of the kink between them
    surfaces = []
    slews = numpy.array(slews, dtype=float)
    loads = starting_loads(load_low, load_high, load_points)
    added_slews, added_loads = [], []
    for edge in ("rise", "fall"):
        delays = [state[f"delay_{edge}"] for state in states]
        surfaces.append(Slowest(delays, delays))
        more_slews, more_loads = crossovers(delays, slews, loads)
        added_slews += more_slews
        added_loads += more_loads
    return written_grid(models + surfaces, load_low, load_high, slews=_insert(slews, added_slews),
                        loads=_insert(loads, added_loads), max_points=max_points)


def check_table(values, rising=True, positive=True):
    """A written table must be finite and, unless told otherwise, positive and rising with load."""
    values = numpy.asarray(values, dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        return "table holds a value that is not finite"
    if positive and numpy.any(values <= 0):
        return "table holds a value that is not positive"
    if rising and numpy.any(numpy.diff(values, axis=1) <= 0):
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


def table_models(record):
    """The fitted tables of one arc record as callables of slew and load."""
    return {key: TableFit(table["form"], table["values"], table["worst_fit_ratio"], ())
            for key, table in record["tables"].items()}


def slowest_models(records):
    """Delay and slew of the group without when over the side states of a pin, per output edge."""
    states = [table_models(record) for record in records]
    surfaces = {}
    for edge in ("rise", "fall"):
        delays = [state[f"delay_{edge}"] for state in states]
        surfaces[f"delay_{edge}"] = Slowest(delays, delays)
        surfaces[f"slew_{edge}"] = Slowest(delays, [state[f"slew_{edge}"] for state in states])
    return surfaces
