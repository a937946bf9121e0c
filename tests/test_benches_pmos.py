import re

import pytest

from benchdeck import ROOT, run_bench, standin, standin_pmos
from conftest import PMOS_DESIGN
from nisot import design, spice
from nisot.errors import NisotError

IIN = 20e-6
VDD = 5.5

# The stand-in's curve is the nmos stand-in's in u = VDD - Vout, so the window Vout from 0 V to
# VDD - 1.5 V is u from 1.5 V to VDD, and most figures below equal those of the nmos bench tests.


def dc(tmp_path, **values):
    return run_bench("dc_pmos", standin_pmos(**values), tmp_path)


# INPUT CURRENT
@pytest.mark.parametrize("bench", ["dc_pmos", "mc_pmos"])
def test_bench_current_is_the_design_current(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = re.findall(r"^\.param\s+iin_ua\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    assert len(found) == 1
    assert float(found[0]) == design.load(PMOS_DESIGN).iin_ua


@pytest.mark.parametrize("bench", ["dc_pmos", "mc_pmos"])
def test_input_is_a_sink_and_output_a_source(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert re.search(r"^iin iin 0 \{iin_ua\*1e-6\}$", deck, re.M)
    assert re.search(r"^xdut iin iout vdd 0 cascode_quad_pmos$", deck, re.M)


def test_iout_is_the_current_out_of_iout(tmp_path):
    # At 2 % more than Iin the error must read +2 %, not -2 % or 102 %
    figures = run_bench("mc_pmos", standin_pmos(standin_i0=IIN * 1.02), tmp_path)
    assert figures["mirror_error_pct"] == pytest.approx(2.0, rel=1e-4)


# ROUT
# The knee at u = 1.495 V puts a far steeper secant just past VDD - 1.5 V, outside the window.
@pytest.mark.parametrize("ohms", [4.9e6, 5.1e6])
def test_rout_either_side_of_limit(tmp_path, ohms):
    figures = dc(tmp_path, standin_slope=1 / ohms)
    assert figures["rout_mohm"] == pytest.approx(ohms / 1e6, rel=1e-4)


@pytest.mark.parametrize("lower, upper", [(4e6, 8e6), (8e6, 4e6)])
def test_rout_least_at_either_end(tmp_path, lower, upper):
    figures = dc(tmp_path, standin_knee=1.495, standin_slope=1 / lower,
                 standin_upper_slope=1 / upper - 1 / lower, standin_upper_v=3.5)
    assert figures["rout_mohm"] == pytest.approx(4.0, rel=1e-4)


def test_rout_rising_secant_is_least(tmp_path):
    # Below Vout = 2.0 V Iout rises with Vout at 100 nS, so the secant across 2.0 V carries -10 nS.
    figures = dc(tmp_path, standin_slope=2e-7, standin_upper_slope=-3e-7, standin_upper_v=3.5)
    assert figures["rout_mohm"] == pytest.approx(-100.0, rel=1e-3)


# SYSTEMATIC ERROR
@pytest.mark.parametrize("error_pct", [1.05, 0.95])
def test_error_either_side_of_limit(tmp_path, error_pct):
    figures = dc(tmp_path, standin_i0=IIN * (1 + error_pct / 100))
    assert figures["systematic_error_pct"] == pytest.approx(error_pct, rel=1e-4)


# A slope of 90 nS gives -1.2 % and +0.6 % at the ends of the window, or -0.6 % and +1.2 %.
@pytest.mark.parametrize("zero_u", [1.5 + 0.012 * IIN / 9e-8, 1.5 + 0.006 * IIN / 9e-8])
def test_error_worst_at_either_end(tmp_path, zero_u):
    figures = dc(tmp_path, standin_knee=1.495, standin_slope=9e-8, standin_slope_v=zero_u)
    assert figures["systematic_error_pct"] == pytest.approx(1.2, rel=1e-4)


# COMPLIANCE
# V(iin) = 3.0 V puts the reference at u = 2.5 V.
@pytest.mark.parametrize("crossing", [1.55, 1.45])
def test_compliance_either_side_of_limit(tmp_path, crossing):
    figures = dc(tmp_path, standin_knee=crossing / 0.99, standin_viin=3.0)
    assert figures["compliance_v"] == pytest.approx(crossing, abs=1e-4)


def test_compliance_is_supply_less_highest_good_output(tmp_path):
    # The knee at u = 1.2 V leaves Iout within 1 % up to Vout = 5.5 - 0.99 * 1.2 = 4.312 V.
    figures = dc(tmp_path, standin_knee=1.2, standin_viin=3.0)
    assert figures["compliance_v"] == pytest.approx(0.99 * 1.2, abs=1e-4)


def test_compliance_dip_above_input_sets_figure(tmp_path):
    # A 2 % dip at Vout = 3.7 V, above V(iin), ends the good range at 3.65 V.
    figures = dc(tmp_path, standin_knee=1 / 0.99, standin_dip=0.02, standin_dip_v=1.8, standin_viin=3.0)
    assert figures["compliance_v"] == pytest.approx(1.85, abs=1e-4)


def test_compliance_dip_below_input_is_ignored(tmp_path):
    # The same dip at Vout = 2.7 V lies below V(iin) = 3.0 V.
    figures = dc(tmp_path, standin_knee=1 / 0.99, standin_dip=0.02, standin_dip_v=2.8, standin_viin=3.0)
    assert figures["compliance_v"] == pytest.approx(1.0, abs=1e-4)


def test_compliance_crossing_between_input_and_next_point(tmp_path):
    # The reference at Vout = 3.945 V (u = 1.555 V) sits on the rising side of a 20 % dip, one
    # straight piece from u = 1.545 V to 1.565 V, so Iout at Vout = 3.95 V is 5.6 % low and the 1 %
    # crossing falls at Vout = 3.9459 V, short of that sweep point.
    figures = dc(tmp_path, standin_dip=0.2, standin_dip_v=1.545, standin_dip_width=0.02, standin_viin=VDD - 1.555)
    assert figures["compliance_v"] == pytest.approx(1.545 + 0.02 * (1 - 0.109 / 0.2), abs=1e-5)


def test_compliance_full_range_is_zero(tmp_path):
    # A bump of a whole Iin at u = 0 keeps even the last sweep point, Vout = VDD, within the band.
    figures = dc(tmp_path, standin_knee=1e-3, standin_dip=-1.0, standin_dip_v=0.0, standin_dip_width=0.005,
                 standin_viin=3.0)
    assert figures["compliance_v"] == pytest.approx(0.0, abs=1e-9)


# INPUT HEADROOM
@pytest.mark.parametrize("headroom", [0.49, 0.51])
def test_headroom_either_side_of_limit(tmp_path, headroom):
    figures = dc(tmp_path, standin_viin=headroom)
    assert figures["input_headroom_v"] == pytest.approx(headroom, abs=1e-5)


@pytest.mark.parametrize("start, slope, lowest", [(1.0, 0.1, 1.0), (1.0, -0.1, 0.45)])
def test_headroom_takes_lowest_input(tmp_path, start, slope, lowest):
    figures = dc(tmp_path, standin_viin=start, standin_viin_slope=slope)
    assert figures["input_headroom_v"] == pytest.approx(lowest, abs=1e-5)


@pytest.mark.parametrize("start, slope", [(0.0, 0.0), (-0.01, 0.0), (0.05, -0.01)])
def test_input_at_or_below_ground_voids_the_run(tmp_path, start, slope):
    with pytest.raises(NisotError, match=r"V\(iin\) lies at or below 0 V"):
        dc(tmp_path, standin_viin=start, standin_viin_slope=slope)


def test_input_just_above_ground_gives_figures(tmp_path):
    figures = dc(tmp_path, standin_viin=0.01)
    assert figures["input_headroom_v"] == pytest.approx(0.01, abs=1e-6)
    assert "compliance_v" in figures


def test_input_at_supply_voids_the_run(tmp_path):
    with pytest.raises(NisotError, match=r"V\(iin\) lies at or above VDD"):
        dc(tmp_path, standin_viin=VDD)


# MISMATCH BENCH
@pytest.mark.parametrize("error_pct", [1.0, -1.5])
def test_mc_error_at_half_a_volt(tmp_path, error_pct):
    # A 100 nS slope through Vout = 0.5 V (u = 5.0 V) shows any other bias point as a shifted error.
    cell = standin_pmos(standin_i0=IIN * (1 + error_pct / 100), standin_slope=1e-7, standin_slope_v=VDD - 0.5)
    figures = run_bench("mc_pmos", cell, tmp_path)
    assert figures["mirror_error_pct"] == pytest.approx(error_pct, rel=1e-4)


@pytest.mark.parametrize("viin", [0.0, -0.2])
def test_mc_input_at_or_below_ground_voids_the_run(tmp_path, viin):
    with pytest.raises(NisotError, match=r"V\(iin\) lies at or below 0 V"):
        run_bench("mc_pmos", standin_pmos(standin_viin=viin), tmp_path)


# BROKEN INPUTS
@pytest.mark.parametrize("bench", ["dc_pmos", "mc_pmos"])
def test_missing_cell_fails(tmp_path, bench):
    with pytest.raises(NisotError, match="unknown subckt"):
        run_bench(bench, "", tmp_path)


def test_nmos_cell_is_refused(tmp_path):
    with pytest.raises(NisotError, match="unknown subckt"):
        run_bench("dc_pmos", standin(), tmp_path)


# HAND-MADE DESIGN
def test_handmade_resistor_is_7_75_kohm(tmp_path):
    # R1 of the hand-made design with 20 uA through it, its lower end at 1 V as iin sits
    resistor = design.load(ROOT / "tests" / "cases" / "pmos_pr1.toml").resistor
    deck = "\n".join([
        "R1 of the hand-made pmos design at tt 27 degC",
        spice.header(spice.corner("tt", vdd=3.0, temp=27)),
        "vlow low 0 1",
        "ihigh 0 high 20u",
        f"xr1 low high 0 sky130_fd_pr__{resistor.model} W={resistor.w_um:g} L={resistor.l_um:g} mult=1 m=1",
        ".control", "op", "let r1_ohm = (v(high) - v(low)) / 20u", "print r1_ohm", ".endc", ".end", ""])
    ohms = spice.figure(spice.figures(spice.run(deck, tmp_path)), "r1_ohm", "resistor deck")
    assert ohms == pytest.approx(7750, rel=2e-3)
