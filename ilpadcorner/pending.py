"""The pending list: one row per unmet item, and never an accuracy check."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+:\S+)\s+(\S.*)$")

# accuracy checks fail CI when missed, so none of them may stand on the list
ACCURACY = re.compile(
    r"(^|:)(arcs|reference)(:|$)|check-kit|kit-median|check-paths|timed-path|check-disable|unseen|check-playback"
)


class PendingError(Exception):
    pass


def read(path):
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


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.search(key)]


def main(path):
    try:
        rows = read(path)
    except PendingError as error:
        print(f"FAIL {error}")
        return 1
    bad = accuracy_rows(rows)
    for key, reason in bad:
        print(f"FAIL accuracy check on the pending list: {key}  {reason}")
    if bad:
        return 1
    print(f"{len(rows)} pending rows, none of them an accuracy check")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
