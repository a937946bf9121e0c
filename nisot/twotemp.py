import math
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from . import alpha, design, spice, tables
from .errors import NisotError
from .netlist import offset_gates

TEMPS_C = (-40.0, 27.0, 125.0)
SUPPLIES_V = (3.0, 5.5)
OUTPUT_BELOW_VDD = 0.5      # the nmos mirror's gradient and mismatch rows hold Vout at VDD - 0.5 V
OUTPUT_PMOS_V = 0.5         # and the pmos mirror's at 0.5 V
DEVICE_CELL = "twotemp_device"
NODES = {"nmos": ("bias", "iin", "mid"), "pmos": ("gate", "iin", "bias", "mid")}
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
    vgs: float            # VSG, VSD and VBS for a pfet, as the tables hold it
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
def output_v(mirror, vdd):
    return OUTPUT_PMOS_V if mirror.polarity == "pmos" else vdd - OUTPUT_BELOW_VDD


def _diode(table, current, length_um, temp_c):
    """VGS of a diode-connected finger, which sets its own VDS."""
    vgs = 1.0
    for _ in range(60):
        updated = table.vgs_at(current, length_um, temp_c, 0.0, vgs)
        if abs(updated - vgs) < 1e-9:
            return updated
        vgs = updated
    raise NisotError(f"the diode voltage at {current:.3g} A, L = {length_um:g} um, {temp_c:g} degC did not settle")


def _solve(function, low, high, what):
    if function(low) * function(high) > 0:
        raise NisotError(f"{what} has no solution between {low:.3f} V and {high:.3f} V")
    return brentq(function, low, high, xtol=1e-12)


def _least_vds(table, current, length_um, temp_c):
    """The lowest drain voltage of the tables at which the gate axis reaches this current."""
    for vds in table.axes["vds"]:
        if table.curve("id", length_um, temp_c, 0.0, vds)[-1] > current:
            return float(vds)
    raise NisotError(f"ID = {current:.4g} A lies above the tables at L = {length_um:g} um, {temp_c:g} degC")


def mirror_biases(table, mirror, temp_c, vdd, resistance_ohm=None):
    """Each device's bias and the mirror's nodes from the tables with Iout = Iin, for the committed topology.

    A pmos mirror needs the resistance of its input branch at this corner and temperature.
    """
    if abs(table.meta["width_um"] - mirror.finger_w_um) > 1e-9:
        raise NisotError(f"the tables hold fingers of {table.meta['width_um']:g} um, the design {mirror.finger_w_um:g} um")
    if table.device != mirror.kit_device:
        raise NisotError(f"the table holds {table.device}, the {mirror.polarity} design {mirror.kit_device}")
    if mirror.polarity == "pmos":
        if resistance_ohm is None:
            raise NisotError(f"the pmos mirror's bias needs the resistance of its input branch at {temp_c:g} degC")
        return _pmos_biases(table, mirror, temp_c, vdd, resistance_ohm)
    return _nmos_biases(table, mirror, temp_c, vdd)


def _nmos_biases(table, mirror, temp_c, vdd):
    iin = mirror.iin_ua * 1e-6
    half, cascode = mirror.half, mirror.cascode
    half_finger = iin / 2 / half.fingers
    cascode_finger = iin / cascode.fingers

    bias_v = _diode(table, half_finger, half.l_um, temp_c)
    iin_v = bias_v + _diode(table, cascode_finger, cascode.l_um, temp_c)
    vout = output_v(mirror, vdd)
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


def _pmos_biases(table, mirror, temp_c, vdd, resistance_ohm):
    """The self-biased input branch: VSD3 = VSG3 - I R and VSD1 = VSG1 - VSG3 + I R.

    Voltages and currents are in the tables' mirrored sense (VSG, VSD, source current), and every
    body sits on its own source.
    """
    iin = mirror.iin_ua * 1e-6
    half, cascode = mirror.half, mirror.cascode
    half_finger = iin / 2 / half.fingers
    cascode_finger = iin / cascode.fingers
    drop = iin * resistance_ohm
    where = f"at {temp_c:g} degC, {vdd:g} V"
    cascode_low = _least_vds(table, cascode_finger, cascode.l_um, temp_c)
    half_low = _least_vds(table, half_finger, half.l_um, temp_c)

    vsg3 = _solve(lambda vsg: table.vgs_at(cascode_finger, cascode.l_um, temp_c, 0.0, vsg - drop) - vsg,
                  drop + cascode_low, table.axes["vgs"][-1], f"VSG of 3 {where}")
    vsd1 = _solve(lambda vsd: table.vgs_at(half_finger, half.l_um, temp_c, 0.0, vsd) - vsg3 + drop - vsd,
                  half_low, vdd, f"VSD of 1 {where}")
    vsg1 = vsd1 + vsg3 - drop
    gate_v = vdd - vsg1
    iin_v = gate_v - drop
    bias_v = vdd - vsd1
    vout = output_v(mirror, vdd)
    mid_v = _solve(lambda mid: iin_v + table.vgs_at(cascode_finger, cascode.l_um, temp_c, 0.0, mid - vout) - mid,
                   vout + cascode_low, vdd, f"the node mid {where}")
    current2 = half.fingers * table.at("id", half.l_um, temp_c, 0.0, vdd - mid_v, vsg1)
    return {
        "1": Bias("1", half.l_um, half.w_um, half.fingers, vsg1, vsd1, 0.0, iin / 2),
        "2": Bias("2", half.l_um, half.w_um, half.fingers, vsg1, vdd - mid_v, 0.0, current2),
        "3": Bias("3", cascode.l_um, cascode.w_um, cascode.fingers, vsg3, vsg3 - drop, 0.0, iin),
        "4": Bias("4", cascode.l_um, cascode.w_um, cascode.fingers, mid_v - iin_v, mid_v - vout, 0.0, iin),
    }, {"gate": gate_v, "iin": iin_v, "bias": bias_v, "mid": mid_v}


