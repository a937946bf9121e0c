import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nisot import cli, design, floorplan, gds, layout, pmos_layout
from nisot.drawing import (GRID_UM, METAL1_SPACE, N_TAP, NWELL_SPACING, P_TAP, PFET_DIFF_DROP, PFET_GATE_STRIP, PTAP_TO_NWELL,
                           RESISTOR_GAP, RESISTOR_HEAD, RESISTOR_HEAD_METAL, RESISTOR_HEADS, RESISTOR_TO_TAP, SLOT_GAP, VIA,
                           ResistorShape)
from nisot.errors import NisotError

from conftest import DESIGN, PMOS_DESIGN, ROOT

QUAD_GDS = ROOT / "build" / "layout" / "cascode_quad_pmos.gds"
AREA_TOLERANCE = 0.05       # the layout's box against the floorplan's prediction
UM = 1000


@pytest.fixture(scope="module")
def mirror():
    return design.load(PMOS_DESIGN)


@pytest.fixture(scope="module")
def quad(mirror):
    return pmos_layout.draw(mirror)


@pytest.fixture(scope="module")
def plain(mirror):
    return pmos_layout.draw(mirror, "plain")


def _slots(variant="quad"):
    return {slot.name: slot for slot in pmos_layout.placement(variant)}


def _resized(mirror, half_w=None, half_l=None, cascode_w=None, cascode_l=None, resistor_l=None):
    width = mirror.finger_w_um
    half_w, half_l = half_w or mirror.half.w_um, half_l or mirror.half.l_um
    cascode_w, cascode_l = cascode_w or mirror.cascode.w_um, cascode_l or mirror.cascode.l_um
    return dataclasses.replace(
        mirror, half=design.Device(half_w, half_l, round(half_w / width)),
        cascode=design.Device(cascode_w, cascode_l, round(cascode_w / width)),
        resistor=design.Resistor(mirror.resistor.w_um, resistor_l or mirror.resistor.l_um))


OTHER_DESIGNS = [
    {"half_w": 20.0, "half_l": 5.0},
    {"cascode_w": 60.0, "cascode_l": 20.0},
    {"half_w": 40.0, "half_l": 1.0, "cascode_w": 10.0, "cascode_l": 2.0, "resistor_l": 1.0},
    {"resistor_l": 40.0},
]


def _region(drawing, layer):
    region = db.Region()
    for name, x0, y0, x1, y1 in drawing.paint:
        if name == layer:
            region.insert(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))
    return region.merged()


def _box(x0, y0, x1, y1):
    return db.Region(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))


