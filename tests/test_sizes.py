import csv

import pytest

from arc_effort import cli, report, sizes

ARCS = {"NAND2xp33": (("A", "B=1"), ("B", "A=1")), "NAND2xp5": (("A", "B=1"), ("B", "A=1")),
        "INVxp33": (("A", "-"),), "INVx1": (("A", "-"),)}

# small-cell figures and the large/small factor of each
SMALL = {"g": 1.25, "p": 2.5, "cin": 0.25, "written": 0.5, "energy": 0.125}
FACTOR = {"NAND2xp5": {"g": 1.0, "p": 1.125, "cin": 1.5, "written": 1.25, "energy": 1.75},
          "INVx1": {"g": 0.75, "p": 1.0, "cin": 2.0, "written": 1.5, "energy": 2.5}}


def row(kind, pin, side, edge, corner="tt", flavour="R", **figures):
    return {"corner": corner, "flavour": flavour, "cell": f"{kind}_ASAP7_75t_{flavour}", "pin": pin, "side": side,
            "edge": edge, "g": str(figures["g"]), "p": str(figures["p"]),
            "cin_rise_ff": str(figures["cin"]), "cin_fall_ff": str(figures["cin"]),
            "written_rise_ff": str(figures["written"]), "written_fall_ff": str(figures["written"]),
            "fo4_energy_fj": str(figures["energy"]), "tau_ps": "1.8", "kept": "yes"}


def hand_made(corner="tt", flavour="R"):
    rows = []
    for kind, arcs in ARCS.items():
        factor = FACTOR.get(kind, dict.fromkeys(SMALL, 1.0))
        for pin, side in arcs:
            for edge in sizes.EDGES:
                rows.append(row(kind, pin, side, edge, corner, flavour,
                                **{name: SMALL[name] * factor[name] for name in SMALL}))
    return rows


def test_hand_made_set_gives_the_expected_ratios():
    found = sizes.pair_rows(hand_made())
    assert [(item["pair"], item["pin"], item["side"], item["edge"]) for item in found] == [
        ("NAND2xp33/NAND2xp5", "A", "B=1", "rise"), ("NAND2xp33/NAND2xp5", "A", "B=1", "fall"),
        ("NAND2xp33/NAND2xp5", "B", "A=1", "rise"), ("NAND2xp33/NAND2xp5", "B", "A=1", "fall"),
        ("INVxp33/INVx1", "A", "-", "rise"), ("INVxp33/INVx1", "A", "-", "fall")]
    for item in found:
        factor = FACTOR[item["pair"].split("/")[1]]
        for quantity, name in (("g", "g"), ("p", "p"), ("cin_ff", "cin"), ("written_ff", "written"),
                               ("fo4_energy_fj", "energy")):
            assert item[f"{quantity}_small"] == pytest.approx(SMALL[name])
            assert item[f"{quantity}_large"] == pytest.approx(SMALL[name] * factor[name])
            assert item[f"{quantity}_ratio"] == pytest.approx(factor[name])
        assert item["corner"] == "tt" and item["flavour"] == "R" and item["kept"] == "yes"


def test_capacitance_is_the_mean_of_both_edges():
    rows = hand_made()
    for item in rows:
        if item["cell"].startswith("INVx1_"):
            item["cin_rise_ff"], item["cin_fall_ff"] = "0.4", "0.6"
    found = [item for item in sizes.pair_rows(rows) if item["pair"] == "INVxp33/INVx1"]
    assert all(item["cin_ff_large"] == pytest.approx(0.5) and item["cin_ff_ratio"] == pytest.approx(2.0)
               for item in found)


def test_an_arc_not_kept_marks_its_row():
    rows = hand_made()
    rows[0]["kept"] = "no"
    assert [item["kept"] for item in sizes.pair_rows(rows)] == ["no", "yes", "yes", "yes", "yes", "yes"]


@pytest.mark.parametrize("kind", ["NAND2xp33", "NAND2xp5", "INVxp33", "INVx1"])
def test_a_missing_cell_fails_with_its_name(kind):
    rows = [item for item in hand_made() if not item["cell"].startswith(f"{kind}_")]
    with pytest.raises(sizes.SizeError, match=f"{kind}_ASAP7_75t_R has no rows at tt"):
        sizes.pair_rows(rows)


