import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "arc_effort"


def project_imports(source):
    """Modules of the package that a source imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found |= {alias.name for alias in node.names}
    return found


def cycle(graph):
    """One circle of the import graph as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for imported in sorted(graph.get(module, ())):
            if state.get(imported) == "open":
                return trail[trail.index(imported):] + [imported]
            if imported not in state:
                found = visit(imported, trail + [imported])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_imports_of_a_source():
    source = "from . import chain, fit\nfrom .capacitance import CapacitanceError\ndef f():\n    from . import kit\n"
    assert project_imports(source) == {"chain", "fit", "capacitance", "kit"}


@pytest.mark.parametrize("graph, circle", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"b"}}, ["b", "c", "b"]),
])
def test_cycle_finder(graph, circle):
    assert cycle(graph) == circle


def test_package_imports_run_one_way():
    graph = {path.stem: project_imports(path.read_text()) for path in PACKAGE.glob("*.py")}
    assert len(graph) > 10
    assert cycle(graph) is None
