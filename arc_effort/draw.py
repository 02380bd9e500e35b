import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cells, chain, kit, report

FLAVOURS = tuple(kit.FLAVOURS)
# the kinds of the plain draw stay the first six of the catalogue, so a grown catalogue redraws no committed set
FIRST_KINDS = ("INVx1", "NAND3xp33", "NOR2xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5")
SHORTEST, LONGEST = 5, 8
LARGEST_FANOUT = 4
HEAVY_FANOUTS = (3, 4)
LARGEST_WIRE_FF = 2.5
FAMILIES = ("light", "heavy", "plain")
SLEW_RANGE_PS = (10.0, 40.0)
LEAST_KINDS = 3
BARE_CHAINS = 2
ATTEMPTS = 1000


class DrawError(RuntimeError):
    pass


@dataclass
class Slot:
    base: str
    pin: str
    levels: dict
    flavour: str = None
    fanout: int = 1
    wire_ff: float = 0.0

    @property
    def side(self):
        return " ".join(f"{name}={level}" for name, level in self.levels.items())


def cell_name(base, flavour):
    return f"{base}{kit.CELL_SUFFIX}{flavour}"


def required_states(kinds=None, every_state=False):
    """Every (kind, pin, side state) of a pin with more than one side state, or of every pin with every_state,
    over the given kinds or the first kinds. The states are read from the R cell, and a stage of another flavour
    finds its own by the levels."""
    found = []
    for base in kinds or FIRST_KINDS:
        cell = cells.cell(cell_name(base, "R"))
        for pin in cell.inputs:
            states = cell.side_states(pin)
            if every_state or len(states) > 1:
                found.extend((base, pin, dict(state.levels)) for state in states)
    return found


def check_kinds(kinds):
    kinds = tuple(kinds)
    for kind in kinds:
        if kind not in cells.CATALOGUE:
            raise DrawError(f"kind {kind!r} is not in the catalogue ({', '.join(cells.CATALOGUE)})")
    if len(set(kinds)) != len(kinds):
        raise DrawError(f"kinds {', '.join(kinds)} name a kind twice")
    if len(kinds) < LEAST_KINDS:
        raise DrawError(f"a light draw needs {LEAST_KINDS} kinds or more, not {len(kinds)}")
    return kinds


def check_models(kinds, model_path=report.shipped_model_path):
    """Every listed kind must have a model at every flavour and corner in which every arc was kept."""
    for kind in kinds:
        for flavour in FLAVOURS:
            for corner in report.CORNERS:
                path = Path(model_path(corner, cell_name(kind, flavour)))
                where = f"{kind} {flavour} at {corner}"
                if not path.is_file():
                    raise DrawError(f"{where} has no model: {path} is missing")
                try:
                    arcs = json.loads(path.read_text())["arcs"]
                    left = [f"{record['pin']} {record['side']}" for record in arcs if record["kept"] is not True]
                except (ValueError, KeyError, TypeError) as error:
                    raise DrawError(f"{where}: cannot read the arcs of {path} ({error!r})") from None
                if not arcs:
                    raise DrawError(f"{where}: {path} holds no arcs")
                if left:
                    raise DrawError(f"{where} leaves out the arcs {', '.join(left)} in {path}")


def _random_slot(rng, kinds):
    base = kinds[rng.integers(len(kinds))]
    cell = cells.cell(cell_name(base, "R"))
    pin = cell.inputs[rng.integers(len(cell.inputs))]
    states = cell.side_states(pin)
    return Slot(base, pin, dict(states[rng.integers(len(states))].levels))


def _lengths(rng, count, needed):
    lengths = rng.integers(SHORTEST, LONGEST + 1, size=count)
    # a short set gains stages on random chains until the required states fit
    while lengths.sum() < needed:
        short = numpy.flatnonzero(lengths < LONGEST)
        lengths[short[rng.integers(len(short))]] += 1
    return [int(length) for length in lengths]


def _place(rng, lengths, required):
    """Required states on random slots, redrawn until every chain can still reach three kinds."""
    places = [(number, position) for number, length in enumerate(lengths) for position in range(length)]
    for _ in range(ATTEMPTS):
        chains = [[None] * length for length in lengths]
        for index, item in zip(rng.choice(len(places), size=len(required), replace=False), required):
            number, position = places[index]
            chains[number][position] = Slot(*item[:2], dict(item[2]))
        if all(len({slot.base for slot in slots if slot}) + slots.count(None) >= LEAST_KINDS for slots in chains):
            return chains
    raise DrawError(f"no placement of the {len(required)} required side states leaves three cell kinds in "
                    f"every chain after {ATTEMPTS} draws")


