import re
import shutil
import subprocess

import pytest

from ilpadcorner import netlist, spice
from ilpadcorner.kit import KitError


def test_every_antenna_diode_calls_the_copy(netlist_text):
    instances = [line for line in netlist_text.splitlines() if line[:1] in "xX"]
    assert not [line for line in instances if " dantenna " in f" {line} "]
    assert len([line for line in instances if " dantenna_notransit " in line]) == 7


def test_the_copy_has_no_transit_time(netlist_text):
    cards = [line for line in netlist_text.splitlines() if line.startswith(".MODEL")]
    assert [card.split()[1] for card in cards] == ["darea_notransit", "dperim_notransit"]
    assert all(re.search(r"\btt=0\)", card) for card in cards)


def test_sub_node_is_tied_only_where_iovss_is_a_port(netlist_text):
    protection = netlist._subckt(netlist_text, "sg13g2_SecondaryProtection")
    assert "XR pad core iovss rppd" in protection
    clamp_resistor = netlist._subckt(netlist_text, "sg13g2_RCClampResistor")
    assert "sub!" in clamp_resistor


def test_diode_library_without_dantenna_fails():
    with pytest.raises(KitError, match="no subcircuit dantenna"):
        netlist.antenna_copy(".MODEL darea D (is=1e-19 tt=7e-7)\n")


def test_dantenna_without_transit_time_fails():
    text = ".subckt dantenna 1 2\nD1 1 2 darea area=1\n.ends dantenna\n.MODEL darea D (is=1e-19)\n"
    with pytest.raises(KitError, match="no model with a transit time"):
        netlist.antenna_copy(text)


DECK = """* rising edge of sg13g2_IOPadOut16mA, {name}
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.options {options}
Vvdd vdd 0 1.2
Vvss vss 0 0
Viovdd iovdd 0 3.3
Viovss iovss 0 0
Vc2p c2p 0 PULSE(0 1.2 0.1n 0.025n 0.025n 100n 200n)
X1 vss vdd iovss iovdd c2p pad sg13g2_IOPadOut16mA
Cload pad 0 1p
.control
set num_threads=1
option noinit
tran 2p 3n 0 2p
meas tran delay trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1
meas tran slew trig v(pad) val=0.33 rise=1 targ v(pad) val=2.97 rise=1
.endc
.end
"""


def _edge(folder, kit, name, netlist_path):
    folder.mkdir()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    shutil.copy(netlist_path, folder / "pads.spi")
    (folder / "edge.sp").write_text(DECK.format(name=name, netlist="pads.spi", options=spice.OPTIONS))
    result = subprocess.run(
        ["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment()
    )
    values = dict(re.findall(r"^(delay|slew)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(values) == {"delay", "slew"}, result.stdout[-2000:] + result.stderr[-2000:]
    return {key: float(value) for key, value in values.items()}


def test_copy_matches_the_kit_netlist_on_a_rising_edge(tmp_path, kit, netlist_text):
    """The rising edge converges with the kit's own dantenna, so both netlists can be compared."""
    generated = tmp_path / "generated.spi"
    generated.write_text(netlist_text)
    original = _edge(tmp_path / "original", kit, "kit netlist", kit.spice)
    copy = _edge(tmp_path / "copy", kit, "generated netlist", generated)
    assert 1.0e-9 < original["delay"] < 2.0e-9
    assert abs(copy["delay"] - original["delay"]) < 0.1e-12
    assert abs(copy["slew"] - original["slew"]) < 0.1e-12


FINGERS = """.subckt clamp iovss pad gate
Xg0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xg1 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
Xg2 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=2
Xother iovss other pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xwide iovss gate pad iovss sg13_hv_nmos l=0.6um w=8.8um
Xfingers iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um ng=2
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends clamp
"""


def test_parallel_fingers_merge_in_either_orientation():
    lines = netlist.merge_parallel(FINGERS).splitlines()
    assert "Xg0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=4" in lines
    assert not [line for line in lines if line.startswith(("Xg1", "Xg2"))]


def test_fingers_that_differ_stay_apart():
    lines = netlist.merge_parallel(FINGERS).splitlines()
    for name in ("Xother", "Xwide", "Xfingers", "XDGATE"):
        assert len([line for line in lines if line.startswith(name + " ")]) == 1


def test_generated_clamps_carry_their_finger_count(netlist_text):
    clamp = netlist._subckt(netlist_text, "sg13g2_Clamp_N15N15D")
    assert "Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um m=15" in clamp
    clamp = netlist._subckt(netlist_text, "sg13g2_Clamp_P15N15D")
    assert "sg13_hv_pmos l=0.6um w=6.66um m=30" in clamp
