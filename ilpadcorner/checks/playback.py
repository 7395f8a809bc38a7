"""The Verilog views played in Icarus against direct ngspice runs at their reference points."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import corners, measure, spice
from ..grids import GridError, grid
from ..kit import Kit, KitError, supply_header
from ..pads import ARC_PINS, PADS
from ..views.triads import POSITIONS
from .disable import GROUP, CheckError, allowed_ps, direct_runs

SELECTIONS = ("min", "typ", "max")
# Events are placed this far apart, far beyond the few ns of the slow corner's delays,
# so that every output event falls in the window of the input event that caused it.
STEP_NS = 100
# Position in a specify path of each delay that the decks measure. It follows the edges
# of the decks, and stays apart from the writer's slot map, so that a wrong slot shows.
POSITION = {
    ("output", "cell_rise"): "0-1",
    ("output", "cell_fall"): "1-0",
    ("enable", "cell_rise"): "z-1",
    ("enable", "cell_fall"): "z-0",
    ("disable", "cell_rise"): "0-z",
    ("disable", "cell_fall"): "1-z",
    ("input", "cell_rise"): "0-1",
    ("input", "cell_fall"): "1-0",
}
SIGNALS = ("c2p", "c2p_en", "pad", "p2c")
EVENT = re.compile(rf"event (\d+\.\d+) ({'|'.join(SIGNALS)}) ([01xz])")
ENABLE_PATH = re.compile(r"\(c2p_en => pad\) = \(([^()]*)\);")


@dataclass(frozen=True)
class Step:
    """One input event of a testbench; arc is None where it only sets up the next step."""

    pin: str
    value: str
    arc: str = None
    position: str = None
    expected: str = None


def path_name(arc):
    pin, related, _ = ARC_PINS[arc]
    return f"{related} => {pin}"


def schedule(pad):
    arcs = PADS[pad].arcs
    steps = []
    if "enable" in arcs:
        steps += [
            Step("c2p_en", "1", "enable", "z-0", "0"),
            Step("c2p", "1", "output", "0-1", "1"),
            Step("c2p_en", "0", "disable", "1-z", "z"),
            Step("c2p_en", "1", "enable", "z-1", "1"),
            Step("c2p", "0", "output", "1-0", "0"),
            Step("c2p_en", "0", "disable", "0-z", "z"),
        ]
    elif "output" in arcs:
        steps += [Step("c2p", "1", "output", "0-1", "1"), Step("c2p", "0", "output", "1-0", "0")]
    if "input" in arcs:
        if "output" in arcs:
            # the driver is off by now, and our own drive takes the pad from Z to 0
            steps.append(Step("pad", "0"))
        steps += [Step("pad", "1", "input", "0-1", "1"), Step("pad", "0", "input", "1-0", "0")]
    return steps


def testbench(pad, steps):
    arcs = PADS[pad].arcs
    controls = [pin for pin, arc in (("c2p", "output"), ("c2p_en", "enable")) if arc in arcs]
    driven = "input" in arcs
    wires = ["pad"] + (["p2c"] if driven else [])
    ports = ["iovdd", "iovss", "vdd", "vss"] + wires + controls
    lines = ["`timescale 1ns/1ps", "module playback;"]
    lines += [f"    reg {pin};" for pin in controls]
    if driven:
        lines += ["    reg drive;", "    reg drive_on;"]
    lines += ["    wire iovdd, iovss, vdd, vss;"] + [f"    wire {pin};" for pin in wires]
    lines.append("")

    if driven:
        lines += ["    assign pad = drive_on ? drive : 1'bz;", ""]
    connections = ", ".join(f".{port}({port})" for port in ports)
    lines += [f"    {pad} dut ({connections});", ""]

    for pin in controls + wires:
        lines.append(f'    always @({pin}) $display("event %.6f {pin} %b", $realtime, {pin});')
    lines.append("")

    lines.append("    initial begin")
    lines += [f"        {pin} = 1'b0;" for pin in controls]
    # the bidirectional pad's own driver has the pad until its input steps
    drive_on = driven and not controls
    if driven:
        lines += ["        drive = 1'b0;", f"        drive_on = 1'b{int(drive_on)};"]
    for step in steps:
        if step.pin != "pad":
            lines.append(f"        #{STEP_NS} {step.pin} = 1'b{step.value};")
        elif drive_on:
            lines.append(f"        #{STEP_NS} drive = 1'b{step.value};")
        else:
            lines.append(f"        #{STEP_NS} begin drive_on = 1'b1; drive = 1'b{step.value}; end")
            drive_on = True
    lines += [f'        #{STEP_NS} $display("end");', "        $finish(0);", "    end", "endmodule", ""]
    return "\n".join(lines)


def parse(text, steps):
    """Delay in ns of every played (arc, position), from the events that vvp printed."""
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise CheckError("the vvp output stops before the end of the testbench")
    events = []
    for number, line in enumerate(lines[:-1], 1):
        match = EVENT.fullmatch(line.strip())
        if not match:
            raise CheckError(f"line {number} of the vvp output does not parse: {line!r}")
        events.append((float(match[1]), match[2], match[3]))

    delays = {}
    for k, step in enumerate(steps):
        if step.arc is None:
            continue
        start = (k + 1) * STEP_NS
        window = [event for event in events if start <= event[0] < start + STEP_NS]
        target = ARC_PINS[step.arc][0]
        name = f"{path_name(step.arc)} {step.position} at {start} ns"
        times = {}
        for pin, value in ((step.pin, step.value), (target, step.expected)):
            seen = [event for event in window if event[1] == pin]
            if len(seen) != 1:
                raise CheckError(f"{name}: {pin} changed {len(seen)} times where once was expected")
            if seen[0][2] != value:
                raise CheckError(f"{name}: {pin} went to {seen[0][2]} where {value} was expected")
            times[pin] = seen[0][0]
        delays[(step.arc, step.position)] = times[target] - times[step.pin]
    return delays


def play(model, pad, selection, folder):
    """Delays in ns that Icarus gives one pad's model under -Tmin, -Ttyp or -Tmax."""
    model = Path(model)
    if not model.is_file():
        raise CheckError(f"Verilog model {model} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CheckError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = schedule(pad)
    bench = folder / "playback.v"
    bench.write_text(testbench(pad, steps))
    image = folder / f"playback_{selection}.vvp"

    compiled = subprocess.run(
        ["iverilog", "-gspecify", f"-T{selection}", "-o", str(image), str(bench), str(model)],
        capture_output=True,
        text=True,
    )
    if compiled.returncode:
        raise CheckError(f"iverilog -T{selection} failed on {model}: {compiled.stderr.strip() or compiled.stdout.strip()}")
    played = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"playback_{selection}.log").write_text(played.stdout + played.stderr)
    if played.returncode:
        raise CheckError(f"vvp failed on {image}: {played.stderr.strip() or played.stdout.strip()}")
    if played.stderr.strip():
        raise CheckError(f"vvp printed on standard error for {image}: {played.stderr.strip().splitlines()[0]}")
    try:
        return parse(played.stdout, steps)
    except CheckError as error:
        raise CheckError(f"{pad} -T{selection}: {error}") from None


