"""Leakage study: every static state's figures every few degrees, how well the leakage grid
interpolates them at the held-out temperatures, and how much of each figure is ngspice's gmin.

Each supply corner runs one session of operating points alone: its pads' leakage states at
every temperature of a fine sweep, at the leakage gmin of the decks and at a gmin ten times
smaller. The grid's error is the interpolated figure (temperature.interpolate_leakage through
the nodes that temperature.leakage_grid gives) against the fine sweep's own figure.
"""

import argparse
import dataclasses
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import characterise, corners, decks, spice
from ..kit import Kit, supply_header
from ..measure import MeasurementError
from ..session import instances, make_record, run_plan
from ..temperature import InterpolationError, interpolate_leakage, leakage_grid


class StudyError(Exception):
    pass


def sweep(low, high, step):
    """Temperatures from low to high every step C, both ends included."""
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-9:
        raise StudyError(f"{low:g} to {high:g} C is not a whole number of {step:g} C steps")
    return [round(low + k * step, 6) for k in range(count + 1)]


def run_sweep(corner_set, supply, temps, gmin, build, kit, tag):
    """{temperature: {(pad, when, supply): pW}} of one session of operating points alone."""
    header = supply_header(kit, corner_set, supply)
    narrowed = dataclasses.replace(supply, temperatures=[temps[0]], held_out=[])
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise StudyError(f"{netlist_path} is missing; make builds it first")
    plan = decks.Session(
        narrowed,
        instances(corner_set, header, kit),
        header,
        kit.version(),
        netlist_path.read_text(),
        spice.version(),
        only=set(),
        leakage_temperatures=temps[1:],
        leakage_gmin=gmin,
    )
    results = run_plan(plan, Path(build) / "leakage" / f"{supply.name}_{tag}", kit)
    record = make_record(plan, results, corner_set.name, plan.sha256())
    figures = {}
    for inst in record["instances"]:
        prefixes = [(temps[0], "t0")] + [(temp, f"g{k}") for k, temp in enumerate(temps[1:])]
        for temp, prefix in prefixes:
            for (when, rail), value in characterise.leakage(record, inst, prefix, header).items():
                figures.setdefault(temp, {})[(inst["pad"], when, rail)] = value
    return figures


def grid_errors(figures, swept, held_out, targets, step):
    """{(target, key): (interpolated, direct)} for every figure at every target temperature
    that is no node of the grid; figures is {temperature: {key: value}} over the fine sweep."""
    nodes = sorted(set(swept) | set(leakage_grid(swept, held_out, step)))
    missing = [temp for temp in nodes + list(targets) if temp not in figures]
    if missing:
        raise StudyError(f"the fine sweep has no figures at {missing} C")
    result = {}
    for target in targets:
        if target in nodes:
            continue
        for key, direct in figures[target].items():
            values = {node: figures[node][key] for node in nodes}
            try:
                result[(target, key)] = (interpolate_leakage(values, target), direct)
            except InterpolationError as error:
                raise StudyError(f"{key} at {target:g} C: {error}") from None
    return result


def worst(errors):
    """The entry of greatest absolute error, as (target, key, interpolated, direct)."""
    if not errors:
        raise StudyError("no figure was compared")
    (target, key), (ours, direct) = max(errors.items(), key=lambda item: abs(item[1][0] - item[1][1]))
    return target, key, ours, direct


def study_supply(corner_set, supply, step, steps, build, kit):
    temps = sweep(min(supply.temperatures), max(supply.temperatures), step)
    # the nodes of every judged grid join the sweep, so each grid is read at its own nodes
    nodes = {temp for grid_step in steps for temp in leakage_grid(supply.temperatures, supply.held_out, grid_step)}
    temps = sorted(set(temps) | nodes | set(supply.temperatures) | set(supply.held_out))
    fine = run_sweep(corner_set, supply, temps, decks.LEAKAGE_GMIN, build, kit, "fine")
    checked = sorted(set(supply.temperatures) | set(supply.held_out))
    smaller = run_sweep(corner_set, supply, checked, decks.LEAKAGE_GMIN / 10, build, kit, "gmin")
    lines = []
    negative = [(temp, key, value) for temp, by_key in fine.items() for key, value in by_key.items() if value <= 0]
    for temp, key, value in negative:
        lines.append(f"{supply.name} {temp:g} C {'/'.join(key)}: {value:.4g} pW is not positive")
    for grid_step in steps:
        errors = grid_errors(fine, supply.temperatures, supply.held_out, supply.held_out, grid_step)
        target, key, ours, direct = worst(errors)
        lines.append(
            f"{supply.name} grid {grid_step:g} C: worst at the held-out temperatures {'/'.join(key)} at {target:g} C, "
            f"grid {ours:.6g} pW, direct {direct:.6g} pW, {ours - direct:+.4g} pW"
        )
        between = [temp for temp in sweep(temps[0], temps[-1], step) if temp not in supply.temperatures]
        errors = grid_errors(fine, supply.temperatures, [], between, grid_step)
        target, key, ours, direct = worst(errors)
        lines.append(
            f"{supply.name} grid {grid_step:g} C: worst off the nodes every {step:g} C {'/'.join(key)} at {target:g} C, "
            f"grid {ours:.6g} pW, direct {direct:.6g} pW, {ours - direct:+.4g} pW"
        )
    gap = max(
        ((temp, key, fine[temp][key], value) for temp, by_key in smaller.items() for key, value in by_key.items()),
        key=lambda row: abs(row[2] - row[3]),
    )
    lines.append(
        f"{supply.name} gmin {decks.LEAKAGE_GMIN:g} against {decks.LEAKAGE_GMIN / 10:g}: largest change "
        f"{'/'.join(gap[1])} at {gap[0]:g} C, {gap[2]:.6g} against {gap[3]:.6g} pW, {gap[2] - gap[3]:+.4g} pW"
    )
    return lines, fine, smaller, bool(negative)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.leakage")
    parser.add_argument("corner_set")
    parser.add_argument("--supplies", nargs="*", default=None, help="supply corners; default every one of the set")
    parser.add_argument("--step", type=float, default=5.0, help="the fine sweep's step, C")
    parser.add_argument("--grid-steps", default="20,15", help="leakage grid steps to judge, C, separated by commas")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    kit = Kit()
    chosen = [corner_set.supply(name) for name in args.supplies] if args.supplies else corner_set.supplies
    steps = [float(value) for value in args.grid_steps.split(",")]
    failed = False
    out = Path(args.build) / "leakage"
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {supply.name: pool.submit(study_supply, corner_set, supply, args.step, steps, args.build, kit) for supply in chosen}
        for number, (name, future) in enumerate(futures.items(), 1):
            try:
                lines, fine, smaller, negative = future.result()
            except (StudyError, MeasurementError, spice.SpiceError, characterise.CharacterisationError) as error:
                print(f"FAIL {name}: {error}", flush=True)
                failed = True
                continue
            failed = failed or negative
            text = {
                kind: {f"{temp:g}": {"/".join(key): value for key, value in by_key.items()} for temp, by_key in figures.items()}
                for kind, figures in (("fine", fine), ("gmin_tenth", smaller))
            }
            (out / f"{name}.json").write_text(json.dumps(text, indent=1, sort_keys=True))
            print(f"supply {number} of {len(futures)}: {name}", flush=True)
            print("\n".join(lines), flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
