import os
from pathlib import Path

import pytest

from nisot import alpha, design, spice, tables, twotemp
from nisot.errors import NisotError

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


# PMOS
PMOS = ROOT / "tests" / "cases" / "pmos_pr1.toml"
SIZED_PMOS = ROOT / "designs" / "cascode_quad_pmos.toml"
SIZED_PMOS_NETLIST = ROOT / "netlist" / "cascode_quad_pmos.spice"
SLICE = ROOT / "tests" / "cases" / "nfet_g5v0d10v5_tt_slice.npz"
BOTTOM_REASON = ("devices 1 and 2 of the pmos quad sit close to their zero-temperature-coefficient point at -40 degC, "
                 "where the real first-order change falls to about 1e-6 of ID per K and the tables' offset misses it by up "
                 "to 39 times the 2 % limit (sf -40 degC 3 V), and at 125 degC a quadratic offset misses the 10 degC step by "
                 "up to 2.05 %; devices 3 and 4 hold everywhere (nisot twotemp on designs/cascode_quad_pmos.toml)")


@pytest.fixture(scope="module")
def pmos_outcome(tmp_path_factory):
    """The sized pmos mirror at tt only; the fault flipped_pfet_offset runs devices 3 and 4 at every corner."""
    return twotemp.run(TABLES, SIZED_PMOS, SIZED_PMOS_NETLIST, tmp_path_factory.mktemp("twotemp_pmos"), corners=("tt",))


def _bottom_miss(temp):
    return pytest.param(temp, ("1", "2"), marks=pytest.mark.xfail(strict=True, reason=BOTTOM_REASON))


@pytest.mark.parametrize("temp, devices", [(-40.0, ("3", "4")), (27.0, ("3", "4")), (125.0, ("3", "4")),
                                           _bottom_miss(-40.0), (27.0, ("1", "2")), _bottom_miss(125.0)])
def test_pfet_offset_follows_the_real_temperature(pmos_outcome, temp, devices):
    verdicts, _ = pmos_outcome
    mine = [verdict for verdict in verdicts if verdict.case.temp_c == temp and verdict.case.bias.name in devices]
    assert len(mine) == 2 * 2 * 5
    missed = [verdict.line() for verdict in mine if not verdict.passed]
    assert not missed, "\n".join(missed)


def test_pmos_table_biases_match_the_mirror(pmos_outcome):
    _, misses = pmos_outcome
    assert not misses, "\n".join(misses)


def test_device_cells_take_the_design_polarity():
    pmos = twotemp.device_cells(design.load(PMOS))
    assert pmos.count("voffset_xm gate_xm g dc 0") == 4 and "nfet" not in pmos
    assert ".subckt twotemp_device_3_offset d g s b\n" in pmos
    assert "xm d gate_xm s b sky130_fd_pr__pfet_g5v0d10v5 W=50 L=2 nf=5\n" in pmos
    assert "xm d gate_xm s b sky130_fd_pr__pfet_g5v0d10v5 W=10 L=10 nf=1\n" in pmos
    nmos = twotemp.device_cells(design.load(ROOT / "designs" / "cascode_quad.toml"))
    assert nmos.count("voffset_xm g gate_xm dc 0") == 4 and "pfet" not in nmos


def test_pmos_deck_sinks_the_input_and_mirrors_each_device():
    mirror = design.load(PMOS)
    bias = twotemp.Bias("3", 2.0, 50.0, 5, 1.32, 0.95, 0.0, 20e-6)
    case = twotemp.Case("tt", 27.0, 3.0, bias, alpha.Alpha(-1.4e-3, 2e-6, 27.0, 0.0))
    text = twotemp.deck([case], mirror, ".subckt cascode_quad_pmos iin iout vdd vss\n.ends")
    lines = text.splitlines()
    assert "iin iin 0 20u" in lines and "vout iout 0 0.5" in lines and "alter vout dc = 0.5" in lines
    assert "vg0 g0 0 -1.320000000" in lines and "vd0 d0 0 -0.950000000" in lines and "vb0 b0 0 0.000000000" in lines
    assert "x0 d0 g0 0 b0 twotemp_device_3_offset" in lines
    assert f"alter v.x0.voffset_xm dc = {case.alpha.offset(10.0):.12e}" in lines
    assert "let real_0_p10 = i(vd0)" in lines and "let shifted_0_m1 = i(vd0)" in lines
    assert "let node_0_gate = v(xmirror.gate)" in lines


def test_pmos_bias_needs_the_resistance():
    table = tables.load(SLICE)
    with pytest.raises(NisotError, match="holds sky130_fd_pr__nfet_g5v0d10v5, the pmos design sky130_fd_pr__pfet"):
        twotemp.mirror_biases(table, design.load(PMOS), 27.0, 3.0, 7750.0)
    pmos_table = tables.load_for(TABLES, "sky130_fd_pr__pfet_g5v0d10v5", "tt")
    with pytest.raises(NisotError, match="needs the resistance of its input branch at 27 degC"):
        twotemp.mirror_biases(pmos_table, design.load(PMOS), 27.0, 3.0)
    with pytest.raises(NisotError, match="no resistance of the input branch at 125 degC"):
        twotemp.cases(pmos_table, design.load(PMOS), "tt", temps=(125.0,), resistances={27.0: 7750.0})


def test_default_netlist_is_the_design_cell(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(NisotError, match="netlist netlist/cascode_quad_pmos.spice not found"):
        twotemp.run(TABLES, PMOS, None, tmp_path / "work")
    assert not (tmp_path / "work").exists()
