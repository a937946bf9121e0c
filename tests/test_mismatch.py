import math

import pytest

from conftest import DESIGN
from nisot import design, mismatch, spice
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
