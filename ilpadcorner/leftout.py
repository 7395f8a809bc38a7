"""Pads that the pending list leaves out of a written library.

A row NAME:liberty:PAD/CORNER/present (or NAME:liberty:CORNER/present, every pad of the
corner) says that the pad missed one of our own checks there. The merge leaves such a pad
out of the library that it writes for configuration NAME, while every fragment is still
written and checked in the corner's library of all pads, so a row can go as soon as its
pad passes (../shared/architecture.md, Checks). Patterns are shell globs, as signoff reads them.
"""

import re
from fnmatch import fnmatchcase
from pathlib import Path

ROW = re.compile(r"^(\S+:\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path):
    """The rows of the pending list as (key, reason); a missing list or a line that is not a
    row of key and reason fails."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            raise PendingError(f"{path}:{number}: empty line")
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: not a row of key and reason: {line!r}")
        rows.append((match.group(1), match.group(2)))
    keys = [key for key, _ in rows]
    for key in keys:
        if keys.count(key) > 1:
            raise PendingError(f"{path}: key {key} stands twice")
    return rows


def liberty_item(key):
    """(name pattern, pad pattern or None, corner pattern) of a liberty presence row, or None
    for a row of another kind; a liberty row that is not a presence row fails."""
    parts = key.split(":", 2)
    if len(parts) != 3 or parts[1] != "liberty":
        return None
    item = parts[2].split("/")
    if item[-1] != "present" or len(item) not in (2, 3) or not all(item):
        raise PendingError(f"pending row {key}: a liberty row names PAD/CORNER/present or CORNER/present")
    return (parts[0], item[0], item[1]) if len(item) == 3 else (parts[0], None, item[0])


def left_out(rows, name, corner, pads):
    """{pad: key} of the pads that a row leaves out of configuration name's library at corner."""
    result = {}
    for key, _ in rows:
        item = liberty_item(key)
        if item is None:
            continue
        name_pattern, pad_pattern, corner_pattern = item
        if not fnmatchcase(name, name_pattern) or not fnmatchcase(corner, corner_pattern):
            continue
        for pad in pads:
            if pad_pattern is None or fnmatchcase(pad, pad_pattern):
                result.setdefault(pad, key)
    return result


def covered(rows, name, corners, pads):
    """{key: [(pad, corner)]} of every liberty presence row of configuration name."""
    result = {}
    for corner in corners:
        for pad, key in left_out(rows, name, corner, pads).items():
            result.setdefault(key, []).append((pad, corner))
    return result


def passing(covered_rows, logs):
    """Rows whose every (pad, corner) passed: no FAIL line of the checks' logs names the pad at
    its corner, or the corner alone. logs maps a check's name to its log text, and every log
    must end in its PASS or FAIL line, or nothing can be said."""
    for check, text in logs.items():
        lines = [line for line in text.splitlines() if line.strip()]
        if not lines or not re.match(r"^(PASS|FAIL) ", lines[-1]):
            raise PendingError(f"the log of {check} ends without its PASS or FAIL line")
    failing = [line for text in logs.values() for line in text.splitlines() if line.startswith("FAIL ")]
    result = []
    for key, items in covered_rows.items():
        missed = [
            (pad, corner)
            for pad, corner in items
            if any(f"{pad}/{corner}" in line or line.startswith(f"FAIL {corner}:") for line in failing)
        ]
        if not missed:
            result.append(key)
    return result
