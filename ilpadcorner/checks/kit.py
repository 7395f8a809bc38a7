"""Median error of our delay and slew tables against the kit's, at the corners the kit ships."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit import Kit, KitError, read_library
from ..library import checked_path
from ..tables import from_group

# the specification's bound for plain (not extracted) netlists
MEDIAN_BOUND_PCT = 25.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ARC_CLASS = {
    ("pad", "c2p", "combinational"): "output",
    ("pad", "c2p_en", "three_state_enable"): "enable",
    ("pad", "c2p_en", "three_state_disable"): "disable",
    ("p2c", "pad", "combinational"): "input",
}
# kit entries closer to zero than this carry no meaningful relative error
SMALLEST_KIT_NS = 0.001


class CheckError(Exception):
    pass


@dataclass
class Comparison:
    corner: str
    errors: dict = field(default_factory=dict)
    entries: dict = field(default_factory=dict)
    skipped: int = 0

    def all_errors(self):
        return [value for values in self.errors.values() for value in values]

    def median(self):
        values = self.all_errors()
        if not values:
            raise CheckError(f"corner {self.corner}: no table entry was compared")
        return float(np.median(np.abs(values)))


def _read(path):
    return read_library(path, CheckError)


def _tables(library, path, cells=None):
    """(cell, pin, related_pin, timing_type, table kind) to Table."""
    found = {}
    for cell in library.get_groups("cell"):
        if cells is not None and str(cell.args[0]) not in cells:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing.get("related_pin", "")).strip('"')
                timing_type = str(timing.get("timing_type", "combinational"))
                for kind in TABLES:
                    for group in timing.get_groups(kind):
                        try:
                            table = from_group(group)
                        except Exception as error:
                            raise CheckError(
                                f"{path}: {cell.args[0]} {pin.args[0]} {kind} is not a table: {error}"
                            ) from None
                        found[(str(cell.args[0]), str(pin.args[0]), related, timing_type, kind)] = table
    return found


def compare(ours_path, kit_path, corner):
    ours = _tables(_read(ours_path), ours_path)
    if not ours:
        raise CheckError(f"{ours_path} holds no delay or slew table")
    kit = _tables(_read(kit_path), kit_path, {key[0] for key in ours})
    result = Comparison(corner)
    for key, table in sorted(ours.items()):
        cell, pin, related, timing_type, kind = key
        if key not in kit:
            raise CheckError(f"the kit's {kit_path} has no {kind} from {related} to {pin} in {cell}")
        reference = kit[key]
        arc = ARC_CLASS.get((pin, related, timing_type))
        if arc is None:
            raise CheckError(f"{cell}: arc {related} to {pin} ({timing_type}) has no arc class")
        errors = result.errors.setdefault((arc, kind), [])
        for i, slew in enumerate(reference.index_1):
            for j, load in enumerate(reference.index_2):
                expected = reference.values[i, j]
                if abs(expected) < SMALLEST_KIT_NS:
                    result.skipped += 1
                    continue
                error = 100.0 * (table.lookup(slew, load) - expected) / abs(expected)
                errors.append(error)
                result.entries[(cell, kind, slew, load)] = error
    return result


def gate(result):
    """The specification's bound on the median, for one corner."""
    median = result.median()
    if median > MEDIAN_BOUND_PCT:
        return False, f"corner {result.corner}: median error {median:.2f} % exceeds {MEDIAN_BOUND_PCT:g} %"
    return True, f"corner {result.corner}: median error {median:.2f} % is within {MEDIAN_BOUND_PCT:g} %"


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def report(result):
    lines = [f"corner {result.corner}: median error {result.median():.2f} % over "
             f"{len(result.all_errors())} entries (bound {MEDIAN_BOUND_PCT:g} %)"]
    if result.skipped:
        lines.append(f"  {result.skipped} kit entries within {SMALLEST_KIT_NS * 1000:g} ps of zero were not compared")
    lines.append("  arc class  table  entries  median %  signed median %  worst %")
    above = [
        f"{arc} {kind} {np.median(np.abs(values)):.2f} %"
        for (arc, kind), values in sorted(result.errors.items())
        if np.median(np.abs(values)) > MEDIAN_BOUND_PCT
    ]
    for (arc, kind), values in sorted(result.errors.items()):
        values = np.asarray(values)
        lines.append(
            f"  {arc}  {kind}  {len(values)}  {np.median(np.abs(values)):.2f}  "
            f"{np.median(values):+.2f}  {worst(values):+.2f}"
        )
    if above:
        # the gate is the median of the corner, as signoff's reference check defines it
        lines.append(f"  classes whose own median exceeds {MEDIAN_BOUND_PCT:g} % (not gated): " + ", ".join(above))
    return "\n".join(lines)


def histograms(result, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for arc in sorted({arc for arc, _ in result.errors}):
        figure, axes = plt.subplots(figsize=(6, 4))
        for (name, kind), values in sorted(result.errors.items()):
            if name == arc:
                axes.hist(values, bins=20, histtype="step", label=kind)
        axes.set_xlabel("error against the kit's table (%)")
        axes.set_ylabel("entries")
        axes.set_title(f"{arc} arcs at {result.corner}")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"{result.corner}_{arc}.png", dpi=80)
        plt.close(figure)


def main(corner_set, build, report_path=None):
    kit = Kit()
    build = Path(build)
    failures = []
    texts = []
    compared = 0
    for supply, temp in corner_set.operating_corners():
        corner = supply.operating(temp)
        try:
            kit_path = kit.liberty(corner)
        except KitError:
            texts.append(f"corner {corner}: the kit ships no Liberty, so it is not compared")
            continue
        ours = checked_path(build, corner)
        result = compare(ours, kit_path, corner)
        compared += 1
        texts.append(report(result))
        histograms(result, build / "check-kit")
        passed, message = gate(result)
        if not passed:
            failures.append(message)
    if compared == 0:
        failures.append("no corner of the set is one that the kit ships, so nothing was compared")
    text = "\n".join(texts + [f"FAIL {line}" for line in failures] + (["PASS check-kit"] if not failures else []))
    print(text)
    if report_path:
        Path(report_path).write_text(text + "\n")
    return 1 if failures else 0
