"""The pending list: one row per unmet item, and never an accuracy check."""

import re
import sys
from fnmatch import fnmatchcase
from pathlib import Path

from . import ring
from .leftout import PendingError, read  # noqa: F401 (the list's reader lives beside the merge)
from .corners import CornerError

# accuracy checks fail CI when missed, so none of them may stand on the list
ACCURACY = re.compile(
    r"(^|:)(arcs|reference)(:|$)|check-kit|kit-median|check-paths|timed-path|check-disable|check-reach|unseen|check-playback"
)


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]


def ring_rows(rows, name, pads, triad):
    """(key, pad, corner) of every row that leaves a ring pad out of a triad corner's library
    of configuration name: NAME:liberty:PAD/CORNER/present or NAME:liberty:CORNER/present."""
    found = []
    for key, _ in rows:
        parts = key.split(":", 2)
        if len(parts) != 3 or parts[1] != "liberty" or not fnmatchcase(name, parts[0]):
            continue
        item = parts[2].split("/")
        if item[-1] != "present" or len(item) not in (2, 3):
            continue
        for pad in pads:
            for corner in triad:
                if len(item) == 3 and fnmatchcase(pad, item[0]) and fnmatchcase(corner, item[1]):
                    found.append((key, pad, corner))
                elif len(item) == 2 and fnmatchcase(corner, item[0]):
                    found.append((key, pad, corner))
    return found


def main(path, ring_path=None, name=None):
    """With a ring, a row that leaves one of its pads out of a triad corner's library of
    configuration name also fails: the pad would link as a black box, and no path through
    it could be timed."""
    try:
        rows = read(path)
        if ring_path is not None:
            pad_ring = ring.load(ring_path)
            triad = ring.triad_set(pad_ring).views.triad
            pads = sorted({instance.cell for instance in pad_ring.pads()})
    except (PendingError, ring.RingError, CornerError) as error:
        print(f"FAIL {error}")
        return 1
    bad = accuracy_rows(rows)
    for key, reason in bad:
        print(f"FAIL accuracy check on the pending list: {key}  {reason}")
    left_out = ring_rows(rows, name, pads, triad) if ring_path is not None else []
    for key, pad, corner in left_out:
        print(f"FAIL {key} leaves {pad} of the ring {ring_path} out of the {corner} library of {name}, so the ring cannot be timed there")
    if bad or left_out:
        return 1
    ring_note = f", and none leaves a pad of {ring_path} out of {name}'s triad corners" if ring_path is not None else ""
    print(f"{len(rows)} pending rows, none of them an accuracy check{ring_note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
