import dataclasses

import numpy as np
import pytest

from conftest import ROOT
from ilpadcorner import corners, measure, outcap
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.outcap import OutCapError, Probe, capacitance, controls, mean_over_swing, probes, ramped

TYPICAL = SupplyCorner("tt", 1.2, 3.3, [25.0])


def test_every_output_pin_gets_a_probe_and_three_state_pads_a_driver_off_state():
    found = {probe.key: probe.states for probe in probes(["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"])}
    assert found == {
        "sg13g2_IOPadIn/p2c": ("rise", "fall"),
        "sg13g2_IOPadOut4mA/pad": ("rise", "fall"),
        "sg13g2_IOPadTriOut16mA/pad": ("rise", "fall", "off"),
        "sg13g2_IOPadInOut30mA/pad": ("rise", "fall", "off"),
        "sg13g2_IOPadInOut30mA/p2c": ("rise", "fall"),
    }


def test_each_state_sets_the_driver_towards_its_edge():
    pad = Probe("q0", "sg13g2_IOPadInOut30mA", "pad")
    ports = ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]
    assert controls(pad, "rise", 1.2, 3.3, ports) == {"c2p": 1.2, "c2p_en": 1.2}
    assert controls(pad, "fall", 1.2, 3.3, ports) == {"c2p": 0.0, "c2p_en": 1.2}
    assert controls(pad, "off", 1.2, 3.3, ports) == {"c2p": 0.0, "c2p_en": 0.0}
    core = Probe("q1", "sg13g2_IOPadInOut30mA", "p2c")
    assert controls(core, "rise", 1.2, 3.3, ports) == {"hold": 3.3, "c2p": 0.0, "c2p_en": 0.0}
    assert controls(core, "fall", 1.2, 3.3, ports) == {"hold": 0.0, "c2p": 0.0, "c2p_en": 0.0}


def test_a_pad_without_an_enable_has_no_driver_off_state():
    with pytest.raises(OutCapError, match="cannot be turned off"):
        controls(Probe("q0", "sg13g2_IOPadOut4mA", "pad"), "off", 1.2, 3.3, ["c2p", "pad"])


def test_the_forced_pin_carries_the_small_signal(kit):
    pad = outcap.netlist(Probe("q0", "sg13g2_IOPadInOut30mA", "pad"), kit.ports("sg13g2_IOPadInOut30mA"), 1.2, 3.3)
    assert "Vq0_force q0_pad 0 DC 0 AC 1" in pad.splitlines()
    assert "Cq0_p2c q0_p2c 0 1e-15" in pad.splitlines()
    core = outcap.netlist(Probe("q1", "sg13g2_IOPadIn", "p2c"), kit.ports("sg13g2_IOPadIn"), 1.2, 3.3)
    assert "Vq1_force q1_p2c 0 DC 0 AC 1" in core.splitlines() and "Vq1_hold q1_pad 0 DC 0" in core.splitlines()


def plan(kit, pads, supply=TYPICAL, netlist_text="* pads\n"):
    return outcap.Plan(supply, pads, "kit", netlist_text, "ngspice-45", {pad: kit.ports(pad) for pad in pads})


