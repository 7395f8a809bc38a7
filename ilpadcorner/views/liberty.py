"""Liberty writer: one cell per pad and corner, merged into one library per corner."""

from pathlib import Path

from .. import characterise, grids, leftout
from ..corners import CornerError, config_name
from ..kit import HEADER_KEYS, Kit, supply_header
from ..pads import PADS

TIMING_TYPE = {
    "output": "combinational",
    "enable": "three_state_enable",
    "disable": "three_state_disable",
    "input": "combinational",
}
TIMING_SENSE = {
    "output": "positive_unate",
    "enable": "positive_unate",
    "disable": "negative_unate",
    "input": "positive_unate",
}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
GENERATOR = "ilpadcorner.views.liberty"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def find_corner(corner_set, corner):
    for supply, temp in corner_set.every_corner():
        if supply.operating(temp) == corner:
            return supply, temp
    raise CornerError(f"{corner_set.path}: no operating corner {corner}")


def table_text(kind, template, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{row(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'{pad}  index_2 ("{row(table.index_2)}");')
    lines.append(f"{pad}  values ( \\")
    table_rows = [table.values] if table.index_2 is None else table.values
    rows = [f'{pad}    "{row(values)}"' for values in table_rows]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def pin_lines(name, attributes, body=()):
    lines = [f"    pin ({name}) {{"] + [f"      {line}" for line in attributes] + list(body) + ["    }"]
    return lines


def pin_capacitance(data, pin):
    if pin not in data.capacitance:
        raise characterise.CharacterisationError(f"{data.pad}: no capacitance of pin {pin} was measured")
    return capacitance_lines(*data.capacitance[pin])


def capacitance_lines(rise, fall):
    return [
        f"capacitance : {number((rise + fall) / 2)};",
        f"rise_capacitance : {number(rise)};",
        f"fall_capacitance : {number(fall)};",
    ]


def timing_lines(data, header, arc, extra=()):
    template = grids.templates(header, data.pad, arc.arc)[0]
    lines = [
        "      timing () {",
        f'        related_pin : "{arc.related_pin}";',
        f"        timing_sense : {TIMING_SENSE[arc.arc]};",
        f"        timing_type : {TIMING_TYPE[arc.arc]};",
    ] + [f"        {line}" for line in extra]
    for kind in TABLES:
        if kind in arc.tables:
            table = arc.tables[kind]
            name = grids.slew_template(table.index_1) if table.index_2 is None else template
            lines += table_text(kind, name, table, 8)
    return lines + ["      }"]


def power_lines(data, header, arc):
    template = grids.templates(header, data.pad, arc.arc)[1]
    lines = []
    for supply in ("iovdd", "vdd"):
        lines += [
            "      internal_power () {",
            f'        related_pin : "{arc.related_pin}";',
            f"        related_pg_pin : {supply};",
        ]
        lines += table_text("rise_power", template, arc.energy[("rise", supply)], 8)
        lines += table_text("fall_power", template, arc.energy[("fall", supply)], 8)
        lines.append("      }")
    return lines


def last(arc, index):
    return max(getattr(arc.tables["cell_rise"], index))


def cell_text(data, header, kit):
    pad = PADS[data.pad]
    lines = [
        f"  cell ({data.pad}) {{",
        f"    area : {number(kit.area(data.pad))};",
        "    pad_cell : true;",
        "    dont_touch : true;",
        "    dont_use : true;",
    ]
    for name, kind in (("vdd", "primary_power"), ("vss", "primary_ground"), ("iovdd", "primary_power"), ("iovss", "primary_ground")):
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {kind};", f'      voltage_name : "{name}";', "    }"]

    states = list(dict.fromkeys(when for when, _ in data.leakage))
    total = sum(data.leakage.values()) / len(states)
    lines.append(f"    cell_leakage_power : {number(total)};")
    for when in states:
        for supply in ("vdd", "iovdd"):
            lines += [
                "    leakage_power () {",
                f'      when : "{when}";',
                f"      related_pg_pin : {supply};",
                f"      value : {number(data.leakage[(when, supply)])};",
                "    }",
            ]

    arcs = {arc.arc: arc for arc in data.arcs}
    core = ["related_power_pin : vdd;", "related_ground_pin : vss;"]
    io = ["related_power_pin : iovdd;", "related_ground_pin : iovss;"]

    # core inputs
    for pin, arc in (("c2p", "output"), ("c2p_en", "enable")):
        if arc in arcs:
            attributes = ["direction : input;"] + core + pin_capacitance(data, pin)
            attributes.append(f"max_transition : {number(last(arcs[arc], 'index_1'))};")
            lines += pin_lines(pin, attributes)

    # the pad
    if "output" in arcs:
        attributes = [f"direction : {'inout' if 'input' in arcs else 'output'};", "is_pad : true;", 'function : "c2p";']
        if pad.three_state:
            # measured with the driver off; OpenSTA adds it to the net's load
            attributes.append("three_state : \"c2p_en'\";")
            attributes += pin_capacitance(data, "pad")
        attributes += io
        attributes.append(f"max_capacitance : {number(last(arcs['output'], 'index_2'))};")
        if "input" in arcs:
            attributes.append(f"max_transition : {number(last(arcs['input'], 'index_1'))};")
        body = []
        for name in ("output", "enable", "disable"):
            if name in arcs:
                body += timing_lines(data, header, arcs[name])
        for name in ("output", "enable"):
            if name in arcs:
                body += power_lines(data, header, arcs[name])
        lines += pin_lines("pad", attributes, body)
    else:
        attributes = ["direction : input;", "is_pad : true;"] + io + pin_capacitance(data, "pad")
        attributes.append(f"max_transition : {number(last(arcs['input'], 'index_1'))};")
        lines += pin_lines("pad", attributes)

    # the core output of the receiver
    if "input" in arcs:
        attributes = ["direction : output;", 'function : "pad";'] + core
        attributes.append(f"max_capacitance : {number(last(arcs['input'], 'index_2'))};")
        # a bidirectional pad passes its level to p2c only while its driver is off
        extra = ['when : "!c2p_en";', 'sdf_cond : "c2p_en == 1\'b0";'] if "output" in arcs else []
        body = timing_lines(data, header, arcs["input"], extra) + power_lines(data, header, arcs["input"])
        lines += pin_lines("p2c", attributes, body)
    lines.append("  }")
    return "\n".join(lines) + "\n"


def write_cell(corner_set, corner, pad, build, out, record_path=None):
    supply, temp = find_corner(corner_set, corner)
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    record = characterise.load_session(record_path or Path(build) / "sessions" / f"{supply.name}.json")
    if temp in supply.held_out:
        data = characterise.interpolated_pad_data(record, pad, temp, header)
    else:
        data = characterise.pad_data(record, pad, temp, header)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(cell_text(data, header, kit))


def library_header(corner_set, corner, header, templates):
    supply, temp = find_corner(corner_set, corner)
    th = header.thresholds
    units = header.units
    value, unit = header.capacitive_load_unit
    lines = [
        f"/* Generated by {GENERATOR} from ngspice runs of the kit's pad netlists; do not edit. */",
        f"library (ilpadcorner_{corner}) {{",
        '  comment : "sg13g2_io pads characterised by ilpadcorner";',
        "  delay_model : table_lookup;",
        f'  time_unit : "{units["time_unit"]}";',
        f'  voltage_unit : "{units["voltage_unit"]}";',
        f'  current_unit : "{units["current_unit"]}";',
        f'  leakage_power_unit : "{units["leakage_power_unit"]}";',
        f'  pulling_resistance_unit : "{units["pulling_resistance_unit"]}";',
        f"  capacitive_load_unit ({number(value)},{unit});",
    ]
    for key in HEADER_KEYS:
        lines.append(f"  {key} : {number(th[key])};")
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(temp)};",
        f"  nom_voltage : {number(supply.vdd)};",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    temperature : {number(temp)};",
        f"    voltage : {number(supply.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner};",
        f"  voltage_map (vdd, {number(supply.vdd)});",
        "  voltage_map (vss, 0);",
        f"  voltage_map (iovdd, {number(supply.iovdd)});",
        "  voltage_map (iovss, 0);",
    ]
    for name, (kind, index_1, index_2) in sorted(templates.items()):
        slew = "input_transition_time" if kind == "power_lut_template" else "input_net_transition"
        lines += [f"  {kind} ({name}) {{", f"    variable_1 : {slew};"]
        if index_2 is not None:
            lines.append("    variable_2 : total_output_net_capacitance;")
        lines.append(f'    index_1 ("{row(index_1)}");')
        if index_2 is not None:
            lines.append(f'    index_2 ("{row(index_2)}");')
        lines.append("  }")
    return "\n".join(lines) + "\n"


