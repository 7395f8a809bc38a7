import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT
from ilpadcorner import corners, library, ring
from ilpadcorner.kit import Kit, read_library
from ilpadcorner.views import sdf
from ilpadcorner.views.sdf import SdfError

TRIAD = ("fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C")
DCALC = (CASES / "sdf_dcalc_typ.txt").read_text()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The ring's SDF written from the committed Liberty samples of the triad set."""
    build = tmp_path_factory.mktemp("build")
    for corner in TRIAD:
        folder = build / "liberty" / corner
        folder.mkdir(parents=True)
        (folder / f"ilpadcorner_{corner}.lib").symlink_to(ROOT / "liberty" / corner / f"ilpadcorner_{corner}.lib")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        path = sdf.write("rings/ring.toml", build, build / "sdf")
    finally:
        os.chdir(cwd)
    return build, path.read_text()


# report_dcalc
def test_every_pad_arc_edge_is_read_with_its_slew_and_load():
    arcs = sdf.parse_dcalc(DCALC)
    rise = arcs[("out4/c2p", "out4/pad")][("combinational", "cell_rise")]
    assert (rise.slew, rise.load, rise.delay) == (0.121726, 1.111476, 1.403655)
    disable = arcs[("three/c2p_en", "three/pad")]
    assert set(disable) == {
        ("three_state_enable", "cell_rise"),
        ("three_state_enable", "cell_fall"),
        ("three_state_disable", "cell_rise"),
        ("three_state_disable", "cell_fall"),
    }
    assert disable[("three_state_disable", "cell_fall")].slew == 0.078398
    assert arcs[("receiver/pad", "receiver/p2c")][("combinational", "cell_rise")].delay == -0.143506


def test_the_receiver_of_a_bidirectional_pad_is_read_at_the_boards_driver():
    """report_dcalc gives bidir's pad to p2c once at the port's slew and once at the pad's
    own; the first holds, because the arc needs the pad's driver off."""
    arcs = sdf.parse_dcalc(DCALC)[("bidir/pad", "bidir/p2c")]
    assert arcs[("combinational", "cell_rise")].slew == 0.0
    assert arcs[("combinational", "cell_fall")].delay == 0.359434


def test_an_edge_given_twice_on_a_driven_arc_fails():
    block = DCALC[DCALC.index("ilpc-arc out4/c2p out4/pad") : DCALC.index("ilpc-arc", DCALC.index("ilpc-arc out4/c2p out4/pad") + 1)]
    twice = block + block.replace("ilpc-arc out4/c2p out4/pad\n", "")
    with pytest.raises(SdfError, match="twice"):
        sdf.parse_dcalc(twice)


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("------- input_net_transition = 0.121726", "-------", "no slew or delay"),
        ("Delay = 1.403655", "Delay =", "no slew or delay"),
        ("input_net_transition = 0.121726", "input_net_transition = 0.12x", "not a number"),
        ("c2p ^ -> pad ^", "c2p ^ -> pad v", "not a positive-unate edge"),
        ("c2p_en ^ -> pad Z1", "c2p_en ^ -> pad ZX", "cannot read"),
    ],
)
def test_a_garbled_report_fails(old, new, words):
    assert old in DCALC
    with pytest.raises(SdfError, match=words):
        sdf.parse_dcalc(DCALC.replace(old, new, 1))


# OpenSTA's own SDF
OPENSTA = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "ring") (DIVIDER /) (TIMESCALE 1ns)
 (CELL (CELLTYPE "ring") (INSTANCE)
  (DELAY (ABSOLUTE (INTERCONNECT clk launch/CLK (0.0000::0.0000)))))
 (CELL (CELLTYPE "sg13g2_dfrbpq_1") (INSTANCE launch)
  (DELAY (ABSOLUTE (IOPATH CLK Q (0.1516::0.1527) (0.1487::0.1496)) (IOPATH RESET_B Q () (0.0000::0.0000))))
  (TIMINGCHECK (SETUP (posedge D) (posedge CLK) (0.1149::0.1150))))
 (CELL (CELLTYPE "sg13g2_IOPadOut4mA") (INSTANCE out4)
  (DELAY (ABSOLUTE (IOPATH c2p pad (1.4036::1.4037) (1.2054::1.2054))))))
