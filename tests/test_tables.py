import json
import math

import numpy as np
import pytest

from nisot import alpha, tables
from nisot.errors import NisotError

DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
THERMAL_V = 0.0259      # held constant, so temperature enters through the threshold alone


def _axes():
    return {
        "length_um": np.array([2.0, 10.0]),
        "temp_c": np.round(-60 + 15 * np.arange(15), 9),
        "vsb": np.array([0.0, 0.5, 1.0, 1.5]),
        "vds": np.array([1.0, 2.0, 3.0, 3.1, 3.2, 4.0, 5.0]),
        "vgs": np.round(0.3 + 0.01 * np.arange(231), 9),
    }


def _threshold(temp, vsb, first, second):
    step = temp - 27.0
    return 0.8 + first * step + second * step ** 2 + 0.2 * vsb


def synthetic(path, first=-1.0e-3, second=2.0e-6, mobility=0.0, corner="tt", device=DEVICE):
    """A square-law device with a smooth weak-inversion tail: the offset of a step is known in closed form."""
    axes = _axes()
    length, temp, vsb, vds, vgs = np.meshgrid(*axes.values(), indexing="ij")
    gain = 40e-6 * 10 / length * (1 + mobility * (temp - 27)) * (1 + 0.01 * vds)
    drive = np.log1p(np.exp((vgs - _threshold(temp, vsb, first, second)) / (2 * 1.4 * THERMAL_V)))
    current = gain * (2 * 1.4 * THERMAL_V) ** 2 * drive ** 2
    data = {
        "id": current,
        "gm": np.gradient(current, axes["vgs"], axis=4),
        "gds": gain * 0.01 / (1 + 0.01 * vds) * current / gain,
        "gmbs": 0.2 * np.gradient(current, axes["vgs"], axis=4),
        "ibulk": 1e-15 * np.exp(vds / 0.25) * (1 + 0 * vgs),
    }
    meta = {"device": device, "polarity": "n", "corner": corner, "corners": [corner], "width_um": 10.0,
            "fingers": 1, "kit": "synthetic", "generator": "tests/test_tables.py"}
    return tables.write(path, meta, axes, data)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return tables.load(synthetic(tmp_path_factory.mktemp("tables") / "nfet_g5v0d10v5_tt.npz"))


# INTERPOLATION
def test_grid_point_is_returned_exactly(table):
    value = table.at("id", 10.0, 30.0, 0.5, 3.0, 1.2)
    assert value == pytest.approx(float(table.data["id"][1, 6, 1, 2, 90]), rel=1e-6)


def test_gate_voltage_at_a_current_round_trips(table):
    current = table.at("id", 2.0, 27.0, 0.25, 3.05, 1.234)
    assert table.vgs_at(current, 2.0, 27.0, 0.25, 3.05) == pytest.approx(1.234, abs=2e-5)


def test_bulk_current_follows_its_logarithm(table):
    # exp(vds / 0.25) between knots of 3.2 V and 4.0 V: a linear read would be 60 % high at 3.6 V
    value = table.at("ibulk", 10.0, 27.0, 0.0, 3.6, 1.0)
    assert value == pytest.approx(1e-15 * math.exp(3.6 / 0.25), rel=1e-3)


def test_bulk_current_below_the_floor_reads_the_floor(tmp_path):
    path = synthetic(tmp_path / "nfet_g5v0d10v5_tt.npz")
    with np.load(path) as archive:
        arrays = {key: archive[key] for key in archive.files}
    arrays["ibulk"] = np.where(arrays["vds"][None, None, None, :, None] < 2.5, -1e-20, arrays["ibulk"])
    meta = json.loads(str(arrays.pop("meta")[()]))
    tables.write(path, meta, {name: arrays[name] for name in tables.AXES}, {name: arrays[name] for name in tables.QUANTITIES})
    assert tables.load(path).at("ibulk", 10.0, 27.0, 0.0, 1.0, 1.0) == pytest.approx(tables.IBULK_FLOOR)


@pytest.mark.parametrize("name, value", [
    ("temp_c", 150.001), ("temp_c", -60.001), ("temp_c", 155.0),
    ("vsb", 1.501), ("vsb", -0.001), ("vds", 5.001), ("vds", 0.999), ("vgs", 2.601), ("vgs", 0.299),
])
def test_request_just_past_each_grid_edge_fails(table, name, value):
    bias = {"length_um": 10.0, "temp_c": 27.0, "vsb": 0.0, "vds": 3.0, "vgs": 1.0} | {name: value}
    with pytest.raises(NisotError, match=f"{name} = .* lies outside"):
        table.at("id", **bias)


def test_edges_themselves_are_inside(table):
    assert table.at("id", 10.0, 150.0, 1.5, 5.0, 2.6) > table.at("id", 10.0, -60.0, 0.0, 1.0, 0.3) > 0


def test_length_off_the_table_fails(table):
    with pytest.raises(NisotError, match="L = 5 um is not a table length"):
        table.at("id", 5.0, 27.0, 0.0, 3.0, 1.0)


