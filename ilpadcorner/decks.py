"""Session decks: kit sections, one instance per pad and the .control loop."""

import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import spice

TEMPLATES = Path(__file__).parent / "decks"

# edge start after the operating point, and time allowed for the level shifters
EDGE_START_NS = 0.1
PATH_ALLOWANCE_NS = 2.0
INPUT_PATH_ALLOWANCE_NS = 1.0
# c2p_en to the driver turning off takes about 2.4 ns at typical on InOut30mA
DISABLE_PATH_ALLOWANCE_NS = 3.0
# paths and edges at a slow corner take about twice as long as at typical
# (ss, 1.08 V and 3.0 V, 125 C: delays of 2.3 to 2.8 ns against 1.3 to 1.6 ns)
CORNER_SLOWNESS = {"tt": 1.0, "ss": 2.0, "ff": 1.0}
# Below 3 V the driver's gate drive falls faster than the swing it covers, so the rule's
# transition, which scales with iovdd, reads short: at ss, 1.08 V and 2.25 V, 125 C the
# Out4mA rise at 10 pF took 18.8 ns against 14.0 ns at 3.0 V (works study, doc/low_supply.rst).
# Such corners scale their windows, and the pad-side steps, by (3.3 V / iovdd) squared.
LOW_IO_VOLTS = 3.0
NOMINAL_IO_VOLTS = 3.3
# The typical and fast factors hold at 25 C and below. Above it their windows grow by
# 0.4 % a degree (1.4 at 125 C), because Out30mA at tt, 1.2 V and 3.3 V, 125 C needed
# 113 % of its window (review of 2026-12-20, doc/design_review.rst). The slow factor was
# set at 125 C.
HOT_PROCESSES = ("tt", "ff")
HOT_FROM_C = 25.0
HOT_PER_DEGREE = 0.004
# output transitions that a window runs past its edge
SETTLE_TRANSITIONS = 4.0
# largest internal step, as a share of the expected transition (convergence study); pad
# edges take a finer one, because on a circuit of its own a slow pad no longer inherits
# the step of the fastest
STEPS_PER_TRANSITION = {"pad": 100, "core": 50, "disable": 50}
# ngspice's trtol of each group's transients, its own default. A trtol of 1 with coarser
# steps moved delays by more than the tolerance and step study allows, at the low I/O
# supply by up to 0.56 % (doc/convergence.rst). Every pass sets its own, because a
# circuit keeps the last one set and a study may set another.
TRUNCATION = {"pad": 7, "core": 7, "disable": 7}
# the driver's turn-off, as the expected transition of a disable edge's step rule
DISABLE_TRANSITION_NS = 0.5
# a disable edge has ended once the holding current has fallen to this share
DISABLE_OFF_SHARE = 0.1
# conductance that holds a disabled pad at a rail before an enable edge, and for how long
HOLD_SIEMENS = 1e-3
HOLD_NS = 0.5
# conductance of the ideal drive that forces the pad in input and capacitance runs
DRIVE_SIEMENS = 1.0
# ramp of the pad capacitance run
CAPACITANCE_RAMP_NS = 0.5
CAPACITANCE_SPAN_NS = 1.5
# far end of every PWL source, past any transient
FAR_NS = 1.0e6
# p2c load while a bidirectional pad's pad-side arcs are measured
P2C_REST_PF = 0.001
# load that stands for none, because ngspice keeps a capacitor in the matrix
NO_LOAD_PF = 1e-6
# ngspice's gmin while the leakage states run, and its own default, which the transients
# keep. At the default every iovdd figure with a reverse-biased pad junction carries 6, 9
# or 12 times gmin times iovdd squared (98 pW on IOPadIn with the pad low at
# typ_1p2V_3p3V_25C, the whole figure); at 1e-15 that share is at most 0.16 pW (doc/power.rst)
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12

# transient groups, with the arc classes that each measures
GROUPS = {"pad": ("output", "enable"), "disable": ("disable",), "core": ("input", "capacitance")}


def template(name):
    return Template((TEMPLATES / f"{name}.sp").read_text())


def expected_transition_ns(pad, load_pf, iovdd):
    """Rough pad-edge transition, from the drive current named by the pad."""
    return 0.35 + iovdd * load_pf / pad.drive_ma


def expected_core_transition_ns(load_pf, slew_ns):
    """Rough p2c transition, from the core inverter that drives it and the pad's slew."""
    return 0.03 + 1.4 * load_pf + 0.025 * slew_ns


def _num(value):
    return f"{value:.6g}"


def pwl(points):
    """ngspice vector of a PWL source, from (ns, value) pairs."""
    return "[ " + " ".join(f"{_num(t * 1e-9)} {_num(v)}" for t, v in points) + " ]"


@dataclass
class Instance:
    """One pad in the session, with the index grid of each arc class it measures."""

    id: str
    pad: object
    ports: list
    grids: dict

    def passes(self, arc):
        slews, loads = self.grids[arc]
        return len(loads), len(slews)


@dataclass
class Point:
    id: str
    temp: float
    load_index: int
    slew_index: int
    group: str
    names: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)
    end_ns: float = 0.0


