import json
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from ilpadcorner.checks import views
from ilpadcorner.checks.views import at_reference
from ilpadcorner.tables import Table

PAD = "sg13g2_IOPadInOut30mA"
FAST, TYPICAL, SLOW = "fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"
ENABLE_PATH = "(c2p_en => pad) = (1.104:1.902:2.801, 1.052:1.844:2.719, 0.302:0.611:0.950, "


def edited(text, edits):
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in the case exactly once"
        text = text.replace(old, new)
    return text


def lay_out(tmp_path, liberty=None, verilog=(), corner_set=()):
    """The case in tmp_path, each file with its (old, new) edits; liberty maps a corner to
    the edits of its library."""
    for corner in (FAST, TYPICAL, SLOW):
        folder = tmp_path / "build" / "liberty" / corner
        folder.mkdir(parents=True)
        text = (CASES / f"views_{corner}.lib").read_text()
        (folder / f"ilpadcorner_{corner}.lib").write_text(edited(text, (liberty or {}).get(corner, ())))
    fits = json.loads((CASES / "views_fit.json").read_text())
    (tmp_path / "build" / "fit").mkdir()
    for corner, record in fits.items():
        (tmp_path / "build" / "fit" / f"{corner}.json").write_text(json.dumps(record))
    (tmp_path / "verilog").mkdir()
    (tmp_path / "verilog" / f"{PAD}.v").write_text(edited((CASES / f"views_{PAD}.v").read_text(), verilog))
    (tmp_path / "set.toml").write_text(edited((CASES / "views_set.toml").read_text(), corner_set))


def check(tmp_path, capsys):
    arguments = [str(tmp_path / "set.toml"), "--build", str(tmp_path / "build"), "--verilog", str(tmp_path / "verilog")]
    status = views.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    misses = [line for line in lines if line.startswith("FAIL ") and not line.startswith("FAIL check-views")]
    return status, lines, misses


def run(tmp_path, capsys, **edits):
    lay_out(tmp_path, **edits)
    return check(tmp_path, capsys)


# the right case

def test_right_views_pass(tmp_path, capsys):
    status, lines, misses = run(tmp_path, capsys)
    assert (status, misses, lines[-1]) == (0, [], "PASS check-views")
    assert len(lines) == 2 + 6 + 2 + 3 + 8 + 1
    assert f"{PAD} (c2p_en => pad) 1-z: 0.281:0.588:0.911, Liberty 0.281:0.588:0.911" in lines


# planted faults

def test_turn_off_delay_in_the_fall_slot_fails(tmp_path, capsys):
    fault = ENABLE_PATH.replace("1.052:1.844:2.719", "0.281:0.588:0.911")
    status, lines, misses = run(tmp_path, capsys, verilog=[(ENABLE_PATH, fault)])
    assert status == 1
    assert misses == [
        f"FAIL {PAD} path (c2p_en => pad) position 1-0 holds 0.281:0.588:0.911 where the Liberty gives "
        "1.052:1.844:2.719 (three_state_enable cell_fall at 0.1 ns, 4 pF)"
    ]
    assert lines[-1] == "FAIL check-views: 1 miss"


def test_min_and_max_exchanged_fail_on_order_and_value(tmp_path, capsys):
    status, _, misses = run(tmp_path, capsys, verilog=[("(0.912:1.634:2.405,", "(2.405:1.634:0.912,")])
    assert status == 1
    assert misses == [
        f"FAIL {PAD} path (c2p => pad) position 0-1 triad 2.405:1.634:0.912 is not ordered",
        f"FAIL {PAD} path (c2p => pad) position 0-1 holds 2.405:1.634:0.912 where the Liberty gives "
        "0.912:1.634:2.405 (combinational cell_rise at 0.1 ns, 4 pF)",
    ]


