"""Output pin capacitance with the driver on, the OutCap of the prop-ramp model."""

import hashlib
import json
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, measure, spice
from .cache import Cache
from .kit import Kit
from .pads import PADS
from .temperature import InterpolationError, interpolate

# two frequencies far below any pad edge, the second only to show that the pin is a capacitance
FREQUENCIES_HZ = (1e6, 1e7)
# the two means over the swing must agree this closely, or the pin is not a plain capacitance
QUASI_STATIC_SHARE = 0.01
# DC levels across the swing, both rails included, 0.1 V apart at 3.3 V. Every third level
# alone moved no mean by more than 0.46 % at the triad corners (2026-12-21).
LEVELS = 34
FOLDER = "fit"
# The second method ramps the pad up over the first levels of the swing and down again,
# while the driver pulls it low. There the driver's own current is small, and it cancels
# between the two ramps. The ramps lag the AC figure a little: on sg13g2_IOPadOut30mA at
# typ_1p2V_3p3V_25C they read 1.1 % low at 16 ns and 7.6 % low at 2 ns.
RAMP_LEVELS = 3
RAMP_NS = 16.0
RAMP_STEP_NS = 0.01


class OutCapError(Exception):
    pass


def _num(value):
    return f"{value:.6g}"


def deck_head(supply, kit_version, ngspice_version, netlist_text):
    return decks.template("header").substitute(
        corner=supply.name,
        kit_version=kit_version,
        ngspice_version=ngspice_version,
        netlist_name="pads.spi",
        netlist_sha256=hashlib.sha256(netlist_text.encode()).hexdigest(),
        options=spice.OPTIONS,
        **supply.sections,
    )


@dataclass(frozen=True)
class Probe:
    """One output pin of one pad, forced and measured on an instance of its own."""

    id: str
    pad: str
    pin: str

    @property
    def key(self):
        return f"{self.pad}/{self.pin}"

    @property
    def states(self):
        """Driver pulling up (rise) and down (fall), and for a three-state pad pin the driver
        off, which the session's own pad capacitance measures too."""
        if self.pin == "pad" and PADS[self.pad].three_state:
            return ("rise", "fall", "off")
        return ("rise", "fall")


def probes(pads):
    result = []
    for pad in pads:
        arcs = PADS[pad].arcs
        for pin, arc in (("pad", "output"), ("p2c", "input")):
            if arc in arcs:
                result.append(Probe(f"q{len(result)}", pad, pin))
    return result


def swing(probe, vdd, iovdd):
    return iovdd if probe.pin == "pad" else vdd


def levels(probe, vdd, iovdd):
    return [float(level) for level in np.linspace(0.0, swing(probe, vdd, iovdd), LEVELS)]


def controls(probe, state, vdd, iovdd, ports):
    """DC levels of the sources that set the pad's state, by source name."""
    if probe.pin == "pad":
        result = {"c2p": vdd if state == "rise" else 0.0}
        if "c2p_en" in ports:
            result["c2p_en"] = 0.0 if state == "off" else vdd
        elif state == "off":
            raise OutCapError(f"{probe.pad} has no c2p_en, so its driver cannot be turned off")
        return result
    # the receiver follows the pad, driven from outside with the driver off
    result = {"hold": iovdd if state == "rise" else 0.0}
    for port in ("c2p", "c2p_en"):
        if port in ports:
            result[port] = 0.0
    return result


def netlist(probe, ports, vdd, iovdd, force="DC 0 AC 1"):
    i = probe.id
    pad = PADS[probe.pad]
    lines = [
        decks.template("supplies")
        .substitute(
            inst=i,
            pad=probe.pad,
            arcs=", ".join(pad.arcs),
            vdd=_num(vdd),
            iovdd=_num(iovdd),
            ports=" ".join(f"{i}_{port}" for port in ports),
        )
        .rstrip("\n")
    ]
    for port in ("c2p", "c2p_en"):
        if port in ports:
            lines.append(f"V{i}_{port} {i}_{port} 0 DC 0")
    lines.append(f"V{i}_force {i}_{probe.pin} 0 {force}")
    if probe.pin == "pad" and "p2c" in ports:
        lines.append(f"C{i}_p2c {i}_p2c 0 {_num(decks.P2C_REST_PF * 1e-12)}")
    if probe.pin == "p2c":
        lines.append(f"V{i}_hold {i}_pad 0 DC 0")
    return "\n".join(lines) + "\n"


