import argparse
import io
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nisot import design, files, gds, layout  # noqa: E402
from nisot.drawing import PFET_DIFF_DROP  # noqa: E402
from nisot.errors import NisotError  # noqa: E402

CELLS = {"quad": "cascode_quad_pmos", "plain": "cascode_plain_pmos"}
LABELS = {"M1": "1", "M2": "2", "M1p": "1'", "M2p": "2'", "M3": "3", "M4": "4", "R1": "R"}
DPI = 100
PIXELS = 640
LARGEST_BYTES = 200 * 1024


def places(mirror, variant):
    """Centre of every placed device of the generator's drawing, by instance name."""
    drawing, _ = layout.draw(mirror, variant)
    found = {}
    for kind, name, orientation, x, y in drawing.cells:
        drop = 0.0 if kind == "resistor" else (PFET_DIFF_DROP if orientation == 0 else -PFET_DIFF_DROP)
        found[name] = (x, y - drop)
    return found


def check_places(path, found):
    """A channel of the GDS must lie within 1 um of every fet's centre, so that a stale GDS is not labelled.
    The centre of a device with an even finger count lies on a strip between two channels."""
    import klayout.db as db
    layout_, top = gds.read(path)
    channels = gds.region(layout_, top, gds.POLY) & gds.region(layout_, top, gds.DIFF)
    unit = layout_.dbu
    for name, (x, y) in found.items():
        if name.startswith(("DR", "R")):
            continue
        reach = round(1.0 / unit)
        point = db.Box(round(x / unit) - reach, round(y / unit) - 1, round(x / unit) + reach, round(y / unit) + 1)
        if channels.interacting(db.Region(point)).is_empty():
            raise NisotError(f"{path}: no channel at ({x:g}, {y:g}) um, where the generator places {name}; "
                             "build the layout again")


def figure(path, found):
    import klayout.db as db
    import klayout.lay as lay
    properties = Path(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not properties.is_file():
        raise NisotError(f"the kit's KLayout layer properties {properties} not found; is PDK_ROOT set?")
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    width = PIXELS
    height = round(width * box.height() / box.width())
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox(box))
    image = plt.imread(io.BytesIO(pixels.to_png_data()), format="png")

    # The axes take exactly the pixels of the image, so that the kit's stipples are not resampled
    left, bottom, top_margin, right = 60, 45, 30, 15
    total_width, total_height = width + left + right, height + bottom + top_margin
    plot = plt.figure(figsize=(total_width / DPI, total_height / DPI), dpi=DPI)
    panel = plot.add_axes([left / total_width, bottom / total_height, width / total_width, height / total_height])
    panel.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="nearest", aspect="auto")
    for name, (x, y) in found.items():
        if name in LABELS:
            panel.text(x, y, LABELS[name], ha="center", va="center", fontsize=14 if name != "R1" else 9,
                       fontweight="bold", bbox={"boxstyle": "round,pad=0.25", "facecolor": "white", "alpha": 0.85,
                                                "edgecolor": "none"})
        elif not name.startswith("DR"):
            panel.text(x, y, "d", ha="center", va="center", fontsize=9, color="0.2",
                       bbox={"boxstyle": "round,pad=0.2", "facecolor": "white", "alpha": 0.6, "edgecolor": "none"})
    panel.set_xlabel("x (um)")
    panel.set_ylabel("y (um)", labelpad=2)
    panel.set_title(f"{top.name}, {box.width():.2f} x {box.height():.2f} um, d: dummy, R: resistor", fontsize=10)
    stream = io.BytesIO()
    plot.savefig(stream, format="png", dpi=DPI)
    plt.close(plot)
    data = stream.getvalue()
    if len(data) > LARGEST_BYTES:
        raise NisotError(f"a figure of {len(data) // 1024} kB, more than {LARGEST_BYTES // 1024} kB")
    return data


def main():
    parser = argparse.ArgumentParser(description="Pictures of the pmos layouts from their GDS, for doc/layout.md")
    parser.add_argument("--design", default=str(ROOT / "designs" / "cascode_quad_pmos.toml"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout"), help="folder of the built GDS")
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    arguments = parser.parse_args()
    try:
        mirror = design.load(arguments.design)
        for variant, cell in CELLS.items():
            path = Path(arguments.gds, f"{cell}.gds")
            found = places(mirror, variant)
            check_places(path, found)
            print(f"wrote {files.write_bytes(Path(arguments.out, f'layout_{cell}.png'), figure(path, found))}")
    except NisotError as error:
        sys.exit(f"layout_pmos_plots: {error}")


if __name__ == "__main__":
    main()
