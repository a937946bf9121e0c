import os
from pathlib import Path

import pytest

from nisot import design, gradient, mirror
from nisot.centroids import Device, Transistor
from nisot.errors import NisotError
from nisot.mirror import Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
SQUARE = {"1": (-5.0, 5.0), "2": (5.0, 5.0), "2p": (-5.0, -5.0), "1p": (5.0, -5.0)}
NETS = {"1": ("bias", ("bias", "vss")), "1p": ("bias", ("bias", "vss")), "2": ("bias", ("mid", "vss")),
        "2p": ("bias", ("mid", "vss")), "3": ("iin", ("bias", "iin")), "4": ("iin", ("iout", "mid"))}
BODIES = {"1": "vss", "1p": "vss", "2": "vss", "2p": "vss", "3": "bias", "4": "mid"}
PLACES = dict(SQUARE, **{"3": (-8.0, 20.0), "4": (8.0, 20.0)})


def _device(name, x, y, island, dummy_net=None):
    gate, diffusion = (dummy_net, (dummy_net, dummy_net)) if dummy_net else NETS[name]
    body = dummy_net or BODIES[name]
    channel = ((x - 4.0, y - 4.0), (x + 4.0, y - 4.0), (x + 4.0, y + 4.0), (x - 4.0, y + 4.0))
    finger = Transistor(x, y, 8.0, 8.0, gate, diffusion, body, island, 64.0, channel)
    return Device(island, x, y, 8.0, 8.0, gate, diffusion, body, bool(dummy_net), (finger,))


def _quad(places=PLACES):
    devices = [_device(name, x, y, index) for index, (name, (x, y)) in enumerate(places.items())]
    return devices + [_device("dummy", -17.0, 5.0, 9, dummy_net="vss")]


# EXTRACTED NETLIST OF A QUAD, PIECES NAMED AS MAGIC NAMES THEM
LINES = {
    "1": "X0 bias__label0xt1 bias__label0xt2 vss__label7xt1 vss__label7xt2",
    "1p": "X1 bias__label0xt3 bias__label0xt4 vss__label7xt3 vss__label7xt4",
    "2": "X2 mid__label1xt1 bias__label0xt5 vss__label7xt5 vss__label7xt6",
    "2p": "X3 mid__label1xt2 bias__label0xt6 vss__label7xt7 vss__label7xt8",
    "3": "X4 iin__label4xt1 iin__label4xt2 bias__label0xt7 bias__label0xt8",
    "4": "X5 iout__label5xt1 iin__label4xt3 mid__label1xt3 mid__label1xt4",
    "dummy": "X6 vss__label7xt9 vss__label7xt10 vss__label7xt11 vss__label7xt12",
}
CORNERS = dict(PLACES, dummy=(-17.0, 5.0))
WIRES = ["R0 bias bias__label0xt1 1", "R1 mid mid__label1xt1 1", "R2 vss vss__label7xt1 1", "R3 iin iin__label4xt1 1",
         "R4 iout iout__label5xt1 1"]


def _netlist(lines=LINES, wires=WIRES):
    devices = [f"{line} sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10" for line in lines.values()]
    return "\n".join([".subckt cascode_quad iin iout vdd vss", *devices, *wires, ".ends"]) + "\n"


def _extraction(path, lines=LINES, corners=CORNERS):
    """A .res.ext file with each device at the lower-left corner of its channel, in units of 5 nm."""
    rows = ["scale 1000 1 500000"]
    for name, line in lines.items():
        nodes = " ".join(f'"{gradient.magic_node(node)}"' for node in line.split()[1:])
        x, y = corners[name]
        rows.append(f"device msubckt sky130_fd_pr__nfet_g5v0d10v5 {round((x - 4) / 0.005)} {round((y - 4) / 0.005)} "
                    f"0 0 {nodes}")
    path.write_text("\n".join(rows) + "\n")
    return path


