import json
import shutil
import tomllib
from pathlib import Path

import pytest

from arc_effort import cells, chain, draw, kit, report

CASES = Path(__file__).parent / "cases"
LIGHT_KINDS = ("INVx1", "NAND3xp33", "NOR2xp33", "AOI22xp5", "XOR2xp5", "MAJIxp5")
# seed, prefix, folder, count, kinds, family and chains of mixed flavours of every committed set
SETS = [
    (1101, "drawn", "chains", 8, None, None, None),
    (2202, "tuning", "tuning", 8, None, None, None),
    (3303, "review", "review", 8, None, None, None),
    (4404, "release", "review", 8, None, None, None),
    (5505, "rebuild", "review", 8, None, None, None),
    (6606, "power", "review", 8, None, None, None),
    (7707, "light_tuning", "tuning", 8, LIGHT_KINDS, "light", None),
    (8808, "light", "chains", 8, LIGHT_KINDS, "light", None),
    (9909, "bare", "chains", 8, LIGHT_KINDS, "light", 3),
    (1212, "light_family", "tuning", 20, LIGHT_KINDS, "light", 7),
    (1313, "heavy_family", "tuning", 20, LIGHT_KINDS, "heavy", 7),
]


def committed(prefix, folder):
    return sorted((CASES / folder).glob(f"{prefix}_[0-9]*.toml"))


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


def _check_light_set(paths, kinds, family="light", mixed=None):
    """Every rule of a light set, where no stage carries a load of its own, or of a heavy set, where every
    stage drives three or four copies and a wire."""
    required = {(base, pin, tuple(sorted(levels.items()))) for base, pin, levels in draw.required_states(kinds)}
    seen, flavours, single = set(), set(), 0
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
                assert stage.fanout in (3, 4)
                assert 0.0 <= stage.wire_ff <= 2.5 and stage.wire_ff == round(stage.wire_ff, 1)
        assert len(chain_kinds) >= 3
        flavours |= chain_flavours
        single += len(chain_flavours) == 1
    assert required <= seen
    assert flavours == set(kit.FLAVOURS)
    assert single == len(paths) - (len(paths) - len(paths) // 2 if mixed is None else mixed)


def _written(tmp_path, seed, count, prefix="case", kinds=None, family="light", mixed=None):
    light = [f"--{family}", "--kinds", ",".join(kinds)] if kinds else []
    shares = ["--mixed", str(mixed)] if mixed is not None else []
    arguments = ["--seed", str(seed), "--count", str(count), "--prefix", prefix, "--out", str(tmp_path)] + \
        shares + light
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


@pytest.mark.parametrize("seed, prefix, folder, count, kinds, family, mixed", SETS)
def test_committed_cases_are_drawn(seed, prefix, folder, count, kinds, family, mixed):
    paths = committed(prefix, folder)
    texts = draw.draw_texts(seed, count, prefix, kinds, family or "light", mixed)
    assert [path.name for path in paths] == sorted(texts)
    for path in paths:
        assert path.read_text() == texts[path.name], f"{path} differs from what the draw gives"


@pytest.mark.parametrize("seed, prefix, folder, count, kinds, family, mixed", SETS)
def test_committed_cases_read_back(seed, prefix, folder, count, kinds, family, mixed):
    if kinds:
        _check_light_set(committed(prefix, folder), kinds, family, mixed)
    else:
        _check_set(committed(prefix, folder))


def test_every_committed_case_belongs_to_a_drawn_set():
    drawn = {path for _, prefix, folder, *_ in SETS for path in committed(prefix, folder)}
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
    (("INVx1", "NAND2xp33", "NOR2xp33"), "kind 'NAND2xp33' is not in the catalogue"),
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


@pytest.mark.parametrize("light", [["--light"], ["--heavy"], ["--kinds", ",".join(LIGHT_KINDS)]])
def test_light_and_kinds_go_together(tmp_path, capsys, light):
    out = tmp_path / "out"
    assert draw.main(["--seed", "7707", "--count", "8", "--prefix", "case", "--out", str(out)] + light) == 2
    assert "--light or --heavy and --kinds go together" in capsys.readouterr().err
    assert not out.exists()


def test_light_and_heavy_exclude_each_other(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(SystemExit):
        draw.main(["--seed", "7707", "--prefix", "case", "--out", str(out), "--light", "--heavy", "--kinds",
                   ",".join(LIGHT_KINDS)])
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
