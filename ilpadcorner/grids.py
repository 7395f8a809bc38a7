"""Index grids: the kit's for each pad pin, with the points that the grid study added."""

import tomllib
from pathlib import Path

from .pads import ARC_PINS

FOLDER = Path(__file__).resolve().parent.parent / "grids"
# where an arc class's index reaches past the kit's grid (the plan, Tables and interpolation)
REACH = "reach.toml"
REACH_KEYS = {"first_load", "last_slew"}


class GridError(Exception):
    pass


def added(pad, folder=FOLDER):
    path = Path(folder) / f"{pad}.toml"
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"grid file {path} does not parse: {error}") from None
    for arc, points in data.items():
        if arc not in ARC_PINS or set(points) - {"slews", "loads"}:
            raise GridError(f"grid file {path}: {arc} is not an arc class with slews and loads")
    return data


def reach(folder=FOLDER):
    """Per arc class, the first load and the last slew that its index reaches past the
    kit's: what a real ring reads (grids/reach.toml). An arc class that it does not name
    keeps the kit's ends."""
    path = Path(folder) / REACH
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"reach file {path} does not parse: {error}") from None
    for arc, ends in data.items():
        if arc not in ARC_PINS or not isinstance(ends, dict) or not ends or set(ends) - REACH_KEYS:
            raise GridError(f"reach file {path}: {arc} is not an arc class with first_load or last_slew")
        for key, value in ends.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise GridError(f"reach file {path}: {arc} {key} must be a positive number, and is {value!r}")
    return data


def ends(header, pad, arc, folder=FOLDER):
    """The first and last slew and load of an arc class's grid: the kit's, or the reach
    where it lies beyond them."""
    slews, loads, _ = header.grid(pad, *ARC_PINS[arc])
    past = reach(folder).get(arc, {})
    first_load = past.get("first_load", loads[0])
    last_slew = past.get("last_slew", slews[-1])
    if first_load > loads[0]:
        raise GridError(f"{pad} {arc}: the reach's first load {first_load} lies above the kit's first, {loads[0]}")
    if last_slew < slews[-1]:
        raise GridError(f"{pad} {arc}: the reach's last slew {last_slew} lies below the kit's last, {slews[-1]}")
    return (slews[0], last_slew), (first_load, loads[-1])


def grid(header, pad, arc, folder=FOLDER):
    """Slews and loads of one arc class: the kit's points, the ends of its reach and the
    added ones, in order. Every kit point stays."""
    slews, loads, _ = header.grid(pad, *ARC_PINS[arc])
    (first_slew, last_slew), (first_load, last_load) = ends(header, pad, arc, folder)
    slews, loads = set(slews) | {last_slew}, set(loads) | {first_load}
    extra = added(pad, folder).get(arc, {})
    for name, low, high, more in (
        ("slew", first_slew, last_slew, extra.get("slews", [])),
        ("load", first_load, last_load, extra.get("loads", [])),
    ):
        for point in more:
            if not low < point < high:
                raise GridError(f"{pad} {arc}: added {name} {point} lies outside the grid's ends, {low} to {high}")
    return sorted(slews | set(extra.get("slews", []))), sorted(loads | set(extra.get("loads", [])))


def session_grid(header, pad, arc, folder=FOLDER):
    """The grid that a session simulates: a disable edge holds its pad, which never charges
    its load, so its delay is simulated at the first load alone and written over slew."""
    slews, loads = grid(header, pad, arc, folder)
    return (slews, loads[:1]) if arc == "disable" else (slews, loads)


def slew_template(slews):
    return f"delay_template_{len(slews)}x1"


def templates(header, pad, arc, folder=FOLDER):
    """Delay and power template names; a grid that gained points gets templates of its own size."""
    pin, related, timing_type = ARC_PINS[arc]
    kit_slews, kit_loads, delay = header.grid(pad, pin, related, timing_type)
    power = header.power_template(pad, pin, related)
    slews, loads = grid(header, pad, arc, folder)
    if (len(slews), len(loads)) == (len(kit_slews), len(kit_loads)):
        return delay, power
    size = f"{len(slews)}x{len(loads)}"
    return f"delay_template_{size}", f"power_template_{size}"
