"""Prop-ramp fits of our NLDM tables for the Verilog specparams, and their report."""

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from .. import corners, library, measure, outcap, spice
from ..kit import Kit, KitError, read_library, supply_header
from ..pads import ARC_PINS, PADS
from ..tables import Table
from .liberty import find_corner

# arc classes whose tables run over load; a disable arc's held pad never charges its load
FITTED = ("output", "enable", "input")
QUANTITIES = {"delay": "cell_{edge}", "ramp": "{edge}_transition"}
EDGES = ("rise", "fall")
# table entries closer to zero than this (ns) get no relative error
SMALLEST_NS = 0.001
# the worked delay-calculator example of Digital Circuits, Delay Modelling (section
# Delay Modelling): noty, a to g, rising, with OutCap 8, two fanouts of InCap 6, R 0.2
# and t_fixed 4
WORKED_EXAMPLE = {"resistance": 0.2, "out_cap": 8.0, "load": 6.0 + 6.0, "fixed": 4.0, "delay": 8.0}
# The second methods of the output capacitance take the same charge as the AC runs. With
# the driver off, AC is held to the session's own charge of the pad pin. Two transient
# ramps are held to AC over the same levels, and they read about 1 % low.
OFF_BOUND_PCT = 2.0
RAMP_BOUND_PCT = 5.0
FOLDER = "fit"


class FitError(Exception):
    pass


def prop_ramp(resistance, out_cap, load, fixed):
    """Delay or ramp of the prop-ramp model at a load."""
    return resistance * (out_cap + np.asarray(load, dtype=float)) + fixed


def worked_example():
    """The reference's worked example through the model; raises unless it gives its 8."""
    example = WORKED_EXAMPLE
    delay = float(prop_ramp(example["resistance"], example["out_cap"], example["load"], example["fixed"]))
    if not np.isclose(delay, example["delay"], rtol=0, atol=1e-12):
        raise FitError(f"the worked delay-calculator example gives {delay:g}, where the reference gives {example['delay']:g}")
    return delay


