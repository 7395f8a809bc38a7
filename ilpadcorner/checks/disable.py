"""Tables that signoff does not simulate, against direct ngspice runs at points off the grid.

signoff simulates no three_state_disable table, and none of the bidirectional pad's
enable and input arcs, so these are compared here with the same bound.
"""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import corners, decks, library, measure, spice
from ..grids import grid
from ..kit import Kit, supply_header
from ..library import checked_path
from ..pads import PADS
from ..session import instances, run_plan

# the specification's bound for unseen points
BOUND_PCT = 5.0
BOUND_PS = 2.0
SEED = 20261220
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# a disable arc's transition tables repeat its enable arc's, so only its delays are simulated
SIMULATED = {"disable": ("cell_rise", "cell_fall")}
GROUP = {"output": "pad", "enable": "pad", "disable": "disable", "input": "core"}


class CheckError(Exception):
    pass


def allowed_ps(simulated_ps):
    return max(abs(simulated_ps) * BOUND_PCT / 100.0, BOUND_PS)


def judge(rows):
    """rows of (name, table_ps, simulated_ps); returns the failures and the worst row."""
    if not rows:
        raise CheckError("no table entry was compared")
    failures = []
    worst = None
    for name, table_ps, simulated_ps in rows:
        for value in (table_ps, simulated_ps):
            if value is None or not np.isfinite(value):
                raise CheckError(f"{name}: a figure is missing or not a number")
        error = table_ps - simulated_ps
        share = abs(error) / allowed_ps(simulated_ps)
        if worst is None or share > worst[3]:
            worst = (name, table_ps, simulated_ps, share)
        if abs(error) > allowed_ps(simulated_ps):
            failures.append(
                f"{name}: the table gives {table_ps:.1f} ps and ngspice {simulated_ps:.1f} ps, "
                f"{error:+.1f} ps where {allowed_ps(simulated_ps):.1f} ps is allowed"
            )
    return failures, worst


def simulated(arc):
    return SIMULATED.get(arc, TABLES)


def draw(grid, generator):
    """One point inside each slew interval, the last included, at a load inside the grid,
    both uniform in their logarithm."""
    slews, loads = grid
    points = []
    for low, high in zip(slews, slews[1:]):
        slew = float(np.exp(generator.uniform(np.log(low), np.log(high))))
        load = float(np.exp(generator.uniform(np.log(loads[0]), np.log(loads[-1]))))
        points.append((round(slew, 4), round(load, 4)))
    return points


def rows(points, tables, figures, corner):
    """(name, table_ps, simulated_ps) of every simulated table at every drawn point."""
    result = []
    for (pad, arc), drawn in points.items():
        for k, (slew, load) in enumerate(drawn):
            for kind in simulated(arc):
                name = f"{pad}/{corner}/{arc}/{kind} at {slew:g} ns, {load:g} pF"
                if (pad, arc) not in tables or kind not in tables[(pad, arc)]:
                    raise CheckError(f"{name}: the library has no such table")
                if (pad, arc, k, kind) not in figures:
                    raise CheckError(f"{name}: the direct run gave no figure")
                result.append((name, tables[(pad, arc)][kind].lookup(slew, load) * 1e3, figures[(pad, arc, k, kind)]))
    return result


def arc_tables(library_path, pad, arc):
    return library.arc_tables(library_path, pad, arc, CheckError)


def direct_runs(corner_set, supply, temp, points, build, steps_per_transition=None, raw=False, under="check-direct"):
    """Table figures in ps at each drawn point, by (pad, arc, point number, table).

    points maps (pad, arc) to its drawn (slew, load) pairs; every arc of a pad that is
    run at once must share them. raw gives the plan and its results instead, and under
    names the folder in build that holds the run.
    """
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    by_pad = {}
    for (pad, arc), drawn in points.items():
        if by_pad.setdefault(pad, drawn) != drawn:
            raise CheckError(f"{pad}: arcs checked together need the same points")
    groups = sorted({GROUP[arc] for _, arc in points})
    runs = []
    for inst in instances(corner_set, header, kit):
        if inst.pad.name in by_pad:
            drawn = by_pad[inst.pad.name]
            grid = ([slew for slew, _ in drawn], [load for _, load in drawn])
            runs.append(dataclasses.replace(inst, grids={arc: grid for arc in inst.grids}))
    single = dataclasses.replace(supply, temperatures=[temp], held_out=[])
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise CheckError(f"{netlist_path} is missing; make builds it first")
    count = max(len(drawn) for drawn in by_pad.values())
    plan = decks.Session(
        single,
        runs,
        header,
        kit.version(),
        netlist_path.read_text(),
        spice.version(),
        steps_per_transition=steps_per_transition,
        only=[(k, k) for k in range(count)],
        groups=groups,
    )
    tag = "_".join(sorted(by_pad) + groups + [str(steps_per_transition or "rule")])
    results = run_plan(plan, Path(build) / under / f"{supply.operating(temp)}_{tag}", kit)
    if raw:
        return plan, results
    return figures_of(plan, results, points, header)


