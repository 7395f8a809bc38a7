"""Session decks: kit sections, pad instances and the .control loop."""

import hashlib
import math
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import spice

TEMPLATES = Path(__file__).parent / "decks"

# edge start after the operating point, and time allowed for the level shifters
EDGE_START_NS = 0.1
PATH_ALLOWANCE_NS = 3.0
# output transitions that a window runs past its edge
SETTLE_TRANSITIONS = 4.0
# largest internal step, as a share of the expected output transition (convergence study)
STEPS_PER_TRANSITION = 25


def template(name):
    return Template((TEMPLATES / f"{name}.sp").read_text())


def expected_transition_ns(pad, load_pf, iovdd):
    """Rough pad-edge transition, from the drive current named by the pad."""
    return 0.1 + iovdd * load_pf / pad.drive_ma


@dataclass
class Instance:
    id: str
    pad: object
    arc: str
    slews: list
    loads: list
    ports: list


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


def _num(value):
    return f"{value:.6g}"


class OutputArc:
    """c2p drives pad through the load; rise then fall in one transient."""

    name = "output"
    group = "pad"

    def __init__(self, instance, supply, thresholds, steps_per_transition=STEPS_PER_TRANSITION):
        self.inst = instance
        self.supply = supply
        self.th = thresholds
        self.steps_per_transition = steps_per_transition

    def port_map(self):
        i = self.inst.id
        nets = {
            "vss": f"{i}_vss",
            "vdd": f"{i}_vdd",
            "iovss": f"{i}_iovss",
            "iovdd": f"{i}_iovdd",
            "c2p": f"{i}_c2p",
            "pad": f"{i}_pad",
            "c2p_en": f"{i}_vdd",
            "p2c": f"{i}_p2c",
        }
        return [nets[port] for port in self.inst.ports]

    def netlist(self):
        values = dict(
            inst=self.inst.id,
            pad=self.inst.pad.name,
            arc=self.name,
            vdd=_num(self.supply.vdd),
            iovdd=_num(self.supply.iovdd),
            ports=" ".join(self.port_map()),
        )
        text = template("supplies").substitute(values) + template("output").substitute(values)
        if "p2c" in self.inst.ports:
            text += f"C{self.inst.id}_p2c {self.inst.id}_p2c 0 1f\n"
        return text

    def saves(self):
        i = self.inst.id
        return [f"v({i}_c2p)", f"v({i}_pad)", f"i(v{i}_vdd)", f"i(v{i}_iovdd)", f"i(v{i}_c2p)"]

    def leakage_states(self):
        """Input levels for each static state, as (when, alter lines)."""
        i = self.inst.id
        vdd = _num(self.supply.vdd)
        return [
            ("!c2p", [f"alter @v{i}_c2p[pulse] = [ 0 {vdd} 0.1n 0.1n 0.1n 10n 1u ]"]),
            ("c2p", [f"alter @v{i}_c2p[pulse] = [ {vdd} 0 0.1n 0.1n 0.1n 10n 1u ]"]),
        ]

    def leakage_lines(self, state):
        i = self.inst.id
        lines = []
        names = []
        for supply in ("vdd", "iovdd"):
            name = f"{i}_leak{state}_{supply}"
            lines.append(f"let {name} = -i(v{i}_{supply})")
            lines.append(f"print {name}")
            names.append(name)
        return lines, names

    def window(self, load_index, slew_index):
        """Edge times in ns: rise start, fall start, end."""
        load = self.inst.loads[load_index]
        slew = self.inst.slews[slew_index]
        ramp = max(self.th.ramp_ns(slew, "rise"), self.th.ramp_ns(slew, "fall"))
        transition = expected_transition_ns(self.inst.pad, load, self.supply.iovdd)
        span = ramp + PATH_ALLOWANCE_NS + SETTLE_TRANSITIONS * transition
        rise = EDGE_START_NS
        fall = rise + span
        return {
            "rise": rise,
            "fall": fall,
            "end": fall + span,
            "ramp_rise": self.th.ramp_ns(slew, "rise"),
            "ramp_fall": self.th.ramp_ns(slew, "fall"),
            "step": transition / self.steps_per_transition if self.steps_per_transition else None,
            "load": load,
            "slew": slew,
        }

    def point_lines(self, load_index, slew_index):
        i = self.inst.id
        w = self.window(load_index, slew_index)
        vdd = self.supply.vdd
        iovdd = self.supply.iovdd
        width = w["fall"] - w["rise"] - w["ramp_rise"]
        lines = [
            f"alter c{i}_load = {_num(w['load'])}p",
            f"alter @v{i}_c2p[pulse] = [ 0 {_num(vdd)} {_num(w['rise'])}n "
            f"{_num(w['ramp_rise'])}n {_num(w['ramp_fall'])}n {_num(width)}n {_num(4 * w['end'])}n ]",
        ]
        meas = []
        names = []
        for edge, start, stop in (("rise", w["rise"], w["fall"]), ("fall", w["fall"], w["end"])):
            low, high = self.th.slew_levels(iovdd, edge)
            first, last = (low, high) if edge == "rise" else (high, low)
            meas += [
                f"meas tran {i}_delay_{edge} trig v({i}_c2p) val={_num(self.th.input_level(vdd, edge))} "
                f"{edge}=1 targ v({i}_pad) val={_num(self.th.output_level(iovdd, edge))} {edge}=1",
                f"meas tran {i}_slew_{edge} trig v({i}_pad) val={_num(first)} {edge}=1 "
                f"targ v({i}_pad) val={_num(last)} {edge}=1",
                f"meas tran {i}_settle_{edge} when v({i}_pad)={_num(last)} {edge}=1",
                f"meas tran {i}_q_vdd_{edge} integ i(v{i}_vdd) from={_num(start)}n to={_num(stop)}n",
                f"meas tran {i}_q_iovdd_{edge} integ i(v{i}_iovdd) from={_num(start)}n to={_num(stop)}n",
                f"meas tran {i}_q_in_{edge} integ i(v{i}_c2p) from={_num(start)}n to={_num(stop)}n",
            ]
            names += [
                f"{i}_{quantity}_{edge}"
                for quantity in ("delay", "slew", "settle", "q_vdd", "q_iovdd", "q_in")
            ]
        return lines, meas, names, w


