import dataclasses
import os
from pathlib import Path

import pytest

from nisot import alpha, design, floorplan, mirror, resistor, sizing, tables
from nisot.errors import NisotError
from nisot.mirror import Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
DESIGN = design.load(ROOT / "designs" / "cascode_quad_pmos.toml")
CORNERS = ("tt", "ff", "ss", "sf", "fs")


@pytest.fixture(scope="module")
def model():
    return mirror.load(DESIGN, TABLES, CORNERS)


# LARGE SIGNAL
def test_input_at_or_below_zero_is_an_error(model):
    with pytest.raises(NisotError, match="lies at or below 0 V, so the mirror cannot carry"):
        model.dc_figures(Point("sf", -40.0, 2.0))


def test_input_branch_follows_the_resistor(model):
    # V(iin) = VDD - VSG1 - I R and VSD1 = VSG1 - VSG3 + I R, in the sense of the tables
    point = Point("tt", 27.0, 3.0)
    solution = model.solve(point, [2.5])
    drop = 20e-6 * solution.resistor_ohm
    assert solution.iin_v == pytest.approx(solution.gate_v + drop, abs=1e-12)
    cascode_vsg = solution.iin_v - solution.bias_v
    assert solution.bias_v == pytest.approx(solution.gate_v - cascode_vsg + drop, abs=1e-12)
    assert model.dc_figures(point)["iin_v"] == pytest.approx(3.0 - solution.iin_v, abs=1e-9)


def test_the_resistor_is_the_table_at_the_run_temperature(model):
    solution = model.solve(Point("ff", -40.0, 3.0), [2.5])
    table = resistor.load_for(TABLES, "ff")
    assert solution.resistor_ohm == table.ohms(DESIGN.resistor.w_um, DESIGN.resistor.l_um, -40.0)


def test_nfet_tables_are_refused_for_a_pmos_design():
    table = tables.load_for(TABLES, mirror.DEVICE, "tt")
    with pytest.raises(NisotError, match="holds sky130_fd_pr__nfet_g5v0d10v5, not sky130_fd_pr__pfet_g5v0d10v5"):
        mirror.Model(DESIGN, {"tt": table})


def test_a_corner_without_its_resistor_table_fails(model):
    bare = mirror.Model(DESIGN, {"tt": model.table("tt")})
    with pytest.raises(NisotError, match="no resistor table for corner 'tt'"):
        bare.solve(Point("tt", 27.0, 3.0), [2.5])


def test_no_substrate_variant_of_the_pmos_mirror(model):
    with pytest.raises(NisotError, match="no variant"):
        mirror.Model(DESIGN, {"tt": model.table("tt")}, substrate_bodies=True)


# SATURATION
def test_saturation_voltage_reaches_the_line(model):
    surface = model.surface("tt", "1", 27.0)
    gate = model.solve(Point("tt", 27.0, 3.0), [2.5]).gate_v
    knee = mirror.saturation_v(surface, gate)
    low, high = (float(surface.current(gate, value)) for value in mirror.SATURATION_LINE_V)
    line = low + (high - low) * (knee - 1.5)
    assert float(surface.current(gate, knee)) == pytest.approx(0.99 * line, rel=1e-9)
    assert float(surface.current(gate, knee - 0.02)) < 0.99 * (line - 0.02 * (high - low))


@pytest.mark.parametrize("length, deeper", [(5.0, False), (40.0, True)])
def test_a_longer_resistor_holds_1_deeper(model, length, deeper):
    point = Point("ff", -40.0, 3.0)
    other = dataclasses.replace(DESIGN, resistor=design.Resistor(DESIGN.resistor.w_um, length))
    changed = mirror.Model(other, model.tables, resistors=model.resistors)
    assert (changed.bottom_saturation(point) > model.bottom_saturation(point)) is deeper
    assert changed.saturation(point)["1"] == pytest.approx(changed.bottom_saturation(point), abs=1e-9)


# INCREMENTAL NETWORK
GM, GDS, ALPHA = 1e-4, 1e-7, -0.8e-3


def _devices():
    fitted = alpha.Alpha(ALPHA, 0.0, 27.0, 0.0)
    return {name: mirror.Device(name, GM * (0.5 if name in mirror.HALVES else 1.0),
                                GDS * (0.5 if name in mirror.HALVES else 1.0), 0.0, fitted, 1.0, 1.0, 0.0)
            for name in mirror.DEVICES}


def test_rout_of_the_pmos_network_is_r0_times_two_plus_gain():
    assert mirror.rout(_devices(), polarity="pmos") == pytest.approx((2 + GM / GDS) / GDS, rel=1e-9)


def test_device_1_alone_moves_the_gate_of_2():
    # 1 must still carry Iin, so the gate moves by alpha dT gm / (gm + gds) and 2 follows it
    found = mirror.sensitivities(_devices(), polarity="pmos")
    assert found["1"] == pytest.approx(GM * ALPHA * GM / (GM + GDS), rel=1e-6)
    assert found["1"] < 0 < found["2"]
    assert abs(found["3"]) < abs(found["1"]) * 2 / (GM / GDS)


