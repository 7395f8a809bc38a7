"""Grid study: midpoints whose interpolated value misses its own simulation get added to the grid."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from .. import corners
from ..checks.disable import GROUP, allowed_ps, arc_tables, direct_runs, simulated
from ..grids import FOLDER, added, grid
from ..kit import Kit, supply_header
from ..pads import PADS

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


def extremes(libraries):
    """Per arc class, the corners of least and greatest mean delay over every pad's
    cell_rise and cell_fall entries; libraries maps corner to its Liberty file."""
    from ..checks.kit import ARC_CLASS, _read, _tables

    means = {}
    for corner, path in libraries.items():
        sums = {}
        for (cell, pin, related, timing_type, kind), table in _tables(_read(path), path).items():
            if kind.startswith("cell_"):
                arc = ARC_CLASS[(pin, related, timing_type)]
                sums.setdefault(arc, []).extend(float(value) for value in table.values.flat)
        for arc, values in sums.items():
            means.setdefault(arc, {})[corner] = sum(values) / len(values)
    if not means:
        raise ValueError("no delay table in " + ", ".join(str(path) for path in libraries.values()))
    return pick_extremes(means)


def pick_extremes(means):
    """arc class to (fastest corner, slowest corner, means) from {arc: {corner: mean delay}}."""
    return {arc: (min(by_corner, key=by_corner.get), max(by_corner, key=by_corner.get), by_corner) for arc, by_corner in means.items()}


def merge(results):
    """One pad's results at several corners: the union of the additions, and per arc the
    worst share of the bound and the figure count at each corner."""
    merged = {}
    for corner, result in results.items():
        for arc, ((slews, loads), worst, count) in result.items():
            entry = merged.setdefault(arc, [set(), set(), {}, 0])
            entry[0] |= set(slews)
            entry[1] |= set(loads)
            entry[2][corner] = worst
            entry[3] += count
    return {arc: ((sorted(s), sorted(l)), worsts, count) for arc, (s, l, worsts, count) in merged.items()}


def write(pad, merged, pass_number, source, folder=FOLDER, studied=None):
    """The grid file of a pad: the points added before and those added now. An arc that this
    study did not reach keeps its earlier points. studied names the pad whose study gave the
    points, where this pad only shares its receiver."""
    before = added(pad, folder)
    lines = [
        f"# Grid points of {pad} added by the grid study ({source}), do not edit.",
        f"# Pass {pass_number} of the run of {date.today().isoformat()}: a midpoint is added where interpolation",
        f"# misses its own simulation by more than {INTERPOLATION_SHARE:g} of the bound of 5 % or 2 ps.",
    ]
    if studied:
        lines.append(f"# The study ran on {studied}, whose receiver this pad shares, and its input points join here.")
    for arc, points in before.items():
        if arc not in merged:
            merged = {**merged, arc: ((points.get("slews", []), points.get("loads", [])), None, 0)}
    # the arcs that drive the pad share one transient, so a point one of them needs joins all
    shared = {"slews": set(), "loads": set()}
    for arc, ((slews, loads), _, _) in merged.items():
        if arc in PAD_SIDE:
            shared["slews"] |= set(slews) | set(before.get(arc, {}).get("slews", []))
            shared["loads"] |= set(loads) | set(before.get(arc, {}).get("loads", []))
    for arc, ((slews, loads), worsts, count) in sorted(merged.items()):
        slews = sorted(set(slews) | set(before.get(arc, {}).get("slews", [])) | (shared["slews"] if arc in PAD_SIDE else set()))
        loads = sorted(set(loads) | set(before.get(arc, {}).get("loads", [])) | (shared["loads"] if arc in PAD_SIDE else set()))
        if worsts is None:
            lines += ["", "# points of an earlier study, not studied in this one"]
        else:
            shares = ", ".join(f"{worst:.2f} at {corner}" for corner, worst in sorted(worsts.items()))
            lines += ["", f"# {count} figures at midpoints{' of ' + studied if studied else ''}, the worst {shares} of the bound"]
        lines += [f"[{arc}]", f"slews = {slews}", f"loads = {loads}"]
    path = Path(folder) / f"{pad}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# exit status of a pass that added points, so that make rebuilds and tests again
ADDED = 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.grid")
    parser.add_argument("corner_set")
    parser.add_argument("--corners", nargs="+", required=True, help="operating corners of the set to study")
    parser.add_argument("--pass", dest="pass_number", type=int, default=1)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--extremes", action="store_true", help="print each arc class's fastest and slowest corner, and stop")
    parser.add_argument("--receiver-pads", nargs="*", default=[], help="pads outside the set that share the studied input pad's receiver and take its input points")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    kit = Kit()
    if args.extremes:
        libraries = {corner: Path(args.build) / "liberty" / corner / f"ilpadcorner_{corner}.lib" for corner in args.corners}
        for arc, (fastest, slowest, by_corner) in sorted(extremes(libraries).items()):
            means = ", ".join(f"{corner} {value:.3f}" for corner, value in by_corner.items())
            print(f"{arc}: fastest {fastest}, slowest {slowest} (mean delay, ns: {means})")
        return 0
    chosen = {supply.operating(temp): (supply, temp) for supply, temp in corner_set.operating_corners()}
    for corner in args.corners:
        if corner not in chosen:
            raise SystemExit(f"{args.corner_set} has no operating corner {corner}")
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {}
        for corner in args.corners:
            supply, temp = chosen[corner]
            header = supply_header(kit, corner_set, supply)
            library = Path(args.build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
            for pad in corner_set.pads:
                futures[(pad, corner)] = pool.submit(study_pad, corner_set, supply, temp, pad, header, library, args.build)
        results = {}
        for number, ((pad, corner), future) in enumerate(futures.items(), 1):
            results.setdefault(pad, {})[corner] = future.result()
            print(f"pass {args.pass_number}: {number} of {len(futures)} studied ({pad} at {corner})", flush=True)
    source = f"python -m ilpadcorner.studies.grid {args.corner_set} --corners {' '.join(args.corners)}"
    grew = False
    if args.receiver_pads:
        source += " --receiver-pads " + " ".join(args.receiver_pads)
    input_pads = [pad for pad in results if PADS[pad].arcs == ("input",)]
    if args.receiver_pads and len(input_pads) != 1:
        raise SystemExit("--receiver-pads needs exactly one input pad in the set to take the points from")
    for pad, by_corner in results.items():
        merged = merge(by_corner)
        write(pad, merged, args.pass_number, source)
        if pad in input_pads:
            # the studied pad's every input point, those of its earlier passes included
            points = added(pad)["input"]
            _, worsts, count = merged["input"]
            for other in args.receiver_pads:
                write(other, {"input": ((points["slews"], points["loads"]), worsts, count)}, args.pass_number, source, studied=pad)
        for arc, ((slews, loads), worsts, count) in sorted(merged.items()):
            grew = grew or bool(slews or loads)
            shares = ", ".join(f"{worst:.2f} at {corner}" for corner, worst in sorted(worsts.items()))
            print(f"pass {args.pass_number} {pad} {arc}: {count} figures, worst {shares} of the bound, adds slews {slews} and loads {loads}")
    print(f"pass {args.pass_number}: " + ("points added, so the study corners are built again and tested" if grew else "every midpoint meets the share"))
    return ADDED if grew else 0


if __name__ == "__main__":
    sys.exit(main())
