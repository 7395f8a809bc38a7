"""The pad netlist that our decks and signoff simulate, generated from the kit's."""

import re

from .kit import KitError

ANTENNA = "dantenna"
ANTENNA_COPY = "dantenna_notransit"
# the kit's MOS wrappers, source and drain symmetric at one gate finger
SYMMETRIC_MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
# instance parameters that make a finger's geometry asymmetric or its own
FINGER_PARAMETERS = ("ng", "as", "ad", "ps", "pd")


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _models(text):
    models = {}
    for line in _logical_lines(text):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == ".model":
            models[words[1].lower()] = line
    return models


def _subckt(text, name):
    match = re.search(
        rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S
    )
    if not match:
        return None
    return match.group(0)


def antenna_copy(diodes_text):
    """The kit's dantenna with every model that has a transit time copied with tt=0.

    ngspice 45 stops a transient with 'Timestep too small' once a gate node held by
    dantenna settles near its rail. The transit time only acts while the diode
    conducts forward, which a load within the rails never causes.
    """
    body = _subckt(diodes_text, ANTENNA)
    if body is None:
        raise KitError(f"the kit's diode models define no subcircuit {ANTENNA}")
    models = _models(diodes_text)
    copies = []
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = ANTENNA_COPY
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            line = f".ends {ANTENNA_COPY}"
        elif words and words[0][0] in "dD":
            model = words[3].lower()
            if model not in models:
                raise KitError(f"{ANTENNA} uses model {words[3]}, which the kit does not define")
            card = models[model]
            if re.search(r"\btt\s*=\s*([-+0-9.eE]+)", card):
                value = float(re.search(r"\btt\s*=\s*([-+0-9.eE]+)", card).group(1))
                if value != 0:
                    name = f"{words[3]}_notransit"
                    copy = re.sub(r"\btt\s*=\s*[-+0-9.eE]+", "tt=0", card)
                    copy = re.sub(rf"(?i)^\.model\s+{re.escape(words[3])}\b", f".MODEL {name}", copy)
                    copies.append(copy)
                    words[3] = name
                    line = " ".join(words)
        lines.append(line)
    if not copies:
        raise KitError(f"{ANTENNA} has no model with a transit time, so the workaround does not apply")
    return "\n".join(lines + copies) + "\n"


def merge_parallel(text):
    """Parallel MOS fingers of a subcircuit, as one instance with a multiplier.

    Fingers that share gate, bulk, model and size and connect the same two nodes
    (in either order, because the wrappers are symmetric at one finger) carry the
    same current each, so one instance with m set to their count is the same circuit
    with fewer devices to evaluate at every step.
    """
    result, body = [], None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            result.append(line)
            body = []
        elif head == ".ends" and body is not None:
            result += _merge_body(body)
            result.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def _merge_body(lines):
    merged, order = {}, []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and SYMMETRIC_MOS.match(words[5]):
            parameters = [word for word in words[6:] if not word.startswith("m=")]
            if not any(word.split("=")[0] in FINGER_PARAMETERS for word in parameters):
                count = sum(float(word[2:]) for word in words[6:] if word.startswith("m=")) or 1.0
                drain, gate, source, bulk = words[1:5]
                key = (min(drain, source), max(drain, source), gate, bulk, words[5], tuple(sorted(parameters)))
                if key in merged:
                    merged[key][1] += count
                else:
                    merged[key] = [words[:6] + parameters, count]
                    order.append(key)
                continue
        order.append(line)
    out = []
    for item in order:
        if isinstance(item, tuple):
            words, count = merged[item]
            out.append(" ".join(words) + (f" m={count:g}" if count != 1 else ""))
        else:
            out.append(item)
    return out


def generate(kit, substrate="iovss", merge=True):
    """Kit netlist with dantenna replaced by its copy and sub! tied to iovss.

    Another substrate port, or None to leave sub! as the kit has it, serves the study
    of how much that choice moves the input delay.
    """
    text = kit.spice.read_text()
    diodes = (kit.models / "diodes.lib").read_text()
    out = [
        "* sg13g2_io pads for ilpadcorner, generated by ilpadcorner.netlist; do not edit",
        f"* from {kit.spice.name} of kit {kit.version()}",
        f"* {ANTENNA} instances call {ANTENNA_COPY}, whose diode models have tt=0",
        f"* sub! of the protection resistor is tied to {substrate} in subcircuits with an {substrate} port"
        if substrate
        else "* sub! of the protection resistor is left as the kit has it",
    ]
    replaced = 0
    ports = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words and words[0].lower() == ".ends":
            ports = []
        elif words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] == ANTENNA:
                position = len(names)
                words[position] = ANTENNA_COPY
                line = " ".join(words)
                replaced += 1
            if substrate and "sub!" in words and substrate in ports:
                line = " ".join(substrate if word == "sub!" else word for word in words)
        out.append(line)
    if replaced == 0:
        raise KitError(f"{kit.spice} has no {ANTENNA} instance; check the kit version")
    out.append("")
    out.append(f"* copy of the kit's {ANTENNA} from diodes.lib")
    out.append(antenna_copy(diodes))
    text = "\n".join(out)
    return merge_parallel(text) if merge else text
