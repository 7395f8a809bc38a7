"""Index grids: the kit's for each pad pin, with the points that the grid study added."""

import tomllib
from pathlib import Path

from .pads import ARC_PINS

FOLDER = Path(__file__).resolve().parent.parent / "grids"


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


def grid(header, pad, arc, folder=FOLDER):
    """Slews and loads of one arc class: the kit's points and the added ones, in order."""
    slews, loads, _ = header.grid(pad, *ARC_PINS[arc])
    extra = added(pad, folder).get(arc, {})
    for name, kit_points, more in (("slew", slews, extra.get("slews", [])), ("load", loads, extra.get("loads", []))):
        for point in more:
            if not kit_points[0] < point < kit_points[-1]:
                raise GridError(f"{pad} {arc}: added {name} {point} lies outside the kit's grid")
    return sorted(set(slews) | set(extra.get("slews", []))), sorted(set(loads) | set(extra.get("loads", [])))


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
