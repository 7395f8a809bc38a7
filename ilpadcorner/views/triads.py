"""Min:typ:max triads over the triad set, and the positions of Liberty's delay tables in a
specify path."""

from dataclasses import dataclass

POSITIONS = ("0-1", "1-0", "0-z", "z-1", "1-z", "z-0")

# no enable edge can cause 0-1 or 1-0, so an enable path repeats z-1 and z-0 there
SLOTS = {
    ("combinational", "cell_rise"): ("0-1",),
    ("combinational", "cell_fall"): ("1-0",),
    ("three_state_enable", "cell_rise"): ("z-1", "0-1"),
    ("three_state_enable", "cell_fall"): ("z-0", "1-0"),
    ("three_state_disable", "cell_rise"): ("0-z",),
    ("three_state_disable", "cell_fall"): ("1-z",),
}


class TriadError(Exception):
    pass


@dataclass(frozen=True)
class Triad:
    minimum: float
    typical: float
    maximum: float
    # the corners that gave min and max
    fastest: str
    slowest: str


def triad(values, typical):
    """values maps each corner of the triad set to its figure."""
    if len(values) != 3:
        raise TriadError(f"a triad needs three corners, and has {sorted(values)}")
    if typical not in values:
        raise TriadError(f"the typical corner {typical} is not among {sorted(values)}")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return Triad(values[least], values[typical], values[greatest], least, greatest)


def positions(tables):
    """A path's positions from its delay tables, {(timing_type, table): value}: two for a path
    whose output never goes to Z, else all six."""
    filled = {}
    for key, value in tables.items():
        if key not in SLOTS:
            raise TriadError(f"no position for {key[1]} of a {key[0]} arc")
        for position in SLOTS[key]:
            if position in filled:
                raise TriadError(f"two tables fill position {position}")
            filled[position] = value
    used = POSITIONS[:2] if set(filled) <= set(POSITIONS[:2]) else POSITIONS
    missing = [position for position in used if position not in filled]
    if missing:
        raise TriadError(f"the path has no value for position {', '.join(missing)}")
    return [filled[position] for position in used]
