import re
import tomllib

import pytest

from conftest import ROOT
from ilpadcorner import decks, spice
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.grids import session_grid
from ilpadcorner.kit import read_header
from ilpadcorner.pads import PADS

ALL = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]


@pytest.fixture(scope="module")
def full_header(kit):
    return read_header(kit.liberty("typ_1p2V_3p3V_25C"), ALL)


def session(header, kit, supply, pads=("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"), version="kit one", **options):
    instances = []
    for pad in pads:
        grids = {}
        for arc in PADS[pad].arcs:
            grids[arc] = session_grid(header, pad, arc)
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
    text = session(full_header, kit, typical).files()["p0_pad.sp"]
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
    # set again by each pass, because every circuit keeps its own temperature and a pass
    # can run without the ones before it: two pads, each with its operating points and
    # its pad edges
    temps = [line for line in lines if line.startswith("option temp")]
    assert temps[:12] == [f"option temp={temp}" for temp in (-40, 25, 125) for _ in range(4)]
    # then the leakage grid, each pad at each node: -40 to 25 C in four parts, 25 to 125 C in five
    grid = [-23.75, -7.5, 8.75, 45.0, 65.0, 85.0, 105.0]
    assert plan.leakage_temperatures == grid
    assert temps[12:] == [f"option temp={temp:g}" for temp in grid for _ in range(2)]
    assert lines.index("option temp=125") < lines.index("echo ilpc-point t2_p0_leak0")
    assert {point.temp for point in plan.points} == {-40.0, 25.0, 125.0} | set(grid)
    assert {point.group for point in plan.points if point.temp in grid} == {"leakage"}


def test_supplies_and_levels_are_those_of_the_corner(full_header, kit, slow):
    text = session(full_header, kit, slow).text()
    assert re.findall(r"^Vp\d_iovdd \S+ 0 (\S+)$", text, re.M) == ["3", "3"]
    assert re.findall(r"^Vp\d_vdd \S+ 0 (\S+)$", text, re.M) == ["1.08", "1.08"]
    assert "val=0.54 rise=1" in text and "val=1.5 rise=1" in text


def test_options_come_from_one_place(full_header, kit, typical):
    text = session(full_header, kit, typical).text()
    assert set(re.findall(r"^\.options (.*)$", text, re.M)) == {spice.OPTIONS}
    config = tomllib.loads((ROOT / "signoff" / "ilpadcorner.toml").read_text())
    assert config["spice"]["options"] == spice.OPTIONS


def test_deck_text_names_kit_and_simulator_so_the_key_follows_them(full_header, kit, typical):
    one = session(full_header, kit, typical, version="kit one")
    two = session(full_header, kit, typical, version="kit two")
    assert "* kit: kit one" in one.text() and "* simulator: ngspice-45" in one.text()
    assert one.sha256() != two.sha256()
    assert one.sha256() == session(full_header, kit, typical, version="kit one").sha256()


def circuit_of_each_point(plan):
    """The file of the circuit that is current when each point runs."""
    files = [pad.circuit_file(kind) for pad, kind, _ in plan.circuits()]
    current, found = None, {}
    for line in plan.files()["session.sp"].splitlines():
        if line.startswith("setcirc "):
            current = files[len(files) - int(line.split()[1])]
        elif line.startswith("echo ilpc-point "):
            found[line.split()[2]] = current
    return found


