import argparse
import json
import sys
from pathlib import Path

from . import kit, report
from .capacitance import CapacitanceError

def _corner(name):
    from . import decks
    return decks.kit_corner(name)


def command_characterise(arguments):
    from . import characterise
    names = arguments.cells or all_cells()
    summary = characterise.characterise(arguments.build, names, _corner(arguments.corner), arguments.workers)
    path = Path(arguments.build) / "reports" / f"runs_{arguments.corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    print(f"runs: {summary['runs']} simulated, {summary['cached']} from the cache, {summary['failed']} failed, "
          f"{summary['seconds']} s on {summary['workers']} workers, driver {', '.join(summary['drivers']) or '-'}")
    return 1 if summary["failed"] else 0


def command_flop(arguments):
    from . import sequential
    failed = 0
    for flavour in arguments.flavours or list(kit.FLAVOURS):
        try:
            if arguments.sample:
                committed = report.shipped_model_path(arguments.corner, sequential.flop_name(flavour))
                if not committed.is_file():
                    raise sequential.SequentialError(f"{committed} is missing, so the sample has no axes to run on")
                sequential.characterise_sample(arguments.build, flavour, _corner(arguments.corner),
                                               json.loads(committed.read_text()), arguments.workers)
                continue
            document = sequential.characterise(arguments.build, flavour, _corner(arguments.corner), arguments.workers)
        except sequential.SequentialError as error:
            print(f"error: {sequential.flop_name(flavour)} at {arguments.corner}: {error}", file=sys.stderr)
            failed += 1
            continue
        if not document["kept"]:
            print(f"{document['cell']} left out at {arguments.corner}: {document['reason']}")
    return 1 if failed else 0


def choice_path(build, corner):
    return Path(build) / "reports" / f"capacitance_{corner}.json"


def written_choice(build, corner):
    """The chosen pin capacitance: the fresh choice where one was made, else the committed one."""
    from . import capacitance
    fresh = choice_path(build, corner)
    return capacitance.read_choice(fresh if fresh.is_file() else report.ROOT / "reports" / fresh.name)


def all_cells():
    from . import ranges
    return [name for flavour in kit.FLAVOURS for name in ranges.catalogue(flavour)]


def all_models():
    """Every cell with a model: the combinational catalogue and the flop of each flavour."""
    from . import sequential
    return all_cells() + [sequential.flop_name(flavour) for flavour in kit.FLAVOURS]


def bench_loads(build, corner):
    """The pin loads of the two-stage benches: the fresh ones where they were fitted, else the shipped ones."""
    from . import loads
    fresh = loads.path_of(build, corner)
    return loads.read(fresh if fresh.is_file() else report.shipped_root() / corner / "loads.json")


def written_bench(build, corner, candidate):
    """The two-stage loads where the written candidate needs them, else None."""
    from . import capacitance
    return bench_loads(build, corner) if capacitance.uses_bench(candidate) else None


