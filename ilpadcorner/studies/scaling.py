"""Delay against temperature at each supply pair, and where it falls as temperature rises."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

from .. import characterise, corners, decks
from ..checks.disable import CheckError, direct_runs
from ..grids import grid
from ..kit import Kit, supply_header
from ..measure import MeasurementError
from ..pads import PADS
from ..spice import SpiceError
from . import bench

# At the step rule's factors the next halving of the step moved no figure by more than
# 0.080 % (step study, doc/convergence.rst), so two figures can differ by about 0.16 % from
# step error alone. A fall counts once it passes 0.2 % of the larger delay; a delay below
# 2 ps is judged as 2 ps, as the tolerance study judges it.
NOISE_SHARE = 0.002
NOISE_FLOOR_NS = 0.002
ARCS = ("output", "enable", "disable", "input")
EDGES = ("rise", "fall")
GROUP = {"output": "pad", "enable": "pad", "disable": "disable", "input": "core"}
# the second simulation's step limit, as a multiple of the step rule's divisor
CONFIRM_STEPS = 2
SWEEP_POINT = re.compile(r"^f(\d+)_(p\d+)_(s\d+_l\d+|ref)_(pad|core|disable)$")
GENERATOR = "make scaling-report (python -m ilpadcorner.studies.scaling)"


class ScalingError(Exception):
    pass


@dataclass
class Fall:
    """A delay's largest fall between two temperatures, the colder first, in ns."""

    fall: float
    low: float
    high: float
    before: float
    after: float


def threshold(first, second):
    return NOISE_SHARE * max(abs(first), abs(second), NOISE_FLOOR_NS)


def largest_fall(temps, values):
    """The largest fall of one delay as temperature rises, over every pair of temperatures,
    or None where no fall passes the noise."""
    temps = [float(temp) for temp in temps]
    values = [float(value) for value in values]
    if len(temps) != len(values) or len(temps) < 2:
        raise ScalingError(f"{len(values)} delays at {len(temps)} temperatures; a fall needs two of each")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise ScalingError(f"temperatures {temps} do not rise")
    if not all(np.isfinite(values)):
        raise ScalingError(f"a delay is not a number: {values}")
    best = None
    for i in range(len(temps)):
        for j in range(i + 1, len(temps)):
            fall = values[i] - values[j]
            if fall > threshold(values[i], values[j]) and (best is None or fall > best.fall):
                best = Fall(fall, temps[i], temps[j], values[i], values[j])
    return best


@dataclass
class Region:
    """Where one arc edge's table falls with temperature: (slew, load, fall) per entry."""

    entries: list = field(default_factory=list)
    total: int = 0

    @property
    def worst(self):
        return max(self.entries, key=lambda entry: entry[2].fall) if self.entries else None

    def span(self, position):
        values = [entry[position] for entry in self.entries]
        return (min(values), max(values)) if values else None

    @property
    def temperatures(self):
        if not self.entries:
            return None
        return min(entry[2].low for entry in self.entries), max(entry[2].high for entry in self.entries)

    def by_slew(self):
        """{slew: falling loads} in index order, so that the text names only entries that fall."""
        result = {}
        for slew, load, _ in self.entries:
            result.setdefault(slew, []).append(load)
        return result

    def pairs(self):
        """{(colder, hotter): entries} of the largest falls, most entries first."""
        counts = {}
        for _, _, fall in self.entries:
            counts[(fall.low, fall.high)] = counts.get((fall.low, fall.high), 0) + 1
        return dict(sorted(counts.items(), key=lambda item: (-item[1], item[0])))


