import statistics

from . import spice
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
