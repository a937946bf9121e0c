import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from . import alpha, resistor, tables
from .design import KIT_DEVICES
from .errors import NisotError

DEVICE = KIT_DEVICES["nmos"]
HALVES = ("1", "1p", "2", "2p")
DEVICES = HALVES + ("3", "4")
BOTTOM = {"1": ("1", "1p"), "2": ("2", "2p")}

# FIGURES OF THE DC BENCH
WINDOW_LOW_V = 1.5          # systematic error and Rout hold from here up to VDD
SWEEP_STEP_V = 0.01
SECANT_STEPS = 10           # 100 mV secants
COMPLIANCE_BAND = 0.01
OUTPUT_BELOW_VDD = 0.5      # gradient and mismatch rows

# MISMATCH
PELGROM_V_UM = 8.2e-3       # the kit's VT coefficient of one nfet_g5v0d10v5
PELGROM_V_UM_OF = {"nmos": PELGROM_V_UM, "pmos": 12.0e-3}      # pfet_g5v0d10v5 from its own mismatch card
SAMPLE_FACTOR = 1.22        # on sigma, for an estimate from 40 samples

# GRADIENT FIELD
SPAN_C = 10.0
DIRECTIONS = {1: 90.0, 2: 45.0, 3: 0.0, 4: -45.0, 5: -90.0, 6: -135.0, 7: 180.0, 8: 135.0}
QUAD_CORNERS = HALVES

BISECTIONS = 60

# PMOS
# The pfet tables are mirrored, so every voltage of a pmos mirror is measured down from VDD and
# every current flows out of vdd. A gate offset is given in the device's own sense, and the
# offset writer (netlist.offset_gates) turns it round for a pfet in the netlist.
SATURATION_SHARE = 0.01     # 1 and 2 count as saturated within 1 % of their saturated current line
SATURATION_LINE_V = (1.5, 2.5)


@dataclass(frozen=True)
class Point:
    corner: str
    temp_c: float
    vdd: float

    @property
    def label(self):
        return f"{self.corner} {self.temp_c:g} degC {self.vdd:g} V"


# DEVICE SURFACES
class Surface:
    """Drain and bulk current of one finger over VDS and VGS, at one length, temperature and body bias."""

    def __init__(self, table, length_um, temp_c, vsb=0.0):
        self.vds_axis = table.axes["vds"]
        self.vgs_axis = table.axes["vgs"]
        self.vsb = vsb
        grid = (self.vds_axis, self.vgs_axis)
        self._current = RectBivariateSpline(*grid, table.plane("id", length_um, temp_c, vsb))
        self._body = RectBivariateSpline(*grid, table.plane("gmbs", length_um, temp_c, vsb))
        self._log_bulk = RectBivariateSpline(*grid, np.log(table.plane("ibulk", length_um, temp_c, vsb)))
        self.where = f"L = {length_um:g} um, {temp_c:g} degC"

    def _check(self, vgs, vds):
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        if vgs.shape != vds.shape:
            vgs, vds = np.broadcast_arrays(vgs, vds)
        for name, values, axis in (("VGS", vgs, self.vgs_axis), ("VDS", vds, self.vds_axis)):
            # fmin and fmax pass over NaN as nanmin and nanmax do, without their copies
            if values.size:
                low, high = np.fmin.reduce(values, axis=None), np.fmax.reduce(values, axis=None)
                if low < axis[0] - 1e-9 or high > axis[-1] + 1e-9:
                    raise NisotError(f"{name} from {low:.4g} to {high:.4g} V leaves the "
                                     f"table's {axis[0]:g} to {axis[-1]:g} V ({self.where})")
        return vgs, vds

    def current(self, vgs, vds, vsb=None, checked=True):
        """Without checked the caller has held the bias inside the tables, as a bisection between two
        checked ends does."""
        if checked:
            vgs, vds = self._check(vgs, vds)
        value = self._current.ev(vds, vgs)
        if vsb is not None:
            value = value - self._body.ev(vds, vgs) * (np.asarray(vsb) - self.vsb)
        return value

    def bulk(self, vgs, vds, checked=True):
        if checked:
            vgs, vds = self._check(vgs, vds)
        return np.exp(self._log_bulk.ev(vds, vgs))

    def conductances(self, vgs, vds):
        """gm, gds and gmbs of the terminal current."""
        vgs, vds = self._check(vgs, vds)
        return (float(self._current.ev(vds, vgs, dy=1)), float(self._current.ev(vds, vgs, dx=1)),
                float(self._body.ev(vds, vgs)))


