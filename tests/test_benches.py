import re

import pytest

from benchdeck import ROOT, case, run_bench, standin
from nisot import design, spice
from nisot.errors import NisotError

IIN = 20e-6
VDD = 5.5


def dc(tmp_path, **values):
    return run_bench("dc", standin(**values), tmp_path)


# INPUT CURRENT
@pytest.mark.parametrize("bench", ["dc", "mc"])
def test_bench_current_is_the_design_current(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.findall(r"^\.param\s+iin_ua\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    assert len(found) == 1
    assert float(found[0]) == design.load(ROOT / "designs" / "cascode_quad.toml").iin_ua


# ROUT
# Values either side of the 5 MOhm row, and a least secant at each end of the window.
# The knee just below 1.5 V puts a far steeper secant just outside the window.
@pytest.mark.parametrize("ohms", [4.9e6, 5.1e6])
def test_rout_either_side_of_limit(tmp_path, ohms):
    figures = dc(tmp_path, standin_slope=1 / ohms)
    assert figures["rout_mohm"] == pytest.approx(ohms / 1e6, rel=1e-4)


@pytest.mark.parametrize("lower, upper", [(4e6, 8e6), (8e6, 4e6)])
def test_rout_least_at_either_end(tmp_path, lower, upper):
    figures = dc(tmp_path, standin_knee=1.495, standin_slope=1 / lower,
                 standin_upper_slope=1 / upper - 1 / lower, standin_upper_v=3.5)
    assert figures["rout_mohm"] == pytest.approx(4.0, rel=1e-4)


def test_rout_falling_secant_is_least(tmp_path):
    # Slopes of 200 nS and -100 nS meet at 3.5 V, so the secant from 3.47 V carries -10 nS.
    figures = dc(tmp_path, standin_slope=2e-7, standin_upper_slope=-3e-7, standin_upper_v=3.5)
    assert figures["rout_mohm"] == pytest.approx(-100.0, rel=1e-3)


# SYSTEMATIC ERROR
@pytest.mark.parametrize("error_pct", [1.05, 0.95])
def test_error_either_side_of_limit(tmp_path, error_pct):
    figures = dc(tmp_path, standin_i0=IIN * (1 + error_pct / 100))
    assert figures["systematic_error_pct"] == pytest.approx(error_pct, rel=1e-4)


# A slope of 90 nS gives -1.2 % and +0.6 % at the ends, or -0.6 % and +1.2 %, and the knee
# below 1.5 V adds a larger error just outside the window.
@pytest.mark.parametrize("zero_v", [1.5 + 0.012 * IIN / 9e-8, 1.5 + 0.006 * IIN / 9e-8])
def test_error_worst_at_either_end(tmp_path, zero_v):
    figures = dc(tmp_path, standin_knee=1.495, standin_slope=9e-8, standin_slope_v=zero_v)
    assert figures["systematic_error_pct"] == pytest.approx(1.2, rel=1e-4)


# COMPLIANCE
@pytest.mark.parametrize("crossing", [1.55, 1.45])
def test_compliance_either_side_of_limit(tmp_path, crossing):
    figures = dc(tmp_path, standin_knee=crossing / 0.99, standin_viin=2.5)
    assert figures["compliance_v"] == pytest.approx(crossing, abs=1e-4)


def test_compliance_dip_above_knee_sets_figure(tmp_path):
    figures = dc(tmp_path, standin_knee=1 / 0.99, standin_dip=0.02, standin_dip_v=1.8, standin_viin=2.5)
    assert figures["compliance_v"] == pytest.approx(1.85, abs=1e-4)


def test_compliance_dip_above_input_is_ignored(tmp_path):
    figures = dc(tmp_path, standin_knee=1 / 0.99, standin_dip=0.02, standin_dip_v=2.8, standin_viin=2.5)
    assert figures["compliance_v"] == pytest.approx(1.0, abs=1e-4)


def test_compliance_crossing_between_last_point_and_input(tmp_path):
    # The reference at 1.555 V sits on the rising side of a 20 % dip, one straight piece from
    # 1.545 V to 1.565 V, so Iout at 1.55 V is 5.6 % low and the 1 % crossing falls at
    # 1.5541 V, short of the next sweep point.
    figures = dc(tmp_path, standin_dip=0.2, standin_dip_v=1.545, standin_dip_width=0.02, standin_viin=1.555)
    assert figures["compliance_v"] == pytest.approx(1.545 + 0.02 * (1 - 0.109 / 0.2), abs=1e-5)


# INPUT HEADROOM
@pytest.mark.parametrize("headroom", [0.49, 0.51])
def test_headroom_either_side_of_limit(tmp_path, headroom):
    figures = dc(tmp_path, standin_viin=VDD - headroom)
    assert figures["input_headroom_v"] == pytest.approx(headroom, abs=1e-5)


@pytest.mark.parametrize("start, slope, highest", [(4.0, 0.1, 4.55), (4.6, -0.1, 4.6)])
def test_headroom_takes_highest_input(tmp_path, start, slope, highest):
    figures = dc(tmp_path, standin_viin=start, standin_viin_slope=slope)
    assert figures["input_headroom_v"] == pytest.approx(VDD - highest, abs=1e-5)


@pytest.mark.parametrize("start, slope", [(VDD + 0.06, 0.0), (VDD - 0.05, 0.02)])
def test_input_above_supply_fails(tmp_path, start, slope):
    with pytest.raises(NisotError, match=r"V\(iin\) lies above VDD"):
        dc(tmp_path, standin_viin=start, standin_viin_slope=slope)


# MISMATCH BENCH
@pytest.mark.parametrize("error_pct", [1.0, -1.5])
def test_mc_error_at_vdd_less_half(tmp_path, error_pct):
    # A 100 nS slope through VDD - 0.5 V shows any other bias point as a shifted error.
    cell = standin(standin_i0=IIN * (1 + error_pct / 100), standin_slope=1e-7, standin_slope_v=VDD - 0.5)
    figures = run_bench("mc", cell, tmp_path)
    assert figures["mirror_error_pct"] == pytest.approx(error_pct, rel=1e-4)


def test_mc_input_above_supply_fails(tmp_path):
    with pytest.raises(NisotError, match=r"V\(iin\) lies above VDD"):
        run_bench("mc", standin(standin_viin=VDD + 0.06), tmp_path)


# BROKEN INPUTS
@pytest.mark.parametrize("bench", ["dc", "mc"])
def test_missing_cell_fails(tmp_path, bench):
    with pytest.raises(NisotError, match="unknown subckt"):
        run_bench(bench, "", tmp_path)


@pytest.mark.parametrize("name", ["cascode_quad_garbled.spice", "cascode_quad_short_line.spice"])
def test_garbled_cell_fails(tmp_path, name):
    with pytest.raises(NisotError):
        run_bench("dc", case(name), tmp_path)


def test_missing_header_fails(tmp_path):
    deck = (ROOT / "benches" / "dc.sp").read_text()
    with pytest.raises(NisotError):
        spice.run(spice.with_header(deck, standin()), tmp_path)
