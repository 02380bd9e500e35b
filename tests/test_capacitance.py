import json

import pytest

from arc_effort import capacitance


def record(per_ff, per_copy, charge=(0.5, 0.6), side="-"):
    """An arc whose lumped delay rises per_ff ps a fF and whose gate-load delay rises per_copy ps a copy."""
    tables = {f"{quantity}_{edge}": {"form": "saturating", "values": [5.0, per_ff[edge], 0.1, 0.0, 1.0],
                                     "worst_fit_ratio": 0.0}
              for quantity in ("delay", "slew") for edge in ("rise", "fall")}
    label = "".join(item.replace("=", "") for item in side.split()) if side != "-" else "none"
    return {"cell": "NAND3xp33_ASAP7_75t_R", "pin": "A", "side": side, "label": label, "tables": tables,
            "capacitance_ff": {"rise": charge[0], "fall": charge[1]},
            "gate": {edge: {"slope_ps": per_copy[edge], "chain_input_slew_ps": 12.0} for edge in ("rise", "fall")}}


def test_effective_load_on_known_slopes():
    assert capacitance.effective_load(lambda slew, load: 5.0 + 8.0 * load + 0.1 * slew, 4.0, 12.0, 0.5) \
        == pytest.approx(0.5)


def test_effective_load_with_a_flat_or_falling_table_fails():
    with pytest.raises(capacitance.CapacitanceError, match="not positive"):
        capacitance.effective_load(lambda slew, load: 5.0 + 0.0 * load, 4.0, 12.0, 0.5)
    with pytest.raises(capacitance.CapacitanceError, match="not positive"):
        capacitance.effective_load(lambda slew, load: 5.0 + 8.0 * load, -1.0, 12.0, 0.5)


def test_effective_of_each_edge_from_its_own_tables():
    item = record({"rise": 8.0, "fall": 10.0}, {"rise": 4.0, "fall": 3.0})
    assert capacitance.effective(item, "rise") == pytest.approx(0.5)
    assert capacitance.effective(item, "fall") == pytest.approx(0.3)


def test_effective_without_tables_fails():
    item = record({"rise": 8.0, "fall": 10.0}, {"rise": 4.0, "fall": 3.0})
    item["tables"] = {}
    with pytest.raises(capacitance.CapacitanceError, match="no table model"):
        capacitance.effective(item, "rise")


def test_pin_values_of_every_definition_and_aggregate():
    first = record({"rise": 8.0, "fall": 8.0}, {"rise": 4.0, "fall": 2.4}, charge=(0.6, 0.5), side="A=0")
    second = record({"rise": 8.0, "fall": 8.0}, {"rise": 2.4, "fall": 4.0}, charge=(0.4, 0.7), side="A=1")
    states = [first, second]
    assert capacitance.pin_values(states, "effective/max") == pytest.approx({"rise": 0.5, "fall": 0.5})
    assert capacitance.pin_values(states, "effective/mean") == pytest.approx({"rise": 0.4, "fall": 0.4})
    assert capacitance.pin_values(states, "charge/max") == pytest.approx({"rise": 0.6, "fall": 0.7})
    assert capacitance.pin_values(states, "charge/mean") == pytest.approx({"rise": 0.5, "fall": 0.6})
    assert capacitance.pin_values(states, "midpoint/max") == pytest.approx({"rise": 0.55, "fall": 0.6})
    assert capacitance.pin_values(states[::-1], "effective/max") == capacitance.pin_values(states, "effective/max")


def test_unknown_candidate_fails():
    with pytest.raises(capacitance.CapacitanceError, match="unknown capacitance candidate"):
        capacitance.pin_values([record({"rise": 8.0, "fall": 8.0}, {"rise": 4.0, "fall": 4.0})], "effective/min")


# choice

def figures(fastest, slowest, slew):
    return {"fastest_pct": fastest, "slowest_pct": slowest, "node_slew_worst_pct": slew}


def test_choice_takes_the_smaller_slow_error_in_both_orders():
    one = {"effective/max": figures(-1.0, 6.0, 20.0), "midpoint/max": figures(0.5, 3.0, 20.0)}
    other = dict(reversed(list(one.items())))
    assert capacitance.choose(one)[0] == capacitance.choose(other)[0] == "midpoint/max"


