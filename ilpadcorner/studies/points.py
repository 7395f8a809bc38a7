"""Given points run again: a build's libraries against direct ngspice runs at points that
a run named, such as the misses of an earlier release, which a seeded check draws no more
once the grid has changed.

Each --point is PAD/CORNER/ARC@SLEW:LOAD (ns, pF). A delay arc is judged as check-disable
and check-bidirectional judge it (5 % or 2 ps), and with --energy the pad's internal
energies at the point as check-power judges them (1.2 pJ), from the same direct runs that
those checks make. The study reads the library of all pads (library.checked_path).
"""

import argparse
import re
import sys

from .. import characterise, corners, measure, spice
from ..checks import disable, power
from ..library import checked_path
from ..pads import PADS

POINT = re.compile(r"^([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([a-z]+)@([0-9.eE+-]+):([0-9.eE+-]+)$")


class StudyError(Exception):
    pass


def parse_point(text, corner_set):
    """(pad, corner, arc, slew ns, load pF) of a --point; anything else fails."""
    match = POINT.match(text)
    if not match:
        raise StudyError(f"--point {text!r} is not PAD/CORNER/ARC@SLEW:LOAD")
    pad, corner, arc, slew, load = match.groups()
    if pad not in corner_set.pads:
        raise StudyError(f"--point {text}: the set {corner_set.name} has no pad {pad}")
    if arc not in PADS[pad].arcs:
        raise StudyError(f"--point {text}: {pad} has no {arc} arc")
    try:
        slew, load = float(slew), float(load)
    except ValueError:
        raise StudyError(f"--point {text}: the slew or load is not a number") from None
    if not (slew > 0 and load > 0):
        raise StudyError(f"--point {text}: the slew and load must be positive")
    find_corner(corner_set, corner)
    return pad, corner, arc, slew, load


def find_corner(corner_set, corner):
    """(supply, temperature) of an operating corner of the set, held out or swept."""
    for supply, temp in corner_set.every_corner():
        if supply.operating(temp) == corner:
            return supply, temp
    raise StudyError(f"the set {corner_set.name} has no corner {corner}")


def grouped(points):
    """{(pad, corner, arc): [(slew, load)]} in the order given, so that each arc's points
    run in one direct session."""
    result = {}
    for pad, corner, arc, slew, load in points:
        result.setdefault((pad, corner, arc), []).append((slew, load))
    return result


def delay_lines(corner_set, key, drawn, build):
    pad, corner, arc = key
    supply, temp = find_corner(corner_set, corner)
    figures = disable.direct_runs(corner_set, supply, temp, {(pad, arc): drawn}, build, under="study-points")
    tables = {(pad, arc): disable.arc_tables(checked_path(build, corner), pad, arc)}
    compared = disable.rows({(pad, arc): drawn}, tables, figures, corner)
    failures, worst = disable.judge(compared)
    lines = [f"{name}: table {table:.1f} ps, ngspice {direct:.1f} ps, {table - direct:+.1f} ps" for name, table, direct in compared]
    lines += [f"MISS {failure}" for failure in failures]
    lines.append(f"worst {worst[0]}: {worst[3] * 100:.0f} % of the allowed error")
    return lines, bool(failures)


def energy_lines(corner_set, key, drawn, build):
    pad, corner, arc = key
    supply, temp = find_corner(corner_set, corner)
    group = disable.GROUP[arc]
    points = {(pad, other): drawn for other in power.power_arcs(pad) if disable.GROUP[other] == group}
    if (pad, arc) not in points:
        raise StudyError(f"{pad} has no internal energy on its {arc} arc")
    lines, failed = power.check_corner(corner_set, supply, temp, points, build)
    if len(lines) == 1 and lines[0].startswith(f"FAIL {corner}: "):
        raise StudyError(lines[0][len("FAIL "):])
    return [line.replace("FAIL ", "MISS ", 1) if line.startswith("FAIL ") else line for line in lines], failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.points")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--point", action="append", default=[], help="PAD/CORNER/ARC@SLEW:LOAD, in ns and pF")
    parser.add_argument("--energy", action="store_true", help="judge the internal energies at the points, not the delays")
    args = parser.parse_args(argv)
    try:
        corner_set = corners.load(args.corner_set)
        if not args.point:
            raise StudyError("no --point was given, so nothing was compared")
        points = [parse_point(text, corner_set) for text in args.point]
        missed = False
        for key, drawn in grouped(points).items():
            run = energy_lines if args.energy else delay_lines
            lines, failed = run(corner_set, key, drawn, args.build)
            print("\n".join(lines), flush=True)
            missed = missed or failed
    except (StudyError, disable.CheckError, corners.CornerError, characterise.CharacterisationError, measure.MeasurementError, spice.SpiceError) as error:
        print(f"FAIL {error}")
        return 1
    print("some point missed" if missed else "every point within the bound")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
