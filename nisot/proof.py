import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import design, files, mirror, mismatch, rawfile, sizing, spice
from .netlist import instance, instances, offset_gates, renamed, subckt
from .errors import NisotError
from .mirror import DEVICES, Point

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dc.sp"
SUBSTRATE_CASE = ROOT / "tests" / "cases" / "cascode_quad_substrate_body.spice"

KINDS = ("rout", "compliance", "iin", "vsd", "systematic", "substrate_rout", "sigma", "sensitivity", "uniform")
SWEPT = {"rout", "compliance", "systematic"}
SPICED = SWEPT | {"iin", "vsd", "sensitivity", "uniform"}
SUPPLIES_V = (3.0, 5.5)


def _points(places):
    return tuple(Point(corner, temp, vdd) for corner, temp in places for vdd in SUPPLIES_V)


# Each polarity is held at tt 27 degC and at its device's extremes, the slowest cold and the fastest hot.
# The pmos mirror is also held at the resistor's low corner and the coldest point, where 1 and 2 sit
# nearest to triode, for its input branch only.
SLOWEST, FASTEST = sizing.EXTREMES["nmos"]
POINTS = _points((("tt", 27.0), (SLOWEST, -40.0), (FASTEST, 125.0), ("ss", -40.0), ("ff", 125.0)))
SLOWEST_PFET, FASTEST_PFET = sizing.EXTREMES["pmos"]
PMOS_POINTS = _points((("tt", 27.0), (SLOWEST_PFET, -40.0), (FASTEST_PFET, 125.0), ("ss", -40.0), ("ff", 125.0),
                       ("ff", -40.0)))
POINTS_OF = {"nmos": POINTS, "pmos": PMOS_POINTS}
KINDS_OF = {"nmos": set(KINDS) - {"vsd"}, "pmos": set(KINDS) - {"substrate_rout"}}

# The pmos mirror's response to a uniform step is what is left of +-10 nA/K of 1 and 2 after they
# cancel, a few pA/K in 20 uA, which the single-precision currents of the tables do not resolve.
# Its row runs when asked for, and the tests hold its misses.
DEFAULT_KINDS = {"nmos": KINDS_OF["nmos"], "pmos": KINDS_OF["pmos"] - {"uniform"}}
INPUT_ONLY = {Point("ff", -40.0, vdd) for vdd in SUPPLIES_V}     # pmos points held for iin and vsd alone
SUBSTRATE_POINT = Point("sf", 125.0, 5.5)
SIGMA_POINT = Point("tt", -40.0, 5.5)
SEED = 1

# TOLERANCES
ROUT_TOLERANCE = 0.25
COMPLIANCE_TOLERANCE_V = 0.15
IIN_TOLERANCE_V = 0.030
VSD_TOLERANCE_V = 0.030
SYSTEMATIC_TOLERANCE = 0.25
SUBSTRATE_ROUT_TOLERANCE = 0.10
SIGMA_TOLERANCE = 0.30
SENSITIVITY_TOLERANCE = 0.20
UNIFORM_TOLERANCE = 0.20

# WHERE THE ROWS ARE TAKEN
SECANT_V = 0.1
ENTRY_ERROR_PCT = 0.5       # below the window, on the way into compliance
SUBSTRATE_SPAN_V = (5.4, 5.5)
STEP_C = 5.0                # sensitivity rows
UNIFORM_STEP_C = 1.0

INSTANCES = {name: f"xm{name}" for name in DEVICES}
PINS = ("iin", "iout", "vdd", "vss")
RESISTOR_INSTANCE = "xr1"
GROUPS = {"1": ("1", "1p"), "2": ("2", "2p"), "3": ("3",), "4": ("4",)}
OFFSET_CELL = "proof_offsets"
SUBSTRATE_CELL = "proof_substrate"

# The cascode rows move Iout by about 1e-9 A in 20 uA, so the offset runs use tight tolerances. An
# abstol of 1e-18 A stops the sf deck from converging (singular matrix at iin), so 1e-15 A is used.
# The sweeps go back to the defaults, so the bench figures are made as the bench makes them.
TIGHT = "option reltol=1e-9 abstol=1e-15 vntol=1e-12"
DEFAULT = "option reltol=1e-3 abstol=1e-12 vntol=1e-6"


