import argparse
import io
import json
import os
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nisot import alpha, centroids, datasheet, design, files, rawfile, records, spice, study, tables  # noqa: E402
from nisot.mirror import WINDOW_LOW_V  # noqa: E402
from nisot.errors import NisotError  # noqa: E402

import layout_pmos_plots  # noqa: E402

COMMAND = "python3 doc/datasheet_plots.py"
CORNERS = ("tt", "ff", "ss", "sf", "fs")
COLOURS = {"tt": "black", "ff": "tab:red", "ss": "tab:blue", "sf": "tab:orange", "fs": "tab:green"}
SUPPLIES = (3.0, 5.5)
ROOM_C = 27.0
SWEEP_STEP_V = 0.01
ARROWS = {1: "↑", 2: "↗", 3: "→", 4: "↘", 5: "↓", 6: "↙", 7: "←", 8: "↖"}
LABELS = {"1": "1", "2": "2", "1p": "1'", "2p": "2'", "3": "3", "4": "4"}
DPI = 100
LARGEST_BYTES = 200 * 1024
GRADIENT_FLOOR_PCT = 1e-7       # a change of exactly zero is drawn here
LAYOUT_PIXELS = 640
SPAN_C = 10.0
VOUT_WORDS = {"nmos": "VDD - 0.5 V", "pmos": "0.5 V"}      # output point of the gradient and mismatch rows

# HAND CHECKS
GRADIENT_TOLERANCE = 0.02       # the study's worst quad direction against sign-off's gradient row
HAND_TOLERANCE = 0.15           # plain mirror direction 3 against gm/ID x alpha of the bottom pair


# IOUT AGAINST VOUT
def sweep_deck(netlist, mirror):
    return "\n".join([
        f"{mirror.cell} Iout against Vout for the datasheet",
        f".include {Path(netlist).resolve()}",
        "vdd vdd 0 {vdd}",
        f"{records.INPUT_SOURCE[mirror.polarity]} {mirror.iin_ua:g}u",
        "vout iout 0 0",
        f"xdut iin iout vdd 0 {mirror.cell}",
        f".dc vout 0 {{vdd}} {SWEEP_STEP_V:g}",
        ".control",
        "run",
        "write sweep.raw v(iout) i(vout) v(iin)",
        ".endc",
        ".end",
    ]) + "\n"


def sweeps(netlist, mirror, work):
    found = {}
    for corner in CORNERS:
        for vdd in SUPPLIES:
            folder = work / mirror.cell / f"sweep_{corner}_{vdd:g}"
            for stale in folder.glob("*.raw"):
                stale.unlink()
            header = spice.header(spice.corner(corner, vdd=vdd, temp=ROOM_C))
            spice.run(spice.with_header(sweep_deck(netlist, mirror), header), folder, name="sweep.sp")
            raw = folder / "sweep.raw"
            if not raw.is_file():
                raise NisotError(f"ngspice wrote no {raw}")
            vout, iout = records.sweep_curve(rawfile.read(raw)[0], mirror.polarity, vdd, SWEEP_STEP_V, raw)
            records.hold_sweep(vout, iout, mirror.iin_ua * 1e-6, vdd, mirror.polarity,
                               f"{mirror.cell} at {corner} {ROOM_C:g} degC {vdd:g} V")
            found[(corner, vdd)] = (vout, iout)
    return found


