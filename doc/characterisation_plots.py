import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nisot import alpha, design, tables  # noqa: E402
from nisot.errors import NisotError  # noqa: E402

DEVICE = "nfet_g5v0d10v5"
CORNERS = ("tt", "ff", "ss", "sf", "fs")
WIDTH_UM = 10.0
VDS = 3.0
ROOM_C = 27.0
# Design points: L in um and the current of one 10 um finger in A, from the committed design
MIRROR = design.load(ROOT / "designs" / "cascode_quad.toml")
BOTTOM = (MIRROR.half.l_um, MIRROR.iin_ua * 1e-6 / 2 / MIRROR.half.fingers)
CASCODE = (MIRROR.cascode.l_um, MIRROR.iin_ua * 1e-6 / MIRROR.cascode.fingers)
DPI = 100


def _save(figure, folder, name):
    figure.tight_layout()
    path = folder / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


# GM/ID
def gm_over_id(table, folder):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for panel, (length, current) in zip(panels, (BOTTOM, CASCODE)):
        for temp, colour in ((-40.0, "tab:blue"), (ROOM_C, "tab:green"), (125.0, "tab:red")):
            drain = table.curve("id", length, temp, 0.0, VDS)
            gain = table.curve("gm", length, temp, 0.0, VDS)

            # The curves stop at 1 nA, below which the 3 pA of gmin across the drain junction starts to show
            shown = drain > 1e-9
            panel.semilogx(drain[shown] / WIDTH_UM, gain[shown] / drain[shown], color=colour, label=f"{temp:g} °C")
        point = table.gm_over_id(current, length, ROOM_C, 0.0, VDS)
        role = "bottom half" if length == BOTTOM[0] else "cascode"
        panel.plot(current / WIDTH_UM, point, "ko")
        panel.annotate(f"{role}\n{point:.1f} /V", (current / WIDTH_UM, point), textcoords="offset points",
                       xytext=(8, 8), fontsize=8)
        panel.set_title(f"L = {length:g} um, tt, VDS = {VDS:g} V, VSB = 0", fontsize=10)
        panel.set_xlabel("ID / W (A/um)")
        panel.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("gm / ID (1/V)")
    panels[0].legend(fontsize=8)
    _save(figure, folder, "gm_over_id.png")


# ALPHA
def alpha_curves(table, folder):
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.8), gridspec_kw={"width_ratios": (3, 2)})
    gates = np.round(np.arange(0.5, 2.5 + 1e-9, 0.02), 6)
    near = np.round(np.arange(1.10, 1.40 + 1e-9, 0.005), 6)
    for (length, current), colour in ((BOTTOM, "tab:blue"), (CASCODE, "tab:orange")):
        for panel, axis in zip(panels, (gates, near)):
            first = [alpha.fit(table, length, ROOM_C, 0.0, VDS, gate).first * 1e3 for gate in axis]
            panel.plot(axis, first, color=colour, label=f"L = {length:g} um")

        zero = alpha.zero_tc_vgs(table, length, ROOM_C, 0.0, VDS)
        gate = table.vgs_at(current, length, ROOM_C, 0.0, VDS)
        value = alpha.at_current(table, current, length, ROOM_C, 0.0, VDS).first * 1e3
        role = "bottom half" if length == BOTTOM[0] else "cascode"
        for panel in panels:
            panel.plot(zero, 0.0, "o", color=colour, markerfacecolor="white")
            panel.plot(gate, value, "o", color=colour)
        panels[1].annotate(f"zero TC\n{zero:.3f} V", (zero, 0.0), textcoords="offset points", fontsize=8, color=colour,
                           xytext=(8, -22) if length == BOTTOM[0] else (-52, 12))
        if length == BOTTOM[0]:
            panels[1].annotate(f"{role}, {current * 1e6:.3g} uA\n{value:.3f} mV/K", (gate, value), fontsize=8,
                               color=colour, textcoords="offset points", xytext=(-40, -40))
        else:
            panels[0].annotate(f"{role}, {current * 1e6:.3g} uA\n{value:.3f} mV/K", (gate, value), fontsize=8,
                               color=colour, textcoords="offset points", xytext=(10, -22))
    for panel in panels:
        panel.axhline(0.0, color="0.5", linewidth=0.8)
        panel.set_xlabel("VGS (V)")
        panel.grid(True, alpha=0.3)
    panels[0].set_ylabel("alpha, first order (mV/K)")
    panels[0].set_title(f"tt, {ROOM_C:g} °C, VDS = {VDS:g} V, VSB = 0", fontsize=10)
    panels[1].set_title("near the zero-TC point", fontsize=10)
    panels[1].set_xlim(near[0], near[-1])
    panels[1].set_ylim(-0.6, 0.6)
    panels[0].legend(fontsize=8, loc="upper left")
    _save(figure, folder, "alpha.png")


