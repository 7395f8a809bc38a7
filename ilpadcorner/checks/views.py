"""The Verilog views' specify blocks, and a pad ring's SDF, against the Liberty of the triad set."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from liberty.types import parse_boolean_function

from .. import corners, ring
from ..kit import read_library
from ..pads import ARC_PINS, PADS
from ..tables import TableError, from_group


class CheckError(Exception):
    pass


# Our own map from Liberty table to specify position, written from the format and not
# taken from the writers. This module imports nothing from ilpadcorner.views, because a
# slot error in the one slot function that the writers share would pass here as well.
SLOTS = {
    ("combinational", "cell_rise"): ("0-1",),
    ("combinational", "cell_fall"): ("1-0",),
    ("three_state_enable", "cell_rise"): ("z-1", "0-1"),
    ("three_state_enable", "cell_fall"): ("z-0", "1-0"),
    ("three_state_disable", "cell_rise"): ("0-z",),
    ("three_state_disable", "cell_fall"): ("1-z",),
}
POSITIONS = {
    2: ("0-1", "1-0"),
    6: ("0-1", "1-0", "0-z", "z-1", "1-z", "z-0"),
}
TABLES = ("cell_rise", "cell_fall")
ARC_CLASS = {(related, pin, timing_type): arc for arc, (pin, related, timing_type) in ARC_PINS.items()}

# decimals as written, of delays in ns and capacitances in pF
DELAY_DECIMALS = 3
CAPACITANCE_DECIMALS = 6
SLOPE_DECIMALS = 4

# Verilog lines of the views
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TRIAD = re.compile(rf"({NUMBER}):({NUMBER}):({NUMBER})")
MODULE = re.compile(r"module\s+(\w+)\s*\(([^()]*)\)\s*;")
DECLARATION = re.compile(r"(?:input|output|inout)\s+\w+\s*;")
ASSIGN = re.compile(r"assign\s+\w+\s*=[^;]+;|(?:buf|bufif0|bufif1|not|notif0|notif1)\s*\(\s*\w+(?:\s*,\s*\w+)+\s*\);")
TIMESCALE = re.compile(r"`timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*/\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)")
SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SPECPARAM = re.compile(r"specparam\s+([\w$]+)\s*=\s*([^;]*);")
PATH = re.compile(r"(?:if\s*\(([^()]*)\)\s*)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([^()]*)\)\s*;")
LITERAL = re.compile(r"(\w+)\s*==\s*1'b([01])")
KEYWORDS = {"`celldefine", "`endcelldefine", "specify", "endspecify", "endmodule"}
FAMILIES = re.compile(r"(InCap|OutCap)\$(\w+)|(R_Ramp|F_Ramp)\$(\w+)\$(\w+)")


@dataclass
class Triad:
    text: str
    values: tuple

    @property
    def ordered(self):
        return self.values[0] <= self.values[1] <= self.values[2]


@dataclass
class SpecifyPath:
    source: str
    sink: str
    condition: object
    condition_text: str
    delays: list
    line: int

    @property
    def name(self):
        return f"({self.source} => {self.sink})"


@dataclass
class Module:
    path: Path
    name: str = None
    paths: dict = field(default_factory=dict)
    specparams: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class Arc:
    condition: object
    tables: dict
    when: object = sympy.true


@dataclass
class Position:
    triad: tuple
    source: str
    # the ring ties the path's start pin to a constant, so the value must be empty
    held: bool = False


def parse_triad(text):
    match = TRIAD.fullmatch(text.strip())
    if not match:
        return None
    return Triad(text.strip(), tuple(float(value) for value in match.groups()))


def verilog_condition(text):
    """A specify condition as a sympy expression, None where it is not a conjunction of
    pin == 1'b0 or 1'b1 terms."""
    if text is None:
        return sympy.true
    terms = []
    for term in text.split("&&"):
        match = LITERAL.fullmatch(term.strip())
        if not match:
            return None
        symbol = sympy.Symbol(match[1])
        terms.append(symbol if match[2] == "1" else sympy.Not(symbol))
    return sympy.And(*terms)


def same_condition(first, second):
    return not sympy.satisfiable(sympy.Xor(first, second))


def condition_text(expression):
    if expression == sympy.true:
        return "none"
    terms = expression.args if isinstance(expression, sympy.And) else (expression,)
    words = []
    for term in sorted(terms, key=str):
        if isinstance(term, sympy.Symbol):
            words.append(f"{term} == 1'b1")
        elif isinstance(term, sympy.Not) and isinstance(term.args[0], sympy.Symbol):
            words.append(f"{term.args[0]} == 1'b0")
        else:
            return str(expression)
    return " && ".join(words)


def read_module(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"Verilog file {path} is missing")
    module = Module(path)
    timescale = None
    ended = False

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("//", 1)[0].strip()
        where = f"{path} line {number}"
        if not text or text in KEYWORDS or DECLARATION.fullmatch(text) or ASSIGN.fullmatch(text):
            ended = ended or text == "endmodule"
            continue

        if text.startswith("`timescale"):
            match = TIMESCALE.fullmatch(text)
            if not match:
                module.misses.append(f"{where} cannot be parsed as a timescale: {raw.strip()}")
            timescale = match.groups() if match else ()
            continue

        if text.startswith("module"):
            match = MODULE.fullmatch(text)
            if not match:
                module.misses.append(f"{where} cannot be parsed as a module line: {raw.strip()}")
            elif module.name is not None:
                module.misses.append(f"{where} starts a second module {match[1]}")
            else:
                module.name = match[1]
            continue

        if text.startswith("specparam"):
            match = SPECPARAM.fullmatch(text)
            value = match and parse_triad(match[2])
            if not match:
                module.misses.append(f"{where} cannot be parsed as a specparam line: {raw.strip()}")
            elif value is None:
                module.misses.append(f"{where} holds no min:typ:max triad for specparam {match[1]}: {raw.strip()}")
            elif match[1] in module.specparams:
                module.misses.append(f"{where} repeats specparam {match[1]}")
            else:
                module.specparams[match[1]] = (value, number)
            continue

        if "=>" in text or text.startswith(("if", "(")):
            match = PATH.fullmatch(text)
            if not match:
                module.misses.append(f"{where} cannot be parsed as a path line: {raw.strip()}")
                continue
            condition = verilog_condition(match[1])
            delays = [parse_triad(word) for word in match[4].split(",")]
            if condition is None:
                module.misses.append(f"{where} holds a condition that cannot be parsed: {match[1]}")
            elif None in delays:
                module.misses.append(f"{where} holds a delay that is no min:typ:max triad: {raw.strip()}")
            elif (match[2], match[3]) in module.paths:
                module.misses.append(f"{where} repeats path ({match[2]} => {match[3]})")
            else:
                module.paths[(match[2], match[3])] = SpecifyPath(match[2], match[3], condition, match[1], delays, number)
            continue

        module.misses.append(f"{where} cannot be parsed: {raw.strip()}")

    if module.name is None:
        module.misses.append(f"{path} holds no module")
    if not ended:
        module.misses.append(f"{path} has no endmodule")
    if timescale is None:
        module.misses.append(f"{path} has no `timescale, so its delays are not in ns")
    elif timescale:
        unit, precision = timescale[0] + timescale[1], timescale[2] + timescale[3]
        if float(timescale[0]) * SECONDS[timescale[1]] != 1e-9:
            module.misses.append(f"{path} has a time unit of {unit} where the delays are in ns")
        # A simulator rounds every delay to the precision, and the kit's own 10ps would
        # take the last written decimal away.
        if float(timescale[2]) * SECONDS[timescale[3]] > 1.000001e-12:
            module.misses.append(f"{path} has a time precision of {precision}, coarser than the 0.001 ns of its delays")
    return module


def liberty_function(path, pad, text):
    try:
        return parse_boolean_function(str(text).strip('"'))
    except Exception:
        raise CheckError(f"{path}: {pad} holds a function that cannot be parsed: {text}") from None


def read_libraries(triad_corners, build):
    """The parsed Liberty of each triad corner, with its path."""
    libraries = {}
    for corner in triad_corners:
        path = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
        library = read_library(path, CheckError)
        time_unit = str(library.get("time_unit", "")).strip('"').lower()
        load_unit = library.get("capacitive_load_unit")
        if time_unit != "1ns":
            raise CheckError(f"{path} has a time_unit of {time_unit or 'none'} where the views are in ns")
        if [str(word).lower() for word in load_unit or []] not in (["1", "pf"], ["1.0", "pf"]):
            raise CheckError(f"{path} has a capacitive_load_unit of {load_unit} where the views are in pF")
        libraries[corner] = (path, library)
    return libraries


def read_cell(path, library, pad):
    """Timing arcs by (related pin, pin, timing_type) and input pin capacitances of one pad."""
    cells = [cell for cell in library.get_groups("cell") if str(cell.args[0]) == pad]
    if not cells:
        raise CheckError(f"{path} has no cell {pad}")
    arcs, capacitance = {}, {}

    for pin in cells[0].get_groups("pin"):
        name = str(pin.args[0])
        if str(pin.get("direction", "")) in ("input", "inout"):
            if pin.get("capacitance") is None:
                raise CheckError(f"{path}: input pin {name} of {pad} has no capacitance")
            try:
                capacitance[name] = float(pin["capacitance"])
            except (TypeError, ValueError):
                raise CheckError(f"{path}: the capacitance of pin {name} of {pad} is not a number") from None
        three_state = pin.get("three_state")

        for timing in pin.get_groups("timing"):
            timing_type = str(timing.get("timing_type", "combinational"))
            related = str(timing.get("related_pin", "")).strip('"').split()
            if not related:
                raise CheckError(f"{path}: a {timing_type} arc to pin {name} of {pad} has no related_pin")

            # A path into a three-state pin holds only while the pin is driven, so its
            # combinational arc takes the negated three_state as a condition.
            when = sympy.true
            if timing.get("when") is not None:
                when = liberty_function(path, pad, timing["when"])
            condition = when
            if timing_type == "combinational" and three_state is not None:
                condition = sympy.And(when, sympy.Not(liberty_function(path, pad, three_state)))

            tables = {}
            for kind in TABLES:
                groups = timing.get_groups(kind)
                if len(groups) != 1:
                    raise CheckError(f"{path}: the {timing_type} arc to pin {name} of {pad} has {len(groups)} {kind} tables")
                try:
                    tables[kind] = from_group(groups[0])
                except (TableError, KeyError, ValueError, TypeError) as error:
                    raise CheckError(f"{path}: {kind} of the {timing_type} arc to pin {name} of {pad} is not a table: {error}") from None
            for source in related:
                if (source, name, timing_type) in arcs:
                    raise CheckError(f"{path}: {pad} has two {timing_type} arcs from {source} to {name}")
                arcs[(source, name, timing_type)] = Arc(condition, tables, when)
    return arcs, capacitance


def bracket(index, value, what):
    """The interval of a grid that holds value, and value's share of it. The bilinear rule
    is written here again, apart from ilpadcorner.tables, so that an interpolation error
    that the writer makes cannot pass here too."""
    if len(index) < 2:
        raise CheckError(f"the reference {what} needs a grid of two points or more, and has {len(index)}")
    tolerance = 1e-9 * max(1.0, abs(value))
    if not index[0] - tolerance <= value <= index[-1] + tolerance:
        raise CheckError(f"the reference {what} lies outside the grid {', '.join(f'{point:g}' for point in index)}")
    for i in range(len(index) - 1):
        if value <= index[i + 1] + tolerance:
            return i, min(1.0, max(0.0, (value - index[i]) / (index[i + 1] - index[i])))
    raise CheckError(f"the reference {what} lies in no interval of {index}")


def bilinear(values, i, u, j, v):
    return float(
        (1 - u) * (1 - v) * values[i, j]
        + u * (1 - v) * values[i + 1, j]
        + (1 - u) * v * values[i, j + 1]
        + u * v * values[i + 1, j + 1]
    )


def at_reference(table, slew, load):
    i, u = bracket(table.index_1, slew, f"slew {slew:g} ns")
    values = table.values
    if table.index_2 is None:
        if load is not None:
            raise CheckError(f"the table has no load index, but the reference point gives {load:g} pF")
        return float((1 - u) * values[i] + u * values[i + 1])
    if load is None:
        raise CheckError("the table has a load index, but the reference point gives no load")
    j, v = bracket(table.index_2, load, f"load {load:g} pF")
    return bilinear(values, i, u, j, v)


def interval(index, value):
    """The grid interval that holds value, or the first or last one where value lies outside
    the grid, and value's share of it, below 0 or above 1 outside."""
    if len(index) < 2:
        raise CheckError(f"a grid of {len(index)} point cannot be read between points")
    i = 0
    while i < len(index) - 2 and value > index[i + 1]:
        i += 1
    return i, (value - index[i]) / (index[i + 1] - index[i])


