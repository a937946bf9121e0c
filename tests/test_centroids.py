import re
import subprocess
from collections import Counter

import klayout.db as db
import pytest

from nisot import centroids, design, gds, layout
from nisot.errors import NisotError

from conftest import DESIGN, ROOT

UM = 1000
QUAD = ROOT / "build" / "layout" / "cascode_quad.gds"
STRIP = 0.6         # source or drain strip between fingers
W = 2.0


def _write(path, devices, hvi=True, shapes=(), texts=()):
    """Devices of one diffusion each, a p+ tap labelled vss, and li labels on every strip and gate comb.

    Each device is (x, y, L, gate, strips) with one net per strip, None for an unlabelled strip.
    """
    layout_ = db.Layout()
    layout_.dbu = 1 / UM
    top = layout_.create_cell("top")

    def box(key, x0, y0, x1, y1):
        top.shapes(layout_.layer(*key)).insert(db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM)))

    def pad(x, y, text):
        box(gds.LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(gds.LI, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if text:
            top.shapes(layout_.layer(67, 5)).insert(db.Text(text, db.Trans(db.Vector(round(x * UM), round(y * UM)))))

    for x, y, length, gate, strips in devices:
        fingers = len(strips) - 1
        left = x - (len(strips) * STRIP + fingers * length) / 2
        right = left + len(strips) * STRIP + fingers * length
        box(gds.DIFF, left, y - W / 2, right, y + W / 2)
        box(gds.NSDM, left - 0.2, y - W / 2 - 0.2, right + 0.2, y + W / 2 + 0.2)
        for index, net in enumerate(strips):
            start = left + index * (STRIP + length)
            pad(start + STRIP / 2, y, net)
            if index < fingers:
                box(gds.POLY, start + STRIP, y - W / 2 - 0.3, start + STRIP + length, y + W / 2 + 0.6)
        box(gds.POLY, left + STRIP, y + W / 2 + 0.3, right - STRIP, y + W / 2 + 0.9)
        pad(x, y + W / 2 + 0.6, gate)

    box(gds.TAP, -5, -1, -4.4, 1)
    box(gds.PSDM, -5.2, -1.2, -4.2, 1.2)
    pad(-4.7, 0, "vss")
    if hvi:
        box(gds.HVI, -6, -10, 20, 20)
    for key, *corners in shapes:
        box(key, *corners)
    for text, x, y, key in texts:
        top.shapes(layout_.layer(*key)).insert(db.Text(text, db.Trans(db.Vector(round(x * UM), round(y * UM)))))
    layout_.write(str(path))
    return path


# A dummy of one finger at the origin, and two fingers of L = 1 um on one diffusion at (6, 3)
PAIR = [(0, 0, 0.5, "vss", ("vss", "vss")), (6, 3, 1.0, "g", ("s", "d", "s"))]

# The six main devices of a mirror in its own small layout
MIRROR = [
    (-2, 6, 0.5, "iin", ("iin", "bias")),
    (2, 6, 0.5, "iin", ("mid", "iout")),
    (-2, 2, 0.5, "bias", ("bias", "vss")),
    (2, 2, 0.5, "bias", ("mid", "vss")),
    (-2, -2, 0.5, "bias", ("vss", "mid")),
    (2, -2, 0.5, "bias", ("vss", "bias")),
]


def test_known_layout(tmp_path):
    path = _write(tmp_path / "pair.gds", PAIR)
    found = centroids.transistors(path)
    assert [(item.x_um, item.y_um, item.width_um, item.length_um) for item in found] == [
        (5.2, 3.0, 2.0, 1.0), (6.8, 3.0, 2.0, 1.0), (0.0, 0.0, 2.0, 0.5)]
    assert {(item.gate, item.diffusion, item.body) for item in found[:2]} == {("g", ("d", "s"), "vss")}
    assert (found[2].gate, found[2].diffusion, found[2].body) == ("vss", ("vss", "vss"), "vss")
    assert [item.island for item in found] == [0, 0, 1]
    assert found[0].channel == ((4.7, 2.0), (4.7, 4.0), (5.7, 4.0), (5.7, 2.0))

    grouped = centroids.devices(path)
    assert [(item.x_um, item.y_um, item.width_um, len(item.fingers), item.dummy) for item in grouped] == [
        (6.0, 3.0, 4.0, 2, False), (0.0, 0.0, 2.0, 1, True)]


def test_unlabelled_strip_fails(tmp_path):
    path = _write(tmp_path / "open.gds", [(6, 3, 1.0, "g", ("s", None, "s"))])
    with pytest.raises(NisotError) as failure:
        centroids.transistors(path)
    text = str(failure.value)
    for x in ("5.200", "6.800"):
        assert f"transistor at ({x}, 3.000) um: " in text
    assert "at (6.000, 3.000) um is on a net with no label" in text


def test_island_of_two_devices_fails(tmp_path):
    path = _write(tmp_path / "stack.gds", [(6, 3, 1.0, "g", ("a", "b", "c"))])
    assert {item.diffusion for item in centroids.transistors(path)} == {("a", "b"), ("b", "c")}
    with pytest.raises(NisotError, match=re.escape("island at (6.000, 3.000) um holds fingers of different nets")):
        centroids.devices(path)


@pytest.mark.parametrize("texts, message", [
    ((("x", 4.4, 3.0, (67, 5)),), "with the labels s, x"),
    ((("x", 30.0, 3.0, (67, 5)),), "label x at (30.000, 3.000) um is on no li shape"),
    ((("x", 4.4, 3.0, (67, 16)),), "text x at (4.400, 3.000) um is on 67/16, which is not a label layer"),
])
def test_label_faults(tmp_path, texts, message):
    with pytest.raises(NisotError, match=re.escape(message)):
        centroids.transistors(_write(tmp_path / "labels.gds", PAIR, texts=texts))


@pytest.mark.parametrize("shapes, message", [
    ((), "it is not under the hvi marker"),
    (((gds.NWELL, -1.5, -1.5, 1.5, 1.5),), "it lies in an n-well"),
    (((gds.PSDM, -1.5, -1.5, 1.5, 1.5),), "its diffusion is not n+ throughout"),
])
def test_other_devices_are_errors(tmp_path, shapes, message):
    path = _write(tmp_path / "other.gds", PAIR, hvi=bool(shapes), shapes=shapes)
    expected = f"channel at (0.000, 0.000) um is not a thick-oxide nfet: {message}"
    with pytest.raises(NisotError, match=re.escape(expected)):
        centroids.transistors(path)


def test_gate_on_one_diffusion_fails(tmp_path):
    path = _write(tmp_path / "edge.gds", PAIR, shapes=((gds.POLY, 0.6, -1.3, 1.2, 1.3),))
    with pytest.raises(NisotError, match=re.escape("channel at (0.725, 0.000) um gives no transistor")):
        centroids.transistors(path)


def test_untapped_pwell_fails(tmp_path):
    ring = [(gds.NWELL, *side) for side in ((2, 0, 10, 1), (2, 5, 10, 6), (2, 0, 3, 6), (9, 0, 10, 6))]
    path = _write(tmp_path / "pwell.gds", PAIR, shapes=[(gds.DNWELL, 2.5, 0.5, 9.5, 5.5)] + ring)
    expected = "transistor at (6.800, 3.000) um: body at (6.800, 3.000) um is on a net with no label"
    with pytest.raises(NisotError, match=re.escape(expected)):
        centroids.transistors(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        centroids.transistors(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(NisotError):
        centroids.devices(path)


@pytest.mark.parametrize("flip", [False, True])
def test_main_devices_by_row(tmp_path, flip):
    devices = [(x, -y if flip else y, length, gate, strips) for x, y, length, gate, strips in MIRROR]
    named = centroids.main_devices(_write(tmp_path / "mirror.gds", devices))
    places = {name: (device.x_um, device.y_um) for name, device in named.items()}
    sign = -1 if flip else 1
    assert places == {"3": (-2, 6 * sign), "4": (2, 6 * sign), "1": (-2 * sign, 2), "2": (2 * sign, 2),
                      "2p": (-2 * sign, -2), "1p": (2 * sign, -2)}


@pytest.mark.parametrize("devices, message", [
    (MIRROR[:-1], r"expected 2 devices \(1, 1p\) .* found 1: \(-2.000, 2.000\)"),
    (MIRROR + [(6, 6, 0.5, "iin", ("iin", "vss"))], r"device at \(6.000, 6.000\) um .* is none of the mirror"),
])
def test_mirror_faults(tmp_path, devices, message):
    with pytest.raises(NisotError, match=message):
        centroids.main_devices(_write(tmp_path / "mirror.gds", devices))


def test_pair_in_one_row_fails(tmp_path):
    path = _write(tmp_path / "mirror.gds", MIRROR[:-1] + [(6, 2, 0.5, "bias", ("vss", "bias"))])
    with pytest.raises(NisotError, match="1 and 1p sit in one row at y = 2.000 um"):
        centroids.main_devices(path)

    path = _write(tmp_path / "mirror.gds", MIRROR[:-1] + [(6, 1.995, 0.5, "bias", ("vss", "bias"))])
    assert centroids.main_devices(path)["1p"].x_um == 6


@pytest.fixture(scope="module")
def quad():
    if not QUAD.is_file():
        subprocess.run(["make", "views", "layout"], cwd=ROOT, check=True, capture_output=True)
    return QUAD


def test_quad(quad):
    mirror = design.load(DESIGN)
    cascode, half = mirror.cascode, mirror.half
    found = centroids.transistors(quad)
    assert len(found) == 4 * half.fingers + 2 * cascode.fingers + 8
    assert Counter((item.width_um, item.length_um) for item in found) == {
        (cascode.finger_w_um, cascode.l_um): 2 * cascode.fingers + 4, (half.finger_w_um, half.l_um): 4 * half.fingers + 4}

    grouped = centroids.devices(quad)
    assert sorted(len(item.fingers) for item in grouped if not item.dummy) == [half.fingers] * 4 + [cascode.fingers] * 2
    assert sum(item.dummy for item in grouped) == 8

    named = centroids.main_devices(quad)
    expected = layout.centroids(design.load(DESIGN))
    assert set(named) == set(expected)
    for name, (x, y) in expected.items():
        assert named[name].x_um == pytest.approx(x, abs=0.01) and named[name].y_um == pytest.approx(y, abs=0.01)

    # Nets of every device against the slot it holds or flanks
    slots = {slot.name: slot for slot in layout.placement()}
    for name, device in named.items():
        slot = slots[f"M{name}"]
        assert (device.gate, device.diffusion, device.body) == (slot.gate, tuple(sorted((slot.drain, slot.source))),
                                                                slot.body)
    flanked = Counter()
    for dummy in (item for item in grouped if item.dummy):
        name = min(named, key=lambda key: (named[key].x_um - dummy.x_um) ** 2 + (named[key].y_um - dummy.y_um) ** 2)
        well = slots[f"M{name}"].body
        assert (dummy.gate, dummy.diffusion, dummy.body) == (well, (well, well), well)
        flanked[f"M{name}"] += 1
    assert flanked == Counter(slot.device for slot in slots.values() if slot.kind == "dummy")
