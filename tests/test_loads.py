import json
import math
import re

import pytest

from arc_effort import capacitance, cells, chain, correction, loads, two_stage

INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND3xp33_ASAP7_75t_R"
XOR = "XOR2xp5_ASAP7_75t_R"


def _delay(slew, load):
    return 5.0 + 10.0 * load + 0.1 * slew


def _slew(slew, load):
    return 4.0 + 20.0 * load + 0.2 * slew


def _samples(per_copy_delay, per_copy_slew, kind="fit"):
    found = []
    for copies in (1, 4):
        for wire in (0.0, 1.8):
            for slew in (10.0, 40.0):
                found.append({"cell": NAND, "pin": "A", "state": "B1C1", "edge": "fall", "kind": kind,
                              "copies": copies,
                              "wire_ff": wire, "slew_ps": slew,
                              "delay_ps": _delay(slew, copies * per_copy_delay + wire),
                              "slew_out_ps": _slew(slew, copies * per_copy_slew + wire),
                              "driver": f"{INVERTER} A -", "tables": {"delay": _delay, "slew": _slew}})
    return found


# fit of one pin

def test_fit_recovers_the_delay_and_slew_loads_of_a_copy():
    samples = _samples(0.45, 0.62)
    assert loads.fit_load(samples, "delay", 0.5) == pytest.approx(0.45, abs=2e-5)
    assert loads.fit_load(samples, "slew", 0.5) == pytest.approx(0.62, abs=2e-5)
    judged = loads.judge(samples, "delay", 0.45)
    assert judged["rms_pct"] == pytest.approx(0.0, abs=1e-9) and judged["points"] == 8


def test_a_load_at_an_end_of_the_search_fails():
    # the search runs from 0.2 to 3 times the charge, 0.1 to 1.5 fF for a charge of 0.5 fF
    with pytest.raises(loads.LoadsError, match="at an end of the search"):
        loads.fit_load(_samples(1.51, 0.6), "delay", 0.5)
    assert loads.fit_load(_samples(1.49, 0.6), "delay", 0.5) == pytest.approx(1.49, abs=2e-5)
    with pytest.raises(loads.LoadsError, match="at an end of the search"):
        loads.fit_load(_samples(0.099, 0.6), "delay", 0.5)
    assert loads.fit_load(_samples(0.102, 0.6), "delay", 0.5) == pytest.approx(0.102, abs=2e-5)


def test_fit_without_samples_or_charge_fails():
    with pytest.raises(loads.LoadsError, match="no two-stage sample"):
        loads.fit_load([], "delay", 0.5)
    with pytest.raises(loads.LoadsError, match="not positive"):
        loads.fit_load(_samples(0.45, 0.6), "delay", 0.0)


def test_worst_error_is_picked_in_both_orders():
    samples = _samples(0.45, 0.62)
    samples[0]["delay_ps"] *= 1.10
    samples[-1]["delay_ps"] *= 0.95
    for order in (samples, list(reversed(samples))):
        assert loads.judge(order, "delay", 0.45)["worst_pct"] == pytest.approx(100 * (1 / 1.10 - 1))
    samples[0]["delay_ps"] /= 1.10
    samples[0]["delay_ps"] *= 0.97
    for order in (samples, list(reversed(samples))):
        assert loads.judge(order, "delay", 0.45)["worst_pct"] == pytest.approx(100 * (1 / 0.95 - 1))


def test_pins_are_fitted_per_edge_and_judged_on_unseen_points():
    samples = _samples(0.45, 0.62) + _samples(0.45, 0.62, "unseen")[:2]
    rising = [{**sample, "edge": "rise"} for sample in _samples(0.5, 0.7)]
    pins = loads.fit_pins(samples + rising, {(NAND, "A", "B1C1"): {"rise": 0.55, "fall": 0.5}})
    entry = pins[NAND]["A"]["B1C1"]
    assert entry["fall"]["delay_ff"] == pytest.approx(0.45, abs=2e-5)
    assert entry["rise"]["slew_ff"] == pytest.approx(0.7, abs=2e-5)
    assert entry["fall"]["unseen_points"] == 2 and "delay_unseen" in entry["fall"]
    assert "delay_unseen" not in entry["rise"]