# OPERATING POINT
@dataclass
class Solution:
    point: Point
    bias_v: float
    iin_v: float
    vout: np.ndarray
    mid_v: np.ndarray
    iout: np.ndarray
    gate_v: float = math.nan    # gate of 1 and 2; the same net as bias in the nmos mirror
    resistor_ohm: float = math.nan

    def at(self, vout):
        index = int(np.argmin(np.abs(self.vout - vout)))
        if abs(self.vout[index] - vout) > 1e-9:
            raise NisotError(f"no solution at Vout = {vout:g} V")
        return index


@dataclass
class Model:
    """The six devices of the mirror on the device tables."""
    design: object
    tables: dict                        # corner -> Table
    substrate_bodies: bool = False      # cascodes with their bodies on vss, the variant that DR1 rejected
    surfaces: object = field(default_factory=dict)      # cache keyed by (corner, L, temperature, VSB), may be shared

    resistors: dict = field(default_factory=dict)      # corner -> resistor.Table of the pmos input branch

    def __post_init__(self):
        device = self.design.kit_device
        if self.pmos and self.substrate_bodies:
            raise NisotError("the pmos mirror has no variant with its cascode bodies on the substrate")
        for corner, table in self.tables.items():
            if table.meta["device"] != device:
                raise NisotError(f"the {corner} table holds {table.meta['device']}, not {device}")
            if abs(table.meta["width_um"] - self.design.finger_w_um) > 1e-9:
                raise NisotError(f"the tables hold fingers of {table.meta['width_um']:g} um, "
                                 f"the design {self.design.finger_w_um:g} um")

    @property
    def pmos(self):
        return self.design.polarity == "pmos"

    def resistor_ohm(self, corner, temp_c):
        """The input branch's resistor at the corner's passives and its own temperature."""
        if corner not in self.resistors:
            raise NisotError(f"no resistor table for corner '{corner}' (loaded: {', '.join(self.resistors) or 'none'})")
        size = self.design.resistor
        return self.resistors[corner].ohms(size.w_um, size.l_um, temp_c)

    def drop_slope(self, point, step_c=1.0):
        """d(I R)/dT of the pmos mirror's resistor in V/K, a centred difference over the resistor tables."""
        iin = self.design.iin_ua * 1e-6
        hot, cold = (self.resistor_ohm(point.corner, point.temp_c + sign * step_c) for sign in (1, -1))
        return iin * (hot - cold) / (2 * step_c)

    def table(self, corner):
        if corner not in self.tables:
            raise NisotError(f"no table for corner '{corner}' (loaded: {', '.join(self.tables)})")
        return self.tables[corner]

    def size(self, device):
        return self.design.half if device in HALVES else self.design.cascode

    def surface(self, corner, device, temp_c, vsb=0.0):
        size = self.size(device)
        key = (corner, size.l_um, round(temp_c, 9), round(vsb, 6))
        if key not in self.surfaces:
            self.surfaces[key] = Surface(self.table(corner), size.l_um, temp_c, vsb)
        return self.surfaces[key]

    # LARGE SIGNAL
    def solve(self, point, vout, temps=None, offsets=None, partial=False):
        """Node voltages and Iout for each Vout, each device at its own temperature and gate offset.

        With partial, a Vout whose solution lies outside the tables gives NaN instead of an error.
        """
        temps = {device: point.temp_c for device in DEVICES} | (temps or {})
        offsets = {device: 0.0 for device in DEVICES} | (offsets or {})
        iin = self.design.iin_ua * 1e-6
        halves, cascodes = self.design.half.fingers, self.design.cascode.fingers
        vout = np.atleast_1d(np.asarray(vout, dtype=float))
        surface = {device: self.surface(point.corner, device, temps[device]) for device in DEVICES}
        if self.pmos:
            return self._solve_pmos(point, vout, temps, offsets, surface, partial)

        # 3's bulk current leaves to vss in the substrate variant, where 3 also sits at VSB = V(bias)
        into_bias = iin
        bias_v = self._diode_bias(surface, offsets, halves, into_bias)
        cascode_v = self._cascode_diode(surface["3"], offsets["3"], cascodes, iin, None)
        if self.substrate_bodies:
            for _ in range(4):
                body = self.surface(point.corner, "3", temps["3"], bias_v)
                cascode_v = self._cascode_diode(body, offsets["3"], cascodes, iin, bias_v)
                into_bias = iin - cascodes * float(body.bulk(cascode_v - offsets["3"], cascode_v))
                bias_v = self._diode_bias(surface, offsets, halves, into_bias)
        iin_v = bias_v + cascode_v

        mid_v, iout = self._mid(point, surface, temps, offsets, halves, cascodes, bias_v, iin_v, vout)
        self._check_reach(point, vout, iout, partial)
        return Solution(point, bias_v, iin_v, vout, mid_v, iout, bias_v)

    @staticmethod
    def _check_reach(point, vout, iout, partial):
        if not partial and np.any(np.isnan(iout)):
            bad = vout[np.isnan(iout)]
            raise NisotError(f"{point.label}: no V(mid) inside the tables at Vout = {bad.min():g} to {bad.max():g} V")

    def _solve_pmos(self, point, vout, temps, offsets, surface, partial):
        """The self-biased input branch, then the output as in the nmos mirror, all measured down from VDD.

        R carries Iin from gate to iin, so the gates of 3 and 4 sit I R above the gates of 1 and 2,
        and 1 sees VSD = VSG1 - VSG3 + I R. The resistor takes the temperature of the key "r".
        """
        halves, cascodes = self.design.half.fingers, self.design.cascode.fingers
        gate_v, bias_v, iin_v, ohms = self._input_branch(point, temps, offsets, surface)
        mid_v, iout = self._mid_plain(surface, offsets, halves, cascodes, gate_v, iin_v, vout, surface["4"], None)
        self._check_reach(point, vout, iout, partial)
        return Solution(point, bias_v, iin_v, vout, mid_v, iout, gate_v, ohms)

    def _input_branch(self, point, temps, offsets, surface):
        """VSG of 1, VSD of 1, the drop from vdd to iin and R of the pmos mirror."""
        iin = self.design.iin_ua * 1e-6
        halves, cascodes = self.design.half.fingers, self.design.cascode.fingers
        ohms = self.resistor_ohm(point.corner, temps.get("r", point.temp_c))
        drop = iin * ohms

        # VSD of 3 first, which sets VSG3 = VSD3 + I R, then VSG of 1 at VSD1 = VSG1 - VSD3
        upper = surface["3"]

        def cascode_excess(vsd):
            return cascodes * float(upper.current(vsd + drop - offsets["3"], vsd)) - iin
        low = max(upper.vds_axis[0], upper.vgs_axis[0] + offsets["3"] - drop)
        high = min(upper.vds_axis[-1], upper.vgs_axis[-1] + offsets["3"] - drop)
        cascode_vsd = _root(cascode_excess, low + 1e-9, high - 1e-9, "VSD of 3")

        def bottom_excess(gate):
            return sum(halves * float(surface[half].current(gate - offsets[half], gate - cascode_vsd))
                       for half in BOTTOM["1"]) - iin
        low = max(max(surface[half].vgs_axis[0] + offsets[half] for half in BOTTOM["1"]),
                  max(surface[half].vds_axis[0] for half in BOTTOM["1"]) + cascode_vsd)
        high = min(min(surface[half].vgs_axis[-1] + offsets[half] for half in BOTTOM["1"]),
                   min(surface[half].vds_axis[-1] for half in BOTTOM["1"]) + cascode_vsd)
        gate_v = _root(bottom_excess, low + 1e-9, high - 1e-9, "VSG of 1")
        return gate_v, gate_v - cascode_vsd, gate_v + drop, ohms

    def input_branch(self, point):
        """VSG of 1, VSD of 1, the drop from vdd to iin and R of the pmos mirror, without its output."""
        if not self.pmos:
            raise NisotError("the input branch alone is solved for the pmos mirror only")
        temps = {device: point.temp_c for device in DEVICES}
        offsets = {device: 0.0 for device in DEVICES}
        surface = {device: self.surface(point.corner, device, point.temp_c) for device in ("1", "1p", "3")}
        return self._input_branch(point, temps, offsets, surface)

    def bottom_saturation(self, point):
        """VSD of 1 less its saturation voltage in V, from the input branch alone, for the pmos mirror."""
        gate_v, bias_v, _, _ = self.input_branch(point)
        return bias_v - saturation_v(self.surface(point.corner, "1", point.temp_c), gate_v)

    def _diode_bias(self, surface, offsets, fingers, current):
        def excess(bias):
            return sum(fingers * float(surface[half].current(bias - offsets[half], bias)) for half in BOTTOM["1"]) - current
        low = max(max(surface[half].vgs_axis[0] + offsets[half], surface[half].vds_axis[0]) for half in BOTTOM["1"])
        high = min(min(surface[half].vgs_axis[-1] + offsets[half], surface[half].vds_axis[-1]) for half in BOTTOM["1"])
        return _root(excess, low + 1e-9, high - 1e-9, "V(bias)")

    @staticmethod
    def _cascode_diode(surface, offset, fingers, current, vsb):
        def excess(vgs):
            return fingers * float(surface.current(vgs - offset, vgs, vsb)) - current
        low = max(surface.vgs_axis[0] + offset, surface.vds_axis[0])
        high = min(surface.vgs_axis[-1] + offset, surface.vds_axis[-1])
        return _root(excess, low + 1e-9, high - 1e-9, "VGS of 3")

    def _mid(self, point, surface, temps, offsets, halves, cascodes, bias_v, iin_v, vout):
        """V(mid) for every Vout by bisection, since device 2 rises and device 4 falls as V(mid) rises."""
        upper = surface["4"]
        if self.substrate_bodies:
            # Without its body effect 4 would put V(mid) about 0.4 V above V(bias), off the tables'
            # VSB axis, so the body bias of 4 starts at V(bias), where 2 holds V(mid).
            mid = bias_v
            for _ in range(2):
                upper = self.surface(point.corner, "4", temps["4"], mid)
                mid_v, iout = self._mid_plain(surface, offsets, halves, cascodes, bias_v, iin_v, vout, upper, True)
                mid = float(np.nanmedian(mid_v))
            return mid_v, iout
        return self._mid_plain(surface, offsets, halves, cascodes, bias_v, iin_v, vout, upper, None)

    @staticmethod
    def _mid_plain(surface, offsets, halves, cascodes, gate_v, iin_v, vout, upper, body):
        """NaN where the solution would need a VDS or VGS outside the tables; gate_v drives 2 and 2'."""
        gate4 = iin_v - offsets["4"]
        floor = upper.vds_axis[0]
        low = np.full_like(vout, max(surface[half].vds_axis[0] for half in BOTTOM["2"]))
        high = np.minimum(vout - floor, gate4 - upper.vgs_axis[0])
        reach = high > low
        low, high = np.where(reach, low, 0.1), np.where(reach, high, 0.2)

        def excess(mid, checked=True):
            drain = cascodes * upper.current(gate4 - mid, np.maximum(vout - mid, floor), mid if body else None, checked)
            if body:
                drain = drain - cascodes * upper.bulk(gate4 - mid, np.maximum(vout - mid, floor), checked)
            below = sum(halves * surface[half].current(gate_v - offsets[half], mid, checked=checked)
                        for half in BOTTOM["2"])
            return drain - below

        # Every bias of the bisection lies between those of its two ends, which are checked here
        reach &= (excess(low) >= 0) & (excess(high) <= 0)
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            rising = excess(middle, checked=False) > 0
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        mid = (low + high) / 2
        iout = cascodes * upper.current(gate4 - mid, np.maximum(vout - mid, floor), mid if body else None)
        return np.where(reach, mid, np.nan), np.where(reach, iout, np.nan)

    # DC FIGURES
    def dc_figures(self, point):
        """The four figures of the dc bench, computed as the bench computes them."""
        iin = self.design.iin_ua * 1e-6
        window = np.round(np.arange(WINDOW_LOW_V, point.vdd + 1e-9, SWEEP_STEP_V), 6)
        solution = self.solve(point, window)
        if solution.iin_v > point.vdd:
            if self.pmos:
                raise NisotError(f"{point.label}: V(iin) = {point.vdd - solution.iin_v:.3f} V lies at or below 0 V, "
                                 "so the mirror cannot carry the input current")
            raise NisotError(f"{point.label}: V(iin) = {solution.iin_v:.3f} V lies above VDD")
        systematic = 100 * float(np.max(np.abs(solution.iout - iin))) / iin
        return {
            "systematic_error_pct": systematic,
            "rout_mohm": least_rout(solution.vout, solution.iout),
            "compliance_v": self.compliance(point, solution.iin_v),
            "input_headroom_v": point.vdd - solution.iin_v,
            "iin_v": self.node_v(point, solution.iin_v),
            "bottom_vds_v": solution.bias_v,
        }

    def node_v(self, point, value):
        """A node voltage of the netlist from one of the solve, which measures the pmos mirror down from VDD."""
        return point.vdd - value if self.pmos else value

    def compliance(self, point, iin_v):
        """Lowest Vout from which Iout stays within 1 % of its value at Vout = V(iin)."""
        reference = float(self.solve(point, [iin_v]).iout[0])
        grid = np.round(np.arange(0.0, iin_v, SWEEP_STEP_V), 6)[::-1]
        currents = self.solve(point, grid, partial=True).iout
        previous_v, previous_deviation = iin_v, -COMPLIANCE_BAND
        for vout, current in zip(grid, currents):
            if np.isnan(current):
                raise NisotError(f"{point.label}: Iout is still inside the 1 % band at Vout = {previous_v:.2f} V, "
                                 "the lowest that the tables reach")
            deviation = abs(current - reference) / reference - COMPLIANCE_BAND
            if deviation > 0:
                return float(vout + (previous_v - vout) * deviation / (deviation - previous_deviation))
            previous_v, previous_deviation = vout, deviation
        return 0.0

    def saturation(self, point, vout=None):
        """VSD (VDS) of 1 and of 2 less the saturation voltage of each at its own VSG, in V.

        The saturation voltage is the least drain voltage at which the current reaches 99 % of the
        straight line through the device's currents at 1.5 V and 2.5 V, so channel-length
        modulation does not count against it.
        """
        vout = point.vdd - OUTPUT_BELOW_VDD if vout is None else vout
        solution = self.solve(point, [vout])
        drains = {"1": solution.bias_v, "2": float(solution.mid_v[0])}
        found = {}
        for name, drain in drains.items():
            surface = self.surface(point.corner, name, point.temp_c)
            found[name] = drain - saturation_v(surface, solution.gate_v)
        return found

    # SMALL SIGNAL
    def small_signal(self, point, vout=None, fit_alpha=True):
        """gm, gds, gmbs and alpha of each device at its operating point, all at the run's temperature.

        Without fit_alpha the devices carry no alpha, which serves gate offsets but no temperature step.
        """
        vout = point.vdd - OUTPUT_BELOW_VDD if vout is None else vout
        solution = self.solve(point, [vout])
        mid = float(solution.mid_v[0])
        if self.pmos:
            gate, drain, source = solution.gate_v, solution.iin_v, solution.bias_v
            bias = {
                "1": (gate, source, 0.0),
                "2": (gate, mid, 0.0),
                "3": (drain - source, gate - source, 0.0),
                "4": (drain - mid, vout - mid, 0.0),
            }
        else:
            bias = {
                "1": (solution.bias_v, solution.bias_v, 0.0),
                "2": (solution.bias_v, mid, 0.0),
                "3": (solution.iin_v - solution.bias_v, solution.iin_v - solution.bias_v,
                      solution.bias_v if self.substrate_bodies else 0.0),
                "4": (solution.iin_v - mid, vout - mid, mid if self.substrate_bodies else 0.0),
            }
        bias["1p"], bias["2p"] = bias["1"], bias["2"]
        table = self.table(point.corner)
        found = {}
        for device, (vgs, vds, vsb) in bias.items():
            size = self.size(device)
            surface = self.surface(point.corner, device, point.temp_c, vsb)
            gm, gds, gmbs = surface.conductances(vgs, vds)
            fitted = alpha.fit(table, size.l_um, point.temp_c, vsb, vds, vgs) if fit_alpha else None
            found[device] = Device(device, size.fingers * gm, size.fingers * gds, size.fingers * gmbs,
                                   fitted, vgs, vds, vsb)
        return found


