import csv
import math
from pathlib import Path

from .errors import NisotError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
DEFAULT_FOLDER = Path("build/signoff/nisot.sim.dc/spec")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"{path} not found; run the benches first (make benches)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise NisotError(f"{path}: header is {rows[0] if rows else 'missing'}, expected {','.join(COLUMNS)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise NisotError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        record = dict(zip(COLUMNS, fields))
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise NisotError(f"{path} line {number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(record["value"]):
            raise NisotError(f"{path} line {number}: value {record['value']} is not finite")
        values.append(record)
    if not values:
        raise NisotError(f"{path} holds no values")
    return values


def summarise(values):
    """One line a row: count, least and greatest with the point of each."""
    rows = {}
    for record in values:
        rows.setdefault((record["row"], record["unit"], record["netlist"]), []).append(record)
    lines = ["| row | points | least | at | greatest | at | unit | netlist |", "|---|---|---|---|---|---|---|---|"]
    for (row, unit, netlist), records in rows.items():
        least = min(records, key=lambda record: record["value"])
        greatest = max(records, key=lambda record: record["value"])
        lines.append(f"| {row} | {len(records)} | {least['value']:.6g} | {least['where']} | "
                     f"{greatest['value']:.6g} | {greatest['where']} | {unit} | {netlist} |")
    return "\n".join(lines)


def print_summary(folder=DEFAULT_FOLDER):
    folder = Path(folder)
    print(summarise(read_values(folder / "values.csv")))
    print(f"Limits and the verdict of each row are in signoff's own table, {folder / 'table.md'}.\n")
