import csv
import json

import pytest

from arc_effort import report

FIGURES = {"gate_heldout_worst_ratio": 0.4, "table_unseen_worst_ratio": 0.3, "energy_unseen_worst_ratio": 0.2,
           "unseen_points": 20, "constraint_unseen_worst_ratio": 0.5,
           "chain_worst_pct": 6.0, "opensta_median_pct": 9.0, "chains_timed": 16, "liberty_path_worst_pct": 6.1}


def edge(g, p, ratios):
    return {"g": g, "p": p, "intercept_ps": 1.8 * p, "slope_ps": 1.8 * g, "residuals_ps": [0.04, -0.03],
            "held_out": [{"h": 3 + number, "ratio": ratio} for number, ratio in enumerate(ratios)],
            "fo4_delay_ps": 12.3, "fo4_slew_ps": 28.7, "chain_input_slew_ps": 6.7, "fo4_supply_charge_fc": 2.08}


def arc(cell, pin, gate_ratios=(0.1, 0.2), table_ratio=0.3, points=3, kept=True):
    return {"cell": cell, "pin": pin, "side": "-", "label": "none", "sense": "negative_unate",
            "capacitance_ff": {"rise": 0.62, "fall": 0.61},
            "gate": {"rise": edge(1.08, 2.51, gate_ratios), "fall": edge(0.92, 2.64, gate_ratios)},
            "worst_ratio": 0.3, "table_unseen_worst_ratio": table_ratio, "energy_unseen_worst_ratio": table_ratio / 2,
            "ring": {"p_ring": 2.4, "stage_delay_ps": 6.35},
            "transfer": {"threshold": 0.348, "vil": 0.312, "vih": 0.379, "nml": 0.312, "nmh": 0.321},
            "unseen_points": [{"slew": 7.07, "load": 0.32}] * points,
            "kept": kept, "reason": None if kept else "model misses"}


def document(*arcs):
    return {"cell": arcs[0]["cell"], "corner": "tt", "flavour": "R", "vdd": 0.7, "tau_ps": 1.8, "arcs": list(arcs),
            "leakage": [{"when": "!A", "leakage_nw": 0.02}, {"when": "A", "leakage_nw": 0.05}]}


def write_json(folder, figures):
    path = folder / "accuracy.json"
    path.write_text(json.dumps(figures))
    return path


# accuracy

def test_worst_in_first_document():
    figures = report.accuracy([document(arc("INVx1_ASAP7_75t_R", "A", (0.1, 0.8), 0.6)),
                               document(arc("NOR2xp33_ASAP7_75t_R", "A", (0.2, 0.3), 0.4))])
    assert (figures["gate_heldout_worst_ratio"], figures["table_unseen_worst_ratio"]) == (0.8, 0.6)


def test_worst_in_second_document():
    figures = report.accuracy([document(arc("INVx1_ASAP7_75t_R", "A", (0.2, 0.3), 0.4)),
                               document(arc("NOR2xp33_ASAP7_75t_R", "A", (0.1, 0.8), 0.6))])
    assert (figures["gate_heldout_worst_ratio"], figures["table_unseen_worst_ratio"]) == (0.8, 0.6)


def test_arcs_not_kept_are_left_out():
    missing = arc("NOR2xp33_ASAP7_75t_R", "B", (0.1, 9.0), 9.0, points=5, kept=False)
    figures = report.accuracy([document(arc("NOR2xp33_ASAP7_75t_R", "A"), missing)])
    assert (figures["gate_heldout_worst_ratio"], figures["table_unseen_worst_ratio"]) == (0.2, 0.3)
    assert figures["unseen_points"] == 2 + 2 + 3
    assert figures["left_out"] == [{"arc": "NOR2xp33_ASAP7_75t_R/B", "side": "-", "reason": "model misses"}]


def flop(ratios, kept=True, clock=0.2):
    constraints = {key: {"unseen_worst_ratio": ratio, "unseen": [{"ratio": ratio}] * 2}
                   for key, ratio in zip(("setup_rise", "setup_fall", "hold_rise", "hold_fall"), ratios)}
    return {"kind": "flop", "cell": "DFFHQNx1_ASAP7_75t_R", "arcs": [], "kept": kept,
            "reason": None if kept else "setup_fall misses", "constraints": constraints,
            "clock_arc": {"table_unseen_worst_ratio": clock, "energy_unseen_worst_ratio": clock,
                          "unseen_points": [{}] * 3}}