def test_a_drop_across_the_resistor_is_an_offset_of_3_and_4():
    devices = _devices()
    by_drop = mirror.incremental(devices, polarity="pmos", drop=1e-3)
    by_offsets = mirror.incremental(devices, offsets={"3": -1e-3, "4": -1e-3}, polarity="pmos")
    assert by_drop == pytest.approx(by_offsets, rel=1e-12)
    with pytest.raises(NisotError, match="only the pmos mirror"):
        mirror.incremental(devices, drop=1e-3)


def test_unknown_polarity_fails():
    with pytest.raises(NisotError, match="no mirror of polarity 'nokit'"):
        mirror.incremental(_devices(), polarity="nokit")


def test_pelgrom_coefficient_of_the_pfet_is_the_kit_one():
    assert mirror.PELGROM_V_UM_OF["pmos"] == pytest.approx(12.0e-3)


# EXTREMES
def test_the_tables_name_the_extremes_that_the_checks_take(model):
    moves = sizing.corner_moves(model, CORNERS)
    assert sizing.extremes(moves) == sizing.EXTREMES["pmos"] == ("sf", "fs")
    # sf sits about 90 mV slow, ss and ff about 47 mV either side
    assert moves["sf"]["1"][1] == pytest.approx(0.089, abs=0.01)
    assert moves["ss"]["1"][1] == pytest.approx(0.047, abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_extremes_in_either_order(order):
    moves = {"tt": {"1": (1.8, 0.0, 1.0), "3": (1.2, 0.0, 1.0)},
             "sf": {"1": (1.9, 0.09, 0.8), "3": (1.3, 0.09, 0.3)},
             "fs": {"1": (1.7, -0.09, 1.2), "3": (1.1, -0.09, 2.3)}}
    if order:
        moves = dict(reversed(moves.items()))
    assert sizing.extremes(moves) == ("sf", "fs")


def test_extremes_where_1_and_3_disagree_fail():
    moves = {"tt": {"1": (1.8, 0.0, 1.0), "3": (1.2, 0.0, 1.0)},
             "sf": {"1": (1.9, 0.09, 0.8), "3": (1.1, -0.09, 2.3)},
             "fs": {"1": (1.7, -0.09, 1.2), "3": (1.3, 0.09, 0.3)}}
    with pytest.raises(NisotError, match="disagree"):
        sizing.extremes(moves)


# FLOORPLAN
def test_floorplan_area_is_the_predicted_one():
    plan = floorplan.pmos(DESIGN)
    predicted = design.files.read_toml(ROOT / "designs" / "cascode_quad_pmos.toml", "design")["predicted"]
    assert plan.area_um2 == pytest.approx(predicted["area_um2"], abs=1e-3)


def _inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def test_floorplan_keeps_the_well_rules():
    plan = floorplan.pmos(DESIGN)
    ring = plan.parts["guard ring"]
    wells = [plan.parts[name] for name in ("quad n-well", "n-well of 3", "n-well of 4")]
    assert all(_inside(part, ring) for part in wells + [plan.parts["resistor"]])
    quad, left, right = wells
    assert left[1] - quad[3] >= floorplan.NWELL_SPACING - 1e-9
    assert right[0] - left[2] >= floorplan.NWELL_SPACING - 1e-9
    assert plan.parts["resistor"][0] - max(quad[2], right[2]) > floorplan.RESISTOR_TO_TAP
    # 3 and 4 stand on either side of the quad's centre line
    assert plan.centroids["3"][0] == -plan.centroids["4"][0] and plan.centroids["3"][1] == plan.centroids["4"][1]


@pytest.mark.parametrize("length, grows", [(20.0, False), (45.0, True)])
def test_only_a_resistor_longer_than_the_ring_grows_the_cell(length, grows):
    longer = dataclasses.replace(DESIGN, resistor=design.Resistor(DESIGN.resistor.w_um, length))
    assert (floorplan.pmos(longer).height > floorplan.pmos(DESIGN).height + 1e-9) is grows
    assert floorplan.pmos(longer).width == floorplan.pmos(DESIGN).width


def test_floorplan_of_an_nmos_design_fails():
    with pytest.raises(NisotError, match="not a pmos mirror"):
        floorplan.pmos(design.load(ROOT / "designs" / "cascode_quad.toml"))


# GRADIENT
def test_device_temperatures_and_gate_offsets_agree(model):
    point = Point("tt", 27.0, 3.0)
    positions = floorplan.centroids(DESIGN)
    real = mirror.gradient_changes(model, point, positions, mode="temperature")
    offset = mirror.gradient_changes(model, point, positions, mode="offset")
    worst = max(abs(value) for value in real.values())
    assert 0.005 < worst < 0.05
    assert all(abs(real[direction] - offset[direction]) < 0.05 * worst for direction in real)
