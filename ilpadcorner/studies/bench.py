"""Session speed: one process per point, the session before the per-pad circuits, after, and the limit."""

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
from ..session import instances, run_plan
from ..tables import from_group

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc" / "performance.rst"
# arcs whose definition changed with the per-pad circuits, so before and after are not
# compared: the disable arcs, and the c2p_en fall capacitance, taken on their edges
CHANGED = ("three_state_disable",)
CHANGED_CAPACITANCE = ("c2p_en", "fall_capacitance")
# the step rule's factor before the per-pad circuits, timed again to show what the finer one costs
COARSER = 50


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
    path = str(corner_set.path)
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
    """The session of the commit before the per-pad circuits, run from a worktree of it."""
    tree = folder / "tree"
    if not tree.is_dir():
        subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(tree), ref], check=True)
    return session_and_library(tree, folder / "build", corner_set, supply, folder)


def after_session(folder, corner_set, supply, options=()):
    return session_and_library(ROOT, folder / "build", corner_set, supply, folder, options)


def single_pad_sessions(folder, corner_set, supply, netlist_text, per_point):
    """Each pad alone, in a session of its own or in one process for each index pair."""
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    jobs = []
    for inst in instances(corner_set, header, kit):
        pairs = sorted({(l, s) for arc in inst.grids for l in range(inst.passes(arc)[0]) for s in range(inst.passes(arc)[1])})
        for only in ([[pair] for pair in pairs] if per_point else [None]):
            single = dataclasses.replace(inst, id="p0")
            plan = decks.Session(supply, [single], header, kit.version(), netlist_text, spice.version(), only=only)
            tag = inst.pad.name + ("" if only is None else f"_l{only[0][0]}_s{only[0][1]}")
            jobs.append((plan, folder / tag))
    seconds = 0.0
    for number, (plan, run_folder) in enumerate(jobs, 1):
        start = time.perf_counter()
        run_plan(plan, run_folder, kit)
        seconds += time.perf_counter() - start
        print(f"bench {folder.name}: {number} of {len(jobs)} runs, {seconds:.0f} s", flush=True)
    return seconds, len(jobs)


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


AGREEMENT_HEAD = [
    ".. list-table::",
    "   :header-rows: 1",
    "",
    "   * - Figure",
    "     - Largest difference (%)",
    "     - Where",
    "     - Before",
    "     - After",
]


