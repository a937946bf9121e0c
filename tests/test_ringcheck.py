import klayout.db as db
import pytest

from nisot import cli, ringcheck
from nisot.errors import NisotError
from smallcells import BARS, RING, RING_WIDTH, STEP, WELLS, Sketch, centre, mirror

UM = 1000       # database units per micron at a 1 nm grid


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


def _write(path, gates=((0, 0),), ring=(-5, -5, 5, 5), gap=0.0, well=None, nwells=()):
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
    for box in nwells:
        top.shapes(layers[ringcheck.NWELL]).insert(_box(*box))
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


# PMOS CELLS
def _pmos(path, gap=None, ring=True, **options):
    sketch = mirror(Sketch(), **options)
    if ring:
        sketch.ring(gap=gap)
    return sketch.write(path)


def test_pmos_wells_inside_the_ring_pass(tmp_path):
    passed, text = ringcheck.report(_pmos(tmp_path / "pmos.gds"))
    assert passed, text
    assert "ringcheck: PASS, 3 n-wells and 0 substrate gates inside a closed p+ tap ring" in text


@pytest.mark.parametrize("side, well", [("west", "quad"), ("south", "3"), ("east", "4")])
def test_ring_gap_of_one_step_fails_the_well_behind_it(tmp_path, side, well):
    passed, text = ringcheck.report(_pmos(tmp_path / "gap.gds", gap=(side, STEP)))
    assert not passed
    assert f"n-well at {centre(*WELLS[well])} is not enclosed by a closed p+ tap ring" in text
    assert "1 of 3 n-wells and 0 of 0 substrate gates" in text


# Each well reaches the inner edge of the ring or a bar, and one step further
@pytest.mark.parametrize("well, edges", [("quad", (RING[0] + RING_WIDTH, 14.0)),
                                         ("3", (18.0, BARS[1] - RING_WIDTH / 2)),
                                         ("4", (34.0, RING[2] - RING_WIDTH))])
@pytest.mark.parametrize("past", [0, 1])
def test_well_edge_at_and_one_step_past_the_ring(tmp_path, well, edges, past):
    left, right = edges
    if well == "quad":
        left -= past * STEP
    else:
        right += past * STEP
    passed, text = ringcheck.report(_pmos(tmp_path / "edge.gds", wells={well: (left, right)}))
    assert passed == (not past), text
    if past:
        assert f"n-well at {centre(left, right)} is not enclosed" in text


@pytest.mark.parametrize("outside", [-12.0, 56.0])
def test_well_outside_the_ring_fails(tmp_path, outside):
    path = _pmos(tmp_path / "outside.gds", wells={"spare": (outside - 3, outside + 3)},
                 devices={"spare": [(outside, "vdd", "vdd")]}, taps={"spare": None})
    passed, text = ringcheck.report(path)
    assert not passed
    assert f"n-well at {centre(outside - 3, outside + 3)} is not enclosed" in text
    assert "1 of 4 n-wells" in text


def test_pmos_cell_without_a_ring_fails(tmp_path):
    passed, text = ringcheck.report(_pmos(tmp_path / "bare.gds", ring=False))
    assert not passed
    assert "no closed p+ tap ring in the cell" in text
    assert all(f"n-well at {centre(*WELLS[well])} is not enclosed" in text for well in WELLS)


def test_substrate_transistor_outside_a_pmos_ring_fails(tmp_path):
    sketch = mirror(Sketch())
    sketch.ring()
    sketch.nfet(52.0)
    passed, text = ringcheck.report(sketch.write(tmp_path / "nfet.gds"))
    assert not passed
    assert "transistor at (52.000, 0.000) um is not enclosed" in text
    assert "0 of 3 n-wells and 1 of 1 substrate gates" in text


def test_nwell_on_a_deep_nwell_is_left_to_the_well_check(tmp_path):
    path = _write(tmp_path / "isolated.gds", well=(15, -5, 25, 5), nwells=((14, -6, 26, 6),))
    passed, text = ringcheck.report(path)
    assert passed and text == "ringcheck: PASS, 1 substrate gates inside a closed p+ tap ring"


def test_nwell_beside_a_deep_nwell_fails(tmp_path):
    path = _write(tmp_path / "beside.gds", well=(15, -5, 25, 5), nwells=((14, -6, 26, 6), (30, -2, 34, 2)))
    passed, text = ringcheck.report(path)
    assert not passed and "n-well at (32.000, 0.000) um is not enclosed" in text


def test_every_layout_is_checked_when_one_is_missing(tmp_path, capsys):
    present = _pmos(tmp_path / "pmos.gds")
    assert cli.main(["ringcheck", str(tmp_path / "absent.gds"), str(present)]) == 1
    out, err = capsys.readouterr()
    assert "absent.gds not found" in err and "ringcheck: PASS, 3 n-wells" in out
