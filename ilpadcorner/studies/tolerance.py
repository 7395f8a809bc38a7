"""Tolerance and step study: whole sessions under other ngspice options and step factors."""

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import corners, decks, spice
from ..cache import Cache
from ..kit import Kit, supply_header
from ..session import build_session, instances, run_plan, simulate
from . import step

# the step study's criterion: no delay or slew may move by more than this share
CRITERION = 0.001
# values below the specification's absolute floor are judged against the floor
FLOOR_S = 2e-12
CLASSES = ("output", "enable", "disable", "input")
FOLDER = "tolerance"


class StudyError(Exception):
    pass


def variant(text):
    """NAME=OPTIONS/STEPS/TRTOL, each of STEPS and TRTOL a number for the pad, core and
    disable groups, for example fast=reltol=1e-3 klu/50,50,50/7,7,7."""
    name, _, rest = text.partition("=")
    parts = rest.rsplit("/", 2)
    if not name or len(parts) != 3 or not parts[0]:
        raise argparse.ArgumentTypeError(f"variant {text!r} is not NAME=OPTIONS/PAD,CORE,DISABLE/PAD,CORE,DISABLE")
    groups = []
    for numbers in parts[1:]:
        numbers = numbers.split(",")
        if len(numbers) != 3:
            raise argparse.ArgumentTypeError(f"variant {text!r} does not give three groups")
        try:
            groups.append(dict(zip(("pad", "core", "disable"), (float(number) for number in numbers))))
        except ValueError:
            raise argparse.ArgumentTypeError(f"variant {text!r} has a factor that is not a number") from None
    return name, parts[0], groups[0], groups[1]


def figures(results):
    """{(point, name): value} of every delay and slew, with the arc class of each."""
    found = {}
    for point, values in results.items():
        for name, value in values.items():
            parts = name.split("_")
            if len(parts) == 4 and parts[1] in CLASSES and parts[2] in ("delay", "slew"):
                found[(point, name)] = (parts[1], parts[2], value)
    return found


def moves(reference, other):
    """Largest move of each arc class and quantity against the reference, with where it is."""
    ref, new = figures(reference), figures(other)
    if set(ref) != set(new):
        raise StudyError(f"the sessions differ in what they measured, first {sorted(set(ref) ^ set(new))[0]}")
    worst = {}
    for key, (arc, quantity, value) in ref.items():
        share = abs(new[key][2] - value) / max(abs(value), FLOOR_S)
        if (arc, quantity) not in worst or share > worst[(arc, quantity)][0]:
            worst[(arc, quantity)] = (share, key, value, new[key][2])
    return worst


def seconds_by_class(folder):
    """Seconds of the points of a run folder, summed by part (leakage, pad, core, disable)."""
    table = Path(folder) / "points.tsv"
    if not table.is_file():
        raise StudyError(f"{table} is missing")
    lines = table.read_text().splitlines()
    if lines[:1] != ["point\tstart_s\tend_s"]:
        raise StudyError(f"{table} has no heading")
    totals = {}
    for line in lines[1:]:
        fields = line.split("\t")
        try:
            seconds = float(fields[2]) - float(fields[1])
        except (IndexError, ValueError):
            raise StudyError(f"{table}: unparsed line {line!r}") from None
        part = "leakage" if "_leak" in fields[0] else fields[0].rsplit("_", 1)[1]
        totals[part] = totals.get(part, 0.0) + seconds
    return totals


def run_variant(corner_set, supply, name, options, steps, truncation, build):
    """A cold session of one variant, in a folder and cache of its own."""
    folder = Path(build) / FOLDER / name / supply
    shutil.rmtree(folder, ignore_errors=True)
    plan, _, kit, _ = build_session(corner_set, supply, build, steps_per_transition=steps, options=options, truncation=truncation)
    start = time.perf_counter()
    results = simulate(plan, Cache(folder / "cache"), folder / "run", kit, sys.stderr)
    seconds = time.perf_counter() - start
    (folder / "results.json").write_text(json.dumps(results, sort_keys=True))
    return results, seconds, seconds_by_class(folder / "run")


def iterations(log):
    """{point: (iterations, time points)} of every transient in a log that counted them."""
    found, current = {}, None
    counts = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["ilpc-point"] and len(words) == 2:
            current, counts = words[1], {}
        elif current and words[:1] == ["Transient"] and len(words) == 4 and words[2] == "=":
            counts[words[1]] = int(words[3])
        elif words[:1] == ["ilpc-end"] and current and "_leak" not in current:
            if set(counts) != {"iterations", "timepoints"}:
                raise StudyError(f"{log}: point {current} printed no iteration count")
            found[current] = (counts["iterations"], counts["timepoints"])
            current = None
    return found


