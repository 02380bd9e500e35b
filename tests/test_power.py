import json
import math
from pathlib import Path

import numpy
import pytest

from arc_effort import decks, fit, kit, liberty, power
from tests.liberty_reader import read_liberty

TT = decks.Corner("tt", 0.7, 25.0)
SHAPE = [(-1.2, 0.0), (-0.5, 0.1), (0.0, 0.5), (0.5, 0.9), (1.2, 1.0)]


def _header():
    return kit.read_header(kit.header_liberty("tt", "R"))


# the energy of one edge

def test_energy_of_a_rising_output_takes_off_leakage_and_the_load_charge():
    # 2 fC at 0.7 V is 1.4 fJ; 10 nW for 100 ps and 20 nW for 200 ps are 0.005 fJ; 1 fF at 0.7 V takes 0.49 fJ
    energy = power.edge_energy(2.0, 0.7, 100.0, (0.0, 300.0), (10.0, 20.0), load_ff=1.0, rising_output=True)
    assert energy == pytest.approx(1.4 - 0.005 - 0.49, abs=1e-12)


def test_energy_of_a_falling_output_keeps_the_load_charge():
    energy = power.edge_energy(2.0, 0.7, 100.0, (0.0, 300.0), (10.0, 20.0), load_ff=1.0, rising_output=False)
    assert energy == pytest.approx(1.4 - 0.005, abs=1e-12)


def test_leakage_is_split_at_the_crossing():
    # the start state leaks before the crossing, the end state after it, so the two orders differ
    early = power.edge_energy(0.0, 0.7, 100.0, (0.0, 300.0), (1000.0, 0.0))
    late = power.edge_energy(0.0, 0.7, 100.0, (0.0, 300.0), (0.0, 1000.0))
    assert (early, late) == (pytest.approx(-0.1), pytest.approx(-0.2))


def test_a_negative_energy_is_kept_as_measured():
    energy = power.edge_energy(-0.1, 0.7, 10.0, (0.0, 20.0), (0.0, 0.0))
    assert energy == pytest.approx(-0.07)


@pytest.mark.parametrize("crossing", [-0.001, 300.001])
def test_a_crossing_just_outside_its_window_fails(crossing):
    with pytest.raises(power.PowerError, match="outside the window"):
        power.edge_energy(1.0, 0.7, crossing, (0.0, 300.0), (1.0, 1.0))


def test_arc_energies_map_the_input_edges_to_the_output_edges_and_their_states():
    header = _header()
    times = power.edge_times(20.0, 1.0, SHAPE, header, TT)
    values = {"delay_rise": 5.0, "delay_fall": 4.0, "supply_charge_rise": 1.0, "supply_charge_fall": 0.1}
    # an inverting arc: the output rises on the falling input, which starts with the pin high
    found = power.arc_energies(values, 20.0, 1.0, "negative_unate", (100.0, 300.0), SHAPE, header, TT)
    fall_input, rise_input = times["fall"], times["rise"]
    crossing = fall_input["crossing"] + 5.0
    start, end = fall_input["window"]
    rise = 0.7 - (300.0 * (crossing - start) + 100.0 * (end - crossing)) * 1e-6 - 0.49
    crossing = rise_input["crossing"] + 4.0
    start, end = rise_input["window"]
    fall = 0.07 - (100.0 * (crossing - start) + 300.0 * (end - crossing)) * 1e-6
    assert found == {"energy_rise": pytest.approx(rise, abs=1e-12), "energy_fall": pytest.approx(fall, abs=1e-12)}


def test_the_input_crosses_its_threshold_where_the_deck_puts_it():
    header = _header()
    times = power.edge_times(40.0, 2.0, SHAPE, header, TT)
    window = decks.run_window(40.0, 2.0, "pwl", SHAPE, decks.WINDOW_PS_PER_FF["tt"])
    assert times["rise"]["crossing"] == pytest.approx(window["tstart"])
    assert times["fall"]["crossing"] == pytest.approx(window["tstart"] + window["half"])
    assert times["rise"]["window"] == (0.0, pytest.approx(window["tsecond"]))