def _gap(first, second):
    """Least distance between two boxes in um."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return (dx * dx + dy * dy) ** 0.5 / UM


def _spans(drawing, shapes):
    """Diffusion of every placed fet by instance name: x0, x1 and the y of its channel."""
    found = {}
    for kind, name, orientation, x, y in drawing.cells:
        if kind in shapes:
            channel = y - PFET_DIFF_DROP if orientation == 0 else y + PFET_DIFF_DROP
            found[name] = (x - shapes[kind].half_span, x + shapes[kind].half_span, round(channel, 3))
    return found


def _row_gaps(drawing, shapes):
    rows = {}
    for x0, x1, y in _spans(drawing, shapes).values():
        rows.setdefault(y, []).append((x0, x1))
    gaps = {}
    for y, spans in rows.items():
        spans.sort()
        gaps[y] = [round(right[0] - left[1], 3) for left, right in zip(spans, spans[1:])]
    return gaps


# PLACEMENT
def test_quad_rows_follow_table_two():
    rows = {}
    for slot in pmos_layout.placement():
        if slot.row:
            rows.setdefault(slot.row, []).append((slot.column, slot.name))
    assert [name for _, name in sorted(rows[1])][1:3] == ["M1", "M2"]
    assert [name for _, name in sorted(rows[2])][1:3] == ["M2p", "M1p"]


def test_halves_sit_on_crossed_diagonals():
    slots = _slots()
    assert slots["M1p"].row - slots["M1"].row == 1 and slots["M1p"].column - slots["M1"].column == 1
    assert slots["M2p"].row - slots["M2"].row == 1 and slots["M2p"].column - slots["M2"].column == -1


def test_bodies_and_dummies_take_their_wells_net():
    slots = _slots()
    for name in ("M1", "M1p", "M2", "M2p"):
        assert slots[name].body == slots[name].source == "vdd"
    assert slots["M3"].body == slots["M3"].source == "bias"
    assert slots["M4"].body == slots["M4"].source == "mid"
    for slot in slots.values():
        if slot.kind == "dummy":
            assert set(slot.nets) == {pmos_layout.WELLS[slot.device] if slot.row == 0 else "vdd"}


def test_nets_follow_the_schematic():
    from nisot import views
    drawn = {name: pmos_layout.NETS[name] + (slot.body,) for name, slot in _slots().items() if slot.kind != "dummy"}
    schematic = {item.name: (item.nets[0], item.nets[1], item.nets[2], item.nets[3])
                 for item in views.PMOS_INSTANCES if item.group != "resistor"}
    assert drawn == schematic
    resistor = next(item for item in views.PMOS_INSTANCES if item.group == "resistor")
    assert set(resistor.nets) == set(pmos_layout.RESISTOR_NETS)


# DEVICES AND WELLS
def test_every_dummy_sits_at_the_quad_spacing(mirror, quad):
    gaps = _row_gaps(quad[0], pmos_layout.quad_shapes(mirror))
    assert len(gaps) == 3
    assert [row for row in gaps.values() if len(row) == 3] == [[SLOT_GAP] * 3] * 2
    cascodes = next(row for row in gaps.values() if len(row) == 5)
    assert cascodes[:2] == cascodes[3:] == [SLOT_GAP] * 2
    assert cascodes[2] > NWELL_SPACING


@pytest.mark.parametrize("case", OTHER_DESIGNS)
def test_other_designs_keep_the_spacing_and_the_labels(mirror, case):
    other = _resized(mirror, **case)
    for variant in ("quad", "plain"):
        drawing, _ = pmos_layout.draw(other, variant)
        spans = _spans(drawing, pmos_layout.device_shapes(other, variant))
        for name in ("M1", "M2", "M3", "M4"):
            low, high, y = spans[name]
            left = max(other[1] for other in spans.values() if other[1] < low and other[2] == y)
            right = min(other[0] for other in spans.values() if other[0] > high and other[2] == y)
            assert (round(low - left, 3), round(right - high, 3)) == (SLOT_GAP, SLOT_GAP)
        assert {text for text, *_ in drawing.labels} == set(pmos_layout.LABELS)


def test_three_n_wells_and_no_deep_n_well(quad):
    drawing, _ = quad
    layers = [shape[0] for shape in drawing.paint]
    assert layers.count("nwell") == 3
    assert "dnwell" not in layers and "pwell" not in layers
    wells = list(_region(drawing, "nwell").each())
    assert len(wells) == 3
    for first in range(3):
        for second in range(first + 1, 3):
            assert _gap(wells[first].bbox(), wells[second].bbox()) >= NWELL_SPACING - GRID_UM / 2


def test_each_n_well_holds_its_devices_and_its_own_n_tap_ring(mirror, quad):
    drawing, _ = quad
    spans = _spans(drawing, pmos_layout.quad_shapes(mirror))
    rings = [ring for ring in drawing.rings if ring[0] == N_TAP]
    assert len(rings) == 3
    held = {}
    for _, inner, _, sides in rings:
        held[sides] = sorted(name for name, (x0, x1, y) in spans.items()
                             if inner[0] < x0 and x1 < inner[2] and inner[1] < y < inner[3])
    assert held["nsew"] == ["D1l", "D1r", "D2l", "D2r", "M1", "M1p", "M2", "M2p"]
    assert held["s"] == ["D3a", "D3b", "M3"] or held["s"] == ["D4a", "D4b", "M4"]
    cascode_rings = [ring for ring in rings if ring[3] == "s"]
    assert len(cascode_rings) == 2


@pytest.mark.parametrize("case", [{}] + OTHER_DESIGNS)
def test_metal_inside_the_quads_ring_keeps_clear_of_it(mirror, case):
    """Only the vdd track meets the n-tap ring; every other metal 1 inside it keeps the m1.2 spacing."""
    drawing, _ = pmos_layout.draw(_resized(mirror, **case))
    (x0, y0, x1, y1), = [ring[1] for ring in drawing.rings if ring[0] == N_TAP and ring[3] == "nsew"]
    edge = 1e-6
    inside = [shape[1:] for shape in drawing.paint if shape[0] == "metal1" and x0 + edge < shape[3]
              and shape[1] < x1 - edge and y0 + edge < shape[4] and shape[2] < y1 - edge]
    vdd_track = [(a, b, c, d) for a, b, c, d in inside if b < 0 < d and a < x0 and c > x1]
    assert len(vdd_track) == 1
    for a, b, c, d in inside:
        if (a, b, c, d) not in vdd_track:
            assert min(a - x0, x1 - c, b - y0, y1 - d) >= METAL1_SPACE - 1e-9, (a, b, c, d)


def test_p_ring_encloses_every_n_well_on_its_own(quad):
    drawing, _ = quad
    taps = _region(drawing, P_TAP)
    assert taps.count() == 1
    holes = db.Region()
    tap = next(taps.each())
    for hole in range(tap.holes()):
        holes.insert(db.Polygon(list(tap.each_point_hole(hole))))
    wells = _region(drawing, "nwell")
    assert (wells - holes).is_empty()
    for hole in holes.each():
        assert wells.interacting(db.Region(hole)).count() <= 1
    grown = wells.sized(round(PTAP_TO_NWELL * UM) - 1)
    assert (grown & taps).is_empty()


def test_resistor_column(mirror, quad):
    drawing, _ = quad
    resistor = pmos_layout.resistor_shape(mirror)
    placed = sorted((x, name) for kind, name, _, x, _ in drawing.cells if kind == "resistor")
    assert [name for _, name in placed] == list(pmos_layout.RESISTOR_COLUMN)
    assert [round(b[0] - a[0], 3) for a, b in zip(placed, placed[1:])] == [round(resistor.width + RESISTOR_GAP, 3)] * 2
    (_, y), = {(kind, y) for kind, _, _, _, y in drawing.cells if kind == "resistor"}
    poly = db.Region()
    for x, _ in placed:
        poly += _box(x - resistor.width / 2, y - resistor.poly / 2, x + resistor.width / 2, y + resistor.poly / 2)
    taps = _region(drawing, P_TAP).decompose_trapezoids_to_region()
    distance = min(_gap(polygon.bbox(), tap.bbox()) for polygon in poly.each() for tap in taps.each())
    assert distance == pytest.approx(RESISTOR_TO_TAP, abs=GRID_UM / 2)


@pytest.mark.parametrize("case", [{}] + OTHER_DESIGNS)
@pytest.mark.parametrize("variant", ["quad", "plain"])
def test_every_via_is_whole_and_on_the_grid(mirror, case, variant):
    """Magic writes no cut for a via that rounding has left narrower than VIA."""
    drawing, _ = pmos_layout.draw(_resized(mirror, **case), variant)
    cuts = [shape[1:] for shape in drawing.paint if shape[0] == "m2contact"]
    assert cuts
    for x0, y0, x1, y1 in cuts:
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (VIA, VIA)


def _nets_of_labels(drawing):
    """The labels that each metal net of the drawing carries, joined through via 1 only."""
    layout_ = db.Layout()
    layout_.dbu = 1 / UM
    top = layout_.create_cell("top")
    keys = {"metal1": (68, 20), "m2contact": (68, 44), "metal2": (69, 20)}
    for name, x0, y0, x1, y1 in drawing.paint:
        if name in keys:
            top.shapes(layout_.layer(*keys[name])).insert(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout_, top, []))
    layers = {name: extractor.make_layer(layout_.layer(*key), name) for name, key in keys.items()}
    for region in layers.values():
        extractor.connect(region)
    extractor.connect(layers["metal1"], layers["m2contact"])
    extractor.connect(layers["m2contact"], layers["metal2"])
    extractor.extract_netlist()
    carried = {}
    for text, layer, x, y, _ in drawing.labels:
        net = extractor.probe_net(layers[layer], db.DPoint(x, y))
        assert net is not None, f"label {text} at ({x:g}, {y:g}) is on no {layer}"
        carried.setdefault(text, set()).add(net.cluster_id)
    return carried


@pytest.mark.parametrize("case", [{}] + OTHER_DESIGNS)
@pytest.mark.parametrize("variant", ["quad", "plain"])
def test_labels_of_one_net_are_joined_in_metal(mirror, case, variant):
    drawing, _ = pmos_layout.draw(_resized(mirror, **case), variant)
    carried = _nets_of_labels(drawing)
    assert set(carried) == set(pmos_layout.LABELS)
    assert all(len(nets) == 1 for nets in carried.values()), carried
    assert len({next(iter(nets)) for nets in carried.values()}) == len(carried)


# AREA
def test_box_is_the_floorplans(mirror, quad):
    _, bound = quad
    plan = floorplan.pmos(mirror)
    assert bound == pytest.approx(plan.box, abs=GRID_UM / 2)
    assert pmos_layout.centroids(mirror) == {name: pytest.approx(place, abs=GRID_UM / 2)
                                             for name, place in plan.centroids.items() if name != "r"}


@pytest.mark.parametrize("case", OTHER_DESIGNS)
def test_box_is_the_floorplans_for_other_designs(mirror, case):
    other = _resized(mirror, **case)
    assert pmos_layout.draw(other)[1] == pytest.approx(floorplan.pmos(other).box, abs=GRID_UM / 2)


def test_drawn_area_lies_within_five_percent_of_the_prediction():
    """The built GDS, ring, implants and markers included, against the sizing's predicted area."""
    predicted = design.files.read_toml(PMOS_DESIGN, "design file")["predicted"]["area_um2"]
    assert QUAD_GDS.is_file(), f"{QUAD_GDS} is missing; run make views layout"
    layout_, top = gds.read(QUAD_GDS)
    box = top.dbbox()
    drawn = box.width() * box.height()
    assert abs(drawn - predicted) <= AREA_TOLERANCE * predicted, f"{drawn:.1f} um^2 drawn, {predicted:.1f} um^2 predicted"


