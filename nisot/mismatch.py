import math
import statistics

from . import spice
from .design import KIT_DEVICES
from .errors import NisotError

PAIRS = 40
DRAIN_V = 1.5     # drain of 2 near the cascode's source


def pair_deck(mirror, pairs=PAIRS):
    """Bottom pairs of the design, each half a kit instance, every pair fed Iin on its own."""
    half = mirror.half
    device = f"sky130_fd_pr__nfet_g5v0d10v5 L={half.l_um:g} W={half.w_um:g} nf={half.fingers}"
    lines = ["bottom pair mismatch, one kit instance a half", "Vdrain drain 0 {DRAIN_V}".format(DRAIN_V=DRAIN_V)]
    for pair in range(pairs):
        lines += [
            f"I{pair} 0 bias{pair} {mirror.iin_ua:g}u",
            f"XA{pair} bias{pair} bias{pair} 0 0 {device}",
            f"XB{pair} bias{pair} bias{pair} 0 0 {device}",
            f"V{pair} drain out{pair} 0",
            f"XC{pair} out{pair} bias{pair} 0 0 {device}",
            f"XD{pair} out{pair} bias{pair} 0 0 {device}",
        ]
    lines += [".control", "op"]
    for pair in range(pairs):
        lines += [f"let share = 100 * (i(v{pair}) - {mirror.iin_ua:g}e-6) / {mirror.iin_ua:g}e-6",
                  f"echo \"pair_error_{pair} = $&share\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_errors(mirror, corner, seed, folder, pairs=PAIRS):
    """Error of every pair in %; the kit's mismatch section is loaded whenever a seed is given."""
    text = spice.run(spice.with_header(pair_deck(mirror, pairs), spice.header(corner, seed)), folder)
    found = spice.figures(text)
    errors = []
    for pair in range(pairs):
        if f"pair_error_{pair}" not in found:
            raise NisotError(f"the mismatch deck printed no error for pair {pair}")
        errors.append(found[f"pair_error_{pair}"])
    return errors


def pair_sigma(errors):
    if len(errors) < 2:
        raise NisotError(f"a sigma needs two samples or more, got {len(errors)}")
    sigma = statistics.stdev(errors)
    if sigma < 1e-6:
        raise NisotError("every pair gave the same error, so the deck drew no mismatch (a section without _mm?)")
    return sigma


# PELGROM COEFFICIENT FROM THE KIT
VT_SIZES_UM = ((10.0, 10.0), (10.0, 2.0), (30.0, 1.0))     # W and L of one device, one finger
VT_CURRENT_A_PER_UM = 1e-6


def vt_deck(polarity, sizes=VT_SIZES_UM, pairs=PAIRS):
    """Pairs of diodes of the kit's 5 V fet at each size, each fed the same current on its own."""
    device = KIT_DEVICES[polarity]
    lines = [f"VT mismatch of {device}, pairs of diodes at each size", "vdd vdd 0 3.3"]
    names = []
    for size, (width, length) in enumerate(sizes):
        current = f"{VT_CURRENT_A_PER_UM * width:g}"
        for pair in range(pairs):
            nodes = [f"g{size}_{pair}{side}" for side in "ab"]
            for node in nodes:
                if polarity == "pmos":
                    lines += [f"x{node} {node} {node} vdd vdd {device} W={width:g} L={length:g} nf=1",
                              f"i{node} {node} 0 {current}"]
                else:
                    lines += [f"x{node} {node} {node} 0 0 {device} W={width:g} L={length:g} nf=1",
                              f"i{node} vdd {node} {current}"]
            names.append((f"vt_step_{size}_{pair}", *nodes))
    lines += [".control", "option numdgt=12", "op"]
    for name, first, second in names:
        lines += [f"let {name} = v({first}) - v({second})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pelgrom(polarity, folder, seed=1, corner="tt", sizes=VT_SIZES_UM, pairs=PAIRS):
    """The VT coefficient in V um of one device at each size, from the spread of its pairs' gate voltages.

    A pair's gate voltages at the same current differ by the difference of the two thresholds, so
    sigma of that difference over sqrt(2) times sqrt(W L) is the coefficient of one device.
    """
    text = spice.run(spice.with_header(vt_deck(polarity, sizes, pairs), spice.header(spice.corner(corner), seed)),
                     folder)
    found = spice.figures(text)
    coefficients = {}
    for size, (width, length) in enumerate(sizes):
        steps = []
        for pair in range(pairs):
            name = f"vt_step_{size}_{pair}"
            if name not in found:
                raise NisotError(f"the VT deck printed no {name}")
            steps.append(found[name])
        coefficients[(width, length)] = pair_sigma(steps) / math.sqrt(2) * math.sqrt(width * length)
    return coefficients
