import pytest

from nisot import design
from nisot.errors import NisotError


def write(tmp_path, text):
    path = tmp_path / "mirror.toml"
    path.write_text(text)
    return path


def test_committed_design_loads(design_text, tmp_path):
    mirror = design.load(write(tmp_path, design_text))
    assert mirror.cell == "cascode_quad"
    assert (mirror.half.w_um, mirror.half.l_um, mirror.half.fingers) == (10.0, 10.0, 1)
    assert (mirror.cascode.w_um, mirror.cascode.l_um, mirror.cascode.fingers) == (30.0, 2.0, 3)
    assert mirror.bottom_w_um == 20.0


def test_missing_file(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        design.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    with pytest.raises(NisotError, match="TOML"):
        design.load(write(tmp_path, "[mirror\ncell = "))


@pytest.mark.parametrize("old, new, message", [
    ("[cascode]", "[cascade]", r"missing section \[cascode\]"),
    ("iin_ua = 20.0", "iin_ua = -20.0", "must be positive"),
    ("iin_ua = 20.0", 'iin_ua = "20u"', "must be a number"),
    ("iin_ua = 20.0", "", "missing value 'iin_ua'"),
    ('cell = "cascode_quad"', 'cell = "cascode quad"', "plain name"),
    ("w_um = 20.0", "w_um = 25.0", "whole number"),
    ("l_um = 10.0", "l_um = 7.0", "table lengths"),
])
def test_bad_value(design_text, tmp_path, old, new, message):
    assert old in design_text
    with pytest.raises(NisotError, match=message):
        design.load(write(tmp_path, design_text.replace(old, new, 1)))


@pytest.mark.parametrize("finger, good", [(6.99, False), (7.0, True), (15.0, True), (15.01, False)])
def test_finger_bin_edges(design_text, tmp_path, finger, good):
    # The widths follow the finger so that only the bin is judged.
    text = design_text.replace("finger_w_um = 10.0", f"finger_w_um = {finger}")
    text = text.replace("w_um = 30.0", f"w_um = {3 * finger}").replace("w_um = 20.0", f"w_um = {2 * finger}", 1)
    if good:
        assert design.load(write(tmp_path, text)).finger_w_um == finger
    else:
        with pytest.raises(NisotError, match="bin"):
            design.load(write(tmp_path, text))


@pytest.mark.parametrize("fingers, good", [(20, True), (21, False)])
def test_finger_count_edge(design_text, tmp_path, fingers, good):
    text = design_text.replace("w_um = 30.0", f"w_um = {10.0 * fingers}")
    if good:
        assert design.load(write(tmp_path, text)).cascode.fingers == fingers
    else:
        with pytest.raises(NisotError, match="more than"):
            design.load(write(tmp_path, text))
