import math
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import centroids, design, files, gradient, layout, mirror, spice
from .errors import NisotError
from .mirror import DIRECTIONS, Point

ARROWS = {1: "↑", 2: "↗", 3: "→", 4: "↘", 5: "↓", 6: "↙", 7: "←", 8: "↖"}
SPANS_C = (10.0, 1.0)
STUDY_POINT = Point("tt", 27.0, 5.5)

# PAPER TEMPERATURES
# Tables I and II of "Quad configuration for improved thermal design of a cascode current mirror",
# in degC, with their printed error in % and Rout in MOhm. The four corner devices average 30 degC.
PAPER_MEAN_C = 30.0
TABLE_I = {         # case: (T3, T4, T1, T2, error, Rout)
    1: (35, 35, 25, 25, "<0.01", 6.82), 2: (30, 35, 25, 30, "1.21", 6.94), 3: (25, 35, 25, 35, "2.37", 7.07),
    4: (25, 30, 30, 35, "1.18", 7.03), 5: (25, 25, 35, 35, "<0.01", 6.99), 6: (30, 25, 35, 30, "1.20", 6.87),
    7: (35, 25, 35, 25, "2.45", 6.74), 8: (35, 30, 30, 25, "1.23", 6.78),
}
TABLE_II = {        # case: (T1, T2, T2', T1', error, Rout)
    1: (35, 35, 25, 25, "<0.01", 7.011), 2: (30, 35, 25, 30, "0.03", 7.008), 3: (25, 35, 25, 35, "<0.01", 7.011),
    4: (25, 30, 30, 35, "0.03", 7.014), 5: (25, 25, 35, 35, "<0.01", 7.011), 6: (30, 25, 35, 30, "0.03", 7.008),
    7: (35, 25, 35, 25, "<0.01", 7.011), 8: (35, 30, 30, 25, "0.03", 7.014),
}

# CHECKS
SCALING = (10.0, 1.5)           # plain mirror, 10 degC against 1 degC, directions 2 to 4 and 6 to 8
QUIET_SHARE = 0.1               # directions 1 and 5 of the plain mirror against its worst direction
OPPOSITE = (1.0, 0.2)           # plain paper cases, |d| against |d + 4|
PLAIN_MODEL_TOLERANCE = 0.20    # bench against each solve of the model, each direction of the plain mirror
QUAD_MODEL_TOLERANCE = 0.40     # bench against each solve, worst direction of the quad
AXIAL_SHARE = 0.1               # quad paper cases 3 and 7 against the worst diagonal paper case
SLANTED = (2, 3, 4, 6, 7, 8)
AXIAL = (1, 5)
DIAGONAL = (2, 4, 6, 8)


@dataclass(frozen=True)
class Check:
    name: str
    detail: str
    passed: bool


@dataclass
class Run:
    """One cell at one point: every case on the bench and on the model."""
    variant: str
    point: Point
    steps: dict                 # case -> model device -> step in degC
    bench: dict                 # case -> signed change in % of Iin
    rout: dict                  # case -> Rout in MOhm, "uniform" included
    model: dict = field(default_factory=dict)   # (mode, case) -> signed change in %


# CASES
def _device_steps(variant, direction, span_c, positions):
    corners = mirror.HALVES if variant == "quad" else ("1", "2", "3", "4")
    return {name: value for name, value in mirror.field(positions, direction, span_c, corners).items()
            if name in mirror.DEVICES}


def paper_steps(variant, case):
    """Steps of the paper's case about its mean; in the quad, 3 and 4 stay at the run's temperature."""
    if variant == "plain":
        t3, t4, t1, t2 = TABLE_I[case][:4]
        temps = {"1": t1, "1p": t1, "2": t2, "2p": t2, "3": t3, "4": t4}
    else:
        t1, t2, t2p, t1p = TABLE_II[case][:4]
        temps = {"1": t1, "1p": t1p, "2": t2, "2p": t2p, "3": PAPER_MEAN_C, "4": PAPER_MEAN_C}
    return {name: value - PAPER_MEAN_C for name, value in temps.items()}


def model_positions(mirror_design, variant):
    """Model device positions: the plain mirror's 1 and 2 stand for both of the model's halves."""
    found = layout.centroids(mirror_design, variant)
    if variant == "plain":
        found = dict(found, **{"1p": found["1"], "2p": found["2"]})
    return found