def table_region(tables):
    """tables: {temperature: Table} of one arc edge at every swept temperature. Each entry
    whose delay falls as temperature rises, by more than the noise."""
    if len(tables) < 2:
        raise ScalingError(f"tables at {sorted(tables)} C; a fall needs two temperatures")
    temps = sorted(tables)
    first = tables[temps[0]]
    for temp in temps[1:]:
        if (tables[temp].index_1, tables[temp].index_2) != (first.index_1, first.index_2):
            raise ScalingError(f"the table at {temp:g} C has other indexes than at {temps[0]:g} C")
    loads = first.index_2 if first.index_2 is not None else [None]
    region = Region(total=len(first.index_1) * len(loads))
    for s, slew in enumerate(first.index_1):
        for l, load in enumerate(loads):
            at = (s,) if first.index_2 is None else (s, l)
            fall = largest_fall(temps, [tables[temp].values[at] for temp in temps])
            if fall is not None:
                region.entries.append((slew, load, fall))
    return region


def worst_of(found):
    """The key of the largest fall among {key: Fall or None}; None where nothing falls."""
    best = None
    for key, fall in found.items():
        if fall is not None and (best is None or fall.fall > found[best].fall):
            best = key
    return best


# session records

def swept_tables(record, pad, header):
    """{(arc, edge): {temperature: delay Table}} of one pad at the session's swept temperatures."""
    result = {}
    for temp in record["temperatures"]:
        data = characterise.pad_data(record, pad, temp, header, capacitance=False)
        for arc in data.arcs:
            for edge in EDGES:
                result.setdefault((arc.arc, edge), {})[float(temp)] = arc.tables[f"cell_{edge}"]
    return result


@dataclass
class Series:
    pad: str
    arc: str
    edge: str
    label: str
    slew: float
    load: float
    temps: list
    values: list


def sweep_series(record, header):
    """Every sweep point's delay against temperature, by (pad, arc, edge, label)."""
    temps = [float(temp) for temp in record.get("sweep_temperatures", [])]
    pads = {inst["id"]: inst["pad"] for inst in record["instances"]}
    found = {}
    for point in record["points"]:
        if not point["group"].startswith("sweep-"):
            continue
        match = SWEEP_POINT.match(point["id"])
        if not match:
            raise ScalingError(f"session {record['supply']}: sweep point {point['id']} is not named as a sweep point")
        s_index, inst, label, group = match.groups()
        if int(s_index) >= len(temps) or float(point["temp"]) != temps[int(s_index)]:
            raise ScalingError(f"session {record['supply']}: sweep point {point['id']} is not at its sweep temperature")
        values = record["results"].get(point["id"])
        if values is None:
            raise ScalingError(f"session {record['supply']} has no result of sweep point {point['id']}")
        window = point["windows"][inst]
        for arc in ARCS:
            if GROUP[arc] != group or arc not in PADS[pads[inst]].arcs:
                continue
            for edge in EDGES:
                name = f"{inst}_{arc}_delay_{edge}"
                if name not in values:
                    raise ScalingError(f"session {record['supply']}: sweep point {point['id']} lacks {name}")
                key = (pads[inst], arc, edge, label)
                series = found.setdefault(key, Series(pads[inst], arc, edge, label, window["slew"], window["load"], [], []))
                series.temps.append(float(point["temp"]))
                series.values.append(values[name] / header.time_scale)
    for key, series in found.items():
        if series.temps != temps:
            missing = sorted(set(temps) - set(series.temps))
            raise ScalingError(f"session {record['supply']}: the sweep of {' '.join(key)} lacks {missing} C")
    return found


@dataclass
class PairReport:
    supply: str
    temps: list
    regions: dict
    sweep: dict
    sweep_temps: list
    agreement: float = None


def pair_report(record, corner_set, kit):
    supply = corner_set.supply(record["supply"])
    header = supply_header(kit, corner_set, supply)
    regions = {}
    tables = {}
    for pad in corner_set.pads:
        for (arc, edge), by_temp in swept_tables(record, pad, header).items():
            tables[(pad, arc, edge)] = by_temp
            regions[(pad, arc, edge)] = table_region(by_temp)
    series = sweep_series(record, header)
    report = PairReport(record["supply"], [float(t) for t in record["temperatures"]], regions, series,
                        [float(t) for t in record.get("sweep_temperatures", [])])
    report.agreement = sweep_agreement(series, tables)
    return report