# the project's pending list, whose liberty presence rows leave pads out of a written library
PENDING = Path(__file__).resolve().parent.parent.parent / "signoff" / "pending"


def all_pads_path(out):
    """The library of every pad beside a written one, which our own checks read, so that a
    pad left out of the written library is still checked (library.checked_path)."""
    out = Path(out)
    return out.parent / "all" / out.name


def merge(corner_set, corner, cells, out, pending=None):
    """The corner's library of every pad's cell, written beside the library proper (all/);
    the library proper leaves out each pad that a liberty presence row of the pending list
    names for the set's configuration at this corner. pending=None leaves out no pad."""
    supply, _ = find_corner(corner_set, corner)
    kit = Kit()
    header = supply_header(kit, corner_set, supply)
    templates = {}
    for pad in corner_set.pads:
        for arc in PADS[pad].arcs:
            slews, loads = grids.grid(header, pad, arc)
            delay, power = grids.templates(header, pad, arc)
            templates.setdefault(delay, ("lu_table_template", slews, loads))
            if arc == "disable":
                templates.setdefault(grids.slew_template(slews), ("lu_table_template", slews, None))
            else:
                templates.setdefault(power, ("power_lut_template", slews, loads))
    rows = leftout.read(pending) if pending is not None else []
    absent = leftout.left_out(rows, config_name(corner_set), corner, corner_set.pads)
    head = library_header(corner_set, corner, header, templates)
    every, written = [head], [head]
    for path in cells:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"Liberty cell {path} is missing")
        text = path.read_text()
        every.append(text)
        if path.stem in absent:
            # the row's key may hold a glob next to a slash, which would end the comment
            written.append(f"  /* {path.stem} is left out by a liberty presence row of signoff/pending */\n")
        else:
            written.append(text)
    out = Path(out)
    for target, parts in ((all_pads_path(out), every), (out, written)):
        target.parent.mkdir(parents=True, exist_ok=True)
        text = "".join(parts) + "}\n"
        if target.is_file() and target.read_text() == text:
            # touched, so make does not merge again; what a pending edit leaves out is
            # followed by the left-out list, which changes only with it
            target.touch()
            continue
        # renamed into place, so a check that reads the library never sees half of it
        temporary = target.with_name(f".{target.name}.tmp")
        temporary.write_text(text)
        temporary.replace(target)
    return sorted(absent)


def rebuild(corner_set, corner, pad, build):
    """One pad at one swept corner, from a session of that pad and temperature alone, and
    the corner's library merged again from its cells."""
    from .. import session

    supply, temp = find_corner(corner_set, corner)
    if temp in supply.held_out:
        raise CornerError(f"{corner} is held out and interpolated, so it has no session of its own to rebuild")
    record = session.run(corner_set, supply.name, build, pads=[pad], temperatures=[temp])
    folder = Path(build) / "liberty" / corner
    write_cell(corner_set, corner, pad, build, folder / "cells" / f"{pad}.lib", record)
    cells = [folder / "cells" / f"{name}.lib" for name in corner_set.pads]
    merge(corner_set, corner, cells, folder / f"ilpadcorner_{corner}.lib", PENDING)