def test_a_run_without_its_supply_charge_fails_and_names_the_run():
    values = {"delay_rise": 5.0, "delay_fall": 4.0, "supply_charge_rise": 1.0}
    with pytest.raises(power.PowerError, match="bench NAND3 slew=20.*supply_charge_fall"):
        power.arc_energies(values, 20.0, 1.0, "negative_unate", (1.0, 1.0), SHAPE, _header(), TT,
                           "bench NAND3 slew=20")


def test_an_input_run_without_its_supply_charge_fails_and_names_the_run():
    values = {"charge_supply_rise": -1e-16, "out_high_rise": 0.7, "out_low_rise": 0.69,
              "out_high_fall": 0.7, "out_low_fall": 0.69}
    with pytest.raises(power.PowerError, match="input bench A.*charge_supply_fall"):
        power.input_energies(values, 20.0, 1.0, 1, (1.0, 1.0), SHAPE, _header(), TT, "input bench A")


def _input_values(low):
    return {"charge_supply_rise": -1e-16, "charge_supply_fall": 2e-16, "out_high_rise": 0.7, "out_low_rise": low,
            "out_high_fall": 0.7, "out_low_fall": 0.7}


def test_an_output_that_bumps_under_half_the_supply_holds_and_one_that_reaches_it_fails():
    found = power.input_energies(_input_values(0.351), 20.0, 1.0, 1, (0.0, 0.0), SHAPE, _header(), TT)
    assert found["rise"] == pytest.approx(0.07) and found["fall"] == pytest.approx(-0.14)
    assert found["moved_rise_v"] == pytest.approx(0.349)
    with pytest.raises(power.PowerError, match="does not hold"):
        power.input_energies(_input_values(0.35), 20.0, 1.0, 1, (0.0, 0.0), SHAPE, _header(), TT)


# leakage

def _leakage(supply=-5e-11, output=0.7, current=-2e-11, ground=6e-11):
    # A high delivers 20 pA, B low sinks 10 pA; with the supply's 50 pA the ground sinks 60 pA
    return {"supply_current": supply, "ground_current": ground, "output_level": output, "input_current_a": current,
            "input_current_b": 1e-11}


def test_leakage_takes_every_source_and_the_energies_the_supply():
    # A is high and delivers 0.7 V x 20 pA; B is low and delivers nothing whatever its current
    for output, level in ((1, 0.7), (0, 0.0)):
        found = power.leakage_of(_leakage(output=level), 0.7, (("A", 1), ("B", 0)), output)
        assert found == {"leakage_nw": pytest.approx(0.035 + 0.014), "supply_nw": pytest.approx(0.035)}


def test_a_high_output_is_read_at_ground_and_a_low_one_at_the_supply():
    # the two readings disagree by 20 pA at the ground, as a stacked off-state's do through the supply
    high = power.leakage_of(_leakage(ground=8e-11), 0.7, (("A", 1), ("B", 0)), 1)
    assert high == {"leakage_nw": pytest.approx(0.7 * 90e-3), "supply_nw": pytest.approx(0.7 * 70e-3)}
    low = power.leakage_of(_leakage(ground=8e-11, output=0.0), 0.7, (("A", 1), ("B", 0)), 0)
    assert low == {"leakage_nw": pytest.approx(0.049), "supply_nw": pytest.approx(0.035)}
    low = power.leakage_of(_leakage(supply=-7e-11, output=0.0), 0.7, (("A", 1), ("B", 0)), 0)
    assert low == {"leakage_nw": pytest.approx(0.7 * 90e-3), "supply_nw": pytest.approx(0.049)}


@pytest.mark.parametrize("values, output", [({}, 1), (dict(_leakage(), supply_current="garbled", output_level=0.0), 0),
                                            (dict(_leakage(), supply_current=math.nan, output_level=0.0), 0),
                                            (dict(_leakage(), ground_current="garbled"), 1),
                                            (dict(_leakage(), ground_current=math.nan), 1),
                                            ({"supply_current": -5e-11, "output_level": 0.7, "input_current_a": 0.0,
                                              "input_current_b": 0.0}, 1),
                                            ({"ground_current": 5e-11, "output_level": 0.0, "input_current_a": 0.0,
                                              "input_current_b": 0.0}, 0),
                                            (dict(_leakage(), input_current_b=None), 1)])