def cases(variant, point, positions):
    found = {}
    for span in SPANS_C:
        for direction in DIRECTIONS:
            found[f"field {span:g} C {direction}"] = _device_steps(variant, direction, span, positions)
    if variant == "quad":
        for direction in DIRECTIONS:
            steps = found[f"field {SPANS_C[0]:g} C {direction}"]
            found[f"cascodes {direction}"] = {name: (value if name in ("3", "4") else 0.0) for name, value in steps.items()}
            found[f"bottom {direction}"] = {name: (0.0 if name in ("3", "4") else value) for name, value in steps.items()}
    for case in DIRECTIONS:
        found[f"paper {case}"] = paper_steps(variant, case)
        found[f"paper 1 C {case}"] = {name: value * SPANS_C[1] / SPANS_C[0]
                                      for name, value in paper_steps(variant, case).items()}
    found["device 1 alone"] = {name: (10.0 if name in ("1", "1p") else 0.0) for name in mirror.DEVICES}
    return found


# BENCH SIDE
def instance_names(placed, variant):
    """Model device name of every active instance; in the quad the upper half of a pair is 1 or 2."""
    found = {}
    for item in placed:
        if item.device == "dummy":
            continue
        name = item.device
        if variant == "quad" and name in ("1", "2"):
            upper = [other.y_um for other in placed if other.device == name]
            if len(upper) != 2:
                raise NisotError(f"device {name} has {len(upper)} halves in the quad layout, expected 2")
            name = name if item.y_um == max(upper) else name + "p"
        found[item.instance] = name
    return found


def bench_run(variant, point, netlist_text, cell, placed, model, study_cases, folder, header_text):
    names = instance_names(placed, variant)
    per_instance = {label: {instance: steps[name] for instance, name in names.items()}
                    for label, steps in study_cases.items()}
    found = gradient.offsets_of(model, point, placed, per_instance)
    text = gradient.deck(netlist_text, cell, placed, found, model.design.iin_ua, point.vdd,
                         labels=tuple(study_cases), rout=True, polarity=model.design.polarity)
    log = spice.run(spice.with_header(text, header_text), folder, name="study.sp")
    figures = spice.figures(log)
    return (gradient.changes_pct(figures, model.design.iin_ua, tuple(study_cases)),
            gradient.routs_mohm(figures, tuple(study_cases)))


def model_run(model, point, study_cases):
    devices = model.small_signal(point, point.vdd - mirror.OUTPUT_BELOW_VDD)
    found = {}
    for label, steps in study_cases.items():
        for mode in ("temperature", "offset"):
            found[(mode, label)] = mirror.step_change(model, point, steps, mode, devices)
    return found


# JUDGEMENT
def _ratio(high, low):
    return math.inf if low == 0 else high / low


def _bench(run, label):
    value = run.bench.get(label)
    if value is None or not math.isfinite(value):
        raise NisotError(f"{run.variant} at {run.point.label}: the study holds no figure for the case {label!r}")
    return value


