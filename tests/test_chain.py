import json

import pytest

from arc_effort import cells, chain, correction

SLEWS = (5.0, 480.0)
LOADS = (0.1, 12.0)


def _table(intercept, per_ff, per_ps):
    return lambda slew, load: intercept + per_ff * load + per_ps * slew


def _arc(name, pin, side, delays, slews=(8.0, 8.0), capacitance=0.5, loads=LOADS, slow=None, limit=None):
    cell = cells.cell(name)
    state = cell.side_state(pin, side)
    tables = {f"delay_{edge}": _table(delays[edge], 10.0, 0.1) for edge in ("rise", "fall")}
    tables.update({f"slew_{edge}": _table(value, 20.0, 0.2) for edge, value in zip(("rise", "fall"), slews)})
    return chain.Arc(name, pin, state, tables, SLEWS, loads, {"rise": capacitance, "fall": capacitance},
                     {"rise": 1.0, "fall": 1.2}, {"rise": 2.0, "fall": 2.5}, {"rise": 4.0, "fall": 5.0},
                     {"rise": 6.0, "fall": 6.0}, True, {"rise": 16.0, "fall": 12.0},
                     slow or {f"{kind}_{edge}": 0.0 for kind in ("delay", "slew") for edge in ("rise", "fall")},
                     loads[-1] if limit is None else limit)


class FakeLibrary:
    corner = "tt"

    def __init__(self, arcs, bench=None, pin_model="gate"):
        self.bench = bench or {}
        self.model = pin_model
        self.table = {}
        for arc in arcs:
            self.table.setdefault((arc.cell, arc.pin), []).append(arc)

    def cell(self, name):
        return cells.cell(name)

    def arcs(self, name, pin):
        if (name, pin) not in self.table:
            raise chain.ChainError(f"{name} has no pin {pin}")
        return self.table[(name, pin)]

    def correction(self):
        return correction.NONE

    def pin_model(self):
        return self.model

    def arcs_of_cell(self, name):
        return [arc for (cell, _), arcs in self.table.items() if cell == name for arc in arcs]

    def pin_load(self, name, pin, edge, model, state):
        arc = chain.state_arc(self.arcs(name, pin), state)
        if model == "charge":
            return arc.capacitance[edge]
        if model == "slew":
            return chain.slew_capacitance(arc, edge)
        if model in ("bench_delay", "bench_slew"):
            # by default a pin loads like 0.9 of its charge for delay and 1.1 for slew; a load given for the
            # state comes before one given for the pin
            factor = 0.9 if model == "bench_delay" else 1.1
            return self.bench.get((name, pin, state.label, edge, model),
                                  self.bench.get((name, pin, edge, model), factor * arc.capacitance[edge]))
        return chain.effective_capacitance(arc, edge)


INVERTER = "INVx1_ASAP7_75t_R"
XOR = "XOR2xp5_ASAP7_75t_R"
NOR = "NOR2xp33_ASAP7_75t_R"


def _library(xor_zero=(20.0, 15.0), xor_one=(19.0, 12.0)):
    return FakeLibrary([
        _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}),
        _arc(XOR, "A", "B=0", {"rise": xor_zero[0], "fall": xor_zero[1]}, slews=(30.0, 10.0)),
        _arc(XOR, "A", "B=1", {"rise": xor_one[0], "fall": xor_one[1]}, slews=(5.0, 40.0)),
        _arc(NOR, "A", "B=0", {"rise": 25.0, "fall": 8.0}, capacitance=0.4),
    ])


def _chain(*stages, slew=20.0):
    return chain.Chain("test", [chain.Stage(*stage) for stage in stages], slew)


# propagation

def test_edges_through_negative_and_positive_stages():
    result = chain.time_chain(_library(), _chain((INVERTER, "A", 1, 0.0), (XOR, "A", 1, 0.0, "B=0"),
                                                 (INVERTER, "A", 1, 0.0)), "rise")
    assert list(result) == ["rise"]
    assert [stage.output_edge for stage in result["rise"]["stages"]] == ["fall", "fall", "rise"]


def test_non_unate_stage_carries_both_edges_and_the_slower_path_wins():
    # B=0 gives the faster XOR edge, but its falling output is slow through the NOR's rise
    library = _library()
    result = chain.time_chain(library, _chain((XOR, "A", 1, 0.0), (NOR, "A", 1, 0.0, "B=0")), "rise", "charge")
    assert set(result) == {"rise", "fall"}
    edge, path = chain.latest(result)
    assert edge == "rise"
    assert path["stages"][0].side == "B=1"
    assert path["stages"][0].output_edge == "fall"


def test_slowest_side_state_in_both_orders():
    majority = "MAJIxp5_ASAP7_75t_R"
    for slow, fast in (("B=0 C=1", "B=1 C=0"), ("B=1 C=0", "B=0 C=1")):
        library = FakeLibrary([_arc(majority, "A", slow, {"rise": 30.0, "fall": 25.0}),
                               _arc(majority, "A", fast, {"rise": 20.0, "fall": 15.0}),
                               _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0})])
        result = chain.time_chain(library, _chain((majority, "A", 1, 0.0), (INVERTER, "A", 1, 0.0)), "rise", "charge")
        assert list(result) == ["rise"]
        assert result["rise"]["stages"][0].side == slow


def test_given_side_state_limits_the_stage():
    result = chain.time_chain(_library(), _chain((XOR, "A", 1, 0.0, "B=1")), "rise", "charge")
    assert list(result) == ["fall"]


# loads