@dataclass(frozen=True)
class Device:
    name: str
    gm: float
    gds: float
    gmbs: float
    alpha: alpha.Alpha
    vgs: float
    vds: float
    vsb: float


def saturation_v(surface, vgs):
    """The least VDS at which the current reaches 99 % of its saturated line; see Model.saturation."""
    low_v, high_v = SATURATION_LINE_V
    low_i, high_i = (float(surface.current(vgs, value)) for value in SATURATION_LINE_V)
    slope = (high_i - low_i) / (high_v - low_v)

    def excess(vds):
        return float(surface.current(vgs, vds)) - (1 - SATURATION_SHARE) * (low_i + slope * (vds - low_v))
    floor = surface.vds_axis[0]
    if excess(floor) >= 0:
        return floor
    return _root(excess, floor, low_v, "saturation voltage")


def _root(function, low, high, what):
    if high <= low:
        raise NisotError(f"{what}: the gate range of the tables is empty here")
    low_value, high_value = function(low), function(high)
    if low_value * high_value > 0:
        raise NisotError(f"{what} lies outside the tables ({low:.3f} to {high:.3f} V)")
    return brentq(function, low, high, xtol=1e-12, rtol=1e-14)


def least_rout(vout, iout):
    """Least dVout/dIout over 100 mV secants in MOhm; a secant on which Iout falls gives a negative figure."""
    vout, iout = np.asarray(vout), np.asarray(iout)
    if len(vout) <= SECANT_STEPS:
        raise NisotError(f"{len(vout)} sweep points are too few for a 100 mV secant")
    conductance = (iout[SECANT_STEPS:] - iout[:-SECANT_STEPS]) / (vout[SECANT_STEPS:] - vout[:-SECANT_STEPS])
    falling = conductance[conductance < 0]
    peak = falling.max() if len(falling) else conductance.max()
    return 1e-6 / peak


