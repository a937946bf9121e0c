import hashlib
import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import design, files, readpath, records
from .errors import NisotError

VERDICTS = {
    "PASS": "The run ended with SIGNOFF PASS, so the block is signed off.",
    "OPEN": "The run ended with SIGNOFF OPEN, because the rows in signoff/pending are still open, so the block is not signed off yet.",
    "FAIL": "The run ended with SIGNOFF FAIL, so an item failed that signoff/pending does not hold.",
}
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
READ_ROWS = ("trip_resistance", "trip_mismatch", "trip_bias")
FIGURES = ("iout_vout", "gradient", "mismatch", "layout", "trip_temperature", "trip_mismatch")
PMOS_FIGURES = ("iout_vout_pmos", "gradient_pmos", "mismatch_pmos", "layout_pmos")
# A figure that may be left out, with the row of the pmos run that must then be unmeasured
LEFT_OUT_ROWS = {"gradient_pmos": "gradient"}
BIAS_POINT = {"corner": str, "temp": float, "vdd": float, "iin_ua": float, "trip_error_pct": float, "method": str}
PRECHARGE_POINT = {"corner": str, "temp": float, "vdd": float, "low_after_high_ns": float, "high_after_low_ns": float,
                   "least_precharge_ns": float, "static_ua": float, "mean_ua": float, "period_ns": float}
HAND_CHECK = {"corner": str, "temp": float, "vdd": float, "simulated_ns": float, "hand_ns": float,
              "resistance_ohm": float, "capacitance_f": float, "drain_ns": float, "preamp_ns": float,
              "preamp_charge_c": float, "tail_current_a": float, "ratio": float}
RATIO_TOLERANCE = 0.02      # ratio of the hand check against hand_ns / simulated_ns


# SIGNOFF'S TABLE AND REPORT
def _cells(line):
    """Cells of one Markdown table line; signoff escapes a bar inside a cell as \\|."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        raise NisotError(f"not a table line: {line!r}")
    inner = inner[1:-1].replace("\\|", "\0")
    return [cell.strip().replace("\0", "|") for cell in inner.split("|")]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"{path} not found; make the signoff run first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != TABLE_HEAD:
        raise NisotError(f"{path}: expected signoff's spec table with the columns {', '.join(TABLE_HEAD)}")
    rows = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(TABLE_HEAD):
            raise NisotError(f"{path}: {len(cells)} cells in {line!r}, expected {len(TABLE_HEAD)}")
        rows.append(dict(zip(TABLE_HEAD, cells)))
    return rows


def row_names(limits_path):
    """Name and cell of each row of the limits file, by the words that signoff's table prints."""
    limits = files.read_toml(limits_path, "limits file")
    return {spec["about"]: (spec["name"], spec.get("cell", "")) for spec in limits.get("spec", [])}


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"{path} not found; make the signoff run first")
    try:
        report = json.loads(path.read_text())
        return report["version"], report["verdict"], report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NisotError(f"{path}: not a signoff report ({error})") from None


