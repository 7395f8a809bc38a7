"""Sizing of the pull that loads a disable edge: the driven level may sag by less than 2 %."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import spice
from .corners import SupplyCorner
from .kit import Kit
from .netlist import generate
from .pads import PADS

SAG_LIMIT = 0.02
CANDIDATES_OHM = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3)
# the kit's slowest corner, at both ends of the temperature range
SLOWEST = SupplyCorner("ss", 1.08, 3.0, [-40.0, 125.0])

DECK = """* driven level of each three-state pad against a pull to the other rail
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerDIO.lib {dio}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include pads.spi
.options {options}
{instances}
.control
set num_threads=1
option noinit
{runs}
.endc
.end
"""


def three_state_pads():
    return [name for name, pad in PADS.items() if pad.three_state]


def deck(pads, supply, resistances):
    instances, runs = [], []
    for number, name in enumerate(pads):
        ports = {"vss": "0", "vdd": "vdd", "iovss": "0", "iovdd": "iovdd", "c2p": "c2p", "c2p_en": "vdd"}
        kit_ports = Kit().ports(name)
        nets = [ports.get(port, f"{port}{number}") for port in kit_ports]
        instances.append(f"X{number} {' '.join(nets)} {name}")
        instances.append(f"R{number} pad{number} rail 1k")
        if "p2c" in kit_ports:
            instances.append(f"C{number} p2c{number} 0 1f")
    instances += [f"Vvdd vdd 0 {supply.vdd}", f"Viovdd iovdd 0 {supply.iovdd}", "Vc2p c2p 0 0", "Vrail rail 0 0"]
    for temp in supply.temperatures:
        runs.append(f"option temp={temp:g}")
        for ohm in resistances:
            runs += [f"alter r{number} = {ohm:g}" for number in range(len(pads))]
            for level, rail in ((supply.vdd, 0.0), (0.0, supply.iovdd)):
                runs += [f"alter vc2p dc = {level:g}", f"alter vrail dc = {rail:g}", "op"]
                for number in range(len(pads)):
                    runs.append(f"echo sag {number} {temp:g} {ohm:g} {'high' if level else 'low'} $&v(pad{number})")
                runs.append("destroy all")
    sections = supply.sections
    return DECK.format(
        instances="\n".join(instances),
        runs="\n".join(runs),
        options=spice.OPTIONS,
        **sections,
    )


def measure(pads, supply=SLOWEST, resistances=CANDIDATES_OHM):
    """Sag as a share of the swing, by (pad, temperature, ohm, driven level)."""
    kit = Kit()
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
        (folder / "pads.spi").write_text(generate(kit))
        (folder / "pull.sp").write_text(deck(pads, supply, resistances))
        result = subprocess.run(
            ["ngspice", "-b", "pull.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment()
        )
    if "source stepping failed" in result.stdout + result.stderr:
        raise spice.SpiceError("an operating point of the pull deck did not converge by gmin or source stepping")
    sags = {}
    for number, temp, ohm, level, volts in re.findall(
        r"^sag (\d+) (\S+) (\S+) (high|low) (\S+)$", result.stdout, re.M
    ):
        volts = float(volts)
        sag = (supply.iovdd - volts) / supply.iovdd if level == "high" else volts / supply.iovdd
        sags[(pads[int(number)], float(temp), float(ohm), level)] = sag
    expected = len(pads) * len(supply.temperatures) * len(resistances) * 2
    if len(sags) != expected:
        raise spice.SpiceError(
            f"the pull deck printed {len(sags)} of {expected} levels: {result.stderr.strip()[-500:]}"
        )
    return sags


def choose(sags, pad, resistances=CANDIDATES_OHM):
    """The smallest pull whose worst sag over temperatures and levels stays under the limit."""
    for ohm in sorted(resistances):
        worst = max(sag for (name, _, value, _), sag in sags.items() if name == pad and value == ohm)
        if worst < SAG_LIMIT:
            return ohm, worst
    raise ValueError(f"{pad}: no pull up to {max(resistances):g} ohm keeps the sag under {SAG_LIMIT * 100:g} %")


def main(argv=None):
    argparse.ArgumentParser(prog="ilpadcorner.pull").parse_args(argv)
    pads = three_state_pads()
    sags = measure(pads)
    print(f"pull sizing at {SLOWEST.name}, {', '.join(f'{t:g} C' for t in SLOWEST.temperatures)}")
    print("pad  pull_ohm  worst_sag_pct  in_pads_py")
    failed = False
    for pad in pads:
        ohm, worst = choose(sags, pad)
        same = ohm == PADS[pad].pull_ohm
        failed = failed or not same
        print(f"{pad}  {ohm:g}  {worst * 100:.2f}  {'yes' if same else 'no, ' + format(PADS[pad].pull_ohm, 'g')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
