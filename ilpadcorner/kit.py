"""Reading the process kit: pad names, netlist ports, Liberty header conventions."""

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


IO_LIBRARY = "sg13g2_io"

# thresholds and derate that every measurement follows
HEADER_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

TIME_SCALE = {"1ps": 1e-12, "1ns": 1e-9, "1us": 1e-6}
CAP_SCALE = {"ff": 1e-15, "pf": 1e-12}
POWER_SCALE = {"1pw": 1e-12, "1nw": 1e-9, "1uw": 1e-6, "1mw": 1e-3}
VOLTAGE_SCALE = {"1v": 1.0, "1mv": 1e-3}


@dataclass
class Header:
    """Conventions of a shipped Liberty file that our own files must match."""

    path: Path
    thresholds: dict
    units: dict
    capacitive_load_unit: tuple
    grids: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)
    power_templates: dict = field(default_factory=dict)

    @property
    def time_scale(self):
        return TIME_SCALE[self.units["time_unit"].lower()]

    @property
    def cap_scale(self):
        value, unit = self.capacitive_load_unit
        return float(value) * CAP_SCALE[unit.lower()]

    @property
    def leakage_scale(self):
        return POWER_SCALE[self.units["leakage_power_unit"].lower()]

    @property
    def energy_scale(self):
        # internal_power tables are in capacitive_load_unit times voltage_unit squared
        return self.cap_scale * VOLTAGE_SCALE[self.units["voltage_unit"].lower()] ** 2

    def fraction(self, key):
        return self.thresholds[key] / 100.0

    def power_template(self, pad, pin, related_pin):
        try:
            return self.power_templates[pad][(pin, related_pin)]
        except KeyError:
            raise KitError(
                f"{self.path}: no internal_power table from {related_pin} to {pin} in cell {pad}"
            ) from None

    def grid(self, pad, pin, related_pin, timing_type):
        try:
            return self.grids[pad][(pin, related_pin, timing_type)]
        except KeyError:
            raise KitError(
                f"{self.path}: no {timing_type} table from {related_pin} to {pin} in cell {pad}"
            ) from None


