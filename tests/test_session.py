import pytest

from conftest import ROOT
from ilpadcorner import corners, session

BUILD = ROOT / "build"


def test_a_narrowed_session_holds_one_pad_at_one_temperature(kit):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    plan, header, _, _ = session.build_session(
        corner_set, "slow_1p08V_2p25V", BUILD, kit, pads=["sg13g2_IOPadIn"], temperatures=[125.0]
    )
    assert [pad.pad.name for pad in plan.pads] == ["sg13g2_IOPadIn"]
    assert plan.supply.temperatures == [125.0] and plan.supply.held_out == []
    assert "option temp=125" in plan.text() and "option temp=25" not in plan.text()
    whole, whole_header, _, _ = session.build_session(corner_set, "slow_1p08V_2p25V", BUILD, kit)
    assert header.path == whole_header.path
    assert whole.supply.temperatures == [-40.0, 25.0, 85.0, 125.0]


@pytest.mark.parametrize(
    "pads, temperatures, message",
    [(["sg13g2_IOPadIn"], [100.0], "has no corner at 100.0 C"), (["sg13g2_IOPadOut4mA"], [125.0], "not in corner set")],
)
def test_a_narrowed_session_outside_the_set_fails(kit, pads, temperatures, message):
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    with pytest.raises(ValueError, match=message):
        session.build_session(corner_set, "slow_1p08V_2p25V", BUILD, kit, pads=pads, temperatures=temperatures)