def sweep_agreement(series, tables):
    """The largest gap, in ns, between a sweep corner point at a swept temperature and the
    same table entry: both are the same transient, so they must agree within the noise."""
    worst = 0.0
    for (pad, arc, edge, label), one in series.items():
        if label == "ref":
            continue
        by_temp = tables.get((pad, arc, edge))
        if by_temp is None:
            raise ScalingError(f"the sweep of {pad} {arc} {edge} has no table")
        s, l = (int(part[1:]) for part in label.split("_"))
        for temp, table in by_temp.items():
            if temp not in one.temps:
                continue
            value = table.values[s] if table.index_2 is None else table.values[s, l]
            swept = one.values[one.temps.index(temp)]
            gap = abs(swept - value)
            if gap > threshold(swept, value):
                raise ScalingError(
                    f"{pad} {arc} {edge} at {label}, {temp:g} C: the sweep gives {swept:.6g} ns and the table "
                    f"{value:.6g} ns, which are the same transient"
                )
            worst = max(worst, gap)
    return worst


# report

def short(pad):
    return pad.removeprefix("sg13g2_IOPad")


def region_text(region, arc):
    """The entries that fall: each slew with its falling loads, and each pair of temperatures
    between which the largest falls run, with how many entries."""
    if len(region.entries) == region.total:
        where = "every entry"
    elif arc == "disable":
        where = "at " + ", ".join(f"{slew:g}" for slew in region.by_slew()) + " ns"
    else:
        parts = []
        for slew, loads in region.by_slew().items():
            parts.append(f"{slew:g} ns at {span_text((min(loads), max(loads)), 'pF')}" + (f" ({len(loads)} loads)" if len(loads) > 2 else ""))
        where = "; ".join(parts)
    pairs = region.pairs()
    temperatures = ", ".join(f"{low:g} to {high:g} C" + (f" ({count})" if len(pairs) > 1 else "") for (low, high), count in pairs.items())
    return f"{len(region.entries)} of {region.total} entries: {where}; {temperatures}"


def span_text(span, unit):
    if span is None or span[0] is None:
        return "-"
    low, high = span
    return f"{low:g} {unit}" if low == high else f"{low:g} to {high:g} {unit}"


def plateau(temps, values, at, level, above):
    """The run of temperatures around position at whose values stay within the noise of
    level, above it (a peak) or below it (a trough)."""
    def near(value):
        return value >= level - threshold(value, level) if above else value <= level + threshold(value, level)

    first = last = at
    while first > 0 and near(values[first - 1]):
        first -= 1
    while last < len(values) - 1 and near(values[last + 1]):
        last += 1
    return temps[first], temps[last], last


def turning_points(temps, values, fall):
    """Where a sweep's slope changes sign around its largest fall, judged against the noise:
    the peak before the fall, unless it reaches the coldest temperature, and a rise after the
    trough that passes the noise."""
    turns = []
    low, high, _ = plateau(temps, values, temps.index(fall.low), fall.before, above=True)
    if low != temps[0]:
        where = f"{low:g} C" if low == high else f"{low:g} to {high:g} C"
        turns.append(f"rises to a peak at {where}, where its slope changes sign")
    bottom = temps.index(fall.high)
    start, end, last = plateau(temps, values, bottom, fall.after, above=False)
    later = values[last + 1:]
    if later and max(later) - fall.after > threshold(max(later), fall.after):
        where = f"{start:g} C" if start == end else f"{start:g} to {end:g} C"
        turns.append(f"lowest at {where}, rising again above it")
    return turns


