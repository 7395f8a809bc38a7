import pytest

from ilpadcorner.studies.works import StudyError, expected_levels, judge_levels, literals


def test_a_state_reads_as_its_literals():
    assert literals("!c2p_en&c2p&!pad") == {"c2p_en": False, "c2p": True, "pad": False}
    assert literals("pad") == {"pad": True}


@pytest.mark.parametrize("when", ["c2p&&pad", "c2p&!c2p", ""])
def test_a_garbled_state_fails(when):
    with pytest.raises(StudyError):
        literals(when)


def test_the_pad_follows_c2p_while_driven_and_p2c_follows_the_pad():
    assert expected_levels("sg13g2_IOPadOut4mA", "c2p") == {"pad": True}
    assert expected_levels("sg13g2_IOPadTriOut16mA", "c2p_en&!c2p") == {"pad": False}
    assert expected_levels("sg13g2_IOPadTriOut16mA", "!c2p_en&c2p&pad") == {"pad": True}
    assert expected_levels("sg13g2_IOPadInOut30mA", "!c2p_en&c2p&!pad") == {"pad": False, "p2c": False}
    assert expected_levels("sg13g2_IOPadInOut30mA", "c2p_en&c2p") == {"pad": True, "p2c": True}
    assert expected_levels("sg13g2_IOPadIn", "!pad") == {"pad": False, "p2c": False}
    with pytest.raises(StudyError, match="sets neither"):
        expected_levels("sg13g2_IOPadOut4mA", "c2p_en")


def test_a_level_just_past_a_tenth_of_its_rail_fails():
    # iovdd 2.25 V: a high pad must lie above 2.025 V, a low p2c below 0.108 V
    assert judge_levels("sg13g2_IOPadIn", "pad", {"pad": 2.026, "p2c": 0.973}, 1.08, 2.25) == []
    failures = judge_levels("sg13g2_IOPadIn", "pad", {"pad": 2.024, "p2c": 0.971}, 1.08, 2.25)
    assert len(failures) == 2 and "pad at 2.024 V" in failures[0] and "p2c at 0.971 V" in failures[1]
    assert judge_levels("sg13g2_IOPadIn", "!pad", {"pad": 0.224, "p2c": 0.107}, 1.08, 2.25) == []
    assert len(judge_levels("sg13g2_IOPadIn", "!pad", {"pad": 0.226, "p2c": 0.109}, 1.08, 2.25)) == 2


def test_a_node_that_was_not_read_fails():
    assert judge_levels("sg13g2_IOPadIn", "pad", {"pad": 2.25}, 1.08, 2.25) == ["sg13g2_IOPadIn pad: p2c was not read"]