@dataclass
class Pass:
    """One circuit at one temperature: its operating points, or one transient group."""

    pad: object
    kind: str
    temp: float
    part: str
    lines: list
    points: list

    @property
    def circuit(self):
        return (self.pad, self.kind)


class Thresholds:
    def __init__(self, header):
        self.header = header

    def ramp_ns(self, slew_ns, edge):
        lower = self.header.fraction(f"slew_lower_threshold_pct_{edge}")
        upper = self.header.fraction(f"slew_upper_threshold_pct_{edge}")
        derate = self.header.thresholds["slew_derate_from_library"]
        return slew_ns * derate / (upper - lower)

    def input_level(self, swing, edge):
        return swing * self.header.fraction(f"input_threshold_pct_{edge}")

    def output_level(self, swing, edge):
        return swing * self.header.fraction(f"output_threshold_pct_{edge}")

    def slew_levels(self, swing, edge):
        lower = swing * self.header.fraction(f"slew_lower_threshold_pct_{edge}")
        upper = swing * self.header.fraction(f"slew_upper_threshold_pct_{edge}")
        return lower, upper


class PadInstance:
    """Sources, stimulus and measurements of one pad instance.

    Each pad has its own supply sources, so that each supply's charge can be
    integrated per pad. All arcs of a pad are measured on one instance, because every
    instance of the session is evaluated at every step of every transient.
    """

    def __init__(self, instance, supply, thresholds, steps_per_transition=None):
        self.inst = instance
        self.pad = instance.pad
        self.supply = supply
        self.th = thresholds
        self.steps_per_transition = steps_per_transition

    # netlist

    @property
    def i(self):
        return self.inst.id

    @property
    def vdd(self):
        return self.supply.vdd

    @property
    def iovdd(self):
        return self.supply.iovdd

    def has(self, port):
        return port in self.inst.ports

    @property
    def driven(self):
        """The pad can be forced from outside: input arcs and the pad capacitance."""
        return "input" in self.pad.arcs or "capacitance" in self.pad.measurements

    def rest_levels(self):
        """Static levels while another group's transient runs: driver on and low, or pad held low."""
        levels = {}
        if self.has("c2p"):
            levels["c2p"] = 0.0
        if self.has("c2p_en"):
            levels["c2p_en"] = self.vdd
        if self.pad.three_state:
            levels.update(g0=0.0, g1=0.0)
        if self.driven:
            levels.update(ramp=0.0, gd=0.0 if self.has("c2p") else DRIVE_SIEMENS)
        return levels

    def circuits(self):
        """The pad's circuits with their groups: the pad itself, and the pad held for disable edges."""
        own = [group for group in self.groups() if group != "disable"]
        result = [("pad", own)] if own else []
        if "disable" in self.groups():
            result.append(("hold", ["disable"]))
        return result

    def circuit_file(self, kind):
        return f"{self.i}_{kind}.sp"

    def netlist(self, kind="pad"):
        i = self.i
        values = dict(
            inst=i,
            pad=self.pad.name,
            arcs=", ".join(self.pad.arcs),
            vdd=_num(self.vdd),
            iovdd=_num(self.iovdd),
            ports=" ".join(f"{i}_{port}" for port in self.inst.ports),
        )
        lines = [template("supplies").substitute(values).rstrip("\n")]
        levels = self.rest_levels() if kind == "pad" else {"c2p": 0.0, "c2p_en": self.vdd}
        for source, level in levels.items():
            lines.append(f"V{i}_{source} {i}_{source} 0 PWL(0 {_num(level)} 1 {_num(level)})")
        if self.has("c2p"):
            lines.append(f"C{i}_load {i}_pad 0 1p")
        if self.has("p2c"):
            lines.append(f"C{i}_p2c {i}_p2c 0 {_num(P2C_REST_PF * 1e-12)}")
        if kind == "hold":
            # an ideal source on the pad, which the driver pushes against until it turns off
            lines.append(f"V{i}_hold {i}_pad 0 PWL(0 0 1 0)")
        elif self.pad.three_state:
            lines.append(template("pull").substitute(inst=i, iovdd=_num(self.iovdd)).rstrip("\n"))
        if kind == "pad" and self.driven:
            lines.append(template("drive").substitute(inst=i).rstrip("\n"))
        return "\n".join(lines) + "\n"

    def saves(self, kind="pad"):
        i = self.i
        if kind == "hold":
            return [f"v({i}_c2p_en)", f"i(v{i}_c2p_en)", f"i(v{i}_hold)"]
        names = [f"i(v{i}_vdd)", f"i(v{i}_iovdd)", f"v({i}_pad)"]
        for port in ("c2p", "c2p_en"):
            if self.has(port):
                names += [f"v({i}_{port})", f"i(v{i}_{port})"]
        if self.has("p2c"):
            names.append(f"v({i}_p2c)")
        if self.driven:
            names.append(f"i(v{i}_sense)")
        return names

    def p2c_at_rest(self):
        """The p2c load of the last core transient must not load the pad-side arcs."""
        return [f"alter c{self.i}_p2c = {_num(P2C_REST_PF * 1e-12)}"] if self.has("p2c") else []

    def level_lines(self, levels):
        return [f"alter @v{self.i}_{source}[pwl] = {pwl([(0, v), (1, v)])}" for source, v in levels.items()]

    # leakage

    def leakage_states(self):
        """Static states as (when, source levels), every node driven or held."""
        vdd, iovdd = self.vdd, self.iovdd
        rest = self.rest_levels()
        states = []
        if not self.has("c2p"):
            for pad in (0.0, iovdd):
                states.append(("pad" if pad else "!pad", {**rest, "ramp": pad, "gd": DRIVE_SIEMENS}))
            return states
        for c2p in (0.0, vdd):
            when = "c2p" if c2p else "!c2p"
            if self.has("c2p_en"):
                when = f"c2p_en&{when}"
            states.append((when, {**rest, "c2p": c2p}))
        if not self.pad.three_state:
            return states
        for c2p in (0.0, vdd):
            if "input" in self.pad.arcs:
                # a disabled bidirectional pad is an input, driven from outside
                for pad in (0.0, iovdd):
                    when = f"!c2p_en&{'' if c2p else '!'}c2p&{'' if pad else '!'}pad"
                    levels = {**rest, "c2p": c2p, "c2p_en": 0.0, "ramp": pad, "gd": DRIVE_SIEMENS}
                    states.append((when, levels))
            else:
                # a disabled pad that nothing drives keeps the level it was last driven to;
                # the hold stands in for that, because a floating pad stops the operating point
                held = {"g1": HOLD_SIEMENS} if c2p else {"g0": HOLD_SIEMENS}
                when = f"!c2p_en&{'' if c2p else '!'}c2p&{'' if c2p else '!'}pad"
                states.append((when, {**rest, "c2p": c2p, "c2p_en": 0.0, **held}))
        return states

    def level_nodes(self):
        return ["pad"] + (["p2c"] if self.has("p2c") else [])

    def leakage_lines(self, state):
        lines, names = [], []
        for supply in ("vdd", "iovdd"):
            name = f"{self.i}_leak{state}_{supply}"
            lines += [f"let {name} = -i(v{self.i}_{supply})", f"print {name}"]
            names.append(name)
        return lines, names

    # transients

    def groups(self):
        return [group for group, arcs in GROUPS.items() if any(arc in self.pad.measurements for arc in arcs)]

    def takes_part(self, group, load_index, slew_index):
        for arc in GROUPS[group]:
            if arc == "capacitance":
                if arc in self.pad.measurements and (load_index, slew_index) == (0, 0):
                    return True
                continue
            if arc in self.pad.arcs:
                loads, slews = self.inst.passes(arc)
                if load_index < loads and slew_index < slews:
                    return True
        return False

    def sweep_points(self, group, reference):
        """(label, grids) of each point of a group's temperature sweep: every corner of its
        arcs' grid and the reference point, each as a grid of one point. Output and enable
        edges share a transient, so they need one reference point."""
        arcs = [arc for arc in GROUPS[group] if arc in self.pad.arcs]
        if not arcs:
            return []
        slews, loads = self.inst.grids[arcs[0]]
        for arc in arcs[1:]:
            if self.inst.grids[arc] != (slews, loads) or reference[arc] != reference[arcs[0]]:
                raise ValueError(f"{self.pad.name}: {arcs[0]} and {arc} share a transient, so they need one grid and one reference point")
        result = []
        for slew_index in sorted({0, len(slews) - 1}):
            for load_index in sorted({0, len(loads) - 1}):
                point = ([slews[slew_index]], [loads[load_index]])
                result.append((f"s{slew_index}_l{load_index}", {arc: point for arc in arcs}))
        slew, load = reference[arcs[0]]
        # the disable edge's held pad never charges its load, so it keeps its one load
        point = ([slew], [loads[0] if load is None else load])
        result.append(("ref", {arc: point for arc in arcs}))
        return result

    def slowness(self, temp):
        factor = CORNER_SLOWNESS[self.supply.process]
        if self.supply.process in HOT_PROCESSES and temp > HOT_FROM_C:
            factor *= 1.0 + HOT_PER_DEGREE * (temp - HOT_FROM_C)
        if self.iovdd < LOW_IO_VOLTS:
            factor *= (NOMINAL_IO_VOLTS / self.iovdd) ** 2
        return factor

    def step(self, transition, group):
        """Largest step of a group's transient; a study's factor replaces the rule's, one for
        every group or one a group, and a factor of 0 leaves the step to ngspice."""
        factor = self.steps_per_transition
        if factor is None:
            factor = STEPS_PER_TRANSITION[group]
        elif isinstance(factor, dict):
            factor = factor.get(group, STEPS_PER_TRANSITION[group])
        return transition / factor if factor else None

    def edge(self, arc, edge, trig, trig_edge, targ, swing, start, stop, charged):
        """Delay, transition, settling time and charges of one measured output edge."""
        i = self.i
        low, high = self.th.slew_levels(swing, edge)
        first, last = (low, high) if edge == "rise" else (high, low)
        trig_swing = self.iovdd if trig == "pad" else self.vdd
        td = f"td={_num(start)}n"
        tag = f"{i}_{arc}"
        meas = [
            f"meas tran {tag}_delay_{edge} trig v({i}_{trig}) val={_num(self.th.input_level(trig_swing, trig_edge))} "
            f"{trig_edge}=1 {td} targ v({i}_{targ}) val={_num(self.th.output_level(swing, edge))} {edge}=1 {td}",
            f"meas tran {tag}_slew_{edge} trig v({i}_{targ}) val={_num(first)} {edge}=1 {td} "
            f"targ v({i}_{targ}) val={_num(last)} {edge}=1 {td}",
            f"meas tran {tag}_settle_{edge} when v({i}_{targ})={_num(last)} {edge}=1 {td}",
        ]
        names = [f"{tag}_delay_{edge}", f"{tag}_slew_{edge}", f"{tag}_settle_{edge}"]
        for source in charged:
            meas.append(
                f"meas tran {tag}_q_{source}_{edge} integ i(v{i}_{source}) from={_num(start)}n to={_num(stop)}n"
            )
            names.append(f"{tag}_q_{source}_{edge}")
        return meas, names

    def rise_then_fall(self, arc, load, slew, transition, path, group, step_transition=None):
        """Windows of a rising and then a falling input edge, and the two ramps; the step
        follows step_transition where it is given, else the window's transition."""
        ramp_rise, ramp_fall = self.th.ramp_ns(slew, "rise"), self.th.ramp_ns(slew, "fall")
        span = max(ramp_rise, ramp_fall) + path + SETTLE_TRANSITIONS * transition
        step = self.step(transition if step_transition is None else step_transition, group)
        w = {"load": load, "slew": slew, "step": step}
        w[f"{arc}_rise"] = EDGE_START_NS
        w[f"{arc}_fall"] = w[f"{arc}_rise"] + span
        w["end"] = w[f"{arc}_fall"] + span
        w["edges"] = {f"{arc}_rise": [w[f"{arc}_rise"], w[f"{arc}_fall"]], f"{arc}_fall": [w[f"{arc}_fall"], w["end"]]}
        return w, ramp_rise, ramp_fall

    def group_lines(self, group, load_index, slew_index, temp):
        """Stimulus, measurements and windows of this pad in one group's transient."""
        return getattr(self, f"_{group}")(load_index, slew_index, self.slowness(temp))

    def _pad(self, load_index, slew_index, slowness):
        i, vdd = self.i, self.vdd
        slews, loads = self.inst.grids["output"]
        load, slew = loads[load_index], slews[slew_index]
        transition = expected_transition_ns(self.pad, load, self.iovdd) * slowness
        path = PATH_ALLOWANCE_NS * slowness
        w, ramp_rise, ramp_fall = self.rise_then_fall("output", load, slew, transition, path, "pad")
        data = [(0, 0), (w["output_rise"], 0), (w["output_rise"] + ramp_rise, vdd)]
        data += [(w["output_fall"], vdd), (w["output_fall"] + ramp_fall, 0)]
        lines = [f"alter c{i}_load = {_num(load * 1e-12)}"] + self.p2c_at_rest()
        meas, names = [], []
        charged = ["vdd", "iovdd", "c2p"]
        for edge, start, stop in (("rise", w["output_rise"], w["output_fall"]), ("fall", w["output_fall"], w["end"])):
            more, more_names = self.edge("output", edge, "c2p", edge, "pad", self.iovdd, start, stop, charged)
            meas += more
            names += more_names

        if "enable" in self.pad.arcs:
            # Z to 1 from a pad held low, disabled again, then Z to 0 from a pad held high
            enable_slews, enable_loads = self.inst.grids["enable"]
            if (enable_slews, enable_loads) != (slews, loads):
                raise ValueError(f"{self.pad.name}: enable and output arcs share a transient, so they need one grid")
            ramp_on = self.th.ramp_ns(enable_slews[slew_index], "rise")
            ramp_off = self.th.ramp_ns(enable_slews[slew_index], "fall")
            span_on = ramp_on + path + SETTLE_TRANSITIONS * transition
            settle_off = ramp_off + path
            output_end = w["end"]
            w["hold_low"] = output_end + settle_off
            w["enable_rise"] = w["hold_low"] + HOLD_NS
            w["disable_high"] = w["enable_rise"] + span_on
            w["hold_high"] = w["disable_high"] + settle_off
            w["enable_fall"] = w["hold_high"] + HOLD_NS
            w["end"] = w["enable_fall"] + span_on
            w["edges"]["enable_rise"] = [w["enable_rise"], w["disable_high"]]
            w["edges"]["enable_fall"] = [w["enable_fall"], w["end"]]
            enable = [
                (0, vdd),
                (output_end, vdd),
                (output_end + ramp_off, 0),
                (w["enable_rise"], 0),
                (w["enable_rise"] + ramp_on, vdd),
                (w["disable_high"], vdd),
                (w["disable_high"] + ramp_off, 0),
                (w["enable_fall"], 0),
                (w["enable_fall"] + ramp_on, vdd),
                (FAR_NS, vdd),
            ]
            data += [(w["hold_low"], 0), (w["hold_low"] + 0.1, vdd), (w["hold_high"], vdd), (w["hold_high"] + 0.1, 0)]
            hold_low = [(0, 0), (w["hold_low"], 0), (w["hold_low"] + 0.001, HOLD_SIEMENS)]
            hold_low += [(w["enable_rise"], HOLD_SIEMENS), (w["enable_rise"] + 0.001, 0), (FAR_NS, 0)]
            hold_high = [(0, 0), (w["hold_high"], 0), (w["hold_high"] + 0.001, HOLD_SIEMENS)]
            hold_high += [(w["enable_fall"], HOLD_SIEMENS), (w["enable_fall"] + 0.001, 0), (FAR_NS, 0)]
            lines += [
                f"alter @v{i}_c2p_en[pwl] = {pwl(enable)}",
                f"alter @v{i}_g0[pwl] = {pwl(hold_low)}",
                f"alter @v{i}_g1[pwl] = {pwl(hold_high)}",
            ]
            charged = ["vdd", "iovdd", "c2p_en"]
            for edge, start, stop in (
                ("rise", w["enable_rise"], w["disable_high"]),
                ("fall", w["enable_fall"], w["end"]),
            ):
                more, more_names = self.edge("enable", edge, "c2p_en", "rise", "pad", self.iovdd, start, stop, charged)
                meas += more
                names += more_names
        elif self.has("c2p_en"):
            lines += self.level_lines({"c2p_en": vdd})
        if self.driven and self.has("c2p"):
            lines += self.level_lines({"gd": 0.0, "ramp": 0.0})
        lines.insert(1, f"alter @v{i}_c2p[pwl] = {pwl(data + [(FAR_NS, data[-1][1])])}")
        return lines, meas, names, w

    def _disable(self, load_index, slew_index, slowness):
        """c2p_en falls while an ideal source holds the pad at the edge's first slew threshold.

        The delay runs to the holding current falling through half its value before the
        edge. The pad goes from 1 to Z, is driven low against the source at the other
        threshold, and goes from 0 to Z. Liberty's fall table is 1 to Z and its rise table
        0 to Z.
        """
        i, vdd, iovdd = self.i, self.vdd, self.iovdd
        slews, loads = self.inst.grids["disable"]
        load, slew = loads[load_index], slews[slew_index]
        ramp_off, ramp_on = self.th.ramp_ns(slew, "fall"), self.th.ramp_ns(slew, "rise")
        transition = DISABLE_TRANSITION_NS * slowness
        span = ramp_off + DISABLE_PATH_ALLOWANCE_NS * slowness + SETTLE_TRANSITIONS * transition
        settle = ramp_on + PATH_ALLOWANCE_NS * slowness + SETTLE_TRANSITIONS * transition
        w = {"load": load, "slew": slew, "step": self.step(transition, "disable")}
        w["disable_fall"] = EDGE_START_NS
        w["drive_low"] = w["disable_fall"] + span
        w["enable_low"] = w["drive_low"] + 0.2
        w["disable_rise"] = w["enable_low"] + settle
        w["end"] = w["disable_rise"] + span
        w["edges"] = {"disable_fall": [w["disable_fall"], w["drive_low"]], "disable_rise": [w["disable_rise"], w["end"]]}
        # 1 to Z would fall, so it is held at the upper threshold; 0 to Z at the lower one
        held_high = self.th.slew_levels(iovdd, "fall")[1]
        held_low = self.th.slew_levels(iovdd, "rise")[0]
        enable = [
            (0, vdd),
            (w["disable_fall"], vdd),
            (w["disable_fall"] + ramp_off, 0),
            (w["enable_low"], 0),
            (w["enable_low"] + ramp_on, vdd),
            (w["disable_rise"], vdd),
            (w["disable_rise"] + ramp_off, 0),
            (FAR_NS, 0),
        ]
        data = [(0, vdd), (w["drive_low"], vdd), (w["drive_low"] + 0.1, 0), (FAR_NS, 0)]
        hold = [(0, held_high), (w["drive_low"], held_high), (w["drive_low"] + 0.1, held_low), (FAR_NS, held_low)]
        lines = [
            f"alter c{i}_load = {_num(load * 1e-12)}",
            f"alter @v{i}_c2p_en[pwl] = {pwl(enable)}",
            f"alter @v{i}_c2p[pwl] = {pwl(data)}",
            f"alter @v{i}_hold[pwl] = {pwl(hold)}",
        ]
        trig = _num(self.th.input_level(vdd, "fall"))
        meas, names = [], []
        tag = f"{i}_disable"
        for edge, (start, stop) in (("fall", w["edges"]["disable_fall"]), ("rise", w["edges"]["disable_rise"])):
            td = f"td={_num(start)}n"
            before, half, off = f"{tag}_before_{edge}", f"{tag}_half_{edge}", f"{tag}_offlevel_{edge}"
            meas += [
                f"meas tran {before} find i(v{i}_hold) at={_num(start)}n",
                f"let {half} = 0.5 * {before}",
                f"let {off} = {_num(DISABLE_OFF_SHARE)} * {before}",
                f"meas tran {tag}_delay_{edge} trig v({i}_c2p_en) val={trig} fall=1 {td} "
                f"targ i(v{i}_hold) val=$&{half} cross=1 {td}",
                f"meas tran {tag}_off_{edge} when i(v{i}_hold)=$&{off} cross=1 {td}",
                f"meas tran {tag}_q_c2p_en_{edge} integ i(v{i}_c2p_en) from={_num(start)}n to={_num(stop)}n",
            ]
            names += [f"{tag}_{name}_{edge}" for name in ("before", "delay", "off", "q_c2p_en")]
        return lines, meas, names, w

    def _core(self, load_index, slew_index, slowness):
        """The pad forced through an ideal drive, with the driver off and no pad load."""
        i, iovdd = self.i, self.iovdd
        lines = [f"alter c{i}_load = {_num(NO_LOAD_PF * 1e-12)}"] if self.has("c2p") else []
        off = {}
        if self.has("c2p"):
            off["c2p"] = 0.0
        if self.has("c2p_en"):
            off["c2p_en"] = 0.0
        if self.pad.three_state:
            off.update(g0=0.0, g1=0.0)
        off["gd"] = DRIVE_SIEMENS
        lines += self.level_lines(off)
        meas, names = [], []
        if "input" in self.pad.arcs:
            slews, loads = self.inst.grids["input"]
            load, slew = loads[load_index], slews[slew_index]
            transition = expected_core_transition_ns(load, slew) * slowness
            path = INPUT_PATH_ALLOWANCE_NS * slowness
            # p2c switches in the core domain, which neither a low I/O supply nor the hot
            # factor slows as much as the pad, so its step keeps the process's factor alone
            base = expected_core_transition_ns(load, slew) * CORNER_SLOWNESS[self.supply.process]
            w, ramp_rise, ramp_fall = self.rise_then_fall("input", load, slew, transition, path, "core", base)
            lines.append(f"alter c{i}_p2c = {_num(load * 1e-12)}")
            charged = ["vdd", "iovdd", "sense"]
            for edge, start, stop in (("rise", w["input_rise"], w["input_fall"]), ("fall", w["input_fall"], w["end"])):
                more, more_names = self.edge("input", edge, "pad", edge, "p2c", self.vdd, start, stop, charged)
                meas += more
                names += more_names
        else:
            w = {"load": 0.0, "slew": CAPACITANCE_RAMP_NS, "step": self.step(CAPACITANCE_RAMP_NS, "core")}
            w["input_rise"] = EDGE_START_NS
            w["input_fall"] = w["input_rise"] + CAPACITANCE_SPAN_NS
            w["end"] = w["input_fall"] + CAPACITANCE_SPAN_NS
            w["edges"] = {
                "capacitance_rise": [w["input_rise"], w["input_fall"]],
                "capacitance_fall": [w["input_fall"], w["end"]],
            }
            ramp_rise = ramp_fall = CAPACITANCE_RAMP_NS
            for edge, start, stop in (("rise", w["input_rise"], w["input_fall"]), ("fall", w["input_fall"], w["end"])):
                name = f"{i}_capacitance_q_sense_{edge}"
                meas.append(f"meas tran {name} integ i(v{i}_sense) from={_num(start)}n to={_num(stop)}n")
                names.append(name)
        ramp = [
            (0, 0),
            (w["input_rise"], 0),
            (w["input_rise"] + ramp_rise, iovdd),
            (w["input_fall"], iovdd),
            (w["input_fall"] + ramp_fall, 0),
            (FAR_NS, 0),
        ]
        lines.append(f"alter @v{i}_ramp[pwl] = {pwl(ramp)}")
        return lines, meas, names, w