def test_fast_error_just_past_the_limit_is_not_eligible():
    assert capacitance.choose({"effective/max": figures(-2.0, 1.0, 20.0),
                               "charge/max": figures(1.0, 9.0, 20.0)})[0] == "effective/max"
    assert capacitance.choose({"effective/max": figures(-2.01, 1.0, 20.0),
                               "charge/max": figures(1.0, 9.0, 20.0)})[0] == "charge/max"


def test_slow_errors_within_the_tie_go_to_the_smaller_node_slew_error():
    found = {"effective/max": figures(-0.5, 3.0, 25.0), "midpoint/max": figures(0.2, 3.9, 12.0)}
    assert capacitance.choose(found)[0] == "midpoint/max"
    found["midpoint/max"] = figures(0.2, 4.01, 12.0)
    assert capacitance.choose(found)[0] == "effective/max"


def test_no_eligible_candidate_takes_the_smallest_fast_error_and_says_so():
    chosen, rule = capacitance.choose({"effective/max": figures(-6.0, 1.0, 20.0),
                                       "midpoint/max": figures(-3.0, 2.0, 20.0)})
    assert chosen == "midpoint/max" and "no candidate" in rule


def test_garbled_figures_fail():
    with pytest.raises(capacitance.CapacitanceError, match="lacks"):
        capacitance.choose({"effective/max": {"fastest_pct": -1.0, "slowest_pct": 2.0}})
    with pytest.raises(capacitance.CapacitanceError, match="lacks"):
        capacitance.choose({"effective/max": figures(float("nan"), 2.0, 3.0)})
    with pytest.raises(capacitance.CapacitanceError, match="no candidate"):
        capacitance.choose({})
    with pytest.raises(capacitance.CapacitanceError, match="finite"):
        capacitance.figures_of([1.0, float("inf")], [2.0])
    with pytest.raises(capacitance.CapacitanceError, match="finite"):
        capacitance.figures_of([], [2.0])


def test_figures_of_signed_errors():
    assert capacitance.figures_of([3.0, -1.5, 0.2], [-30.0, 12.0]) == figures(-1.5, 3.0, 30.0)


def test_choice_file_missing_garbled_or_unknown_fails(tmp_path):
    path = tmp_path / "capacitance_tt.json"
    with pytest.raises(capacitance.CapacitanceError, match="missing"):
        capacitance.read_choice(path)
    path.write_text("{")
    with pytest.raises(capacitance.CapacitanceError, match="garbled"):
        capacitance.read_choice(path)
    path.write_text(json.dumps({"chosen": "nokit/max"}))
    with pytest.raises(capacitance.CapacitanceError, match="unknown"):
        capacitance.read_choice(path)
    path.write_text(json.dumps({"chosen": "midpoint/mean"}))
    assert capacitance.read_choice(path) == "midpoint/mean"


def test_slew_load_on_known_slopes():
    item = record({"rise": 8.0, "fall": 10.0}, {"rise": 4.0, "fall": 3.0})
    item["gate"]["rise"]["slew_slope_ps"] = 6.0
    item["gate"]["fall"]["slew_slope_ps"] = 9.0
    assert capacitance.slew_load(item, "rise") == pytest.approx(0.75)
    assert capacitance.slew_load(item, "fall") == pytest.approx(0.9)
    del item["gate"]["fall"]["slew_slope_ps"]
    with pytest.raises(capacitance.CapacitanceError, match="slew_slope_ps"):
        capacitance.slew_load(item, "fall")


# blends of the midpoint with the two-stage delay load