def test_constraint_figure_is_the_worst_of_the_kept_flops_in_both_orders():
    gate = document(arc("INVx1_ASAP7_75t_R", "A"))
    for first, second in (((0.1, 0.7, 0.2, 0.3), (0.4, 0.2, 0.1, 0.1)), ((0.4, 0.2, 0.1, 0.1), (0.1, 0.7, 0.2, 0.3))):
        figures = report.accuracy([gate, flop(first), flop(second)])
        assert figures["constraint_unseen_worst_ratio"] == 0.7
        assert figures["unseen_points"] == 2 * 2 + 3 + 2 * (3 + 8)
    figures = report.accuracy([gate, flop((0.1, 0.7, 0.2, 0.3)), flop((1.2, 2.8, 0.2, 0.3), kept=False)])
    assert figures["constraint_unseen_worst_ratio"] == 0.7
    assert figures["left_out"] == [{"arc": "DFFHQNx1_ASAP7_75t_R/CLK", "side": "-", "reason": "setup_fall misses"}]
    assert "constraint_unseen_worst_ratio" not in report.accuracy([gate])


def test_a_committed_report_without_the_constraint_figure_fails_and_a_fresh_one_may_lack_it(tmp_path):
    model = dict(FIGURES)
    del model["constraint_unseen_worst_ratio"]
    _reports(tmp_path / "committed", report.CORNERS, {corner: dict(FIGURES) for corner in report.CORNERS})
    _reports(tmp_path / "fresh", ["tt"], {"tt": model})
    assert report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")["constraint_unseen_worst_ratio"] == 0.5
    _reports(tmp_path / "fresh", ["tt"], {"tt": dict(FIGURES, constraint_unseen_worst_ratio=1.01)})
    assert report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")["constraint_unseen_worst_ratio"] == 1.01
    _reports(tmp_path / "committed", ["ff"], {"ff": model})
    with pytest.raises(report.ReportError, match="constraint_unseen_worst_ratio is missing"):
        report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")


def test_no_kept_arc_fails():
    with pytest.raises(report.ReportError, match="no kept arc"):
        report.accuracy([document(arc("INVx1_ASAP7_75t_R", "A", kept=False))])


# accuracy file

def test_read_accuracy(tmp_path):
    assert report.read_accuracy(write_json(tmp_path, FIGURES)) == FIGURES


def test_missing_accuracy_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_accuracy(tmp_path / "accuracy.json")


def test_garbled_accuracy_file_fails(tmp_path):
    path = tmp_path / "accuracy.json"
    path.write_text('{"gate_heldout_worst_ratio": 0.4,')
    with pytest.raises(report.ReportError, match="garbled"):
        report.read_accuracy(path)


def test_accuracy_without_the_written_library_path_figure_fails(tmp_path):
    figures = {name: value for name, value in FIGURES.items() if name != "liberty_path_worst_pct"}
    with pytest.raises(report.ReportError, match="liberty_path_worst_pct"):
        report.read_accuracy(write_json(tmp_path, figures))


@pytest.mark.parametrize("value", [None, "0.4", True])
def test_bad_figure_fails(tmp_path, value):
    figures = dict(FIGURES, table_unseen_worst_ratio=value)
    if value is None:
        del figures["table_unseen_worst_ratio"]
    with pytest.raises(report.ReportError, match="table_unseen_worst_ratio"):
        report.read_accuracy(write_json(tmp_path, figures))


# supply figures

def test_supply_figures_by_hand():
    figures = report.supply_figures(2.0, 0.1, 10.0, 20.0, 0.7, period_ps=1000.0)
    assert figures["supply_current_ua"] == pytest.approx(2.1)
    assert figures["energy_rise_fj"] == pytest.approx(1.4)
    assert figures["energy_fall_fj"] == pytest.approx(0.07)
    assert figures["pdp_fj"] == pytest.approx(0.7 * 0.0021 * 15)


def test_zero_period_fails():
    with pytest.raises(report.ReportError, match="positive"):
        report.supply_figures(2.0, 0.1, 10.0, 20.0, 0.7, period_ps=0)


# parameter file

def test_parameters_round_trip(tmp_path):
    path = report.write_parameters([document(arc("INVx1_ASAP7_75t_R", "A"))], tmp_path / "parameters.csv",
                                   "charge/max")
    rows = report.read_parameters(path)
    assert [(row["edge"], row["g"], row["p"]) for row in rows] == [("rise", 1.08, 2.51), ("fall", 0.92, 2.64)]


