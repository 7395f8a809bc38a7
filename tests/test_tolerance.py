import argparse

import pytest

from ilpadcorner.studies.tolerance import CRITERION, StudyError, cost, iterations, moves, seconds_by_class, variant


def results(delay=1.0e-9, slew=5.0e-10, input_delay=-1.0e-12):
    return {
        "t0_p0_l0_s0_pad": {"p0_output_delay_rise": delay, "p0_output_slew_rise": slew, "p0_output_q_vdd_rise": 1e-13},
        "t0_p1_l0_s0_core": {"p1_input_delay_fall": input_delay, "ilpc_reach": 1e-8},
    }


def test_largest_move_of_each_class_in_either_order():
    base = results()
    other = results(delay=1.0e-9 * (1 + CRITERION * 1.01))
    worst = moves(base, other)
    assert worst[("output", "delay")][0] > CRITERION
    assert worst[("output", "slew")][0] == 0.0
    # the energy and the reach are not delays or slews
    assert set(worst) == {("output", "delay"), ("output", "slew"), ("input", "delay")}
    back = moves(other, base)
    assert back[("output", "delay")][0] == pytest.approx(CRITERION * 1.01 / (1 + CRITERION * 1.01))
    # just inside the criterion
    inside = moves(base, results(delay=1.0e-9 * (1 + CRITERION * 0.99)))
    assert inside[("output", "delay")][0] < CRITERION


def test_values_below_the_floor_are_judged_against_it():
    # 1 ps moving by 1 fs is 0.1 % of the value but 0.05 % of the 2 ps floor
    worst = moves(results(input_delay=1e-12), results(input_delay=1.001e-12))
    assert worst[("input", "delay")][0] == pytest.approx(0.0005)


def test_sessions_that_measured_different_figures_fail():
    other = results()
    other["t0_p0_l0_s0_pad"].pop("p0_output_slew_rise")
    with pytest.raises(StudyError, match="differ in what they measured"):
        moves(results(), other)


@pytest.mark.parametrize(
    "text", ["fast", "fast=reltol=1e-3/50,50,50", "fast=reltol=1e-3/50,x,25/7,7,7", "=klu/1,2,3/7,7,7", "fast=klu/1,2,3/7,7"]
)
def test_a_garbled_variant_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        variant(text)


def test_a_variant_names_options_and_factors():
    assert variant("after=reltol=1e-4 klu/70,50,25/1,7,1") == (
        "after",
        "reltol=1e-4 klu",
        {"pad": 70.0, "core": 50.0, "disable": 25.0},
        {"pad": 1.0, "core": 7.0, "disable": 1.0},
    )


def test_seconds_by_part_from_the_point_times(tmp_path):
    (tmp_path / "points.tsv").write_text(
        "point\tstart_s\tend_s\nt0_p0_leak0\t1.0\t1.5\nt0_p0_l0_s0_pad\t1.5\t4.0\nt0_p0_l1_s0_pad\t4.0\t5.0\n"
    )
    assert seconds_by_class(tmp_path) == {"leakage": 0.5, "pad": 3.5}
    with pytest.raises(StudyError, match="is missing"):
        seconds_by_class(tmp_path / "absent")
    (tmp_path / "points.tsv").write_text("point\tstart_s\tend_s\nt0_p0_leak0\t1.0\n")
    with pytest.raises(StudyError, match="unparsed line"):
        seconds_by_class(tmp_path)
    (tmp_path / "points.tsv").write_text("t0_p0_leak0\t1.0\t1.5\n")
    with pytest.raises(StudyError, match="no heading"):
        seconds_by_class(tmp_path)


def test_iteration_counts_of_each_transient(tmp_path):
    log = tmp_path / "session.log"
    log.write_text(
        "ilpc-point t0_p0_leak0\nilpc-end t0_p0_leak0\n"
        "ilpc-point t0_p0_l0_s0_pad\np0_output_delay_rise = 1e-9\n"
        "Transient iterations = 4024\nTransient timepoints = 1233\nilpc-end t0_p0_l0_s0_pad\n"
    )
    assert iterations(log) == {"t0_p0_l0_s0_pad": (4024, 1233)}
    log.write_text("ilpc-point t0_p0_l0_s0_pad\nTransient iterations = 4024\nilpc-end t0_p0_l0_s0_pad\n")
    with pytest.raises(StudyError, match="printed no iteration count"):
        iterations(log)


def test_cost_is_the_iterations_of_points_or_the_seconds_of_a_session():
    assert cost(({}, {"a": (10, 3), "b": (5, 2)}), True) == 15
    assert cost(({}, 12.5, {}), False) == 12.5
