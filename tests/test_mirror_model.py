import dataclasses
import os
from pathlib import Path

import pytest

from nisot import design, layout, mirror, tables
from nisot.errors import NisotError
from nisot.mirror import Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
DESIGN = design.load(ROOT / "designs" / "cascode_quad.toml")


@pytest.fixture(scope="module")
def model():
    return mirror.load(DESIGN, TABLES, ["tt"])


def test_input_above_vdd_is_an_error(model):
    with pytest.raises(NisotError, match="lies above VDD"):
        model.dc_figures(Point("tt", 27.0, 2.0))


@pytest.mark.parametrize("temp", [-60.001, 150.001])
def test_temperature_past_the_tables_is_an_error(model, temp):
    with pytest.raises(NisotError, match="temp_c = .* lies outside"):
        model.solve(Point("tt", temp, 5.5), [5.0])


def test_corner_not_loaded_is_an_error(model):
    with pytest.raises(NisotError, match="no table for corner 'ss'"):
        model.solve(Point("ss", 27.0, 5.5), [5.0])


def test_field_that_reaches_past_the_tables_is_an_error(model):
    # the cascodes pulled far above the quad see more than 150 degC in an upward field at 125 degC
    positions = dict(layout.centroids(DESIGN), **{"3": (-8.0, 60.0), "4": (8.0, 60.0)})
    with pytest.raises(NisotError, match="lies outside"):
        mirror.gradient_errors(model, Point("tt", 125.0, 5.5), positions)


def test_unknown_gradient_mode_is_an_error(model):
    with pytest.raises(NisotError, match="unknown gradient mode"):
        mirror.gradient_errors(model, Point("tt", 27.0, 5.5), layout.centroids(DESIGN), mode="paper")


def test_surface_refuses_a_gate_voltage_off_the_table(model):
    surface = model.surface("tt", "1", 27.0)
    with pytest.raises(NisotError, match="VGS from .* leaves the table"):
        surface.current(2.7, 3.0)


def test_tables_of_another_finger_width_are_refused():
    table = tables.load_for(TABLES, mirror.DEVICE, "tt")
    narrow = dataclasses.replace(DESIGN, finger_w_um=7.0)
    with pytest.raises(NisotError, match="fingers of 10 um, the design 7 um"):
        mirror.Model(narrow, {"tt": table})


def test_temperature_step_needs_an_alpha(model):
    devices = model.small_signal(Point("tt", 27.0, 5.5), fit_alpha=False)
    with pytest.raises(NisotError, match="carries no alpha"):
        mirror.incremental(devices, steps={"1": 1.0})
    # a higher threshold in one half of 1 lifts V(bias), so 2 and Iout rise
    assert mirror.incremental(devices, offsets={"1": 1e-3}) > 0


def test_gradient_figures_are_the_uniform_solve_when_the_span_is_zero_in_effect(model):
    point = Point("tt", 27.0, 5.5)
    errors = mirror.gradient_errors(model, point, layout.centroids(DESIGN), span_c=1e-6)
    assert max(errors.values()) < 1e-6