def test_every_level_of_every_state_is_a_point(kit):
    session = plan(kit, ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA"], dataclasses.replace(TYPICAL, temperatures=[-40.0, 25.0]))
    assert len(session.points) == 2 * 3 * outcap.LEVELS
    first = session.points[0]
    assert first.id == "t0_rise_0" and first.names == ["q0_c0", "q0_c1", "q1_c0", "q1_c1"]
    off = [point for point in session.points if "_off_" in point.id]
    assert all(point.names == ["q1_c0", "q1_c1"] for point in off)
    assert session.text.count("ac dec 1 1e+06 1e+07") == len(session.points)
    assert "let q0_c1 = -imag(vq0_force#branch[1]) / (2 * pi * 1e+07)" in session.text
    assert "alter vq0_force dc = 3.3" in session.text


def test_the_cache_key_follows_the_netlist(kit):
    assert plan(kit, ["sg13g2_IOPadOut4mA"]).sha256() != plan(kit, ["sg13g2_IOPadOut4mA"], netlist_text="* other\n").sha256()


def results(session, value=1e-13, high=None, where=None):
    figures = {}
    for point in session.points:
        figures[point.id] = {name: (high if high is not None and name.endswith("_c1") else value) for name in point.names}
    if where is not None:
        del figures[where[0]][where[1]]
    return figures


def test_a_capacitance_just_off_at_the_higher_frequency_fails(kit):
    session = plan(kit, ["sg13g2_IOPadOut4mA"])
    outcap.curves(session, results(session, 1e-13, 1.0099e-13))
    outcap.curves(session, results(session, 1e-13, 0.9901e-13))
    with pytest.raises(OutCapError, match="not a plain capacitance"):
        outcap.curves(session, results(session, 1e-13, 1.0101e-13))


def test_the_frequencies_are_compared_over_the_swing_and_not_level_by_level(kit):
    # the receiver's switching point reads up to 0.7 % apart at one level, which moves the mean little
    session = plan(kit, ["sg13g2_IOPadOut4mA"])
    figures = results(session, 1e-13)
    figures["t0_rise_6"]["q0_c1"] = 1.1e-13
    outcap.curves(session, figures)


@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_a_capacitance_that_is_not_positive_fails(kit, value):
    session = plan(kit, ["sg13g2_IOPadOut4mA"])
    with pytest.raises(OutCapError, match="not positive"):
        outcap.curves(session, results(session, value))


def test_a_missing_level_fails(kit):
    session = plan(kit, ["sg13g2_IOPadOut4mA"])
    with pytest.raises(OutCapError, match="fall at 25 C: level 3 has no figure"):
        outcap.curves(session, results(session, where=("t0_fall_3", "q0_c0")))


def test_the_mean_over_the_swing_is_the_charge_per_volt():
    assert mean_over_swing([0.0, 1.0, 3.0], [2.0, 2.0, 2.0]) == pytest.approx(2.0)
    # C = 1 + V over 0 to 2 V takes 4 units of charge
    assert mean_over_swing(np.linspace(0.0, 2.0, 5), 1.0 + np.linspace(0.0, 2.0, 5)) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "volts, farads, message",
    [
        ([0.0, 1.0], [1.0], "do not fit"),
        ([0.0], [1.0], "do not fit"),
        ([0.0, 1.0, 1.0], [1.0, 1.0, 1.0], "do not increase"),
        ([0.0, 1.0], [1.0, float("nan")], "not a number"),
    ],
)
def test_garbled_levels_fail(volts, farads, message):
    with pytest.raises(OutCapError, match=message):
        mean_over_swing(volts, farads)


def record(by_temp, states=("rise", "fall")):
    key = "sg13g2_IOPadOut4mA/pad"
    return {
        "supply": "slow_1p08V_2p25V",
        "levels": {key: [0.0, 1.0, 2.25]},
        "capacitance": {key: {state: {str(temp): [value] * 3 for temp, value in by_temp.items()} for state in states}},
    }


def test_a_held_out_temperature_is_interpolated_through_its_neighbours():
    # quadratic in temperature, so the interpolation is exact
    figures = {temp: (1.0 + 1e-3 * temp + 1e-5 * temp**2) * 1e-13 for temp in (-40.0, 25.0, 85.0, 125.0)}
    found = capacitance(record(figures), "sg13g2_IOPadOut4mA", "pad", 55.0)
    assert found["rise"] == pytest.approx((1.0 + 0.055 + 0.03025) * 0.1)
    assert capacitance(record(figures), "sg13g2_IOPadOut4mA", "pad", 25.0)["fall"] == pytest.approx(0.103125)
    with pytest.raises(OutCapError, match="outside the swept range"):
        capacitance(record(figures), "sg13g2_IOPadOut4mA", "pad", -45.0)