def test_load_and_h_by_hand():
    library = _library()
    timed = chain.time_chain(library, _chain((INVERTER, "A", 3, 0.7), (NOR, "A", 2, 0.0, "B=0")), "rise", "charge")
    first = timed["rise"]["stages"][0]
    assert first.load_ff == pytest.approx(3 * 0.4 + 0.7)
    assert first.h == pytest.approx((3 * 0.4 + 0.7) / 0.5)
    last = timed["rise"]["stages"][1]
    assert last.load_ff == pytest.approx(2 * 0.4)
    assert first.delay_ps == pytest.approx(2.0 + 10 * 1.9 + 0.1 * 20)


def test_effective_load_by_hand():
    # slope per copy 4 ps (rise) over 10 ps/fF gives 0.4 fF a copy
    library = _library()
    arc = library.arcs(NOR, "A")[0]
    assert chain.effective_capacitance(arc, "rise") == pytest.approx(0.4)
    timed = chain.time_chain(library, _chain((INVERTER, "A", 3, 0.7), (NOR, "A", 1, 0.0, "B=0")), "rise",
                             model="effective")
    assert timed["rise"]["stages"][0].load_ff == pytest.approx(3 * 0.5 + 0.7)


def test_path_is_the_hand_sum_of_stages():
    timed = chain.time_chain(_library(), _chain((INVERTER, "A", 2, 0.5), (INVERTER, "A", 4, 1.0),
                                                (INVERTER, "A", 1, 0.0)), "fall")
    edge, path = chain.latest(timed)
    assert path["path_ps"] == pytest.approx(sum(stage.delay_ps for stage in path["stages"]))
    assert path["stages"][1].input_slew_ps == pytest.approx(path["stages"][0].output_slew_ps)


# range

@pytest.mark.parametrize("wire, inside", [(12.0 - 0.5 - 1e-6, True), (12.0 - 0.5 + 1e-3, False)])
def test_load_at_the_top_of_the_range(wire, inside):
    stages = _chain((INVERTER, "A", 1, wire))
    if inside:
        chain.time_chain(_library(), stages, "rise", "charge")
    else:
        with pytest.raises(chain.ChainError, match="load"):
            chain.time_chain(_library(), stages, "rise", "charge")
        marked = chain.time_chain(_library(), stages, "rise", extrapolate=True)
        assert marked["fall"]["stages"][0].outside


def test_load_at_the_bottom_of_the_range():
    library = FakeLibrary([_arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}, capacitance=0.1,
                                loads=(0.1 - 1e-6, 12.0))])
    chain.time_chain(library, _chain((INVERTER, "A", 1, 0.0)), "rise", "charge")
    library = FakeLibrary([_arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}, capacitance=0.1,
                                loads=(0.1 + 1e-3, 12.0))])
    with pytest.raises(chain.ChainError, match="load"):
        chain.time_chain(library, _chain((INVERTER, "A", 1, 0.0)), "rise", "charge")


@pytest.mark.parametrize("slew, inside", [(5.0, True), (4.999, False), (480.0, True), (480.01, False)])
def test_slew_at_both_ends_of_the_range(slew, inside):
    stages = _chain((INVERTER, "A", 1, 0.0), slew=slew)
    if inside:
        chain.time_chain(_library(), stages, "rise", "charge")
    else:
        with pytest.raises(chain.ChainError, match="slew"):
            chain.time_chain(_library(), stages, "rise", "charge")


# max_capacitance

def _limited(limit):
    return FakeLibrary([_arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}, limit=limit)])


@pytest.mark.parametrize("limit", [12.0, 7.5])
def test_a_load_just_past_max_capacitance_is_refused_and_timed_with_extrapolate(limit):
    # one inverter into a copy of itself (0.5 fF) and wire; a limit of 7.5 fF lies inside the load axis
    stages = _chain((INVERTER, "A", 1, limit - 0.5 + 0.001))
    problem = f"load {limit + 0.001:g} fF past max_capacitance {limit:g} fF"
    with pytest.raises(chain.ChainError, match=f"stage 1 \\({INVERTER} A -\\): {problem}; use --extrapolate"):
        chain.time_chain(_limited(limit), stages, "rise", "charge")
    timed = chain.time_chain(_limited(limit), stages, "rise", "charge", extrapolate=True)
    assert timed["fall"]["stages"][0].outside == [problem]
    assert timed["fall"]["stages"][0].delay_ps == pytest.approx(2.0 + 10.0 * (limit + 0.001) + 0.1 * 20.0)
    ends = chain.bracket(_limited(limit), stages, "rise", extrapolate=True)
    assert problem in ends["high"]["fall"]["stages"][0].outside


@pytest.mark.parametrize("limit", [12.0, 7.5])
def test_a_load_just_under_max_capacitance_is_timed(limit):
    stages = _chain((INVERTER, "A", 1, limit - 0.5 - 0.001))
    timed = chain.time_chain(_limited(limit), stages, "rise", "charge")
    assert timed["fall"]["stages"][0].outside == []
    assert timed["fall"]["stages"][0].load_ff == pytest.approx(limit - 0.001)


def test_an_arc_without_max_capacitance_fails():
    library = _limited(12.0)
    library.table[(INVERTER, "A")][0].max_capacitance_ff = None
    with pytest.raises(chain.ChainError, match="has no max_capacitance"):
        chain.time_chain(library, _chain((INVERTER, "A", 1, 0.0)), "rise", "charge", extrapolate=True)


def test_the_chain_check_refuses_a_load_past_max_capacitance_like_a_range():
    # a refused case is still timed with extrapolate, and its reason is what the chain check prints
    library = FakeLibrary([_arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}, limit=7.5)])
    cases, untimed = chain.timed_cases(library, [_chain((INVERTER, "A", 1, 7.0 + 0.001))], correction.NONE, "gate")
    assert not untimed and len(cases) == 2
    for case in cases:
        assert "past max_capacitance 7.5 fF; use --extrapolate" in case["refused"]
        assert any("past max_capacitance" in problem for result in case["timed"]["charge"].values()
                   for stage in result["stages"] for problem in stage.outside)


