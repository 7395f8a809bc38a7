import re

import numpy as np
import pytest

from conftest import ROOT
from ilpadcorner import corners
from ilpadcorner.checks import power as check_power
from ilpadcorner.checks.disable import CheckError
from ilpadcorner.checks.power import (
    BOUND_PJ,
    BOUND_PW,
    draw_points,
    energy_rows,
    judge,
    leakage_rows,
    library_power,
)
from ilpadcorner.tables import Table

TYPICAL = "typ_1p2V_3p3V_25C"
SLOW = "slow_1p08V_3p0V_125C"
OUTPUT_PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"]


def sample(corner):
    return ROOT / "liberty" / corner / f"ilpadcorner_{corner}.lib"


def cell_text(text, pad):
    """The text of one cell group of a library, for edits that break it."""
    start = text.index(f"  cell ({pad}) {{")
    return start, text.index("\n  }\n", start) + len("\n  }\n")


# bounds and judgement


@pytest.mark.parametrize("bound", [BOUND_PJ, BOUND_PW])
def test_error_just_past_the_bound_fails_and_just_within_passes(bound):
    for sign in (1, -1):
        failures, _ = judge([("a", 10.0 + sign * bound * 1.01, 10.0)], bound)
        assert len(failures) == 1 and "is allowed" in failures[0]
        assert judge([("a", 10.0 + sign * bound * 0.99, 10.0)], bound)[0] == []


def test_worst_is_found_in_either_order():
    small, large = ("small", 10.01, 10.0), ("large", 9.95, 10.0)
    assert judge([small, large], BOUND_PJ)[1][0] == "large"
    assert judge([large, small], BOUND_PJ)[1][0] == "large"
    high, low = ("high", 10.0, 10.08), ("low", 10.05, 10.0)
    assert judge([high, low], BOUND_PJ)[1][0] == "high"
    assert judge([low, high], BOUND_PJ)[1][0] == "high"


def test_no_rows_or_a_figure_that_is_not_a_number_fails():
    with pytest.raises(CheckError, match="no figure was compared"):
        judge([], BOUND_PJ)
    with pytest.raises(CheckError, match="missing or not a number"):
        judge([("a", float("nan"), 1.0)], BOUND_PJ)
    with pytest.raises(CheckError, match="missing or not a number"):
        judge([("a", 1.0, None)], BOUND_PW)


def test_a_factor_of_two_in_any_output_or_enable_iovdd_entry_fails():
    """Doubled, every such entry of both samples moves by more than the bound."""
    for corner in (TYPICAL, SLOW):
        for pad in OUTPUT_PADS:
            tables, _ = library_power(sample(corner), pad)
            for (arc, _, supply), table in tables.items():
                if arc in ("output", "enable") and supply == "iovdd":
                    assert np.min(np.abs(table.values)) > BOUND_PJ


# the library side


def test_every_power_table_and_leakage_state_of_a_pad_is_read():
    tables, leakage = library_power(sample(TYPICAL), "sg13g2_IOPadInOut30mA")
    assert len(tables) == 3 * 2 * 2
    assert tables[("input", "rise", "iovdd")].lookup(0.12, 0.024) == pytest.approx(-1.42505, abs=1e-6)
    assert len(leakage) == 6 * 2
    assert leakage[("!c2p_en&!c2p&pad", "vdd")] == pytest.approx(1617.91)


