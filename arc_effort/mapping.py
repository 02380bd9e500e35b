import json
import os
import re
import shutil
import subprocess
import time
from collections import Counter
from pathlib import Path

YOSYS = "yosys"
IVERILOG = "iverilog"
VVP = "vvp"
TOP = "ripple_adder"
COUNTER = "counter4"
TIMEOUT = 300

# &nf stops with "Cannot find buffer gate" and then crashes when the library has no buffer, as every
# arc-effort library does, so the classic mapper is run in its place.
ABC_SCRIPT = """\
strash
&get -n
&fraig -x
&put
scorr
dc2
dretime
strash
dch -f
map
"""

_CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.M)
_COMMENT = re.compile(r"/\*.*?\*/", re.S)
_FF = re.compile(r"(?<![\w\"])ff\s*\(")
_TRACE = re.compile(r"^cycle (\d+) (\w+) (\S+)$", re.M)
_ERROR = re.compile(r"^(?:ERROR:|.*Assertion .* failed).*$", re.M)
_SUCCESS = "SAT proof finished - no model found: SUCCESS!"
_FAIL = "SAT proof finished - model found: FAIL!"
_ASSERT = "Import proof for assert:"
_PORT = re.compile(r"^\s+\\in_(\w+)\s+(-?\d+)\s+\S+\s+([01xz]+)\s*$", re.M)


class MappingError(RuntimeError):
    pass


def _quoted(path):
    return '"' + str(Path(path).resolve()) + '"'


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"the {what} {path} does not exist")
    return path