def _model(tmp_path, monkeypatch, **fields):
    from arc_effort import report
    monkeypatch.setattr(report, "shipped_root", lambda: tmp_path / "models")
    gate = {"g": 1.0, "p": 2.0, "slope_ps": 2.0, "chain_input_slew_ps": 8.0}
    record = {"cell": INVERTER, "pin": "A", "side": "-", "label": "none", "kept": True,
              "capacitance_ff": {"rise": 0.5, "fall": 0.5}, "gate": {"rise": gate, "fall": gate},
              "grid": {"slews": list(SLEWS), "loads": list(LOADS)}}
    document = {"cell": INVERTER, "flavour": "R", "corner": "tt", "inputs": ["A"], "function": "!A",
                "arcs": [record], **fields}
    (tmp_path / "models" / "tt").mkdir(parents=True, exist_ok=True)
    (tmp_path / "models" / "tt" / f"{INVERTER}.json").write_text(json.dumps(document))
    return chain.Library(tmp_path / "build", "tt", shipped=True)


def test_the_library_keeps_the_max_capacitance_of_the_model(tmp_path, monkeypatch):
    library = _model(tmp_path, monkeypatch, max_capacitance_ff=7.5)
    assert library.arcs(INVERTER, "A")[0].max_capacitance_ff == 7.5


@pytest.mark.parametrize("value, message", [(None, f"{INVERTER}: the model holds no max_capacitance_ff \\(corner tt\\)"),
                                            ("7.5", "max_capacitance_ff is '7.5', not a positive number"),
                                            (-7.5, "max_capacitance_ff is -7.5, not a positive number")])
def test_a_model_without_a_good_max_capacitance_fails(tmp_path, monkeypatch, value, message):
    fields = {} if value is None else {"max_capacitance_ff": value}
    library = _model(tmp_path, monkeypatch, **fields)
    with pytest.raises(chain.ChainError, match=message):
        library.arcs(INVERTER, "A")


# files and figures

def test_missing_and_garbled_chain_files_fail(tmp_path):
    with pytest.raises(chain.ChainError, match="missing"):
        chain.read_chain(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[stage]]\ncell = \n")
    with pytest.raises(chain.ChainError):
        chain.read_chain(garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text('[[stage]]\ncell = "INVx1_ASAP7_75t_R"\npin = "A"\nfanout = 0\n')
    with pytest.raises(chain.ChainError, match="fanout"):
        chain.read_chain(unknown)


def test_unknown_cell_pin_and_state_fail():
    with pytest.raises(chain.ChainError):
        chain.time_chain(_library(), _chain(("nokit_ASAP7_75t_R", "A", 1, 0.0)), "rise", "charge")
    with pytest.raises(chain.ChainError, match="pin"):
        chain.time_chain(_library(), _chain((INVERTER, "Z", 1, 0.0)), "rise", "charge")
    with pytest.raises(cells.CellError, match="side state"):
        chain.time_chain(_library(), _chain((XOR, "A", 1, 0.0, "B=2")), "rise", "charge")


def test_worst_and_median_in_both_orders():
    assert chain.worst([3.0, 9.5, 1.0]) == chain.worst([1.0, 9.5, 3.0]) == 9.5
    assert chain.median([3.0, 9.5, 1.0]) == chain.median([9.5, 1.0, 3.0]) == 3.0
    assert chain.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(chain.ChainError):
        chain.worst([])
    with pytest.raises(chain.ChainError):
        chain.median([])
    assert chain.error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(chain.ChainError):
        chain.error_pct(1.0, 0.0)


def test_extremes_of_signed_errors_in_both_orders():
    for values in ([-3.0, 7.5, 1.0, -0.5], [7.5, -0.5, 1.0, -3.0]):
        found = chain.extremes(values)
        assert found == {"fastest_pct": -3.0, "slowest_pct": 7.5, "median_pct": 0.25, "worst_pct": 7.5}
    assert chain.extremes([-9.0, 2.0])["worst_pct"] == 9.0
    assert chain.signed_pct(95.0, 100.0) == pytest.approx(-5.0)
    with pytest.raises(chain.ChainError):
        chain.extremes([])


def _row(name, ngspice, estimate, own, kit, refused=""):
    return {"chain": name, "edge": "rise", "stages": 5, "flavour": "R", "ngspice_ps": ngspice, "estimate_ps": estimate,
            "low_ps": estimate * 0.97, "high_ps": estimate * 1.05, "effective_ps": estimate * 0.98,
            "charge_ps": estimate * 1.04, "opensta_own_ps": own, "opensta_kit_ps": kit, "refused": refused}


def _stage(ngspice, estimate, own, kit):
    return {"ngspice_slew_ps": ngspice, "estimate_slew_ps": estimate, "effective_slew_ps": estimate,
            "opensta_own_slew_ps": own, "opensta_kit_slew_ps": kit}


def test_summary_leaves_refused_paths_out_of_the_calculator_figures_only():
    rows = [_row("a", 100.0, 108.0, 95.0, 110.0), _row("b", 100.0, 150.0, 111.0, 104.0, refused="stage 2 slew")]
    stages = [_stage(20.0, 18.0, 21.0, 22.0)]
    summary = chain.summarise(rows, stages)
    assert summary["chain_worst_pct"] == pytest.approx(8.0)
    assert summary["liberty_path_worst_pct"] == pytest.approx(11.0)
    assert summary["chains_timed"] == 1 and summary["refused"][0]["chain"] == "b"
    assert summary["paths"]["opensta_own"]["fastest_pct"] == pytest.approx(-5.0)
    assert summary["opensta_median_pct"] == pytest.approx(100 * (110 - 108) / 110)
    assert summary["node_slews"]["estimate"]["fastest_pct"] == pytest.approx(-10.0)


def test_summary_with_nothing_timed_or_a_bad_reference_fails():
    with pytest.raises(chain.ChainError, match="without refusal"):
        chain.summarise([_row("a", 100.0, 108.0, 95.0, 110.0, refused="load")], [_stage(20.0, 18.0, 21.0, 22.0)])
    with pytest.raises(chain.ChainError, match="not positive"):
        chain.summarise([_row("a", 0.0, 108.0, 95.0, 110.0)], [_stage(20.0, 18.0, 21.0, 22.0)])


def test_bench_result_reads_stage_delays_and_slews_in_order():
    values = {"path_rise": 50e-12, "settled_end": 0.0, "delay_rise_2": 30e-12, "delay_rise_1": 20e-12,
              "slew_rise_2": 12e-12, "slew_rise_1": 8e-12, "delay_fall_1": 1e-12}
    found = chain.bench_result(values, "rise", 0, 0.7, "test")
    assert found["stages_ps"] == pytest.approx([20.0, 30.0]) and found["slews_ps"] == pytest.approx([8.0, 12.0])
    with pytest.raises(chain.ChainError, match="slew"):
        chain.bench_result({**values, "slew_rise_2": -1e-12}, "rise", 0, 0.7, "test")
    with pytest.raises(chain.ChainError, match="settled"):
        chain.bench_result({**values, "settled_end": 0.3}, "rise", 0, 0.7, "test")


def test_a_folder_with_one_garbled_chain_fails_and_names_it(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[stage]]\ncell = "INVx1_ASAP7_75t_R"\npin = "A"\n')
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[stage]]\ncell = \n")
    with pytest.raises(chain.ChainError, match="garbled.toml"):
        chain.time_cases(tmp_path / "build", [good, garbled])