def test_a_garbled_leakage_result_fails(values, output):
    with pytest.raises(power.PowerError, match="vector A"):
        power.leakage_of(values, 0.7, (("A", 1), ("B", 0)), output, "vector A")


def test_a_supply_that_takes_current_in_is_no_leakage():
    with pytest.raises(power.PowerError, match="supply delivers .* not a positive leakage"):
        power.leakage_of(_leakage(supply=5e-11, output=0.0), 0.7, (("A", 1), ("B", 0)), 0)
    with pytest.raises(power.PowerError, match="supply delivers .* not a positive leakage"):
        power.leakage_of(_leakage(ground=1e-11), 0.7, (("A", 1), ("B", 0)), 1)
    with pytest.raises(power.PowerError, match="sources deliver .* not a positive leakage"):
        power.leakage_of(_leakage(ground=-1.1e-11), 0.7, (("A", 0), ("B", 0)), 1)


def test_an_output_away_from_its_level_fails_the_leakage_run():
    assert power.leakage_of(_leakage(output=0.0139), 0.7, (("A", 1), ("B", 0)), 0)["leakage_nw"] > 0
    with pytest.raises(power.PowerError, match="not at 0 V"):
        power.leakage_of(_leakage(output=0.0141), 0.7, (("A", 1), ("B", 0)), 0)


def test_leakage_is_written_in_the_header_unit_with_its_mean():
    document = {"cell": "X", "cell_leakage_nw": 0.03,
                "leakage": [{"when": "!A", "leakage_nw": 0.02}, {"when": "A", "leakage_nw": 0.04}]}
    text = liberty.leakage_text(document, _header())
    # the kit's unit is 1 pW
    assert "cell_leakage_power : 30;" in text
    assert 'when : "!A";\n      value : 20;' in text and 'when : "A";\n      value : 40;' in text


def test_a_model_without_leakage_fails_the_writer():
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        liberty.leakage_text({"cell": "X", "cell_leakage_nw": 0.0, "leakage": []}, _header())


# the largest energy over the side states

def _constant(value):
    return lambda slew, load: numpy.full(numpy.broadcast(numpy.asarray(slew), numpy.asarray(load)).shape, value)


@pytest.mark.parametrize("values", [(0.3, -0.2), (-0.2, 0.3)])
def test_the_largest_energy_is_picked_in_both_orders(values):
    largest = power.Largest([_constant(value) for value in values])
    assert float(largest(10.0, 1.0)) == 0.3


def test_the_largest_energy_is_taken_at_each_entry():
    largest = power.Largest([lambda slew, load: slew, lambda slew, load: 100.0 - slew])
    assert list(largest(numpy.array([10.0, 90.0]), 1.0)) == [90.0, 90.0]


# groups without when

def _crossing(slew_share, energy_share):
    return [{"edge": "fall", "slew": 20.0, "load": 3.0, "states": ("B0", "B1"), "slew_share": slew_share,
             "energy_share": energy_share}]


@pytest.mark.parametrize("shares, allowed", [((0.25, 0.0), True), ((0.2501, 0.0), False), ((0.0, 0.25), True),
                                             ((0.0, 0.2501), False)])
def test_a_group_without_when_stands_up_to_a_quarter_of_the_limit(monkeypatch, shares, allowed):
    monkeypatch.setattr(power, "crossing_states", lambda records, slews, loads: _crossing(*shares))
    problem = power.without_when_problem([{}, {}], None, None)
    assert (problem is None) == allowed
    if not allowed:
        assert "B0 to B1" in problem and "0.25 of the limit" in problem


def test_a_pin_of_one_state_keeps_its_group_without_when(monkeypatch):
    monkeypatch.setattr(power, "crossing_states", lambda records, slews, loads: _crossing(9.0, 9.0))
    assert power.without_when_problem([{}], None, None) is None


