import concurrent.futures
import ctypes
import ctypes.util
import hashlib
import json
import logging
import math
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

RUNS_PER_WORKER = 200
_MEASURE = re.compile(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+|nan|inf)", re.M)
_FAILURE = re.compile(r"(failed!|^\s*error\b|error:|timestep too small|simulation\(s\) aborted|"
                      r"singular matrix|unknown subckt|could not find|no such file)", re.I | re.M)


# a direct Newton iteration of the operating point can reach NaN inside a kit cell, after which ngspice's own
# gmin and source stepping fail from that state too; such a run is repeated with these options, in this order
OPERATING_POINT_RETRIES = ("klu", "noopiter")
_NO_OPERATING_POINT = re.compile(r"operating point could not be simulated", re.I)


class RunError(RuntimeError):
    pass


@dataclass
class Task:
    deck: str
    params: dict
    measures: tuple
    label: str = ""

    @property
    def title(self):
        return self.deck.splitlines()[0].lstrip("* ")


@dataclass
class Outcome:
    task: Task
    values: dict = None
    error: str = None
    cached: bool = False
    seconds: float = 0.0
    driver: str = ""
    retry: str = ""


@dataclass
class Statistics:
    runs: int = 0
    cached: int = 0
    failed: int = 0
    retried: int = 0
    seconds: float = 0.0
    drivers: set = field(default_factory=set)
    peak_rss_mb: float = 0.0


# shared library drivers

def _library_path():
    for folder in ("/usr/local/lib", "/usr/lib/x86_64-linux-gnu", "/usr/lib"):
        path = os.path.join(folder, "libngspice.so.0")
        if os.path.exists(path):
            return path
    name = ctypes.util.find_library("ngspice")
    if not name:
        raise RunError("libngspice is not installed")
    return name


class _CtypesSession:
    name = "ctypes"

    def __init__(self):
        self.output = []
        library = ctypes.CDLL(_library_path())
        character = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (
            character(lambda message, ident, user: self._take(message)),
            status(lambda message, ident, user: 0),
            leave(lambda code, unload, quit_, ident, user: 0),
            running(lambda flag, ident, user: 0),
        )
        library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                             self._callbacks[3], None)
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library = library

    def _take(self, message):
        # every line comes as "stdout text" or "stderr text"
        self.output.append(message.decode(errors="replace").partition(" ")[2])
        return 0

    def load(self, text):
        self.output.clear()
        lines = [line.encode() for line in text.splitlines() if line.strip()] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self.library.ngSpice_Circ(array)
        return "\n".join(self.output)

    def command(self, text):
        self.output.clear()
        self.library.ngSpice_Command(text.encode())
        return "\n".join(self.output)


class _InSpiceSession:
    name = "InSpice"

    def __init__(self):
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared
        self.shared = NgSpiceShared.new_instance()

    def _collect(self):
        return "\n".join(self.shared._stdout + self.shared._stderr)

    def load(self, text):
        # InSpice counts the kit's model warnings as errors, so its verdict is replaced by
        # this module's own reading of the output
        try:
            self.shared.load_circuit(text)
        except Exception:
            pass
        return self._collect()

    def command(self, text):
        try:
            self.shared.exec_command(text)
        except Exception:
            pass
        return self._collect()


def open_session():
    try:
        return _InSpiceSession()
    except Exception:
        return _CtypesSession()


# cache

_digests = {}


def _digest(path):
    path = Path(path).resolve()
    stamp = path.stat()
    key = (str(path), stamp.st_mtime_ns, stamp.st_size)
    if key not in _digests:
        _digests[key] = kit.file_digest(path)
    return _digests[key]


def simulator_identity():
    path = _library_path()
    if not os.path.isabs(path):
        raise RunError(f"cannot locate the file of {path} to key the cache")
    return _digest(path)


def includes(deck):
    return re.findall(r'^\.include\s+"([^"]+)"', deck, re.M)


def cache_key(deck, params, build, osdi_digest, simulator):
    run_folder = Path(build) / "run" / "key"
    parts = [deck, json.dumps(params, sort_keys=True), osdi_digest, simulator]
    for name in includes(deck):
        path = Path(os.path.normpath(run_folder / name))
        if not path.exists():
            raise RunError(f"included file missing: {name} (from {run_folder})")
        parts.append(_digest(path))
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def _cache_path(build, key):
    return Path(build) / "cache" / key[:2] / f"{key}.json"


def cache_read(build, key):
    path = _cache_path(build, key)
    if not path.exists():
        return None
    return json.loads(path.read_text())


def cache_write(build, key, values):
    path = _cache_path(build, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(values, sort_keys=True))
    temporary.replace(path)


# worker side

_worker = {}


def _initialise(build):
    logging.getLogger("InSpice").setLevel(logging.CRITICAL)
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OMP_WAIT_POLICY"] = "passive"
    folder = Path(build) / "run" / str(os.getpid())
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice's OSDI loop takes its thread count from num_threads, not OMP_NUM_THREADS
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_file()}\nset num_threads=1\n")
    os.chdir(folder)
    _worker.update(build=build, session=open_session(), loaded=None)


def parse_measures(output, wanted):
    values = {}
    for name, value in _MEASURE.findall(output):
        values[name.lower()] = float(value)
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    return values, missing


_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def failure_lines(output):
    """Error lines of a run. A singular matrix in the operating point counts only when no gmin or source
    stepping completed after it, because ngspice reports it on its first attempt and then steps on."""
    lines, singular = [], []
    for line in output.splitlines():
        if _RECOVERED.search(line):
            singular.clear()
            continue
        if _FAILURE.search(line) and "unrecognized parameter" not in line:
            (singular if "singular matrix" in line.lower() else lines).append(line.strip())
    return lines + singular