def _liberty_text(liberty):
    path = _existing(liberty, "Liberty file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"cannot read the Liberty file {path}: {error}") from None


def library_cells(liberty):
    names = frozenset(_CELL.findall(_liberty_text(liberty)))
    if not names:
        raise MappingError(f"the Liberty file {liberty} holds no cell")
    return names


def flop_cells(liberty):
    text = _COMMENT.sub("", _liberty_text(liberty))
    starts = list(_CELL.finditer(text))
    ends = [match.start() for match in starts[1:]] + [len(text)]
    return frozenset(match.group(1) for match, end in zip(starts, ends) if _FF.search(text, match.end(), end))


def _yosys(folder, name, commands):
    if shutil.which(YOSYS) is None:
        raise MappingError(f"{YOSYS} is not on PATH")
    script = folder / f"{name}.ys"
    script.write_text("\n".join(commands) + "\n")

    # abc works in a folder under TMPDIR and fails when that path is long
    environment = {**os.environ, "TMPDIR": "/tmp"}
    environment.setdefault("TERM", "dumb")
    try:
        result = subprocess.run([YOSYS, "-s", script.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish {script} within {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    return result.returncode, text


def _failed(name, status, text):
    errors = _ERROR.findall(text) or text.strip().splitlines()[-3:] or ["no output"]
    return MappingError(f"yosys {name} exited with status {status}: {' | '.join(errors)}")


# cell check

def check_cells(netlist, liberty, folder, top=TOP):
    netlist = _existing(netlist, "netlist")
    allowed = library_cells(liberty)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # proc turns any behavioural block into generic cells, so it cannot slip past the check
    status, text = _yosys(folder, "cells", [
        f"read_liberty -lib {_quoted(liberty)}",
        f"read_verilog {_quoted(netlist)}",
        f"hierarchy -top {top}",
        "proc",
        "write_json cells.json",
    ])
    if status != 0:
        raise _failed("cells", status, text)
    modules = json.loads((folder / "cells.json").read_text())["modules"]

    built = sorted(name for name, module in modules.items()
                   if name != top and name not in allowed and "blackbox" not in module.get("attributes", {}))
    if built:
        raise MappingError(f"{netlist.name} is not flat, it defines {', '.join(built)}")

    counts = Counter()
    generic, foreign = set(), set()
    ties = 0
    for cell in modules[top].get("cells", {}).values():
        kind = cell["type"].lstrip("\\")
        if kind.startswith("$"):
            generic.add(kind)
        elif kind not in allowed:
            foreign.add(kind)
        counts[kind] += 1
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) != "output":
                ties += sum(1 for bit in bits if bit in ("0", "1"))
    if generic:
        raise MappingError(f"{netlist.name} keeps generic gates: {', '.join(sorted(generic))}")
    if foreign:
        raise MappingError(f"{netlist.name} uses cells outside {Path(liberty).name}: {', '.join(sorted(foreign))}")

    # the library has no tie cell, so a constant on a cell input or an output is counted and kept
    for port in modules[top]["ports"].values():
        if port["direction"] == "output":
            ties += sum(1 for bit in port["bits"] if bit in ("0", "1"))
    undriven = [port for port in modules[top]["ports"].values() if any(bit in ("x", "z") for bit in port["bits"])]
    if undriven:
        raise MappingError(f"{netlist.name} leaves output bits undriven")
    return {"cells": dict(sorted(counts.items())), "ties": ties}


# equivalence proof

def verdict(text):
    if _SUCCESS in text and _ASSERT in text:
        return
    if _FAIL in text:
        example = ", ".join(f"{name}={value}" for name, value, _ in _PORT.findall(text))
        raise MappingError(f"the netlist differs from the RTL, for example at {example or 'an unprinted input'}")
    raise MappingError("the proof printed no verdict")


def prove(rtl, netlist, liberty, folder, top=TOP):
    rtl = _existing(rtl, "RTL file")
    netlist = _existing(netlist, "netlist")
    _existing(liberty, "Liberty file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # without -lib the cells are read as logic from their function strings
    status, text = _yosys(folder, "proof", [
        f"read_verilog {_quoted(rtl)}",
        f"hierarchy -top {top}",
        "proc",
        f"rename {top} gold",
        f"read_liberty {_quoted(liberty)}",
        f"read_verilog {_quoted(netlist)}",
        f"rename {top} gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-ports miter",
    ])
    if status != 0 and _FAIL not in text:
        raise _failed("proof", status, text)
    verdict(text)


# synthesis

def synthesise(liberty, rtl, folder, top=TOP, flops=False):
    rtl = _existing(rtl, "RTL file")
    library_cells(liberty)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "abc.script").write_text(ABC_SCRIPT)

    # yosys caches the library for abc under the path as written, so a full path keeps two
    # libraries of the same relative name apart
    status, text = _yosys(folder, "synth", [
        f"read_verilog {_quoted(rtl)}",
        f"synth -flatten -top {top}",
        *([f"dfflibmap -liberty {_quoted(liberty)}"] if flops else []),
        f"abc -script abc.script -liberty {_quoted(liberty)}",
        "opt_clean -purge",
        "write_verilog -noattr -noexpr mapped.v",
    ])
    if status != 0:
        raise _failed("synth", status, text)
    return folder / "mapped.v"


def map_adder(liberty, rtl, folder, top=TOP):
    start = time.monotonic()
    netlist = synthesise(liberty, rtl, folder, top)
    result = check_cells(netlist, liberty, folder, top)
    prove(rtl, netlist, liberty, folder, top)
    return {**result, "netlist": netlist, "seconds": round(time.monotonic() - start, 2)}


# counter with flops

CYCLES = 40
CLOCK = "clk"
OUTPUT, WIDTH = "q", 4
# the count wraps at cycle 18, and the reset at cycle 30 comes with enable asserted to show that reset wins
RESETS = (0, 30)
HOLDS = (0, 6, 7, 21)


def stimulus(cycles=CYCLES):
    return [{"reset": int(cycle in RESETS), "enable": int(cycle not in HOLDS)} for cycle in range(cycles)]


def check_flops(cells, liberty):
    flops = flop_cells(liberty)
    count = sum(number for name, number in cells.items() if name in flops)
    if not count:
        raise MappingError(f"the mapped netlist holds no flop cell of {Path(liberty).name}")
    return count


def cell_models(liberty, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # without -lib every cell becomes a module built from its function strings and its ff group
    status, text = _yosys(folder, "models", [
        f"read_liberty {_quoted(liberty)}",
        "write_verilog -noattr cell_models.v",
    ])
    if status != 0:
        raise _failed("models", status, text)
    return folder / "cell_models.v"


def bench_text(top, rows):
    inputs = list(rows[0])
    lines = [
        "module bench;",
        f"  reg {CLOCK} = 1'b0;",
        *(f"  reg {name};" for name in inputs),
        f"  wire [{WIDTH - 1}:0] {OUTPUT};",
        "",
        f"  {top} dut (" + ", ".join(f".{name}({name})" for name in [CLOCK, *inputs, OUTPUT]) + ");",
        "",
        f"  always #5 {CLOCK} = ~{CLOCK};",
        "",
        "  initial begin",
    ]
    # inputs change on the falling edge and the output is read there, so zero-delay gates cannot race the clock
    for cycle, row in enumerate(rows):
        lines.append("    " + " ".join(f"{name} = 1'b{value};" for name, value in row.items()))
        lines.append(f"    @(negedge {CLOCK}) $display(\"cycle {cycle} {OUTPUT} %b\", {OUTPUT});")
    lines += ["    $finish(0);", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def read_trace(text, cycles, what):
    found = [(int(cycle), value) for cycle, name, value in _TRACE.findall(text) if name == OUTPUT]
    if not found:
        raise MappingError(f"the simulation of the {what} printed nothing")
    if [cycle for cycle, _ in found] != list(range(cycles)):
        raise MappingError(f"the simulation of the {what} printed {len(found)} cycles, not cycles 0 to {cycles - 1}")
    return [value for _, value in found]


def compare_traces(expected, found, rows, top=COUNTER):
    if len(expected) != len(rows) or len(found) != len(rows):
        raise MappingError(f"the traces hold {len(expected)} and {len(found)} cycles, not {len(rows)}")
    for cycle, (want, got, row) in enumerate(zip(expected, found, rows)):
        inputs = ", ".join(f"{name} {value}" for name, value in row.items())
        if len(want) != WIDTH or set(want) - {"0", "1"}:
            raise MappingError(f"the RTL gives {OUTPUT} = {want} at cycle {cycle} ({inputs}), not a known value")
        if got != want:
            raise MappingError(f"the mapped {top} differs from the RTL at cycle {cycle} ({inputs}): "
                               f"{OUTPUT} = {got} against {want}")


def _run_bench(folder, name, sources):
    for tool in (IVERILOG, VVP):
        if shutil.which(tool) is None:
            raise MappingError(f"{tool} is not on PATH")
    compiled = f"{name}.vvp"
    steps = {"compile": [IVERILOG, "-g2005", "-s", "bench", "-o", compiled, *map(str, sources)],
             "run": [VVP, "-n", compiled]}
    for step, command in steps.items():
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MappingError(f"{command[0]} did not finish the {name} bench within {TIMEOUT} s") from None
        text = result.stdout + result.stderr
        (folder / f"{name}_{step}.log").write_text(text)
        if result.returncode != 0:
            lines = text.strip().splitlines()[-3:] or ["no output"]
            raise MappingError(f"{command[0]} exited with status {result.returncode} on the {name} bench: "
                               f"{' | '.join(lines)}")
    return result.stdout


def simulate(rtl, netlist, liberty, folder, top=COUNTER, cycles=CYCLES):
    rtl = _existing(rtl, "RTL file").resolve()
    netlist = _existing(netlist, "netlist").resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = cell_models(liberty, folder).resolve()
    rows = stimulus(cycles)
    bench = folder / "bench.v"
    bench.write_text(bench_text(top, rows))

    expected = read_trace(_run_bench(folder, "rtl", [bench, rtl]), cycles, "RTL")
    found = read_trace(_run_bench(folder, "gates", [bench, netlist, models]), cycles, f"mapped {top}")
    compare_traces(expected, found, rows, top)
    return {"cycles": cycles, "simulator": IVERILOG}


def map_counter(liberty, rtl, folder, top=COUNTER):
    start = time.monotonic()
    if not flop_cells(liberty):
        raise MappingError(f"{Path(liberty).name} holds no flop cell (no cell with an ff group), so {top} "
                           f"cannot be mapped")
    netlist = synthesise(liberty, rtl, folder, top, flops=True)
    result = check_cells(netlist, liberty, folder, top)
    flops = check_flops(result["cells"], liberty)
    simulation = simulate(rtl, netlist, liberty, folder, top)
    return {**result, "flops": flops, "netlist": netlist, "simulation": simulation,
            "seconds": round(time.monotonic() - start, 2)}
