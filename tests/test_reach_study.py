"""The reach study's pick of the largest output transition and its rounding."""

import pytest

from ilpadcorner.studies import reach
from ilpadcorner.studies.reach import largest, rounded_up


def row(corner, value):
    return (corner, "sg13g2_IOPadOut4mA", "rise", 3.5, 10.0, value)


def test_largest_in_both_orders():
    low, high = row("typ_1p2V_2p5V_125C", 14.624), row("slow_1p08V_2p25V_125C", 18.797)
    assert largest([low, high]) == high
    assert largest([high, low]) == high


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        largest([])


def test_rounded_up():
    assert rounded_up(18.797) == 19.0
    assert rounded_up(18.0) == 18.0
    assert rounded_up(18.001) == 19.0


def test_points_are_the_last_load_at_both_slew_ends(monkeypatch):
    # grid() reads the kit's header; here a stand-in gives the output arc's two indices
    monkeypatch.setattr(reach, "grid", lambda header, pad, arc: ([0.1, 0.5, 3.5], [0.5, 2.0, 10.0]))
    assert reach.points(None, "sg13g2_IOPadOut4mA") == [(0.1, 10.0), (3.5, 10.0)]