ARC_CLASSES = {"output": OutputArc}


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
    """One ngspice session: a supply corner, every instance, every temperature."""

    def __init__(
        self,
        supply,
        instances,
        header,
        kit_version,
        netlist_text,
        ngspice_version,
        steps_per_transition=STEPS_PER_TRANSITION,
        only=None,
    ):
        self.supply = supply
        self.thresholds = Thresholds(header)
        self.arcs = [
            ARC_CLASSES[inst.arc](inst, supply, self.thresholds, steps_per_transition)
            for inst in instances
        ]
        self.only = only
        self.kit_version = kit_version
        self.netlist_text = netlist_text
        self.ngspice_version = ngspice_version
        self.points = []
        self._text = None

    @property
    def netlist_name(self):
        return "pads.spi"

    def text(self):
        if self._text is None:
            self._text = self._build()
        return self._text

    def sha256(self):
        return hashlib.sha256(self.text().encode()).hexdigest()

    def _build(self):
        sections = self.supply.sections
        head = template("header").substitute(
            corner=self.supply.name,
            kit_version=self.kit_version,
            ngspice_version=self.ngspice_version,
            netlist_name=self.netlist_name,
            netlist_sha256=hashlib.sha256(self.netlist_text.encode()).hexdigest(),
            mos=sections["mos"],
            dio=sections["dio"],
            res=sections["res"],
            cap=sections["cap"],
            options=spice.OPTIONS,
        )
        body = "".join(arc.netlist() for arc in self.arcs)
        control = self._control()
        return head + body + "\n" + control + ".end\n"

    def _control(self):
        self.points = []
        lines = [".control", "set num_threads=1", "option noinit"]
        saves = [name for arc in self.arcs for name in arc.saves()]
        lines.append("save " + " ".join(saves))
        groups = sorted({arc.group for arc in self.arcs})
        passes_load = max(len(arc.inst.loads) for arc in self.arcs)
        passes_slew = max(len(arc.inst.slews) for arc in self.arcs)
        for t_index, temp in enumerate(self.supply.temperatures):
            lines.append(f"option temp={_num(temp)}")
            for state_index in range(2):
                point = Point(f"t{t_index}_leak{state_index}", temp, -1, -1, "leakage")
                lines.append(f"echo ilpc-point {point.id}")
                for arc in self.arcs:
                    states = arc.leakage_states()
                    if state_index < len(states):
                        lines += states[state_index][1]
                lines.append("op")
                for arc in self.arcs:
                    if state_index < len(arc.leakage_states()):
                        more, names = arc.leakage_lines(state_index)
                        lines += more
                        point.names += names
                lines += ["destroy all", f"echo ilpc-end {point.id}"]
                self.points.append(point)
            for load_index in range(passes_load):
                for slew_index in range(passes_slew):
                    if self.only is not None and (load_index, slew_index) not in self.only:
                        continue
                    for group in groups:
                        members = [
                            arc
                            for arc in self.arcs
                            if arc.group == group
                            and load_index < len(arc.inst.loads)
                            and slew_index < len(arc.inst.slews)
                        ]
                        if not members:
                            continue
                        point = Point(
                            f"t{t_index}_l{load_index}_s{slew_index}_{group}",
                            temp,
                            load_index,
                            slew_index,
                            group,
                        )
                        alters, measures = [], []
                        end, step = 0.0, None
                        for arc in members:
                            more, meas, names, window = arc.point_lines(load_index, slew_index)
                            alters += more
                            measures += meas
                            point.names += names
                            point.windows[arc.inst.id] = window
                            end = max(end, window["end"])
                            if window["step"] is not None:
                                step = window["step"] if step is None else min(step, window["step"])
                        lines.append(f"echo ilpc-point {point.id}")
                        lines += alters
                        lines += transient(end, step)
                        point.end_ns = end
                        point.names.append("ilpc_reach")
                        lines += measures
                        lines += ["destroy all", f"echo ilpc-end {point.id}"]
                        self.points.append(point)
        lines += ["echo ilpc-session-end", ".endc"]
        return "\n".join(lines) + "\n"
