"""Yosys maps a small design with each written library, with no error or warning."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import corners
from ..kit import Kit
from ..pads import PADS

STDCELL = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
GATES = ("&", "|", "^", "~&", "~|", "~^")

# ABC's default script retimes, and warns on a combinational network that it has nothing to retime
SCRIPT = """read_liberty -lib {stdcell}
read_liberty -lib {library}
read_verilog {design}
synth -top pad_ring -noabc
abc -liberty {stdcell} -script +strash;dch,-f;map,-M,1;topo
opt_clean
check -assert
stat -liberty {library} -liberty {stdcell}
"""


class ToolCheckError(Exception):
    pass


def design(pads):
    """Core logic between the pads: gates of two core inputs drive the output pads, and
    the levels read by the input pads meet in one core output."""
    ports, directions, lines, received = ["a", "b"], ["  input a, b;"], [], []
    for number, name in enumerate(pads):
        pad = PADS[name]
        port = f"pad_{number}"
        ports.append(port)
        connections = [f".pad({port})"]
        if "output" in pad.arcs:
            gate = GATES[number % len(GATES)]
            expression = f"~(a {gate[1:]} b)" if gate.startswith("~") else f"a {gate} b"
            lines.append(f"  wire core_{number} = {expression};")
            connections.append(f".c2p(core_{number})")
            if pad.three_state:
                connections.append(".c2p_en(b)")
        if "input" in pad.arcs:
            lines.append(f"  wire read_{number};")
            connections.append(f".p2c(read_{number})")
            received.append(f"read_{number}")
        kind = "inout" if "input" in pad.arcs and "output" in pad.arcs else "output" if "output" in pad.arcs else "input"
        directions.append(f"  {kind} {port};")
        lines.append(f"  {name} pad{number} ({', '.join(connections)});")
    if received:
        ports.append("y")
        directions.append("  output y;")
        lines.append(f"  assign y = {' ^ '.join(received)};")
    return "\n".join([f"module pad_ring ({', '.join(ports)});"] + directions + lines + ["endmodule"]) + "\n"


def judge(log_text, pads):
    """Failures read from a Yosys log: any warning or error, a missing statistic or pad."""
    failures = []
    for line in log_text.splitlines():
        if re.match(r"^(ABC: )?(Warning|ERROR|Error)\b", line.strip()):
            failures.append(line.strip())
    statistics = log_text.split("Printing statistics")
    if len(statistics) < 2:
        failures.append("the log holds no statistics, so the mapped design was not read")
        return failures
    for pad in pads:
        if not re.search(rf"^\s+1\s+\S+\s+{re.escape(pad)}$", statistics[-1], re.M):
            failures.append(f"the mapped design does not hold one {pad}")
    return failures


def check(library, pads, folder):
    if shutil.which("yosys") is None:
        raise ToolCheckError("yosys is not on PATH")
    library = Path(library).resolve()
    if not library.is_file():
        raise ToolCheckError(f"Liberty file {library} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pad_ring.v").write_text(design(pads))
    stdcell = Kit().root / STDCELL
    (folder / "map.ys").write_text(SCRIPT.format(stdcell=stdcell, library=library, design="pad_ring.v"))
    result = subprocess.run(
        ["yosys", "-q", "-l", "map.log", "map.ys"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "TMPDIR": "/tmp"},
    )
    log = folder / "map.log"
    if not log.is_file():
        return [f"yosys wrote no log (exit code {result.returncode}): {result.stderr.strip()[:500]}"]
    failures = judge(log.read_text(), pads)
    if result.returncode != 0:
        failures.append(f"yosys exited with {result.returncode}")
    return failures


def main(corner_set_path, build):
    corner_set = corners.load(corner_set_path)
    failed = False
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        library = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
        failures = check(library, corner_set.pads, Path(build) / "check-tools" / corner)
        for failure in failures:
            print(f"FAIL {corner}: {failure}")
        if not failures:
            print(f"PASS {corner}: Yosys mapped a design with {len(corner_set.pads)} pads and no warning")
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "build"))
