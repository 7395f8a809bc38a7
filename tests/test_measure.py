import pytest

from conftest import CASES
from ilpadcorner.decks import Point
from ilpadcorner.measure import MeasurementError, parse


def points():
    leak = Point("t0_leak0", 25.0, -1, -1, "leakage", ["p0_leak0_vdd", "p0_leak0_iovdd"])
    edge = Point(
        "t0_l0_s0_pad", 25.0, 0, 0, "pad", ["p0_delay_rise", "p0_slew_rise", "ilpc_reach"], end_ns=13.55
    )
    return [leak, edge]


def test_complete_log_gives_every_value():
    values = parse(CASES / "session_complete.stdout", points())
    assert values["t0_l0_s0_pad"]["p0_delay_rise"] == 1.315248e-09
    assert values["t0_leak0"]["p0_leak0_iovdd"] == 4.8789e-10


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        parse(tmp_path / "session.stdout", points())


def test_truncated_log_fails_naming_the_point():
    with pytest.raises(MeasurementError, match="point t0_l0_s0_pad .* never completed.*session_truncated.stdout"):
        parse(CASES / "session_truncated.stdout", points())


def test_failed_measurement_names_itself_the_point_and_the_log():
    with pytest.raises(
        MeasurementError, match="p0_slew_rise failed at point t0_l0_s0_pad .*session_failed_measure.stdout"
    ):
        parse(CASES / "session_failed_measure.stdout", points())


def test_value_that_is_not_a_number_fails():
    with pytest.raises(MeasurementError, match="p0_slew_rise failed at point t0_l0_s0_pad"):
        parse(CASES / "session_not_a_number.stdout", points())


def test_transient_that_stopped_short_fails():
    with pytest.raises(MeasurementError, match="stopped at 11.47 ns before its window ends at 13.55 ns"):
        parse(CASES / "session_short_transient.stdout", points())


def test_transient_just_past_its_window_passes(tmp_path):
    text = (CASES / "session_complete.stdout").read_text()
    log = tmp_path / "session.stdout"
    log.write_text(text.replace("1.355000e-08", "1.355001e-08"))
    parse(log, points())
    log.write_text(text.replace("1.355000e-08", "1.354990e-08"))
    with pytest.raises(MeasurementError, match="stopped at"):
        parse(log, points())


def test_point_that_never_started_fails():
    extra = points() + [Point("t0_l0_s1_pad", 25.0, 0, 1, "pad", ["p0_delay_rise"])]
    with pytest.raises(MeasurementError, match="point t0_l0_s1_pad .* never started"):
        parse(CASES / "session_complete.stdout", extra)


def test_value_printed_twice_fails(tmp_path):
    text = (CASES / "session_complete.stdout").read_text()
    log = tmp_path / "session.stdout"
    log.write_text(text.replace("ilpc-end t0_leak0", "p0_leak0_vdd = 1e-10\nilpc-end t0_leak0"))
    with pytest.raises(MeasurementError, match="printed twice"):
        parse(log, points())


@pytest.mark.parametrize("where", ["ilpc-end t0_leak0", "ilpc-point t0_l0_s0_pad"])
def test_failed_operating_point_fails_inside_or_beside_its_point(tmp_path, where):
    text = (CASES / "session_complete.stdout").read_text()
    log = tmp_path / "session.stdout"
    log.write_text(text.replace(where, f"{where}\nWarning: source stepping failed", 1))
    with pytest.raises(MeasurementError, match="did not converge by gmin or source stepping"):
        parse(log, points())
