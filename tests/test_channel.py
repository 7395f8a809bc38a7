import pytest

from ilpadcorner.studies.channel import ChannelError, sensed_subckt

PAD = "sg13g2_IOPadTriOut16mA"


def test_each_clamp_reaches_the_pad_through_a_sense_source(netlist_text):
    text = sensed_subckt(netlist_text, PAD)
    lines = text.splitlines()
    assert lines[0].startswith(f".subckt {PAD}_sensed ") and lines[-1] == f".ends {PAD}_sensed"
    assert "Vpsense psense pad 0" in lines and "Vnsense nsense pad 0" in lines
    assert any(line.startswith("Xpclamp iovss iovdd psense pgate") for line in lines)
    assert any(line.startswith("Xnclamp iovss iovdd nsense ngate") for line in lines)


def test_missing_pad_or_clamps_fail(netlist_text):
    with pytest.raises(ChannelError, match="no subcircuit nokit_pad"):
        sensed_subckt(netlist_text, "nokit_pad")
    with pytest.raises(ChannelError, match="no Xpclamp and Xnclamp"):
        sensed_subckt(netlist_text, "sg13g2_IOPadIn")
    garbled = netlist_text.replace("Xpclamp iovss iovdd pad pgate", "Xpclamp iovss iovdd pgate pad")
    with pytest.raises(ChannelError, match="does not reach the pad"):
        sensed_subckt(garbled, PAD)
