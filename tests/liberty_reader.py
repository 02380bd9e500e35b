import re
from dataclasses import dataclass, field

from arc_effort.fit import bilinear

_TOKEN = re.compile(r'"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+')


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and name in (None, *group.names)]


def _statements(tokens, position, group):
    while tokens[position] != "}":
        name, mark = tokens[position], tokens[position + 1]
        if mark == ":":
            group.attributes[name] = tokens[position + 2].strip('"')
            position += 3
        else:
            assert mark == "(", f"unexpected {mark!r} after {name!r}"
            close = tokens.index(")", position)
            names = [token.strip('"') for token in tokens[position + 2:close] if token != ","]
            if tokens[close + 1] == "{":
                child = Group(name, names)
                group.groups.append(child)
                position = _statements(tokens, close + 2, child) + 1
                continue
            group.attributes[name] = names
            position = close + 1
        if tokens[position] == ";":
            position += 1
    return position


def read_liberty(text):
    tokens = _TOKEN.findall(re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " "))
    root = Group("file", [])
    _statements(tokens + ["}"], 0, root)
    return only(root.children("library"), "library group")


def only(groups, what):
    if len(groups) != 1:
        raise LookupError(f"expected one {what}, found {len(groups)}")
    return groups[0]


def pin_group(library, cell, pin):
    return only(only(library.children("cell", cell), f"cell {cell}").children("pin", pin), f"pin {pin} of {cell}")


def timing_group(library, cell, pin, side):
    groups = [group for group in pin_group(library, cell, "Y").children("timing")
              if group.attributes.get("related_pin") == pin]
    if len(groups) > 1:
        state = {name if level else f"!{name}" for name, level in side.items()}
        groups = [group for group in groups
                  if {term.strip() for term in group.attributes.get("when", "").split("&")} == state]
    return only(groups, f"timing group of {cell} from {pin} with {side}")


def lookup(group, name, slew, load):
    table = only(group.children(name), f"{name} table")
    rows = [[float(value) for value in row.split(",")] for row in table.attributes["values"]]
    index_1, index_2 = ([float(value) for value in table.attributes[key][0].split(",")]
                        for key in ("index_1", "index_2"))
    return bilinear(index_1, index_2, rows, slew, load)