# TCL
def test_tcl_is_generated_and_uses_the_kit_generators(mirror):
    text, _ = pmos_layout.layout_text(mirror)
    assert text.splitlines()[0] == "# Generated by nisot views from designs/cascode_quad_pmos.toml"
    assert text.count("magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 ") == 4
    assert "nfet" not in text
    assert f"magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 seed_resistor w 0.35 l {mirror.resistor.l_um:g} " in text
    places = re.findall(r"^\s*place \[dict get \$defs \w+\] (\S+) ", text, flags=re.M)
    assert sorted(places) == sorted([slot.name for slot in pmos_layout.placement()] + list(pmos_layout.RESISTOR_COLUMN))


@pytest.mark.parametrize("variant", ["quad", "plain"])
def test_every_net_is_labelled_and_pins_are_on_metal2(mirror, variant):
    text, _ = pmos_layout.layout_text(mirror, variant)
    pins = [line.split() for line in text.splitlines() if line.strip().startswith("pin ")]
    assert {words[1] for words in pins} == set(pmos_layout.LABELS)
    assert {words[1]: words[2] for words in pins if words[-1] == "1"} == {name: "metal2" for name in pmos_layout.PINS}


def test_views_write_both_pmos_layouts(tmp_path, capsys):
    assert cli.main(["views", str(DESIGN), str(PMOS_DESIGN), "--root", str(tmp_path)]) == 0
    for cell in ("cascode_quad_pmos", "cascode_plain_pmos"):
        assert (tmp_path / "layout" / f"{cell}.tcl").read_text() == (ROOT / "layout" / f"{cell}.tcl").read_text()