def test_a_pin_without_an_edge_or_a_charge_fails():
    with pytest.raises(loads.LoadsError, match=re.escape(f"{NAND} A (B1C1) rise: no two-stage sample")):
        loads.fit_pins(_samples(0.45, 0.62), {(NAND, "A", "B1C1"): {"rise": 0.5, "fall": 0.5}})
    with pytest.raises(loads.LoadsError, match="no charge over swing"):
        loads.fit_pins(_samples(0.45, 0.62), {})


def _both_edges(per_copy, state, pin="B"):
    found = []
    for edge in ("rise", "fall"):
        found += [{**sample, "cell": XOR, "pin": pin, "state": state, "edge": edge}
                  for sample in _samples(per_copy[edge], per_copy[edge] * 1.2)]
    return found


def test_each_side_state_of_a_pin_is_fitted_on_its_own():
    # XOR2xp5_R B: A = 0 loads more on a rising edge, A = 1 on a falling one
    samples = _both_edges({"rise": 0.80, "fall": 0.66}, "A0") + _both_edges({"rise": 0.68, "fall": 0.74}, "A1")
    charges = {(XOR, "B", state): {"rise": 0.7, "fall": 0.7} for state in ("A0", "A1")}
    pins = loads.fit_pins(samples, charges)
    assert pins[XOR]["B"]["A0"]["rise"]["delay_ff"] == pytest.approx(0.80, abs=2e-5)
    assert pins[XOR]["B"]["A1"]["rise"]["delay_ff"] == pytest.approx(0.68, abs=2e-5)
    assert pins[XOR]["B"]["A1"]["fall"]["delay_ff"] == pytest.approx(0.74, abs=2e-5)


def test_a_state_whose_loads_are_missing_fails_with_the_pin_and_state_named():
    samples = _both_edges({"rise": 0.80, "fall": 0.66}, "A0")
    charges = {(XOR, "B", state): {"rise": 0.7, "fall": 0.7} for state in ("A0", "A1")}
    with pytest.raises(loads.LoadsError, match=re.escape(f"{XOR} B (A1) rise: no two-stage sample")):
        loads.fit_pins(samples, charges)
    # samples of a state without a charge fail as well
    with pytest.raises(loads.LoadsError, match=re.escape(f"{XOR} B (A0): no charge over swing")):
        loads.fit_pins(samples, {(XOR, "B", "A1"): {"rise": 0.7, "fall": 0.7}})


def test_worst_unseen_load_error_in_both_orders():
    def entry(value):
        judged = {"worst_pct": value, "rms_pct": abs(value), "points": 2}
        return {"delay_unseen": judged, "slew_unseen": judged}

    for first, second in ((-6.0, 5.0), (5.0, -6.0)):
        pins = {XOR: {"B": {"A0": {"rise": entry(first)}, "A1": {"rise": entry(second)}}}}
        found = loads.worst_unseen(pins)
        assert found["delay"]["worst_pct"] == -6.0
        assert found["delay"]["state"] == ("A0" if first == -6.0 else "A1")
    # equal magnitudes go to the slow side
    pins = {XOR: {"B": {"A0": {"rise": entry(-6.0)}, "A1": {"rise": entry(6.0)}}}}
    assert loads.worst_unseen(pins)["slew"]["worst_pct"] == 6.0
    # no unseen point at all fails rather than reporting nothing
    with pytest.raises(loads.LoadsError, match="no pin has an unseen point"):
        loads.worst_unseen({XOR: {"B": {"A0": {"rise": {"delay_ff": 0.7, "slew_ff": 0.8}}}}})


# two-stage samples

class _Arc:
    def __init__(self, sense):
        self.cell, self.pin = INVERTER, "A"
        self.state = cells.SideState("A", (), sense)
        self.tables = {f"{quantity}_{edge}": _delay for quantity in ("delay", "slew") for edge in ("rise", "fall")}


