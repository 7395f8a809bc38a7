"""Verilog models of the pads, with specify delays as min:typ:max triads over the triad set."""

import argparse
import json
import sys
from pathlib import Path

from .. import corners, library
from ..kit import Kit, read_library
from ..pads import ARC_PINS, PADS
from .liberty import TIMING_TYPE
from .triads import TriadError, positions, triad

GENERATOR = "ilpadcorner.views.verilog"
DELAY = "{:.3f}"
CAPACITANCE = "{:.6f}"
SLOPE = "{:.4f}"


class VerilogError(Exception):
    pass


def function(pad):
    """Gate primitives rather than assignments, so that a floating pad gives the receiver's
    output as x, as a CMOS input does, where an assignment would pass z on."""
    lines = []
    if "output" in pad.arcs:
        lines.append("bufif1 (pad, c2p, c2p_en);" if pad.three_state else "buf (pad, c2p);")
    if "input" in pad.arcs:
        lines.append("buf (p2c, pad);")
    return lines


def directions(pad, ports):
    """The kit's ports in its order; the kit declares pad inout on every pad, where the pad's
    direction must agree with its Liberty."""
    if "output" in pad.arcs:
        own = "inout" if "input" in pad.arcs else "output"
    else:
        own = "input"
    return [(name, own if name == "pad" else direction) for name, direction in ports]


def condition(pad, arc):
    """The state under which a path holds, as the Liberty's when says on the bidirectional
    pad; a three-state pad's data path holds only while it drives."""
    if arc == "output" and pad.three_state:
        return "if (c2p_en == 1'b1) "
    if arc == "input" and "output" in pad.arcs:
        return "if (c2p_en == 1'b0) "
    return ""


def triad_text(by_corner, typical, form, name):
    try:
        result = triad(by_corner, typical)
    except TriadError as error:
        raise VerilogError(f"{name}: {error}") from None
    return ":".join(form.format(value) for value in (result.minimum, result.typical, result.maximum))


def pad_module(pad_name, ports, views, libraries, fits):
    """libraries and fits map each corner of the triad set to its parsed Liberty (with its
    path) and its fit record."""
    pad = PADS[pad_name]
    typical = views.typical
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {pad_name} ({', '.join(name for name, _ in ports)});"]
    lines += [f"    {direction} {name};" for name, direction in ports]
    lines.append("")
    lines += [f"    {line}" for line in function(pad)]
    lines += ["", "    specify"]

    # specparams
    inputs = [pin for pin in ("c2p", "c2p_en") if pin in dict(ports) and dict(ports)[pin] == "input"]
    if "input" in pad.arcs:
        inputs.append("pad")
    outputs = (["pad"] if "output" in pad.arcs else []) + (["p2c"] if "input" in pad.arcs else [])
    for pin in inputs:
        values = {corner: library.pin_capacitance(parsed, pad_name, pin, path, VerilogError) for corner, (path, parsed) in libraries.items()}
        lines.append(f"        specparam InCap${pin} = {triad_text(values, typical, CAPACITANCE, f'{pad_name} InCap of {pin}')};")
    for pin in outputs:
        values = {corner: fit_value(fits[corner], pad_name, ("out_cap", pin)) for corner in fits}
        lines.append(f"        specparam OutCap${pin} = {triad_text(values, typical, CAPACITANCE, f'{pad_name} OutCap of {pin}')};")
    for arc in ("output", "enable", "input"):
        if arc not in pad.arcs:
            continue
        pin, related, _ = ARC_PINS[arc]
        for name, edge in (("R_Ramp", "rise"), ("F_Ramp", "fall")):
            values = {corner: fit_value(fits[corner], pad_name, ("arcs", arc, "ramp", edge, "resistance")) for corner in fits}
            lines.append(f"        specparam {name}${related}${pin} = {triad_text(values, typical, SLOPE, f'{pad_name} {name} of {arc}')};")

    # paths
    paths = {}
    for arc in pad.arcs:
        pin, related, timing_type = ARC_PINS[arc]
        slew, load = views.reference[arc]
        tables = paths.setdefault((related, pin), {"condition": condition(pad, arc), "tables": {}})["tables"]
        for kind in ("cell_rise", "cell_fall"):
            by_corner = {}
            for corner, (path, parsed) in libraries.items():
                table = library.arc_tables(path, pad_name, arc, VerilogError, parsed)[kind]
                by_corner[corner] = table.lookup(slew, load)
                if by_corner[corner] < 0:
                    raise VerilogError(
                        f"{path}: {pad_name} {arc} {kind} is {by_corner[corner]:.4f} ns at the reference point, "
                        "and a specify delay cannot be negative"
                    )
            tables[(TIMING_TYPE[arc], kind)] = by_corner
    for (related, pin), path in paths.items():
        try:
            slots = positions(path["tables"])
        except TriadError as error:
            raise VerilogError(f"{pad_name} path {related} to {pin}: {error}") from None
        values = ", ".join(triad_text(by_corner, typical, DELAY, f"{pad_name} {related} to {pin}") for by_corner in slots)
        lines.append(f"        {path['condition']}({related} => {pin}) = ({values});")
    lines += ["    endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def fit_value(record, pad, keys):
    value = record["pads"].get(pad, {})
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise VerilogError(f"the fit of {record.get('corner')} has no {' '.join(keys)} for {pad}")
        value = value[key]
    return float(value)


def header(views, corner_set_path):
    reference = views.reference
    points = ", ".join(
        f"{arc} at {reference[arc][0]:g} ns" + ("" if reference[arc][1] is None else f" and {reference[arc][1]:g} pF")
        for arc in ARC_PINS
    )
    return [
        f"// Generated by {GENERATOR} from the Liberty of {', '.join(views.triad[:-1])} and {views.triad[-1]}; do not edit.",
        f"// Delays in ns at the reference points of {corner_set_path}: {points}.",
        "// Capacitances in pF; R_Ramp and F_Ramp in ns/pF.",
    ]


def write(corner_set, build, out=None):
    views = corner_set.views
    if views is None:
        raise VerilogError(f"{corner_set.path} has no [views] section, so it names no triad set")
    build = Path(build)
    out = Path(out) if out is not None else build / "verilog"
    libraries, fits = {}, {}
    for corner in views.triad:
        path = library.library_path(build, corner)
        libraries[corner] = (path, read_library(path, VerilogError))
        fit_path = build / "fit" / f"{corner}.json"
        if not fit_path.is_file():
            raise VerilogError(f"fit record {fit_path} is missing")
        try:
            fits[corner] = json.loads(fit_path.read_text())
        except json.JSONDecodeError as error:
            raise VerilogError(f"fit record {fit_path} does not parse: {error}") from None
    kit = Kit()
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for pad in corner_set.pads:
        ports = directions(PADS[pad], kit.verilog_ports(pad))
        text = "\n".join(header(views, corner_set.path)) + "\n" + pad_module(pad, ports, views, libraries, fits)
        (out / f"{pad}.v").write_text(text)
        written.append(out / f"{pad}.v")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default=None, help="folder of the models; default BUILD/verilog")
    args = parser.parse_args(argv)
    try:
        for path in write(corners.load(args.corner_set), args.build, args.out):
            print(f"wrote {path}")
    except (VerilogError, corners.CornerError, library.LibraryError) as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