def iout_vout_figure(found, iin_ua, polarity):
    figure, panels = plt.subplots(1, 2, figsize=(9.5, 3.8))
    # The 3.0 V curves lie on the 5.5 V ones up to 3.0 V, so they are drawn last and carry markers
    for (corner, vdd), (vout, iout) in sorted(found.items(), key=lambda item: -item[0][1]):
        style = {"color": COLOURS[corner], "linewidth": 1.1}
        if vdd != SUPPLIES[-1]:
            style.update(linestyle="--", marker="o", markersize=3, markevery=25, markerfacecolor="white")
        panels[0].plot(vout, iout * 1e6, **style)
        low, high = records.error_window(polarity, vdd)
        window = (vout >= low - 1e-4) & (vout <= high + 1e-4)
        panels[1].plot(vout[window], 100 * (iout[window] - iin_ua * 1e-6) / (iin_ua * 1e-6), **style)
    panels[0].set_ylabel("Iout (uA)")
    panels[0].set_title(f"Iin = {iin_ua:g} uA, {ROOM_C:g} °C", fontsize=10)
    panels[1].set_ylabel("(Iout - Iin) / Iin (%)")
    if polarity == "nmos":
        panels[1].set_title(f"from Vout = {WINDOW_LOW_V:g} V, the window of the error row", fontsize=10)
    else:
        panels[1].set_title(f"Vout from 0 V to VDD - {WINDOW_LOW_V:g} V, the window of the error row", fontsize=10)
        for vdd, style in zip(SUPPLIES, ("--", "-")):
            end = records.error_window(polarity, vdd)[1]
            for panel in panels:
                panel.axvline(end, color="0.3", linestyle=style, linewidth=0.8)
            panels[0].annotate(f"window end, {vdd:.1f} V", (end, 0), xycoords=("data", "axes fraction"),
                               textcoords="offset points", xytext=(-3, 4), ha="right", fontsize=8, color="0.3")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.4", linestyle="--", marker="o", markersize=3, markerfacecolor="white",
                       label="VDD 3.0 V"),
                Line2D([], [], color="0.4", linestyle="-", label="VDD 5.5 V")]
    panels[0].legend(handles=handles, fontsize=8, loc="lower right" if polarity == "nmos" else "center left")
    for panel in panels:
        panel.set_xlabel("Vout (V)")
        panel.grid(True, alpha=0.3)
    return figure


# GRADIENT DIRECTIONS
def gradient_runs(tables_folder, design_path, paths, work):
    mirror = design.load(design_path)
    extracted = {}
    for variant in design.VARIANTS:
        cell = mirror.cell_name(variant)
        extracted[variant] = (paths[f"{cell} netlist"], paths[f"{cell} extraction"], ROOT / "build" / "layout" / f"{cell}.gds")
    runs = study.run(tables_folder, design_path, extracted, work / mirror.cell / "study")
    found = {variant: records.study_run(runs, variant, "tt", ROOM_C) for variant in ("plain", "quad")}
    missed = [check for check in study.checks(list(found.values())) if not check.passed]
    for check in missed:
        print(f"gradient study check misses: {check.name}: {check.detail}")
    return found


def study_label(found):
    point = found["quad"].point
    return records.RunPoint(point.corner, point.temp_c, point.vdd).label


def directions(run):
    return records.direction_changes(run.bench, SPAN_C, f"{run.variant} at {run.point.label}")


def hold_gradient(found, values, tables_folder, mirror):
    point = found["quad"].point
    _, worst = records.worst_direction(directions(found["quad"]))
    records.hold_value(values, "gradient", records.RunPoint(point.corner, point.temp_c, point.vdd), abs(worst),
                       GRADIENT_TOLERANCE)
    print(f"gradient: worst direction of {mirror.cell} {abs(worst):.5f} % at {point.label}, as in the run")

    # Hand check of the plain mirror: 2 runs 10 degC hotter than 1 in direction 3, and a bottom
    # device's current follows -gm/ID x alpha x its step. The pfet tables are mirrored, so the
    # same lines take VSG and VSD for a pmos mirror.
    table = tables.load_for(tables_folder, mirror.kit_device, point.corner)
    current = mirror.iin_ua * 1e-6 / 2 / mirror.half.fingers
    gate = table.vgs_at(current, mirror.half.l_um, point.temp_c, 0.0, 3.0)
    gain = table.gm_over_id(current, mirror.half.l_um, point.temp_c, 0.0, gate)
    slope = alpha.at_current(table, current, mirror.half.l_um, point.temp_c, 0.0, gate).first
    hand = -100 * gain * slope * SPAN_C
    bench = directions(found["plain"])[3]
    records.hold_close(bench, hand, HAND_TOLERANCE, f"{mirror.plain_cell}, direction 3, bench against hand "
                       f"(gm/ID {gain:.3f} /V, alpha {slope * 1e3:+.4f} mV/K)")
    print(f"gradient: {mirror.plain_cell} direction 3 {bench:+.4f} % against {hand:+.4f} % by hand")


