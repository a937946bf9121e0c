from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import spice
from .errors import NisotError

TEMPS_C = (-40.0, 27.0, 125.0)
LIMIT = 0.15                # the trip_resistance row, as a fraction of R_nominal
CURRENT_A = 20e-6
SHARE_STEP = 1e-4


@dataclass(frozen=True)
class Resistor:
    model: str
    w_um: float
    l_um: float
    body: bool              # whether the model has a substrate terminal

    @property
    def label(self):
        return f"{self.model} {self.w_um:g}/{self.l_um:g}"


RESISTORS = (
    Resistor("res_high_po", 1.0, 100.0, True),
    Resistor("res_high_po", 1.0, 20.0, True),
    Resistor("res_xhigh_po", 1.0, 20.0, True),
    Resistor("res_generic_po", 1.0, 20.0, False),
    Resistor("res_generic_nd", 1.0, 20.0, True),
)

# Sign-off pairs ff with low and ss with high passives. The kit's own passive corners sit on
# tt transistors, whose poly width differs from that of ff and ss.
PAIRINGS = {
    "tt": spice.CORNERS["tt"],
    "ff": spice.CORNERS["ff"],
    "ss": spice.CORNERS["ss"],
    "tt_low": spice.Corner("tt_low", "tt", 5.0, 27.0, "low", "low"),
    "tt_high": spice.Corner("tt_high", "tt", 5.0, 27.0, "high", "high"),
}
SIGNOFF = ("tt", "ff", "ss")
KIT = ("tt", "tt_low", "tt_high")


# KIT RUNS
def _deck(corner, resistors):
    lines = ["kit resistors at one corner", spice.header(corner).rstrip("\n"), "vdd vdd 0 {vdd}"]
    for index, resistor in enumerate(resistors):
        body = " 0" if resistor.body else ""
        lines += [f"xr{index} n{index} vdd{body} sky130_fd_pr__{resistor.model} w={resistor.w_um:g} l={resistor.l_um:g}",
                  f"i{index} n{index} 0 {CURRENT_A:g}"]
    names = [f"r{index}_ohm" for index in range(len(resistors))]
    lines += [".control", "set numdgt=10", "op"]
    lines += [f"let {name} = (v(vdd) - v(n{index})) / {CURRENT_A:g}" for index, name in enumerate(names)]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def resistor_values(work, resistors=RESISTORS, pairings=tuple(PAIRINGS), temps=TEMPS_C, jobs=4):
    """Ohms of each resistor at each pairing and temperature, one ngspice run a point."""
    points = [(pairing, temp) for pairing in pairings for temp in temps]

    def run(point):
        pairing, temp = point
        corner = replace(PAIRINGS[pairing], temp=temp, vdd=3.0)
        text, names = _deck(corner, resistors)
        found = spice.figures(spice.run(text, Path(work) / f"{pairing}_{temp:g}", name="resistors.sp"))
        missing = [name for name in names if not found.get(name, 0) > 0]
        if missing:
            raise NisotError(f"the resistor run at {pairing} {temp:g} degC printed no {', '.join(missing)}")
        return [found[name] for name in names]

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        rows = dict(zip(points, pool.map(run, points)))
    return {resistor: {point: rows[point][index] for point in points} for index, resistor in enumerate(resistors)}


def relative(values, base=("tt", 27.0)):
    """Each value over the one at tt and 27 degC."""
    if base not in values:
        raise NisotError(f"no value at {base[0]} {base[1]:g} degC to refer to")
    return {point: value / values[base] for point, value in values.items()}


# WINDOWS
def windows(moves, corners=SIGNOFF, temps=TEMPS_C, limit=LIMIT):
    """The band of r(T) / r(27 degC) that keeps R_ref r / R_nominal within the limit at every corner."""
    found = {}
    for temp in temps:
        values = [moves[(corner, temp)] for corner in corners]
        found[temp] = (max((1 - limit) / value for value in values), min((1 + limit) / value for value in values))
    return found


def trip_moves(moves, ratio, corners=SIGNOFF, temps=TEMPS_C):
    """Trip error of a reference with the relative moves given and a ratio r(T) / r(27 degC)."""
    return {(corner, temp): moves[(corner, temp)] * ratio[temp] - 1 for corner in corners for temp in temps}


# SERIES REFERENCE
def series(high, xhigh, share):
    """Relative moves of a series reference whose share of res_high_po is taken at tt and 27 degC."""
    if not 0 <= share <= 1:
        raise NisotError(f"a share of {share:g} lies outside 0 to 1")
    return {point: share * high[point] + (1 - share) * xhigh[point] for point in high}


def series_line(high, xhigh, point):
    """Value at share 0 and slope of the series reference at one point."""
    return xhigh[point], high[point] - xhigh[point]


def best_share(high, xhigh, limit=LIMIT, points=None):
    """The share with the largest least margin to the limit, and that margin (negative when missed)."""
    points = points or list(high)
    count = int(round(1 / SHARE_STEP))
    best = None
    for step in range(count + 1):
        share = step / count
        mix = series(high, xhigh, share)
        margin = min(limit - abs(mix[point] - 1) for point in points)
        if best is None or margin > best[1]:
            best = (share, margin)
    return best


# REPORT
def _pct(value):
    return f"{100 * (value - 1):+.2f}"


def report(values):
    lines = ["| resistor | " + " | ".join(f"{pairing} {temp:g} °C" for pairing in PAIRINGS for temp in TEMPS_C) + " |",
             "|---|" + "---|" * (len(PAIRINGS) * len(TEMPS_C))]
    moves = {}
    for resistor, found in values.items():
        moves[resistor] = relative(found)
        lines.append(f"| {resistor.label} | " + " | ".join(_pct(moves[resistor][(pairing, temp)])
                                                          for pairing in PAIRINGS for temp in TEMPS_C) + " |")
    lines.append("")

    reference, short, xhigh = RESISTORS[0], RESISTORS[1], RESISTORS[2]
    for resistor, corners, name in ((reference, SIGNOFF, "sign-off corners"), (short, KIT, "the kit's passive corners")):
        lines.append(f"r(T) / r(27 °C) windows of {resistor.label} at {name} ({', '.join(corners)}):")
        for temp, (low, high) in windows(moves[resistor], corners).items():
            lines.append(f"  {temp:g} °C: {low:.4f} to {high:.4f}")
    lines.append("")

    for corners, name in ((SIGNOFF, "sign-off corners"), (KIT, "the kit's passive corners")):
        high, low = moves[short], moves[xhigh]
        points = [(corner, temp) for corner in corners for temp in TEMPS_C]
        lines.append(f"Series reference, share a of {short.label} and the rest {xhigh.label}, at {name}:")
        for corner in corners[1:]:
            for temp in (TEMPS_C[0], TEMPS_C[-1]):
                start, slope = series_line({p: high[p] for p in points}, {p: low[p] for p in points}, (corner, temp))
                lines.append(f"  {corner} {temp:g} °C: {start:.4f} {slope:+.4f} a")
        share, margin = best_share({p: high[p] for p in points}, {p: low[p] for p in points})
        lines.append(f"  best share {share:.4f}, least margin to ±{100 * LIMIT:g} % {100 * margin:+.3f} %")
    return "\n".join(lines)


def command(arguments):
    print(report(resistor_values(arguments.work, jobs=arguments.jobs)))
    return 0
