import math
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nisot import design, mirror, netlist, proof
from nisot.errors import NisotError
from nisot.mirror import Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
DESIGN = ROOT / "designs" / "cascode_quad.toml"
NETLIST = ROOT / "netlist" / "cascode_quad.spice"
CELL = NETLIST.read_text()
POINT = Point("tt", 27.0, 5.5)

def _cases():
    for point in proof.POINTS:
        yield "rout", point, f"at {point.vdd - mirror.OUTPUT_BELOW_VDD:g} V", None
        yield "rout", point, f"at {point.vdd:g} V", None
        yield "rout", point, "from 1.5 V", None
        yield "compliance", point, "", None
        yield "iin", point, "", None
        yield "systematic", point, "at ", None
        for group in proof.GROUPS:
            yield "sensitivity", point, f"of device {group}", None
        yield "uniform", point, "dIout/dT", None
    point = proof.SUBSTRATE_POINT
    yield "systematic", point, "worst of the substrate-body variant", None
    yield "substrate_rout", point, "least from 5.4 V", None
    yield "sigma", proof.SIGMA_POINT, "of 40 samples", None


def _params():
    for kind, point, what, reason in _cases():
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        yield pytest.param(kind, point, what, marks=marks, id=f"{kind}-{point.label}-{what.strip()}")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """Every kind at every point, one ngspice process a corner and one for the mismatch samples."""
    return proof.run(TABLES, DESIGN, NETLIST, tmp_path_factory.mktemp("proof"))


@pytest.mark.parametrize("kind, point, what", list(_params()))
def test_row_holds(rows, kind, point, what):
    mine = [row for row in rows if row.kind == kind and row.point == point and row.what.startswith(what)]
    assert len(mine) == 1
    assert mine[0].passed, mine[0].line()


def test_every_row_is_a_case(rows):
    assert len(rows) == len(list(_cases()))


@pytest.mark.parametrize("kind, tolerance, absolute, signed", [
    ("rout", 0.25, False, False),
    ("compliance", 0.15, True, False),
    ("iin", 0.030, True, False),
    ("systematic", 0.25, False, False),
    ("substrate_rout", 0.10, False, False),
    ("sigma", 0.30, False, False),
    ("sensitivity", 0.20, False, True),
    ("uniform", 0.20, False, True),
])
def test_each_kind_carries_its_tolerance(rows, kind, tolerance, absolute, signed):
    assert {(row.tolerance, row.absolute, row.signed) for row in rows if row.kind == kind} == {(tolerance, absolute, signed)}


def test_sensitivity_tells_each_device_apart(rows):
    # a dT term moved between devices must show, so the references differ by far more than the tolerance
    for point in proof.POINTS:
        found = {row.what: row.reference for row in rows if row.kind == "sensitivity" and row.point == point}
        assert abs(found["of device 1"]) > 20 * abs(found["of device 3"])
        assert found["of device 1"] < 0 < found["of device 2"]


# VERDICT
@pytest.mark.parametrize("tolerance, absolute", [
    (proof.ROUT_TOLERANCE, False), (proof.COMPLIANCE_TOLERANCE_V, True), (proof.IIN_TOLERANCE_V, True),
    (proof.SYSTEMATIC_TOLERANCE, False), (proof.SUBSTRATE_ROUT_TOLERANCE, False), (proof.SIGMA_TOLERANCE, False),
    (proof.SENSITIVITY_TOLERANCE, False), (proof.UNIFORM_TOLERANCE, False),
])
@pytest.mark.parametrize("reference", [2.0, -2.0])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("reach, holds", [(0.999, True), (1.001, False)])
def test_verdict_at_the_limit(tolerance, absolute, reference, side, reach, holds):
    limit = tolerance if absolute else tolerance * abs(reference)
    row = proof.Row("rout", POINT, "", reference + side * reach * limit, reference, "V", tolerance, absolute=absolute)
    assert row.passed is holds


@pytest.mark.parametrize("model, reference, holds", [
    (-0.0901, -0.09, True),
    (0.0901, 0.09, True),
    (0.09, -0.09, False),
    (-0.09, 0.09, False),
    (0.0, 0.0, False),
])
def test_sensitivity_needs_the_sign_of_the_reference(model, reference, holds):
    row = proof.Row("sensitivity", POINT, "of device 3", model, reference, "nA/K", 0.2, signed=True)
    assert row.passed is holds


def test_unsigned_row_at_zero_holds_but_signed_misses():
    assert proof.Row("rout", POINT, "", 0.0, 0.0, "V", 0.2).passed
    assert not proof.Row("rout", POINT, "", 0.0, 0.0, "V", 0.2, signed=True).passed