def at_point(table, slew, load):
    """A table read where OpenSTA put an arc: bilinear inside the grid, linear from the last
    interval outside it, as OpenSTA reads it. A table over slew alone takes no load."""
    i, u = interval(table.index_1, slew)
    values = table.values
    if table.index_2 is None:
        return float((1 - u) * values[i] + u * values[i + 1])
    if load is None:
        raise CheckError("the table has a load index, but the point gives no load")
    j, v = interval(table.index_2, load)
    return bilinear(values, i, u, j, v)


def rounded(value, decimals):
    return float(f"{value:.{decimals}f}")


def matches(written, liberty, decimals):
    """Each written value equals the Liberty value rounded to the written precision, within
    a millionth of its step."""
    return all(abs(w - rounded(l, decimals)) <= 10.0 ** -(decimals + 6) for w, l in zip(written.values, liberty))


def triad_text(values, decimals):
    return ":".join(f"{value:.{decimals}f}" for value in values)


def liberty_triad(values, typical):
    return (min(values.values()), values[typical], max(values.values()))


def point_text(slew, load):
    return f"{slew:g} ns" if load is None else f"{slew:g} ns, {load:g} pF"


def arc_order(key):
    arc = ARC_CLASS.get(key)
    return (list(ARC_PINS).index(arc) if arc else len(ARC_PINS), key)