def _values():
    return {f"{kind}_{edge}_{number}": 1e-11 for kind in ("delay", "slew") for edge in ("rise", "fall")
            for number in (1, 2)}


def test_driver_samples_take_the_driver_output_edge():
    point = {"copies": 4, "wire_ff": 1.8, "slew_ps": 10.0, "kind": "fit"}
    found = loads.driver_samples(point, _values(), _Arc("negative_unate"), NAND, "A", "B1C1")
    assert [sample["edge"] for sample in found] == ["fall", "rise"]
    assert {sample["state"] for sample in found} == {"B1C1"}
    assert found[0]["delay_ps"] == pytest.approx(10.0)
    found = loads.driver_samples(point, _values(), _Arc("positive_unate"), NAND, "A", "B1C1")
    assert [sample["edge"] for sample in found] == ["rise", "fall"]


@pytest.mark.parametrize("value", [None, float("nan"), -1e-12, 0.0, "12p"])
def test_a_missing_or_garbled_two_stage_point_fails(value):
    point = {"copies": 1, "wire_ff": 0.0, "slew_ps": 10.0, "kind": "fit"}
    values = _values()
    if value is None:
        del values["slew_fall_1"]
    else:
        values["slew_fall_1"] = value
    with pytest.raises(loads.LoadsError, match="slew_fall_1"):
        loads.driver_samples(point, values, _Arc("negative_unate"), NAND, "A", "B1C1")


# files

def test_loads_file_reads_back_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "loads.json"
    with pytest.raises(loads.LoadsError, match="missing"):
        loads.read(path)
    pins = {NAND: {"A": {"B1C1": {"rise": {"delay_ff": 0.5, "slew_ff": 0.7},
                                  "fall": {"delay_ff": 0.45, "slew_ff": 0.62}}}}}
    loads.write(path, "tt", pins, 10)
    assert loads.read(path)[(NAND, "A", "B1C1", "fall")] == {"delay": 0.45, "slew": 0.62}
    pins[NAND]["A"]["B1C1"]["rise"]["slew_ff"] = -0.1
    loads.write(path, "tt", pins, 10)
    with pytest.raises(loads.LoadsError, match="not usable"):
        loads.read(path)
    path.write_text(json.dumps({"pins": {NAND: {"A": {"B1C1": {"rise": {"delay_ff": 0.5}}}}}}))
    with pytest.raises(loads.LoadsError, match="garbled"):
        loads.read(path)
    path.write_text("{")
    with pytest.raises(loads.LoadsError, match="garbled"):
        loads.read(path)


def test_unknown_pin_model_fails():
    assert loads.pin_model("bench") == ("bench_delay", "bench_slew")
    with pytest.raises(loads.LoadsError, match="unknown pin model"):
        loads.pin_model("nokit")


# the pairings that a judged chain uses

def test_two_stage_points_leave_out_every_pairing_of_the_judged_chains():
    judged = two_stage.judged_pairings()
    assert judged
    for flavour in ("R", "L", "SL"):
        found = two_stage.points(flavour)
        assert not {two_stage.pairing(point) for point in found} & judged
    every = sum(len(two_stage.points(flavour, left_out=set())) for flavour in ("R", "L", "SL"))
    assert every > sum(len(two_stage.points(flavour)) for flavour in ("R", "L", "SL"))


def test_a_judged_stage_leaves_out_exactly_its_pairing():
    stages = [chain.Stage(INVERTER, "A", 4, 1.8), chain.Stage(NAND, "B", 1, 0.0, "A=1 C=1")]
    left_out = two_stage.pairings_of([chain.Chain("judged", stages)])
    full = two_stage.points("R", left_out=set())
    kept = two_stage.points("R", left_out=left_out)
    gone = [point for point in full if point not in kept]
    assert [(point["driver"][0], point["receiver"][:2], point["copies"], point["wire_ff"]) for point in gone] == \
        [("INVx1", ("NAND3xp33", "B"), 4, 1.8)] * 2
    # the last stage drives copies of its own pin
    assert (NAND, "B", (("A", 1), ("C", 1)), NAND, "B", 1, 0.0) in left_out


