import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from . import files
from .errors import NisotError

FORMAT = "nisot-table 1"
AXES = ("length_um", "temp_c", "vsb", "vds", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmbs", "ibulk")
DEVICES = {
    "nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5",
}
IBULK_FLOOR = 1e-18     # A; a bulk current at or below this is read as the floor before its logarithm
STENCIL = 4             # points of the local cubic along temperature, body bias and drain voltage
LENGTH_MATCH = 1e-9


def file_name(device, corner):
    short = device.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise NisotError(f"no table is made for device '{device}' (known: {', '.join(DEVICES)})")
    return f"{short}_{corner}.npz"


def _lagrange(axis, value, name):
    """Indices and weights of a cubic through the four grid points around value."""
    low, high = axis[0], axis[-1]
    if not low - 1e-12 <= value <= high + 1e-12:
        raise NisotError(f"{name} = {value:g} lies outside the table's {low:g} to {high:g}")
    count = len(axis)
    if count < STENCIL:
        raise NisotError(f"the {name} axis has {count} points, fewer than the {STENCIL} a cubic needs")
    start = int(np.searchsorted(axis, value, side="right")) - 2
    start = min(max(start, 0), count - STENCIL)
    nodes = axis[start:start + STENCIL]
    weights = np.ones(STENCIL)
    for j in range(STENCIL):
        for k in range(STENCIL):
            if k != j:
                weights[j] *= (value - nodes[k]) / (nodes[j] - nodes[k])
    return slice(start, start + STENCIL), weights


@dataclass(frozen=True)
class Table:
    path: str
    meta: dict
    axes: dict
    data: dict

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]

    def _length_index(self, length_um):
        lengths = self.axes["length_um"]
        matches = np.flatnonzero(np.abs(lengths - length_um) < LENGTH_MATCH)
        if len(matches) != 1:
            known = ", ".join(f"{value:g}" for value in lengths)
            raise NisotError(f"L = {length_um:g} um is not a table length ({known} um)")
        return int(matches[0])

    def curve(self, quantity, length_um, temp_c, vsb, vds):
        """The quantity along the whole VGS axis, interpolated in temperature, body bias and drain voltage."""
        if quantity not in QUANTITIES:
            raise NisotError(f"no quantity '{quantity}' in the tables (known: {', '.join(QUANTITIES)})")
        block = self.data[quantity][self._length_index(length_um)]
        picks = [_lagrange(self.axes[name], value, name)
                 for name, value in (("temp_c", temp_c), ("vsb", vsb), ("vds", vds))]
        block = block[picks[0][0], picks[1][0], picks[2][0]].astype(np.float64)

        # The bulk current spans decades over a few volts, so it is interpolated in its logarithm
        if quantity == "ibulk":
            block = np.log(np.maximum(block, IBULK_FLOOR))
        values = np.einsum("i,j,k,ijkv->v", picks[0][1], picks[1][1], picks[2][1], block)
        return np.exp(values) if quantity == "ibulk" else values

    def plane(self, quantity, length_um, temp_c, vsb):
        """The quantity over the whole VDS by VGS grid, interpolated in temperature and body bias."""
        if quantity not in QUANTITIES:
            raise NisotError(f"no quantity '{quantity}' in the tables (known: {', '.join(QUANTITIES)})")
        block = self.data[quantity][self._length_index(length_um)]
        temps, temp_weights = _lagrange(self.axes["temp_c"], temp_c, "temp_c")
        biases, bias_weights = _lagrange(self.axes["vsb"], vsb, "vsb")
        block = block[temps, biases].astype(np.float64)
        if quantity == "ibulk":
            block = np.log(np.maximum(block, IBULK_FLOOR))
        values = np.einsum("i,j,ijdv->dv", temp_weights, bias_weights, block)
        return np.exp(values) if quantity == "ibulk" else values

    def _spline(self, quantity, length_um, temp_c, vsb, vds):
        values = self.curve(quantity, length_um, temp_c, vsb, vds)
        if quantity == "ibulk":
            return lambda vgs: np.exp(CubicSpline(self.axes["vgs"], np.log(values))(vgs))
        return CubicSpline(self.axes["vgs"], values)

    def at(self, quantity, length_um, temp_c, vsb, vds, vgs):
        axis = self.axes["vgs"]
        if not axis[0] - 1e-12 <= vgs <= axis[-1] + 1e-12:
            raise NisotError(f"vgs = {vgs:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
        return float(self._spline(quantity, length_um, temp_c, vsb, vds)(vgs))

    def point(self, length_um, temp_c, vsb, vds, vgs):
        """Every quantity at one bias."""
        return {quantity: self.at(quantity, length_um, temp_c, vsb, vds, vgs) for quantity in QUANTITIES}

    def vgs_at(self, current, length_um, temp_c, vsb, vds):
        """The gate voltage that gives this drain current; the current must lie inside the VGS axis."""
        values = self.curve("id", length_um, temp_c, vsb, vds)
        axis = self.axes["vgs"]
        if not values[0] < current < values[-1]:
            raise NisotError(f"ID = {current:.4g} A lies outside {values[0]:.4g} to {values[-1]:.4g} A, the table's "
                             f"VGS of {axis[0]:g} to {axis[-1]:g} V at L = {length_um:g} um, {temp_c:g} degC, "
                             f"VSB = {vsb:g} V, VDS = {vds:g} V")

        # Below about 10 pA the drain current is gmin and GIDL current and need not rise with VGS,
        # so the root is bracketed by the highest grid step that crosses the current.
        below = int(np.flatnonzero(values < current)[-1])
        spline = CubicSpline(axis, values)
        return brentq(lambda vgs: float(spline(vgs)) - current, axis[below], axis[below + 1], xtol=1e-10, rtol=1e-13)

    def gm_over_id(self, current, length_um, temp_c, vsb, vds):
        vgs = self.vgs_at(current, length_um, temp_c, vsb, vds)
        return self.at("gm", length_um, temp_c, vsb, vds, vgs) / current

    def gds_over_id(self, current, length_um, temp_c, vsb, vds):
        vgs = self.vgs_at(current, length_um, temp_c, vsb, vds)
        return self.at("gds", length_um, temp_c, vsb, vds, vgs) / current


# READING
def _meta(archive, path):
    if "meta" not in archive:
        raise NisotError(f"{path}: no meta record, so not a table of nisot characterise")
    try:
        meta = json.loads(str(archive["meta"][()]))
    except (ValueError, TypeError) as error:
        raise NisotError(f"{path}: meta record is not JSON ({error})") from None
    if not isinstance(meta, dict) or meta.get("format") != FORMAT:
        raise NisotError(f"{path}: format {meta.get('format') if isinstance(meta, dict) else meta!r}, expected '{FORMAT}'")
    for key in ("device", "corner", "polarity", "width_um"):
        if key not in meta:
            raise NisotError(f"{path}: meta record has no '{key}'")
    return meta


def load(path, device=None, corner=None):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"table {path} not found; run nisot characterise (make tables) first")
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = _meta(archive, path)
            missing = [key for key in AXES + QUANTITIES if key not in archive]
            if missing:
                raise NisotError(f"{path}: missing arrays {', '.join(missing)}")
            axes = {name: np.asarray(archive[name], dtype=np.float64) for name in AXES}
            data = {name: np.asarray(archive[name]) for name in QUANTITIES}
    except NisotError:
        raise
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise NisotError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None

    if device is not None and meta["device"] != device:
        raise NisotError(f"{path} holds {meta['device']}, not {device}")
    if corner is not None and meta["corner"] != corner:
        raise NisotError(f"{path} holds corner {meta['corner']}, not {corner}")
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 1 or not np.all(np.isfinite(axis)):
            raise NisotError(f"{path}: axis {name} is not a finite list of values")
        if len(axis) > 1 and not np.all(np.diff(axis) > 0):
            raise NisotError(f"{path}: axis {name} does not rise steadily")
    shape = tuple(len(axes[name]) for name in AXES)
    for name, values in data.items():
        if values.shape != shape:
            raise NisotError(f"{path}: {name} has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise NisotError(f"{path}: {name} holds values that are not finite")
    return Table(str(path), meta, axes, data)


def load_for(folder, device, corner):
    """The table of one device and corner from a folder written by nisot characterise."""
    full = DEVICES.get(device.removeprefix("sky130_fd_pr__"))
    return load(Path(folder) / file_name(device, corner), device=full, corner=corner)


# WRITING
def write(path, meta, axes, data):
    """Checks a table and writes it beside its target, renamed into place only when whole."""
    meta = dict(meta, format=FORMAT, axes=list(AXES), quantities=list(QUANTITIES))
    arrays = {name: np.asarray(axes[name], dtype=np.float64) for name in AXES}
    arrays |= {name: np.asarray(data[name], dtype=np.float32) for name in QUANTITIES}
    shape = tuple(len(arrays[name]) for name in AXES)
    for name in QUANTITIES:
        if arrays[name].shape != shape:
            raise NisotError(f"{name} has shape {arrays[name].shape}, the axes give {shape}")
        if not np.all(np.isfinite(arrays[name])):
            raise NisotError(f"{name} holds values that are not finite, so no table is written")
    return files.write_arrays(path, {"meta": np.array(json.dumps(meta)), **arrays})
