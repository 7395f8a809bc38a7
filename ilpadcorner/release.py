"""The release: every own check and signoff on the release set, and the release folder only if all pass."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners, leftout, pending

# own checks that make runs on the release set, in this order
CHECKS = (
    "check-kit",
    "check-disable",
    "check-reach",
    "check-bidirectional",
    "check-three-state",
    "check-tools",
    "check-round-trip",
    "check-power",
    "check-gmin",
)
PASS = "SIGNOFF PASS"


class ReleaseError(Exception):
    pass


def verdict(log_text, status=0):
    """The verdict of a signoff run, such as SIGNOFF PASS, from its last line, which reads
    "SIGNOFF PASS NAME: ..."; a pass with a failing exit status is no pass."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    words = lines[-1].split() if lines else []
    if len(words) < 2 or words[0] != "SIGNOFF":
        raise ReleaseError("the signoff run printed no verdict as its last line")
    found = f"SIGNOFF {words[1].rstrip(':')}"
    if found == PASS and status != 0:
        raise ReleaseError(f"signoff printed {PASS} but exited with {status}")
    return found


def decide(checks, signoff_verdict, pending_rows):
    """What stops the release, from {check: exit status}, signoff's verdict and the pending rows."""
    reasons = [f"{name} failed (exit {status})" for name, status in checks.items() if status != 0]
    missing = [name for name in CHECKS if name not in checks]
    reasons += [f"{name} was not run" for name in missing]
    if signoff_verdict != PASS:
        reasons.append(f"signoff ended {signoff_verdict}")
    if pending_rows:
        reasons.append(f"signoff/pending holds {len(pending_rows)} rows")
    return reasons


def publish(corner_set, build, out):
    """Each library of the set, and the set itself, into a fresh release folder."""
    out = Path(out)
    libraries = []
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        library = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
        if not library.is_file():
            raise ReleaseError(f"library {library} is missing")
        libraries.append(library)
    if out.exists():
        shutil.rmtree(out)
    (out / "liberty").mkdir(parents=True)
    for library in libraries:
        shutil.copy(library, out / "liberty" / library.name)
    shutil.copy(corner_set.path, out / corner_set.path.name)
    return out


def removable(corner_set, rows, logs):
    """Lines that name each liberty presence row of the set whose pads passed every own check
    at its corners, so that the row can go; logs maps a check to its log file. A log that
    cannot be read, or that ends without its verdict, leaves nothing to say."""
    every = [supply.operating(temp) for supply, temp in corner_set.every_corner()]
    try:
        covered = leftout.covered(rows, corners.config_name(corner_set), every, corner_set.pads)
        if not covered:
            return []
        texts = {check: Path(path).read_text(errors="replace") for check, path in logs.items()}
        keys = leftout.passing(covered, texts, corner_set.pads)
    except (OSError, leftout.PendingError) as error:
        return [f"no pending row can be judged for removal: {error}"]
    return [f"pending row {key} can go: {', '.join(f'{pad} at {corner}' for pad, corner in covered[key])} passed every own check" for key in keys]


def run_all(commands):
    """Exit status of each command, {name: (argv, log)}, all started at once, because the
    checks and signoff are independent and some of them use one core only."""
    started = {}
    for name, (command, log) in commands.items():
        out = open(log, "w")
        started[name] = (subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT), out)
    statuses = {}
    for name, (process, out) in started.items():
        statuses[name] = process.wait()
        out.close()
    return statuses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.release")
    parser.add_argument("corner_set")
    parser.add_argument("config", help="signoff's configuration of the set")
    parser.add_argument("--build", required=True)
    parser.add_argument("--out", default="release")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    corner_set = corners.load(args.corner_set)
    logs = Path(args.build) / "release"
    logs.mkdir(parents=True, exist_ok=True)

    commands = {
        check: (["make", f"CORNERS={args.corner_set}", f"BUILD={args.build}", f"CHECK_JOBS={args.jobs}", check], logs / f"{check}.txt")
        for check in CHECKS
    }
    commands["signoff"] = (["signoff", "run", args.config, "--release", "-j", str(args.jobs)], logs / "signoff.txt")
    print(f"release: {', '.join(commands)} started; logs in {logs}", flush=True)
    statuses = run_all(commands)
    status = statuses.pop("signoff")
    for check, code in statuses.items():
        print(f"release: {check} {'passed' if code == 0 else 'FAILED'}; see {logs / f'{check}.txt'}", flush=True)
    try:
        signoff_verdict = verdict((logs / "signoff.txt").read_text(errors="replace"), status)
    except ReleaseError as error:
        signoff_verdict = f"without a verdict ({error})"
    print(f"release: signoff ended {signoff_verdict}; see {logs / 'signoff.txt'}", flush=True)

    try:
        rows = pending.read(args.pending)
        unread = []
    except pending.PendingError as error:
        rows, unread = [], [f"the pending list cannot be read: {error}"]
    for line in removable(corner_set, rows, {check: (logs / f"{check}.txt") for check in statuses}):
        print(f"release: {line}", flush=True)
    reasons = unread + decide(statuses, signoff_verdict, rows)
    if reasons:
        for reason in reasons:
            print(f"release: {reason}")
        print(f"release: stopped, and nothing was written to {args.out}")
        return 1
    out = publish(corner_set, args.build, args.out)
    print(f"release: written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