def _fill(rng, slots, kinds):
    free = [position for position, slot in enumerate(slots) if slot is None]
    for _ in range(ATTEMPTS):
        for position in free:
            slots[position] = _random_slot(rng, kinds)
        if len({slot.base for slot in slots}) >= LEAST_KINDS:
            return
    raise DrawError(f"no fill of {len(free)} free stages gives three cell kinds after {ATTEMPTS} draws")


def _flavours(rng, chains, mixed):
    """The given number of chains draw a flavour per stage, the rest hold one flavour."""
    count = len(chains)
    for _ in range(ATTEMPTS):
        # one-flavour chains take the flavours in turn, so each flavour has such a chain from three of them on
        single = sorted(rng.permutation(count)[:count - mixed].tolist())
        tiled = [FLAVOURS[index % len(FLAVOURS)] for index in rng.permutation(max(len(single), len(FLAVOURS)))]
        plan = []
        for number, slots in enumerate(chains):
            if number in single:
                plan.append([tiled[single.index(number)]] * len(slots))
            else:
                plan.append([FLAVOURS[index] for index in rng.integers(len(FLAVOURS), size=len(slots))])
        varied = all(len(set(flavours)) > 1 for number, flavours in enumerate(plan) if number not in single)
        if varied and {flavour for flavours in plan for flavour in flavours} == set(FLAVOURS):
            for slots, flavours in zip(chains, plan):
                for slot, flavour in zip(slots, flavours):
                    slot.flavour = flavour
            return
    raise DrawError(f"no flavour plan shows all of {', '.join(FLAVOURS)} after {ATTEMPTS} draws")


def _loads(rng, chains):
    bare = set(rng.choice(len(chains), size=BARE_CHAINS, replace=False).tolist())
    for number, slots in enumerate(chains):
        if number in bare:
            continue
        for slot in slots:
            slot.fanout = int(rng.integers(1, LARGEST_FANOUT + 1))
            slot.wire_ff = _wire(rng)


def _wire(rng):
    return int(rng.integers(0, round(LARGEST_WIRE_FF * 10) + 1)) / 10


def _heavy_loads(rng, chains):
    for slots in chains:
        for slot in slots:
            slot.fanout = int(rng.integers(HEAVY_FANOUTS[0], HEAVY_FANOUTS[-1] + 1))
            slot.wire_ff = _wire(rng)


def default_mixed(count):
    return count - count // 2


def draw_chains(seed, count, kinds=None, family="light", mixed=None, every_state=False):
    """Slots of every chain of a set, with the input slew of each chain. Without kinds, the plain draw takes the
    first kinds with its own loads. Given kinds, the draw takes cells of those kinds only and is a family:
    light, with every stage at fanout 1 without wire, heavy, with every stage at fanout 3 or 4 and a wire, or
    plain, with the loads of the plain draw. Mixed is the number of chains of mixed flavours, half by default.
    With every_state the set runs through every side state of every pin, not only of pins with several."""
    if not isinstance(count, int) or count < 1:
        raise DrawError(f"count must be a whole number of 1 or more, not {count!r}")
    if not isinstance(seed, int) or seed < 0:
        raise DrawError(f"seed must be a whole number of 0 or more, not {seed!r}")
    mixed = default_mixed(count) if mixed is None else mixed
    if not isinstance(mixed, int) or not 0 <= mixed <= count:
        raise DrawError(f"the mixed chains must be a whole number from 0 to the count {count}, not {mixed!r}")
    if not isinstance(every_state, bool):
        raise DrawError(f"every_state must be True or False, not {every_state!r}")
    if kinds is not None:
        if family not in FAMILIES:
            raise DrawError(f"unknown family {family!r}; the families are {', '.join(FAMILIES)}")
        kinds = check_kinds(kinds)
        check_models(kinds)
    required = required_states(kinds, every_state)
    if count * LONGEST < len(required):
        raise DrawError(f"a count of {count} gives at most {count * LONGEST} stages, too few to cover the "
                        f"{len(required)} side states; ask for {math.ceil(len(required) / LONGEST)} chains or more")
    plain = kinds is None or family == "plain"
    if plain and count < BARE_CHAINS:
        raise DrawError(f"the loads of the plain draw leave {BARE_CHAINS} chains bare, so the count must be "
                        f"{BARE_CHAINS} or more, not {count}")
    rng = numpy.random.default_rng(seed)

    chains = _place(rng, _lengths(rng, count, len(required)), required)
    for slots in chains:
        _fill(rng, slots, kinds or FIRST_KINDS)
    _flavours(rng, chains, mixed)
    if plain:
        _loads(rng, chains)
    elif family == "heavy":
        _heavy_loads(rng, chains)

    low, high = (math.log(value) for value in SLEW_RANGE_PS)
    slews = [round(math.exp(rng.uniform(low, high)), 1) for _ in chains]
    return chains, slews