class Kit:
    def __init__(self, name="ihp-sg13g2", pdk_root=None):
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.name = name
        self.root = root / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found: {self.root} is not a directory")
        self.io = self.root / "libs.ref" / IO_LIBRARY
        self.models = self.root / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.root / "libs.tech" / "ngspice" / ".spiceinit"
        self.spice = self.io / "spice" / f"{IO_LIBRARY}.spi"
        self.celllist = self.io / "doc" / f"{IO_LIBRARY}.celllist"
        self.lef = self.io / "lef" / f"{IO_LIBRARY}.lef"
        self.verilog = self.io / "verilog" / f"{IO_LIBRARY}.v"
        for path in (self.spice, self.celllist, self.lef, self.verilog, self.models, self.spiceinit):
            if not path.exists():
                raise KitError(f"kit {name} is incomplete: {path} is missing")
        self._ports = None

    def liberty(self, corner):
        path = self.io / "lib" / f"{IO_LIBRARY}_{corner}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name} ships no Liberty for {corner}: {path} is missing")
        return path

    def subckt_ports(self):
        if self._ports is None:
            ports = {}
            for line in self.spice.read_text().splitlines():
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    ports[words[1]] = words[2:]
            self._ports = ports
        return self._ports

    def cell_list(self):
        return [line.strip() for line in self.celllist.read_text().splitlines() if line.strip()]

    def confirm_pads(self, pads):
        ports = self.subckt_ports()
        listed = set(self.cell_list())
        for pad in pads:
            if pad not in ports:
                raise KitError(f"pad {pad} is not a subcircuit of {self.spice}")
            if pad not in listed:
                raise KitError(f"pad {pad} is not in the cell list {self.celllist}")

    def ports(self, pad):
        self.confirm_pads([pad])
        return list(self.subckt_ports()[pad])

    def verilog_ports(self, pad):
        """(name, direction) of each port of the kit's Verilog module, in its order."""
        text = self.verilog.read_text()
        match = re.search(rf"^module\s+{re.escape(pad)}\s*\(([^)]*)\);(.*?)^endmodule", text, re.M | re.S)
        if not match:
            raise KitError(f"pad {pad} has no module in {self.verilog}")
        names = [name.strip() for name in match.group(1).split(",")]
        directions = dict(
            (name, direction) for direction, name in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", match.group(2), re.M)
        )
        missing = [name for name in names if name not in directions]
        if missing:
            raise KitError(f"{self.verilog}: {pad} declares no direction for {', '.join(missing)}")
        return [(name, directions[name]) for name in names]

    def area(self, pad):
        text = self.lef.read_text()
        match = re.search(
            rf"^MACRO\s+{re.escape(pad)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
            text,
            re.M | re.S,
        )
        if not match:
            raise KitError(f"pad {pad} has no SIZE in {self.lef}")
        return round(float(match.group(1)) * float(match.group(2)), 4)

    def version(self):
        """Changelog heading plus a digest of every file a deck reads from the kit."""
        changelog = self.root / "CHANGELOG.md"
        heading = "unknown"
        if changelog.is_file():
            for line in changelog.read_text().splitlines():
                if line.startswith("## ["):
                    heading = line[3:].strip()
                    break
        digest = hashlib.sha256()
        files = sorted(self.models.glob("*.lib")) + sorted(
            (self.root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi")
        )
        for path in files + [self.spice, self.spiceinit]:
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
        return f"{self.name} {heading} sha256:{digest.hexdigest()[:16]}"


def read_library(path, error=KitError):
    """A parsed Liberty file, or the given error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"Liberty file {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as reason:
        raise error(f"Liberty file {path} does not parse: {reason}") from None


def _number_list(text):
    return [float(word) for word in str(text).replace('"', "").split(",") if word.strip()]


def read_header(path, pads=()):
    """Thresholds, units and each pad pin's index grids from a shipped Liberty file."""
    path = Path(path)
    library = read_library(path)

    thresholds = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"Liberty header {path} has no {key}")
        thresholds[key] = float(value)
    units = {}
    for key in UNIT_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"Liberty header {path} has no {key}")
        units[key] = str(value).strip('"')
    load_unit = library.get("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"Liberty header {path} has no capacitive_load_unit")
    if str(units["time_unit"]).lower() not in TIME_SCALE:
        raise KitError(f"Liberty header {path}: time_unit {units['time_unit']} is not understood")

    header = Header(path, thresholds, units, (float(load_unit[0]), str(load_unit[1])))
    for template in library.get_groups("lu_table_template") + library.get_groups(
        "power_lut_template"
    ):
        header.templates[str(template.args[0])] = template.group_name

    cells = {str(cell.args[0]): cell for cell in library.get_groups("cell")}
    for pad in pads:
        if pad not in cells:
            raise KitError(f"Liberty header {path} has no cell {pad}")
        grids = {}
        for pin in cells[pad].get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin", "")).strip('"')
                timing_type = str(timing.get("timing_type", "combinational"))
                tables = timing.get_groups("cell_rise") + timing.get_groups("cell_fall")
                if not tables:
                    continue
                table = tables[0]
                index_1 = table.get("index_1")
                index_2 = table.get("index_2")
                if index_1 is None or index_2 is None:
                    raise KitError(
                        f"Liberty header {path}: cell {pad} pin {pin.args[0]} has a table without indexes"
                    )
                grids[(str(pin.args[0]), related, timing_type)] = (
                    _number_list(index_1[0]),
                    _number_list(index_2[0]),
                    str(table.args[0]),
                )
            for power in pin.get_groups("internal_power"):
                related = str(power.get("related_pin", "")).strip('"')
                tables = power.get_groups("rise_power") + power.get_groups("fall_power")
                if related and tables:
                    header.power_templates.setdefault(pad, {})[(str(pin.args[0]), related)] = str(
                        tables[0].args[0]
                    )
        header.grids[pad] = grids
    return header


def header_corner(kit, corner_set, supply):
    """The kit corner whose Liberty gives a supply corner its conventions and grids: the
    first of its own corners that the kit ships, else the set's kit_header."""
    for temp in supply.temperatures + supply.held_out:
        name = supply.operating(temp)
        if (kit.io / "lib" / f"{IO_LIBRARY}_{name}.lib").is_file():
            return name
    return corner_set.kit_header


def supply_header(kit, corner_set, supply, pads=None):
    return read_header(kit.liberty(header_corner(kit, corner_set, supply)), corner_set.pads if pads is None else pads)