def sweep_text(found, pad, arc, edge):
    mine = {label: largest_fall(one.temps, one.values) for (p, a, e, label), one in found.items() if (p, a, e) == (pad, arc, edge)}
    if not mine:
        return "not run"
    label = worst_of(mine)
    if label is None:
        return "no fall at the sweep's points"
    fall = mine[label]
    one = found[(pad, arc, edge, label)]
    where = f"{one.slew:g} ns" + ("" if arc == "disable" else f", {one.load:g} pF")
    turns = turning_points(one.temps, one.values, fall)
    text = f"{fall.fall * 1e3:.1f} ps from {fall.low:g} to {fall.high:g} C at {where}"
    falling = sum(1 for value in mine.values() if value is not None)
    text += f" ({'; '.join(turns)})" if turns else ""
    return text + f", {falling} of {len(mine)} points fall"


def pair_rows(report):
    rows = []
    for arc in ARCS:
        for edge in EDGES:
            keys = [key for key in report.regions if key[1:] == (arc, edge)]
            if not keys:
                continue
            sweep_falls = {
                key[0] for key, one in report.sweep.items() if key[1:3] == (arc, edge) and largest_fall(one.temps, one.values)
            }
            shown = False
            for pad, _, _ in keys:
                region = report.regions[(pad, arc, edge)]
                if not region.entries and pad not in sweep_falls:
                    continue
                shown = True
                worst = region.worst
                if worst is None:
                    tables = "none in the tables"
                    largest = "-"
                else:
                    slew, load, fall = worst
                    at = f"{slew:g} ns" + ("" if load is None else f", {load:g} pF")
                    largest = f"{fall.fall * 1e3:.1f} ({fall.before * 1e3:.1f} to {fall.after * 1e3:.1f}) at {at}, {fall.low:g} to {fall.high:g} C"
                    tables = region_text(region, arc)
                rows.append([f"{arc} {edge}", short(pad), tables, largest, sweep_text(report.sweep, pad, arc, edge)])
            if not shown:
                pads = ", ".join(short(key[0]) for key in keys)
                rows.append([f"{arc} {edge}", pads, "none found", "-", "none found" if report.sweep else "not run"])
    return rows


HEAD = ["Arc edge", "Pad", "Where the tables fall", "Largest fall (ps, from and to)", "5 C sweep, largest fall"]


def report_text(corner_set, reports, missing, confirm, run):
    lines = [
        f".. Generated by {GENERATOR} from the session records of {corner_set.path}; do not edit.",
        "",
        "Temperature scaling",
        "===================",
        "",
        "Delay against temperature is read from every table entry at the swept temperatures of",
        "each supply pair, and from a sweep every 5 C at the corner points of each arc class's",
        "grid and at its reference point. A delay falls with temperature (temperature inversion)",
        "where an entry's delay at a hotter temperature lies below its delay at a colder one.",
        "Each row gives, for one pad's arc edge, how many table entries fall and over which",
        "slews, loads and temperatures, the entry with the largest fall, and the sweep point with",
        "the largest fall. The sweep's points never feed a table, so the held-out temperature",
        "stays held out.",
        "",
        f"A fall counts only when it passes {NOISE_SHARE * 100:g} % of the larger of the two delays. At the",
        "step rule's factors the next halving of the step moved no figure by more than 0.080 %",
        "(the step study, doc/convergence.rst), so two figures can differ by about 0.16 % from",
        f"step error alone. A delay below {NOISE_FLOOR_NS * 1e3:g} ps is judged as {NOISE_FLOOR_NS * 1e3:g} ps. A smaller fall, and a turn of",
        "the sweep's slope that is smaller, are reported as none.",
        "Arc edges are named as the Liberty tables (``cell_rise`` and ``cell_fall``), so a",
        "disable fall is the 1 to Z edge. The plot under each supply pair shows every sweep",
        "point's delay against temperature, less its delay at the coldest; the same target writes",
        "it to ``build/scaling/`` and copies it to ``doc/scaling/``.",
        "",
        f"The run: {run}.",
        "",
    ]
    if missing:
        lines += [
            f"Supply pairs without a session record in the build, so not reported: {', '.join(missing)}.",
            "",
        ]
    no_sweep = [report.supply for report in reports if not report.sweep]
    if no_sweep:
        lines += [f"Supply pairs whose record holds no 5 C sweep, and so have no plot: {', '.join(no_sweep)}.", ""]
    if confirm:
        lines += ["Second simulation", "-----------------", "", confirm, ""]
    for report in reports:
        title = report.supply
        lines += [title, "-" * len(title), ""]
        lines.append(
            f"Swept at {', '.join(f'{t:g}' for t in report.temps)} C"
            + (
                f"; the sweep ran {len(report.sweep_temps)} temperatures from {report.sweep_temps[0]:g} to "
                f"{report.sweep_temps[-1]:g} C, and its corner points at the swept temperatures equal the "
                f"tables within {report.agreement * 1e3:.3f} ps."
                if report.sweep
                else "; no 5 C sweep in this record."
            )
        )
        lines.append("")
        lines += bench.table(HEAD, pair_rows(report))
        lines.append("")
        if report.sweep:
            lines += [f".. image:: scaling/{report.supply}.png", f"   :alt: {report.supply}, delay against temperature at the sweep's points", ""]
    return "\n".join(lines)


