import klayout.db as db
import pytest

from nisot import cli, ringcheck
from nisot.errors import NisotError

UM = 1000       # database units per micron at a 1 nm grid


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


def _write(path, gates=((0, 0),), ring=(-5, -5, 5, 5), gap=0.0, well=None):
    layout = db.Layout()
    layout.dbu = 1 / UM
    top = layout.create_cell("top")
    layers = {key: layout.layer(*key) for key in (ringcheck.DIFF, ringcheck.TAP, ringcheck.POLY,
                                                  ringcheck.PSDM, ringcheck.NWELL, ringcheck.DNWELL)}
    for x, y in gates:
        top.shapes(layers[ringcheck.DIFF]).insert(_box(x - 1, y - 0.5, x + 1, y + 0.5))
        top.shapes(layers[ringcheck.POLY]).insert(_box(x - 0.25, y - 0.8, x + 0.25, y + 0.8))
    if ring:
        x0, y0, x1, y1 = ring
        sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1),
                 (x1 - 0.5, y0, x1, (y0 + y1) / 2), (x1 - 0.5, (y0 + y1) / 2 + gap, x1, y1)]
        for side in sides:
            if side[3] > side[1]:
                top.shapes(layers[ringcheck.TAP]).insert(_box(*side))
                top.shapes(layers[ringcheck.PSDM]).insert(_box(*side))
    if well:
        top.shapes(layers[ringcheck.DNWELL]).insert(_box(*well))
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    passed, text = ringcheck.report(_write(tmp_path / "closed.gds"))
    assert passed and "1 substrate gates" in text


def test_ring_with_the_smallest_gap_fails(tmp_path):
    passed, text = ringcheck.report(_write(tmp_path / "gap.gds", gap=0.001))
    assert not passed
    assert "is not enclosed by a closed p+ tap ring" in text


def test_device_outside_the_ring_fails(tmp_path):
    passed, text = ringcheck.report(_write(tmp_path / "outside.gds", gates=((0, 0), (8, 0))))
    assert not passed
    assert "(8.000, 0.000)" in text and "1 of 2" in text


def test_device_across_the_ring_fails(tmp_path):
    passed, _ = ringcheck.report(_write(tmp_path / "across.gds", gates=((4.5, 0),)))
    assert not passed


def test_device_in_deep_nwell_needs_no_ring(tmp_path):
    path = _write(tmp_path / "isolated.gds", gates=((0, 0), (20, 0)), well=(15, -5, 25, 5))
    assert ringcheck.report(path)[0]


def test_no_substrate_device_fails(tmp_path):
    with pytest.raises(NisotError, match="no transistor"):
        ringcheck.report(_write(tmp_path / "empty.gds", gates=()))


def test_missing_gds_fails(tmp_path, capsys):
    assert cli.main(["ringcheck", str(tmp_path / "absent.gds")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(NisotError):
        ringcheck.report(path)


def test_command_exit_codes(tmp_path):
    assert cli.main(["ringcheck", str(_write(tmp_path / "closed.gds"))]) == 0
    assert cli.main(["ringcheck", str(_write(tmp_path / "open.gds", gap=1.0))]) == 1
