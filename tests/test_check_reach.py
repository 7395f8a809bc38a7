import numpy as np
import pytest

from conftest import CASES, ROOT
from ilpadcorner.checks import reach
from ilpadcorner.checks.reach import CheckError, compare, corner_line, draw, library_tables, reached
from ilpadcorner.tables import Table

PAD = "sg13g2_IOPadIn"
OTHER = "sg13g2_IOPadInOut30mA"
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT = ([0.12, 1.2, 3.5], [0.024, 0.1, 0.24])
# two slew intervals above the kit's last slew and two load intervals below its first load
WRITTEN = ([0.12, 1.2, 3.5, 8.0, 19.0], [0.001, 0.006, 0.024, 0.1, 0.24])
REACH_ENDS = ((0.12, 19.0), (0.001, 0.24))
CASE = CASES / "reach"


def flat(value_ns, slews=(0.12, 19.0), loads=(0.001, 0.24)):
    return Table(list(slews), list(loads), [[value_ns, value_ns], [value_ns, value_ns]])


def one_point(pad, value_ns, simulated_ps):
    """A pad's single point with every table at value_ns and every run at simulated_ps."""
    points = {(pad, "input"): [(5.0, 0.01)]}
    tables = {(pad, "input"): {kind: flat(value_ns) for kind in KINDS}}
    figures = {(pad, "input", 0, kind): simulated_ps for kind in KINDS}
    return points, tables, figures


# drawn points

def test_one_point_lies_strictly_inside_every_added_interval_and_none_elsewhere():
    points = draw(WRITTEN, KIT, np.random.default_rng(reach.SEED))
    assert points == draw(WRITTEN, KIT, np.random.default_rng(reach.SEED))
    assert len(points) == 4
    slew_points, load_points = points[:2], points[2:]
    for low, high in ((3.5, 8.0), (8.0, 19.0)):
        assert sum(low < slew < high for slew, _ in slew_points) == 1
    for low, high in ((0.001, 0.006), (0.006, 0.024)):
        assert sum(low < load < high for _, load in load_points) == 1
    for slew, load in slew_points:
        assert 0.001 < load < 0.24
    for slew, load in load_points:
        assert 0.12 < slew < 19.0
    assert not any(slew <= 3.5 for slew, _ in slew_points)
    assert not any(load >= 0.024 for _, load in load_points)


def test_a_grid_that_reaches_no_further_than_the_kit_fails():
    with pytest.raises(CheckError, match="no further than the kit's"):
        draw(KIT, KIT, np.random.default_rng(reach.SEED))


def test_an_interval_too_narrow_for_a_drawn_point_fails():
    narrow = ([0.12, 1.2, 3.5, 3.5001], KIT[1])
    with pytest.raises(CheckError, match="too narrow"):
        draw(narrow, KIT, np.random.default_rng(reach.SEED))


# the bound

@pytest.mark.parametrize(
    "value_ns, simulated_ps, misses",
    [
        (1.0501, 1000.0, 4),
        (1.0499, 1000.0, 0),
        (0.9499, 1000.0, 4),
        (0.0321, 30.0, 4),
        (0.0319, 30.0, 0),
        (0.0279, 30.0, 4),
    ],
)
def test_a_figure_just_past_the_bound_fails_and_just_within_passes(value_ns, simulated_ps, misses):
    failures, _ = compare(*one_point(PAD, value_ns, simulated_ps), "typ")
    assert len(failures) == misses


def test_the_worst_is_picked_in_either_order():
    small = one_point(PAD, 1.01, 1000.0)
    large = one_point(OTHER, 0.96, 1000.0)
    for first, second in ((small, large), (large, small)):
        points, tables, figures = ({**a, **b} for a, b in zip(first, second))
        _, worst = compare(points, tables, figures, "typ")
        assert worst[0].startswith(OTHER) and worst[3] == pytest.approx(0.8)
        assert "worst 80 % of the bound" in corner_line("typ", worst)


def test_a_figure_that_is_not_a_number_or_missing_fails():
    with pytest.raises(CheckError, match="not a number"):
        compare(*one_point(PAD, 1.0, float("nan")), "typ")
    points, tables, figures = one_point(PAD, 1.0, 1000.0)
    del figures[(PAD, "input", 0, "cell_fall")]
    with pytest.raises(CheckError, match="gave no figure"):
        compare(points, tables, figures, "typ")


# the written library

def test_the_tables_of_a_library_that_reaches_the_ends_are_read():
    tables = library_tables(CASE / "input.lib", {PAD: REACH_ENDS})
    assert set(tables[(PAD, "input")]) == set(KINDS)
    assert tables[(PAD, "input")]["cell_fall"].lookup(19.0, 0.001) == pytest.approx(10.1)


@pytest.mark.parametrize(
    "slews, loads",
    [((0.12, 18.99), (0.001, 0.24)), ((0.12, 19.0), (0.00101, 0.24))],
)
def test_an_index_just_short_of_the_reach_fails(slews, loads):
    with pytest.raises(CheckError, match="short of the reach's 19 ns and 0.001 pF"):
        reached({"cell_rise": flat(1.0, slews, loads)}, REACH_ENDS, PAD)
    reached({"cell_rise": flat(1.0)}, REACH_ENDS, PAD)


@pytest.mark.parametrize(
    "case, message",
    [
        ("absent.lib", "is missing"),
        ("short_row.lib", "cell_rise on its input arc is not a table"),
        ("no_cell_fall.lib", "has no cell_fall on its input arc"),
        ("short_reach.lib", "short of the reach's"),
    ],
)
def test_a_missing_or_garbled_library_fails(case, message):
    with pytest.raises(CheckError, match=message):
        library_tables(CASE / case, {PAD: REACH_ENDS})


def test_a_build_without_libraries_fails_every_corner(tmp_path, capsys):
    assert reach.main([str(ROOT / "corners" / "lowio.toml"), "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.count("is missing") == 5
    assert out.splitlines()[-1].startswith("FAIL input arcs past the kit's grid: 5 of 5 corners")
