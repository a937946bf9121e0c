from dataclasses import dataclass, field
from pathlib import Path

from . import alpha, design, spice, tables
from .errors import NisotError

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
TEMPS_C = (-40.0, 27.0, 125.0)
SUPPLIES_V = (3.0, 5.5)
OUTPUT_BELOW_VDD = 0.5      # the gradient and mismatch rows hold Vout at VDD - 0.5 V
FIRST_STEPS_C = (-10.0, -1.0, 1.0, 10.0)
EVEN_STEP_C = 5.0
FIRST_TOLERANCE = 0.02      # of the real current change
EVEN_TOLERANCE = 0.20       # of the real even part
EVEN_FLOOR = 5e-5           # 0.005 % of ID
BIAS_TOLERANCE_V = 0.005    # table solve against the mirror's own operating point


@dataclass(frozen=True)
class Bias:
    name: str             # mirror device: 1, 2, 3 or 4
    length_um: float
    width_um: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    current: float        # whole device


@dataclass
class Case:
    corner: str
    temp_c: float
    vdd: float
    bias: Bias
    alpha: alpha.Alpha
    real: dict = field(default_factory=dict)        # step -> drain current at T0 + step
    shifted: dict = field(default_factory=dict)     # step -> drain current at T0 with the gate offset

    @property
    def label(self):
        return f"{self.corner} {self.temp_c:g} degC {self.vdd:g} V device {self.bias.name}"


# MIRROR BIASES
def _diode(table, current, length_um, temp_c):
    """VGS of a diode-connected finger, which sets its own VDS."""
    vgs = 1.0
    for _ in range(60):
        updated = table.vgs_at(current, length_um, temp_c, 0.0, vgs)
        if abs(updated - vgs) < 1e-9:
            return updated
        vgs = updated
    raise NisotError(f"the diode voltage at {current:.3g} A, L = {length_um:g} um, {temp_c:g} degC did not settle")


def mirror_biases(table, mirror, temp_c, vdd):
    """Each device's bias from the tables with Iout = Iin, for the committed topology."""
    if abs(table.meta["width_um"] - mirror.finger_w_um) > 1e-9:
        raise NisotError(f"the tables hold fingers of {table.meta['width_um']:g} um, the design {mirror.finger_w_um:g} um")
    iin = mirror.iin_ua * 1e-6
    half, cascode = mirror.half, mirror.cascode
    half_finger = iin / 2 / half.fingers
    cascode_finger = iin / cascode.fingers

    bias_v = _diode(table, half_finger, half.l_um, temp_c)
    iin_v = bias_v + _diode(table, cascode_finger, cascode.l_um, temp_c)
    vout = vdd - OUTPUT_BELOW_VDD
    mid_v = bias_v
    for _ in range(60):
        vgs4 = table.vgs_at(cascode_finger, cascode.l_um, temp_c, 0.0, vout - mid_v)
        if abs(iin_v - vgs4 - mid_v) < 1e-9:
            break
        mid_v = iin_v - vgs4
    else:
        raise NisotError(f"the node mid did not settle at {temp_c:g} degC, {vdd:g} V")
    current2 = half.fingers * table.at("id", half.l_um, temp_c, 0.0, mid_v, bias_v)
    return {
        "1": Bias("1", half.l_um, half.w_um, half.fingers, bias_v, bias_v, 0.0, iin / 2),
        "2": Bias("2", half.l_um, half.w_um, half.fingers, bias_v, mid_v, 0.0, current2),
        "3": Bias("3", cascode.l_um, cascode.w_um, cascode.fingers, iin_v - bias_v, iin_v - bias_v, 0.0, iin),
        "4": Bias("4", cascode.l_um, cascode.w_um, cascode.fingers, iin_v - mid_v, vout - mid_v, 0.0, iin),
    }, {"bias": bias_v, "iin": iin_v, "mid": mid_v}


def cases(table, mirror, corner, temps=TEMPS_C, supplies=SUPPLIES_V):
    found = []
    for temp in temps:
        for vdd in supplies:
            biases, _ = mirror_biases(table, mirror, temp, vdd)
            for bias in biases.values():
                fitted = alpha.fit(table, bias.length_um, temp, bias.vsb, bias.vds, bias.vgs)
                found.append(Case(corner, temp, vdd, bias, fitted))
    return found


# DECK
def _steps():
    return sorted(set(FIRST_STEPS_C) | {EVEN_STEP_C, -EVEN_STEP_C})


