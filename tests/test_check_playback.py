import dataclasses

import pytest

from conftest import CASES, ROOT
from ilpadcorner import corners
from ilpadcorner.checks import playback
from ilpadcorner.checks.playback import CheckError, Row, enable_repeats, expected, judge, parse, play, schedule
from ilpadcorner.grids import grid
from ilpadcorner.kit import Kit, supply_header

MODELS = CASES / "playback_models"
FAST, TYPICAL, SLOW = "fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"

# the delays written in the test models, as (min, typ, max) in ns
WRITTEN = {
    "sg13g2_IOPadOut16mA": {
        ("output", "0-1"): (1.112, 1.634, 2.405),
        ("output", "1-0"): (1.020, 1.511, 2.250),
    },
    "sg13g2_IOPadTriOut16mA": {
        ("output", "0-1"): (1.131, 1.652, 2.421),
        ("output", "1-0"): (1.043, 1.527, 2.268),
        ("enable", "z-1"): (1.301, 1.902, 2.801),
        ("enable", "z-0"): (1.250, 1.844, 2.719),
        ("disable", "0-z"): (0.402, 0.611, 0.950),
        ("disable", "1-z"): (0.381, 0.588, 0.911),
    },
    "sg13g2_IOPadInOut30mA": {
        ("output", "0-1"): (1.017, 1.488, 2.196),
        ("output", "1-0"): (0.968, 1.415, 2.087),
        ("enable", "z-1"): (1.189, 1.733, 2.552),
        ("enable", "z-0"): (1.146, 1.679, 2.473),
        ("disable", "0-z"): (0.447, 0.662, 1.012),
        ("disable", "1-z"): (0.424, 0.639, 0.977),
        ("input", "0-1"): (0.193, 0.268, 0.391),
        ("input", "1-0"): (0.205, 0.287, 0.419),
    },
    "sg13g2_IOPadIn": {
        ("input", "0-1"): (0.188, 0.259, 0.377),
        ("input", "1-0"): (0.176, 0.246, 0.361),
    },
}

# what vvp prints for the output pad's testbench under -Ttyp
PLAYED = """event 0.000000 c2p 0
event 1.511000 pad 0
event 100.000000 c2p 1
event 101.634000 pad 1
event 200.000000 c2p 0
event 201.511000 pad 0
end
"""
OUTPUT_STEPS = schedule("sg13g2_IOPadOut16mA")


def row(icarus_ps, ngspice_ps, pad="sg13g2_IOPadOut4mA", corner=TYPICAL, position="0-1"):
    return Row(pad, "output", position, "typ", icarus_ps, ngspice_ps, corner)


# judge


def test_just_past_five_percent_fails_and_just_inside_passes():
    assert judge([row(1050.1, 1000.0)])[0] == [row(1050.1, 1000.0)]
    assert judge([row(949.9, 1000.0)])[0] == [row(949.9, 1000.0)]
    assert judge([row(1049.9, 1000.0)])[0] == []
    assert judge([row(950.1, 1000.0)])[0] == []


def test_just_past_two_picoseconds_fails_and_just_inside_passes():
    assert len(judge([row(32.1, 30.0)])[0]) == 1
    assert len(judge([row(27.9, 30.0)])[0]) == 1
    assert judge([row(31.9, 30.0)])[0] == []
    assert judge([row(28.1, 30.0)])[0] == []


def test_worst_of_each_pad_and_corner_in_either_order():
    small, large = row(1010.0, 1000.0, position="0-1"), row(970.0, 1000.0, position="1-0")
    other = row(1001.0, 1000.0, corner=SLOW)
    for rows in ([small, large, other], [other, large, small]):
        _, worst = judge(rows)
        assert worst[("sg13g2_IOPadOut4mA", TYPICAL)] == large
        assert worst[("sg13g2_IOPadOut4mA", SLOW)] == other


