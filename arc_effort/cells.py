import itertools
import re
from dataclasses import dataclass

from . import kit


CATALOGUE = {
    "INVx1": "!A",
    "NAND3xp33": "!(A * B * C)",
    "NOR2xp33": "!(A + B)",
    "AOI22xp5": "!((A1 * A2) + (B1 * B2))",
    "XOR2xp5": "(A ^ B)",
    "MAJIxp5": "!((A * B) + (A * C) + (B * C))",
    "INVxp33": "!A",
    "NAND2xp33": "!(A * B)",
    "NAND2xp5": "!(A * B)",
    "NOR3xp33": "!(A + B + C)",
    "AOI21xp33": "!((A1 * A2) + B)",
    "OAI21xp33": "!((A1 + A2) * B)",
    "OAI22xp33": "!((A1 + A2) * (B1 + B2))",
    "XNOR2xp5": "!(A ^ B)",
}


# kinds of the catalogue that no build characterises yet, each with its reason; every cell of them stands in
# signoff/pending as not present
UNBUILT = {
    "NOR3xp33": "ngspice's transient of its gate-load benches takes 36 to 124 s a run with the default solver, "
                "and stops at 'timestep too small' with KLU",
}


def built_kinds():
    return [base for base in CATALOGUE if base not in UNBUILT]


class CellError(RuntimeError):
    pass


# liberty boolean expressions

_TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def _tokens(text):
    out = []
    for name, symbol in _TOKEN.findall(text):
        if name:
            out.append(name)
        elif symbol.strip():
            out.append(symbol)
    return out


class _Parser:
    def __init__(self, text):
        self.tokens = _tokens(text)
        self.position = 0
        self.text = text

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.parse_or()
        if self.peek() is not None:
            raise CellError(f"cannot parse function {self.text!r} at {self.peek()!r}")
        return tree

    def parse_or(self):
        terms = [self.parse_xor()]
        while self.peek() in ("+", "|"):
            self.take()
            terms.append(self.parse_xor())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def parse_xor(self):
        terms = [self.parse_and()]
        while self.peek() == "^":
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def parse_and(self):
        terms = [self.parse_not()]
        while self.peek() in ("*", "&") or (self.peek() not in (None, "+", "|", "^", ")", "*", "&")):
            if self.peek() in ("*", "&"):
                self.take()
            terms.append(self.parse_not())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", [self.parse_not()])
        term = self.parse_atom()
        while self.peek() == "'":
            self.take()
            term = ("not", [term])
        return term

    def parse_atom(self):
        token = self.take()
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise CellError(f"unbalanced parentheses in {self.text!r}")
            return tree
        if token is None or not re.fullmatch(r"\w+", token):
            raise CellError(f"cannot parse function {self.text!r} at {token!r}")
        if token in ("0", "1"):
            return ("const", int(token))
        return ("pin", token)


def parse(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind, body = tree
    if kind == "pin":
        return values[body]
    if kind == "const":
        return body
    results = [evaluate(node, values) for node in body]
    if kind == "not":
        return 1 - results[0]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


def variables(tree):
    kind, body = tree
    if kind == "pin":
        return {body}
    if kind == "const":
        return set()
    return set().union(*(variables(node) for node in body))


# arcs and side states

@dataclass(frozen=True)
class SideState:
    pin: str
    levels: tuple
    sense: str

    @property
    def text(self):
        return " ".join(f"{name}={level}" for name, level in self.levels) or "-"

    @property
    def when(self):
        return " & ".join(name if level else f"!{name}" for name, level in self.levels)

    @property
    def label(self):
        return "".join(f"{name}{level}" for name, level in self.levels) or "none"


@dataclass(frozen=True)
class Cell:
    name: str
    base: str
    flavour: str
    function: str
    inputs: tuple
    output: str
    ports: tuple

    def _pin_levels(self, pin):
        """Every level of the other inputs, with the output at the pin low and at it high."""
        if pin not in self.inputs:
            raise CellError(f"{self.name} has no input pin {pin!r}; its inputs are {', '.join(self.inputs)}")
        tree = parse(self.function)
        others = [name for name in self.inputs if name != pin]
        for combination in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, combination))
            yield (tuple(zip(others, combination)), evaluate(tree, {**values, pin: 0}),
                   evaluate(tree, {**values, pin: 1}))

    def side_states(self, pin):
        return [SideState(pin, levels, "positive_unate" if high else "negative_unate")
                for levels, low, high in self._pin_levels(pin) if low != high]

    def holding_states(self, pin):
        """Side states at which the output does not follow the pin, each with the output level that it holds."""
        return [SideState(pin, levels, f"holds {low}") for levels, low, high in self._pin_levels(pin) if low == high]

    def vectors(self):
        """Every input vector in binary order of the inputs, each with the output level."""
        tree = parse(self.function)
        out = []
        for combination in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = tuple(zip(self.inputs, combination))
            out.append((levels, evaluate(tree, dict(levels))))
        return out

    def timing_sense(self, pin):
        senses = {state.sense for state in self.side_states(pin)}
        if not senses:
            raise CellError(f"{self.name} pin {pin} has no sensitising side state")
        return senses.pop() if len(senses) == 1 else "non_unate"

    def side_state(self, pin, text):
        wanted = None
        if "=" in text:
            try:
                wanted = {name: int(level) for name, level in (item.split("=") for item in text.split())}
            except ValueError:
                wanted = None
        for state in self.side_states(pin):
            if state.text == text or state.label == text or dict(state.levels) == wanted:
                return state
        names = ", ".join(state.text for state in self.side_states(pin))
        raise CellError(f"{self.name} pin {pin} has no side state {text!r}; it has {names}")


def cell(name):
    base, flavour = kit.split_cell(name)
    if base not in CATALOGUE:
        raise CellError(f"{name}: cell {base!r} is not in the catalogue ({', '.join(CATALOGUE)})")
    function = CATALOGUE[base]
    ports = tuple(kit.ports(name))
    inputs = tuple(port for port in ports if port not in ("VSS", "VDD", "Y"))
    names = variables(parse(function))
    if names != set(inputs) or "Y" not in ports:
        raise CellError(f"{name}: netlist ports {ports} do not match the function {function!r}")
    return Cell(name, base, flavour, function, inputs, "Y", ports)


def arcs(cell_object):
    return [state for pin in cell_object.inputs for state in cell_object.side_states(pin)]