def test_missing_library_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        library_power(tmp_path / "absent.lib", "sg13g2_IOPadIn")


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  cell (sg13g2_IOPadIn) {\n    leakage_power () {\n")
    with pytest.raises(CheckError, match="does not parse"):
        library_power(path, "sg13g2_IOPadIn")


def test_library_without_the_cell_fails():
    with pytest.raises(CheckError, match="has no cell sg13g2_IOPadTriOut4mA"):
        library_power(sample(TYPICAL), "sg13g2_IOPadTriOut4mA")


def test_library_without_leakage_power_fails(tmp_path):
    text = sample(TYPICAL).read_text()
    start, end = cell_text(text, "sg13g2_IOPadIn")
    cell = re.sub(r"    leakage_power \(\) \{.*?\n    \}\n", "", text[start:end], flags=re.S)
    path = tmp_path / "no_leakage.lib"
    path.write_text(text[:start] + cell + text[end:])
    with pytest.raises(CheckError, match="has no leakage_power"):
        library_power(path, "sg13g2_IOPadIn")


def test_library_without_one_power_table_fails(tmp_path):
    text = sample(TYPICAL).read_text()
    start, end = cell_text(text, "sg13g2_IOPadOut4mA")
    cell = text[start:end].replace("related_pg_pin : vdd;\n        rise_power", "related_pg_pin : iovss;\n        rise_power")
    assert cell != text[start:end]
    path = tmp_path / "no_vdd_power.lib"
    path.write_text(text[:start] + cell + text[end:])
    with pytest.raises(CheckError, match="has no rise_power of its output arc on vdd"):
        library_power(path, "sg13g2_IOPadOut4mA")


def test_leakage_value_that_is_not_a_number_fails(tmp_path):
    text = sample(TYPICAL).read_text()
    start, end = cell_text(text, "sg13g2_IOPadIn")
    cell = text[start:end].replace("value : 203.89;", "value : lots;")
    assert cell != text[start:end]
    path = tmp_path / "unparsed.lib"
    path.write_text(text[:start] + cell + text[end:])
    with pytest.raises(CheckError, match="leakage_power of pad on vdd is not a number"):
        library_power(path, "sg13g2_IOPadIn")


# rows


def test_every_drawn_point_needs_its_table_and_its_run():
    pad = "sg13g2_IOPadOut4mA"
    flat = Table([0.02, 2.5], [1.0, 10.0], [[2.0, 2.1], [2.2, 2.3]])
    tables = {pad: {("output", edge, supply): flat for edge in ("rise", "fall") for supply in ("iovdd", "vdd")}}
    points = {(pad, "output"): [(0.05, 2.0)]}
    energy = {(pad, "output", 0, edge, supply): 2.0 for edge in ("rise", "fall") for supply in ("iovdd", "vdd")}
    assert len(energy_rows(points, tables, energy, TYPICAL)) == 4
    del energy[(pad, "output", 0, "fall", "vdd")]
    with pytest.raises(CheckError, match="fall_power/vdd at 0.05 ns, 2 pF: the direct run gave no figure"):
        energy_rows(points, tables, energy, TYPICAL)
    del tables[pad][("output", "rise", "iovdd")]
    with pytest.raises(CheckError, match="rise_power/iovdd at 0.05 ns, 2 pF: the library has no such table"):
        energy_rows(points, tables, energy, TYPICAL)


def test_a_leakage_state_on_one_side_only_fails():
    pad = "sg13g2_IOPadIn"
    library = {pad: {("pad", "vdd"): 203.9, ("!pad", "vdd"): 300.8}}
    direct = {(pad, "pad", "vdd"): 203.9, (pad, "!pad", "vdd"): 300.8}
    assert len(leakage_rows(library, direct, TYPICAL)) == 2
    with pytest.raises(CheckError, match="leakage/!pad/vdd: the direct run gave no figure"):
        leakage_rows(library, {(pad, "pad", "vdd"): 203.9}, TYPICAL)
    with pytest.raises(CheckError, match="leakage/!pad/vdd: the library has no such leakage_power"):
        leakage_rows({pad: {("pad", "vdd"): 203.9}}, direct, TYPICAL)
    with pytest.raises(CheckError, match="the direct run gave no leakage"):
        leakage_rows(library, {}, TYPICAL)


def test_arcs_of_one_transient_share_their_points_with_a_fixed_seed():
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    pads = ["sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"]
    first, again = draw_points(corner_set, pads), draw_points(corner_set, pads)
    assert [plan[2] for plan in first] == [plan[2] for plan in again]
    points = first[0][2]
    assert points[("sg13g2_IOPadInOut30mA", "output")] is points[("sg13g2_IOPadInOut30mA", "enable")]
    assert len(points[("sg13g2_IOPadInOut30mA", "output")]) == 6
    # one point in each of the nineteen slew intervals of the receiver's grid
    assert len(points[("sg13g2_IOPadInOut30mA", "input")]) == 19
    assert points[("sg13g2_IOPadIn", "input")] != points[("sg13g2_IOPadInOut30mA", "input")]
    # every corner draws its own points
    assert first[0][2] != first[1][2]


# the command


def test_missing_libraries_fail_the_check(tmp_path, capsys):
    assert check_power.main([str(ROOT / "corners" / "ci.toml"), "--build", str(tmp_path), "--pads", "sg13g2_IOPadIn"]) == 1
    out = capsys.readouterr().out
    assert out.count("is missing") == len(corners.load(ROOT / "corners" / "ci.toml").every_corner())
    assert out.strip().endswith("FAIL check of energy and leakage")


def test_a_pad_outside_the_set_or_none_fails(tmp_path, capsys):
    corner_set = str(ROOT / "corners" / "ci.toml")
    assert check_power.main([corner_set, "--build", str(tmp_path), "--pads", "sg13g2_IOPadTriOut4mA"]) == 1
    assert check_power.main([corner_set, "--build", str(tmp_path), "--pads", ","]) == 1
    out = capsys.readouterr().out
    assert "the set has no pad sg13g2_IOPadTriOut4mA" in out and "names no pad" in out


# direct runs at grid points, where no interpolation enters


@pytest.fixture(scope="module")
def direct(tmp_path_factory, netlist_text):
    """Energies and leakage of direct runs at grid points of the typical sample."""
    from ilpadcorner.checks.power import direct_figures, direct_runs
    from ilpadcorner.kit import Kit, supply_header

    folder = tmp_path_factory.mktemp("direct")
    (folder / "netlist").mkdir()
    (folder / "netlist" / "sg13g2_io_ilpadcorner.spi").write_text(netlist_text)
    corner_set = corners.load(ROOT / "corners" / "ci.toml")
    supply = corner_set.supplies[0]
    header = supply_header(Kit(), corner_set, supply)
    runs = (
        {("sg13g2_IOPadIn", "input"): [(0.12, 0.024), (3.5, 0.24)]},
        {("sg13g2_IOPadTriOut16mA", arc): [(0.02, 10.0)] for arc in ("output", "enable")},
    )
    energy, leakage = {}, {}
    for points in runs:
        plan, results = direct_runs(corner_set, supply, 25.0, points, folder, raw=True, under="check-power")
        more_energy, more_leakage = direct_figures(plan, results, {pad for pad, _ in points}, header)
        energy.update(more_energy)
        leakage.update(more_leakage)
    return runs, energy, leakage


def test_direct_run_at_a_grid_point_gives_the_library_entry(direct):
    runs, energy, leakage = direct
    compared = 0
    for points in runs:
        for (pad, arc), drawn in points.items():
            tables, values = library_power(sample(TYPICAL), pad)
            for k, (slew, load) in enumerate(drawn):
                for edge in ("rise", "fall"):
                    for supply in ("iovdd", "vdd"):
                        library = tables[(arc, edge, supply)].lookup(slew, load)
                        assert energy[(pad, arc, k, edge, supply)] == pytest.approx(library, abs=1e-4)
                        compared += 1
            for (when, supply), value in values.items():
                assert leakage[(pad, when, supply)] == pytest.approx(value, rel=1e-5, abs=1e-6)
    assert compared == 2 * 4 + 2 * 4


# hand calculations


def models(path):
    """Parameters of each .MODEL card of a kit model file, by model name."""
    result = {}
    for name, body in re.findall(r"^\.MODEL\s+(\w+)\s+D\s*\((.*?)\)", path.read_text(), re.M | re.I):
        result[name.lower()] = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+\d.eE]+)", body)}
    return result


