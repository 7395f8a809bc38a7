"""A pad ring: its structural netlist, its board loads and slews, and the paths through it."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import corners
from .corners import KIT_PROCESS
from .pads import PADS


class RingError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict

    @property
    def is_pad(self):
        return self.cell in PADS


@dataclass
class TimedPath:
    name: str
    launch: str
    through: str
    endpoint: str
    edges: list
    cells: list
    slew: str = None
    precharge: str = None


@dataclass
class Ring:
    path: Path
    design: Path
    constraints: Path
    top: str
    corner_set: Path
    ports: dict
    instances: dict
    loads: dict
    transitions: dict
    period: float
    paths: list = field(default_factory=list)

    def pads(self):
        return [instance for instance in self.instances.values() if instance.is_pad]

    def net_of(self, pin):
        """The net on an instance pin (instance/PIN) or on a port."""
        if "/" not in pin:
            if pin not in self.ports:
                raise RingError(f"{self.design}: no port {pin}")
            return pin
        name, pin_name = pin.split("/", 1)
        if name not in self.instances or pin_name not in self.instances[name].pins:
            raise RingError(f"{self.design}: no pin {pin}")
        return self.instances[name].pins[pin_name]


# structural Verilog as the ring is written: ports, wires and instances with named pins
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", re.S)
DIRECTION = re.compile(r"\b(input|output|inout)\s+([\w\s,]+);")
WIRE = re.compile(r"\bwire\s+[\w\s,]+;")
PIN = r"\.\w+\s*\(\s*\w*\s*\)"
INSTANCE = re.compile(rf"(\w+)\s+(\w+)\s*\(\s*({PIN}(?:\s*,\s*{PIN})*)\s*\)\s*;")
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")


def read_netlist(path, top):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    modules = {match.group(1): match for match in MODULE.finditer(text)}
    if top not in modules:
        raise RingError(f"{path} has no module {top}")
    header, body = modules[top].group(2), modules[top].group(3)
    names = [name.strip() for name in header.split(",") if name.strip()]
    ports = {}
    for direction, listed in DIRECTION.findall(body):
        for name in listed.split(","):
            ports[name.strip()] = direction
    if sorted(ports) != sorted(names):
        raise RingError(f"{path}: the ports of {top} and their declarations differ")
    instances = {}
    rest = WIRE.sub("", DIRECTION.sub("", body))
    for cell, name, connections in INSTANCE.findall(rest):
        if name in instances:
            raise RingError(f"{path}: instance {name} appears twice")
        instances[name] = Instance(name, cell, dict(CONNECTION.findall(connections)))
    leftover = INSTANCE.sub("", rest).strip()
    if leftover:
        raise RingError(f"{path}: cannot read {leftover.splitlines()[0][:80]!r}")
    return ports, instances


# the constraints that the path decks repeat in ngspice
SET_LOAD = re.compile(r"^set_load\s+(\S+)\s+\[get_(ports|nets)\s+(\w+)\]\s*$")
SET_TRANSITION = re.compile(r"^set_input_transition\s+(\S+)\s+\[get_ports\s+\{?([\w\s]+?)\}?\]\s*$")
CLOCK = re.compile(r"^create_clock\s+-name\s+(\w+)\s+-period\s+(\S+)\s+\[get_ports\s+(\w+)\]\s*$")
CLOCK_TRANSITION = re.compile(r"^set_clock_transition\s+(\S+)\s+\[get_clocks\s+(\w+)\]\s*$")
KNOWN = ("set_input_delay", "set_output_delay")


def read_constraints(path):
    """Loads, port slews and the clock period. An ideal clock reaches the flops with its
    set_clock_transition, and the path decks ramp the clock port by its input transition,
    so the two must be equal."""
    loads, transitions, period, clock, clock_transition = {}, {}, None, None, None
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        try:
            if match := SET_LOAD.match(line):
                loads[match.group(3)] = float(match.group(1))
            elif match := SET_TRANSITION.match(line):
                for port in match.group(2).split():
                    transitions[port] = float(match.group(1))
            elif match := CLOCK.match(line):
                clock, period, clock_port = match.group(1), float(match.group(2)), match.group(3)
            elif match := CLOCK_TRANSITION.match(line):
                clock_transition = (match.group(2), float(match.group(1)))
            elif not line.startswith(KNOWN):
                raise RingError(f"{path} line {number}: cannot read {line!r}")
        except ValueError:
            raise RingError(f"{path} line {number}: {line!r} holds a value that is not a number") from None
    if period is None:
        raise RingError(f"{path} creates no clock")
    if clock_transition is None or clock_transition[0] != clock:
        raise RingError(f"{path} sets no clock transition of {clock}")
    if clock_transition[1] != transitions.get(clock_port):
        raise RingError(
            f"{path}: the clock transition {clock_transition[1]} of {clock} differs from the input transition "
            f"{transitions.get(clock_port)} of its port {clock_port}"
        )
    return loads, transitions, period


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"ring {path}: {error}") from None
    root = Path(".")
    try:
        design, constraints = root / data["design"], root / data["constraints"]
        top, corner_set = data["top"], root / data["corner_set"]
        entries = data["path"]
    except KeyError as error:
        raise RingError(f"ring {path} has no {error.args[0]}") from None
    for file in (design, constraints, corner_set):
        if not file.is_file():
            raise RingError(f"ring {path}: {file} is missing")
    ports, instances = read_netlist(design, top)
    loads, transitions, period = read_constraints(constraints)
    ring = Ring(path, design, constraints, top, corner_set, ports, instances, loads, transitions, period)
    for net in loads:
        if net not in ports and not any(net in instance.pins.values() for instance in instances.values()):
            raise RingError(f"{constraints}: set_load names {net}, which is no net of {top}")
    for entry in entries:
        try:
            item = TimedPath(**entry)
        except TypeError as error:
            raise RingError(f"ring {path}: path {entry.get('name')}: {error}") from None
        for pin in (item.through, item.endpoint, item.slew or item.endpoint):
            ring.net_of(pin)
        for cell in [item.launch] + item.cells:
            if cell not in instances:
                raise RingError(f"ring {path}: path {item.name} names {cell}, which is no instance of {top}")
        if not set(item.edges) <= {"rise", "fall"} or not item.edges:
            raise RingError(f"ring {path}: path {item.name} has edges {item.edges}, not rise and fall")
        if item.precharge not in (None, "iovss", "iovdd"):
            raise RingError(f"ring {path}: path {item.name} precharges to {item.precharge}, not iovss or iovdd")
        # the enable moves a precharged pad once, away from its precharge
        if item.precharge and item.edges != ["rise" if item.precharge == "iovss" else "fall"]:
            raise RingError(f"ring {path}: path {item.name} precharged to {item.precharge} cannot time {' and '.join(item.edges)}")
        ring.paths.append(item)
    return ring


def files(path):
    """top, design and constraints that a ring file names, read without the netlist, so
    that make's variables do not hang on a netlist or constraint that cannot be read."""
    try:
        data = tomllib.loads(Path(path).read_text())
        return data["top"], data["design"], data["constraints"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise RingError(f"ring {path}: {error}") from None


def rings_of(corner_set_path, folder="rings"):
    """The ring whose triad set comes from a corner set, by the path of its file, as a list
    of one or none. The views of a set hold one ring, because the SDF writer and the checks
    keep one ring's files under build/sdf and build/check-paths."""
    found = []
    for path in sorted(Path(folder).glob("*.toml")):
        try:
            named = tomllib.loads(path.read_text()).get("corner_set")
        except tomllib.TOMLDecodeError as error:
            raise RingError(f"ring {path}: {error}") from None
        if named is not None and Path(named).resolve() == Path(corner_set_path).resolve():
            found.append(path)
    if len(found) > 1:
        raise RingError(f"{', '.join(map(str, found))} all name {corner_set_path}, and a set holds one ring")
    return found


STDCELL = "sg13g2_stdcell"


def stdcell_liberty(kit, corner_set, corner):
    """The kit's standard-cell Liberty at one operating corner of a set: same process, core
    supply and temperature, as in sg13g2_stdcell_slow_1p08V_125C.lib."""
    for supply, temp in corner_set.every_corner():
        if supply.operating(temp) == corner:
            volts = f"{supply.vdd:.2f}".replace(".", "p")
            celsius = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
            name = f"{STDCELL}_{KIT_PROCESS[supply.process]}_{volts}V_{celsius}C.lib"
            path = kit.root / "libs.ref" / STDCELL / "lib" / name
            if not path.is_file():
                raise RingError(f"kit {kit.name} ships no standard-cell Liberty for {corner}: {path} is missing")
            return path
    raise RingError(f"{corner_set.path} has no corner {corner}")


def stdcell_spice(kit):
    path = kit.root / "libs.ref" / STDCELL / "spice" / f"{STDCELL}.spice"
    if not path.is_file():
        raise RingError(f"kit {kit.name} is incomplete: {path} is missing")
    return path


def run_sta(ring, corner_set, corner, liberty, script, log, **variables):
    """OpenSTA on the ring at one corner, with the kit's standard cells of that corner beside
    our library: the script reads STDCELL, LIBERTY, DESIGN, TOP and SDC, and the variables
    given. The log goes to log; returns the exit code and the log's text."""
    if shutil.which("sta") is None:
        raise RingError("sta (OpenSTA) is not on PATH")
    liberty = Path(liberty)
    if not liberty.is_file():
        raise RingError(f"Liberty file {liberty} is missing")
    # imported here, because make's own Python reads rings without the venv's packages
    from .kit import Kit, KitError

    try:
        stdcell = stdcell_liberty(Kit(), corner_set, corner)
    except KitError as error:
        raise RingError(str(error)) from None
    environment = {
        **os.environ,
        "STDCELL": str(stdcell),
        "LIBERTY": str(liberty.resolve()),
        "DESIGN": str(ring.design.resolve()),
        "TOP": ring.top,
        "SDC": str(ring.constraints.resolve()),
        **{name: str(value) for name, value in variables.items()},
    }
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    return result.returncode, text


def triad_set(ring):
    corner_set = corners.load(ring.corner_set)
    if corner_set.views is None:
        raise RingError(f"{ring.corner_set} has no [views] section, so it names no triad set")
    return corner_set