def with_option(task, option):
    """The task's deck with one more .option line before its .end."""
    lines = task.deck.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise RunError(f"{task.title}: the deck does not end with .end, so no option can be added")
    return "\n".join(lines[:-1] + [f".option {option}", ".end"]) + "\n"


def _attempt(task, deck):
    """One run of a deck with the task's values: its output, error lines and measured values."""
    session = _worker["session"]
    digest = hashlib.sha256(deck.encode()).hexdigest()
    if _worker["loaded"] != digest:
        if _worker["loaded"] is not None:
            session.command("destroy all")
            session.command("remcirc")
        output = session.load(deck)
        problems = failure_lines(output)
        if problems:
            _worker["loaded"] = None
            raise RunError(f"{task.title}: the deck does not load: {problems[0]}")
        _worker["loaded"] = digest
    session.command("destroy all")
    for name, value in task.params.items():
        problems = failure_lines(session.command(f"alterparam {name}={value}"))
        if problems:
            session.command("destroy all")
            raise RunError(f"{task.title} ({task.label}): alterparam {name}={value} failed: {problems[0]}")
    session.command("reset")
    output = session.command("run")
    problems = failure_lines(output)
    values, missing = parse_measures(output, task.measures)
    if problems or missing:
        _worker["loaded"] = None
        session.command("destroy all")
        session.command("remcirc")
    else:
        session.command("destroy all")
    return output, problems, values, missing


def _run(task, key):
    session = _worker["session"]
    start = time.perf_counter()
    tried = []
    output, problems, values, missing = _attempt(task, task.deck)
    for option in OPERATING_POINT_RETRIES:
        if not _NO_OPERATING_POINT.search(output):
            break
        tried.append(option)
        output, problems, values, missing = _attempt(task, with_option(task, option))
    if problems or missing:
        detail = "; ".join(problems[:3]) or "no value printed"
        also = f" (after retries with .option {', then '.join(tried)})" if tried else ""
        raise RunError(f"{task.title} ({task.label}) {task.params}: measure {', '.join(missing) or '-'} failed: "
                       f"{detail}{also}")
    values = {name: values[name] for name in task.measures}
    cache_write(_worker["build"], key, values)
    return values, time.perf_counter() - start, session.name, _peak_rss_mb(), tried[-1] if tried else ""


def _peak_rss_mb():
    try:
        import resource
        return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    except Exception:
        return 0.0


# parent side

def worker_count():
    count = os.environ.get("ARC_EFFORT_WORKERS")
    if count:
        return max(1, int(count))
    return max(1, len(os.sched_getaffinity(0)))


def prepare_build(build, corner_name):
    build = Path(build)
    (build / "kit").mkdir(parents=True, exist_ok=True)
    link = build / "kit" / f"7nm_{kit.CORNERS[corner_name]}.pm"
    target = kit.model_file(corner_name)
    if link.is_symlink() or link.exists():
        if os.path.realpath(link) != os.path.realpath(target):
            link.unlink()
    if not link.exists():
        link.symlink_to(target)
    (build / "run").mkdir(exist_ok=True)


class Engine:
    def __init__(self, build, workers=None, progress=True):
        self.build = os.path.abspath(build)
        self.workers = workers or worker_count()
        self.progress = progress
        self.statistics = Statistics()
        self.osdi = _digest(kit.osdi_file())
        self.simulator = simulator_identity()

    def key(self, task):
        return cache_key(task.deck, task.params, self.build, self.osdi, self.simulator)

    def run(self, tasks, label="runs"):
        outcomes = [None] * len(tasks)
        pending = []
        for index, task in enumerate(tasks):
            key = self.key(task)
            values = cache_read(self.build, key)
            if values is not None and all(name in values for name in task.measures):
                outcomes[index] = Outcome(task, values=values, cached=True)
                self.statistics.cached += 1
            else:
                pending.append((index, key))
        if pending:
            self._simulate(tasks, pending, outcomes, label)
        return outcomes

    def _simulate(self, tasks, pending, outcomes, label):
        # a fresh pool takes at most 200 runs a worker, so no session lives much longer than that;
        # max_tasks_per_child would do it exactly, but the pool hung on two workers once a worker
        # was replaced, and a worker that dies must fail its runs, not hang them
        context = multiprocessing.get_context("spawn")
        workers = min(self.workers, len(pending))
        size = workers * RUNS_PER_WORKER
        done = 0
        last = time.monotonic()
        for first in range(0, len(pending), size):
            batch = pending[first:first + size]
            with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(batch)), mp_context=context,
                                                        initializer=_initialise, initargs=(self.build,)) as pool:
                futures = {pool.submit(_run, tasks[index], key): index for index, key in batch}
                for future in concurrent.futures.as_completed(futures):
                    index = futures[future]
                    try:
                        values, seconds, driver, rss, retry = future.result()
                        outcomes[index] = Outcome(tasks[index], values=values, seconds=seconds, driver=driver,
                                                  retry=retry)
                        self.statistics.runs += 1
                        self.statistics.retried += bool(retry)
                        self.statistics.seconds += seconds
                        self.statistics.drivers.add(driver)
                        self.statistics.peak_rss_mb = max(self.statistics.peak_rss_mb, rss)
                    except Exception as error:
                        outcomes[index] = Outcome(tasks[index], error=str(error) or type(error).__name__)
                        self.statistics.failed += 1
                    done += 1
                    if self.progress and (time.monotonic() - last > 5 or done == len(pending)):
                        last = time.monotonic()
                        retried = f", {self.statistics.retried} after an operating-point retry" \
                            if self.statistics.retried else ""
                        print(f"  {label}: {done}/{len(pending)} simulated, {self.statistics.failed} failed{retried}",
                              file=sys.stderr, flush=True)