def test_written_rows_round_values(tmp_path):
    path = chain.write_rows(tmp_path / "chains.csv", chain.chain_report_rows([_row("a", 100.0, 108.0, 95.0, 110.0)]),
                            chain.CHAIN_COLUMNS)
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == list(chain.CHAIN_COLUMNS)
    found = dict(zip(lines[0].split(","), lines[1].split(",")))
    assert (found["estimate_error_pct"], found["opensta_own_error_pct"], found["opensta_kit_error_pct"]) \
        == ("8.0", "-5.0", "10.0")


# estimate, bracket and batches

def test_slew_load_by_hand_sets_the_output_slew_only():
    # slew slope per copy 16 ps (rise) over 20 ps/fF gives 0.8 fF a copy for the slew, 0.4 fF for the delay
    library = _library()
    arc = library.arcs(NOR, "A")[0]
    assert chain.slew_capacitance(arc, "rise") == pytest.approx(0.8)
    timed = chain.time_chain(library, _chain((INVERTER, "A", 3, 0.7), (NOR, "A", 1, 0.0, "B=0")), "rise", "estimate")
    first = timed["rise"]["stages"][0]
    assert first.load_ff == pytest.approx(3 * 0.5 + 0.7) and first.slew_load_ff == pytest.approx(3 * 0.6 + 0.7)
    assert first.output_slew_ps == pytest.approx(8.0 + 20.0 * (3 * 0.6 + 0.7) + 0.2 * 20.0)


class Planted:
    """A made-up correction that records what it was asked."""

    def __init__(self):
        self.calls = []

    def __call__(self, flavour, node_slew, table_delay):
        self.calls.append((flavour, node_slew, table_delay))
        return 1.5


def test_correction_reaches_every_stage_but_the_first():
    planted = Planted()
    stages = _chain((INVERTER, "A", 1, 0.0), (INVERTER, "A", 1, 0.0), (INVERTER, "A", 1, 0.0))
    plain = chain.time_chain(_library(), stages, "rise", "low")["fall"]
    timed = chain.time_chain(_library(), stages, "rise", "estimate", correction=planted)["fall"]
    assert [stage.correction_ps for stage in timed["stages"]] == [0.0, 1.5, 1.5]
    assert len(planted.calls) == 2 and planted.calls[0][0] == "R"
    assert planted.calls[0][1] == pytest.approx(timed["stages"][0].output_slew_ps)
    assert chain.time_chain(_library(), stages, "rise", "low", correction=planted)["fall"]["path_ps"] \
        == pytest.approx(plain["path_ps"])


def test_unknown_timing_fails():
    with pytest.raises(chain.ChainError, match="unknown timing"):
        chain.time_chain(_library(), _chain((INVERTER, "A", 1, 0.0)), "rise", "middle")


def test_inside_the_bracket_at_both_ends_and_just_past_them():
    row = {"chain": "a", "edge": "rise", "ngspice_ps": 100.0, "low_ps": 95.0, "high_ps": 104.0}
    assert chain.inside_bracket(row)
    assert not chain.inside_bracket(dict(row, low_ps=100.01)) and not chain.inside_bracket(dict(row, high_ps=99.99))
    assert chain.inside_bracket(dict(row, low_ps=100.0)) and chain.inside_bracket(dict(row, high_ps=100.0))


def test_a_low_end_above_the_high_end_fails():
    with pytest.raises(chain.ChainError, match="a rise: the low end"):
        chain.inside_bracket({"chain": "a", "edge": "rise", "ngspice_ps": 100.0, "low_ps": 104.0, "high_ps": 95.0})


