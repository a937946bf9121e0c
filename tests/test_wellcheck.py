import klayout.db as db
import pytest

from nisot import cli, wellcheck
from nisot.errors import NisotError
from smallcells import WELLS, Sketch, centre, mirror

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


# PMOS CELLS
def _pmos(path, labels=None, **options):
    return mirror(Sketch(labels=labels), **options).write(path)


def test_pmos_wells_on_their_sources_pass(tmp_path):
    passed, text = wellcheck.report(_pmos(tmp_path / "pmos.gds"))
    assert passed, text
    assert text == "wellcheck: PASS, 3 n-wells on the net of their pfets' sources"


@pytest.mark.parametrize("well, source", [("quad", "vdd"), ("3", "bias"), ("4", "mid")])
@pytest.mark.parametrize("removed", ["ties", "taps"])
def test_well_with_its_tie_removed_fails(tmp_path, well, source, removed):
    passed, text = wellcheck.report(_pmos(tmp_path / "floating.gds", **{removed: {well: None}}))
    assert not passed
    assert (f"n-well at {centre(*WELLS[well])} is not tied to {source}, the net of its pfets' sources "
            "(its net carries no label)") in text
    assert "1 of 3 n-wells off the net of their pfets' sources" in text


@pytest.mark.parametrize("well, net, source", [("quad", "bias", "vdd"), ("3", "mid", "bias"), ("3", "gate", "bias"),
                                               ("3", "vdd", "bias"), ("4", "bias", "mid"), ("4", "iout", "mid")])
def test_well_tied_to_another_net_fails(tmp_path, well, net, source):
    passed, text = wellcheck.report(_pmos(tmp_path / "wrong.gds", ties={well: net}))
    assert not passed
    assert (f"n-well at {centre(*WELLS[well])} is not tied to {source}, the net of its pfets' sources "
            f"(its net carries {net} on met2)") in text
    assert "1 of 3 n-wells off" in text


# The source is the end nearer vdd, on whichever side of the gate it is drawn
@pytest.mark.parametrize("ends", [("bias", "gate"), ("gate", "bias")])
@pytest.mark.parametrize("tie", ["bias", "gate"])
def test_cascode_source_on_either_side(tmp_path, ends, tie):
    path = _pmos(tmp_path / "sides.gds", devices={"3": [(21.0, *ends), (26.0, "bias", "bias")]}, ties={"3": tie})
    passed, text = wellcheck.report(path)
    assert passed == (tie == "bias"), text


def test_dummy_at_vdd_in_a_cascode_well_fails(tmp_path):
    path = _pmos(tmp_path / "dummy.gds", devices={"3": [(21.0, "bias", "gate"), (26.0, "vdd", "vdd")]})
    passed, text = wellcheck.report(path)
    assert not passed
    assert f"n-well at {centre(*WELLS['3'])} is not tied to vdd" in text


def test_cascodes_sharing_a_well_fail(tmp_path):
    path = _pmos(tmp_path / "shared.gds", wells={"3": (18.0, 44.0), "4": None}, taps={"4": None})
    passed, text = wellcheck.report(path)
    assert not passed
    assert f"n-well at {centre(18.0, 44.0)} holds pfets with their sources on bias and mid" in text


def test_well_that_joins_two_nets_fails(tmp_path):
    path = _pmos(tmp_path / "short.gds", wells={"3": (18.0, 44.0), "4": None})
    passed, text = wellcheck.report(path)
    assert not passed
    assert f"n-well at {centre(18.0, 44.0)} joins the nets bias and mid" in text


def test_pfet_with_no_chain_to_vdd_fails(tmp_path):
    path = _pmos(tmp_path / "unchained.gds", devices={"quad": [(3.0, "vdd", "mid"), (8.0, "vdd", "mid")]})
    passed, text = wellcheck.report(path)
    assert not passed
    assert (f"n-well at {centre(*WELLS['3'])} holds a pfet at {centre(19.5, 22.5)} that no chain of pfet "
            "channels joins to the vdd pin, so its source is unknown") in text


@pytest.mark.parametrize("tie", ["vdd", "bias", None])
def test_well_without_pfets_belongs_on_vdd(tmp_path, tie):
    path = _pmos(tmp_path / "spare.gds", wells={"spare": (50.0, 56.0)}, devices={"spare": []},
                 taps={"spare": 53.0}, ties={"spare": tie})
    passed, text = wellcheck.report(path)
    assert passed == (tie == "vdd"), text
    if tie != "vdd":
        assert f"n-well at {centre(50.0, 56.0)} holds no pfet and is not tied to the vdd pin" in text


def test_pmos_cell_without_its_pin_label_fails(tmp_path):
    passed, text = wellcheck.report(_pmos(tmp_path / "unlabelled.gds", labels={"vdd": None}))
    assert not passed
    assert "no vdd label on met2 metal" in text
    assert "3 of 3 n-wells off" in text


def test_command_exit_codes_on_pmos_cells(tmp_path, capsys):
    good = str(_pmos(tmp_path / "pmos.gds"))
    assert cli.main(["wellcheck", good]) == 0
    assert cli.main(["wellcheck", str(_pmos(tmp_path / "floating.gds", ties={"4": None}))]) == 1
    assert cli.main(["wellcheck", str(tmp_path / "absent.gds"), good]) == 1
    out, err = capsys.readouterr()
    assert "absent.gds not found" in err and out.count("wellcheck: PASS") == 2
