"""Session speed: the session before the per-pad circuits, today's, the limit, re-runs after a grid change and the release."""

import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

import numpy as np

from .. import corners, decks, spice
from ..kit import Kit, read_library, supply_header
from ..cache import Cache
from ..session import cached_passes, instances, run_plan, simulate
from ..tables import from_group

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc" / "performance.rst"
# arcs whose definition changed with the per-pad circuits, so before and after are not
# compared: the disable arcs, and the c2p_en fall capacitance, taken on their edges
CHANGED = ("three_state_disable",)
CHANGED_CAPACITANCE = ("c2p_en", "fall_capacitance")
# every delay and slew of the session today must lie this close to the session before
AGREEMENT = 0.001
# the arc class whose grid gains a point in each pad's re-run: the one that the grid study
# grew on that pad, or the pad's first
RERUN_ARC = {
    "sg13g2_IOPadIn": "input",
    "sg13g2_IOPadOut4mA": "output",
    "sg13g2_IOPadOut16mA": "output",
    "sg13g2_IOPadOut30mA": "output",
    "sg13g2_IOPadTriOut16mA": "output",
    "sg13g2_IOPadInOut30mA": "input",
}


class BenchError(Exception):
    pass


def figures(path):
    """Every table entry, capacitance and leakage value of a library, by a readable key."""
    library = read_library(path, BenchError)
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        for group in cell.get_groups("leakage_power"):
            key = (name, "leakage", str(group["when"]).strip('"'), str(group["related_pg_pin"]))
            found[key] = float(group["value"])
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0])
            for attribute in ("rise_capacitance", "fall_capacitance"):
                if pin.get(attribute) is not None:
                    found[(name, "capacitance", pin_name, attribute)] = float(pin[attribute])
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                timing_type = str(timing.get("timing_type", "combinational"))
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for group in timing.get_groups(kind):
                        table = from_group(group)
                        for index, value in np.ndenumerate(table.values):
                            found[(name, timing_type, f"{related}>{pin_name}", kind, index)] = float(value)
            for power in pin.get_groups("internal_power"):
                related = f"{str(power['related_pin']).strip(chr(34))}>{pin_name}/{power['related_pg_pin']}"
                for kind in ("rise_power", "fall_power"):
                    for group in power.get_groups(kind):
                        for index, value in np.ndenumerate(from_group(group).values):
                            found[(name, "internal_power", related, kind, index)] = float(value)
    return found


def kind_of(key):
    if key[1] == "capacitance" and key[2:] == CHANGED_CAPACITANCE:
        return "changed"
    if key[1] in ("leakage", "capacitance", "internal_power"):
        return key[1]
    if key[1] in CHANGED:
        return "changed"
    return "transition" if "transition" in key[3] else "delay"


def compare(before, after):
    """Largest relative difference of each kind of figure, with its key and both values;
    energies relative to the largest entry of their table."""
    missing = sorted(set(before) ^ set(after), key=str)
    missing = [key for key in missing if kind_of(key) != "changed"]
    if missing:
        raise BenchError(f"the libraries differ in what they hold, first {missing[0]}")
    # an energy is compared with the largest of its table, because a supply that hardly
    # takes part in an edge gives entries near zero
    largest = {}
    for key, value in before.items():
        if kind_of(key) == "internal_power":
            largest[key[:-1]] = max(largest.get(key[:-1], 0.0), abs(value))
    worst = {}
    for key, old in before.items():
        kind = kind_of(key)
        if kind == "changed":
            continue
        new = after[key]
        scale = largest[key[:-1]] if kind == "internal_power" else abs(old)
        share = abs(new - old) / scale if scale else (0.0 if new == old else float("inf"))
        if kind not in worst or share > worst[kind][0]:
            worst[kind] = (share, key, old, new)
    return worst


def same_rule(key):
    """Figures of the core group, whose step rule was the same before and after."""
    if key[1] == "capacitance":
        return key[2] == "pad"
    return key[2].endswith(">p2c") or ">p2c/" in key[2]


