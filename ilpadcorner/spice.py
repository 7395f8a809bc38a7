"""ngspice options, version and the subprocess that runs a session."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

# one source for our decks and signoff's [spice] options, so both sides integrate alike
OPTIONS = "reltol=1e-4 klu"
# the control script echoes this before each pass: a circuit at one temperature
PASS_MARK = "ilpc-pass"


class SpiceError(Exception):
    pass


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["OMP_NUM_THREADS"] = "1"
    return env


def version():
    try:
        result = subprocess.run(
            ["ngspice", "-v"], capture_output=True, text=True, env=environment(), check=False
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SpiceError(f"ngspice -v printed no version: {result.stdout!r}")
    return f"ngspice-{match.group(1)}"


def progress(line, corner, start):
    """A user's line for a pass marker of the session's log, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0] != PASS_MARK:
        return None
    _, done, passes, temp, *what = words
    return f"session {corner}: {temp} C, pass {done} of {passes} ({' '.join(what)}), {time.monotonic() - start:.0f} s"


def point_times(line, seconds, times):
    """Start and end of each point, from its markers, into times {point: [start, end]}."""
    words = line.split()
    if len(words) == 2 and words[0] in ("ilpc-point", "ilpc-end"):
        times.setdefault(words[1], [None, None])[words[0] == "ilpc-end"] = seconds


def run(deck, folder, corner=None, report=None):
    """Run one deck in batch mode in its own folder and return its log.

    Standard error goes into the same log, line by line, so that a warning stands
    inside the point that caused it. Each pass marker becomes a progress line on
    report (standard error by default). The seconds from the start to each point's
    start and end go into points.tsv beside the log.
    """
    folder = Path(folder)
    log = folder / "session.log"
    report = report or sys.stderr
    corner = corner or folder.name
    start = time.monotonic()
    times = {}
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(
                ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name],
                cwd=folder,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                env=environment(),
                text=True,
                errors="replace",
            )
        except FileNotFoundError:
            raise SpiceError("ngspice or stdbuf is not on PATH") from None
        for line in process.stdout:
            out.write(line)
            message = progress(line, corner, start)
            if message:
                print(message, file=report, flush=True)
            point_times(line, time.monotonic() - start, times)
        returncode = process.wait()
    rows = [f"{point}\t{begin:.3f}\t{end:.3f}" for point, (begin, end) in times.items() if None not in (begin, end)]
    (folder / "points.tsv").write_text("point\tstart_s\tend_s\n" + "".join(row + "\n" for row in rows))
    # ngspice exits with 1 after any failed analysis, also one that a retry replaced,
    # so completeness is judged from the log, point by point
    ended = "ilpc-session-end" in log.read_text(errors="replace")
    if returncode < 0 or returncode > 1 or not ended:
        raise SpiceError(
            f"ngspice stopped with exit code {returncode} before the end of "
            f"{folder / deck.name}; see {log}"
        )
    return log
