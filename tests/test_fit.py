import json

import numpy as np
import pytest

from conftest import ROOT
from ilpadcorner.kit import read_library
from ilpadcorner.tables import Table
from ilpadcorner.views import fit
from ilpadcorner.views.fit import (
    Fit,
    FitError,
    fit_line,
    fit_pad,
    fit_table,
    off_miss,
    prop_ramp,
    ramp_miss,
    ramp_pad,
    relative_weights,
    signed_worst,
)


# the reference's worked example runs before any fit is trusted, so it comes first


def test_the_worked_delay_calculator_example_gives_eight():
    # noty, a to g, rising: 0.2 (8 + (6 + 6)) + 4 = 8
    assert prop_ramp(0.2, 8.0, 6.0 + 6.0, 4.0) == pytest.approx(8.0, abs=1e-12)
    assert fit.worked_example() == pytest.approx(8.0, abs=1e-12)


def test_a_model_that_drops_out_cap_misses_the_worked_example(monkeypatch):
    monkeypatch.setattr(fit, "prop_ramp", lambda resistance, out_cap, load, fixed: resistance * load + fixed)
    with pytest.raises(FitError, match="gives 6.4, where the reference gives 8"):
        fit.worked_example()


def test_the_fit_gives_the_worked_example_back():
    # noty driving one, two and three fanouts of InCap 6, with OutCap 8
    loads = [6.0, 12.0, 18.0]
    row = [float(prop_ramp(0.2, 8.0, load, 4.0)) for load in loads]
    table = Table([0.1, 1.0], loads, [row, [value + 1.0 for value in row]])
    resistance, intercept = fit_table(table, 0.1)
    result = Fit("noty", "output", "rise", "delay", 0.1, resistance, intercept, 8.0, table)
    assert result.resistance == pytest.approx(0.2)
    assert result.fixed == pytest.approx(4.0)
    assert float(result(12.0)) == pytest.approx(8.0)
    # model less table: nothing on the fitted row, and the slower row 1 below
    assert np.allclose(result.errors(), [[0.0, 0.0, 0.0], [-1.0, -1.0, -1.0]])


# lines


def test_plain_weighted_and_bounded_fits_agree_on_a_straight_line():
    loads, values = [1.0, 3.0, 10.0], [1.5, 2.1, 4.2]
    plain = fit_line(loads, values)
    weighted = fit_line(loads, values, weights=relative_weights(values))
    bounded = fit_line(loads, values, least_slope=0.0)
    for slope, intercept in (plain, weighted, bounded):
        assert slope == pytest.approx(0.3) and intercept == pytest.approx(1.2)


@pytest.mark.parametrize("least_slope", [None, 0.0])
def test_scattered_points_give_the_least_squares_line(least_slope):
    # mean load 2 and mean value 2: slope ((-1)(-1) + 0 + (1)(0)) / 2 = 0.5, intercept 2 - 0.5 * 2
    assert fit_line([1.0, 2.0, 3.0], [1.0, 3.0, 2.0], least_slope=least_slope) == pytest.approx((0.5, 1.0))


@pytest.mark.parametrize("least_slope", [None, 0.0])
def test_noisy_points_come_back_near_their_line(least_slope):
    generator = np.random.default_rng(20261221)
    loads = np.linspace(1.0, 10.0, 40)
    noise = generator.normal(0.0, 0.01, loads.size)
    slope, intercept = fit_line(loads, 0.3 * loads + 0.7 + noise, least_slope=least_slope)
    # the slope's standard error is 0.01 / sqrt(sum((x - mean)^2)), about 0.0006 here
    assert slope == pytest.approx(0.3, abs=0.002)
    assert intercept == pytest.approx(0.7, abs=0.01)


