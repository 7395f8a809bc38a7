import pytest

from ilpadcorner.views.triads import POSITIONS, TriadError, positions, triad

FAST, TYPICAL, SLOW = "fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"


def test_min_and_max_are_the_least_and_greatest_in_either_order():
    ordered = triad({FAST: 1.0, TYPICAL: 2.0, SLOW: 3.0}, TYPICAL)
    assert (ordered.minimum, ordered.typical, ordered.maximum) == (1.0, 2.0, 3.0)
    assert (ordered.fastest, ordered.slowest) == (FAST, SLOW)
    inverted = triad({FAST: 3.0, TYPICAL: 2.0, SLOW: 1.0}, TYPICAL)
    assert (inverted.minimum, inverted.typical, inverted.maximum) == (1.0, 2.0, 3.0)
    assert (inverted.fastest, inverted.slowest) == (SLOW, FAST)


def test_typ_is_the_typical_corner_even_outside_the_others():
    skewed = triad({FAST: 2.0, TYPICAL: 3.0, SLOW: 1.0}, TYPICAL)
    assert (skewed.minimum, skewed.typical, skewed.maximum) == (1.0, 3.0, 3.0)


@pytest.mark.parametrize(
    "values, typical, message",
    [
        ({FAST: 1.0, SLOW: 3.0}, TYPICAL, "three corners"),
        ({FAST: 1.0, TYPICAL: 2.0, SLOW: 3.0}, "typ_1p5V_3p3V_25C", "typical corner"),
    ],
)
def test_a_triad_needs_its_three_corners(values, typical, message):
    with pytest.raises(TriadError, match=message):
        triad(values, typical)


def test_a_data_path_has_two_positions():
    assert positions({("combinational", "cell_rise"): 1.0, ("combinational", "cell_fall"): 2.0}) == [1.0, 2.0]


def test_an_enable_path_fills_all_six_positions_from_its_own_tables():
    tables = {
        ("three_state_enable", "cell_rise"): 11.0,
        ("three_state_enable", "cell_fall"): 12.0,
        ("three_state_disable", "cell_rise"): 13.0,
        ("three_state_disable", "cell_fall"): 14.0,
    }
    filled = dict(zip(POSITIONS, positions(tables)))
    assert filled == {"0-1": 11.0, "1-0": 12.0, "0-z": 13.0, "z-1": 11.0, "1-z": 14.0, "z-0": 12.0}


@pytest.mark.parametrize(
    "tables, message",
    [
        ({("three_state_enable", "cell_rise"): 1.0, ("three_state_enable", "cell_fall"): 2.0}, "no value for position 0-z, 1-z"),
        ({("combinational", "cell_rise"): 1.0}, "no value for position 1-0"),
        ({("combinational", "rise_transition"): 1.0}, "no position"),
        ({("combinational", "cell_rise"): 1.0, ("three_state_enable", "cell_rise"): 2.0}, "two tables fill position 0-1"),
    ],
)
def test_a_path_with_a_gap_or_a_clash_fails(tables, message):
    with pytest.raises(TriadError, match=message):
        positions(tables)