# INCREMENTAL NETWORK
# Drain, gate and source of each device on the unknowns. In the pmos mirror R carries the fixed Iin,
# so the gates of 3 and 4 move with the gate of 1 and 2, and that net takes the place of iin.
TERMINALS = {
    "nmos": {"1": ("bias", "bias", None), "2": ("mid", "bias", None), "3": ("iin", "iin", "bias"),
             "4": ("vout", "iin", "mid")},
    "pmos": {"1": ("bias", "gate", None), "2": ("mid", "gate", None), "3": ("gate", "gate", "bias"),
             "4": ("vout", "gate", "mid")},
}
UNKNOWNS = {"bias": 0, "iin": 1, "gate": 1, "mid": 2, "vout": "vout", None: None}
MAIN = {"1": "1", "1p": "1", "2": "2", "2p": "2", "3": "3", "4": "4"}


def incremental(devices, steps=None, offsets=None, dvout=0.0, substrate_bodies=False, polarity="nmos", drop=0.0):
    """Change of Iout in A for temperature steps (K) and extra gate offsets (V) of single devices.

    Each device carries gm (vgs - alpha dT - offset) + gds vds + gmbs vbs, with the first-order alpha
    of its own operating point. The unknowns are V(bias), V(iin), V(mid) and Iout, with Iin held, and
    in the pmos mirror V(gate) in place of V(iin), every voltage and current in the mirrored sense.
    drop is a change of I R across the pmos mirror's resistor, which lifts the gates of 3 and 4.
    """
    steps = steps or {}
    offsets = offsets or {}
    unknown = set(steps) | set(offsets)
    if unknown - set(DEVICES):
        raise NisotError(f"no mirror device {sorted(unknown - set(DEVICES))}")
    if polarity not in TERMINALS:
        raise NisotError(f"no mirror of polarity {polarity!r}")
    if drop:
        if polarity != "pmos":
            raise NisotError("only the pmos mirror has a resistor in its input branch")
        offsets = offsets | {name: offsets.get(name, 0.0) - drop for name in ("3", "4")}
    out = 3

    def terminal(name, drain, gate, source):
        """Coefficients of the device current on the unknowns, and its constant part."""
        device = devices[name]
        row = np.zeros(4)
        step = steps.get(name, 0.0)
        if step and device.alpha is None:
            raise NisotError(f"device {name} carries no alpha for a temperature step")
        constant = -device.gm * ((device.alpha.first * step if step else 0.0) + offsets.get(name, 0.0))
        for node, weight in ((gate, device.gm), (drain, device.gds), (source, -device.gm - device.gds)):
            if node == "vout":
                constant += weight * dvout
            elif node is not None:
                row[node] += weight

        # With its body on vss, a cascode sees vbs = -vs
        if substrate_bodies and source is not None:
            row[source] -= device.gmbs
        return row, constant

    nets = {name: TERMINALS[polarity][MAIN[name]] for name in DEVICES}
    currents = {name: terminal(name, *(UNKNOWNS[net] for net in nets[name])) for name in DEVICES}
    matrix = np.zeros((4, 4))
    right = np.zeros(4)
    balances = (
        (("3", 1),),                                # iin: the input current is held
        (("3", 1), ("1", -1), ("1p", -1)),          # bias
        (("4", 1), ("2", -1), ("2p", -1)),          # mid
        (("4", 1),),                                # Iout is the drain current of 4
    )
    for index, terms in enumerate(balances):
        for name, sign in terms:
            row, constant = currents[name]
            matrix[index] += sign * row
            right[index] -= sign * constant
    matrix[3, out] -= 1
    return float(np.linalg.solve(matrix, right)[out])