def names(probe):
    return [f"{probe.id}_c{n}" for n in range(len(FREQUENCIES_HZ))]


class Plan:
    """The deck of one supply corner: every probe in one circuit, and one AC run for each
    temperature, state and level. The imaginary part of the forced pin's admittance gives
    its capacitance at that level."""

    def __init__(self, supply, pads, kit_version, netlist_text, ngspice_version, ports):
        self.supply = supply
        self.probes = probes(pads)
        self.kit_version = kit_version
        self.netlist_text = netlist_text
        self.ngspice_version = ngspice_version
        self.ports = ports
        self.points = []
        self.text = self._build()

    def _build(self):
        supply = self.supply
        head = deck_head(supply, self.kit_version, self.ngspice_version, self.netlist_text)
        lines = [f"* ilpadcorner output capacitance at {supply.name}", head.rstrip("\n")]
        for probe in self.probes:
            lines.append(netlist(probe, self.ports[probe.pad], supply.vdd, supply.iovdd).rstrip("\n"))
        lines += [".control", "set num_threads=1", "option noinit"]
        low, high = FREQUENCIES_HZ
        passes = len(supply.temperatures) * 3
        for t_index, temp in enumerate(supply.temperatures):
            lines.append(f"option temp={_num(temp)}")
            for s_index, state in enumerate(("rise", "fall", "off")):
                taking = [probe for probe in self.probes if state in probe.states]
                if not taking:
                    continue
                done = t_index * 3 + s_index + 1
                lines.append(f"echo {spice.PASS_MARK} {done} {passes} {_num(temp)} outcap {state}")
                for probe in taking:
                    for source, level in controls(probe, state, supply.vdd, supply.iovdd, self.ports[probe.pad]).items():
                        lines.append(f"alter v{probe.id}_{source} dc = {_num(level)}")
                for k in range(LEVELS):
                    point = decks.Point(f"t{t_index}_{state}_{k}", temp, -1, k, "outcap")
                    lines.append(f"echo ilpc-point {point.id}")
                    for probe in taking:
                        level = levels(probe, supply.vdd, supply.iovdd)[k]
                        lines.append(f"alter v{probe.id}_force dc = {_num(level)}")
                    lines.append(f"ac dec 1 {_num(low)} {_num(high)}")
                    for probe in taking:
                        # the source's branch current flows out of the pin, so the pin takes its negative
                        for n, (name, hertz) in enumerate(zip(names(probe), FREQUENCIES_HZ)):
                            lines.append(
                                f"let {name} = -imag(v{probe.id}_force#branch[{n}]) / (2 * pi * {_num(hertz)})"
                            )
                        lines.append("print " + " ".join(names(probe)))
                        point.names += names(probe)
                    lines += ["destroy all", f"echo ilpc-end {point.id}"]
                    self.points.append(point)
        lines += ["echo ilpc-session-end", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def sha256(self):
        return hashlib.sha256((self.text + self.netlist_text).encode()).hexdigest()


def curves(plan, results):
    """Capacitance in farads at each level, by probe key, state and temperature."""
    result = {}
    for probe in plan.probes:
        volts = levels(probe, plan.supply.vdd, plan.supply.iovdd)
        for t_index, temp in enumerate(plan.supply.temperatures):
            for state in probe.states:
                by_frequency = [[], []]
                for k in range(LEVELS):
                    point = f"t{t_index}_{state}_{k}"
                    try:
                        figures = [results[point][name] for name in names(probe)]
                    except KeyError:
                        raise OutCapError(f"{probe.key} {state} at {temp:g} C: level {k} has no figure") from None
                    if not min(figures) > 0:
                        raise OutCapError(f"{probe.key} {state} at {temp:g} C, level {k}: the capacitance is {min(figures):.4g} F, not positive")
                    for values, value in zip(by_frequency, figures):
                        values.append(value)
                low, high = (mean_over_swing(volts, values) for values in by_frequency)
                if abs(high - low) > QUASI_STATIC_SHARE * low:
                    raise OutCapError(
                        f"{probe.key} {state} at {temp:g} C: {low:.4g} F at {FREQUENCIES_HZ[0]:g} Hz but {high:.4g} F "
                        f"at {FREQUENCIES_HZ[1]:g} Hz over the swing, so the pin is not a plain capacitance"
                    )
                result.setdefault(probe.key, {}).setdefault(state, {})[str(temp)] = by_frequency[0]
    return result


def mean_over_swing(volts, farads):
    """Charge per volt over the swing, from capacitances at increasing levels (trapezoid rule)."""
    volts = np.asarray(volts, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if volts.shape != farads.shape or len(volts) < 2:
        raise OutCapError(f"{len(farads)} capacitances do not fit {len(volts)} levels")
    if np.any(np.diff(volts) <= 0):
        raise OutCapError("levels do not increase")
    if not np.all(np.isfinite(farads)):
        raise OutCapError("a capacitance is not a number")
    charge = float(np.sum((farads[1:] + farads[:-1]) / 2 * np.diff(volts)))
    return charge / float(volts[-1] - volts[0])


def run(corner_set, supply_name, build="build", kit=None):
    """The record of one supply corner's output capacitances, and its path,
    build/fit/outcap/SUPPLY.json; a run that the cache holds is not simulated again."""
    kit = kit or Kit()
    kit.confirm_pads(corner_set.pads)
    supply = corner_set.supply(supply_name)
    build = Path(build)
    netlist_path = build / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise OutCapError(f"{netlist_path} is missing; make builds it first")
    ports = {pad: kit.ports(pad) for pad in corner_set.pads}
    plan = Plan(supply, corner_set.pads, kit.version(), netlist_path.read_text(), spice.version(), ports)
    if not plan.probes:
        raise OutCapError(f"corner set {corner_set.name} has no pad with an output pin")
    key = plan.sha256()
    cache = Cache(build / FOLDER / "cache")
    results = cache.get(key)
    if results is None:
        # two corners of one supply can be fitted side by side, so each run has a folder of
        # its own, removed once its results are cached
        runs = build / FOLDER / "runs"
        runs.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir=runs, prefix=f"{supply.name}."))
        shutil.copy(kit.spiceinit, folder / ".spiceinit")
        (folder / "pads.spi").write_text(plan.netlist_text)
        (folder / "outcap.sp").write_text(plan.text)
        results = measure.parse(spice.run(folder / "outcap.sp", folder, supply.name), plan.points)
        cache.put(key, results)
        shutil.rmtree(folder)
    else:
        for point in plan.points:
            missing = [name for name in point.names if name not in results.get(point.id, {})]
            if missing:
                raise OutCapError(f"cache entry {cache.path(key)} lacks {missing[0]} at point {point.id}")
    record = {
        "corner_set": corner_set.name,
        "supply": supply.name,
        "vdd": supply.vdd,
        "iovdd": supply.iovdd,
        "temperatures": supply.temperatures,
        "deck_sha256": key,
        "frequencies_hz": list(FREQUENCIES_HZ),
        "levels": {probe.key: levels(probe, supply.vdd, supply.iovdd) for probe in plan.probes},
        "capacitance": curves(plan, results),
    }
    out = build / FOLDER / "outcap" / f"{supply.name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(json.dumps(record, indent=1, sort_keys=True))
    os.replace(temporary, out)
    return record, out


