import copy
import json

import numpy
import pytest

from arc_effort import chain, cli, correction, fit, report

FLOP = "DFFHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
FIT_SLEWS = (5.0, 20.0, 80.0, 320.0)
FIT_LOADS = (0.2, 1.0, 4.0, 12.0)
GRID = {"slews": [3.6, 10.0, 40.0, 160.0, 480.0], "loads": [0.164872, 1.0, 4.0, 12.0]}
PENDING = [(f"arc-effort:liberty:{FLOP}/tt/present", "not characterised yet")]

# synthetic models, made up for these tests only and measured by no ngspice run: every table is fitted with
# the saturating form to points that the form itself gives at made-up values of a, b, k, c and m
MADE_UP = {
    "clock": {"delay_rise": (31.0, 4.2, 0.06, 0.0, 0.5), "delay_fall": (24.0, 3.1, 0.04, 0.0, 0.5),
              "slew_rise": (12.0, 9.0, 0.03, 0.0, 0.5), "slew_fall": (9.0, 6.5, 0.02, 0.0, 0.5)},
    "inverter": {"delay_rise": (3.0, 4.5, 0.20, 0.04, 0.12), "delay_fall": (2.5, 3.8, 0.18, 0.03, 0.12),
                 "slew_rise": (4.0, 8.0, 0.30, 0.0, 0.5), "slew_fall": (3.5, 6.0, 0.25, 0.0, 0.5)},
}

# made-up setup tables, values[i][j] at CLK slew i and D slew j, uneven so that the interpolation shows
SETUP_SLEWS = [5.0, 40.0, 160.0, 480.0]
SETUP = {"setup_rise": [[14.0, 17.5, 26.0, 51.0], [12.0, 15.0, 24.5, 48.0], [8.5, 12.0, 20.0, 43.5],
                        [2.0, 6.0, 13.5, 36.0]],
         "setup_fall": [[21.0, 25.0, 35.5, 64.0], [19.5, 23.0, 33.0, 61.0], [16.0, 19.0, 29.5, 56.0],
                        [9.0, 13.0, 22.0, 47.0]]}


def _fitted(values):
    slews, loads = numpy.meshgrid(FIT_SLEWS, FIT_LOADS, indexing="ij")
    measured = fit.Form().evaluate(numpy.array(values), slews.ravel(), loads.ravel())
    table = fit.table_fit(slews.ravel(), loads.ravel(), measured, forms=(fit.Form(),))
    return {"form": table.form, "values": table.values, "worst_fit_ratio": table.worst_fit_ratio}


@pytest.fixture(scope="module")
def tables():
    return {part: {key: _fitted(values) for key, values in made_up.items()} for part, made_up in MADE_UP.items()}


def _flop_model(tables):
    gate = {"rise": {"g": 1.6, "p": 14.0}, "fall": {"g": 1.3, "p": 11.0}}
    constraints = {key: {"related_slews": SETUP_SLEWS, "constrained_slews": SETUP_SLEWS, "values": values,
                         "unseen": [], "unseen_worst_ratio": 0.0, "load_ff": 0.6}
                   for key, values in SETUP.items()}
    return copy.deepcopy({"kind": "flop", "cell": FLOP, "flavour": "R", "corner": "tt", "vdd": 0.7, "temp": 25.0,
            "clock": "CLK", "data": "D", "output": "QN", "clocked_on": "CLK", "next_state": "D",
            "function": "IQN", "max_capacitance_ff": 12.0,
            "capacitance_ff": {"CLK": {"rise": 0.47, "fall": 0.45}, "D": {"rise": 0.61, "fall": 0.53}},
            "clock_arc": {"pin": "CLK", "output": "QN", "timing_type": "rising_edge", "sense": "non_unate",
                          "fit_slews": list(FIT_SLEWS), "fit_loads": list(FIT_LOADS),
                          "tables": tables["clock"], "grid": GRID, "gate": gate,
                          "unseen_points": [], "kept": True, "reason": None},
            "constraints": constraints, "kept": True, "reason": None})