@pytest.mark.parametrize("pair", [(1.0, 1.2), (1.2, 1.0)])
def test_agreement_takes_the_larger_value_in_both_orders(pair):
    assert power.agreement(*pair, percent=5.0, floor=0.05) == pytest.approx(0.2 / 0.06)


# energy tables

SLEWS = numpy.repeat([4.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0], 4)
LOADS = numpy.tile([0.16, 0.69, 2.9, 12.0], 8)


def test_the_short_form_is_recovered_at_a_knee_of_its_lists():
    form = power.EnergyForm()
    truth = form.bases(SLEWS, LOADS, (40.0, 10.0)) @ numpy.array([0.3, 0.002, -0.0004, 0.0008])
    found = power.energy_fit(SLEWS, LOADS, truth)
    assert (found.form, found.knees) == ("short", [40.0, 10.0])
    assert found.worst_fit_ratio < 1e-9


@pytest.mark.parametrize("knees", [(40.0, 160.0), (160.0, 40.0)])
def test_the_better_knee_is_kept_in_both_orders(monkeypatch, knees):
    monkeypatch.setattr(power, "KNEES_PS", knees)
    truth = power.EnergyForm().bases(SLEWS, LOADS, (40.0, 10.0)) @ numpy.array([0.3, 0.002, -0.0004, 0.0008])
    assert power.energy_fit(SLEWS, LOADS, truth, forms=(power.EnergyForm(),)).knees == [40.0, 10.0]


def test_a_richer_energy_form_needs_the_margin():
    kick = 0.03 * SLEWS / (SLEWS + 20.0)
    truth = power.EnergyForm().bases(SLEWS, LOADS, (40.0, 10.0)) @ numpy.array([0.3, 0.002, -0.0004, 0.0008])
    assert power.energy_fit(SLEWS, LOADS, truth + kick).form == "kicked"
    # a kick of a fiftieth of that the short form takes up within the margin
    assert power.energy_fit(SLEWS, LOADS, truth + kick / 50).form == "short"


def test_an_energy_fit_of_too_few_or_garbled_points_fails():
    with pytest.raises(power.PowerError, match="too few"):
        power.energy_fit(SLEWS[:7], LOADS[:7], numpy.zeros(7))
    with pytest.raises(power.PowerError, match="not finite"):
        power.energy_fit(SLEWS, LOADS, numpy.where(SLEWS > 100, numpy.nan, 0.1))


def test_energy_ratio_has_its_floor_and_its_percent():
    assert float(power.energy_ratio(0.06, 0.01)) == pytest.approx(1.0)
    assert float(power.energy_ratio(2.1, 2.0)) == pytest.approx(1.0)


def test_an_energy_table_is_interpolated_off_the_grid_in_both_axes_and_in_the_last_interval():
    # a bilinear energy, which a Liberty table holds exactly, with every corner of the table different
    def energy(slew, load):
        return 0.2 + 0.001 * slew + 0.03 * load + 0.0002 * slew * load

    grid = {"slews": [5.0, 20.0, 80.0, 320.0], "loads": [0.2, 1.0, 4.0, 12.0]}
    models = {"energy_rise": energy, "energy_fall": lambda slew, load: -energy(slew, load)}
    header = _header()
    text = ("library (x) {\n  cell (X) {\n    pin (Y) {\n" + liberty._power_group("A", models, grid, header)
            + "    }\n  }\n}\n")
    group = read_liberty(text).children("cell")[0].children("pin")[0].children("internal_power")[0]
    table = group.children("rise_power")[0]
    values = [[float(value) for value in row.split(",")] for row in table.attributes["values"]]
    corners = {values[0][0], values[0][-1], values[-1][0], values[-1][-1]}
    assert len(corners) == 4
    for slew, load in ((12.0, 0.5), (200.0, 8.0), (50.0, 11.5)):
        assert fit.bilinear(grid["slews"], grid["loads"], values, slew, load) == pytest.approx(
            energy(slew, load), rel=1e-4)
    falling = group.children("fall_power")[0]
    assert float(falling.attributes["values"][0].split(",")[0]) == pytest.approx(-energy(5.0, 0.2), rel=1e-4)
    assert group.attributes["related_pin"] == "A"


# crossovers of the shipped set

