import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import NisotError

# Magic names the pieces of a split net NET__labelKxtN (device terminals) and NET__labelKxnN.
PIECE = re.compile(r"^(?P<net>.+?)__label\d+x[tn]\d+$")
VALUE = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")
KIT_RESISTOR = "sky130_fd_pr__res_"


@dataclass(frozen=True)
class Terminal:
    device: str
    node: str
    net: str
    ohms: float


def net_of(node):
    match = PIECE.match(node)
    return match.group("net") if match else node


def _cards(text):
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NisotError(f"line {number}: continuation with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
        else:
            cards.append((number, stripped))
    return cards


def parse(text):
    """Resistors and transistors of one flat extracted subcircuit."""
    resistors, devices = [], []
    inside = False
    for number, card in _cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if head.startswith(".") or not inside:
            continue
        if head[0] == "r":
            if len(words) < 4 or not VALUE.match(words[3]):
                raise NisotError(f"line {number}: resistor card not understood: {card}")
            ohms = float(words[3])
            if ohms <= 0:
                raise NisotError(f"line {number}: resistor of {ohms:g} ohm")
            resistors.append((words[1], words[2], ohms))
        elif head[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 4 and nodes[3].startswith(KIT_RESISTOR):
                continue        # a kit resistor is a device, not wiring
            if len(nodes) != 5:
                raise NisotError(f"line {number}: expected four terminals and a model: {card}")
            devices.append((words[0], nodes[:4], nodes[4]))
        elif head[0] != "c":
            raise NisotError(f"line {number}: card not understood: {card}")
    if not devices:
        raise NisotError("the netlist holds no transistor")
    return resistors, devices


def resistance(resistors, first, second):
    """Two-point resistance between first and second through the resistors alone."""
    if first == second:
        return 0.0
    nodes = {}
    for a, b, _ in resistors:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    for node in (first, second):
        if node not in nodes:
            raise NisotError(f"node {node} has no wiring resistor")

    # Connected part that holds first
    neighbours = {index: set() for index in nodes.values()}
    for a, b, _ in resistors:
        neighbours[nodes[a]].add(nodes[b])
        neighbours[nodes[b]].add(nodes[a])
    seen, stack = {nodes[first]}, [nodes[first]]
    while stack:
        for other in neighbours[stack.pop()] - seen:
            seen.add(other)
            stack.append(other)
    if nodes[second] not in seen:
        raise NisotError(f"no resistive path from {first} to {second}")

    order = {index: position for position, index in enumerate(sorted(seen))}
    matrix = np.zeros((len(order), len(order)))
    for a, b, ohms in resistors:
        if nodes[a] in order and nodes[b] in order:
            i, j = order[nodes[a]], order[nodes[b]]
            conductance = 1.0 / ohms
            matrix[i, i] += conductance
            matrix[j, j] += conductance
            matrix[i, j] -= conductance
            matrix[j, i] -= conductance

    # Ground second and drive one ampere into first
    keep = [position for index, position in order.items() if index != nodes[second]]
    reduced = matrix[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(order[nodes[first]])] = 1.0
    voltages = np.linalg.solve(reduced, current)
    return float(voltages[keep.index(order[nodes[first]])])


def terminals(text, model="sky130_fd_pr__nfet_g5v0d10v5"):
    """Resistance from both channel ends of every transistor to the named node of its net.

    Magic's extraction may swap drain and source, so the ends are told apart by net only.
    """
    resistors, devices = parse(text)
    result = []
    for name, (drain, _gate, source, _body), device_model in devices:
        if device_model != model:
            continue
        for node in (drain, source):
            net = net_of(node)
            ohms = 0.0 if node == net else resistance(resistors, node, net)
            result.append(Terminal(name, node, net, ohms))
    return result


def report(path, model="sky130_fd_pr__nfet_g5v0d10v5"):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"extracted netlist {path} not found")
    rows = terminals(path.read_text(), model)
    if not rows:
        raise NisotError(f"{path} holds no transistor of the model {model}")
    lines = ["| device | node | net | ohm |", "|---|---|---|---|"]
    lines += [f"| {row.device} | {row.node} | {row.net} | {row.ohms:.2f} |" for row in rows]
    return "\n".join(lines)