def _inverter_model(tables):
    gate = {edge: {"g": 1.0, "p": 2.0, "slope_ps": 2.1, "slew_slope_ps": 4.0, "chain_input_slew_ps": 8.0}
            for edge in ("rise", "fall")}
    record = {"cell": INVERTER, "pin": "A", "side": "-", "label": "none", "sense": "negative_unate", "kept": True,
              "capacitance_ff": {"rise": 0.52, "fall": 0.48}, "gate": gate, "tables": tables["inverter"],
              "grid": GRID, "unseen_points": []}
    return {"cell": INVERTER, "flavour": "R", "corner": "tt", "inputs": ["A"], "function": "!A",
            "max_capacitance_ff": 12.0, "arcs": [record]}


def _library(tmp_path, monkeypatch, tables, flop=None):
    folder = tmp_path / "models" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setattr(report, "shipped_root", lambda: tmp_path / "models")
    if flop is not False:
        (folder / f"{FLOP}.json").write_text(json.dumps(flop or _flop_model(tables)))
    (folder / f"{INVERTER}.json").write_text(json.dumps(_inverter_model(tables)))
    (folder / "correction.json").write_text(json.dumps(
        {"chosen": "none", "pin_model": "gate", "forms": {"none": {"constants": {"R": 0.0}}}}))
    (folder / "loads.json").write_text(json.dumps({"pins": {INVERTER: {"A": {"none": {
        "rise": {"delay_ff": 0.47, "slew_ff": 0.55}, "fall": {"delay_ff": 0.44, "slew_ff": 0.5}}}}}}))
    return chain.Library(tmp_path / "build", "tt", shipped=True)


def _chain(*stages, slew=20.0, capture=FLOP):
    return chain.Chain("flop_path", [chain.Stage(*stage) for stage in stages], slew, capture)


LAUNCH = (FLOP, "CLK", 1, 0.4)


def _saturating(record, slew, load):
    assert record["form"] == "saturating"
    a, b, k, c, m = record["values"]
    base = a + b * load
    return base + k * slew - c * slew ** 2 / (base + m * slew)


def _bilinear_by_hand(axis_1, axis_2, values, x, y):
    i = max(index for index in range(len(axis_1) - 1) if axis_1[index] <= x)
    j = max(index for index in range(len(axis_2) - 1) if axis_2[index] <= y)
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return (values[i][j] * (1 - u) * (1 - v) + values[i + 1][j] * u * (1 - v) + values[i][j + 1] * (1 - u) * v
            + values[i + 1][j + 1] * u * v)


# launch

