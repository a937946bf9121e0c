import math

import pytest

from conftest import DESIGN
from nisot import design, mismatch, spice
from nisot.mirror import PELGROM_V_UM_OF
from nisot.errors import NisotError

# Pelgrom with the kit's 8.2 mV um for a pair of 200 um^2 devices at the first cut's gm/ID of 5.14 /V
PELGROM_PCT = 5.14 * math.sqrt(2) * 8.2e-3 / math.sqrt(200) * 100


@pytest.fixture(scope="module")
def mirror():
    return design.load(DESIGN)


def test_kit_mismatch_against_pelgrom(mirror, tmp_path):
    errors = mismatch.pair_errors(mirror, spice.corner("tt", vdd=5.5, temp=-40), 1, tmp_path)
    assert len(errors) == mismatch.PAIRS
    # 30 % holds the 40-pair estimate (about 11 % of spread in sigma) and still catches a factor of 2.
    assert mismatch.pair_sigma(errors) == pytest.approx(PELGROM_PCT, rel=0.3)


def test_plain_section_is_refused(mirror, tmp_path):
    errors = mismatch.pair_errors(mirror, spice.corner("tt", vdd=5.5, temp=-40), None, tmp_path)
    with pytest.raises(NisotError, match="no mismatch"):
        mismatch.pair_sigma(errors)


@pytest.mark.parametrize("errors, good", [
    ([0.1, 0.1, 0.1], False),
    ([0.1], False),
    ([0.1, 0.1 + 3e-6], True),
    ([0.1 + 3e-6, 0.1], True),
])
def test_sigma_edges(errors, good):
    if good:
        assert mismatch.pair_sigma(errors) > 1e-6
    else:
        with pytest.raises(NisotError):
            mismatch.pair_sigma(errors)


def test_missing_print_fails(mirror, tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "pair_deck", lambda mirror, pairs: "empty deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(NisotError, match="printed no error"):
        mismatch.pair_errors(mirror, spice.corner("tt"), 1, tmp_path)


# PELGROM COEFFICIENT OF THE PFET
def test_pfet_pelgrom_from_the_kit(tmp_path):
    found = mismatch.pelgrom("pmos", tmp_path, seed=1)
    assert set(found) == set(mismatch.VT_SIZES_UM)
    # 40 pairs at each of three sizes leave about 7 % of spread on the mean, and a pair's coefficient
    # (sqrt(2) times one device's) would still miss
    pooled = sum(found.values()) / len(found)
    assert pooled == pytest.approx(PELGROM_V_UM_OF["pmos"], rel=0.2)


def test_vt_deck_feeds_each_pfet_from_its_gate():
    deck = mismatch.vt_deck("pmos", sizes=((10.0, 2.0),), pairs=2)
    assert "xg0_1b g0_1b g0_1b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2 nf=1\n" in deck
    assert "ig0_1b g0_1b 0 1e-05\n" in deck
    assert "let vt_step_0_1 = v(g0_1a) - v(g0_1b)\n" in deck


def test_vt_deck_without_its_print_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "vt_deck", lambda *arguments: "empty deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(NisotError, match="printed no vt_step_0_0"):
        mismatch.pelgrom("pmos", tmp_path)