def test_summary_lists_paths_outside_the_bracket():
    rows = [_row("a", 100.0, 98.0, 100.0, 104.0), dict(_row("b", 100.0, 106.0, 100.0, 104.0), low_ps=101.0)]
    summary = chain.summarise(rows, [_stage(20.0, 18.0, 21.0, 22.0)])
    assert summary["bracket_outside_count"] == 1 and summary["outside_bracket"][0]["chain"] == "b"
    assert summary["by_flavour"]["R"]["effective"]["worst_pct"] == pytest.approx(100 * (1 - 0.98 * 0.98))


# bracket ends over pins whose C_eff lies above and below C_in

def _falling_with_slew(intercept, per_ff, per_ps):
    # a delay that falls as the input slows, which orders the single-load timings either way
    return lambda slew, load: intercept + per_ff * load - per_ps * slew


def _bracket_library(effective_per_copy, bench=None):
    """An inverter driving a NOR2xp33 A pin of 0.4 fF whose gate-load slope per copy is given; the NOR's delay
    falls with its input slew. The two-stage loads lie inside the other candidates unless given."""
    bench = bench or {(NOR, "A", edge, model): value for edge in ("rise", "fall")
                      for model, value in (("bench_delay", 0.5), ("bench_slew", 0.7))}
    nor = _arc(NOR, "A", "B=0", {"rise": 25.0, "fall": 8.0}, capacitance=0.4)
    nor.slope_per_copy = {"rise": effective_per_copy, "fall": effective_per_copy}
    nor.slew_slope_per_copy = {"rise": 16.0, "fall": 16.0}
    nor.tables = {f"delay_{edge}": _falling_with_slew(value, 10.0, 0.05)
                  for edge, value in (("rise", 25.0), ("fall", 8.0))}
    nor.tables.update({f"slew_{edge}": _table(value, 20.0, 0.2) for edge, value in (("rise", 8.0), ("fall", 8.0))})
    return FakeLibrary([_arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}), nor,
                        _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0})], bench)


@pytest.mark.parametrize("effective_per_copy", [6.0, 2.0])
def test_bracket_is_ordered_and_holds_both_single_load_timings(effective_per_copy):
    # C_eff is 0.6 fF (above C_in of 0.4 fF) or 0.2 fF (below it)
    library = _bracket_library(effective_per_copy)
    nor = library.arcs(NOR, "A")[0]
    assert (chain.effective_capacitance(nor, "rise") > 0.4) == (effective_per_copy > 4.0)
    stages = _chain((INVERTER, "A", 4, 0.5), (NOR, "A", 2, 0.3, "B=0"), (INVERTER, "A", 1, 0.0))
    for edge in chain.EDGES:
        ends = chain.bracket(library, stages, edge)
        single = [chain.latest(chain.time_chain(library, stages, edge, name))[1]["path_ps"]
                  for name in ("effective", "charge", "estimate")]
        low, high = (chain.latest(ends[end])[1]["path_ps"] for end in chain.BRACKET)
        assert low <= min(single) + 1e-9 and max(single) <= high + 1e-9
        assert high - low > 0.5


def test_single_load_timings_are_ordered_either_way_so_the_old_ends_were_not():
    # the case that the bracket ends guard: C_eff above C_in reads the C_eff timing above the C_in one
    timings = {}
    for per_copy in (6.0, 2.0):
        library = _bracket_library(per_copy)
        stages = _chain((INVERTER, "A", 4, 0.5), (NOR, "A", 2, 0.3, "B=0"), (INVERTER, "A", 1, 0.0))
        timings[per_copy] = [chain.latest(chain.time_chain(library, stages, "rise", name))[1]["path_ps"]
                             for name in ("effective", "charge")]
    assert timings[6.0][0] > timings[6.0][1] and timings[2.0][0] < timings[2.0][1]


def test_bracket_ends_worked_out_on_one_stage():
    # one inverter into two NOR A pins and 0.3 fF: delay loads 2 x 0.4 and 2 x 0.6 fF, slew loads up to
    # 2 x 0.8 fF (C_slew), at one input slew of 20 ps
    library = _bracket_library(6.0)
    stages = _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.0, "B=0"))
    ends = chain.bracket(library, stages, "rise")
    low, high = ends["low"]["rise"]["stages"][0], ends["high"]["rise"]["stages"][0]
    assert low.delay_ps == pytest.approx(2.0 + 10.0 * (0.8 + 0.3) + 0.1 * 20.0)
    assert high.delay_ps == pytest.approx(2.0 + 10.0 * (1.2 + 0.3) + 0.1 * 20.0)
    assert low.output_slew_ps == pytest.approx(8.0 + 20.0 * (0.8 + 0.3) + 0.2 * 20.0)
    assert high.output_slew_ps == pytest.approx(8.0 + 20.0 * (1.6 + 0.3) + 0.2 * 20.0)


@pytest.mark.parametrize("bench_delay, least", [(0.3, 0.3), (0.45, 0.4)])
def test_bracket_low_end_takes_the_least_candidate_load_in_both_orders(bench_delay, least):
    # charge 0.4 fF a copy, C_eff 0.6 fF, and the two-stage delay load under or over the charge
    bench = {(NOR, "A", edge, model): value for edge in ("rise", "fall")
             for model, value in (("bench_delay", bench_delay), ("bench_slew", 0.7))}
    library = _bracket_library(6.0, bench)
    ends = chain.bracket(library, _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.0, "B=0")), "rise")
    low = ends["low"]["rise"]["stages"][0]
    assert low.load_ff == pytest.approx(2 * least + 0.3)
    assert low.delay_ps == pytest.approx(2.0 + 10.0 * (2 * least + 0.3) + 0.1 * 20.0)
    assert ends["high"]["rise"]["stages"][0].load_ff == pytest.approx(2 * 0.6 + 0.3)