def timed(command, cwd, log):
    start = time.perf_counter()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=spice.environment())
    if result.returncode:
        raise BenchError(f"{' '.join(command)} failed in {cwd}; see {log}")
    return time.perf_counter() - start


def session_and_library(tree, build, corner_set, supply, folder, options=()):
    """A timed session of one tree's own code, and its library from the session record."""
    python = [sys.executable, "-m", "ilpadcorner", "--build", str(build)]
    # absolute, because the session before runs in a worktree of its own
    path = str(Path(corner_set.path).resolve())
    timed(python[:2] + ["ilpadcorner", "netlist", f"{build}/netlist/sg13g2_io_ilpadcorner.spi"], tree, folder / "netlist.log")
    seconds = timed(python + ["session", path, supply.name, *options], tree, folder / "session.log")
    corner = supply.operating(supply.temperatures[0])
    cells = []
    for pad in corner_set.pads:
        cells.append(f"{build}/liberty/{corner}/cells/{pad}.lib")
        timed(python + ["liberty", path, corner, pad, cells[-1]], tree, folder / f"{pad}.log")
    library = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
    timed(python[:2] + ["ilpadcorner", "merge", path, corner, str(library)] + cells, tree, folder / "merge.log")
    return seconds, library


def before_session(folder, ref, corner_set, supply):
    """The session of the commit before the per-pad circuits, run from a worktree of it with
    today's grid files, so that both sides simulate the same points."""
    tree = folder / "tree"
    if not tree.is_dir():
        subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(tree), ref], check=True)
    for grid in (ROOT / "grids").glob("*.toml"):
        shutil.copy(grid, tree / "grids" / grid.name)
    return session_and_library(tree, folder / "build", corner_set, supply, folder)


def after_session(folder, corner_set, supply, options=()):
    return session_and_library(ROOT, folder / "build", corner_set, supply, folder, options)


def single_pad_sessions(folder, corner_set, supply, netlist_text):
    """Each pad alone, in a session of its own."""
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    seconds = 0.0
    chosen = instances(corner_set, header, kit)
    for number, inst in enumerate(chosen, 1):
        single = dataclasses.replace(inst, id="p0")
        plan = decks.Session(supply, [single], header, kit.version(), netlist_text, spice.version())
        start = time.perf_counter()
        run_plan(plan, folder / inst.pad.name, kit)
        seconds += time.perf_counter() - start
        print(f"bench {folder.name}: {number} of {len(chosen)} runs, {seconds:.0f} s", flush=True)
    return seconds, len(chosen)


def grown(grid):
    """A grid with one more slew, the midpoint of its first interval."""
    slews, loads = grid
    return sorted(slews + [round((slews[0] + slews[1]) / 2, 6)]), loads


def one_pad_reruns(folder, corner_set, supply, cold_cache, netlist_text):
    """For each pad, a session whose one arc class gains a slew point, run on a copy of the
    cold session's cache: {pad: (arc, seconds, passes simulated, passes in all)}."""
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    result = {}
    chosen = instances(corner_set, header, kit)
    for inst in chosen:
        arc = RERUN_ARC[inst.pad.name]
        grids = dict(inst.grids, **{arc: grown(inst.grids[arc])})
        if arc == "output" and "enable" in grids:
            grids["enable"] = grids["output"]
        if arc == "output" and "disable" in grids:
            grids["disable"] = (grids["output"][0], grids["disable"][1])
        changed = [dataclasses.replace(other, grids=grids) if other is inst else other for other in chosen]
        plan = decks.Session(supply, changed, header, kit.version(), netlist_text, spice.version())
        cache_folder = folder / inst.pad.name / "cache"
        shutil.rmtree(cache_folder.parent, ignore_errors=True)
        shutil.copytree(cold_cache, cache_folder)
        missing = len(cached_passes(plan, Cache(cache_folder))[1])
        start = time.perf_counter()
        simulate(plan, Cache(cache_folder), folder / inst.pad.name / "run", kit)
        seconds = time.perf_counter() - start
        result[inst.pad.name] = (arc, seconds, missing, len(plan.passes()))
        print(f"bench one-pad re-run of {inst.pad.name} ({arc}): {seconds:.0f} s, {missing} passes", flush=True)
    return result