def run_points(corner_set, supply, name, options, steps, truncation, build):
    """The step study's points alone, each in a session of its pad, with iteration counts."""
    kit = Kit()
    results, counts = {}, {}
    for pad, load, slew in step.POINTS:
        single = corners.CornerSet(corner_set.path, corner_set.name, [pad], corner_set.supplies, corner_set.kit_header)
        header = supply_header(kit, corner_set, corner_set.supply(supply), [pad])
        chosen = instances(single, header, kit)
        loads = max(chosen[0].passes(arc)[0] for arc in chosen[0].grids)
        slews = max(chosen[0].passes(arc)[1] for arc in chosen[0].grids)
        netlist = (Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi").read_text()
        plan = decks.Session(
            replace(corner_set.supply(supply), held_out=[]), chosen, header, kit.version(), netlist, spice.version(),
            steps_per_transition=steps, only=[(load % loads, slew % slews)], leakage_temperatures=[],
            options=options, counts=True, truncation=truncation,
        )
        folder = Path(build) / FOLDER / "points" / name / supply / f"{pad}_{load % loads}_{slew % slews}"
        measured = run_plan(plan, folder, kit)
        for point, values in iterations(folder / "session.log").items():
            results[f"{pad}/{point}"] = measured[point]
            counts[f"{pad}/{point}"] = values
    return results, counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.tolerance")
    parser.add_argument("corner_set")
    parser.add_argument("supplies", nargs="+")
    parser.add_argument("--variant", type=variant, action="append", required=True,
                        help="NAME=OPTIONS/STEPS/TRTOL, steps and trtol for the pad, core and disable groups; the first is the reference")
    parser.add_argument("--points", action="store_true",
                        help="the step study's points alone, with ngspice's iteration counts, instead of whole sessions")
    parser.add_argument("--build", default="build", help="holds the netlist, and the study's runs under tolerance/")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    for supply in args.supplies:
        corner_set.supply(supply)

    runner = run_points if args.points else run_variant
    jobs = [(supply, *each) for supply in args.supplies for each in args.variant]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {
            (supply, name): pool.submit(runner, corner_set, supply, name, options, steps, truncation, args.build)
            for supply, name, options, steps, truncation in jobs
        }
        outcome = {job: future.result() for job, future in futures.items()}

    reference = args.variant[0][0]
    unit = "iterations" if args.points else "s"
    rows = []
    for supply in args.supplies:
        base = outcome[(supply, reference)]
        base_cost = cost(base, args.points)
        for name, options, steps, truncation in args.variant:
            found = outcome[(supply, name)]
            worst = moves(base[0], found[0])
            held = all(share <= CRITERION for share, *_ in worst.values())
            rows.append({
                "supply": supply,
                "variant": name,
                "options": options,
                "steps": steps,
                "trtol": truncation,
                "cost": cost(found, args.points),
                "unit": unit,
                "ratio": base_cost / cost(found, args.points),
                "holds": held,
                "worst": {f"{arc} {quantity}": [share * 100, key[0], key[1], old, new]
                          for (arc, quantity), (share, key, old, new) in sorted(worst.items())},
            })
            print(f"{supply} {name} ({options}, steps {steps}, trtol {truncation}): {cost(found, args.points):.0f} {unit}, "
                  f"{base_cost / cost(found, args.points):.2f} times the reference's speed, "
                  f"{'holds' if held else 'misses'} {CRITERION * 100:g} %")
            for (arc, quantity), (share, key, old, new) in sorted(worst.items()):
                print(f"  {arc} {quantity}: {share * 100:.4f} % at {key[0]} {key[1]} ({old:.6g} to {new:.6g})")
            if not args.points:
                print("  seconds by part: " + ", ".join(f"{part} {value:.0f}" for part, value in sorted(found[2].items())))
    out = Path(args.build) / FOLDER / ("points.json" if args.points else "study.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rows, indent=1))
    return 0


def cost(found, points):
    """Iterations summed over the points, or a session's seconds."""
    return sum(count for count, _ in found[1].values()) if points else found[1]


if __name__ == "__main__":
    sys.exit(main())
