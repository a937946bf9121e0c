import klayout.db as db
import pytest

from nisot import cli, wellcheck
from nisot.errors import NisotError

UM = 1000       # database units per micron at a 1 nm grid
VIA_STACK = (wellcheck.LICON, wellcheck.LI, wellcheck.MCON, wellcheck.MET1, wellcheck.VIA, wellcheck.MET2)


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


def _write(path, wells=((0, True),), label="vdd"):
    """Deep n-wells centred at (x, 0), each with an n-well ring, an n-tap and a stack up to a met2 pad."""
    layout = db.Layout()
    layout.dbu = 1 / UM
    top = layout.create_cell("top")

    def draw(key, *box):
        top.shapes(layout.layer(*key)).insert(_box(*box))

    for x, tied in wells:
        draw(wellcheck.DNWELL, x - 10, -10, x + 10, 10)
        for side in ((x - 11, -11, x + 11, -8), (x - 11, 8, x + 11, 11), (x - 11, -8, x - 8, 8), (x + 8, -8, x + 11, 8)):
            draw(wellcheck.NWELL, *side)
        draw(wellcheck.TAP, x - 10, -1, x - 9, 1)
        draw(wellcheck.NSDM, x - 10.2, -1.2, x - 8.8, 1.2)
        for key in VIA_STACK:
            if key != wellcheck.VIA or tied:
                draw(key, x - 9.7, -0.2, x - 9.3, 0.2)
        if label:
            top.shapes(layout.layer(69, 5)).insert(db.Text(label, db.Trans(db.Vector(round((x - 9.5) * UM), 0))))
    layout.write(str(path))
    return path


def test_tied_deep_nwell_passes(tmp_path):
    passed, text = wellcheck.report(_write(tmp_path / "tied.gds"))
    assert passed and "1 deep n-wells on the vdd pin" in text


def test_missing_via_fails(tmp_path):
    passed, text = wellcheck.report(_write(tmp_path / "floating.gds", wells=((0, False),)))
    assert not passed
    assert "is not tied to the vdd pin (its net carries no label)" in text


@pytest.mark.parametrize("first_tied", [True, False])
def test_one_of_two_deep_nwells_floats(tmp_path, first_tied):
    path = _write(tmp_path / "pair.gds", wells=((0, first_tied), (40, not first_tied)))
    passed, text = wellcheck.report(path)
    loose = "(40.000, 0.000)" if first_tied else "(0.000, 0.000)"
    assert not passed
    assert f"deep n-well at {loose} um is not tied" in text
    assert "1 of 2 deep n-wells" in text


def test_deep_nwell_on_another_label_fails(tmp_path):
    passed, text = wellcheck.report(_write(tmp_path / "vss.gds", label="vss"))
    assert not passed and "its net carries vss on met2" in text


def test_missing_pin_label_fails(tmp_path):
    passed, text = wellcheck.report(_write(tmp_path / "unlabelled.gds", label=None))
    assert not passed and "no vdd label" in text


def test_no_deep_nwell_is_an_error(tmp_path):
    with pytest.raises(NisotError, match="no deep n-well"):
        wellcheck.report(_write(tmp_path / "empty.gds", wells=()))


def test_missing_gds_fails(tmp_path, capsys):
    assert cli.main(["wellcheck", str(tmp_path / "absent.gds")]) == 1
    assert "nisot: error:" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(NisotError):
        wellcheck.report(path)


def test_command_exit_codes(tmp_path):
    assert cli.main(["wellcheck", str(_write(tmp_path / "tied.gds"))]) == 0
    assert cli.main(["wellcheck", str(_write(tmp_path / "floating.gds", wells=((0, False),)))]) == 1
