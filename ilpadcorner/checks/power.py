"""Internal energy and leakage of the built libraries against direct runs at points off the grid."""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import characterise, corners, measure, spice
from ..checks.disable import GROUP, SEED, CheckError, direct_runs, draw
from ..grids import grid
from ..kit import Kit, read_library, supply_header
from ..library import checked_path
from ..pads import ARC_PINS, PADS
from ..tables import TableError, from_group

# one bound for every energy entry and one for every leakage figure; doc/power.rst gives
# the measurements that set them
BOUND_PJ = 1.2
# the most that ngspice's gmin adds to a leakage figure of the ci set (signoff's runs at
# gmin 1e-12 and 1e-15), below which the decks do not resolve leakage
BOUND_PW = 131.0
# arc classes with internal_power tables, in the order of their transient groups
POWER_ARCS = ("output", "enable", "input")
EDGES = ("rise", "fall")
SUPPLIES = ("iovdd", "vdd")


def power_arcs(pad):
    return [arc for arc in POWER_ARCS if arc in PADS[pad].arcs]


def judge(rows, bound):
    """rows of (name, library, direct); the failures and the worst row with its error."""
    if not rows:
        raise CheckError("no figure was compared")
    failures = []
    worst = None
    for name, library, direct in rows:
        for value in (library, direct):
            if value is None or not np.isfinite(value):
                raise CheckError(f"{name}: a figure is missing or not a number")
        error = library - direct
        if worst is None or abs(error) > abs(worst[3]):
            worst = (name, library, direct, error)
        if abs(error) > bound:
            failures.append(f"{name}: the library gives {library:.4g} and ngspice {direct:.4g}, {error:+.4g} where {bound:g} is allowed")
    return failures, worst


def library_power(path, pad):
    """A pad's internal_power tables by (arc, edge, supply) and its leakage_power by (when, supply)."""
    path = Path(path)
    library = read_library(path, CheckError)
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]) == pad]
    if not cells:
        raise CheckError(f"{path} has no cell {pad}")
    cell = cells[0]

    tables = {}
    for arc in power_arcs(pad):
        pin, related, _ = ARC_PINS[arc]
        pins = cell.get_groups("pin", pin)
        if not pins:
            raise CheckError(f"{path}: {pad} has no pin {pin}")
        for group in pins[0].get_groups("internal_power"):
            if str(group.get("related_pin")).strip('"') != related:
                continue
            supply = str(group.get("related_pg_pin")).strip('"')
            for edge in EDGES:
                key = (arc, edge, supply)
                found = group.get_groups(f"{edge}_power")
                if key in tables:
                    raise CheckError(f"{path}: {pad} repeats the internal_power of its {arc} arc on {supply}")
                if len(found) != 1:
                    raise CheckError(f"{path}: {pad} has {len(found)} {edge}_power tables of its {arc} arc on {supply}")
                try:
                    tables[key] = from_group(found[0])
                except (TableError, KeyError, ValueError, TypeError) as error:
                    raise CheckError(f"{path}: {pad} {edge}_power of {arc} on {supply} is not a table: {error}") from None
        for supply in SUPPLIES:
            for edge in EDGES:
                if (arc, edge, supply) not in tables:
                    raise CheckError(f"{path}: {pad} has no {edge}_power of its {arc} arc on {supply}")

    leakage = {}
    for group in cell.get_groups("leakage_power"):
        key = (str(group.get("when")).strip('"'), str(group.get("related_pg_pin")).strip('"'))
        if key in leakage:
            raise CheckError(f"{path}: {pad} repeats the leakage_power of {key[0]} on {key[1]}")
        try:
            leakage[key] = float(group.get("value"))
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {pad} leakage_power of {key[0]} on {key[1]} is not a number") from None
    if not leakage:
        raise CheckError(f"{path}: {pad} has no leakage_power")
    return tables, leakage


