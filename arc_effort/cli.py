import argparse
import json
import sys
from pathlib import Path

from . import characterise, decks, kit, liberty, report

DEFAULT_CELLS = ("INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R")


def _corner(name):
    if name != "tt":
        raise SystemExit(f"corner {name!r} is not characterised yet; only tt is")
    return decks.TT


def command_characterise(arguments):
    names = arguments.cells or list(DEFAULT_CELLS)
    summary = characterise.characterise(arguments.build, names, _corner(arguments.corner), arguments.workers)
    path = Path(arguments.build) / "reports" / f"runs_{arguments.corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary, indent=1))
    print(f"runs: {summary['runs']} simulated, {summary['cached']} from the cache, {summary['failed']} failed, "
          f"{summary['seconds']} s on {summary['workers']} workers, driver {', '.join(summary['drivers']) or '-'}")
    return 1 if summary["failed"] else 0


def command_liberty(arguments):
    models = sorted((Path(arguments.build) / "model" / arguments.corner).glob("*/*.json"))
    if not models:
        raise SystemExit("no models to write; run characterise first")
    by_flavour = {}
    for path in models:
        document = json.loads(path.read_text())
        out_folder = Path(arguments.build) / "liberty" / arguments.corner / "cells"
        kept = liberty.kept_arcs(document)
        if not kept:
            print(f"{document['cell']}: every arc misses, the cell is left out")
            continue
        cell_file = liberty.write_cell(path, out_folder)
        by_flavour.setdefault(document["flavour"], []).append((cell_file, path))
        for record in document["arcs"]:
            if record not in kept:
                print(f"{document['cell']} {record['pin']} {record['side']} left out: {record['reason']}")
    for flavour, items in sorted(by_flavour.items()):
        out = Path(arguments.build) / "liberty" / arguments.corner / f"arc_effort_{flavour}_{arguments.corner}.lib"
        liberty.merge([cell for cell, _ in items], [model for _, model in items], out, arguments.corner)
        print(f"wrote {out} with {len(items)} cells")
    return 0


def command_report(arguments):
    documents = report.load_models(arguments.build, arguments.corner)
    path, figures = report.write_accuracy(arguments.build, arguments.corner)
    table = report.arc_table(documents)
    report.write_parameters(documents, Path(arguments.build) / "reports" / f"parameters_{arguments.corner}.csv")
    (Path(arguments.build) / "reports" / f"arcs_{arguments.corner}.md").write_text(table)
    print(table)
    for name in report.FIGURES:
        print(f"{name} = {figures[name]}")
    for item in figures["left_out"]:
        print(f"left out: arc:{item['arc']} ({item['side']}): {item['reason']}")
    return 0


def command_accuracy(arguments):
    try:
        figures = report.read_accuracy(Path(arguments.build) / "reports" / "accuracy.json")
    except report.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


def command_deck(arguments):
    from . import cells
    header = kit.read_header(kit.header_liberty(arguments.corner))
    cell = cells.cell(arguments.cell)
    state = cell.side_state(arguments.pin, arguments.side) if arguments.side else cell.side_states(arguments.pin)[0]
    if arguments.h:
        text = decks.delay_bench(cell, state, header, _corner(arguments.corner), h=arguments.h, drive="chain")
        values = decks.parameters(0, 0, "chain", gate_load_ff=1.5 * arguments.h)
    else:
        model = json.loads(characterise.model_path(arguments.build, arguments.corner, cell.name).read_text())
        shape = model["driver_shape"]
        text = decks.delay_bench(cell, state, header, _corner(arguments.corner), drive="pwl", shape=shape)
        values = decks.parameters(arguments.slew, arguments.load, "pwl", shape)
    sys.stdout.write(decks.with_parameters(text, values))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arc-effort")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("characterise", help="measure, fit and judge the arcs of cells")
    step.add_argument("cells", nargs="*")
    step.add_argument("--corner", default="tt")
    step.add_argument("--workers", type=int)
    step.set_defaults(run=command_characterise)

    step = commands.add_parser("liberty", help="write one Liberty file per cell and merge them per flavour")
    step.add_argument("--corner", default="tt")
    step.set_defaults(run=command_liberty)

    step = commands.add_parser("report", help="write the accuracy figures and the arc table")
    step.add_argument("--corner", default="tt")
    step.set_defaults(run=command_report)

    step = commands.add_parser("accuracy", help="print the accuracy figures for signoff")
    step.set_defaults(run=command_accuracy)

    step = commands.add_parser("deck", help="print one rendered deck with one run's values, for ngspice -b")
    step.add_argument("cell")
    step.add_argument("pin")
    step.add_argument("--side")
    step.add_argument("--corner", default="tt")
    step.add_argument("--h", type=int, default=0)
    step.add_argument("--slew", type=float, default=20.0)
    step.add_argument("--load", type=float, default=1.0)
    step.set_defaults(run=command_deck)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kit.KitError, liberty.LibertyError, report.ReportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