def gradient_figure(found, polarity):
    figure, panel = plt.subplots(figsize=(6.8, 4.2))
    for variant, colour, shift in (("plain", "tab:blue", -0.12), ("quad", "tab:red", 0.12)):
        changes = directions(found[variant])
        for direction, value in changes.items():
            size = max(abs(value), GRADIENT_FLOOR_PCT)
            marker = "^" if value > 0 else "v" if value < 0 else "x"
            panel.semilogy(direction + shift, size, marker, color=colour, markersize=7)
        panel.semilogy([direction + shift for direction in changes],
                       [max(abs(value), GRADIENT_FLOOR_PCT) for value in changes.values()],
                       color=colour, linewidth=0.6, alpha=0.5, label=variant)
    panel.axhline(0.1, color="0.3", linestyle="--", linewidth=0.9)
    panel.annotate("limit of the gradient row", (8.4, 0.1), textcoords="offset points", xytext=(0, 4),
                   ha="right", fontsize=8)
    panel.set_xticks(list(ARROWS), [f"{direction} {arrow}" for direction, arrow in ARROWS.items()])
    panel.set_xlabel("direction, arrow to the hot side")
    panel.set_ylabel("|Iout(gradient) - Iout(uniform)| / Iin (%)")
    panel.set_title(f"10 °C field, {study_label(found)}, Vout = {VOUT_WORDS[polarity]}", fontsize=10)
    handles = [Line2D([], [], color="tab:blue", label="plain"), Line2D([], [], color="tab:red", label="quad"),
               Line2D([], [], color="0.3", marker="^", linestyle="", label="Iout rises"),
               Line2D([], [], color="0.3", marker="v", linestyle="", label="Iout falls")]
    panel.set_ylim(GRADIENT_FLOOR_PCT / 2, 10.0)
    panel.legend(handles=handles, fontsize=8, loc="upper center", ncol=4)
    panel.grid(True, which="both", alpha=0.3)
    return figure


# MISMATCH
def histogram(values, found, point, row_limits, unit_label, nominal=None):
    figure, panel = plt.subplots(figsize=(6.4, 3.8))
    panel.hist(values, bins=12, color="0.75", edgecolor="0.3")
    for value, style, label in ((found.mean, "-", f"mean {found.mean:+.3f} %"),
                                (found.low, "--", f"mean - 3 sigma {found.low:+.3f} %"),
                                (found.high, "--", f"mean + 3 sigma {found.high:+.3f} %")):
        panel.axvline(value, color="tab:blue", linestyle=style, linewidth=1.1, label=label)
    if nominal is not None:
        panel.axvline(nominal, color="tab:green", linestyle=":", linewidth=1.4, label=f"without mismatch {nominal:+.3f} %")
    if row_limits is not None:
        for limit in row_limits:
            panel.axvline(limit, color="tab:red", linewidth=1.1)
        panel.annotate("row limits", (row_limits[1], 0), textcoords="offset points", xytext=(-4, 4), ha="right",
                       fontsize=8, color="tab:red")
    panel.set_xlabel(unit_label)
    panel.set_ylabel("samples")
    panel.set_title(f"{found.count} samples at {point.label}, sigma {found.sigma:.3f} %", fontsize=10)
    panel.legend(fontsize=8, loc="upper left")
    panel.grid(True, alpha=0.3)
    return figure