def point_record(plan, results, pad, arcs, k):
    """The session record of one pad at drawn point k of a direct run, as though its grids held
    that point alone, so that characterise.pad_data reads it by the library's own definition."""
    group = GROUP[arcs[0]]
    slews, loads = pad.inst.grids[arcs[0]]
    source, target = f"t0_{pad.i}_l{k}_s{k}_{group}", f"t0_{pad.i}_l0_s0_{group}"
    points = {point.id: point for point in plan.points}
    states = [when for when, _ in pad.leakage_states()]
    leak = [f"t0_{pad.i}_leak{n}" for n in range(len(states))]
    for name in leak + [source]:
        if name not in results or name not in points:
            raise CheckError(f"{pad.pad.name}: the direct run has no point {name}")
    return {
        "supply": plan.supply.name,
        "vdd": plan.supply.vdd,
        "iovdd": plan.supply.iovdd,
        "temperatures": list(plan.supply.temperatures),
        "instances": [
            {
                "id": pad.i,
                "pad": pad.pad.name,
                "grids": {arc: {"slews": [slews[k]], "loads": [loads[k]]} for arc in arcs},
                "leakage_states": states,
            }
        ],
        "points": [dict(dataclasses.asdict(points[source]), id=target)] + [dataclasses.asdict(points[name]) for name in leak],
        "results": {target: results[source], **{name: results[name] for name in leak}},
    }


def direct_figures(plan, results, pads, header):
    """Energies by (pad, arc, k, edge, supply) and leakage by (pad, when, supply) of one direct
    run, each through characterise.pad_data at one drawn point."""
    energy, leakage = {}, {}
    temp = plan.supply.temperatures[0]
    for pad in plan.pads:
        if pad.pad.name not in pads:
            continue
        arcs = [arc for arc in power_arcs(pad.pad.name) if GROUP[arc] in plan.groups]
        slews, _ = pad.inst.grids[arcs[0]]
        for k in range(len(slews)):
            record = point_record(plan, results, pad, arcs, k)
            try:
                data = characterise.pad_data(record, pad.pad.name, temp, header, capacitance=False)
            except KeyError as error:
                raise CheckError(f"{pad.pad.name}: the direct run lacks {error} at point {k}") from None
            for arc in arcs:
                for (edge, supply), table in data.arc(arc).energy.items():
                    energy[(pad.pad.name, arc, k, edge, supply)] = float(table.values[0, 0])
            for (when, supply), value in data.leakage.items():
                leakage[(pad.pad.name, when, supply)] = float(value)
    return energy, leakage


def energy_rows(points, tables, energy, corner):
    """(name, library, direct) of every internal_power entry at every drawn point."""
    result = []
    for (pad, arc), drawn in points.items():
        for k, (slew, load) in enumerate(drawn):
            for edge in EDGES:
                for supply in SUPPLIES:
                    name = f"{pad}/{corner}/{arc}/{edge}_power/{supply} at {slew:g} ns, {load:g} pF"
                    if (arc, edge, supply) not in tables.get(pad, {}):
                        raise CheckError(f"{name}: the library has no such table")
                    if (pad, arc, k, edge, supply) not in energy:
                        raise CheckError(f"{name}: the direct run gave no figure")
                    library = tables[pad][(arc, edge, supply)].lookup(slew, load)
                    result.append((name, library, energy[(pad, arc, k, edge, supply)]))
    return result


def leakage_rows(values, leakage, corner):
    """(name, library, direct) of every leakage state and supply; either side having a state
    that the other lacks fails."""
    result = []
    for pad, library in values.items():
        direct = {(when, supply): value for (name, when, supply), value in leakage.items() if name == pad}
        if not direct:
            raise CheckError(f"{pad}/{corner}: the direct run gave no leakage")
        for key in sorted(set(library) | set(direct)):
            name = f"{pad}/{corner}/leakage/{key[0]}/{key[1]}"
            if key not in library:
                raise CheckError(f"{name}: the library has no such leakage_power")
            if key not in direct:
                raise CheckError(f"{name}: the direct run gave no figure")
            result.append((name, library[key], direct[key]))
    return result