def test_a_stage_without_side_state_stands_for_every_state():
    stages = [chain.Stage("NOR2xp33_ASAP7_75t_R", "B", 1, 0.0)]
    found = two_stage.pairings_of([chain.Chain("judged", stages)])
    assert len(found) == len(cells.cell("NOR2xp33_ASAP7_75t_R").side_states("B"))


def test_every_side_state_of_every_pin_is_benched_once():
    benched = [(base, pin, cells.cell(two_stage.cell_name(base, "R")).side_state(pin, side) if side else
                cells.cell(two_stage.cell_name(base, "R")).side_states(pin)[0])
               for base, pin, side in two_stage.receivers() + two_stage.further_receivers()]
    every = [(base, pin, state) for base in cells.built_kinds()
             for pin in cells.cell(two_stage.cell_name(base, "R")).inputs
             for state in cells.cell(two_stage.cell_name(base, "R")).side_states(pin)]
    assert sorted(map(repr, benched)) == sorted(map(repr, every))
    # XOR2xp5 B with A = 1 is a further state, benched with the two further drivers only
    assert ("XOR2xp5", "B", "A=1") in two_stage.further_receivers()
    points = [point for point in two_stage.points("R", left_out=set())
              if point["receiver"] == ("XOR2xp5", "B", "A=1")]
    assert {point["driver"] for point in points} == set(two_stage.FURTHER_DRIVERS)
    assert all(point["further"] for point in points)


# choices

def _pair_figures(values):
    return {name: {"worst_pct": value} for name, value in values.items()}


def test_pin_model_and_form_in_both_orders():
    assert correction.choose_pair(_pair_figures({"gate/none": 6.0, "bench/none": 5.76})) == "gate/none"
    assert correction.choose_pair(_pair_figures({"gate/none": 6.0, "bench/none": 5.74})) == "bench/none"
    assert correction.choose_pair(_pair_figures({"bench/none": 5.74, "gate/none": 6.0})) == "bench/none"
    assert correction.choose_pair(_pair_figures({"gate/linear": 4.0, "bench/none": 5.0})) == "gate/linear"


def test_unknown_or_garbled_pairs_fail():
    with pytest.raises(correction.CorrectionError, match="unknown"):
        correction.choose_pair(_pair_figures({"nokit/none": 1.0}))
    with pytest.raises(correction.CorrectionError, match="finite"):
        correction.choose_pair(_pair_figures({"gate/none": math.nan}))
    with pytest.raises(correction.CorrectionError, match="no pin model"):
        correction.choose_pair({})


def test_pin_model_file_reads_back(tmp_path):
    path = tmp_path / "correction.json"
    with pytest.raises(correction.CorrectionError, match="missing"):
        correction.read_pin_model(path)
    path.write_text(json.dumps({"chosen": "none", "pin_model": "bench"}))
    assert correction.read_pin_model(path) == "bench"
    path.write_text(json.dumps({"chosen": "none"}))
    with pytest.raises(correction.CorrectionError, match="no pin model"):
        correction.read_pin_model(path)
    path.write_text(json.dumps({"chosen": "none", "pin_model": "nokit"}))
    with pytest.raises(correction.CorrectionError, match="unknown pin model"):
        correction.read_pin_model(path)