def expected_paths(pad, views, cells):
    """Liberty triads by path and position, the condition of each path, and the misses."""
    misses = []
    paths, conditions = {}, {}
    keys = set().union(*(arcs for arcs, _ in cells.values()))

    for arc in PADS[pad].arcs:
        pin, related, timing_type = ARC_PINS[arc]
        if (related, pin, timing_type) not in keys:
            misses.append(f"{pad}: the Liberty has no {arc} arc ({timing_type} from {related} to {pin})")

    for key in sorted(keys, key=arc_order):
        source, sink, timing_type = key
        absent = [corner for corner in views.triad if key not in cells[corner][0]]
        if absent:
            misses.append(f"{pad}: the Liberty of {', '.join(absent)} has no {timing_type} arc from {source} to {sink}")
            continue
        arc = ARC_CLASS.get(key)
        if arc is None:
            misses.append(f"{pad}: the {timing_type} arc from {source} to {sink} is of no arc class, so it has no reference point")
            continue
        arcs = [cells[corner][0][key] for corner in views.triad]
        if any(not same_condition(arcs[0].condition, other.condition) for other in arcs[1:]):
            misses.append(f"{pad}: the condition of the {arc} arc differs between the corners of the triad set")
            continue
        conditions.setdefault((source, sink), []).append((arc, arcs[0].condition))

        slew, load = views.reference[arc]
        off_grid = {}
        for kind in TABLES:
            values = {}
            for corner, timing in zip(views.triad, arcs):
                try:
                    values[corner] = at_reference(timing.tables[kind], slew, load)
                except CheckError as error:
                    off_grid.setdefault(str(error), []).append((kind, corner))

            # A table that cannot be read at the reference point leaves its positions without
            # a triad, so that the off-grid miss stands alone rather than as a value miss.
            triad = liberty_triad(values, views.typical) if len(values) == len(views.triad) else None
            source_text = f"{timing_type} {kind} at {point_text(slew, load)}"
            for position in SLOTS[(timing_type, kind)]:
                slots = paths.setdefault((source, sink), {})
                if position in slots:
                    misses.append(f"{pad}: position {position} of ({source} => {sink}) is given by both {slots[position].source} and {source_text}")
                    continue
                slots[position] = Position(triad, source_text)

        for error, tables in off_grid.items():
            kinds = " and ".join(dict.fromkeys(kind for kind, _ in tables))
            where = ", ".join(dict.fromkeys(corner for _, corner in tables))
            misses.append(f"{pad} {arc} arc: {error} ({kinds} at {where})")

    merged = {}
    for key, found in conditions.items():
        if any(not same_condition(found[0][1], other) for _, other in found[1:]):
            misses.append(f"{pad}: the Liberty arcs of ({key[0]} => {key[1]}) hold different conditions")
        merged[key] = ([arc for arc, _ in found], found[0][1])
    return paths, merged, misses


def compare_positions(label, row_label, slots, expected, written, values, decimals, noun, when):
    """Rows and misses of one written path against its Liberty slots: its condition, its
    number of values, and each value in its position. The Verilog and SDF parts share it."""
    rows, misses = [], []
    if not same_condition(expected, written.condition):
        misses.append(
            f"{label} has the condition {written.condition_text or 'none'} "
            f"where {when} {condition_text(sympy.simplify_logic(expected))}"
        )

    count = 2 if set(slots) <= set(POSITIONS[2]) else 6
    if len(values) != count:
        misses.append(f"{label} holds {len(values)} {noun} where its Liberty arcs give {count}")
    names = POSITIONS.get(len(values), ())
    for position, value in zip(names, values):
        if position not in slots:
            misses.append(f"{label} position {position} holds {value.text if value else '()'}, which no Liberty arc gives")
            continue
        if slots[position].held:
            if value is not None:
                misses.append(f"{label} position {position} holds {value.text} where {slots[position].source}, so it is no edge of a table")
            continue
        if slots[position].triad is None:
            continue
        liberty = triad_text(slots[position].triad, decimals)
        if value is None:
            misses.append(f"{label} position {position} is empty where the Liberty gives {liberty} ({slots[position].source})")
            continue
        rows.append(f"{row_label} {position}: {value.text}, Liberty {liberty}")
        if not matches(value, slots[position].triad, decimals):
            misses.append(f"{label} position {position} holds {value.text} where the Liberty gives {liberty} ({slots[position].source})")
    for position in slots:
        if names and position not in names:
            misses.append(f"{label} has no position {position} for the Liberty's {slots[position].source}")
    return rows, misses


def compare(pad, module, paths, conditions):
    rows, misses = [], []

    for key, slots in paths.items():
        name = f"({key[0]} => {key[1]})"
        arcs, expected = conditions[key]
        written = module.paths.get(key)
        if written is None:
            misses.append(f"{pad} has no Verilog path {name} for its {' and '.join(arcs)} arc{'s' if len(arcs) > 1 else ''}")
            continue

        found_rows, found_misses = compare_positions(
            f"{pad} path {name}", f"{pad} {name}", slots, expected, written, written.delays,
            DELAY_DECIMALS, "delays", "the Liberty gives",
        )
        rows += found_rows
        misses += found_misses

    for key, written in module.paths.items():
        if key not in conditions:
            misses.append(f"{module.path} line {written.line}: path {written.name} of {pad} has no Liberty arc")
    return rows, misses


