"""Prints the tables of doc/quad_axial.md, outside CI.

    python3 doc/quad_axial.py [WORK]

Run it after `make study`, which leaves the extracted netlists, Magic's .res.ext files and the
GDS that it reads. WORK (default build/quad_axial) takes one run folder a deck.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nisot import centroids, design, gradient, layout, mirror, spice, study  # noqa: E402
from nisot.errors import NisotError  # noqa: E402
from nisot.gradient import Placed  # noqa: E402
from nisot.mirror import DEVICES, DIRECTIONS  # noqa: E402
from nisot.netlist import instances  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL = "cascode_quad"
EXTRACTED = {
    variant: (ROOT / "build" / "extracted" / f"{cell}.spice",
              ROOT / "build" / "signoff" / "nisot.extract.cascode_quad" / "cells" / cell / "rc" / "flat.res.ext",
              ROOT / "build" / "layout" / f"{cell}.gds")
    for variant, cell in (("quad", "cascode_quad"), ("plain", "cascode_plain"))
}
SCHEMATIC = ROOT / "netlist" / "cascode_quad.spice"
PAIRS = (("1", "1p"), ("2", "2p"))
AXIAL = (3, 7)
STEP_C = 5.0        # every half of paper cases 3 and 7 sits this far from the run's temperature


def _inputs():
    for paths in EXTRACTED.values():
        for path in paths:
            if not Path(path).is_file():
                raise NisotError(f"{path} not found; run make study first")


def _parts(first, second):
    """Even and odd parts of a pair of cases that swap every half's step."""
    return (first + second) / 2, (first - second) / 2


# BENCH
def bench_rows(runs):
    rows = ["| point | span | case 3 (%) | case 7 (%) | even part (%) | odd part (%) |", "|---|---|---|---|---|---|"]
    for run in runs:
        if run.variant != "quad":
            continue
        for span, prefix in (("10 °C", "paper"), ("1 °C", "paper 1 C")):
            three, seven = (run.bench[f"{prefix} {case}"] for case in AXIAL)
            even, odd = _parts(three, seven)
            rows.append(f"| {run.point.label} | {span} | {three:+.3e} | {seven:+.3e} | {even:+.2e} | {odd:+.3e} |")
    return rows


def pair_rows(runs):
    """Each pair's even part from the diagonal cases, where the other pair sits at the run's temperature."""
    rows = ["| point | pair | lower half hot (%) | upper half hot (%) | even part (%) | odd part (%) |",
            "|---|---|---|---|---|---|"]
    for run in runs:
        if run.variant != "quad":
            continue
        for pair, (lower_hot, upper_hot) in (("1, 1'", (4, 8)), ("2, 2'", (6, 2))):
            low, high = run.bench[f"paper {lower_hot}"], run.bench[f"paper {upper_hot}"]
            even, odd = _parts(low, high)
            rows.append(f"| {run.point.label} | {pair} | {low:+.4e} | {high:+.4e} | {even:+.4e} | {odd:+.3e} |")
    return rows


# OPERATING POINT OF THE HALVES
def half_voltages(point, netlist_text, placed, iin_ua, folder):
    """Gate, source and drain voltage of each bottom half at the uniform temperature."""
    names = study.instance_names(placed, "quad")
    found = instances(netlist_text, CELL)
    lines = ["operating point of the quad's halves", netlist_text.strip(), gradient.TIGHT,
             f"vdd vdd 0 {point.vdd:g}", f"iin vdd iin {iin_ua:g}u", f"vout iout 0 {point.vdd - mirror.OUTPUT_BELOW_VDD:g}",
             f"xdut iin iout vdd 0 {CELL}", ".control", "option numdgt=12", "op"]
    wanted = {}
    for instance, name in names.items():
        if name not in mirror.HALVES:
            continue
        drain, gate, source, _ = found[instance.lower()].nodes
        for terminal, node in (("g", gate), ("a", drain), ("b", source)):
            tag = f"v_{name}_{terminal}"
            wanted[tag] = node
            lines += [f"let {tag} = v(xdut.{node})", f"print {tag}"]
    lines += [".endc", ".end"]
    header = spice.header(spice.corner(point.corner, vdd=point.vdd, temp=point.temp_c))
    log = spice.run(spice.with_header("\n".join(lines) + "\n", header), folder, name="halves.sp")
    figures = spice.figures(log)
    volts = {}
    for name in mirror.HALVES:
        gate, one, other = (spice.figure(figures, f"v_{name}_{terminal}", "operating point deck") for terminal in "gab")
        # Magic names either diffusion the drain, and the source of a bottom half is the lower one
        volts[name] = {"gate": gate, "source": min(one, other), "drain": max(one, other)}
    return volts


