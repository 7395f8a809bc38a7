import os
from pathlib import Path

import pytest

from ilpadcorner import netlist
from ilpadcorner.kit import Kit, read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER_CORNER = "typ_1p2V_3p3V_25C"
OUTPUT_PADS = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"]

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def header(kit):
    return read_header(kit.liberty(HEADER_CORNER), OUTPUT_PADS)


@pytest.fixture(scope="session")
def netlist_text(kit):
    return netlist.generate(kit)