def dpantenna_sizes(netlist, subcircuit):
    """(l, w) in um of each dpantenna in one subcircuit of the generated netlist."""
    body = re.search(rf"^\.subckt {subcircuit} .*?^\.ends", netlist, re.M | re.S).group(0)
    return [(float(l), float(w)) for l, w in re.findall(r"dpantenna l=([\d.]+)um w=([\d.]+)um", body)]


def junction_charge(cj0, m, vj, volts):
    """Depletion charge that a junction gives up as its reverse bias falls from volts to zero."""
    return cj0 * vj / (1 - m) * ((1 + volts / vj) ** (1 - m) - 1)


def test_input_edge_iovdd_energy_is_the_charge_of_the_pad_junctions_to_iovdd(kit, netlist_text):
    """As the pad of sg13g2_IOPadIn rises from 0 to iovdd, the p+ to n-well junctions between
    the pad and iovdd (DCPDiode's two fingers, and the secondary protection's DP behind the
    rppd resistor) lose their reverse bias and return their depletion charge to iovdd, so its
    energy is -iovdd * Q on the rising edge and +iovdd * Q on the falling one."""
    diode = models(kit.models / "diodes.lib")
    area, perimeter = diode["dparea"], diode["dpperim"]
    iovdd = 3.3
    sizes = dpantenna_sizes(netlist_text, "sg13g2_DCPDiode") + dpantenna_sizes(netlist_text, "sg13g2_SecondaryProtection")
    assert len(sizes) == 3
    charge = 0.0
    for length, width in sizes:
        charge += junction_charge(area["cj"] * length * width, area["m"], area["vj"], iovdd)
        charge += junction_charge(perimeter["cj"] * 2 * (length + width), perimeter["m"], perimeter["vj"], iovdd)
    by_hand = iovdd * charge / 1e-12
    assert by_hand == pytest.approx(0.5044, abs=1e-4)

    tables, _ = library_power(sample(TYPICAL), "sg13g2_IOPadIn")
    for edge, sign in (("rise", -1), ("fall", 1)):
        iovdd_entries = tables[("input", edge, "iovdd")].values
        assert np.all(np.abs(iovdd_entries - sign * by_hand) < 0.01 * by_hand)
        # a swapped supply would show, because the vdd entries are a tenth of it at most up to
        # the kit's last slew, and less than a sixth up to 19 ns, where the receiver's
        # short-circuit current over the slow ramp adds to them
        kit_rows = np.asarray(tables[("input", edge, "vdd")].index_1) <= 3.5
        assert np.all(np.abs(tables[("input", edge, "vdd")].values[kit_rows]) < 0.11 * by_hand)
        assert np.all(np.abs(tables[("input", edge, "vdd")].values) < 0.17 * by_hand)


