import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, summary
from .errors import NisotError
from .mirror import DIRECTIONS, OUTPUT_BELOW_VDD, WINDOW_LOW_V

MC_FIGURE = "mirror_error_pct"
TRIP_FIGURE = "trip_error_pct"
FOLDER = re.compile(r"(?P<corner>[a-z]+)(?:_iin_ua_(?P<iin>[-+0-9.e]+))?_temp_(?P<temp>[-+0-9.e]+)"
                    r"_vdd_(?P<vdd>[-+0-9.e]+)(?:_sample_(?P<sample>[0-9]+))?")
# i(vout) is the current into the output source's + node. The nmos mirror draws Iout out of that
# node and the pmos mirror drives it in.
OUTPUT_SENSE = {"nmos": -1.0, "pmos": 1.0}
INPUT_SOURCE = {"nmos": "iin vdd iin", "pmos": "iin iin 0"}     # the input current source and its nodes
SWEEP_TOLERANCE = 0.05          # Iout against Iin at the rows' output point
WHERE = re.compile(r"(?P<corner>[a-z]+)(?: iin_ua=(?P<iin>\S+))? temp=(?P<temp>\S+) vdd=(?P<vdd>\S+)(?:, .*)?")


@dataclass(frozen=True)
class RunPoint:
    corner: str
    temp: float
    vdd: float
    iin_ua: float = None        # None at the design's own bias

    @property
    def label(self):
        bias = "" if self.iin_ua is None else f" {self.iin_ua:g} uA"
        return f"{self.corner} {self.temp:g} °C {self.vdd:.1f} V{bias}"

    @property
    def key(self):
        return (self.corner, -1.0 if self.iin_ua is None else self.iin_ua, self.temp, self.vdd)


@dataclass(frozen=True)
class Trip:
    value: float                # trip_error_pct


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    low: float                  # mean - 3 sigma
    high: float                 # mean + 3 sigma
    count: int

    @property
    def worst(self):
        return max(abs(self.low), abs(self.high))


# POINTS
def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise NisotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NisotError(f"{where}: {text!r} is not finite")
    return value


def folder_point(name):
    """Point and sample (or None) of a bench run folder that signoff named."""
    match = FOLDER.fullmatch(name)
    if not match:
        raise NisotError(f"cannot read the point of the run folder {name!r}")
    iin = None if match["iin"] is None else _number(match["iin"], name)
    point = RunPoint(match["corner"], _number(match["temp"], name), _number(match["vdd"], name), iin)
    return point, None if match["sample"] is None else int(match["sample"])


def where_point(text):
    """Point of a where field of values.csv; None for a figure of the layout."""
    match = WHERE.fullmatch(text)
    if not match:
        return None
    iin = None if match["iin"] is None else _number(match["iin"], text)
    return RunPoint(match["corner"], _number(match["temp"], text), _number(match["vdd"], text), iin)


def run_paths(run_folder, cells):
    """Report, extracted netlists and extraction files of a finished signoff run, each of which must exist."""
    run_folder = Path(run_folder)
    paths = {"report": run_folder / "report.json"}
    for cell in cells:
        paths[f"{cell} netlist"] = run_folder / "netlists" / f"{cell}.spice"
        paths[f"{cell} extraction"] = run_folder / "cells" / cell / "rc" / "flat.res.ext"
        paths[f"{cell} flat"] = run_folder / "cells" / cell / "rc" / "flat.gds"
    missing = [f"{name} ({path})" for name, path in paths.items() if not path.is_file()]
    if missing:
        raise NisotError(f"the signoff run in {run_folder} lacks {', '.join(missing)}; "
                         "run signoff run signoff/nisot.toml first")
    return paths


# VALUES OF THE RUN
def run_values(run_folder):
    """Every value of spec/values.csv as (row, point, value, unit), the point None for a layout figure."""
    found = []
    for record in summary.read_values(Path(run_folder) / "spec" / "values.csv"):
        found.append((record["row"], where_point(record["where"]), record["value"], record["unit"]))
    return found


def values_at(values, row, point):
    found = [value for name, where, value, _ in values if name == row and where == point]
    if not found:
        raise NisotError(f"sign-off recorded no {row} at {point.label}")
    return found


def row_points(values, row):
    points = {where for name, where, _, _ in values if name == row and where is not None}
    if not points:
        raise NisotError(f"sign-off recorded no {row}")
    return sorted(points, key=lambda point: point.key)


# MISMATCH SAMPLES
def _samples(found, point, sample, value, path):
    if sample is None:
        raise NisotError(f"{path}: a run folder of a mismatch bench without a sample number")
    if sample in found.setdefault(point, {}):
        raise NisotError(f"{path}: sample {sample} of {point.label} twice")
    found[point][sample] = value