def test_a_chain_from_clk_times_both_qn_edges_each_from_its_own_table(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    path = _chain(LAUNCH, (INVERTER, "A", 2, 0.3))
    cases = {edge: chain.time_chain(library, path, edge, "charge") for edge in chain.EDGES}

    assert list(cases["rise"]) == ["fall"] and list(cases["fall"]) == ["rise"]
    first = {edge: cases[edge][chain._flip(edge)]["stages"][0] for edge in chain.EDGES}
    for edge, stage in first.items():
        assert (stage.input_edge, stage.output_edge) == ("rise", edge)
        load = 0.52 if edge == "rise" else 0.48
        assert stage.load_ff == pytest.approx(load + 0.4)
        assert stage.delay_ps == pytest.approx(_saturating(tables["clock"][f"delay_{edge}"], 20.0, load + 0.4),
                                               abs=1e-9)
        assert stage.output_slew_ps == pytest.approx(
            _saturating(tables["clock"][f"slew_{edge}"], 20.0, load + 0.4), abs=1e-9)
        other = chain._flip(edge)
        assert abs(stage.delay_ps - _saturating(tables["clock"][f"delay_{other}"], 20.0, load + 0.4)) > 1.0
    assert abs(first["rise"].delay_ps - first["fall"].delay_ps) > 1.0
    assert chain.case_label(path, "rise") == "QN rise"
    assert chain.case_label(_chain((INVERTER, "A", 1, 0.0)), "rise") == "input rise"


def test_the_bracket_of_a_launch_chain_starts_at_the_clock_edge(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    ends = chain.bracket(library, _chain(LAUNCH, (INVERTER, "A", 1, 0.0)), "fall")
    for end in chain.BRACKET:
        stage = ends[end]["rise"]["stages"][0]
        assert (stage.input_edge, stage.output_edge) == ("rise", "fall")
    assert ends["low"]["rise"]["path_ps"] <= ends["high"]["rise"]["path_ps"]


def test_the_capture_load_is_the_data_pin_times_the_fanout(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    for model in ("charge", "estimate"):
        result = chain.time_chain(library, _chain(LAUNCH, (INVERTER, "A", 3, 0.25)), "rise", model,
                                  correction=correction.NONE, pin_model="gate")
        last = result["fall"]["stages"][-1]
        assert last.load_ff == pytest.approx(3 * 0.53 + 0.25)
        assert last.slew_load_ff == pytest.approx(3 * 0.53 + 0.25)
    alone = chain.time_chain(library, _chain((FLOP, "CLK", 2, 0.0)), "rise", "charge")
    assert alone["rise"]["stages"][0].load_ff == pytest.approx(2 * 0.61)


def test_a_flop_without_a_chain_input_slew_needs_one_from_the_chain(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    with pytest.raises(chain.ChainError, match="give the chain an input_slew_ps"):
        chain.time_chain(library, _chain(LAUNCH, (INVERTER, "A", 1, 0.0), slew=None), "rise", "charge")


# margin

def test_the_margin_of_one_path_by_hand(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    path = _chain(LAUNCH, (INVERTER, "A", 2, 0.3), slew=20.0)
    found = chain.margins(library, path, chain.time_chain(library, path, "rise", "charge"), 400.0)

    # QN rises into the inverter, so D falls
    first_load = 0.52 + 0.4
    clock_to_qn = _saturating(tables["clock"]["delay_rise"], 20.0, first_load)
    qn_slew = _saturating(tables["clock"]["slew_rise"], 20.0, first_load)
    second_load = 2 * 0.53 + 0.3
    inverter = _saturating(tables["inverter"]["delay_fall"], qn_slew, second_load)
    d_slew = _saturating(tables["inverter"]["slew_fall"], qn_slew, second_load)
    assert 5.0 < d_slew < 480.0
    setup = _bilinear_by_hand(SETUP_SLEWS, SETUP_SLEWS, SETUP["setup_fall"], 20.0, d_slew)

    margin = found["fall"]
    assert list(found) == ["fall"]
    assert margin.setup_ps == pytest.approx(setup, abs=1e-9)
    assert margin.required_ps == pytest.approx(400.0 - setup, abs=1e-9)
    assert margin.margin_ps == pytest.approx(400.0 - (clock_to_qn + inverter + setup), abs=1e-9)

    # a capture clock of its own moves only the setup
    slower = chain.margins(library, path, chain.time_chain(library, path, "rise", "charge"), 400.0, 200.0)["fall"]
    assert slower.setup_ps == pytest.approx(
        _bilinear_by_hand(SETUP_SLEWS, SETUP_SLEWS, SETUP["setup_fall"], 200.0, d_slew), abs=1e-9)
    assert slower.arrival_ps == margin.arrival_ps


def test_swapped_setup_edges_change_the_margin(tmp_path, monkeypatch, tables):
    path = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    results = {}
    for name, swapped in (("written", False), ("swapped", True)):
        model = _flop_model(tables)
        if swapped:
            constraints = model["constraints"]
            constraints["setup_rise"], constraints["setup_fall"] = constraints["setup_fall"], constraints["setup_rise"]
        library = _library(tmp_path / name, monkeypatch, tables, model)
        results[name] = {edge: chain.margins(library, path, chain.time_chain(library, path, edge, "charge"), 300.0)
                         for edge in chain.EDGES}
    for edge in chain.EDGES:
        written, swapped = (chain.least_margin(results[name][edge]) for name in ("written", "swapped"))
        assert written.arrival_ps == swapped.arrival_ps
        assert abs(written.margin_ps - swapped.margin_ps) > 1.0


@pytest.mark.parametrize("rise, fall, least", [(5.0, 3.0, "fall"), (3.0, 5.0, "rise"), (4.0, 4.0, "rise")])
def test_the_least_margin_over_data_edges_in_both_orders(rise, fall, least):
    found = {"rise": chain.Margin("rise", 10.0, 1.0, 99.0, rise, 20.0, 20.0),
             "fall": chain.Margin("fall", 10.0, 1.0, 99.0, fall, 20.0, 20.0)}
    assert chain.least_margin(found).edge == least
    assert chain.least_margin(dict(reversed(found.items()))).edge == least
    with pytest.raises(chain.ChainError):
        chain.least_margin({})


@pytest.mark.parametrize("period", [0.0, -5.0, float("nan")])
def test_a_period_that_is_not_positive_fails(tmp_path, monkeypatch, tables, period):
    library = _library(tmp_path, monkeypatch, tables)
    path = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    with pytest.raises(chain.ChainError, match="not a positive number"):
        chain.margins(library, path, chain.time_chain(library, path, "rise", "charge"), period)


def test_a_chain_without_a_capture_flop_has_no_margin(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    path = _chain((INVERTER, "A", 1, 0.0), capture=None)
    with pytest.raises(chain.ChainError, match="names no capture flop"):
        chain.margins(library, path, chain.time_chain(library, path, "rise", "charge"), 300.0)


# refusals

def test_a_flop_anywhere_but_the_ends_fails_naming_the_stage(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    middle = _chain((INVERTER, "A", 1, 0.0), (FLOP, "CLK", 1, 0.0), (INVERTER, "A", 1, 0.0))
    with pytest.raises(chain.ChainError, match=f"stage 2 \\({FLOP} CLK\\): a flop can only launch"):
        chain.time_chain(library, middle, "rise", "charge")
    with pytest.raises(chain.ChainError, match="stage 2"):
        chain.bracket(library, middle, "rise")
    with pytest.raises(chain.ChainError, match=f"stage 1 \\({FLOP} D\\): a launch flop is timed from CLK only"):
        chain.time_chain(library, _chain((FLOP, "D", 1, 0.0), (INVERTER, "A", 1, 0.0)), "rise", "charge")
    with pytest.raises(chain.ChainError, match="no side state"):
        chain.time_chain(library, _chain((FLOP, "CLK", 1, 0.0, "D=0"), (INVERTER, "A", 1, 0.0)), "rise", "charge")
    with pytest.raises(chain.ChainError, match="must drive a capture flop"):
        chain.time_chain(library, _chain((FLOP, "CLK", 1, 0.0), capture=None), "rise", "charge")
    with pytest.raises(chain.ChainError, match=f"capture {INVERTER} is not a flop"):
        chain.time_chain(library, _chain((INVERTER, "A", 1, 0.0), capture=INVERTER), "rise", "charge")


def test_chain_files_with_a_flop_in_the_middle_or_a_garbled_capture_fail(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text(f'capture = "{FLOP}"\n[[stage]]\ncell = "{FLOP}"\npin = "CLK"\n'
                    f'[[stage]]\ncell = "{INVERTER}"\npin = "A"\n')
    read = chain.read_chain(good)
    assert read.capture == FLOP and chain.launched(read)
    middle = tmp_path / "middle.toml"
    middle.write_text(f'[[stage]]\ncell = "{INVERTER}"\npin = "A"\n[[stage]]\ncell = "{FLOP}"\npin = "CLK"\n')
    with pytest.raises(chain.ChainError, match="middle stage 2"):
        chain.read_chain(middle)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(f'capture = 3\n[[stage]]\ncell = "{INVERTER}"\npin = "A"\n')
    with pytest.raises(chain.ChainError, match="capture must name a flop"):
        chain.read_chain(garbled)


def test_a_capture_flop_without_its_setup_fails(tmp_path, monkeypatch, tables):
    path = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    without = _flop_model(tables)
    del without["constraints"]
    one_edge = _flop_model(tables)
    del one_edge["constraints"]["setup_fall"]
    ragged = _flop_model(tables)
    ragged["constraints"]["setup_fall"]["values"][2] = [16.0, 19.0]
    falling_axis = _flop_model(tables)
    falling_axis["constraints"]["setup_fall"]["constrained_slews"] = [5.0, 160.0, 40.0, 480.0]
    for name, model, message in (("without", without, "holds no setup_fall constraint"),
                                 ("one_edge", one_edge, "holds no setup_fall constraint"),
                                 ("ragged", ragged, "setup_fall"),
                                 ("falling_axis", falling_axis, "does not rise")):
        library = _library(tmp_path / name, monkeypatch, tables, model)
        result = chain.time_chain(library, path, "rise", "charge")
        with pytest.raises(chain.ChainError, match=message):
            chain.margins(library, path, result, 300.0)


@pytest.mark.parametrize("start, top, refused", [(0.5, 1.0, False), (0.5, 1 - 1e-6, True), (1.0, 2.0, False),
                                                 (1 + 1e-6, 2.0, True)])
def test_a_data_slew_past_the_constraint_axis_is_refused(tmp_path, monkeypatch, tables, start, top, refused):
    path = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    probe = _library(tmp_path / "probe", monkeypatch, tables)
    d_slew = chain.time_chain(probe, path, "rise", "charge")["fall"]["stages"][-1].output_slew_ps

    # the D slew axis is laid around the arriving slew, its ends at it or just past it
    model = _flop_model(tables)
    axis = [d_slew * start, d_slew * (start + 0.25 * (top - start)), d_slew * (start + 0.5 * (top - start)),
            d_slew * top]
    model["constraints"]["setup_fall"]["constrained_slews"] = axis
    library = _library(tmp_path / "cut", monkeypatch, tables, model)
    result = chain.time_chain(library, path, "rise", "charge")
    if not refused:
        assert chain.margins(library, path, result, 300.0)["fall"].outside == []
        return
    with pytest.raises(chain.ChainError, match="D slew .* outside .*use --extrapolate"):
        chain.margins(library, path, result, 300.0)
    found = chain.margins(library, path, result, 300.0, extrapolate=True)["fall"]
    assert len(found.outside) == 1 and found.outside[0].startswith("D slew")
    assert found.setup_ps == pytest.approx(fit.bilinear(SETUP_SLEWS, axis, SETUP["setup_fall"], 20.0, d_slew))


@pytest.mark.parametrize("clock_slew, refused", [(4.999, True), (5.0, False), (480.0, False), (480.01, True)])
def test_a_capture_clock_slew_past_the_constraint_axis_is_refused(tmp_path, monkeypatch, tables, clock_slew,
                                                                  refused):
    library = _library(tmp_path, monkeypatch, tables)
    path = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    result = chain.time_chain(library, path, "rise", "charge")
    if refused:
        with pytest.raises(chain.ChainError, match="CLK slew"):
            chain.margins(library, path, result, 300.0, clock_slew)
    else:
        assert chain.margins(library, path, result, 300.0, clock_slew)["fall"].outside == []


def test_a_missing_or_dropped_flop_is_refused_under_its_pending_row(tmp_path, monkeypatch, tables):
    dropped = _flop_model(tables)
    dropped["kept"], dropped["reason"] = False, "made-up miss"
    clock_dropped = _flop_model(tables)
    clock_dropped["clock_arc"]["kept"] = False
    launch = _chain(LAUNCH, (INVERTER, "A", 1, 0.0))
    capture = _chain((INVERTER, "A", 1, 0.0))
    for name, model in (("missing", False), ("dropped", dropped), ("clock_dropped", clock_dropped)):
        library = _library(tmp_path / name, monkeypatch, tables, model)
        for path in (launch, capture):
            with pytest.raises(chain.MissingModel) as caught:
                chain.time_chain(library, path, "rise", "charge")
            assert caught.value.cell == FLOP
            cases, untimed = chain.timed_cases(library, [path], correction.NONE, "gate")
            assert cases == [] and [item["edge"] for item in untimed] == ["rise", "fall"]
            lines, unlisted = chain.refusals(untimed, "tt", PENDING)
            assert unlisted == 0 and all(line.startswith(f"refused under {PENDING[0][0]}") for line in lines)
            assert chain.refusals(untimed, "tt", [])[1] == 2


def test_a_flop_named_model_that_is_not_a_flop_model_fails(tmp_path, monkeypatch, tables):
    model = _flop_model(tables)
    del model["kind"]
    library = _library(tmp_path, monkeypatch, tables, model)
    with pytest.raises(chain.ChainError, match="not a flop model"):
        chain.time_chain(library, _chain(LAUNCH, (INVERTER, "A", 1, 0.0)), "rise", "charge")
    with pytest.raises(chain.ChainError, match="is a flop"):
        library.cell(FLOP)


def test_a_clock_arc_without_a_table_fails(tmp_path, monkeypatch, tables):
    model = _flop_model(tables)
    del model["clock_arc"]["tables"]["slew_fall"]
    library = _library(tmp_path, monkeypatch, tables, model)
    with pytest.raises(chain.ChainError, match="holds no slew_fall table"):
        chain.time_chain(library, _chain(LAUNCH, (INVERTER, "A", 1, 0.0)), "rise", "charge")


def test_the_chain_bench_refuses_a_chain_with_a_flop(tmp_path, monkeypatch, tables):
    library = _library(tmp_path, monkeypatch, tables)
    with pytest.raises(chain.ChainError, match="combinational stages only"):
        chain.bench_cases(tmp_path / "build", library, [{"chain": _chain(LAUNCH, (INVERTER, "A", 1, 0.0))}])


# the chain command

def _chain_file(tmp_path, text):
    path = tmp_path / "path.toml"
    path.write_text(text)
    return str(path)


def test_the_chain_command_prints_qn_cases_and_margins(tmp_path, monkeypatch, capsys, tables):
    _library(tmp_path, monkeypatch, tables)
    path = _chain_file(tmp_path, f'input_slew_ps = 20.0\ncapture = "{FLOP}"\n[[stage]]\ncell = "{FLOP}"\n'
                                 f'pin = "CLK"\n[[stage]]\ncell = "{INVERTER}"\npin = "A"\n')
    assert cli.main(["chain", path, "--period", "300"]) == 0
    out = capsys.readouterr().out
    assert "path, QN rise" in out and "path, QN fall" in out and "input rise" not in out
    assert out.count("least margin:") == 2 and "required" in out

    assert cli.main(["chain", path, "--period", "300", "--csv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith(",margin_edge,setup_ps,required_ps,margin_ps,setup_outside")
    assert [line.split(",")[1] for line in lines[1:]] == ["QN rise", "QN fall"]

    assert cli.main(["chain", path, "--clock-slew", "30"]) == 2
    assert "needs --period" in capsys.readouterr().err


def test_the_chain_command_without_a_period_prints_no_margin(tmp_path, monkeypatch, capsys, tables):
    _library(tmp_path, monkeypatch, tables)
    path = _chain_file(tmp_path, f'input_slew_ps = 20.0\n[[stage]]\ncell = "{INVERTER}"\npin = "A"\n')
    assert cli.main(["chain", path, "--csv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "chain,input_edge,output_edge,stages,estimate_ps,low_ps,high_ps,outside"
    assert [line.split(",")[:3] for line in lines[1:]] == [["path", "rise", "fall"], ["path", "fall", "rise"]]
    assert cli.main(["chain", path]) == 0
    out = capsys.readouterr().out
    assert "path, input rise" in out and "margin" not in out
    assert cli.main(["chain", path, "--period", "300"]) == 2
    assert "names no capture flop" in capsys.readouterr().err