def draw_points(corner_set, pads, kit=None):
    """(supply, temperature, points) of every corner, points mapping (pad, arc) to its drawn
    (slew, load) pairs. Every corner is drawn first, in order, so the draws do not depend on
    --jobs, and the arcs of one transient group share their grid and their points."""
    kit = kit or Kit()
    generator = np.random.default_rng(SEED)
    plans = []
    for supply, temp in corner_set.every_corner():
        header = supply_header(kit, corner_set, supply)
        points = {}
        for pad in pads:
            drawn = {}
            for arc in power_arcs(pad):
                if GROUP[arc] not in drawn:
                    drawn[GROUP[arc]] = draw(grid(header, pad, arc), generator)
                points[(pad, arc)] = drawn[GROUP[arc]]
        plans.append((supply, temp, points))
    return plans


def check_corner(corner_set, supply, temp, points, build):
    """Printed lines and whether the corner failed."""
    corner = supply.operating(temp)
    library = checked_path(build, corner)
    pads = list(dict.fromkeys(pad for pad, _ in points))
    try:
        header = supply_header(Kit(), corner_set, supply)
        tables, values = {}, {}
        for pad in pads:
            tables[pad], values[pad] = library_power(library, pad)
        energy, leakage = {}, {}
        for group in ("pad", "core"):
            subset = {key: drawn for key, drawn in points.items() if GROUP[key[1]] == group}
            if not subset:
                continue
            plan, results = direct_runs(corner_set, supply, temp, subset, build, raw=True, under="check-power")
            more_energy, more_leakage = direct_figures(plan, results, {pad for pad, _ in subset}, header)
            energy.update(more_energy)
            # a pad with pad and core arcs is run twice; its first run gives the leakage
            for key, value in more_leakage.items():
                leakage.setdefault(key, value)
        compared_energy = energy_rows(points, tables, energy, corner)
        compared_leakage = leakage_rows(values, leakage, corner)
        energy_failures, energy_worst = judge(compared_energy, BOUND_PJ)
        leakage_failures, leakage_worst = judge(compared_leakage, BOUND_PW)
    except (CheckError, characterise.CharacterisationError, measure.MeasurementError, spice.SpiceError) as error:
        return [f"FAIL {corner}: {error}"], True

    lines = []
    for name, library_value, direct in compared_energy:
        lines.append(f"{name}: library {library_value:.4f} pJ, ngspice {direct:.4f} pJ, {library_value - direct:+.4f} pJ")
    for name, library_value, direct in compared_leakage:
        lines.append(f"{name}: library {library_value:.6g} pW, ngspice {direct:.6g} pW, {library_value - direct:+.4g} pW")
    lines += [f"FAIL {failure}" for failure in energy_failures + leakage_failures]
    name, _, _, error = energy_worst
    lines.append(f"worst energy {name}: {error:+.4f} pJ of {BOUND_PJ:g} pJ allowed")
    name, _, _, error = leakage_worst
    lines.append(f"worst leakage {name}: {error:+.4g} pW of {BOUND_PW:g} pW allowed")
    return lines, bool(energy_failures or leakage_failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.power")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pads", default=None, help="pads, separated by commas; default every pad of the set")
    parser.add_argument("--jobs", type=int, default=1, help="corners run side by side")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    chosen = [pad for pad in args.pads.split(",") if pad] if args.pads is not None else corner_set.pads
    strangers = [pad for pad in chosen if pad not in corner_set.pads]
    if strangers:
        print(f"FAIL the set has no pad {', '.join(strangers)}, so nothing was compared")
        return 1
    if not chosen:
        print("FAIL --pads names no pad, so nothing was compared")
        return 1
    pads = [pad for pad in corner_set.pads if pad in chosen]
    plans = draw_points(corner_set, pads)
    failed = False
    # each corner's direct runs are ngspice processes of their own, so threads suffice
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for lines, corner_failed in pool.map(lambda plan: check_corner(corner_set, *plan, args.build), plans):
            print("\n".join(lines), flush=True)
            failed = failed or corner_failed
    print("FAIL check of energy and leakage" if failed else "PASS check of energy and leakage")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