def _complete(found, what):
    if not found:
        raise NisotError(f"no {what} in the run")
    counts = set()
    for point, samples in found.items():
        numbers = sorted(samples)
        if numbers != list(range(1, len(numbers) + 1)):
            raise NisotError(f"the {what} of {point.label} are numbered {numbers[0]} to {numbers[-1]} with gaps")
        counts.add(len(numbers))
    if len(counts) != 1:
        raise NisotError(f"the points hold different numbers of {what}: {sorted(counts)}")
    return {point: [samples[number] for number in sorted(samples)] for point, samples in found.items()}


def mc_samples(run_folder):
    """Mirror error in % of each sample of the mc bench, by point, in sample order."""
    found = {}
    for log in sorted((Path(run_folder) / "spec" / "mc").glob("*/run.log")):
        point, sample = folder_point(log.parent.name)
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NisotError(f"{log} is not readable ({error})") from None
        value = spice.figure(spice.figures(text), MC_FIGURE, f"mc bench in {log}")
        _samples(found, point, sample, value, log)
    return _complete(found, "mismatch samples of the mc bench")


# READ PATH RECORDS
def _trip(path, point, nominal_ua):
    try:
        record = json.loads(path.read_text())
        corner, temp, vdd = str(record["corner"]), float(record["temp"]), float(record["vdd"])
        value = float(record[TRIP_FIGURE])
        bias = float(record["iin_ua"])
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise NisotError(f"{path} is not a readpath record ({error!r})") from None
    if not math.isfinite(value):
        raise NisotError(f"{path}: {TRIP_FIGURE} is {value}")
    if (corner, temp, vdd) != (point.corner, point.temp, point.vdd):
        raise NisotError(f"{path} records {corner} {temp:g} degC {vdd:g} V, not the point of its folder")
    wanted = nominal_ua if point.iin_ua is None else point.iin_ua
    if bias != wanted:
        raise NisotError(f"{path} records a bias of {bias:g} uA in the folder of {wanted:g} uA")
    return Trip(value)


def readpath_records(run_folder, nominal_ua):
    """Trip of every readpath record, keyed by (point, sample), sample None outside the mismatch row."""
    found = {}
    for path in sorted((Path(run_folder) / "spec" / "readpath").glob("*/readpath.json")):
        point, sample = folder_point(path.parent.name)
        found[(point, sample)] = _trip(path, point, nominal_ua)
    if not found:
        raise NisotError(f"no readpath records under {Path(run_folder) / 'spec' / 'readpath'}")
    return found


def trip_samples(records):
    found = {}
    for (point, sample), trip in records.items():
        if sample is not None:
            _samples(found, point, sample, trip.value, point.label)
    return _complete(found, "mismatch samples of the readpath bench")


def trips_at(records, points):
    """The trip of each point outside the mismatch row, which must have a record."""
    missing = [point.label for point in points if (point, None) not in records]
    if missing:
        raise NisotError(f"no readpath record at {', '.join(missing)}")
    return {point: records[(point, None)] for point in points}


