"""Grid study: where the interpolated value at a point inside an interval misses its own
simulation, the interval's midpoint is added to the grid."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from .. import corners
from ..checks.disable import GROUP, allowed_ps, arc_tables, direct_runs, figures_of, simulated
from ..checks.power import BOUND_PJ, SUPPLIES, direct_figures, library_power, power_arcs
from ..grids import FOLDER, added, grid
from ..kit import Kit, supply_header
from ..library import checked_path
from ..pads import PADS

PAD_SIDE = ("output", "enable", "disable")

# The interpolation share of the bound (the plan, Tables and interpolation): the bound less
# the gap between our grid values and signoff's own runs at grid points (at most 0.4 %
# against 5 % in its run of 2026-12-20, 0.08 of the bound) and less the temperature
# interpolation's error (0.07 of the bound over IOPadIn's delays and slews at
# slow_1p08V_2p25V_55C, python -m ilpadcorner.studies.heldout, 2026-12-20; 0.11 with the
# first sweep of -40, 25 and 125 C), rounded down.
INTERPOLATION_SHARE = 0.8


def midpoints(values):
    return [round((a + b) / 2, 6) for a, b in zip(values, values[1:])]


def inner(values, fractions=(0.5,)):
    """Points at each fraction of every interval, the last interval included."""
    for fraction in fractions:
        if not 0 < fraction < 1:
            raise ValueError(f"a fraction of an interval must lie between 0 and 1, and is {fraction}")
    return [round(a + (b - a) * fraction, 6) for a, b in zip(values, values[1:]) for fraction in fractions]


def study_points(slews, loads, fractions=(0.5,), extra=()):
    """Points inside every slew interval at every load, and inside every load interval at
    every slew; at the midpoints alone by default. extra points join them as given."""
    points = [(s, l) for s in inner(slews, fractions) for l in loads] + [(s, l) for s in slews for l in inner(loads, fractions)]
    return points + [point for point in extra if point not in points]


def misses(rows, share=INTERPOLATION_SHARE, allowed=allowed_ps):
    """rows of (slew, load, table, simulated); the points whose error exceeds the share of
    allowed(simulated), and the largest error as a share of it."""
    found, worst = [], 0.0
    for slew, load, table_ps, simulated_ps in rows:
        ratio = abs(table_ps - simulated_ps) / allowed(simulated_ps)
        worst = max(worst, ratio)
        if ratio > share:
            found.append((slew, load, ratio))
    return found, worst


def energy_allowed(simulated_pj):
    """The power check's bound, the same for every energy entry."""
    return BOUND_PJ


def interval_midpoint(values, point):
    """The midpoint of the interval that holds point strictly inside it, or None for a grid point."""
    for low, high in zip(values, values[1:]):
        if low < point < high:
            return round((low + high) / 2, 6)
    return None


def additions(found, slews, loads):
    """Slew and load midpoints to add: those of the intervals that hold a missed point."""
    add_slews, add_loads = set(), set()
    for slew, load, _ in found:
        slew_mid, load_mid = interval_midpoint(slews, slew), interval_midpoint(loads, load)
        if slew_mid is not None:
            add_slews.add(slew_mid)
        if load_mid is not None:
            add_loads.add(load_mid)
    return sorted(add_slews), sorted(add_loads)


