"""The input arc below its first load index, as a core gate loads p2c: direct runs against
the table read by its first interval extended."""

import argparse
import sys
from pathlib import Path

from .. import corners, library
from ..checks.disable import CheckError, allowed_ps, direct_runs

PAD = "sg13g2_IOPadIn"


def rows(corner_set, build, slews, load):
    """(corner, table, slew, load, direct ps, table ps, error ps, allowed ps) at each slew, at
    the load given and at the first load index, which must agree with the table."""
    result = []
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        tables = library.arc_tables(library.library_path(build, corner), PAD, "input")
        first = tables["cell_rise"].index_2[0]
        points = [(slew, point) for point in (load, first) for slew in slews]
        figures = direct_runs(corner_set, supply, temp, {(PAD, "input"): points}, build, under="study-receiver-load")
        for (_, _, number, table), direct in sorted(figures.items()):
            if table not in ("cell_rise", "cell_fall"):
                continue
            slew, point = points[number]
            written = tables[table].lookup(slew, point) * 1000
            result.append((corner, table, slew, point, direct, written, written - direct, allowed_ps(direct)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.receiver_load")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--load", type=float, default=0.0024, help="pF, below the first load index")
    parser.add_argument("--slews", type=float, nargs="+", default=[0.9, 1.2])
    args = parser.parse_args(argv)
    try:
        found = rows(corners.load(args.corner_set), Path(args.build), args.slews, args.load)
    except (CheckError, library.LibraryError, corners.CornerError) as error:
        print(f"FAIL {error}")
        return 1
    print(f"{'corner':22s} {'table':9s} {'slew':>5s} {'load':>7s} {'direct':>8s} {'table':>8s} {'error':>7s} {'allowed':>7s}")
    for corner, table, slew, load, direct, written, error, allowed in found:
        print(f"{corner:22s} {table:9s} {slew:5.2f} {load:7.4f} {direct:8.2f} {written:8.2f} {error:+7.2f} {allowed:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
