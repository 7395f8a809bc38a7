import pytest

from ilpadcorner import pull
from ilpadcorner.pads import PADS


def sags(values):
    """(pad, temperature, ohm, level) to sag, from {ohm: [sags at -40 C high, low, 125 C high, low]}."""
    table = {}
    for ohm, figures in values.items():
        keys = [(-40.0, "high"), (-40.0, "low"), (125.0, "high"), (125.0, "low")]
        for (temp, level), sag in zip(keys, figures):
            table[("pad", temp, ohm, level)] = sag
    return table


def test_sag_at_the_limit_is_not_enough():
    table = sags({1e3: [0.02, 0.01, 0.01, 0.01], 2e3: [0.0199, 0.01, 0.01, 0.01]})
    assert pull.choose(table, "pad", (1e3, 2e3)) == (2e3, 0.0199)


def test_worst_sag_counts_wherever_it_stands():
    first = sags({1e3: [0.03, 0.001, 0.001, 0.001], 2e3: [0.001, 0.001, 0.001, 0.001]})
    last = sags({1e3: [0.001, 0.001, 0.001, 0.03], 2e3: [0.001, 0.001, 0.001, 0.001]})
    assert pull.choose(first, "pad", (1e3, 2e3))[0] == 2e3
    assert pull.choose(last, "pad", (1e3, 2e3))[0] == 2e3


def test_no_candidate_fails():
    with pytest.raises(ValueError, match="no pull up to 2000 ohm"):
        pull.choose(sags({1e3: [0.5] * 4, 2e3: [0.3] * 4}), "pad", (1e3, 2e3))


def test_four_milliamp_pad_at_the_slow_hot_corner():
    """A 1 kOhm pull sags a 4 mA pad far past the 10 % threshold; its own pull stays under 2 %."""
    pad = "sg13g2_IOPadTriOut4mA"
    measured = pull.measure([pad], resistances=(1e3, PADS[pad].pull_ohm))
    assert measured[(pad, 125.0, 1e3, "high")] > 0.10
    assert max(sag for (_, _, ohm, _), sag in measured.items() if ohm == PADS[pad].pull_ohm) < pull.SAG_LIMIT


def test_committed_pulls_are_the_sized_ones():
    pads = pull.three_state_pads()
    measured = pull.measure(pads)
    for pad in pads:
        assert pull.choose(measured, pad)[0] == PADS[pad].pull_ohm