def checks(runs):
    found = []
    for run in runs:
        where = f"{run.variant} at {run.point.label}"
        ten = {direction: run.bench[f"field {SPANS_C[0]:g} C {direction}"] for direction in DIRECTIONS}
        one = {direction: run.bench[f"field {SPANS_C[1]:g} C {direction}"] for direction in DIRECTIONS}
        worst = max(abs(value) for value in ten.values())
        if run.variant == "plain":
            centre, width = SCALING
            for direction in SLANTED:
                ratio = _ratio(ten[direction], one[direction])
                found.append(Check(f"{where}, direction {direction}: 10 C against 1 C", f"ratio {ratio:.3f}",
                                   abs(ratio - centre) <= width))
            for direction in AXIAL:
                share = abs(ten[direction]) / worst
                found.append(Check(f"{where}, direction {direction}: under a tenth of the worst",
                                   f"{share:.4f} of the worst", share < QUIET_SHARE))
            for direction in SLANTED:
                for mode in ("temperature", "offset"):
                    model = run.model[(mode, f"field {SPANS_C[0]:g} C {direction}")]
                    gap = abs(model - ten[direction]) / abs(ten[direction])
                    found.append(Check(f"{where}, direction {direction}: bench against the {mode} solve",
                                       f"bench {ten[direction]:.4f} %, model {model:.4f} %",
                                       gap <= PLAIN_MODEL_TOLERANCE))
        else:
            direction = max(DIRECTIONS, key=lambda item: abs(ten[item]))
            for mode in ("temperature", "offset"):
                model = run.model[(mode, f"field {SPANS_C[0]:g} C {direction}")]
                gap = abs(model - ten[direction]) / abs(ten[direction])
                found.append(Check(f"{where}, worst direction {direction}: bench against the {mode} solve",
                                   f"bench {ten[direction]:.5f} %, model {model:.5f} %", gap <= QUAD_MODEL_TOLERANCE))
        if "paper 1" in run.bench:
            paper = {case: _bench(run, f"paper {case}") for case in DIRECTIONS}
            paper_worst = max(abs(value) for value in paper.values())
            for case in (1, 2, 3, 4):
                low, high = paper[case], paper[case + 4]
                if run.variant == "plain":
                    if case in AXIAL:
                        for quiet in (case, case + 4):
                            share = abs(paper[quiet]) / paper_worst
                            found.append(Check(f"{where}, paper case {quiet}: under a tenth of the worst",
                                               f"{share:.4f} of the worst", share < QUIET_SHARE))
                        continue
                    centre, width = OPPOSITE
                    ratio = _ratio(abs(low), abs(high))
                    found.append(Check(f"{where}, paper cases {case} and {case + 4}: opposite, equal size",
                                       f"{low:.4f} % and {high:.4f} %, size ratio {ratio:.3f}",
                                       low * high < 0 and abs(ratio - centre) <= width))
                else:
                    found.append(Check(f"{where}, paper cases {case} and {case + 4}: same sign",
                                       f"{low:+.2e} % and {high:+.2e} %", low * high > 0))
            if run.variant == "quad":
                # With every half at 5 degC from the run's temperature, the even parts of both pairs
                # cancel in cases 3 and 7 (doc/quad_axial.md), so they must stay far below the
                # diagonal cases, where one pair alone is stepped.
                diagonal = max(abs(paper[case]) for case in DIAGONAL)
                for case in (3, 7):
                    share = _ratio(abs(paper[case]), diagonal)
                    found.append(Check(f"{where}, paper case {case}: under a tenth of the worst diagonal case",
                                       f"{paper[case]:+.2e} %, {share:.4f} of {diagonal:.5f} %", share < AXIAL_SHARE))
    return found


def split(run, direction):
    """First- and second-order parts of the change at 10 degC from the runs at 10 and 1 degC."""
    ten, one = (run.bench[f"field {span:g} C {direction}"] for span in SPANS_C)
    ratio = SPANS_C[0] / SPANS_C[1]
    second = (ten - ratio * one) / (ratio ** 2 - ratio)
    first = one - second
    return first * ratio, second * ratio ** 2


