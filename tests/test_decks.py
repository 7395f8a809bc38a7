import re
import tomllib

import pytest

from conftest import ROOT
from ilpadcorner import decks, spice
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.kit import read_header
from ilpadcorner.pads import ARC_PINS, PADS

ALL = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]


@pytest.fixture(scope="module")
def full_header(kit):
    return read_header(kit.liberty("typ_1p2V_3p3V_25C"), ALL)


def session(header, kit, supply, pads=("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"), version="kit one", **options):
    instances = []
    for pad in pads:
        grids = {}
        for arc in PADS[pad].arcs:
            slews, loads, _ = header.grid(pad, *ARC_PINS[arc])
            grids[arc] = (slews, loads)
        instances.append(decks.Instance(f"p{len(instances)}", PADS[pad], kit.ports(pad), grids))
    return decks.Session(supply, instances, header, version, "* netlist\n", "ngspice-45", **options)


@pytest.fixture
def typical():
    return SupplyCorner("tt", 1.2, 3.3, [25.0])


@pytest.fixture
def slow():
    return SupplyCorner("ss", 1.08, 3.0, [-40.0, 25.0, 125.0])


def block(text, point):
    return text.split(f"echo ilpc-point {point}\n")[1].split("echo ilpc-end")[0]


def test_deck_loads_the_sections_of_its_process(full_header, kit, typical, slow):
    text = session(full_header, kit, typical).text()
    assert re.findall(r"^\.lib (\S+) (\S+)$", text, re.M) == [
        ("cornerMOSlv.lib", "mos_tt"),
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerDIO.lib", "dio_tt"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
    ]
    sections = re.findall(r"^\.lib (\S+) (\S+)$", session(full_header, kit, slow).text(), re.M)
    assert ("cornerRES.lib", "res_wcs") in sections and ("cornerMOShv.lib", "mos_ss") in sections


def test_every_temperature_is_set_before_its_points(full_header, kit, slow):
    plan = session(full_header, kit, slow)
    lines = plan.text().splitlines()
    assert [line for line in lines if line.startswith("option temp")] == [
        "option temp=-40",
        "option temp=25",
        "option temp=125",
    ]
    assert lines.index("option temp=125") < lines.index("echo ilpc-point t2_leak0")
    assert {point.temp for point in plan.points} == {-40.0, 25.0, 125.0}


def test_supplies_and_levels_are_those_of_the_corner(full_header, kit, slow):
    text = session(full_header, kit, slow).text()
    assert re.findall(r"^Vp\d_iovdd \S+ 0 (\S+)$", text, re.M) == ["3", "3"]
    assert re.findall(r"^Vp\d_vdd \S+ 0 (\S+)$", text, re.M) == ["1.08", "1.08"]
    assert "val=0.54 rise=1" in text and "val=1.5 rise=1" in text


def test_options_come_from_one_place(full_header, kit, typical):
    text = session(full_header, kit, typical).text()
    assert re.findall(r"^\.options (.*)$", text, re.M) == [spice.OPTIONS]
    config = tomllib.loads((ROOT / "signoff" / "ilpadcorner.toml").read_text())
    assert config["spice"]["options"] == spice.OPTIONS


def test_deck_text_names_kit_and_simulator_so_the_key_follows_them(full_header, kit, typical):
    one = session(full_header, kit, typical, version="kit one")
    two = session(full_header, kit, typical, version="kit two")
    assert "* kit: kit one" in one.text() and "* simulator: ngspice-45" in one.text()
    assert one.sha256() != two.sha256()
    assert one.sha256() == session(full_header, kit, typical, version="kit one").sha256()


def test_step_limit_follows_the_fastest_expected_transition(full_header, kit, typical):
    plan = session(full_header, kit, typical)
    text = plan.text()
    point = next(p for p in plan.points if p.id == "t0_l0_s0_pad")
    fast = decks.expected_transition_ns(PADS["sg13g2_IOPadOut30mA"], 2.0, 3.3)
    assert fast < decks.expected_transition_ns(PADS["sg13g2_IOPadOut4mA"], 1.0, 3.3)
    step = fast / decks.STEPS_PER_TRANSITION
    assert point.windows["p1"]["step"] == pytest.approx(step)
    tries = re.findall(r"tran (\S+)n (\S+)n 0 (\S+)n", block(text, "t0_l0_s0_pad"))
    assert [float(t[2]) for t in tries] == pytest.approx([step, step / 2, step / 4], rel=1e-5)
    assert float(tries[0][1]) >= point.end_ns + 0.5
    assert point.end_ns == max(w["end"] for w in point.windows.values())


