from pathlib import Path

import numpy as np
import pytest

from nisot import alpha, tables
from nisot.errors import NisotError

SLICE = Path(__file__).resolve().parent / "cases" / "nfet_g5v0d10v5_tt_slice.npz"


@pytest.fixture(scope="module")
def table():
    return tables.load(SLICE, device="sky130_fd_pr__nfet_g5v0d10v5", corner="tt")


@pytest.fixture(scope="module")
def reference(table):
    return table.meta["reference"]


def test_slice_reads_with_its_record(table):
    assert table.meta["format"] == tables.FORMAT and table.meta["width_um"] == 10.0
    assert table.meta["corners"] == ["tt", "ff", "ss", "sf", "fs"]
    assert [len(table.axes[name]) for name in tables.AXES] == [1, 5, 4, 4, 81]


def test_grid_point_is_the_stored_value(table):
    assert table.at("gm", 10.0, 45.0, 1.0, 3.0, 1.2) == pytest.approx(float(table.data["gm"][0, 3, 2, 2, 40]), rel=1e-6)


def test_slice_agrees_with_the_full_table(table, reference):
    bias = {key: reference[key] for key in ("length_um", "temp_c", "vsb", "vds", "vgs")}
    point = {key: bias[key] for key in ("length_um", "temp_c", "vsb", "vds")}
    assert table.at("id", **bias) == pytest.approx(reference["id"], rel=1e-6)
    assert table.vgs_at(10e-6, **point) == pytest.approx(reference["vgs_at_10ua"], abs=1e-6)
    fitted = alpha.fit(table, **bias)
    assert fitted.first == pytest.approx(reference["alpha_first"], rel=0.01)
    assert fitted.second == pytest.approx(reference["alpha_second"], rel=0.2, abs=2e-9)


@pytest.mark.parametrize("name, value", [("temp_c", 60.001), ("temp_c", -0.001), ("vds", 3.101), ("vds", 1.999),
                                         ("vgs", 1.601), ("vgs", 0.799), ("vsb", 1.501)])
def test_just_past_each_edge_of_the_slice_fails(table, name, value):
    bias = {"length_um": 10.0, "temp_c": 30.0, "vsb": 0.0, "vds": 3.0, "vgs": 1.2} | {name: value}
    with pytest.raises(NisotError, match="lies outside"):
        table.at("id", **bias)


def test_alpha_fit_reaching_past_the_slice_fails(table):
    with pytest.raises(NisotError, match="temp_c = -5 lies outside"):
        alpha.fit(table, 10.0, 10.0, 0.0, 3.0, 1.25)


def test_slice_with_its_arrays_cut_short_fails(tmp_path, table):
    axes = dict(table.axes, vgs=table.axes["vgs"][:-1])
    with pytest.raises(NisotError, match="shape"):
        tables.write(tmp_path / "short.npz", table.meta, axes, table.data)
    path = tmp_path / "cut.npz"
    path.write_bytes(SLICE.read_bytes()[:-4096])
    with pytest.raises(NisotError, match="not a readable table"):
        tables.load(path)


def test_slice_read_as_another_device_fails():
    with pytest.raises(NisotError, match="not sky130_fd_pr__pfet_g5v0d10v5"):
        tables.load(SLICE, device="sky130_fd_pr__pfet_g5v0d10v5")


def test_id_rises_with_gate_voltage(table):
    assert np.all(np.diff(table.data["id"][0, 2, 0, 2]) > 0)