def test_fo4_energy_and_leakage_range_by_hand():
    record = arc("INVx1_ASAP7_75t_R", "A")
    # E = 0.3 + 0.01 C + 0.002 s, at the chain edge's 6.7 ps and four copies of a 0.615 fF pin
    record["energy"] = {f"energy_{edge}": {"form": "short", "knees": [40.0, 10.0], "values": [0.3, 0.01, 0.002, 0.0],
                                           "worst_fit_ratio": 0.1} for edge in ("rise", "fall")}
    rows = report.parameter_rows([document(record)], "charge/max")
    assert rows[0]["fo4_energy_fj"] == pytest.approx(0.3 + 0.01 * 2.46 + 0.002 * 6.7, abs=1e-5)
    assert (rows[0]["leakage_low_nw"], rows[0]["leakage_high_nw"]) == (0.02, 0.05)
    assert rows[0]["energy_form"] == "short"


def test_written_value_of_a_two_stage_candidate_needs_its_loads():
    record = arc("INVx1_ASAP7_75t_R", "A")
    bench = {("INVx1_ASAP7_75t_R", "A", "none", "rise"): {"delay": 0.5, "slew": 0.7},
             ("INVx1_ASAP7_75t_R", "A", "none", "fall"): {"delay": 0.45, "slew": 0.6}}
    rows = report.parameter_rows([document(record)], "bench/pin", bench)
    assert (rows[0]["written_rise_ff"], rows[0]["written_fall_ff"]) == (0.5, 0.45)
    # a pin with a table model whose loads are missing fails, naming the pin; one without is left blank
    assert report.parameter_rows([document(record)], "bench/pin")[0]["written_rise_ff"] == ""
    record["tables"] = {"delay_rise": {}}
    with pytest.raises(report.ReportError, match="INVx1_ASAP7_75t_R pin A"):
        report.parameter_rows([document(record)], "bench/pin")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_parameters(tmp_path / "parameters.csv")


def test_other_columns_fail(tmp_path):
    path = tmp_path / "parameters.csv"
    path.write_text("cell,pin,g,p\nINVx1_ASAP7_75t_R,A,1.08,2.51\n")
    with pytest.raises(report.ReportError, match="columns"):
        report.read_parameters(path)


def test_g_not_a_number_fails(tmp_path):
    path = tmp_path / "parameters.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=report.PARAMETER_COLUMNS)
        writer.writeheader()
        writer.writerow({"cell": "INVx1_ASAP7_75t_R", "g": "fast", "p": "2.51", "tau_ps": "1.8"})
    with pytest.raises(report.ReportError, match="not a number"):
        report.read_parameters(path)


# spreads

def _inverter(tau=1.8, p=2.5, fo4=(12.0, 11.0), ring=(6.4, 6.3), correction=(0.4, 0.2)):
    record = arc("INVx1_ASAP7_75t_R", "A")
    record["gate"]["rise"]["fo4_delay_ps"], record["gate"]["fall"]["fo4_delay_ps"] = fo4
    record["ring"] = {"delay": {"rise": ring[0], "fall": ring[1]},
                      "slew_correction_ps": {"rise": correction[0], "fall": correction[1]},
                      "p_ring": 2.4, "p_fitted": p}
    item = document(record)
    item["tau_ps"] = tau
    return item


def test_tau_against_fo4_and_ring():
    row = report.tau_spread(_inverter())
    assert row["independent_ps"] == pytest.approx(((12.0 - 6.0) / 3 + (11.0 - 6.1) / 3) / 2)
    assert report.within_spread(row["ratio"])


def test_doubled_tau_fails_the_spread():
    assert not report.within_spread(report.tau_spread(_inverter(tau=3.6))["ratio"])
    assert not report.within_spread(report.tau_spread(_inverter(tau=0.9))["ratio"])


def test_halved_or_doubled_p_fails_the_spread():
    record = _inverter()["arcs"][0]
    assert report.within_spread(report.p_spread(record)["ratio"])
    for p in (1.2, 4.8):
        record["ring"]["p_fitted"] = p
        assert not report.within_spread(report.p_spread(record)["ratio"])


