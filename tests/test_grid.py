import pytest

from ilpadcorner import grids
from ilpadcorner.studies.grid import INTERPOLATION_SHARE, additions, midpoints, misses, study_points
from ilpadcorner.grids import GridError


def test_midpoints_of_every_interval():
    assert midpoints([0.6, 1.2, 2.4]) == [0.9, 1.8]
    points = study_points([0.1, 0.3], [1.0, 2.0, 4.0])
    assert (0.2, 1.0) in points and (0.2, 4.0) in points and (0.1, 1.5) in points and (0.3, 3.0) in points
    assert len(points) == 3 + 2 * 2


def test_error_just_past_the_share_is_a_miss():
    # 2000 ps allows 100 ps, so the share is 80 ps
    found, worst = misses([(0.9, 1.0, 2080.1, 2000.0), (1.8, 1.0, 2079.9, 2000.0)])
    assert [row[:2] for row in found] == [(0.9, 1.0)]
    assert worst == pytest.approx(0.801)
    # below 40 ps the floor of 2 ps rules: 1.6 ps is the share
    found, _ = misses([(0.9, 1.0, 21.61, 20.0), (1.8, 1.0, 21.59, 20.0)])
    assert [row[:2] for row in found] == [(0.9, 1.0)]
    assert INTERPOLATION_SHARE == 0.8


def test_worst_is_the_largest_in_either_order():
    rows = [(0.9, 1.0, 2050.0, 2000.0), (1.8, 1.0, 1930.0, 2000.0)]
    assert misses(rows)[1] == pytest.approx(0.7)
    assert misses(list(reversed(rows)))[1] == pytest.approx(0.7)


def test_a_miss_adds_the_midpoint_of_its_own_interval_only():
    slews, loads = [0.6, 1.2, 2.4], [1.0, 2.0]
    assert additions([(0.9, 1.0, 1.5), (0.9, 2.0, 1.2)], slews, loads) == ([0.9], [])
    assert additions([(1.2, 1.5, 1.1)], slews, loads) == ([], [1.5])


