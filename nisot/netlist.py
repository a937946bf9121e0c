import re
from dataclasses import dataclass

from .errors import NisotError

POLARITIES = {"nfet": "nmos", "pfet": "pmos"}


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple        # drain, gate, source, body
    model: str
    params: dict


_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NisotError(f"netlist line {number} continues no line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(netlist_text, cell):
    """Pins and body lines of one subckt, with continuation lines joined."""
    pins, body = None, []
    for line in _logical_lines(netlist_text):
        words = line.split()
        keyword = words[0].lower()
        if pins is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                pins = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            return pins, body
        else:
            body.append(line)
    if pins is None:
        raise NisotError(f"the netlist holds no subckt {cell}")
    raise NisotError(f"subckt {cell} has no .ends")


def instance(line):
    """A transistor line: name, drain, gate, source, body, model and parameters."""
    found = re.match(r"((?:\S+\s+){5}[^\s=]+)(?=\s|$)(.*)$", line)
    rest = found[2] if found else ""
    if not found or "=" in found[1] or _PARAM.sub("", rest).strip() or line.count("'") % 2:
        raise NisotError(f"netlist line is not a transistor with four nodes, a model and parameters: {line!r}")
    words = found[1].split()
    params = {match[1].lower(): match[2] for match in _PARAM.finditer(rest)}
    return Instance(words[0], tuple(words[1:5]), words[5], params)


def instances(netlist_text, cell):
    """Every transistor of a subckt by its lower-case name."""
    _, body = subckt(netlist_text, cell)
    return {line.split()[0].lower(): instance(line) for line in body if line[0].lower() in "xm"}


def polarity(model):
    """nmos or pmos from the model name of a kit transistor."""
    kind = model.lower().removeprefix("sky130_fd_pr__").split("_")[0]
    if kind not in POLARITIES:
        raise NisotError(f"the polarity of model '{model}' can't be told; a kit transistor's model starts with "
                         f"sky130_fd_pr__nfet_ or sky130_fd_pr__pfet_")
    return POLARITIES[kind]


def offset_gates(netlist_text, cell, names, new_cell, expected=None):
    """A copy of subckt cell named new_cell with the gate of each named instance behind a source.

    The source voffset_NAME holds the gate offset in the device's own sense, so a positive value
    lowers VGS of an nfet and VSG of a pfet: V(gate) = V(net) - offset for an nfet and
    V(net) + offset for a pfet. It is written at 0 V and set with alter v.XINSTANCE.voffset_NAME.
    With expected given, every named device must have that polarity.
    """
    pins, body = subckt(netlist_text, cell)
    wanted = {name.lower() for name in names}
    lines = [f".subckt {new_cell} {' '.join(pins)}"]
    for line in body:
        name = line.split()[0].lower()
        if name in wanted:
            device = instance(line)
            kind = polarity(device.model)
            if expected is not None and kind != expected:
                raise NisotError(f"{device.name} of subckt {cell} is {kind} ({device.model}), not {expected}")
            gate = f"gate_{name}"
            if kind == "pmos":
                lines.append(f"voffset_{name} {gate} {device.nodes[1]} dc 0")
            else:
                lines.append(f"voffset_{name} {device.nodes[1]} {gate} dc 0")
            words = line.split()
            words[2] = gate
            line = " ".join(words)
            wanted.discard(name)
        lines.append(line)
    if wanted:
        raise NisotError(f"subckt {cell} has no instance {', '.join(sorted(wanted))}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def renamed(netlist_text, cell, new_cell):
    pins, body = subckt(netlist_text, cell)
    return "\n".join([f".subckt {new_cell} {' '.join(pins)}", *body, ".ends"]) + "\n"


