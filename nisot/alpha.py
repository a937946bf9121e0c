from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .errors import NisotError

# Temperature steps of the fit. A 10 degC gradient across the quad puts the cascodes up to
# about 15 degC from the mean, so the fit spans that far on both sides.
STEPS_C = (-15.0, -10.0, -5.0, -2.0, -1.0, 1.0, 2.0, 5.0, 10.0, 15.0)


@dataclass(frozen=True)
class Alpha:
    """Gate-referred temperature coefficient at one bias: ID(VGS - offset(dT), T0) = ID(VGS, T0 + dT)."""
    first: float        # V/K
    second: float       # V/K^2
    temp_c: float
    residual_v: float   # largest misfit of the quadratic over the fitted steps

    def offset(self, step_c):
        return self.first * step_c + self.second * step_c ** 2

    def value(self, step_c):
        """The secant alpha for a step, in V/K."""
        return self.first + self.second * step_c


def fit_offsets(steps, offsets, temp_c=float("nan")):
    """Least-squares offset = first dT + second dT^2, with no constant term."""
    steps = np.asarray(steps, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if steps.shape != offsets.shape or steps.ndim != 1:
        raise NisotError("the alpha fit needs one offset for each temperature step")
    if np.any(steps == 0) or len(set(steps)) < 2 or not np.all(np.isfinite(offsets)):
        raise NisotError("the alpha fit needs two or more distinct non-zero steps and finite offsets")
    basis = np.column_stack([steps, steps ** 2])
    (first, second), *_ = np.linalg.lstsq(basis, offsets, rcond=None)
    residual = float(np.max(np.abs(basis @ [first, second] - offsets)))
    return Alpha(float(first), float(second), float(temp_c), residual)


def offsets(table, length_um, temp_c, vsb, vds, vgs, steps=STEPS_C):
    """The gate shift at temp_c that gives the current of each step's temperature, from the tables."""
    found = []
    for step in steps:
        target = table.at("id", length_um, temp_c + step, vsb, vds, vgs)
        found.append(vgs - table.vgs_at(target, length_um, temp_c, vsb, vds))
    return found


def fit(table, length_um, temp_c, vsb, vds, vgs, steps=STEPS_C):
    return fit_offsets(steps, offsets(table, length_um, temp_c, vsb, vds, vgs, steps), temp_c)


def at_current(table, current, length_um, temp_c, vsb, vds, steps=STEPS_C):
    """alpha of a device held at a drain current, as a mirror device is."""
    vgs = table.vgs_at(current, length_um, temp_c, vsb, vds)
    return fit(table, length_um, temp_c, vsb, vds, vgs, steps)


def zero_tc_vgs(table, length_um, temp_c, vsb, vds, step_c=1.0):
    """The gate voltage where the drain current stops depending on temperature at this bias."""
    def slope(vgs):
        hot = table.at("id", length_um, temp_c + step_c, vsb, vds, vgs)
        cold = table.at("id", length_um, temp_c - step_c, vsb, vds, vgs)
        return (hot - cold) / (2 * step_c)

    grid = table.axes["vgs"]
    slopes = np.array([slope(vgs) for vgs in grid])
    falls = np.flatnonzero((slopes[:-1] > 0) & (slopes[1:] <= 0))
    if len(falls) == 0:
        raise NisotError(f"no zero-temperature-coefficient point between VGS = {grid[0]:g} V and {grid[-1]:g} V "
                         f"at L = {length_um:g} um, {temp_c:g} degC")
    index = int(falls[0])
    return brentq(slope, grid[index], grid[index + 1], xtol=1e-7)
