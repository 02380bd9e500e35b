import json

import numpy
import pytest

from arc_effort import correction, two_stage


def samples(constant, form, count=40, seed=3):
    """Made-up two-stage samples whose extra delay follows the form exactly."""
    random = numpy.random.default_rng(seed)
    found = []
    for _ in range(count):
        slew, table = float(random.uniform(5, 120)), float(random.uniform(3, 40))
        delta = constant * correction.term(form, slew, table)
        found.append({"node_slew_ps": slew, "table_ps": table, "delta_ps": delta, "measured_ps": table + delta})
    return found


@pytest.mark.parametrize("form, constant", [("linear", 0.009), ("slow_node", 0.0035)])
def test_fit_recovers_a_planted_dependence(form, constant):
    found = samples(constant, form)
    assert correction.fit_constant(form, found) == pytest.approx(constant, rel=1e-9)
    judged = correction.judge(form, constant, found)
    assert judged["worst_ps"] == pytest.approx(0.0, abs=1e-9) and judged["points"] == 40


def test_other_form_leaves_a_residual():
    found = samples(0.0035, "slow_node")
    constant = correction.fit_constant("linear", found)
    assert correction.judge("linear", constant, found)["rms_ps"] > 0.05


def test_slow_node_holds_its_delay_floor():
    assert correction.term("slow_node", 20.0, 0.5) == correction.term("slow_node", 20.0, 2.0) == 200.0
    assert correction.term("slow_node", 20.0, 4.0) == 100.0
    assert correction.term("none", 20.0, 4.0) == 0.0


def test_unknown_form_and_empty_or_garbled_samples_fail():
    with pytest.raises(correction.CorrectionError, match="unknown"):
        correction.term("nokit", 1.0, 1.0)
    with pytest.raises(correction.CorrectionError, match="no samples"):
        correction.fit_constant("linear", [])
    with pytest.raises(correction.CorrectionError, match="not finite"):
        correction.fit_constant("linear", [{"node_slew_ps": float("nan"), "table_ps": 3.0, "delta_ps": 1.0}])
    with pytest.raises(correction.CorrectionError, match="no samples"):
        correction.judge("linear", 0.01, [])


def test_choice_of_form_in_both_orders_and_at_the_tie():
    figures = {"gate/none": {"worst_pct": 8.0}, "gate/linear": {"worst_pct": 6.0},
               "gate/slow_node": {"worst_pct": 5.0}}
    assert correction.choose_pair(figures) == correction.choose_pair(dict(reversed(list(figures.items())))) == \
        "gate/slow_node"
    assert correction.choose_pair({"gate/none": {"worst_pct": 6.0}, "gate/linear": {"worst_pct": 5.76}}) == "gate/none"
    assert correction.choose_pair({"gate/none": {"worst_pct": 6.0}, "gate/linear": {"worst_pct": 5.74}}) == \
        "gate/linear"


def test_choice_with_garbled_figures_fails():
    with pytest.raises(correction.CorrectionError, match="finite"):
        correction.choose_pair({"gate/none": {"worst_pct": float("nan")}})
    with pytest.raises(correction.CorrectionError, match="unknown"):
        correction.choose_pair({"gate/none": {"worst_pct": 1.0}, "gate/nokit": {"worst_pct": 0.5}})


def test_correction_file_round_trip_and_failures(tmp_path):
    path = tmp_path / "correction.json"
    with pytest.raises(correction.CorrectionError, match="missing"):
        correction.read(path)
    path.write_text(json.dumps({"chosen": "linear", "forms": {"linear": {"constants": {"R": 0.01, "L": 0.02}}}}))
    found = correction.read(path)
    assert found("L", 10.0, 5.0) == pytest.approx(0.2)
    with pytest.raises(correction.CorrectionError, match="flavour SL"):
        found("SL", 10.0, 5.0)
    path.write_text(json.dumps({"chosen": "linear", "forms": {}}))
    with pytest.raises(correction.CorrectionError, match="garbled"):
        correction.read(path)
    path.write_text("{")
    with pytest.raises(correction.CorrectionError, match="garbled"):
        correction.read(path)


def test_points_keep_the_unseen_points_out_of_the_fit():
    found = two_stage.points("R", left_out=set())
    fit = {(item["copies"], item["wire_ff"], item["slew_ps"]) for item in found if item["kind"] == "fit"}
    unseen = {(item["copies"], item["wire_ff"], item["slew_ps"]) for item in found if item["kind"] == "unseen"}
    assert fit and unseen and not fit & unseen
    assert len(found) == (len(two_stage.DRIVERS) * len(two_stage.receivers()) + len(two_stage.FURTHER_DRIVERS)
                          * len(two_stage.further_receivers())) * (len(fit) + len(unseen))
