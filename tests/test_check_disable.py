import numpy as np
import pytest

from conftest import ROOT
from ilpadcorner import corners
from ilpadcorner.studies import channel
from ilpadcorner.checks import disable as check_disable
from ilpadcorner.checks.disable import CheckError, allowed_ps, arc_tables, draw, judge, rows
from ilpadcorner.tables import Table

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


def test_one_point_is_drawn_in_every_slew_interval_with_a_fixed_seed():
    grid = ([0.02, 0.1, 0.17, 2.5], [1.0, 3.0, 10.0])
    first = draw(grid, np.random.default_rng(check_disable.SEED))
    again = draw(grid, np.random.default_rng(check_disable.SEED))
    assert first == again
    assert len(first) == 3
    for (slew, load), low, high in zip(first, grid[0], grid[0][1:]):
        assert low < slew < high and 1.0 < load < 10.0
        assert load not in grid[1]


def test_every_drawn_point_needs_its_table_and_its_run():
    slews = [0.02, 0.1, 2.5]
    delay = Table(slews, None, [1.0, 1.1, 1.5])
    tables = {(PAD, "disable"): {"cell_rise": delay, "cell_fall": delay}}
    points = {(PAD, "disable"): [(0.05, 2.0)]}
    figures = {(PAD, "disable", 0, "cell_rise"): 1050.0, (PAD, "disable", 0, "cell_fall"): 1040.0}
    found = rows(points, tables, figures, "typ")
    # the transition tables of a disable arc repeat the enable arc's and are not simulated
    assert [row[0].split("/")[3].split()[0] for row in found] == ["cell_rise", "cell_fall"]
    del figures[(PAD, "disable", 0, "cell_fall")]
    with pytest.raises(CheckError, match="cell_fall at 0.05 ns, 2 pF: the direct run gave no figure"):
        rows(points, tables, figures, "typ")
    with pytest.raises(CheckError, match="the library has no such table"):
        rows(points, {(PAD, "disable"): {"cell_rise": delay}}, figures, "typ")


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


@pytest.fixture(scope="module")
def direct(tmp_path_factory, netlist_text):
    """Direct disable runs at two slews, each at the smallest and the largest load."""
    folder = tmp_path_factory.mktemp("direct")
    (folder / "netlist").mkdir()
    (folder / "netlist" / "sg13g2_io_ilpadcorner.spi").write_text(netlist_text)
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    points = {(PAD, "disable"): [(0.3, 1.0), (0.3, 10.0), (2.0, 1.0), (2.0, 10.0)]}
    normal = check_disable.direct_runs(corner_set, corner_set.supplies[0], 25.0, points, folder)
    finer = check_disable.direct_runs(
        corner_set,
        corner_set.supplies[0],
        25.0,
        {(PAD, "disable"): points[(PAD, "disable")][:1]},
        folder,
        steps_per_transition=10 * check_disable.decks.STEPS_PER_TRANSITION["disable"],
    )
    return normal, finer


def test_held_pad_gives_the_same_delay_at_the_smallest_and_largest_load(direct):
    normal, _ = direct
    for edge in ("rise", "fall"):
        for first, last in ((0, 1), (2, 3)):
            small = normal[(PAD, "disable", first, f"cell_{edge}")]
            large = normal[(PAD, "disable", last, f"cell_{edge}")]
            assert large == pytest.approx(small, rel=1e-4)


def test_direct_run_agrees_with_a_ten_times_finer_step(direct):
    normal, finer = direct
    for kind in ("cell_rise", "cell_fall"):
        assert normal[(PAD, "disable", 0, kind)] == pytest.approx(finer[(PAD, "disable", 0, kind)], rel=0.005)
    # 1 to Z and 0 to Z differ by far more than that, so a swapped edge would show
    rise, fall = normal[(PAD, "disable", 0, "cell_rise")], normal[(PAD, "disable", 0, "cell_fall")]
    assert abs(rise - fall) / fall > 0.1


def test_channel_current_under_a_pull_is_a_second_simulation_of_the_delay(direct):
    """The held-source delay against the driver's channel current under a 1 kOhm pull, at 10 pF."""
    normal, _ = direct
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    second = channel.run(PAD, corner_set.supplies[0], 25.0, 0.3, 10.0, corner_set)
    held = {kind: normal[(PAD, "disable", 1, kind)] for kind in ("cell_rise", "cell_fall")}
    for kind, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        assert second[kind] == pytest.approx(held[kind], rel=0.25)
        # each edge lies nearer its own held value than the other edge's, so a swap would show
        assert abs(second[kind] - held[kind]) < abs(second[kind] - held[other])