def test_no_row_or_a_delay_that_is_not_a_number_fails():
    with pytest.raises(CheckError, match="no delay was played"):
        judge([])
    with pytest.raises(CheckError, match="not a number"):
        judge([row(float("nan"), 1000.0)])


# which ngspice delay a selection stands for


def figures(fast, typical, slow):
    key = ("sg13g2_IOPadOut4mA", "output", "0-1")
    return {FAST: {key: fast}, TYPICAL: {key: typical}, SLOW: {key: slow}}


@pytest.mark.parametrize("values", [(900.0, 1000.0, 1400.0), (1400.0, 1000.0, 900.0)])
def test_least_and_greatest_corner_in_either_order(values):
    by_corner = figures(*values)
    least = FAST if values[0] < values[2] else SLOW
    greatest = SLOW if least == FAST else FAST
    assert expected(by_corner, TYPICAL, "sg13g2_IOPadOut4mA", "output", "0-1", "min") == (900.0, least)
    assert expected(by_corner, TYPICAL, "sg13g2_IOPadOut4mA", "output", "0-1", "max") == (1400.0, greatest)
    assert expected(by_corner, TYPICAL, "sg13g2_IOPadOut4mA", "output", "0-1", "typ") == (1000.0, TYPICAL)


def test_a_missing_or_garbled_ngspice_figure_fails():
    by_corner = figures(900.0, 1000.0, 1400.0)
    del by_corner[SLOW][("sg13g2_IOPadOut4mA", "output", "0-1")]
    with pytest.raises(CheckError, match=f"direct run at {SLOW} gave no figure"):
        expected(by_corner, TYPICAL, "sg13g2_IOPadOut4mA", "output", "0-1", "typ")
    with pytest.raises(CheckError, match=f"direct run at {FAST} gave no figure"):
        expected(figures(float("nan"), 1000.0, 1400.0), TYPICAL, "sg13g2_IOPadOut4mA", "output", "0-1", "min")


def written_figures(pad):
    """ngspice figures that agree with a test model exactly, the fast corner giving min."""
    return {
        corner: {(pad, arc, position): triad[k] * 1e3 for (arc, position), triad in WRITTEN[pad].items()}
        for k, corner in enumerate((FAST, TYPICAL, SLOW))
    }


def test_rows_hold_picoseconds_and_the_corner_that_gave_each_figure():
    pad = "sg13g2_IOPadOut16mA"
    played = {(pad, "max"): {("output", "1-0"): 2.2501}, (pad, "min"): {("output", "0-1"): 1.1119}}
    rows = playback.compare(played, written_figures(pad), TYPICAL)
    assert [(row.position, row.selection, row.corner) for row in rows] == [("0-1", "min", FAST), ("1-0", "max", SLOW)]
    assert rows[0].icarus_ps == pytest.approx(1111.9) and rows[0].error_ps == pytest.approx(-0.1)
    assert rows[1].ngspice_ps == pytest.approx(2250.0)


def test_model_with_min_and_max_exchanged_misses(tmp_path):
    pad = "sg13g2_IOPadOut16mA"
    text = (MODELS / f"{pad}.v").read_text()
    swapped = tmp_path / f"{pad}.v"
    swapped.write_text(text.replace("(1.112:1.634:2.405, 1.020:1.511:2.250)", "(2.405:1.634:1.112, 2.250:1.511:1.020)"))
    for model, count in ((MODELS / f"{pad}.v", 0), (swapped, 4)):
        played = {(pad, selection): play(model, pad, selection, tmp_path / selection) for selection in playback.SELECTIONS}
        misses, _ = judge(playback.compare(played, written_figures(pad), TYPICAL))
        assert len(misses) == count
        assert {row.selection for row in misses} <= {"min", "max"}


# vvp output


def test_good_output_gives_each_delay():
    delays = parse(PLAYED, OUTPUT_STEPS)
    assert delays == pytest.approx({("output", "0-1"): 1.634, ("output", "1-0"): 1.511})