def fit_line(loads, values, weights=None, least_slope=None):
    """Slope and intercept of a least-squares line: numpy alone for a plain fit, and scipy
    for a weighted one or one whose slope has a lower bound."""
    x = np.asarray(loads, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{y.size} values do not fit {x.size} loads")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a load or value is not a number")
    if len(np.unique(x)) < 2:
        raise FitError("a line needs two different loads")
    matrix = np.column_stack([x, np.ones_like(x)])
    if weights is None and least_slope is None:
        (slope, intercept), *_ = np.linalg.lstsq(matrix, y, rcond=None)
        return float(slope), float(intercept)
    w = np.ones_like(y) if weights is None else np.asarray(weights, dtype=float)
    if w.shape != y.shape or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise FitError("weights must be positive numbers, one per value")
    lower = [-np.inf if least_slope is None else least_slope, -np.inf]
    result = lsq_linear(matrix * w[:, None], y * w, bounds=(lower, [np.inf, np.inf]), method="bvls")
    if not result.success:
        raise FitError(f"the bounded fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


def relative_weights(values):
    """Weights that make a fit's residuals shares of its values."""
    values = np.asarray(values, dtype=float)
    if np.any(np.abs(values) < SMALLEST_NS):
        raise FitError(f"a value lies within {SMALLEST_NS:g} ns of zero, so it has no relative weight")
    return 1.0 / np.abs(values)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise FitError("no value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def slew_row(table, slew):
    for i, value in enumerate(table.index_1):
        if np.isclose(value, slew, rtol=1e-9, atol=1e-12):
            return i
    raise FitError(f"the reference slew {slew:g} ns is not an index of the table ({table.index_1})")


def fit_table(table, slew, weighted=False):
    """Resistance and intercept of the table row at the reference slew. The slope is kept
    at zero or above, because a resistance cannot be negative."""
    if table.index_2 is None:
        raise FitError("the table has no load index")
    row = table.values[slew_row(table, slew)]
    weights = relative_weights(row) if weighted else None
    return fit_line(table.index_2, row, weights=weights, least_slope=0.0)


@dataclass
class Fit:
    """One arc edge's delay or ramp at one corner (ns and pF), and its error over the table."""

    pad: str
    arc: str
    edge: str
    quantity: str
    slew: float
    resistance: float
    intercept: float
    out_cap: float
    table: Table = field(repr=False)

    @property
    def fixed(self):
        """t_fixed of a delay, or the constant of a ramp."""
        return self.intercept - self.resistance * self.out_cap

    def __call__(self, load):
        return prop_ramp(self.resistance, self.out_cap, load, self.fixed)

    def errors(self):
        """Model less table at every entry in ns, slews along the first axis."""
        return self(np.asarray(self.table.index_2))[None, :] - self.table.values

    def relative(self, rows=None):
        """Errors as shares of their entries, over entries of at least SMALLEST_NS, and the
        count of entries left out."""
        errors, values = self.errors(), self.table.values
        if rows is not None:
            errors, values = errors[rows], values[rows]
        keep = np.abs(values) >= SMALLEST_NS
        return errors[keep] / np.abs(values[keep]), int(np.count_nonzero(~keep))

    def summary(self, weighted_worst_pct):
        shares, skipped = self.relative()
        if shares.size == 0:
            raise FitError(f"{self.pad} {self.arc} {self.quantity} {self.edge}: every entry lies within {SMALLEST_NS:g} ns of zero")
        row, _ = self.relative(slew_row(self.table, self.slew))
        return {
            "resistance": self.resistance,
            "intercept": self.intercept,
            "fixed": self.fixed,
            "slew": self.slew,
            "worst_pct": 100 * signed_worst(shares),
            "median_pct": 100 * float(np.median(np.abs(shares))),
            "row_worst_pct": 100 * signed_worst(row) if row.size else None,
            "worst_ps": 1000 * signed_worst(self.errors()),
            "weighted_worst_pct": weighted_worst_pct,
            "skipped": skipped,
            "errors_pct": [round(100 * float(share), 4) for share in shares],
        }


def fit_arc(pad, arc, tables, slew, out_cap, weighted=False):
    """The four fits of an arc (delay and ramp, rise and fall), tables in ns and pF."""
    if arc not in FITTED:
        raise FitError(f"{pad} {arc}: only {', '.join(FITTED)} arcs run over load")
    fits = []
    for quantity, pattern in QUANTITIES.items():
        for edge in EDGES:
            kind = pattern.format(edge=edge)
            if kind not in tables:
                raise FitError(f"{pad} {arc}: no {kind} table")
            try:
                resistance, intercept = fit_table(tables[kind], slew, weighted)
            except FitError as error:
                raise FitError(f"{pad} {arc} {kind}: {error}") from None
            fits.append(Fit(pad, arc, edge, quantity, slew, resistance, intercept, out_cap, tables[kind]))
    return fits


def output_pins(pad):
    """Output pins of a pad, with the fitted arc classes that drive each."""
    pins = {}
    for arc in FITTED:
        if arc in PADS[pad].arcs:
            pins.setdefault(ARC_PINS[arc][0], []).append(arc)
    return pins


def input_pins(pad):
    """Pins whose capacitance loads the stage before: the core inputs, and a receiver's pad."""
    arcs = PADS[pad].arcs
    return [ARC_PINS[arc][1] for arc in ("output", "enable") if arc in arcs] + (["pad"] if "input" in arcs else [])


def scaled(table, time, capacitance):
    """A table in ns and pF, from one in the library's units."""
    index_2 = None if table.index_2 is None else [value * capacitance for value in table.index_2]
    return Table([value * time for value in table.index_1], index_2, table.values * time)


def off_miss(name, measured, written):
    """A miss of the driver-off capacitance against the library's, or None."""
    for value in (measured, written):
        if value is None or not np.isfinite(value) or value <= 0:
            raise FitError(f"{name}: a driver-off capacitance is missing or not a positive number")
    share = 100 * (measured - written) / written
    if abs(share) > OFF_BOUND_PCT:
        return (
            f"{name}: the driver-off capacitance reads {measured:.5f} pF by AC and {written:.5f} pF in the "
            f"library, {share:+.2f} % where {OFF_BOUND_PCT:g} % is allowed"
        )
    return None


def fit_pad(pad, path, parsed, reference, record, temp, units):
    """One pad's record entry at one corner. units are the library's time and capacitance
    units in ns and pF; record holds the supply corner's output capacitances."""
    time, capacitance = units
    entry = {"in_cap": {}, "out_cap": {}, "out_cap_edges": {}, "out_cap_off": {}, "arcs": {}}
    for pin in input_pins(pad):
        entry["in_cap"][pin] = library.pin_capacitance(parsed, pad, pin, path, FitError) * capacitance
    for pin, arcs in output_pins(pad).items():
        try:
            figures = outcap.capacitance(record, pad, pin, temp, 1e-12)
        except outcap.OutCapError as error:
            raise FitError(f"{pad}: {error}") from None
        entry["out_cap_edges"][pin] = {edge: figures[edge] for edge in EDGES}
        entry["out_cap"][pin] = (figures["rise"] + figures["fall"]) / 2
        if "off" in figures:
            written = library.pin_capacitance(parsed, pad, pin, path, FitError) * capacitance
            miss = off_miss(f"{pad} {pin}", figures["off"], written)
            if miss:
                raise FitError(miss)
            entry["out_cap_off"][pin] = {"ac": figures["off"], "library": written}
        for arc in arcs:
            if arc not in reference:
                raise FitError(f"{pad}: the corner set gives the {arc} arc no reference point")
            tables = {
                kind: scaled(table, time, capacitance)
                for kind, table in library.arc_tables(path, pad, arc, FitError, parsed).items()
            }
            fits = fit_arc(pad, arc, tables, reference[arc], entry["out_cap"][pin])
            weighted = fit_arc(pad, arc, tables, reference[arc], entry["out_cap"][pin], weighted=True)
            for fit, other in zip(fits, weighted):
                worst = 100 * signed_worst(other.relative()[0])
                entry["arcs"].setdefault(arc, {}).setdefault(fit.quantity, {})[fit.edge] = fit.summary(worst)
    return entry


def write(corner_set, corner, build="build", kit=None):
    """build/fit/CORNER.json: the fits of every pad of the set at one corner."""
    worked_example()
    kit = kit or Kit()
    build = Path(build)
    supply, temp = find_corner(corner_set, corner)
    if corner_set.views is None:
        raise FitError(f"{corner_set.path} has no [views] section, so it gives no reference slews")
    header = supply_header(kit, corner_set, supply)
    units = (header.time_scale / 1e-9, header.cap_scale / 1e-12)
    path = library.library_path(build, corner)
    parsed = read_library(path, FitError)
    record, record_path = outcap.run(corner_set, supply.name, build, kit)
    reference = {arc: point[0] for arc, point in corner_set.views.reference.items()}
    result = {
        "corner": corner,
        "corner_set": str(corner_set.path),
        "library": str(path),
        "outcap_record": str(record_path),
        "outcap_deck_sha256": record.get("deck_sha256"),
        "reference_slews_ns": reference,
        "pads": {pad: fit_pad(pad, path, parsed, reference, record, temp, units) for pad in corner_set.pads},
    }
    out = build / FOLDER / f"{corner}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1, sort_keys=True))
    return out


# report


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"fit record {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"fit record {path} does not parse: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("pads"), dict) or "corner" not in record:
        raise FitError(f"fit record {path} has no corner or pads")
    return record


def rows(record):
    """(pad, arc, quantity, edge, figures) of every fit in a record, in a fixed order."""
    result = []
    for pad, entry in sorted(record["pads"].items()):
        for arc in FITTED:
            for quantity in QUANTITIES:
                for edge in EDGES:
                    try:
                        figures = entry["arcs"][arc][quantity][edge]
                    except KeyError:
                        if arc in PADS[pad].arcs:
                            raise FitError(f"the fit of {record['corner']} has no {arc} {quantity} {edge} of {pad}") from None
                        continue
                    result.append((pad, arc, quantity, edge, figures))
    return result


def ramp_pad(pads):
    """The output pad of strongest drive, the first of the set where drives tie."""
    chosen = None
    for pad in pads:
        if "output" in PADS[pad].arcs and (chosen is None or PADS[pad].drive_ma > PADS[chosen].drive_ma):
            chosen = pad
    if chosen is None:
        raise FitError("the set has no output pad for the ramp comparison")
    return chosen


def ramp_miss(ac, ramped):
    """The ramp comparison's share and a miss, or None."""
    for value in (ac, ramped):
        if value is None or not np.isfinite(value) or value <= 0:
            raise FitError("a figure of the ramp comparison is missing or not a positive number")
    share = 100 * (ramped - ac) / ac
    if abs(share) > RAMP_BOUND_PCT:
        return share, f"the ramps give {ramped * 1e12:.4f} pF and AC {ac * 1e12:.4f} pF, {share:+.2f} % where {RAMP_BOUND_PCT:g} % is allowed"
    return share, None


def report_text(records, corner_set, ramp):
    """The report of the triad corners' records; ramp is (pad, corner, volts, ac, ramped, share)."""
    triad = [record["corner"] for record in records]
    lines = [
        f"Prop-ramp fit of {corner_set.path} at {', '.join(triad)}",
        "worked example (noty, a to g, rising): 0.2 (8 + (6 + 6)) + 4 = {:g}".format(worked_example()),
        "",
        f"Output capacitance, driver off by AC against the library's pad capacitance (bound {OFF_BOUND_PCT:g} %):",
    ]
    for record in records:
        for pad, entry in sorted(record["pads"].items()):
            for pin, figures in sorted(entry.get("out_cap_off", {}).items()):
                share = 100 * (figures["ac"] - figures["library"]) / figures["library"]
                lines.append(f"  {pad} {pin} at {record['corner']}: {figures['ac']:.5f} against {figures['library']:.5f} pF, {share:+.2f} %")
    pad, corner, volts, ac, ramped, share = ramp
    lines += [
        f"Output capacitance by two {outcap.RAMP_NS:g} ns ramps against AC, {pad} pad from 0 to {volts:.3f} V "
        f"with the driver pulling low, at {corner} (bound {RAMP_BOUND_PCT:g} %):",
        f"  {ramped * 1e12:.5f} against {ac * 1e12:.5f} pF, {share:+.2f} %",
        "",
        "Pin capacitances (pF); OutCap is the mean of the rise and fall states:",
    ]
    for record in records:
        for pad, entry in sorted(record["pads"].items()):
            parts = [f"InCap {pin} {value:.5f}" for pin, value in entry["in_cap"].items()]
            for pin, value in entry["out_cap"].items():
                edges = entry["out_cap_edges"][pin]
                parts.append(f"OutCap {pin} {value:.5f} (rise {edges['rise']:.5f}, fall {edges['fall']:.5f})")
            lines.append(f"  {record['corner']} {pad}: " + ", ".join(parts))
    lines += [
        "",
        "Fits at the reference slew; errors of the model against every table entry, model less table.",
        "R in ns/pF, t_fixed or ramp constant in ns; row is the fitted row's worst, weighted the worst of a",
        "fit weighted to relative error.",
    ]
    for record in records:
        lines += ["", f"corner {record['corner']}", "  pad  arc  quantity  edge  R  fixed  row %  worst %  median %  worst ps  weighted %"]
        for pad, arc, quantity, edge, figures in rows(record):
            row = figures["row_worst_pct"]
            lines.append(
                f"  {pad}  {arc}  {quantity}  {edge}  {figures['resistance']:.4f}  {figures['fixed']:+.4f}  "
                f"{'n/a' if row is None else f'{row:+.2f}'}  {figures['worst_pct']:+.2f}  {figures['median_pct']:.2f}  "
                f"{figures['worst_ps']:+.1f}  {figures['weighted_worst_pct']:+.2f}"
            )
            if figures["skipped"]:
                lines.append(f"    {figures['skipped']} entries within {SMALLEST_NS * 1000:g} ps of zero have no relative error")
    lines += ["", "Worst error (%) of each fit at each corner", "  pad  arc  quantity  edge  " + "  ".join(triad)]
    by_key = {}
    for record in records:
        for pad, arc, quantity, edge, figures in rows(record):
            by_key.setdefault((pad, arc, quantity, edge), {})[record["corner"]] = figures["worst_pct"]
    for (pad, arc, quantity, edge), worst in by_key.items():
        cells = [f"{worst[corner]:+.2f}" if corner in worst else "none" for corner in triad]
        lines.append(f"  {pad}  {arc}  {quantity}  {edge}  " + "  ".join(cells))
    lines += ["", "Per arc class and quantity: median of |error| and worst error (%)", "  arc  quantity  " + "  ".join(triad)]
    for arc in FITTED:
        for quantity in QUANTITIES:
            cells = []
            for record in records:
                errors = [e for p, a, q, _, figures in rows(record) if (a, q) == (arc, quantity) for e in figures["errors_pct"]]
                cells.append(f"{np.median(np.abs(errors)):.2f} / {signed_worst(errors):+.2f}" if errors else "none")
            lines.append(f"  {arc}  {quantity}  " + "  ".join(cells))
    lines.append("The fit error is reported and compared, not gated, because the model has no input slew.")
    return "\n".join(lines) + "\n"


def histograms(records, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for record in records:
        for arc in FITTED:
            found = [(quantity, edge, figures) for _, a, quantity, edge, figures in rows(record) if a == arc]
            if not found:
                continue
            figure, axes = plt.subplots(figsize=(6, 4))
            for quantity in QUANTITIES:
                errors = [e for q, _, figures in found if q == quantity for e in figures["errors_pct"]]
                axes.hist(errors, bins=20, histtype="step", label=quantity)
            axes.set_xlabel("prop-ramp model less table (%)")
            axes.set_ylabel("entries")
            axes.set_title(f"{arc} arcs at {record['corner']}")
            axes.legend()
            figure.tight_layout()
            path = folder / f"{record['corner']}_{arc}.png"
            figure.savefig(path, dpi=80)
            plt.close(figure)
            written.append(path)
    return written


def report(corner_set, build="build", kit=None):
    """The report's text and its misses; the fit error itself never misses."""
    worked_example()
    if corner_set.views is None:
        raise FitError(f"{corner_set.path} has no [views] section, so it names no triad set")
    build = Path(build)
    records = [load_record(build / FOLDER / f"{corner}.json") for corner in corner_set.views.triad]
    misses = []

    # the second method of the output capacitance, at the typical corner
    typical = corner_set.views.typical
    supply, temp = find_corner(corner_set, typical)
    if temp not in supply.temperatures:
        raise FitError(f"{typical} is held out, so the ramps have no swept temperature to run at")
    pad = ramp_pad(corner_set.pads)
    record, _ = outcap.run(corner_set, supply.name, build, kit)
    ac, ramped, volts = outcap.ramp_check(corner_set, supply.name, temp, pad, record, build, kit)
    share, miss = ramp_miss(ac, ramped)
    if miss:
        misses.append(f"{pad} at {typical}: {miss}")
    text = report_text(records, corner_set, (pad, typical, volts, ac, ramped, share))
    histograms(records, build / FOLDER)
    return text, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilpadcorner.views.fit")
    parser.add_argument("corner_set")
    parser.add_argument("corner", nargs="?", help="the operating corner to fit; none with --report")
    parser.add_argument("--report", action="store_true", help="report the triad corners' fits, from their records")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.report == (args.corner is not None):
        parser.error("give either a corner to fit or --report")
    try:
        corner_set = corners.load(args.corner_set)
        if args.report:
            text, misses = report(corner_set, args.build)
            out = Path(args.build) / FOLDER / "report.txt"
            out.write_text(text)
            print(text, end="")
            for miss in misses:
                print(f"FAIL {miss}")
            print(f"FAIL fit report ({out})" if misses else f"PASS fit report ({out})")
            return 1 if misses else 0
        print(f"wrote {write(corner_set, args.corner, args.build)}")
    except (FitError, KitError, outcap.OutCapError, library.LibraryError, corners.CornerError, measure.MeasurementError, spice.SpiceError) as error:
        print(f"FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
