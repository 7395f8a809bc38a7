import re
import tomllib

import pytest

from conftest import ROOT
from ilpadcorner import decks, spice
from ilpadcorner.corners import SupplyCorner
from ilpadcorner.pads import PADS


def session(header, kit, supply, pads=("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA"), version="kit one"):
    instances = []
    for pad in pads:
        slews, loads, _ = header.grid(pad, "pad", "c2p", "combinational")
        instances.append(decks.Instance(f"p{len(instances)}", PADS[pad], "output", slews, loads, kit.ports(pad)))
    return decks.Session(supply, instances, header, version, "* netlist\n", "ngspice-45")


@pytest.fixture
def typical():
    return SupplyCorner("tt", 1.2, 3.3, [25.0])


@pytest.fixture
def slow():
    return SupplyCorner("ss", 1.08, 3.0, [-40.0, 25.0, 125.0])


def test_deck_loads_the_sections_of_its_process(header, kit, typical, slow):
    text = session(header, kit, typical).text()
    assert re.findall(r"^\.lib (\S+) (\S+)$", text, re.M) == [
        ("cornerMOSlv.lib", "mos_tt"),
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerDIO.lib", "dio_tt"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
    ]
    text = session(header, kit, slow).text()
    assert ("cornerRES.lib", "res_wcs") in re.findall(r"^\.lib (\S+) (\S+)$", text, re.M)
    assert ("cornerMOShv.lib", "mos_ss") in re.findall(r"^\.lib (\S+) (\S+)$", text, re.M)


def test_every_temperature_is_set_before_its_points(header, kit, slow):
    plan = session(header, kit, slow)
    lines = plan.text().splitlines()
    temps = [line for line in lines if line.startswith("option temp")]
    assert temps == ["option temp=-40", "option temp=25", "option temp=125"]
    first_point = lines.index("echo ilpc-point t2_leak0")
    assert lines.index("option temp=125") < first_point
    assert {point.temp for point in plan.points} == {-40.0, 25.0, 125.0}


def test_supplies_are_those_of_the_corner(header, kit, slow):
    text = session(header, kit, slow).text()
    assert re.findall(r"^Vp\d_iovdd \S+ 0 (\S+)$", text, re.M) == ["3", "3"]
    assert re.findall(r"^Vp\d_vdd \S+ 0 (\S+)$", text, re.M) == ["1.08", "1.08"]
    assert "val=1.5 rise=1" in text
    assert "val=0.54 rise=1" in text


def test_options_come_from_one_place(header, kit, typical):
    text = session(header, kit, typical).text()
    assert re.findall(r"^\.options (.*)$", text, re.M) == [spice.OPTIONS]
    config = tomllib.loads((ROOT / "signoff" / "ilpadcorner.toml").read_text())
    assert config["spice"]["options"] == spice.OPTIONS


def test_deck_text_names_kit_and_simulator_so_the_key_follows_them(header, kit, typical):
    one = session(header, kit, typical, version="kit one")
    two = session(header, kit, typical, version="kit two")
    assert "* kit: kit one" in one.text() and "* simulator: ngspice-45" in one.text()
    assert one.sha256() != two.sha256()
    assert one.sha256() == session(header, kit, typical, version="kit one").sha256()


def test_step_limit_follows_the_fastest_expected_transition(header, kit, typical):
    plan = session(header, kit, typical)
    plan.text()
    point = next(p for p in plan.points if p.id == "t0_l0_s0_pad")
    fast = decks.expected_transition_ns(PADS["sg13g2_IOPadOut30mA"], 2.0, 3.3)
    slow = decks.expected_transition_ns(PADS["sg13g2_IOPadOut4mA"], 1.0, 3.3)
    assert fast < slow
    step = fast / decks.STEPS_PER_TRANSITION
    assert point.windows["p1"]["step"] == pytest.approx(step)
    block = plan.text().split("echo ilpc-point t0_l0_s0_pad")[1].split("echo ilpc-end")[0]
    tries = re.findall(r"tran (\S+)n (\S+)n 0 (\S+)n", block)
    assert [float(t[2]) for t in tries] == pytest.approx([step, step / 2, step / 4], rel=1e-5)
    assert float(tries[0][1]) >= point.end_ns + 0.5
    assert point.end_ns == max(w["end"] for w in point.windows.values())


def test_input_ramp_follows_the_header_thresholds(header, kit, typical):
    thresholds = decks.Thresholds(header)
    assert thresholds.ramp_ns(0.8, "rise") == pytest.approx(1.0)
    plan = session(header, kit, typical)
    block = plan.text().split("echo ilpc-point t0_l0_s6_pad")[1]
    assert "alter @vp0_c2p[pulse] = [ 0 1.2 0.1n 3.125n 3.125n" in block


def test_measurement_names_are_unique_in_each_point(header, kit, typical):
    plan = session(header, kit, typical)
    plan.text()
    for point in plan.points:
        assert len(point.names) == len(set(point.names))
    assert len(plan.points) == 2 + 7 * 6