# text of the case files

def command_line(seed, count, prefix, kinds=None, family="light", mixed=None, first=1, every_state=False):
    line = f"python -m arc_effort.draw --seed {seed} --count {count} --prefix {prefix}"
    if first != 1:
        line += f" --first {first}"
    if mixed is not None:
        line += f" --mixed {mixed}"
    if every_state:
        line += " --every-state"
    if kinds is not None:
        line += f" --{family} --kinds {','.join(kinds)}"
    return line


def file_names(count, prefix, first=1):
    last = first + count - 1
    width = max(2, len(str(last)))
    return [f"{prefix}_{number:0{width}d}.toml" for number in range(first, last + 1)]


def chain_text(slots, slew, about):
    lines = [f'about = "{about}"', f"input_slew_ps = {slew:.1f}"]
    for slot in slots:
        name = cell_name(slot.base, slot.flavour)
        cell = cells.cell(name)
        lines += ["", "[[stage]]", f'cell = "{name}"', f'pin = "{slot.pin}"']
        if len(cell.inputs) > 1:
            lines.append(f'side = "{cell.side_state(slot.pin, slot.side).text}"')
        lines += [f"fanout = {slot.fanout}", f"wire_ff = {slot.wire_ff:.1f}"]
    return "\n".join(lines) + "\n"


def draw_texts(seed, count, prefix, kinds=None, family="light", mixed=None, first=1, every_state=False):
    """File name and text of every chain of a set. The files are numbered from first, and the chains drawn do
    not depend on it."""
    if not re.fullmatch(r"[A-Za-z]\w*", prefix or ""):
        raise DrawError(f"prefix {prefix!r} must be a word of letters, digits and underscores")
    if not isinstance(first, int) or isinstance(first, bool) or first < 1:
        raise DrawError(f"the first file number must be a whole number of 1 or more, not {first!r}")
    chains, slews = draw_chains(seed, count, kinds, family, mixed, every_state)
    line = command_line(seed, count, prefix, kinds, family, mixed, first, every_state)
    texts = {}
    for number, (name, slots, slew) in enumerate(zip(file_names(count, prefix, first), chains, slews), 1):
        about = f"random chain case {number} of {count}, drawn by {line}; a test draws it again and fails on any change"
        texts[name] = chain_text(slots, slew, about)
    return texts


def write(seed, count, prefix, out, kinds=None, family="light", mixed=None, first=1, every_state=False):
    texts = draw_texts(seed, count, prefix, kinds, family, mixed, first, every_state)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out / name
        path.write_text(text)
        paths.append(path)

    # read back as the calculator will
    for path in paths:
        case = chain.read_chain(path)
        for stage in case.stages:
            cells.cell(stage.cell).side_state(stage.pin, stage.side or "-")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arc_effort.draw",
                                     description="Draw random chain cases with a fixed seed.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=8)
    parser.add_argument("--prefix", required=True, help="file names are PREFIX_01.toml and on")
    parser.add_argument("--first", type=int, default=1,
                        help="number of the first file, to add chains to a set that has files already")
    parser.add_argument("--out", required=True, help="folder for the case files")
    parser.add_argument("--mixed", type=int, help="chains of mixed flavours; half the count by default")
    parser.add_argument("--every-state", action="store_true",
                        help="run through every side state of every pin, also of pins with one side state")
    family = parser.add_mutually_exclusive_group()
    family.add_argument("--light", action="store_true", help="every stage at fanout 1 without wire")
    family.add_argument("--heavy", action="store_true", help="every stage at fanout 3 or 4 with a wire")
    family.add_argument("--plain", action="store_true", help="the fanouts and wires of the plain draw")
    parser.add_argument("--kinds", help="cell kinds of a light, heavy or plain draw, separated by commas "
                                        "(INVx1,NOR2xp33,...)")
    arguments = parser.parse_args(argv)
    if (arguments.light or arguments.heavy or arguments.plain) != (arguments.kinds is not None):
        print("error: --light, --heavy or --plain and --kinds go together", file=sys.stderr)
        return 2
    kinds = arguments.kinds.split(",") if arguments.kinds is not None else None
    family = "heavy" if arguments.heavy else "plain" if arguments.plain else "light"
    try:
        paths = write(arguments.seed, arguments.count, arguments.prefix, arguments.out, kinds, family,
                      arguments.mixed, arguments.first, arguments.every_state)
    except (DrawError, chain.ChainError, cells.CellError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