# PLAIN MIRROR
@pytest.mark.parametrize("case", [{}] + OTHER_DESIGNS)
def test_plain_devices_sit_on_a_square(mirror, case):
    centre = pmos_layout.centroids(_resized(mirror, **case), "plain")
    pitch = centre["2"][0] - centre["1"][0]
    sides = (centre["4"][0] - centre["3"][0], centre["3"][1] - centre["1"][1], centre["4"][1] - centre["2"][1])
    assert sides == pytest.approx((pitch,) * 3, abs=GRID_UM / 2)
    assert (centre["3"][0], centre["4"][0]) == pytest.approx((centre["1"][0], centre["2"][0]), abs=GRID_UM / 2)


def test_plain_ring_encloses_every_n_well(plain):
    drawing, _ = plain
    taps = _region(drawing, P_TAP)
    tap = next(taps.each())
    holes = db.Region()
    for hole in range(tap.holes()):
        holes.insert(db.Polygon(list(tap.each_point_hole(hole))))
    assert taps.count() == 1 and (_region(drawing, "nwell") - holes).is_empty()


# BAD INPUT
def test_a_resistor_width_that_magic_does_not_draw_writes_no_view(mirror, tmp_path, capsys):
    text = PMOS_DESIGN.read_text().replace("w_um = 0.35", "w_um = 1.0")
    wide = tmp_path / "wide.toml"
    wide.write_text(text)
    root = tmp_path / "views"
    assert cli.main(["views", str(wide), "--root", str(root)]) == 1
    assert "Magic draws res_high_po only at W = 0.35, 0.69, 1.41, 2.85, 5.73 um" in capsys.readouterr().err
    assert not root.exists()


