"""Written libraries read back with liberty-parser against their session record, and timed again by OpenSTA."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from liberty.types import EscapedString

from .. import characterise, corners, grids, leftout
from ..corners import config_name
from ..kit import HEADER_KEYS, UNIT_KEYS, Kit, KitError, read_library, supply_header
from ..library import library_path
from ..pads import PADS
from ..tables import TableError
from ..views.liberty import PENDING, TIMING_SENSE, TIMING_TYPE, all_pads_path, number

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "round_trip.tcl"
PG_PINS = {"vdd": "primary_power", "vss": "primary_ground", "iovdd": "primary_power", "iovss": "primary_ground"}
# groups told apart by attributes rather than by their argument
KEYS = {
    "timing": ("related_pin", "timing_type"),
    "internal_power": ("related_pin", "related_pg_pin"),
    "leakage_power": ("when", "related_pg_pin"),
}
TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
# free text of the writer, which no record implies
FREE = {"comment"}
# failure lines printed for one library before the rest are counted
SHOWN = 25


class RoundTripError(Exception):
    pass


@dataclass
class Expected:
    """What the record implies for one group: its argument, numbers, words, lists of numbers,
    complex attributes as tuples in their order, a table's values, and the subgroups by key.
    forbidden gives the reason why a subgroup must be absent."""

    argument: str = None
    numbers: dict = field(default_factory=dict)
    words: dict = field(default_factory=dict)
    lists: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    values: np.ndarray = None
    groups: dict = field(default_factory=dict)
    forbidden: dict = field(default_factory=dict)


@dataclass
class Outcome:
    path: Path
    values: int = 0
    lookups: int = 0
    delays: int = 0
    entries: int = 0
    failures: list = field(default_factory=list)


def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def agrees(found, expected):
    """The written precision: a number read back must be exactly the float of the record's
    value as number() writes it, six significant digits."""
    return float(found) == float(number(expected))


def describe(key):
    if key[0] in KEYS:
        return f"{key[0]} ({', '.join(key[1:])})"
    return " ".join(part for part in key if part)


def key_of(group):
    if group.group_name in KEYS:
        values = []
        for name in KEYS[group.group_name]:
            found = [attribute.value for attribute in group.attributes if attribute.name == name]
            values.append(text(found[0]) if found else "")
        return (group.group_name, *values)
    if group.group_name in TABLE_GROUPS:
        return (group.group_name,)
    return (group.group_name, text(group.args[0]) if group.args else "")


class Comparison:
    def __init__(self, outcome):
        self.outcome = outcome

    def fail(self, where, message):
        self.outcome.failures.append(f"{where}: {message}" if where else message)

    def number(self, where, found, expected):
        self.outcome.values += 1
        try:
            value = float(text(found))
        except ValueError:
            self.fail(where, f"{text(found)!r} is not a number")
            return
        if not agrees(value, expected):
            self.fail(where, f"is {text(found)}, and the record gives {number(expected)}")

    def numbers(self, where, found, expected):
        try:
            values = [float(word) for word in text(found).split(",")]
        except ValueError:
            self.fail(where, f"{text(found)!r} is not a list of numbers")
            return
        if len(values) != len(expected):
            self.fail(where, f"holds {len(values)} numbers, and the record gives {len(expected)}")
            return
        for position, (value, wanted) in enumerate(zip(values, expected)):
            self.number(f"{where}[{position}]", value, wanted)

    def table(self, where, found, expected):
        rows = [expected] if expected.ndim == 1 else list(expected)
        if not isinstance(found, list) or len(found) != len(rows):
            count = len(found) if isinstance(found, list) else 1
            self.fail(where, f"holds {count} rows, and the record gives {len(rows)}")
            return
        for position, (row, wanted) in enumerate(zip(found, rows)):
            self.numbers(f"{where}[{position}]", row, list(wanted))

    def group(self, group, expected, where):
        if expected.argument is not None:
            argument = text(group.args[0]) if group.args else ""
            if argument != expected.argument:
                self.fail(where, f"names {argument!r}, and the record gives {expected.argument!r}")
        self.attributes(group, expected, where)

        found = {}
        for sub in group.groups:
            key = key_of(sub)
            if key in found:
                self.fail(where, f"{describe(key)} stands twice")
                continue
            found[key] = sub
        for key, sub in found.items():
            inner = f"{where} {describe(key)}".strip()
            if key in expected.groups:
                self.group(sub, expected.groups[key], inner)
            elif key in expected.forbidden:
                self.fail(where, f"holds {describe(key)}, which {expected.forbidden[key]}")
            else:
                self.fail(where, f"holds {describe(key)}, which the record does not imply")
        for key in expected.groups:
            if key not in found:
                self.fail(where, f"lacks {describe(key)}")

    def attributes(self, group, expected, where):
        seen = {}
        for attribute in group.attributes:
            seen.setdefault(attribute.name, []).append(attribute.value)
        for name, values in seen.items():
            inner = f"{where} {name}".strip()
            if name in expected.complex:
                self.complex(inner, values, expected.complex[name])
                continue
            if len(values) > 1:
                self.fail(where, f"{name} stands {len(values)} times")
                continue
            value = values[0]
            if name in expected.numbers:
                self.number(inner, value, expected.numbers[name])
            elif name in expected.words:
                if text(value) != expected.words[name]:
                    self.fail(inner, f"is {text(value)!r}, and the record gives {expected.words[name]!r}")
            elif name in expected.lists:
                if not isinstance(value, list) or len(value) != 1:
                    self.fail(inner, "is not one quoted list")
                else:
                    self.numbers(inner, value[0], expected.lists[name])
            elif name == "values" and expected.values is not None:
                self.table(inner, value, expected.values)
            elif name not in FREE:
                self.fail(where, f"holds {name}, which the record does not imply")
        wanted = [*expected.numbers, *expected.words, *expected.lists, *expected.complex]
        wanted += ["values"] if expected.values is not None else []
        for name in wanted:
            if name not in seen:
                self.fail(where, f"lacks {name}")

    def complex(self, where, found, expected):
        if len(found) != len(expected):
            self.fail(where, f"stands {len(found)} times, and the record gives {len(expected)}")
            return
        for values, wanted in zip(found, expected):
            if not isinstance(values, list) or len(values) != len(wanted):
                self.fail(where, f"is {values}, and the record gives {wanted}")
                continue
            for value, item in zip(values, wanted):
                if isinstance(item, str):
                    if text(value) != item:
                        self.fail(where, f"is {values}, and the record gives {wanted}")
                        break
                else:
                    self.number(where, value, item)


def table_expected(template, table):
    lists = {"index_1": table.index_1}
    if table.index_2 is not None:
        lists["index_2"] = table.index_2
    return Expected(argument=template, lists=lists, values=table.values)


def capacitances(data, pin):
    if pin not in data.capacitance:
        raise RoundTripError(f"{data.pad}: the record gives no capacitance of pin {pin}")
    rise, fall = data.capacitance[pin]
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}


def timing_expected(data, header, arc, words=None):
    template = grids.templates(header, data.pad, arc.arc)[0]
    timing = Expected(words={"related_pin": arc.related_pin, "timing_sense": TIMING_SENSE[arc.arc], "timing_type": TIMING_TYPE[arc.arc], **(words or {})})
    for kind, table in arc.tables.items():
        name = grids.slew_template(table.index_1) if table.index_2 is None else template
        timing.groups[(kind,)] = table_expected(name, table)
    return {("timing", arc.related_pin, TIMING_TYPE[arc.arc]): timing}


def power_expected(data, header, arc):
    template = grids.templates(header, data.pad, arc.arc)[1]
    groups = {}
    for supply in ("iovdd", "vdd"):
        power = Expected(words={"related_pin": arc.related_pin, "related_pg_pin": supply})
        for edge in ("rise", "fall"):
            power.groups[(f"{edge}_power",)] = table_expected(template, arc.energy[(edge, supply)])
        groups[("internal_power", arc.related_pin, supply)] = power
    return groups


def last(arc, index):
    return max(getattr(arc.tables["cell_rise"], index))


def expected_cell(data, header, kit):
    """A pad's cell as its record implies it: the pad's logic from its arc classes, and every
    number from its PadData."""
    pad = PADS[data.pad]
    arcs = {arc.arc: arc for arc in data.arcs}
    states = list(dict.fromkeys(when for when, _ in data.leakage))
    cell = Expected(
        argument=data.pad,
        numbers={"area": kit.area(data.pad), "cell_leakage_power": sum(data.leakage.values()) / len(states)},
        words={"pad_cell": "true", "dont_touch": "true", "dont_use": "true"},
    )
    for name, kind in PG_PINS.items():
        cell.groups[("pg_pin", name)] = Expected(words={"pg_type": kind, "voltage_name": name})
    for (when, supply), value in data.leakage.items():
        cell.groups[("leakage_power", when, supply)] = Expected(words={"when": when, "related_pg_pin": supply}, numbers={"value": value})

    core = {"related_power_pin": "vdd", "related_ground_pin": "vss"}
    io = {"related_power_pin": "iovdd", "related_ground_pin": "iovss"}

    # core inputs
    for name, arc in (("c2p", "output"), ("c2p_en", "enable")):
        if arc in arcs:
            numbers = {**capacitances(data, name), "max_transition": last(arcs[arc], "index_1")}
            cell.groups[("pin", name)] = Expected(words={"direction": "input", **core}, numbers=numbers)

    # the pad
    pin = Expected(words={"is_pad": "true", **io})
    if "output" in arcs:
        pin.words["direction"] = "inout" if "input" in arcs else "output"
        pin.words["function"] = "c2p"
        pin.numbers["max_capacitance"] = last(arcs["output"], "index_2")
        if pad.three_state:
            pin.words["three_state"] = "c2p_en'"
            pin.numbers.update(capacitances(data, "pad"))
        for name in ("output", "enable", "disable"):
            if name in arcs:
                pin.groups.update(timing_expected(data, header, arcs[name]))
        for name in ("output", "enable"):
            if name in arcs:
                pin.groups.update(power_expected(data, header, arcs[name]))
    else:
        pin.words["direction"] = "input"
        pin.numbers.update(capacitances(data, "pad"))
    if "input" in arcs:
        pin.numbers["max_transition"] = last(arcs["input"], "index_1")
    cell.groups[("pin", "pad")] = pin

    # the core output of the receiver
    if "input" in arcs:
        receiver = Expected(words={"direction": "output", "function": "pad", **core}, numbers={"max_capacitance": last(arcs["input"], "index_2")})
        words = {"when": "!c2p_en", "sdf_cond": "c2p_en == 1'b0"} if "output" in arcs else {}
        receiver.groups.update(timing_expected(data, header, arcs["input"], words))
        receiver.groups.update(power_expected(data, header, arcs["input"]))
        cell.groups[("pin", "p2c")] = receiver
    return cell


def templates(corner_set, header):
    """The library's templates, as the merge names them for the set's pads."""
    result = {}
    for pad in corner_set.pads:
        for arc in PADS[pad].arcs:
            slews, loads = grids.grid(header, pad, arc)
            delay, power = grids.templates(header, pad, arc)
            result.setdefault(("lu_table_template", delay), (slews, loads))
            if arc == "disable":
                result.setdefault(("lu_table_template", grids.slew_template(slews)), (slews, None))
            else:
                result.setdefault(("power_lut_template", power), (slews, loads))
    groups = {}
    for key, (slews, loads) in result.items():
        words = {"variable_1": "input_transition_time" if key[0] == "power_lut_template" else "input_net_transition"}
        lists = {"index_1": slews}
        if loads is not None:
            words["variable_2"] = "total_output_net_capacitance"
            lists["index_2"] = loads
        groups[key] = Expected(words=words, lists=lists)
    return groups


def expected_library(corner_set, supply, temp, header, kit, pads):
    """The corner's library as the record implies it; pads maps each pad to its PadData."""
    corner = supply.operating(temp)
    library = Expected(
        argument=f"ilpadcorner_{corner}",
        numbers={**{key: header.thresholds[key] for key in HEADER_KEYS}, "nom_process": 1, "nom_temperature": temp, "nom_voltage": supply.vdd},
        words={**{key: header.units[key] for key in UNIT_KEYS}, "delay_model": "table_lookup", "default_operating_conditions": corner},
        complex={
            "capacitive_load_unit": [(header.capacitive_load_unit[0], header.capacitive_load_unit[1])],
            "voltage_map": [("vdd", supply.vdd), ("vss", 0.0), ("iovdd", supply.iovdd), ("iovss", 0.0)],
        },
    )
    library.groups[("operating_conditions", corner)] = Expected(numbers={"process": 1, "temperature": temp, "voltage": supply.vdd})
    library.groups.update(templates(corner_set, header))
    for pad, data in pads.items():
        library.groups[("cell", pad)] = expected_cell(data, header, kit)
    return library