def test_input_capacitance_with_min_and_max_exchanged_fails_on_order_and_value(tmp_path, capsys):
    status, _, misses = run(tmp_path, capsys, verilog=[("0.229702:0.236014:0.241873", "0.241873:0.236014:0.229702")])
    assert status == 1
    assert misses == [
        f"FAIL {PAD} specparam InCap$pad triad 0.241873:0.236014:0.229702 is not ordered",
        f"FAIL {PAD} specparam InCap$pad holds 0.241873:0.236014:0.229702 where the Liberty capacitance gives "
        "0.229702:0.236014:0.241873",
    ]


@pytest.mark.parametrize("name, written", [("OutCap$p2c", "0.004137:0.004012:0.004298"), ("F_Ramp$pad$p2c", "0.8804:1.0052:0.9317")])
def test_fitted_specparam_out_of_order_fails(tmp_path, capsys, name, written):
    right = {"OutCap$p2c": "0.004012:0.004137:0.004298", "F_Ramp$pad$p2c": "0.8804:0.9317:1.0052"}[name]
    status, _, misses = run(tmp_path, capsys, verilog=[(f"{name} = {right}", f"{name} = {written}")])
    assert (status, misses) == (
        1,
        [
            f"FAIL {PAD} specparam {name} triad {written} is not ordered",
            f"FAIL {PAD} specparam {name} holds {written} where the fit gives {right}",
        ],
    )


def test_fitted_specparam_with_a_stand_in_value_fails(tmp_path, capsys):
    stand_in = [("OutCap$pad = 0.229511:0.235987:0.241602", "OutCap$pad = 1.000000:2.000000:3.000000")]
    status, _, misses = run(tmp_path, capsys, verilog=stand_in)
    assert status == 1
    assert misses == [f"FAIL {PAD} specparam OutCap$pad holds 1.000000:2.000000:3.000000 where the fit gives 0.229511:0.235987:0.241602"]


def test_a_ramp_slope_just_past_its_written_precision_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path, capsys, verilog=[("R_Ramp$pad$p2c = 1.3712:1.4420:1.5538", "R_Ramp$pad$p2c = 1.3712:1.4420:1.5537")])
    assert status == 1


def test_a_missing_fit_record_fails(tmp_path, capsys):
    lay_out(tmp_path)
    (tmp_path / "build" / "fit" / f"{SLOW}.json").unlink()
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines[-1].startswith("FAIL check-views: fit record") and lines[-1].endswith("is missing")


def test_a_fit_without_the_figure_fails(tmp_path, capsys):
    lay_out(tmp_path)
    path = tmp_path / "build" / "fit" / f"{TYPICAL}.json"
    record = json.loads(path.read_text())
    del record["pads"][PAD]["out_cap"]["p2c"]
    path.write_text(json.dumps(record))
    status, _, misses = check(tmp_path, capsys)
    assert (status, misses) == (1, [f"FAIL {PAD} specparam OutCap$p2c: the fit of {TYPICAL} has no out_cap p2c"])


# written precision

@pytest.mark.parametrize(
    "liberty, passes",
    [("1.6344999", True), ("1.6345001", False), ("1.6335001", True), ("1.6334999", False)],
)
def test_delay_just_past_the_written_precision_fails(tmp_path, capsys, liberty, passes):
    status, _, misses = run(tmp_path, capsys, liberty={TYPICAL: [("1.63412", liberty)]})
    assert status == (0 if passes else 1)
    assert len(misses) == (0 if passes else 1)
    if not passes:
        assert "position 0-1 holds 0.912:1.634:2.405 where the Liberty gives 0.912:" in misses[0]


@pytest.mark.parametrize("liberty, passes", [("0.2360144999", True), ("0.2360145001", False)])
def test_capacitance_just_past_the_written_precision_fails(tmp_path, capsys, liberty, passes):
    status, _, misses = run(tmp_path, capsys, liberty={TYPICAL: [("0.236014;", f"{liberty};")]})
    assert (status, len(misses)) == ((0, 0) if passes else (1, 1))


# least and greatest, whichever corner gives them

