import argparse
import importlib.metadata
import re
import sys
from pathlib import Path

PROJECT = "arc-effort"
HEADER = ("# every Python package of the build environment, pinned; written by `make pins` "
          "(python -m arc_effort.pins --write constraints.txt) in an environment installed from these pins\n")
LINE = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!_-]+)$")


class PinError(RuntimeError):
    pass


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def installed():
    """Name and version of every distribution of the running environment but the project itself."""
    found = {}
    for distribution in importlib.metadata.distributions():
        name = distribution.metadata["Name"]
        if not name or normal(name) == PROJECT:
            continue
        found[normal(name)] = (name, distribution.version)
    return found


def text(packages):
    return HEADER + "".join(f"{name}=={version}\n" for name, version in
                            sorted(packages.values(), key=lambda item: normal(item[0])))


def read(path):
    """The pins of a constraints file; a line that is neither a comment nor NAME==VERSION fails."""
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path} is missing; run make pins in the environment that builds the shipped set")
    pins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise PinError(f"{path} line {number}: {line!r} is not NAME==VERSION")
        if normal(match[1]) in pins:
            raise PinError(f"{path} line {number}: {match[1]} is pinned twice")
        pins[normal(match[1])] = (match[1], match[2])
    if not pins:
        raise PinError(f"{path} pins nothing")
    return pins


def differences(pins, found):
    """Every package whose installed version is not its pin, that is pinned but missing, or that is unpinned."""
    problems = []
    for key, (name, version) in sorted(pins.items()):
        if key not in found:
            problems.append(f"{name} is pinned at {version} but not installed")
        elif found[key][1] != version:
            problems.append(f"{name} is {found[key][1]}, pinned at {version}")
    for key, (name, version) in sorted(found.items()):
        if key not in pins:
            problems.append(f"{name} {version} is installed but not pinned")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arc_effort.pins",
                                     description="Write the installed versions of the build environment as pins.")
    parser.add_argument("--write", metavar="FILE", required=True, help="the constraints file to write")
    arguments = parser.parse_args(argv)
    Path(arguments.write).write_text(text(installed()))
    print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