def test_garbled_line_fails():
    with pytest.raises(CheckError, match="line 4 of the vvp output does not parse"):
        parse(PLAYED.replace("101.634000 pad 1", "101.634000 pad 1?"), OUTPUT_STEPS)
    with pytest.raises(CheckError, match="line 1 of the vvp output does not parse"):
        parse("VCD info: dumpfile playback.vcd opened for output.\n" + PLAYED, OUTPUT_STEPS)


def test_missing_event_fails():
    with pytest.raises(CheckError, match="0-1 at 100 ns: pad changed 0 times"):
        parse(PLAYED.replace("event 101.634000 pad 1\n", ""), OUTPUT_STEPS)
    with pytest.raises(CheckError, match="1-0 at 200 ns: c2p changed 0 times"):
        parse(PLAYED.replace("event 200.000000 c2p 0\n", ""), OUTPUT_STEPS)


def test_repeated_event_fails():
    with pytest.raises(CheckError, match="0-1 at 100 ns: pad changed 2 times"):
        parse(PLAYED.replace("event 101.634000 pad 1\n", "event 101.634000 pad 1\nevent 101.634000 pad 1\n"), OUTPUT_STEPS)
    with pytest.raises(CheckError, match="1-0 at 200 ns: c2p changed 2 times"):
        parse(PLAYED.replace("event 200.000000 c2p 0\n", "event 200.000000 c2p 0\nevent 250.000000 c2p 0\n"), OUTPUT_STEPS)


def test_wrong_level_or_a_truncated_run_fails():
    with pytest.raises(CheckError, match="pad went to x where 1 was expected"):
        parse(PLAYED.replace("101.634000 pad 1", "101.634000 pad x"), OUTPUT_STEPS)
    with pytest.raises(CheckError, match="stops before the end"):
        parse(PLAYED.replace("end\n", ""), OUTPUT_STEPS)


# testbenches


@pytest.mark.parametrize("pad", sorted(WRITTEN))
def test_every_played_position_occurs_once_from_its_own_pin(pad):
    steps = [step for step in schedule(pad) if step.arc]
    assert sorted((step.arc, step.position) for step in steps) == sorted(WRITTEN[pad])
    for step in steps:
        assert step.pin == playback.ARC_PINS[step.arc][1]


@pytest.mark.parametrize("pad", sorted(WRITTEN))
@pytest.mark.parametrize("selection", playback.SELECTIONS)
def test_testbench_gives_back_the_written_delays(pad, selection, tmp_path):
    delays = play(MODELS / f"{pad}.v", pad, selection, tmp_path)
    column = playback.SELECTIONS.index(selection)
    assert delays == pytest.approx({key: triad[column] for key, triad in WRITTEN[pad].items()}, abs=1e-9)


def test_missing_model_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        play(tmp_path / "sg13g2_IOPadIn.v", "sg13g2_IOPadIn", "typ", tmp_path)


def test_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "sg13g2_IOPadIn.v"
    model.write_text((MODELS / "sg13g2_IOPadIn.v").read_text().replace("endspecify", ""))
    with pytest.raises(CheckError, match="iverilog -Ttyp failed"):
        play(model, "sg13g2_IOPadIn", "typ", tmp_path)


@pytest.mark.parametrize(
    "stray, says",
    [('$display("stray");', "of the vvp output does not parse"), ('$fdisplay(32\'h8000_0002, "stray");', "standard error")],
)
def test_a_stray_line_from_the_model_fails(stray, says, tmp_path):
    model = tmp_path / "sg13g2_IOPadIn.v"
    model.write_text((MODELS / "sg13g2_IOPadIn.v").read_text().replace("    specify", f"    initial {stray}\n\n    specify"))
    with pytest.raises(CheckError, match=says):
        play(model, "sg13g2_IOPadIn", "typ", tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="iverilog is not on PATH"):
        play(MODELS / "sg13g2_IOPadIn.v", "sg13g2_IOPadIn", "typ", tmp_path)