SWAPS = {
    "fast corner slower on the output rise": {FAST: [("0.911842", "2.40517")], SLOW: [("2.40517", "0.911842")]},
    "slow corner faster on the input fall": {FAST: [("0.344192", "0.744335")], SLOW: [("0.744335", "0.344192")]},
    "fast corner smaller in c2p capacitance": {FAST: [("0.0335917", "0.0328104")], SLOW: [("0.0328104", "0.0335917")]},
}


@pytest.mark.parametrize("swap", [None, *SWAPS])
def test_least_and_greatest_are_found_whichever_corner_gives_them(tmp_path, capsys, swap):
    status, _, misses = run(tmp_path, capsys, liberty=SWAPS.get(swap))
    assert (status, misses) == (0, [])


@pytest.mark.parametrize("swap", [None, "fast corner slower on the output rise"])
def test_triad_taken_by_corner_instead_of_value_fails(tmp_path, capsys, swap):
    status, _, misses = run(tmp_path, capsys, liberty=SWAPS.get(swap), verilog=[("(0.912:1.634:2.405,", "(2.405:1.634:0.912,")])
    assert status == 1
    assert any("position 0-1 holds 2.405:1.634:0.912 where the Liberty gives 0.912:1.634:2.405" in miss for miss in misses)


def test_typical_corner_as_the_greatest_is_the_maximum(tmp_path, capsys):
    liberty = {TYPICAL: [("0.610791", "0.990118")]}
    status, _, misses = run(tmp_path, capsys, liberty=liberty, verilog=[("0.302:0.611:0.950", "0.302:0.990:0.990")])
    assert (status, misses) == (0, [])


# paths and conditions

def test_missing_path_fails(tmp_path, capsys):
    path = "        if (c2p_en == 1'b0) (pad => p2c) = (0.061:0.080:0.132, 0.344:0.505:0.744);\n"
    status, _, misses = run(tmp_path, capsys, verilog=[(path, "")])
    assert (status, misses) == (1, [f"FAIL {PAD} has no Verilog path (pad => p2c) for its input arc"])


def test_path_without_liberty_arc_fails(tmp_path, capsys):
    extra = "    endspecify\n"
    status, _, misses = run(tmp_path, capsys, verilog=[(extra, "        (c2p => p2c) = (0.100:0.200:0.300, 0.100:0.200:0.300);\n" + extra)])
    assert status == 1
    assert misses == [f"FAIL {tmp_path / 'verilog' / PAD}.v line 33: path (c2p => p2c) of {PAD} has no Liberty arc"]


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("if (c2p_en == 1'b0) (pad", "if (c2p_en == 1'b1) (pad", "(pad => p2c) has the condition c2p_en == 1'b1 where the Liberty gives c2p_en == 1'b0"),
        ("if (c2p_en == 1'b1) (c2p", "(c2p", "(c2p => pad) has the condition none where the Liberty gives c2p_en == 1'b1"),
    ],
)
def test_wrong_condition_fails(tmp_path, capsys, old, new, expected):
    status, _, misses = run(tmp_path, capsys, verilog=[(old, new)])
    assert (status, misses) == (1, [f"FAIL {PAD} path {expected}"])


def test_enable_path_with_two_delays_fails(tmp_path, capsys):
    status, _, misses = run(tmp_path, capsys, verilog=[(ENABLE_PATH, "(c2p_en => pad) = (1.104:1.902:2.801, 1.052:1.844:2.719); // ")])
    assert status == 1
    assert misses[0] == f"FAIL {PAD} path (c2p_en => pad) holds 2 delays where its Liberty arcs give 6"
    assert len(misses) == 1 + 4


# missing or garbled inputs

