import shutil

import pytest

from conftest import ROOT
from ilpadcorner import ring
from ilpadcorner.kit import Kit
from ilpadcorner.makevars import main as makevars
from ilpadcorner.ring import RingError


@pytest.fixture
def copy(tmp_path, monkeypatch):
    """The ring and its corner set in tmp_path, which becomes the working folder."""
    for name in ("rings", "corners"):
        shutil.copytree(ROOT / name, tmp_path / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_the_committed_ring_reads_with_its_loads_and_paths(copy):
    pad_ring = ring.load("rings/ring.toml")
    assert sorted(instance.cell for instance in pad_ring.pads()) == [
        "sg13g2_IOPadIn", "sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
        "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA",
    ]
    assert pad_ring.loads == {"board": 1.0, "board_heavy": 9.8, "pad_bidir": 1.0, "pad_out16": 3.0, "pad_out30": 4.0, "pad_tri": 2.0}
    assert pad_ring.transitions["clk"] == 0.1 and pad_ring.period == 20
    assert pad_ring.net_of("receiver/pad") == pad_ring.net_of("out4/pad") == "board"
    assert [path.name for path in pad_ring.paths] == ["loop-back", "bidirectional", "enable", "out16", "out30"]


@pytest.mark.parametrize(
    "file, old, new, words",
    [
        ("ring.v", "sg13g2_buf_1 receive_loop (.A(p2c_loop), .X(d_loop));", "sg13g2_buf_1 receive_loop (.A(p2c_loop) .X(d_loop));", "cannot read"),
        ("ring.v", "inout pad_bidir;", "", "declarations differ"),
        ("ring.v", "sg13g2_IOPadOut16mA out16", "sg13g2_IOPadOut16mA out30", "appears twice"),
        ("ring.sdc", "set_load 3.0 [get_ports pad_out16]", "set_load 3.0 [get_port pad_out16]", "line 16"),
        ("ring.sdc", "set_load 3.0 [get_ports pad_out16]", "set_load 3.O [get_ports pad_out16]", "not a number"),
        ("ring.sdc", "set_load 3.0 [get_ports pad_out16]", "set_load 3.0 [get_nets pad_out61]", "no net"),
        ("ring.sdc", "create_clock -name clk -period 20 [get_ports clk]", "", "no clock"),
        ("ring.sdc", "set_clock_transition 0.1 [get_clocks clk]", "", "no clock transition"),
        ("ring.sdc", "set_clock_transition 0.1 [get_clocks clk]", "set_clock_transition 0.2 [get_clocks clk]", "differs from the input transition"),
        ("ring.toml", 'launch = "launch_loop"', 'launch = "launch_lop"', "no instance"),
        ("ring.toml", 'through = "receiver/p2c"', 'through = "receiver/p2x"', "no pin"),
        ("ring.toml", 'edges = ["rise"]', 'edges = ["up"]', "not rise and fall"),
        ("ring.toml", 'precharge = "iovss"', 'precharge = "vss"', "not iovss or iovdd"),
        ("ring.toml", 'precharge = "iovss"', 'precharge = "iovdd"', "cannot time rise"),
        ("ring.toml", 'top = "ring"', 'top = "rung"', "no module rung"),
        ("ring.toml", 'design = "rings/ring.v"', 'design = "rings/rung.v"', "is missing"),
    ],
)
def test_a_garbled_ring_fails(copy, file, old, new, words):
    edit(copy / "rings" / file, old, new)
    with pytest.raises(RingError, match=words):
        ring.load("rings/ring.toml")


def test_the_standard_cells_are_those_of_the_operating_corner(copy):
    corner_set = ring.triad_set(ring.load("rings/ring.toml"))
    names = [ring.stdcell_liberty(Kit(), corner_set, corner).name for corner in corner_set.views.triad]
    assert names == ["sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"]
    with pytest.raises(RingError, match="no corner"):
        ring.stdcell_liberty(Kit(), corner_set, "typ_1p2V_3p3V_85C")


def test_a_corner_set_finds_its_rings_and_make_writes_their_sdf(copy, capsys):
    assert ring.rings_of("corners/ci.toml") == [ring.Path("rings/ring.toml")]
    assert ring.rings_of("corners/lowio.toml") == []
    makevars(["corners/ci.toml", "build"])
    out = capsys.readouterr().out
    assert "RINGS := rings/ring.toml" in out and "SDF := build/sdf/ring.sdf" in out
    assert "\t$(PY) -m ilpadcorner.views.sdf rings/ring.toml --build $(BUILD)" in out


def test_a_second_ring_of_one_set_fails(copy):
    (copy / "rings" / "chip.toml").write_text((copy / "rings" / "ring.toml").read_text().replace('top = "ring"', 'top = "chip"'))
    with pytest.raises(RingError, match="a set holds one ring"):
        ring.rings_of("corners/ci.toml")


def test_make_variables_do_not_read_the_netlist_or_constraints(copy, capsys):
    edit(copy / "rings" / "ring.sdc", "set_load 3.0 [get_ports pad_out16]", "set_load 3.0 [get_port pad_out16]")
    makevars(["corners/ci.toml", "build"])
    assert "SDF := build/sdf/ring.sdf" in capsys.readouterr().out
    with pytest.raises(RingError, match="line 16"):
        ring.load("rings/ring.toml")


def test_opensta_on_the_ring_needs_sta_and_our_library(copy, monkeypatch):
    pad_ring = ring.load("rings/ring.toml")
    corner_set = ring.triad_set(pad_ring)
    with pytest.raises(RingError, match="is missing"):
        ring.run_sta(pad_ring, corner_set, "typ_1p2V_3p3V_25C", copy / "none.lib", "script.tcl", copy / "out" / "sta.log")
    monkeypatch.setenv("PATH", str(copy))
    with pytest.raises(RingError, match="not on PATH"):
        ring.run_sta(pad_ring, corner_set, "typ_1p2V_3p3V_25C", copy / "none.lib", "script.tcl", copy / "out" / "sta.log")
