"""The largest output transition that the pads of a set write: where the input arcs' slew
index must reach (the plan, Tables and interpolation, on what a real ring reads).

Every pad with an output arc is run at its last load index and at its first and last slew
index, at each supply pair of the set, at its coldest and hottest temperature, with the
session's own decks. A table entry is the figure of such a run at its grid point, so the
largest of these figures is the largest output transition of the set's tables at those
points.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from .. import corners
from ..checks.disable import direct_runs
from ..grids import grid
from ..kit import Kit, supply_header
from ..pads import PADS


def points(header, pad):
    slews, loads = grid(header, pad, "output")
    return [(slews[0], loads[-1]), (slews[-1], loads[-1])]


def transitions(corner_set, supply, temp, build):
    """(pad, edge, slew, load, transition ns) of every output pad at one operating corner."""
    header = supply_header(Kit(), corner_set, supply)
    asked = {(pad, "output"): points(header, pad) for pad in corner_set.pads if "output" in PADS[pad].arcs}
    figures = direct_runs(corner_set, supply, temp, asked, build, under="study-reach")
    rows = []
    for (pad, _, k, table), value in sorted(figures.items()):
        if table.endswith("_transition"):
            slew, load = asked[(pad, "output")][k]
            rows.append((pad, table.split("_")[0], slew, load, value / 1000))
    return rows


def largest(rows):
    """The row of the largest transition; rows as transitions() gives them, with the corner first."""
    if not rows:
        raise ValueError("no output transition was measured")
    return max(rows, key=lambda row: row[-1])


def rounded_up(value_ns, step_ns=1.0):
    return math.ceil(value_ns / step_ns) * step_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.reach")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    chosen = []
    for supply in corner_set.supplies:
        temps = sorted(supply.temperatures)
        chosen += [(supply, temp) for temp in dict.fromkeys((temps[0], temps[-1]))]
    rows = []
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {supply.operating(temp): pool.submit(transitions, corner_set, supply, temp, args.build) for supply, temp in chosen}
        for number, (corner, future) in enumerate(futures.items(), 1):
            found = future.result()
            rows += [(corner, *row) for row in found]
            corner_worst = largest([(corner, *row) for row in found])
            print(f"{number} of {len(futures)}: {corner}, largest {corner_worst[-1]:.3f} ns ({corner_worst[1]} {corner_worst[2]}, {corner_worst[3]:g} ns, {corner_worst[4]:g} pF)", flush=True)
    print(f"{'corner':24s} {'pad':24s} {'edge':4s} {'slew':>5s} {'load':>5s} {'transition':>10s}")
    for corner, pad, edge, slew, load, value in sorted(rows, key=lambda row: -row[-1])[:20]:
        print(f"{corner:24s} {pad:24s} {edge:4s} {slew:5g} {load:5g} {value:10.3f}")
    corner, pad, edge, slew, load, value = largest(rows)
    print(f"largest output transition: {value:.3f} ns, {pad} {edge} at {corner}, {slew:g} ns, {load:g} pF; rounded up {rounded_up(value):g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
