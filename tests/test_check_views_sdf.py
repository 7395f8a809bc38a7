import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from ilpadcorner import ring
from ilpadcorner.checks import views
from ilpadcorner.checks.views import at_point
from ilpadcorner.tables import Table

FAST, TYPICAL, SLOW = "fast_1p32V_3p6V_m40C", "typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"
CORNERS = (FAST, TYPICAL, SLOW)
PADS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
ENABLE = "(IOPATH c2p_en pad (1.1024:1.5734:2.6690) (0.7313:1.2194:2.4262) (0.6558:0.9443:1.7010)"
BIDIR_INPUT = "(COND c2p_en == 1'b0 (IOPATH pad p2c (0.0553:0.0686:0.0924) (0.2173:0.3594:0.5753)))"

# The case SDF reads bidir's pad to p2c at the port's slew of 0 ns, where OpenSTA's write_sdf
# reads it. The SDF writer of 2026-12-21 reads it at the pad's own output slew, from the
# second block that report_dcalc prints for a bidirectional pin: (slew, load, value) per corner.
WRITER_INPUT = {
    FAST: {"cell_rise": (0.394807, 0.00175, -0.024914575004900186), "cell_fall": (0.672125, 0.00183, 0.5502712608489586)},
    TYPICAL: {"cell_rise": (0.522514, 0.001604, -0.004712551765673564), "cell_fall": (0.888581, 0.001781, 0.7869685314474486)},
    SLOW: {"cell_rise": (0.77193, 0.001486, 0.026815841569499163), "cell_fall": (1.316815, 0.001692, 1.1809772139847499)},
}
# a board edge on the bidirectional pad and a load on its p2c within the case libraries' grid
WITHIN_THE_CASE_GRID = "set_input_transition 0.5 [get_ports pad_bidir]\nset_load 0.03 [get_nets p2c_bidir]\n"

# the pins of the case ring that its tie cell holds high, as OpenSTA reports them
CASE_HELD = {"bidir/c2p_en": "1", "three/c2p": "1", "tie/L_HI": "1"}
WRITER_INPUT_LINE = "(COND c2p_en == 1'b0 (IOPATH pad p2c (-0.0249:-0.0047:0.0268) (0.5503:0.7870:1.1810)))"


def edited(text, edits):
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in the case exactly once"
        text = text.replace(old, new)
    return text


def without_cell(text, instance):
    cell = re.compile(r" \(CELL\n  \(CELLTYPE \"\w+\"\)\n  \(INSTANCE " + instance + r"\)\n(?:   .*\n|  .*\n)*? \)\n")
    assert len(cell.findall(text)) == 1
    return cell.sub("", text)


def lay_out(tmp_path, sdf=(), liberty=None, opensta=None, points=None, source=None, constraints=""):
    """The ring case in tmp_path. sdf holds (old, new) edits of ring.sdf, liberty and opensta
    map a corner to the edits of its file, points edits the parsed points.json in place,
    source maps a corner to the corner whose files it takes, and constraints are lines added
    to the case's ring.sdc."""
    source = source or {}
    build = tmp_path / "build"
    fits = json.loads((CASES / "views_ring_fit.json").read_text())
    record = json.loads((CASES / "views_ring_points.json").read_text())
    record["corners"] = {corner: record["corners"][source.get(corner, corner)] for corner in CORNERS}
    (build / "fit").mkdir(parents=True)
    (tmp_path / "opensta").mkdir()
    for corner in CORNERS:
        taken = source.get(corner, corner)
        folder = build / "liberty" / corner
        folder.mkdir(parents=True)
        text = (CASES / f"views_ring_{taken}.lib").read_text()
        (folder / f"ilpadcorner_{corner}.lib").write_text(edited(text, (liberty or {}).get(corner, ())))
        (build / "fit" / f"{corner}.json").write_text(json.dumps(fits[taken]))
        text = (CASES / f"views_ring_opensta_{taken}.sdf").read_text()
        (tmp_path / "opensta" / f"{corner}.sdf").write_text(edited(text, (opensta or {}).get(corner, ())))

    (tmp_path / "verilog").mkdir()
    for pad in PADS:
        (tmp_path / "verilog" / f"{pad}.v").write_text((CASES / f"views_ring_{pad}.v").read_text())
    (tmp_path / "set.toml").write_text((CASES / "views_ring_set.toml").read_text())
    (tmp_path / "ring.sdc").write_text((CASES / "views_ring.sdc").read_text() + constraints)
    (tmp_path / "ring.toml").write_text(
        f'design = "{CASES / "views_ring.v"}"\nconstraints = "{tmp_path / "ring.sdc"}"\n'
        f'top = "ring"\ncorner_set = "{tmp_path / "set.toml"}"\npath = []\n'
    )
    (build / "sdf").mkdir()
    (build / "sdf" / "ring.sdf").write_text(edited((CASES / "views_ring.sdf").read_text(), sdf))
    if points:
        points(record)
    (build / "sdf" / "points.json").write_text(json.dumps(record, indent=1))