def bar_offsets(volts, terminal="gate"):
    """VGS (or VDS) of the upper half less that of the lower half, for each pair, in V."""
    return {upper: (volts[upper][terminal] - volts[upper]["source"]) - (volts[lower][terminal] - volts[lower]["source"])
            for upper, lower in PAIRS}


# HAND FIGURE
def hand_residual(model, point, offsets, drains):
    """Odd part of paper case 3 in %, in the bench's gate-offset form and with a real temperature step.

    With the upper half of a pair dV above the lower one in VGS, the upper half's gm is dgm/dVGS dV
    higher, and a drain dVD higher adds dgm/dVDS dVD. A gate offset a moves the pair's current by
    a (gm_upper - gm_lower) more when the upper half is stepped, and a real step dT by
    (dgm/dT dV + dgds/dT dVD) dT.
    Case 3 steps the upper 1 down and the upper 2 up, and 2 acts on Iout against 1, so both pairs add.
    """
    devices = model.small_signal(point)
    iin = model.design.iin_ua * 1e-6
    rows, offset_form, temperature_form = [], 0.0, 0.0
    for upper, _ in PAIRS:
        device = devices[upper]
        surface = model.surface(point.corner, upper, point.temp_c, device.vsb)
        delta = 1e-3
        slope = (surface.conductances(device.vgs + delta, device.vds)[0]
                 - surface.conductances(device.vgs - delta, device.vds)[0]) / (2 * delta)
        hot, cold = (model.surface(point.corner, upper, point.temp_c + sign, device.vsb).conductances(device.vgs, device.vds)
                     for sign in (1.0, -1.0))
        drift, drain_drift = (hot[0] - cold[0]) / 2, (hot[1] - cold[1]) / 2
        drain = (surface.conductances(device.vgs, device.vds + delta)[0]
                 - surface.conductances(device.vgs, device.vds - delta)[0]) / (2 * delta)
        shift = device.alpha.first * STEP_C
        offset_form += -shift * (slope * offsets[upper] + drain * drains[upper])
        temperature_form += STEP_C * (drift * offsets[upper] + drain_drift * drains[upper])
        rows.append((upper, device.gm / model.design.half.fingers, slope, drain, drift, shift))
    return rows, 100 * offset_form / iin, 100 * temperature_form / iin


def model_cases(model, point, offsets):
    """Paper cases 3 and 7 on the network solve, the lower halves' gates held down by the extracted offsets."""
    devices = model.small_signal(point)
    vout = point.vdd - mirror.OUTPUT_BELOW_VDD
    iin = model.design.iin_ua * 1e-6
    wiring = {lower: offsets[upper] for upper, lower in PAIRS}
    uniform = float(model.solve(point, [vout], offsets=wiring).iout[0])
    found = {}
    for case in AXIAL:
        steps = {name: 0.0 for name in DEVICES} | study.paper_steps("quad", case)
        gates = {name: devices[name].alpha.offset(steps[name]) + wiring.get(name, 0.0) for name in DEVICES}
        by_offset = float(model.solve(point, [vout], offsets=gates).iout[0])
        by_temperature = float(model.solve(point, [vout], offsets=wiring,
                                           temps={name: point.temp_c + steps[name] for name in DEVICES}).iout[0])
        found[case] = (100 * (by_offset - uniform) / iin, 100 * (by_temperature - uniform) / iin)
    return found


# SCHEMATIC NETLIST
def schematic_placed(mirror_design):
    """The schematic's instances at the channel centres of the layout, so the study's cases apply to them."""
    names = {"1": "XM1", "1p": "XM1p", "2": "XM2", "2p": "XM2p", "3": "XM3", "4": "XM4"}
    centres = layout.centroids(mirror_design)
    lengths = {name: mirror_design.half.l_um if name in mirror.HALVES else mirror_design.cascode.l_um for name in names}
    return [Placed(instance, name.rstrip("p"), *centres[name], lengths[name]) for name, instance in names.items()]


def schematic_cases(model, point, mirror_design, folder):
    netlist_text = SCHEMATIC.read_text()
    placed = schematic_placed(mirror_design)
    cases = {f"paper {case}": study.paper_steps("quad", case) for case in DIRECTIONS}
    header = spice.header(spice.corner(point.corner, vdd=point.vdd, temp=point.temp_c))
    changes, _ = study.bench_run("quad", point, netlist_text, CELL, placed, model, cases, folder, header)
    return changes