@pytest.mark.parametrize("corner, iovdd", [(TYPICAL, 3.3), (SLOW, 3.0)])
def test_total_iovdd_energy_of_a_rising_pad_grows_by_c_v_squared(corner, iovdd):
    """The load's charge C * iovdd all comes from iovdd, so the total iovdd energy of an
    output or enable edge that raises the pad, internal plus C * iovdd^2, grows by iovdd^2
    per farad of load. Half of C V^2 taken off, or the supplies swapped, would put the slope
    at a half or near zero."""
    compared = 0
    for pad in OUTPUT_PADS:
        tables, _ = library_power(sample(corner), pad)
        for arc in ("output", "enable"):
            if (arc, "rise", "iovdd") not in tables:
                continue
            internal, core = tables[(arc, "rise", "iovdd")], tables[(arc, "rise", "vdd")]
            loads = internal.index_2
            for row in (0, len(internal.index_1) - 1):
                total = internal.values[row] + np.asarray(loads) * iovdd**2
                slope = (total[-1] - total[0]) / (loads[-1] - loads[0])
                assert slope == pytest.approx(iovdd**2, rel=0.01)
                assert abs(core.values[row][-1] - core.values[row][0]) / (loads[-1] - loads[0]) < 0.001 * iovdd**2
                compared += 1
    assert compared == 2 * (len(OUTPUT_PADS) + 2)


@pytest.mark.parametrize("corner, vdd", [(TYPICAL, 1.2), (SLOW, 1.08)])
def test_total_vdd_energy_of_a_rising_p2c_grows_by_c_v_squared(corner, vdd):
    """The same for the input arc, whose load on p2c is charged from vdd, from the first slew
    to the kit's last. Past it the slope falls below vdd^2 (by 6 % at 19 ns at typ), because
    the p2c driver's short-circuit energy under a slow input shrinks as its load grows; it
    stays above nine tenths of it there, where half of C V^2 would put it at a half."""
    for pad in ("sg13g2_IOPadIn", "sg13g2_IOPadInOut30mA"):
        tables, _ = library_power(sample(corner), pad)
        internal = tables[("input", "rise", "vdd")]
        loads = internal.index_2
        slews = list(internal.index_1)
        for row in range(len(slews)):
            total = internal.values[row] + np.asarray(loads) * vdd**2
            slope = (total[-1] - total[0]) / (loads[-1] - loads[0])
            if slews[row] <= 3.5:
                assert slope == pytest.approx(vdd**2, rel=0.01)
            else:
                assert 0.9 * vdd**2 < slope < vdd**2


# where the leakage of the input pad held high goes

