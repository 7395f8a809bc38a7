"""The input arc at the loads that a core gate puts on p2c: direct runs against the table,
at each triad corner, within the bound of unseen points."""

import argparse
import sys
from pathlib import Path

from .. import corners, library
from ..checks.disable import CheckError, allowed_ps, direct_runs

PAD = "sg13g2_IOPadIn"
# one to a few core gates on p2c (rings/ring.v reads 1.5 to 2.7 fF)
LOADS = (0.0015, 0.002, 0.0025, 0.003)
SLEWS = (0.24, 0.9, 1.2)


def rows(corner_set, build, slews, loads):
    """(corner, table, slew, load, direct ps, table ps, error ps, allowed ps) at each slew and
    load, at each corner of the set's triad."""
    if corner_set.views is None:
        raise CheckError(f"corner set {corner_set.name} has no triad")
    chosen = {supply.operating(temp): (supply, temp) for supply, temp in corner_set.every_corner()}
    result = []
    for corner in corner_set.views.triad:
        supply, temp = chosen[corner]
        tables = library.arc_tables(library.library_path(build, corner), PAD, "input")
        points = [(slew, load) for load in loads for slew in slews]
        figures = direct_runs(corner_set, supply, temp, {(PAD, "input"): points}, build, under="study-receiver-load")
        for (_, _, number, table), direct in sorted(figures.items()):
            slew, load = points[number]
            written = tables[table].lookup(slew, load) * 1000
            result.append((corner, table, slew, load, direct, written, written - direct, allowed_ps(direct)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.receiver_load")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--loads", type=float, nargs="+", default=list(LOADS), help="pF")
    parser.add_argument("--slews", type=float, nargs="+", default=list(SLEWS), help="ns")
    args = parser.parse_args(argv)
    try:
        found = rows(corners.load(args.corner_set), Path(args.build), args.slews, args.loads)
    except (CheckError, library.LibraryError, corners.CornerError) as error:
        print(f"FAIL {error}")
        return 1
    if not found:
        print("FAIL no figure was measured")
        return 1
    print(f"{'corner':22s} {'table':15s} {'slew':>5s} {'load':>7s} {'direct':>8s} {'table':>8s} {'error':>7s} {'allowed':>7s}")
    for corner, table, slew, load, direct, written, error, allowed in found:
        print(f"{corner:22s} {table:15s} {slew:5.2f} {load:7.4f} {direct:8.2f} {written:8.2f} {error:+7.2f} {allowed:7.2f}")
    misses = [row for row in found if abs(row[6]) > row[7]]
    corner, table, slew, load, _, _, error, allowed = max(found, key=lambda row: abs(row[6]) / row[7])
    print(
        f"{len(found)} figures, {len(misses)} past the bound; the worst {abs(error) / allowed:.2f} of it "
        f"({error:+.2f} ps, {table} at {corner}, {slew:g} ns, {load * 1000:g} fF)"
    )
    print("FAIL" if misses else "PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