@pytest.mark.parametrize("bench_slew, least", [(0.7, 0.4), (0.35, 0.35)])
def test_bracket_low_end_takes_the_least_slew_of_the_stage_before(bench_slew, least):
    # the slew loads run from the charge (0.4) or the two-stage slew load to C_slew (0.8 fF a copy), and the
    # NOR sees the output slew at the least of them
    bench = {(NOR, "A", edge, model): value for edge in ("rise", "fall")
             for model, value in (("bench_delay", 0.5), ("bench_slew", bench_slew))}
    library = _bracket_library(6.0, bench)
    ends = chain.bracket(library, _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.0, "B=0")), "rise")
    first, second = ends["low"]["rise"]["stages"]
    assert first.slew_load_ff == pytest.approx(2 * least + 0.3)
    assert first.output_slew_ps == pytest.approx(8.0 + 20.0 * (2 * least + 0.3) + 0.2 * 20.0)
    assert second.input_slew_ps == pytest.approx(first.output_slew_ps)


@pytest.mark.parametrize("start, clamped", [(1.1001, True), (1.0999, False)])
def test_bracket_low_end_is_clamped_at_the_load_start(start, clamped):
    # the least delay load is 2 x 0.4 + 0.3 = 1.1 fF, just under or just over the load axis start
    library = _bracket_library(6.0)
    for inverter in library.table[(INVERTER, "A")]:
        inverter.loads = (start, 12.0)
    ends = chain.bracket(library, _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.0, "B=0")), "rise",
                         extrapolate=True)
    low = ends["low"]["rise"]["stages"][0]
    assert low.load_ff == pytest.approx(start if clamped else 1.1)
    assert low.delay_ps == pytest.approx(2.0 + 10.0 * low.load_ff + 0.1 * 20.0)
    assert low.delay_ps <= ends["high"]["rise"]["stages"][0].delay_ps


def test_bracket_low_end_is_lowered_by_the_worst_slow_excess():
    library = _bracket_library(6.0)
    for inverter in library.table[(INVERTER, "A")]:
        inverter.slow_ps = {"delay_rise": 0.0, "delay_fall": 1.5, "slew_rise": 0.0, "slew_fall": 0.0}
    ends = chain.bracket(library, _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.0, "B=0")), "rise")
    low = ends["low"]["rise"]["stages"][0]
    assert low.output_edge == "fall"
    assert low.delay_ps == pytest.approx(2.0 + 10.0 * 1.1 + 0.1 * 20.0 - 1.5)


def test_slow_excess_of_fresh_and_shipped_records():
    fresh = {"cell": INVERTER, "pin": "A", "side": "-", "unseen_points": [
        {"delay_rise": {"model_ps": 10.0, "ngspice_ps": 9.0}, "delay_fall": {"model_ps": 5.0, "ngspice_ps": 6.0}},
        {"delay_rise": {"model_ps": 20.0, "ngspice_ps": 18.5}, "delay_fall": {"model_ps": 5.0, "ngspice_ps": 5.5}}]}
    assert chain.slow_excess(fresh)["delay_rise"] == pytest.approx(1.5)
    assert chain.slow_excess(fresh)["delay_fall"] == 0.0
    shipped = {"cell": INVERTER, "pin": "A", "side": "-", "unseen_points": [
        {"slew_rise": {"ratio": 0.1, "excess_ps": 0.7}}, {"slew_rise": {"ratio": 0.1, "excess_ps": 0.2}}]}
    assert chain.slow_excess(shipped)["slew_rise"] == pytest.approx(0.7)
    shipped["unseen_points"].reverse()
    assert chain.slow_excess(shipped)["slew_rise"] == pytest.approx(0.7)
    garbled = {"cell": INVERTER, "pin": "A", "side": "-", "unseen_points": [{"delay_rise": {"ratio": 0.1}}]}
    with pytest.raises(chain.ChainError, match="holds no excess"):
        chain.slow_excess(garbled)


def test_bracket_takes_the_latest_ends_over_side_states_in_both_orders():
    for slow, fast in (("B=0", "B=1"), ("B=1", "B=0")):
        library = FakeLibrary([_arc(XOR, "A", slow, {"rise": 30.0, "fall": 25.0}, slews=(30.0, 30.0)),
                               _arc(XOR, "A", fast, {"rise": 20.0, "fall": 15.0}, slews=(5.0, 5.0)),
                               _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0})])
        ends = chain.bracket(library, _chain((XOR, "A", 1, 0.0), (INVERTER, "A", 1, 0.0)), "rise")
        for end in chain.BRACKET:
            edge, path = chain.latest(ends[end])
            assert path["stages"][0].side == slow
        assert ends["low"]["fall"]["stages"][1].input_slew_ps < ends["high"]["fall"]["stages"][1].input_slew_ps


