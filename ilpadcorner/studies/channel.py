"""Disable delay found a second way: the driver's channel current under a 1 kOhm pull."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import corners, spice
from ..decks import Thresholds, pwl
from ..kit import Kit, supply_header
from ..netlist import generate

PULL_OHM = 1e3
EDGE_START_NS = 0.1
WINDOW_NS = 12.0

DECK = """* {pad} disable edges against a {pull:g} Ohm pull, with its clamps' channel currents sensed
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerDIO.lib {dio}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include pads.spi
.options {options}
{subckt}
Vvdd vdd 0 {vdd}
Viovdd iovdd 0 {iovdd}
Vc2p c2p 0 {vdd}
Vc2p_en c2p_en 0 PWL{enable}
Vrail rail 0 0
Rpull pad rail {pull:g}
Cload pad 0 {load}
Xdut {ports} {pad}_sensed
.control
set num_threads=1
option noinit
option temp={temp}
save v(c2p_en) i(v.xdut.vpsense) i(v.xdut.vnsense)
{runs}
.endc
.end
"""


class ChannelError(Exception):
    pass


def sensed_subckt(netlist_text, pad):
    """A copy of the pad with a 0 V source between each clamp and the pad node."""
    match = re.search(rf"^\.subckt {re.escape(pad)} .*?^\.ends {re.escape(pad)}$", netlist_text, re.M | re.S)
    if not match:
        raise ChannelError(f"the netlist has no subcircuit {pad}")
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if words[0] in ("Xpclamp", "Xnclamp"):
            side = words[0][1]
            if words[3] != "pad":
                raise ChannelError(f"{pad}: {words[0]} does not reach the pad on its third port")
            words[3] = f"{side}sense"
            lines += [" ".join(words), f"V{side}sense {side}sense pad 0"]
        else:
            lines.append(line.replace(pad, f"{pad}_sensed"))
    if not any(line.startswith("Vpsense") for line in lines) or not any(line.startswith("Vnsense") for line in lines):
        raise ChannelError(f"{pad}: the netlist has no Xpclamp and Xnclamp to sense")
    return "\n".join(lines)


def deck(pad, supply, temp, slew, load, header, netlist_text, ports):
    th = Thresholds(header)
    ramp = th.ramp_ns(slew, "fall")
    enable = pwl([(0, supply.vdd), (EDGE_START_NS, supply.vdd), (EDGE_START_NS + ramp, 0), (1e6, 0)])
    enable = "(" + enable.strip("[] ") + ")"
    trig = th.input_level(supply.vdd, "fall")
    nets = {"vss": "0", "iovss": "0", "vdd": "vdd", "iovdd": "iovdd", "c2p": "c2p", "c2p_en": "c2p_en", "pad": "pad"}
    if any(port not in nets and port != "p2c" for port in ports):
        raise ChannelError(f"{pad}: unexpected ports {ports}")
    nets["p2c"] = "p2c"
    runs = []
    # 1 to Z: driven high, pulled to ground, sensed in the p clamp; 0 to Z: the other way
    for edge, data, rail, side in (("fall", supply.vdd, 0.0, "p"), ("rise", 0.0, supply.iovdd, "n")):
        current = f"i(v.xdut.v{side}sense)"
        runs += [
            f"alter vc2p dc = {data:g}",
            f"alter vrail dc = {rail:g}",
            f"tran {WINDOW_NS / 2000:g}n {WINDOW_NS:g}n 0 {WINDOW_NS / 2000:g}n",
            f"meas tran before_{edge} find {current} at={EDGE_START_NS:g}n",
            f"let half_{edge} = 0.5 * before_{edge}",
            f"meas tran delay_{edge} trig v(c2p_en) val={trig:g} fall=1 targ {current} val=$&half_{edge} cross=1",
            "destroy all",
        ]
    sections = supply.sections
    return DECK.format(
        pad=pad,
        pull=PULL_OHM,
        subckt=sensed_subckt(netlist_text, pad),
        vdd=f"{supply.vdd:g}",
        iovdd=f"{supply.iovdd:g}",
        enable=enable,
        load=f"{load * 1e-12:g}",
        ports=" ".join(nets[port] for port in ports),
        temp=f"{temp:g}",
        runs="\n".join(runs),
        options=spice.OPTIONS,
        **sections,
    )


def run(pad, supply, temp, slew, load, corner_set):
    """The 0 to Z (cell_rise) and 1 to Z (cell_fall) delays in ps, and the channel currents before."""
    kit = Kit()
    header = supply_header(kit, corner_set, supply, [pad])
    netlist_text = generate(kit)
    text = deck(pad, supply, temp, slew, load, header, netlist_text, kit.ports(pad))
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
        (folder / "pads.spi").write_text(netlist_text)
        (folder / "channel.sp").write_text(text)
        result = subprocess.run(
            ["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment()
        )
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    figures = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        for name in (f"before_{edge}", f"delay_{edge}"):
            if name not in values:
                raise ChannelError(f"{pad}: measurement {name} failed: {result.stderr.strip()[-400:]}")
        figures[kind] = float(values[f"delay_{edge}"]) * 1e12
        figures[f"{kind}_current"] = float(values[f"before_{edge}"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.channel")
    parser.add_argument("corner_set")
    parser.add_argument("pad")
    parser.add_argument("--slew", type=float, default=0.3)
    parser.add_argument("--load", type=float, default=1.0)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    supply, temp = corner_set.operating_corners()[0]
    figures = run(args.pad, supply, temp, args.slew, args.load, corner_set)
    print(f"{args.pad} at {supply.operating(temp)}, {args.slew:g} ns, {args.load:g} pF, {PULL_OHM:g} Ohm pull")
    for kind in ("cell_rise", "cell_fall"):
        print(f"{kind}: {figures[kind]:.1f} ps, channel current before the edge {figures[kind + '_current'] * 1e3:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
