import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from ilpadcorner.tables import Table, TableError, from_group, numbers
from liberty.parser import parse_liberty

# four corners that all differ, and curvature along both axes
SLEWS = [0.1, 0.5, 2.0]
LOADS = [1.0, 4.0, 10.0]
DELAY = [[1.1, 1.9, 3.7], [1.3, 2.25, 4.2], [2.05, 3.1, 5.6]]


def table():
    return Table(SLEWS, LOADS, DELAY)


def test_grid_points_are_returned_exactly():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table().lookup(slew, load) == pytest.approx(DELAY[i][j], abs=1e-12)


def test_off_grid_in_both_axes_by_hand():
    # halfway in both axes of the first cell: (1.1 + 1.3 + 1.9 + 2.25) / 4
    assert table().lookup(0.3, 2.5) == pytest.approx(1.6375, abs=1e-12)


def test_last_interval_inside_the_grid():
    # slew 1.25 is halfway from 0.5 to 2, load 7 halfway from 4 to 10: (2.25 + 4.2 + 3.1 + 5.6) / 4
    assert table().lookup(1.25, 7.0) == pytest.approx(3.7875, abs=1e-12)


def test_beyond_the_grid_extrapolates_the_last_interval():
    # u = (3 - 0.5) / 1.5 and v = (12 - 4) / 6, taken on the last cell
    u, v = 2.5 / 1.5, 8.0 / 6.0
    expected = (1 - u) * (1 - v) * 2.25 + u * (1 - v) * 3.1 + (1 - u) * v * 4.2 + u * v * 5.6
    assert table().lookup(3.0, 12.0) == pytest.approx(expected, abs=1e-12)
    # below the first point it extrapolates the first interval
    assert table().lookup(0.0, 1.0) == pytest.approx(1.1 - 0.1 * (1.3 - 1.1) / 0.4, abs=1e-12)


def test_shape_and_order_errors():
    with pytest.raises(TableError, match="does not fit"):
        Table(SLEWS, LOADS, np.zeros((2, 3)))
    with pytest.raises(TableError, match="not strictly increasing"):
        Table([0.1, 0.1, 2.0], LOADS, DELAY)
    with pytest.raises(TableError, match="not finite"):
        Table(SLEWS, LOADS, [[1.1, 1.9, float("nan")], [1.3, 2.25, 4.2], [2.05, 3.1, 5.6]])


# a table over slew alone, whose points all differ and bend
SLEW_ONLY = [1.2, 1.35, 1.9]


def test_slew_table_off_the_grid_in_its_last_interval_and_beyond():
    one = Table(SLEWS, None, SLEW_ONLY)
    assert one.lookup(0.1) == pytest.approx(1.2, abs=1e-12)
    assert one.lookup(0.3) == pytest.approx(1.275, abs=1e-12)
    # the last interval, and the load is ignored
    assert one.lookup(1.25, 7.0) == pytest.approx(1.625, abs=1e-12)
    assert one.lookup(3.0, 1.0) == pytest.approx(1.35 + 2.5 * 0.55 / 1.5, abs=1e-12)
    assert one.lookup(0.0) == pytest.approx(1.2 - 0.1 * 0.15 / 0.4, abs=1e-12)


def test_slew_table_shape_errors():
    with pytest.raises(TableError, match="does not fit"):
        Table(SLEWS, None, DELAY)
    with pytest.raises(TableError, match="does not fit"):
        Table(SLEWS, LOADS, SLEW_ONLY)


def test_tables_read_from_liberty_with_one_or_two_indexes():
    text = """library (x) { cell (c) { pin (y) { timing () {
      cell_rise (t1) { index_1 ("0.1, 0.5, 2"); values ("1.2, 1.35, 1.9"); }
      cell_fall (t2) { index_1 ("0.1, 0.5"); index_2 ("1, 4"); values ("1.1, 1.9", "1.3, 2.25"); }
      rise_transition (t1) { index_1 ("0.1, 0.5, 2"); values ("1, 2", "3, 4"); }
    } } } }"""
    timing = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]
    assert from_group(timing.get_groups("cell_rise")[0]).lookup(1.25) == pytest.approx(1.625)
    assert from_group(timing.get_groups("cell_fall")[0]).lookup(0.3, 2.5) == pytest.approx(1.6375)
    with pytest.raises(TableError, match="holds 2 rows"):
        from_group(timing.get_groups("rise_transition")[0])


POINTS = [(0.3, 2.5), (1.25, 7.0), (3.0, 12.0), (0.05, 0.5)]
STA = """read_liberty interpolation.lib
read_verilog interpolation.v
link_design top
{points}
exit
"""


def test_opensta_interpolates_as_we_do(tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    shutil.copy(CASES / "interpolation.lib", tmp_path)
    shutil.copy(CASES / "interpolation.v", tmp_path)
    commands = []
    for slew, load in POINTS:
        commands += [
            f"set_input_transition {slew} [get_ports a]",
            f"set_load {load} [get_ports y]",
            "report_dcalc -from u1/a -to u1/y -digits 6",
        ]
    (tmp_path / "run.tcl").write_text(STA.format(points="\n".join(commands)))
    result = subprocess.run(
        ["sta", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    delays = [float(v) for v in re.findall(r"^Delay = (\S+)", result.stdout, re.M)]
    slews = [float(v) for v in re.findall(r"^Slew = (\S+)", result.stdout, re.M)]
    assert len(delays) == len(slews) == 2 * len(POINTS)

    library = parse_liberty((CASES / "interpolation.lib").read_text())
    timing = library.get_groups("cell")[0].get_groups("pin", "y")[0].get_groups("timing")[0]
    ours = {}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        group = timing.get_groups(kind)[0]
        ours[kind] = Table(numbers(group["index_1"]), numbers(group["index_2"]), group.get_array("values"))
    for number, (slew, load) in enumerate(POINTS):
        assert delays[2 * number] == pytest.approx(ours["cell_rise"].lookup(slew, load), abs=2e-6)
        assert delays[2 * number + 1] == pytest.approx(ours["cell_fall"].lookup(slew, load), abs=2e-6)
        assert slews[2 * number] == pytest.approx(ours["rise_transition"].lookup(slew, load), abs=2e-6)
        assert slews[2 * number + 1] == pytest.approx(ours["fall_transition"].lookup(slew, load), abs=2e-6)
