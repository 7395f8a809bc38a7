"""Whole timed paths through the pad ring: OpenSTA with our Liberty and the ring's SDF against ngspice."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import decks, measure, spice
from .. import ring as rings
from ..corners import CornerError
from ..kit import HEADER_KEYS, Kit, KitError
from .tools import annotation_failures

LIMIT = 0.10
SCRIPT = Path("sta/paths.tcl")
# pins of the kit's flip-flops whose nets the deck drives from the ring's ports
CLOCK_PIN, DATA_PIN, RESET_PIN = "CLK", "D", "RESET_B"
# supply ports of the standard cells and the pads, and their nodes in the deck
SUPPLY_NODES = {"vdd": "vdd", "vss": "0", "iovdd": "iovdd", "iovss": "0"}
# reset is released and data set just after the operating point, well before the first edge
RELEASE_NS = 0.2
FIRST_EDGE_NS = 2.0
# largest internal step of the transient (step study in doc/paths.rst)
STEP_PS = 10.0
# an endpoint has settled once it is within this share of its swing from a rail
SETTLED_SHARE = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
ANNOTATED = re.compile(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
TOOL_MESSAGE = re.compile(r"^\s*(Warning|Error)\b", re.I)


class PathError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


# corners and inputs


@dataclass
class Corner:
    name: str
    supply: object
    temp: float
    library: Path
    stdcell: Path


def triad_corners(ring, corner_set, kit, build):
    """The triad set's corners in min, typ, max order, each with our library and the kit's
    standard-cell library."""
    found = {supply.operating(temp): (supply, temp) for supply, temp in corner_set.every_corner()}
    processes = [found[name][0].process for name in corner_set.views.triad]
    if processes[0] != "ff" or processes[-1] != "ss":
        raise PathError(
            f"the triad set {', '.join(corner_set.views.triad)} must run from the fast corner to the slow one, "
            "because the SDF's min paths are set against its first corner and its max paths against its last"
        )
    result = []
    for name in corner_set.views.triad:
        supply, temp = found[name]
        library = Path(build) / "liberty" / name / f"ilpadcorner_{name}.lib"
        result.append(Corner(name, supply, temp, library, rings.stdcell_liberty(kit, corner_set, name)))
    return result


def liberty_header(path):
    """Thresholds and slew derate of a Liberty file, read from the text ahead of its first cell."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"Liberty file {path} is missing")
    with open(path, errors="replace") as file:
        head = []
        for line in file:
            if re.match(r"^\s*cell\s*\(", line):
                break
            head.append(line)
    text = "".join(head)
    values = {}
    for key in HEADER_KEYS:
        match = re.search(rf"^\s*{key}\s*:\s*({NUMBER})\s*;", text, re.M)
        if not match:
            raise PathError(f"Liberty file {path} has no {key} ahead of its first cell")
        values[key] = float(match.group(1))
    return values