def test_blend_lies_its_share_of_the_way_from_the_midpoint_to_the_two_stage_load():
    first = record({"rise": 8.0, "fall": 8.0}, {"rise": 4.0, "fall": 2.4}, charge=(0.6, 0.5), side="A=0")
    second = record({"rise": 8.0, "fall": 8.0}, {"rise": 2.4, "fall": 4.0}, charge=(0.4, 0.7), side="A=1")
    # the two-stage delay load is the largest over the states: A = 0 on a rising edge, A = 1 on a falling one
    nand = "NAND3xp33_ASAP7_75t_R"
    bench = {(nand, "A", "A0", "rise"): {"delay": 0.35}, (nand, "A", "A0", "fall"): {"delay": 0.32},
             (nand, "A", "A1", "rise"): {"delay": 0.30}, (nand, "A", "A1", "fall"): {"delay": 0.4}}
    largest = {"rise": 0.35, "fall": 0.4}
    midpoint = {"rise": 0.55, "fall": 0.6}
    for step in capacitance.BLEND_STEPS:
        found = capacitance.pin_values([first, second], f"blend/{step}", bench)
        for edge in ("rise", "fall"):
            assert found[edge] == pytest.approx(midpoint[edge] + step / 100 * (largest[edge] - midpoint[edge]))
    assert capacitance.pin_values([first, second], "blend/30", bench) == pytest.approx({"rise": 0.49, "fall": 0.54})
    for order in ([first, second], [second, first]):
        assert capacitance.pin_values(order, "bench/pin", bench) == pytest.approx(largest)
    with pytest.raises(capacitance.CapacitanceError, match="no two-stage delay load"):
        capacitance.pin_values([first, second], "blend/30", {})
    # a state without its two-stage loads fails with the state named
    del bench[(nand, "A", "A1", "fall")]
    with pytest.raises(capacitance.CapacitanceError, match=r"A \(A=1\) has no two-stage delay load"):
        capacitance.pin_values([first, second], "bench/pin", bench)
    assert capacitance.uses_bench("blend/30") and capacitance.uses_bench("bench/pin")
    assert not capacitance.uses_bench("midpoint/max")


def test_blend_positions_run_from_one_end_to_the_other():
    assert capacitance.blend_position("midpoint/max") == 0
    assert capacitance.blend_position("blend/40") == 40
    assert capacitance.blend_position("bench/pin") == 100
    assert capacitance.blend_position("midpoint/mean") is None
    with pytest.raises(capacitance.CapacitanceError, match="unknown capacitance candidate"):
        capacitance.blend_position("blend/45")


def _range(fast_at_bench=-4.0, slew_step=10.0):
    """Figures along the blend range: slow errors fall and fast errors grow from the midpoint to the bench end."""
    found = {}
    for name in ("midpoint/max", *(f"blend/{step}" for step in capacitance.BLEND_STEPS), "bench/pin"):
        share = capacitance.blend_position(name) / 100
        found[name] = figures(-0.2 + share * (fast_at_bench + 0.2), 8.0 - 6.0 * share, 20.0 + slew_step * share)
    return found


def test_choice_along_the_range_in_both_orders():
    found = _range()
    chosen = capacitance.choose(found)[0]
    assert chosen == capacitance.choose(dict(reversed(list(found.items()))))[0]
    # the fast error passes 2% past blend/40, and the slow errors of blend/30 and blend/40 lie within one point
    assert found["blend/40"]["fastest_pct"] >= -2.0 > found["blend/50"]["fastest_pct"]
    assert chosen == "blend/30"
    assert capacitance.range_note(chosen, found) is None


def test_a_pick_at_the_midpoint_end_is_printed_as_such():
    found = _range()
    for name in found:
        if name != "midpoint/max":
            found[name]["fastest_pct"] = -2.01
    chosen = capacitance.choose(found)[0]
    assert chosen == "midpoint/max"
    assert capacitance.range_note(chosen, found) == (
        "midpoint/max lies at the midpoint end of the blend range from midpoint/max to bench/pin; its worst tuning "
        "path error is 8.00%, 2.00 points under 10%")


def test_a_pick_at_the_two_stage_end_is_printed_as_such():
    found = _range(fast_at_bench=-1.5, slew_step=-10.0)
    chosen = capacitance.choose(found)[0]
    assert chosen == "bench/pin"
    # with node slews that grow towards the two-stage end, the tie within one point goes to blend/90
    assert capacitance.choose(_range(fast_at_bench=-1.5))[0] == "blend/90"
    assert capacitance.range_note(chosen, found) == (
        "bench/pin lies at the two-stage end of the blend range from midpoint/max to bench/pin; its worst tuning "
        "path error is 2.00%, 8.00 points under 10%")
