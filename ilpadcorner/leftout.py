"""Pads that the pending list leaves out of a written library.

A row NAME:liberty:PAD/CORNER/present (or NAME:liberty:CORNER/present, every pad of the
corner) says that the pad missed one of our own checks there. The merge leaves such a pad
out of the library that it writes for configuration NAME, while every fragment is still
written and checked in the corner's library of all pads, so a row can go as soon as its
pad passes (the plan, Checks). Patterns are shell globs, as signoff reads them.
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


def write_list(corner_set, pending, out):
    """The set's left-out pads, a line of corner, pad and row each, written only when they
    change, so that make merges a library again only when what it leaves out changes."""
    from .corners import config_name

    rows = read(pending)
    lines = []
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        for pad, key in sorted(left_out(rows, config_name(corner_set), corner, corner_set.pads).items()):
            lines.append(f"{corner} {pad} {key}")
    text = "".join(f"{line}\n" for line in lines) or "# no pad is left out\n"
    out = Path(out)
    if out.is_file() and out.read_text() == text:
        return False
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return True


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
    """{pad: key} of the pads that a row leaves out of configuration name's library at corner.
    A row that leaves out a whole corner fails here: that corner's lib is dropped from
    signoff's configuration instead, which the merge cannot do."""
    result = {}
    for key, _ in rows:
        item = liberty_item(key)
        if item is None:
            continue
        name_pattern, pad_pattern, corner_pattern = item
        if not fnmatchcase(name, name_pattern) or not fnmatchcase(corner, corner_pattern):
            continue
        if pad_pattern is None:
            raise PendingError(
                f"pending row {key} leaves the whole corner {corner} out of {name}; name each pad "
                f"(PAD/CORNER/present), because the merge writes a library of the pads that remain"
            )
        for pad in pads:
            if fnmatchcase(pad, pad_pattern):
                result.setdefault(pad, key)
    return result


def covered(rows, name, corners, pads):
    """{key: [(pad, corner)]} of every liberty presence row of configuration name."""
    result = {}
    for corner in corners:
        for pad, key in left_out(rows, name, corner, pads).items():
            result.setdefault(key, []).append((pad, corner))
    return result


def verdict_lines(text):
    """A check's log without make's own lines, which follow the check's verdict when it fails."""
    return [line for line in text.splitlines() if line.strip() and not re.match(r"^make(\[\d+\])?: ", line)]


def names(line, name):
    """Whether a log line names a pad or corner as a whole word (IOPadIn is not IOPadInOut30mA)."""
    return re.search(rf"(?<![\w]){re.escape(name)}(?![\w])", line) is not None


def passing(covered_rows, logs, pads):
    """Rows whose every (pad, corner) passed every check; logs maps a check's name to its log
    text, and pads are the set's pads. A FAIL line that names the pad and the corner, the
    corner and no pad, or the pad and no corner, counts against it. Every log must end in its
    PASS or FAIL line once make's own lines are set aside, or nothing can be said."""
    failing = []
    for check, text in logs.items():
        lines = verdict_lines(text)
        if not lines or not re.match(r"^(PASS|FAIL)\b", lines[-1]):
            raise PendingError(f"the log of {check} ends without its PASS or FAIL line")
        failing += [line for line in lines if line.startswith("FAIL")]
    result = []
    for key, items in covered_rows.items():
        if not any(against(line, pad, corner, pads) for pad, corner in items for line in failing):
            result.append(key)
    return result


def against(line, pad, corner, pads):
    """Whether a FAIL line counts against a pad at a corner."""
    named_pads = [other for other in pads if names(line, other)]
    any_corner = re.search(r"_m?\d+C(?!\w)", line) is not None
    if pad in named_pads:
        return names(line, corner) or not any_corner
    return not named_pads and names(line, corner)