# unplayed positions of the enable path


def test_enable_path_repeats_its_rise_and_fall():
    enable_repeats((MODELS / "sg13g2_IOPadTriOut16mA.v").read_text(), "sg13g2_IOPadTriOut16mA")


def test_turn_off_in_the_fall_slot_fails():
    text = (MODELS / "sg13g2_IOPadTriOut16mA.v").read_text()
    swapped = text.replace("(1.301:1.902:2.801, 1.250:1.844:2.719,", "(1.301:1.902:2.801, 0.381:0.588:0.911,")
    assert swapped != text
    with pytest.raises(CheckError, match="1-0 and z-0 as 0.381:0.588:0.911 and 1.250:1.844:2.719"):
        enable_repeats(swapped, "sg13g2_IOPadTriOut16mA")


def test_missing_or_short_enable_path_fails():
    text = (MODELS / "sg13g2_IOPadTriOut16mA.v").read_text()
    with pytest.raises(CheckError, match="0 paths from c2p_en to pad"):
        enable_repeats(text.replace("(c2p_en => pad)", "(c2p => pad)"), "sg13g2_IOPadTriOut16mA")
    with pytest.raises(CheckError, match="4 delays where six"):
        enable_repeats(text.replace(", 0.381:0.588:0.911, 1.250:1.844:2.719);", ");"), "sg13g2_IOPadTriOut16mA")


# direct-run points


@pytest.fixture(scope="module")
def ci_set():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    return corner_set, supply_header(Kit(), corner_set, corner_set.supplies[0])


def test_disable_runs_at_the_first_load_of_its_grid(ci_set):
    corner_set, header = ci_set
    groups, numbers = playback.reference_points(corner_set, header)
    pad = "sg13g2_IOPadTriOut16mA"
    slew = corner_set.views.reference["disable"][0]
    assert groups["disable"][(pad, "disable")] == [(slew, grid(header, pad, "disable")[1][0])]
    assert groups["pad"][(pad, "output")] == groups["pad"][(pad, "enable")] == [corner_set.views.reference["output"]]
    assert groups["core"][("sg13g2_IOPadIn", "input")] == [corner_set.views.reference["input"]]
    assert numbers[(pad, "output")] == numbers[(pad, "enable")] == 0


def test_arcs_of_one_group_share_each_others_points(ci_set):
    corner_set, header = ci_set
    reference = dict(corner_set.views.reference, enable=(0.17, 7.0))
    changed = dataclasses.replace(corner_set, views=dataclasses.replace(corner_set.views, reference=reference))
    groups, numbers = playback.reference_points(changed, header)
    pad = "sg13g2_IOPadInOut30mA"
    both = [reference["output"], (0.17, 7.0)]
    assert groups["pad"][(pad, "output")] == groups["pad"][(pad, "enable")] == both
    assert (numbers[(pad, "output")], numbers[(pad, "enable")]) == (0, 1)
    assert groups["pad"][("sg13g2_IOPadOut4mA", "output")] == [reference["output"]]


# command


def test_command_without_models_fails_before_any_run(tmp_path, capsys):
    assert playback.main([str(ROOT / "corners" / "ci.toml"), "--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL check-playback: Verilog model") and "sg13g2_IOPadIn.v is missing" in out
    assert not list(tmp_path.glob("playback/*_rule"))


def test_command_on_a_set_without_views_fails(tmp_path, capsys):
    path = tmp_path / "plain.toml"
    path.write_text('kit_header = "typ_1p2V_3p3V_25C"\npads = ["sg13g2_IOPadIn"]\n[[supply]]\nprocess = "tt"\nvdd = 1.2\niovdd = 3.3\ntemperatures = [25]\n')
    assert playback.main([str(path), "--build", str(tmp_path)]) == 1
    assert "has no [views] section" in capsys.readouterr().out