def study_pad(corner_set, supply, temp, pad, header, library, build, arcs=None, fractions=(0.5,), extra=(), energy=False):
    """arcs narrows the study to some arc classes; energy also judges the internal_power
    tables of the pad's power arcs, from the same transients, against the power check's bound."""
    result = {}
    by_group = {}
    for arc in PADS[pad].arcs:
        if arcs is None or arc in arcs:
            by_group.setdefault(GROUP[arc], []).append(arc)
    for group, chosen in by_group.items():
        slews, loads = grid(header, pad, chosen[0])
        points = study_points(slews, loads, fractions, extra)
        asked = {(pad, arc): points for arc in chosen}
        plan, results = direct_runs(corner_set, supply, temp, asked, build, raw=True, under="grid-study")
        figures = figures_of(plan, results, asked, header)
        energies = {}
        if energy and any(arc in power_arcs(pad) for arc in chosen):
            energies, _ = direct_figures(plan, results, {pad}, header)
            tables_power, _ = library_power(library, pad)
        for arc in chosen:
            tables = arc_tables(library, pad, arc)
            rows, kinds = [], []
            for k, (slew, load) in enumerate(points):
                for kind in simulated(arc):
                    rows.append((slew, load, tables[kind].lookup(slew, load) * 1e3, figures[(pad, arc, k, kind)]))
                    kinds.append(kind)
            found, worst = misses(rows)
            share, kind, (slew, load, table_ps, direct_ps) = max(
                (abs(row[2] - row[3]) / allowed_ps(row[3]), kind, row) for kind, row in zip(kinds, rows)
            )
            print(
                f"{pad} {arc} at {supply.operating(temp)}: worst {kind} at {slew:g} ns, {load:g} pF, "
                f"table {table_ps:.2f} against {direct_ps:.2f} ps, {share:.2f} of the bound",
                flush=True,
            )
            count = len(rows)
            if energies and arc in power_arcs(pad):
                power_rows = []
                for k, (slew, load) in enumerate(points):
                    for edge in ("rise", "fall"):
                        for rail in SUPPLIES:
                            table = tables_power[(arc, edge, rail)]
                            power_rows.append((slew, load, table.lookup(slew, load), energies[(pad, arc, k, edge, rail)]))
                more, energy_worst = misses(power_rows, allowed=energy_allowed)
                slew, load, table_pj, direct_pj = max(power_rows, key=lambda row: abs(row[2] - row[3]))
                print(
                    f"{pad} {arc} energy at {supply.operating(temp)}: worst {table_pj - direct_pj:+.4f} pJ at {slew:g} ns, "
                    f"{load:g} pF ({table_pj:.4f} against {direct_pj:.4f} pJ), {energy_worst:.2f} of the bound",
                    flush=True,
                )
                found += more
                worst = max(worst, energy_worst)
                count += len(power_rows)
            result[arc] = (additions(found, slews, loads), worst, count)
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
        f"# misses its own simulation by more than {INTERPOLATION_SHARE:g} of the bound",
        f"# (5 % or 2 ps on delay and slew, {BOUND_PJ:g} pJ on energy where the study judged it) at a point inside it.",
    ]
    if studied:
        lines.append(f"# The study ran on {studied}, whose receiver this pad shares; every input point of the study joins here.")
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
            lines += ["", f"# {count} figures inside the intervals{' of ' + studied if studied else ''}, the worst {shares} of the bound"]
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
    parser.add_argument("--arcs", default=None, help="arc classes to study, separated by commas; default every one")
    parser.add_argument("--fractions", default="0.5", help="where inside each interval to test, separated by commas")
    parser.add_argument("--extra", nargs="*", default=[], help="more points as SLEW:LOAD, ns and pF, tested at every studied corner")
    parser.add_argument("--energy", action="store_true", help="also judge the internal_power tables against the power check's bound")
    args = parser.parse_args(argv)
    arcs = args.arcs.split(",") if args.arcs else None
    fractions = tuple(float(value) for value in args.fractions.split(","))
    try:
        extra = tuple(tuple(float(part) for part in point.split(":")) for point in args.extra)
    except ValueError:
        raise SystemExit(f"--extra takes SLEW:LOAD pairs, and has {args.extra}") from None
    if any(len(point) != 2 for point in extra):
        raise SystemExit(f"--extra takes SLEW:LOAD pairs, and has {args.extra}")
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
            library = checked_path(args.build, corner)
            for pad in corner_set.pads:
                futures[(pad, corner)] = pool.submit(
                    study_pad, corner_set, supply, temp, pad, header, library, args.build, arcs, fractions, extra, args.energy
                )
        results = {}
        for number, ((pad, corner), future) in enumerate(futures.items(), 1):
            results.setdefault(pad, {})[corner] = future.result()
            print(f"pass {args.pass_number}: {number} of {len(futures)} studied ({pad} at {corner})", flush=True)
    source = f"python -m ilpadcorner.studies.grid {args.corner_set} --corners {' '.join(args.corners)}"
    for flag, value in (("--arcs", args.arcs), ("--fractions", args.fractions if fractions != (0.5,) else None)):
        if value:
            source += f" {flag} {value}"
    if extra:
        source += " --extra " + " ".join(args.extra)
    if args.energy:
        source += " --energy"
    grew = False
    if args.receiver_pads:
        source += " --receiver-pads " + " ".join(args.receiver_pads)
    receivers = [pad for pad in results if "input" in PADS[pad].arcs and (arcs is None or "input" in arcs)]
    if args.receiver_pads and not receivers:
        raise SystemExit("--receiver-pads needs a studied pad with an input arc to take the points from")
    for pad, by_corner in results.items():
        merged = merge(by_corner)
        write(pad, merged, args.pass_number, source)
        for arc, ((slews, loads), worsts, count) in sorted(merged.items()):
            grew = grew or bool(slews or loads)
            shares = ", ".join(f"{worst:.2f} at {corner}" for corner, worst in sorted(worsts.items()))
            print(f"pass {args.pass_number} {pad} {arc}: {count} figures, worst {shares} of the bound, adds slews {slews} and loads {loads}")
    if args.receiver_pads:
        # the studied pads share one receiver, so each of them and each receiver pad takes
        # every input point that any of them has, those of earlier passes included
        union = {"slews": set(), "loads": set()}
        for pad in receivers:
            for axis in union:
                union[axis] |= set(added(pad)["input"][axis])
        worsts, count = {}, 0
        for pad in receivers:
            _, pad_worsts, pad_count = merge(results[pad])["input"]
            worsts.update({f"{corner} ({pad})": worst for corner, worst in pad_worsts.items()})
            count += pad_count
        studied = " and ".join(receivers)
        for other in list(dict.fromkeys(receivers + args.receiver_pads)):
            points = ((sorted(union["slews"]), sorted(union["loads"])), worsts, count)
            write(other, {"input": points}, args.pass_number, source, studied=studied)
    print(f"pass {args.pass_number}: " + ("points added, so the study corners are built again and tested" if grew else "every midpoint meets the share"))
    return ADDED if grew else 0


if __name__ == "__main__":
    sys.exit(main())