@pytest.mark.parametrize("model, reference", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_a_figure_that_is_not_a_number_misses(model, reference):
    assert not proof.Row("rout", POINT, "", model, reference, "V", 0.5).passed


def test_model_error_makes_the_row_miss():
    def broken():
        raise NisotError("VDS leaves the table")
    row = proof.held("sensitivity", POINT, "of device 1", broken, -7.1, "nA/K", 0.2, signed=True)
    assert not row.passed
    assert "tt 27 degC 5.5 V sensitivity of device 1 misses" in row.line()
    assert "VDS leaves the table" in row.line()


def test_report_names_each_miss_and_counts():
    good = proof.Row("sensitivity", POINT, "of device 2", 7.1, 7.1, "nA/K", 0.2, signed=True)
    bad = proof.Row("sensitivity", POINT, "of device 1", -3.6, -7.1, "nA/K", 0.2, signed=True)
    text = proof.report([good, bad])
    assert "tt 27 degC 5.5 V sensitivity of device 1 misses" in text
    assert "device 2 misses" not in text
    assert text.splitlines()[-1] == "proof: FAIL, 1 of 2 rows hold"
    assert proof.report([good]).splitlines()[-1] == "proof: PASS, 1 of 1 rows hold"
    assert "misses" not in proof.report([good])


def test_no_rows_is_a_fail():
    assert proof.report([]).splitlines()[-1] == "proof: FAIL, 0 of 0 rows hold"


def test_command_writes_the_report(tmp_path, monkeypatch, capsys):
    row = proof.Row("iin", POINT, "", 2.19, 2.18, "V", 0.03, absolute=True)
    monkeypatch.setattr(proof, "run", lambda *arguments: [row])
    arguments = SimpleNamespace(tables=TABLES, design=DESIGN, netlist=NETLIST, work=tmp_path, only=["iin"])
    assert proof.command(arguments) == 0
    assert (tmp_path / "report.md").read_text().endswith("proof: PASS, 1 of 1 rows hold\n")
    wide = proof.Row("iin", POINT, "", 2.3, 2.18, "V", 0.03, absolute=True)
    monkeypatch.setattr(proof, "run", lambda *arguments: [row, wide])
    assert proof.command(arguments) == 1
    assert "misses" in capsys.readouterr().out


# FIGURES
def _predictions():
    def small_signal(point, vout):
        raise NisotError("no small-signal model here")
    return proof.Predictions(SimpleNamespace(design=SimpleNamespace(iin_ua=20.0), small_signal=small_signal), POINT)


@pytest.mark.parametrize("figures", [{}, {"compliance_v_5v5": math.nan}])
def test_missing_figure_fails(figures):
    with pytest.raises(NisotError, match="printed no compliance_v_5v5"):
        proof.point_rows(_predictions(), {"compliance"}, None, figures)


def test_missing_offset_run_fails():
    figures = {f"offset_iout_{group}_{sign}_5v5": 2e-5 for group in "123" for sign in ("plus", "minus")}
    with pytest.raises(NisotError, match="offset_iout_4_plus_5v5"):
        proof.point_rows(_predictions(), {"sensitivity"}, None, figures)


def _sweep(errors_pct, low=0.0, step=0.01):
    vout = np.round(low + step * np.arange(len(errors_pct)), 6)
    return proof.Sweep(vout, 20e-6 * (1 + np.asarray(errors_pct) / 100))


def test_entry_point_is_the_highest_below_the_window():
    errors = np.zeros(160)
    errors[70], errors[80], errors[85] = -3.0, -0.6, -0.49
    errors[155] = -2.0                  # inside the window, not the entry
    assert proof.entry_vout(_sweep(errors), 20e-6) == pytest.approx(0.80)
    errors[85] = 0.51
    assert proof.entry_vout(_sweep(errors), 20e-6) == pytest.approx(0.85)


def test_entry_point_missing_fails():
    with pytest.raises(NisotError, match="stays under"):
        proof.entry_vout(_sweep(np.full(160, -0.49)), 20e-6)


@pytest.mark.parametrize("first, last, worst", [(-2.0, 1.0, 2.0), (1.0, -2.0, 2.0), (0.5, 0.7, 0.7), (0.7, 0.5, 0.7)])
def test_worst_error_in_both_orders(first, last, worst):
    vout = np.array([1.0, 1.5, 3.0, 5.5])
    iout = 20e-6 * (1 + np.array([-9.0, first, 0.1, last]) / 100)
    assert proof.worst_error_pct(vout, iout, 20e-6) == pytest.approx(worst)


def test_sweep_without_the_point_fails():
    sweep = _sweep(np.zeros(11))
    assert sweep.at(0.05) == pytest.approx(20e-6)
    with pytest.raises(NisotError, match="no point at"):
        sweep.at(0.055)
    with pytest.raises(NisotError, match="does not change"):
        sweep.secant_mohm(0.0, 0.1)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(NisotError, match="wrote no"):
        proof.read_sweep(tmp_path / "sweep_5v5.raw", "iout", "vout", 5.5)


@pytest.mark.parametrize("log", ["", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                     "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"])
def test_analysis_at_another_temperature_fails(log):
    with pytest.raises(NisotError, match="not 27 degC"):
        proof.check_temps(log, 27.0, "deck")


# DECKS
def test_bench_figures_are_renamed():
    code = proof.bench_code((ROOT / "benches" / "dc.sp").read_text(), "5v5")
    assert "print compliance_v_5v5" in code
    assert "print compliance_v" not in code


@pytest.mark.parametrize("text, message", [
    ("title\n.control\nprint compliance_v\n.endc\n", "no run line"),
    ("title\n.control\nrun\nprint rout_mohm\n.endc\n", "prints no compliance_v"),
])
def test_bench_without_its_figure_fails(text, message):
    with pytest.raises(NisotError, match=message):
        proof.bench_code(text, "5v5")


def test_offsets_fill_every_placeholder():
    text = "alter v.xoffset.voffset_xm3 dc = {offset_3_plus_5v5}\n"
    filled = proof.fill_offsets(text, {"offset_3_plus_5v5": -4.35e-3})
    assert filled == "alter v.xoffset.voffset_xm3 dc = -4.350000000000e-03\n"
    with pytest.raises(NisotError, match="offset_3_plus_5v5"):
        proof.fill_offsets(text, {"offset_3_minus_5v5": 4.35e-3})


def test_unknown_kind_fails():
    with pytest.raises(NisotError, match="kind gradient"):
        proof.kinds_of(["rout", "gradient"])


# NETLIST REWRITING
def test_gate_moves_behind_its_source():
    text = netlist.offset_gates(CELL, "cascode_quad", ["XM3", "xm1p"], "quad_offsets")
    lines = text.splitlines()
    assert lines[0] == ".subckt quad_offsets iin iout vdd vss"
    assert "voffset_xm3 iin gate_xm3 dc 0" in lines
    assert "voffset_xm1p bias gate_xm1p dc 0" in lines
    moved = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("XM")}
    assert moved["XM3"] == ["iin", "gate_xm3", "bias", "bias"]
    assert moved["XM1p"] == ["bias", "gate_xm1p", "vss", "vss"]
    assert moved["XM1"] == ["bias", "bias", "vss", "vss"]
    assert lines[-1] == ".ends"


