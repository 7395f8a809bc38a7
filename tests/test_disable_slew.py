import os
import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from ilpadcorner.tables import from_group

SAMPLE = ROOT / "liberty" / "typ_1p2V_3p3V_25C" / "ilpadcorner_typ_1p2V_3p3V_25C.lib"


def transitions(cell):
    """Transition tables of the pad pin by timing_type and edge."""
    found = {}
    for timing in cell.get_groups("pin", "pad")[0].get_groups("timing"):
        timing_type = str(timing.get("timing_type", "combinational"))
        for edge in ("rise", "fall"):
            found[(timing_type, edge)] = from_group(timing.get_groups(f"{edge}_transition")[0])
    return found


@pytest.fixture(scope="module")
def report():
    result = subprocess.run(
        ["sta", "-no_splash", "-exit", str(ROOT / "sta" / "disable_slew.tcl")],
        capture_output=True,
        text=True,
        env={**os.environ, "LIBERTY": str(SAMPLE)},
    )
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_disable_transitions_repeat_the_enable_transitions():
    for cell in parse_liberty(SAMPLE.read_text()).get_groups("cell"):
        if str(cell.args[0]) in ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA"):
            tables = transitions(cell)
            for edge in ("rise", "fall"):
                enable, disable = tables[("three_state_enable", edge)], tables[("three_state_disable", edge)]
                np.testing.assert_array_equal(disable.values, enable.values)


def test_pad_slew_at_the_largest_load_comes_from_the_driven_arcs(report):
    cell = next(c for c in parse_liberty(SAMPLE.read_text()).get_groups("cell") if c.args[0] == "sg13g2_IOPadTriOut16mA")
    load = 10.0 + float(cell.get_groups("pin", "pad")[0]["capacitance"])
    tables = transitions(cell)
    rise, fall = re.search(r"^three_state/pad \^ \S+:(\S+) v \S+:(\S+)$", report, re.M).groups()
    for edge, reported in (("rise", float(rise)), ("fall", float(fall))):
        driven = max(tables[(kind, edge)].lookup(2.5, load) for kind in ("combinational", "three_state_enable"))
        assert reported == pytest.approx(driven, abs=1e-4)
        assert tables[("three_state_disable", edge)].lookup(2.5, load) <= driven


def test_bidirectional_pad_meets_its_max_slew(report):
    block = report.split("Pin bidirectional/pad")[1]
    limit = float(re.search(r"max slew\s+(\S+)", block).group(1))
    slew = float(re.search(r"^slew\s+(\S+)", block, re.M).group(1))
    assert "(MET)" in block and slew < limit