@pytest.mark.parametrize(
    "old, new, line, words",
    [
        ("module sg13g2_IOPadInOut30mA (iovdd,", "module sg13g2_IOPadInOut30mA iovdd,", 5, "cannot be parsed as a module line"),
        ("InCap$c2p = 0.032810:0.033162:0.033592;", "InCap$c2p = 0.032810:0.033162:0.033592", 19, "cannot be parsed as a specparam line"),
        ("InCap$c2p = 0.032810:0.033162:0.033592;", "InCap$c2p = 0.032810:0.033592;", 19, "holds no min:typ:max triad"),
        (ENABLE_PATH, ENABLE_PATH.replace("1.052:1.844:2.719", "1.052:1.844"), 31, "holds a delay that is no min:typ:max triad"),
        ("if (c2p_en == 1'b0) (pad", "if (c2p_en = 1'b0) (pad", 32, "holds a condition that cannot be parsed"),
        ("    endspecify", "    endspecfy", 33, "cannot be parsed"),
    ],
)
def test_garbled_verilog_line_fails_naming_its_line(tmp_path, capsys, old, new, line, words):
    status, lines, misses = run(tmp_path, capsys, verilog=[(old, new)])
    assert status == 1
    assert any(miss.startswith(f"FAIL {tmp_path / 'verilog' / PAD}.v line {line} {words}") for miss in misses), misses
    assert lines[-1].startswith("FAIL check-views: ")


@pytest.mark.parametrize(
    "timescale, words",
    [
        ("`timescale 1ps/1ps", "has a time unit of 1ps where the delays are in ns"),
        ("`timescale 1ns/10ps", "has a time precision of 10ps, coarser than the 0.001 ns of its delays"),
        ("", "has no `timescale, so its delays are not in ns"),
    ],
)
def test_timescale_other_than_nanoseconds_to_a_picosecond_fails(tmp_path, capsys, timescale, words):
    status, _, misses = run(tmp_path, capsys, verilog=[("`timescale 1ns/1ps", timescale)])
    assert status == 1
    assert misses == [f"FAIL {tmp_path / 'verilog' / PAD}.v {words}"]


def test_liberty_in_other_units_fails(tmp_path, capsys):
    status, lines, _ = run(tmp_path, capsys, liberty={TYPICAL: [('time_unit : "1ns";', 'time_unit : "1ps";')]})
    assert status == 1
    assert lines[-1].endswith("has a time_unit of 1ps where the views are in ns")


def test_missing_verilog_file_fails(tmp_path, capsys):
    lay_out(tmp_path)
    (tmp_path / "verilog" / f"{PAD}.v").unlink()
    status, lines, misses = check(tmp_path, capsys)
    assert status == 1
    assert misses == [f"FAIL {PAD}: Verilog file {tmp_path / 'verilog' / PAD}.v is missing"]
    assert lines[-1] == "FAIL check-views: 1 miss"


def test_missing_liberty_file_fails(tmp_path, capsys):
    lay_out(tmp_path)
    library = tmp_path / "build" / "liberty" / SLOW / f"ilpadcorner_{SLOW}.lib"
    library.unlink()
    status, lines, _ = check(tmp_path, capsys)
    assert (status, lines) == (1, [f"FAIL check-views: Liberty file {library} is missing"])


def test_garbled_liberty_file_fails(tmp_path, capsys):
    lay_out(tmp_path)
    library = tmp_path / "build" / "liberty" / FAST / f"ilpadcorner_{FAST}.lib"
    library.write_text(library.read_text()[:2000])
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines[-1].startswith(f"FAIL check-views: Liberty file {library} does not parse")


def test_liberty_arc_missing_at_one_corner_fails(tmp_path, capsys):
    disable = 'related_pin : "c2p_en";\n        timing_type : three_state_disable;'
    status, _, misses = run(tmp_path, capsys, liberty={SLOW: [(disable, disable.replace("c2p_en", "c2p"))]})
    assert status == 1
    assert f"FAIL {PAD}: the Liberty of {SLOW} has no three_state_disable arc from c2p_en to pad" in misses