def rout(devices, substrate_bodies=False, polarity="nmos"):
    return 1.0 / incremental(devices, dvout=1.0, substrate_bodies=substrate_bodies, polarity=polarity)


def sensitivities(devices, substrate_bodies=False, polarity="nmos"):
    """dIout/dT in A/K of each of 1, 2, 3 and 4 alone, with both halves of 1 and of 2 stepped together."""
    groups = {"1": ("1", "1p"), "2": ("2", "2p"), "3": ("3",), "4": ("4",)}
    return {name: incremental(devices, steps={member: 1.0 for member in members}, substrate_bodies=substrate_bodies,
                              polarity=polarity)
            for name, members in groups.items()}


# MISMATCH
def mismatch(model, point):
    """Mean and sigma of (Iout - Iin)/Iin in % at VDD - 0.5 V, and the figure the mismatch row holds."""
    iin = model.design.iin_ua * 1e-6
    vout = point.vdd - OUTPUT_BELOW_VDD
    devices = model.small_signal(point, vout, fit_alpha=False)
    mean = 100 * (float(model.solve(point, [vout]).iout[0]) - iin) / iin
    polarity = model.design.polarity
    variance = 0.0
    for name in DEVICES:
        size = model.size(name)
        sigma_vt = PELGROM_V_UM_OF[polarity] / math.sqrt(size.w_um * size.l_um)
        variance += (incremental(devices, offsets={name: sigma_vt}, polarity=polarity) / iin * 100) ** 2
    sigma = math.sqrt(variance)
    spread = 3 * SAMPLE_FACTOR * sigma
    figure = max((mean - spread, mean + spread), key=abs)
    return {"mean_pct": mean, "sigma_pct": sigma, "figure_pct": figure}