def enable_repeats(text, pad):
    """The unplayed positions 0-1 and 1-0 of the enable path must repeat z-1 and z-0."""
    found = ENABLE_PATH.findall(text)
    if len(found) != 1:
        raise CheckError(f"{pad}: the model has {len(found)} paths from c2p_en to pad where one was expected")
    triads = [triad.strip() for triad in found[0].split(",")]
    if len(triads) != 6:
        raise CheckError(f"{pad}: the c2p_en => pad path has {len(triads)} delays where six were expected")
    for unplayed, played, names in ((0, 3, "0-1 and z-1"), (1, 5, "1-0 and z-0")):
        if triads[unplayed] != triads[played]:
            raise CheckError(f"{pad}: c2p_en => pad gives {names} as {triads[unplayed]} and {triads[played]}")


def expected(figures, typical, pad, arc, position, selection):
    """ngspice delay in ps that a delay selection stands for, and the corner that gave it."""
    values = []
    for corner, delays in figures.items():
        value = delays.get((pad, arc, position))
        if value is None or not math.isfinite(value):
            raise CheckError(f"{pad} {path_name(arc)} {position}: the direct run at {corner} gave no figure")
        values.append((value, corner))
    if selection == "typ":
        return figures[typical][(pad, arc, position)], typical
    pick = min if selection == "min" else max
    return pick(values, key=lambda pair: pair[0])


@dataclass(frozen=True)
class Row:
    pad: str
    arc: str
    position: str
    selection: str
    icarus_ps: float
    ngspice_ps: float
    corner: str

    @property
    def error_ps(self):
        return self.icarus_ps - self.ngspice_ps

    @property
    def allowed_ps(self):
        return allowed_ps(self.ngspice_ps)

    @property
    def share(self):
        return abs(self.error_ps) / self.allowed_ps

    def text(self):
        return (
            f"{self.pad} {path_name(self.arc)} {self.position} -T{self.selection}: "
            f"Icarus {self.icarus_ps / 1e3:.3f} ns, ngspice {self.ngspice_ps / 1e3:.4f} ns at {self.corner}, "
            f"{self.error_ps:+.1f} ps, {self.share * 100:.0f} % of the allowed {self.allowed_ps:.1f} ps"
        )


def compare(played, figures, typical):
    """Rows of every played delay; played maps (pad, selection) to its delays in ns."""
    rows = []
    for (pad, selection), delays in played.items():
        for (arc, position), delay_ns in delays.items():
            ngspice_ps, corner = expected(figures, typical, pad, arc, position, selection)
            rows.append(Row(pad, arc, position, selection, delay_ns * 1e3, ngspice_ps, corner))
    pads = list(dict.fromkeys(pad for pad, _ in played))
    return sorted(
        rows,
        key=lambda row: (
            pads.index(row.pad),
            PADS[row.pad].arcs.index(row.arc),
            POSITIONS.index(row.position),
            SELECTIONS.index(row.selection),
        ),
    )