def test_weights_pull_the_line_towards_the_weighted_points():
    loads, values = [1.0, 2.0, 3.0], [1.0, 3.0, 2.0]
    weights = [1.0, 1.0, 10.0]
    matrix = np.column_stack([loads, np.ones(3)]) * np.array(weights)[:, None]
    expected, *_ = np.linalg.lstsq(matrix, np.array(values) * weights, rcond=None)
    assert fit_line(loads, values, weights=weights) == pytest.approx(tuple(expected))
    assert fit_line(loads, values, weights=weights) != pytest.approx(fit_line(loads, values))


def test_a_slope_just_below_zero_is_held_at_zero_and_one_just_above_is_kept():
    loads = [1.0, 2.0, 3.0]
    slope, intercept = fit_line(loads, [1.0 - 1e-6 * load for load in loads], least_slope=0.0)
    assert slope == 0.0 and intercept == pytest.approx(1.0 - 2e-6)
    slope, _ = fit_line(loads, [1.0 + 1e-6 * load for load in loads], least_slope=0.0)
    assert slope == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize(
    "loads, values, weights, message",
    [
        ([1.0, 2.0], [1.0], None, "1 values do not fit 2 loads"),
        ([1.0, 2.0], [1.0, float("nan")], None, "not a number"),
        ([2.0, 2.0], [1.0, 3.0], None, "two different loads"),
        ([1.0, 2.0], [1.0, 3.0], [1.0, 0.0], "weights must be positive"),
        ([1.0, 2.0], [1.0, 3.0], [1.0], "weights must be positive"),
    ],
)
def test_garbled_lines_fail(loads, values, weights, message):
    with pytest.raises(FitError, match=message):
        fit_line(loads, values, weights=weights)


def test_relative_weights_need_values_away_from_zero():
    assert relative_weights([fit.SMALLEST_NS, -2.0]) == pytest.approx([1000.0, 0.5])
    with pytest.raises(FitError, match="within 0.001 ns of zero"):
        relative_weights([0.000999, 2.0])


@pytest.mark.parametrize("values, worst", [([10.0, -30.0], -30.0), ([-30.0, 10.0], -30.0), ([-10.0, 30.0], 30.0), ([30.0, -10.0], 30.0)])
def test_the_worst_keeps_its_sign_in_either_order(values, worst):
    assert signed_worst(values) == worst
    assert signed_worst(np.array([values, values])) == worst


def test_no_value_has_no_worst():
    with pytest.raises(FitError, match="no value"):
        signed_worst([])


# tables


def test_the_reference_slew_must_be_an_index():
    table = Table([0.1, 1.0], [1.0, 10.0], [[1.0, 2.0], [3.0, 4.0]])
    assert fit_table(table, 1.0) == pytest.approx((1.0 / 9.0, 3.0 - 1.0 / 9.0))
    with pytest.raises(FitError, match="reference slew 0.2 ns is not an index"):
        fit_table(table, 0.2)


def test_a_table_over_slew_alone_is_not_fitted():
    with pytest.raises(FitError, match="no load index"):
        fit_table(Table([0.1, 1.0], None, [1.0, 2.0]), 0.1)
    with pytest.raises(FitError, match="only output, enable, input arcs"):
        fit.fit_arc("sg13g2_IOPadTriOut16mA", "disable", {}, 0.1, 0.3)


def test_entries_just_below_the_smallest_get_no_relative_error():
    table = Table([0.1, 1.0], [1.0, 3.0], [[1.0, 2.0], [0.000999, fit.SMALLEST_NS]])
    result = Fit("p", "input", "rise", "delay", 0.1, 0.5, 0.5, 0.0, table)
    shares, skipped = result.relative()
    assert skipped == 1 and len(shares) == 3
    assert shares[-1] == pytest.approx((2.0 - fit.SMALLEST_NS) / fit.SMALLEST_NS)


