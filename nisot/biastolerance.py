import json
import math
import subprocess
from pathlib import Path

from . import files, readcheck, readpath, spice
from .errors import NisotError

ROW = "trip_bias"
RESOLUTION_UA = 0.001       # the window is rounded inwards to this
FLOOR = 0.25                # the search runs from the nominal bias down to this share of it
CEILING = 4.0               # and up to this multiple
SCAN = 12                   # evenly spaced biases that find the first crossing
STEPS = 16                  # bisections after the scan
AGREEMENT_PCT = 100 * readpath.RESOLUTION   # bench against balance at the ends, the bench's resolution
GENERATED_BY = "python3 -m nisot bias-tolerance"


def row_window(limits_path):
    """The limits of the bias row and the corner points it names."""
    data = files.read_toml(limits_path, "limits file")
    specs = [spec for spec in data.get("spec", []) if isinstance(spec, dict) and spec.get("name") == ROW]
    if len(specs) != 1:
        raise NisotError(f"{limits_path} holds {len(specs)} rows named {ROW}")
    low, high = specs[0].get("min"), specs[0].get("max")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (low, high)) or low != -high \
            or high <= 0:
        raise NisotError(f"{limits_path}: the row {ROW} has no window of -/+ a limit")
    rows = {row.name: row for row in readcheck.expected_rows(limits_path, 1.0)}
    points = sorted({point[:3] for point in rows[ROW].points})
    return float(low), float(high), points


def crossing(error_at, start_ua, end_ua, low_pct, high_pct, scan=SCAN, steps=STEPS):
    """The last bias from start towards end at which the trip error stays within low to high."""
    def inside(error):
        return low_pct <= error <= high_pct

    first = error_at(start_ua)
    if not inside(first):
        raise NisotError(f"the trip error is already {first:+.3f} % at {start_ua:g} uA, outside {low_pct:g} % to "
                         f"{high_pct:g} %")
    good, bad = start_ua, None
    for index in range(1, scan + 1):
        bias = start_ua + (end_ua - start_ua) * index / scan
        if not inside(error_at(bias)):
            bad = bias
            break
        good = bias
    if bad is None:
        raise NisotError(f"the trip error stays within {low_pct:g} % to {high_pct:g} % from {start_ua:g} uA to "
                         f"{end_ua:g} uA, so the search holds no bound")
    for _ in range(steps):
        middle = (good + bad) / 2
        if inside(error_at(middle)):
            good = middle
        else:
            bad = middle
    return good, error_at(good)


def tolerance(evaluators, nominal_ua, low_pct, high_pct):
    """The bias window that holds every point, the two points that bind it, and each point's bounds."""
    bounds = {}
    for point, error_at in evaluators.items():
        least = crossing(error_at, nominal_ua, FLOOR * nominal_ua, low_pct, high_pct)
        greatest = crossing(error_at, nominal_ua, CEILING * nominal_ua, low_pct, high_pct)
        bounds[point] = (least, greatest)
    if not bounds:
        raise NisotError("no corner point to search")
    lower = max(bounds, key=lambda point: bounds[point][0][0])
    upper = min(bounds, key=lambda point: bounds[point][1][0])
    return (bounds[lower][0][0], bounds[upper][1][0]), (lower, upper), bounds


def _commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise NisotError(f"git describe failed ({error})") from None
    return done.stdout.strip()


def _balance_error(netlist, folder, read, point):
    cache = {}

    def error_at(iin_ua):
        if iin_ua not in cache:
            value, _ = readpath.balance_at(netlist, Path(folder) / f"iin_{iin_ua:.6f}", read, point, iin_ua)
            cache[iin_ua] = 100 * (value - read.r_nominal_ohm) / read.r_nominal_ohm
        return cache[iin_ua]

    return error_at


def _entry(point, iin_ua, error, method):
    corner, temp, vdd = point
    return {"corner": corner, "temp": temp, "vdd": vdd, "iin_ua": round(iin_ua, 4), "trip_error_pct": round(error, 4),
            "method": method}


def command(arguments):
    read = readpath.load(arguments)
    nominal = readpath.bias_of(read, None)
    low, high, points = row_window(arguments.limits)
    work = Path(arguments.work)
    evaluators = {point: _balance_error(arguments.netlist, work / "balance" / readpath.label(point).replace(" ", "_"),
                                        read, point) for point in points}
    (least, greatest), (lower, upper), bounds = tolerance(evaluators, nominal, low, high)
    least = math.ceil(least / RESOLUTION_UA) * RESOLUTION_UA
    greatest = math.floor(greatest / RESOLUTION_UA) * RESOLUTION_UA

    entries = []
    for point in points:
        for (bias, error) in bounds[point]:
            entries.append(_entry(point, bias, error, "balance"))
            print(f"{readpath.label(point, bias):28} balance {error:+.3f} %")

    # Confirmation on the bench at both ends of the window
    error_at_end = {(lower, least): evaluators[lower](least), (upper, greatest): evaluators[upper](greatest)}
    failed = []
    for point, bias in ((lower, least), (upper, greatest)):
        folder = work / "bench" / readpath.label(point, bias).replace(" ", "_")
        folder.mkdir(parents=True, exist_ok=True)
        header = files.write_text(folder / readpath.HEADER,
                                  spice.header(spice.corner(point[0], vdd=point[2], temp=point[1])))
        found, decisions, record = readpath.bench(arguments.netlist, header, folder, read, point[2], point, bias)
        entries.append(_entry(point, bias, found.error_pct, "bench"))
        print(f"{readpath.label(point, bias):28} bench   {found.error_pct:+.3f} %")
        if abs(found.error_pct - error_at_end[point, bias]) > AGREEMENT_PCT:
            failed.append(f"the bench reads {found.error_pct:+.3f} % at {readpath.label(point, bias)}, where the "
                          f"balance reads {error_at_end[point, bias]:+.3f} %")
        failed += [f"{readpath.label(point, bias)}: {item}" for item in readpath.problems(record, read.decision_ns)]
    if failed:
        raise NisotError("; ".join(failed))

    result = {"generated_by": GENERATED_BY, "commit": _commit(), "limit_pct": high, "least_ua": round(least, 4),
              "greatest_ua": round(greatest, 4), "points": entries}
    files.write_text(arguments.out, json.dumps(result, indent=1) + "\n")
    print(f"bias from {least:.3f} uA to {greatest:.3f} uA holds the trip within {low:g} % to {high:g} %; "
          f"wrote {arguments.out}")
    return 0
