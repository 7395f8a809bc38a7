import json
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from ilpadcorner import corners, library
from ilpadcorner.kit import Kit, read_library
from ilpadcorner.pads import PADS
from ilpadcorner.views.verilog import VerilogError, write

CI = ROOT / "corners" / "ci.toml"


def stand_in_fits(build, corner_set):
    """Fit records whose every figure differs by pad, pin and corner, in place of the fitter's."""
    for number, corner in enumerate(corner_set.views.triad):
        record = {"corner": corner, "pads": {}}
        for pad_number, pad in enumerate(corner_set.pads):
            base = number + 0.1 * pad_number
            arcs = {arc: {"ramp": {"rise": {"resistance": base + 0.01}, "fall": {"resistance": base + 0.02}}} for arc in PADS[pad].arcs}
            record["pads"][pad] = {"out_cap": {"pad": base + 0.3, "p2c": base + 0.004}, "arcs": arcs}
        (build / "fit").mkdir(parents=True, exist_ok=True)
        (build / "fit" / f"{corner}.json").write_text(json.dumps(record))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The committed samples of the triad set, as a build folder with stand-in fits."""
    build = tmp_path_factory.mktemp("build")
    corner_set = corners.load(CI)
    for corner in corner_set.views.triad:
        target = library.library_path(build, corner)
        target.parent.mkdir(parents=True)
        shutil.copy(library.library_path(ROOT, corner), target)
    stand_in_fits(build, corner_set)
    write(corner_set, build)
    return build, corner_set


def module_text(build, pad):
    return (build / "verilog" / f"{pad}.v").read_text()


def path_triads(text, source, target):
    match = re.search(rf"\({source} => {target}\) = \(([^;]*)\);", text)
    assert match, f"no path from {source} to {target}"
    return [tuple(float(value) for value in triad.split(":")) for triad in match.group(1).split(", ")]


def test_ports_are_the_kits_with_the_pad_as_the_liberty_has_it(built):
    build, corner_set = built
    kit = Kit()
    pad_direction = {"sg13g2_IOPadIn": "input", "sg13g2_IOPadOut4mA": "output", "sg13g2_IOPadTriOut16mA": "output", "sg13g2_IOPadInOut30mA": "inout"}
    for pad in corner_set.pads:
        text = module_text(build, pad)
        ports = kit.verilog_ports(pad)
        assert f"module {pad} ({', '.join(name for name, _ in ports)});" in text
        for name, direction in ports:
            if name == "pad":
                direction = pad_direction.get(pad, "output")
            assert f"    {direction} {name};" in text


def test_a_delay_between_load_points_is_the_bilinear_value(built):
    """Out30mA's loads are 2 and 6 pF around the reference 3 pF, at the grid slew 0.1 ns."""
    build, corner_set = built
    path = library.library_path(build, "typ_1p2V_3p3V_25C")
    table = library.arc_tables(path, "sg13g2_IOPadOut30mA", "output")["cell_rise"]
    row = table.index_1.index(0.1)
    low, high = table.index_2.index(2.0), table.index_2.index(6.0)
    expected = table.values[row, low] + (3.0 - 2.0) / (6.0 - 2.0) * (table.values[row, high] - table.values[row, low])
    rise = path_triads(module_text(build, "sg13g2_IOPadOut30mA"), "c2p", "pad")[0]
    assert rise[1] == pytest.approx(round(expected, 3), abs=1e-9)


def test_min_and_max_come_from_the_least_and_greatest_corner(built):
    build, corner_set = built
    values = []
    for corner in corner_set.views.triad:
        path = library.library_path(build, corner)
        values.append(library.arc_tables(path, "sg13g2_IOPadIn", "input")["cell_fall"].lookup(0.24, 0.048))
    fall = path_triads(module_text(build, "sg13g2_IOPadIn"), "pad", "p2c")[1]
    assert fall == pytest.approx((round(min(values), 3), round(values[1], 3), round(max(values), 3)), abs=1e-9)


