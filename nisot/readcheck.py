import csv
import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import files, readpath
from .errors import NisotError

ROWS = ("trip_resistance", "trip_mismatch", "trip_bias")
PARAMETERS = ("temp", "vdd", "iin_ua")
TYPICAL = "tt"              # the process of the corner that a mismatch row samples
SAME_TRIP_PCT = 1e-9


@dataclass(frozen=True)
class Row:
    name: str
    samples: int            # 0 for a row without mismatch
    points: frozenset       # keys (corner, temp, vdd, iin_ua, sample)


def key(corner, temp, vdd, iin_ua, sample=None):
    return (str(corner), round(float(temp), 6), round(float(vdd), 6), round(float(iin_ua), 6), sample)


def describe(point):
    corner, temp, vdd, iin_ua, sample = point
    return readpath.label((corner, temp, vdd), iin_ua, sample)


def _order(point):
    return point[:4] + (point[4] or 0,)


# SPECIFICATION
def _list(value):
    return value if isinstance(value, list) else [value]


def _numbers(values, what):
    try:
        found = [float(value) for value in values]
    except (TypeError, ValueError):
        found = []
    if not found or not all(math.isfinite(value) for value in found) or any(isinstance(v, bool) for v in values):
        raise NisotError(f"{what} holds {values!r}, not numbers")
    return found


def expected_rows(limits_path, nominal_ua):
    """The points of the three read path rows, each with its bias and sample."""
    data = files.read_toml(limits_path, "limits file")
    corners = data.get("corner", [])
    names = [corner.get("name") for corner in corners if isinstance(corner, dict)]
    if not names or len(names) != len(corners):
        raise NisotError(f"{limits_path} names no corners")
    rows = []
    for name in ROWS:
        specs = [spec for spec in data.get("spec", []) if isinstance(spec, dict) and spec.get("name") == name]
        if len(specs) != 1:
            raise NisotError(f"{limits_path} holds {len(specs)} rows named {name}")
        spec, where = specs[0], f"{limits_path}: row {name}"
        at = spec.get("at", {})
        if not isinstance(at, dict):
            raise NisotError(f"{where}: at is not a table")
        unknown = sorted(set(at) - set(PARAMETERS))
        if unknown:
            raise NisotError(f"{where} sets {', '.join(unknown)}, which the readpath bench does not take")
        if "temp" not in at or "vdd" not in at:
            raise NisotError(f"{where} names no temperatures or supplies")
        temps = _numbers(_list(at["temp"]), f"{where} temp")
        vdds = _numbers(_list(at["vdd"]), f"{where} vdd")
        biases = _numbers(_list(at["iin_ua"]), f"{where} iin_ua") if "iin_ua" in at else [nominal_ua]
        if any(value <= 0 for value in biases):
            raise NisotError(f"{where} asks for a bias current that is not positive")

        samples = spec.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise NisotError(f"{where} holds samples = {samples!r}")
        if "corners" in spec:
            chosen = _list(spec["corners"])
            strange = [corner for corner in chosen if corner not in names]
            if strange:
                raise NisotError(f"{where} names corners {strange} that the limits file does not define")
        elif samples:
            chosen = [corner["name"] for corner in corners if corner.get("process") == TYPICAL]
            if len(chosen) != 1:
                raise NisotError(f"{limits_path} holds {len(chosen)} corners of process {TYPICAL} for the samples of {name}")
        else:
            chosen = names
        numbers = range(1, samples + 1) if samples else [None]
        points = frozenset(key(corner, temp, vdd, bias, sample) for corner in chosen for temp in temps for vdd in vdds
                           for bias in biases for sample in numbers)
        rows.append(Row(name, samples, points))
    return rows


# SIGN-OFF'S VALUES
STATISTIC = re.compile(r"(\S+) of (\d+) samples")


def _where(text, nominal_ua):
    """A point of values.csv, such as 'ss iin_ua=18.0 temp=125 vdd=5.5' or 'tt temp=27 vdd=3.0, 3sigma of 40 samples'."""
    head, _, tail = text.partition(", ")
    words = head.split()
    if not words:
        raise ValueError("an empty point")
    pairs = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(pairs) != len(words) - 1 or sorted(pairs) != sorted(set(pairs) & set(PARAMETERS)) or \
            "temp" not in pairs or "vdd" not in pairs:
        raise ValueError(f"the point '{text}'")
    count = 0
    if tail:
        match = STATISTIC.fullmatch(tail)
        if not match:
            raise ValueError(f"the statistic of '{text}'")
        count = int(match[2])
    return key(words[0], pairs["temp"], pairs["vdd"], pairs.get("iin_ua", nominal_ua)), count


def run_values(values_path, nominal_ua):
    """What sign-off recorded for each read path row: a value a point, or the sample count of a statistic."""
    found = {name: {} for name in ROWS}
    try:
        with open(values_path, newline="") as stream:
            for entry in csv.DictReader(stream):
                if entry.get("row") not in ROWS:
                    continue
                point, count = _where(entry.get("where") or "", nominal_ua)
                value = float(entry["value"])
                if not math.isfinite(value):
                    raise ValueError(f"the value {entry['value']!r}")
                table = found[entry["row"]]
                if count:
                    if table.get(point, count) != count:
                        raise ValueError(f"two sample counts at '{entry['where']}'")
                    table[point] = count
                elif point in table:
                    raise ValueError(f"two values at '{entry['where']}'")
                else:
                    table[point] = value
    except OSError as error:
        raise NisotError(f"cannot read {values_path} ({error})") from None
    except (ValueError, KeyError, TypeError, csv.Error) as error:
        raise NisotError(f"{values_path} is garbled ({error})") from None
    return found