# SPREAD
def spread(values):
    """Mean and mean -/+ 3 sigma, with the sample deviation (n - 1), as sign-off's 3sigma statistic."""
    if len(values) < 2:
        raise NisotError(f"a spread needs two samples or more, got {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return Spread(mean, sigma, mean - 3 * sigma, mean + 3 * sigma, len(values))


def worst_spread(samples):
    """The point whose mean -/+ 3 sigma lies furthest from zero, with its spread."""
    if not samples:
        raise NisotError("no sampled point to choose from")
    spreads = {point: spread(values) for point, values in samples.items()}
    point = max(sorted(spreads, key=lambda item: item.key), key=lambda item: spreads[item].worst)
    return point, spreads[point]


def hold_close(mine, reference, tolerance, what):
    """Fails unless mine lies within tolerance (a fraction of the reference) of the reference, sign included."""
    if abs(mine - reference) > tolerance * abs(reference):
        raise NisotError(f"{what}: {mine:.6g} here against {reference:.6g}, more than {tolerance:.0%} apart")


def hold_value(values, row, point, mine, tolerance):
    """A figure of an own run against the one value that sign-off recorded at the point."""
    recorded = values_at(values, row, point)
    if len(recorded) != 1:
        raise NisotError(f"sign-off recorded {len(recorded)} values of {row} at {point.label}, expected 1")
    hold_close(mine, recorded[0], tolerance, f"{row} at {point.label} against the signoff run")
    return recorded[0]


# LAYOUT
def same_geometry(first, second):
    """Fails unless two GDS files hold the same shapes on every layer, each flattened from its one top cell."""
    import klayout.db as db
    layouts = []
    for path in (first, second):
        if not Path(path).is_file():
            raise NisotError(f"{path} not found")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise NisotError(f"{path} is not readable as GDS ({error})") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise NisotError(f"{path} holds {len(tops)} top cells, expected 1")
        layouts.append((layout, tops[0]))
    layers = set()
    for layout, _ in layouts:
        layers |= {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}
    differ = []
    for layer, datatype in sorted(layers):
        regions = []
        for layout, top in layouts:
            region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
            regions.append(region.transformed(db.ICplxTrans(layout.dbu / 0.001)))
        if not (regions[0] ^ regions[1]).is_empty():
            differ.append(f"{layer}/{datatype}")
    if differ:
        raise NisotError(f"{first} and {second} differ on the layers {', '.join(differ)}")


# OWN SWEEPS OF THE FIGURES
def _polarity(polarity):
    if polarity not in OUTPUT_SENSE:
        raise NisotError(f"no mirror of polarity {polarity!r}")
    return polarity


def row_vout(polarity, vdd):
    """Vout of the gradient and mismatch rows, 0.5 V from the rail that the output drives towards."""
    return vdd - OUTPUT_BELOW_VDD if _polarity(polarity) == "nmos" else OUTPUT_BELOW_VDD


def error_window(polarity, vdd):
    """Lowest and highest Vout of the systematic error and Rout rows."""
    return (WINDOW_LOW_V, vdd) if _polarity(polarity) == "nmos" else (0.0, vdd - WINDOW_LOW_V)


def sweep_curve(plot, polarity, vdd, step_v, where):
    """Vout and Iout of a dc sweep of Vout from 0 V to VDD, with Iout in the mirror's own sense."""
    sense = OUTPUT_SENSE[_polarity(polarity)]
    try:
        vout, current = (np.asarray(plot[name], dtype=float) for name in ("v(iout)", "i(vout)"))
    except (KeyError, NisotError) as error:
        raise NisotError(f"{where}: the sweep lacks a vector ({error})") from None
    expected = round(vdd / step_v) + 1
    if len(vout) != expected or len(current) != expected or abs(vout[0]) > 1e-6 or abs(vout[-1] - vdd) > 1e-6:
        raise NisotError(f"{where}: {len(vout)} points from {vout[0]:g} V to {vout[-1]:g} V, expected {expected} "
                         f"from 0 V to {vdd:g} V")
    if not np.all(np.isfinite(current)):
        raise NisotError(f"{where}: Iout is not finite at every point")
    return vout, sense * current


def hold_sweep(vout, iout, iin_a, vdd, polarity, where, tolerance=SWEEP_TOLERANCE):
    """Hand check of a sweep's sense and ends.

    At the rows' output point Iout must equal Iin, since the mirror's ratio is 1. Where Vout reaches
    the rail of the mirror's sources the output device has no voltage left, so Iout must be under
    half of Iin there.
    """
    point = row_vout(polarity, vdd)
    hold_close(float(np.interp(point, vout, iout)), iin_a, tolerance, f"{where}, Iout at Vout = {point:g} V against Iin")
    edge, starved = (0.0, iout[0]) if polarity == "nmos" else (vdd, iout[-1])
    if abs(starved) >= iin_a / 2:
        raise NisotError(f"{where}: Iout is {starved * 1e6:.4g} uA at Vout = {edge:g} V, where the output device has "
                         f"no voltage left; it must be under half of Iin")


# GRADIENT STUDY
def study_run(runs, variant, corner, temp_c):
    """The one run of the study of a variant at a corner and temperature."""
    chosen = [run for run in runs if run.variant == variant and run.point.corner == corner and run.point.temp_c == temp_c]
    if len(chosen) != 1:
        raise NisotError(f"the gradient study holds {len(chosen)} runs of the {variant} mirror at {corner} "
                         f"{temp_c:g} degC, expected 1")
    return chosen[0]


def direction_changes(bench, span_c, where):
    """Signed change of Iout in % of Iin in each direction of the field, from a study run's bench figures."""
    found = {}
    for direction in DIRECTIONS:
        value = bench.get(f"field {span_c:g} C {direction}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NisotError(f"{where}: the gradient study holds no figure for direction {direction} at {span_c:g} C")
        found[direction] = float(value)
    return found


def worst_direction(changes):
    """The direction of the largest change of Iout, either sign, and its change; the lower direction on a tie."""
    if not changes:
        raise NisotError("no direction to choose from")
    direction = max(sorted(changes), key=lambda item: abs(changes[item]))
    return direction, changes[direction]


def row_recorded(values, row):
    """Whether sign-off recorded any value of the row."""
    return any(name == row for name, _, _, _ in values)
