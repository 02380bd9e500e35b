import re
from pathlib import Path

import numpy

from . import cells, decks, kit, measure, report

LENGTHS_NM = tuple(range(20, 31))
FINS = tuple(range(1, 7))
KIT_SIZING = {"nmos_l_nm": 20, "pmos_l_nm": 20, "nmos_fins": 3, "pmos_fins": 3}
FANOUT = 4
COLUMNS = ("flavour", "sweep", "nmos_l_nm", "pmos_l_nm", "nmos_fins", "pmos_fins", "fo4_rise_ps", "fo4_fall_ps",
           "fo4_mean_ps", "kit_sizing")
_DEVICE = re.compile(r"^(N\S+\s+(?:\S+\s+){4})([np]mos_\w+)(.*)$")


class SizingError(RuntimeError):
    pass


def check(nmos_l_nm, pmos_l_nm, nmos_fins, pmos_fins):
    for name, value in (("nMOS length", nmos_l_nm), ("pMOS length", pmos_l_nm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{name} must be a positive length in nm, not {value!r}")
    for name, value in (("nMOS fins", nmos_fins), ("pMOS fins", pmos_fins)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"{name} must be a whole count of 1 or more, not {value!r}")


def sized_name(flavour, nmos_l_nm, pmos_l_nm, nmos_fins, pmos_fins):
    check(nmos_l_nm, pmos_l_nm, nmos_fins, pmos_fins)
    return f"INVx1n{nmos_l_nm:g}p{pmos_l_nm:g}f{nmos_fins}x{pmos_fins}_ASAP7_75t_{flavour}"


def resize(text, original, name, nmos_l_nm, pmos_l_nm, nmos_fins, pmos_fins):
    """The prepared netlist of a cell under a new name, with the length and fin count of every device set; the
    parasitics of the kit's layout stay as they are. A copy that changes no device fails."""
    check(nmos_l_nm, pmos_l_nm, nmos_fins, pmos_fins)
    lines, changed = [], 0
    for line in text.replace(original, name).splitlines():
        match = _DEVICE.match(line)
        if match:
            kind = match.group(2)
            length, fins = (nmos_l_nm, nmos_fins) if kind.startswith("nmos") else (pmos_l_nm, pmos_fins)
            rest = re.sub(r"\bL=\S+", f"L={length:g}e-09", match.group(3))
            rest = re.sub(r"\bnfin=\S+", f"nfin={fins}", rest)
            if "L=" not in rest or "nfin=" not in rest:
                raise SizingError(f"device line {line!r} has no L= or nfin= to set")
            line = match.group(1) + kind + rest
            changed += 1
        lines.append(line)
    if not changed:
        raise SizingError(f"the netlist of {original} holds no device to size")
    return "\n".join(lines) + "\n"


def write_sized(build, flavour, sizes):
    original = decks.inverter(flavour)
    name = sized_name(flavour, **sizes)
    text = resize(kit.prepare(original), original, name, **sizes)
    path = Path(build) / "netlist" / flavour / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return name


def sized_cell(name):
    base, flavour = kit.split_cell(name)
    return cells.Cell(name, base, flavour, "!A", ("A",), "Y", ("VSS", "VDD", "A", "Y"))


def points(flavour):
    """Both sweeps of a flavour; each holds the kit's own sizing, so they share that run."""
    found = [("length", {"nmos_l_nm": nmos, "pmos_l_nm": pmos, "nmos_fins": 3, "pmos_fins": 3})
             for nmos in LENGTHS_NM for pmos in LENGTHS_NM]
    found += [("fins", {"nmos_l_nm": 20, "pmos_l_nm": 20, "nmos_fins": nmos, "pmos_fins": pmos})
              for nmos in FINS for pmos in FINS]
    return found


def minimum(grid):
    """Row and column of the smallest value of a grid; ties go to the first in row order."""
    values = numpy.asarray(grid, dtype=float)
    if values.ndim != 2 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise SizingError("a delay grid must be a finite table of two axes")
    index = int(numpy.argmin(values))
    return divmod(index, values.shape[1])


def sweep(build, flavours, header_of, corner, workers=None):
    """The FO4 delay of every sized INVx1 of the flavours, driving four copies of itself."""
    rows = []
    for flavour in flavours:
        runner = measure.Runner(str(build), header_of(flavour), corner, workers=workers)
        kit.write_prepared(decks.inverter(flavour), build)
        items = points(flavour)
        tasks = []
        for _, sizes in items:
            cell = sized_cell(write_sized(build, flavour, sizes))
            tasks += runner.gate_tasks(cell, cell.side_states("A")[0], (FANOUT,))
        outcomes = runner.run(tasks, f"{flavour} sizing")
        for (kind, sizes), outcome in zip(items, outcomes):
            state = sized_cell(sized_name(flavour, **sizes)).side_states("A")[0]
            found = runner.gate_results(state, (FANOUT,), [outcome])[FANOUT]["points"]
            rise, fall = found["rise"].delay, found["fall"].delay
            rows.append({"flavour": flavour, "sweep": kind, **sizes, "fo4_rise_ps": rise, "fo4_fall_ps": fall,
                         "fo4_mean_ps": (rise + fall) / 2, "kit_sizing": "yes" if sizes == KIT_SIZING else "no"})
    return rows


def grid_of(rows, flavour, kind, key):
    """The values of one sweep as a table, nMOS along the rows and pMOS along the columns, with both axes."""
    axis_key = ("nmos_l_nm", "pmos_l_nm") if kind == "length" else ("nmos_fins", "pmos_fins")
    chosen = [row for row in rows if row["flavour"] == flavour and row["sweep"] == kind]
    first = sorted({row[axis_key[0]] for row in chosen})
    second = sorted({row[axis_key[1]] for row in chosen})
    table = numpy.full((len(first), len(second)), numpy.nan)
    for row in chosen:
        table[first.index(row[axis_key[0]]), second.index(row[axis_key[1]])] = row[key]
    return first, second, table


def write_rows(path, rows):
    return report.write_csv(path, rows, COLUMNS, digits=4)


def draw(rows, folder):
    """Contours of the FO4 rise, fall and mean delay over each sweep, with the kit's sizing and the smallest
    mean marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    paths = []
    for flavour in sorted({row["flavour"] for row in rows}):
        for kind, unit in (("length", "gate length (nm)"), ("fins", "fins")):
            figure, axes = pyplot.subplots(1, 3, figsize=(13, 4))
            for axis, key, title in zip(axes, ("fo4_rise_ps", "fo4_fall_ps", "fo4_mean_ps"),
                                        ("FO4 rise (ps)", "FO4 fall (ps)", "FO4 mean (ps)")):
                first, second, table = grid_of(rows, flavour, kind, key)
                lines = axis.contour(second, first, table, levels=12, linewidths=0.8)
                axis.clabel(lines, fontsize=6, fmt="%.1f")
                kit_point = ((KIT_SIZING["pmos_l_nm"], KIT_SIZING["nmos_l_nm"]) if kind == "length"
                             else (KIT_SIZING["pmos_fins"], KIT_SIZING["nmos_fins"]))
                axis.plot(*kit_point, "k^", label="kit sizing", clip_on=False, zorder=5)
                if key == "fo4_mean_ps":
                    row, column = minimum(table)
                    axis.plot(second[column], first[row], "r*", markersize=9, label="smallest mean", clip_on=False,
                              zorder=6)
                axis.set_xlabel(f"pMOS {unit}")
                axis.set_ylabel(f"nMOS {unit}")
                axis.set_title(f"{title}, INVx1_{flavour} at TT")
                axis.legend(fontsize=6)
            figure.suptitle("parasitics of the kit's INVx1 layout, unchanged with the sizes", fontsize=8)
            figure.tight_layout()
            path = Path(folder) / f"sizing_{flavour}_{kind}.png"
            figure.savefig(path, dpi=110)
            pyplot.close(figure)
            paths.append(path)
    return paths