# TRIP AGAINST TEMPERATURE
def trip_figure(trips):
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.8), sharey=True)
    for panel, vdd in zip(panels, SUPPLIES):
        for corner in CORNERS:
            points = sorted((point for point in trips if point.corner == corner and point.vdd == vdd),
                            key=lambda point: point.temp)
            if not points:
                raise NisotError(f"no trip at {corner} {vdd:g} V in the run")
            panel.plot([point.temp for point in points], [trips[point].value for point in points], "o-",
                       color=COLOURS[corner], label=corner)
        for limit in (-15.0, 15.0):
            panel.axhline(limit, color="tab:red", linestyle="--", linewidth=0.9)
        panel.set_title(f"VDD {vdd:.1f} V", fontsize=10)
        panel.set_xlabel("temperature (°C)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("(R_trip - R_nominal) / R_nominal (%)")
    panels[1].legend(fontsize=8, loc="lower center", ncol=5)
    return figure


# LAYOUT
def layout_figure(gds):
    import klayout.db as db
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not properties.is_file():
        raise NisotError(f"the kit's KLayout layer properties {properties} not found; is PDK_ROOT set?")
    named = centroids.main_devices(gds)
    dummies = [device for device in centroids.devices(gds) if device.dummy]
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    width = LAYOUT_PIXELS
    height = round(width * box.height() / box.width())
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox(box))
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # The axes take exactly the pixels of the image, because any resampling of the kit's
    # stipples turns them into noise that no longer compresses.
    left, bottom, top_margin, right = 60, 45, 30, 15
    total_width, total_height = width + left + right, height + bottom + top_margin
    figure = plt.figure(figsize=(total_width / DPI, total_height / DPI), dpi=DPI)
    panel = figure.add_axes([left / total_width, bottom / total_height, width / total_width, height / total_height])
    panel.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest", aspect="auto")
    for name, device in named.items():
        panel.text(device.x_um, device.y_um, LABELS[name], ha="center", va="center", fontsize=16, fontweight="bold",
                   bbox={"boxstyle": "round,pad=0.25", "facecolor": "white", "alpha": 0.85, "edgecolor": "none"})
    for device in dummies:
        panel.text(device.x_um, device.y_um, "d", ha="center", va="center", fontsize=9, color="0.2",
                   bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.6, "edgecolor": "none"})
    panel.set_xlabel("x (um)")
    panel.set_ylabel("y (um)", labelpad=2)
    panel.set_title(f"{top.name}, {box.width():.2f} x {box.height():.2f} um, d: dummy", fontsize=10)
    return figure


# OUTPUT
def png(figure, fitted=True):
    if fitted:
        figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=DPI)
    plt.close(figure)
    data = stream.getvalue()
    if len(data) > LARGEST_BYTES:
        raise NisotError(f"a figure of {len(data) // 1024} kB, more than {LARGEST_BYTES // 1024} kB")
    return data


def main():
    parser = argparse.ArgumentParser(description="Figures of doc/datasheet.md from the last signoff run of each configuration")
    parser.add_argument("--commit", required=True, help="commit that the signoff run was made on; its report names none")
    parser.add_argument("--commit-pmos", required=True, help="commit that the pmos signoff run was made on")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nisot"), help="folder of the signoff run")
    parser.add_argument("--run-pmos", default=str(ROOT / "build" / "signoff" / "nisot_pmos"),
                        help="folder of the pmos signoff run")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"), help="folder of nisot characterise")
    parser.add_argument("--design", default=str(ROOT / "designs" / "cascode_quad.toml"))
    parser.add_argument("--design-pmos", default=str(ROOT / "designs" / "cascode_quad_pmos.toml"))
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet_plots"), help="run folders of the own simulations")
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"), help="folder for the PNG files")
    parser.add_argument("--list", default=str(ROOT / "doc" / "data" / "figures.json"), help="figure list for nisot datasheet")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        write_figures(arguments)
    except NisotError as error:
        sys.exit(f"datasheet_plots: {error}")
    print(f"datasheet_plots took {time.monotonic() - started:.0f} s")


