import numpy

from . import cells, decks, engine, fit, kit, measure, report


def probe_points(documents, seed, count):
    """Random arcs, loads and slews inside the written ranges of kept arcs; the same seed draws the same points."""
    random = numpy.random.default_rng(seed)
    arcs = [(document, record) for document in documents for record in document["arcs"] if record["kept"]]
    if not arcs or count < 1:
        raise ValueError("the probe needs kept arcs and a positive count")
    points = []
    for _ in range(count):
        document, record = arcs[int(random.integers(len(arcs)))]
        slews, loads = record["grid"]["slews"], record["grid"]["loads"]
        slew = float(numpy.exp(random.uniform(numpy.log(slews[0]), numpy.log(slews[-1]))))
        load = float(numpy.exp(random.uniform(numpy.log(loads[0]), numpy.log(loads[-1]))))
        points.append((document, record, round(slew, 3), round(load, 5)))
    return points


def probe(build, seed, count, corner=decks.TT, workers=None):
    """Direct runs at random points, each judged against the table form of its arc."""
    documents = report.load_models(build, corner.name)
    points = probe_points(documents, seed, count)
    results = []
    by_flavour = {}
    for point in points:
        by_flavour.setdefault(point[0]["flavour"], []).append(point)
    engine.prepare_build(build, corner.name)
    for flavour, items in by_flavour.items():
        runner = measure.Runner(build, kit.read_header(kit.header_liberty(corner.name, flavour)), corner, workers)
        # every delay bench includes the flavour's inverter, which a build of other cells may not have prepared
        kit.write_prepared(decks.inverter(flavour), build)
        tasks = []
        for document, record, slew, load in items:
            kit.write_prepared(document["cell"], build)
            cell = cells.cell(document["cell"])
            state = cell.side_state(record["pin"], record["side"])
            tasks += runner.lumped_tasks(cell, state, document["driver_shape"], [(slew, load)])
        outcomes = runner.run(tasks, f"{flavour} probe")
        for (document, record, slew, load), outcome in zip(items, outcomes):
            cell = cells.cell(document["cell"])
            state = cell.side_state(record["pin"], record["side"])
            measured = measure.points(outcome.values, state, corner.vdd, load=load, title=outcome.task.title)
            models = fit.table_models(record)
            for key, model in models.items():
                quantity, edge = key.split("_")
                value = getattr(measured[edge], quantity)
                predicted = float(model(slew, load))
                results.append({"arc": f"{record['cell']}/{record['pin']}", "side": record["side"], "table": key,
                                "slew": slew, "load": load, "ngspice_ps": value, "model_ps": predicted,
                                "ratio": float(fit.ratio(predicted, value))})
    return results