# NAMES
def test_only_a_trailing_piece_is_stripped():
    assert gradient.net_of("vss__label7xt4") == "vss"
    assert gradient.net_of("bias__label0xn85") == "bias"
    assert gradient.net_of("net__label3") == "net__label3"
    assert gradient.net_of("a__b__label2xt1") == "a__b"
    assert gradient.magic_node("vss__label7xt4") == "label7x.t4"
    assert gradient.magic_node("vss") is None


# PLACING
def test_each_instance_finds_its_layout_transistor(tmp_path):
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    found = {item.instance: (item.device, item.x_um, item.y_um) for item in placed}
    assert found["X0"] == ("1", -5.0, 5.0) and found["X1"] == ("1", 5.0, -5.0)
    assert found["X3"] == ("2", -5.0, -5.0) and found["X5"] == ("4", 8.0, 20.0)
    assert found["X6"][0] == "dummy"


def test_nets_that_disagree_with_the_layout_fail(tmp_path):
    lines = dict(LINES, **{"1": "X0 mid__label1xt9 bias__label0xt2 vss__label7xt1 vss__label7xt2"})
    points = gradient.extracted_points(_extraction(tmp_path / "x.res.ext", lines))
    with pytest.raises(NisotError, match="X0: nets mid bias vss vss in the netlist"):
        gradient.place(_netlist(lines), "cascode_quad", points, _quad())


def test_device_missing_from_the_extraction_fails(tmp_path):
    lines = {name: line for name, line in LINES.items() if name != "3"}
    points = gradient.extracted_points(_extraction(tmp_path / "x.res.ext", lines))
    with pytest.raises(NisotError, match="X4: no device of the extraction file"):
        gradient.place(_netlist(), "cascode_quad", points, _quad())


def test_position_off_every_channel_fails(tmp_path):
    corners = dict(CORNERS, **{"4": (40.0, 40.0)})
    points = gradient.extracted_points(_extraction(tmp_path / "x.res.ext", corners=corners))
    with pytest.raises(NisotError, match="X5: 0 layout transistors"):
        gradient.place(_netlist(), "cascode_quad", points, _quad())


def test_net_without_a_bare_piece_fails(tmp_path):
    points = gradient.extracted_points(_extraction(tmp_path / "x.res.ext"))
    with pytest.raises(NisotError, match="the net mid has no bare piece"):
        gradient.place(_netlist(wires=[wire for wire in WIRES if not wire.startswith("R1 ")]), "cascode_quad", points, _quad())


