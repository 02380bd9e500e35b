import json
import shutil
import tomllib
from pathlib import Path

import pytest

from arc_effort import cells, chain, draw, kit, report

CASES = Path(__file__).parent / "cases"
LIGHT_KINDS = ("INVx1", "NAND3xp33", "NOR2xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5")
NEW_KINDS = ("INVxp33", "NAND2xp33", "NAND2xp5", "NOR3xp33", "AOI21xp33", "OAI21xp33", "OAI22xp33", "XNOR2xp5")
# the new kinds that are built, over which the sets of the second step are drawn
BUILT_NEW_KINDS = tuple(kind for kind in NEW_KINDS if kind not in cells.UNBUILT)
# seed, prefix, folder, count, kinds, family, chains of mixed flavours, first file number and every state of
# every committed set
SETS = [
    (1101, "drawn", "chains", 8, None, None, None, 1, False),
    (2202, "tuning", "tuning", 8, None, None, None, 1, False),
    (3303, "review", "review", 8, None, None, None, 1, False),
    (4404, "release", "review", 8, None, None, None, 1, False),
    (5505, "rebuild", "review", 8, None, None, None, 1, False),
    (6606, "power", "review", 8, None, None, None, 1, False),
    (7707, "light_tuning", "tuning", 8, LIGHT_KINDS, "light", None, 1, False),
    (8808, "light", "chains", 8, LIGHT_KINDS, "light", None, 1, False),
    (9909, "bare", "chains", 8, LIGHT_KINDS, "light", 3, 1, False),
    (1212, "light_family", "tuning", 20, LIGHT_KINDS, "light", 7, 1, False),
    (1313, "heavy_family", "tuning", 20, LIGHT_KINDS, "heavy", 7, 1, False),
    (1414, "light", "chains", 4, BUILT_NEW_KINDS, "light", None, 9, False),
    (1515, "newkinds", "chains", 8, BUILT_NEW_KINDS, "plain", None, 1, True),
]


def committed(prefix, folder, first=1, count=None):
    """Files of a set; a prefix shared by sets is told apart by the file numbers."""
    paths = sorted((CASES / folder).glob(f"{prefix}_[0-9]*.toml"))
    return [path for path in paths if count is None or first <= int(path.stem.rsplit("_", 1)[1]) < first + count]


def _arcs(kinds):
    """Every (kind, pin, side levels) of the kinds, read from the cells without the draw."""
    found = set()
    for kind in kinds:
        for state in cells.arcs(cells.cell(draw.cell_name(kind, "R"))):
            found.add((kind, state.pin, tuple(sorted(state.levels))))
    return found


def _states_of(paths):
    seen = set()
    for path in paths:
        for stage in chain.read_chain(path).stages:
            cell = cells.cell(stage.cell)
            state = cell.side_state(stage.pin, stage.side or "-")
            seen.add((cell.base, stage.pin, tuple(sorted(state.levels))))
    return seen


def _check_set(paths):
    """Every rule of a drawn set, on the cases as the calculator reads them."""
    required = {(base, pin, tuple(sorted(levels.items()))) for base, pin, levels in draw.required_states()}
    assert len(required) == 22
    seen, flavours, single, bare = set(), set(), 0, 0
    for path in paths:
        case = chain.read_chain(path)
        assert 5 <= len(case.stages) <= 8
        assert 10.0 <= case.input_slew_ps <= 40.0
        kinds, chain_flavours = set(), set()
        for stage in case.stages:
            cell = cells.cell(stage.cell)
            assert cell.base in draw.FIRST_KINDS
            assert (stage.side is None) == (len(cell.inputs) == 1)
            state = cell.side_state(stage.pin, stage.side or "-")
            seen.add((cell.base, stage.pin, tuple(sorted(state.levels))))
            kinds.add(cell.base)
            chain_flavours.add(cell.flavour)
            assert 1 <= stage.fanout <= 4
            assert 0.0 <= stage.wire_ff <= 2.5 and stage.wire_ff == round(stage.wire_ff, 1)
        assert len(kinds) >= 3
        flavours |= chain_flavours
        single += len(chain_flavours) == 1
        bare += all(stage.fanout == 1 and stage.wire_ff == 0.0 for stage in case.stages)
    assert required <= seen
    assert flavours == set(kit.FLAVOURS)
    assert single == len(paths) // 2
    assert bare >= 2


