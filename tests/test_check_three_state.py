import pytest

from conftest import ROOT
from ilpadcorner.checks.three_state import CheckError, evaluate, judge, states, views

SAMPLE = ROOT / "liberty" / "typ_1p2V_3p3V_25C" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
SWING = {"pad": 3.3, "p2c": 1.2}


def test_functions_are_evaluated_in_both_senses():
    assert evaluate("c2p_en'", {"c2p_en": False}) is True
    assert evaluate("c2p_en'", {"c2p_en": True}) is False
    assert evaluate("c2p", {"c2p": True, "c2p_en": False}) is True
    with pytest.raises(CheckError, match="reads \\['pad'\\]"):
        evaluate("pad", {"c2p": True})


def test_level_just_past_a_tenth_of_the_swing_fails():
    assert judge([("low", 0.329, False, "pad")], SWING) == []
    assert len(judge([("low", 0.331, False, "pad")], SWING)) == 1
    assert judge([("high", 3.3 - 0.329, True, "pad")], SWING) == []
    assert len(judge([("high", 3.3 - 0.331, True, "pad")], SWING)) == 1
    assert len(judge([("core", 1.2 - 0.121, True, "p2c")], SWING)) == 1


def test_every_reading_is_judged_whatever_its_place():
    good, bad = ("good", 0.0, False, "pad"), ("bad", 1.65, True, "pad")
    assert [line.split(":")[0] for line in judge([good, bad], SWING)] == ["bad"]
    assert [line.split(":")[0] for line in judge([bad, good], SWING)] == ["bad"]


def test_states_pull_against_the_driver_and_drive_a_bidirectional_pad():
    assert len(states("sg13g2_IOPadTriOut16mA")) == 4
    assert (False, True, "pull", True) in states("sg13g2_IOPadTriOut16mA")
    assert (False, False, "drive", True) in states("sg13g2_IOPadInOut30mA")


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        views(tmp_path / "absent.lib", "sg13g2_IOPadTriOut16mA")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) {\n  cell (sg13g2_IOPadTriOut16mA) {\n")
    with pytest.raises(CheckError, match="does not parse"):
        views(garbled, "sg13g2_IOPadTriOut16mA")


def test_pad_without_three_state_fails():
    with pytest.raises(CheckError, match="no three_state"):
        views(SAMPLE, "sg13g2_IOPadOut4mA")
