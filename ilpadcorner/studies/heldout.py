"""A held-out corner's interpolated library against a direct session of our own deck at that temperature."""

import argparse
import sys

import numpy as np

from .. import characterise, corners, session
from ..kit import Kit, supply_header
from ..views.liberty import find_corner


UNITS = {"time": "ns", "energy": "pJ", "capacitance": "pF", "leakage": "pW"}


def units(header):
    """Names of the library's units, as its header gives them."""
    value, unit = header.capacitive_load_unit
    capacitance = f"{value:g}{unit}"
    return {
        "time": header.units["time_unit"],
        "energy": f"{capacitance}*{header.units['voltage_unit']}^2",
        "capacitance": capacitance,
        "leakage": header.units["leakage_power_unit"],
    }


def compare(interpolated, direct, names=UNITS):
    """Rows of (figure, interpolated, direct, difference, share of direct, unit) over every entry."""
    rows = []
    for arc in direct.arcs:
        ours = interpolated.arc(arc.arc)
        for kind, table in arc.tables.items():
            rows += _entries(f"{arc.arc} {kind}", ours.tables[kind].values, table.values, names["time"])
        for (edge, supply), table in arc.energy.items():
            rows += _entries(f"{arc.arc} {edge}_power {supply}", ours.energy[(edge, supply)].values, table.values, names["energy"])
    for pin, value in direct.capacitance.items():
        rows += _entries(f"capacitance {pin}", np.array(interpolated.capacitance[pin]), np.array(value), names["capacitance"])
    for (when, supply), value in direct.leakage.items():
        rows += _entries(f"leakage {when} {supply}", np.array([interpolated.leakage[(when, supply)]]), np.array([value]), names["leakage"])
    return rows


def _entries(name, ours, theirs, unit):
    if ours.shape != theirs.shape:
        raise characterise.CharacterisationError(f"{name}: shapes {ours.shape} and {theirs.shape} differ")
    rows = []
    for index in np.ndindex(theirs.shape):
        a, b = float(ours[index]), float(theirs[index])
        share = abs(a - b) / abs(b) if b else float("inf")
        rows.append((f"{name} {list(index)}", a, b, a - b, share, unit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.heldout")
    parser.add_argument("corner_set")
    parser.add_argument("corner", help="a held-out operating corner of the set")
    parser.add_argument("pad")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    supply, temp = find_corner(corner_set, args.corner)
    if temp not in supply.held_out:
        print(f"FAIL {args.corner} is not held out")
        return 1
    header = supply_header(Kit(), corner_set, supply)
    swept = characterise.load_session(f"{args.build}/sessions/{supply.name}.json")
    interpolated = characterise.interpolated_pad_data(swept, args.pad, temp, header)
    record = characterise.load_session(session.run(corner_set, supply.name, args.build, pads=[args.pad], temperatures=[temp]))
    direct = characterise.pad_data(record, args.pad, temp, header)
    rows = compare(interpolated, direct, units(header))
    for name, ours, theirs, difference, share, unit in rows:
        print(f"{name}: interpolated {ours:.6g} {unit}, direct {theirs:.6g} {unit}, {difference:+.4g} {unit} ({share * 100:.3f} %)")
    for kind in ("cell_", "transition", "_power", "capacitance", "leakage"):
        chosen = [row for row in rows if kind in row[0]]
        if chosen:
            worst = max(chosen, key=lambda row: row[4])
            print(f"worst {kind.strip('_')}: {worst[0]}, interpolated {worst[1]:.6g}, direct {worst[2]:.6g} {worst[5]} ({worst[4] * 100:.3f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