def stand_ins(monkeypatch, tmp_path):
    """OpenSTA's SDF of each corner from the case files, in place of a run of sta."""
    monkeypatch.setattr(views, "run_opensta", lambda ring_, corner_set, corner, build: (tmp_path / "opensta" / f"{corner}.sdf", dict(CASE_HELD)))


def check(tmp_path, capsys, verilog=None):
    arguments = [
        str(tmp_path / "set.toml"), "--build", str(tmp_path / "build"),
        "--verilog", str(verilog or tmp_path / "verilog"), "--ring", str(tmp_path / "ring.toml"),
    ]
    status = views.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    misses = [line for line in lines if line.startswith("FAIL ") and not line.startswith("FAIL check-views")]
    return status, lines, misses


@pytest.fixture
def run(tmp_path, capsys, monkeypatch):
    def laid_out(**edits):
        lay_out(tmp_path, **edits)
        stand_ins(monkeypatch, tmp_path)
        return check(tmp_path, capsys)
    return laid_out


def arc(record, corner, instance, pin, table, timing_type="combinational"):
    for entry in record["corners"][corner][instance]["arcs"]:
        if (entry["pin"], entry["table"], entry["timing_type"]) == (pin, table, timing_type):
            return entry
    raise AssertionError(f"no {timing_type} {table} of {instance} to {pin} at {corner}")


# the right case

def test_right_sdf_passes(run):
    status, lines, misses = run()
    assert (status, misses, lines[-1]) == (0, [], "PASS check-views")
    liberty = [line for line in lines if line.startswith("ring.sdf") and ", Liberty " in line]
    opensta = [line for line in lines if line.startswith("ring.sdf") and ", OpenSTA " in line]
    assert (len(liberty), len(opensta)) == (2 + 6 + 2 + 2 + 6, 2 + 4 + 2 + 2 + 4 + 3 + 3 + 2 + 2 + 3)
    assert "ring.sdf three (IOPATH c2p_en pad) 1-0: 0.7313:1.2194:2.4262, Liberty 0.7313:1.2194:2.4262" in lines
    assert "ring.sdf bidir (IOPATH pad p2c) 0-1: 0.0553:0.0686:0.0924, OpenSTA 0.055315:0.068636:0.092390" in lines
    assert "ring.sdf launch_enable (IOPATH CLK Q) 1-0: 0.1392:0.1972:0.2925, OpenSTA 0.139163:0.197228:0.292478" in lines


def test_a_receiver_point_at_the_pads_own_driver_fails_the_second_method(run):
    """The receiver's arc read at the pad's own output slew (0.522514 ns rise at typ), where
    OpenSTA reads it at the board's port, as the writer once did."""

    def writer_points(record):
        for corner, tables in WRITER_INPUT.items():
            for table, (slew, load, value) in tables.items():
                arc(record, corner, "bidir", "p2c", table).update(slew=slew, load=load, value=value)

    status, _, misses = run(sdf=[(BIDIR_INPUT, WRITER_INPUT_LINE)], points=writer_points)
    assert status == 1
    assert any("bidir (IOPATH pad p2c)" in miss and "OpenSTA's write_sdf gives" in miss for miss in misses), misses


# planted faults, written by a patched copy of the writers