def plot(report, out):
    """Delay against temperature at each sweep point, one panel per arc edge, each curve
    relative to its delay at the coldest temperature."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pads = sorted({key[0] for key in report.sweep})
    colours = {pad: plt.cm.tab10(number % 10) for number, pad in enumerate(pads)}
    figure, axes = plt.subplots(2, 4, figsize=(16, 7), sharex=True)
    for column, arc in enumerate(ARCS):
        for row, edge in enumerate(EDGES):
            axis = axes[row][column]
            for (pad, a, e, label), one in sorted(report.sweep.items()):
                if (a, e) != (arc, edge):
                    continue
                base = one.values[0]
                relative = [(value - base) * 1e3 for value in one.values]
                style = "--" if label == "ref" else "-"
                axis.plot(one.temps, relative, style, color=colours[pad], linewidth=0.7)
            axis.set_title(f"{arc} {edge}", fontsize=9)
            axis.grid(True, linewidth=0.3)
            if row == 1:
                axis.set_xlabel("temperature (C)")
            if column == 0:
                axis.set_ylabel("delay less delay at the coldest (ps)")
    handles = [plt.Line2D([], [], color=colours[pad], label=short(pad)) for pad in pads]
    handles.append(plt.Line2D([], [], color="black", linestyle="--", label="reference point"))
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=8)
    figure.suptitle(f"{report.supply}: delay at each sweep point less its delay at the coldest temperature")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=48, metadata={"Description": f"Generated by {GENERATOR}; do not edit."})
    plt.close(figure)


def confirm_falls(corner_set, reports, build):
    """The largest table fall of each arc edge over every pair, simulated again at its two
    temperatures in a session of that point alone, with a step limit twice as fine as the
    table's, so that the run is no replay of the table's transient. Each must fall too, and
    by the tables' fall within 5 % or 2 ps."""
    rows = []
    for arc in ARCS:
        for edge in EDGES:
            candidates = {}
            for report in reports:
                for (pad, a, e), region in report.regions.items():
                    if (a, e) == (arc, edge) and region.worst is not None:
                        candidates[(report.supply, pad)] = region.worst[2]
            key = worst_of(candidates)
            if key is None:
                continue
            supply_name, pad = key
            slew, load, fall = next(r for r in reports if r.supply == supply_name).regions[(pad, arc, edge)].worst
            supply = corner_set.supply(supply_name)
            # a disable table is over slew alone, measured at its grid's one load
            run_load = grid(supply_header(Kit(), corner_set, supply), pad, arc)[1][0] if load is None else load
            figures = {}
            for temp in (fall.low, fall.high):
                found = direct_runs(
                    corner_set, supply, temp, {(pad, arc): [(slew, run_load)]}, build,
                    steps_per_transition={GROUP[arc]: CONFIRM_STEPS * decks.STEPS_PER_TRANSITION[GROUP[arc]]},
                    under=f"scaling-confirm/{arc}_{edge}",
                )
                figures[temp] = found[(pad, arc, 0, f"cell_{edge}")] / 1e3
            again = figures[fall.low] - figures[fall.high]
            allowed = max(abs(fall.fall) * 0.05, 0.002)
            where = f"{supply_name}, {short(pad)}, {slew:g} ns" + ("" if load is None else f", {load:g} pF")
            if again <= 0 or abs(again - fall.fall) > allowed:
                raise ScalingError(
                    f"{arc} {edge} at {where}: the tables fall by {fall.fall * 1e3:.2f} ps from {fall.low:g} to "
                    f"{fall.high:g} C, and a second simulation by {again * 1e3:.2f} ps"
                )
            rows.append([
                f"{arc} {edge}", where, f"{fall.low:g} to {fall.high:g} C",
                f"{fall.before * 1e3:.2f} to {fall.after * 1e3:.2f}",
                f"{figures[fall.low] * 1e3:.2f} to {figures[fall.high] * 1e3:.2f}",
                f"{(again - fall.fall) * 1e3:+.3f}",
            ])
    if not rows:
        return "No table entry falls with temperature, so nothing was simulated again."
    text = [
        "The largest table fall of each arc edge was simulated again at its two temperatures, in",
        "a session of that one point (``checks.disable.direct_runs``) whose step limit is half",
        "the table's, and must fall by the tables' fall within 5 % or 2 ps. Delays in ps:",
        "",
    ]
    head = ["Arc edge", "Where", "Temperatures", "Tables", "Second simulation", "Fall, second less tables"]
    return "\n".join(text + bench.table(head, rows))