def test_a_cell_missing_at_one_corner_only_fails():
    rows = hand_made("tt") + [item for item in hand_made("ff") if not item["cell"].startswith("INVx1_")]
    with pytest.raises(sizes.SizeError, match="INVx1_ASAP7_75t_R has no rows at ff"):
        sizes.pair_rows(rows)


def test_a_cell_missing_in_one_flavour_only_fails():
    rows = hand_made(flavour="R") + [item for item in hand_made(flavour="SL")
                                     if not item["cell"].startswith("NAND2xp5_")]
    with pytest.raises(sizes.SizeError, match="NAND2xp5_ASAP7_75t_SL has no rows at tt"):
        sizes.pair_rows(rows)


@pytest.mark.parametrize("kinds", [("NAND2xp33",), ("NAND2xp5",), ("NAND2xp33", "NAND2xp5")])
def test_a_missing_pin_fails(kinds):
    rows = [item for item in hand_made() if not (item["cell"].split("_")[0] in kinds and item["pin"] == "B")]
    with pytest.raises(sizes.SizeError, match=f"{kinds[0]}_ASAP7_75t_R has no rows of pin B at tt"):
        sizes.pair_rows(rows)


@pytest.mark.parametrize("kind, edge", [("NAND2xp5", "fall"), ("INVxp33", "rise")])
def test_a_missing_edge_fails(kind, edge):
    rows = [item for item in hand_made() if not (item["cell"].startswith(f"{kind}_") and item["edge"] == edge)]
    with pytest.raises(sizes.SizeError, match=f"{kind}_ASAP7_75t_R has no {edge} row of pin A"):
        sizes.pair_rows(rows)


def test_a_side_state_of_one_size_only_fails():
    rows = hand_made()
    for item in rows:
        if item["cell"].startswith("NAND2xp5_") and item["pin"] == "A":
            item["side"] = "B=0"
    with pytest.raises(sizes.SizeError, match=r"NAND2xp33_ASAP7_75t_R has no rise row of pin A \(B=0\) at tt"):
        sizes.pair_rows(rows)


@pytest.mark.parametrize("column", ["g", "p", "cin_rise_ff", "cin_fall_ff", "written_rise_ff", "written_fall_ff",
                                    "fo4_energy_fj"])
@pytest.mark.parametrize("value", ["", "0.5x", "1.2.3", "nan", "inf"])
def test_a_blank_or_garbled_value_fails(column, value):
    rows = hand_made()
    target = next(item for item in rows if item["cell"] == "INVx1_ASAP7_75t_R" and item["edge"] == "fall")
    target[column] = value
    with pytest.raises(sizes.SizeError, match=f"INVx1_ASAP7_75t_R pin A .* fall at tt: {column} = "):
        sizes.pair_rows(rows)


def test_an_absent_column_fails():
    rows = hand_made()
    del rows[-1]["fo4_energy_fj"]
    with pytest.raises(sizes.SizeError, match="fo4_energy_fj = None is not a number"):
        sizes.pair_rows(rows)


def test_a_zero_small_value_fails():
    rows = hand_made()
    rows[0]["fo4_energy_fj"] = "0.0"
    with pytest.raises(sizes.SizeError, match="NAND2xp33_ASAP7_75t_R pin A .* fo4_energy_fj is zero"):
        sizes.pair_rows(rows)


def test_a_repeated_row_fails():
    rows = hand_made()
    rows.append(dict(rows[0]))
    with pytest.raises(sizes.SizeError, match="NAND2xp33_ASAP7_75t_R pin A .* appears twice"):
        sizes.pair_rows(rows)


def test_no_rows_fail():
    with pytest.raises(sizes.SizeError, match="no parameter rows"):
        sizes.pair_rows([])


def spread_rows(first, second):
    rows = hand_made(flavour="R") + hand_made(flavour="L")
    for item in rows:
        if item["cell"] == "NAND2xp5_ASAP7_75t_R" and item["pin"] == "A" and item["edge"] == "rise":
            item["g"] = str(SMALL["g"] * first)
        if item["cell"] == "NAND2xp5_ASAP7_75t_L" and item["pin"] == "B" and item["edge"] == "fall":
            item["g"] = str(SMALL["g"] * second)
    return [item for item in sizes.pair_rows(rows) if item["pair"] == "NAND2xp33/NAND2xp5"]