@pytest.mark.parametrize(
    "patch, expected",
    [
        (
            "turn_off_in_fall_slot.patch",
            "FAIL ring.sdf three (IOPATH c2p_en pad) position 1-0 holds 0.7665:1.2184:2.3682 where the Liberty gives 0.7313:1.2194:2.4262",
        ),
        ("triad_min_max_swap.patch", "FAIL ring.sdf three (IOPATH c2p_en pad) position 0-1 triad 2.6690:1.5734:1.1024 is not ordered"),
    ],
)
def test_planted_view_fault_fails_on_the_sdf(tmp_path, capsys, patch, expected):
    # the writer refuses the case's bidir input arc at the port's slew of 0 and its flop's load
    # of about 2 fF, below the case libraries' first load; the case OpenSTA SDFs keep them, so
    # bidir's input path misses beside the planted fault
    lay_out(tmp_path, constraints=WITHIN_THE_CASE_GRID)
    build = tmp_path / "build"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ilpadcorner", copy / "ilpadcorner", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "sta", copy / "sta")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True, capture_output=True)
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    for module, source in (("ilpadcorner.views.verilog", tmp_path / "set.toml"), ("ilpadcorner.views.sdf", tmp_path / "ring.toml")):
        result = subprocess.run([sys.executable, "-m", module, str(source), "--build", str(build)], cwd=copy, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr

    status, lines, misses = check(tmp_path, capsys, verilog=build / "verilog")
    assert status == 1
    assert any(miss.startswith(expected) for miss in misses), "\n".join(misses)


# written precision

@pytest.mark.parametrize(
    "liberty, passes",
    [("0.9507499999", True), ("0.9507500001", False), ("0.9506500001", True), ("0.9506499999", False)],
)
def test_liberty_value_just_past_the_written_precision_fails(run, liberty, passes):
    def on_grid(record):
        arc(record, TYPICAL, "three", "pad", "cell_rise", "three_state_disable").update(slew=0.1, value=float(liberty))

    status, _, misses = run(
        liberty={TYPICAL: [("0.926572, 0.95079, 0.96821", f"0.926572, {liberty}, 0.96821")]},
        points=on_grid,
        sdf=[(ENABLE, ENABLE.replace("(0.6558:0.9443:1.7010)", "(0.6558:0.9507:1.7010)"))],
    )
    assert (status, len(misses)) == ((0, 0) if passes else (1, 1))
    if not passes:
        assert misses[0].startswith("FAIL ring.sdf three (IOPATH c2p_en pad) position 0-z holds 0.6558:0.9507:1.7010 where the Liberty gives 0.6558:")
        assert misses[0].endswith("(three_state_disable cell_rise, typ at 0.1 ns, 2.15968 pF)")


@pytest.mark.parametrize("late, passes", [("1.573450", True), ("1.573452", False), ("1.573350", True), ("1.573348", False)])
def test_opensta_value_just_past_the_written_precision_fails(run, late, passes):
    status, _, misses = run(opensta={TYPICAL: [("1.573380)", f"{late})")]})
    assert (status, len(misses)) == ((0, 0) if passes else (1, 2))
    if not passes:
        assert misses == [
            f"FAIL ring.sdf three (IOPATH c2p_en pad) position {position} holds 1.1024:1.5734:2.6690 where OpenSTA's write_sdf gives 1.102384:{late}:2.669045"
            for position in ("0-1", "z-1")
        ]


def test_opensta_sdf_that_differs_at_typ_fails(run):
    status, lines, misses = run(opensta={TYPICAL: [("1.632402", "1.642402")]})
    assert status == 1
    assert misses == ["FAIL ring.sdf bidir (IOPATH c2p pad) position 0-1 holds 1.1596:1.6324:2.7359 where OpenSTA's write_sdf gives 1.159618:1.642402:2.735925"]
    assert lines[-1] == "FAIL check-views: 1 miss"


@pytest.mark.parametrize("shift, passes", [(0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_points_value_that_differs_from_the_lookup_fails(run, shift, passes):
    def moved(record):
        arc(record, SLOW, "three", "pad", "cell_fall")["value"] += shift

    status, _, misses = run(points=moved)
    assert (status, len(misses)) == ((0, 0) if passes else (1, 1))
    if not passes:
        assert misses[0] == (
            f"FAIL points.json gives {2.582598396 + shift:.9f} ns for combinational cell_fall of three c2p to pad at {SLOW}, "
            "where the Liberty read at 0 ns, 2.16812 pF gives 2.582598396 ns"
        )


# order, least and greatest

def test_min_and_max_exchanged_fail_on_order_and_value(run):
    status, _, misses = run(sdf=[("(IOPATH c2p pad (1.0940:1.5559:2.6433)", "(IOPATH c2p pad (2.6433:1.5559:1.0940)")])
    assert status == 1
    assert misses == [
        "FAIL ring.sdf three (IOPATH c2p pad) position 0-1 triad 2.6433:1.5559:1.0940 is not ordered",
        "FAIL ring.sdf three (IOPATH c2p pad) position 0-1 holds 2.6433:1.5559:1.0940 where the Liberty gives "
        "1.0940:1.5559:2.6433 (combinational cell_rise, typ at 0 ns, 2.15968 pF)",
        "FAIL ring.sdf three (IOPATH c2p pad) position 0-1 holds 2.6433:1.5559:1.0940 where OpenSTA's write_sdf gives 1.093989:1.555893:2.643279",
    ]


def test_fast_and_slow_corners_exchanged_give_the_same_triads(run):
    status, _, misses = run(source={FAST: SLOW, SLOW: FAST})
    assert (status, misses) == (0, [])


def test_typical_corner_as_the_greatest_is_the_maximum(run, tmp_path):
    text = (CASES / "views_ring.sdf").read_text()
    triads = re.findall(r"\((-?[\d.]+):(-?[\d.]+):(-?[\d.]+)\)", text)
    assert all(float(low) <= float(mid) <= float(high) for low, mid, high in triads)
    edits = [(f"({':'.join(triad)})", f"({triad[0]}:{triad[2]}:{triad[2]})") for triad in dict.fromkeys(triads)]
    rewritten = text
    for old, new in edits:
        rewritten = rewritten.replace(old, new)
    status, lines, misses = run(source={TYPICAL: SLOW, SLOW: TYPICAL}, sdf=[(text, rewritten)])
    assert [miss for miss in misses if "ring.sdf" in miss or "points.json" in miss or "OpenSTA" in miss] == []
    assert "ring.sdf three (IOPATH c2p pad) 0-1: 1.0940:2.6433:2.6433, Liberty 1.0940:2.6433:2.6433" in lines
    assert "ring.sdf drive_enable (IOPATH A X) 0-1: 0.0706:0.1603:0.1603, OpenSTA 0.070607:0.160324:0.160324" in lines


# paths, conditions and instances

@pytest.mark.parametrize(
    "old, new, expected",
    [
        (
            "(COND c2p_en == 1'b0 (IOPATH pad p2c",
            "(COND c2p_en == 1'b1 (IOPATH pad p2c",
            [
                "FAIL ring.sdf bidir (IOPATH pad p2c) has the condition c2p_en == 1'b1 where the Liberty's when gives c2p_en == 1'b0",
                "FAIL ring.sdf bidir has no (COND c2p_en == 1'b0 (IOPATH pad p2c)), which OpenSTA's write_sdf gives",
                "FAIL {sdf} line 17: bidir (IOPATH pad p2c) is no path of OpenSTA's write_sdf",
            ],
        ),
        (
            BIDIR_INPUT,
            BIDIR_INPUT.replace("(COND c2p_en == 1'b0 ", "")[:-1],
            [
                "FAIL ring.sdf bidir (IOPATH pad p2c) has the condition none where the Liberty's when gives c2p_en == 1'b0",
                "FAIL ring.sdf bidir has no (COND c2p_en == 1'b0 (IOPATH pad p2c)), which OpenSTA's write_sdf gives",
                "FAIL {sdf} line 17: bidir (IOPATH pad p2c) is no path of OpenSTA's write_sdf",
            ],
        ),
    ],
)
def test_wrong_condition_fails(run, tmp_path, old, new, expected):
    status, _, misses = run(sdf=[(old, new)])
    assert status == 1
    assert misses == [line.format(sdf=tmp_path / "build" / "sdf" / "ring.sdf") for line in expected]


def test_condition_where_the_liberty_has_no_when_fails(run):
    line = "(IOPATH c2p pad (1.1596:1.6324:2.7359) (0.9533:1.4997:2.8354))"
    status, _, misses = run(sdf=[(line, f"(COND c2p_en == 1'b1 {line})")])
    assert status == 1
    assert misses[0] == "FAIL ring.sdf bidir (IOPATH c2p pad) has the condition c2p_en == 1'b1 where the Liberty's when gives none"


@pytest.mark.parametrize(
    "instance, expected",
    [
        (
            "three",
            [
                "FAIL ring.sdf has no cell for pad instance three (sg13g2_IOPadTriOut16mA)",
                "FAIL ring.sdf has no cell for instance three, where OpenSTA's write_sdf gives 2 IOPATHs",
            ],
        ),
        ("drive_enable", ["FAIL ring.sdf has no cell for instance drive_enable, where OpenSTA's write_sdf gives 1 IOPATHs"]),
    ],
)
def test_missing_instance_fails(run, instance, expected):
    text = (CASES / "views_ring.sdf").read_text()
    status, _, misses = run(sdf=[(text, without_cell(text, instance))])
    assert (status, misses) == (1, expected)


def test_missing_path_fails(run):
    status, _, misses = run(sdf=[(BIDIR_INPUT, "")])
    assert status == 1
    assert misses == [
        "FAIL ring.sdf bidir has no (IOPATH pad p2c) for its Liberty arcs",
        "FAIL ring.sdf bidir has no (COND c2p_en == 1'b0 (IOPATH pad p2c)), which OpenSTA's write_sdf gives",
    ]


def test_path_without_liberty_arc_fails(run, tmp_path):
    extra = "    (IOPATH c2p p2c (0.1000:0.2000:0.3000) (0.1000:0.2000:0.3000))\n"
    status, _, misses = run(sdf=[(f"    {BIDIR_INPUT}\n", f"    {BIDIR_INPUT}\n{extra}")])
    sdf = tmp_path / "build" / "sdf" / "ring.sdf"
    assert status == 1
    assert misses == [
        f"FAIL {sdf} line 18: (IOPATH c2p p2c) of bidir has no Liberty arc",
        f"FAIL {sdf} line 18: bidir (IOPATH c2p p2c) is no path of OpenSTA's write_sdf",
    ]


def test_enable_path_with_two_values_fails(run):
    six = ENABLE + " (1.1024:1.5734:2.6690) (0.7665:1.2184:2.3682) (0.7313:1.2194:2.4262))"
    status, _, misses = run(sdf=[(six, "(IOPATH c2p_en pad (1.1024:1.5734:2.6690) (0.7313:1.2194:2.4262))")])
    assert status == 1
    assert misses[0] == "FAIL ring.sdf three (IOPATH c2p_en pad) holds 2 values where its Liberty arcs give 6"
    assert misses[1:] == [
        f"FAIL ring.sdf three (IOPATH c2p_en pad) has no position {position} for the Liberty's {source}"
        for position, source in (
            ("z-1", "three_state_enable cell_rise, typ at 0.09588 ns, 2.15968 pF"),
            ("z-0", "three_state_enable cell_fall, typ at 0.09588 ns, 2.15964 pF"),
            ("0-z", "three_state_disable cell_rise, typ at 0.078398 ns, 2.15968 pF"),
            ("1-z", "three_state_disable cell_fall, typ at 0.078398 ns, 2.15964 pF"),
        )
    ]


def test_instance_of_another_cell_fails(run, tmp_path):
    status, _, misses = run(sdf=[('(CELLTYPE "sg13g2_buf_2")\n  (INSTANCE drive_enable)', '(CELLTYPE "sg13g2_buf_1")\n  (INSTANCE drive_enable)')])
    assert status == 1
    assert f"FAIL {tmp_path / 'build' / 'sdf' / 'ring.sdf'} line 40: instance drive_enable is a sg13g2_buf_1 where ring places a sg13g2_buf_2" in misses


# missing or garbled inputs

def test_missing_sdf_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path)
    stand_ins(monkeypatch, tmp_path)
    sdf = tmp_path / "build" / "sdf" / "ring.sdf"
    sdf.unlink()
    status, lines, _ = check(tmp_path, capsys)
    assert (status, lines) == (1, [f"FAIL check-views: SDF {sdf} is missing"])


def test_missing_points_file_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path)
    stand_ins(monkeypatch, tmp_path)
    points = tmp_path / "build" / "sdf" / "points.json"
    points.unlink()
    status, lines, _ = check(tmp_path, capsys)
    assert (status, lines) == (1, [f"FAIL check-views: points file {points} is missing"])


@pytest.mark.parametrize(
    "old, new, line, words",
    [
        ("(IOPATH c2p pad (1.0940:1.5559:2.6433)", "(IOPATH c2p pad (1.0940:1.5559)", 74, "holds an IOPATH without two pins and min:typ:max triads"),
        ("(IOPATH c2p pad (1.0940:1.5559:2.6433)", "(IOPATH c2p pad (1.0940:1.5559:2.6433 2.7)", 74, "holds an IOPATH without two pins and min:typ:max triads"),
        ("(COND c2p_en == 1'b0 (IOPATH pad p2c", "(COND c2p_en = 1'b0 (IOPATH pad p2c", 17, "holds a COND that cannot be parsed"),
        (" (DIVIDER /)", " (DIVDER /)", 8, "cannot be parsed as an entry of the DELAYFILE"),
        (" (TIMESCALE 1ns)", " (TIMESCALE 1ps)", 9, "gives a TIMESCALE other than 1ns"),
        ("(INSTANCE three)", "(INSTANCE three) (DELAYS)", 71, "cannot be parsed as part of a CELL"),
    ],
)
def test_garbled_sdf_line_fails_naming_its_line(run, tmp_path, old, new, line, words):
    status, lines, misses = run(sdf=[(old, new)])
    assert status == 1
    sdf = tmp_path / "build" / "sdf" / "ring.sdf"
    assert any(miss.startswith(f"FAIL {sdf} line {line} {words}") for miss in misses), misses
    assert lines[-1].startswith("FAIL check-views: ")


@pytest.mark.parametrize(
    "old, new, expected",
    [
        (" (TIMESCALE 1ns)\n", "", "FAIL {sdf} has no TIMESCALE, so its delays are not known to be in ns"),
        (' (DESIGN "ring")', ' (DESIGN "ring2")', "FAIL ring.sdf is written for design ring2 where the ring's top is ring"),
    ],
)
def test_sdf_header_other_than_the_rings_fails(run, tmp_path, old, new, expected):
    status, _, misses = run(sdf=[(old, new)])
    assert (status, misses) == (1, [expected.format(sdf=tmp_path / "build" / "sdf" / "ring.sdf")])


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("(0.9533:1.4997:2.8354))\n", "(0.9533:1.4997:2.8354)\n", "leaves the parenthesis of line 2 open"),
        ('(CELLTYPE "sg13g2_buf_2")\n  (INSTANCE drive_enable)', '(CELLTYPE "sg13g2_buf_2)\n  (INSTANCE drive_enable)', "line 41 cannot be parsed"),
        (" (TIMESCALE 1ns)\n", " (TIMESCALE 1ns))\n", "line 10 follows the DELAYFILE, which line 9 closes"),
    ],
)
def test_sdf_that_does_not_parse_fails(run, tmp_path, old, new, words):
    status, lines, _ = run(sdf=[(old, new)])
    assert status == 1
    assert lines[-1].startswith(f"FAIL check-views: {tmp_path / 'build' / 'sdf' / 'ring.sdf'} {words}")