def release_run(folder, release_set, jobs):
    """The release set's sessions from an empty cache, make -jN libraries, timed whole."""
    build = folder / "release"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)
    command = ["make", f"-j{jobs}", f"BUILD={build}", f"CORNERS={release_set}", f"PYTHON_BASE={sys.executable}", "libraries"]
    return timed(command, ROOT, folder / "release.log"), profile(build)


def profile(build):
    """Seconds of every point of each session in a build, from each run folder's points.tsv,
    by part (operating points or transient group), temperature and supply corner."""
    rows = []
    for record_path in sorted((Path(build) / "sessions").glob("*.json")):
        record = json.loads(record_path.read_text())
        timing = Path(build) / "runs" / record["supply"] / "points.tsv"
        if not timing.is_file():
            raise BenchError(f"{timing} is missing, so {record['supply']} ran no point of its own")
        pads = {inst["id"]: inst["pad"] for inst in record["instances"]}
        kinds = {point["id"]: point for point in record["points"]}
        lines = timing.read_text().splitlines()
        if not lines or lines[0] != "point\tstart_s\tend_s":
            raise BenchError(f"{timing} has no heading")
        seen = set()
        for line in lines[1:]:
            fields = line.split("\t")
            if len(fields) != 3 or fields[0] not in kinds:
                raise BenchError(f"{timing}: unparsed line {line!r}")
            point = kinds[fields[0]]
            seen.add(fields[0])
            pad = pads[fields[0].split("_")[1]]
            rows.append((record["supply"], point["temp"], point["group"], pad, float(fields[2]) - float(fields[1])))
        if seen != set(kinds):
            raise BenchError(f"{timing} lacks {len(set(kinds) - seen)} points of {record['supply']}")
    return rows


def passes(corner_set, supply):
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    pairs = set()
    for inst in instances(corner_set, header, kit):
        for arc in inst.grids:
            loads, slews = inst.passes(arc)
            pairs |= {(l, s) for l in range(loads) for s in range(slews)}
    return len(pairs)


def agreement_rows(worst):
    lines = []
    for kind, (share, key, old, new) in sorted(worst.items()):
        where = " ".join(str(part) for part in key)
        lines += [f"   * - {kind}", f"     - {share * 100:.3f}", f"     - {where}", f"     - {old:.6g}", f"     - {new:.6g}"]
    return lines