def test_summary_takes_the_worst_over_the_table_and_on_the_row():
    loads = [1.0, 3.0, 5.0]
    table = Table([0.1, 1.0], loads, [[1.0, 2.0, 3.0], [1.2, 1.8, 4.0]])
    resistance, intercept = fit_table(table, 0.1)
    summary = Fit("p", "output", "fall", "ramp", 0.1, resistance, intercept, 0.5, table).summary(-1.0)
    assert summary["row_worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert summary["worst_pct"] == pytest.approx(-25.0)
    assert summary["worst_ps"] == pytest.approx(-1000.0)
    assert summary["median_pct"] == pytest.approx(np.median([0, 0, 0, 100 * 0.2 / 1.2, 100 * 0.2 / 1.8, 25.0]))
    assert summary["fixed"] == pytest.approx(0.5 - 0.5 * 0.5)
    assert summary["weighted_worst_pct"] == -1.0


# the output capacitance against its second method


def test_a_driver_off_capacitance_just_past_its_bound_misses():
    assert off_miss("p pad", 0.10199, 0.1) is None
    assert off_miss("p pad", 0.09801, 0.1) is None
    assert "+2.01 % where 2 % is allowed" in off_miss("p pad", 0.10201, 0.1)
    assert "-2.01 % where 2 % is allowed" in off_miss("p pad", 0.09799, 0.1)


@pytest.mark.parametrize("measured, written", [(None, 0.1), (0.1, float("nan")), (0.1, 0.0)])
def test_a_missing_driver_off_capacitance_fails(measured, written):
    with pytest.raises(FitError, match="missing or not a positive number"):
        off_miss("p pad", measured, written)


def test_ramps_just_past_their_bound_miss():
    assert ramp_miss(1e-12, 1.0499e-12)[1] is None
    assert ramp_miss(1e-12, 0.9501e-12)[1] is None
    share, miss = ramp_miss(1e-12, 1.0501e-12)
    assert share == pytest.approx(5.01) and "+5.01 % where 5 % is allowed" in miss
    assert "-5.01 %" in ramp_miss(1e-12, 0.9499e-12)[1]
    with pytest.raises(FitError, match="missing"):
        ramp_miss(1e-12, float("nan"))


@pytest.mark.parametrize(
    "pads, chosen",
    [
        (["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"], "sg13g2_IOPadOut30mA"),
        (["sg13g2_IOPadOut30mA", "sg13g2_IOPadOut4mA"], "sg13g2_IOPadOut30mA"),
        (["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut30mA"], "sg13g2_IOPadInOut30mA"),
    ],
)
def test_the_ramps_take_the_strongest_output_pad_in_either_order(pads, chosen):
    assert ramp_pad(pads) == chosen


def test_a_set_without_an_output_pad_has_no_ramps():
    with pytest.raises(FitError, match="no output pad"):
        ramp_pad(["sg13g2_IOPadIn"])


# one pad's entry from a library and a record of output capacitances

LIBRARY = """library (case) {{
  cell ({pad}) {{
    pin (c2p) {{
      direction : input;
      capacitance : 0.04;
    }}
{enable}    pin (pad) {{
      direction : output;
{pad_capacitance}{timing}    }}
  }}
}}
"""
TIMING = """      timing () {{
        related_pin : "{related}";
        timing_type : {timing_type};
{tables}
      }}
"""
# distinct rows, each a straight line over load; the slower row lies 0.5 higher
ROWS = {"cell_rise": (1.0, 0.2), "cell_fall": (0.9, 0.1), "rise_transition": (0.3, 0.5), "fall_transition": (0.2, 0.4)}


def write_library(path, pad="sg13g2_IOPadOut4mA", kinds=tuple(ROWS), pad_capacitance=None, scale=1.0):
    tables = []
    for kind in kinds:
        base, slope = ROWS[kind]
        row = [(base + slope * load) * scale for load in (1.0, 10.0)]
        rows = f'"{row[0]}, {row[1]}", "{row[0] + 0.5 * scale}, {row[1] + 0.5 * scale}"'
        tables.append(f'        {kind} (t) {{ index_1 ("{0.1 * scale}, {1.0 * scale}"); index_2 ("1, 10"); values ({rows}); }}')
    arcs = [("c2p", "combinational")]
    enable = ""
    if "Tri" in pad:
        arcs.append(("c2p_en", "three_state_enable"))
        enable = "    pin (c2p_en) {\n      direction : input;\n      capacitance : 0.03;\n    }\n"
    timing = "".join(TIMING.format(related=related, timing_type=kind, tables="\n".join(tables)) for related, kind in arcs)
    capacitance = "" if pad_capacitance is None else f"      capacitance : {pad_capacitance};\n"
    path.write_text(LIBRARY.format(pad=pad, enable=enable, pad_capacitance=capacitance, timing=timing))
    return path


def record(pad="sg13g2_IOPadOut4mA", rise=1e-13, fall=2e-13, off=None):
    states = {"rise": {"25.0": [rise] * 3}, "fall": {"25.0": [fall] * 3}}
    if off is not None:
        states["off"] = {"25.0": [off] * 3}
    return {"supply": "typ_1p2V_3p3V", "levels": {f"{pad}/pad": [0.0, 1.65, 3.3]}, "capacitance": {f"{pad}/pad": states}}


def entry(path, pad="sg13g2_IOPadOut4mA", outcaps=None, reference=None, units=(1.0, 1.0)):
    outcaps = outcaps or record(pad)
    reference = reference or {"output": 0.1, "enable": 0.1}
    return fit_pad(pad, path, read_library(path, FitError), reference, outcaps, 25.0, units)


def test_a_pad_entry_holds_its_capacitances_and_fits(tmp_path):
    result = entry(write_library(tmp_path / "case.lib"))
    assert result["in_cap"] == {"c2p": 0.04}
    assert result["out_cap"]["pad"] == pytest.approx(0.15)
    assert result["out_cap_edges"]["pad"] == pytest.approx({"rise": 0.1, "fall": 0.2})
    for kind, quantity, edge in (("cell_rise", "delay", "rise"), ("fall_transition", "ramp", "fall")):
        base, slope = ROWS[kind]
        figures = result["arcs"]["output"][quantity][edge]
        assert figures["resistance"] == pytest.approx(slope)
        assert figures["intercept"] == pytest.approx(base)
        assert figures["fixed"] == pytest.approx(base - slope * 0.15)
        assert figures["row_worst_pct"] == pytest.approx(0.0, abs=1e-9)
        assert figures["worst_ps"] == pytest.approx(-500.0)


def test_rise_and_fall_keep_their_own_tables(tmp_path):
    figures = entry(write_library(tmp_path / "case.lib"))["arcs"]["output"]
    assert [figures[quantity][edge]["resistance"] for quantity in ("delay", "ramp") for edge in ("rise", "fall")] == pytest.approx(
        [0.2, 0.1, 0.5, 0.4]
    )


def test_a_library_in_picoseconds_gives_the_same_fit(tmp_path):
    ns = entry(write_library(tmp_path / "ns.lib"))
    ps = entry(write_library(tmp_path / "ps.lib", scale=1000.0), units=(1e-3, 1.0))
    for quantity in ("delay", "ramp"):
        for edge in ("rise", "fall"):
            assert ps["arcs"]["output"][quantity][edge]["resistance"] == pytest.approx(ns["arcs"]["output"][quantity][edge]["resistance"])


def test_a_three_state_pad_checks_its_driver_off_capacitance(tmp_path):
    pad = "sg13g2_IOPadTriOut16mA"
    path = write_library(tmp_path / "tri.lib", pad=pad, pad_capacitance=0.1)
    result = entry(path, pad, record(pad, off=1.0199e-13))
    assert result["out_cap_off"]["pad"] == pytest.approx({"ac": 0.10199, "library": 0.1})
    assert sorted(result["arcs"]) == ["enable", "output"]
    with pytest.raises(FitError, match=r"\+2.01 % where 2 % is allowed"):
        entry(path, pad, record(pad, off=1.0201e-13))


@pytest.mark.parametrize(
    "change, message",
    [
        ({"kinds": ("cell_rise", "cell_fall", "rise_transition")}, "no fall_transition on its output arc"),
        ({"pad": "sg13g2_IOPadOut16mA"}, "has no cell sg13g2_IOPadOut4mA"),
    ],
)
def test_a_library_that_lacks_a_table_or_the_pad_fails(tmp_path, change, message):
    with pytest.raises(FitError, match=message):
        entry(write_library(tmp_path / "case.lib", **change))


def test_a_missing_reference_or_output_capacitance_fails(tmp_path):
    path = write_library(tmp_path / "case.lib")
    with pytest.raises(FitError, match="gives the output arc no reference point"):
        entry(path, reference={"input": 0.24})
    with pytest.raises(FitError, match="no output capacitance of sg13g2_IOPadOut4mA/pad"):
        entry(path, outcaps=record("sg13g2_IOPadOut16mA"))


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(FitError, match="is missing"):
        read_library(tmp_path / "absent.lib", FitError)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(write_library(tmp_path / "case.lib").read_text()[:150])
    with pytest.raises(FitError, match="does not parse"):
        read_library(garbled, FitError)


# records and the report


def test_a_missing_or_garbled_fit_record_fails(tmp_path):
    with pytest.raises(FitError, match="is missing"):
        fit.load_record(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"corner": "typ", "pads": ')
    with pytest.raises(FitError, match="does not parse"):
        fit.load_record(tmp_path / "garbled.json")
    (tmp_path / "bare.json").write_text(json.dumps({"corner": "typ"}))
    with pytest.raises(FitError, match="has no corner or pads"):
        fit.load_record(tmp_path / "bare.json")


def test_a_record_that_lacks_an_arc_of_its_pad_fails(tmp_path):
    pads = {"sg13g2_IOPadOut4mA": entry(write_library(tmp_path / "case.lib"))}
    assert len(fit.rows({"corner": "typ", "pads": pads})) == 4
    del pads["sg13g2_IOPadOut4mA"]["arcs"]["output"]["ramp"]["fall"]
    with pytest.raises(FitError, match="no output ramp fall of sg13g2_IOPadOut4mA"):
        fit.rows({"corner": "typ", "pads": pads})


def test_the_report_compares_each_fit_across_corners(tmp_path):
    records = []
    for corner, shift in (("fast", 0.0), ("typ", 0.25)):
        path = write_library(tmp_path / f"{corner}.lib")
        pads = {"sg13g2_IOPadOut4mA": entry(path, outcaps=record(rise=1e-13 + shift * 1e-13))}
        records.append({"corner": corner, "pads": pads})

    class Set:
        path = "case.toml"

    text = fit.report_text(records, Set(), ("sg13g2_IOPadOut4mA", "typ", 0.2, 3.6e-13, 3.57e-13, -0.83))
    assert "0.2 (8 + (6 + 6)) + 4 = 8" in text
    # the slower row lies 0.5 ns above the fitted one, at 1.7 ns where it is least
    assert "  sg13g2_IOPadOut4mA  output  delay  rise  -29.41  -29.41" in text
    assert "OutCap pad 0.16250 (rise 0.12500, fall 0.20000)" in text
    assert "0.35700 against 0.36000 pF, -0.83 %" in text


def test_the_report_fails_on_a_missing_record(tmp_path, capsys):
    status = fit.main([str(ROOT / "corners" / "ci.toml"), "--report", "--build", str(tmp_path)])
    assert status == 1
    assert "FAIL fit record" in capsys.readouterr().out


def test_a_corner_and_the_report_are_not_asked_together():
    with pytest.raises(SystemExit):
        fit.main([str(ROOT / "corners" / "ci.toml"), "typ_1p2V_3p3V_25C", "--report"])
    with pytest.raises(SystemExit):
        fit.main([str(ROOT / "corners" / "ci.toml")])
