import math

from . import cells, report

PAIRS = (("NAND2xp33", "NAND2xp5"), ("INVxp33", "INVx1"))
EDGES = ("rise", "fall")
QUANTITIES = ("g", "p", "cin_ff", "written_ff", "fo4_energy_fj")
COLUMNS = ("pair", "corner", "flavour", "pin", "side", "edge",
           *(f"{quantity}_{part}" for quantity in QUANTITIES for part in ("small", "large", "ratio")), "kept")


class SizeError(RuntimeError):
    pass


def _number(row, column):
    value = row.get(column)
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise SizeError(f"{row['cell']} pin {row['pin']} ({row['side']}) {row['edge']} at {row['corner']}: "
                        f"{column} = {value!r} is not a number")
    return number


def _values(row):
    # the pin capacitances are the means of the rising and falling figures
    return {"g": _number(row, "g"), "p": _number(row, "p"),
            "cin_ff": (_number(row, "cin_rise_ff") + _number(row, "cin_fall_ff")) / 2,
            "written_ff": (_number(row, "written_rise_ff") + _number(row, "written_fall_ff")) / 2,
            "fo4_energy_fj": _number(row, "fo4_energy_fj")}


def _order(row):
    return row["pin"], row["side"], EDGES.index(row["edge"])


def pair_rows(rows):
    """One row per pair, corner, flavour, pin, side and edge, with the large cell's figures over the small one's."""
    kinds = {kind for pair in PAIRS for kind in pair}
    places = list(dict.fromkeys((row["corner"], row["flavour"]) for row in rows))
    if not places:
        raise SizeError("no parameter rows to compare")
    found = {}
    for row in rows:
        if row["cell"].split("_")[0] not in kinds:
            continue
        arcs = found.setdefault((row["corner"], row["cell"]), {})
        key = (row["pin"], row["side"], row["edge"])
        if key in arcs:
            raise SizeError(f"{row['cell']} pin {row['pin']} ({row['side']}) {row['edge']} appears twice at "
                            f"{row['corner']}")
        arcs[key] = row

    out = []
    for small, large in PAIRS:
        pins = cells.variables(cells.parse(cells.CATALOGUE[small]))
        for corner, flavour in places:
            names = {kind: f"{kind}_ASAP7_75t_{flavour}" for kind in (small, large)}
            arcs = {kind: found.get((corner, names[kind]), {}) for kind in (small, large)}
            for kind in (small, large):
                if not arcs[kind]:
                    raise SizeError(f"{names[kind]} has no rows at {corner}")
                missing = sorted(pins - {pin for pin, _, _ in arcs[kind]})
                if missing:
                    raise SizeError(f"{names[kind]} has no rows of pin {', '.join(missing)} at {corner}")
            sides = sorted({(pin, side) for kind in (small, large) for pin, side, _ in arcs[kind]})
            for pin, side in sides:
                for edge in EDGES:
                    for kind in (small, large):
                        if (pin, side, edge) not in arcs[kind]:
                            raise SizeError(f"{names[kind]} has no {edge} row of pin {pin} ({side}) at {corner}")
                    first, second = (arcs[kind][(pin, side, edge)] for kind in (small, large))
                    values = {kind: _values(row) for kind, row in ((small, first), (large, second))}
                    row = {"pair": f"{small}/{large}", "corner": corner, "flavour": flavour, "pin": pin,
                           "side": side, "edge": edge,
                           "kept": "yes" if first.get("kept") == second.get("kept") == "yes" else "no"}
                    for quantity in QUANTITIES:
                        below, above = values[small][quantity], values[large][quantity]
                        if below == 0:
                            raise SizeError(f"{names[small]} pin {pin} ({side}) {edge} at {corner}: {quantity} is "
                                            f"zero, so it has no ratio")
                        row.update({f"{quantity}_small": below, f"{quantity}_large": above,
                                    f"{quantity}_ratio": above / below})
                    out.append(row)
    return out


def write_rows(path, rows):
    return report.write_csv(path, rows, COLUMNS, digits=5)


def largest_spread(rows, quantity):
    """The row whose large/small ratio lies furthest from 1; a tie goes to the first flavour, pin and edge."""
    return min(rows, key=lambda row: (-abs(row[f"{quantity}_ratio"] - 1), row["flavour"], *_order(row)))


def _span(rows, quantity):
    ratios = [row[f"{quantity}_ratio"] for row in rows]
    return f"{min(ratios):.3f} to {max(ratios):.3f}"


def summary(rows):
    lines = ["| pair | corner | g spread | at | p spread | at | C_in ratio | written ratio | FO4 energy ratio, rise | "
             "FO4 energy ratio, fall |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for pair, corner in dict.fromkeys((row["pair"], row["corner"]) for row in rows):
        group = [row for row in rows if row["pair"] == pair and row["corner"] == corner]
        cells_of = [pair, corner]
        for quantity in ("g", "p"):
            row = largest_spread(group, quantity)
            ratio = row[f"{quantity}_ratio"]
            cells_of += [f"{100 * abs(ratio - 1):.1f}% ({ratio:.3f})",
                         f"{row['flavour']} {row['pin']} {row['edge']}"]
        cells_of += [_span(group, "cin_ff"), _span(group, "written_ff")]
        cells_of += [_span([row for row in group if row["edge"] == edge], "fo4_energy_fj") for edge in EDGES]
        lines.append("| " + " | ".join(cells_of) + " |")
    return "\n".join(lines) + "\n"
