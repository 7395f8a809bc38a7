"""Three-state and bidirectional pads settle as their Liberty function and three_state say.

This stands in for signoff's logic check of these pads, whose pull cannot bring a
disabled pad within 10 % of a rail (doc/three_state.rst).
"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import sympy
from liberty.types import parse_boolean_function

from .. import corners, spice
from ..kit import Kit, read_library
from ..library import checked_path
from ..pads import PADS

# outputs must settle within this share of their swing from a rail
RAIL_SHARE = 0.1
# a pad forced from outside, as an input
DRIVE_OHM = 1.0
# a pull to the rail the driver should not be at; a 4 mA driver held its level within
# 0.83 % of the swing against it at ss, 1.08 V and 3.0 V, 125 C (run of 2026-12-20)
PULL_OHM = 50e3


class CheckError(Exception):
    pass


def evaluate(expression, levels):
    """A Liberty function of pins, with levels as {pin: bool}."""
    function = parse_boolean_function(expression)
    names = {str(symbol.name) for symbol in function.free_symbols}
    missing = names - set(levels)
    if missing:
        raise CheckError(f"function {expression!r} reads {sorted(missing)}, which the state does not set")
    return bool(function.subs({sympy.Symbol(name): levels[name] for name in names}))


def views(library_path, pad):
    path = Path(library_path)
    library = read_library(path, CheckError)
    for cell in library.get_groups("cell"):
        if str(cell.args[0]) == pad:
            pins = {str(pin.args[0]): pin for pin in cell.get_groups("pin")}
            result = {}
            for name, pin in pins.items():
                for key in ("function", "three_state"):
                    if pin.get(key) is not None:
                        result[(name, key)] = str(pin[key]).strip('"')
            if ("pad", "three_state") not in result:
                raise CheckError(f"{path}: {pad} has no three_state on its pad pin")
            return result
    raise CheckError(f"{path} has no cell {pad}")


def states(pad):
    """(c2p, c2p_en, what holds the pad, its rail): pulls against the driver, and drives."""
    result = []
    for enable in (True, False):
        for data in (False, True):
            result.append((data, enable, "pull", not data))
    if "input" in PADS[pad].arcs:
        for level in (False, True):
            result.append((False, False, "drive", level))
    return result


def judge(readings, swing):
    """readings of (name, volts, expected bool or None for a pad left to its pull rail)."""
    failures = []
    for name, volts, expected, rail in readings:
        target = swing[rail] if expected else 0.0
        if abs(volts - target) > RAIL_SHARE * swing[rail]:
            failures.append(f"{name}: {volts:.3f} V where {'1' if expected else '0'} is within {RAIL_SHARE * swing[rail]:.3f} V of {target:g} V")
    return failures


def simulate(pad, supply, temp, pull_ohm):
    kit = Kit()
    ports = kit.ports(pad)
    nets = {port: port for port in ports}
    lines = [
        f"* {pad} in each static state",
        f".lib cornerMOSlv.lib {supply.sections['mos']}",
        f".lib cornerMOShv.lib {supply.sections['mos']}",
        f".lib cornerDIO.lib {supply.sections['dio']}",
        f".lib cornerRES.lib {supply.sections['res']}",
        f".lib cornerCAP.lib {supply.sections['cap']}",
        ".include pads.spi",
        f".options {spice.OPTIONS}",
        f"Xdut {' '.join(nets[port] for port in ports)} {pad}",
        f"Vvdd vdd 0 {supply.vdd}",
        "Vvss vss 0 0",
        f"Viovdd iovdd 0 {supply.iovdd}",
        "Viovss iovss 0 0",
        "Vc2p c2p 0 0",
        "Vc2p_en c2p_en 0 0",
        "Vrail rail 0 0",
        f"Rhold pad rail {pull_ohm:g}",
    ]
    if "p2c" in ports:
        lines.append("Cp2c p2c 0 1f")
    control = [".control", "set num_threads=1", "option noinit", f"option temp={temp:g}"]
    for number, (data, enable, hold, rail) in enumerate(states(pad)):
        control += [
            f"alter vc2p dc = {supply.vdd if data else 0:g}",
            f"alter vc2p_en dc = {supply.vdd if enable else 0:g}",
            f"alter vrail dc = {supply.iovdd if rail else 0:g}",
            f"alter rhold = {DRIVE_OHM if hold == 'drive' else pull_ohm:g}",
            "op",
            f"echo state {number} pad $&v(pad)" + (f" p2c $&v(p2c)" if "p2c" in ports else ""),
            "destroy all",
        ]
    control += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
        from ..netlist import generate

        (folder / "pads.spi").write_text(generate(kit))
        (folder / "states.sp").write_text("\n".join(lines + control) + "\n")
        result = subprocess.run(
            ["ngspice", "-b", "states.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment()
        )
    readings = {}
    for number, rest in re.findall(r"^state (\d+) (pad .*)$", result.stdout, re.M):
        words = rest.split()
        readings[int(number)] = {words[k]: float(words[k + 1]) for k in range(0, len(words), 2)}
    if "source stepping failed" in result.stdout + result.stderr or len(readings) != len(states(pad)):
        raise CheckError(f"{pad}: {len(readings)} of {len(states(pad))} operating points were found")
    return readings


def check(pad, library, supply, temp):
    found = views(library, pad)
    readings = simulate(pad, supply, temp, PULL_OHM)
    rows = []
    swing = {"pad": supply.iovdd, "p2c": supply.vdd}
    for number, (data, enable, hold, rail) in enumerate(states(pad)):
        levels = {"c2p": data, "c2p_en": enable}
        pad_level = rail
        if hold == "pull" and not evaluate(found[("pad", "three_state")], levels):
            pad_level = evaluate(found[("pad", "function")], levels)
        label = f"{pad} c2p={int(data)} c2p_en={int(enable)} {hold} to {int(rail)}"
        rows.append((f"{label}: pad", readings[number]["pad"], pad_level, "pad"))
        if ("p2c", "function") in found:
            expected = evaluate(found[("p2c", "function")], {"pad": pad_level})
            rows.append((f"{label}: p2c", readings[number]["p2c"], expected, "p2c"))
    return rows, judge(rows, swing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.three_state")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    pads = [pad for pad in corner_set.pads if PADS[pad].three_state]
    if not pads:
        print("FAIL no three-state pad in the set, so nothing was checked")
        return 1
    failed = False
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        library = checked_path(args.build, corner)
        for pad in pads:
            try:
                rows, failures = check(pad, library, supply, temp)
            except (CheckError, spice.SpiceError) as error:
                print(f"FAIL {corner}: {error}")
                failed = True
                continue
            for name, volts, expected, _ in rows:
                print(f"{corner} {name}: {volts:.3f} V, expected {int(expected)}")
            for failure in failures:
                print(f"FAIL {corner} {failure}")
            failed = failed or bool(failures)
    print("FAIL check-three-state" if failed else "PASS check-three-state")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