# ROWS
def _number(value):
    return f"{value:.0f}" if 1e4 <= abs(value) < 1e7 else f"{value:.4g}"


@dataclass(frozen=True)
class Row:
    kind: str
    point: Point
    what: str
    model: float
    reference: float        # ngspice, or the large-signal solve for the uniform rows
    unit: str
    tolerance: float        # a fraction of the reference, or in the unit where absolute
    absolute: bool = False
    signed: bool = False    # the model must also have the sign of the reference
    error: str = ""         # why the model gave no figure

    @property
    def passed(self):
        if self.error or not (math.isfinite(self.model) and math.isfinite(self.reference)):
            return False
        if self.signed and self.model * self.reference <= 0:
            return False
        limit = self.tolerance if self.absolute else self.tolerance * abs(self.reference)
        return abs(self.model - self.reference) <= limit

    @property
    def verdict(self):
        return "holds" if self.passed else "misses"

    @property
    def name(self):
        return " ".join(part for part in (self.point.label, self.kind, self.what) if part)

    def limit(self):
        text = f"{self.tolerance:g} {self.unit}" if self.absolute else f"{100 * self.tolerance:g} %"
        return text + (", same sign" if self.signed else "")

    def line(self):
        if self.error:
            return f"{self.name} misses: the model gives no figure ({self.error})"
        return (f"{self.name} {self.verdict}: model {_number(self.model)} {self.unit}, reference "
                f"{_number(self.reference)} {self.unit}, tolerance {self.limit()}")


def held(kind, point, what, predict, reference, unit, tolerance, **options):
    """A row with the model figure from predict; a model that cannot give one makes the row miss."""
    try:
        return Row(kind, point, what, float(predict()), reference, unit, tolerance, **options)
    except NisotError as failure:
        return Row(kind, point, what, math.nan, reference, unit, tolerance, error=str(failure), **options)


def report(rows):
    failed = [row for row in rows if not row.passed]
    lines = ["| kind | point | figure | model | reference | tolerance | verdict |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.kind} | {row.point.label} | {row.what} | {_number(row.model)} {row.unit} | "
                     f"{_number(row.reference)} {row.unit} | {row.limit()} | {row.verdict} |")
    lines.append("")
    lines += [row.line() for row in failed]
    verdict = "PASS" if rows and not failed else "FAIL"
    lines.append(f"proof: {verdict}, {len(rows) - len(failed)} of {len(rows)} rows hold")
    return "\n".join(lines)


def check_sizes(netlist_text, mirror_design):
    """The netlist's devices must have the design's sizes, so that a netlist of another sizing is not held."""
    _, body = subckt(netlist_text, mirror_design.cell)
    half, cascode = mirror_design.half, mirror_design.cascode
    expected = {INSTANCES[name]: (size.w_um, size.l_um, size.fingers)
                for name, size in (("1", half), ("1p", half), ("2", half), ("2p", half), ("3", cascode), ("4", cascode))}
    found = {}
    for line in body:
        name = line.split()[0].lower()
        if name in expected:
            params = instance(line).params
            try:
                found[name] = tuple(float(params[key]) for key in ("w", "l", "nf"))
            except (KeyError, ValueError):
                raise NisotError(f"{name} of {mirror_design.cell} gives no plain W, L and nf") from None
        elif name == RESISTOR_INSTANCE and mirror_design.resistor is not None:
            params = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
            try:
                found[name] = (float(params["w"]), float(params["l"]))
            except (KeyError, ValueError):
                raise NisotError(f"{name} of {mirror_design.cell} gives no plain W and L") from None
    if mirror_design.resistor is not None:
        expected[RESISTOR_INSTANCE] = (mirror_design.resistor.w_um, mirror_design.resistor.l_um)
    for name, size in expected.items():
        if name not in found:
            raise NisotError(f"the netlist of {mirror_design.cell} has no {name}")
        if any(abs(a - b) > 1e-9 for a, b in zip(found[name], size)):
            raise NisotError(f"{name} of the netlist is {found[name]} (W, L{', nf' if len(size) == 3 else ''}), "
                             f"and {mirror_design.source_name} gives {size}")