def test_a_record_without_the_pin_or_an_edge_fails():
    with pytest.raises(OutCapError, match="no output capacitance of sg13g2_IOPadOut16mA/pad"):
        capacitance(record({25.0: 1e-13}), "sg13g2_IOPadOut16mA", "pad", 25.0)
    with pytest.raises(OutCapError, match="no fall state"):
        capacitance(record({25.0: 1e-13}, states=("rise",)), "sg13g2_IOPadOut4mA", "pad", 25.0)


def test_the_ramps_cancel_the_drivers_own_charge():
    # the source's current flows out of the pin: -(C dV/dt + the driver's current)
    farads, volts, driver = 3e-13, 0.2, 5e-12
    up = -(farads * volts + driver)
    down = -(-farads * volts + driver)
    assert ramped(up, down, volts) == pytest.approx(farads)


def test_the_ramps_run_up_and_down_over_the_first_levels(kit):
    probe = Probe("q0", "sg13g2_IOPadOut30mA", "pad")
    text, point, top = outcap.ramp_deck(probe, TYPICAL, 25.0, kit.ports("sg13g2_IOPadOut30mA"), "kit", "* pads\n", "ngspice-45")
    assert top == pytest.approx(outcap.levels(probe, 1.2, 3.3)[outcap.RAMP_LEVELS - 1])
    assert f"PWL(0 0 1e-09 0 1.7e-08 {top:.6g} 1.8e-08 {top:.6g} 3.4e-08 0 3.5e-08 0)" in text
    assert "alter vq0_c2p dc = 0" in text
    assert "meas tran q_up integ i(vq0_force) from=1n to=17n" in text
    assert "meas tran q_down integ i(vq0_force) from=18n to=34n" in text
    assert point.end_ns == 35.0


def test_the_ramps_set_the_pulling_driver_apart_from_the_ac_states(kit, monkeypatch):
    """A swapped state in controls() must not reach the ramps, or the two methods would
    agree on the wrong edge."""
    swapped = {"rise": "fall", "fall": "rise"}
    original = outcap.controls
    monkeypatch.setattr(outcap, "controls", lambda probe, state, *rest: original(probe, swapped.get(state, state), *rest))
    probe = Probe("q0", "sg13g2_IOPadTriOut16mA", "pad")
    text, _, _ = outcap.ramp_deck(probe, TYPICAL, 25.0, kit.ports("sg13g2_IOPadTriOut16mA"), "kit", "* pads\n", "ngspice-45")
    assert "alter vq0_c2p dc = 0" in text
    assert "alter vq0_c2p_en dc = 1.2" in text


def test_a_short_run_gives_plausible_capacitances(tmp_path, monkeypatch, netlist_text):
    """Four levels of two pads at the typical corner in ngspice: the deck runs, the figures
    are positive and of the size that the pads' Liberty gives with the driver off."""
    monkeypatch.setattr(outcap, "LEVELS", 4)
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    corner_set.pads = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA"]
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "sg13g2_io_ilpadcorner.spi").write_text(netlist_text)
    record, path = outcap.run(corner_set, "typ_1p2V_3p3V", tmp_path)
    assert path.is_file() and not list((tmp_path / "fit" / "runs").iterdir())
    for pad in corner_set.pads:
        figures = capacitance(record, pad, "pad", 25.0)
        assert all(0.05 < value < 1.0 for value in figures.values()), figures
    # the session's own charge gave 0.160 pF with the driver off (typ_1p2V_3p3V_25C sample)
    off = capacitance(record, "sg13g2_IOPadTriOut16mA", "pad", 25.0)["off"]
    assert off == pytest.approx(0.160, rel=0.05)


def test_a_run_without_the_netlist_fails(tmp_path):
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    with pytest.raises(OutCapError, match="sg13g2_io_ilpadcorner.spi is missing"):
        outcap.run(corner_set, "typ_1p2V_3p3V", tmp_path)


def test_a_log_cut_short_fails(kit, tmp_path):
    session = plan(kit, ["sg13g2_IOPadOut4mA"])
    log = tmp_path / "session.log"
    log.write_text("ilpc-point t0_rise_0\nq0_c0 = 1e-13\n")
    with pytest.raises(measure.MeasurementError, match="never completed"):
        measure.parse(log, session.points)