def cases(table, mirror, corner, temps=TEMPS_C, supplies=SUPPLIES_V, resistances=None):
    """Every case of a corner; resistances maps each temperature to the pmos input branch's resistance."""
    found = []
    for temp in temps:
        for vdd in supplies:
            biases, _ = mirror_biases(table, mirror, temp, vdd, _resistance(resistances, temp))
            for bias in biases.values():
                fitted = alpha.fit(table, bias.length_um, temp, bias.vsb, bias.vds, bias.vgs)
                found.append(Case(corner, temp, vdd, bias, fitted))
    return found


def _resistance(resistances, temp):
    if resistances is None:
        return None
    if temp not in resistances:
        raise NisotError(f"no resistance of the input branch at {temp:g} degC")
    return resistances[temp]


# INPUT BRANCH RESISTOR
def resistor_deck(mirror, temps):
    """The input branch's res_high_po alone at 1 V, at each temperature, in one ngspice run."""
    resistor = mirror.resistor
    lines = ["resistance of the input branch", "vr top 0 1", "vsense top end 0",
             f"xr end 0 0 {design.BIAS_RESISTOR} w={resistor.w_um:g} l={resistor.l_um:g}", "", ".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", "op", f"let ohm_{index} = 1 / i(vsense)", f"print ohm_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(mirror, header_text, folder, temps=TEMPS_C):
    """The resistance of the pmos input branch at each temperature, from the kit at one corner."""
    figures = spice.figures(spice.run(spice.with_header(resistor_deck(mirror, temps), header_text), folder,
                                      name="resistor.sp"))
    found = {}
    for index, temp in enumerate(temps):
        value = spice.figure(figures, f"ohm_{index}", "resistor deck")
        if not value > 0:
            raise NisotError(f"the input branch's resistor reads {value:g} Ohm at {temp:g} degC")
        found[temp] = value
    return found


# DECK
def _steps():
    return sorted(set(FIRST_STEPS_C) | {EVEN_STEP_C, -EVEN_STEP_C})


def device_cells(mirror):
    """One transistor of the kit for each mirror device, its gate behind the gradient bench's offset writer."""
    lines = []
    for name, device in (("1", mirror.half), ("2", mirror.half), ("3", mirror.cascode), ("4", mirror.cascode)):
        cell = f"{DEVICE_CELL}_{name}"
        plain = "\n".join([f".subckt {cell} d g s b",
                           f"xm d g s b {mirror.kit_device} W={device.w_um:g} L={device.l_um:g} nf={device.fingers}",
                           ".ends"])
        lines.append(offset_gates(plain, cell, ["xm"], f"{cell}_offset", mirror.polarity).strip())
    return "\n".join(lines) + "\n"


def deck(corner_cases, mirror, netlist_text):
    """One ngspice run for a corner: the single devices at real and shifted temperatures, and the mirror's op.

    Each single device runs in its cell of device_cells, source at ground; a pfet's terminals sit
    below it, so its figures come back in the tables' mirrored sense.
    """
    sign = -1 if mirror.polarity == "pmos" else 1
    current = "i" if sign < 0 else "-i"
    lines = ["two-temperature check of the gate offset", netlist_text.strip(), device_cells(mirror).strip(), ""]
    source = f"iin iin 0 {mirror.iin_ua:g}u" if sign < 0 else f"iin vdd iin {mirror.iin_ua:g}u"
    lines += ["vdd vdd 0 5.5", source, f"vout iout 0 {output_v(mirror, 5.5):g}", f"xmirror iin iout vdd 0 {mirror.cell}", ""]
    for index, case in enumerate(corner_cases):
        bias = case.bias
        lines += [
            f"vg{index} g{index} 0 {sign * bias.vgs:.9f}",
            f"vd{index} d{index} 0 {sign * bias.vds:.9f}",
            f"vb{index} b{index} 0 {-sign * bias.vsb + 0.0:.9f}",
            f"x{index} d{index} g{index} 0 b{index} {DEVICE_CELL}_{bias.name}_offset",
        ]
    lines += ["", ".control", "option numdgt=12"]
    groups = {}
    for index, case in enumerate(corner_cases):
        groups.setdefault((case.temp_c, case.vdd), []).append(index)
    for group, ((temp, vdd), members) in enumerate(sorted(groups.items())):
        lines += [f"alter vdd dc = {vdd:g}", f"alter vout dc = {output_v(mirror, vdd):g}", f"option temp={temp:g}", "op"]
        for node in NODES[mirror.polarity]:
            probe = "v(iin)" if node == "iin" else f"v(xmirror.{node})"
            lines += [f"let node_{group}_{node} = {probe}", f"print node_{group}_{node}"]
        for step in [0.0] + _steps():
            lines += [f"option temp={temp + step:g}", "op"]
            for index in members:
                name = f"real_{index}_{_tag(step)}"
                lines += [f"let {name} = {current}(vd{index})", f"print {name}"]
        lines.append(f"option temp={temp:g}")
        for step in _steps():
            for index in members:
                lines.append(f"alter v.x{index}.voffset_xm dc = {corner_cases[index].alpha.offset(step):.12e}")
            lines.append("op")
            for index in members:
                name = f"shifted_{index}_{_tag(step)}"
                lines += [f"let {name} = {current}(vd{index})", f"print {name}"]
        for index in members:
            lines.append(f"alter v.x{index}.voffset_xm dc = 0")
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


def used(verdict):
    """The share of its limit that a verdict's difference takes."""
    difference = abs(verdict.shifted - verdict.real)
    if verdict.limit > 0:
        return difference / verdict.limit
    return math.inf if difference > 0 else 0.0


def worst(verdicts, kind):
    """The verdict of a kind ("first order" or "even part") that uses the most of its limit."""
    mine = [verdict for verdict in verdicts if verdict.kind.startswith(kind)]
    if not mine:
        raise NisotError(f"no {kind} verdicts to judge")
    return max(mine, key=used)


def node_misses(corner, table, mirror, figures, temps=TEMPS_C, supplies=SUPPLIES_V, resistances=None):
    """The table solve of the mirror's nodes against its operating point in the same run."""
    misses = []
    for group, (temp, vdd) in enumerate(sorted((t, v) for t in temps for v in supplies)):
        _, nodes = mirror_biases(table, mirror, temp, vdd, _resistance(resistances, temp))
        for node, value in nodes.items():
            name = f"node_{group}_{node}"
            if name not in figures:
                raise NisotError(f"the check deck printed no {name}")
            if abs(figures[name] - value) > BIAS_TOLERANCE_V:
                misses.append(f"{corner} {temp:g} degC {vdd:g} V: V({node}) {value:.4f} V from the tables, "
                              f"{figures[name]:.4f} V from ngspice")
    return misses


# RUN
def run(tables_folder, design_path, netlist_path, work, corners=spice.PROCESSES, temps=TEMPS_C, supplies=SUPPLIES_V):
    """Every verdict of every corner, and the node misses; one ngspice process a corner.

    The netlist is the mirror's (netlist/CELL.spice by default), and its operating point in the
    same run holds the biases solved from the tables.
    """
    mirror = design.load(design_path)
    netlist_path = Path(netlist_path or Path("netlist", f"{mirror.cell}.spice"))
    if not netlist_path.is_file():
        raise NisotError(f"netlist {netlist_path} not found; run nisot views first")
    netlist_text = netlist_path.read_text()
    verdicts, misses = [], []
    for corner in corners:
        table = tables.load_for(tables_folder, mirror.kit_device, corner)
        header = spice.header(spice.corner(corner))
        ohms = resistances(mirror, header, Path(work) / corner, temps) if mirror.polarity == "pmos" else None
        corner_cases = cases(table, mirror, corner, temps, supplies, ohms)
        figures = spice.figures(spice.run(spice.with_header(deck(corner_cases, mirror, netlist_text), header),
                                          Path(work) / corner))
        read(corner_cases, figures)
        for case in corner_cases:
            verdicts += judge(case)
        misses += node_misses(corner, table, mirror, figures, temps, supplies, ohms)
    return verdicts, misses


def of_devices(verdicts, devices):
    """The verdicts of the named mirror devices; a name that no case carries is an error."""
    names = {verdict.case.bias.name for verdict in verdicts}
    unknown = sorted(set(devices) - names)
    if unknown or not devices:
        raise NisotError(f"no two-temperature case of device {', '.join(unknown) or '(none named)'}")
    return [verdict for verdict in verdicts if verdict.case.bias.name in devices]


def report(verdicts, misses):
    failed = [verdict for verdict in verdicts if not verdict.passed]
    lines = [verdict.line() for verdict in failed] + misses
    for kind in ("first order", "even part"):
        found = worst(verdicts, kind)
        lines.append(f"worst {kind}: {found.case.label}, {found.kind}, {used(found):.3f} of its limit")
    held = len(verdicts) - len(failed)
    lines.append(f"twotemp: {'PASS' if not failed and not misses else 'FAIL'}, {held} of {len(verdicts)} cases hold, "
                 f"{len(misses)} node misses")
    return not failed and not misses, "\n".join(lines)