def substrate_mirror(netlist_text, cell, like):
    """A design with the sizes of the substrate-body case, at the current and finger width of like."""
    found = instances(netlist_text, cell)
    sizes = {}
    for part, name in (("half", "xm1"), ("cascode", "xm3")):
        if name not in found:
            raise NisotError(f"the substrate-body case has no instance {name}")
        params = found[name].params
        try:
            width, length, fingers = (float(params[key]) for key in ("w", "l", "nf"))
        except (KeyError, ValueError):
            raise NisotError(f"{name} of the substrate-body case gives no plain W, L and nf") from None
        if abs(width / fingers - like.finger_w_um) > 1e-9:
            raise NisotError(f"{name} of the substrate-body case has {width / fingers:g} um fingers, "
                             f"the tables {like.finger_w_um:g} um")
        sizes[part] = design.Device(width, length, int(fingers))
    return design.Mirror(cell, like.iin_ua, like.finger_w_um, sizes["half"], sizes["cascode"], SUBSTRATE_CASE.name,
                         like.polarity, like.resistor)


# DECKS
def _tag(vdd):
    return f"{vdd:.1f}".replace(".", "v")


def bench_code(bench_text, tag):
    """Control lines of the dc bench after its run, each printed figure renamed with the tag."""
    lines = bench_text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == "run") + 1
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise NisotError("the dc bench has no run line and .endc in its control block") from None
    code = []
    for line in lines[start:end]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == "print":
            code += [f"let {words[1]}_{tag} = {words[1]}", f"print {words[1]}_{tag}"]
        else:
            code.append(line)
    if f"print compliance_v_{tag}" not in code:
        raise NisotError("the dc bench prints no compliance_v")
    return code


# Input source and output current of each polarity: the nmos mirror sinks both currents, the pmos
# mirror sources them, so its input is a sink from iin and its Iout flows into the output source.
INPUT_SOURCE = {"nmos": "{name} vdd {node} {current}", "pmos": "{name} {node} 0 {current}"}
OUTPUT_CURRENT = {"nmos": "-i({source})", "pmos": "i({source})"}


def output_v(polarity, vdd, vout):
    """The output voltage in the netlist for a Vout of the model, which measures the pmos mirror down from VDD."""
    return vdd - vout if polarity == "pmos" else vout


def instance_line(name, netlist_text, cell, nets, subckt_name=None):
    """An instance of the cell with its pins on the named nets, in the pin order of the netlist."""
    pins, _ = subckt(netlist_text, cell)
    lowered = [pin.lower() for pin in pins]
    if sorted(lowered) != sorted(PINS):
        raise NisotError(f"subckt {cell} has pins {' '.join(pins)}, expected {' '.join(PINS)}")
    return f"{name} {' '.join(nets[pin] for pin in lowered)} {subckt_name or cell}"