def read_run(folder, commit, mirror):
    """The records of a finished signoff run, each held to the run before any simulation."""
    cells = [mirror.cell_name(variant) for variant in design.VARIANTS]
    paths = records.run_paths(folder, cells)
    full = datasheet.held_commit(datasheet.report_inputs(paths["report"]), commit, ROOT)
    for cell in cells:
        records.same_geometry(ROOT / "build" / "layout" / f"{cell}.gds", paths[f"{cell} flat"])
    values = records.run_values(folder)
    mc = records.mc_samples(folder)
    point, spread = records.worst_spread(mc)
    return {"paths": paths, "commit": full, "values": values, "mc": mc[point], "mc_point": point, "mc_spread": spread}


def write_figures(arguments):
    work, out = Path(arguments.work), Path(arguments.out)
    mirror, mirror_pmos = design.load(arguments.design), design.load(arguments.design_pmos)
    if mirror.polarity != "nmos" or mirror_pmos.polarity != "pmos":
        raise NisotError(f"{arguments.design} must be an nmos design and {arguments.design_pmos} a pmos design")

    # Every record of both runs is read before any simulation
    nmos = read_run(Path(arguments.run), arguments.commit, mirror)
    pmos = read_run(Path(arguments.run_pmos), arguments.commit_pmos, mirror_pmos)
    own_commit = datasheet.script_commit(ROOT)
    found = records.readpath_records(arguments.run, mirror.iin_ua)
    trip_points = records.row_points(nmos["values"], "trip_resistance")
    trips = records.trips_at(found, trip_points)
    for point, trip in trips.items():
        records.hold_value(nmos["values"], "trip_resistance", point, trip.value, 1e-6)
    samples = records.trip_samples(found)
    trip_point, trip_spread = records.worst_spread(samples)
    pmos_places = layout_pmos_plots.places(mirror_pmos, "quad")
    pmos_gds = ROOT / "build" / "layout" / f"{mirror_pmos.cell}.gds"
    layout_pmos_plots.check_places(pmos_gds, pmos_places)

    run_words = f"the signoff run on commit {datasheet.short(nmos['commit'])}"
    pmos_words = f"the pmos signoff run on commit {datasheet.short(pmos['commit'])}"
    own_words = f"`{COMMAND}` on commit {own_commit}"

    # Own runs: the dc sweeps and the gradient study on the extraction of each run
    sweep = sweeps(nmos["paths"]["cascode_quad netlist"], mirror, work)
    sweep_pmos = sweeps(pmos["paths"][f"{mirror_pmos.cell} netlist"], mirror_pmos, work)
    gradient = gradient_runs(arguments.tables, arguments.design, nmos["paths"], work)
    hold_gradient(gradient, nmos["values"], arguments.tables, mirror)
    left_out = {}
    if records.row_recorded(pmos["values"], "gradient"):
        gradient_pmos = gradient_runs(arguments.tables, arguments.design_pmos, pmos["paths"], work)
        hold_gradient(gradient_pmos, pmos["values"], arguments.tables, mirror_pmos)
    else:
        left_out["gradient_pmos"] = (f"{pmos_words} recorded no value of the gradient row, so the study's figure "
                                     "has no row to be held to")

    limits = (-2.0, 2.0)
    nominal = trips.get(trip_point)
    made = {
        "iout_vout": (iout_vout_figure(sweep, mirror.iin_ua, mirror.polarity),
                      f"Iout against Vout of the extracted `cascode_quad` at the five corners, {ROOM_C:g} °C, 3.0 V "
                      f"(dashed) and 5.5 V (solid), from the dc sweeps of {own_words}, on the netlist extracted by {run_words}."),
        "gradient": (gradient_figure(gradient, mirror.polarity),
                     f"Change of Iout in each of the eight directions of the 10 °C field, plain mirror and quad at "
                     f"{study_label(gradient)}, from the gradient study (`nisot.study`) of {own_words}, on the "
                     f"layouts extracted by {run_words}; an upward marker is a rise of Iout."),
        "mismatch": (histogram(nmos["mc"], nmos["mc_spread"], nmos["mc_point"], limits, "(Iout - Iin) / Iin (%)"),
                     f"Mirror error of the {nmos['mc_spread'].count} mismatch samples at {nmos['mc_point'].label}, the "
                     f"point of the worst 3 sigma, from the mc bench of {run_words}."),
        "layout": (layout_figure(ROOT / "build" / "layout" / "cascode_quad.gds"),
                   f"`cascode_quad` as drawn, with the devices named from the layout's own nets and rows, by "
                   f"{own_words}; its geometry is the one that {run_words} extracted."),
        "trip_temperature": (trip_figure(trips),
                             f"Trip of `otp_read` against temperature at each corner, 3.0 V and 5.5 V, from the readpath "
                             f"bench of {run_words}, on the schematic netlist."),
        "trip_mismatch": (histogram(samples[trip_point], trip_spread, trip_point, None,
                                    "(R_trip - R_nominal) / R_nominal (%)", None if nominal is None else nominal.value),
                          f"Trip of the {trip_spread.count} samples of `trip_mismatch` at {trip_point.label}, the point "
                          f"of the worst 3 sigma (row limits ±15 %), from the readpath bench of {run_words}."),
        "iout_vout_pmos": (iout_vout_figure(sweep_pmos, mirror_pmos.iin_ua, mirror_pmos.polarity),
                           f"Iout against Vout of the extracted `{mirror_pmos.cell}` at the five corners, {ROOM_C:g} °C, "
                           f"3.0 V (dashed) and 5.5 V (solid), with the end of the rows' window (Vout from 0 V to VDD - "
                           f"{WINDOW_LOW_V:g} V) marked at each supply, from the dc sweeps of {own_words}, on the netlist "
                           f"extracted by {pmos_words}."),
        "mismatch_pmos": (histogram(pmos["mc"], pmos["mc_spread"], pmos["mc_point"], limits, "(Iout - Iin) / Iin (%)"),
                          f"Mirror error of the {pmos['mc_spread'].count} mismatch samples of `{mirror_pmos.cell}` at "
                          f"{pmos['mc_point'].label}, Vout = {VOUT_WORDS['pmos']}, the point of the worst 3 sigma, from the mc bench "
                          f"of {pmos_words}."),
        "layout_pmos": (layout_pmos_plots.figure(pmos_gds, pmos_places),
                        f"`{mirror_pmos.cell}` as drawn, with the devices named from the generator's placement, by "
                        f"{own_words}; its geometry is the one that {pmos_words} extracted."),
    }
    if "gradient_pmos" not in left_out:
        made["gradient_pmos"] = (gradient_figure(gradient_pmos, mirror_pmos.polarity),
                                 f"Change of Iout in each of the eight directions of the 10 °C field, plain mirror and "
                                 f"quad of the PMOS variant at {study_label(gradient_pmos)}, from the gradient study "
                                 f"(`nisot.study`) of {own_words}, on the layouts extracted by {pmos_words}; an upward "
                                 f"marker is a rise of Iout.")

    # Every figure is rendered before the first is written, so a failure leaves the old set whole.
    # The pmos layout comes rendered from doc/layout_pmos_plots.py.
    rendered = {name: (figure if isinstance(figure, bytes) else png(figure, fitted=name != "layout"), caption)
                for name, (figure, caption) in made.items()}
    listing = {"generated_by": COMMAND, "commit": own_commit,
               "runs": {config: {"commit": run["commit"], "report_sha256": datasheet.sha256(run["paths"]["report"])}
                        for config, run in (("nisot", nmos), ("nisot_pmos", pmos))},
               "figures": {}, "left_out": left_out}
    for name, (data, caption) in rendered.items():
        target = files.write_bytes(out / f"{name}.png", data)
        listing["figures"][name] = {"file": os.path.relpath(target.resolve(), ROOT / "doc"), "caption": caption}
        print(f"wrote {target} ({len(data) // 1024} kB)")
    print(f"wrote {files.write_text(arguments.list, json.dumps(listing, indent=1, ensure_ascii=False) + chr(10))}")
    for name, reason in left_out.items():
        print(f"datasheet_plots: the figure {name} is left out, because {reason}")


if __name__ == "__main__":
    main()
