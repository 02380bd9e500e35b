import gzip
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import cells, kit

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "chain.tcl"
GROUPS = ("INVBUF", "SIMPLE", "AO", "OA")
EDGES = ("rise", "fall")
TIMEOUT = 300

_PATH = re.compile(r"^path (rise|fall) (-?[0-9.]+) (rise|fall)\s*$", re.M)
_STAGE = re.compile(r"stage (rise|fall) (\w+) (\w+) (rise|fall) (-?[0-9.]+) (-?[0-9.]+)\s*")
_STAGE_LINE = re.compile(r"^stage\b.*$", re.M)
_PROBLEM = re.compile(r"^\s*(Error|Warning)\b.*$", re.M)


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    output_edge: str
    delay: float
    slew: float


@dataclass(frozen=True)
class Timing:
    delays: dict
    end_edges: dict
    stages: dict


# chain description

def _inputs(cell):
    try:
        base, _ = kit.split_cell(cell)
    except kit.KitError as error:
        raise StaError(str(error)) from None
    if base not in cells.CATALOGUE:
        raise StaError(f"{cell}: cell {base!r} is not in the catalogue ({', '.join(cells.CATALOGUE)})")
    tree = cells.parse(cells.CATALOGUE[base])
    return tree, sorted(cells.variables(tree))


def check_stages(stages):
    if not stages:
        raise StaError("a chain needs at least one stage")
    for number, stage in enumerate(stages, 1):
        missing = {"cell", "pin", "side", "fanout", "wire_ff"} - set(stage)
        if missing:
            raise StaError(f"stage {number} lacks {', '.join(sorted(missing))}")
        cell, pin, side = stage["cell"], stage["pin"], stage["side"]
        if not isinstance(side, dict):
            raise StaError(f"stage {number}: the side state must map pin names to 0 or 1, not {side!r}")
        tree, inputs = _inputs(cell)
        if pin not in inputs:
            raise StaError(f"stage {number}: {cell} has no input {pin!r}; its inputs are {', '.join(inputs)}")
        others = sorted(name for name in inputs if name != pin)
        if sorted(side) != others:
            raise StaError(f"stage {number}: the side state of {cell} must name exactly {', '.join(others) or 'no pin'}, "
                           f"not {', '.join(sorted(side)) or 'no pin'}")
        if any(level not in (0, 1) for level in side.values()):
            raise StaError(f"stage {number}: side levels must be 0 or 1, not {side}")
        if cells.evaluate(tree, {**side, pin: 0}) == cells.evaluate(tree, {**side, pin: 1}):
            raise StaError(f"stage {number}: side state {side} of {cell} blocks the path from {pin}")
        fanout = stage["fanout"]
        if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
            raise StaError(f"stage {number}: fanout must be an integer of 1 or more, not {fanout!r}")
        wire = stage["wire_ff"]
        if isinstance(wire, bool) or not isinstance(wire, (int, float)) or not math.isfinite(wire) or wire < 0:
            raise StaError(f"stage {number}: wire_ff must be a finite capacitance of 0 fF or more, not {wire!r}")


def output_net(stages, number):
    return "chain_out" if number == len(stages) else f"net{number}"


def _instance(cell, name, pin, net, side, output):
    connections = [f".{pin}({net})"]
    connections += [f".{other}(1'b{side[other]})" for other in sorted(side)]
    connections.append(f".Y({output})")
    return f"  {cell} {name} ({', '.join(connections)});"


def netlist(stages):
    check_stages(stages)
    count = len(stages)
    lines = ["module chain (chain_in, chain_out);", "  input chain_in;", "  output chain_out;"]
    lines += [f"  wire {output_net(stages, number)};" for number in range(1, count)]
    lines.append("")

    driven = "chain_in"
    for number, stage in enumerate(stages, 1):
        lines.append(_instance(stage["cell"], f"stage{number}", stage["pin"], driven, stage["side"],
                               output_net(stages, number)))
        driven = output_net(stages, number)

    # extra loads, outputs left open
    for number, stage in enumerate(stages, 1):
        last = number == count
        load = stage if last else stages[number]
        copies = stage["fanout"] if last else stage["fanout"] - 1
        for copy in range(1, copies + 1):
            lines.append(_instance(load["cell"], f"load{number}_{copy}", load["pin"],
                                   output_net(stages, number), load["side"], ""))

    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# liberty

def _library_folder():
    try:
        return kit.flow_home() / "platforms" / "asap7" / "lib" / "NLDM"
    except kit.KitError as error:
        raise StaError(str(error)) from None


def _kit_corner(corner):
    if corner not in kit.CORNERS:
        raise StaError(f"unknown corner {corner!r}; the kit has {', '.join(kit.CORNERS)}")
    return kit.CORNERS[corner]


def _group_file(group, flavour, corner):
    pattern = f"asap7sc7p5t_{group}_{kit.FLAVOURS[flavour]}_{_kit_corner(corner)}_nldm_*.lib.gz"
    # the kit ships some files twice under two dates, one a symbolic link to the other
    matches = sorted({path.resolve() for path in _library_folder().glob(pattern)})
    if len(matches) != 1:
        raise StaError(f"expected one kit Liberty matching {pattern}, found {len(matches)}")
    return matches[0]


