import pytest

from benchdeck import ROOT, case, run_bench
from nisot import spice

CELL = (ROOT / "netlist" / "cascode_quad.spice").read_text()


def test_rout_against_hand_calculation(tmp_path):
    corner = spice.corner("tt")
    bench = run_bench("dc", CELL, tmp_path / "dc", corner)
    deck = spice.with_header(case("cascode_quad_op.sp"), spice.header(corner) + CELL)
    point = spice.figures(spice.run(deck, tmp_path / "op"))

    # At tt, 27 C the least secant runs from 1.50 V to 1.60 V, where 4 leaves triode. Over that
    # secant the local Rout rises about three times, so gm4 ro4 ro2 at its centre (1.55 V) reads
    # about 5 % above the secant. A tolerance of 15 % covers that and the dropped ro4 + ro2
    # (under 2 %), and still fails a factor of 2 or one half of 2 left out of gds2.
    hand_mohm = point["gm4"] / (point["gds4"] * point["gds2"]) / 1e6
    assert bench["rout_mohm"] == pytest.approx(hand_mohm, rel=0.15)


def test_substrate_body_fails_rout(tmp_path):
    # The bodies of 3 and 4 on vss put the bulk current of 4 into Iout, as in DR1 of the design
    # review, while the real cell returns it into mid. Both run at sf, 125 C and 5.5 V.
    corner = spice.corner("sf", vdd=5.5, temp=125)
    substrate = run_bench("dc", case("cascode_quad_substrate_body.spice"), tmp_path / "substrate", corner)
    own = run_bench("dc", CELL, tmp_path / "own", corner)
    assert substrate["rout_mohm"] < 5.0
    assert own["rout_mohm"] >= 5.0