def figures_of(plan, results, points, header):
    """Table figures in ps by (pad, arc, point number, table) from a direct run's results."""
    derate = header.thresholds["slew_derate_from_library"]
    figures = {}
    for pad in plan.pads:
        for (name, arc), drawn in points.items():
            if name != pad.pad.name:
                continue
            for k in range(len(drawn)):
                values = results[f"t0_{pad.i}_l{k}_s{k}_{GROUP[arc]}"]
                tag = f"{pad.i}_{arc}"
                for edge in ("rise", "fall"):
                    figures[(name, arc, k, f"cell_{edge}")] = values[f"{tag}_delay_{edge}"] * 1e12
                    if f"{edge}_transition" in simulated(arc):
                        figures[(name, arc, k, f"{edge}_transition")] = values[f"{tag}_slew_{edge}"] / derate * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.disable")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--arcs", default="disable", help="arc classes, separated by commas")
    parser.add_argument("--pads", default=None, help="pads, separated by commas; default every pad with those arcs")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    arcs = args.arcs.split(",")
    if args.pads is not None and not args.pads.strip():
        print("FAIL --pads names no pad, so nothing was compared")
        return 1
    chosen = args.pads.split(",") if args.pads else corner_set.pads
    targets = [(pad, arc) for pad in corner_set.pads if pad in chosen for arc in arcs if arc in PADS[pad].arcs]
    if not targets:
        print(f"FAIL no pad of the set has a {' or '.join(arcs)} arc, so nothing was compared")
        return 1
    kit = Kit()
    generator = np.random.default_rng(SEED)

    # every corner's points are drawn first, in order, so the draws do not depend on --jobs
    plans = []
    for supply, temp in corner_set.every_corner():
        header = supply_header(kit, corner_set, supply)
        points, drawn_by_pad = {}, {}
        for pad, arc in targets:
            slews, loads = grid(header, pad, arc)
            key = (pad, GROUP[arc], tuple(slews), tuple(loads))
            drawn_by_pad.setdefault(key, draw((slews, loads), generator))
            points[(pad, arc)] = drawn_by_pad[key]
        plans.append((supply, temp, points))

    def one(plan):
        supply, temp, points = plan
        corner = supply.operating(temp)
        library_path = checked_path(args.build, corner)
        lines = []
        try:
            figures = {}
            for group in sorted({GROUP[arc] for _, arc in targets}):
                subset = {key: value for key, value in points.items() if GROUP[key[1]] == group}
                figures.update(direct_runs(corner_set, supply, temp, subset, args.build))
            tables = {(pad, arc): arc_tables(library_path, pad, arc) for pad, arc in points}
            compared = rows(points, tables, figures, corner)
            failures, worst = judge(compared)
        except (CheckError, measure.MeasurementError, spice.SpiceError) as error:
            return [f"FAIL {corner}: {error}"], True
        for name, table_ps, simulated_ps in compared:
            lines.append(f"{name}: table {table_ps:.1f} ps, ngspice {simulated_ps:.1f} ps, {table_ps - simulated_ps:+.1f} ps")
        lines += [f"FAIL {failure}" for failure in failures]
        lines.append(f"worst {worst[0]}: {worst[3] * 100:.0f} % of the allowed error")
        return lines, bool(failures)

    failed = False
    # each corner's direct runs are an ngspice process of their own, so threads suffice
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for lines, corner_failed in pool.map(one, plans):
            print("\n".join(lines), flush=True)
            failed = failed or corner_failed
    print(f"FAIL check of {args.arcs}" if failed else f"PASS check of {args.arcs}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