def ramp_deck(probe, supply, temp, ports, kit_version, netlist_text, ngspice_version):
    """A transient of the fall state: the pad ramps up over the first levels and down again."""
    top = levels(probe, supply.vdd, supply.iovdd)[RAMP_LEVELS - 1]
    up = (1.0, 1.0 + RAMP_NS)
    down = (up[1] + 1.0, up[1] + 1.0 + RAMP_NS)
    end = down[1] + 1.0
    force = "PWL(" + " ".join(f"{_num(t * 1e-9)} {_num(v)}" for t, v in (
        (0, 0), (up[0], 0), (up[1], top), (down[0], top), (down[1], 0), (end, 0))) + ")"
    head = deck_head(supply, kit_version, ngspice_version, netlist_text)
    point = decks.Point("ramp", temp, -1, -1, "outcap", ["q_up", "q_down", "ilpc_reach"], end_ns=end)
    lines = [f"* ilpadcorner output capacitance of {probe.key} by ramps at {supply.operating(temp)}", head.rstrip("\n")]
    lines.append(netlist(probe, ports, supply.vdd, supply.iovdd, force).rstrip("\n"))
    lines += [".control", "set num_threads=1", "option noinit", f"option temp={_num(temp)}"]
    # the driver's state is set here again rather than through controls(), so that a swapped
    # state in the AC runs shows up as a miss
    lines.append(f"alter v{probe.id}_c2p dc = 0")
    if "c2p_en" in ports:
        lines.append(f"alter v{probe.id}_c2p_en dc = {_num(supply.vdd)}")
    lines.append(f"echo ilpc-point {point.id}")
    lines += decks.transient(end, RAMP_STEP_NS)
    for name, (start, stop) in (("q_up", up), ("q_down", down)):
        lines.append(f"meas tran {name} integ i(v{probe.id}_force) from={_num(start)}n to={_num(stop)}n")
    lines += [f"echo ilpc-end {point.id}", "echo ilpc-session-end", ".endc", ".end"]
    return "\n".join(lines) + "\n", point, top


