import os
from pathlib import Path

import pytest

from nisot import spice, twotemp

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    """Every corner in one batch, one ngspice process a corner."""
    netlist = ROOT / "netlist" / "cascode_quad.spice"
    return twotemp.run(TABLES, ROOT / "designs" / "cascode_quad.toml", netlist, tmp_path_factory.mktemp("twotemp"))


@pytest.mark.parametrize("temp", twotemp.TEMPS_C)
@pytest.mark.parametrize("corner", spice.PROCESSES)
def test_offset_follows_the_real_temperature(outcome, corner, temp):
    verdicts, _ = outcome
    mine = [verdict for verdict in verdicts if verdict.case.corner == corner and verdict.case.temp_c == temp]
    assert len(mine) == 2 * 4 * 5        # two supplies, four devices, four first-order steps and the even part
    missed = [verdict.line() for verdict in mine if not verdict.passed]
    assert not missed, "\n".join(missed)


def test_table_biases_match_the_mirror(outcome):
    _, misses = outcome
    assert not misses, "\n".join(misses)