def test_garbled_opensta_line_fails(run, tmp_path):
    status, _, misses = run(opensta={TYPICAL: [("(IOPATH A X (0.102824::0.103527)", "(IOPATH A X (0.102824;0.103527)")]})
    assert status == 1
    assert misses[0] == (
        f"FAIL {tmp_path / 'opensta' / TYPICAL}.sdf line 86 holds an IOPATH without two pins and early::late values: "
        f"(IOPATH A X (0.102824;0.103527) (0.100967::0.101506)) (OpenSTA at {TYPICAL})"
    )


def test_opensta_wire_delay_fails(run, tmp_path):
    wire = "(INTERCONNECT drive_enable/X three/c2p_en (0.000000::0.000000))"
    status, _, misses = run(opensta={SLOW: [(wire, wire.replace("::0.000000", "::0.000100"))]})
    assert status == 1
    assert misses == [f"FAIL {tmp_path / 'opensta' / SLOW}.sdf line 30 gives a wire delay, which the ring's SDF does not carry: "
                      f"{wire.replace('::0.000000', '::0.000100')} (OpenSTA at {SLOW})"]


def test_points_of_another_triad_set_fail(run, tmp_path):
    def other(record):
        record["typical"] = FAST

    status, _, misses = run(points=other)
    assert status == 1
    assert misses[0].startswith(f"FAIL {tmp_path / 'build' / 'sdf' / 'points.json'} holds points over")


