import json
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import files, spice, tables
from .errors import NisotError

DEVICE = "sky130_fd_pr__res_high_po"
SHORT = "res_high_po"
FORMAT = "nisot-resistor 1"
AXES = ("width_um", "length_um", "temp_c")

# GRID
# The body of the kit's model is a plain resistor of (L + 0.247) / Weff squares and its head a fixed
# one, so R is exactly affine in L and the lengths only need to span the range. The widths are those
# that Magic's generator draws, and 1 um, which the read path uses.
WIDTHS_UM = (0.35, 0.69, 1.0, 1.41, 2.85, 5.73)
LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
CURRENT_A = 20e-6
MATCH = 1e-9


def file_name(corner):
    return f"{SHORT}_{corner}.npz"


# DECK
def deck(corner, temps):
    """Every width and length side by side on the substrate, fed 20 uA each, at every temperature."""
    lines = [f"{SHORT} {corner} characterisation"]
    names = []
    for width_index, width in enumerate(WIDTHS_UM):
        for length_index, length in enumerate(LENGTHS_UM):
            node = f"n{width_index}_{length_index}"
            lines += [f"xr{width_index}_{length_index} {node} 0 0 {DEVICE} w={width:g} l={length:g}",
                      f"i{width_index}_{length_index} 0 {node} {CURRENT_A:g}"]
            names.append(node)
    lines += [".control", "option numdgt=12"]
    for number, temp in enumerate(temps):
        lines += [f"option temp={temp:g}", "op"]
        for node in names:
            lines += [f"let r_{number}_{node} = v({node}) / {CURRENT_A:g}", f"print r_{number}_{node}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def assemble(log, temps):
    """Ohms shaped like AXES from the printed values of one run."""
    found = spice.figures(log)
    values = np.empty((len(WIDTHS_UM), len(LENGTHS_UM), len(temps)))
    for number in range(len(temps)):
        for width_index in range(len(WIDTHS_UM)):
            for length_index in range(len(LENGTHS_UM)):
                name = f"r_{number}_n{width_index}_{length_index}"
                value = found.get(name)
                if value is None or not np.isfinite(value) or value <= 0:
                    raise NisotError(f"the {SHORT} run printed no positive {name}")
                values[width_index, length_index, number] = value
    return values


def check_temps(log, temps, where):
    found = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)]
    if len(found) != len(temps) or any(abs(a - b) > 1e-6 for a, b in zip(found, temps)):
        raise NisotError(f"{where}: the log shows analyses at {found} degC, expected {list(temps)}")


def characterise(out, corner, temps):
    """One ngspice run of one corner, with its passives as sign-off pairs them; returns the table written."""
    folder = Path(out) / "run" / f"{SHORT}_{corner}"
    target = Path(out) / file_name(corner)
    target.unlink(missing_ok=True)
    log = spice.run(spice.with_header(deck(corner, temps), spice.header(spice.corner(corner))), folder)
    check_temps(log, temps, folder / "deck.out")
    values = assemble(log, temps)
    base = spice.corner(corner)
    meta = {"device": DEVICE, "corner": corner, "res": base.res, "format": FORMAT, "current_a": CURRENT_A,
            "kit": str(spice.kit_library()), "generator": "nisot characterise", "units": {"r_ohm": "Ohm"}}
    return files.write_arrays(target, {
        "meta": np.array(json.dumps(meta)),
        "width_um": np.array(WIDTHS_UM), "length_um": np.array(LENGTHS_UM), "temp_c": np.array(temps, float),
        "r_ohm": values,
    })


# READING
@dataclass(frozen=True)
class Table:
    path: str
    meta: dict
    axes: dict
    r_ohm: np.ndarray

    @property
    def corner(self):
        return self.meta["corner"]

    def ohms(self, w_um, l_um, temp_c):
        """R of one resistor; cubic in temperature through the four nearest grid points, linear in L."""
        widths = self.axes["width_um"]
        matches = np.flatnonzero(np.abs(widths - w_um) < MATCH)
        if len(matches) != 1:
            known = ", ".join(f"{value:g}" for value in widths)
            raise NisotError(f"{SHORT} W = {w_um:g} um is not a table width ({known} um)")
        lengths = self.axes["length_um"]
        if not lengths[0] - MATCH <= l_um <= lengths[-1] + MATCH:
            raise NisotError(f"{SHORT} L = {l_um:g} um lies outside the table's {lengths[0]:g} to {lengths[-1]:g} um")
        picks, weights = tables._lagrange(self.axes["temp_c"], temp_c, "temp_c")
        along = self.r_ohm[matches[0], :, picks] @ weights
        return float(np.interp(l_um, lengths, along))


def load(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"resistor table {path} not found; run nisot characterise (make tables) first")
    try:
        with np.load(path, allow_pickle=False) as archive:
            missing = [key for key in ("meta", *AXES, "r_ohm") if key not in archive]
            if missing:
                raise NisotError(f"{path}: missing arrays {', '.join(missing)}")
            meta = json.loads(str(archive["meta"][()]))
            axes = {name: np.asarray(archive[name], dtype=np.float64) for name in AXES}
            values = np.asarray(archive["r_ohm"], dtype=np.float64)
    except NisotError:
        raise
    except (OSError, ValueError, EOFError, KeyError, TypeError, zipfile.BadZipFile) as error:
        raise NisotError(f"{path}: not a readable resistor table ({type(error).__name__}: {error})") from None

    if not isinstance(meta, dict) or meta.get("format") != FORMAT or meta.get("device") != DEVICE:
        raise NisotError(f"{path}: not a {SHORT} table of nisot characterise")
    if corner is not None and meta.get("corner") != corner:
        raise NisotError(f"{path} holds corner {meta.get('corner')}, not {corner}")
    for name, axis in axes.items():
        if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise NisotError(f"{path}: axis {name} is not a rising list of values")
    shape = tuple(len(axes[name]) for name in AXES)
    if values.shape != shape or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise NisotError(f"{path}: r_ohm is not a positive array of shape {shape}")
    return Table(str(path), meta, axes, values)


def load_for(folder, corner):
    return load(Path(folder) / file_name(corner), corner)