"""


def test_core_paths_take_the_late_value_and_leave_out_pads():
    paths = sdf.core_paths(sdf.parse_sdf(OPENSTA), {"sg13g2_IOPadOut4mA"})
    assert paths == {
        ("launch", "sg13g2_dfrbpq_1", None, "CLK", "Q"): [0.1527, 0.1496],
        ("launch", "sg13g2_dfrbpq_1", None, "RESET_B", "Q"): [None, 0.0],
    }


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("(0.0000::0.0000)))))", "(0.0000::0.0012)))))", "wire delay"),
        ("(IOPATH CLK Q (0.1516::0.1527)", "(IOPATH CLK Q (0.1516::x)", "not a number"),
        ("(TIMESCALE 1ns)", "(TIMESCALE 1ns", "open"),
        ("(DELAYFILE", "(DELAYFIL", "no DELAYFILE"),
    ],
)
def test_a_garbled_or_wired_opensta_sdf_fails(old, new, words):
    with pytest.raises(SdfError, match=words):
        sdf.core_paths(sdf.parse_sdf(OPENSTA.replace(old, new, 1)), {"sg13g2_IOPadOut4mA"})


def test_an_arc_that_opensta_writes_as_zero_at_every_corner_fails():
    trees = {corner: sdf.parse_sdf(OPENSTA) for corner in TRIAD}

    class Views:
        triad, typical = TRIAD, TRIAD[1]

    with pytest.raises(SdfError, match="RESET_B Q is zero at every corner"):
        sdf.core_records(None, Views, trees)
    reset = OPENSTA.replace("(IOPATH RESET_B Q () (0.0000::0.0000))", "(IOPATH RESET_B Q () (0.2630::0.2637))")
    records = sdf.core_records(None, Views, {corner: sdf.parse_sdf(reset) for corner in TRIAD})
    assert "(IOPATH RESET_B Q () (0.2637:0.2637:0.2637))" in records["launch"][1]


@pytest.mark.parametrize(
    "when, condition",
    [("!c2p_en", "c2p_en == 1'b0"), ("c2p_en&!c2p", "c2p_en == 1'b1 && c2p == 1'b0")],
)
def test_a_liberty_when_becomes_an_sdf_condition(when, condition):
    assert sdf.sdf_condition(when, "case") == condition


@pytest.mark.parametrize("when", ["c2p_en|c2p", "!!c2p_en", "(c2p_en)"])
def test_a_when_that_is_no_product_of_literals_fails(when):
    with pytest.raises(SdfError, match="not a product"):
        sdf.sdf_condition(when, "case")


# the written file
def cell(text, instance):
    match = re.search(rf"\(INSTANCE {instance}\)\n  \(DELAY\n   \(ABSOLUTE\n(.*?)\n   \)", text, re.S)
    assert match, f"no cell {instance}"
    return match.group(1)


def test_every_instance_with_a_delay_arc_has_its_cell(written):
    _, text = written
    instances = re.findall(r"\(INSTANCE (\w+)\)", text)
    assert sorted(instances) == sorted(
        ["bidir", "capture_bidir", "capture_heavy", "capture_loop", "drive_bidir", "drive_enable", "drive_heavy",
         "drive_loop", "launch_bidir", "launch_enable", "launch_heavy", "launch_loop", "launch_out16", "launch_out30",
         "out16", "out30", "out4", "out4_heavy", "receive_heavy", "receive_loop", "receiver", "receiver_heavy", "three"]
    )
    assert text.splitlines()[0].startswith("// Generated by ilpadcorner.views.sdf")
    assert '(PROGRAM "ilpadcorner.views.sdf")' in text
    # the pins that the tie cell holds high never switch, so their arcs are written empty
    assert "(IOPATH c2p_en pad () () () () () ())" in cell(text, "bidir")
    assert "(IOPATH c2p pad () ())" in cell(text, "three")


def test_three_state_paths_have_six_values_and_the_receiver_its_condition(written):
    _, text = written
    enable = re.search(r"\(IOPATH c2p_en pad ((?:\([^()]*\) ?){6})\)", cell(text, "three"))
    assert enable, "c2p_en to pad has not six values"
    values = re.findall(r"\(([^()]*)\)", enable.group(1))
    assert values[0] == values[3] and values[1] == values[5]
    assert values[2] != values[4]
    assert "(COND c2p_en == 1'b0 (IOPATH pad p2c " in cell(text, "bidir")
    assert "COND" not in cell(text, "three")


def test_every_triad_is_ordered_and_a_negative_input_delay_is_kept(written):
    _, text = written
    triads = [tuple(float(value) for value in match) for match in re.findall(r"\((-?[\d.]+):(-?[\d.]+):(-?[\d.]+)\)", text)]
    assert len(triads) > 40
    assert all(low <= typical <= high for low, typical, high in triads)
    receiver = re.search(r"\(IOPATH pad p2c \((-?[\d.]+):", cell(text, "receiver"))
    assert float(receiver.group(1)) < 0


def test_the_typical_value_is_the_liberty_at_openstas_point(written):
    """One value worked from the table's four neighbours at the point OpenSTA gave."""
    build, text = written
    corner = "typ_1p2V_3p3V_25C"
    log = (build / "sdf" / corner / "sta.log").read_text()
    point = sdf.parse_dcalc(log)[("out4/c2p", "out4/pad")][("combinational", "cell_rise")]
    path = library.library_path(build, corner)
    table = library.arc_tables(path, "sg13g2_IOPadOut4mA", "output", SdfError, read_library(path))["cell_rise"]
    i = max(k for k, value in enumerate(table.index_1) if value <= point.slew)
    j = max(k for k, value in enumerate(table.index_2) if value <= point.load)
    (x0, x1), (y0, y1) = table.index_1[i : i + 2], table.index_2[j : j + 2]
    f = table.values
    u, v = (point.slew - x0) / (x1 - x0), (point.load - y0) / (y1 - y0)
    worked = (1 - u) * (1 - v) * f[i, j] + u * (1 - v) * f[i + 1, j] + (1 - u) * v * f[i, j + 1] + u * v * f[i + 1, j + 1]
    typical = re.search(r"\(IOPATH c2p pad \([-\d.]+:([-\d.]+):", cell(text, "out4")).group(1)
    assert typical == f"{worked:.4f}"
    # OpenSTA's own delay at that point agrees to its printed digits
    assert abs(point.delay - worked) < 1e-6


