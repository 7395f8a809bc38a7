"""Corner sets: which pads, supply corners and temperatures a build covers."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .pads import ARC_PINS, PADS
from .temperature import InterpolationError, check_held_out, leakage_grid

# kit sections selected by each process
SECTIONS = {
    "tt": {"mos": "mos_tt", "dio": "dio_tt", "res": "res_typ", "cap": "cap_typ"},
    "ss": {"mos": "mos_ss", "dio": "dio_ss", "res": "res_wcs", "cap": "cap_wcs"},
    "ff": {"mos": "mos_ff", "dio": "dio_ff", "res": "res_bcs", "cap": "cap_bcs"},
}
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}
SIGNOFF_CORNER = {"tt": {}, "ss": {"res": "wcs", "cap": "wcs"}, "ff": {"res": "bcs", "cap": "bcs"}}


class CornerError(Exception):
    pass


def volts(value):
    text = f"{value:.2f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return text.replace(".", "p")


def celsius(value):
    text = f"{value:g}"
    return ("m" + text[1:]) if text.startswith("-") else text


@dataclass
class SupplyCorner:
    process: str
    vdd: float
    iovdd: float
    temperatures: list
    held_out: list = field(default_factory=list)

    @property
    def name(self):
        return f"{KIT_PROCESS[self.process]}_{volts(self.vdd)}V_{volts(self.iovdd)}V"

    def operating(self, temp):
        return f"{self.name}_{celsius(temp)}C"

    @property
    def sections(self):
        return SECTIONS[self.process]

    @property
    def leakage_temperatures(self):
        """Temperatures of the leakage grid besides the swept ones (temperature.leakage_grid)."""
        return leakage_grid(self.temperatures, self.held_out)

    def signed_off(self):
        return [self.operating(temp) for temp in self.temperatures + self.held_out]


@dataclass
class Fault:
    """A planted deck fault: its patch, and the one pad and swept corner that its rebuild covers."""

    name: str
    patch: str
    corner: str
    pad: str


@dataclass
class ViewFault:
    """A planted fault of the Verilog writer: its patch, and what make check-views prints
    when it catches it."""

    name: str
    patch: str
    says: str


@dataclass
class Views:
    """The triad set of the Verilog and SDF views, and the reference point of each arc class:
    input slew in ns and pad-side load in pF (None for the disable arc, whose held pad
    never charges its load)."""

    triad: list
    typical: str
    reference: dict
    faults: list = field(default_factory=list)


@dataclass
class Scaling:
    """The temperature sweep of the scaling report: every step C over each supply corner's
    range, at the corner points of each arc class's grid and at the reference point of each
    arc class (in the form of the views' reference)."""

    step: float
    reference: dict

    def temperatures(self, supply):
        low, high = min(supply.temperatures + supply.held_out), max(supply.temperatures + supply.held_out)
        count = round((high - low) / self.step)
        if abs(low + count * self.step - high) > 1e-9:
            raise CornerError(f"{supply.name}: {low:g} to {high:g} C is no whole number of {self.step:g} C steps")
        return [float(f"{low + n * self.step:.6g}") for n in range(count + 1)]


@dataclass
class CornerSet:
    path: Path
    name: str
    pads: list
    supplies: list
    kit_header: str
    faults: list = field(default_factory=list)
    views: Views = None
    scaling: Scaling = None

    def supply(self, name):
        for supply in self.supplies:
            if supply.name == name:
                return supply
        raise CornerError(f"{self.path}: no supply corner {name}")

    def operating_corners(self):
        """Swept corners, each simulated for its tables."""
        return [(supply, temp) for supply in self.supplies for temp in supply.temperatures]

    def every_corner(self):
        """Swept and held-out corners: every library that the set writes."""
        return [(supply, temp) for supply in self.supplies for temp in supply.temperatures + supply.held_out]


def config_name(corner_set):
    """signoff's configuration name of a set: the default set's is the project's, another set's carries its own."""
    return "ilpadcorner" if corner_set.name == "ci" else f"ilpadcorner-{corner_set.name}"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"corner set {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"corner set {path} does not parse: {error}") from None

    pads = data.get("pads")
    if not pads:
        raise CornerError(f"corner set {path} names no pads")
    for pad in pads:
        if pad not in PADS:
            raise CornerError(f"corner set {path}: pad {pad} has no arc description")

    supplies = []
    for entry in data.get("supply", []):
        process = entry.get("process")
        if process not in SECTIONS:
            raise CornerError(f"corner set {path}: process {process!r} is not one of tt, ss, ff")
        try:
            supply = SupplyCorner(
                process=process,
                vdd=float(entry["vdd"]),
                iovdd=float(entry["iovdd"]),
                temperatures=[float(t) for t in entry["temperatures"]],
                held_out=[float(t) for t in entry.get("held_out", [])],
            )
        except KeyError as error:
            raise CornerError(f"corner set {path}: supply corner lacks {error}") from None
        for temp in supply.temperatures + supply.held_out:
            if not -40 <= temp <= 125:
                raise CornerError(f"corner set {path}: temperature {temp} C is outside -40 to 125 C")
        try:
            check_held_out(supply.temperatures, supply.held_out)
        except InterpolationError as error:
            raise CornerError(f"corner set {path}: {supply.name}: {error}") from None
        supplies.append(supply)
    if not supplies:
        raise CornerError(f"corner set {path} has no supply corner")
    names = [supply.name for supply in supplies]
    if len(set(names)) != len(names):
        raise CornerError(f"corner set {path}: supply corners repeat: {names}")

    header = data.get("kit_header")
    if not header:
        raise CornerError(f"corner set {path} names no kit_header")
    corner_set = CornerSet(path, path.stem, list(pads), supplies, header)

    swept = [supply.operating(temp) for supply, temp in corner_set.operating_corners()]
    if "views" in data:
        corner_set.views = load_views(path, data["views"], [supply.operating(temp) for supply, temp in corner_set.every_corner()])
    if "scaling" in data:
        corner_set.scaling = load_scaling(path, data["scaling"], corner_set)
    for entry in data.get("fault", []):
        keys = {"name", "patch", "corner", "pad"}
        if set(entry) != keys:
            raise CornerError(f"corner set {path}: a fault needs exactly {sorted(keys)}, and has {sorted(entry)}")
        fault = Fault(**entry)
        if fault.corner not in swept:
            raise CornerError(f"corner set {path}: fault {fault.name} names {fault.corner}, which the set does not sweep")
        if fault.pad not in corner_set.pads:
            raise CornerError(f"corner set {path}: fault {fault.name} names pad {fault.pad}, which the set lacks")
        corner_set.faults.append(fault)
    for entry in data.get("view_fault", []):
        keys = {"name", "patch", "says"}
        if set(entry) != keys:
            raise CornerError(f"corner set {path}: a view fault needs exactly {sorted(keys)}, and has {sorted(entry)}")
        if corner_set.views is None:
            raise CornerError(f"corner set {path}: view fault {entry['name']} needs a [views] section")
        corner_set.views.faults.append(ViewFault(**entry))
    view_faults = corner_set.views.faults if corner_set.views else []
    names = [fault.name for fault in corner_set.faults + view_faults]
    if len(set(names)) != len(names):
        raise CornerError(f"corner set {path}: fault names repeat: {names}")
    return corner_set


def load_views(path, data, corners):
    if set(data) != {"triad", "typical", "reference"}:
        raise CornerError(f"corner set {path}: [views] needs exactly triad, typical and reference, and has {sorted(data)}")
    triad, typical = list(data["triad"]), data["typical"]
    if len(triad) != 3 or len(set(triad)) != 3:
        raise CornerError(f"corner set {path}: the triad set needs three different corners, and has {triad}")
    for corner in triad:
        if corner not in corners:
            raise CornerError(f"corner set {path}: triad corner {corner} is not a corner of the set")
    if typical not in triad:
        raise CornerError(f"corner set {path}: the typical corner {typical} is not in the triad set")
    return Views(triad, typical, load_reference(path, data["reference"], "views"))


def load_reference(path, data, section):
    reference = {}
    for arc in ARC_PINS:
        point = data.get(arc)
        if point is None:
            raise CornerError(f"corner set {path}: [{section}.reference] has no {arc} point")
        keys = {"slew"} if arc == "disable" else {"slew", "load"}
        if set(point) != keys:
            raise CornerError(f"corner set {path}: the {arc} reference point needs exactly {sorted(keys)}, and has {sorted(point)}")
        slew, load = float(point["slew"]), (float(point["load"]) if "load" in point else None)
        if slew <= 0 or (load is not None and load <= 0):
            raise CornerError(f"corner set {path}: the {arc} reference point is not positive")
        reference[arc] = (slew, load)
    extra = set(data) - set(ARC_PINS)
    if extra:
        raise CornerError(f"corner set {path}: [{section}.reference] names {sorted(extra)}, which are no arc classes")
    return reference


def load_scaling(path, data, corner_set):
    """The sweep's reference points are the views' where the set has views, so that the
    report's point is the specify model's."""
    if set(data) != {"step", "reference"}:
        raise CornerError(f"corner set {path}: [scaling] needs exactly step and reference, and has {sorted(data)}")
    step = float(data["step"])
    if step <= 0:
        raise CornerError(f"corner set {path}: the scaling step {step:g} C is not positive")
    scaling = Scaling(step, load_reference(path, data["reference"], "scaling"))
    if corner_set.views is not None and corner_set.views.reference != scaling.reference:
        raise CornerError(f"corner set {path}: [scaling.reference] differs from [views.reference]")
    for supply in corner_set.supplies:
        scaling.temperatures(supply)
    return scaling
