import json

import pytest

from ilpadcorner.studies.bench import BenchError, compare, figures, grown, kind_of, profile, profile_lines, same_rule, shares

LIBRARY = """library (x) {{
  cell (c) {{
    leakage_power () {{ when : "a"; related_pg_pin : vdd; value : {leak}; }}
    pin (a) {{ direction : input; rise_capacitance : 0.04; fall_capacitance : 0.041; }}
    pin (y) {{
      direction : output;
      timing () {{
        related_pin : "a";
        cell_rise (t) {{ index_1 ("0.1, 1"); index_2 ("1, 2"); values ("{rise}, 1.2", "1.3, 1.4"); }}
        rise_transition (t) {{ index_1 ("0.1, 1"); index_2 ("1, 2"); values ("0.5, 0.6", "0.7, {slew}"); }}
      }}
      timing () {{
        related_pin : "a";
        timing_type : three_state_disable;
        cell_fall (s) {{ index_1 ("0.1, 1"); values ("{disable}, 2.2"); }}
      }}
      internal_power () {{
        related_pin : "a";
        related_pg_pin : vdd;
        rise_power (t) {{ index_1 ("0.1, 1"); index_2 ("1, 2"); values ("3, 3", "3, 3"); }}
      }}
    }}
  }}
}}
"""


def library(tmp_path, name, rise=1.0, slew=0.8, leak=100.0, disable=2.0):
    path = tmp_path / f"{name}.lib"
    path.write_text(LIBRARY.format(rise=rise, slew=slew, leak=leak, disable=disable))
    return figures(path)


def test_largest_difference_of_each_kind_in_either_order(tmp_path):
    before = library(tmp_path, "before")
    after = library(tmp_path, "after", rise=1.002, slew=0.8004, leak=100.5, disable=3.0)
    worst = compare(before, after)
    assert worst["delay"][0] == pytest.approx(0.002)
    assert worst["transition"][0] == pytest.approx(0.0005)
    assert worst["leakage"][0] == pytest.approx(0.005)
    assert worst["capacitance"][0] == 0.0 and worst["internal_power"][0] == 0.0
    # the disable arc changed its definition and is left out
    assert "changed" not in worst
    other = library(tmp_path, "other", rise=1.001, slew=0.8)
    both = {**before, ("c", "combinational", "a>y", "cell_rise", (1, 1)): 1.4}
    assert compare(other, before)["delay"][0] == pytest.approx(0.001 / 1.001)
    assert compare(before, other)["delay"][0] == pytest.approx(0.001)
    assert compare(both, both)["delay"][0] == 0.0


def test_missing_or_garbled_library_fails(tmp_path):
    before = library(tmp_path, "before")
    fewer = dict(before)
    fewer.pop(next(key for key in fewer if key[1] == "leakage"))
    with pytest.raises(BenchError, match="differ in what they hold"):
        compare(before, fewer)
    with pytest.raises(BenchError, match="is missing"):
        figures(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (c) {")
    with pytest.raises(BenchError, match="does not parse"):
        figures(garbled)


def test_energy_is_compared_with_the_largest_entry_of_its_table(tmp_path):
    before = library(tmp_path, "before")
    after = dict(before)
    key = next(key for key in after if key[1] == "internal_power")
    after[key] = before[key] + 0.03
    # 0.03 against the table's largest entry of 3
    assert compare(before, after)["internal_power"][0] == pytest.approx(0.01)


def test_figures_taken_on_disable_edges_are_left_out():
    assert kind_of(("c", "capacitance", "c2p_en", "fall_capacitance")) == "changed"
    assert kind_of(("c", "capacitance", "c2p_en", "rise_capacitance")) == "capacitance"
    assert kind_of(("c", "three_state_disable", "c2p_en>pad", "cell_rise", (0,))) == "changed"


def test_core_group_figures_are_told_apart():
    assert same_rule(("In", "combinational", "pad>p2c", "cell_rise", (0, 0)))
    assert same_rule(("In", "internal_power", "pad>p2c/vdd", "rise_power", (0, 0)))
    assert same_rule(("Tri", "capacitance", "pad", "rise_capacitance"))
    assert not same_rule(("Out", "combinational", "c2p>pad", "cell_rise", (0, 0)))
    assert not same_rule(("Out", "internal_power", "c2p>pad/vdd", "rise_power", (0, 0)))
    assert not same_rule(("Out", "capacitance", "c2p", "rise_capacitance"))


def release_build(tmp_path, rows):
    record = {
        "supply": "typ_1p2V_3p3V",
        "instances": [{"id": "p0", "pad": "sg13g2_IOPadIn"}, {"id": "p1", "pad": "sg13g2_IOPadOut4mA"}],
        "points": [
            {"id": "t0_p0_leak0", "temp": 25.0, "group": "leakage"},
            {"id": "t0_p0_l0_s0_core", "temp": 25.0, "group": "core"},
            {"id": "t1_p1_l0_s0_pad", "temp": 125.0, "group": "pad"},
        ],
    }
    (tmp_path / "sessions").mkdir()
    (tmp_path / "sessions" / "typ_1p2V_3p3V.json").write_text(json.dumps(record))
    (tmp_path / "runs" / "typ_1p2V_3p3V").mkdir(parents=True)
    (tmp_path / "runs" / "typ_1p2V_3p3V" / "points.tsv").write_text(rows)
    return tmp_path


HEADING = "point\tstart_s\tend_s\n"


def test_profile_sums_each_point_by_part_temperature_and_pad(tmp_path):
    build = release_build(tmp_path, HEADING + "t0_p0_leak0\t0\t1\nt0_p0_l0_s0_core\t1\t3.5\nt1_p1_l0_s0_pad\t3.5\t10\n")
    rows = profile(build)
    assert shares(rows, 2) == {"leakage": 1.0, "core": 2.5, "pad": 6.5}
    assert shares(rows, 1) == {25.0: 3.5, 125.0: 6.5}
    assert shares(rows, 3) == {"sg13g2_IOPadIn": 3.5, "sg13g2_IOPadOut4mA": 6.5}
    text = "\n".join(profile_lines(rows))
    # the largest part comes first, with its share of the whole
    assert text.index("pad edges") < text.index("input edges") < text.index("operating points")
    assert "65.0" in text


@pytest.mark.parametrize(
    "rows, message",
    [
        (HEADING + "t0_p0_leak0\t0\t1\nt0_p0_l0_s0_core\t1\t3.5\n", "lacks 1 points"),
        (HEADING + "t0_p0_leak0\t0\t1\nt0_p0_l0_s0_core\t1\nt1_p1_l0_s0_pad\t3.5\t10\n", "unparsed line"),
        ("t0_p0_leak0\t0\t1\n", "has no heading"),
    ],
)
def test_profile_of_a_short_or_garbled_run_fails(tmp_path, rows, message):
    with pytest.raises(BenchError, match=message):
        profile(release_build(tmp_path, rows))


def test_profile_without_point_times_fails(tmp_path):
    build = release_build(tmp_path, HEADING)
    (build / "runs" / "typ_1p2V_3p3V" / "points.tsv").unlink()
    with pytest.raises(BenchError, match="is missing"):
        profile(build)


def test_a_grown_grid_gains_the_midpoint_of_its_first_slew_interval():
    assert grown(([0.1, 0.3, 1.0], [1.0, 2.0])) == ([0.1, 0.2, 0.3, 1.0], [1.0, 2.0])