@pytest.mark.parametrize("text, message", [
    ("device msubckt m 1 2 0 0 \"a\" \"b\"\n", "before the scale line"),
    ("scale 1000 1 500000\ndevice msubckt m x y 0 0 \"a\" \"b\"\n", "without a position"),
    ("scale 1000 1\n", "not 'scale r c l'"),
    ("scale 1000 1 500000\n", "no device lines"),
    ("scale 1000 1 500000\ndevice msubckt m 1 2 0 0 \"a\" \"b\"\ndevice msubckt m 3 4 0 0 \"b\" \"a\"\n", "two devices"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "x.res.ext"
    path.write_text(text)
    with pytest.raises(NisotError, match=message):
        gradient.extracted_points(path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(NisotError, match="no cells/cascode_quad/rc/flat.res.ext"):
        gradient.find_extraction(tmp_path, "cascode_quad", levels=2)


def test_garbled_netlist_fails(tmp_path):
    points = gradient.extracted_points(_extraction(tmp_path / "x.res.ext"))
    with pytest.raises(NisotError, match="no subckt cascode_quad"):
        gradient.place(_netlist().replace(".subckt cascode_quad", ".subckt other"), "cascode_quad", points, _quad())
    with pytest.raises(NisotError, match="not a transistor"):
        gradient.place(_netlist().replace("w=10 l=10", "w=10 l"), "cascode_quad", points, _quad())


# FIELD
def test_corners_of_a_quad_and_of_a_plain_mirror():
    assert len(gradient.corners_of(_quad())) == 4
    plain = [_device(name, *PLACES[name], index) for index, name in enumerate(("1", "2", "3", "4"))]
    assert {gradient.group_of(device) for device in gradient.corners_of(plain)} == {"1", "2", "3", "4"}
    with pytest.raises(NisotError, match="neither a quad nor a plain mirror"):
        gradient.corners_of(plain[:3])


@pytest.mark.parametrize("direction", [3, 6])
def test_corner_devices_span_exactly_the_field(tmp_path, direction):
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    bottom = [value for name, value in gradient.steps(placed, _quad(), direction).items() if name in ("X0", "X1", "X2", "X3")]
    assert max(bottom) - min(bottom) == pytest.approx(10.0)
    reversed_devices = list(reversed(_quad()))
    again = gradient.steps(placed, reversed_devices, direction)
    assert again == pytest.approx(gradient.steps(placed, _quad(), direction))


def test_span_just_past_ten_degrees_moves_every_step(tmp_path):
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    wider = gradient.steps(placed, _quad(), 3, span_c=10.01)
    assert wider["X2"] == pytest.approx(5.005)


# OFFSETS AGAINST THE TABLES
@pytest.fixture(scope="module")
def model():
    return mirror.load(design.load(ROOT / "designs" / "cascode_quad.toml"), TABLES, ["tt"])


def test_offsets_follow_the_alpha_of_each_device(tmp_path, model):
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    found = gradient.offsets(model, Point("tt", 27.0, 5.5), placed, _quad())
    assert ("3", "X6") not in found and all(key[1] != "X6" for key in found)
    # hotter cascodes with a negative alpha get a positive gate offset, as their current rises
    assert found[(1, "X4")] < 0 < found[(5, "X4")]
    assert abs(found[(1, "X4")]) > 5 * abs(found[(1, "X0")])


def test_field_past_the_tables_fails(tmp_path, model):
    # at 140 degC the cascodes of an upward field would sit near 155 degC
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    with pytest.raises(NisotError, match="lies outside"):
        gradient.offsets(model, Point("tt", 140.0, 5.5), placed, _quad())


# FIGURES
def test_errors_take_every_direction_and_the_worst_in_either_order():
    uniform = 20e-6
    figures = {"iout_uniform": uniform} | {f"iout_direction_{d}": uniform * (1 + 1e-5 * d) for d in mirror.DIRECTIONS}
    found = gradient.errors_pct(figures, 20.0)
    assert found[8] == pytest.approx(0.008) and max(found.values()) == found[8]
    figures = {"iout_uniform": uniform} | {f"iout_direction_{d}": uniform * (1 - 1e-5 * (9 - d)) for d in mirror.DIRECTIONS}
    assert max(gradient.errors_pct(figures, 20.0).values()) == pytest.approx(0.008)


def test_missing_direction_fails():
    with pytest.raises(NisotError, match="printed no iout_direction_4"):
        gradient.errors_pct({"iout_uniform": 1.0} | {f"iout_direction_{d}": 1.0 for d in (1, 2, 3)}, 20.0)
    with pytest.raises(NisotError, match="printed no iout_uniform"):
        gradient.errors_pct({}, 20.0)


def test_deck_moves_only_the_active_gates(tmp_path):
    placed = gradient.place(_netlist(), "cascode_quad", gradient.extracted_points(_extraction(tmp_path / "x.res.ext")), _quad())
    found = {(d, item.instance): 1e-3 for d in mirror.DIRECTIONS for item in placed if item.device != "dummy"}
    text = gradient.deck(_netlist(), "cascode_quad", placed, found, 20.0, 5.5)
    # the uniform case sets every offset to zero first
    assert text.count("alter v.xdut.voffset_x0 ") == 9 and "voffset_x6" not in text
    assert text.count("\nop\n") == 9 and gradient.TIGHT in text
    assert "vout iout 0 5\n" in text and "iout_direction_8_low" not in text
    with_rout = gradient.deck(_netlist(), "cascode_quad", placed, found, 20.0, 5.5, rout=True)
    assert with_rout.count("\nop\n") == 27 and "alter vout dc = 5.05\n" in with_rout


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(NisotError, match="SIGNOFF_DIR is not set"):
        gradient.command(None)