def test_missing_point_fails(run):
    def dropped(record):
        arcs = record["corners"][FAST]["three"]["arcs"]
        arcs.remove(arc(record, FAST, "three", "pad", "cell_rise", "three_state_enable"))

    status, _, misses = run(points=dropped)
    assert status == 1
    assert misses == [f"FAIL points.json has no point for three_state_enable cell_rise of three c2p_en to pad at {FAST}"]


def test_garbled_points_file_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path, points=lambda record: arc(record, TYPICAL, "bidir", "pad", "cell_rise").update(slew="fast"))
    stand_ins(monkeypatch, tmp_path)
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines[-1].startswith(f"FAIL check-views: points file {tmp_path / 'build' / 'sdf' / 'points.json'}: an arc of bidir at {TYPICAL} lacks")


def test_ring_of_another_corner_set_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path)
    stand_ins(monkeypatch, tmp_path)
    shutil.copy(tmp_path / "set.toml", tmp_path / "other.toml")
    ring_path = tmp_path / "ring.toml"
    ring_path.write_text(ring_path.read_text().replace(str(tmp_path / "set.toml"), str(tmp_path / "other.toml")))
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines == [f"FAIL check-views: ring {ring_path} takes its corners from {tmp_path / 'other.toml'}, not from {tmp_path / 'set.toml'}"]


