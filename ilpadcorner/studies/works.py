"""Whether every pad works at a supply corner that the kit does not ship.

A pad works when each static state settles within 10 % of a rail as its function
says, and both edges of every arc class can be measured at the smallest and the
largest load, at the first and the last input slew of the arc's grid.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

from .. import characterise, corners, decks, measure, spice
from ..kit import Kit, supply_header
from ..pads import PADS
from ..session import instances, make_record, run_plan

# a static level must lie within this share of its rail
RAIL_SHARE = 0.1


class StudyError(Exception):
    pass


def literals(when):
    """{pin: level} of a leakage state's when string, such as !c2p_en&c2p&!pad."""
    result = {}
    for term in when.split("&"):
        term = term.strip()
        if not term:
            raise StudyError(f"state {when!r} has an empty term")
        level = not term.startswith("!")
        name = term.lstrip("!")
        if name in result:
            raise StudyError(f"state {when!r} sets {name} twice")
        result[name] = level
    return result


def expected_levels(pad, when):
    """{node: level} that a state must show: the pad follows c2p while driven, and p2c follows the pad."""
    state = literals(when)
    expected = {}
    if "c2p" in state and state.get("c2p_en", True):
        expected["pad"] = state["c2p"]
    elif "pad" in state:
        expected["pad"] = state["pad"]
    else:
        raise StudyError(f"{pad}: state {when!r} sets neither c2p nor pad")
    if "input" in PADS[pad].arcs:
        expected["p2c"] = expected["pad"]
    return expected


def judge_levels(pad, when, readings, vdd, iovdd):
    """Failures of one state, from readings {node: volts}; a node that was not read fails."""
    rails = {"pad": iovdd, "p2c": vdd}
    failures = []
    for node, high in expected_levels(pad, when).items():
        if node not in readings:
            failures.append(f"{pad} {when}: {node} was not read")
            continue
        target = rails[node] if high else 0.0
        if abs(readings[node] - target) > RAIL_SHARE * rails[node]:
            failures.append(
                f"{pad} {when}: {node} at {readings[node]:.3f} V, where {int(high)} is within "
                f"{RAIL_SHARE * rails[node]:.3f} V of {target:g} V"
            )
    return failures


def extremes(grid):
    slews, loads = grid
    return ([slews[0], slews[-1]], sorted({loads[0], loads[-1]}))


def plan(corner_set, supply, temps, pads, kit):
    header = supply_header(kit, corner_set, supply)
    runs = []
    for inst in instances(corner_set, header, kit, pads):
        grids = {arc: extremes(grid) for arc, grid in inst.grids.items()}
        runs.append(dataclasses.replace(inst, grids=grids))
    return header, runs, dataclasses.replace(supply, temperatures=list(temps), held_out=[])


def study(corner_set, supply_name, temps, pads, build):
    """Rows of (pad, temperature, what, figure text) and the failures, per pad."""
    kit = Kit()
    supply = corner_set.supply(supply_name)
    header, runs, narrowed = plan(corner_set, supply, temps, pads, kit)
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise StudyError(f"{netlist_path} is missing; make builds it first")
    session = decks.Session(
        narrowed, runs, header, kit.version(), netlist_path.read_text(), spice.version(), levels=True
    )
    folder = Path(build) / "works" / supply_name
    results = run_plan(session, folder, kit)
    record = make_record(session, results, corner_set.name, session.sha256())
    rows, failures = [], {pad: [] for pad in pads}
    for t_index, temp in enumerate(narrowed.temperatures):
        for pad in session.pads:
            name = pad.pad.name
            worst = 0.0
            for state, (when, _) in enumerate(pad.leakage_states()):
                values = results[f"t{t_index}_{pad.i}_leak{state}"]
                readings = {node: values[f"{pad.i}_leak{state}_v_{node}"] for node in pad.level_nodes()}
                failures[name] += [f"{temp:g} C: {text}" for text in judge_levels(name, when, readings, supply.vdd, supply.iovdd)]
                rails = {"pad": supply.iovdd, "p2c": supply.vdd}
                for node, high in expected_levels(name, when).items():
                    worst = max(worst, abs(readings[node] - (rails[node] if high else 0.0)) / rails[node])
            rows.append((name, temp, "levels", f"{len(pad.leakage_states())} states, worst {worst * 100:.2f} % of the rail"))
            try:
                data = characterise.pad_data(record, name, temp, header)
            except (characterise.CharacterisationError, KeyError) as error:
                failures[name].append(f"{temp:g} C: {error}")
                continue
            for arc in data.arcs:
                for edge in ("rise", "fall"):
                    delays = arc.tables[f"cell_{edge}"].values
                    text = f"delay {delays.min():.4g} to {delays.max():.4g} ns"
                    if arc.arc != "disable":
                        slews = arc.tables[f"{edge}_transition"].values
                        text += f", transition {slews.min():.4g} to {slews.max():.4g} ns"
                    rows.append((name, temp, f"{arc.arc} {edge}", text))
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.works")
    parser.add_argument("corner_set")
    parser.add_argument("supply")
    parser.add_argument("--temperatures", default="-40,125", help="separated by commas")
    parser.add_argument("--pads", default=None, help="separated by commas; default every pad of the set")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    pads = args.pads.split(",") if args.pads else corner_set.pads
    temps = [float(temp) for temp in args.temperatures.split(",")]
    try:
        rows, failures = study(corner_set, args.supply, temps, pads, args.build)
    except (StudyError, measure.MeasurementError, spice.SpiceError, ValueError) as error:
        print(f"FAIL {args.supply}: {error}")
        return 1
    for pad, temp, what, text in rows:
        print(f"{pad} {temp:g} C {what}: {text}")
    for pad in pads:
        print(f"{'FAIL' if failures[pad] else 'WORKS'} {pad} at {args.supply}")
        for failure in failures[pad]:
            print(f"  {failure}")
    return 1 if any(failures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