def table(head, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


LIBRARY = "{corner}/ilpadcorner_{corner}.lib"
AGREEMENT_HEAD = ["Figure", "Largest difference (%)", "Where", "Before", "After"]
GROUP_NAMES = {
    "leakage": "operating points (leakage)",
    "pad": "pad edges (output, and enable on three-state pads)",
    "core": "input edges and pad capacitance",
    "disable": "disable edges",
    "sweep-pad": "temperature sweep, pad edges",
    "sweep-core": "temperature sweep, input edges",
    "sweep-disable": "temperature sweep, disable edges",
}


def shares(rows, column):
    totals = {}
    for row in rows:
        totals[row[column]] = totals.get(row[column], 0.0) + row[4]
    return totals


def profile_lines(rows):
    """Where a release session's time goes: by part of a pass, temperature, supply corner and pad."""
    whole = sum(row[4] for row in rows)
    if not whole:
        raise BenchError("the release profile holds no point")
    lines = []
    for title, column, name in (
        ("By part of a pass", 2, lambda key: GROUP_NAMES[key]),
        ("By temperature", 1, lambda key: f"{key:g} C"),
        ("By supply corner", 0, str),
    ):
        totals = shares(rows, column)
        lines += [f"{title}:", ""] + table(
            ["Part" if column == 2 else title.split()[-1].capitalize(), "Seconds", "Share (%)"],
            [[name(key), f"{value:.0f}", f"{value / whole * 100:.1f}"] for key, value in sorted(totals.items(), key=lambda item: -item[1])],
        ) + [""]
    by_pad = shares(rows, 3)
    lines += ["By pad:", ""] + table(
        ["Pad", "Seconds", "Share (%)"],
        [[key, f"{value:.0f}", f"{value / whole * 100:.1f}"] for key, value in sorted(by_pad.items(), key=lambda item: -item[1])],
    ) + [""]
    return lines


def write_doc(result, ref, corner_set, supply, cores, release_set, release_jobs):
    seconds = result["seconds"]
    b_c, c_d = seconds["b"] / seconds["c"], seconds["c"] / seconds["d"]
    delay_c = max(result["worst"][kind][0] for kind in ("delay", "transition")) * 100
    beyond = [kind for kind, (share, *_) in sorted(result["worst"].items()) if share > AGREEMENT]
    reruns = result["reruns"]
    worst_rerun = min(seconds["c"] / value[1] for value in reruns.values())
    lines = [
        "Session speed",
        "=============",
        "",
        "This file is written by ``make bench`` (``python -m ilpadcorner.studies.bench``); do not edit.",
        "",
        f"The run of {date.today().isoformat()} timed the session of ``{corner_set.path}`` at {supply.name},",
        f"{len(corner_set.pads)} pads and {result['passes']} load and slew index pairs, on {cores} cores in one",
        f"job, {result['jobs']} runs at a time, each ngspice on one thread, every session from an empty cache.",
        "A session's time runs from the start of its command to its end; (d) adds up its processes.",
        f"The session before, (b), ran the code of commit {ref} with today's grid files, so both sides",
        "simulate the same points.",
        "",
    ] + table(
        ["Way", "Seconds per session", "Note"],
        [
            ["(b) the session before the per-pad circuits, every pad in one circuit", f"{seconds['b']:.0f}", f"commit {ref}"],
            ["(c) the session today, one circuit per pad, a cache entry per pass", f"{seconds['c']:.0f}", f"options ``{spice.OPTIONS}``, steps {result['steps']}"],
            ["(d) the limit, each pad in a session of its own", f"{seconds['d']:.0f}", f"{len(corner_set.pads)} sessions"],
        ],
    ) + [
        "",
        f"The ratio (b)/(c) is {b_c:.2f}, against a target of at least 2.5, and (c)/(d) is {c_d:.2f}.",
        "",
        "Re-runs after a grid change",
        "---------------------------",
        "",
        "Each pad's grid of one arc class gained one slew, the midpoint of its first interval,",
        "and the session ran again on a copy of (c)'s cache. Only the passes of that pad whose",
        "text changed ran; the others came from the cache.",
        "",
    ] + table(
        ["Pad", "Arc class changed", "Passes simulated", "Seconds", "(c) over the re-run"],
        [[pad, arc, f"{missing} of {total}", f"{value:.1f}", f"{seconds['c'] / value:.1f}"] for pad, (arc, value, missing, total) in reruns.items()],
    ) + [
        "",
        f"The slowest re-run was {worst_rerun:.1f} times faster than the cold session, against a target of at least 5.",
        "",
    ]
    if "release" in seconds:
        lines += [
            "The release",
            "-----------",
            "",
            f"``make -j{release_jobs} libraries`` of ``{release_set}`` from an empty cache took {seconds['release']:.0f} s",
            f"({seconds['release'] / 60:.1f} minutes) on {release_jobs} cores, against a target of 60 minutes. It ran in the",
            "same job after the sessions above. Its sessions' points took the seconds below, summed",
            "over every session; each session's overhead (loading the models of each circuit and",
            "writing the record) is not in them.",
            "",
        ] + profile_lines(result["profile"])
    lines += [
        "Agreement",
        "---------",
        "",
        f"Every figure of (c)'s library was compared with (b)'s. The largest difference of a delay or",
        f"slew is {delay_c:.3f} %, against {AGREEMENT * 100:g} %. Figures that differ by more than {AGREEMENT * 100:g} %:",
        f"{', '.join(beyond) or 'none'}. The core group's figures alone differ by up to: "
        + ", ".join(f"{kind} {share * 100:.3f} %" for kind, (share, *_) in sorted(result["same_rule"].items())) + ".",
        "",
        "The three_state_disable arcs, whose definition changed after the commit before, and the",
        "c2p_en fall capacitance, which is taken on their edges, are not compared. An entry",
        "close to zero (an energy of a supply that hardly takes part in an edge) can show a",
        "large share from a small change, so energies are compared with the largest entry of",
        "their table, and each row names its entry and both values. Leakage changed its gmin",
        "after the commit before (doc/power.rst), so its rows compare two methods.",
        "",
    ] + table(AGREEMENT_HEAD, []) + agreement_rows(result["worst"])
    DOC.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.bench")
    parser.add_argument("corner_set")
    parser.add_argument("--before", required=True, help="the commit whose session is (b)")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--release", help="a corner set whose sessions are timed from an empty cache last")
    parser.add_argument("--release-jobs", type=int, default=8)
    parser.add_argument("--render", action="store_true",
                        help="write the page again from the run in --build, and simulate nothing")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    if len(corner_set.supplies) != 1:
        raise BenchError("the bench times one supply corner")
    supply = corner_set.supplies[0]
    folder = Path(args.build).resolve()
    if args.render:
        run = json.loads((folder / "result.json").read_text())
    else:
        run = measure(folder, args, corner_set, supply)
        (folder / "result.json").write_text(json.dumps(run, indent=1))

    before = figures(folder / "before" / "build" / "liberty" / LIBRARY.format(corner=supply.operating(supply.temperatures[0])))
    after = figures(folder / "after" / "build" / "liberty" / LIBRARY.format(corner=supply.operating(supply.temperatures[0])))
    subset = [key for key in before if same_rule(key)]
    result = {
        "same_rule": compare({key: before[key] for key in subset}, {key: after[key] for key in subset}),
        "seconds": run["seconds"],
        "passes": passes(corner_set, supply),
        "worst": compare(before, after),
        "reruns": run["reruns"],
        "jobs": run["jobs"],
        "steps": run["steps"],
        "profile": profile(folder / "release") if "release" in run["seconds"] else [],
    }
    write_doc(result, args.before, corner_set, supply, run["cores"], args.release, args.release_jobs)
    print(DOC.read_text())
    return 0


def measure(folder, args, corner_set, supply):
    """Every timed run of the bench, from empty caches."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = generate_netlist(folder)
    run = {"cores": len(os.sched_getaffinity(0)), "jobs": args.jobs,
           "steps": ", ".join(f"{group} {factor:g}" for group, factor in decks.STEPS_PER_TRANSITION.items())}
    outcome = {}

    # every session starts from an empty cache, or it would time a lookup
    for name in ("before", "after"):
        shutil.rmtree(folder / name / "build", ignore_errors=True)
        (folder / name).mkdir(exist_ok=True)
    tasks = {
        "b": lambda: before_session(folder / "before", args.before, corner_set, supply),
        "c": lambda: after_session(folder / "after", corner_set, supply),
        "d": lambda: single_pad_sessions(folder / "per-pad", corner_set, supply, netlist_text),
    }
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        for name, future in futures.items():
            outcome[name] = future.result()
            print(f"bench ({name}): {outcome[name][0]:.0f} s", flush=True)
    run["reruns"] = one_pad_reruns(folder / "reruns", corner_set, supply, folder / "after" / "build" / "cache", netlist_text)
    # libraries that differ in what they hold fail here, before the long run
    compare(figures(outcome["b"][1]), figures(outcome["c"][1]))
    run["seconds"] = {name: value[0] for name, value in outcome.items()}
    # kept before the release's long run, which may still fail
    (folder / "result.json").write_text(json.dumps(run, indent=1))

    if args.release:
        run["seconds"]["release"] = release_run(folder, args.release, args.release_jobs)[0]
        print(f"bench release: {run['seconds']['release']:.0f} s", flush=True)
    return run


def generate_netlist(folder):
    from ..netlist import generate

    path = folder / "sg13g2_io_ilpadcorner.spi"
    path.write_text(generate(Kit()))
    return path.read_text()


if __name__ == "__main__":
    sys.exit(main())
