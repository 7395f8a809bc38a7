"""The input arcs where their index reaches past the kit's grid, against direct ngspice runs."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import corners, measure, spice
from ..grids import GridError, ends, grid
from ..kit import Kit, supply_header
from ..library import checked_path
from ..pads import ARC_PINS, PADS
from .disable import CheckError, arc_tables, direct_runs, judge, rows

ARC = "input"
SEED = 20261222
# points keep four significant digits, so the deck's six-digit numbers run exactly the
# point that the tables are read at
DIGITS = 4
# draws that round onto an interval's end are drawn again, this many times at most
TRIES = 100
# the library writes its index to six digits
REACH_TOLERANCE = 1e-6


def added_intervals(written, kit):
    """The written grid's slew intervals above the kit's last slew and its load intervals
    below the kit's first load."""
    slews, loads = written
    kit_slews, kit_loads = kit
    above = [(low, high) for low, high in zip(slews, slews[1:]) if low >= kit_slews[-1]]
    below = [(low, high) for low, high in zip(loads, loads[1:]) if high <= kit_loads[0]]
    return above, below


def inside(low, high, generator):
    """A value strictly between low and high, uniform in its logarithm."""
    for _ in range(TRIES):
        value = float(f"{np.exp(generator.uniform(np.log(low), np.log(high))):.{DIGITS}g}")
        if low < value < high:
            return value
    raise CheckError(f"the interval {low:g} to {high:g} is too narrow for a point of {DIGITS} digits")


def draw(written, kit, generator):
    """One (slew, load) in every added slew interval, at a load over the whole load range,
    then one in every added load interval, at a slew over the whole slew range."""
    above, below = added_intervals(written, kit)
    if not above and not below:
        raise CheckError("the grid reaches no further than the kit's")
    slews, loads = written
    points = [(inside(low, high, generator), inside(loads[0], loads[-1], generator)) for low, high in above]
    points += [(inside(slews[0], slews[-1], generator), inside(low, high, generator)) for low, high in below]
    return points


def reached(tables, reach_ends, name):
    """Fails a table whose index stops short of the reach's last slew or first load."""
    (_, last_slew), (first_load, _) = reach_ends
    for kind, table in tables.items():
        if table.index_2 is None:
            raise CheckError(f"{name} {kind} has no load index")
        if table.index_1[-1] < last_slew * (1 - REACH_TOLERANCE) or table.index_2[0] > first_load * (1 + REACH_TOLERANCE):
            raise CheckError(
                f"{name} {kind}: its index reaches {table.index_1[-1]:g} ns and {table.index_2[0]:g} pF, "
                f"short of the reach's {last_slew:g} ns and {first_load:g} pF"
            )


def library_tables(library_path, reach_ends):
    """The input arc's tables of every pad in reach_ends, each checked to reach its ends."""
    tables = {}
    for pad, pad_ends in reach_ends.items():
        tables[(pad, ARC)] = arc_tables(library_path, pad, ARC)
        reached(tables[(pad, ARC)], pad_ends, f"{library_path}: {pad}")
    return tables


def compare(points, tables, figures, corner):
    """The failures and the worst (name, table ps, simulated ps, share of the bound) of one corner."""
    return judge(rows(points, tables, figures, corner))


def corner_line(corner, worst):
    name, table_ps, simulated_ps, share = worst
    return f"{corner}: worst {share * 100:.0f} % of the bound, {name}, table {table_ps:.1f} ps, ngspice {simulated_ps:.1f} ps"


def plan(corner_set, pads, generator):
    """(supply, temperature, points, ends) of every operating corner, drawn in order so that
    the points do not depend on the jobs."""
    kit = Kit()
    plans = []
    for supply, temp in corner_set.every_corner():
        header = supply_header(kit, corner_set, supply)
        points, reach_ends = {}, {}
        for pad in pads:
            kit_slews, kit_loads, _ = header.grid(pad, *ARC_PINS[ARC])
            try:
                points[(pad, ARC)] = draw(grid(header, pad, ARC), (kit_slews, kit_loads), generator)
            except CheckError as error:
                raise CheckError(f"{pad} at {supply.operating(temp)}: {error}") from None
            reach_ends[pad] = ends(header, pad, ARC)
        plans.append((supply, temp, points, reach_ends))
    return plans


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.reach", description=__doc__)
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    pads = [pad for pad in corner_set.pads if ARC in PADS[pad].arcs]
    if not pads:
        print(f"FAIL no pad of {args.corner_set} has an input arc, so nothing was compared")
        return 1
    try:
        plans = plan(corner_set, pads, np.random.default_rng(SEED))
    except (CheckError, GridError) as error:
        print(f"FAIL {error}")
        return 1

    def one(corner_plan):
        supply, temp, points, reach_ends = corner_plan
        corner = supply.operating(temp)
        try:
            tables = library_tables(checked_path(args.build, corner), reach_ends)
            figures = direct_runs(corner_set, supply, temp, points, args.build, under="check-reach")
            failures, worst = compare(points, tables, figures, corner)
        except (CheckError, measure.MeasurementError, spice.SpiceError) as error:
            return [f"FAIL {corner}: {error}"]
        return [f"FAIL {failure}" for failure in failures] + [corner_line(corner, worst)]

    # each corner's direct runs are an ngspice process of their own, so threads suffice
    missed = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for lines in pool.map(one, plans):
            print("\n".join(lines), flush=True)
            missed += lines[0].startswith("FAIL")
    if missed:
        print(f"FAIL input arcs past the kit's grid: {missed} of {len(plans)} corners missed or could not be checked")
        return 1
    print(f"PASS input arcs past the kit's grid at {len(plans)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
