"""Grid study: midpoints whose interpolated value misses its own simulation get added to the grid."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from . import corners
from .check_disable import GROUP, allowed_ps, arc_tables, direct_runs, simulated
from .grids import FOLDER, added, grid
from .kit import Kit, read_header
from .pads import PADS

PAD_SIDE = ("output", "enable", "disable")

# The interpolation share of the bound: the bound less the gap between our grid values
# and signoff's own runs at grid points, at most 0.4 % against 5 % in its run of
# 2026-12-20, rounded down. Interpolation over temperature will take its own share.
INTERPOLATION_SHARE = 0.9


def midpoints(values):
    return [round((a + b) / 2, 6) for a, b in zip(values, values[1:])]


def study_points(slews, loads):
    """Every slew midpoint at every load, and every load midpoint at every slew."""
    return [(s, l) for s in midpoints(slews) for l in loads] + [(s, l) for s in slews for l in midpoints(loads)]


def misses(rows, share=INTERPOLATION_SHARE):
    """rows of (slew, load, table_ps, simulated_ps); the midpoints whose error exceeds the
    share, and the largest error as a share of the bound."""
    found, worst = [], 0.0
    for slew, load, table_ps, simulated_ps in rows:
        ratio = abs(table_ps - simulated_ps) / allowed_ps(simulated_ps)
        worst = max(worst, ratio)
        if ratio > share:
            found.append((slew, load, ratio))
    return found, worst


def additions(found, slews, loads):
    """Slew and load midpoints to add: those of the intervals where a midpoint missed."""
    slew_mids, load_mids = set(midpoints(slews)), set(midpoints(loads))
    add_slews = sorted({slew for slew, load, _ in found if slew in slew_mids and load in loads})
    add_loads = sorted({load for slew, load, _ in found if load in load_mids and slew in slews})
    return add_slews, add_loads


def study_pad(corner_set, supply, temp, pad, header, library, build):
    result = {}
    by_group = {}
    for arc in PADS[pad].arcs:
        by_group.setdefault(GROUP[arc], []).append(arc)
    for group, arcs in by_group.items():
        slews, loads = grid(header, pad, arcs[0])
        points = study_points(slews, loads)
        figures = direct_runs(corner_set, supply, temp, {(pad, arc): points for arc in arcs}, build)
        for arc in arcs:
            tables = arc_tables(library, pad, arc)
            rows = []
            for k, (slew, load) in enumerate(points):
                for kind in simulated(arc):
                    rows.append((slew, load, tables[kind].lookup(slew, load) * 1e3, figures[(pad, arc, k, kind)]))
            found, worst = misses(rows)
            result[arc] = (additions(found, slews, loads), worst, len(rows))
    return result


def write(pad, result, corner, source, folder=FOLDER):
    """The grid file of a pad: the points added before and those added now."""
    before = added(pad, folder)
    lines = [
        f"# Grid points of {pad} added by the grid study ({source}), do not edit.",
        f"# Run of {date.today().isoformat()} at {corner}: a midpoint is added where interpolation misses its",
        "# own simulation by more than 0.9 of the bound of 5 % or 2 ps.",
    ]
    # the arcs that drive the pad share one transient, so a point one of them needs joins all
    shared = {"slews": set(), "loads": set()}
    for arc, ((slews, loads), _, _) in result.items():
        if arc in PAD_SIDE:
            shared["slews"] |= set(slews) | set(before.get(arc, {}).get("slews", []))
            shared["loads"] |= set(loads) | set(before.get(arc, {}).get("loads", []))
    for arc, ((slews, loads), worst, count) in sorted(result.items()):
        slews = sorted(set(slews) | set(before.get(arc, {}).get("slews", [])) | (shared["slews"] if arc in PAD_SIDE else set()))
        loads = sorted(set(loads) | set(before.get(arc, {}).get("loads", [])) | (shared["loads"] if arc in PAD_SIDE else set()))
        lines += ["", f"# {count} figures at midpoints, the worst at {worst:.2f} of the bound"]
        lines += [f"[{arc}]", f"slews = {slews}", f"loads = {loads}"]
    path = Path(folder) / f"{pad}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.grid")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    header = read_header(Kit().liberty(corner_set.kit_header), corner_set.pads)
    supply, temp = corner_set.operating_corners()[0]
    corner = supply.operating(temp)
    library = Path(args.build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {
            pad: pool.submit(study_pad, corner_set, supply, temp, pad, header, library, args.build)
            for pad in corner_set.pads
        }
        results = {pad: future.result() for pad, future in futures.items()}
    source = f"python -m ilpadcorner.grid {args.corner_set}"
    for pad, result in results.items():
        write(pad, result, corner, source)
        for arc, ((slews, loads), worst, count) in result.items():
            print(f"{pad} {arc}: {count} figures, worst {worst:.2f} of the bound, adds slews {slews} and loads {loads}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