def test_spread_bound_just_past_the_limit():
    assert report.within_spread(report.SPREAD_BOUND)
    assert not report.within_spread(report.SPREAD_BOUND * 1.0001)
    assert not report.within_spread(1 / (report.SPREAD_BOUND * 1.0001))


def test_tau_spread_needs_the_ring():
    item = _inverter()
    del item["arcs"][0]["ring"]
    with pytest.raises(report.ReportError, match="ring"):
        report.tau_spread(item)


# slowest and fastest flavour

def _row(flavour, delay, edge="rise"):
    return {"cell": f"NOR2xp33_ASAP7_75t_{flavour}", "pin": "A", "side": "B=0", "edge": edge, "flavour": flavour,
            "fo4_delay_ps": delay}


def test_extremes_on_unequal_delays_in_both_orders():
    for rows in ([_row("R", 20.0), _row("L", 15.0), _row("SL", 12.0)],
                 [_row("SL", 12.0), _row("L", 15.0), _row("R", 20.0)]):
        extreme = report.flavour_extremes(rows)[0]
        assert (extreme["slowest"], extreme["fastest"]) == ("R", "SL")
        assert extreme["spread_pct"] == pytest.approx(100 * (20 / 12 - 1))
    extreme = report.flavour_extremes([_row("R", 12.0), _row("L", 15.0), _row("SL", 20.0)])[0]
    assert (extreme["slowest"], extreme["fastest"]) == ("SL", "R")


def test_extremes_tie_goes_to_first_flavour():
    extreme = report.flavour_extremes([_row("SL", 15.0), _row("L", 15.0), _row("R", 15.0)])[0]
    assert (extreme["slowest"], extreme["fastest"]) == ("R", "R")
    assert extreme["spread_pct"] == 0


# histograms

def test_histogram_on_known_data_with_edge_and_outliers():
    found = report.histogram([0.05, 0.1, 0.15, 0.99, 1.0, 1.2, -0.1], (0.0, 0.1, 0.5, 1.0))
    assert found["counts"] == [1, 2, 2]
    assert (found["below"], found["above"]) == (1, 1)


def test_errors_without_one_signed_error_each_fail_the_histograms():
    rows = [{"form": "energy", "flavour": "R", "class": "NAND", "error_fj": 0.01, "ratio": 0.2},
            {"form": "energy", "flavour": "R", "class": "NAND", "ratio": 0.1}]
    with pytest.raises(report.ReportError, match="one signed error"):
        report.histograms(rows)
    found = report.histograms(rows[:1])
    assert found["energy, flavour R"]["error_fj"]["counts"][6] == 1


def test_histogram_refuses_bad_edges_and_values():
    with pytest.raises(report.ReportError, match="rise"):
        report.histogram([1.0], (0.0, 0.0, 1.0))
    with pytest.raises(report.ReportError, match="finite"):
        report.histogram([float("nan")], (0.0, 1.0))


# worse of the fresh and the committed figures

def _reports(folder, corners, figures):
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        report.accuracy_path(folder, corner).write_text(json.dumps(figures[corner]))


def test_combined_accuracy_takes_the_worst_corner_and_file(tmp_path):
    model = {"gate_heldout_worst_ratio": 0.2, "table_unseen_worst_ratio": 0.5, "energy_unseen_worst_ratio": 0.3,
             "unseen_points": 1800, "constraint_unseen_worst_ratio": 0.4}
    chains = {"chain_worst_pct": 4.7, "liberty_path_worst_pct": 5.0, "opensta_median_pct": 6.4, "chains_timed": 32}
    committed = {"tt": {**model, **chains}, "ff": dict(model, table_unseen_worst_ratio=0.8),
                 "ss": dict(model, unseen_points=1500)}
    _reports(tmp_path / "committed", report.CORNERS, committed)
    _reports(tmp_path / "fresh", ["ff"], {"ff": dict(model, gate_heldout_worst_ratio=0.35,
                                                     energy_unseen_worst_ratio=0.45)})
    found = report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")
    assert found["table_unseen_worst_ratio"] == 0.8 and found["gate_heldout_worst_ratio"] == 0.35
    assert found["energy_unseen_worst_ratio"] == 0.45
    assert found["unseen_points"] == 1500 and found["chain_worst_pct"] == 4.7


