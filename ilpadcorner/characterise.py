"""Session results turned into a pad's tables, capacitances, energies and leakage."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .tables import Table


class CharacterisationError(Exception):
    pass


# a window must run this many measured transitions past its last slew crossing
WINDOW_MARGIN_TRANSITIONS = 2.0


@dataclass
class ArcData:
    arc: str
    pin: str
    related_pin: str
    tables: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


@dataclass
class PadData:
    pad: str
    temp: float
    vdd: float
    iovdd: float
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


def load_session(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"session record {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"session record {path} does not parse: {error}") from None


def pad_data(record, pad, temp, header):
    from .pads import ARC_PINS, PADS

    temps = record["temperatures"]
    if temp not in temps:
        raise CharacterisationError(
            f"session {record['supply']} has no temperature {temp} C (it has {temps})"
        )
    t_index = temps.index(temp)
    vdd, iovdd = record["vdd"], record["iovdd"]
    time_scale = header.time_scale
    cap_scale = header.cap_scale
    energy_scale = header.energy_scale
    derate = header.thresholds["slew_derate_from_library"]
    results = record["results"]
    points = {point["id"]: point for point in record["points"]}
    data = PadData(pad, temp, vdd, iovdd)

    leak = {}
    for state in range(2):
        leak[state] = results[f"t{t_index}_leak{state}"]

    members = [inst for inst in record["instances"] if inst["pad"] == pad]
    if not members:
        raise CharacterisationError(f"session {record['supply']} has no instance of {pad}")
    rise_caps, fall_caps = [], []
    for inst in members:
        i = inst["id"]
        arc = inst["arc"]
        pin, related, _ = ARC_PINS[arc]
        slews, loads = inst["slews"], inst["loads"]
        shape = (len(slews), len(loads))
        grids = {name: np.zeros(shape) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        energy = {
            (edge, supply): np.zeros(shape) for edge in ("rise", "fall") for supply in ("vdd", "iovdd")
        }
        for load_index, load in enumerate(loads):
            for slew_index in range(len(slews)):
                point_id = f"t{t_index}_l{load_index}_s{slew_index}_pad"
                values = results[point_id]
                window = points[point_id]["windows"][i]
                grids["cell_rise"][slew_index, load_index] = values[f"{i}_delay_rise"] / time_scale
                grids["cell_fall"][slew_index, load_index] = values[f"{i}_delay_fall"] / time_scale
                grids["rise_transition"][slew_index, load_index] = values[f"{i}_slew_rise"] / derate / time_scale
                grids["fall_transition"][slew_index, load_index] = values[f"{i}_slew_fall"] / derate / time_scale
                for edge, stop, state in (("rise", window["fall"], 1), ("fall", window["end"], 0)):
                    settle = values[f"{i}_settle_{edge}"] * 1e9
                    slew_ns = values[f"{i}_slew_{edge}"] * 1e9
                    if settle + WINDOW_MARGIN_TRANSITIONS * slew_ns > stop:
                        raise CharacterisationError(
                            f"{pad} {arc} {edge} at point {point_id}: the pad settles at {settle:.3f} ns "
                            f"with a {slew_ns:.3f} ns transition, too close to the window end at {stop:.3f} ns"
                        )
                    start = window["rise"] if edge == "rise" else window["fall"]
                    seconds = (stop - start) * 1e-9
                    for supply, volts in (("vdd", vdd), ("iovdd", iovdd)):
                        drawn = -values[f"{i}_q_{supply}_{edge}"] * volts
                        drawn -= leak[state][f"{i}_leak{state}_{supply}"] * volts * seconds
                        if supply == "iovdd" and edge == "rise":
                            drawn -= load * cap_scale * iovdd**2
                        energy[(edge, supply)][slew_index, load_index] = drawn / energy_scale
                rise_caps.append(-values[f"{i}_q_in_rise"] / vdd / cap_scale)
                fall_caps.append(values[f"{i}_q_in_fall"] / vdd / cap_scale)
        arc_data = ArcData(arc, pin, related)
        arc_data.tables = {name: Table(slews, loads, grid) for name, grid in grids.items()}
        arc_data.energy = {key: Table(slews, loads, grid) for key, grid in energy.items()}
        data.arcs.append(arc_data)

    data.capacitance["c2p"] = (float(np.mean(rise_caps)), float(np.mean(fall_caps)))
    first = members[0]["id"]
    for state, when in ((0, "!c2p"), (1, "c2p")):
        for supply, volts in (("vdd", vdd), ("iovdd", iovdd)):
            watts = leak[state][f"{first}_leak{state}_{supply}"] * volts
            data.leakage[(when, supply)] = watts / header.leakage_scale
    if PADS[pad].arcs != ("output",):
        raise CharacterisationError(f"{pad}: only output pads are characterised so far")
    return data