def test_the_enable_path_holds_the_disable_delays_in_the_turn_off_positions(built):
    build, _ = built
    path = library.library_path(build, "typ_1p2V_3p3V_25C")
    enable = library.arc_tables(path, "sg13g2_IOPadTriOut16mA", "enable")
    disable = library.arc_tables(path, "sg13g2_IOPadTriOut16mA", "disable")
    typical = [triad[1] for triad in path_triads(module_text(build, "sg13g2_IOPadTriOut16mA"), "c2p_en", "pad")]
    rise, fall = enable["cell_rise"].lookup(0.1, 3.0), enable["cell_fall"].lookup(0.1, 3.0)
    off_low, off_high = disable["cell_rise"].lookup(0.1), disable["cell_fall"].lookup(0.1)
    assert typical == pytest.approx([round(value, 3) for value in (rise, fall, off_low, rise, off_high, fall)], abs=1e-9)


def test_in_cap_is_the_liberty_pin_capacitance(built):
    build, corner_set = built
    path = library.library_path(build, "typ_1p2V_3p3V_25C")
    value = library.pin_capacitance(read_library(path), "sg13g2_IOPadInOut30mA", "pad", path)
    match = re.search(r"specparam InCap\$pad = [\d.]+:([\d.]+):", module_text(build, "sg13g2_IOPadInOut30mA"))
    assert float(match.group(1)) == pytest.approx(round(value, 6), abs=1e-12)


def test_icarus_reads_every_model(built, tmp_path):
    build, corner_set = built
    files = [str(build / "verilog" / f"{pad}.v") for pad in corner_set.pads]
    result = subprocess.run(["iverilog", "-gspecify", "-Ttyp", "-o", str(tmp_path / "models"), *files], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_a_negative_delay_at_the_reference_point_fails(built, tmp_path):
    build, _ = built
    text = CI.read_text().replace("input = {slew = 0.24, load = 0.048}", "input = {slew = 3.5, load = 0.048}")
    path = tmp_path / "ci.toml"
    path.write_text(text)
    with pytest.raises(VerilogError, match="cannot be negative"):
        write(corners.load(path), build, tmp_path / "verilog")


def test_a_missing_fit_or_views_section_fails(built, tmp_path):
    build, corner_set = built
    bare = tmp_path / "build"
    shutil.copytree(build / "liberty", bare / "liberty")
    with pytest.raises(VerilogError, match="fit record .* is missing"):
        write(corner_set, bare)
    text = CI.read_text()
    path = tmp_path / "ci.toml"
    path.write_text(text[: text.index("[views]")])
    with pytest.raises(VerilogError, match="no \\[views\\] section"):
        write(corners.load(path), build, tmp_path / "verilog")


def test_a_fit_without_a_pad_fails(built, tmp_path):
    build, corner_set = built
    bare = tmp_path / "build"
    shutil.copytree(build / "liberty", bare / "liberty")
    stand_in_fits(bare, corner_set)
    record = json.loads((bare / "fit" / "typ_1p2V_3p3V_25C.json").read_text())
    del record["pads"]["sg13g2_IOPadOut16mA"]["out_cap"]
    (bare / "fit" / "typ_1p2V_3p3V_25C.json").write_text(json.dumps(record))
    with pytest.raises(VerilogError, match="has no out_cap pad for sg13g2_IOPadOut16mA"):
        write(corner_set, bare)


def test_a_floating_pad_gives_p2c_as_x(built, tmp_path):
    """A CMOS receiver with a floating input gives no level, so the model must not pass z."""
    build, _ = built
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/1ps\n"
        "module bench;\n"
        "    reg c2p = 1'b0, c2p_en = 1'b1;\n"
        "    wire pad, p2c;\n"
        "    sg13g2_IOPadInOut30mA dut (.iovdd(), .iovss(), .vdd(), .vss(), .pad(pad), .c2p(c2p), .c2p_en(c2p_en), .p2c(p2c));\n"
        "    initial begin\n"
        "        #20 c2p_en = 1'b0;\n"
        "        #20 $display(\"pad=%b p2c=%b\", pad, p2c);\n"
        "        $finish;\n"
        "    end\n"
        "endmodule\n"
    )
    model = build / "verilog" / "sg13g2_IOPadInOut30mA.v"
    compiled = subprocess.run(["iverilog", "-gspecify", "-Ttyp", "-o", str(tmp_path / "bench"), str(model), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    played = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True)
    assert "pad=z p2c=x" in played.stdout