def test_a_pad_driven_by_a_standard_cell_is_looked_up_at_the_pad_threshold_slew(written):
    """The buffer's slew, measured at 20 to 80 %, reaches the pad, measured at 10 to 90 %,
    as 0.8 / 0.6 of itself (design review finding 14)."""
    build, _ = written
    corner = "typ_1p2V_3p3V_25C"
    script = build / "slew.tcl"
    script.write_text(
        "\n".join(
            [
                "read_liberty $::env(STDCELL)",
                f"read_liberty {library.library_path(build, corner)}",
                f"read_verilog {ROOT / 'rings' / 'ring.v'}",
                "link_design ring",
                f"read_sdc {ROOT / 'rings' / 'ring.sdc'}",
                "report_dcalc -from drive_loop/A -to drive_loop/X -digits 6",
            ]
        )
        + "\n"
    )
    stdcell = ring.stdcell_liberty(Kit(), corners.load(ROOT / "corners" / "ci.toml"), corner)
    result = subprocess.run(
        ["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, env={**os.environ, "STDCELL": stdcell}
    )
    slews = re.findall(r"^Slew = (\S+)$", result.stdout, re.M)
    assert len(slews) == 2, result.stdout + result.stderr
    log = (build / "sdf" / corner / "sta.log").read_text()
    arcs = sdf.parse_dcalc(log)[("out4/c2p", "out4/pad")]
    for buffer_slew, table in zip(slews, ("cell_rise", "cell_fall")):
        assert arcs[("combinational", table)].slew == pytest.approx(float(buffer_slew) * 0.8 / 0.6, abs=2e-6)


def test_a_missing_library_fails(tmp_path):
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        with pytest.raises(SdfError, match="is missing"):
            sdf.write("rings/ring.toml", tmp_path, tmp_path / "sdf")
    finally:
        os.chdir(cwd)


# a value outside a pad table's range


def small_table():
    import numpy as np

    from ilpadcorner.tables import Table

    return Table([0.12, 3.5, 19.0], [0.001, 0.024, 0.24], np.arange(9.0).reshape(3, 3))


@pytest.mark.parametrize("slew, load", [(0.12, 0.001), (19.0, 0.24), (0.12, 0.24), (19.0, 0.001)])
def test_a_point_at_the_tables_ends_is_written(slew, load):
    sdf.refuse_outside(small_table(), sdf.Point(slew, load, 0.0), "receiver pad to p2c cell_rise at typ")


@pytest.mark.parametrize(
    "slew, load, words",
    [
        (0.1199, 0.01, "slew 0.1199 ns against 0.12 to 19"),
        (19.001, 0.01, "slew 19.001 ns against 0.12 to 19"),
        (1.0, 0.00099, "load 0.00099 pF against 0.001 to 0.24"),
        (1.0, 0.2401, "load 0.2401 pF against 0.001 to 0.24"),
    ],
)
def test_a_point_just_past_either_end_is_refused(slew, load, words):
    with pytest.raises(SdfError, match=f"receiver pad to p2c cell_rise at typ: OpenSTA reads the table outside its range, {re.escape(words)}"):
        sdf.refuse_outside(small_table(), sdf.Point(slew, load, 0.0), "receiver pad to p2c cell_rise at typ")


# start pins that the ring ties to a constant

def test_the_pins_that_opensta_holds_are_read():
    log = "ilpc-logic bidir/c2p_en 1\nilpc-arc bidir/c2p_en bidir/pad\nilpc-logic bidir/c2p X\nilpc-logic low/c2p 0\n"
    assert sdf.parse_held(log) == {"bidir/c2p_en": "1", "low/c2p": "0"}


def test_a_garbled_logic_value_fails():
    with pytest.raises(SdfError, match="gives bidir/c2p_en the logic value 'Z', which is not 0, 1 or X"):
        sdf.parse_held("ilpc-logic bidir/c2p_en Z\n")