def command_liberty(arguments):
    from . import capacitance, liberty, loads
    try:
        candidate = written_choice(arguments.build, arguments.corner)
        models = report.model_sources(arguments.build, arguments.corner, all_models())
        bench = written_bench(arguments.build, arguments.corner, candidate)
        written = liberty.write_libraries(models, arguments.corner, candidate,
                                          Path(arguments.build) / "liberty" / arguments.corner, bench=bench)
    except (liberty.LibertyError, capacitance.CapacitanceError, loads.LoadsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for flavour, path in written.items():
        print(f"wrote {path} with pin capacitances {candidate}")
    return 0


def command_capacitance(arguments):
    from . import capacitance, chain, liberty, loads, tuning
    paths = tuning.paths(arguments.files)
    if not paths:
        print("error: no tuning chains", file=sys.stderr)
        return 2
    try:
        library_sets = {}
        bench = bench_loads(arguments.build, arguments.corner)
        models = report.model_sources(arguments.build, arguments.corner, all_models())
        left_out = set()
        for candidate in capacitance.CANDIDATES:
            out_root = Path(arguments.build) / "liberty" / arguments.corner / "candidates" / candidate.replace("/", "-")
            written = liberty.write_libraries(models, arguments.corner, candidate, out_root,
                                              log=lambda text: left_out.add(f"{candidate}: {text}"), bench=bench)
            library_sets[candidate] = list(written.values())
        for line in sorted(left_out):
            print(f"candidate {line}")
        rows, stage_rows, untimed = chain.time_cases(arguments.build, paths, arguments.corner, arguments.workers,
                                                     library_sets, folder="tuning")
        lines = tuning.check([Path(path).stem for path in paths], [(row["chain"], row["edge"]) for row in rows],
                             untimed, arguments.corner, read_pending(PENDING))
        figures = {candidate: capacitance.figures_of(chain.path_errors(rows, f"opensta_{candidate}"),
                                                     chain.slew_errors(stage_rows, f"opensta_{candidate}"))
                   for candidate in capacitance.CANDIDATES}
        by_set = {candidate: chain.set_extremes(rows, f"opensta_{candidate}") for candidate in capacitance.CANDIDATES}
        chosen, rule = capacitance.choose(figures)
    except (chain.ChainError, liberty.LibertyError, capacitance.CapacitanceError, loads.LoadsError,
            tuning.TuningError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("| candidate | fastest path error | slowest path error | worst node slew error |")
    print("|---|---|---|---|")
    for candidate, values in figures.items():
        print(f"| {candidate} | {values['fastest_pct']:+.2f}% | {values['slowest_pct']:+.2f}% | "
              f"{values['node_slew_worst_pct']:.1f}% |")
    print(f"chosen: {chosen} ({rule}), over {len(rows)} tuning chain and input edge pairs")
    note = capacitance.range_note(chosen, figures)
    if note:
        print(note)
    for name, values in by_set[chosen].items():
        print(f"  {name}: {values['count']} pairs, {values['fastest_pct']:+.2f}% to {values['slowest_pct']:+.2f}%")
    for line in lines:
        print(line)
    document = {"chosen": chosen, "rule": rule, "range": note, "chains": sorted({row["chain"] for row in rows}),
                "pairs": len(rows), "untimed": untimed, "tuning": lines, "candidates": figures, "sets": by_set,
                "rows": [{"chain": row["chain"], "edge": row["edge"], "ngspice_ps": round(row["ngspice_ps"], 3),
                          **{candidate: round(row[f"opensta_{candidate}_ps"], 3)
                             for candidate in capacitance.CANDIDATES}} for row in rows]}
    out = choice_path(arguments.build, arguments.corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(document, indent=1))
    return 0


PENDING = Path("signoff/pending")


def parse_pending(lines):
    """Key and reason of every row of a pending list; a row without a reason fails."""
    rows = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise ValueError(f"pending row {text!r} has no reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def read_pending(path):
    return parse_pending(Path(path).read_text().splitlines())


def command_correction(arguments):
    from . import chain, correction, loads, tuning, two_stage
    build, corner = Path(arguments.build), arguments.corner
    paths = tuning.paths(arguments.files)
    if not paths:
        print("error: no tuning chains", file=sys.stderr)
        return 2
    library = chain.Library(build, corner)
    try:
        tasks, items, outcomes, samples, drivers, charges = two_stage.run(build, corner, library,
                                                                          arguments.workers)

        # the pin loads on the drivers' fit points, judged on their unseen points
        pins = loads.fit_pins(drivers, charges)
        loads.write(loads.path_of(build, corner), corner, pins, len(tasks))
        further = sum(1 for point, _, _ in items if point["further"])
        unseen = loads.worst_unseen(pins)

        # constants on the fit points, judged on both kinds
        forms = {}
        for form in correction.FORMS:
            constants, judged = {}, {}
            for flavour in kit.FLAVOURS:
                own = [sample for sample in samples if sample["flavour"] == flavour]
                constants[flavour] = correction.fit_constant(form, [item for item in own if item["kind"] == "fit"])
                judged[flavour] = {kind: correction.judge(form, constants[flavour],
                                                          [item for item in own if item["kind"] == kind])
                                   for kind in ("fit", "unseen")}
            forms[form] = {"constants": constants, "two_stage": judged}

        # the tuning chains benched once, then the pin model and the form chosen together on them
        chains = [chain.read_chain(path) for path in paths]
        cases, untimed = chain.timed_cases(library, chains, correction.NONE, next(iter(loads.PIN_MODELS)))
        lines = tuning.check([item.name for item in chains], [(case["chain"].name, case["edge"]) for case in cases],
                             untimed, corner, read_pending(PENDING))
        directs, _ = chain.bench_cases(build, library, cases, arguments.workers)
        tuning_figures, splits = {}, {}
        for pin_model in loads.PIN_MODELS:
            for form in correction.FORMS:
                shift = correction.Correction(form, forms[form]["constants"])
                rows, stage_rows = chain.compared(library, chain.retimed(library, cases, shift, pin_model), directs,
                                                  shift)
                name = f"{pin_model}/{form}"
                tuning_figures[name] = chain.extremes(chain.path_errors(rows, "estimate", timed_only=True))
                splits[name] = chain.split_summary(stage_rows)
        chosen = correction.choose_pair(tuning_figures)
        pin_model, form = chosen.split("/")
        coverage = two_stage.bracket_coverage(library, items, outcomes)
    except (chain.ChainError, correction.CorrectionError, loads.LoadsError, kit.KitError, tuning.TuningError,
            OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("| form | flavour | constant | two-stage rms, fit / unseen (ps) | worst unseen (ps) |")
    print("|---|---|---|---|---|")
    for name, values in forms.items():
        for flavour in kit.FLAVOURS:
            judged = values["two_stage"][flavour]
            print(f"| {name} | {flavour} | {values['constants'][flavour]:.5f} | {judged['fit']['rms_ps']:.3f} / "
                  f"{judged['unseen']['rms_ps']:.3f} | {judged['unseen']['worst_ps']:.3f} |")
    print(f"\n{len(cases)} tuning chain and input edge pairs, each benched once")
    for line in lines:
        print(line)
    print("\n| pin model and form | tuning paths, fastest | slowest | median |")
    print("|---|---|---|---|")
    for name, values in tuning_figures.items():
        print(f"| {name} | {values['fastest_pct']:+.2f}% | {values['slowest_pct']:+.2f}% | {values['median_pct']:+.2f}% |")
    print(f"chosen: {chosen}, the smallest worst path error on the tuning chains "
          f"({tuning_figures[chosen]['worst_pct']:.2f}%), "
          f"a later pair beating an earlier one by {correction.TIE_PCT} points")
    print(f"\nsplit of the stage errors on the tuning chains, {chosen}, mean per band:\n")
    print(chain.split_table(splits[chosen]))
    print(f"\n{len(tasks)} two-stage runs, {further} of them for the further side states; pin loads of "
          f"{sum(len(states) for cell_pins in pins.values() for states in cell_pins.values())} pins and states")
    for quantity, values in unseen.items():
        print(f"  worst {quantity} load error at the unseen points: {values['worst_pct']:+.2f}% "
              f"({values['cell']} {values['pin']} {values['state']} {values['edge']})")
    print(f"\nbracket on the two-stage points that the fit left out: {coverage['inside']} of {coverage['pairs']} "
          f"inside")
    for item in coverage["outside"]:
        print(f"  outside: {item['name']} {item['edge']}: ngspice {item['ngspice_ps']:.2f} ps, bracket "
              f"{item['low_ps']:.2f} to {item['high_ps']:.2f} ps")
    out = correction.path_of(build, corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"chosen": form, "pin_model": pin_model, "forms": forms, "tuning": tuning_figures,
                               "tuning_chains": lines, "tuning_runs": len(cases), "split": splits[chosen],
                               "bracket_two_stage": coverage, "two_stage_runs": len(tasks),
                               "further_state_runs": further, "pin_loads_unseen": unseen}, indent=1))
    return 0


def command_ranges(arguments):
    from . import ranges
    corner = _corner(arguments.corner)
    by_flavour = {}
    for item in arguments.names or list(kit.FLAVOURS):
        if item in kit.FLAVOURS:
            by_flavour.setdefault(item, []).extend(ranges.catalogue(item))
            continue
        try:
            by_flavour.setdefault(kit.split_cell(item)[1], []).append(item)
        except kit.KitError as error:
            print(f"error: {item!r} is neither a flavour nor a cell: {error}", file=sys.stderr)
            return 2
    try:
        for flavour, names in by_flavour.items():
            if arguments.re_axis:
                path, found = ranges.re_axis(arguments.build, flavour, corner, arguments.workers)
                print(f"wrote the frozen ends {path}: slews {found['slews']}, loads {found['load_floor_ff']:g} to "
                      f"{found['load_top_ff']:g} fF, {found['runs']} runs; every cell must be built again")
                continue
            path, found = ranges.range_pass(arguments.build, flavour, corner, names, arguments.workers)
            refused = [name for name, entry in found["cells"].items() if entry["refused"]]
            print(f"wrote {path}: {len(found['arcs'])} arcs of {len(found['cells'])} cells, {len(refused)} refused, "
                  f"{found['runs']} runs")
    except ranges.RangeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def command_publish(arguments):
    """The shipped set of a corner: per-cell Liberty, models without raw measurements, ranges, reports."""
    import shutil
    from . import ranges
    build, corner = Path(arguments.build), arguments.corner
    targets = {"liberty": report.ROOT / "liberty" / corner, "models": report.shipped_root() / corner,
               "reports": report.ROOT / "reports"}
    for folder in targets.values():
        folder.mkdir(parents=True, exist_ok=True)
    copied = 0
    for name in all_models():
        source = report.model_path(build, corner, name)
        if not source.is_file():
            print(f"error: {name} has no fresh model at {corner}; run make first", file=sys.stderr)
            return 2
        document = report.published(json.loads(source.read_text()))
        (targets["models"] / f"{name}.json").write_text(json.dumps(document, indent=1) + "\n")
        cell_file = build / "liberty" / corner / "cells" / f"{name}.lib"
        if cell_file.is_file():
            shutil.copyfile(cell_file, targets["liberty"] / cell_file.name)
            copied += 1
        elif (targets["liberty"] / cell_file.name).is_file():
            # a cell left out of this build leaves the shipped set too, so that no earlier file is merged
            (targets["liberty"] / cell_file.name).unlink()
            print(f"{name} is left out at {corner}; its earlier Liberty file is removed")
    for path in sorted((build / "model" / corner).glob("ranges_*.json")):
        committed = targets["models"] / path.name
        fresh = json.loads(path.read_text())
        ranges.write_ranges(committed, ranges.merged(json.loads(committed.read_text()), fresh)
                            if committed.is_file() else fresh)
    for path in [build / "model" / corner / name for name in ("correction.json", "loads.json")]:
        shutil.copyfile(path, targets["models"] / path.name)
    shutil.copyfile(build / "model" / corner / "correction.json", targets["reports"] / f"correction_{corner}.json")
    for name in (f"parameters_{corner}.csv", f"histograms_{corner}.txt", f"accuracy_{corner}.json",
                 f"capacitance_{corner}.json", f"chains_{corner}.csv", f"chain_stages_{corner}.csv",
                 f"spreads_{corner}.json",
                 *(("supply_sweep.csv", "supply_lowest.csv", "sizing_sweep.csv", "size_study.csv")
                   if corner == "tt" else ())):
        path = build / "reports" / name
        if path.is_file():
            shutil.copyfile(path, targets["reports"] / name)
    print(f"published {corner}: {len(all_models())} models, {copied} Liberty cells")
    return 0


def command_sweep(arguments):
    from . import supply
    if arguments.corner != "tt":
        print(f"error: the supply sweep runs at tt only, not at {arguments.corner}", file=sys.stderr)
        return 2
    names = arguments.cells or all_cells()
    try:
        rows, lowest = supply.sweep(arguments.build, names, arguments.workers)
    except supply.SupplyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    reports = Path(arguments.build) / "reports"
    supply.write_rows(reports / "supply_sweep.csv", rows, supply.COLUMNS)
    supply.write_rows(reports / "supply_lowest.csv", lowest, supply.LOWEST_COLUMNS)
    supply.draw(rows, reports)
    print("| flavour | cell | pin | side | lowest supply with a gain of 1 | gain there |")
    print("|---|---|---|---|---|---|")
    for row in lowest:
        print(f"| {row['flavour']} | {row['cell']} | {row['pin']} | {row['side']} | {row['lowest_supply']} | "
              f"{row['gain_there']:.2f} |")
    return 0


def command_sizing(arguments):
    from . import sizing
    if arguments.corner != "tt":
        print(f"error: the sizing sweep runs at tt only, not at {arguments.corner}", file=sys.stderr)
        return 2
    flavours = arguments.flavours or list(kit.FLAVOURS)
    for flavour in flavours:
        if flavour not in kit.FLAVOURS:
            print(f"error: unknown flavour {flavour!r}; the kit has {', '.join(kit.FLAVOURS)}", file=sys.stderr)
            return 2
    try:
        rows = sizing.sweep(arguments.build, flavours, lambda flavour: kit.read_header(kit.header_liberty("tt", flavour)),
                            _corner("tt"), arguments.workers)
    except sizing.SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    reports = Path(arguments.build) / "reports"
    sizing.write_rows(reports / "sizing_sweep.csv", rows)
    sizing.draw(rows, reports)
    print("| flavour | sweep | smallest mean FO4 (ps) | at nMOS, pMOS | kit sizing (ps) |")
    print("|---|---|---|---|---|")
    for flavour in flavours:
        kit_row = next(row for row in rows if row["flavour"] == flavour and row["kit_sizing"] == "yes")
        for kind in ("length", "fins"):
            first, second, table = sizing.grid_of(rows, flavour, kind, "fo4_mean_ps")
            row, column = sizing.minimum(table)
            print(f"| {flavour} | {kind} | {table[row, column]:.2f} | {first[row]}, {second[column]} | "
                  f"{kit_row['fo4_mean_ps']:.2f} |")
    return 0


def command_sizes(arguments):
    from . import sizes
    rows = []
    for corner in report.CORNERS:
        fresh = Path(arguments.build) / "reports" / f"parameters_{corner}.csv"
        path = fresh if fresh.is_file() else report.ROOT / "reports" / fresh.name
        if not path.is_file():
            print(f"error: {fresh.name} is neither built nor committed; run make first", file=sys.stderr)
            return 2
        print(f"{corner}: {path}")
        rows += report.read_parameters(path)
    try:
        found = sizes.pair_rows(rows)
    except sizes.SizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    path = sizes.write_rows(Path(arguments.build) / "reports" / "size_study.csv", found)
    print(f"wrote {path}\n")
    print(sizes.summary(found), end="")
    return 0


def command_report(arguments):
    documents = report.load_models(arguments.build, arguments.corner)
    path, figures = report.write_accuracy(arguments.build, arguments.corner)
    table = report.arc_table(documents)
    from . import loads
    candidate = written_choice(arguments.build, arguments.corner)
    try:
        bench = written_bench(arguments.build, arguments.corner, candidate)
    except loads.LoadsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    report.write_parameters(documents, Path(arguments.build) / "reports" / f"parameters_{arguments.corner}.csv",
                            candidate, bench)
    (Path(arguments.build) / "reports" / f"arcs_{arguments.corner}.md").write_text(table)
    print(table)
    for name in report.FIGURES[:3]:
        print(f"{name} = {figures[name]}")
    for item in figures["left_out"]:
        print(f"left out: arc:{item['arc']} ({item['side']}): {item['reason']}")
    found = report.histograms(report.unseen_errors(documents))
    (Path(arguments.build) / "reports" / f"histograms_{arguments.corner}.txt").write_text(report.histogram_text(found))
    report.draw_histograms(found, Path(arguments.build) / "reports")
    found = report.spreads(documents)
    (Path(arguments.build) / "reports" / f"spreads_{arguments.corner}.json").write_text(json.dumps(found, indent=1))
    print(f"tau against (FO4 - ring) / 3 of INVx1, bound a factor of {found['bound']}:")
    for row in found["tau"]:
        print(f"  {row['flavour']}: tau {row['tau_ps']:.3f} ps, independent {row['independent_ps']:.3f} ps, "
              f"ratio {row['ratio']:.3f}{'' if row['within'] else '  OUTSIDE'}")
    outside = [row for row in found["p"] if not row["within"]]
    ratios = [row["ratio"] for row in found["p"]]
    print(f"p against p_ring over {len(ratios)} arcs: ratio {min(ratios):.3f} to {max(ratios):.3f}, "
          f"{len(outside)} outside")
    for row in outside:
        print(f"  outside: {row['arc']} ({row['side']}): p {row['p']:.3f}, p_ring {row['p_ring']:.3f}")
    return 1 if outside or not all(row["within"] for row in found["tau"]) else 0


def command_accuracy(arguments):
    try:
        corners = [kit.check_corner(arguments.corner)] if arguments.corner else list(report.CORNERS)
        figures = report.combined_accuracy(Path(arguments.build) / "reports", report.ROOT / "reports", corners)
    except report.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def command_flavours(arguments):
    reports = Path(arguments.build) / "reports"
    paths = [reports / f"parameters_{corner}.csv" for corner in report.CORNERS
             if (reports / f"parameters_{corner}.csv").is_file()]
    if arguments.write:
        report.write_pairs(paths)
        print(f"wrote the slowest and fastest pairs into {', '.join(path.name for path in paths)}")
    rows = report.read_parameters(reports / f"parameters_{arguments.corner}.csv")
    _print_extremes(f"slowest and fastest flavour at FO4, {arguments.corner}", report.flavour_extremes(rows))
    every = [row for path in paths for row in report.read_parameters(path)]
    _print_extremes(f"\nslowest and fastest flavour and corner pair at FO4, over "
                    f"{', '.join(path.stem[11:] for path in paths)}", report.pair_extremes(every))
    return 0


def _print_extremes(title, extremes):
    print(title)
    print("| cell | pin | side | edge | slowest | fastest | slowest (ps) | fastest (ps) | spread |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in extremes:
        print(f"| {row['cell']} | {row['pin']} | {row['side']} | {row['edge']} | {row['slowest']} | "
              f"{row['fastest']} | {row['slowest_ps']:.2f} | {row['fastest_ps']:.2f} | {row['spread_pct']:.1f}% |")


def command_chain(arguments):
    from . import chain
    if arguments.clock_slew is not None and arguments.period is None:
        print("error: --clock-slew sets the capture clock of a margin, and needs --period", file=sys.stderr)
        return 2
    library = chain.Library(arguments.build, arguments.corner, shipped=not arguments.fresh)
    try:
        loaded = [chain.read_chain(path) for path in chain.chain_files(arguments.files)]
        timed = [(item, edge, {"estimate": chain.time_chain(library, item, edge, "estimate", arguments.input_slew,
                                                            arguments.extrapolate),
                               **chain.bracket(library, item, edge, arguments.input_slew, arguments.extrapolate)})
                 for item in loaded for edge in chain.EDGES]
        margins = [chain.margins(library, item, results["estimate"], arguments.period, arguments.clock_slew,
                                 arguments.extrapolate) if arguments.period is not None else None
                   for item, _, results in timed]
    except (chain.ChainError, chain.cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.csv:
        more = ",margin_edge,setup_ps,required_ps,margin_ps,setup_outside" if arguments.period is not None else ""
        print(f"chain,input_edge,output_edge,stages,estimate_ps,low_ps,high_ps,outside{more}")
        for (item, input_edge, results), found in zip(timed, margins):
            edge, path = chain.latest(results["estimate"])
            bracket = [chain.latest(results[name])[1]["path_ps"] for name in ("low", "high")]
            outside = sum(1 for stage in path["stages"] if stage.outside)
            case = chain.case_label(item, input_edge).removeprefix("input ")
            line = (f"{item.name},{case},{edge},{len(item.stages)},{path['path_ps']:.3f},{bracket[0]:.3f},"
                    f"{bracket[1]:.3f},{outside}")
            if found is not None:
                least = chain.least_margin(found)
                line += (f",{least.edge},{least.setup_ps:.3f},{least.required_ps:.3f},{least.margin_ps:.3f},"
                         f"{len(least.outside)}")
            print(line)
        return 0
    columns = ("input", "stage", "cell", "pin", "side", "edge", "load_ff", "slew_load_ff", "h", "g", "p",
               "input_slew_ps", "output_slew_ps", "correction_ps", "delay_ps", "arrival_ps", "outside")
    for (item, input_edge, results), found in zip(timed, margins):
        edge, path = chain.latest(results["estimate"])
        label = chain.case_label(item, input_edge)
        case = label.removeprefix("input ")
        print(f"\n{item.name}, {label}\n")
        print("| " + " | ".join(columns) + " |")
        print("|" + "---|" * len(columns))
        for stage in path["stages"]:
            print("| " + " | ".join(str(value) for value in (
                case, stage.number, stage.cell, stage.pin, stage.side, f"{stage.input_edge}>{stage.output_edge}",
                f"{stage.load_ff:.3f}", f"{stage.slew_load_ff:.3f}", f"{stage.h:.2f}", f"{stage.g:.3f}",
                f"{stage.p:.3f}", f"{stage.input_slew_ps:.2f}", f"{stage.output_slew_ps:.2f}",
                f"{stage.correction_ps:.2f}", f"{stage.delay_ps:.2f}", f"{stage.arrival_ps:.2f}",
                "; ".join(stage.outside) or "-")) + " |")
        low, high = (chain.latest(results[name])[1]["path_ps"] for name in ("low", "high"))
        print(f"\npath: {path['path_ps']:.2f} ps to an output {edge}, bracket {low:.2f} to {high:.2f} ps")
        if found is None:
            continue
        least = chain.least_margin(found)
        for margin in found.values():
            print(f"D {margin.edge} at {item.capture}: arrival {margin.arrival_ps:.2f} ps, setup "
                  f"{margin.setup_ps:.2f} ps (CLK slew {margin.clock_slew_ps:.2f} ps, D slew "
                  f"{margin.data_slew_ps:.2f} ps), required {margin.required_ps:.2f} ps, margin "
                  f"{margin.margin_ps:.2f} ps" + (f", outside: {'; '.join(margin.outside)}" if margin.outside
                                                 else ""))
        print(f"least margin: {least.margin_ps:.2f} ps at D {least.edge}, period {arguments.period:g} ps")
    return 0


def command_chains(arguments):
    from . import chain, sta
    paths = arguments.files or sorted(Path("tests/cases/chains").glob("*.toml"))
    try:
        library_sets = {"own": chain.own_libraries(arguments.build, arguments.corner)}
        rows, stage_rows, untimed = chain.time_cases(arguments.build, paths, arguments.corner, arguments.workers,
                                                     library_sets, folder=f"chains_{arguments.corner}",
                                                     shipped=not arguments.fresh)
        summary = chain.summarise(rows, stage_rows)
        summary["split"] = chain.split_summary(stage_rows)
        lines, unlisted = chain.refusals(untimed, arguments.corner, read_pending(PENDING))
        summary["untimed"] = untimed
    except (chain.ChainError, sta.StaError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    reports = Path(arguments.build) / "reports"
    chain.write_rows(reports / f"chains_{arguments.corner}.csv", chain.chain_report_rows(rows), chain.CHAIN_COLUMNS)
    chain.write_rows(reports / f"chain_stages_{arguments.corner}.csv", stage_rows, chain.STAGE_COLUMNS)
    (reports / f"chains_{arguments.corner}.json").write_text(json.dumps({"summary": summary, "rows": rows}, indent=1))
    print("| chain | edge | ngspice (ps) | estimate (ps) | low (ps) | high (ps) | OpenSTA, written (ps) | "
          "OpenSTA, kit (ps) | estimate | OpenSTA, written | OpenSTA, kit | inside the bracket |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for row in chain.chain_report_rows(rows):
        print(f"| {row['chain']} | {row['edge']} | {row['ngspice_ps']:.2f} | {row['estimate_ps']:.2f} | "
              f"{row['low_ps']:.2f} | {row['high_ps']:.2f} | {row['opensta_own_ps']:.2f} | {row['opensta_kit_ps']:.2f} | "
              f"{row['estimate_error_pct']:+.1f}% | {row['opensta_own_error_pct']:+.1f}% | "
              f"{row['opensta_kit_error_pct']:+.1f}% | {row['inside_bracket']} |")
    print(f"paths outside the bracket: {summary['bracket_outside_count']} of {summary['chains_timed']}")
    for item in summary["outside_bracket"]:
        print(f"  outside: {item['chain']} {item['edge']}: ngspice {item['ngspice_ps']:.2f} ps, bracket "
              f"{item['low_ps']:.2f} to {item['high_ps']:.2f} ps")
    for item in summary["refused"]:
        print(f"refused: {item['chain']} {item['edge']}: {item['reason']}")
    for line in lines:
        print(line)
    print(f"\nsplit of the stage errors on the judged chains, mean per band:\n")
    print(chain.split_table(summary["split"]))
    for timing, values in summary["paths"].items():
        print(f"{timing}: path errors {values['fastest_pct']:+.2f}% to {values['slowest_pct']:+.2f}%, median "
              f"{values['median_pct']:+.2f}%")
    for timing, values in summary["node_slews"].items():
        print(f"{timing}: node slew errors {values['fastest_pct']:+.1f}% to {values['slowest_pct']:+.1f}%")
    for timing, sets in summary["by_set"].items():
        print(f"{timing} by set: " + ", ".join(f"{name} {values['fastest_pct']:+.2f}% to {values['slowest_pct']:+.2f}%"
                                              for name, values in sets.items()))
    path = report.accuracy_path(reports, arguments.corner)
    figures = json.loads(path.read_text()) if path.is_file() else {}
    figures.update({name: round(summary[name], 4) for name in ("chain_worst_pct", "opensta_median_pct",
                                                               "liberty_path_worst_pct")},
                   chains_timed=summary["chains_timed"], paths=summary["paths"], node_slews=summary["node_slews"],
                   refused=summary["refused"], untimed=untimed, outside_bracket=summary["outside_bracket"],
                   bracket_outside_count=summary["bracket_outside_count"], by_flavour=summary["by_flavour"],
                   by_set=summary["by_set"],
                   split=summary["split"])
    path.write_text(json.dumps(figures, indent=1))
    if unlisted:
        print(f"error: {unlisted} chain and input edge pairs have a stage without a model that no pending row "
              f"names", file=sys.stderr)
        return 2
    return 0


def command_probe(arguments):
    from . import characterise, fit
    results = characterise.probe(arguments.build, arguments.seed, arguments.count, _corner(arguments.corner),
                                 arguments.workers)
    ratio, label = fit.worst([item["ratio"] for item in results],
                             [f"{item['arc']} ({item['side']}) {item['table']} at {item['slew']:g} ps, "
                              f"{item['load']:g} fF" for item in results])
    print(f"probe seed {arguments.seed}: {arguments.count} points, {len(results)} values, worst ratio {ratio:.3f} "
          f"at {label}")
    for item in results:
        if item["ratio"] > 1:
            print(f"  above 1: {item['arc']} ({item['side']}) {item['table']} at {item['slew']:g} ps, "
                  f"{item['load']:g} fF: model {item['model_ps']:.2f} ps, ngspice {item['ngspice_ps']:.2f} ps, "
                  f"ratio {item['ratio']:.2f}")
    return 0


def command_map(arguments):
    from . import mapping, sequential
    pending = dict(read_pending(PENDING))
    libraries = sorted((Path(arguments.build) / "liberty" / arguments.corner).glob(f"arc_effort_*_{arguments.corner}.lib"))
    if not libraries:
        print("error: no merged library to map onto", file=sys.stderr)
        return 2
    results, failed = {}, 0
    for library in libraries:
        folder = Path(arguments.build) / "mapping" / library.stem
        try:
            found = mapping.map_adder(library, Path("tests/cases/ripple_adder.v"), folder)
        except mapping.MappingError as error:
            print(f"error: {library.stem}: {mapping.TOP}: {error}", file=sys.stderr)
            results[library.stem] = {"error": str(error)}
            failed += 1
        else:
            results[library.stem] = found
            print(f"{library.stem}: {_cells_used(found)}, proved equal to the RTL")

        # the counter is reported beside the adder; a library without the flop is refused under the flop's pending
        # row, and fails without one
        flop = sequential.flop_name(library.stem.split("_")[2])
        row = f"arc-effort:liberty:{flop}/{arguments.corner}/present"
        if flop not in mapping.flop_cells(library) and row in pending:
            print(f"{library.stem}: {mapping.COUNTER} refused, {flop} is left out (pending {row}: {pending[row]})")
            results[library.stem][mapping.COUNTER] = {"refused": row}
            continue
        try:
            found = mapping.map_counter(library, Path(f"tests/cases/{mapping.COUNTER}.v"), folder / mapping.COUNTER)
        except mapping.MappingError as error:
            print(f"error: {library.stem}: {mapping.COUNTER}: {error}", file=sys.stderr)
            results[library.stem][mapping.COUNTER] = {"error": str(error)}
            failed += 1
        else:
            results[library.stem][mapping.COUNTER] = found
            print(f"{library.stem}: {mapping.COUNTER}: {_cells_used(found)}, {found['flops']} flops, simulated "
                  f"{found['simulation']['cycles']} cycles equal to the RTL")
    out = Path(arguments.build) / "reports" / "mapping.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1, default=str))
    return 2 if failed else 0


def _cells_used(found):
    cells_used = ", ".join(f"{count} {name}" for name, count in sorted(found["cells"].items()))
    return f"{sum(found['cells'].values())} cells ({cells_used})"


def command_deck(arguments):
    from . import cells, decks
    cell = cells.cell(arguments.cell)
    header = kit.read_header(kit.header_liberty(arguments.corner, cell.flavour))
    state = cell.side_state(arguments.pin, arguments.side) if arguments.side else cell.side_states(arguments.pin)[0]
    if arguments.h:
        text = decks.delay_bench(cell, state, header, _corner(arguments.corner), h=arguments.h, drive="chain")
        values = decks.gate_parameters(arguments.h, _corner(arguments.corner))
    else:
        model = json.loads(report.model_path(arguments.build, arguments.corner, cell.name).read_text())
        shape = model["driver_shape"]
        text = decks.delay_bench(cell, state, header, _corner(arguments.corner), drive="pwl", shape=shape)
        values = decks.parameters(arguments.slew, arguments.load, "pwl", shape, corner=_corner(arguments.corner))
    sys.stdout.write(decks.with_parameters(text, values))
    return 0


def command_refit_cases(arguments):
    """The refit tests' cases, written from the fresh models of a full build."""
    from . import characterise, fit
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, name, pin in characterise.REFIT_CASES:
        source = report.model_path(arguments.build, corner, name)
        if not source.is_file():
            print(f"error: {name} has no fresh model at {corner} ({source}); run make first", file=sys.stderr)
            return 2
        try:
            case = characterise.pin_case(json.loads(source.read_text()), pin)
        except fit.FitError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        case["generated_by"] = "arc-effort refit-cases, from the fresh model of a full make; do not edit"
        path = out / f"{corner}_{name}_{pin}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {path}: {len(case['arcs'])} arcs of {name} {pin} at {corner}")
    return 0


FRESH = "read the fresh models of the build folder instead of the shipped ones"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arc-effort")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, run, text, positional=None, workers=True, corner=True):
        step = commands.add_parser(name, help=text)
        if positional:
            step.add_argument(positional, nargs="*")
        if corner:
            step.add_argument("--corner", default="tt")
        if workers:
            step.add_argument("--workers", type=int)
        step.set_defaults(run=run)
        return step

    add("characterise", command_characterise, "measure, fit and judge the arcs of cells", "cells")
    step = add("flop", command_flop, "measure, fit and judge the flop of flavours: clock to QN, setup, hold, "
               "pulse width, power and leakage", "flavours")
    step.add_argument("--sample", action="store_true",
                      help="the CI sample: clock to QN, the setup table of D rising on the committed axes, and one "
                           "point of each other bench")
    step = add("ranges", command_ranges, "measure the ends of cells, or of every cell of flavours, at the frozen "
               "axes of a corner", "names")
    step.add_argument("--re-axis", action="store_true",
                      help="set new frozen axes from every arc of the flavours; every cell must be built again")
    add("publish", command_publish, "copy the shipped set of a corner into the repository", workers=False)
    add("sweep", command_sweep, "the transfer curves of every arc at supplies from 0.10 to 0.80 V", "cells")
    add("sizing", command_sizing, "the FO4 delay of INVx1 over its gate lengths and fin counts", "flavours")
    add("liberty", command_liberty, "write one Liberty file per cell and merge them per flavour", workers=False)
    add("report", command_report, "write the accuracy figures and the arc table", workers=False)
    add("sizes", command_sizes, "compare g, p, the pin capacitance and the FO4 energy of the kinds built at two "
        "sizes, over every corner", workers=False, corner=False)
    step = add("flavours", command_flavours, "print the slowest and fastest flavour of every arc at FO4, and the "
               "slowest and fastest flavour and corner pair", workers=False)
    step.add_argument("--write", action="store_true",
                      help="write the pairs into the parameter file of every corner built")
    step = add("accuracy", command_accuracy, "print the accuracy figures for signoff, the worse of the fresh and "
               "the committed reports of every corner", workers=False, corner=False)
    step.add_argument("--corner", help="one corner only; without it, the worst over every corner")
    step = add("chain", command_chain, "time chains of cells with the fitted model", workers=False)
    step.add_argument("files", nargs="+", help="chain files or folders of them")
    step.add_argument("--build", dest="fresh", action="store_true", help=FRESH)
    step.add_argument("--input-slew", type=float)
    step.add_argument("--extrapolate", action="store_true")
    step.add_argument("--csv", action="store_true")
    step.add_argument("--period", type=float, metavar="PS",
                      help="clock period; prints the required time and margin of every path at its capture flop")
    step.add_argument("--clock-slew", type=float, metavar="PS",
                      help="slew of the capture clock, by default the slew at the chain's first input")
    add("correction", command_correction, "fit the edge-shape correction and choose its form on the tuning chains",
        "files")
    add("capacitance", command_capacitance, "choose the written pin capacitance on the tuning chains", "files")
    step = add("chains", command_chains, "check the chain cases against ngspice and OpenSTA", "files")
    step.add_argument("--build", dest="fresh", action="store_true", help=FRESH)
    step = add("probe", command_probe, "score the model at random points inside the written ranges")
    step.add_argument("--seed", type=int, required=True)
    step.add_argument("--count", type=int, default=20)
    add("map", command_map, "map the ripple adder and the counter onto every merged library, prove the adder "
        "equal and simulate the counter against its RTL", workers=False)
    step = add("refit-cases", command_refit_cases, "write the refit tests' cases from the fresh models of a full "
               "build", workers=False, corner=False)
    step.add_argument("--out", default="tests/cases/refit")
    step = add("deck", command_deck, "print one rendered deck with one run's values, for ngspice -b", workers=False)
    step.add_argument("cell")
    step.add_argument("pin")
    step.add_argument("--side")
    step.add_argument("--h", type=int, default=0)
    step.add_argument("--slew", type=float, default=20.0)
    step.add_argument("--load", type=float, default=1.0)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kit.KitError, report.ReportError, CapacitanceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