def subckt_ports(text):
    """Ports of every subcircuit of a SPICE text, continuation lines joined."""
    ports = {}
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def subckts(text, names, source):
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
        if not match:
            raise PathError(f"{source} has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


# the ngspice deck


def pad_net(ring, net):
    return any(instance.is_pad and instance.pins.get("pad") == net for instance in ring.instances.values())


def swing(ring, pin, supply, core, pad):
    """The rail a pin's net swings to, and the thresholds of the library that times it."""
    return (supply.iovdd, pad) if pad_net(ring, ring.net_of(pin)) else (supply.vdd, core)


def ramp_ns(transition, thresholds, edge):
    """Full-swing ramp whose time between the slew thresholds is the given transition."""
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    return transition * thresholds["slew_derate_from_library"] / (upper - lower)


def source(net, points):
    return f"V{net} {net} 0 PWL(" + " ".join(f"{number(t)}n {number(v)}" for t, v in points) + ")"


def launches(path):
    """Endpoint edges in the order the clock launches them. The flops leave reset low, so a
    fall needs a rise ahead of it. A precharged path has one edge, which the first clock
    edge launches by enabling the pad, whichever way the pad then goes."""
    if path.precharge:
        return list(path.edges)
    return ["rise", "fall"] if "fall" in path.edges else ["rise"]


def edge_times(ring, path):
    """Start of each launching clock ramp, and the end of its window half a period later,
    as the clock falls."""
    return {
        edge: (FIRST_EDGE_NS + k * ring.period, FIRST_EDGE_NS + (k + 0.5) * ring.period)
        for k, edge in enumerate(launches(path))
    }


def header_text(supply, kit_version, ngspice_version, netlist_text, netlist_name="pads.spi"):
    return decks.template("header").substitute(
        corner=supply.name,
        kit_version=kit_version,
        ngspice_version=ngspice_version,
        netlist_name=netlist_name,
        netlist_sha256=hashlib.sha256(netlist_text.encode()).hexdigest(),
        options=spice.OPTIONS,
        **supply.sections,
    ).rstrip("\n")


def cell_lines(ring, path, ports):
    """An instance line for each cell of the path, and the nets they touch."""
    lines, nets = [], set()
    for name in dict.fromkeys([path.launch] + path.cells):
        instance = ring.instances[name]
        if instance.cell not in ports:
            raise PathError(f"no subcircuit {instance.cell} for instance {name}")
        pins = {pin.lower(): net.lower() for pin, net in instance.pins.items()}
        extra = sorted(set(pins) - {port.lower() for port in ports[instance.cell]})
        if extra:
            raise PathError(f"instance {name} connects {', '.join(extra)}, which {instance.cell} lacks")
        nodes = []
        for port in ports[instance.cell]:
            if port.lower() in SUPPLY_NODES:
                nodes.append(SUPPLY_NODES[port.lower()])
            elif port.lower() in pins:
                net = pins[port.lower()]
                if net in SUPPLY_NODES or net in SUPPLY_NODES.values():
                    raise PathError(f"net {net} of {name} bears the name of a supply node of the deck")
                nets.add(net)
                nodes.append(net)
            else:
                raise PathError(f"instance {name} leaves port {port} of {instance.cell} open")
        lines.append(f"X{name} {' '.join(nodes)} {instance.cell}")
    return lines, nets


def stimulus_lines(ring, path, nets, core, vdd):
    """A source on each input port of the ring that reaches the deck, by the launching
    flop's pin that it drives, and the clock's net."""
    launch = ring.instances[path.launch]
    roles = {}
    for pin in (CLOCK_PIN, RESET_PIN, DATA_PIN):
        if pin not in launch.pins:
            raise PathError(f"launch {path.launch} has no pin {pin}")
        roles[launch.pins[pin]] = pin
    times = edge_times(ring, path)
    lines = []
    for port, direction in ring.ports.items():
        if direction != "input" or port.lower() not in nets:
            continue
        if port not in roles:
            raise PathError(f"input {port} reaches the deck of {path.name}, but no pin of {path.launch} gives it a stimulus")
        if port not in ring.transitions:
            raise PathError(f"{ring.constraints} sets no input transition on {port}")
        rise = ramp_ns(ring.transitions[port], core, "rise")
        fall = ramp_ns(ring.transitions[port], core, "fall")
        points = [(0, 0)]
        if roles[port] == CLOCK_PIN:
            for start, end in times.values():
                points += [(start, 0), (start + rise, vdd), (end, vdd), (end + fall, 0)]
        else:
            points += [(RELEASE_NS, 0), (RELEASE_NS + rise, vdd)]
            if roles[port] == DATA_PIN and "fall" in times:
                # data falls with the clock after the rise is launched, far from either rising edge
                middle = times["rise"][1]
                points += [(middle, vdd), (middle + fall, 0)]
        lines.append(source(port.lower(), points))
    return lines, launch.pins[CLOCK_PIN].lower()


def deck(ring, path, supply, temp, core, pad, ports, head, step_ps=STEP_PS, cells_name="cells.spice"):
    """The deck of one path at one corner, its measured point and the endpoint's swing.

    core and pad are the header values of the standard cells' Liberty and of ours, and
    ports gives each cell's subcircuit ports.
    """
    instances, nets = cell_lines(ring, path, ports)
    stimuli, clock = stimulus_lines(ring, path, nets, core, supply.vdd)
    loads = [f"Cload_{net.lower()} {net.lower()} 0 {number(pf)}p" for net, pf in ring.loads.items() if net.lower() in nets]
    endpoint = ring.net_of(path.endpoint).lower()
    end_swing, end_thresholds = swing(ring, path.endpoint, supply, core, pad)
    precharge = ""
    if path.precharge:
        level = 0.0 if path.precharge == "iovss" else supply.iovdd
        # .ic holds the pad only while the operating point is found, which fails with the pad
        # floating; from there the disabled driver and the board load keep the level
        precharge = f"\n* precharge\n.ic v({endpoint})={number(level)}\n"

    saves = [f"v({clock})", f"v({endpoint})"]
    if path.slew:
        slew_net = ring.net_of(path.slew).lower()
        slew_swing, slew_thresholds = swing(ring, path.slew, supply, core, pad)
        if slew_net != endpoint:
            saves.append(f"v({slew_net})")
    times = edge_times(ring, path)
    trig = supply.vdd * core["input_threshold_pct_rise"] / 100
    measures, names = [], []
    for edge in path.edges:
        start, end = times[edge]
        td = f"td={number(start)}n"
        level = end_swing * end_thresholds[f"output_threshold_pct_{edge}"] / 100
        measures += [
            f"meas tran delay_{edge} trig v({clock}) val={number(trig)} rise=1 {td} "
            f"targ v({endpoint}) val={number(level)} {edge}=1 {td}",
            f"meas tran before_{edge} find v({endpoint}) at={number(start)}n",
            f"meas tran after_{edge} find v({endpoint}) at={number(end)}n",
        ]
        names += [f"delay_{edge}", f"before_{edge}", f"after_{edge}"]
        if path.slew:
            low = slew_swing * slew_thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
            high = slew_swing * slew_thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
            first, last = (low, high) if edge == "rise" else (high, low)
            measures.append(
                f"meas tran slew_{edge} trig v({slew_net}) val={number(first)} {edge}=1 {td} "
                f"targ v({slew_net}) val={number(last)} {edge}=1 {td}"
            )
            names.append(f"slew_{edge}")

    end_ns = max(end for _, end in times.values())
    point = decks.Point(path.name, temp, -1, -1, "path", names=names + ["ilpc_reach"], end_ns=end_ns)
    text = decks.template("path").substitute(
        path=path.name,
        top=ring.top,
        corner=supply.operating(temp),
        header=head,
        cells=cells_name,
        vdd=number(supply.vdd),
        iovdd=number(supply.iovdd),
        stimuli="\n".join(stimuli),
        instances="\n".join(instances),
        loads="\n".join(loads),
        precharge=precharge,
        temp=number(temp),
        saves=" ".join(saves),
        point=path.name,
        transient="\n".join(decks.transient(end_ns, step_ps / 1e3)),
        measures="\n".join(measures),
    )
    return text, point, end_swing


@dataclass
class Edge:
    delay_ns: float
    slew_ns: float = None


def settled(values, path, endpoint, swing, edge):
    """The endpoint sits at the old rail as its edge is launched and at the new one at the
    end of its window, so the measured crossing is the edge itself."""
    old, new = (0.0, swing) if edge == "rise" else (swing, 0.0)
    for name, rail, when in (("before", old, "as the edge was launched"), ("after", new, "at the end of its window")):
        level = values[f"{name}_{edge}"]
        if abs(level - rail) > SETTLED_SHARE * swing:
            raise PathError(
                f"{path.name} {edge}: {endpoint} was at {level:.3f} V {when}, not within "
                f"{SETTLED_SHARE * 100:.0f} % of the swing from {rail:g} V"
            )


def read_log(log, point, ring, path, end_swing, derate):
    """Delay and slew in ns of each endpoint edge, from the log of a path's run."""
    values = measure.parse(log, [point])[point.id]
    endpoint = ring.net_of(path.endpoint)
    result = {}
    for edge in path.edges:
        settled(values, path, endpoint, end_swing, edge)
        slew = values[f"slew_{edge}"] * 1e9 / derate if path.slew else None
        result[edge] = Edge(values[f"delay_{edge}"] * 1e9, slew)
    return result


def run_path(ring, path, corner, folder, kit, netlist_text, versions, core, pad, step_ps=STEP_PS):
    """Delay and slew in ns of each endpoint edge of one path at one corner, from a run
    folder of its own."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    library = rings.stdcell_spice(kit)
    stdcell_text = library.read_text()
    pad_ports = subckt_ports(netlist_text)
    cells = sorted({ring.instances[name].cell for name in [path.launch] + path.cells})
    standard = [cell for cell in cells if cell not in pad_ports]
    ports = {**subckt_ports(stdcell_text), **pad_ports}
    head = header_text(corner.supply, *versions, netlist_text)
    text, point, end_swing = deck(ring, path, corner.supply, corner.temp, core, pad, ports, head, step_ps)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "pads.spi").write_text(netlist_text)
    (folder / "cells.spice").write_text(f"* from {library.name} of {kit.name}\n" + subckts(stdcell_text, standard, library))
    (folder / "path.sp").write_text(text)
    log = spice.run(folder / "path.sp", folder, f"{path.name} {corner.name}")
    derate = swing(ring, path.slew, corner.supply, core, pad)[1]["slew_derate_from_library"] if path.slew else None
    return read_log(log, point, ring, path, end_swing, derate)


# OpenSTA


@dataclass
class Report:
    arrival_ns: float
    slew_ns: float = None


def through_edge(path, edge):
    # a precharged path is timed through its enable, which rises whichever way the pad goes
    return "rise" if path.precharge else edge


def path_lines(ring):
    lines = []
    for path in ring.paths:
        launch = f"{path.launch}/{CLOCK_PIN}"
        for edge in path.edges:
            lines.append(f"{path.name} {edge} {launch} {path.through} {through_edge(path, edge)} {path.endpoint}")
    return lines


def run_sta(ring, libraries, path_delay, folder, sdf=None, script=SCRIPT):
    """The log of one OpenSTA run over every path; a missing input or a failed run is an error."""
    for library in libraries:
        if not Path(library).is_file():
            raise PathError(f"Liberty file {library} is missing")
    if sdf is not None and not Path(sdf).is_file():
        raise PathError(f"SDF file {sdf} is missing")
    if not Path(script).is_file():
        raise PathError(f"OpenSTA script {script} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listed = folder / "paths.txt"
    listed.write_text("\n".join(path_lines(ring)) + "\n")
    env = {
        **os.environ,
        "LIBERTIES": " ".join(str(library) for library in libraries),
        "DESIGN": str(ring.design),
        "TOP": ring.top,
        "CONSTRAINTS": str(ring.constraints),
        "SDF": str(sdf or ""),
        "PATH_DELAY": path_delay,
        "PATHS": str(listed),
    }
    try:
        result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise PathError("sta is not on PATH") from None
    log = folder / "sta.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise PathError(f"sta exited with {result.returncode}; see {log}")
    return log


def parse_report(text, ring, source, slews=True, annotated=False):
    """Arrival time of every path and edge, and the slew at a path's slew pin, from one
    OpenSTA log. Any warning or error of OpenSTA fails it, and so does a cell arc that the
    SDF of an annotated run leaves out."""
    blocks, current, counts = {}, None, []
    for index, line in enumerate(text.splitlines(), 1):
        if TOOL_MESSAGE.match(line):
            raise PathError(f"{source}:{index}: OpenSTA says {line.strip()!r}")
        if current is None and (match := ANNOTATED.match(line)):
            counts.append(tuple(int(group) for group in match.groups()))
        words = line.split()
        if words[:1] == ["ilpc-path"] and len(words) == 3:
            current = (words[1], words[2])
            blocks[current] = []
        elif words[:1] == ["ilpc-path-end"]:
            current = None
        elif current is not None:
            blocks[current].append(line)
    if annotated:
        if len(counts) != 1:
            raise PathError(f"{source} gives no single count of annotated cell arcs")
        failures = annotation_failures(text)
        if failures:
            raise PathError(f"{source}: {'; '.join(failures)}")

    reports = {}
    for path in ring.paths:
        for edge in path.edges:
            name = f"{path.name} {edge}"
            if (path.name, edge) not in blocks:
                raise PathError(f"{source} holds no report of {name}")
            lines = blocks[(path.name, edge)]
            arrivals = [line for line in lines if "data arrival time" in line]
            if not arrivals:
                found = " (OpenSTA found no path)" if any("No paths found" in line for line in lines) else ""
                raise PathError(f"{source}: the report of {name} has no data arrival time line{found}")
            match = ARRIVAL.match(arrivals[0])
            if not match:
                raise PathError(f"{source}: cannot read the arrival of {name} from {arrivals[0].strip()!r}")
            report = Report(float(match.group(1)))
            if path.slew and slews:
                pin = re.compile(rf"^\s*({NUMBER})\s+{NUMBER}\s+{NUMBER}\s+[\^v]\s+{re.escape(path.slew)}\s")
                found = [pin.match(line) for line in lines if pin.match(line)]
                if len(found) != 1:
                    raise PathError(f"{source}: the report of {name} gives no single slew at {path.slew}")
                report.slew_ns = float(found[0].group(1))
            reports[(path.name, edge)] = report
    return reports


# comparison


@dataclass(frozen=True)
class Row:
    path: str
    edge: str
    run: str
    sta_ns: float
    spice_ns: float
    corner: str
    slew_pin: str = None

    @property
    def error(self):
        return (self.sta_ns - self.spice_ns) / self.spice_ns

    @property
    def passed(self):
        return abs(self.error) <= LIMIT

    def text(self, gated=True):
        text = (
            f"{self.path:<14} {self.edge:<5} {self.run:<8} {self.corner:<21} {self.sta_ns:8.4f} {self.spice_ns:8.4f} "
            f"{self.error * 100:+8.2f}"
        )
        return f"{text}  {'PASS' if self.passed else 'FAIL'}" if gated else text


HEADING = f"{'path':<14} {'edge':<5} {'run':<8} {'corner':<21} {'OpenSTA':>8} {'ngspice':>8} {'error %':>8}"


def judge(rows):
    """The rows past the limit, and the row of largest error."""
    if not rows:
        raise PathError("no path was compared")
    misses, worst = [], None
    for row in rows:
        if not (math.isfinite(row.sta_ns) and math.isfinite(row.spice_ns)) or row.spice_ns <= 0:
            raise PathError(f"{row.path} {row.edge} {row.run}: a delay is missing or not a positive number")
        if worst is None or abs(row.error) > abs(worst.error):
            worst = row
        if not row.passed:
            misses.append(row)
    return misses, worst


def compare(ring, corners, reports, figures):
    """Rows of every path and edge: each corner's Liberty run against ngspice there, SDF min
    against the fastest corner and SDF max against the slowest. A run that is missing from
    reports or figures gives no row."""
    runs = [("Liberty", ("liberty", corner.name), corner.name) for corner in corners]
    runs += [("SDF min", ("sdf", "min"), corners[0].name), ("SDF max", ("sdf", "max"), corners[-1].name)]
    rows, slews = [], []
    for path in ring.paths:
        for edge in path.edges:
            for label, key, corner in runs:
                report = reports.get(key, {}).get((path.name, edge))
                simulated = figures.get((path.name, corner), {}).get(edge)
                if report is None or simulated is None:
                    continue
                rows.append(Row(path.name, edge, label, report.arrival_ns, simulated.delay_ns, corner))
                if key[0] == "liberty" and path.slew:
                    slews.append(Row(path.name, edge, "Liberty", report.slew_ns, simulated.slew_ns, corner, path.slew))
    return rows, slews


# command


def spice_runs(ring, corners, build, jobs, netlist_text, kit, step_ps=STEP_PS, under="runs", chosen=None):
    """ngspice figures by (path, corner), and an error line for each run that failed."""
    versions = (kit.version(), spice.version())
    work = [(path, corner) for path in ring.paths for corner in corners if chosen is None or (path.name, corner.name) in chosen]

    def one(item):
        path, corner = item
        folder = Path(build) / "check-paths" / under / f"{path.name}_{corner.name}"
        start = time.monotonic()
        try:
            core, pad = liberty_header(corner.stdcell), liberty_header(corner.library)
            result = run_path(ring, path, corner, folder, kit, netlist_text, versions, core, pad, step_ps=step_ps)
        except (PathError, KitError, rings.RingError, measure.MeasurementError, spice.SpiceError, OSError) as error:
            return item, None, f"ngspice {path.name} at {corner.name}: {error}"
        print(f"ngspice {path.name} at {corner.name}: {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
        return item, result, None

    figures, errors = {}, []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (path, corner), result, error in pool.map(one, work):
            if error:
                errors.append(error)
            else:
                figures[(path.name, corner.name)] = result
    return figures, errors


def sta_runs(ring, corners, build, script=SCRIPT):
    """OpenSTA reports by run, and an error line for each run that failed."""
    out = Path(build) / "check-paths" / "sta"
    sdf = Path(build) / "sdf" / f"{ring.top}.sdf"
    runs = [(("liberty", corner.name), [corner.stdcell, corner.library], "max", None) for corner in corners]
    runs += [
        (("sdf", "min"), [corners[0].stdcell, corners[0].library], "min", sdf),
        (("sdf", "max"), [corners[-1].stdcell, corners[-1].library], "max", sdf),
    ]
    reports, errors = {}, []
    for key, libraries, path_delay, annotation in runs:
        name = "_".join(key)
        try:
            log = run_sta(ring, libraries, path_delay, out / name, annotation, script)
            reports[key] = parse_report(log.read_text(), ring, log, slews=key[0] == "liberty", annotated=key[0] == "sdf")
        except PathError as error:
            errors.append(f"OpenSTA {' '.join(key)}: {error}")
    return reports, errors


def write_reports(out, rows, slews, errors, misses, worst, final):
    out.mkdir(parents=True, exist_ok=True)
    lines = [HEADING] + [row.text() for row in rows]
    for pin in dict.fromkeys(row.slew_pin for row in slews):
        lines += ["", f"slew at {pin}, reported and not gated (doc/paths.rst)"]
        lines += [HEADING] + [row.text(gated=False) for row in slews if row.slew_pin == pin]
    lines += [f"FAIL {error}" for error in errors]
    if worst is not None:
        lines.append(f"worst {worst.path} {worst.edge} {worst.run}: {worst.error * 100:+.2f} %")
    lines.append(final)
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    record = {
        "limit": LIMIT,
        "rows": [{**asdict(row), "error": row.error, "passed": row.passed} for row in rows],
        "slews": [{**asdict(row), "error": row.error} for row in slews],
        "errors": errors,
        "misses": len(misses),
        "result": final,
    }
    (out / "report.json").write_text(json.dumps(record, indent=1) + "\n")
    return lines


def step_study(ring, corners, build, netlist_text, kit, name, corner_name):
    """One path at one corner with the step limit and with half of it."""
    chosen = {(name, corner_name)}
    if not any(path.name == name for path in ring.paths) or not any(corner.name == corner_name for corner in corners):
        print(f"FAIL step study: no path {name} at corner {corner_name}")
        return 1
    results = {}
    for step in (STEP_PS, STEP_PS / 2):
        figures, errors = spice_runs(ring, corners, build, 1, netlist_text, kit, step, f"step/{number(step)}ps", chosen)
        if errors:
            print("\n".join(f"FAIL {error}" for error in errors))
            return 1
        results[step] = figures[(name, corner_name)]
    worst = 0.0
    record = {"path": name, "corner": corner_name, "steps_ps": [STEP_PS, STEP_PS / 2], "edges": {}}
    for edge in results[STEP_PS]:
        coarse, fine = results[STEP_PS][edge].delay_ns, results[STEP_PS / 2][edge].delay_ns
        move = (coarse - fine) / fine
        worst = max(worst, abs(move))
        record["edges"][edge] = {"delay_ns": [coarse, fine], "move": move}
        print(f"{name} {edge} at {corner_name}: {coarse:.5f} ns at {number(STEP_PS)} ps, {fine:.5f} ns at {number(STEP_PS / 2)} ps, {move * 100:+.3f} %")
    (Path(build) / "check-paths" / f"step_{name}_{corner_name}.json").write_text(json.dumps(record, indent=1) + "\n")
    if worst >= 0.01:
        print(f"FAIL step study: halving the step moved a delay by {worst * 100:.3f} %")
        return 1
    print(f"PASS step study: halving the step moved no delay by more than {worst * 100:.3f} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.checks.paths")
    parser.add_argument("ring")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    parser.add_argument("--script", default=str(SCRIPT))
    parser.add_argument("--step-study", nargs=2, metavar=("PATH", "CORNER"), help="halve the step at one path and corner")
    args = parser.parse_args(argv)
    build = Path(args.build)
    start = time.monotonic()

    def fail(message):
        print(f"FAIL check-paths: {message}")
        return 1

    for tool in ("sta", "ngspice"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not on PATH")
    try:
        ring = rings.load(args.ring)
        corner_set = rings.triad_set(ring)
        kit = Kit()
        corners = triad_corners(ring, corner_set, kit, build)
    except (rings.RingError, CornerError, KitError, PathError) as error:
        return fail(error)
    netlist_path = build / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        return fail(f"{netlist_path} is missing; make {netlist_path} writes it")
    netlist_text = netlist_path.read_text()
    try:
        if args.step_study:
            return step_study(ring, corners, build, netlist_text, kit, *args.step_study)
        reports, errors = sta_runs(ring, corners, build, args.script)
        figures, spice_errors = spice_runs(ring, corners, build, args.jobs, netlist_text, kit)
    except spice.SpiceError as error:
        return fail(error)
    errors += spice_errors
    rows, slews = compare(ring, corners, reports, figures)
    misses, worst = [], None
    try:
        misses, worst = judge(rows)
    except PathError as error:
        errors.append(str(error))
    expected = sum(len(path.edges) for path in ring.paths) * (len(corners) + 2)
    if len(rows) != expected and not errors:
        errors.append(f"{expected - len(rows)} of {expected} rows were not compared")
    if errors or misses:
        parts = []
        if misses:
            parts.append(f"{len(misses)} of {len(rows)} rows past {LIMIT * 100:.0f} %")
        if errors:
            parts.append(f"{len(errors)} runs could not be compared, so {expected - len(rows)} of {expected} rows are missing")
        final = f"FAIL check-paths: {', '.join(parts)}"
    else:
        final = f"PASS check-paths: {len(rows)} rows within {LIMIT * 100:.0f} %"
    lines = write_reports(build / "check-paths", rows, slews, errors, misses, worst, final)
    print("\n".join(lines))
    print(f"check-paths took {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 1 if errors or misses else 0


if __name__ == "__main__":
    sys.exit(main())