# RUN
def worst_point(design_path):
    """The point where the sizing predicts the worst gradient error, from the design file."""
    try:
        data = tomllib.loads(Path(design_path).read_text())
        row = data["predicted"]["gradient"]
        return Point(row["corner"], float(row["temp_c"]), float(row["vdd"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NisotError(f"{design_path}: no predicted gradient point from nisot size ({error!r})") from None


def run(tables_folder, design_path, extracted, work):
    """extracted: variant -> (extracted netlist, .res.ext file, layout GDS)."""
    mirror_design = design.load(design_path)
    points = list(dict.fromkeys([STUDY_POINT, worst_point(design_path)]))
    model = mirror.load(mirror_design, tables_folder, sorted({point.corner for point in points}))
    runs = []
    for variant in design.VARIANTS:
        if variant not in extracted:
            raise NisotError(f"no extracted netlist of the {variant} mirror")
        netlist_path, extraction, gds_path = extracted[variant]
        cell = mirror_design.cell_name(variant)
        netlist_text = Path(netlist_path).read_text() if Path(netlist_path).is_file() else None
        if netlist_text is None:
            raise NisotError(f"extracted netlist {netlist_path} not found")
        layout_devices = centroids.devices(gds_path)
        placed = gradient.place(netlist_text, cell, gradient.extracted_points(extraction), layout_devices)
        positions = model_positions(mirror_design, variant)
        for point in points:
            study_cases = cases(variant, point, positions)
            header = spice.header(spice.corner(point.corner, vdd=point.vdd, temp=point.temp_c))
            folder = Path(work) / f"{variant}_{point.corner}_{point.temp_c:g}_{point.vdd:g}"
            bench, rout = bench_run(variant, point, netlist_text, cell, placed, model, study_cases, folder, header)
            entry = Run(variant, point, study_cases, bench, rout)
            entry.model = model_run(model, point, study_cases)
            runs.append(entry)
    return runs


# REPORT
def _pct(value, digits=4):
    return f"{value:+.{digits}f}"


def _table_one(run):
    lines = ["| case | arrow | T3, T4 (°C) | T1, T2 (°C) | error (%) | error at 1/10 of the steps (%) | Rout (MOhm) | "
             "paper error (%) | paper Rout (MOhm) |", "|---|---|---|---|---|---|---|---|---|"]
    for case, (t3, t4, t1, t2, error, rout) in TABLE_I.items():
        label = f"paper {case}"
        lines.append(f"| {case} | {ARROWS[case]} | {t3}, {t4} | {t1}, {t2} | {_pct(run.bench[label], 3)} | "
                     f"{_pct(run.bench[f'paper 1 C {case}'], 4)} | {run.rout[label]:.0f} | {error} | {rout:g} |")
    return lines


def _table_two(run):
    lines = ["| case | arrow | T1, T2 (°C) | T2', T1' (°C) | error (%) | error at 1/10 of the steps (%) | Rout (MOhm) | "
             "paper error (%) | paper Rout (MOhm) |", "|---|---|---|---|---|---|---|---|---|"]
    for case, (t1, t2, t2p, t1p, error, rout) in TABLE_II.items():
        label = f"paper {case}"
        lines.append(f"| {case} | {ARROWS[case]} | {t1}, {t2} | {t2p}, {t1p} | {_pct(run.bench[label], 5)} | "
                     f"{_pct(run.bench[f'paper 1 C {case}'], 6)} | {run.rout[label]:.0f} | {error} | {rout:g} |")
    return lines


def _field_table(run):
    quad = run.variant == "quad"
    head = "| direction | arrow | 1 (°C) | 1' (°C) | 2 (°C) | 2' (°C) | 3 (°C) | 4 (°C) | error at 10 °C (%) | error at 1 °C (%) | Rout (MOhm) |"
    if not quad:
        head = "| direction | arrow | 1 (°C) | 2 (°C) | 3 (°C) | 4 (°C) | error at 10 °C (%) | error at 1 °C (%) | Rout (MOhm) |"
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    names = ("1", "1p", "2", "2p", "3", "4") if quad else ("1", "2", "3", "4")
    for direction in DIRECTIONS:
        ten, one = (f"field {span:g} C {direction}" for span in SPANS_C)
        temps = " | ".join(f"{run.steps[ten][name]:+.1f}" for name in names)
        digits = 5 if quad else 4
        lines.append(f"| {direction} | {ARROWS[direction]} | {temps} | {_pct(run.bench[ten], digits)} | "
                     f"{_pct(run.bench[one], digits + 1)} | {run.rout[ten]:.0f} |")
    return lines


def _model_table(run):
    lines = ["| direction | bench (%) | model, devices at their temperatures (%) | model, gate offsets (%) |",
             "|---|---|---|---|"]
    digits = 5 if run.variant == "quad" else 4
    for direction in DIRECTIONS:
        label = f"field {SPANS_C[0]:g} C {direction}"
        lines.append(f"| {direction} | {_pct(run.bench[label], digits)} | "
                     f"{_pct(run.model[('temperature', label)], digits)} | {_pct(run.model[('offset', label)], digits)} |")
    return lines


def _shares(run):
    lines = ["| direction | error at 10 °C (%) | cascodes alone (%) | bottom halves alone (%) | first order (%) | second order (%) |",
             "|---|---|---|---|---|---|"]
    for direction in DIRECTIONS:
        first, second = split(run, direction)
        lines.append(f"| {direction} | {_pct(run.bench[f'field {SPANS_C[0]:g} C {direction}'], 5)} | "
                     f"{_pct(run.bench[f'cascodes {direction}'], 5)} | {_pct(run.bench[f'bottom {direction}'], 5)} | "
                     f"{_pct(first, 5)} | {_pct(second, 5)} |")
    return lines


def report_text(runs, found, command_line, commit):
    by = {(run.variant, run.point): run for run in runs}
    points = list(dict.fromkeys(run.point for run in runs))
    lines = [
        "<!-- Generated by nisot gradient; do not edit. -->",
        "# Gradient study",
        "",
        "We hold the plain mirror and the quad against linear temperature fields on their extracted layouts, "
        "in the manner of Tables I and II of \"Quad configuration for improved thermal design of a cascode current "
        "mirror\". Each device runs at its own temperature as a gate offset from its own alpha fit, on the netlist "
        "that sign-off extracts with wiring resistance, at Vout = VDD - 0.5 V. An error is (Iout - Iout at a uniform "
        "temperature) / Iin, with its sign. Rout is the secant over Vout ± 50 mV of the same case.",
        "",
        f"The figures come from `{command_line}` on commit {commit}.",
        "",
    ]
    for point in points:
        plain, quad = by[("plain", point)], by[("quad", point)]
        worst_plain = max(abs(plain.bench[f"field {SPANS_C[0]:g} C {d}"]) for d in DIRECTIONS)
        worst_quad = max(abs(quad.bench[f"field {SPANS_C[0]:g} C {d}"]) for d in DIRECTIONS)
        lines += [f"## {point.label}", ""]
        if "paper 1" in plain.bench:
            lines += ["### Table I, plain mirror at the paper's temperatures", "",
                      "3 and 4 sit on the upper corners of the square and 1 and 2 below, as in the paper. The paper's "
                      "temperatures are taken about their mean of 30 °C and applied as steps about the run's temperature.", ""]
            lines += _table_one(plain) + [""]
            lines += ["### Table II, quad at the paper's temperatures", "",
                      "3 and 4 stay at the run's temperature, where the paper held them at 25 °C, because a step of "
                      "that size at other temperatures would say nothing of the layout.", ""]
            lines += _table_two(quad) + [""]
            plain_paper = max(abs(plain.bench[f"paper {case}"]) for case in DIRECTIONS)
            quad_paper = max(abs(quad.bench[f"paper {case}"]) for case in DIRECTIONS)
            lines += [f"The worst paper case reads {plain_paper:.3f} % in the plain mirror against the paper's 2.45 %, "
                      f"and {quad_paper:.5f} % in the quad against its 0.03 %. The bottom devices of this design sit "
                      "close below their zero-temperature-coefficient point (doc/characterisation.md), where alpha and "
                      "the even part of the current are small, while the paper's devices ran at 500 uA.", ""]
            lines += [f"Device 1 alone 10 °C hotter moves Iout by {_pct(plain.bench['device 1 alone'], 3)} % in the "
                      f"plain mirror and by {_pct(quad.bench['device 1 alone'], 3)} % in the quad, where both halves "
                      "of 1 are stepped.", ""]
        lines += ["### Plain mirror in the sign-off field", "",
                  "The field is scaled so that 1, 2, 3 and 4 span the given difference along each direction, and the "
                  "arrow points to the hot side.", ""]
        lines += _field_table(plain) + [""]
        lines += ["### Quad in the sign-off field", "",
                  "The field is scaled so that the four halves span the given difference, as in the sign-off row, "
                  "so 3 and 4 reach further from the run's temperature than the halves.", ""]
        lines += _field_table(quad) + [""]
        lines += ["The quad's change is split two ways: into the share of the cascodes and of the bottom halves, each "
                  "stepped alone, and into its first- and second-order parts from the runs at 10 °C and 1 °C.", ""]
        lines += _shares(quad) + [""]
        lines += [f"The worst direction moves Iout by {worst_plain:.4f} % in the plain mirror and by {worst_quad:.5f} % "
                  f"in the quad, {worst_plain / worst_quad:.0f} times less.", ""]
        for run in (plain, quad):
            lines += [f"### Model against the bench, {run.variant}", ""] + _model_table(run) + [""]
    held = sum(check.passed for check in found)
    lines += ["## Checks", "", f"{held} of {len(found)} checks hold. A check that misses stands in signoff/pending with "
              "its reason.", "",
              "doc/quad_axial.md takes paper cases 3 and 7 of the quad apart. There every half sits 5 °C from the run's "
              "temperature, so the even parts of the two pairs cancel. What is left is the small even part of 1 "
              "against 2 and the first-order residual of the wiring, which changes sign with the gradient.", "",
              "| check | figures | verdict |", "|---|---|---|"]
    lines += [f"| {check.name} | {check.detail} | {'holds' if check.passed else 'misses'} |" for check in found]
    return "\n".join(lines) + "\n"


def command(arguments):
    started = time.monotonic()
    extracted = {
        "quad": (arguments.quad, arguments.quad_extraction, arguments.quad_gds),
        "plain": (arguments.plain, arguments.plain_extraction, arguments.plain_gds),
    }
    runs = run(arguments.tables, arguments.design, extracted, arguments.work)
    found = checks(runs)
    commit = spice_commit()
    text = report_text(runs, found, "make study", commit)
    print(f"wrote {files.write_text(arguments.out, text)}")
    missed = [check for check in found if not check.passed]
    for check in missed:
        print(f"{check.name} misses: {check.detail}")
    print(f"gradient study: {len(found) - len(missed)} of {len(found)} checks hold, {time.monotonic() - started:.0f} s")
    return 1 if missed else 0


def spice_commit():
    import subprocess
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "no git checkout"