def test_current_beyond_the_gate_axis_fails(table):
    top = table.at("id", 10.0, 27.0, 0.0, 3.0, 2.6)
    with pytest.raises(NisotError, match="lies outside"):
        table.vgs_at(top * 1.001, 10.0, 27.0, 0.0, 3.0)
    with pytest.raises(NisotError, match="lies outside"):
        table.vgs_at(0.0, 10.0, 27.0, 0.0, 3.0)


def test_unknown_quantity_fails(table):
    with pytest.raises(NisotError, match="no quantity"):
        table.at("vth", 10.0, 27.0, 0.0, 3.0, 1.0)


# FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        tables.load(tmp_path / "nfet_g5v0d10v5_tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_g5v0d10v5_tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(NisotError, match="not a readable table"):
        tables.load(path)


def test_truncated_table_fails(tmp_path):
    path = synthetic(tmp_path / "nfet_g5v0d10v5_tt.npz")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(NisotError, match="not a readable table"):
        tables.load(path)


def test_table_of_another_corner_or_device_fails(tmp_path):
    synthetic(tmp_path / "nfet_g5v0d10v5_tt.npz", corner="ff")
    with pytest.raises(NisotError, match="holds corner ff, not tt"):
        tables.load_for(tmp_path, DEVICE, "tt")
    synthetic(tmp_path / "nfet_g5v0d10v5_ss.npz", corner="ss", device="sky130_fd_pr__pfet_g5v0d10v5")
    with pytest.raises(NisotError, match="holds sky130_fd_pr__pfet_g5v0d10v5"):
        tables.load_for(tmp_path, DEVICE, "ss")


def test_device_without_tables_fails(tmp_path):
    with pytest.raises(NisotError, match="no table is made for device 'nokit_nfet'"):
        tables.load_for(tmp_path, "nokit_nfet", "tt")


def test_table_with_a_hole_is_not_written(tmp_path):
    axes = _axes()
    shape = tuple(len(axes[name]) for name in tables.AXES)
    data = {name: np.ones(shape) for name in tables.QUANTITIES}
    data["gds"][0, 0, 0, 0, 0] = np.nan
    with pytest.raises(NisotError, match="not finite"):
        tables.write(tmp_path / "hole.npz", {"device": DEVICE}, axes, data)
    assert not any(tmp_path.iterdir())


# ALPHA
@pytest.mark.parametrize("first, second", [(-1.0e-3, 2.0e-6), (1.0e-3, -2.0e-6), (-0.76e-3, -3.0e-6)])
@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_fit_finds_first_and_second_order_in_both_signs(tmp_path, first, second, temp):
    table = tables.load(synthetic(tmp_path / "nfet_g5v0d10v5_tt.npz", first=first, second=second))
    found = alpha.fit(table, 10.0, temp, 0.0, 3.0, 1.2)
    expected_first = first + 2 * second * (temp - 27.0)
    assert found.first == pytest.approx(expected_first, rel=2e-3)
    assert found.second == pytest.approx(second, rel=2e-2)
    assert found.offset(10.0) == pytest.approx(expected_first * 10 + second * 100, rel=2e-3)


def test_fit_of_exact_offsets():
    steps = np.array(alpha.STEPS_C)
    found = alpha.fit_offsets(steps, 1.5e-3 * steps - 4e-6 * steps ** 2)
    assert (found.first, found.second) == pytest.approx((1.5e-3, -4e-6))
    assert found.value(5.0) == pytest.approx(1.5e-3 - 2e-5)
    assert found.residual_v < 1e-12


@pytest.mark.parametrize("steps, offsets", [([1.0], [1e-3, 2e-3]), ([0.0, 1.0], [0.0, 1e-3]),
                                            ([1.0, 1.0], [1e-3, 1e-3]), ([1.0, 2.0], [1e-3, float("nan")])])
def test_fit_refuses_bad_steps(steps, offsets):
    with pytest.raises(NisotError):
        alpha.fit_offsets(steps, offsets)


def test_fit_past_the_table_fails(table):
    with pytest.raises(NisotError, match="temp_c = 155 lies outside"):
        alpha.fit(table, 10.0, 140.0, 0.0, 3.0, 1.2)


def test_zero_temperature_coefficient_point(tmp_path):
    # gain falls 0.3 %/K and the threshold 1.5 mV/K, so the square law balances 1.0 V above threshold
    table = tables.load(synthetic(tmp_path / "nfet_g5v0d10v5_tt.npz", first=-1.5e-3, second=0.0, mobility=-3e-3))
    assert alpha.zero_tc_vgs(table, 10.0, 27.0, 0.0, 3.0) == pytest.approx(1.8, abs=0.01)
    below = alpha.fit(table, 10.0, 27.0, 0.0, 3.0, 1.4)
    above = alpha.fit(table, 10.0, 27.0, 0.0, 3.0, 2.2)
    assert below.first < 0 < above.first


def test_no_zero_temperature_coefficient_point_fails(table):
    with pytest.raises(NisotError, match="no zero-temperature-coefficient point"):
        alpha.zero_tc_vgs(table, 10.0, 27.0, 0.0, 3.0)
