"""Liberty writer: one cell per pad and corner, merged into one library per corner."""

from pathlib import Path

import numpy as np

from . import characterise
from .corners import CornerError
from .kit import Kit, read_header
from .pads import PADS

TIMING_TYPE = {"output": "combinational"}
TIMING_SENSE = {"output": "positive_unate"}
FUNCTION = {"output": "c2p"}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
GENERATOR = "ilpadcorner.liberty"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def find_corner(corner_set, corner):
    for supply, temp in corner_set.operating_corners():
        if supply.operating(temp) == corner:
            return supply, temp
    raise CornerError(f"{corner_set.path}: no operating corner {corner}")


def table_text(kind, template, table, indent):
    pad = " " * indent
    lines = [
        f"{pad}{kind} ({template}) {{",
        f'{pad}  index_1 ("{row(table.index_1)}");',
        f'{pad}  index_2 ("{row(table.index_2)}");',
        f"{pad}  values ( \\",
    ]
    rows = [f'{pad}    "{row(values)}"' for values in table.values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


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

    states = sorted({when for when, _ in data.leakage})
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

    for pin in pad.inputs:
        rise, fall = data.capacitance[pin]
        arcs = [arc for arc in data.arcs if arc.related_pin == pin]
        slews = max((list(arc.tables["cell_rise"].index_1) for arc in arcs), key=max)
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : vdd;",
            "      related_ground_pin : vss;",
            f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};",
            f"      max_transition : {number(max(slews))};",
            "    }",
        ]

    outputs = sorted({arc.pin for arc in data.arcs})
    for pin in outputs:
        arcs = [arc for arc in data.arcs if arc.pin == pin]
        loads = max(max(arc.tables["cell_rise"].index_2) for arc in arcs)
        lines += [
            f"    pin ({pin}) {{",
            "      direction : output;",
            "      is_pad : true;",
            f'      function : "{FUNCTION[arcs[0].arc]}";',
            "      related_power_pin : iovdd;",
            "      related_ground_pin : iovss;",
            f"      max_capacitance : {number(loads)};",
        ]
        for arc in arcs:
            template = header.grid(data.pad, arc.pin, arc.related_pin, TIMING_TYPE[arc.arc])[2]
            lines += [
                "      timing () {",
                f'        related_pin : "{arc.related_pin}";',
                f"        timing_sense : {TIMING_SENSE[arc.arc]};",
                f"        timing_type : {TIMING_TYPE[arc.arc]};",
            ]
            for kind in TABLES:
                lines += table_text(kind, template, arc.tables[kind], 8)
            lines.append("      }")
        for arc in arcs:
            template = header.power_template(data.pad, arc.pin, arc.related_pin)
            for supply in ("iovdd", "vdd"):
                lines += [
                    "      internal_power () {",
                    f'        related_pin : "{arc.related_pin}";',
                    f"        related_pg_pin : {supply};",
                ]
                lines += table_text("rise_power", template, arc.energy[("rise", supply)], 8)
                lines += table_text("fall_power", template, arc.energy[("fall", supply)], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def write_cell(corner_set, corner, pad, build, out):
    supply, temp = find_corner(corner_set, corner)
    kit = Kit()
    header = read_header(kit.liberty(corner_set.kit_header), corner_set.pads)
    record = characterise.load_session(Path(build) / "sessions" / f"{supply.name}.json")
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
    for key in (
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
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
        variables = (
            ["variable_1 : input_transition_time;", "variable_2 : total_output_net_capacitance;"]
            if kind == "power_lut_template"
            else ["variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;"]
        )
        lines += [f"  {kind} ({name}) {{"] + [f"    {v}" for v in variables]
        lines += [f'    index_1 ("{row(index_1)}");', f'    index_2 ("{row(index_2)}");', "  }"]
    return "\n".join(lines) + "\n"


def merge(corner_set, corner, cells, out):
    find_corner(corner_set, corner)
    kit = Kit()
    header = read_header(kit.liberty(corner_set.kit_header), corner_set.pads)
    templates = {}
    for pad in corner_set.pads:
        for (pin, related, timing_type), (slews, loads, name) in header.grids[pad].items():
            templates.setdefault(name, ("lu_table_template", slews, loads))
        for (pin, related), name in header.power_templates.get(pad, {}).items():
            grid = next(g for (p, r, _), g in header.grids[pad].items() if (p, r) == (pin, related))
            templates.setdefault(name, ("power_lut_template", grid[0], grid[1]))
    parts = [library_header(corner_set, corner, header, templates)]
    for path in cells:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"Liberty cell {path} is missing")
        parts.append(path.read_text())
    parts.append("}\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))