def test_added_points_join_the_kits_grid(header, tmp_path):
    (tmp_path / "sg13g2_IOPadOut4mA.toml").write_text("[output]\nslews = [0.05]\nloads = [1.5]\n")
    slews, loads = grids.grid(header, "sg13g2_IOPadOut4mA", "output", tmp_path)
    assert slews == [0.02, 0.05, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    assert loads == [1, 1.5, 2, 3, 4, 7, 10]
    assert grids.templates(header, "sg13g2_IOPadOut4mA", "output", tmp_path) == (
        "delay_template_8x7",
        "power_template_8x7",
    )
    assert grids.templates(header, "sg13g2_IOPadOut16mA", "output", tmp_path) == (
        "delay_template_7x6_16",
        "power_template_7x6_16",
    )


def test_added_point_outside_the_kits_grid_fails(header, tmp_path):
    (tmp_path / "sg13g2_IOPadOut4mA.toml").write_text("[output]\nslews = [3.0]\nloads = []\n")
    with pytest.raises(GridError, match="outside the grid's ends"):
        grids.grid(header, "sg13g2_IOPadOut4mA", "output", tmp_path)


def test_garbled_or_unknown_grid_file_fails(tmp_path):
    (tmp_path / "a.toml").write_text("[output\n")
    with pytest.raises(GridError, match="does not parse"):
        grids.added("a", tmp_path)
    (tmp_path / "b.toml").write_text("[outputs]\nslews = []\n")
    with pytest.raises(GridError, match="not an arc class"):
        grids.added("b", tmp_path)


def test_points_added_before_stay(tmp_path):
    from ilpadcorner.studies.grid import write

    (tmp_path / "pad.toml").write_text("[input]\nslews = [0.9]\nloads = []\n")
    write("pad", {"input": (([1.8], []), {"typ": 0.95}, 10)}, 1, "test", tmp_path)
    assert grids.added("pad", tmp_path)["input"] == {"slews": [0.9, 1.8], "loads": []}


def test_a_point_one_pad_side_arc_needs_joins_them_all(tmp_path):
    from ilpadcorner.studies.grid import write

    result = {
        "output": (([], []), {"typ": 0.1}, 10),
        "enable": (([1.8], []), {"typ": 0.95}, 10),
        "disable": (([], []), {"typ": 0.1}, 10),
        "input": (([0.9], []), {"typ": 0.95}, 10),
    }
    write("pad", result, 1, "test", tmp_path)
    added = grids.added("pad", tmp_path)
    assert [added[arc]["slews"] for arc in ("output", "enable", "disable")] == [[1.8], [1.8], [1.8]]
    assert added["input"]["slews"] == [0.9]


def test_corners_add_their_points_together_and_keep_their_own_worst():
    from ilpadcorner.studies.grid import merge

    fast = {"output": (([0.05], []), 0.95, 10), "input": (([], []), 0.2, 10)}
    slow = {"output": (([1.8], [1.5]), 1.4, 10), "input": (([], []), 0.3, 10)}
    for results in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        merged = merge(results)
        assert merged["output"] == (([0.05, 1.8], [1.5]), {"fast": 0.95, "slow": 1.4}, 20)
        assert merged["input"] == (([], []), {"fast": 0.2, "slow": 0.3}, 20)


def test_the_grid_file_names_the_pass_and_each_corners_worst(tmp_path):
    from ilpadcorner.studies.grid import write

    write("pad", {"input": (([], []), {"fast": 0.2, "slow": 0.31}, 20)}, 2, "test", tmp_path)
    text = (tmp_path / "pad.toml").read_text()
    assert "Pass 2 of the run" in text
    assert "the worst 0.20 at fast, 0.31 at slow of the bound" in text


def test_extreme_corners_in_either_order():
    from ilpadcorner.studies.grid import pick_extremes

    for means in ({"fast": 1.0, "typ": 2.0, "slow": 3.5}, {"slow": 3.5, "typ": 2.0, "fast": 1.0}):
        fastest, slowest, _ = pick_extremes({"output": means})["output"]
        assert (fastest, slowest) == ("fast", "slow")


def test_extremes_of_a_missing_library_fail(tmp_path):
    from ilpadcorner.checks.kit import CheckError
    from ilpadcorner.studies.grid import extremes

    with pytest.raises(CheckError, match="is missing"):
        extremes({"typ": tmp_path / "none.lib"})


def test_the_slow_sample_is_slower_than_the_typical_one_in_every_arc_class():
    from conftest import ROOT
    from ilpadcorner.studies.grid import extremes

    libraries = {corner: ROOT / "liberty" / corner / f"ilpadcorner_{corner}.lib" for corner in ("typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C")}
    found = extremes(libraries)
    assert sorted(found) == ["disable", "enable", "input", "output"]
    for fastest, slowest, _ in found.values():
        assert (fastest, slowest) == ("typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C")


def test_arcs_that_a_study_did_not_reach_keep_their_points(tmp_path):
    from ilpadcorner.studies.grid import write

    (tmp_path / "pad.toml").write_text("[output]\nslews = [0.4]\nloads = []\n[input]\nslews = [0.9]\nloads = []\n")
    write("pad", {"input": (([0.9, 2.95], []), {"slow": 0.76}, 20)}, 2, "test", tmp_path, studied="inpad")
    added = grids.added("pad", tmp_path)
    assert added["output"] == {"slews": [0.4], "loads": []}
    assert added["input"] == {"slews": [0.9, 2.95], "loads": []}
    text = (tmp_path / "pad.toml").read_text()
    assert "The study ran on inpad, whose receiver this pad shares" in text
    assert "points of an earlier study, not studied in this one" in text


def test_points_at_each_fraction_of_every_interval_the_last_included():
    from ilpadcorner.studies.grid import inner

    assert inner([2.4, 2.95, 3.5], (0.25, 0.5, 0.75)) == [2.5375, 2.675, 2.8125, 3.0875, 3.225, 3.3625]
    points = study_points([0.1, 0.3], [1.0, 2.0], (0.25, 0.75), extra=((0.2, 1.5), (0.15, 1.0)))
    assert (0.15, 1.0) in points and (0.25, 2.0) in points and (0.1, 1.25) in points and (0.2, 1.5) in points
    # the extra point that the fractions already hold is not repeated
    assert len(points) == 2 * 2 + 2 * 2 + 1
    with pytest.raises(ValueError, match="between 0 and 1"):
        inner([0.1, 0.3], (1.0,))


def test_a_miss_off_the_grid_in_both_axes_adds_both_midpoints():
    slews, loads = [2.4, 2.95, 3.5], [0.024, 0.048, 0.096]
    # the draw's miss at 3.053 ns and 0.07 pF lies in the last slew interval
    assert additions([(3.053, 0.07, 1.01)], slews, loads) == ([3.225], [0.072])
    # a quarter point of the last interval, at a grid load
    assert additions([(3.0875, 0.048, 0.95)], slews, loads) == ([3.225], [])
    assert additions([], slews, loads) == ([], [])


def test_an_energy_just_past_the_share_of_the_power_bound_is_a_miss():
    from ilpadcorner.checks.power import BOUND_PJ
    from ilpadcorner.studies.grid import energy_allowed

    share = INTERPOLATION_SHARE * BOUND_PJ
    rows = [(1.88, 10.0, 50.0 + share + 0.001, 50.0), (1.88, 14.0, 50.0 - share + 0.001, 50.0)]
    found, worst = misses(rows, allowed=energy_allowed)
    assert [row[:2] for row in found] == [(1.88, 10.0)]
    assert worst == pytest.approx((share + 0.001) / BOUND_PJ)
    # the same errors in the other order give the same worst
    assert misses(list(reversed(rows)), allowed=energy_allowed)[1] == pytest.approx(worst)


# the input arcs' reach past the kit's grid
@pytest.fixture(scope="module")
def input_header(kit):
    from conftest import HEADER_CORNER
    from ilpadcorner.kit import read_header

    return read_header(kit.liberty(HEADER_CORNER), ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"])


def reach_file(folder, text):
    (folder / "reach.toml").write_text(text)
    return folder


def test_the_reach_extends_the_input_grid_and_keeps_every_kit_point(input_header, tmp_path):
    reach_file(tmp_path, "[input]\nfirst_load = 0.001\nlast_slew = 19.0\n")
    (tmp_path / "sg13g2_IOPadIn.toml").write_text("[input]\nslews = [7.0]\nloads = [0.006]\n")
    kit_slews, kit_loads, _ = input_header.grid("sg13g2_IOPadIn", "p2c", "pad", "combinational")
    slews, loads = grids.grid(input_header, "sg13g2_IOPadIn", "input", tmp_path)
    assert slews == sorted(kit_slews + [7.0, 19.0]) and loads == sorted(kit_loads + [0.001, 0.006])
    assert grids.ends(input_header, "sg13g2_IOPadIn", "input", tmp_path) == ((kit_slews[0], 19.0), (0.001, kit_loads[-1]))
    assert grids.templates(input_header, "sg13g2_IOPadIn", "input", tmp_path)[0] == f"delay_template_{len(slews)}x{len(loads)}"
    # an arc class that the reach does not name keeps the kit's ends
    assert grids.grid(input_header, "sg13g2_IOPadOut4mA", "output", tmp_path)[0] == [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]


@pytest.mark.parametrize("slews, loads", [("[19.5]", "[]"), ("[]", "[0.0009]"), ("[19.0001]", "[]")])
def test_an_added_point_past_the_reach_fails(input_header, tmp_path, slews, loads):
    reach_file(tmp_path, "[input]\nfirst_load = 0.001\nlast_slew = 19.0\n")
    (tmp_path / "sg13g2_IOPadIn.toml").write_text(f"[input]\nslews = {slews}\nloads = {loads}\n")
    with pytest.raises(GridError, match="outside the grid's ends"):
        grids.grid(input_header, "sg13g2_IOPadIn", "input", tmp_path)


@pytest.mark.parametrize(
    "text, words",
    [
        ("[input\nfirst_load = 0.001\n", "does not parse"),
        ("[inputs]\nfirst_load = 0.001\n", "not an arc class"),
        ("[input]\nfirst_slew = 0.01\n", "not an arc class"),
        ("[input]\n", "not an arc class"),
        ("[input]\nfirst_load = -0.001\n", "positive number"),
        ("[input]\nlast_slew = \"19\"\n", "positive number"),
    ],
)
def test_a_garbled_reach_file_fails(tmp_path, text, words):
    with pytest.raises(GridError, match=words):
        grids.reach(reach_file(tmp_path, text))


@pytest.mark.parametrize("text, words", [("first_load = 0.025", "above the kit's first"), ("last_slew = 3.4", "below the kit's last")])
def test_a_reach_inside_the_kits_grid_fails(input_header, tmp_path, text, words):
    reach_file(tmp_path, f"[input]\n{text}\n")
    with pytest.raises(GridError, match=words):
        grids.grid(input_header, "sg13g2_IOPadIn", "input", tmp_path)


def test_the_committed_reach_is_the_input_arcs():
    assert grids.reach() == {"input": {"first_load": 0.001, "last_slew": 19.0}}
