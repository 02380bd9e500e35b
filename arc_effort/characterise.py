import sys
import time

from . import decks, kit, measure, stages

# kept here for the cli and the tests
from . import fit
from .probe import probe, probe_points
from .refit import REFIT_CASES, parameter_moves, pin_case, refit, refit_problems
from .tables import ENERGY_TABLES, TABLES


def characterise(build, cell_names, corner=decks.TT, workers=None, log=sys.stdout):
    """Measure, fit and judge every arc of the cells, one flavour at a time."""
    started = time.monotonic()
    by_flavour = {}
    for name in cell_names:
        by_flavour.setdefault(kit.split_cell(name)[1], []).append(name)
    summary = {"runs": 0, "cached": 0, "failed": 0, "drivers": set(), "peak_rss_mb": 0.0}
    for flavour, names in by_flavour.items():
        header = kit.read_header(kit.header_liberty(corner.name, flavour))
        runner = measure.Runner(build, header, corner, workers)
        _flavour(runner, build, flavour, names, corner, header, log)
        statistics = runner.engine.statistics
        summary["runs"] += statistics.runs
        summary["cached"] += statistics.cached
        summary["failed"] += statistics.failed
        summary["drivers"] |= statistics.drivers
        summary["peak_rss_mb"] = max(summary["peak_rss_mb"], statistics.peak_rss_mb)
    summary["drivers"] = sorted(summary["drivers"])
    summary["seconds"] = round(time.monotonic() - started, 1)
    summary["workers"] = runner.engine.workers
    return summary


def _flavour(runner, build, flavour, names, corner, header, log):
    cell_objects, inverter, inverter_state, arcs = stages.prepare(build, flavour, names, corner)
    shape, tau, slopes, records = stages.gate_loads(runner, flavour, inverter, inverter_state, arcs, log)
    leakage = stages.vector_leakage(runner, flavour, cell_objects, corner, log)
    frozen, load_tops, load_floor, slews = stages.frozen_axes(build, flavour, corner, cell_objects, log)
    stages.table_fits(runner, flavour, cell_objects, arcs, records, load_tops, load_floor, slews, leakage, shape,
                      log)
    input_power, measured = stages.unseen_runs(runner, flavour, cell_objects, arcs, records, load_floor, slews,
                                               leakage, shape, header, corner, log)
    stages.judge(arcs, records, measured, tau)
    stages.write_models(build, flavour, corner, header, cell_objects, records, leakage, input_power, frozen, load_tops,
                        shape, tau, slopes, log)