def test_sdf_options_need_a_ring(tmp_path):
    with pytest.raises(SystemExit):
        views.main([str(tmp_path / "set.toml"), "--sdf", str(tmp_path / "ring.sdf")])


# reading a table where OpenSTA put the arc

def test_a_point_is_read_bilinearly_inside_and_linearly_outside_the_grid():
    """Every entry differs; points inside, on the last grid point, below and above the grid
    in each axis, and a table over slew alone."""
    table = Table([0.1, 0.3, 0.7], [1.0, 2.0, 5.0], [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 19.0]])
    assert at_point(table, 0.2, 1.5) == pytest.approx(0.25 * (1.0 + 3.0 + 2.0 + 7.0))
    assert at_point(table, 0.7, 5.0) == pytest.approx(19.0)
    assert at_point(table, 0.0, 1.0) == pytest.approx(1.0 - 0.5 * (3.0 - 1.0))
    assert at_point(table, 0.9, 2.0) == pytest.approx(13.0 + 0.5 * (13.0 - 7.0))
    assert at_point(table, 0.1, 0.5) == pytest.approx(1.0 - 0.5 * (2.0 - 1.0))
    assert at_point(table, 0.3, 8.0) == pytest.approx(11.0 + (11.0 - 7.0))
    u, v = -0.5, 1.0 / 3.0
    expected = (1 - u) * (1 - v) * 2.0 + u * (1 - v) * 7.0 + (1 - u) * v * 4.0 + u * v * 11.0
    assert at_point(table, 0.0, 3.0) == pytest.approx(expected)
    u, v = 1.5, 3.0
    expected = (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 13.0 + (1 - u) * v * 11.0 + u * v * 19.0
    assert at_point(table, 0.9, 11.0) == pytest.approx(expected)
    over_slew = Table([0.1, 0.3, 0.7], None, [2.0, 5.0, 13.0])
    assert at_point(over_slew, 0.0, 2.2) == pytest.approx(0.5)
    assert at_point(over_slew, 0.9, None) == pytest.approx(17.0)


# the OpenSTA run

def test_the_opensta_run_writes_the_case_sdf(tmp_path):
    """The stand-ins are what OpenSTA writes for the case ring; the date line aside."""
    lay_out(tmp_path)
    ring_ = ring.load(tmp_path / "ring.toml")
    written, held = views.run_opensta(ring_, ring.triad_set(ring_), TYPICAL, tmp_path / "build")
    assert held == CASE_HELD
    assert written == tmp_path / "build" / "check-views" / "sdf" / TYPICAL / "opensta.sdf"

    def body(text):
        return [line for line in text.splitlines() if not line.strip().startswith("(DATE")]

    assert body(written.read_text()) == body((CASES / f"views_ring_opensta_{TYPICAL}.sdf").read_text())


def test_a_cell_missing_from_our_library_fails_in_opensta(tmp_path, capsys):
    lay_out(tmp_path)
    library = tmp_path / "build" / "liberty" / FAST / f"ilpadcorner_{FAST}.lib"
    text = library.read_text()
    library.write_text(text.replace("cell (sg13g2_IOPadTriOut16mA)", "cell (sg13g2_IOPadTriOut4mA)"))
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines[-1].startswith(f"FAIL check-views: OpenSTA's write_sdf on ring at {FAST}: ")
    assert (tmp_path / "build" / "check-views" / "sdf" / FAST / "sta.log").is_file()


def test_missing_opensta_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines, _ = check(tmp_path, capsys)
    assert (status, lines) == (1, ["FAIL check-views: sta (OpenSTA) is not on PATH"])


def test_an_opensta_warning_fails(tmp_path, capsys, monkeypatch):
    """A stand-in sta that writes the right SDF and warns."""
    lay_out(tmp_path)
    tool = tmp_path / "bin" / "sta"
    tool.parent.mkdir()
    tool.write_text(f'#!/bin/sh\ncp {tmp_path / "opensta"}/$(basename $(dirname "$SDF")).sdf "$SDF"\n'
                    f'echo "Warning: ring.v line 9, module sg13g2_tiehi not found."\necho {views.STA_END}\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1
    assert lines[-1] == (
        f"FAIL check-views: OpenSTA's write_sdf on ring at {FAST}: Warning: ring.v line 9, module sg13g2_tiehi not found.; "
        f"see {tmp_path / 'build' / 'check-views' / 'sdf' / FAST / 'sta.log'}"
    )


# an arc whose start pin the ring ties to a constant: the writer reads no table for it

BIDIR_ENABLE = "(IOPATH c2p_en pad (1.1231:1.5884:2.6751) (0.6696:1.1359:2.3017) (0.7776:1.0835:1.8828) (1.1231:1.5884:2.6751) (1.1194:1.6941:3.0722) (0.6696:1.1359:2.3017))"
BIDIR_EMPTY = "(IOPATH c2p_en pad () () () () () ())"


def tied(record, level="1"):
    for corner in CORNERS:
        arcs = record["corners"][corner]["bidir"]["arcs"]
        for entry in arcs:
            if entry["related_pin"] == "c2p_en":
                for name in ("slew", "load", "value", "outside_grid"):
                    entry.pop(name, None)
                entry["held"] = level


def test_an_arc_from_a_tied_pin_written_empty_passes(run):
    status, lines, misses = run(sdf=[(BIDIR_ENABLE, BIDIR_EMPTY)], points=tied)
    assert (status, misses, lines[-1]) == (0, [], "PASS check-views")
    assert "ring.sdf bidir (IOPATH c2p_en pad) 0-1: (), OpenSTA holds bidir/c2p_en at 1 and gives 1.123102:1.588383:2.675133" in lines


def test_an_arc_written_empty_where_opensta_drives_its_pin_fails(tmp_path, capsys, monkeypatch):
    lay_out(tmp_path, sdf=[(BIDIR_ENABLE, BIDIR_EMPTY)], points=tied)
    monkeypatch.setattr(views, "run_opensta", lambda ring_, corner_set, corner, build: (tmp_path / "opensta" / f"{corner}.sdf", {}))
    status, _, misses = check(tmp_path, capsys)
    assert status == 1
    assert misses[0] == "FAIL ring.sdf bidir (IOPATH c2p_en pad) position 0-1 is empty where OpenSTA's write_sdf gives 1.123102:1.588383:2.675133"


def test_a_value_where_the_writer_says_the_pin_is_tied_fails(run):
    status, _, misses = run(points=tied)
    assert status == 1
    assert misses[0] == (
        "FAIL ring.sdf bidir (IOPATH c2p_en pad) position 0-1 holds 1.1231:1.5884:2.6751 where points.json ties "
        "bidir/c2p_en to 1, so it is no edge of a table"
    )


@pytest.mark.parametrize("level, extra", [("2", {}), ("1", {"slew": 0.0})])
def test_a_garbled_tie_in_the_points_fails(tmp_path, capsys, monkeypatch, level, extra):
    def garbled(record):
        tied(record)
        arc(record, TYPICAL, "bidir", "pad", "cell_rise", "three_state_enable").update(held=level, **extra)

    lay_out(tmp_path, sdf=[(BIDIR_ENABLE, BIDIR_EMPTY)], points=garbled)
    stand_ins(monkeypatch, tmp_path)
    status, lines, _ = check(tmp_path, capsys)
    assert status == 1 and "is held at other than 0 or 1 or with a value" in lines[-1]
