import pytest

from conftest import DESIGN, ROOT
from nisot import design, readcell, views, xschem
from nisot.errors import NisotError

READ_DESIGN = ROOT / "designs" / "otp_read.toml"
NETLIST = ROOT / "netlist" / "otp_read.spice"


@pytest.fixture(scope="module")
def mirror():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def read(mirror):
    return design.load_read(READ_DESIGN, mirror)


def test_views_match_committed_copies(mirror, read, xschem_home, tmp_path):
    written = views.write_views(mirror, tmp_path / "views", [readcell.cell(read)])
    names = sorted(path.name for path in written)
    assert {"otp_read.sch", "otp_read.sym", "otp_read.spice"} <= set(names)
    for path in written:
        relative = path.relative_to(tmp_path / "views")
        assert path.read_text() == (ROOT / relative).read_text(), f"{relative} differs from a fresh build"


def test_cell_holds_only_kit_devices(read):
    text = NETLIST.read_text()
    readcell.check_netlist(read, text)
    cards = [card.split() for card in xschem.cards(text) if card[0] not in ".*"]
    models = {card[4] if card[0].startswith("XR") else card[5] for card in cards}
    expected = {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_high_po"}
    if read.tracking is not None:
        expected.add(read.tracking.resistor.model)
    assert models == {f"sky130_fd_pr__{model}" for model in expected}
    assert all(card[0].startswith("X") for card in cards)


def test_quad_pairs_and_wells(read):
    parts = {part.name: part for part in readcell.parts(read)}
    assert parts["M2B"].nets == parts["M2Bp"].nets == ("mid_bit", "bias", "vss", "vss")
    assert parts["M2R"].nets == parts["M2Rp"].nets == ("mid_ref", "bias", "vss", "vss")
    for name, source in (("M3", "bias"), ("M4B", "mid_bit"), ("M4R", "mid_ref")):
        assert parts[name].nets[2] == parts[name].nets[3] == source
    assert parts["RDUM"].nets[:2] == ("bit", "bit")
    assert parts["MAB"].nets[1] == "bit" and parts["MAR"].nets[1] == "ref"


@pytest.mark.parametrize("old, new, message", [
    ("XMAB amp_bit bit amp_tail vss", "XMAB amp_bit ref amp_tail vss", "expected nets"),
    ("XRDUM bit bit vss sky130_fd_pr__res_high_po W=1 ", "XRDUM bit bit vss sky130_fd_pr__res_high_po W=2 ", "expected"),
    ("XRREF ref vdd vss sky130_fd_pr__res_high_po", "XRREF ref vdd vss sky130_fd_pr__res_xhigh_po", "expected nets"),
    ("XM2Rp ", "XM2Rq ", "devices"),
    (".subckt otp_read iin bit clk dout doutb vdd vss", ".subckt otp_read iin bit clk dout vdd vss", "expected"),
])
def test_netlist_check_refuses_changes(read, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    with pytest.raises(NisotError, match=message):
        readcell.check_netlist(read, text.replace(old, new, 1))


# DESIGN FILE
def write(tmp_path, text):
    path = tmp_path / "read.toml"
    path.write_text(text)
    return path


def test_design_loads(read, mirror):
    assert read.cell == "otp_read" and read.ratio == 1.0
    assert read.ref_half == read.bit_half == mirror.half
    assert read.ref_cascode == read.bit_cascode == mirror.cascode


def test_ratio_scales_the_reference_output(mirror, tmp_path):
    text = READ_DESIGN.read_text().replace("ratio = 1.0 ", "ratio = 1.2 ", 1)
    read = design.load_read(write(tmp_path, text), mirror)
    assert read.ref_half.w_um == pytest.approx(1.2 * mirror.half.w_um)
    assert read.ref_cascode.w_um == pytest.approx(1.2 * mirror.cascode.w_um)
    assert read.ref_half.fingers == mirror.half.fingers


@pytest.mark.parametrize("old, new, message", [
    ("ratio = 1.0 ", "ratio = 1.6 ", "outside the kit's"),
    ("ratio = 1.0 ", "ratio = 0.69 ", "outside the kit's"),
    ("ratio = 1.0 ", "ratio = -1.0 ", "must be positive"),
    ("r_nominal_ohm = ", 'r_nominal_ohm = "33k" # ', "must be a number"),
    ("decision_ns = 1.0", "", "missing value 'decision_ns'"),
    ('cell = "otp_read"', 'cell = "cascode_quad"', "mirror cell"),
    ("[dummy]", "[dumy]", r"missing section \[dummy\]"),
    ("latch_input = { w_um = 1.0, l_um = 0.5 }", "latch_input = { w_um = 1.0, l_um = 0.49 }", "below the kit's"),
    ("latch_input = { w_um = 1.0, l_um = 0.5 }", "latch_input = { w_um = 0.41, l_um = 0.5 }", "below the kit's"),
    ("latch_input = { w_um = 1.0, l_um = 0.5 }", "", "missing \\['latch_input'\\]"),
    ("latch_input = { w_um = 1.0, l_um = 0.5 }", "latch_inputs = { w_um = 1.0, l_um = 0.5 }", "unknown"),
])
def test_bad_design(mirror, tmp_path, old, new, message):
    text = READ_DESIGN.read_text()
    assert old in text
    with pytest.raises(NisotError, match=message):
        design.load_read(write(tmp_path, text.replace(old, new, 1)), mirror)


def test_read_path_refuses_a_pmos_mirror(mirror, tmp_path):
    from dataclasses import replace
    pmos = replace(mirror, cell="cascode_quad_pmos", polarity="pmos", resistor=design.Resistor(1.0, 23.0))
    with pytest.raises(NisotError, match="drawn with an nmos mirror"):
        design.load_read(READ_DESIGN, pmos)


@pytest.mark.parametrize("ratio, good", [(0.699, False), (0.7, True), (1.5, True), (1.501, False)])
def test_ratio_at_the_finger_bin_edges(mirror, tmp_path, ratio, good):
    text = READ_DESIGN.read_text().replace("ratio = 1.0 ", f"ratio = {ratio} ", 1)
    if good:
        design.load_read(write(tmp_path, text), mirror)
    else:
        with pytest.raises(NisotError, match="bin"):
            design.load_read(write(tmp_path, text), mirror)


TRACKING = """
[tracking]
output = "ref"
gate = "iin"
device = { w_um = 40.0, l_um = 2.0, fingers = 4 }
resistor = { model = "res_high_po", w_um = 1.0, l_um = 190.0 }
"""


def _without_tracking(text):
    return text.split("\n[tracking]")[0]


def test_tracking_output_is_drawn(mirror, tmp_path):
    read = design.load_read(write(tmp_path, _without_tracking(READ_DESIGN.read_text()) + TRACKING), mirror)
    parts = {part.name: part for part in readcell.parts(read)}
    assert parts["MT"].nets == ("ref", "iin", "track", "track")
    assert parts["MT"].size == design.Device(40.0, 2.0, 4)
    assert parts["RT"].nets == ("vss", "track", "vss") and parts["RT"].model == "res_high_po"
    plain = design.load_read(write(tmp_path, _without_tracking(READ_DESIGN.read_text())), mirror)
    assert plain.tracking is None
    assert not {"MT", "RT"} & {part.name for part in readcell.parts(plain)}


@pytest.mark.parametrize("old, new, message", [
    ('output = "ref"', 'output = "mid_ref"', "'output' must be one of"),
    ('gate = "iin"', 'gate = "vdd"', "'gate' must be one of"),
    ("fingers = 4", "fingers = 0", "'fingers' must be a whole number"),
    ("fingers = 4", "fingers = 4.0", "'fingers' must be a whole number"),
    ("w_um = 40.0, l_um = 2.0", "w_um = 1.0, l_um = 2.0", "below the kit's"),
    ("l_um = 2.0,", "l_um = 0.4,", "below the kit's"),
    ('model = "res_high_po"', 'model = "res_generic_po"', "'model' must be one of"),
    ("w_um = 1.0, l_um = 190.0", "w_um = 0.3, l_um = 190.0", "below the kit's least 0.35"),
    ("l_um = 190.0", "l_um = -190.0", "must be positive"),
    ('gate = "iin"', 'gate = "iin"\nmodel = "x"', "unknown"),
    ('device = { w_um = 40.0, l_um = 2.0, fingers = 4 }', 'device = 40.0', "'device' must be a table"),
])
def test_bad_tracking(mirror, tmp_path, old, new, message):
    text = _without_tracking(READ_DESIGN.read_text()) + TRACKING
    assert old in text
    with pytest.raises(NisotError, match=message):
        design.load_read(write(tmp_path, text.replace(old, new, 1)), mirror)


def test_garbled_and_missing_design(mirror, tmp_path):
    with pytest.raises(NisotError, match="TOML"):
        design.load_read(write(tmp_path, "[read\ncell ="), mirror)
    with pytest.raises(NisotError, match="not found"):
        design.load_read(tmp_path / "absent.toml", mirror)