def test_each_transient_solves_only_the_pad_it_measures(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    files = plan.files()
    for name, text in files.items():
        if name != "session.sp":
            assert len(re.findall(r"^X", text, re.M)) == 1
    for point, circuit in circuit_of_each_point(plan).items():
        pad = point.split("_")[1]
        kind = "hold" if point.endswith("_disable") else "pad"
        assert circuit == f"{pad}_{kind}.sp"
        assert re.search(rf"^X{pad} ", files[circuit], re.M)
    # every circuit is loaded once, before the first point
    session_text = files["session.sp"]
    assert [line.split()[1] for line in session_text.splitlines() if line.startswith("source ")] == list(files)[1:]
    assert session_text.index("source ") < session_text.index("echo ilpc-point")


def test_step_limit_follows_each_pads_own_expected_transition(full_header, kit, typical):
    plan = session(full_header, kit, typical)
    text = plan.files()["session.sp"]
    for pad, name in (("p0", "sg13g2_IOPadOut4mA"), ("p1", "sg13g2_IOPadOut30mA")):
        point = next(p for p in plan.points if p.id == f"t0_{pad}_l0_s0_pad")
        load = session_grid(full_header, name, "output")[1][0]
        step = decks.expected_transition_ns(PADS[name], load, 3.3) / decks.STEPS_PER_TRANSITION["pad"]
        assert point.windows[pad]["step"] == pytest.approx(step)
        tries = re.findall(r"tran (\S+)n (\S+)n 0 (\S+)n", block(text, point.id))
        assert [float(t[2]) for t in tries] == pytest.approx([step, step / 2, step / 4], rel=1e-5)
        assert float(tries[0][1]) >= point.end_ns + 0.5
        assert point.end_ns == point.windows[pad]["end"]


def test_groups_get_their_own_transients_and_steps(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    plan.text()
    groups = {point.group for point in plan.points if point.load_index == 0 and point.slew_index == 0}
    assert groups == {"pad", "disable", "core"}
    core = next(p for p in plan.points if p.id == "t0_p0_l0_s0_core")
    expected = decks.expected_core_transition_ns(0.001, 0.12) / decks.STEPS_PER_TRANSITION["core"]
    assert core.windows["p0"]["step"] == pytest.approx(expected)
    disable = next(p for p in plan.points if p.id == "t0_p4_l0_s0_disable")
    assert disable.windows["p4"]["step"] == pytest.approx(decks.DISABLE_TRANSITION_NS / decks.STEPS_PER_TRANSITION["disable"])


def test_input_ramp_follows_the_header_thresholds(full_header, kit, typical):
    thresholds = decks.Thresholds(full_header)
    assert thresholds.ramp_ns(0.8, "rise") == pytest.approx(1.0)
    text = session(full_header, kit, typical).text()
    # 2.5 ns between 10 and 90 % is a full ramp of 3.125 ns from 0.1 ns
    assert "alter @vp0_c2p[pwl] = [ 0 0 1e-10 0 3.225e-09 1.2" in block(text, "t0_p0_l0_s6_pad")


def test_disable_holds_the_pad_at_each_edges_first_slew_threshold(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=["sg13g2_IOPadTriOut16mA"])
    files = plan.files()
    assert "Vp0_hold p0_pad 0 PWL(0 0 1 0)" in files["p0_hold.sp"]
    assert "Bp0_pull" not in files["p0_hold.sp"] and "Bp0_pull" in files["p0_pad.sp"]
    lines = block(files["session.sp"], "t0_p0_l0_s0_disable")
    # held at 90 % of iovdd while driven high (1 to Z), then at 10 % while driven low (0 to Z)
    hold = re.search(r"alter @vp0_hold\[pwl\] = \[ (.*) \]", lines).group(1).split()
    assert [float(v) for v in hold[1::2]] == pytest.approx([2.97, 2.97, 0.33, 0.33])
    assert "meas tran p0_disable_before_fall find i(vp0_hold) at=0.1n" in lines
    assert "let p0_disable_half_fall = 0.5 * p0_disable_before_fall" in lines
    assert (
        "meas tran p0_disable_delay_fall trig v(p0_c2p_en) val=0.6 fall=1 td=0.1n "
        "targ i(vp0_hold) val=$&p0_disable_half_fall cross=1 td=0.1n"
    ) in lines
    # the held pad never charges its load, so only the first load is simulated
    assert {p.load_index for p in plan.points if p.group == "disable"} == {0}
    assert len([p for p in plan.points if p.group == "disable"]) == 7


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
    # leakage states and passes of In, three Out, TriOut16mA and InOut30mA; the input
    # arcs have the reach's first load and last slew with the grid studies' twelve added
    # slews and five added loads, Out30mA the energy study's added slew and load, and
    # disable arcs one load
    assert len(plan.points) == (2 + 20 * 12) + 2 * (2 + 7 * 6) + (2 + 8 * 7) + (4 + 7 * 6 + 1 + 7) + (6 + 7 * 6 + 7 + 20 * 12)


def test_slow_corner_windows_cover_its_slower_paths(full_header, kit, typical, slow):
    """ss, 125 C, Out16mA at 1 pF and 0.02 ns rose in 2.286 ns with a 0.707 ns slew,
    settling at 2.750 ns, so the window must reach past 2.750 + 2 * 0.707 = 4.164 ns."""
    hot = SupplyCorner("ss", 1.08, 3.0, [125.0])
    fast = session(full_header, kit, typical, pads=["sg13g2_IOPadOut16mA"])
    slow_plan = session(full_header, kit, hot, pads=["sg13g2_IOPadOut16mA"])
    fast.text()
    slow_plan.text()
    typical_edge = next(p for p in fast.points if p.id == "t0_p0_l0_s0_pad").windows["p0"]["edges"]["output_rise"]
    slow_edge = next(p for p in slow_plan.points if p.id == "t0_p0_l0_s0_pad").windows["p0"]["edges"]["output_rise"]
    assert slow_edge[1] > 4.164
    assert slow_edge[1] - slow_edge[0] > 1.9 * (typical_edge[1] - typical_edge[0])


def test_p2c_load_is_reset_for_the_pad_side_arcs(full_header, kit, typical):
    plan = session(full_header, kit, typical, pads=ALL)
    text = plan.files()["session.sp"]
    # the bidirectional pad is p5; its core transient sets its p2c load, its pad transient resets it
    assert "alter cp5_p2c = 2.4e-14" in block(text, "t0_p5_l4_s0_core")
    assert "alter cp5_p2c = 1e-15" in block(text, "t0_p5_l0_s1_pad")
    # its held circuit keeps the small load throughout
    assert "Cp5_p2c p5_p2c 0 1e-15" in plan.files()["p5_hold.sp"]
    assert "cp5_p2c" not in block(text, "t0_p5_l0_s1_disable")


def test_enable_grid_unlike_the_output_grid_fails_by_name(full_header, kit, typical):
    pad = "sg13g2_IOPadTriOut16mA"
    grids = {arc: session_grid(full_header, pad, arc) for arc in PADS[pad].arcs}
    slews, loads = grids["enable"]
    grids["enable"] = (sorted(slews + [1.8]), loads)
    instance = decks.Instance("p0", PADS[pad], kit.ports(pad), grids)
    plan = decks.Session(typical, [instance], full_header, "kit", "* netlist\n", "ngspice-45")
    with pytest.raises(ValueError, match="need one grid"):
        plan.text()


def test_each_pass_is_announced_with_its_temperature_and_count(full_header, kit, slow):
    plan = session(full_header, kit, slow)
    marks = [line for line in plan.text().splitlines() if line.startswith(f"echo {spice.PASS_MARK}")]
    # three swept temperatures with two passes of each pad (operating points, pad edges)
    # and seven temperatures of the leakage grid, two pads each
    assert len(marks) == 26
    assert marks[0] == f"echo {spice.PASS_MARK} 1 26 -40 sg13g2_IOPadOut4mA pad leakage"
    assert marks[1] == f"echo {spice.PASS_MARK} 2 26 -40 sg13g2_IOPadOut4mA pad pad"
    assert marks[11] == f"echo {spice.PASS_MARK} 12 26 125 sg13g2_IOPadOut30mA pad pad"
    assert marks[-1] == f"echo {spice.PASS_MARK} 26 26 105 sg13g2_IOPadOut30mA pad leakage"
    line = spice.progress(marks[7][len("echo "):], "slow_1p08V_3p0V", 0.0)
    assert line.startswith("session slow_1p08V_3p0V: 25 C, pass 8 of 26 (sg13g2_IOPadOut30mA pad pad), ")
    assert spice.progress("ilpc-point t0_p0_leak0", "x", 0.0) is None
    assert spice.progress(f"{spice.PASS_MARK} 1 6", "x", 0.0) is None


def test_levels_of_the_static_states_are_printed_only_when_asked(full_header, kit, typical):
    plain = session(full_header, kit, typical, pads=("sg13g2_IOPadInOut30mA",))
    asked = session(full_header, kit, typical, pads=("sg13g2_IOPadInOut30mA",), levels=True)
    assert "_v_pad" not in plain.text()
    text = block(asked.text(), "t0_p0_leak0")
    assert "print p0_leak0_v_pad" in text and "print p0_leak0_v_p2c" in text
    assert "p0_leak0_v_p2c" in asked.points[0].names


def window(plan, point_id, edge="output_fall", end=False):
    plan.text()
    start, stop = next(p for p in plan.points if p.id == point_id).windows["p0"]["edges"][edge]
    return stop if end else stop - start


def test_hot_typical_and_fast_corners_and_low_io_supplies_get_longer_windows(full_header, kit):
    """Out30mA at tt, 1.2 V and 3.3 V, 125 C fell at 2 pF with its settling plus two
    transitions at 9.28 ns, 113 % of the window that the 25 C rule gave."""
    pads = ["sg13g2_IOPadOut30mA"]
    typical = session(full_header, kit, SupplyCorner("tt", 1.2, 3.3, [25.0, 125.0]), pads=pads)
    assert window(typical, "t1_p0_l0_s0_pad") == pytest.approx(1.4 * window(typical, "t0_p0_l0_s0_pad"), rel=0.1)
    assert window(typical, "t1_p0_l0_s0_pad", end=True) > 9.28
    fast = session(full_header, kit, SupplyCorner("ff", 1.32, 3.6, [-40.0, 25.0]), pads=pads)
    assert window(fast, "t0_p0_l0_s0_pad") == window(fast, "t1_p0_l0_s0_pad")
    slow = session(full_header, kit, SupplyCorner("ss", 1.08, 3.0, [25.0, 125.0]), pads=pads)
    assert window(slow, "t0_p0_l0_s0_pad") == window(slow, "t1_p0_l0_s0_pad")
    low = session(full_header, kit, SupplyCorner("ss", 1.08, 2.25, [125.0]), pads=pads)
    assert window(low, "t0_p0_l0_s0_pad") > 1.5 * window(slow, "t1_p0_l0_s0_pad")


def test_the_core_group_steps_by_the_process_alone(full_header, kit):
    pads = ["sg13g2_IOPadIn"]
    nominal = session(full_header, kit, SupplyCorner("ss", 1.08, 3.0, [125.0]), pads=pads)
    low = session(full_header, kit, SupplyCorner("ss", 1.08, 2.25, [125.0]), pads=pads)
    nominal.text()
    low.text()
    point = "t0_p0_l3_s4_core"
    step = {plan: next(p for p in plan.points if p.id == point).windows["p0"]["step"] for plan in (nominal, low)}
    assert step[low] == step[nominal]
    assert window(low, point, "input_rise") > 1.5 * window(nominal, point, "input_rise")


def test_leakage_states_run_at_a_small_gmin_and_the_transients_at_the_default(full_header, kit, slow):
    lines = session(full_header, kit, slow).text().splitlines()
    first_op, first_tran = lines.index("op"), next(i for i, line in enumerate(lines) if line.startswith("tran "))
    gmins = [(i, line) for i, line in enumerate(lines) if line.startswith("option gmin")]
    assert gmins[0][1] == "option gmin=1e-15" and gmins[0][0] < first_op
    # set back before the first transient, and once for every block of static states
    assert [line for i, line in gmins if i < first_tran][-1] == "option gmin=1e-12"
    assert len(gmins) == 2 * 20 and decks.LEAKAGE_GMIN == 1e-15 and decks.DEFAULT_GMIN == 1e-12
    study = session(full_header, kit, slow, leakage_temperatures=[55.0], leakage_gmin=1e-16).text()
    assert "option gmin=1e-16" in study and "echo ilpc-point g0_p1_leak1" in study and "g1_" not in study


def test_a_session_of_one_temperature_has_no_leakage_grid(full_header, kit, typical):
    plan = session(full_header, kit, typical)
    marks = [line.split() for line in plan.text().splitlines() if line.startswith(f"echo {spice.PASS_MARK}")]
    assert plan.leakage_temperatures == [] and {mark[4] for mark in marks} == {"25"}
    assert not [point for point in plan.points if point.id.startswith("g")]


def altered(lines):
    """Sources and capacitors that some lines alter."""
    found = set()
    for line in lines:
        match = re.match(r"alter (@v\S+?)\[pwl\]|alter (c\S+) =", line)
        if match:
            found.add(match.group(1) or match.group(2))
    return found


def test_every_pass_sets_all_that_its_figures_read(full_header, kit, slow):
    """A pass is cached under its own text, so it must not lean on state that an earlier
    pass of its circuit left behind: its temperature, gmin, every source and every load."""
    plan = session(full_header, kit, slow, pads=ALL)
    passes = plan.passes()
    by_circuit = {}
    for each in passes:
        by_circuit.setdefault(each.circuit, set()).update(altered(each.lines))
    for each in passes:
        assert each.lines[:2] == ["option noinit", f"option temp={each.temp:g}"]
        everything = by_circuit[each.circuit]
        for point in each.points:
            lines = block("\n".join(each.lines) + "\n", point.id).splitlines()
            if each.part == "leakage":
                assert altered(lines) == {name for name in everything if name.startswith("@")}
            else:
                assert altered(lines) == everything, point.id
        if each.part == "leakage":
            assert each.lines[2] == "option gmin=1e-15" and each.lines[-1] == "option gmin=1e-12"
        else:
            assert each.lines[2] == f"option trtol={decks.TRUNCATION[each.part]}"
            assert not [line for line in each.lines if line.startswith("option gmin")]
    # three-state pads alter both holding pulls, bidirectional ones the input drive too
    pad = next(each for each in passes if each.pad.pad.name == "sg13g2_IOPadInOut30mA" and each.kind == "pad")
    assert {"@vp5_g0", "@vp5_g1", "@vp5_gd", "@vp5_ramp", "cp5_load", "cp5_p2c"} <= by_circuit[pad.circuit]


def test_point_times_take_each_points_start_and_end():
    times = {}
    for seconds, line in enumerate(["ilpc-point t0_p0_leak0", "p0_leak0_vdd = 1e-12", "ilpc-end t0_p0_leak0", "ilpc-point t0_p0_l0_s0_pad"]):
        spice.point_times(line, float(seconds), times)
    assert times == {"t0_p0_leak0": [0.0, 2.0], "t0_p0_l0_s0_pad": [3.0, None]}
    spice.point_times("ilpc-point", 4.0, times)
    spice.point_times("ilpc-end t0_p0_l0_s0_pad extra", 5.0, times)
    assert times["t0_p0_l0_s0_pad"] == [3.0, None]