# RECORDS OF THE BENCH
def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
        sample = record["sample"]
        if sample is not None and (isinstance(sample, bool) or not isinstance(sample, int) or sample < 1):
            raise ValueError(f"sample {sample!r}")
        bias = float(record["iin_ua"])
        if not math.isfinite(bias) or bias <= 0:
            raise ValueError(f"iin_ua {bias!r}")
        point = key(record["corner"], record["temp"], record["vdd"], bias, sample)
        if not all(math.isfinite(value) for value in point[1:4]) or not isinstance(record["corner"], str):
            raise ValueError(f"the point {point}")
        if not math.isfinite(float(record["trip_error_pct"])):
            raise ValueError("trip_error_pct is not finite")
        for name in readpath.READS:
            item = record["reads"][name]
            if item["right"] not in (0, 1) or not math.isfinite(float(item["decision_ns"])):
                raise ValueError(f"read {name} holds {item}")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise NisotError(f"{path} is not a readpath record ({error})") from None
    return point, record


def run_records(run_folder):
    found = defaultdict(list)
    for path in sorted((Path(run_folder) / "spec" / readpath.BENCH).glob(f"*/{readpath.RECORD}")):
        point, record = load_record(path)
        found[point].append((path.parent.name, record))
    return found


# CHECK
def _same_everywhere(records):
    trips = [record["trip_error_pct"] for record in records]
    return len(trips) > 1 and max(trips) - min(trips) <= SAME_TRIP_PCT


def check_run(run_folder, limits_path, read):
    """Holds every point of the last sign-off run of the readpath bench to its read decisions."""
    run_folder = Path(run_folder)
    nominal = readpath.bias_of(read, None)
    rows = expected_rows(limits_path, nominal)
    values = run_values(run_folder / "spec" / "values.csv", nominal)
    records = run_records(run_folder)
    row_of = {point: row for row in rows for point in row.points}

    lines, failed = [], False
    single = {point for row in rows if not row.samples for point in values[row.name]}
    for point in sorted(set(row_of) | set(records) | single, key=_order):
        row, here = row_of.get(point), records.get(point, [])
        found = []
        if row is None:
            found.append("the specification names no such point")
        elif row.samples:
            count = values[row.name].get(point[:4] + (None,))
            if count is None:
                found.append(f"sign-off recorded no {row.name} statistic here")
            elif count != row.samples:
                found.append(f"sign-off recorded {row.name} over {count} samples, the specification {row.samples}")
        elif point not in values[row.name]:
            found.append(f"sign-off recorded no {row.name} value here")
        elif len(here) == 1 and abs(here[0][1]["trip_error_pct"] - values[row.name][point]) > \
                1e-6 * max(1.0, abs(values[row.name][point])):
            found.append(f"the record reads {here[0][1]['trip_error_pct']:g} % where sign-off recorded "
                         f"{values[row.name][point]:g} %")
        if row is not None and not here:
            found.append(f"no {readpath.RECORD} from the bench here")
        if len(here) > 1:
            found.append(f"{len(here)} records of this point, in {', '.join(folder for folder, _ in here)}")
        for _, record in here:
            found += readpath.problems(record, read.decision_ns)

        failed |= bool(found)
        shown = "" if not here else "  ".join(
            f"{name} bit {'right' if here[0][1]['reads'][name]['right'] else 'WRONG'} in "
            f"{here[0][1]['reads'][name]['decision_ns']:.3g} ns" for name in readpath.READS)
        lines.append(f"{describe(point):34} {'FAIL' if found else 'pass'}  {shown}" +
                     "".join(f"\n    {item}" for item in found))

    # A statistic at a point that no sample of its row runs
    for row in rows:
        if not row.samples:
            continue
        sampled = {point[:4] + (None,) for point in row.points}
        for point in sorted(set(values[row.name]) - sampled, key=_order):
            failed = True
            lines.append(f"{describe(point):34} FAIL\n    sign-off recorded {row.name} where the specification "
                         "names no such point")

    # Samples that all agree draw no mismatch, and biases that all agree are not applied.
    for row in rows:
        groups = defaultdict(list)
        for point in row.points:
            group = point[:4] if row.samples else point[:3]
            groups[group] += [record for _, record in records.get(point, [])]
        for group, here in sorted(groups.items()):
            if not _same_everywhere(here):
                continue
            failed = True
            where = readpath.label(group[:3], group[3] if row.samples else None)
            trip = here[0]["trip_error_pct"]
            if row.samples:
                lines.append(f"{where:34} FAIL\n    all {len(here)} samples read {trip:g} %, so they draw no mismatch")
            else:
                lines.append(f"{where:34} FAIL\n    every bias of {row.name} reads {trip:g} %, so the bench ignores the bias")

    counts = ", ".join(f"{len(row.points)} {row.name}" for row in rows)
    verdict = "FAIL" if failed else "PASS"
    lines.append(f"{verdict}: {len(row_of)} points ({counts}), read decisions within {read.decision_ns:g} ns")
    return not failed, "\n".join(lines)


def command(arguments):
    passed, text = check_run(arguments.run_folder, arguments.limits, readpath.load(arguments))
    print(text)
    return 0 if passed else 1
