from pathlib import Path

import pytest

from arc_effort import cells, chain, draw, kit

CASES = Path(__file__).parent / "cases"
COMMITTED = {
    (1101, "drawn"): sorted((CASES / "chains").glob("drawn_*.toml")),
    (2202, "tuning"): sorted((CASES / "tuning").glob("*.toml")),
    (3303, "review"): sorted((CASES / "review").glob("review_*.toml")),
    (4404, "release"): sorted((CASES / "review").glob("release_*.toml")),
    (5505, "rebuild"): sorted((CASES / "review").glob("rebuild_*.toml")),
    (6606, "power"): sorted((CASES / "review").glob("power_*.toml")),
}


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


def _written(tmp_path, seed, count, prefix="case"):
    assert draw.main(["--seed", str(seed), "--count", str(count), "--prefix", prefix, "--out", str(tmp_path)]) == 0
    return sorted(tmp_path.glob(f"{prefix}_*.toml"))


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


@pytest.mark.parametrize("seed, prefix", COMMITTED)
def test_committed_cases_are_drawn(seed, prefix):
    paths = COMMITTED[(seed, prefix)]
    texts = draw.draw_texts(seed, 8, prefix)
    assert [path.name for path in paths] == sorted(texts)
    for path in paths:
        assert path.read_text() == texts[path.name], f"{path} differs from what the draw gives"


@pytest.mark.parametrize("seed, prefix", COMMITTED)
def test_committed_cases_read_back(seed, prefix):
    _check_set(COMMITTED[(seed, prefix)])