def _check_light_set(paths, kinds, family="light", mixed=None, every_state=False):
    """Every rule of a light set, where no stage carries a load of its own, of a heavy set, where every stage
    drives three or four copies and a wire, or of a plain set over the kinds, with the loads of the plain draw."""
    required = {(base, pin, tuple(sorted(levels.items()))) for base, pin, levels in draw.required_states(kinds)}
    if every_state:
        required = _arcs(kinds)
    seen, flavours, single, bare = set(), set(), 0, 0
    for path in paths:
        case = chain.read_chain(path)
        assert 5 <= len(case.stages) <= 8
        assert 10.0 <= case.input_slew_ps <= 40.0
        chain_kinds, chain_flavours = set(), set()
        for stage in case.stages:
            cell = cells.cell(stage.cell)
            assert cell.base in kinds
            assert (stage.side is None) == (len(cell.inputs) == 1)
            state = cell.side_state(stage.pin, stage.side or "-")
            seen.add((cell.base, stage.pin, tuple(sorted(state.levels))))
            chain_kinds.add(cell.base)
            chain_flavours.add(cell.flavour)
            if family == "light":
                assert stage.fanout == 1 and stage.wire_ff == 0.0
            else:
                assert stage.fanout in ((3, 4) if family == "heavy" else (1, 2, 3, 4))
                assert 0.0 <= stage.wire_ff <= 2.5 and stage.wire_ff == round(stage.wire_ff, 1)
        assert len(chain_kinds) >= 3
        flavours |= chain_flavours
        single += len(chain_flavours) == 1
        bare += all(stage.fanout == 1 and stage.wire_ff == 0.0 for stage in case.stages)
    assert required <= seen
    assert flavours == set(kit.FLAVOURS)
    assert single == len(paths) - (len(paths) - len(paths) // 2 if mixed is None else mixed)
    if family == "plain":
        assert bare >= 2 and (bare < len(paths) or len(paths) == 2)


def _written(tmp_path, seed, count, prefix="case", kinds=None, family="light", mixed=None, first=None,
             every_state=False):
    light = [f"--{family}", "--kinds", ",".join(kinds)] if kinds else []
    shares = ["--mixed", str(mixed)] if mixed is not None else []
    numbers = ["--first", str(first)] if first is not None else []
    states = ["--every-state"] if every_state else []
    arguments = ["--seed", str(seed), "--count", str(count), "--prefix", prefix, "--out", str(tmp_path)] + \
        shares + numbers + states + light
    assert draw.main(arguments) == 0
    return sorted(tmp_path.glob(f"{prefix}_*.toml"))


def _model_copies(folder, kinds):
    for kind in kinds:
        for flavour in kit.FLAVOURS:
            for corner in report.CORNERS:
                name = draw.cell_name(kind, flavour)
                (folder / corner).mkdir(parents=True, exist_ok=True)
                shutil.copy(report.shipped_model_path(corner, name), folder / corner / f"{name}.json")
    return lambda corner, name: folder / corner / f"{name}.json"


def test_same_seed_same_text():
    assert draw.draw_texts(1101, 8, "drawn") == draw.draw_texts(1101, 8, "drawn")
    assert draw.draw_texts(1102, 8, "drawn") != draw.draw_texts(1101, 8, "drawn")


@pytest.mark.parametrize("seed, count", [(1101, 8), (7, 3), (31, 12)])
def test_drawn_set_keeps_rules(tmp_path, seed, count):
    paths = _written(tmp_path, seed, count)
    assert len(paths) == count
    _check_set(paths)


def test_too_few_chains_to_cover():
    with pytest.raises(draw.DrawError, match="too few to cover the 22 side states; ask for 3 chains or more"):
        draw.draw_texts(1101, 2, "drawn")


@pytest.mark.parametrize("seed, count", [(1101, 0), (1101, -3), (-1, 8)])
def test_bad_count_or_seed(seed, count):
    with pytest.raises(draw.DrawError, match="must be a whole number"):
        draw.draw_texts(seed, count, "drawn")


def test_bad_arguments_exit(tmp_path, capsys):
    assert draw.main(["--seed", "-1", "--count", "8", "--prefix", "drawn", "--out", str(tmp_path)]) == 2
    assert "seed must be" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("seed, prefix, folder, count, kinds, family, mixed, first, every_state", SETS)
def test_committed_cases_are_drawn(seed, prefix, folder, count, kinds, family, mixed, first, every_state):
    paths = committed(prefix, folder, first, count)
    texts = draw.draw_texts(seed, count, prefix, kinds, family or "light", mixed, first, every_state)
    assert [path.name for path in paths] == sorted(texts)
    for path in paths:
        assert path.read_text() == texts[path.name], f"{path} differs from what the draw gives"


@pytest.mark.parametrize("seed, prefix, folder, count, kinds, family, mixed, first, every_state",
                         [item for item in SETS if item[4] == BUILT_NEW_KINDS])
def test_new_kind_sets_are_drawn_past_the_model_check(monkeypatch, seed, prefix, folder, count, kinds, family,
                                                      mixed, first, every_state):
    # the texts are checked before the models of the new kinds are committed; the model check draws no
    # number, so passing it over leaves the texts as the full draw gives them
    checked = []
    monkeypatch.setattr(draw, "check_models", checked.append)
    paths = committed(prefix, folder, first, count)
    texts = draw.draw_texts(seed, count, prefix, kinds, family, mixed, first, every_state)
    assert checked == [kinds]
    assert [path.name for path in paths] == sorted(texts)
    for path in paths:
        assert path.read_text() == texts[path.name], f"{path} differs from what the draw gives"


@pytest.mark.parametrize("seed, prefix, folder, count, kinds, family, mixed, first, every_state", SETS)
def test_committed_cases_read_back(seed, prefix, folder, count, kinds, family, mixed, first, every_state):
    paths = committed(prefix, folder, first, count)
    assert len(paths) == count
    if kinds:
        _check_light_set(paths, kinds, family, mixed, every_state)
    else:
        _check_set(paths)


def test_every_committed_case_belongs_to_a_drawn_set():
    drawn = {path for _, prefix, folder, count, _, _, _, first, _ in SETS
             for path in committed(prefix, folder, first, count)}
    for folder in ("chains", "tuning", "review"):
        for path in sorted((CASES / folder).glob("*.toml")):
            assert path in drawn or "drawn by" not in path.read_text(), f"{path} is drawn but in no set of the test"


# light draws

@pytest.mark.parametrize("seed, count, kinds", [(7707, 8, LIGHT_KINDS), (7, 3, LIGHT_KINDS),
                                                (31, 12, LIGHT_KINDS[::-1]),
                                                (5, 1, ("INVx1", "NOR2xp33", "NAND3xp33"))])
def test_light_set_keeps_rules(tmp_path, seed, count, kinds):
    paths = _written(tmp_path, seed, count, kinds=kinds)
    assert len(paths) == count
    _check_light_set(paths, kinds)
    for path in paths:
        about = tomllib.loads(path.read_text())["about"]
        assert f"--prefix case --light --kinds {','.join(kinds)};" in about


def test_light_draw_differs_from_plain_draw():
    plain = draw.draw_texts(7707, 8, "case")
    light = draw.draw_texts(7707, 8, "case", LIGHT_KINDS)
    assert plain.keys() == light.keys()
    for name in plain:
        assert plain[name].split("\n", 1)[1] != light[name].split("\n", 1)[1]
        assert "--light --kinds INVx1,NAND3xp33,NOR2xp33,AOI22xp5,XOR2xp5,MAJIxp5;" in light[name]
        assert "--light" not in plain[name]


@pytest.mark.parametrize("kinds, message", [
    (("INVx1", "nokind", "NOR2xp33"), "kind 'nokind' is not in the catalogue"),
    (("INVx1", "NOR2xp33", ""), "kind '' is not in the catalogue"),
    (("INVx1", "NOR2xp33", "INVx1"), "name a kind twice"),
    (("INVx1", "NOR2xp33"), "needs 3 kinds or more, not 2"),
])
def test_bad_kinds(kinds, message):
    with pytest.raises(draw.DrawError, match=message):
        draw.draw_texts(7707, 8, "case", kinds)


def test_light_too_few_chains_to_cover():
    with pytest.raises(draw.DrawError, match="too few to cover the 22 side states; ask for 3 chains or more"):
        draw.draw_texts(7707, 2, "case", LIGHT_KINDS)


def test_models_kept_everywhere(tmp_path):
    draw.check_models(LIGHT_KINDS)
    draw.check_models(LIGHT_KINDS, _model_copies(tmp_path, LIGHT_KINDS))


@pytest.mark.parametrize("kind, flavour, corner", [("INVx1", "R", "tt"), ("MAJIxp5", "SL", "ss")])
def test_missing_model_fails(tmp_path, kind, flavour, corner):
    lookup = _model_copies(tmp_path, LIGHT_KINDS)
    lookup(corner, draw.cell_name(kind, flavour)).unlink()
    with pytest.raises(draw.DrawError, match=f"{kind} {flavour} at {corner} has no model"):
        draw.check_models(LIGHT_KINDS, lookup)


@pytest.mark.parametrize("kind, flavour, corner, arc", [("XOR2xp5", "L", "ff", 0), ("AOI22xp5", "R", "ss", -1)])
def test_arc_left_out_fails(tmp_path, kind, flavour, corner, arc):
    lookup = _model_copies(tmp_path, LIGHT_KINDS)
    path = lookup(corner, draw.cell_name(kind, flavour))
    document = json.loads(path.read_text())
    document["arcs"][arc]["kept"] = False
    path.write_text(json.dumps(document))
    with pytest.raises(draw.DrawError, match=f"{kind} {flavour} at {corner} leaves out the arcs"):
        draw.check_models(LIGHT_KINDS, lookup)


@pytest.mark.parametrize("text, message", [
    ("{\"arcs\": [", "cannot read the arcs"),
    ("{}", "cannot read the arcs"),
    ("{\"arcs\": [{\"pin\": \"A\", \"side\": \"-\"}]}", "cannot read the arcs"),
    ("{\"arcs\": []}", "holds no arcs"),
])
def test_garbled_model_fails(tmp_path, text, message):
    lookup = _model_copies(tmp_path, ["NOR2xp33"])
    lookup("tt", draw.cell_name("NOR2xp33", "L")).write_text(text)
    with pytest.raises(draw.DrawError, match=f"NOR2xp33 L at tt: .*{message}"):
        draw.check_models(["NOR2xp33"], lookup)


@pytest.mark.parametrize("light", [["--light"], ["--heavy"], ["--plain"], ["--kinds", ",".join(LIGHT_KINDS)]])
def test_light_and_kinds_go_together(tmp_path, capsys, light):
    out = tmp_path / "out"
    assert draw.main(["--seed", "7707", "--count", "8", "--prefix", "case", "--out", str(out)] + light) == 2
    assert "--light, --heavy or --plain and --kinds go together" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("families", [["--light", "--heavy"], ["--plain", "--light"], ["--heavy", "--plain"]])
def test_families_exclude_each_other(tmp_path, families):
    out = tmp_path / "out"
    with pytest.raises(SystemExit):
        draw.main(["--seed", "7707", "--prefix", "case", "--out", str(out), "--kinds", ",".join(LIGHT_KINDS)] +
                  families)
    assert not out.exists()


# heavy draws and the share of mixed chains

@pytest.mark.parametrize("seed, count, mixed", [(1313, 20, 7), (7, 3, 0), (31, 12, 12)])
def test_heavy_set_keeps_rules(tmp_path, seed, count, mixed):
    paths = _written(tmp_path, seed, count, kinds=LIGHT_KINDS, family="heavy", mixed=mixed)
    assert len(paths) == count
    _check_light_set(paths, LIGHT_KINDS, "heavy", mixed)
    about = tomllib.loads(paths[0].read_text())["about"]
    assert f"--prefix case --mixed {mixed} --heavy --kinds {','.join(LIGHT_KINDS)};" in about


def test_heavy_draw_differs_from_light_draw_only_in_loads():
    light = draw.draw_texts(1313, 8, "case", LIGHT_KINDS, "light", 3)
    heavy = draw.draw_texts(1313, 8, "case", LIGHT_KINDS, "heavy", 3)
    for name in light:
        cells_of = [[line for line in text.splitlines() if line.startswith(("cell", "pin", "side"))]
                    for text in (light[name], heavy[name])]
        assert cells_of[0] == cells_of[1]
        assert light[name] != heavy[name]


@pytest.mark.parametrize("mixed", [-1, 9, 2.5])
def test_mixed_share_outside_the_count_fails(mixed):
    with pytest.raises(draw.DrawError, match="mixed chains must be a whole number from 0 to the count 8"):
        draw.draw_texts(7707, 8, "case", LIGHT_KINDS, "light", mixed)


def test_mixed_share_at_either_end_draws(tmp_path):
    for mixed in (0, 8):
        paths = _written(tmp_path / str(mixed), 7707, 8, kinds=LIGHT_KINDS, mixed=mixed)
        _check_light_set(paths, LIGHT_KINDS, "light", mixed)


def test_unknown_family_fails():
    with pytest.raises(draw.DrawError, match="unknown family 'medium'"):
        draw.draw_texts(7707, 8, "case", LIGHT_KINDS, "medium")


def test_unknown_kind_exits(tmp_path, capsys):
    out = tmp_path / "out"
    arguments = ["--seed", "7707", "--prefix", "case", "--out", str(out), "--light", "--kinds", "INVx1,nokind,NOR2xp33"]
    assert draw.main(arguments) == 2
    assert "kind 'nokind' is not in the catalogue" in capsys.readouterr().err
    assert not out.exists()


# the first kinds of the plain draw and the new kinds

def test_plain_draw_keeps_the_first_kinds():
    assert draw.FIRST_KINDS == LIGHT_KINDS == tuple(cells.CATALOGUE)[:6]
    assert tuple(cells.CATALOGUE)[6:] == NEW_KINDS
    assert draw.required_states() == draw.required_states(draw.FIRST_KINDS)
    for text in draw.draw_texts(31, 12, "case").values():
        assert not any(kind + "_" in text for kind in NEW_KINDS)


def test_newkinds_set_runs_through_every_state_of_the_new_kinds():
    # NOR3xp33 is not built, so its three single-state arcs are not among them
    arcs = _arcs(BUILT_NEW_KINDS)
    assert len(arcs) == 31
    single = {(kind, pin) for kind, pin, _ in arcs if sum(item[:2] == (kind, pin) for item in arcs) == 1}
    assert len(single) == 9
    assert _states_of(committed("newkinds", "chains")) == arcs


# file numbers, every side state and the plain family over given kinds

@pytest.mark.parametrize("kinds, family", [(None, "light"), (LIGHT_KINDS, "light"), (LIGHT_KINDS, "plain")])
def test_first_number_shifts_names_only(kinds, family):
    unshifted = draw.draw_texts(8808, 8, "light", kinds, family)
    shifted = draw.draw_texts(8808, 8, "light", kinds, family, first=9)
    assert draw.draw_texts(8808, 8, "light", kinds, family, first=1) == unshifted
    assert list(shifted) == [f"light_{number:02d}.toml" for number in range(9, 17)]
    for name, moved in zip(unshifted, shifted):
        assert "--prefix light --first 9" in shifted[moved]
        assert shifted[moved].replace(" --first 9", "", 1) == unshifted[name]


def test_first_number_through_the_command(tmp_path):
    paths = _written(tmp_path, 8808, 4, "light", LIGHT_KINDS, first=9)
    assert [path.name for path in paths] == ["light_09.toml", "light_10.toml", "light_11.toml", "light_12.toml"]
    _check_light_set(paths, LIGHT_KINDS)
    about = tomllib.loads(paths[0].read_text())["about"]
    assert about.startswith("random chain case 1 of 4, drawn by ")
    assert "--prefix light --first 9 --light --kinds" in about


@pytest.mark.parametrize("first", [0, -9, 2.5, True, "9", None])
def test_bad_first_number_fails(first):
    with pytest.raises(draw.DrawError, match="first file number must be a whole number of 1 or more"):
        draw.draw_texts(8808, 8, "case", LIGHT_KINDS, first=first)


def test_first_number_zero_exits(tmp_path, capsys):
    out = tmp_path / "out"
    assert draw.main(["--seed", "8808", "--prefix", "case", "--out", str(out), "--first", "0"]) == 2
    assert "first file number must be a whole number of 1 or more, not 0" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("option", [["--first"], ["--first", "nine"], ["--first", "9.5"], ["--first", ""],
                                    ["--every-state=yes"], ["--every-state="]])
def test_missing_or_garbled_option_exits(tmp_path, option):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as raised:
        draw.main(["--seed", "8808", "--prefix", "case", "--out", str(out)] + option)
    assert raised.value.code == 2
    assert not out.exists()


@pytest.mark.parametrize("every_state", ["yes", 1, None])
def test_bad_every_state_fails(every_state):
    with pytest.raises(draw.DrawError, match="every_state must be True or False"):
        draw.draw_texts(8808, 8, "case", LIGHT_KINDS, every_state=every_state)


def test_every_state_adds_the_pins_with_one_state():
    assert len(draw.required_states(LIGHT_KINDS)) == 22
    every = {(base, pin, tuple(sorted(levels.items())))
             for base, pin, levels in draw.required_states(LIGHT_KINDS, every_state=True)}
    assert every == _arcs(LIGHT_KINDS) and len(every) == 28


@pytest.mark.parametrize("kinds, family", [(LIGHT_KINDS, "plain"), (LIGHT_KINDS, "light"), (None, "light")])
def test_every_state_set_keeps_rules(tmp_path, kinds, family):
    paths = _written(tmp_path, 1515, 8, kinds=kinds, family=family, every_state=True)
    assert len(paths) == 8
    assert _states_of(paths) >= _arcs(LIGHT_KINDS)
    if kinds:
        _check_light_set(paths, kinds, family, every_state=True)
    else:
        _check_set(paths)
    about = tomllib.loads(paths[0].read_text())["about"]
    assert "--prefix case --every-state" in about


def test_every_state_just_past_the_count_fails(tmp_path):
    with pytest.raises(draw.DrawError, match="too few to cover the 28 side states; ask for 4 chains or more"):
        draw.draw_texts(1515, 3, "case", LIGHT_KINDS, "plain", every_state=True)
    paths = _written(tmp_path, 1515, 4, kinds=LIGHT_KINDS, family="plain", every_state=True)
    _check_light_set(paths, LIGHT_KINDS, "plain", every_state=True)


@pytest.mark.parametrize("seed, count", [(1515, 8), (7, 3)])
def test_plain_family_takes_the_loads_of_the_plain_draw(tmp_path, seed, count):
    paths = _written(tmp_path, seed, count, kinds=LIGHT_KINDS, family="plain")
    _check_light_set(paths, LIGHT_KINDS, "plain")
    about = tomllib.loads(paths[0].read_text())["about"]
    assert f"--prefix case --plain --kinds {','.join(LIGHT_KINDS)};" in about


def test_plain_family_draws_the_cells_of_the_light_draw():
    light = draw.draw_texts(1515, 8, "case", LIGHT_KINDS, "light")
    plain = draw.draw_texts(1515, 8, "case", LIGHT_KINDS, "plain")
    for name in light:
        cells_of = [[line for line in text.splitlines() if line.startswith(("cell", "pin", "side"))]
                    for text in (light[name], plain[name])]
        assert cells_of[0] == cells_of[1]
    assert light != plain


def test_plain_family_needs_two_chains():
    kinds = ("INVx1", "NOR2xp33", "NAND3xp33")
    with pytest.raises(draw.DrawError, match="leave 2 chains bare, so the count must be 2 or more, not 1"):
        draw.draw_texts(5, 1, "case", kinds, "plain")
    assert len(draw.draw_texts(5, 2, "case", kinds, "plain")) == 2
    assert len(draw.draw_texts(5, 1, "case", kinds, "light")) == 1