def corner_deck(netlist_text, mirror_design, temp_c, kinds, bench_text, substrate_text=None, supplies=SUPPLIES_V):
    """Every run of one corner: the operating point, sweeps with the bench's figures and the offset runs.

    The gate offsets are left as {offset_DEVICE_plus_TAG} placeholders for fill_offsets. The pmos
    mirror's sweeps carry no bench code; its compliance is taken from the sweep in Python.
    """
    cell = mirror_design.cell
    polarity = mirror_design.polarity
    iin = f"{mirror_design.iin_ua:g}u"
    below = mirror.OUTPUT_BELOW_VDD
    source = INPUT_SOURCE[polarity]
    current = OUTPUT_CURRENT[polarity]
    lines = [f"proof of the mirror model at {temp_c:g} degC", netlist_text.strip()]
    if "sensitivity" in kinds:
        lines.append(offset_gates(netlist_text, cell, INSTANCES.values(), OFFSET_CELL))
    if substrate_text:
        lines.append(renamed(substrate_text, cell, SUBSTRATE_CELL))
    lines += [f".param iin_ua={mirror_design.iin_ua:g}", ".csparam iin_ua={iin_ua}", "",
              f"vdd vdd 0 {supplies[0]:g}", source.format(name="iin", node="iin", current=iin), "vout iout 0 0",
              instance_line("xdut", netlist_text, cell, {"iin": "iin", "iout": "iout", "vdd": "vdd", "vss": "0"})]
    if "sensitivity" in kinds:
        lines += [source.format(name="iinoffset", node="offset_iin", current=iin), "voutoffset offset_iout 0 0",
                  instance_line("xoffset", netlist_text, cell,
                                {"iin": "offset_iin", "iout": "offset_iout", "vdd": "vdd", "vss": "0"}, OFFSET_CELL)]
    if substrate_text:
        lines += [f"iinsubstrate vdd substrate_iin {iin}", "voutsubstrate substrate_iout 0 0",
                  f"xsubstrate substrate_iin substrate_iout vdd 0 {SUBSTRATE_CELL}"]
    lines += ["", ".control", "option numdgt=12", f"option temp={temp_c:g}"]

    for vdd in supplies:
        tag = _tag(vdd)
        held = output_v(polarity, vdd, vdd - below)
        lines += ["", f"* VDD = {vdd:g} V", f"alter vdd dc = {vdd:g}", f"alter vout dc = {held:g}"]
        if kinds & {"iin", "vsd"}:
            lines.append("op")
        if "iin" in kinds:
            lines += [f"let iin_v_{tag} = v(iin)", f"print iin_v_{tag}"]
        if "vsd" in kinds:
            lines += [f"let vsd_v_{tag} = v(vdd) - v(xdut.bias)", f"print vsd_v_{tag}"]
        if kinds & SWEPT:
            lines += [f"dc vout 0 {vdd:g} {mirror.SWEEP_STEP_V:g}", f"write sweep_{tag}.raw v(iout) i(vout)"]
            if polarity == "nmos":
                lines += bench_code(bench_text, tag)
        if "uniform" in kinds:
            lines.append(TIGHT)
            for sign, word in ((1, "plus"), (-1, "minus")):
                name = f"uniform_iout_{word}_{tag}"
                lines += [f"option temp={temp_c + sign * UNIFORM_STEP_C:g}", "op",
                          f"let {name} = {current.format(source='vout')}", f"print {name}"]
            lines += [f"option temp={temp_c:g}", DEFAULT]
        if "sensitivity" in kinds:
            lines += [f"alter voutoffset dc = {held:g}", TIGHT]
            for group, members in GROUPS.items():
                for sign in ("plus", "minus"):
                    for device in members:
                        lines.append(f"alter v.xoffset.voffset_{INSTANCES[device]} dc = {{offset_{device}_{sign}_{tag}}}")
                    name = f"offset_iout_{group}_{sign}_{tag}"
                    lines += ["op", f"let {name} = {current.format(source='voutoffset')}", f"print {name}"]
                for device in members:
                    lines.append(f"alter v.xoffset.voffset_{INSTANCES[device]} dc = 0")
            lines.append(DEFAULT)
    if substrate_text:
        vdd = SUBSTRATE_POINT.vdd
        lines += ["", "* SUBSTRATE-BODY VARIANT", f"alter vdd dc = {vdd:g}",
                  f"dc voutsubstrate 0 {vdd:g} {mirror.SWEEP_STEP_V:g}",
                  "write substrate.raw v(substrate_iout) i(voutsubstrate)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def fill_offsets(deck_text, offsets):
    """Puts a value into every offset placeholder of a deck; a placeholder without one is an error."""
    def value(match):
        if match[1] not in offsets:
            raise NisotError(f"no value for {match[1]} in the proof deck")
        return f"{offsets[match[1]]:.12e}"
    return re.sub(r"\{(offset_\w+)\}", value, deck_text)


def mismatch_deck(netlist_text, mirror_design, vout, samples=mismatch.PAIRS):
    """Instances of the cell, each with its own input source and its output held at vout (in the netlist)."""
    cell = mirror_design.cell
    polarity = mirror_design.polarity
    iin = mirror_design.iin_ua * 1e-6
    lines = ["mismatch of the mirror error, one instance a sample", netlist_text.strip(), "", "vdd vdd 0 {vdd}"]
    for sample in range(samples):
        lines += [INPUT_SOURCE[polarity].format(name=f"iin{sample}", node=f"in{sample}", current=f"{iin:g}"),
                  f"vout{sample} out{sample} 0 {vout:g}",
                  instance_line(f"x{sample}", netlist_text, cell,
                                {"iin": f"in{sample}", "iout": f"out{sample}", "vdd": "vdd", "vss": "0"})]
    lines += [".control", "option numdgt=12", "op"]
    for sample in range(samples):
        current = OUTPUT_CURRENT[polarity].format(source=f"vout{sample}")
        lines += [f"let sample_error_{sample} = 100 * ({current} - {iin:g}) / {iin:g}",
                  f"print sample_error_{sample}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING BACK
def figure(figures, name):
    return spice.figure(figures, name, "proof deck")


def check_temps(log, temp_c, where, steps=(0.0,)):
    """ngspice reports the temperature of every analysis, which shows that option temp took."""
    found = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)]
    allowed = [temp_c + step for step in steps]
    if not found or any(min(abs(value - temp) for temp in allowed) > 1e-6 for value in found):
        raise NisotError(f"{where}: the log shows analyses at {sorted(set(found))} degC, not {temp_c:g} degC")
    missing = [temp for temp in allowed if min(abs(value - temp) for value in found) > 1e-6]
    if missing:
        raise NisotError(f"{where}: the log shows no analysis at {', '.join(f'{temp:g}' for temp in missing)} degC")