# GRADIENT
def field(positions, direction, span_c=SPAN_C, corners=QUAD_CORNERS):
    """Temperature step of every device in a linear field whose four corner devices span span_c."""
    if direction not in DIRECTIONS:
        raise NisotError(f"direction {direction} is not one of 1 to 8")
    missing = [name for name in corners if name not in positions]
    if missing:
        raise NisotError(f"no position for device {', '.join(missing)}")
    angle = math.radians(DIRECTIONS[direction])
    unit = (math.cos(angle), math.sin(angle))
    along = {name: unit[0] * x + unit[1] * y for name, (x, y) in positions.items()}
    low = min(along[name] for name in corners)
    high = max(along[name] for name in corners)
    if high - low < 1e-6:
        raise NisotError(f"the corner devices do not spread along direction {direction}")
    gradient = span_c / (high - low)
    centre = (high + low) / 2
    return {name: gradient * (value - centre) for name, value in along.items()}


def step_change(model, point, steps, mode="temperature", devices=None):
    """(Iout - Iout at a uniform temperature) / Iin in %, at Vout = VDD - 0.5 V, for a step of each device.

    In mode "temperature" each device runs at its own temperature on the tables. In mode "offset"
    every device runs at the run's temperature with the gate offset of its own alpha fit.
    """
    if mode not in ("temperature", "offset"):
        raise NisotError(f"unknown gradient mode '{mode}'")
    iin = model.design.iin_ua * 1e-6
    vout = point.vdd - OUTPUT_BELOW_VDD
    steps = {name: 0.0 for name in DEVICES} | steps
    uniform = float(model.solve(point, [vout]).iout[0])
    if mode == "temperature":
        current = model.solve(point, [vout], temps={name: point.temp_c + steps[name] for name in DEVICES})
    else:
        devices = devices or model.small_signal(point, vout)
        current = model.solve(point, [vout], offsets={name: devices[name].alpha.offset(steps[name]) for name in DEVICES})
    return 100 * (float(current.iout[0]) - uniform) / iin