def main(arguments):
    work = Path(arguments[0]) if arguments else ROOT / "build" / "quad_axial"
    _inputs()
    mirror_design = design.load(ROOT / "designs" / "cascode_quad.toml")
    runs = study.run(ROOT / "build" / "tables", ROOT / "designs" / "cascode_quad.toml", EXTRACTED, work / "study")
    points = list(dict.fromkeys(run.point for run in runs))
    model = mirror.load(mirror_design, ROOT / "build" / "tables", sorted({point.corner for point in points}))

    netlist_text, extraction, gds_path = EXTRACTED["quad"]
    netlist_text = netlist_text.read_text()
    placed = gradient.place(netlist_text, CELL, gradient.extracted_points(extraction), centroids.devices(gds_path))

    print("\n".join(bench_rows(runs)) + "\n")
    print("\n".join(pair_rows(runs)) + "\n")

    volt_rows = ["| point | half | gate (V) | source (uV) | VGS (V) |", "|---|---|---|---|---|"]
    offset_rows = ["| point | VGS 1 - VGS 1' (uV) | VGS 2 - VGS 2' (uV) | VDS 1 - VDS 1' (uV) | VDS 2 - VDS 2' (uV) |",
                   "|---|---|---|---|---|"]
    hand_rows = ["| point | pair | gm of a half (uS) | dgm/dVGS (uS/V) | dgm/dVDS (uS/V) | dgm/dT (nS/K) | "
                 "gate offset of +5 °C (mV) |", "|---|---|---|---|---|---|---|"]
    result_rows = ["| point | form | by hand, odd part of case 3 (%) | network solve, case 3 (%) | network solve, case 7 (%) |",
                   "|---|---|---|---|---|"]
    schematic_rows = ["| point | netlist | " + " | ".join(f"case {case} (%)" for case in DIRECTIONS) + " |",
                      "|---|---|" + "---|" * len(DIRECTIONS)]
    quads = {run.point: run for run in runs if run.variant == "quad"}
    for point in points:
        tag = f"{point.corner}_{point.temp_c:g}_{point.vdd:g}"
        volts = half_voltages(point, netlist_text, placed, mirror_design.iin_ua, work / f"halves_{tag}")
        offsets, drains = bar_offsets(volts), bar_offsets(volts, "drain")
        for name in mirror.HALVES:
            value = volts[name]
            volt_rows.append(f"| {point.label} | {name.replace('p', chr(39))} | {value['gate']:.6f} | "
                             f"{value['source'] * 1e6:.1f} | {value['gate'] - value['source']:.6f} |")
        offset_rows.append(f"| {point.label} | {offsets['1'] * 1e6:+.3f} | {offsets['2'] * 1e6:+.3f} | "
                           f"{drains['1'] * 1e6:+.3f} | {drains['2'] * 1e6:+.3f} |")
        rows, by_offset, by_temperature = hand_residual(model, point, offsets, drains)
        for upper, gm, slope, drain, drift, shift in rows:
            hand_rows.append(f"| {point.label} | {upper}, {upper}' | {gm * 1e6:.3f} | {slope * 1e6:.3f} | "
                             f"{drain * 1e6:.3f} | {drift * 1e9:.2f} | {shift * 1e3:+.4f} |")
        solved = model_cases(model, point, offsets)
        result_rows.append(f"| {point.label} | gate offset | {by_offset:+.3e} | {solved[3][0]:+.3e} | {solved[7][0]:+.3e} |")
        result_rows.append(f"| {point.label} | temperature | {by_temperature:+.3e} | {solved[3][1]:+.3e} | "
                           f"{solved[7][1]:+.3e} |")
        changes = schematic_cases(model, point, mirror_design, work / f"schematic_{tag}")
        schematic_rows.append(f"| {point.label} | schematic | " + " | ".join(f"{changes[f'paper {case}']:+.3e}"
                                                                     for case in DIRECTIONS) + " |")
        solve = quads[point].model
        schematic_rows.append(f"| {point.label} | network solve, gate offsets | " + " | ".join(
            f"{solve[('offset', f'paper {case}')]:+.3e}" for case in DIRECTIONS) + " |")
    for rows in (volt_rows, offset_rows, hand_rows, result_rows, schematic_rows):
        print("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except NisotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