@dataclass(frozen=True)
class Sweep:
    vout: np.ndarray
    iout: np.ndarray

    def at(self, vout):
        index = int(np.argmin(np.abs(self.vout - vout)))
        if abs(self.vout[index] - vout) > 1e-6:
            raise NisotError(f"the sweep has no point at Vout = {vout:g} V")
        return float(self.iout[index])

    def secant_mohm(self, low, high):
        change = self.at(high) - self.at(low)
        if change == 0:
            raise NisotError(f"Iout does not change from {low:g} V to {high:g} V")
        return (high - low) / change / 1e6


def read_sweep(path, node, source, vdd, polarity="nmos"):
    """The sweep in the sense of the model, so the pmos mirror's runs from VDD down to 0 V."""
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"ngspice wrote no {path}")
    plot = rawfile.read(path)[0]
    vout, iout = plot[f"v({node})"], -plot[f"i({source})"]
    expected = round(vdd / mirror.SWEEP_STEP_V) + 1
    if len(vout) != expected or abs(vout[0]) > 1e-9 or abs(vout[-1] - vdd) > 1e-6:
        raise NisotError(f"{path}: {len(vout)} points from {vout[0]:g} V to {vout[-1]:g} V, "
                         f"expected {expected} from 0 V to {vdd:g} V")
    if not np.isfinite(iout).all():
        raise NisotError(f"{path}: Iout is not a finite number everywhere")
    if polarity == "pmos":
        return Sweep(np.round(vdd - vout[::-1], 9), -iout[::-1])
    return Sweep(vout, iout)


def sweep_compliance(sweep, in_v, band=mirror.COMPLIANCE_BAND):
    """The compliance of a sweep in the sense of the model, as the code of the dc bench takes it."""
    out_v, out_i = np.asarray(sweep.vout), np.asarray(sweep.iout)
    below = np.flatnonzero(out_v <= in_v)
    if len(below) == 0:
        raise NisotError(f"the sweep has no point at or below V(iin) = {in_v:g} V")
    step = int(below.max())
    reference = out_i[step]
    if step < len(out_v) - 1:
        reference += (out_i[step + 1] - out_i[step]) * (in_v - out_v[step]) / (out_v[step + 1] - out_v[step])
    deviation = np.abs(out_i - reference) / reference - band
    outside = np.flatnonzero((out_v <= in_v) & (deviation > 0))
    if len(outside) == 0:
        return float(out_v[0])
    last = int(outside.max())
    if last < step:
        return float(out_v[last] + (out_v[last + 1] - out_v[last]) * deviation[last]
                     / (deviation[last] - deviation[last + 1]))
    return float(out_v[last] + (in_v - out_v[last]) * deviation[last] / (deviation[last] + band))