# BULK CURRENT
def bulk_current(table, folder):
    length = CASCODE[0]
    figure, panel = plt.subplots(figsize=(6.4, 4))
    drains = table.axes["vds"]
    cascode_gate = table.vgs_at(CASCODE[1], length, ROOM_C, 0.0, VDS)
    for gate, label in ((cascode_gate, f"VGS = {cascode_gate:.3f} V, the cascode at {CASCODE[1] * 1e6:.3g} uA"),
                        (1.5, "VGS = 1.5 V"), (2.5, "VGS = 2.5 V")):
        bulk = [table.at("ibulk", length, ROOM_C, 0.0, drain, gate) for drain in drains]
        panel.semilogy(drains, bulk, ".-", label=label)
    panel.set_xlabel("VDS (V)")
    panel.set_ylabel("bulk current (A)")
    panel.set_title(f"nfet_g5v0d10v5 tt, L = {length:g} um, W = {WIDTH_UM:g} um, {ROOM_C:g} °C, VSB = 0", fontsize=10)
    panel.grid(True, which="both", alpha=0.3)
    panel.legend(fontsize=8)
    _save(figure, folder, "bulk_current.png")


# CORNER TABLES
def corner_tables(folder):
    loaded = {corner: tables.load_for(folder, DEVICE, corner) for corner in CORNERS}
    lengths = loaded["tt"].axes["length_um"]
    print(f"\nzero-TC VGS (V), {ROOM_C:g} degC, VDS = {VDS:g} V, VSB = 0")
    print("| corner | " + " | ".join(f"L = {length:g} um" for length in lengths) + " |")
    print("|---|" + "---|" * len(lengths))
    for corner, table in loaded.items():
        row = [alpha.zero_tc_vgs(table, length, ROOM_C, 0.0, VDS) for length in lengths]
        print(f"| `{corner}` | " + " | ".join(f"{value:.3f}" for value in row) + " |")

    print(f"\ndesign points, {ROOM_C:g} degC, VDS = {VDS:g} V, VSB = 0")
    print("| corner | bottom half VGS (V) | bottom half alpha (mV/K) | cascode VGS (V) | cascode alpha (mV/K) |")
    print("|---|---|---|---|---|")
    for corner, table in loaded.items():
        cells = []
        for length, current in (BOTTOM, CASCODE):
            cells.append(f"{table.vgs_at(current, length, ROOM_C, 0.0, VDS):.3f}")
            cells.append(f"{alpha.at_current(table, current, length, ROOM_C, 0.0, VDS).first * 1e3:.3f}")
        print(f"| `{corner}` | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description="Figures of the device tables for doc/characterisation.md")
    parser.add_argument("tables", nargs="?", default=str(ROOT / "build" / "tables"),
                        help="folder of nisot characterise (default build/tables)")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "figures"), help="folder for the PNG files")
    options = parser.parse_args()
    folder = Path(options.tables)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        table = tables.load_for(folder, DEVICE, "tt")
        gm_over_id(table, out)
        alpha_curves(table, out)
        bulk_current(table, out)
        corner_tables(folder)
    except NisotError as error:
        sys.exit(f"characterisation_plots: {error}")


if __name__ == "__main__":
    main()
