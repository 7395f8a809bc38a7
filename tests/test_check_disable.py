import numpy as np
import pytest

from conftest import ROOT
from ilpadcorner import check_disable, corners
from ilpadcorner.check_disable import CheckError, allowed_ps, arc_tables, draw, judge

PAD = "sg13g2_IOPadTriOut16mA"


def test_bound_is_five_percent_or_two_picoseconds():
    assert allowed_ps(1000.0) == pytest.approx(50.0)
    assert allowed_ps(-1000.0) == pytest.approx(50.0)
    assert allowed_ps(30.0) == pytest.approx(2.0)


def test_error_just_past_the_bound_fails_and_just_within_passes():
    failures, _ = judge([("a", 1050.1, 1000.0)])
    assert len(failures) == 1 and "+50.1 ps where 50.0 ps is allowed" in failures[0]
    assert judge([("a", 1049.9, 1000.0)])[0] == []
    assert len(judge([("b", 32.1, 30.0)])[0]) == 1
    assert judge([("b", 31.9, 30.0)])[0] == []


def test_worst_is_found_in_either_order():
    small, large = ("small", 1010.0, 1000.0), ("large", 960.0, 1000.0)
    assert judge([small, large])[1][0] == "large"
    assert judge([large, small])[1][0] == "large"


def test_missing_or_garbled_values_fail():
    with pytest.raises(CheckError, match="no table entry"):
        judge([])
    with pytest.raises(CheckError, match="missing or not a number"):
        judge([("a", float("nan"), 1000.0)])
    with pytest.raises(CheckError, match="missing or not a number"):
        judge([("a", 1000.0, None)])


def test_points_are_drawn_inside_the_grid_with_a_fixed_seed():
    grid = ([0.02, 0.1, 2.5], [1.0, 3.0, 10.0])
    first = draw(grid, 5, np.random.default_rng(check_disable.SEED))
    again = draw(grid, 5, np.random.default_rng(check_disable.SEED))
    assert first == again
    for slew, load in first:
        assert 0.02 < slew < 2.5 and 1.0 < load < 10.0
        assert slew not in grid[0] and load not in grid[1]


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        arc_tables(tmp_path / "absent.lib", PAD, "disable")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  cell (sg13g2_IOPadTriOut16mA) {\n    pin (pad) {\n")
    with pytest.raises(CheckError, match="does not parse"):
        arc_tables(path, PAD, "disable")


def test_library_without_the_disable_arc_fails():
    sample = ROOT / "liberty" / "typ_1p2V_3p3V_25C" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"
    with pytest.raises(CheckError, match="no three_state_disable arc"):
        arc_tables(sample, "sg13g2_IOPadOut4mA", "disable")


def test_direct_run_agrees_with_a_ten_times_finer_step(tmp_path, netlist_text):
    """The check's direct runs at one point, again with a step limit ten times finer."""
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "sg13g2_io_ilpadcorner.spi").write_text(netlist_text)
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    supply = corner_set.supplies[0]
    points = {(PAD, "disable"): [(0.3, 2.5)]}
    normal = check_disable.direct_runs(corner_set, supply, 25.0, points, tmp_path)
    finer = check_disable.direct_runs(
        corner_set, supply, 25.0, points, tmp_path, steps_per_transition=10 * check_disable.decks.STEPS_PER_TRANSITION
    )
    for kind in check_disable.TABLES:
        assert normal[(PAD, "disable", 0, kind)] == pytest.approx(finer[(PAD, "disable", 0, kind)], rel=0.005)
    # 1 to Z and 0 to Z differ by far more than that, so a swapped edge would show
    rise, fall = normal[(PAD, "disable", 0, "cell_rise")], normal[(PAD, "disable", 0, "cell_fall")]
    assert abs(rise - fall) / fall > 0.1
