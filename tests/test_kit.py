import pytest

from conftest import CASES, OUTPUT_PADS
from ilpadcorner.kit import Kit, KitError, read_header


def test_unknown_kit_fails_with_its_name():
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit("nokit")


def test_pad_missing_from_the_netlist_fails(kit):
    with pytest.raises(KitError, match="sg13g2_IOPadOut99mA is not a subcircuit"):
        kit.confirm_pads(["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut99mA"])


def test_subcircuit_missing_from_the_cell_list_fails(kit):
    with pytest.raises(KitError, match="sg13g2_Gallery is not in the cell list"):
        kit.confirm_pads(["sg13g2_Gallery"])


def test_the_six_pads_are_confirmed(kit):
    kit.confirm_pads(
        OUTPUT_PADS + ["sg13g2_IOPadIn", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]
    )
    assert kit.ports("sg13g2_IOPadOut4mA") == ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]


def test_garbled_header_fails():
    with pytest.raises(KitError, match="does not parse"):
        read_header(CASES / "garbled_header.lib")


def test_header_without_derate_fails():
    with pytest.raises(KitError, match="no slew_derate_from_library"):
        read_header(CASES / "header_without_derate.lib")


def test_missing_header_fails(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        read_header(tmp_path / "absent.lib")


def test_header_without_the_pad_fails(kit):
    with pytest.raises(KitError, match="no cell sg13g2_IOPadOut99mA"):
        read_header(kit.liberty("typ_1p2V_3p3V_25C"), ["sg13g2_IOPadOut99mA"])


def test_corner_the_kit_does_not_ship_fails(kit):
    with pytest.raises(KitError, match="ships no Liberty for typ_1p2V_2p5V_25C"):
        kit.liberty("typ_1p2V_2p5V_25C")


def test_header_conventions_are_read(header):
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 10
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90
    assert header.thresholds["slew_derate_from_library"] == 1
    assert header.time_scale == 1e-9
    assert header.cap_scale == 1e-12
    assert header.leakage_scale == 1e-12
    assert header.energy_scale == 1e-12


def test_each_pad_has_its_own_load_grid(header):
    slews, loads, template = header.grid("sg13g2_IOPadOut4mA", "pad", "c2p", "combinational")
    assert slews == [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    assert loads == [1, 2, 3, 4, 7, 10]
    assert template == "delay_template_7x6_16"
    assert header.grid("sg13g2_IOPadOut30mA", "pad", "c2p", "combinational")[1] == [2, 6, 14, 18, 24, 30]
    with pytest.raises(KitError, match="no three_state_enable table"):
        header.grid("sg13g2_IOPadOut4mA", "pad", "c2p_en", "three_state_enable")


def test_area_comes_from_the_lef(kit):
    assert kit.area("sg13g2_IOPadOut16mA") == 14400


def test_kit_version_names_the_kit_and_a_digest(kit):
    version = kit.version()
    assert version.startswith("ihp-sg13g2 ")
    assert "sha256:" in version
    assert version == Kit().version()