# ROWS OF ONE POINT
class Predictions:
    """Model figures of one point, each computed once; a failure is kept and raised again."""

    def __init__(self, model, point):
        self.model = model
        self.point = point
        self._found = {}

    def _once(self, key, compute):
        if key not in self._found:
            try:
                self._found[key] = compute()
            except NisotError as failure:
                self._found[key] = failure
        if isinstance(self._found[key], NisotError):
            raise self._found[key]
        return self._found[key]

    @property
    def polarity(self):
        return getattr(self.model.design, "polarity", "nmos")

    def dc(self):
        return self._once("dc", lambda: self.model.dc_figures(self.point))

    def input(self):
        """V(iin) and VSD of 1 of the pmos mirror from its input branch alone."""
        def compute():
            _, bias_v, iin_v, _ = self.model.input_branch(self.point)
            return {"iin_v": self.point.vdd - iin_v, "bottom_vds_v": bias_v}
        return self._once("input", compute)

    def devices(self, vout=None):
        vout = round(self.point.vdd - mirror.OUTPUT_BELOW_VDD if vout is None else vout, 9)
        return self._once(("devices", vout), lambda: self.model.small_signal(self.point, vout))

    def iout(self, vout):
        return float(self.model.solve(self.point, [vout]).iout[0])


def entry_vout(sweep, iin, error_pct=ENTRY_ERROR_PCT, window_low=mirror.WINDOW_LOW_V):
    """Highest Vout below the window where the error reaches error_pct."""
    errors = 100 * np.abs(sweep.iout - iin) / iin
    below = np.flatnonzero((sweep.vout < window_low - 1e-9) & (errors >= error_pct))
    if len(below) == 0:
        raise NisotError(f"the error stays under {error_pct:g} % below {window_low:g} V")
    return float(sweep.vout[below.max()])


def worst_error_pct(vout, iout, iin, window_low=mirror.WINDOW_LOW_V):
    inside = np.asarray(vout) >= window_low - 1e-9
    if not inside.any():
        raise NisotError(f"no Vout at or above {window_low:g} V")
    return 100 * float(np.max(np.abs(np.asarray(iout)[inside] - iin))) / iin


def point_rows(predictions, kinds, sweep=None, figures=None):
    """The rows of one point. Voltages and currents are those of the model, and each label gives Vout as
    the netlist has it."""
    point = predictions.point
    polarity = predictions.polarity
    iin = predictions.model.design.iin_ua * 1e-6
    tag = _tag(point.vdd)

    def shown(vout):
        return f"{output_v(polarity, point.vdd, vout):g} V"

    def node(key):
        return (predictions.input() if polarity == "pmos" else predictions.dc())[key]

    rows = []
    if "rout" in kinds:
        for vout in (point.vdd - mirror.OUTPUT_BELOW_VDD, point.vdd):
            high = min(vout + SECANT_V / 2, point.vdd)
            low, centre = high - SECANT_V, high - SECANT_V / 2
            rows.append(held("rout", point, f"at {shown(vout)}",
                             lambda centre=centre: mirror.rout(predictions.devices(centre), polarity=polarity) / 1e6,
                             sweep.secant_mohm(low, high), "MOhm", ROUT_TOLERANCE))
        # The least Rout of the window lies at its edge by the compliance, where 4 leaves triode
        low, high = mirror.WINDOW_LOW_V, mirror.WINDOW_LOW_V + SECANT_V
        rows.append(held("rout", point, f"from {shown(low)} to {shown(high)}",
                         lambda: SECANT_V / (predictions.iout(high) - predictions.iout(low)) / 1e6,
                         sweep.secant_mohm(low, high), "MOhm", ROUT_TOLERANCE))
    if "compliance" in kinds:
        if polarity == "pmos":
            reference = sweep_compliance(sweep, point.vdd - figure(figures, f"iin_v_{tag}"))
        else:
            reference = figure(figures, f"compliance_v_{tag}")
        rows.append(held("compliance", point, "", lambda: predictions.dc()["compliance_v"],
                         reference, "V", COMPLIANCE_TOLERANCE_V, absolute=True))
    if "iin" in kinds:
        rows.append(held("iin", point, "", lambda: node("iin_v"),
                         figure(figures, f"iin_v_{tag}"), "V", IIN_TOLERANCE_V, absolute=True))
    if "vsd" in kinds:
        rows.append(held("vsd", point, "of 1", lambda: node("bottom_vds_v"),
                         figure(figures, f"vsd_v_{tag}"), "V", VSD_TOLERANCE_V, absolute=True))
    if "systematic" in kinds:
        vout = entry_vout(sweep, iin)
        rows.append(held("systematic", point, f"at {output_v(polarity, point.vdd, vout):.2f} V",
                         lambda: 100 * (predictions.iout(vout) - iin) / iin,
                         100 * (sweep.at(vout) - iin) / iin, "%", SYSTEMATIC_TOLERANCE))
    if "sensitivity" in kinds:
        for group in GROUPS:
            plus = figure(figures, f"offset_iout_{group}_plus_{tag}")
            minus = figure(figures, f"offset_iout_{group}_minus_{tag}")
            rows.append(held("sensitivity", point, f"of device {group}",
                             lambda group=group: 1e9 * mirror.sensitivities(predictions.devices(),
                                                                            polarity=polarity)[group],
                             1e9 * (plus - minus) / (2 * STEP_C), "nA/K", SENSITIVITY_TOLERANCE, signed=True))
    if "uniform" in kinds:
        plus = figure(figures, f"uniform_iout_plus_{tag}")
        minus = figure(figures, f"uniform_iout_minus_{tag}")
        # The pmos mirror's resistor warms with the devices, and its drop moves the gates of 3 and 4
        def uniform():
            drop = predictions.model.drop_slope(point) if polarity == "pmos" else 0.0
            return 1e12 * mirror.incremental(predictions.devices(), steps={name: 1.0 for name in DEVICES},
                                             polarity=polarity, drop=drop)
        rows.append(held("uniform", point, "dIout/dT, every device stepped and the resistor with them", uniform,
                         1e12 * (plus - minus) / (2 * UNIFORM_STEP_C), "pA/K", UNIFORM_TOLERANCE, signed=True))
    return rows


