import re

import pytest

from conftest import ROOT
from ilpadcorner import decks, measure, ring
from ilpadcorner.checks import paths
from ilpadcorner.checks.paths import PathError, Report, Row
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.kit import Kit

FAST, TYPICAL, SLOW = "fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"
CORE = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}
PAD = {
    **CORE,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_upper_threshold_pct_fall": 90.0,
}
PORTS = {
    "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_buf_2": ["X", "A", "VDD", "VSS"],
    "sg13g2_IOPadIn": ["vss", "vdd", "iovss", "iovdd", "p2c", "pad"],
    "sg13g2_IOPadOut4mA": ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"],
    "sg13g2_IOPadOut16mA": ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"],
    "sg13g2_IOPadOut30mA": ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"],
    "sg13g2_IOPadTriOut16mA": ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"],
    "sg13g2_IOPadInOut30mA": ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"],
}
SLOW_SUPPLY = SupplyCorner("ss", 1.08, 3.0, [125.0])


@pytest.fixture
def the_ring(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ring.load("rings/ring.toml")


def by_name(the_ring, name):
    return next(path for path in the_ring.paths if path.name == name)


def row(sta_ns, spice_ns, path="out16", edge="rise", run="Liberty", corner=TYPICAL):
    return Row(path, edge, run, sta_ns, spice_ns, corner)


# the gate


def test_just_past_ten_percent_fails_and_just_inside_passes():
    for sta_ns in (1.1001, 0.8999):
        assert paths.judge([row(sta_ns, 1.0)])[0] == [row(sta_ns, 1.0)]
    for sta_ns in (1.0999, 0.9001):
        assert paths.judge([row(sta_ns, 1.0)])[0] == []


def test_the_error_is_taken_against_ngspice():
    assert row(2.2, 2.0).error == pytest.approx(0.1)
    assert not row(2.2002, 2.0).passed
    assert row(1.8002, 2.0).passed


def test_worst_row_in_either_order():
    small, large = row(1.02, 1.0, edge="rise"), row(0.95, 1.0, edge="fall")
    assert paths.judge([small, large])[1] == large
    assert paths.judge([large, small])[1] == large


def test_no_row_or_a_delay_that_is_not_a_number_fails():
    with pytest.raises(PathError, match="no path"):
        paths.judge([])
    with pytest.raises(PathError, match="not a positive number"):
        paths.judge([row(1.0, float("nan"))])
    with pytest.raises(PathError, match="not a positive number"):
        paths.judge([row(1.0, 0.0)])


def test_sdf_min_meets_the_fastest_corner_and_max_the_slowest(the_ring):
    corners = [paths.Corner(name, None, 0.0, None, None) for name in (FAST, TYPICAL, SLOW)]
    figures = {(path.name, name): {edge: paths.Edge(float(k + 1)) for edge in path.edges} for path in the_ring.paths for k, name in enumerate((FAST, TYPICAL, SLOW))}
    reports = {("sdf", "min"): {("out16", "rise"): Report(1.0)}, ("sdf", "max"): {("out16", "rise"): Report(3.0)}}
    rows, _ = paths.compare(the_ring, corners, reports, figures)
    assert [(item.run, item.corner, item.spice_ns) for item in rows] == [("SDF min", FAST, 1.0), ("SDF max", SLOW, 3.0)]


# OpenSTA reports


def block(name, edge, arrival="1.9609", slew_pin=None):
    lines = [
        f"ilpc-path {name} {edge}",
        "Startpoint: launch (rising edge-triggered flip-flop clocked by clk)",
        "     Slew     Delay      Time   Description",
        "   0.0000    0.0000    0.0000 ^ launch/CLK (sg13g2_dfrbpq_1)",
        "   0.1708    0.2594    0.2594 ^ launch/Q (sg13g2_dfrbpq_1)",
    ]
    if slew_pin:
        lines.append(f"   0.5225    1.6324    1.8933 ^ {slew_pin} (sg13g2_IOPadInOut30mA)")
    if arrival is not None:
        lines += [f"                       {arrival}   data arrival time", "", f"                      -{arrival}   data arrival time"]
    return "\n".join(lines + [f"ilpc-path-end {name} {edge}"])


def report_text(the_ring, **changes):
    blocks = []
    for path in the_ring.paths:
        for edge in path.edges:
            blocks.append(changes.get((path.name, edge), block(path.name, edge, slew_pin=path.slew)))
    return "\n".join(blocks) + "\n"


def test_a_full_report_gives_each_arrival_and_the_pad_slew(the_ring):
    reports = paths.parse_report(report_text(the_ring), the_ring, "sta.log")
    assert reports[("out16", "rise")].arrival_ns == 1.9609
    assert reports[("bidirectional", "fall")].slew_ns == 0.5225
    assert reports[("out16", "rise")].slew_ns is None


def test_a_missing_report_fails(the_ring):
    text = report_text(the_ring, **{}).replace(block("out30", "fall"), "")
    with pytest.raises(PathError, match="no report of out30 fall"):
        paths.parse_report(text, the_ring, "sta.log")
    with pytest.raises(PathError, match="no report of loop-back rise"):
        paths.parse_report("", the_ring, "sta.log")


def test_a_report_without_an_arrival_line_fails(the_ring):
    text = report_text(the_ring).replace(block("enable", "rise"), block("enable", "rise", arrival=None) + "\nNo paths found.")
    with pytest.raises(PathError, match="enable rise has no data arrival time"):
        paths.parse_report(text, the_ring, "sta.log")


@pytest.mark.parametrize("garbled", ["1.96O9", "inf", "1.9609 ns"])
def test_an_arrival_line_that_does_not_parse_fails(the_ring, garbled):
    text = report_text(the_ring).replace(block("out16", "rise"), block("out16", "rise", arrival=garbled))
    with pytest.raises(PathError, match="cannot read the arrival of out16 rise"):
        paths.parse_report(text, the_ring, "sta.log")


def test_an_opensta_warning_or_error_fails(the_ring):
    warning = "Warning 190: ring.sdf line 138, instance out4 cell sg13g2_IOPadOut4mA does not match enclosing cell sg13g2_IOPadTriOut16mA."
    with pytest.raises(PathError, match="sta.log:1: OpenSTA says 'Warning 190: ring.sdf line 138"):
        paths.parse_report(warning + "\n" + report_text(the_ring), the_ring, "sta.log")
    text = report_text(the_ring)
    with pytest.raises(PathError, match="OpenSTA says 'Error: ring.v line 3, module ring not found."):
        paths.parse_report(text + "Error: ring.v line 3, module ring not found.\n", the_ring, "sta.log")


def test_a_missing_pad_slew_fails(the_ring):
    text = report_text(the_ring).replace(block("bidirectional", "rise", slew_pin="bidir/pad"), block("bidirectional", "rise"))
    with pytest.raises(PathError, match="no single slew at bidir/pad"):
        paths.parse_report(text, the_ring, "sta.log")
    assert paths.parse_report(text, the_ring, "sta.log", slews=False)[("bidirectional", "rise")].slew_ns is None


COUNT = "cell arcs                            30          {annotated}           {missing}"


def test_an_sdf_that_misses_a_cell_arc_fails(the_ring):
    whole = COUNT.format(annotated=30, missing=0) + "\n" + report_text(the_ring)
    assert paths.parse_report(whole, the_ring, "sta.log", annotated=True)[("enable", "rise")].arrival_ns == 1.9609
    with pytest.raises(PathError, match="annotates 29 of 30 cell arcs, and the log lists 0 arcs left out"):
        paths.parse_report(COUNT.format(annotated=29, missing=1) + "\n" + report_text(the_ring), the_ring, "sta.log", annotated=True)
    # an arc from a pin that the ring ties to a constant may stay unannotated, no other
    tied = COUNT.format(annotated=29, missing=1) + "\n delay   three/c2p -> three/pad\n"
    held = "ilpc-logic three/c2p 1\n"
    assert paths.parse_report(tied + held + report_text(the_ring), the_ring, "sta.log", annotated=True)[("enable", "rise")].arrival_ns == 1.9609
    with pytest.raises(PathError, match="leaves the arc three/c2p -> three/pad unannotated, and three/c2p is tied to no constant"):
        paths.parse_report(tied + report_text(the_ring), the_ring, "sta.log", annotated=True)
    with pytest.raises(PathError, match="no single count"):
        paths.parse_report(report_text(the_ring), the_ring, "sta.log", annotated=True)


def test_each_path_is_listed_for_opensta_with_its_through_edge(the_ring):
    lines = paths.path_lines(the_ring)
    assert "loop-back fall launch_loop/CLK receiver/p2c fall capture_loop/D" in lines
    assert "enable rise launch_enable/CLK three/c2p_en rise pad_tri" in lines
    assert len(lines) == sum(len(path.edges) for path in the_ring.paths)


def test_the_script_reads_what_the_check_sets():
    script = (ROOT / paths.SCRIPT).read_text()
    assert set(re.findall(r"\$::env\((\w+)\)", script)) == {"LIBERTIES", "DESIGN", "TOP", "CONSTRAINTS", "SDF", "PATH_DELAY", "PATHS"}


def test_a_missing_library_or_sdf_fails_before_opensta_runs(the_ring, tmp_path):
    library = tmp_path / "ours.lib"
    with pytest.raises(PathError, match=f"Liberty file {library} is missing"):
        paths.run_sta(the_ring, [library], "max", tmp_path / "run")
    library.write_text("library (ours) {}\n")
    with pytest.raises(PathError, match="SDF file .*ring.sdf is missing"):
        paths.run_sta(the_ring, [library], "min", tmp_path / "run", sdf=tmp_path / "ring.sdf")
    assert not (tmp_path / "run").exists()


def test_a_liberty_header_without_a_threshold_fails(tmp_path):
    header = "".join(f"  {key} : {value:g};\n" for key, value in PAD.items())
    good = tmp_path / "good.lib"
    good.write_text(f"library (ours) {{\n{header}  cell (pad) {{\n  }}\n}}\n")
    assert paths.liberty_header(good) == PAD
    bad = tmp_path / "bad.lib"
    bad.write_text(good.read_text().replace("  slew_upper_threshold_pct_fall : 90;\n", ""))
    with pytest.raises(PathError, match="has no slew_upper_threshold_pct_fall"):
        paths.liberty_header(bad)


# the deck


def enable_deck(the_ring, supply=SLOW_SUPPLY, temp=125.0):
    return paths.deck(the_ring, by_name(the_ring, "enable"), supply, temp, CORE, PAD, PORTS, "* header")


def test_the_enable_deck_holds_the_load_precharge_and_supplies_of_its_corner(the_ring):
    text, point, swing = enable_deck(the_ring)
    assert swing == 3.0
    assert "Vvdd vdd 0 1.08\n" in text and "Viovdd iovdd 0 3\n" in text
    assert "option temp=125\n" in text
    assert "Xthree 0 vdd 0 iovdd high c2p_en_tri pad_tri sg13g2_IOPadTriOut16mA\n" in text
    assert "Xtie high vdd 0 sg13g2_tiehi\n" in text
    # the board load of pad_tri alone; board and the other pads' nets are not in the deck
    assert re.findall(r"^C\S+ .*$", text, re.M) == ["Cload_pad_tri pad_tri 0 2p"]
    assert re.findall(r"^\.ic .*$", text, re.M) == [".ic v(pad_tri)=0"]
    # the 20 to 80 % time of the clock ramp is the 0.1 ns of ring.sdc
    assert "Vclk clk 0 PWL(0n 0 2n 0 2.16667n 1.08 12n 1.08 12.1667n 0)" in text
    assert "meas tran delay_rise trig v(clk) val=0.54 rise=1 td=2n targ v(pad_tri) val=1.5 rise=1 td=2n" in text
    assert "delay_fall" not in text
    assert point.names == ["delay_rise", "before_rise", "after_rise", "ilpc_reach"]
    assert point.end_ns == 12.0


def test_a_pad_precharged_to_iovdd_starts_high(the_ring):
    path = by_name(the_ring, "enable")
    path.precharge = "iovdd"
    text, _, _ = paths.deck(the_ring, path, SLOW_SUPPLY, 125.0, CORE, PAD, PORTS, "* header")
    assert re.findall(r"^\.ic .*$", text, re.M) == [".ic v(pad_tri)=3"]


def test_the_loop_back_deck_loads_the_board_and_launches_both_edges(the_ring):
    typical = SupplyCorner("tt", 1.2, 3.3, [25.0])
    text, point, swing = paths.deck(the_ring, by_name(the_ring, "loop-back"), typical, 25.0, CORE, PAD, PORTS, "* header")
    assert swing == 1.2
    assert re.findall(r"^C\S+ .*$", text, re.M) == ["Cload_board board 0 1p"]
    assert ".ic" not in text
    assert "Vclk clk 0 PWL(0n 0 2n 0 2.16667n 1.2 12n 1.2 12.1667n 0 22n 0 22.1667n 1.2 32n 1.2 32.1667n 0)" in text
    assert "Vdata data 0 PWL(0n 0 0.2n 0 0.366667n 1.2 12n 1.2 12.1667n 0)" in text
    assert "targ v(d_loop) val=0.6 fall=1 td=22n" in text
    assert point.end_ns == 32.0


def test_the_bidirectional_deck_measures_the_pad_slew_from_10_to_90_percent(the_ring):
    typical = SupplyCorner("tt", 1.2, 3.3, [25.0])
    text, point, _ = paths.deck(the_ring, by_name(the_ring, "bidirectional"), typical, 25.0, CORE, PAD, PORTS, "* header")
    assert "meas tran slew_rise trig v(pad_bidir) val=0.33 rise=1 td=2n targ v(pad_bidir) val=2.97 rise=1 td=2n" in text
    assert "meas tran slew_fall trig v(pad_bidir) val=2.97 fall=1 td=22n targ v(pad_bidir) val=0.33 fall=1 td=22n" in text
    assert "slew_fall" in point.names


def test_a_cell_without_its_ports_or_with_an_open_port_fails(the_ring):
    ports = {**PORTS, "sg13g2_tiehi": ["L_HI", "L_LO", "VDD", "VSS"]}
    with pytest.raises(PathError, match="leaves port L_LO of sg13g2_tiehi open"):
        paths.deck(the_ring, by_name(the_ring, "enable"), SLOW_SUPPLY, 125.0, CORE, PAD, ports, "* header")
    ports = {cell: names for cell, names in PORTS.items() if cell != "sg13g2_buf_2"}
    with pytest.raises(PathError, match="no subcircuit sg13g2_buf_2"):
        paths.deck(the_ring, by_name(the_ring, "enable"), SLOW_SUPPLY, 125.0, CORE, PAD, ports, "* header")


def test_an_input_without_a_stimulus_fails(the_ring):
    the_ring.instances["tie"].pins = {"L_HI": "data"}
    path = by_name(the_ring, "enable")
    path.launch = "capture_loop"
    with pytest.raises(PathError, match="input data reaches the deck of enable, but no pin of capture_loop"):
        paths.deck(the_ring, path, SLOW_SUPPLY, 125.0, CORE, PAD, PORTS, "* header")


def test_the_header_takes_the_model_sections_of_the_corner():
    text = paths.header_text(SLOW_SUPPLY, "kit", "ngspice-45", "* pads\n")
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_wcs" in text
    assert ".include pads.spi" in text


# the run's log


def log_text(point, values, name="enable"):
    lines = [f"ilpc-point {name}"] + [f"{key} = {value}" for key, value in values.items()] + [f"ilpc-end {name}"]
    return "\n".join(lines + ["ilpc-session-end"]) + "\n"


GOOD = {"ilpc_reach": "1.250000e-08", "delay_rise": "3.060854e-09 targ= 5.144189e-09 trig= 2.083335e-09", "before_rise": "1.369206e-06", "after_rise": "3.000000e+00"}


def read(the_ring, tmp_path, values):
    _, point, swing = enable_deck(the_ring)
    log = tmp_path / "session.log"
    log.write_text(log_text(point, values))
    return paths.read_log(log, point, the_ring, by_name(the_ring, "enable"), swing, None)


def test_a_complete_log_gives_the_delay(the_ring, tmp_path):
    assert read(the_ring, tmp_path, GOOD)["rise"].delay_ns == pytest.approx(3.060854)


def test_an_unparsed_or_failed_measurement_fails(the_ring, tmp_path):
    with pytest.raises(measure.MeasurementError, match="measurement delay_rise failed"):
        read(the_ring, tmp_path, {**GOOD, "delay_rise": "3.06O854e-09"})
    without = {key: value for key, value in GOOD.items() if key != "after_rise"}
    with pytest.raises(measure.MeasurementError, match="measurement after_rise failed"):
        read(the_ring, tmp_path, without)


def test_a_run_that_stopped_short_fails(the_ring, tmp_path):
    with pytest.raises(measure.MeasurementError, match="stopped at 11.9 ns"):
        read(the_ring, tmp_path, {**GOOD, "ilpc_reach": "1.19e-08"})


def test_a_pad_that_lost_its_precharge_or_never_settled_fails(the_ring, tmp_path):
    with pytest.raises(PathError, match="pad_tri was at 0.301 V as the edge was launched"):
        read(the_ring, tmp_path, {**GOOD, "before_rise": "0.301"})
    assert read(the_ring, tmp_path, {**GOOD, "before_rise": "0.299"})["rise"].delay_ns > 0
    with pytest.raises(PathError, match="at the end of its window"):
        read(the_ring, tmp_path, {**GOOD, "after_rise": "2.69"})


def test_the_step_limit_reaches_the_transient(the_ring):
    text, _, _ = enable_deck(the_ring)
    assert decks.transient(12.0, paths.STEP_PS / 1e3)[0] in text


# the command


def test_a_missing_tool_fails_the_check(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(paths.shutil, "which", lambda tool: None if tool == "sta" else f"/usr/bin/{tool}")
    assert paths.main(["rings/ring.toml", "--build", "build"]) == 1
    assert capsys.readouterr().out.strip() == "FAIL check-paths: sta is not on PATH"


def test_a_missing_netlist_fails_the_check(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(paths.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    assert paths.main(["rings/ring.toml", "--build", str(tmp_path)]) == 1
    assert "sg13g2_io_ilpadcorner.spi is missing" in capsys.readouterr().out


def test_a_triad_set_that_does_not_run_from_fast_to_slow_fails(the_ring):
    corner_set = ring.triad_set(the_ring)
    corner_set.views.triad = [SLOW, TYPICAL, FAST]
    with pytest.raises(paths.PathError, match="from the fast corner to the slow one"):
        paths.triad_corners(the_ring, corner_set, Kit(), "build")


def test_a_pad_precharged_to_iovdd_falls_at_the_first_clock_edge(the_ring):
    enable = by_name(the_ring, "enable")
    enable.precharge, enable.edges = "iovdd", ["fall"]
    assert paths.launches(enable) == ["fall"]
    assert paths.edge_times(the_ring, enable) == {"fall": (paths.FIRST_EDGE_NS, paths.FIRST_EDGE_NS + 0.5 * the_ring.period)}


def test_a_row_missing_without_an_error_fails_the_check(monkeypatch, capsys, tmp_path):
    """Every OpenSTA report, but ngspice figures of two corners only, and no error line."""
    monkeypatch.chdir(ROOT)
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "sg13g2_io_ilpadcorner.spi").write_text("* netlist\n")
    the_ring = ring.load("rings/ring.toml")
    keys = [("liberty", FAST), ("liberty", TYPICAL), ("liberty", SLOW), ("sdf", "min"), ("sdf", "max")]
    reports = {key: {(path.name, edge): Report(1.0, 0.5) for path in the_ring.paths for edge in path.edges} for key in keys}
    figures = {(path.name, corner): {edge: paths.Edge(1.0, 0.5) for edge in path.edges} for path in the_ring.paths for corner in (FAST, TYPICAL)}
    monkeypatch.setattr(paths, "sta_runs", lambda *args, **kwargs: (reports, []))
    monkeypatch.setattr(paths, "spice_runs", lambda *args, **kwargs: (figures, []))
    assert paths.main(["rings/ring.toml", "--build", str(tmp_path)]) == 1
    assert "were not compared" in capsys.readouterr().out
