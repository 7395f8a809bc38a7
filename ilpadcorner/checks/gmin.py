"""The written leakage against ngspice's gmin: a second simulation at a tenth of the leakage gmin.

At ngspice's default gmin of 1e-12 S, IOPadIn's iovdd leakage with the pad low at
typ_1p2V_3p3V_25C read 98.01 pW, exactly 9 x gmin x iovdd squared, so the figure said
nothing about the pad. The leakage states now run at decks.LEAKAGE_GMIN. This check reads
that figure from the written library, where it must lie below 1 pW, and runs the pad's
leakage states again at a tenth of the leakage gmin: every figure of the pad must agree
with the library within the power check's leakage bound.
"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from .. import characterise, corners, decks, measure, spice
from ..kit import Kit, supply_header
from ..library import checked_path
from ..session import instances, make_record, run_plan
from .disable import CheckError
from .power import BOUND_PW, library_power

CORNER = "typ_1p2V_3p3V_25C"
PAD = "sg13g2_IOPadIn"
# the state and supply whose figure was the solver's alone at the default gmin
STATE = ("!pad", "iovdd")
LIMIT_PW = 1.0


def judge(library, second, limit=LIMIT_PW, bound=BOUND_PW):
    """Failures of the check, from {(when, supply): pW} of the library and of the second run."""
    if not library or not second:
        raise CheckError("no leakage figure was compared")
    failures = []
    for key in sorted(set(library) | set(second)):
        name = f"{PAD}/{CORNER}/leakage/{key[0]}/{key[1]}"
        if key not in library or key not in second:
            raise CheckError(f"{name}: {'the library' if key not in library else 'the second run'} has no such figure")
        for value in (library[key], second[key]):
            if value is None or not math.isfinite(value):
                raise CheckError(f"{name}: a figure is not a number")
        if abs(library[key] - second[key]) > bound:
            failures.append(
                f"{name}: the library gives {library[key]:.6g} pW and the run at a tenth of the gmin "
                f"{second[key]:.6g} pW, {library[key] - second[key]:+.4g} pW where {bound:g} is allowed"
            )
    if STATE not in library:
        raise CheckError(f"{PAD}/{CORNER}: the library has no leakage {STATE[0]} on {STATE[1]}")
    if not library[STATE] < limit:
        failures.append(
            f"{PAD}/{CORNER}/leakage/{STATE[0]}/{STATE[1]}: {library[STATE]:.6g} pW, where the pad's own "
            f"figure lies below {limit:g} pW"
        )
    return failures


def second_run(corner_set, build, gmin):
    """The pad's leakage figures in pW from a session of its static states alone at gmin."""
    kit = Kit()
    matches = [(supply, temp) for supply, temp in corner_set.operating_corners() if supply.operating(temp) == CORNER]
    if not matches or PAD not in corner_set.pads:
        raise CheckError(f"the set {corner_set.name} does not sweep {PAD} at {CORNER}")
    supply, temp = matches[0]
    header = supply_header(kit, corner_set, supply)
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise CheckError(f"{netlist_path} is missing; make builds it first")
    plan = decks.Session(
        dataclasses.replace(supply, temperatures=[temp], held_out=[]),
        instances(corner_set, header, kit, [PAD]),
        header,
        kit.version(),
        netlist_path.read_text(),
        spice.version(),
        only=set(),
        leakage_gmin=gmin,
    )
    results = run_plan(plan, Path(build) / "check-gmin" / CORNER, kit)
    record = make_record(plan, results, corner_set.name, plan.sha256())
    return characterise.leakage(record, record["instances"][0], "t0", header)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.gmin")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    gmin = decks.LEAKAGE_GMIN / 10
    try:
        corner_set = corners.load(args.corner_set)
        _, library = library_power(checked_path(args.build, CORNER), PAD)
        second = second_run(corner_set, args.build, gmin)
        failures = judge(library, second)
    except (CheckError, corners.CornerError, characterise.CharacterisationError, measure.MeasurementError, spice.SpiceError) as error:
        print(f"FAIL {error}")
        return 1
    for key in sorted(library):
        print(
            f"{PAD}/{CORNER}/leakage/{key[0]}/{key[1]}: library (gmin {decks.LEAKAGE_GMIN:g}) {library[key]:.6g} pW, "
            f"ngspice at gmin {gmin:g} {second[key]:.6g} pW, {library[key] - second[key]:+.4g} pW"
        )
    for failure in failures:
        print(f"FAIL {failure}")
    print("FAIL check of leakage against gmin" if failures else "PASS check of leakage against gmin")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