def offsets_of(predictions):
    """Gate offsets of every device at +dT and -dT, named as the placeholders of the deck.

    A point where the model has no small-signal solution gets zero offsets, and its sensitivity
    rows miss on the model's own error.
    """
    tag = _tag(predictions.point.vdd)
    try:
        devices = predictions.devices()
    except NisotError:
        devices = None
    found = {}
    for name in DEVICES:
        for sign, word in ((1, "plus"), (-1, "minus")):
            found[f"offset_{name}_{word}_{tag}"] = devices[name].alpha.offset(sign * STEP_C) if devices else 0.0
    return found


def substrate_rows(model, sweep, kinds, point=SUBSTRATE_POINT):
    iin = model.design.iin_ua * 1e-6
    rows = []
    if "systematic" in kinds:
        window = np.round(np.arange(mirror.WINDOW_LOW_V, point.vdd + 1e-9, mirror.SWEEP_STEP_V), 6)
        rows.append(held("systematic", point, "worst of the substrate-body variant",
                         lambda: worst_error_pct(window, model.solve(point, window).iout, iin),
                         worst_error_pct(sweep.vout, sweep.iout, iin), "%", SYSTEMATIC_TOLERANCE))
    if "substrate_rout" in kinds:
        low, high = SUBSTRATE_SPAN_V
        span = np.round(np.arange(low, high + 1e-9, mirror.SWEEP_STEP_V), 6)

        def predict():
            solution = model.solve(point, span)
            return mirror.least_rout(solution.vout, solution.iout)

        rows.append(held("substrate_rout", point, f"least from {low:g} V to {high:g} V", predict,
                         sweep.secant_mohm(low, high), "MOhm", SUBSTRATE_ROUT_TOLERANCE))
    return rows


def sigma_row(model, mirror_design, netlist_text, folder, seed=SEED, point=SIGMA_POINT):
    vout = output_v(mirror_design.polarity, point.vdd, point.vdd - mirror.OUTPUT_BELOW_VDD)
    header = spice.header(spice.corner(point.corner, vdd=point.vdd, temp=point.temp_c), seed=seed)
    log = spice.run(spice.with_header(mismatch_deck(netlist_text, mirror_design, vout), header), folder)
    check_temps(log, point.temp_c, "the mismatch deck")
    figures = spice.figures(log)
    errors = [figure(figures, f"sample_error_{sample}") for sample in range(mismatch.PAIRS)]
    return held("sigma", point, f"of {mismatch.PAIRS} samples", lambda: mirror.mismatch(model, point)["sigma_pct"],
                mismatch.pair_sigma(errors), "%", SIGMA_TOLERANCE)


