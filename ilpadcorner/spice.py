"""ngspice options, version and the subprocess that runs a session."""

import os
import re
import subprocess
from pathlib import Path

# one source for our decks and signoff's [spice] options, so both sides integrate alike
OPTIONS = "reltol=1e-4 klu"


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


def run(deck, folder):
    """Run one deck in batch mode in its own folder and return its log.

    Standard error goes into the same log, line by line, so that a warning stands
    inside the point that caused it.
    """
    folder = Path(folder)
    log = folder / "session.log"
    with open(log, "w") as out:
        try:
            result = subprocess.run(
                ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name],
                cwd=folder,
                stdout=out,
                stderr=subprocess.STDOUT,
                env=environment(),
                check=False,
            )
        except FileNotFoundError:
            raise SpiceError("ngspice or stdbuf is not on PATH") from None
    # ngspice exits with 1 after any failed analysis, also one that a retry replaced,
    # so completeness is judged from the log, point by point
    ended = "ilpc-session-end" in log.read_text(errors="replace")
    if result.returncode < 0 or result.returncode > 1 or not ended:
        raise SpiceError(
            f"ngspice stopped with exit code {result.returncode} before the end of "
            f"{folder / deck.name}; see {log}"
        )
    return log