def write_doc(result, ref, corner_set, supply, cores):
    seconds = result["seconds"]
    count = result["passes"]
    rows = [
        ("(a) one ngspice process per pad and index pair", seconds["a"], f"{result['processes']} processes"),
        ("(b) the session before this change, every pad in one circuit", seconds["b"], f"commit {ref}"),
        ("(c) the session after it, one circuit per pad and group", seconds["c"], "the step rule's factor of 100"),
        ("(d) the limit, each pad in a session of its own", seconds["d"], f"{len(corner_set.pads)} sessions"),
        ("(e) as (c), with the earlier factor of 50", seconds["e"], ""),
    ]
    b_c, c_d, b_e = seconds["b"] / seconds["c"], seconds["c"] / seconds["d"], seconds["b"] / seconds["e"]
    delay_c = max(result["worst"][kind][0] for kind in ("delay", "transition")) * 100
    delay_e = max(result["coarser"][kind][0] for kind in ("delay", "transition")) * 100
    beyond = [kind for kind, (share, *_) in sorted(result["worst"].items()) if share > 0.001]
    scatter = ", ".join(f"{kind} {share * 100:.3f} %" for kind, (share, *_) in sorted(result["same_rule"].items()))
    lines = [
        "Session speed",
        "=============",
        "",
        "This file is written by ``make bench`` (``python -m ilpadcorner.studies.bench``); do not edit.",
        "",
        f"The run of {date.today().isoformat()} timed the session of ``{corner_set.path}`` at {supply.name},",
        f"{len(corner_set.pads)} pads and {count} passes (load and slew index pairs), on {cores} cores in one",
        "job, two runs at a time, each ngspice on one thread. A session's time runs from the",
        "start of its ngspice process to its end; (a) and (d) add up their processes.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Way",
        "     - Seconds per session",
        "     - Seconds per pass",
        "     - Note",
    ]
    for name, value, note in rows:
        lines += [f"   * - {name}", f"     - {value:.0f}", f"     - {value / count:.2f}", f"     - {note}"]
    lines += [
        "",
        f"The ratio (b)/(c) is {b_c:.2f}, against a target of 2.5, and (c)/(d) is {c_d:.2f}, against a",
        f"target of at most 1.5. With the earlier factor of 50, (b)/(e) is {b_e:.2f}, but its delays and",
        f"slews then differ from the session before by up to {delay_e:.3f} %, where (c) differs by up to",
        f"{delay_c:.3f} % (tables below).",
        "",
        f"Figures of (c) that differ from (b) by more than 0.1 %: {', '.join(beyond) or 'none'}. The core",
        "group, which measures the input arcs and the pad capacitances, kept the same step rule, and only",
        "the other pads left its transients; its figures differ by up to this much, the scatter of the",
        f"time grid itself: {scatter}.",
        "",
        "Before and after were compared on every figure of the two libraries but the",
        "three_state_disable arcs, whose definition changed with the same commit, and the",
        "c2p_en fall capacitance, which is taken on their edges. An entry",
        "close to zero (an energy of a supply that hardly takes part in an edge) can show a",
        "large share from a small change, so energies are compared with the largest entry of",
        "their table, and each row names its entry and both values.",
        "",
        "(c) against (b):",
        "",
    ] + AGREEMENT_HEAD + agreement_rows(result["worst"]) + [
        "",
        "(e) against (b):",
        "",
    ] + AGREEMENT_HEAD + agreement_rows(result["coarser"])
    DOC.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.bench")
    parser.add_argument("corner_set")
    parser.add_argument("--before", required=True, help="the commit whose session is (b)")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    if len(corner_set.supplies) != 1:
        raise BenchError("the bench times one supply corner")
    supply = corner_set.supplies[0]
    folder = Path(args.build).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = generate_netlist(folder)
    # every session starts from an empty cache, or it would time a lookup
    for name in ("before", "after", "coarser"):
        shutil.rmtree(folder / name / "build", ignore_errors=True)
        (folder / name).mkdir(exist_ok=True)

    tasks = {
        "b": lambda: before_session(folder / "before", args.before, corner_set, supply),
        "a": lambda: single_pad_sessions(folder / "per-point", corner_set, supply, netlist_text, True),
        "c": lambda: after_session(folder / "after", corner_set, supply),
        "d": lambda: single_pad_sessions(folder / "per-pad", corner_set, supply, netlist_text, False),
        "e": lambda: after_session(folder / "coarser", corner_set, supply, ["--steps-per-transition", str(COARSER)]),
    }
    outcome = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        for name, future in futures.items():
            outcome[name] = future.result()
            print(f"bench ({name}): {outcome[name][0]:.0f} s", flush=True)

    before = figures(outcome["b"][1])
    after = figures(outcome["c"][1])
    worst = compare(before, after)
    coarser = compare(before, figures(outcome["e"][1]))
    subset = [key for key in before if same_rule(key)]
    result = {
        "same_rule": compare({key: before[key] for key in subset}, {key: after[key] for key in subset}),
        "coarser": coarser,
        "seconds": {name: value[0] for name, value in outcome.items()},
        "processes": outcome["a"][1],
        "passes": passes(corner_set, supply),
        "worst": worst,
    }
    (folder / "result.json").write_text(json.dumps({name: value[0] for name, value in outcome.items()}, indent=1))
    write_doc(result, args.before, corner_set, supply, len(os.sched_getaffinity(0)))
    print(DOC.read_text())
    return 0


def generate_netlist(folder):
    from ..netlist import generate

    path = folder / "sg13g2_io_ilpadcorner.spi"
    path.write_text(generate(Kit()))
    return path.read_text()


if __name__ == "__main__":
    sys.exit(main())