@pytest.mark.parametrize(
    "old, new, expected",
    [
        ("output = {slew = 0.1, load = 4.0}", "output = {slew = 0.1, load = 12.0}", "output arc: the reference load 12 pF lies outside the grid 1, 4, 10"),
        ("disable = {slew = 0.1}", "disable = {slew = 0.01}", "disable arc: the reference slew 0.01 ns lies outside the grid 0.02, 0.1, 0.33"),
    ],
)
def test_reference_point_outside_the_grid_fails(tmp_path, capsys, old, new, expected):
    status, _, misses = run(tmp_path, capsys, corner_set=[(old, new)])
    assert status == 1
    assert misses == [f"FAIL {PAD} {expected} (cell_rise and cell_fall at {FAST}, {TYPICAL}, {SLOW})"]


def test_a_reference_point_between_grid_points_is_read_by_the_bilinear_rule():
    """Every corner of the table differs; points off the grid in both axes, in the last
    interval of each, on a grid point, and on a table over slew alone."""
    table = Table([0.1, 0.3, 0.7], [1.0, 2.0, 5.0], [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 19.0]])
    assert at_reference(table, 0.2, 1.5) == pytest.approx(0.25 * (1.0 + 3.0 + 2.0 + 7.0))
    u, v = (0.6 - 0.3) / 0.4, (4.0 - 2.0) / 3.0
    expected = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 13.0 + (1 - u) * v * 11.0 + u * v * 19.0
    assert at_reference(table, 0.6, 4.0) == pytest.approx(expected)
    assert at_reference(table, 0.7, 5.0) == pytest.approx(19.0)
    assert at_reference(table, 0.3, 2.0) == pytest.approx(7.0)
    over_slew = Table([0.1, 0.3, 0.7], None, [2.0, 5.0, 13.0])
    assert at_reference(over_slew, 0.5, None) == pytest.approx(9.0)


def test_corner_set_without_views_fails(tmp_path, capsys):
    lay_out(tmp_path)
    corner_set = tmp_path / "set.toml"
    corner_set.write_text(corner_set.read_text().split("[views]")[0])
    status, lines, _ = check(tmp_path, capsys)
    assert (status, lines) == (1, [f"FAIL check-views: corner set {corner_set} has no [views] section"])


def test_triad_corner_outside_the_set_fails(tmp_path, capsys):
    status, lines, _ = run(tmp_path, capsys, corner_set=[(f'triad = ["{FAST}"', 'triad = ["fast_1p65V_3p6V_m40C"')])
    assert status == 1
    assert lines[-1].startswith("FAIL check-views: ") and "fast_1p65V_3p6V_m40C" in lines[-1]


# independence from the writers

@pytest.mark.parametrize("module, loads_writers", [("ilpadcorner.checks.views", False), ("ilpadcorner.views", True)])
def test_the_check_imports_no_writer(module, loads_writers):
    probe = f"import sys, {module}; print(sorted(name for name in sys.modules if name.startswith('ilpadcorner.views')))"
    result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    assert (result.stdout.strip() != "[]") == loads_writers, result.stdout


def test_the_function_may_be_written_with_gate_primitives(tmp_path, capsys):
    primitives = [("assign pad = c2p_en ? c2p : 1'bz;", "bufif1 (pad, c2p, c2p_en);"), ("assign p2c = pad;", "buf (p2c, pad);")]
    status, _, misses = run(tmp_path, capsys, verilog=primitives)
    assert (status, misses) == (0, [])
    status, _, misses = run(tmp_path / "garbled", capsys, verilog=[("assign p2c = pad;", "buf p2c pad;")])
    assert status == 1
    assert any("cannot be parsed" in miss for miss in misses)


@pytest.mark.parametrize("line", ["OutCap$pad = 0.229511:0.235987:0.241602", "R_Ramp$c2p$pad = 0.2101:0.2840:0.3922", "F_Ramp$pad$p2c = 0.8804:0.9317:1.0052"])
def test_a_missing_fitted_specparam_fails(tmp_path, capsys, line):
    name = line.split(" = ")[0]
    status, _, misses = run(tmp_path, capsys, verilog=[(f"        specparam {line};\n", "")])
    assert (status, misses) == (1, [f"FAIL {PAD} has no specparam {name} for its Liberty arcs"])