def compare_capacitance(pad, module, cells, views):
    rows, misses = [], []
    pins = {corner: capacitance for corner, (_, capacitance) in cells.items()}
    typical = pins[views.typical]
    for corner, found in pins.items():
        if set(found) != set(typical):
            misses.append(f"{pad}: the input pins at {corner} are {sorted(found)} and at {views.typical} {sorted(typical)}")
            return rows, misses

    for pin in typical:
        name = f"InCap${pin}"
        if name not in module.specparams:
            misses.append(f"{pad} has no specparam {name} for its input pin {pin}")
            continue
        written = module.specparams[name][0]
        liberty = liberty_triad({corner: pins[corner][pin] for corner in views.triad}, views.typical)
        rows.append(f"{pad} {name}: {written.text}, Liberty {triad_text(liberty, CAPACITANCE_DECIMALS)}")
        if not matches(written, liberty, CAPACITANCE_DECIMALS):
            misses.append(
                f"{pad} specparam {name} holds {written.text} where the Liberty capacitance gives "
                f"{triad_text(liberty, CAPACITANCE_DECIMALS)}"
            )

    for name, (_, line) in module.specparams.items():
        family = FAMILIES.fullmatch(name)
        if family is None:
            misses.append(f"{module.path} line {line}: specparam {name} is none of InCap, OutCap, R_Ramp and F_Ramp")
        elif family[1] == "InCap" and family[2] not in typical:
            misses.append(f"{module.path} line {line}: specparam {name} names {family[2]}, which is no input pin of {pad} in the Liberty")
    return rows, misses


