import pytest

from conftest import ROOT
from ilpadcorner import corners
from ilpadcorner.corners import CornerError, SupplyCorner


def test_corner_names_follow_the_kit():
    assert SupplyCorner("tt", 1.2, 3.3, [25.0]).operating(25.0) == "typ_1p2V_3p3V_25C"
    assert SupplyCorner("ss", 1.08, 3.0, [125.0]).operating(125.0) == "slow_1p08V_3p0V_125C"
    assert SupplyCorner("ff", 1.32, 3.6, [-40.0]).operating(-40.0) == "fast_1p32V_3p6V_m40C"


def test_default_set_reads():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    assert corner_set.kit_header == "typ_1p2V_3p3V_25C"
    assert [s.operating(t) for s, t in corner_set.operating_corners()] == ["typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"]


@pytest.mark.parametrize(
    "text, message",
    [
        ('kit_header = "typ_1p2V_3p3V_25C"\n[[supply]]\nprocess = "tt"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [25]\n', "names no pads"),
        ('pads = ["sg13g2_IOPadOut4mA"]\nkit_header = "x"\n', "no supply corner"),
        ('pads = ["sg13g2_IOPadOut4mA"]\nkit_header = "x"\n[[supply]]\nprocess = "sf"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [25]\n', "not one of tt, ss, ff"),
        ('pads = ["sg13g2_IOPadOut4mA"]\nkit_header = "x"\n[[supply]]\nprocess = "tt"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [126]\n', "outside -40 to 125 C"),
        ('pads = ["sg13g2_IOPadOut4mA"]\nkit_header = "x"\n[[supply]]\nprocess = "tt"\nvdd = 1.2\ntemperatures = [25]\n', "lacks 'iovdd'"),
        ('pads = ["sg13g2_IOPadAnalog"]\nkit_header = "x"\n', "has no arc description"),
        ("pads = [", "does not parse"),
    ],
)
def test_bad_sets_fail(tmp_path, text, message):
    path = tmp_path / "set.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.load(path)


def test_edges_of_the_temperature_range_pass(tmp_path):
    path = tmp_path / "set.toml"
    path.write_text('pads = ["sg13g2_IOPadOut4mA"]\nkit_header = "x"\n[[supply]]\nprocess = "tt"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [-40, 125]\n')
    assert corners.load(path).supplies[0].temperatures == [-40.0, 125.0]
