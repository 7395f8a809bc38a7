"""Pad pins, logic and arc classes."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Pad:
    name: str
    arcs: tuple
    drive_ma: float = 0.0

    @property
    def inputs(self):
        pins = []
        if "output" in self.arcs:
            pins.append("c2p")
        if "enable" in self.arcs:
            pins.append("c2p_en")
        if "input" in self.arcs and not pins:
            pins.append("pad")
        return pins

    @property
    def three_state(self):
        return "enable" in self.arcs

    @property
    def measurements(self):
        """Arc classes, plus the pad capacitance with the driver off where no input arc gives it."""
        if self.three_state and "input" not in self.arcs:
            return self.arcs + ("capacitance",)
        return self.arcs


# output, enable and disable arcs drive the pad from c2p or c2p_en; input arcs drive p2c from pad
PADS = {
    pad.name: pad
    for pad in (
        Pad("sg13g2_IOPadIn", ("input",)),
        Pad("sg13g2_IOPadOut4mA", ("output",), 4),
        Pad("sg13g2_IOPadOut16mA", ("output",), 16),
        Pad("sg13g2_IOPadOut30mA", ("output",), 30),
        Pad("sg13g2_IOPadTriOut4mA", ("output", "enable", "disable"), 4),
        Pad("sg13g2_IOPadTriOut16mA", ("output", "enable", "disable"), 16),
        Pad("sg13g2_IOPadTriOut30mA", ("output", "enable", "disable"), 30),
        Pad("sg13g2_IOPadInOut4mA", ("output", "enable", "disable", "input"), 4),
        Pad("sg13g2_IOPadInOut16mA", ("output", "enable", "disable", "input"), 16),
        Pad("sg13g2_IOPadInOut30mA", ("output", "enable", "disable", "input"), 30),
    )
}

# pin, related pin and timing_type of each arc class
ARC_PINS = {
    "output": ("pad", "c2p", "combinational"),
    "enable": ("pad", "c2p_en", "three_state_enable"),
    "disable": ("pad", "c2p_en", "three_state_disable"),
    "input": ("p2c", "pad", "combinational"),
}