def deck(corner_cases, mirror, netlist_text):
    """One ngspice run for a corner: the single devices at real and shifted temperatures, and the mirror's op."""
    lines = ["two-temperature check of the gate offset", netlist_text.strip(), ""]
    lines += ["vdd vdd 0 5.5", f"iin vdd iin {mirror.iin_ua:g}u", "vout iout 0 5.0", f"xmirror iin iout vdd 0 {mirror.cell}", ""]
    for index, case in enumerate(corner_cases):
        bias = case.bias
        lines += [
            f"vg{index} g{index} 0 {bias.vgs:.9f}",
            f"vd{index} d{index} 0 {bias.vds:.9f}",
            f"vb{index} b{index} 0 {-bias.vsb:.9f}",
            f"x{index} d{index} g{index} 0 b{index} {DEVICE} W={bias.width_um:g} L={bias.length_um:g} nf={bias.fingers}",
        ]
    lines += ["", ".control", "option numdgt=12"]
    groups = {}
    for index, case in enumerate(corner_cases):
        groups.setdefault((case.temp_c, case.vdd), []).append(index)
    for group, ((temp, vdd), members) in enumerate(sorted(groups.items())):
        lines += [f"alter vdd dc = {vdd:g}", f"alter vout dc = {vdd - OUTPUT_BELOW_VDD:g}", f"option temp={temp:g}", "op"]
        for node, probe in (("bias", "v(xmirror.bias)"), ("iin", "v(iin)"), ("mid", "v(xmirror.mid)")):
            lines += [f"let node_{group}_{node} = {probe}", f"print node_{group}_{node}"]
        for step in [0.0] + _steps():
            lines += [f"option temp={temp + step:g}", "op"]
            for index in members:
                name = f"real_{index}_{_tag(step)}"
                lines += [f"let {name} = -i(vd{index})", f"print {name}"]
        lines.append(f"option temp={temp:g}")
        for step in _steps():
            for index in members:
                gate = corner_cases[index].bias.vgs - corner_cases[index].alpha.offset(step)
                lines.append(f"alter vg{index} dc = {gate:.9f}")
            lines.append("op")
            for index in members:
                name = f"shifted_{index}_{_tag(step)}"
                lines += [f"let {name} = -i(vd{index})", f"print {name}"]
        for index in members:
            lines.append(f"alter vg{index} dc = {corner_cases[index].bias.vgs:.9f}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _tag(step):
    return ("m" if step < 0 else "p") + f"{abs(step):g}".replace(".", "d")


def read(corner_cases, figures):
    for index, case in enumerate(corner_cases):
        for step in [0.0] + _steps():
            name = f"real_{index}_{_tag(step)}"
            if name not in figures:
                raise NisotError(f"the check deck printed no {name} ({case.label})")
            case.real[step] = figures[name]
        for step in _steps():
            name = f"shifted_{index}_{_tag(step)}"
            if name not in figures:
                raise NisotError(f"the check deck printed no {name} ({case.label})")
            case.shifted[step] = figures[name]


# JUDGEMENT
@dataclass(frozen=True)
class Verdict:
    case: Case
    kind: str             # "first order, dT = 1" or "even part"
    real: float
    shifted: float
    limit: float

    @property
    def passed(self):
        return abs(self.shifted - self.real) <= self.limit

    def line(self):
        word = "holds" if self.passed else "misses"
        return (f"{self.case.label}, {self.kind} {word}: real {self.real:.6g}, offset {self.shifted:.6g}, "
                f"difference {abs(self.shifted - self.real):.3g} against {self.limit:.3g}")


def judge(case):
    base = case.real[0.0]
    if base <= 0:
        raise NisotError(f"{case.label}: no drain current at the bias ({base:g} A)")
    verdicts = []
    for step in FIRST_STEPS_C:
        real = case.real[step] - base
        shifted = case.shifted[step] - base
        verdicts.append(Verdict(case, f"first order, dT = {step:g} degC", real, shifted, FIRST_TOLERANCE * abs(real)))
    real = (case.real[EVEN_STEP_C] + case.real[-EVEN_STEP_C] - 2 * base) / (2 * base)
    shifted = (case.shifted[EVEN_STEP_C] + case.shifted[-EVEN_STEP_C] - 2 * base) / (2 * base)
    verdicts.append(Verdict(case, "even part", real, shifted, max(EVEN_TOLERANCE * abs(real), EVEN_FLOOR)))
    return verdicts


def node_misses(corner, table, mirror, figures, temps=TEMPS_C, supplies=SUPPLIES_V):
    """The table solve of V(bias), V(iin) and V(mid) against the mirror's operating point in the same run."""
    misses = []
    for group, (temp, vdd) in enumerate(sorted((t, v) for t in temps for v in supplies)):
        _, nodes = mirror_biases(table, mirror, temp, vdd)
        for node, value in nodes.items():
            name = f"node_{group}_{node}"
            if name not in figures:
                raise NisotError(f"the check deck printed no {name}")
            if abs(figures[name] - value) > BIAS_TOLERANCE_V:
                misses.append(f"{corner} {temp:g} degC {vdd:g} V: V({node}) {value:.4f} V from the tables, "
                              f"{figures[name]:.4f} V from ngspice")
    return misses


# RUN
def run(tables_folder, design_path, netlist_path, work, corners=spice.PROCESSES):
    """Every verdict of every corner, and the node misses; one ngspice process a corner."""
    mirror = design.load(design_path)
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise NisotError(f"netlist {netlist_path} not found; run nisot views first")
    netlist_text = netlist_path.read_text()
    verdicts, misses = [], []
    for corner in corners:
        table = tables.load_for(tables_folder, DEVICE, corner)
        corner_cases = cases(table, mirror, corner)
        text = spice.with_header(deck(corner_cases, mirror, netlist_text), spice.header(spice.corner(corner)))
        figures = spice.figures(spice.run(text, Path(work) / corner))
        read(corner_cases, figures)
        for case in corner_cases:
            verdicts += judge(case)
        misses += node_misses(corner, table, mirror, figures)
    return verdicts, misses


def report(verdicts, misses):
    failed = [verdict for verdict in verdicts if not verdict.passed]
    lines = [verdict.line() for verdict in failed] + misses
    held = len(verdicts) - len(failed)
    lines.append(f"twotemp: {'PASS' if not failed and not misses else 'FAIL'}, {held} of {len(verdicts)} cases hold, "
                 f"{len(misses)} node misses")
    return not failed and not misses, "\n".join(lines)
