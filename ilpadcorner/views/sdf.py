"""SDF of a pad ring, with IOPATH triads over the triad set for every instance."""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import library, ring
from ..kit import read_library
from ..pads import ARC_PINS, PADS
from .triads import TriadError, positions, triad

GENERATOR = "ilpadcorner.views.sdf"
DELAY = "{:.4f}"
STA_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "sdf_corner.tcl"


class SdfError(Exception):
    pass


@dataclass
class Point:
    """Where OpenSTA put one edge of a pad arc, and the delay that it found there."""

    slew: float
    load: float
    delay: float


# report_dcalc, as OpenSTA 3.1 prints it
MARK = re.compile(r"^ilpc-arc (\S+) (\S+)$")
LOGIC = re.compile(r"^ilpc-logic (\S+) (\S+)$")
ARC_TYPE = re.compile(r"^Arc type: (.+)$")
EDGE = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v]|Z1|Z0|0Z|1Z)$")
SLEW = re.compile(r"input_net_transition = (\S+)$")
LOAD = re.compile(r"total_output_net_capacitance = (\S+)$")
DELAY_LINE = re.compile(r"^Delay = (\S+)$")
ARC_TABLE = {
    ("combinational", "^"): ("combinational", "cell_rise"),
    ("combinational", "v"): ("combinational", "cell_fall"),
    ("tristate enable", "Z1"): ("three_state_enable", "cell_rise"),
    ("tristate enable", "Z0"): ("three_state_enable", "cell_fall"),
    ("tristate disable", "0Z"): ("three_state_disable", "cell_rise"),
    ("tristate disable", "1Z"): ("three_state_disable", "cell_fall"),
}


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise SdfError(f"report_dcalc gives {what} as {text!r}, which is not a number") from None


def parse_dcalc(text):
    """{(from pin, to pin): {(timing_type, table): Point}} from the runs of report_dcalc that
    the corner script marks with ilpc-arc lines. The load is read from the delay's own
    table where it has one, else from the transition table that follows it.

    A bidirectional pad's net has two drivers, the board's port and the pad's own driver,
    and report_dcalc gives the receiver's arc once for each, the port first. The receiver's
    arc holds only while the pad's driver is off, so the first is kept, as OpenSTA's own
    timing and write_sdf take it."""
    arcs, current, arc_type, edge, record = {}, None, None, None, None

    def close():
        if edge is None:
            return
        if record.get("slew") is None or record.get("delay") is None:
            raise SdfError(f"report_dcalc of {current[0]} to {current[1]} gives no slew or delay for {edge[1]}")
        if edge[0] not in arcs[current]:
            arcs[current][edge[0]] = Point(record["slew"], record.get("load"), record["delay"])
        elif not current[0].endswith("/pad"):
            raise SdfError(f"report_dcalc of {current[0]} to {current[1]} gives {edge[1]} twice")

    for line in text.splitlines():
        line = line.strip()
        if match := MARK.match(line):
            close()
            current, arc_type, edge = (match.group(1), match.group(2)), None, None
            arcs[current] = {}
        elif current is None:
            continue
        elif match := ARC_TYPE.match(line):
            close()
            arc_type, edge = match.group(1), None
        elif match := EDGE.match(line):
            close()
            key = (arc_type, match.group(4) if arc_type != "combinational" else match.group(2))
            if key not in ARC_TABLE:
                raise SdfError(f"report_dcalc of {current[0]} to {current[1]}: no table for {line!r} of a {arc_type} arc")
            if arc_type == "combinational" and match.group(2) != match.group(4):
                raise SdfError(f"report_dcalc of {current[0]} to {current[1]}: {line!r} is not a positive-unate edge")
            edge, record = (ARC_TABLE[key], line), {}
        elif " -> " in line:
            raise SdfError(f"report_dcalc of {current[0]} to {current[1]}: cannot read {line!r}")
        elif edge is None:
            continue
        elif (match := SLEW.search(line)) and "slew" not in record and "delay" not in record:
            record["slew"] = number(match.group(1), "input_net_transition")
        elif (match := LOAD.search(line)) and "load" not in record:
            record["load"] = number(match.group(1), "total_output_net_capacitance")
        elif (match := DELAY_LINE.match(line)) and "delay" not in record:
            record["delay"] = number(match.group(1), "Delay")
    close()
    return arcs


