from pathlib import Path

from . import chain

# a family is the set of tuning chains whose file names start with its prefix
FAMILIES = {"light": "light_family_", "heavy": "heavy_family_"}
LEAST_TIMED = 16
FOLDER = Path("tests/cases/tuning")


class TuningError(RuntimeError):
    pass


def paths(files=None):
    return list(files) if files else sorted(FOLDER.glob("*.toml"))


def family_of(name):
    for family, prefix in FAMILIES.items():
        if name.startswith(prefix):
            return family
    return None


def timed_counts(names, timed):
    """Chains of each family timed on every input edge, from the chain names of the tuning set and the chain
    name and input edge of every timed pair."""
    edges = {}
    for name, edge in timed:
        edges.setdefault(name, set()).add(edge)
    counts = {family: 0 for family in FAMILIES}
    for name in names:
        family = family_of(name)
        if family and edges.get(name) == set(chain.EDGES):
            counts[family] += 1
    return counts


def check(names, timed, untimed, corner, pending_rows, least=LEAST_TIMED):
    """The lines to print for the tuning set of a choice: each family's timed count, and every chain that was
    not timed, under the pending row that names its cell or arc. A chain that no row names, or a family
    under the least count, fails the choice."""
    lines, unlisted = chain.refusals(untimed, corner, pending_rows)
    counts = timed_counts(names, timed)
    lines += [f"{family} family: {count} chains timed on both input edges" for family, count in counts.items()]
    problems = []
    if unlisted:
        problems.append(f"{unlisted} tuning chain and input edge pairs have a stage without a model that no "
                        f"pending row names")
    problems += [f"the {family} family has {count} chains timed, fewer than {least}"
                 for family, count in counts.items() if count < least]
    if problems:
        raise TuningError("; ".join(problems) + "\n" + "\n".join(lines))
    return lines
