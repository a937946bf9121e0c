import os
from pathlib import Path

import numpy as np
import pytest

from nisot import design, mirror, proof
from nisot.errors import NisotError
from nisot.mirror import Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
DESIGN = ROOT / "designs" / "cascode_quad_pmos.toml"
NETLIST = ROOT / "tests" / "cases" / "cascode_quad_pmos.spice"

# The uniform rows are asked for on top of the proof's own, so that their misses stay in view
UNIFORM_REASON = ("the response to a uniform step is what is left of +-10 nA/K of 1 and 2, a few pA/K, which the "
                  "single-precision tables do not resolve; the network misses ngspice by up to the sign")
UNIFORM_HOLDS = {Point("ff", 125.0, 3.0)}


def _cases():
    for point in proof.PMOS_POINTS:
        if point in proof.INPUT_ONLY:
            yield "iin", point, "", None
            yield "vsd", point, "of 1", None
            continue
        yield "rout", point, f"at {mirror.OUTPUT_BELOW_VDD:g} V", None
        yield "rout", point, "at 0 V", None
        yield "rout", point, "from ", None
        yield "compliance", point, "", None
        yield "iin", point, "", None
        yield "vsd", point, "of 1", None
        yield "systematic", point, "at ", None
        for group in proof.GROUPS:
            yield "sensitivity", point, f"of device {group}", None
        yield "uniform", point, "dIout/dT", None if point in UNIFORM_HOLDS else UNIFORM_REASON
    yield "sigma", proof.SIGMA_POINT, "of 40 samples", None


def _params():
    for kind, point, what, reason in _cases():
        marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
        yield pytest.param(kind, point, what, marks=marks, id=f"{kind}-{point.label}-{what.strip()}")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    """Every kind of the pmos mirror at every point, and the uniform rows, on the netlist written for it."""
    kinds = sorted(proof.KINDS_OF["pmos"])
    return proof.run(TABLES, DESIGN, NETLIST, tmp_path_factory.mktemp("proof_pmos"), only=kinds)


@pytest.mark.parametrize("kind, point, what", list(_params()))
def test_row_holds(rows, kind, point, what):
    mine = [row for row in rows if row.kind == kind and row.point == point and row.what.startswith(what)]
    assert len(mine) == 1
    assert mine[0].passed, mine[0].line()


def test_every_row_is_a_case(rows):
    assert len(rows) == len(list(_cases()))


def test_input_is_held_at_the_slowest_pfet_cold_and_low_supply(rows):
    mine = [row for row in rows if row.kind == "iin" and row.point == Point("sf", -40.0, 3.0)]
    assert len(mine) == 1 and mine[0].passed and abs(mine[0].model - mine[0].reference) <= 0.03


def test_the_default_proof_leaves_out_the_uniform_rows():
    assert proof.kinds_of(None, "pmos") == proof.KINDS_OF["pmos"] - {"uniform"}
    with pytest.raises(NisotError, match="no proof row of kind substrate_rout for the pmos mirror"):
        proof.kinds_of(["substrate_rout"], "pmos")


@pytest.mark.parametrize("kind, tolerance, absolute", [("vsd", 0.030, True), ("iin", 0.030, True),
                                                        ("sensitivity", 0.20, False)])
def test_pmos_kinds_carry_the_nmos_tolerances(rows, kind, tolerance, absolute):
    assert {(row.tolerance, row.absolute) for row in rows if row.kind == kind} == {(tolerance, absolute)}


def test_a_dt_term_moved_to_the_wrong_pfet_misses(rows, monkeypatch):
    # As the planted fault swapped_dt_term does in the network: 3 takes the step of 1, and 1 that of 3
    model = mirror.load(design.load(DESIGN), TABLES, ["tt", "sf", "fs", "ss", "ff"])
    real = mirror.incremental

    def moved(devices, steps=None, **options):
        steps = dict(steps or {})
        first, third = steps.pop("1", None), steps.pop("3", None)
        steps |= {name: value for name, value in (("3", first), ("1", third)) if value is not None}
        return real(devices, steps=steps, **options)

    monkeypatch.setattr(mirror, "incremental", moved)
    for point in proof.PMOS_POINTS:
        if point in proof.INPUT_ONLY:
            continue
        found = mirror.sensitivities(model.small_signal(point), polarity="pmos")
        for group in ("1", "3"):
            row = next(row for row in rows if row.kind == "sensitivity" and row.point == point
                       and row.what == f"of device {group}")
            assert not proof.Row("sensitivity", point, row.what, 1e9 * found[group], row.reference, "nA/K",
                                 proof.SENSITIVITY_TOLERANCE, signed=True).passed, (point.label, group)