def test_unknown_instance_fails():
    with pytest.raises(NisotError, match="no instance xm5"):
        netlist.offset_gates(CELL, "cascode_quad", ["XM3", "XM5"], "quad_offsets")


@pytest.mark.parametrize("bad", [
    "XM3 iin iin bias",                                          # cut short
    "XM3 iin iin bias bias sky130_fd_pr__nfet_g5v0d10v5 L=2 W=",    # a parameter without its value
    "XM3 iin iin bias bias sky130_fd_pr__nfet_g5v0d10v5 L=2 W=30 ad='int((nf+1)/2",
])
def test_garbled_line_fails(bad):
    text = ".subckt cascode_quad iin iout vdd vss\n" + bad + "\n.ends\n"
    with pytest.raises(NisotError, match="not a transistor"):
        netlist.offset_gates(text, "cascode_quad", ["XM3"], "quad_offsets")


def test_dangling_continuation_fails():
    with pytest.raises(NisotError, match="continues no line"):
        netlist.offset_gates("+ W=30\n" + CELL, "cascode_quad", ["XM3"], "quad_offsets")


@pytest.mark.parametrize("text, message", [
    ("* empty\n.end\n", "no subckt cascode_quad"),
    (CELL.replace(".subckt cascode_quad", ".subckt cascode_plain"), "no subckt cascode_quad"),
    (CELL.replace(".ends", ""), "has no .ends"),
])
def test_netlist_without_the_subckt_fails(text, message):
    with pytest.raises(NisotError, match=message):
        netlist.offset_gates(text, "cascode_quad", ["XM3"], "quad_offsets")


def test_substrate_case_sizes():
    mirror_design = design.load(DESIGN)
    sizes = proof.substrate_mirror(proof.SUBSTRATE_CASE.read_text(), "cascode_quad", mirror_design)
    assert sizes.half == design.Device(10.0, 10.0, 1)
    assert sizes.cascode == design.Device(30.0, 2.0, 3)
    wide = proof.SUBSTRATE_CASE.read_text().replace("L=2 W=30 nf=3", "L=2 W=36 nf=3")
    with pytest.raises(NisotError, match="12 um fingers"):
        proof.substrate_mirror(wide, "cascode_quad", mirror_design)


# INPUTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NisotError, match="netlist .* not found"):
        proof.run(TABLES, DESIGN, tmp_path / "none.spice", tmp_path / "work", only=["uniform"])


def test_missing_tables_fail(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        proof.run(tmp_path, DESIGN, NETLIST, tmp_path / "work", only=["uniform"])


def test_sigma_without_mismatch_section_fails(tmp_path):
    mirror_design = design.load(DESIGN)
    model = mirror.load(mirror_design, TABLES, ["tt"])
    with pytest.raises(NisotError, match="no mismatch"):
        proof.sigma_row(model, mirror_design, CELL, tmp_path, seed=None)