def test_batch_names_a_missing_file_and_an_empty_folder(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[stage]]\ncell = "INVx1_ASAP7_75t_R"\npin = "A"\n')
    assert chain.chain_files([good, tmp_path]) == [good, good]
    with pytest.raises(chain.ChainError, match="none.toml is missing"):
        chain.chain_files([good, tmp_path / "none.toml"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(chain.ChainError, match="holds no chain"):
        chain.chain_files([tmp_path / "empty"])


def test_a_cell_without_a_model_at_the_corner_is_named(tmp_path, monkeypatch):
    from arc_effort import report
    monkeypatch.setattr(report, "shipped_root", lambda: tmp_path / "models")
    (tmp_path / "models" / "ff").mkdir(parents=True)
    library = chain.Library(tmp_path / "build", "ff", shipped=True)
    with pytest.raises(chain.ChainError, match="INVx1_ASAP7_75t_R has no model at corner ff"):
        chain.time_chain(library, _chain((INVERTER, "A", 1, 0.0)), "rise", "charge")
    with pytest.raises(chain.ChainError, match="NAND3xp33_ASAP7_75t_SL has no model at corner ff"):
        chain.Library(tmp_path / "build", "ff").document("NAND3xp33_ASAP7_75t_SL")
    with pytest.raises(Exception, match="unknown corner 'nokit'"):
        chain.Library(tmp_path / "build", "nokit")


def test_a_cell_with_a_missed_arc_is_refused_on_every_pin():
    missed = _arc(NOR, "B", "A=0", {"rise": 25.0, "fall": 8.0})
    missed.kept = False
    library = _library()
    library.table[(NOR, "B")] = [missed]
    with pytest.raises(chain.ChainError, match="left out of the written library at tt"):
        chain.time_chain(library, _chain((NOR, "A", 1, 0.0, "B=0")), "rise", "charge")


# split of the stage errors

def test_split_parts_add_up_to_the_estimate_error():
    library = _library()
    case = _chain((INVERTER, "A", 2, 0.3), (NOR, "A", 1, 0.5, "B=0"), slew=20.0)
    fixed = correction.Correction("linear", {"R": 0.05})
    path = chain.latest(chain.time_chain(library, case, "rise", correction=fixed))[1]
    direct = {"stages_ps": [14.0, 30.0], "slews_ps": [25.0, 40.0]}
    parts = chain.split_stages(library, case, path, direct, fixed)
    for index, stage in enumerate(path["stages"]):
        found = parts[index]
        assert sum(found[key] for key in chain.SPLIT_PARTS[:3]) == pytest.approx(stage.delay_ps
                                                                                 - direct["stages_ps"][index])
        assert sum(found[key] for key in chain.SPLIT_PARTS[3:]) == pytest.approx(stage.output_slew_ps
                                                                                 - direct["slews_ps"][index])
    # the first stage sees ngspice's own input slew, so its slew part is nought; the second takes 25 ps
    assert parts[0]["delay_slew_ps"] == pytest.approx(0.0)
    assert parts[1]["ngspice_input_slew_ps"] == 25.0
    assert parts[0]["charge_load_ff"] == pytest.approx(2 * 0.4 + 0.3)
    assert parts[1]["delay_table_ps"] == pytest.approx(25.0 + 10 * 0.9 + 0.1 * 25.0 + 0.05 * 25.0 - 30.0)


@pytest.mark.parametrize("load, band", [(0.999, "0 to 1 fF"), (1.0, "1 to 2 fF"), (3.999, "2 to 4 fF"),
                                        (4.0, "4 fF and above")])
def test_load_bands_either_side_of_each_limit(load, band):
    assert chain.band_of(load) == band


def _split_row(load, delay_error, slew_error):
    row = {"chain": "test", "stage": 1, "charge_load_ff": load, "estimate_delay_ps": 10.0 + delay_error,
           "ngspice_delay_ps": 10.0, "estimate_slew_ps": 20.0 + slew_error, "ngspice_slew_ps": 20.0}
    row.update({key: 0.0 for key in chain.SPLIT_PARTS})
    return row


def test_split_summary_means_per_band_and_fails_on_garbled_rows():
    rows = [_split_row(0.5, 1.0, 2.0), _split_row(0.7, 3.0, 0.0), _split_row(5.0, -1.0, -1.0)]
    found = chain.split_summary(rows)
    assert list(found) == ["0 to 1 fF", "4 fF and above"]
    assert found["0 to 1 fF"]["delay_error_ps"] == pytest.approx(2.0)
    assert found["0 to 1 fF"]["slew_error_pct"] == pytest.approx(5.0)
    assert "| 4 fF and above | 1 | -1.00 |" in chain.split_table(found)
    rows[1]["slew_table_ps"] = float("nan")
    with pytest.raises(chain.ChainError, match="not a finite number"):
        chain.split_summary(rows)
    with pytest.raises(chain.ChainError, match="no stage"):
        chain.split_summary([])


# one bench for every pin model

def _crossing_library(bench_load):
    """MAJIxp5_R A whose slowest side state on a falling output changes between 0.4 and 2 fF of load."""
    majority = "MAJIxp5_ASAP7_75t_R"
    flat = _arc(majority, "A", "B=0 C=1", {"rise": 30.0, "fall": 30.0})
    steep = _arc(majority, "A", "B=1 C=0", {"rise": 20.0, "fall": 20.0})
    flat.tables["delay_fall"] = _table(30.0, 0.0, 0.1)
    steep.tables["delay_fall"] = _table(20.0, 15.0, 0.1)
    return FakeLibrary([flat, steep, _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0})],
                       bench={(INVERTER, "A", "fall", "bench_delay"): bench_load})


@pytest.mark.parametrize("side", [None, "B=1 C=0"])
def test_retimed_keeps_the_side_states_of_the_bench_or_fails(side):
    library = _crossing_library(2.0)
    case = _chain(("MAJIxp5_ASAP7_75t_R", "A", 1, 0.0, side), (INVERTER, "A", 1, 0.0))
    timed = {"estimate": chain.time_chain(library, case, "rise", "estimate", pin_model="gate")}
    cases = [{"chain": case, "edge": "rise", "timed": timed, "refused": ""}]
    again = chain.retimed(library, cases, correction.NONE, "gate")
    assert chain.latest(again[0]["timed"]["estimate"])[1]["path_ps"] == \
        chain.latest(timed["estimate"])[1]["path_ps"]
    if side is None:
        assert chain.states_of(timed["estimate"])[0].text == "B=0 C=1"
        with pytest.raises(chain.ChainError, match="other side states than the bench ran"):
            chain.retimed(library, cases, correction.NONE, "bench")
    else:
        moved = chain.retimed(library, cases, correction.NONE, "bench")
        assert chain.latest(moved[0]["timed"]["estimate"])[1]["path_ps"] > \
            chain.latest(timed["estimate"])[1]["path_ps"]