def test_a_pmos_mirror_without_its_resistor_is_refused(mirror):
    with pytest.raises(NisotError, match="needs the resistor"):
        pmos_layout.draw(dataclasses.replace(mirror, resistor=None))


def test_the_pmos_generator_refuses_an_nmos_design():
    with pytest.raises(NisotError, match="cannot draw a nmos mirror"):
        pmos_layout.draw(design.load(DESIGN))


def test_a_bad_variant_is_refused(mirror):
    with pytest.raises(NisotError, match="no layout variant 'tall'"):
        pmos_layout.draw(mirror, "tall")


# THE KIT'S CELLS
def test_generator_offsets_match_the_kit_cells(tmp_path):
    """The pfet and res_high_po cells that Magic draws, against the constants the generator places them by."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    script = tmp_path / "cells.tcl"
    script.write_text("\n".join([
        "drc off", "load cells -silent", "snap internal", "box 0 0 0 0",
        "magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 fet w 10 l 2 nf 1 guard 0 topc 1 botc 0 "
        "viasrc 100 viadrn 100 viagate 100",
        "box values 20um 0 20um 0",
        "magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 res w 0.35 l 7 m 1 nx 1 guard 0",
        "gds write cells.gds", "quit -noprompt", ""]))
    rc = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300, check=True)
    layout_, _ = gds.read(tmp_path / "cells.gds")
    cells = {cell.name.split("_")[-2]: cell for cell in layout_.each_cell() if cell.name.startswith("sky130_fd_pr__")}

    def boxes(key, cell):
        """Shapes of one layer in the cell's own coordinates, whose origin is where the generator places it."""
        found = gds.region(layout_, cells[cell], key)
        return sorted((polygon.bbox().to_dtype(layout_.dbu) for polygon in found.each()), key=lambda box: box.bottom)

    # pfet: diffusion 10 um high, PFET_DIFF_DROP below the origin, gate metal above it
    diffusion, = boxes(gds.DIFF, "g5v0d10v5")
    assert (diffusion.bottom, diffusion.top) == pytest.approx((-5 - PFET_DIFF_DROP, 5 - PFET_DIFF_DROP), abs=1e-6)
    gate = [box for box in boxes(gds.MET1, "g5v0d10v5") if box.bottom > diffusion.top]
    assert len(gate) == 1
    assert (gate[0].bottom - diffusion.top, gate[0].top - diffusion.top) == pytest.approx(PFET_GATE_STRIP, abs=1e-6)

    # resistor centred on its origin: poly L + RESISTOR_HEADS long, li heads RESISTOR_HEAD long, metal 1 inset as given
    resistor = ResistorShape(0.35, 7.0)
    poly, = boxes(gds.POLY, "0p35")
    assert (poly.bottom, poly.top) == pytest.approx((-resistor.poly / 2, resistor.poly / 2), abs=1e-6)
    assert resistor.poly == pytest.approx(7 + RESISTOR_HEADS)
    heads = boxes(gds.LI, "0p35")
    assert [box.height() for box in heads] == pytest.approx([RESISTOR_HEAD] * 2, abs=1e-6)
    metal = boxes(gds.MET1, "0p35")
    assert [(box.left, box.bottom, box.right, box.top) for box in metal] == [
        pytest.approx(resistor.head_metal(end), abs=1e-6) for end in (-1, 1)]
    assert poly.top - metal[1].top == pytest.approx(RESISTOR_HEAD_METAL[0], abs=1e-6)