def ramp_check(corner_set, supply_name, temp, pad, record, build="build", kit=None):
    """The fall-state capacitance of a pad pin over the first levels, from the record's AC
    runs and again from two ramps of a transient, both in farads, and the top level in volts."""
    kit = kit or Kit()
    supply = corner_set.supply(supply_name)
    if temp not in supply.temperatures:
        raise OutCapError(f"{supply_name} does not sweep {temp:g} C")
    if pad not in corner_set.pads or "output" not in PADS[pad].arcs:
        raise OutCapError(f"{pad} is no output pad of corner set {corner_set.name}")
    probe = Probe("q0", pad, "pad")
    key = probe.key
    try:
        volts = record["levels"][key][:RAMP_LEVELS]
        farads = record["capacitance"][key]["fall"][str(temp)][:RAMP_LEVELS]
    except KeyError:
        raise OutCapError(f"the record of {record.get('supply')} has no fall state of {key} at {temp:g} C") from None
    netlist_path = Path(build) / "netlist" / "sg13g2_io_ilpadcorner.spi"
    if not netlist_path.is_file():
        raise OutCapError(f"{netlist_path} is missing; make builds it first")
    netlist_text = netlist_path.read_text()
    text, point, top = ramp_deck(probe, supply, temp, kit.ports(pad), kit.version(), netlist_text, spice.version())
    if not np.isclose(volts[-1], top, rtol=1e-6):
        raise OutCapError(f"the record's levels of {key} reach {volts[-1]:g} V, and the ramps {top:g} V")
    runs = Path(build) / FOLDER / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(dir=runs, prefix=f"ramp_{supply.operating(temp)}_{pad}."))
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "pads.spi").write_text(netlist_text)
    (folder / "ramp.sp").write_text(text)
    values = measure.parse(spice.run(folder / "ramp.sp", folder, supply.name), [point])[point.id]
    shutil.rmtree(folder)
    return mean_over_swing(volts, farads), ramped(values["q_up"], values["q_down"], top), top


def ramped(up, down, volts):
    """Capacitance from the source's charge over a ramp up and the same ramp down. The
    source's current flows out of the pin, and the driver's own current, which is the same
    at each level on both ramps, cancels."""
    return (down - up) / (2 * volts)


def capacitance(record, pad, pin, temp, unit=1e-12):
    """Mean capacitance over the swing by state, in units of the given farads; a temperature
    that the record did not simulate is interpolated from those it did."""
    key = f"{pad}/{pin}"
    if key not in record["capacitance"] or key not in record["levels"]:
        raise OutCapError(f"the record of {record['supply']} has no output capacitance of {key}")
    volts = record["levels"][key]
    result = {}
    for state, by_temp in record["capacitance"][key].items():
        means = {float(t): mean_over_swing(volts, farads) / unit for t, farads in by_temp.items()}
        if float(temp) in means:
            result[state] = means[float(temp)]
            continue
        try:
            result[state] = interpolate(means, float(temp))
        except InterpolationError as error:
            raise OutCapError(f"{key} {state} at {temp:g} C: {error}") from None
    for state in ("rise", "fall"):
        if state not in result:
            raise OutCapError(f"the record of {record['supply']} has no {state} state of {key}")
    return result