def test_set_of_a_drawn_chain_and_of_a_named_one():
    assert chain.set_of("light_family_07") == "light_family"
    assert chain.set_of("bare_01") == "bare"
    assert chain.set_of("drawn_08") == "drawn"
    assert chain.set_of("carry_l") == "named"


def test_set_extremes_in_both_orders():
    rows = [_row("drawn_01", 100.0, 104.0, 90.0, 110.0), _row("drawn_02", 100.0, 97.0, 90.0, 110.0),
            _row("bare_01", 100.0, 101.0, 90.0, 110.0)]
    for order in (rows, rows[::-1]):
        found = chain.set_extremes(order, "estimate")
        assert found["drawn"] == {"count": 2, "fastest_pct": pytest.approx(-3.0), "slowest_pct": pytest.approx(4.0)}
        assert found["bare"]["count"] == 1


# loads per side state of the pin driven

def _state_library(xor_delays, loads_by_state):
    """An inverter into XOR2 A, whose two states carry the given delays and two-stage loads on every edge."""
    bench = {(XOR, "A", label, edge, model): value for label, value in loads_by_state.items()
             for edge in ("rise", "fall") for model in ("bench_delay", "bench_slew")}
    return FakeLibrary([
        _arc(INVERTER, "A", "-", {"rise": 3.0, "fall": 2.0}),
        _arc(XOR, "A", "B=0", {"rise": xor_delays["B0"], "fall": xor_delays["B0"]}, slews=(10.0, 10.0)),
        _arc(XOR, "A", "B=1", {"rise": xor_delays["B1"], "fall": xor_delays["B1"]}, slews=(10.0, 10.0)),
        _arc(NOR, "A", "B=0", {"rise": 25.0, "fall": 8.0}, capacitance=0.4),
    ], bench, pin_model="bench")


@pytest.mark.parametrize("side, label", [("B=0", "B0"), ("B=1", "B1")])
def test_a_named_state_sets_the_load_of_the_stage_before(side, label):
    loads_by_state = {"B0": 0.9, "B1": 0.6}
    library = _state_library({"B0": 20.0, "B1": 20.0}, loads_by_state)
    timed = chain.time_chain(library, _chain((INVERTER, "A", 2, 0.3), (XOR, "A", 1, 0.0, side)), "rise")
    first = timed[chain.latest(timed)[0]]["stages"][0]
    assert first.load_ff == pytest.approx(2 * loads_by_state[label] + 0.3)
    assert first.delay_ps == pytest.approx(2.0 + 10.0 * (2 * loads_by_state[label] + 0.3) + 0.1 * 20.0)


@pytest.mark.parametrize("slow, fast", [("B0", "B1"), ("B1", "B0")])
def test_the_latest_state_of_the_next_stage_sets_the_load_in_both_orders(slow, fast):
    # the slow state of XOR2 A presents the smaller load, so the old largest load over the states would
    # have timed the inverter into the other state's load
    library = _state_library({slow: 40.0, fast: 20.0}, {slow: 0.5, fast: 0.9})
    stages = _chain((INVERTER, "A", 2, 0.3), (XOR, "A", 1, 0.0))
    edge, path = chain.latest(chain.time_chain(library, stages, "rise"))
    first, second = path["stages"]
    assert second.side == {"B0": "B=0", "B1": "B=1"}[slow]
    assert first.load_ff == pytest.approx(2 * 0.5 + 0.3)
    # the last stage drives copies of itself in its own state
    assert second.load_ff == pytest.approx(0.5)
    assert path["path_ps"] == pytest.approx(first.delay_ps + second.delay_ps)
    # each state is timed through its own load: the fast state's path holds the larger load
    other = chain.time_chain(library, stages, "rise")[_flip(edge)]
    assert other["stages"][1].side == {"B0": "B=0", "B1": "B=1"}[fast]
    assert other["stages"][0].load_ff == pytest.approx(2 * 0.9 + 0.3)


def _flip(edge):
    return "fall" if edge == "rise" else "rise"


def test_a_pin_with_one_state_loads_with_that_state():
    library = _state_library({"B0": 20.0, "B1": 20.0}, {"B0": 0.9, "B1": 0.6})
    library.bench.update({(NOR, "A", "B0", edge, model): 0.45 for edge in ("rise", "fall")
                          for model in ("bench_delay", "bench_slew")})
    timed = chain.time_chain(library, _chain((INVERTER, "A", 3, 0.0), (NOR, "A", 1, 0.0)), "rise")
    assert list(timed) == ["rise"]
    assert timed["rise"]["stages"][0].load_ff == pytest.approx(3 * 0.45)
    assert timed["rise"]["stages"][1].side == "B=0"


@pytest.mark.parametrize("loads_by_state", [{"B0": 0.9, "B1": 0.2}, {"B0": 0.2, "B1": 0.9}])
def test_the_bracket_takes_the_least_state_low_and_the_largest_high_in_both_orders(loads_by_state):
    # the charge is 0.5 fF and C_eff 0.4 (rise) and 0.5 fF (fall) a copy in both states, so the two-stage
    # loads of the two states set both ends
    library = _state_library({"B0": 20.0, "B1": 20.0}, loads_by_state)
    ends = chain.bracket(library, _chain((INVERTER, "A", 2, 0.3), (XOR, "A", 1, 0.0)), "rise")
    for end, load in (("low", 0.2), ("high", 0.9)):
        for result in ends[end].values():
            assert result["stages"][0].load_ff == pytest.approx(2 * load + 0.3)