def netlist(cells):
    """One instance of each cell, each pin on a port of its own; cells maps an instance name
    to its cell's Expected."""
    ports, declarations, lines = [], [], []
    for instance, cell in cells.items():
        connections = []
        for key, pin in cell.groups.items():
            if key[0] != "pin":
                continue
            port = f"{instance}_{key[1]}"
            ports.append(port)
            declarations.append(f"  {pin.words['direction']} {port};")
            connections.append(f".{key[1]}({port})")
        lines.append(f"  {cell.argument} {instance} ({', '.join(connections)});")
    return "\n".join([f"module round_trip ({', '.join(ports)});"] + declarations + lines + ["endmodule"]) + "\n"


def timings(cells):
    """(instance, pin, timing key, timing) of every timing group of the cells."""
    for instance, cell in cells.items():
        for pin_key, pin in cell.groups.items():
            if pin_key[0] != "pin":
                continue
            for key, timing in pin.groups.items():
                if key[0] == "timing":
                    yield instance, pin_key[1], key, timing


def lookups(cells):
    """A line per lookup: instance, related pin, pin, their ports, slew and load, at every
    index point of each arc's delay table. A table over slew alone is read at the first load
    of its arc's transition table."""
    result = {}
    for instance, pin, key, timing in timings(cells):
        delay = timing.groups[("cell_rise",)].lists
        transition = timing.groups[("rise_transition",)].lists
        loads = delay.get("index_2") or transition["index_2"][:1]
        points = result.setdefault((instance, key[1], pin), [])
        for slew in delay["index_1"]:
            for load in loads:
                if (slew, load) not in points:
                    points.append((slew, load))
    lines = []
    for (instance, related, pin), points in result.items():
        for slew, load in points:
            lines.append(f"{instance} {related} {pin} {instance}_{related} {instance}_{pin} {number(slew)} {number(load)}")
    return lines