# RUN
def kinds_of(only, polarity="nmos"):
    if not only:
        return set(DEFAULT_KINDS[polarity])
    unknown = sorted(set(only) - set(KINDS))
    if unknown:
        raise NisotError(f"no proof row of kind {', '.join(unknown)} (kinds: {', '.join(KINDS)})")
    foreign = sorted(set(only) - KINDS_OF[polarity])
    if foreign:
        raise NisotError(f"no proof row of kind {', '.join(foreign)} for the {polarity} mirror")
    return set(only)


def default_netlist(mirror_design):
    return Path("netlist") / f"{mirror_design.cell}.spice"


def run(tables_folder, design_path, netlist_path, work, only=None, substrate_path=SUBSTRATE_CASE, bench_path=BENCH):
    """Every row of the proof; one ngspice process a corner and temperature, and one for the mismatch samples."""
    mirror_design = design.load(design_path)
    polarity = mirror_design.polarity
    kinds = kinds_of(only, polarity)
    netlist_text = files.read_text(netlist_path or default_netlist(mirror_design), "netlist")
    check_sizes(netlist_text, mirror_design)
    bench_text = files.read_text(bench_path, "dc bench") if kinds & SWEPT and polarity == "nmos" else ""
    variant = kinds & {"systematic", "substrate_rout"} if polarity == "nmos" else set()
    substrate_text = files.read_text(substrate_path, "substrate-body case") if variant else None
    work = Path(work)

    points_all = POINTS_OF[polarity]
    places = list(dict.fromkeys((point.corner, point.temp_c) for point in points_all))
    corners = list(dict.fromkeys(corner for corner, _ in places))
    if not kinds - {"sigma"}:
        places, corners = [], [SIGMA_POINT.corner]
    model = mirror.load(mirror_design, tables_folder, corners)
    rows = []
    for corner, temp_c in places:
        points = [point for point in points_all if (point.corner, point.temp_c) == (corner, temp_c)]
        predictions = {point: Predictions(model, point) for point in points}
        spiced = kinds & SPICED
        if polarity == "pmos" and points[0] in INPUT_ONLY:
            spiced &= {"iin", "vsd"}
        with_variant = substrate_text if variant and corner == SUBSTRATE_POINT.corner else None
        figures, sweeps = {}, {}
        if spiced or with_variant:
            deck = corner_deck(netlist_text, mirror_design, temp_c, spiced, bench_text, with_variant)
            if "sensitivity" in spiced:
                offsets = {}
                for point in points:
                    offsets |= offsets_of(predictions[point])
                deck = fill_offsets(deck, offsets)
            folder = work / (corner if [name for name, _ in places].count(corner) == 1 else f"{corner}_{temp_c:g}")

            # A sweep left by an earlier run must not stand in for one that this run failed to write
            for stale in folder.glob("*.raw"):
                stale.unlink()
            log = spice.run(spice.with_header(deck, spice.header(spice.corner(corner, temp=temp_c))), folder)
            steps = (0.0, UNIFORM_STEP_C, -UNIFORM_STEP_C) if "uniform" in spiced else (0.0,)
            check_temps(log, temp_c, f"the {corner} proof deck", steps)
            figures = spice.figures(log)
            if spiced & SWEPT:
                for point in points:
                    sweeps[point.vdd] = read_sweep(folder / f"sweep_{_tag(point.vdd)}.raw", "iout", "vout", point.vdd,
                                                   polarity)
        for point in points:
            rows += point_rows(predictions[point], spiced, sweeps.get(point.vdd), figures)
        if with_variant:
            sweep = read_sweep(work / corner / "substrate.raw", "substrate_iout", "voutsubstrate", SUBSTRATE_POINT.vdd)
            sizes = substrate_mirror(with_variant, mirror_design.cell, mirror_design)
            rows += substrate_rows(mirror.Model(sizes, {corner: model.table(corner)}, substrate_bodies=True), sweep, kinds)

    if "sigma" in kinds:
        rows.append(sigma_row(model, mirror_design, netlist_text, work / "mismatch"))
    return rows


def command(arguments):
    rows = run(arguments.tables, arguments.design, arguments.netlist, arguments.work, arguments.only)
    text = report(rows)
    print(text)
    files.write_text(Path(arguments.work) / "report.md", text + "\n")
    return 0 if rows and all(row.passed for row in rows) else 1
