import pytest

from ilpadcorner.studies.bench import BenchError, compare, figures, kind_of, same_rule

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