def gradient_changes(model, point, positions, mode="temperature", span_c=SPAN_C, corners=QUAD_CORNERS):
    """The signed change of Iout in % of Iin for each direction of a linear field."""
    if mode not in ("temperature", "offset"):
        raise NisotError(f"unknown gradient mode '{mode}'")
    devices = model.small_signal(point, point.vdd - OUTPUT_BELOW_VDD) if mode == "offset" else None
    return {direction: step_change(model, point, {name: value for name, value in
                                                  field(positions, direction, span_c, corners).items()
                                                  if name in DEVICES}, mode, devices)
            for direction in DIRECTIONS}


def gradient_errors(model, point, positions, mode="temperature", span_c=SPAN_C, corners=QUAD_CORNERS):
    """|Iout(gradient) - Iout(uniform)| / Iin in % for each direction, at Vout = VDD - 0.5 V."""
    return {direction: abs(change) for direction, change in
            gradient_changes(model, point, positions, mode, span_c, corners).items()}


def load(design, tables_folder, corners):
    """The model of a design on its own device's tables, and for a pmos mirror the resistor tables."""
    fets = {corner: tables.load_for(tables_folder, design.kit_device, corner) for corner in corners}
    resistors = ({corner: resistor.load_for(tables_folder, corner) for corner in corners}
                 if design.polarity == "pmos" else {})
    return Model(design, fets, resistors=resistors)