PAD_HIGH_DECK = """* sg13g2_IOPadIn at typ_1p2V_3p3V, 25 C, the pad held at iovdd by the drive of our leakage states
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pads.spi
.options {options}
Vp0_vdd p0_vdd 0 1.2
Vp0_vss p0_vss 0 0
Vp0_iovdd p0_iovdd 0 3.3
Vp0_iovss p0_iovss 0 0
Xp0 p0_vss p0_vdd p0_iovss p0_iovdd p0_p2c p0_pad sg13g2_IOPadIn
Vp0_ramp p0_ramp 0 3.3
Vp0_gd p0_gd 0 1
Cp0_p2c p0_p2c 0 1e-15
Bp0_drive p0_pad p0_sense i=v(p0_gd)*(v(p0_pad)-v(p0_ramp))
Vp0_sense p0_sense 0 0
.control
set num_threads=1
option temp=25
op
let drive = -i(vp0_sense)
let core = -i(vp0_vdd)
let io = -i(vp0_iovdd)
let primary = i(v.xp0.vdcn)
let secondary = i(v.xp0.xleveldown.xsecondprot.vdn)
let substrate = i(v.xp0.xleveldown.xsecondprot.vrbn)
print drive core io primary secondary substrate
option gmin=1e-15
op
let drive_fine = -i(vp0_sense)
let core_fine = -i(vp0_vdd)
print drive_fine core_fine
echo ilpc-session-end
.endc
.end
"""


def sensed_netlist(netlist):
    """The pad netlist with a 0 V source between iovss and each n+ junction of sg13g2_IOPadIn's
    pad, and between iovss and the substrate terminal of its protection resistor."""
    edits = (
        (
            "Xdcndiode iovss pad iovdd sg13g2_DCNDiode\nXdcpdiode pad iovdd iovss sg13g2_DCPDiode\n"
            "Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown\n.ends sg13g2_IOPadIn",
            "Xdcndiode primary pad iovdd sg13g2_DCNDiode\nVdcn primary iovss 0\nXdcpdiode pad iovdd iovss sg13g2_DCPDiode\n"
            "Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown\n.ends sg13g2_IOPadIn",
        ),
        ("XR pad core iovss rppd l=2.0um w=1.0um\n", "XR pad core substrate rppd l=2.0um w=1.0um\nVrbn substrate iovss 0\n"),
        ("XDN iovss core dantenna_notransit", "Vdn secondary iovss 0\nXDN secondary core dantenna_notransit"),
    )
    for old, new in edits:
        assert netlist.count(old) == 1, old
        netlist = netlist.replace(old, new)
    return netlist


def test_input_pad_held_high_leaks_from_its_drive_into_iovss(tmp_path, kit, netlist_text):
    """signoff's 4777 pW sums every source, the one holding the pad included; our Liberty
    sums vdd and iovdd alone (doc/power.rst)."""
    import shutil

    from ilpadcorner import spice
    from ilpadcorner.measure import VALUE

    shutil.copy(kit.spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "pads.spi").write_text(sensed_netlist(netlist_text))
    (tmp_path / "pad_high.sp").write_text(PAD_HIGH_DECK.format(options=spice.OPTIONS))
    log = spice.run(tmp_path / "pad_high.sp", tmp_path)
    values = {}
    for line in log.read_text().splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))

    _, leakage = library_power(sample(TYPICAL), "sg13g2_IOPadIn")
    assert 1.2 * values["core"] / 1e-12 == pytest.approx(leakage[("pad", "vdd")], rel=1e-4)
    assert abs(values["io"]) < 1e-15
    # the drive's current leaves through the reverse-biased n+ to p-well junctions alone
    assert values["drive"] == pytest.approx(1.386e-9, rel=0.01)
    assert values["primary"] + values["secondary"] == pytest.approx(values["drive"], rel=1e-4)
    assert abs(values["substrate"]) < 1e-15
    # two 35 um2 fingers against one of 2 um2, and still 2 to 1
    assert values["secondary"] == pytest.approx(values["primary"] / 2, rel=0.01)
    every_source = (1.2 * values["core"] + 3.3 * values["drive"]) / 1e-12
    assert every_source == pytest.approx(4777, rel=1e-3)
    assert (1.2 * values["core_fine"] + 3.3 * values["drive_fine"]) / 1e-12 == pytest.approx(4679, rel=1e-3)