ROOT = Path(__file__).resolve().parents[1]
# close enough to the crossover that the slope of a table adds nothing to the step across it
SIDE_STEP = 1e-6


def _shipped_pins(single=False):
    paths = sorted((ROOT / "models").glob("*/*_ASAP7_75t_*.json"))
    assert paths, "no shipped model"
    for path in paths:
        document = json.loads(path.read_text())
        pins = {}
        for record in document["arcs"]:
            pins.setdefault(record["pin"], []).append(record)
        for pin, records in pins.items():
            if (single or len(records) > 1) and all(record["kept"] for record in records):
                yield document, pin, records


def test_every_written_group_without_when_holds_on_both_sides_of_its_crossovers():
    checked = 0
    for document, pin, records in _shipped_pins():
        allowed, _ = liberty.without_when(records)
        if not allowed:
            continue
        grid = records[0]["grid"]
        slowest, largest = fit.slowest_models(records), power.largest_models(records)
        for crossing in power.crossing_states(records, numpy.array(grid["slews"]), numpy.array(grid["loads"])):
            on_row = crossing["slew"] in grid["slews"]
            sides = []
            for factor in (1 - SIDE_STEP, 1 + SIDE_STEP):
                slew = crossing["slew"] if on_row else crossing["slew"] * factor
                load = crossing["load"] * factor if on_row else crossing["load"]
                key = f"{crossing['edge']}"
                sides.append((float(slowest[f"slew_{key}"](slew, load)), float(largest[f"energy_{key}"](slew, load))))
            label = f"{document['cell']} {document['corner']} {pin} {crossing}"
            assert power.agreement(sides[0][0], sides[1][0], fit.LIMIT_PERCENT, fit.LIMIT_PS) <= 0.25, label
            assert power.agreement(sides[0][1], sides[1][1], power.ENERGY_PERCENT, power.ENERGY_FLOOR_FJ) <= 0.25, label
            checked += 1
    print(f"{checked} crossovers of written groups without when")


def test_the_xor_pins_have_only_their_when_groups():
    for corner in ("tt", "ff", "ss"):
        library = read_liberty((ROOT / "liberty" / corner / "XOR2xp5_ASAP7_75t_R.lib").read_text()
                               .join(("library (x) {\n", "}\n")))
        output = library.children("cell")[0].children("pin", "Y")[0]
        for kind in ("timing", "internal_power"):
            groups = output.children(kind)
            assert groups and all("when" in group.attributes for group in groups), (corner, kind)


def test_every_shipped_energy_table_interpolates_within_a_quarter_of_its_limit():
    worst = (0.0, None)
    for document, pin, records in _shipped_pins(single=True):
        grid = records[0]["grid"]
        slews, loads = numpy.array(grid["slews"]), numpy.array(grid["loads"])
        for record in records:
            for key, model in power.energy_models(record).items():
                table = model(slews[:, None], loads[None, :])
                for i in range(len(slews) - 1):
                    for j in range(len(loads) - 1):
                        for u, v in ((0.5, 0.0), (0.0, 0.5), (0.5, 0.5), (0.5, 1.0), (1.0, 0.5)):
                            slew = slews[i] + u * (slews[i + 1] - slews[i])
                            load = loads[j] + v * (loads[j + 1] - loads[j])
                            share = float(power.energy_ratio(fit.bilinear(slews, loads, table, slew, load),
                                                             float(model(slew, load))))
                            if share > worst[0]:
                                worst = (share, f"{document['cell']} {document['corner']} {pin} {record['side']} "
                                                f"{key} at {slew:.4g} ps {load:.4g} fF")
    print(f"worst interpolation share {worst[0]:.3f}, {worst[1]}")
    assert worst[0] <= fit.INTERPOLATION_SHARE * (1 + 1e-9), worst


def test_a_scaled_model_takes_an_energy_limit_to_a_delay_limit():
    scaled = fit.Scaled(lambda slew, load: 0.06, 40.0)
    assert float(fit.ratio(scaled(0, 0), 40.0 * 0.01)) == pytest.approx(float(power.energy_ratio(0.06, 0.01)))