# SWEEPS IN THE SENSE OF THE MODEL
def test_pmos_sweep_runs_down_from_vdd(tmp_path, monkeypatch):
    vout = np.round(np.arange(0, 3.0 + 1e-9, 0.01), 6)
    current = 20e-6 + 1e-9 * vout                        # flows into the output source, so i(vout) > 0
    plot = {"v(iout)": vout, "i(vout)": current}
    monkeypatch.setattr(proof.rawfile, "read", lambda path: [plot])
    (tmp_path / "sweep.raw").write_text("")
    sweep = proof.read_sweep(tmp_path / "sweep.raw", "iout", "vout", 3.0, "pmos")
    assert sweep.vout[0] == 0.0 and sweep.vout[-1] == 3.0
    assert sweep.at(0.5) == pytest.approx(20e-6 + 1e-9 * 2.5)


@pytest.mark.parametrize("edge, expected", [(40, 0.405), (80, 0.805)])
def test_sweep_compliance_takes_the_last_point_outside_the_band(edge, expected):
    # Iout 2 % low below the edge and exact above it, V(iin) at 1.5 V
    vout = np.round(np.arange(0, 3.0 + 1e-9, 0.01), 6)
    iout = np.where(np.arange(len(vout)) <= edge, 0.98, 1.0) * 20e-6
    found = proof.sweep_compliance(proof.Sweep(vout, iout), 1.5)
    assert found == pytest.approx(expected, abs=1e-9)


def test_sweep_compliance_inside_the_band_is_zero():
    vout = np.round(np.arange(0, 3.0 + 1e-9, 0.01), 6)
    assert proof.sweep_compliance(proof.Sweep(vout, np.full(len(vout), 20e-6)), 1.5) == 0.0


def test_sweep_compliance_without_a_point_below_the_input_fails():
    with pytest.raises(NisotError, match="no point at or below"):
        proof.sweep_compliance(proof.Sweep(np.array([1.0, 2.0]), np.array([1.0, 1.0])), 0.5)


# DECKS
def test_pmos_deck_sinks_the_input_and_sources_the_output():
    text = NETLIST.read_text()
    deck = proof.corner_deck(text, design.load(DESIGN), 27.0, {"iin", "vsd", "sensitivity"}, "")
    assert "\niin iin 0 20u\n" in deck
    assert "\nxdut iin iout vdd 0 cascode_quad_pmos\n" in deck
    assert "let offset_iout_1_plus_3v0 = i(voutoffset)" in deck
    assert "let vsd_v_3v0 = v(vdd) - v(xdut.bias)" in deck
    assert "alter vout dc = 0.5\n" in deck


def test_pmos_offsets_are_given_in_the_devices_own_sense():
    """The offset writer turns a pfet's offset round in the netlist (tests/test_offset_writer.py), so the proof must not."""
    model = mirror.load(design.load(DESIGN), TABLES, ["tt"])
    predictions = proof.Predictions(model, Point("tt", 27.0, 3.0))
    found = proof.offsets_of(predictions)
    devices = predictions.devices()
    assert found["offset_3_plus_3v0"] == pytest.approx(devices["3"].alpha.offset(proof.STEP_C), rel=1e-12)
    assert found["offset_3_minus_3v0"] == pytest.approx(devices["3"].alpha.offset(-proof.STEP_C), rel=1e-12)


def test_netlist_with_other_pins_fails():
    text = NETLIST.read_text().replace(".subckt cascode_quad_pmos iin iout vdd vss", ".subckt cascode_quad_pmos iin out vdd vss")
    with pytest.raises(NisotError, match="expected iin iout vdd vss"):
        proof.instance_line("xdut", text, "cascode_quad_pmos", {})


@pytest.mark.parametrize("old, new, message", [
    ("XM3 gate iin bias bias sky130_fd_pr__pfet_g5v0d10v5 L=1 W=30 nf=3",
     "XM3 gate iin bias bias sky130_fd_pr__pfet_g5v0d10v5 L=2 W=30 nf=3", "xm3 of the netlist is"),
    ("W=0.35 L=23", "W=0.35 L=22", "xr1 of the netlist is"),
    ("XR1 gate iin vss sky130_fd_pr__res_high_po W=0.35 L=23 mult=1\n", "", "has no xr1"),
])
def test_netlist_of_other_sizes_fails(old, new, message):
    text = NETLIST.read_text()
    assert old in text
    with pytest.raises(NisotError, match=message):
        proof.check_sizes(text.replace(old, new), design.load(DESIGN))