def judge(rows):
    """The rows past the bound, and the worst row of each pad and corner."""
    if not rows:
        raise CheckError("no delay was played")
    misses, worst = [], {}
    for row in rows:
        if not (math.isfinite(row.icarus_ps) and math.isfinite(row.ngspice_ps)):
            raise CheckError(f"{row.pad} {path_name(row.arc)} {row.position}: a delay is not a number")
        key = (row.pad, row.corner)
        if key not in worst or row.share > worst[key].share:
            worst[key] = row
        if abs(row.error_ps) > row.allowed_ps:
            misses.append(row)
    return misses, worst


def reference_points(corner_set, header):
    """Direct-run points of each group by (pad, arc), and the number of each arc's own point.

    Arcs of a pad that share a group share their points, so a group's points are the
    union of its arcs' reference points.
    """
    groups, numbers = {}, {}
    for pad in corner_set.pads:
        own = {}
        for arc in PADS[pad].arcs:
            slew, load = corner_set.views.reference[arc]
            if load is None:
                # a held pad never charges its load, so the session runs the first one alone
                load = grid(header, pad, arc)[1][0]
            own.setdefault(GROUP[arc], {})[arc] = (slew, load)
        for group, points in own.items():
            shared = sorted(set(points.values()))
            for arc, point in points.items():
                groups.setdefault(group, {})[(pad, arc)] = shared
                numbers[(pad, arc)] = shared.index(point)
    return groups, numbers


def operating_corner(corner_set, name):
    for supply, temp in corner_set.every_corner():
        if supply.operating(temp) == name:
            return supply, temp
    raise CheckError(f"{corner_set.path} has no corner {name}")


def reference_delays(corner_set, name, build):
    """ngspice delays in ps at one corner, by (pad, arc, position)."""
    supply, temp = operating_corner(corner_set, name)
    header = supply_header(Kit(), corner_set, supply)
    groups, numbers = reference_points(corner_set, header)
    figures = {}
    for group in sorted(groups):
        figures.update(direct_runs(corner_set, supply, temp, groups[group], build, under="playback"))
    delays = {}
    for (pad, arc), k in numbers.items():
        for table in ("cell_rise", "cell_fall"):
            delays[(pad, arc, POSITION[(arc, table)])] = figures[(pad, arc, k, table)]
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.playback")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="corners whose direct runs go side by side")
    args = parser.parse_args(argv)
    build = Path(args.build)

    def fail(message):
        print(f"FAIL check-playback: {message}")
        return 1

    try:
        corner_set = corners.load(args.corner_set)
    except corners.CornerError as error:
        return fail(error)
    views = corner_set.views
    if views is None:
        return fail(f"{corner_set.path} has no [views] section")

    # Icarus first, so that a broken model fails before any ngspice run
    played, notes = {}, []
    try:
        for pad in corner_set.pads:
            model = build / "verilog" / f"{pad}.v"
            for selection in SELECTIONS:
                played[(pad, selection)] = play(model, pad, selection, build / "playback" / "icarus" / pad)
            if "enable" in PADS[pad].arcs:
                enable_repeats(model.read_text(), pad)
                notes.append(
                    f"{pad} c2p_en => pad 0-1 and 1-0 are not played, because no enable edge can cause them, "
                    "and the model gives them the delays of z-1 and z-0"
                )
    except CheckError as error:
        return fail(error)

    # direct runs, each corner an ngspice process of its own
    def one(name):
        try:
            return reference_delays(corner_set, name, build), None
        except (CheckError, GridError, KitError, measure.MeasurementError, spice.SpiceError, FileNotFoundError) as error:
            return None, f"direct runs at {name}: {error}"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        outcomes = list(pool.map(one, views.triad))
    errors = [error for _, error in outcomes if error]
    if errors:
        print("\n".join(f"FAIL {error}" for error in errors))
        return fail(f"the direct runs failed at {len(errors)} of {len(views.triad)} corners")
    figures = {name: delays for name, (delays, _) in zip(views.triad, outcomes)}

    try:
        rows = compare(played, figures, views.typical)
        misses, worst = judge(rows)
    except CheckError as error:
        return fail(error)
    print("\n".join(notes + [row.text() for row in rows]))
    for (pad, corner), row in worst.items():
        print(
            f"worst {pad} at {corner}: {path_name(row.arc)} {row.position} -T{row.selection}, "
            f"{row.error_ps:+.1f} ps, {row.share * 100:.0f} % of the allowed error"
        )
    for row in misses:
        print(f"miss {row.text()}")
    if misses:
        print(f"FAIL check-playback: {len(misses)} misses")
        return 1
    print("PASS check-playback")
    return 0


if __name__ == "__main__":
    sys.exit(main())