def test_groups_get_their_own_transients_and_steps(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    plan.text()
    groups = {point.group for point in plan.points if point.load_index == 0 and point.slew_index == 0}
    assert groups == {"pad", "disable", "core"}
    core = next(p for p in plan.points if p.id == "t0_l0_s0_core")
    expected = decks.expected_core_transition_ns(0.024, 0.12) / decks.STEPS_PER_TRANSITION
    assert core.windows["p0"]["step"] == pytest.approx(expected)
    disable = next(p for p in plan.points if p.id == "t0_l0_s0_disable")
    constant = PADS["sg13g2_IOPadTriOut16mA"].pull_ohm * (1.0 + decks.PAD_ALLOWANCE_PF) * 1e-3
    assert disable.windows["p4"]["step"] == pytest.approx(constant / decks.DISABLE_STEPS_PER_CONSTANT)


def test_idle_pads_are_held_at_rest(full_header, kit, typical):
    text = session(full_header, kit, typical, pads=ALL).text()
    core = block(text, "t0_l0_s0_core")
    # the output pad only waits, its driver on and low
    assert "alter @vp1_c2p[pwl] = [ 0 0 1e-09 0 ]" in core
    # the bidirectional pad has its driver off and the ideal drive on
    assert "alter @vp5_c2p_en[pwl] = [ 0 0 1e-09 0 ]" in core
    assert "alter @vp5_gd[pwl] = [ 0 1 1e-09 1 ]" in core


def test_input_ramp_follows_the_header_thresholds(full_header, kit, typical):
    thresholds = decks.Thresholds(full_header)
    assert thresholds.ramp_ns(0.8, "rise") == pytest.approx(1.0)
    text = session(full_header, kit, typical).text()
    # 2.5 ns between 10 and 90 % is a full ramp of 3.125 ns from 0.1 ns
    assert "alter @vp0_c2p[pwl] = [ 0 0 1e-10 0 3.225e-09 1.2" in block(text, "t0_l0_s6_pad")


def test_disable_counts_from_the_level_before_the_edge(full_header, kit, typical):
    text = session(full_header, kit, typical, pads=["sg13g2_IOPadTriOut16mA"]).text()
    lines = block(text, "t0_l0_s0_disable")
    assert "meas tran p0_disable_before_fall find v(p0_pad) at=0.1n" in lines
    assert "let p0_disable_level_fall = p0_disable_before_fall - 0.33" in lines
    assert "targ v(p0_pad) val=$&p0_disable_level_fall fall=1 td=0.1n" in lines
    assert "let p0_disable_level_rise = p0_disable_before_rise + 0.33" in lines


def test_leakage_states_leave_no_pad_floating(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    by_pad = {pad.pad.name: pad.leakage_states() for pad in plan.pads}
    assert [when for when, _ in by_pad["sg13g2_IOPadIn"]] == ["!pad", "pad"]
    assert [when for when, _ in by_pad["sg13g2_IOPadOut4mA"]] == ["!c2p", "c2p"]
    tri = dict(by_pad["sg13g2_IOPadTriOut16mA"])
    assert tri["!c2p_en&!c2p&!pad"]["g0"] == decks.HOLD_SIEMENS
    assert tri["!c2p_en&c2p&pad"]["g1"] == decks.HOLD_SIEMENS
    bidirectional = dict(by_pad["sg13g2_IOPadInOut30mA"])
    assert len(bidirectional) == 6
    assert bidirectional["!c2p_en&c2p&!pad"]["gd"] == decks.DRIVE_SIEMENS


def test_measurement_names_are_unique_in_each_point(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    plan.text()
    for point in plan.points:
        assert len(point.names) == len(set(point.names))
    assert len(plan.points) == 6 + 3 * 7 * 6


def test_slow_corner_windows_cover_its_slower_paths(full_header, kit, typical, slow):
    """ss, 125 C, Out16mA at 1 pF and 0.02 ns rose in 2.286 ns with a 0.707 ns slew,
    settling at 2.750 ns, so the window must reach past 2.750 + 2 * 0.707 = 4.164 ns."""
    hot = SupplyCorner("ss", 1.08, 3.0, [125.0])
    fast = session(full_header, kit, typical, pads=["sg13g2_IOPadOut16mA"])
    slow_plan = session(full_header, kit, hot, pads=["sg13g2_IOPadOut16mA"])
    fast.text()
    slow_plan.text()
    typical_edge = next(p for p in fast.points if p.id == "t0_l0_s0_pad").windows["p0"]["edges"]["output_rise"]
    slow_edge = next(p for p in slow_plan.points if p.id == "t0_l0_s0_pad").windows["p0"]["edges"]["output_rise"]
    assert slow_edge[1] > 4.164
    assert slow_edge[1] - slow_edge[0] > 1.9 * (typical_edge[1] - typical_edge[0])


def test_p2c_load_is_reset_for_the_pad_side_arcs(full_header, kit, typical):
    text = session(full_header, kit, typical, pads=ALL).text()
    # the bidirectional pad is p5; its core transient sets its p2c load, the others reset it
    assert "alter cp5_p2c = 2.4e-14" in block(text, "t0_l0_s0_core")
    for group in ("pad", "disable"):
        assert "alter cp5_p2c = 1e-15" in block(text, f"t0_l0_s1_{group}")