@pytest.mark.parametrize("first, second, wanted", [
    (1.05, 0.9, ("L", "B", "fall")), (0.9, 1.05, ("R", "A", "rise")),
    (1.125, 0.9, ("R", "A", "rise")), (0.9, 1.125, ("L", "B", "fall"))])
def test_largest_spread_is_the_same_in_both_orders(first, second, wanted):
    rows = spread_rows(first, second)
    for order in (rows, rows[::-1]):
        picked = sizes.largest_spread(order, "g")
        assert (picked["flavour"], picked["pin"], picked["edge"]) == wanted
        assert sizes.summary(order) == sizes.summary(rows)
    assert f"| {100 * abs(max(first, second, key=lambda value: abs(value - 1)) - 1):.1f}% (" in sizes.summary(rows)


def test_an_exact_tie_goes_to_the_first_flavour_pin_and_edge_in_both_orders():
    rows = spread_rows(1.25, 0.75)
    for order in (rows, rows[::-1]):
        picked = sizes.largest_spread(order, "g")
        assert (picked["flavour"], picked["pin"], picked["edge"]) == ("L", "B", "fall")


def test_summary_has_one_line_per_pair_and_corner():
    text = sizes.summary(sizes.pair_rows(hand_made("tt") + hand_made("ss")))
    lines = text.splitlines()
    assert len(lines) == 6
    assert lines[2].startswith("| NAND2xp33/NAND2xp5 | tt | 0.0% (1.000) | R A rise | 12.5% (1.125) | R A rise | "
                               "1.500 to 1.500 | 1.250 to 1.250 | 1.750 to 1.750 | 1.750 to 1.750 |")
    assert lines[4].startswith("| INVxp33/INVx1 | tt | 25.0% (0.750) |")
    assert lines[5].startswith("| INVxp33/INVx1 | ss |")


def write_parameters(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=report.PARAMETER_COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)


@pytest.fixture
def folders(tmp_path, monkeypatch):
    build, committed = tmp_path / "build", tmp_path / "repository"
    (build / "reports").mkdir(parents=True)
    (committed / "reports").mkdir(parents=True)
    monkeypatch.setattr(report, "ROOT", committed)
    return build, committed


def test_command_reads_fresh_else_committed_and_writes_the_study(folders, capsys):
    build, committed = folders
    write_parameters(build / "reports" / "parameters_tt.csv", hand_made("tt"))
    write_parameters(build / "reports" / "parameters_ff.csv", hand_made("ff"))
    write_parameters(committed / "reports" / "parameters_ss.csv", hand_made("ss"))
    write_parameters(committed / "reports" / "parameters_tt.csv", hand_made("tt")[1:])
    assert cli.main(["--build", str(build), "sizes"]) == 0
    with (build / "reports" / "size_study.csv").open(newline="") as handle:
        written = list(csv.DictReader(handle))
    assert [item["corner"] for item in written] == ["tt"] * 4 + ["ff"] * 4 + ["ss"] * 4 + ["tt"] * 2 + \
        ["ff"] * 2 + ["ss"] * 2
    assert tuple(written[0]) == sizes.COLUMNS and float(written[-1]["cin_ff_ratio"]) == pytest.approx(2.0)
    assert "| INVxp33/INVx1 | ss |" in capsys.readouterr().out


def test_command_fails_when_a_corner_is_neither_built_nor_committed(folders, capsys):
    build, committed = folders
    write_parameters(build / "reports" / "parameters_tt.csv", hand_made("tt"))
    write_parameters(committed / "reports" / "parameters_ff.csv", hand_made("ff"))
    assert cli.main(["--build", str(build), "sizes"]) == 2
    assert "parameters_ss.csv is neither built nor committed" in capsys.readouterr().err
    assert not (build / "reports" / "size_study.csv").exists()


def test_command_fails_when_a_corner_lacks_a_cell(folders, capsys):
    build, committed = folders
    for corner in report.CORNERS:
        rows = hand_made(corner)
        if corner == "ss":
            rows = [item for item in rows if not item["cell"].startswith("NAND2xp33_")]
        write_parameters(build / "reports" / f"parameters_{corner}.csv", rows)
    assert cli.main(["--build", str(build), "sizes"]) == 2
    assert "NAND2xp33_ASAP7_75t_R has no rows at ss" in capsys.readouterr().err
