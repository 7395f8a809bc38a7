"""The points study's reading of its points; the direct runs are check-disable's and check-power's."""

import pytest

from ilpadcorner import corners
from ilpadcorner.studies import points


@pytest.fixture(scope="module")
def release():
    return corners.load("corners/release.toml")


def test_a_point_reads_its_pad_corner_arc_slew_and_load(release):
    assert points.parse_point("sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input@3.053:0.07", release) == (
        "sg13g2_IOPadIn", "slow_1p08V_2p25V_125C", "input", 3.053, 0.07,
    )


def test_a_held_out_corner_is_a_corner_of_the_set(release):
    assert points.find_corner(release, "slow_1p08V_2p25V_55C")[1] == 55


@pytest.mark.parametrize(
    "text",
    [
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input@3.053",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input 3.053:0.07",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C@3.053:0.07",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input@x:0.07",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input@3.053:0",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/output@3.053:0.07",
        "sg13g2_IOPadNone/slow_1p08V_2p25V_125C/input@3.053:0.07",
        "sg13g2_IOPadIn/nokit_1p08V_2p25V_125C/input@3.053:0.07",
        "sg13g2_IOPadIn/slow_1p08V_2p25V_100C/input@3.053:0.07",
    ],
)
def test_a_garbled_or_unknown_point_fails(release, text):
    with pytest.raises(points.StudyError):
        points.parse_point(text, release)


def test_points_of_one_arc_run_together_in_the_order_given():
    given = [
        ("p", "c", "input", 2.0, 0.1),
        ("p", "d", "input", 1.0, 0.2),
        ("p", "c", "input", 1.0, 0.3),
    ]
    assert points.grouped(given) == {("p", "c", "input"): [(2.0, 0.1), (1.0, 0.3)], ("p", "d", "input"): [(1.0, 0.2)]}


def test_no_point_fails(capsys):
    assert points.main(["corners/release.toml"]) == 1
    assert capsys.readouterr().out.startswith("FAIL no --point")


def test_a_build_without_its_netlist_or_library_fails(capsys, tmp_path):
    point = "sg13g2_IOPadIn/slow_1p08V_2p25V_125C/input@3.053:0.07"
    assert points.main(["corners/release.toml", "--build", str(tmp_path), "--point", point]) == 1
    assert capsys.readouterr().out.startswith("FAIL ")