# keyed on the modification time too, because the own libraries are rewritten by every liberty run
@lru_cache(maxsize=16)
def _cells_of(path, modified):
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt") as handle:
            text = handle.read()
    except (OSError, EOFError) as error:
        raise StaError(f"cannot read the Liberty {path}: {error}") from None
    return frozenset(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M))


def _cells_in(path):
    try:
        modified = path.stat().st_mtime_ns
    except OSError as error:
        raise StaError(f"cannot read the Liberty {path}: {error}") from None
    return _cells_of(path, modified)


def _holder(cell, files, kind):
    holder = next((path for path in files if cell in _cells_in(path)), None)
    if holder is None:
        raise StaError(f"cell {cell} is in none of the {kind} Liberty files "
                       f"({', '.join(path.name for path in files)})")
    return holder


def liberty_files(cell_names, corner="tt"):
    label = f"kit {_kit_corner(corner)}"
    found = []
    for cell in dict.fromkeys(cell_names):
        try:
            _, flavour = kit.split_cell(cell)
        except kit.KitError as error:
            raise StaError(str(error)) from None
        files = [_group_file(group, flavour, corner) for group in GROUPS]
        holder = _holder(cell, files, label)
        if holder not in found:
            found.append(holder)
    return found


def own_liberty_files(paths, cell_names):
    files = [Path(path).resolve() for path in paths]
    if not files:
        raise StaError("no Liberty file given")
    for path in files:
        if not path.is_file():
            raise StaError(f"Liberty file missing: {path}")
    for cell in dict.fromkeys(cell_names):
        _holder(cell, files, "given")
    return files


# run

def _executable():
    path = shutil.which("sta")
    if not path:
        raise StaError("OpenSTA (sta) is not on PATH")
    return path


def _setup(stages, input_slew_ps, libraries, folder):
    loads = " ".join(f"{output_net(stages, number)} {float(stage['wire_ff'])!r}"
                     for number, stage in enumerate(stages, 1))
    script = os.path.relpath(SCRIPT, Path(folder).resolve())
    return "\n".join([
        f"set liberty_files [list {' '.join('{' + str(path) + '}' for path in libraries)}]",
        "set netlist chain.v",
        f"set input_slew {float(input_slew_ps)!r}",
        f"set wire_loads {{{loads}}}",
        f"source {{{script}}}",
    ]) + "\n"


def parse_output(text, stages=None):
    problems = _PROBLEM.findall(text)
    if problems:
        first = _PROBLEM.search(text).group(0).strip()
        raise StaError(f"sta reported {len(problems)} error or warning lines, first: {first}")
    delays, end_edges = {}, {}
    for edge, delay, end in _PATH.findall(text):
        if edge in delays:
            raise StaError(f"sta printed two path lines for a {edge} at the input")
        delays[edge], end_edges[edge] = float(delay), end
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise StaError(f"sta printed no path line for a {' or '.join(missing)} at the input")
    reported = {edge: [] for edge in EDGES}
    for line in _STAGE_LINE.findall(text):
        match = _STAGE.fullmatch(line)
        if not match:
            raise StaError(f"cannot read the stage line {line.strip()!r}; it needs edge, instance, cell, "
                           "output edge, delay and slew")
        edge, instance, cell, output, delay, slew = match.groups()
        reported[edge].append(Stage(instance, cell, output, float(delay), float(slew)))
    if stages is not None:
        expected = [(f"stage{number}", stage["cell"]) for number, stage in enumerate(stages, 1)]
        for edge in EDGES:
            found = [(stage.instance, stage.cell) for stage in reported[edge]]
            if found != expected:
                raise StaError(f"the {edge} path runs through {found}, not through the chain {expected}")
    return Timing(delays, end_edges, reported)


def run_chain(stages, input_slew_ps, folder, libraries=None, corner="tt"):
    executable = _executable()
    if not SCRIPT.is_file():
        raise StaError(f"the OpenSTA script {SCRIPT} is missing")
    check_stages(stages)
    if (isinstance(input_slew_ps, bool) or not isinstance(input_slew_ps, (int, float))
            or not math.isfinite(input_slew_ps) or input_slew_ps <= 0):
        raise StaError(f"input slew must be a positive time in ps, not {input_slew_ps!r}")
    _kit_corner(corner)
    cell_names = [stage["cell"] for stage in stages]
    if libraries is None:
        libraries = liberty_files(cell_names, corner)
    else:
        libraries = own_liberty_files(libraries, cell_names)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(netlist(stages))
    (folder / "run.tcl").write_text(_setup(stages, input_slew_ps, libraries, folder))

    try:
        result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish within {TIMEOUT} s in {folder}") from None
    text = result.stdout + result.stderr
    (folder / "sta.log").write_text(text)
    if result.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:]) or "no output"
        raise StaError(f"sta exited with status {result.returncode} in {folder}: {tail}")
    return parse_output(text, stages)


def time_chain(stages, input_slew_ps, folder, libraries=None, corner="tt"):
    return dict(run_chain(stages, input_slew_ps, folder, libraries, corner).delays)