def commit():
    """The checkout's commit, marked where the tree differs from it."""
    root = Path(__file__).resolve().parents[2]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise ScalingError(f"git gives no commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.studies.scaling")
    parser.add_argument("corner_set")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc/scaling.rst")
    parser.add_argument("--note", default="", help="where the session records' passes came from, for the report")
    parser.add_argument("--no-confirm", action="store_true", help="skip the second simulation")
    args = parser.parse_args(argv)
    reports, missing = [], []
    try:
        run = f"``make scaling-report CORNERS={args.corner_set} BUILD={args.build}`` on {date.today()}, at commit {commit()}"
        if args.note:
            run += f". {args.note.rstrip('.')}"
        corner_set = corners.load(args.corner_set)
        kit = Kit()
        plots = Path(args.build) / "scaling"
        for old in plots.glob("*.png"):
            old.unlink()
        for supply in corner_set.supplies:
            path = Path(args.build) / "sessions" / f"{supply.name}.json"
            if not path.is_file():
                missing.append(supply.name)
                continue
            record = characterise.load_session(path)
            report = pair_report(record, corner_set, kit)
            reports.append(report)
            if report.sweep:
                plot(report, plots / f"{supply.name}.png")
            print(f"scaling {supply.name}: {sum(1 for r in report.regions.values() if r.entries)} arc edges fall in the tables, "
                  f"{len(report.sweep)} sweep series", flush=True)
        if not reports:
            raise ScalingError(f"{args.build}/sessions holds no session record of {corner_set.path}")
        if args.no_confirm:
            confirm = "The second simulation was not run (``--no-confirm``)."
        else:
            confirm = confirm_falls(corner_set, reports, args.build)
    except (ScalingError, CheckError, MeasurementError, SpiceError, characterise.CharacterisationError, corners.CornerError) as error:
        print(f"FAIL {error}")
        return 1
    Path(args.out).write_text(report_text(corner_set, reports, missing, confirm, run) + "\n")
    print(f"wrote {args.out}" + (f"; missing supply pairs: {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
