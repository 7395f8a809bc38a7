import math

import pytest

from ilpadcorner.checks.disable import CheckError
from ilpadcorner.checks.gmin import LIMIT_PW, STATE, judge
from ilpadcorner.checks.power import BOUND_PW


def figures(low=0.098, high=3.9e-9):
    return {("!pad", "iovdd"): low, ("!pad", "vdd"): 300.78, ("pad", "iovdd"): high, ("pad", "vdd"): 203.89}


def test_the_figures_of_the_two_gmins_agree():
    # the runs of 2026-12-21: 0.098 pW at 1e-15 and 0.0098 pW at 1e-16
    assert judge(figures(), figures(low=0.0098, high=1.5e-9)) == []


def test_a_figure_just_past_the_limit_fails():
    assert STATE == ("!pad", "iovdd") and LIMIT_PW == 1.0
    assert judge(figures(low=0.9999), figures(low=0.9999)) == []
    failures = judge(figures(low=1.0001), figures(low=1.0001))
    assert len(failures) == 1 and "below 1 pW" in failures[0]
    # the default gmin's 98.01 pW
    assert "98.01 pW" in judge(figures(low=98.01), figures(low=98.01))[0]


def test_a_difference_just_past_the_bound_fails_in_either_direction():
    second = figures()
    for sign in (1, -1):
        library = figures()
        library[("!pad", "vdd")] += sign * (BOUND_PW + 0.01)
        failures = judge(library, second)
        assert len(failures) == 1 and "!pad/vdd" in failures[0]
        library[("!pad", "vdd")] = second[("!pad", "vdd")] + sign * (BOUND_PW - 0.01)
        assert judge(library, second) == []


@pytest.mark.parametrize("side", ["library", "second"])
def test_a_missing_figure_fails(side):
    short = figures()
    del short[("pad", "vdd")]
    arguments = (short, figures()) if side == "library" else (figures(), short)
    with pytest.raises(CheckError, match="has no such figure"):
        judge(*arguments)


def test_a_figure_that_is_not_a_number_or_no_figure_at_all_fails():
    with pytest.raises(CheckError, match="not a number"):
        judge(figures(low=math.nan), figures())
    with pytest.raises(CheckError, match="no leakage figure"):
        judge({}, figures())