def report_inputs(path):
    try:
        inputs = json.loads(Path(path).read_text())["inputs"]
        if not isinstance(inputs, dict) or not inputs:
            raise TypeError("no inputs")
        return {str(name): str(digest) for name, digest in inputs.items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise NisotError(f"{path}: the signoff report lists no hashed inputs ({error})") from None


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise NisotError(f"cannot read {path} ({error})") from None


# COMMIT OF THE RUN
def _git(repo, *arguments):
    try:
        done = subprocess.run(["git", *arguments], cwd=repo, capture_output=True)
    except OSError as error:
        raise NisotError(f"git cannot run ({error})") from None
    return done


def held_commit(inputs, commit, repo="."):
    """The full hash of commit, after every committed input that the run hashed is found equal in it.

    signoff's report names no commit, so the commit is given by hand and held to the run's inputs.
    """
    done = _git(repo, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if done.returncode != 0:
        raise NisotError(f"{commit!r} is not a commit of the checkout in {repo}")
    full = done.stdout.decode().strip()
    listed = _git(repo, "ls-tree", "-r", "--name-only", full)
    if listed.returncode != 0:
        raise NisotError(f"git cannot list the files of {full[:7]}")
    tracked = set(listed.stdout.decode().splitlines())
    held, differ = 0, []
    for name, digest in sorted(inputs.items()):
        if name not in tracked:
            continue
        blob = _git(repo, "show", f"{full}:{name}")
        if blob.returncode != 0 or hashlib.sha256(blob.stdout).hexdigest() != digest:
            differ.append(name)
        held += 1
    if not held:
        raise NisotError(f"none of the run's hashed inputs is a file of commit {full[:7]}, so the run cannot be held to it")
    if differ:
        raise NisotError(f"the signoff run was not made on commit {full[:7]}: {len(differ)} of its inputs differ "
                         f"there ({', '.join(differ[:3])})")
    return full


def short(commit):
    return commit[:7]


def script_commit(repo="."):
    """The checkout's own commit, for a run that this checkout makes itself."""
    done = _git(repo, "describe", "--always", "--dirty", "--abbrev=7")
    if done.returncode != 0:
        raise NisotError("no git checkout, so the run cannot name its commit")
    return done.stdout.decode().strip()


# DATA FILES
def _json(path, what):
    text = files.read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NisotError(f"{what} {path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise NisotError(f"{what} {path} does not hold a JSON object")
    return data


def _fields(entry, shape, where):
    if not isinstance(entry, dict):
        raise NisotError(f"{where} is not a JSON object")
    found = {}
    for key, kind in shape.items():
        if key not in entry:
            raise NisotError(f"{where} has no {key}")
        value = entry[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise NisotError(f"{where}: {key} is {value!r}, not a finite number")
            value = float(value)
        elif not isinstance(value, str) or not value.strip():
            raise NisotError(f"{where}: {key} is {value!r}, not a word")
        found[key] = value
    return found


def _provenance(data, path):
    return _fields(data, {"generated_by": str, "commit": str}, str(path))


def _points(data, shape, path):
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise NisotError(f"{path} lists no points")
    return [_fields(entry, shape, f"{path} point {number}") for number, entry in enumerate(points, start=1)]


def read_bias_tolerance(path, nominal_ua):
    data = _json(path, "bias tolerance")
    found = _provenance(data, path)
    found.update(_fields(data, {"limit_pct": float, "least_ua": float, "greatest_ua": float}, str(path)))
    if found["limit_pct"] <= 0:
        raise NisotError(f"{path}: limit_pct is {found['limit_pct']:g}")
    if not found["least_ua"] <= nominal_ua <= found["greatest_ua"]:
        raise NisotError(f"{path}: the bias window {found['least_ua']:g} to {found['greatest_ua']:g} uA does not "
                         f"hold the design's {nominal_ua:g} uA")
    found["points"] = _points(data, BIAS_POINT, path)
    return found


def read_precharge(path):
    data = _json(path, "precharge")
    found = _provenance(data, path)
    found["points"] = _points(data, PRECHARGE_POINT, path)
    for number, point in enumerate(found["points"], start=1):
        times = [point[key] for key in PRECHARGE_POINT if key.endswith("_ns")]
        if min(times) <= 0 or point["static_ua"] < 0 or point["mean_ua"] < 0:
            raise NisotError(f"{path} point {number}: a time that is not positive or a negative current")
        if point["least_precharge_ns"] < max(point["low_after_high_ns"], point["high_after_low_ns"]):
            raise NisotError(f"{path} point {number}: least_precharge_ns is shorter than a read of the opposite bit needs")
    hand = _fields(data.get("hand_check"), HAND_CHECK, f"{path} hand_check")
    if min(hand["simulated_ns"], hand["hand_ns"], hand["resistance_ohm"], hand["capacitance_f"]) <= 0:
        raise NisotError(f"{path} hand_check: a time, resistance or capacitance that is not positive")
    if abs(hand["ratio"] - hand["hand_ns"] / hand["simulated_ns"]) > RATIO_TOLERANCE * hand["ratio"]:
        raise NisotError(f"{path} hand_check: ratio {hand['ratio']:g} is not hand_ns / simulated_ns")
    found["hand_check"] = hand
    return found


def read_figures(path, runs):
    """Captions of the datasheet figures, from the list that doc/datasheet_plots.py writes beside them.

    runs maps each configuration to its report and the full commit that the run was held to.
    """
    data = _json(path, "figure list")
    found = _fields(data, {"generated_by": str, "commit": str}, str(path))
    listed = data.get("runs")
    if not isinstance(listed, dict):
        raise NisotError(f"{path} names no signoff runs")
    for config, (report_path, run_commit) in runs.items():
        entry = _fields(listed.get(config), {"commit": str, "report_sha256": str}, f"{path} run {config}")
        if entry["report_sha256"] != sha256(report_path):
            raise NisotError(f"the figures of {path} were made from another signoff run than {report_path}; "
                             "run make figures again")
        if entry["commit"] != run_commit:
            raise NisotError(f"the figures of {path} name the commit {short(entry['commit'])} for the run of "
                             f"{config}, not {short(run_commit)}")
    entries = data.get("figures")
    if not isinstance(entries, dict):
        raise NisotError(f"{path} lists no figures")
    left_out = data.get("left_out", {})
    if not isinstance(left_out, dict):
        raise NisotError(f"{path}: left_out is not a JSON object")
    figures = {}
    for name in FIGURES + PMOS_FIGURES:
        if name in left_out:
            if name not in LEFT_OUT_ROWS:
                raise NisotError(f"{path} leaves out the figure {name}, which the datasheet must show")
            if name in entries:
                raise NisotError(f"{path} both lists and leaves out the figure {name}")
            reason = left_out[name]
            if not isinstance(reason, str) or not reason.strip() or "\n" in reason:
                raise NisotError(f"{path} leaves out the figure {name} without a reason of one line")
            continue
        entry = _fields(entries.get(name), {"file": str, "caption": str}, f"{path} figure {name}")
        if "\n" in entry["caption"]:
            raise NisotError(f"{path} figure {name}: the caption is more than one line")
        figures[name] = entry
    unknown = sorted(set(entries) - set(FIGURES + PMOS_FIGURES)) + sorted(set(left_out) - set(FIGURES + PMOS_FIGURES))
    if unknown:
        raise NisotError(f"{path} names figures that the datasheet does not show: {', '.join(unknown)}")
    return found, figures, left_out


# RENDERING
def _figure(sheet, name, target):
    entry = sheet["figures"][name]
    if not (Path(target).parent / entry["file"]).is_file():
        raise NisotError(f"figure {entry['file']} not found beside {target}; run make figures")
    return [f"![{name.replace('_', ' ')}]({entry['file']})", "", entry["caption"], ""]


def _row_line(row, name):
    worst = row["Worst"] or "not measured"
    return f"| {name} | {row['Limit']} | {worst} | {row['Unit']} | {row['Where'] or '-'} | {row['Status']} |"


def _read_section(sheet, rows, target):
    bias, precharge = sheet["bias"], sheet["precharge"]
    lines = [
        "## Read path",
        "",
        "`otp_read` is held to its rows on the schematic netlist, since its layout is for a later release. "
        "R_trip is the bit resistance at which the read decision changes, and each row gives "
        "(R_trip - R_nominal) / R_nominal.",
        "",
        "| row | limit | worst | unit | where | least | greatest | status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in READ_ROWS:
        row = rows[name]
        lines.append(f"| {name} | {row['Limit']} | {row['Worst'] or 'not measured'} | {row['Unit']} | "
                     f"{row['Where'] or '-'} | {row['Least'] or '-'} | {row['Greatest'] or '-'} | {row['Status']} |")
    lines.append("")
    lines += _figure(sheet, "trip_temperature", target) + _figure(sheet, "trip_mismatch", target)

    lines += ["### Bias current", ""]
    lines += [f"With the trip held within ±{bias['limit_pct']:g} %, the bias current may lie from "
              f"{bias['least_ua']:g} uA to {bias['greatest_ua']:g} uA (`{bias['generated_by']}` on commit "
              f"{bias['commit']}).", "",
              "| corner | temperature (°C) | VDD (V) | bias (uA) | trip error (%) | method |", "|---|---|---|---|---|---|"]
    for point in bias["points"]:
        lines.append(f"| `{point['corner']}` | {point['temp']:g} | {point['vdd']:.1f} | {point['iin_ua']:g} | "
                     f"{point['trip_error_pct']:+.2f} | {point['method']} |")

    longest = max(precharge["points"], key=lambda point: point["least_precharge_ns"])
    hand = precharge["hand_check"]
    lines += ["", "### Precharge time and supply current", "",
              f"The least precharge time is the time from a read of the opposite bit to a right read. It is longest, "
              f"{longest['least_precharge_ns']:g} ns, at `{longest['corner']}` {longest['temp']:g} °C "
              f"{longest['vdd']:.1f} V (`{precharge['generated_by']}` on commit {precharge['commit']}). It holds for "
              f"reads of {readpath.READS['low']:g} and {readpath.READS['high']:g} R_nominal. A bit 10 % either side of "
              f"the trip, read after a bit of the opposite extreme, reads wrong at these times, and a bit nearer the "
              f"trip needs longer still.", "",
              "| corner | temperature (°C) | VDD (V) | low after high (ns) | high after low (ns) | least precharge (ns) | "
              "static current (uA) | mean current (uA) | period (ns) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for point in precharge["points"]:
        lines.append(f"| `{point['corner']}` | {point['temp']:g} | {point['vdd']:.1f} | {point['low_after_high_ns']:g} | "
                     f"{point['high_after_low_ns']:g} | {point['least_precharge_ns']:g} | {point['static_ua']:g} | "
                     f"{point['mean_ua']:g} | {point['period_ns']:g} |")
    lines += ["", f"As a hand check at `{hand['corner']}` {hand['temp']:g} °C {hand['vdd']:.1f} V, the drain settles "
              f"through {hand['resistance_ohm'] / 1e3:.4g} kohm and {hand['capacitance_f'] * 1e15:.3g} fF in "
              f"{hand['drain_ns']:.3g} ns, and the preamplifier's tail of {hand['tail_current_a'] * 1e6:.3g} uA slews "
              f"{hand['preamp_charge_c'] * 1e12:.3g} pC off its output in {hand['preamp_ns']:.3g} ns. The sum, "
              f"{hand['hand_ns']:.3g} ns, stands against {hand['simulated_ns']:.4g} ns simulated, a ratio of hand to simulation of "
              f"{hand['ratio']:.3g}, so the preamplifier and not the drain sets the precharge time."]
    return lines


def _rows_by_name(table, names):
    rows = {}
    for row in table:
        if row["Row"] not in names:
            raise NisotError(f"signoff's table has a row that the limits file does not describe: {row['Row']!r}")
        rows[names[row["Row"]][0]] = row
    return rows


def _checks_table(checks):
    lines = ["| check | status | result |", "|---|---|---|"]
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise NisotError(f"the signoff report has no {check} check")
        try:
            items = checks[check].get("items", [])
            text = "; ".join(f"{item['name']}: {item['text']}" for item in items) or "no item"
            lines.append(f"| {check} | {checks[check]['status']} | {text} |")
        except (KeyError, TypeError, AttributeError) as error:
            raise NisotError(f"the {check} check of the signoff report is garbled ({error!r})") from None
    return lines


def _verdict(verdict):
    return VERDICTS.get(verdict, "The run ended with SIGNOFF " + verdict + ".")


def render(sheet, table, names, target):
    mirror, version, verdict, checks = sheet["mirror"], sheet["version"], sheet["verdict"], sheet["checks"]
    rows = _rows_by_name(table, names)
    missing = [name for name in READ_ROWS if name not in rows]
    if missing:
        raise NisotError(f"signoff's table has no row {', '.join(missing)}")

    lines = [
        "<!-- Generated by nisot datasheet from the last signoff runs; do not edit. -->",
        f"# {mirror.cell} and {sheet['pmos']['mirror'].cell} datasheet",
        "",
        f"The specification rows below were printed by `signoff run signoff/nisot.toml` (signoff {version}) on commit "
        f"{short(sheet['commit'])}, on the netlist extracted from the layout. {_verdict(verdict)} "
        "The where column names the corner, temperature and supply of each worst value. The run's report names "
        "no commit, so the commit is given to `nisot datasheet` and held to the hashes of the run's committed inputs.",
        "",
        "## Devices",
        "",
        "| device | W (um) | L (um) | fingers |",
        "|---|---|---|---|",
        f"| each half of 1 and 2 (1, 1', 2, 2') | {mirror.half.w_um:g} | {mirror.half.l_um:g} | {mirror.half.fingers} |",
        f"| 3 and 4, each in an isolated p-well | {mirror.cascode.w_um:g} | {mirror.cascode.l_um:g} | {mirror.cascode.fingers} |",
        "",
        f"Input current {mirror.iin_ua:g} uA, supply 3.0 V to 5.5 V, -40 °C to 125 °C.",
        "",
        "## Ports",
        "",
        "| pin | meaning | drawn |",
        "|---|---|---|",
        "| `iin` | input, drain and gate of 3, gate of 4 | metal 2, above the n-well stripe |",
        "| `iout` | output, drain of 4 | metal 2, on the bar joining the drains of 4 |",
        "| `vdd` | deep n-well and its n-tap ring, no current in normal operation | metal 2, over the n-tap ring |",
        "| `vss` | sources of the quad, substrate, guard ring | metal 2, over the lower side of the guard ring |",
        "",
        "The quad is point-symmetric about its centre, and its sources reach `vss` through a track on the centre line "
        "that ends on the guard ring. The top level should join `vss` at the pin, so that no current of another block "
        "flows through the ring.",
        "",
        "## Specification rows",
        "",
        "| row | limit | worst | unit | where | status |",
        "|---|---|---|---|---|---|",
    ]
    for row in table:
        name, cell = names[row["Row"]]
        if name not in READ_ROWS:
            lines.append(_row_line(row, name))
    lines.append("")
    lines += ["## Output characteristic", ""] + _figure(sheet, "iout_vout", target)
    lines += ["## Temperature gradients", ""] + _figure(sheet, "gradient", target)
    lines += ["## Mismatch", ""] + _figure(sheet, "mismatch", target)
    lines += ["## Layout", ""] + _figure(sheet, "layout", target)
    lines += ["The kit's DRC, LVS and extraction in the same signoff run:", ""] + _checks_table(checks)
    lines.append("")
    lines += _read_section(sheet, rows, target)
    lines += [""] + _pmos_section(sheet, target)
    return "\n".join(lines) + "\n"


def _pmos_section(sheet, target):
    pmos = sheet["pmos"]
    mirror, resistor = pmos["mirror"], pmos["mirror"].resistor
    rows = _rows_by_name(pmos["table"], pmos["names"])
    lines = [
        f"## {mirror.cell}",
        "",
        f"The rows of the PMOS quad were printed by `signoff run signoff/nisot_pmos.toml` (signoff {pmos['version']}) "
        f"on commit {short(pmos['commit'])}, on the netlist extracted from its layout. {_verdict(pmos['verdict'])} "
        "Its commit is given and held in the same way.",
        "",
        "### Devices",
        "",
        "| device | W (um) | L (um) | fingers |",
        "|---|---|---|---|",
        f"| each half of 1 and 2 (1, 1', 2, 2'), in one n-well at `vdd` | {mirror.half.w_um:g} | {mirror.half.l_um:g} | "
        f"{mirror.half.fingers} |",
        f"| 3 and 4, each in an n-well on its own source | {mirror.cascode.w_um:g} | {mirror.cascode.l_um:g} | "
        f"{mirror.cascode.fingers} |",
        f"| R1, `sky130_fd_pr__{resistor.model}`, from `iin` to `gate` | {resistor.w_um:g} | {resistor.l_um:g} | - |",
        "",
        f"Input current {mirror.iin_ua:g} uA, supply 3.0 V to 5.5 V, -40 °C to 125 °C. The gates of 3 and 4 sit at "
        "`iin`, and the gates of 1 and 2 sit higher by the drop of the input current across R1, so the input branch "
        "biases itself.",
        "",
        "### Ports",
        "",
        "| pin | meaning | drawn |",
        "|---|---|---|",
        "| `iin` | input, which the input current leaves into a sink; gates of 3 and 4, one end of R1 | "
        "metal 2, on the step to the upper head of R1 |",
        "| `iout` | output, drain of 4, which Iout leaves | metal 2, on the bar joining the drains of 4 |",
        "| `vdd` | sources of 1, 1', 2 and 2' and their n-well | metal 2, over the lower side of the n-tap ring |",
        "| `vss` | substrate, guard ring and the body of R1, no current in normal operation | "
        "metal 2, over the lower side of the p+ ring |",
        "",
        "### Specification rows",
        "",
        "The systematic error and Rout hold for Vout from 0 V to VDD - 1.5 V, and the gradient and mismatch rows are "
        "taken at Vout = 0.5 V.",
        "",
        "| row | limit | worst | unit | where | status |",
        "|---|---|---|---|---|---|",
    ]
    lines += [_row_line(row, pmos["names"][row["Row"]][0]) for row in pmos["table"]]
    lines.append("")
    lines += ["### Output characteristic", ""] + _figure(sheet, "iout_vout_pmos", target)
    lines += ["### Temperature gradients", ""]
    if "gradient_pmos" in sheet["left_out"]:
        row = LEFT_OUT_ROWS["gradient_pmos"]
        if row not in rows:
            raise NisotError(f"signoff's table of the pmos run has no row {row}")
        if rows[row]["Worst"]:
            raise NisotError(f"the figure list leaves out gradient_pmos, but the run of nisot_pmos measured its {row} "
                             "row; run make figures again")
        lines += [f"No figure of the gradient directions is given, because {sheet['left_out']['gradient_pmos']}.", ""]
    else:
        lines += _figure(sheet, "gradient_pmos", target)
    lines += ["### Mismatch", ""] + _figure(sheet, "mismatch_pmos", target)
    lines += ["### Layout", ""] + _figure(sheet, "layout_pmos", target)
    lines += ["The kit's DRC, LVS and extraction in the same signoff run:", ""] + _checks_table(pmos["checks"])
    return lines


@dataclass(frozen=True)
class SheetRun:
    """A finished signoff run and the files that describe it."""
    design: Path
    folder: Path
    limits: Path
    commit: str                 # as given; held to the run's hashed inputs


def _load_run(run, repo):
    report = Path(run.folder) / "report.json"
    version, verdict, checks = read_report(report)
    return {
        "mirror": design.load(run.design), "version": version, "verdict": verdict, "checks": checks,
        "commit": held_commit(report_inputs(report), run.commit, repo), "report": report,
        "table": read_table(Path(run.folder) / "spec" / "table.md"), "names": row_names(run.limits),
    }


def write_datasheet(nmos, pmos, target, figures_path, bias_path, precharge_path, repo="."):
    """nmos and pmos: the SheetRun of signoff/nisot.toml and of signoff/nisot_pmos.toml."""
    first, second = _load_run(nmos, repo), _load_run(pmos, repo)
    if second["mirror"].polarity != "pmos":
        raise NisotError(f"{pmos.design} is not a pmos design")
    runs = {"nisot": (first["report"], first["commit"]), "nisot_pmos": (second["report"], second["commit"])}
    _, figures, left_out = read_figures(figures_path, runs)
    sheet = dict(first, figures=figures, left_out=left_out, pmos=second,
                 bias=read_bias_tolerance(bias_path, first["mirror"].iin_ua),
                 precharge=read_precharge(precharge_path))
    return files.write_text(target, render(sheet, first["table"], first["names"], target))
