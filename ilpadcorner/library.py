"""Reading our own Liberty back: a pad's arc tables and pin capacitances."""

from pathlib import Path

from .kit import read_library
from .pads import ARC_PINS
from .tables import TableError, from_group

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibraryError(Exception):
    pass


def library_path(build, corner):
    """Where make writes one operating corner's merged library."""
    return Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"


def checked_path(build, corner):
    """The corner's library of every pad, which our own checks read: the merge writes it beside
    the library proper, which leaves out the pads that the pending list names."""
    return Path(build) / "liberty" / corner / "all" / f"ilpadcorner_{corner}.lib"


def cell(library, pad, path, error=LibraryError):
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == pad]
    if not cells:
        raise error(f"{path} has no cell {pad}")
    return cells[0]


def pin(cell_group, name, path, error=LibraryError):
    pins = cell_group.get_groups("pin", name)
    if not pins:
        raise error(f"{path}: {cell_group.args[0]} has no pin {name}")
    return pins[0]


def arc_tables(library_path, pad, arc, error=LibraryError, library=None):
    """The delay and transition tables of one arc class; library is the parsed file, where
    the caller has it already."""
    path = Path(library_path)
    library = library or read_library(path, error)
    pad_cell = cell(library, pad, path, error)
    pin_name, related, timing_type = ARC_PINS[arc]
    for timing in pin(pad_cell, pin_name, path, error).get_groups("timing"):
        if str(timing.get("timing_type")) == timing_type and str(timing.get("related_pin")).strip('"') == related:
            tables = {}
            for kind in TABLES:
                groups = timing.get_groups(kind)
                if not groups:
                    raise error(f"{path}: {pad} has no {kind} on its {arc} arc")
                try:
                    tables[kind] = from_group(groups[0])
                except (TableError, KeyError, ValueError) as reason:
                    raise error(f"{path}: {pad} {kind} on its {arc} arc is not a table: {reason}") from None
            return tables
    raise error(f"{path}: {pad} has no {timing_type} arc from {related} to {pin_name}")


def pin_capacitance(library, pad, name, path, error=LibraryError):
    value = pin(cell(library, pad, path, error), name, path, error).get("capacitance")
    if value is None:
        raise error(f"{path}: {pad} pin {name} has no capacitance")
    try:
        return float(value)
    except ValueError:
        raise error(f"{path}: {pad} pin {name} has capacitance {value!r}, which is not a number") from None
