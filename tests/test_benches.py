import numpy
import pytest

from arc_effort import cells, decks, kit, measure

VDD = 0.7


def _header():
    return kit.read_header(kit.header_liberty("tt"))


def _ring_values(period_ps, high=0.72, low=-0.02):
    values = {"period": 3 * period_ps * 1e-12, "swing_high": high, "swing_low": low}
    for edge in measure.EDGES:
        values[f"delay_{edge}"] = 12e-12
        values[f"input_slew_{edge}"] = 14e-12
        values[f"slew_{edge}"] = 14e-12
    return values


# ring

def test_even_or_short_ring_is_refused():
    cell = cells.cell("INVx1_ASAP7_75t_R")
    state = cell.side_states("A")[0]
    for stages in (10, 1):
        with pytest.raises(ValueError, match="odd"):
            decks.ring_bench(cell, state, _header(), stages=stages)


def test_ring_of_positive_arc_is_refused():
    cell = cells.cell("NAND3xp33_ASAP7_75t_R")
    state = cells.SideState("A", (("B", 1), ("C", 1)), "positive_unate")
    with pytest.raises(ValueError, match="invert"):
        decks.ring_bench(cell, state, _header())


def test_stage_delay_from_known_period():
    result = measure.ring_result(_ring_values(264.0), VDD, stages=11, cycles=3)
    assert result["period_ps"] == pytest.approx(264.0)
    assert result["stage_delay_ps"] == pytest.approx(12.0)


def test_ring_swing_just_short_of_rail_fails():
    measure.ring_result(_ring_values(264.0, high=0.98 * VDD + 1e-6), VDD, 11, 3)
    with pytest.raises(measure.MeasureError, match="rail"):
        measure.ring_result(_ring_values(264.0, high=0.98 * VDD - 1e-4), VDD, 11, 3)
    with pytest.raises(measure.MeasureError, match="rail"):
        measure.ring_result(_ring_values(264.0, low=0.02 * VDD + 1e-4), VDD, 11, 3)


# p check

def _p_check(ring_slews, chain_slews, g):
    ring = {"delay": {"rise": 20.0, "fall": 24.0}, "input_slew": ring_slews}
    gate = {edge: {"chain_input_slew_ps": chain_slews[edge], "g": g[edge]} for edge in measure.EDGES}
    tables = {"rise": lambda slew, load: 10 + 0.1 * slew + load, "fall": lambda slew, load: 12 + 0.2 * slew + load}
    return measure.ring_p(ring, gate, 2.0, tables, 0.5)


def test_slew_correction_per_edge():
    result = _p_check({"rise": 20.0, "fall": 30.0}, {"rise": 8.0, "fall": 6.0}, {"rise": 1.0, "fall": 1.5})
    assert result["p_ring_edges"]["rise"] == pytest.approx((20.0 - 0.1 * 12) / 2 - 1.0)
    assert result["p_ring_edges"]["fall"] == pytest.approx((24.0 - 0.2 * 24) / 2 - 1.5)
    assert result["p_ring"] == pytest.approx((result["p_ring_edges"]["rise"] + result["p_ring_edges"]["fall"]) / 2)


def test_slew_correction_with_edges_in_other_order():
    first = _p_check({"rise": 20.0, "fall": 30.0}, {"rise": 8.0, "fall": 6.0}, {"rise": 1.0, "fall": 1.5})
    second = _p_check({"rise": 30.0, "fall": 20.0}, {"rise": 6.0, "fall": 8.0}, {"rise": 1.5, "fall": 1.0})
    assert second["p_ring_edges"]["rise"] == pytest.approx((20.0 - 0.1 * 24) / 2 - 1.5)
    assert second["p_ring_edges"]["fall"] == pytest.approx((24.0 - 0.2 * 12) / 2 - 1.0)
    assert first["p_ring_edges"] != second["p_ring_edges"]


# transfer

def _tanh_curve(sign, slope):
    levels = numpy.linspace(0, VDD, 281)
    outputs = VDD / 2 * (1 + sign * numpy.tanh(slope * (levels - VDD / 2)))
    return levels, outputs


@pytest.mark.parametrize("sign, sense", [(-1, "negative_unate"), (1, "positive_unate")])
def test_transfer_of_known_curve(sign, sense):
    slope = 20 / VDD
    levels, outputs = _tanh_curve(sign, slope)
    figures = measure.transfer_figures(levels, outputs, sense, VDD)

    # unity gain where sech^2 = 2 / (vdd k)
    offset = numpy.arccosh(numpy.sqrt(VDD * slope / 2)) / slope
    assert figures["threshold"] == pytest.approx(VDD / 2, abs=1e-3)
    assert figures["vil"] == pytest.approx(VDD / 2 - offset, abs=2e-3)
    assert figures["vih"] == pytest.approx(VDD / 2 + offset, abs=2e-3)
    assert figures["nml"] == pytest.approx(figures["vil"] - figures["vol"])
    assert figures["nmh"] == pytest.approx(figures["voh"] - figures["vih"])


def test_transfer_without_gain_fails():
    levels = numpy.linspace(0, VDD, 141)
    with pytest.raises(measure.MeasureError, match="gain"):
        measure.transfer_figures(levels, VDD - 0.5 * levels, "negative_unate", VDD)


def test_transfer_of_wrong_sense_or_short_sweep_fails():
    levels, outputs = _tanh_curve(-1, 20 / VDD)
    with pytest.raises(measure.MeasureError, match="unate"):
        measure.transfer_figures(levels, outputs, "non_unate", VDD)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.transfer_figures(levels[:3], outputs[:3], "negative_unate", VDD)


# chain bench

def test_chain_bench_sets_every_driven_node():
    from arc_effort import chain
    stages = [chain.Stage("NAND3xp33_ASAP7_75t_R", "B", 3, 0.7), chain.Stage("INVx1_ASAP7_75t_R", "A", 2, 0.0)]
    states = [cells.cell(stages[0].cell).side_state("B", "A=1 C=1"), cells.cell(stages[1].cell).side_states("A")[0]]
    deck, last = decks.chain_bench("test", stages, states, _header(), [(-0.6, 0.0), (0.6, 1.0)])
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(n0)={vdd*0}" in nodeset and "v(n1)={vdd*1}" in nodeset and "v(n2)={vdd*0}" in nodeset
    assert "v(c1_0)={vdd*0}" in nodeset and "v(f1_0)={vdd*1}" in nodeset
    assert "v(c2_1)={vdd*1}" in nodeset and "v(f2_1)={vdd*0}" in nodeset
    assert nodeset.count("v(") == 3 + 2 * 2 + 2 * 2
    assert last == 0