def test_worse_of_unequal_fresh_and_committed_figures_in_both_orders(tmp_path):
    better = dict(FIGURES, table_unseen_worst_ratio=0.3, unseen_points=2000, chains_timed=32, chain_worst_pct=3.0,
                  energy_unseen_worst_ratio=0.2)
    poorer = dict(FIGURES, table_unseen_worst_ratio=0.7, unseen_points=400, chains_timed=30, chain_worst_pct=4.0,
                  energy_unseen_worst_ratio=0.6)
    for name, (fresh, committed) in (("a", (better, poorer)), ("b", (poorer, better))):
        _reports(tmp_path / name / "fresh", ["tt"], {"tt": fresh})
        _reports(tmp_path / name / "committed", report.CORNERS, {"tt": committed, "ff": better, "ss": better})
        found = report.combined_accuracy(tmp_path / name / "fresh", tmp_path / name / "committed")
        assert found["table_unseen_worst_ratio"] == 0.7 and found["chain_worst_pct"] == 4.0
        assert found["unseen_points"] == 400 and found["chains_timed"] == 30
        assert found["energy_unseen_worst_ratio"] == 0.6


def test_worst_of_a_figure_without_a_sense_fails():
    for values in ([30, 32], [32, 30]):
        assert report.worst_of("chains_timed", values) == 30
    for values in ([4.0, 3.0], [3.0, 4.0]):
        assert report.worst_of("chain_worst_pct", values) == 4.0
    with pytest.raises(report.ReportError, match="neither"):
        report.worst_of("kit_median_pct", [1.0, 2.0])


def test_combined_accuracy_without_a_committed_corner_or_with_a_garbled_report_fails(tmp_path):
    model = {"gate_heldout_worst_ratio": 0.2, "table_unseen_worst_ratio": 0.5, "energy_unseen_worst_ratio": 0.3,
             "unseen_points": 1800, "constraint_unseen_worst_ratio": 0.4}
    _reports(tmp_path / "committed", ["tt", "ff"], {"tt": model, "ff": model})
    with pytest.raises(report.ReportError, match="accuracy_ss.json is missing"):
        report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")
    _reports(tmp_path / "committed", ["ss"], {"ss": model})
    with pytest.raises(report.ReportError, match="no report holds figure chain_worst_pct"):
        report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")
    (tmp_path / "fresh").mkdir()
    report.accuracy_path(tmp_path / "fresh", "tt").write_text("{")
    with pytest.raises(report.ReportError, match="garbled"):
        report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")


def test_a_report_without_the_energy_figure_fails(tmp_path):
    model = {"gate_heldout_worst_ratio": 0.2, "table_unseen_worst_ratio": 0.5, "unseen_points": 1800}
    _reports(tmp_path / "committed", report.CORNERS, {corner: model for corner in report.CORNERS})
    with pytest.raises(report.ReportError, match="energy_unseen_worst_ratio is missing"):
        report.combined_accuracy(tmp_path / "fresh", tmp_path / "committed")


def _pair(flavour, corner, delay):
    return dict(_row(flavour, delay), corner=corner)


def test_pairs_on_unequal_delays_in_both_orders_and_on_equal_ones():
    rows = [_pair("R", "ss", 30.0), _pair("SL", "ff", 9.0), _pair("L", "tt", 15.0), _pair("R", "tt", 18.0)]
    for order in (rows, rows[::-1]):
        extreme = report.pair_extremes(order)[0]
        assert (extreme["slowest"], extreme["fastest"]) == ("R/ss", "SL/ff")
    extreme = report.pair_extremes([_pair("L", "ss", 15.0), _pair("R", "ff", 15.0), _pair("SL", "tt", 15.0)])[0]
    assert (extreme["slowest"], extreme["fastest"]) == ("SL/tt", "SL/tt")


def test_pairs_are_written_into_every_parameter_file(tmp_path):
    paths = []
    for corner, delay in (("tt", 20.0), ("ss", 31.0)):
        item = dict(document(arc("NOR2xp33_ASAP7_75t_R", "A")), corner=corner)
        path = report.write_parameters([item], tmp_path / f"parameters_{corner}.csv", "charge/max")
        rows = report.read_parameters(path)
        for row in rows:
            row["fo4_delay_ps"] = delay
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=report.PARAMETER_COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
        paths.append(path)
    report.write_pairs(paths)
    for path in paths:
        assert {(row["slowest_pair"], row["fastest_pair"]) for row in report.read_parameters(path)} == {("R/ss", "R/tt")}