def run_sta(library, netlist_path, lookups_path, log):
    if shutil.which("sta") is None:
        raise RoundTripError("sta (OpenSTA) is not on PATH")
    environment = {**os.environ, "LIBERTY": str(Path(library).resolve()), "NETLIST": str(Path(netlist_path).resolve()), "LOOKUPS": str(Path(lookups_path).resolve())}
    result = subprocess.run(["sta", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    return result.returncode, output


def reports(log_text):
    """OpenSTA's report of each lookup, its warning and error lines, and whether it ended."""
    found, problems, current, ended = {}, [], None, False
    for line in log_text.splitlines():
        if re.match(r"^\s*(Warning|Error)\b", line):
            problems.append(line.strip())
        if line.startswith("ilpc-lookup "):
            current = line.removeprefix("ilpc-lookup ")
            found[current] = []
        elif line == "ilpc-end":
            current, ended = None, True
        elif current is not None:
            found[current].append(line)
    return found, problems, ended


# OpenSTA's names of arc types and output transitions; a disable arc's 0Z is Liberty's
# cell_rise and 1Z its cell_fall
ARC_TYPES = {"combinational": "combinational", "tristate enable": "three_state_enable", "tristate disable": "three_state_disable"}
EDGES = {"^": "rise", "v": "fall", "Z1": "rise", "Z0": "fall", "0Z": "rise", "1Z": "fall"}
ARC_LINE = re.compile(r"^(\S+) (\^|v) -> (\S+) (\^|v|Z1|Z0|0Z|1Z)$")


NUMBERS = re.compile(r"^\s+[0-9.eE+-]+(\s+[0-9.eE+-]+)*\s*$")


def printed_tables(lines):
    """The table entries that OpenSTA prints around each lookup of one report, as
    (arc type, edge, kind, [(slew, load or None, value)]); kind is cell or transition.
    A table over slew and load prints its loads on a line of their own and a row per slew;
    a table over slew alone prints its slews and then one row of values."""
    result, arc_type, edge, mode = [], None, None, None
    for line in lines:
        if line.startswith("Arc type: "):
            arc_type = ARC_TYPES.get(line.removeprefix("Arc type: ").strip())
            if arc_type is None:
                raise RoundTripError(f"OpenSTA names an arc type {line!r} that no arc class has")
        elif ARC_LINE.match(line):
            edge = EDGES[ARC_LINE.match(line).group(4)]
        elif line.startswith("------- input_net_transition"):
            mode, loads, entries = "load", None, []
        elif line.startswith("Table is indexed by"):
            mode, slews, entries = "slew", None, []
        elif mode == "load" and line.startswith("|") and "=" not in line:
            loads = [float(word) for word in line.strip("| ").split()]
        elif mode == "load" and " | " in line:
            slew, values = line.split(" | ")
            if loads is None:
                raise RoundTripError(f"OpenSTA printed a table row before its loads: {line!r}")
            entries += [(float(slew), load, float(value)) for load, value in zip(loads, values.split(), strict=True)]
        elif mode == "slew" and slews is None and NUMBERS.match(line) and "=" not in line:
            slews = [float(word) for word in line.split()]
        elif mode == "slew" and line.startswith("| "):
            if slews is None:
                raise RoundTripError(f"OpenSTA printed a table row before its slews: {line!r}")
            entries += [(slew, None, float(value)) for slew, value in zip(slews, line[2:].split(), strict=True)]
        elif mode is not None and (line.startswith("Delay = ") or line.startswith("Slew = ")):
            if arc_type is None or edge is None:
                raise RoundTripError(f"OpenSTA printed a table before naming its arc: {line!r}")
            if not entries:
                raise RoundTripError(f"OpenSTA printed no table entry before {line!r}")
            result.append((arc_type, edge, "cell" if line.startswith("Delay") else "transition", entries))
            mode = None
    return result


def judge(original, written_back, lines, names):
    """Failures of the two reads, the lookups that agree, and the delays they read; names maps
    an instance to its cell."""
    failures, delays = [], 0
    logs = {}
    for label, (code, log_text) in (("the library", original), ("liberty-parser's text", written_back)):
        found, problems, ended = reports(log_text)
        failures += [f"OpenSTA reading {label}: {problem}" for problem in problems]
        if not ended:
            failures.append(f"OpenSTA stopped before the end of its script reading {label}")
        if code != 0:
            failures.append(f"OpenSTA exited with {code} reading {label}")
        logs[label] = found
    agreed = 0
    for line in lines:
        instance, related, pin, _, _, slew, load = line.split()
        lookup = f"{instance} {related} {pin} {slew} {load}"
        where = f"{names[instance]} {related} to {pin} at slew {slew} and load {load}"
        first, second = logs["the library"].get(lookup), logs["liberty-parser's text"].get(lookup)
        if first is None or second is None:
            failures.append(f"OpenSTA gave no lookup of {where}")
            continue
        read = [row for row in first if row.startswith("Delay = ")]
        if not read or len(read) != len([row for row in first if row.startswith("Slew = ")]):
            failures.append(f"OpenSTA read no delay and slew of {where}")
            continue
        if first != second:
            differ = next((a, b) for a, b in zip(first + [""] * len(second), second + [""] * len(first)) if a != b)
            failures.append(f"OpenSTA's lookup of {where} reads {differ[0].strip()!r} from the library and {differ[1].strip()!r} from liberty-parser's text")
            continue
        agreed += 1
        delays += len(read)
    return failures, agreed, delays


# OpenSTA keeps a table in single precision and in seconds and farads, so a number it
# prints back can differ from the written one by a few units of the float's last place;
# a change in the sixth written digit is 1e-6 of the number at least
OPENSTA_SHARE = 3e-7


def same(printed, written):
    return abs(printed - written) <= OPENSTA_SHARE * abs(written)


def position(index, value):
    found = [i for i, point in enumerate(index) if same(value, point)]
    if len(found) != 1:
        raise ValueError(value)
    return found[0]


def printed_against_record(log_text, lines, cells):
    """Every table entry that OpenSTA prints in its lookups of liberty-parser's text against
    the record's, and every entry of every delay and transition table printed at least once.
    Returns the failures and the number of entries compared."""
    failures, compared, seen = [], 0, {}
    found, _, _ = reports(log_text)
    for line in lines:
        instance, related, pin, _, _, slew, load = line.split()
        lookup = f"{instance} {related} {pin} {slew} {load}"
        where = f"{cells[instance].argument} {related} to {pin}"
        try:
            tables = printed_tables(found.get(lookup, []))
        except RoundTripError as error:
            failures.append(f"{where}: {error}")
            continue
        for arc_type, edge, kind, entries in tables:
            timing = cells[instance].groups[("pin", pin)].groups.get(("timing", related, arc_type))
            name = f"cell_{edge}" if kind == "cell" else f"{edge}_transition"
            if timing is None or (name,) not in timing.groups:
                failures.append(f"{where}: OpenSTA prints a {arc_type} {name} table that the record does not imply")
                continue
            table = timing.groups[(name,)]
            index_1 = [float(number(value)) for value in table.lists["index_1"]]
            index_2 = [float(number(value)) for value in table.lists.get("index_2", [])]
            for slew_value, load_value, value in entries:
                at = f"{where} {arc_type} {name} at {slew_value:g} ns" + ("" if load_value is None else f", {load_value:g} pF")
                try:
                    i = position(index_1, slew_value)
                    j = None if load_value is None else position(index_2, load_value)
                except ValueError:
                    failures.append(f"{at}: OpenSTA reads an index point that the record's table lacks")
                    continue
                wanted = table.values[i] if j is None else table.values[i, j]
                compared += 1
                seen.setdefault((instance, pin, related, arc_type, name), set()).add((i, j))
                if not same(value, float(number(wanted))):
                    failures.append(f"{at}: OpenSTA reads {value:.9g}, and the record gives {number(wanted)}")
    for instance, pin, key, timing in timings(cells):
        for (name,), table in timing.groups.items():
            size = table.values.size
            got = len(seen.get((instance, pin, key[1], key[2], name), ()))
            if got != size:
                failures.append(f"{cells[instance].argument} {key[1]} to {pin} {key[2]} {name}: OpenSTA printed {got} of its {size} entries")
    return failures, compared


def written_text(library):
    """liberty-parser's own text of a parsed library."""
    return str(library) + "\n"


def check_library(path, expected, folder):
    """One written library against the record, and its lookups against liberty-parser's text."""
    outcome = Outcome(Path(path))
    try:
        library = read_library(path, RoundTripError)
    except RoundTripError as error:
        outcome.failures.append(str(error))
        return outcome
    Comparison(outcome).group(library, expected, "")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written_back = folder / Path(path).name
    written_back.write_text(written_text(library))
    held = {key[1] for key in expected.groups if key[0] == "cell"} & {text(cell.args[0]) for cell in library.get_groups("cell") if cell.args}
    cells = {f"u{position}": expected.groups[("cell", pad)] for position, pad in enumerate(sorted(held))}
    if not cells:
        outcome.failures.append("holds no cell to time")
        return outcome
    (folder / "round_trip.v").write_text(netlist(cells))
    lines = lookups(cells)
    (folder / "lookups.txt").write_text("".join(f"{line}\n" for line in lines))
    original = run_sta(path, folder / "round_trip.v", folder / "lookups.txt", folder / "library.log")
    again = run_sta(written_back, folder / "round_trip.v", folder / "lookups.txt", folder / "written_back.log")
    failures, outcome.lookups, outcome.delays = judge(original, again, lines, {name: cell.argument for name, cell in cells.items()})
    outcome.failures += failures
    failures, outcome.entries = printed_against_record(again[1], lines, cells)
    outcome.failures += failures
    return outcome


def pad_records(corner_set, supply, temp, header, record):
    pads = {}
    for pad in corner_set.pads:
        try:
            if temp in supply.held_out:
                pads[pad] = characterise.interpolated_pad_data(record, pad, temp, header)
            else:
                pads[pad] = characterise.pad_data(record, pad, temp, header)
        except (characterise.CharacterisationError, TableError) as error:
            raise RoundTripError(f"{pad}: {error}") from None
        except KeyError as error:
            raise RoundTripError(f"{pad}: the record has no entry {error}") from None
    return pads


def check_corner(corner_set, supply, temp, build, kit, header, record, rows, folder):
    """Both written libraries of one corner: the library proper, without the pads that the
    pending rows leave out, and the library of every pad (all/)."""
    corner = supply.operating(temp)
    expected = expected_library(corner_set, supply, temp, header, kit, pad_records(corner_set, supply, temp, header, record))
    absent = leftout.left_out(rows, config_name(corner_set), corner, corner_set.pads)
    proper = replace(expected, groups=dict(expected.groups), forbidden={})
    for pad, key in absent.items():
        del proper.groups[("cell", pad)]
        proper.forbidden[("cell", pad)] = f"pending row {key} leaves out"
    path = library_path(build, corner)
    return [
        check_library(path, proper, Path(folder) / corner),
        check_library(all_pads_path(path), expected, Path(folder) / corner / "all"),
    ]


def report(corner, outcome):
    lines = [f"FAIL {corner}: {outcome.path}: {failure}" for failure in outcome.failures[:SHOWN]]
    if len(outcome.failures) > SHOWN:
        lines.append(f"FAIL {corner}: {outcome.path}: {len(outcome.failures) - SHOWN} more failures")
    if not outcome.failures:
        lines.append(
            f"PASS {corner}: {outcome.path}: {outcome.values} values agree with the record, and {outcome.lookups} "
            f"OpenSTA lookups agree with liberty-parser's text of it ({outcome.delays} delays and as many slews), "
            f"and the {outcome.entries} table entries that OpenSTA prints from that text agree with the record"
        )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilpadcorner.checks.round_trip")
    parser.add_argument("corners")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--folder", help="where the written-back text and OpenSTA's logs go (BUILD/check-round-trip)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or Path(arguments.build) / "check-round-trip")
    try:
        corner_set = corners.load(arguments.corners)
        rows = leftout.read(arguments.pending)
        kit = Kit()
    except (corners.CornerError, leftout.PendingError, KitError) as error:
        print(f"FAIL {error}")
        return 1

    failed = False
    for supply in corner_set.supplies:
        try:
            header = supply_header(kit, corner_set, supply)
            record = characterise.load_session(Path(arguments.build) / "sessions" / f"{supply.name}.json")
        except (KitError, characterise.CharacterisationError) as error:
            print(f"FAIL {supply.name}: {error}")
            failed = True
            continue
        for temp in supply.temperatures + supply.held_out:
            corner = supply.operating(temp)
            try:
                outcomes = check_corner(corner_set, supply, temp, arguments.build, kit, header, record, rows, folder)
            except (RoundTripError, leftout.PendingError, KitError, grids.GridError) as error:
                print(f"FAIL {corner}: {error}")
                failed = True
                continue
            for outcome in outcomes:
                print("\n".join(report(corner, outcome)))
                failed = failed or bool(outcome.failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
