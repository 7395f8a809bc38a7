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
    assert [s.operating(t) for s, t in corner_set.operating_corners()] == [
        "typ_1p2V_3p3V_25C",
        "slow_1p08V_3p0V_125C",
        "fast_1p32V_3p6V_m40C",
    ]
    assert corner_set.views.typical == "typ_1p2V_3p3V_25C"
    assert corner_set.views.reference["disable"][1] is None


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


HELD = 'pads = ["sg13g2_IOPadIn"]\nkit_header = "x"\n[[supply]]\nprocess = "ss"\nvdd = 1.08\niovdd = 2.25\n'


@pytest.mark.parametrize(
    "sweep, held, message",
    [
        ("[-40, 25, 125]", "[125.5]", "outside -40 to 125 C"),
        ("[-40, 25, 85]", "[85.5]", "outside the swept range"),
        ("[-40, 25, 85]", "[-40]", "outside the swept range"),
        ("[25, 125]", "[55]", "needs 3 swept temperatures"),
        ("[-40, 25, 55, 125]", "[55]", "was swept"),
    ],
)
def test_a_held_out_temperature_that_cannot_be_interpolated_fails(tmp_path, sweep, held, message):
    path = tmp_path / "set.toml"
    path.write_text(HELD + f"temperatures = {sweep}\nheld_out = {held}\n")
    with pytest.raises(CornerError, match=message):
        corners.load(path)


def test_held_out_corners_are_written_but_not_swept(tmp_path):
    path = tmp_path / "set.toml"
    path.write_text(HELD + "temperatures = [-40, 25, 125]\nheld_out = [55]\n")
    corner_set = corners.load(path)
    assert [s.operating(t) for s, t in corner_set.operating_corners()] == [
        "slow_1p08V_2p25V_m40C", "slow_1p08V_2p25V_25C", "slow_1p08V_2p25V_125C"]
    assert [s.operating(t) for s, t in corner_set.every_corner()][-1] == "slow_1p08V_2p25V_55C"


FAULT = '[[fault]]\nname = "hot"\npatch = "tests/faults/x.patch"\n'


@pytest.mark.parametrize(
    "entry, message",
    [
        (FAULT + 'corner = "slow_1p08V_2p25V_55C"\npad = "sg13g2_IOPadIn"\n', "does not sweep"),
        (FAULT + 'corner = "slow_1p08V_2p25V_125C"\npad = "sg13g2_IOPadOut4mA"\n', "which the set lacks"),
        (FAULT + 'corner = "slow_1p08V_2p25V_125C"\n', "needs exactly"),
        (FAULT + 'corner = "slow_1p08V_2p25V_125C"\npad = "sg13g2_IOPadIn"\n' + FAULT + 'corner = "slow_1p08V_2p25V_125C"\npad = "sg13g2_IOPadIn"\n', "fault names repeat"),
    ],
)
def test_bad_faults_fail(tmp_path, entry, message):
    path = tmp_path / "set.toml"
    path.write_text(HELD + "temperatures = [-40, 25, 125]\nheld_out = [55]\n" + entry)
    with pytest.raises(CornerError, match=message):
        corners.load(path)


def test_the_second_ci_set_is_hot_and_low_in_io_supply():
    corner_set = corners.load(ROOT / "corners" / "lowio.toml")
    (supply,) = corner_set.supplies
    assert (supply.process, supply.iovdd, supply.held_out) == ("ss", 2.25, [55.0])
    assert max(supply.temperatures) == 125.0
    arcs = {arc for pad in corner_set.pads for arc in corners.PADS[pad].arcs}
    assert arcs == {"output", "enable", "disable", "input"}
    assert {fault.name for fault in corner_set.faults} == {"hot-corner-temperature", "low-supply-iovdd"}


VIEWS_SET = """pads = ["sg13g2_IOPadOut4mA"]
kit_header = "typ_1p2V_3p3V_25C"
[[supply]]
process = "tt"
vdd = 1.2
iovdd = 3.3
temperatures = [-40, 25, 125]
[views]
triad = TRIAD
typical = "typ_1p2V_3p3V_25C"
[views.reference]
output = {slew = 0.1, load = 4.0}
enable = {slew = 0.1, load = 4.0}
disable = DISABLE
input = {slew = 0.24, load = 0.048}
"""
TRIAD = '["typ_1p2V_3p3V_m40C", "typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_125C"]'


def test_a_views_section_reads(tmp_path):
    path = tmp_path / "set.toml"
    path.write_text(VIEWS_SET.replace("TRIAD", TRIAD).replace("DISABLE", "{slew = 0.1}"))
    views = corners.load(path).views
    assert views.triad == ["typ_1p2V_3p3V_m40C", "typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_125C"]
    assert views.reference == {"output": (0.1, 4.0), "enable": (0.1, 4.0), "disable": (0.1, None), "input": (0.24, 0.048)}


@pytest.mark.parametrize(
    "triad, disable, message",
    [
        ('["typ_1p2V_3p3V_m40C", "typ_1p2V_3p3V_25C"]', "{slew = 0.1}", "three different corners"),
        ('["typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_125C"]', "{slew = 0.1}", "three different corners"),
        ('["typ_1p2V_3p3V_m40C", "typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_85C"]', "{slew = 0.1}", "not a corner of the set"),
        ('["typ_1p2V_3p3V_m40C", "typ_1p2V_3p3V_125C", "nokit_1p2V_3p3V_25C"]', "{slew = 0.1}", "not a corner of the set"),
        (TRIAD, "{slew = 0.1, load = 1.0}", "disable reference point needs exactly"),
        (TRIAD, "{slew = 0.0}", "not positive"),
    ],
)
def test_bad_views_fail(tmp_path, triad, disable, message):
    path = tmp_path / "set.toml"
    path.write_text(VIEWS_SET.replace("TRIAD", triad).replace("DISABLE", disable))
    with pytest.raises(CornerError, match=message):
        corners.load(path)


def test_views_without_a_reference_point_or_the_typical_corner_fail(tmp_path):
    path = tmp_path / "set.toml"
    text = VIEWS_SET.replace("TRIAD", TRIAD).replace("DISABLE", "{slew = 0.1}")
    path.write_text(text.replace("input = {slew = 0.24, load = 0.048}\n", ""))
    with pytest.raises(CornerError, match="has no input point"):
        corners.load(path)
    path.write_text(text.replace('typical = "typ_1p2V_3p3V_25C"', 'typical = "typ_1p2V_3p3V_85C"'))
    with pytest.raises(CornerError, match="not in the triad set"):
        corners.load(path)


def test_a_view_fault_needs_its_keys_and_a_views_section(tmp_path):
    path = tmp_path / "set.toml"
    text = VIEWS_SET.replace("TRIAD", TRIAD).replace("DISABLE", "{slew = 0.1}")
    path.write_text(text + '[[view_fault]]\nname = "slot"\npatch = "tests/faults/x.patch"\nsays = "holds"\n')
    assert corners.load(path).views.faults[0].says == "holds"
    path.write_text(text + '[[view_fault]]\nname = "slot"\npatch = "tests/faults/x.patch"\n')
    with pytest.raises(CornerError, match="a view fault needs exactly"):
        corners.load(path)
    path.write_text(text[: text.index("[views]")] + '[[view_fault]]\nname = "slot"\npatch = "x"\nsays = "holds"\n')
    with pytest.raises(CornerError, match="needs a \\[views\\] section"):
        corners.load(path)
