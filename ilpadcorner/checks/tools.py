"""Yosys maps a small design with each written library, and OpenSTA reads the pad ring's SDF,
with no error or warning."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import corners, library, ring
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


READ_SDF = Path(__file__).resolve().parents[2] / "sta" / "read_sdf.tcl"
ANNOTATED = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)
UNANNOTATED = re.compile(r"^delay\s+(\S+) -> (\S+)\s*$")
LOGIC = re.compile(r"^ilpc-logic (\S+) ([01])$")


def annotation_failures(log_text):
    """Failures of OpenSTA's report_annotated_delay -report_unannotated: a missing count, a
    cell arc left unannotated whose start pin the ring ties to no constant (the ilpc-logic
    lines name the tied pins), or a list that disagrees with the count. An arc from a tied
    pin never switches, and the SDF writer leaves it empty."""
    lines = [line.strip() for line in log_text.splitlines()]
    held = {match.group(1) for line in lines if (match := LOGIC.match(line))}
    unannotated = [match.groups() for line in lines if (match := UNANNOTATED.match(line))]
    counts = ANNOTATED.findall(log_text)
    failures = []
    if not counts:
        failures.append("the log holds no count of annotated cell arcs")
    for total, annotated, missing in counts:
        if int(total) == 0 or int(annotated) + int(missing) != int(total) or int(missing) != len(unannotated):
            failures.append(f"the SDF annotates {annotated} of {total} cell arcs, and the log lists {len(unannotated)} arcs left out")
    for source, sink in unannotated:
        if source not in held:
            failures.append(f"the SDF leaves the arc {source} -> {sink} unannotated, and {source} is tied to no constant")
    return failures


def judge_sdf(log_text):
    """Failures read from OpenSTA's log of read_sdf: any warning or error, a cell arc that
    the SDF left unannotated where its start pin is tied to no constant, a missing count or
    end."""
    failures = [line.strip() for line in log_text.splitlines() if re.match(r"^(Warning|Error)\b", line.strip())]
    failures += annotation_failures(log_text)
    if "ilpc-end" not in log_text:
        failures.append("OpenSTA stopped before the end of its script")
    return failures


def check_sdf(ring_path, build, sdf, folder):
    """OpenSTA reads the ring with our library and the kit's standard cells at each triad
    corner, and then the ring's SDF."""
    if shutil.which("sta") is None:
        raise ToolCheckError("sta (OpenSTA) is not on PATH")
    sdf = Path(sdf)
    if not sdf.is_file():
        raise ToolCheckError(f"SDF {sdf} is missing")
    try:
        pad_ring = ring.load(ring_path)
        corner_set = ring.triad_set(pad_ring)
    except (ring.RingError, corners.CornerError) as error:
        raise ToolCheckError(str(error)) from None
    # OpenSTA reads an SDF of another design without a word
    design = re.search(r'\(DESIGN\s+"([^"]*)"\)', sdf.read_text())
    if not design or design.group(1) != pad_ring.top:
        raise ToolCheckError(f"SDF {sdf} is not the SDF of {pad_ring.top}: its DESIGN is {design.group(1) if design else 'missing'}")
    results = {}
    for corner in corner_set.views.triad:
        try:
            code, log = ring.run_sta(
                pad_ring, corner_set, corner, library.library_path(build, corner), READ_SDF,
                Path(folder) / corner / "read_sdf.log", SDF=sdf.resolve(),
            )
        except ring.RingError as error:
            raise ToolCheckError(str(error)) from None
        failures = judge_sdf(log)
        if code != 0:
            failures.append(f"sta exited with {code}")
        results[corner] = failures
    return results


def written_cells(library):
    """Names of the cells in a written library; a missing library holds none."""
    library = Path(library)
    if not library.is_file():
        return set()
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", library.read_text(), re.M))


def main(corner_set_path, build, ring_path=None):
    corner_set = corners.load(corner_set_path)
    failed = False
    for supply, temp in corner_set.every_corner():
        corner = supply.operating(temp)
        library = Path(build) / "liberty" / corner / f"ilpadcorner_{corner}.lib"
        # a pad that the pending list leaves out of the written library is not mapped
        present = written_cells(library)
        pads = [pad for pad in corner_set.pads if pad in present]
        failures = check(library, pads, Path(build) / "check-tools" / corner) if pads else [f"{library} holds no pad"]
        for failure in failures:
            print(f"FAIL {corner}: {failure}")
        if not failures:
            left = [pad for pad in corner_set.pads if pad not in present]
            note = f" ({', '.join(left)} left out by signoff/pending)" if left else ""
            print(f"PASS {corner}: Yosys mapped a design with {len(pads)} pads and no warning{note}")
        failed = failed or bool(failures)
    if ring_path is not None:
        try:
            sdf = Path(build) / "sdf" / f"{ring.files(ring_path)[0]}.sdf"
        except ring.RingError as error:
            print(f"FAIL {error}")
            return 1
        try:
            results = check_sdf(ring_path, build, sdf, Path(build) / "check-tools" / "sdf")
        except ToolCheckError as error:
            print(f"FAIL {ring_path}: {error}")
            return 1
        for corner, failures in results.items():
            for failure in failures:
                print(f"FAIL {corner}: read_sdf {sdf}: {failure}")
            if not failures:
                print(f"PASS {corner}: OpenSTA read {ring_path} and {sdf} with every cell arc annotated and no warning")
            failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    arguments = sys.argv[1:] + [None] * (3 - len(sys.argv[1:]))
    sys.exit(main(arguments[0], arguments[1] or "build", arguments[2]))