def _capacitance_figures(values):
    return {name: {"fastest_pct": fast, "slowest_pct": slow, "node_slew_worst_pct": 5.0}
            for name, (fast, slow) in values.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_written_capacitance_keeps_the_path_limit_first(order):
    # the slower candidate keeps every path within 10%; the other passes it by a hair on the fast side
    values = {"midpoint/max": (-1.0, 9.99), "bench/pin": (-10.01, 0.5)}
    figures = _capacitance_figures(dict(list(values.items())[::order]))
    assert capacitance.choose(figures)[0] == "midpoint/max"
    values["bench/pin"] = (-1.5, 0.5)
    figures = _capacitance_figures(dict(list(values.items())[::order]))
    assert capacitance.choose(figures)[0] == "bench/pin"


def test_written_capacitance_without_a_candidate_inside_the_path_limit():
    figures = _capacitance_figures({"midpoint/max": (-1.0, 10.5), "bench/pin": (-1.5, 10.2)})
    chosen, rule = capacitance.choose(figures)
    assert chosen == "bench/pin" and "none keeps every path within 10%" in rule


def test_bench_capacitance_is_the_pin_delay_load():
    records = [{"cell": NAND, "pin": "A", "side": "B=1 C=1", "label": "B1C1",
                "capacitance_ff": {"rise": 0.6, "fall": 0.6}}]
    bench = {(NAND, "A", "B1C1", "rise"): {"delay": 0.52, "slew": 0.7},
             (NAND, "A", "B1C1", "fall"): {"delay": 0.48, "slew": 0.6}}
    assert capacitance.pin_values(records, "bench/pin", bench) == {"rise": 0.52, "fall": 0.48}
    with pytest.raises(capacitance.CapacitanceError, match="no two-stage delay load"):
        capacitance.pin_values(records, "bench/pin", {})


# refusals under the pending list

ROWS = [("arc-effort:liberty:NOR3xp33_ASAP7_75t_R/tt/present", "not characterised yet"),
        ("arc:XOR2xp5_ASAP7_75t_L/*", "left out")]


def test_a_chain_through_a_pending_cell_is_refused_under_its_row():
    item = {"cell": "NOR3xp33_ASAP7_75t_R", "pin": "A"}
    assert chain.pending_row(item, "tt", ROWS).startswith("arc-effort:liberty:NOR3xp33_ASAP7_75t_R/tt/present")
    assert chain.pending_row(item, "ff", ROWS) is None
    assert chain.pending_row({"cell": "XOR2xp5_ASAP7_75t_L", "pin": "B"}, "ss", ROWS).startswith("arc:XOR2xp5")


def test_a_chain_through_a_cell_neither_built_nor_pending_is_not_refused():
    assert chain.pending_row({"cell": "NAND2xp5_ASAP7_75t_R", "pin": "A"}, "tt", ROWS) is None
    assert chain.pending_row({"cell": "NOR3xp33_ASAP7_75t_L", "pin": None}, "tt", ROWS) is None


def _light_chain_through(tmp_path, cell):
    path = tmp_path / "light_pending.toml"
    path.write_text(f'input_slew_ps = 20.0\n\n[[stage]]\ncell = "INVx1_ASAP7_75t_R"\npin = "A"\n\n'
                    f'[[stage]]\ncell = "{cell}"\npin = "A"\nside = "B=0 C=0"\n')
    return chain.read_chain(path)


@pytest.mark.parametrize("cell, listed", [("NOR3xp33_ASAP7_75t_R", True), ("NOR3xp33_ASAP7_75t_L", False)])
def test_a_light_chain_through_a_cell_without_a_model(tmp_path, cell, listed):
    # the shipped set holds no NOR3xp33 model; the pending list of the test names only NOR3xp33_R at TT
    library = chain.Library(tmp_path / "build", "tt", shipped=True)
    case = _light_chain_through(tmp_path, cell)
    with pytest.raises(chain.MissingModel) as caught:
        chain.time_chain(library, case, "rise", "charge")
    assert (caught.value.cell, caught.value.pin) == (cell, None)
    untimed = [{"chain": case.name, "edge": "rise", "reason": str(caught.value), "cell": cell, "pin": None}]
    lines, unlisted = chain.refusals(untimed, "tt", ROWS)
    assert unlisted == (0 if listed else 1)
    assert lines[0].startswith("refused under arc-effort:liberty:NOR3xp33" if listed else "not timed, and no pending")
