import pytest

from arc_effort import characterise, fit, measure

SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 480.0)


def _job(output_slew):
    """One arc whose output slew at the top load is the input slew times a factor, plus 10 ps."""
    grid = [(slew, load) for slew in SLEWS for load in (0.1, characterise.LOAD_HIGH_FF)]
    results = [{edge: measure.Point(edge, slew, 10.0, 10.0 + output_slew(slew) if load > 1 else 5.0, load, 0, 1.0,
                                    0.1) for edge in measure.EDGES} for slew, load in grid]
    return ("arc", grid, results, [0.1, characterise.LOAD_HIGH_FF])


def test_axis_stops_at_the_first_slew_that_holds_its_outputs():
    assert characterise.slew_axis([_job(lambda slew: 0.3 * slew + 250)])[-1] == 480.0
    assert characterise.slew_axis([_job(lambda slew: 0.5 * slew + 100)])[-1] == 320.0


def test_axis_at_exactly_the_top_and_just_past_it():
    # output slew 320 at 320 in is held, 320.01 needs the next slew
    assert characterise.slew_axis([_job(lambda slew: slew - 10.0)])[-1] == 10.0
    assert characterise.slew_axis([_job(lambda slew: 310.0 + 0.0 * slew)])[-1] == 320.0
    assert characterise.slew_axis([_job(lambda slew: 310.01 + 0.0 * slew)])[-1] == 480.0


def test_axis_takes_the_widest_arc_in_both_orders():
    narrow, wide = _job(lambda slew: 50.0), _job(lambda slew: 300.0)
    assert characterise.slew_axis([narrow, wide]) == characterise.slew_axis([wide, narrow])
    assert characterise.slew_axis([narrow, wide])[-1] == 320.0


def test_axis_fails_when_no_slew_holds():
    with pytest.raises(fit.FitError, match="above the top"):
        characterise.slew_axis([_job(lambda slew: 2 * slew)])