def read_fits(triad_corners, build):
    """The fit record of each triad corner, read as data: the check imports no writer."""
    fits = {}
    for corner in triad_corners:
        path = Path(build) / "fit" / f"{corner}.json"
        if not path.is_file():
            raise CheckError(f"fit record {path} is missing")
        try:
            fits[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CheckError(f"fit record {path} does not parse: {error}") from None
    return fits


def fitted(record, pad, keys):
    value = record.get("pads", {}).get(pad)
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            return None
        value = value[key]
    return float(value) if isinstance(value, (int, float)) else None


def compare_fit(pad, module, fits, views, liberty_arcs):
    """OutCap, R_Ramp and F_Ramp against the fit records, where the writer takes them from;
    liberty_arcs are the typical corner's arcs, each of which needs its specparams."""
    rows, misses = [], []
    arcs = {(related, pin): arc for arc, (pin, related, _) in ARC_PINS.items() if arc != "disable"}
    expected = set()
    for source, pin, timing_type in liberty_arcs:
        if timing_type != "three_state_disable":
            expected |= {f"OutCap${pin}", f"R_Ramp${source}${pin}", f"F_Ramp${source}${pin}"}
    for name in sorted(expected - set(module.specparams)):
        misses.append(f"{pad} has no specparam {name} for its Liberty arcs")
    for name, (written, line) in module.specparams.items():
        family = FAMILIES.fullmatch(name)
        if family is None or family[1] == "InCap":
            continue
        if family[1] == "OutCap":
            keys, decimals = ("out_cap", family[2]), CAPACITANCE_DECIMALS
        else:
            arc = arcs.get((family[4], family[5]))
            if arc is None:
                misses.append(f"{module.path} line {line}: specparam {name} names no fitted path of {pad}")
                continue
            keys, decimals = ("arcs", arc, "ramp", "rise" if family[3] == "R_Ramp" else "fall", "resistance"), SLOPE_DECIMALS
        values = {corner: fitted(fits[corner], pad, keys) for corner in views.triad}
        missing = [corner for corner, value in values.items() if value is None]
        if missing:
            misses.append(f"{pad} specparam {name}: the fit of {', '.join(missing)} has no {' '.join(keys)}")
            continue
        expected = liberty_triad(values, views.typical)
        rows.append(f"{pad} {name}: {written.text}, fit {triad_text(expected, decimals)}")
        if not matches(written, expected, decimals):
            misses.append(f"{pad} specparam {name} holds {written.text} where the fit gives {triad_text(expected, decimals)}")
    return rows, misses


def order(pad, module):
    misses = []
    for name, (value, _) in module.specparams.items():
        if not value.ordered:
            misses.append(f"{pad} specparam {name} triad {value.text} is not ordered")
    for path in module.paths.values():
        names = POSITIONS.get(len(path.delays)) or [f"delay {k + 1}" for k in range(len(path.delays))]
        for position, delay in zip(names, path.delays):
            if not delay.ordered:
                misses.append(f"{pad} path {path.name} position {position} triad {delay.text} is not ordered")
    return misses


def check_pad(pad, views, libraries, verilog, fits):
    """Compared rows and misses of one pad."""
    misses = []
    cells = {}
    for corner in views.triad:
        path, library = libraries[corner]
        try:
            cells[corner] = read_cell(path, library, pad)
        except CheckError as error:
            misses.append(f"{pad}: {error}")
    try:
        module = read_module(verilog)
    except CheckError as error:
        return [], misses + [f"{pad}: {error}"]
    misses += module.misses
    if module.name is not None and module.name != pad:
        misses.append(f"{verilog} holds module {module.name} where {pad} was expected")
    misses += order(pad, module)
    if len(cells) < len(views.triad):
        return [], misses

    paths, conditions, found = expected_paths(pad, views, cells)
    rows, compared = compare(pad, module, paths, conditions)
    capacitance_rows, capacitance_misses = compare_capacitance(pad, module, cells, views)
    fit_rows, fit_misses = compare_fit(pad, module, fits, views, cells[views.typical][0])
    return rows + capacitance_rows + fit_rows, misses + found + compared + capacitance_misses + fit_misses


# SDF of a pad ring
SDF_DECIMALS = 4
OPENSTA_DIGITS = 6
# OpenSTA writes six digits from its own float arithmetic, so its figure may lie 1e-6 ns
# past the rounding bound of our fourth decimal.
OPENSTA_ROUNDING = 1e-6
# points.json carries the writer's lookup in full, so only float noise may part it from ours
POINT_TOLERANCE = 1e-9
STA_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "write_sdf.tcl"
SDF_TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"\n]*")|([^\s()"]+))')
SDF_HEADER = {"SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE"}
SDF_TIMESCALE = re.compile(r"(1|10|100)(?:\.0*)?\s*(s|ms|us|ns|ps|fs)")
STA_PROBLEM = re.compile(r"^(Warning|Error)\b")
STA_END = "check-views-sdf-written"
STA_LOGIC = re.compile(r"^ilpc-logic (\S+) (\S+)$")


@dataclass
class Expression:
    line: int
    items: list

    @property
    def keyword(self):
        return self.items[0] if self.items and isinstance(self.items[0], str) else None


@dataclass
class SdfPath:
    source: str
    sink: str
    condition: object
    condition_text: str
    values: list
    line: int

    @property
    def name(self):
        return f"(IOPATH {self.source} {self.sink})"


@dataclass
class SdfCell:
    cell: str
    line: int
    paths: list = field(default_factory=list)


@dataclass
class Sdf:
    path: Path
    design: str = None
    cells: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    # OpenSTA's SDF only: the pins that its run holds at a logic constant, {pin: "0" or "1"}
    held: dict = field(default_factory=dict)


@dataclass
class Point:
    slew: float
    load: float
    value: float


def sdf_expressions(path, lines):
    """The file as nested expressions, each with the line that opens it."""
    stack = [Expression(0, [])]
    closed = None
    for number, raw in enumerate(lines, 1):
        text = raw.split("//", 1)[0]
        position = 0
        while text[position:].strip():
            match = SDF_TOKEN.match(text, position)
            if not match:
                raise CheckError(f"{path} line {number} cannot be parsed: {raw.strip()}")
            if closed is not None:
                raise CheckError(f"{path} line {number} follows the DELAYFILE, which line {closed} closes")
            position = match.end()
            opening, closing, string, atom = match.groups()
            if opening:
                stack.append(Expression(number, []))
            elif closing:
                if len(stack) < 2:
                    raise CheckError(f"{path} line {number} closes a parenthesis that no line opened: {raw.strip()}")
                done = stack.pop()
                stack[-1].items.append(done)
                closed = number if len(stack) == 1 else None
            else:
                stack[-1].items.append(string or atom)
    if len(stack) > 1:
        raise CheckError(f"{path} leaves the parenthesis of line {stack[-1].line} open")
    top = stack[0].items
    if len(top) != 1 or not isinstance(top[0], Expression) or top[0].keyword != "DELAYFILE":
        raise CheckError(f"{path} holds no single DELAYFILE")
    return top[0]


def sdf_value(expression, opensta):
    """A triad of ours, or the late value of OpenSTA's early::late; None where the value is
    empty."""
    if not isinstance(expression, Expression) or len(expression.items) > 1:
        raise ValueError
    if not expression.items:
        return None
    word = expression.items[0]
    if not isinstance(word, str):
        raise ValueError
    if not opensta:
        triad = parse_triad(word)
        if triad is None:
            raise ValueError
        return triad
    parts = word.split(":")
    if len(parts) != 3 or not parts[2] or not all(re.fullmatch(NUMBER, part) for part in parts if part):
        raise ValueError
    return float(parts[2])


def port_text(item):
    if isinstance(item, str):
        return item
    if all(isinstance(word, str) for word in item.items):
        return f"({' '.join(item.items)})"
    raise ValueError


def read_delays(sdf, record, block, opensta, quote):
    for entry in block.items[1:]:
        where = f"{sdf.path} line {getattr(entry, 'line', block.line)}"
        if not isinstance(entry, Expression) or entry.keyword not in ("IOPATH", "COND", "INTERCONNECT"):
            sdf.misses.append(f"{where} cannot be parsed as an IOPATH: {quote(entry)}")
            continue

        condition_text = None
        if entry.keyword == "COND":
            words, inner = entry.items[1:-1], entry.items[-1]
            if not words or not all(isinstance(word, str) for word in words) or not isinstance(inner, Expression) or inner.keyword != "IOPATH":
                sdf.misses.append(f"{where} cannot be parsed as a COND of an IOPATH: {quote(entry)}")
                continue
            condition_text, entry = " ".join(words), inner

        if entry.keyword == "INTERCONNECT":
            try:
                values = [sdf_value(value, opensta) for value in entry.items[3:]]
            except ValueError:
                sdf.misses.append(f"{where} holds an INTERCONNECT value that cannot be parsed: {quote(entry)}")
                continue
            late = [value if opensta else value.values[2] for value in values if value is not None]
            if len(entry.items) < 4 or any(value != 0 for value in late):
                sdf.misses.append(f"{where} gives a wire delay, which the ring's SDF does not carry: {quote(entry)}")
            continue

        try:
            source, sink = port_text(entry.items[1]), port_text(entry.items[2])
            values = [sdf_value(value, opensta) for value in entry.items[3:]]
        except (ValueError, IndexError):
            form = "early::late values" if opensta else "min:typ:max triads"
            sdf.misses.append(f"{where} holds an IOPATH without two pins and {form}: {quote(entry)}")
            continue
        condition = verilog_condition(condition_text)
        if condition is None:
            sdf.misses.append(f"{where} holds a COND that cannot be parsed: {condition_text}")
            continue
        if not values:
            sdf.misses.append(f"{where} holds an IOPATH without values: {quote(entry)}")
            continue
        record.paths.append(SdfPath(source, sink, condition, condition_text, values, entry.line))


def read_sdf_cell(sdf, entry, opensta, quote):
    cell, instance, delays = None, None, []
    for item in entry.items[1:]:
        key = item.keyword if isinstance(item, Expression) else None
        if key == "CELLTYPE" and len(item.items) == 2 and isinstance(item.items[1], str):
            cell = item.items[1].strip('"')
        elif key == "INSTANCE" and len(item.items) <= 2 and all(isinstance(word, str) for word in item.items):
            instance = item.items[1] if len(item.items) == 2 else ""
        elif key == "DELAY":
            delays.append(item)
        elif key == "TIMINGCHECK" and opensta:
            continue
        else:
            sdf.misses.append(f"{sdf.path} line {getattr(item, 'line', entry.line)} cannot be parsed as part of a CELL: {quote(item)}")
    if cell is None or instance is None:
        sdf.misses.append(f"{sdf.path} line {entry.line} holds a CELL without CELLTYPE or INSTANCE")
        return
    if instance in sdf.cells:
        sdf.misses.append(f"{sdf.path} line {entry.line} repeats instance {instance or 'of the top'}")
        return
    record = sdf.cells[instance] = SdfCell(cell, entry.line)
    for delay in delays:
        for block in delay.items[1:]:
            if not isinstance(block, Expression) or block.keyword != "ABSOLUTE":
                sdf.misses.append(f"{sdf.path} line {getattr(block, 'line', delay.line)} holds delays other than ABSOLUTE: {quote(block)}")
                continue
            read_delays(sdf, record, block, opensta, quote)


def read_sdf(path, opensta=False):
    """An SDF file: ours with min:typ:max triads, or OpenSTA's with early::late values."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"SDF {path} is missing")
    lines = path.read_text().splitlines()
    root = sdf_expressions(path, lines)
    sdf = Sdf(path)

    def quote(item):
        return lines[item.line - 1].strip() if isinstance(item, Expression) else str(item)

    timescale_given = False
    for item in root.items[1:]:
        key = item.keyword if isinstance(item, Expression) else None
        if key == "CELL":
            read_sdf_cell(sdf, item, opensta, quote)
        elif key == "TIMESCALE":
            timescale_given = True
            timescale = SDF_TIMESCALE.fullmatch(" ".join(word for word in item.items[1:] if isinstance(word, str)))
            if timescale is None or abs(float(timescale[1]) * SECONDS[timescale[2]] - 1e-9) > 1e-18:
                sdf.misses.append(f"{path} line {item.line} gives a TIMESCALE other than 1ns: {quote(item)}")
        elif key == "DESIGN" and len(item.items) == 2 and isinstance(item.items[1], str):
            sdf.design = item.items[1].strip('"')
        elif key in SDF_HEADER and key != "DESIGN":
            continue
        else:
            line = getattr(item, "line", root.line)
            sdf.misses.append(f"{path} line {line} cannot be parsed as an entry of the DELAYFILE: {quote(item)}")
    if not timescale_given:
        sdf.misses.append(f"{path} has no TIMESCALE, so its delays are not known to be in ns")
    return sdf


def read_points(path, views):
    """The writer's point and value of every pad arc edge, by (corner, instance, related pin,
    pin, timing_type, table), with the cell of each instance."""
    if not path.is_file():
        raise CheckError(f"points file {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"points file {path} does not parse: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("corners"), dict):
        raise CheckError(f"points file {path} has no corners")
    misses = []
    if record.get("triad") != list(views.triad) or record.get("typical") != views.typical:
        misses.append(
            f"{path} holds points over {record.get('triad')} with typical {record.get('typical')}, "
            f"where the triad set is {list(views.triad)} with typical {views.typical}"
        )

    points, cells = {}, {}
    for corner, instances in record["corners"].items():
        for name, entry in (instances or {}).items():
            cells.setdefault(name, set()).add(entry.get("cell") if isinstance(entry, dict) else None)
            for arc in entry.get("arcs", []) if isinstance(entry, dict) else [None]:
                try:
                    key = (corner, name, arc["related_pin"], arc["pin"], arc["timing_type"], arc["table"])
                    if "held" in arc:
                        if arc["held"] not in ("0", "1") or set(arc) & {"slew", "load", "value"}:
                            raise ValueError
                        if key in points:
                            misses.append(f"{path} gives two points for {key[4]} {key[5]} of {name} {key[2]} to {key[3]} at {corner}")
                        points[key] = arc["held"]
                        continue
                    load = None if arc["load"] is None else float(arc["load"])
                    point = Point(float(arc["slew"]), load, float(arc["value"]))
                except (KeyError, TypeError, ValueError):
                    raise CheckError(
                        f"points file {path}: an arc of {name} at {corner} lacks a pin, table, slew, load or value, "
                        f"holds one that is not a number, or is held at other than 0 or 1 or with a value: {arc}"
                    ) from None
                if key in points:
                    misses.append(f"{path} gives two points for {key[4]} {key[5]} of {name} {key[2]} to {key[3]} at {corner}")
                points[key] = point
    return points, cells, misses


def run_opensta(ring_, corner_set, corner, build):
    """OpenSTA's own SDF of the ring at one corner, written in BUILD/check-views/sdf/CORNER,
    and the pins that OpenSTA holds at a logic constant there."""
    folder = Path(build) / "check-views" / "sdf" / corner
    sdf = folder / "opensta.sdf"
    sdf.unlink(missing_ok=True)
    ours = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
    try:
        code, log = ring.run_sta(ring_, corner_set, corner, ours, STA_SCRIPT, folder / "sta.log", SDF=sdf.resolve())
    except ring.RingError as error:
        raise CheckError(str(error)) from None
    problems = [line for line in log.splitlines() if STA_PROBLEM.match(line.strip())]
    if code != 0 or problems or STA_END not in log:
        first = problems[0].strip() if problems else f"exit code {code} without {STA_END}"
        raise CheckError(f"OpenSTA's write_sdf on {ring_.top} at {corner}: {first}; see {folder / 'sta.log'}")
    if not sdf.is_file():
        raise CheckError(f"OpenSTA's write_sdf on {ring_.top} at {corner} wrote no {sdf}")
    held = {}
    for line in log.splitlines():
        if match := STA_LOGIC.match(line.strip()):
            if match.group(2) not in ("0", "1"):
                raise CheckError(f"OpenSTA at {corner} holds {match.group(1)} at {match.group(2)!r}, which is not 0 or 1; see {folder / 'sta.log'}")
            held[match.group(1)] = match.group(2)
    return sdf, held


def sdf_expected(instance, views, cells, points, points_path):
    """Liberty triads of one pad instance by path and position, read at the points of each
    corner, the when of each path, and the misses."""
    misses, paths, whens = [], {}, {}
    keys = set().union(*(arcs for arcs, _ in cells.values()))

    for key in sorted(keys, key=arc_order):
        source, sink, timing_type = key
        absent = [corner for corner in views.triad if key not in cells[corner][0]]
        if absent:
            misses.append(f"{instance.name}: the Liberty of {', '.join(absent)} has no {timing_type} arc of {instance.cell} from {source} to {sink}")
            continue
        arcs = [cells[corner][0][key] for corner in views.triad]
        if any(not same_condition(arcs[0].when, other.when) for other in arcs[1:]):
            misses.append(f"{instance.name}: the when of the {timing_type} arc from {source} to {sink} differs between the corners of the triad set")
            continue
        whens.setdefault((source, sink), []).append(arcs[0].when)

        for kind in TABLES:
            levels = [points.get((corner, instance.name, source, sink, timing_type, kind)) for corner in views.triad]
            held = [level for level in levels if isinstance(level, str)]
            if held:
                if len(held) != len(levels) or len(set(held)) != 1:
                    misses.append(f"{points_path.name} ties {instance.name}/{source} for {timing_type} {kind} at some corners only, or at two levels")
                    continue
                for position in SLOTS[(timing_type, kind)]:
                    slots = paths.setdefault((source, sink), {})
                    if position in slots:
                        misses.append(f"{instance.name}: position {position} of ({source} => {sink}) is given twice")
                        continue
                    slots[position] = Position(None, f"{points_path.name} ties {instance.name}/{source} to {held[0]}", held=True)
                continue
            values = {}
            for corner, timing in zip(views.triad, arcs):
                where = f"{timing_type} {kind} of {instance.name} {source} to {sink} at {corner}"
                point = points.get((corner, instance.name, source, sink, timing_type, kind))
                if point is None:
                    misses.append(f"{points_path.name} has no point for {where}")
                    continue
                try:
                    value = at_point(timing.tables[kind], point.slew, point.load)
                except CheckError as error:
                    misses.append(f"{where}: {error}")
                    continue
                if abs(point.value - value) > POINT_TOLERANCE:
                    misses.append(
                        f"{points_path.name} gives {point.value:.9f} ns for {where}, where the Liberty read at "
                        f"{point_text(point.slew, point.load)} gives {value:.9f} ns"
                    )
                values[corner] = value

            typical = points.get((views.typical, instance.name, source, sink, timing_type, kind))
            source_text = f"{timing_type} {kind}" + (f", typ at {point_text(typical.slew, typical.load)}" if typical else "")
            triad = liberty_triad(values, views.typical) if len(values) == len(views.triad) else None
            for position in SLOTS[(timing_type, kind)]:
                slots = paths.setdefault((source, sink), {})
                if position in slots:
                    misses.append(f"{instance.name}: position {position} of ({source} => {sink}) is given by both {slots[position].source} and {source_text}")
                    continue
                slots[position] = Position(triad, source_text)

    conditions = {}
    for key, found in whens.items():
        if any(not same_condition(found[0], other) for other in found[1:]):
            misses.append(f"{instance.name}: the Liberty arcs of ({key[0]} => {key[1]}) hold different whens")
        conditions[key] = found[0]
    return paths, conditions, misses


def compare_pad_sdf(sdf, instance, paths, conditions):
    rows, misses = [], []
    label = f"{sdf.path.name} {instance.name}"
    written = {}
    for path in sdf.cells[instance.name].paths:
        if (path.source, path.sink) in written:
            misses.append(f"{sdf.path} line {path.line}: {instance.name} repeats {path.name}")
            continue
        written[(path.source, path.sink)] = path

    for key, slots in paths.items():
        name = f"(IOPATH {key[0]} {key[1]})"
        path = written.get(key)
        if path is None:
            misses.append(f"{label} has no {name} for its Liberty arcs")
            continue
        found_rows, found_misses = compare_positions(
            f"{label} {name}", f"{label} {name}", slots, conditions[key], path, path.values,
            SDF_DECIMALS, "values", "the Liberty's when gives",
        )
        rows += found_rows
        misses += found_misses

    for key, path in written.items():
        if key not in paths:
            misses.append(f"{sdf.path} line {path.line}: {path.name} of {instance.name} has no Liberty arc")
    return rows, misses


def position_name(count, index):
    names = POSITIONS.get(count)
    return names[index] if names else f"value {index + 1}"


def opensta_pairs(theirs, ours):
    """(OpenSTA's value, our value) index pairs of one path. OpenSTA writes an enable path
    with two values, the enable rise and fall, which our six give as z-1 and z-0 and again
    as 0-1 and 1-0."""
    if theirs == ours:
        return [(k, k) for k in range(ours)]
    if (theirs, ours) == (2, 6):
        six = POSITIONS[6]
        return [(0, six.index("0-1")), (1, six.index("1-0")), (0, six.index("z-1")), (1, six.index("z-0"))]
    return None


def rounds_to(written, expected):
    """Each written value is the OpenSTA figure rounded to four decimals, within OpenSTA's own
    rounding."""
    step = 10.0**-SDF_DECIMALS
    return all(
        abs(w - rounded(w, SDF_DECIMALS)) <= step * 1e-6 and abs(w - e) <= step / 2 + OPENSTA_ROUNDING + 1e-12
        for w, e in zip(written.values, expected)
    )


def find_path(cell, source, sink, condition):
    found = [path for path in cell.paths if (path.source, path.sink) == (source, sink) and same_condition(path.condition, condition)]
    return found[0] if found else None


def compare_opensta(sdf, opensta, views):
    """Every IOPATH of ours against OpenSTA's own write_sdf of the three corners: its late
    values, ordered by value with typ from the typical corner."""
    rows, misses = [], []
    label = sdf.path.name
    typical = opensta[views.typical]

    def keys(other):
        return {(name, path.source, path.sink, path.condition_text or "") for name, cell in other.cells.items() for path in cell.paths}

    for corner, other in opensta.items():
        if keys(other) != keys(typical):
            misses.append(f"OpenSTA's write_sdf gives other IOPATHs at {corner} than at {views.typical}")
            return rows, misses

    for name, cell in typical.cells.items():
        if not cell.paths:
            continue
        ours = sdf.cells.get(name)
        if ours is None:
            misses.append(f"{label} has no cell for instance {name}, where OpenSTA's write_sdf gives {len(cell.paths)} IOPATHs")
            continue
        for path in cell.paths:
            where = path.name if path.condition_text is None else f"(COND {path.condition_text} {path.name})"
            mine = find_path(ours, path.source, path.sink, path.condition)
            if mine is None:
                misses.append(f"{label} {name} has no {where}, which OpenSTA's write_sdf gives")
                continue
            columns = {corner: find_path(opensta[corner].cells[name], path.source, path.sink, path.condition).values for corner in views.triad}
            pairs = opensta_pairs(len(path.values), len(mine.values))
            if pairs is None:
                misses.append(f"{label} {name} {mine.name} holds {len(mine.values)} values where OpenSTA's write_sdf gives {len(path.values)}")
                continue
            for theirs, index in pairs:
                position = position_name(len(mine.values), index)
                value = mine.values[index]
                column = {corner: values[theirs] for corner, values in columns.items()}
                if all(late is None for late in column.values()):
                    if value is not None:
                        misses.append(f"{label} {name} {mine.name} position {position} holds {value.text} where OpenSTA's write_sdf gives ()")
                    continue
                if any(late is None for late in column.values()):
                    misses.append(f"OpenSTA's write_sdf gives {name} {mine.name} value {theirs + 1} at some corners only")
                    continue
                expected = liberty_triad(column, views.typical)
                text = triad_text(expected, OPENSTA_DIGITS)
                levels = {opensta[corner].held.get(f"{name}/{path.source}") for corner in views.triad}
                if value is None and len(levels) == 1 and None not in levels:
                    rows.append(f"{label} {name} {mine.name} {position}: (), OpenSTA holds {name}/{path.source} at {levels.pop()} and gives {text}")
                    continue
                if value is None:
                    misses.append(f"{label} {name} {mine.name} position {position} is empty where OpenSTA's write_sdf gives {text}")
                    continue
                rows.append(f"{label} {name} {mine.name} {position}: {value.text}, OpenSTA {text}")
                if not rounds_to(value, expected):
                    misses.append(f"{label} {name} {mine.name} position {position} holds {value.text} where OpenSTA's write_sdf gives {text}")

    for name, cell in sdf.cells.items():
        theirs = typical.cells.get(name)
        for path in cell.paths:
            if theirs is None or find_path(theirs, path.source, path.sink, path.condition) is None:
                misses.append(f"{sdf.path} line {path.line}: {name} {path.name} is no path of OpenSTA's write_sdf")
    return rows, misses


def sdf_order(sdf):
    misses = []
    for name, cell in sdf.cells.items():
        for path in cell.paths:
            for index, value in enumerate(path.values):
                if value is not None and not value.ordered:
                    misses.append(f"{sdf.path.name} {name} {path.name} position {position_name(len(path.values), index)} triad {value.text} is not ordered")
    return misses


def check_ring(ring_, views, libraries, sdf, points_path, points, point_cells, opensta):
    """Rows and misses of the ring's SDF: the Liberty at the writer's points, and OpenSTA's
    own SDF of each corner."""
    misses = list(sdf.misses) + sdf_order(sdf)
    rows = []
    label = sdf.path.name
    if sdf.design != ring_.top:
        misses.append(f"{label} is written for design {sdf.design or 'none'} where the ring's top is {ring_.top}")

    for name, cell in sdf.cells.items():
        if name == "" and not cell.paths:
            continue
        instance = ring_.instances.get(name)
        if instance is None:
            misses.append(f"{sdf.path} line {cell.line}: instance {name or 'of the top'} is no instance of {ring_.top}")
        elif instance.cell != cell.cell:
            misses.append(f"{sdf.path} line {cell.line}: instance {name} is a {cell.cell} where {ring_.top} places a {instance.cell}")
    pads = {instance.name: instance for instance in ring_.pads()}
    for name, found in point_cells.items():
        if name not in pads or found != {pads[name].cell}:
            misses.append(f"{points_path.name} gives points for {name} as {', '.join(sorted(map(str, found)))}, which is no such pad instance of {ring_.top}")

    cells = {}
    for instance in pads.values():
        if instance.cell not in cells:
            cells[instance.cell] = {}
            for corner in views.triad:
                path, library = libraries[corner]
                try:
                    cells[instance.cell][corner] = read_cell(path, library, instance.cell)
                except CheckError as error:
                    misses.append(f"{instance.name}: {error}")
        if len(cells[instance.cell]) < len(views.triad):
            continue
        paths, conditions, found = sdf_expected(instance, views, cells[instance.cell], points, points_path)
        misses += found
        if instance.name not in sdf.cells:
            misses.append(f"{label} has no cell for pad instance {instance.name} ({instance.cell})")
            continue
        pad_rows, pad_misses = compare_pad_sdf(sdf, instance, paths, conditions)
        rows += pad_rows
        misses += pad_misses

    for corner in views.triad:
        misses += [f"{miss} (OpenSTA at {corner})" for miss in opensta[corner].misses]
    opensta_rows, opensta_misses = compare_opensta(sdf, opensta, views)
    return rows + opensta_rows, misses + opensta_misses


def read_ring(args, corner_set):
    """The ring, its SDF and points, and OpenSTA's own SDF at each triad corner."""
    ring_ = ring.load(args.ring)
    if ring_.corner_set.resolve() != Path(args.corner_set).resolve():
        raise CheckError(f"ring {args.ring} takes its corners from {ring_.corner_set}, not from {args.corner_set}")
    sdf_path = Path(args.sdf) if args.sdf else Path(args.build) / "sdf" / f"{ring_.top}.sdf"
    points_path = Path(args.points) if args.points else Path(args.build) / "sdf" / "points.json"
    sdf = read_sdf(sdf_path)
    points, point_cells, point_misses = read_points(points_path, corner_set.views)
    opensta = {}
    for corner in corner_set.views.triad:
        path, held = run_opensta(ring_, corner_set, corner, args.build)
        opensta[corner] = read_sdf(path, opensta=True)
        opensta[corner].held = held
    return ring_, sdf, points_path, points, point_cells, point_misses, opensta


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.views")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--verilog", help="folder of the PAD.v files, BUILD/verilog if not given")
    parser.add_argument("--ring", help="a pad ring whose SDF is checked as well, such as rings/ring.toml")
    parser.add_argument("--sdf", help="the ring's SDF, BUILD/sdf/TOP.sdf if not given")
    parser.add_argument("--points", help="the SDF writer's points, BUILD/sdf/points.json if not given")
    args = parser.parse_args(argv)
    if (args.sdf or args.points) and not args.ring:
        parser.error("--sdf and --points need --ring")
    folder = Path(args.verilog) if args.verilog else Path(args.build) / "verilog"

    try:
        corner_set = corners.load(args.corner_set)
        if corner_set.views is None:
            raise CheckError(f"corner set {args.corner_set} has no [views] section")
        libraries = read_libraries(corner_set.views.triad, args.build)
        fits = read_fits(corner_set.views.triad, args.build)
        ring_inputs = read_ring(args, corner_set) if args.ring else None
    except (corners.CornerError, ring.RingError, CheckError) as error:
        print(f"FAIL check-views: {error}")
        return 1

    total = 0
    for pad in corner_set.pads:
        rows, misses = check_pad(pad, corner_set.views, libraries, folder / f"{pad}.v", fits)
        for row in rows:
            print(row)
        for miss in misses:
            print(f"FAIL {miss}")
        total += len(misses)

    if ring_inputs:
        ring_, sdf, points_path, points, point_cells, point_misses, opensta = ring_inputs
        rows, misses = check_ring(ring_, corner_set.views, libraries, sdf, points_path, points, point_cells, opensta)
        misses = point_misses + misses
        for row in rows:
            print(row)
        for miss in misses:
            print(f"FAIL {miss}")
        total += len(misses)

    if total:
        print(f"FAIL check-views: {total} {'miss' if total == 1 else 'misses'}")
        return 1
    print("PASS check-views")
    return 0


if __name__ == "__main__":
    sys.exit(main())