def transient(end, step):
    """A transient that is tried again, twice at most, each time with half the step.

    The stop time lies a little past the last window, because ngspice can fail to
    place its very last point, and only the windows must be reached.
    """
    stop = math.ceil((end + 0.5) / 0.5) * 0.5
    if step is None:
        # ngspice's own step control, with its default limit of a fiftieth of the span
        step = stop / 50
    tries = [f"tran {_num(s)}n {_num(stop)}n 0 {_num(s)}n" for s in (step, step / 2, step / 4)]
    lines = [tries[0], "let ilpc_reach = time[length(time)-1]"]
    for depth, line in enumerate(tries[1:], 1):
        pad = "  " * (depth - 1)
        lines += [
            f"{pad}if ilpc_reach < {_num(end * 1e-9)}",
            f"{pad}  destroy all",
            f"{pad}  {line}",
            f"{pad}  let ilpc_reach = time[length(time)-1]",
        ]
    lines += [f"{'  ' * (depth - 1)}end" for depth in range(len(tries) - 1, 0, -1)]
    lines.append("print ilpc_reach")
    return lines


class Session:
    """One ngspice session: a supply corner, every pad's circuits, every temperature.

    Each pad has circuits of its own, loaded once at the start and chosen with
    setcirc, so that a transient solves only the pad it measures.
    """

    def __init__(
        self,
        supply,
        instances,
        header,
        kit_version,
        netlist_text,
        ngspice_version,
        steps_per_transition=None,
        only=None,
        groups=None,
        levels=False,
        leakage_temperatures=None,
        leakage_gmin=LEAKAGE_GMIN,
        options=None,
        counts=False,
        truncation=None,
        sweep=None,
    ):
        """levels: each static state also prints its pin voltages, for a study of whether
        the pads work at a corner. leakage_temperatures replaces the supply's leakage grid,
        leakage_gmin the gmin of the leakage states and options ngspice's options, for a study.
        counts: each transient also prints its iterations and time points. truncation
        replaces each group's trtol. sweep (corners.Scaling) adds the scaling report's
        temperature sweep after every other pass."""
        self.options = spice.OPTIONS if options is None else options
        self.counts = counts
        self.truncation = truncation
        self.sweep = sweep
        self.supply = supply
        self.leakage_temperatures = list(
            supply.leakage_temperatures if leakage_temperatures is None else leakage_temperatures
        )
        self.leakage_gmin = leakage_gmin
        self.levels = levels
        self.groups = list(groups or GROUPS)
        self.thresholds = Thresholds(header)
        self.pads = [PadInstance(inst, supply, self.thresholds, steps_per_transition) for inst in instances]
        self.only = only
        self.kit_version = kit_version
        self.netlist_text = netlist_text
        self.ngspice_version = ngspice_version
        self._files = None
        self._passes = None

    @property
    def netlist_name(self):
        return "pads.spi"

    def circuits(self):
        """(pad, kind, groups) of every circuit that a chosen group needs, in loading order."""
        result = []
        for pad in self.pads:
            for kind, groups in pad.circuits():
                chosen = [group for group in groups if group in self.groups]
                if chosen:
                    result.append((pad, kind, chosen))
        return result

    def files(self, passes=None):
        """The session deck and each circuit's deck, by file name; passes narrows the deck to
        some of the session's passes, and then only their circuits are loaded."""
        if passes is not None:
            return self._build(passes)
        if self._files is None:
            self._files = self._build(self.passes())
        return self._files

    @property
    def points(self):
        return [point for chosen in self.passes() for point in chosen.points]

    def text(self):
        return "".join(f"*** file {name}\n{text}" for name, text in self.files().items())

    def sha256(self):
        return hashlib.sha256(self.text().encode()).hexdigest()

    def _head(self):
        sections = self.supply.sections
        return template("header").substitute(
            corner=self.supply.name,
            kit_version=self.kit_version,
            ngspice_version=self.ngspice_version,
            netlist_name=self.netlist_name,
            netlist_sha256=hashlib.sha256(self.netlist_text.encode()).hexdigest(),
            mos=sections["mos"],
            dio=sections["dio"],
            res=sections["res"],
            cap=sections["cap"],
            options=self.options,
        )

    def circuit_text(self, pad, kind):
        title = f"* ilpadcorner {pad.pad.name} ({kind}) at {self.supply.name}\n"
        return title + self._head() + "\n" + pad.netlist(kind) + ".end\n"

    def _build(self, passes):
        loaded = [circuit for circuit in self.circuits() if any(p.circuit == circuit[:2] for p in passes)]
        files = {"session.sp": None}
        for pad, kind, _ in loaded:
            files[pad.circuit_file(kind)] = self.circuit_text(pad, kind)
        lines = [
            f"* ilpadcorner session {self.supply.name}",
            f"* kit: {self.kit_version}",
            f"* simulator: {self.ngspice_version}",
        ]
        files["session.sp"] = "\n".join(lines) + "\n" + self._control(passes, loaded) + ".end\n"
        return files

    def passes(self):
        """Every pass of the session, in running order: each circuit at each swept
        temperature, its operating points first and then one transient group after
        another, and the leakage grid's operating points last."""
        if self._passes is not None:
            return self._passes
        circuits = self.circuits()
        result = []
        for t_index, temp in enumerate(self.supply.temperatures):
            for pad, kind, groups in circuits:
                if kind == "pad":
                    result.append(Pass(pad, kind, temp, "leakage", *self._leakage(pad, t_index, temp)))
                for group in groups:
                    lines, points = self._group(pad, group, t_index, temp)
                    if points:
                        result.append(Pass(pad, kind, temp, group, lines, points))
        # the leakage grid: operating points alone, at temperatures that no table is taken at
        for g_index, temp in enumerate(self.leakage_temperatures):
            for pad, kind, _ in circuits:
                if kind == "pad":
                    result.append(Pass(pad, kind, temp, "leakage", *self._leakage(pad, g_index, temp, prefix="g")))
        # the scaling report's sweep, whose points no table reads
        for s_index, temp in enumerate(self.sweep_temperatures):
            for pad, kind, groups in circuits:
                for group in groups:
                    lines, points = self._sweep_group(pad, group, s_index, temp)
                    if points:
                        result.append(Pass(pad, kind, temp, f"sweep-{group}", lines, points))
        self._passes = result
        return result

    @property
    def sweep_temperatures(self):
        return [] if self.sweep is None else self.sweep.temperatures(self.supply)

    def _sweep_group(self, pad, group, s_index, temp):
        lines, points = self._group_settings(group, temp), []
        for label, grids in pad.sweep_points(group, self.sweep.reference):
            single = PadInstance(Instance(pad.i, pad.pad, pad.inst.ports, grids), pad.supply, pad.th, pad.steps_per_transition)
            point_id = f"f{s_index}_{pad.i}_{label}_{group}"
            more, point = self._transient(single, group, s_index, temp, 0, 0, point_id, f"sweep-{group}")
            lines += more
            points.append(point)
        return lines, points

    def pass_text(self, chosen):
        """What a pass's results depend on: its circuit's deck (kit, simulator, netlist digest,
        corner sections, options and the pad's netlist), what is saved, and its own lines."""
        pad, kind = chosen.circuit
        return (
            f"*** circuit {pad.circuit_file(kind)}\n{self.circuit_text(pad, kind)}"
            f"*** save {' '.join(pad.saves(kind))}\n*** pass\n" + "\n".join(chosen.lines) + "\n"
        )

    def pass_key(self, chosen):
        return hashlib.sha256(self.pass_text(chosen).encode()).hexdigest()

    def _control(self, passes, loaded):
        lines = [".control", "set num_threads=1"]
        # each circuit reads the models once, when it is loaded
        for pad, kind, _ in loaded:
            lines += [f"source {pad.circuit_file(kind)}", "save " + " ".join(pad.saves(kind))]
        order = [circuit[:2] for circuit in loaded]
        for done, chosen in enumerate(passes, 1):
            pad, kind = chosen.circuit
            lines.append(f"echo {spice.PASS_MARK} {done} {len(passes)} {_num(chosen.temp)} {pad.pad.name} {kind} {chosen.part}")
            # setcirc counts from the circuit loaded last
            lines.append(f"setcirc {len(order) - order.index(chosen.circuit)}")
            lines += chosen.lines
        lines += ["echo ilpc-session-end", ".endc"]
        return "\n".join(lines) + "\n"

    def _group(self, pad, group, t_index, temp):
        """One transient group of a circuit at one temperature, over its index pairs."""
        lines, points = self._group_settings(group, temp), []
        loads, slews = (max(values) for values in zip(*(pad.inst.passes(arc) for arc in pad.inst.grids)))
        for load_index in range(loads):
            for slew_index in range(slews):
                if self.only is not None and (load_index, slew_index) not in self.only:
                    continue
                if pad.takes_part(group, load_index, slew_index):
                    more, point = self._transient(pad, group, t_index, temp, load_index, slew_index)
                    lines += more
                    points.append(point)
        return lines, points

    def _group_settings(self, group, temp):
        trtol = TRUNCATION[group] if self.truncation is None else self.truncation[group]
        return self._settings(temp) + [f"option trtol={_num(trtol)}"]

    @staticmethod
    def _settings(temp):
        return ["option noinit", f"option temp={_num(temp)}"]

    def _leakage(self, pad, t_index, temp, prefix="t"):
        """The static states as operating points at the leakage gmin, which is set back to
        ngspice's default for the transients that follow."""
        lines, points = self._settings(temp) + [f"option gmin={_num(self.leakage_gmin)}"], []
        for state_index, (_, levels) in enumerate(pad.leakage_states()):
            point = Point(f"{prefix}{t_index}_{pad.i}_leak{state_index}", temp, -1, -1, "leakage")
            more, point.names = pad.leakage_lines(state_index)
            if self.levels:
                for node in pad.level_nodes():
                    name = f"{pad.i}_leak{state_index}_v_{node}"
                    more += [f"let {name} = v({pad.i}_{node})", f"print {name}"]
                    point.names.append(name)
            lines += [f"echo ilpc-point {point.id}"] + pad.level_lines(levels) + ["op"] + more
            lines += ["destroy all", f"echo ilpc-end {point.id}"]
            points.append(point)
        return lines + [f"option gmin={_num(DEFAULT_GMIN)}"], points

    def _transient(self, pad, group, t_index, temp, load_index, slew_index, point_id=None, kind=None):
        point_id = point_id or f"t{t_index}_{pad.i}_l{load_index}_s{slew_index}_{group}"
        point = Point(point_id, temp, load_index, slew_index, kind or group)
        alters, measures, point.names, window = pad.group_lines(group, load_index, slew_index, temp)
        point.windows[pad.i] = window
        point.end_ns = window["end"]
        point.names.append("ilpc_reach")
        lines = [f"echo ilpc-point {point.id}"] + alters + transient(window["end"], window["step"]) + measures
        if self.counts:
            lines.append("rusage traniter tranpoints")
        return lines + ["destroy all", f"echo ilpc-end {point.id}"], point