def parse_held(text):
    """{pin: "0" or "1"} of the pads' arc start pins that OpenSTA holds at a logic constant,
    from the ilpc-logic lines of the corner script."""
    held = {}
    for line in text.splitlines():
        if match := LOGIC.match(line.strip()):
            value = match.group(2)
            if value not in ("0", "1", "X"):
                raise SdfError(f"OpenSTA gives {match.group(1)} the logic value {value!r}, which is not 0, 1 or X")
            if value != "X":
                held[match.group(1)] = value
    return held


# SDF as s-expressions
TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"]*")|([^\s()"]+))')


def parse_sdf(text):
    stack, position = [[]], 0
    text = re.sub(r"//[^\n]*", "", text).strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise SdfError(f"SDF cannot be read at {text[position:position + 40]!r}")
        position = match.end()
        opening, closing, string, atom = match.groups()
        if opening:
            stack.append([])
        elif closing:
            if len(stack) < 2:
                raise SdfError("SDF closes a parenthesis that it never opened")
            done = stack.pop()
            stack[-1].append(done)
        elif string or atom:
            stack[-1].append(string or atom)
    if len(stack) != 1 or len(stack[0]) != 1:
        raise SdfError("SDF leaves a parenthesis open")
    return stack[0][0]


def late_value(entry, where):
    """The last number of an SDF value: OpenSTA writes one corner as early::late."""
    if entry == []:
        return None
    if len(entry) != 1:
        raise SdfError(f"{where}: value {entry} is not one triple")
    words = [word for word in entry[0].split(":") if word]
    try:
        return float(words[-1])
    except (ValueError, IndexError):
        raise SdfError(f"{where}: value {entry[0]!r} is not a number") from None


def core_paths(tree, pads):
    """{(instance, cell, condition, from, to): [late value or None, ...]} of every IOPATH of
    a cell that is not a pad, from one corner's SDF written by OpenSTA. Any interconnect
    must be zero, because the writer carries no wire delay."""
    if not tree or tree[0] != "DELAYFILE":
        raise SdfError("the SDF is no DELAYFILE")
    paths = {}
    for cell in (entry for entry in tree[1:] if isinstance(entry, list) and entry[:1] == ["CELL"]):
        fields = {entry[0]: entry[1:] for entry in cell[1:] if isinstance(entry, list) and entry}
        cell_type = fields["CELLTYPE"][0].strip('"')
        instance = fields["INSTANCE"][0] if fields.get("INSTANCE") else None
        for delay in (entry for entry in cell[1:] if entry[:1] == ["DELAY"]):
            for absolute in delay[1:]:
                for record in absolute[1:]:
                    condition = None
                    if record[0] == "COND":
                        condition, record = " ".join(record[1:-1]), record[-1]
                    if record[0] == "INTERCONNECT":
                        values = [late_value(value, f"INTERCONNECT {record[1]} {record[2]}") for value in record[3:]]
                        if any(value for value in values):
                            raise SdfError(f"INTERCONNECT {record[1]} {record[2]} has a wire delay, which the ring's SDF does not carry")
                        continue
                    if record[0] != "IOPATH":
                        raise SdfError(f"{instance}: {record[0]} is not an IOPATH")
                    if cell_type in pads:
                        continue
                    where = f"{instance} IOPATH {record[1]} {record[2]}"
                    paths[(instance, cell_type, condition, record[1], record[2])] = [
                        late_value(value, where) for value in record[3:]
                    ]
    return paths


def sdf_condition(when, where):
    """A Liberty when of literals joined by & as an SDF condition."""
    terms = []
    for literal in when.replace(" ", "").split("&"):
        name = literal.lstrip("!")
        if not re.fullmatch(r"\w+", name) or len(literal) - len(name) > 1:
            raise SdfError(f"{where}: when {when!r} is not a product of pin literals")
        terms.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def arc_condition(parsed, cell, arc, path):
    pin_name, related, timing_type = ARC_PINS[arc]
    pin = library.pin(library.cell(parsed, cell, path, SdfError), pin_name, path, SdfError)
    for timing in pin.get_groups("timing"):
        if str(timing.get("timing_type")) == timing_type and str(timing.get("related_pin")).strip('"') == related:
            when = timing.get("when")
            return None if when is None else sdf_condition(str(when).strip('"'), f"{path} {cell} {arc}")
    raise SdfError(f"{path}: {cell} has no {timing_type} arc from {related} to {pin_name}")


def run_corner(ring_, corner_set, corner, build, folder):
    """OpenSTA on the ring at one corner: its report_dcalc of every pad arc, and its SDF."""
    arcs = sorted({
        (f"{instance.name}/{ARC_PINS[arc][1]}", f"{instance.name}/{ARC_PINS[arc][0]}")
        for instance in ring_.pads()
        for arc in PADS[instance.cell].arcs
    })
    sdf = folder / "opensta.sdf"
    sdf.unlink(missing_ok=True)
    try:
        code, log = ring.run_sta(
            ring_, corner_set, corner, library.library_path(build, corner), STA_SCRIPT, folder / "sta.log",
            ARCS=" ".join(f"{source},{sink}" for source, sink in arcs), SDF=sdf.resolve(),
        )
    except ring.RingError as error:
        raise SdfError(str(error)) from None
    problems = [line for line in log.splitlines() if re.match(r"^(Warning|Error)\b", line)]
    if code != 0 or problems or "ilpc-end" not in log:
        first = problems[0] if problems else f"exit code {code}"
        raise SdfError(f"OpenSTA on the ring at {corner}: {first}; see {folder / 'sta.log'}")
    if not sdf.is_file():
        raise SdfError(f"OpenSTA wrote no {sdf}")
    return parse_dcalc(log), parse_held(log), parse_sdf(sdf.read_text())


def triad_text(by_corner, typical, where):
    try:
        result = triad(by_corner, typical)
    except TriadError as error:
        raise SdfError(f"{where}: {error}") from None
    return ":".join(DELAY.format(value) for value in (result.minimum, result.typical, result.maximum))


def outside_grid(table, point):
    """Where a point lies outside its table's index range, in words, or None."""
    words = []
    if not table.index_1[0] <= point.slew <= table.index_1[-1]:
        words.append(f"slew {point.slew:g} ns against {table.index_1[0]:g} to {table.index_1[-1]:g}")
    if table.index_2 is not None and not table.index_2[0] <= point.load <= table.index_2[-1]:
        words.append(f"load {point.load:g} pF against {table.index_2[0]:g} to {table.index_2[-1]:g}")
    return ", ".join(words) or None


def refuse_outside(table, point, where):
    """No value read outside the simulated grid goes into the SDF: the grid must grow to
    what the ring reads (the plan, Tables and interpolation)."""
    outside = outside_grid(table, point)
    if outside:
        raise SdfError(f"{where}: OpenSTA reads the table outside its range, {outside}")


def pad_records(ring_, views, found, held, libraries):
    """The IOPATH lines of each pad instance, and the point of every value. An arc whose start
    pin the ring ties to a constant never switches: OpenSTA gives it an input slew of 0, which
    no table holds, so no table is read and the path's values there are written empty."""
    records, points = {}, {}
    for instance in ring_.pads():
        pad = PADS[instance.cell]
        paths = {}
        for arc in pad.arcs:
            pin, related, timing_type = ARC_PINS[arc]
            key = (f"{instance.name}/{related}", f"{instance.name}/{pin}")
            condition = arc_condition(libraries[views.typical][1], instance.cell, arc, libraries[views.typical][0])
            entry = paths.setdefault((related, pin), {"condition": condition, "tables": {}})
            levels = {corner: held[corner].get(key[0]) for corner in views.triad}
            if len(set(levels.values())) != 1:
                found_levels = ", ".join(f"{level or 'X'} at {corner}" for corner, level in levels.items())
                raise SdfError(f"OpenSTA holds {key[0]} at {found_levels}: a tie differs between the corners")
            level = levels[views.typical]
            for table in ("cell_rise", "cell_fall"):
                by_corner = {}
                for corner in views.triad:
                    record = {"related_pin": related, "pin": pin, "timing_type": timing_type, "table": table}
                    points.setdefault(corner, {}).setdefault(instance.name, {"cell": instance.cell, "arcs": []})["arcs"].append(record)
                    if level is not None:
                        record["held"] = level
                        continue
                    point = found[corner].get(key, {}).get((timing_type, table))
                    if point is None:
                        raise SdfError(f"OpenSTA at {corner} reports no {table} of {instance.name} {related} to {pin} ({arc})")
                    lib_path, lib = libraries[corner]
                    lookup = library.arc_tables(lib_path, instance.cell, arc, SdfError, lib)[table]
                    if lookup.index_2 is not None and point.load is None:
                        raise SdfError(f"OpenSTA at {corner} gives no load for {instance.name} {arc} {table}")
                    refuse_outside(lookup, point, f"{instance.name} {related} to {pin} {table} at {corner}")
                    by_corner[corner] = lookup.lookup(point.slew, point.load)
                    record.update(slew=point.slew, load=point.load, value=by_corner[corner])
                entry["tables"][(timing_type, table)] = by_corner if level is None else None
        lines = []
        for (related, pin), entry in paths.items():
            try:
                slots = positions(entry["tables"])
            except TriadError as error:
                raise SdfError(f"{instance.name} path {related} to {pin}: {error}") from None
            values = " ".join(
                "()" if by_corner is None else f"({triad_text(by_corner, views.typical, f'{instance.name} {related} to {pin}')})"
                for by_corner in slots
            )
            line = f"(IOPATH {related} {pin} {values})"
            lines.append(f"(COND {entry['condition']} {line})" if entry["condition"] else line)
        records[instance.name] = (instance.cell, lines)
    return records, points


def core_records(ring_, views, trees):
    by_corner = {corner: core_paths(tree, PADS) for corner, tree in trees.items()}
    keys = set(by_corner[views.typical])
    for corner, paths in by_corner.items():
        if set(paths) != keys:
            raise SdfError(f"OpenSTA's SDF at {corner} holds other core paths than at {views.typical}")
    records = {}
    for key in sorted(keys, key=lambda item: (item[0], item[3], item[4], item[2] or "")):
        instance, cell, condition, source, sink = key
        values = {corner: paths[key] for corner, paths in by_corner.items()}
        # OpenSTA writes an arc that it does not time as zero, so a zero is no delay
        if all(not value for value in sum(values.values(), [])):
            raise SdfError(f"{instance} IOPATH {source} {sink} is zero at every corner, which OpenSTA writes for an arc it does not time")
        if len({len(value) for value in values.values()}) != 1:
            raise SdfError(f"{instance} IOPATH {source} {sink} has a different number of values at each corner")
        texts = []
        for position in range(len(values[views.typical])):
            column = {corner: value[position] for corner, value in values.items()}
            if all(value is None for value in column.values()):
                texts.append("()")
            elif any(value is None for value in column.values()):
                raise SdfError(f"{instance} IOPATH {source} {sink}: value {position + 1} is missing at some corners")
            else:
                texts.append(f"({triad_text(column, views.typical, f'{instance} {source} to {sink}')})")
        line = f"(IOPATH {source} {sink} {' '.join(texts)})"
        records.setdefault(instance, (cell, []))[1].append(f"(COND {condition} {line})" if condition else line)
    return records


def text(ring_, views, records):
    lines = [
        f"// Generated by {GENERATOR} from {ring_.design}, {ring_.constraints} and our Liberty; do not edit.",
        "(DELAYFILE",
        ' (SDFVERSION "3.0")',
        f' (DESIGN "{ring_.top}")',
        ' (VENDOR "ilpadcorner")',
        f' (PROGRAM "{GENERATOR}")',
        f' (VERSION "triads over {" ".join(views.triad)}, typical {views.typical}")',
        " (DIVIDER /)",
        " (TIMESCALE 1ns)",
    ]
    for instance in sorted(records):
        cell, paths = records[instance]
        lines += [" (CELL", f'  (CELLTYPE "{cell}")', f"  (INSTANCE {instance})", "  (DELAY", "   (ABSOLUTE"]
        lines += [f"    {path}" for path in paths]
        lines += ["   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write(ring_path, build, out=None):
    ring_ = ring.load(ring_path)
    corner_set = ring.triad_set(ring_)
    views = corner_set.views
    build = Path(build)
    out = Path(out) if out is not None else build / "sdf"
    found, held, trees, libraries = {}, {}, {}, {}
    for corner in views.triad:
        print(f"sdf: OpenSTA on {ring_.top} at {corner}", flush=True)
        found[corner], held[corner], trees[corner] = run_corner(ring_, corner_set, corner, build, out / corner)
        path = library.library_path(build, corner)
        libraries[corner] = (path, read_library(path, SdfError))
    records, points = pad_records(ring_, views, found, held, libraries)
    # a cell with no delay arc (the tie cell) has no IOPATH in OpenSTA's SDF, so none here
    records.update(core_records(ring_, views, trees))
    sdf = out / f"{ring_.top}.sdf"
    sdf.write_text(text(ring_, views, records))
    record = {"generator": GENERATOR, "triad": list(views.triad), "typical": views.typical, "corners": points}
    (out / "points.json").write_text(json.dumps(record, indent=1) + "\n")
    return sdf


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("ring")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=None, help="folder of the SDF; default BUILD/sdf")
    args = parser.parse_args(argv)
    try:
        print(f"wrote {write(args.ring, args.build, args.out)}")
    except (SdfError, ring.RingError, library.LibraryError) as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
