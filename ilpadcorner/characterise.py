"""Session results turned into a pad's tables, capacitances, energies and leakage."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .pads import ARC_PINS, PADS
from .tables import Table
from .temperature import InterpolationError, interpolate, interpolate_leakage


class CharacterisationError(Exception):
    pass


# a window must run this many measured transitions past its last slew crossing
WINDOW_MARGIN_TRANSITIONS = 2.0
# sign of the holding current before a disable edge: the driver pushes into a pad
# held below it (1 to Z) and pulls from a pad held above it (0 to Z)
HOLDING_SIGN = {"fall": 1.0, "rise": -1.0}
# the measured node and the supply that charges its load, for each arc class
LOADED = {"output": ("pad", "iovdd"), "enable": ("pad", "iovdd"), "input": ("p2c", "vdd")}
# input charge of each measured edge: the pin, its source, and the pin's own edge;
# both enable edges raise c2p_en and both disable edges lower it
CHARGES = {
    ("output", "rise"): ("c2p", "c2p", "rise"),
    ("output", "fall"): ("c2p", "c2p", "fall"),
    ("enable", "rise"): ("c2p_en", "c2p_en", "rise"),
    ("enable", "fall"): ("c2p_en", "c2p_en", "rise"),
    ("disable", "rise"): ("c2p_en", "c2p_en", "fall"),
    ("disable", "fall"): ("c2p_en", "c2p_en", "fall"),
    ("input", "rise"): ("pad", "sense", "rise"),
    ("input", "fall"): ("pad", "sense", "fall"),
    ("capacitance", "rise"): ("pad", "sense", "rise"),
    ("capacitance", "fall"): ("pad", "sense", "fall"),
}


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

    def arc(self, name):
        for arc in self.arcs:
            if arc.arc == name:
                return arc
        raise KeyError(name)


def load_session(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"session record {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"session record {path} does not parse: {error}") from None


def leakage(record, inst, prefix, header):
    """One figure per static state and supply, {(when, supply): figure in the library's unit},
    from the operating points named by prefix: t and an index of the swept temperatures, or g
    and an index of the leakage grid."""
    i = inst["id"]
    voltage = {"vdd": record["vdd"], "iovdd": record["iovdd"]}
    figures = {}
    for state, when in enumerate(inst["leakage_states"]):
        point = f"{prefix}_{i}_leak{state}"
        if point not in record["results"]:
            raise CharacterisationError(f"session {record['supply']} has no leakage point {point}")
        values = record["results"][point]
        for supply in ("vdd", "iovdd"):
            watts = values[f"{i}_leak{state}_{supply}"] * voltage[supply]
            figures[(when, supply)] = watts / header.leakage_scale
    return figures


def leakage_nodes(record, pad_name, header, swept):
    """{temperature: leakage figures} at the swept temperatures (swept maps each to its
    PadData) and at every node of the session's leakage grid."""
    if "leakage_temperatures" not in record:
        raise CharacterisationError(f"session {record['supply']} has no leakage grid in its record")
    result = {temp: data.leakage for temp, data in swept.items()}
    grid = record["leakage_temperatures"]
    if grid:
        members = [inst for inst in record["instances"] if inst["pad"] == pad_name]
        if not members:
            raise CharacterisationError(f"session {record['supply']} has no instance of {pad_name}")
        for g_index, temp in enumerate(grid):
            if float(temp) in result:
                raise CharacterisationError(f"session {record['supply']}: {temp} C is both swept and on the leakage grid")
            result[float(temp)] = leakage(record, members[0], f"g{g_index}", header)
    return result


def end_state(pad, arc, edge):
    """The static state that an edge ends in, whose leakage is taken off its energy."""
    high = edge == "rise"
    if arc == "input":
        level = "pad" if high else "!pad"
        return f"!c2p_en&!c2p&{level}" if "output" in pad.arcs else level
    level = "c2p" if high else "!c2p"
    return f"c2p_en&{level}" if pad.three_state else level


def pad_data(record, pad_name, temp, header, capacitance=True):
    """capacitance=False skips the pad capacitance run, for a record without the core group."""
    temps = record["temperatures"]
    if temp not in temps:
        raise CharacterisationError(f"session {record['supply']} has no temperature {temp} C (it has {temps})")
    t_index = temps.index(temp)
    members = [inst for inst in record["instances"] if inst["pad"] == pad_name]
    if not members:
        raise CharacterisationError(f"session {record['supply']} has no instance of {pad_name}")
    inst = members[0]
    pad = PADS[pad_name]
    i = inst["id"]
    vdd, iovdd = record["vdd"], record["iovdd"]
    swing = {"pad": iovdd, "p2c": vdd, "c2p": vdd, "c2p_en": vdd}
    time_scale, cap_scale, energy_scale = header.time_scale, header.cap_scale, header.energy_scale
    derate = header.thresholds["slew_derate_from_library"]
    results = record["results"]
    points = {point["id"]: point for point in record["points"]}
    data = PadData(pad_name, temp, vdd, iovdd)

    voltage = {"vdd": vdd, "iovdd": iovdd}
    data.leakage = leakage(record, inst, f"t{t_index}", header)

    group_of = {"output": "pad", "enable": "pad", "disable": "disable", "input": "core"}
    charges = {}
    for arc in [arc for arc in pad.arcs if arc in inst["grids"]]:
        pin, related, _ = ARC_PINS[arc]
        grid = inst["grids"][arc]
        slews, loads = grid["slews"], grid["loads"]
        shape = (len(slews), len(loads))
        tables = {kind: np.zeros(shape) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        energy = {(edge, supply): np.zeros(shape) for edge in ("rise", "fall") for supply in ("vdd", "iovdd")}
        for load_index, load in enumerate(loads):
            for slew_index in range(len(slews)):
                point_id = f"t{t_index}_{i}_l{load_index}_s{slew_index}_{group_of[arc]}"
                values = results[point_id]
                window = points[point_id]["windows"][i]
                tag = f"{i}_{arc}"
                for edge in ("rise", "fall"):
                    start, stop = window["edges"][f"{arc}_{edge}"]
                    tables[f"cell_{edge}"][slew_index, load_index] = values[f"{tag}_delay_{edge}"] / time_scale
                    add_charge(charges, arc, edge, values[f"{tag}_q_{CHARGES[(arc, edge)][1]}_{edge}"], swing, cap_scale)
                    if arc == "disable":
                        _check_disable(values, tag, edge, stop, pad_name, point_id)
                        continue
                    slew = values[f"{tag}_slew_{edge}"]
                    tables[f"{edge}_transition"][slew_index, load_index] = slew / derate / time_scale
                    settle = values[f"{tag}_settle_{edge}"] * 1e9
                    if settle + WINDOW_MARGIN_TRANSITIONS * slew * 1e9 > stop:
                        raise CharacterisationError(
                            f"{pad_name} {arc} {edge} at point {point_id}: it settles at {settle:.3f} ns with a "
                            f"{slew * 1e9:.3f} ns transition, too close to the window end at {stop:.3f} ns"
                        )
                    node, charging = LOADED[arc]
                    state = end_state(pad, arc, edge)
                    seconds = (stop - start) * 1e-9
                    for supply in ("vdd", "iovdd"):
                        drawn = -values[f"{tag}_q_{supply}_{edge}"] * voltage[supply]
                        drawn -= data.leakage[(state, supply)] * header.leakage_scale * seconds
                        if supply == charging and edge == "rise":
                            drawn -= load * cap_scale * swing[node] ** 2
                        energy[(edge, supply)][slew_index, load_index] = drawn / energy_scale
        arc_data = ArcData(arc, pin, related)
        if arc == "disable":
            # measured at one load and written over slew alone, because the held pad never
            # charges its load; a disabled pad has no edge of its own, so the enable
            # transition stands in, by convention
            if "enable" not in inst["grids"]:
                raise CharacterisationError(f"{pad_name}: the disable arc needs the enable arc's transitions")
            enable = data.arc("enable").tables
            if enable["rise_transition"].index_1 != slews or len(loads) != 1:
                raise CharacterisationError(f"{pad_name}: the disable arc needs the enable arc's slews and one load")
            for edge in ("rise", "fall"):
                arc_data.tables[f"cell_{edge}"] = Table(slews, None, tables[f"cell_{edge}"][:, 0])
                arc_data.tables[f"{edge}_transition"] = enable[f"{edge}_transition"]
        else:
            arc_data.tables = {kind: Table(slews, loads, grid_values) for kind, grid_values in tables.items()}
            arc_data.energy = {key: Table(slews, loads, grid_values) for key, grid_values in energy.items()}
        data.arcs.append(arc_data)

    if capacitance and "capacitance" in pad.measurements:
        values = results[f"t{t_index}_{i}_l0_s0_core"]
        for edge in ("rise", "fall"):
            add_charge(charges, "capacitance", edge, values[f"{i}_capacitance_q_sense_{edge}"], swing, cap_scale)
    for pin, by_edge in charges.items():
        # a pin needs both of its edges, which a record of some arcs alone may lack
        if by_edge["rise"] and by_edge["fall"]:
            data.capacitance[pin] = (float(np.mean(by_edge["rise"])), float(np.mean(by_edge["fall"])))
    return data


def add_charge(charges, arc, edge, charge, swing, cap_scale):
    """A source gives charge on its pin's rising edge and takes it back on the falling one."""
    pin, _, pin_edge = CHARGES[(arc, edge)]
    farads = (-charge if pin_edge == "rise" else charge) / swing[pin]
    charges.setdefault(pin, {"rise": [], "fall": []})[pin_edge].append(farads / cap_scale)


def _check_disable(values, tag, edge, stop, pad_name, point_id):
    before = values[f"{tag}_before_{edge}"]
    if before * HOLDING_SIGN[edge] <= 0:
        raise CharacterisationError(
            f"{pad_name} disable {edge} at point {point_id}: the holding current before the edge is "
            f"{before:.4g} A, so the driver was not driving against the held pad"
        )
    off = values[f"{tag}_off_{edge}"] * 1e9
    if off > stop:
        raise CharacterisationError(
            f"{pad_name} disable {edge} at point {point_id}: the holding current falls to a tenth at "
            f"{off:.3f} ns, after its window ends at {stop:.3f} ns"
        )


def interpolated_pad_data(record, pad_name, temp, header):
    """A pad at a held-out temperature, interpolated entry by entry from the session's sweep:
    quadratically through the three nearest temperatures, and leakage in its logarithm,
    cubically through the four nearest nodes of the sweep and the leakage grid."""
    swept = record["temperatures"]
    if temp in swept:
        raise CharacterisationError(f"session {record['supply']} simulated {temp} C, so it is not held out")
    at = {float(t): pad_data(record, pad_name, t, header) for t in swept}

    def through(pick, logarithm=False):
        values = {t: pick(data) for t, data in at.items()}
        try:
            return interpolate(values, temp, logarithm)
        except InterpolationError as error:
            raise CharacterisationError(f"{pad_name} at {temp} C: {error}") from None

    first = next(iter(at.values()))
    data = PadData(pad_name, temp, first.vdd, first.iovdd)
    for arc in first.arcs:
        result = ArcData(arc.arc, arc.pin, arc.related_pin)
        for field_name in ("tables", "energy"):
            for key, table in getattr(arc, field_name).items():
                for other in at.values():
                    twin = getattr(other.arc(arc.arc), field_name)[key]
                    if (twin.index_1, twin.index_2) != (table.index_1, table.index_2):
                        raise CharacterisationError(f"{pad_name} {arc.arc} {key}: indexes differ between temperatures")
                values = through(lambda data: getattr(data.arc(arc.arc), field_name)[key].values)
                getattr(result, field_name)[key] = Table(table.index_1, table.index_2, values)
        data.arcs.append(result)
    for pin in first.capacitance:
        data.capacitance[pin] = tuple(float(v) for v in through(lambda data: data.capacitance[pin]))
    # leakage through its own grid: the logarithm, cubically through the four nearest nodes
    by_node = leakage_nodes(record, pad_name, header, at)
    for key in first.leakage:
        values = {node: figures[key] for node, figures in by_node.items()}
        try:
            data.leakage[key] = interpolate_leakage(values, temp)
        except InterpolationError as error:
            raise CharacterisationError(f"{pad_name} leakage {key[0]} on {key[1]} at {temp} C: {error}") from None
    return data
