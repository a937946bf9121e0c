import math

import numpy as np
import pytest

from nisot import alpha, mirror
from nisot.errors import NisotError

GM, GDS, ALPHA = 1e-4, 1e-7, -0.8e-3       # gm r0 = 1000


def _devices(gmbs=0.0, quad=True):
    """Equal devices; each half carries half of gm and gds, so a pair equals one plain device."""
    share = 0.5 if quad else 1.0
    fitted = alpha.Alpha(ALPHA, 0.0, 27.0, 0.0)
    found = {}
    for name in mirror.DEVICES:
        part = share if name in mirror.HALVES else 1.0
        found[name] = mirror.Device(name, GM * part, GDS * part, gmbs * part, fitted, 1.0, 1.0, 0.0)
    return found


def _closed_form(dt1=0.0, dt2=0.0, dt3=0.0, dt4=0.0):
    """dIout at fixed Vout from the derived form in doc/model.md."""
    gain, r0 = GM / GDS, 1 / GDS
    drive = (gain ** 2 * ALPHA * ((2 + gain) * dt1 + dt3) / (1 + gain)
             - gain * ALPHA * ((1 + gain) * dt2 + dt4))
    return drive / (r0 * (2 + gain))


def test_rout_is_r0_times_two_plus_gain():
    assert mirror.rout(_devices()) == pytest.approx((2 + GM / GDS) / GDS, rel=1e-9)


def test_body_effect_of_the_cascode_adds_to_its_gm():
    gmbs = 0.2 * GM
    expected = (2 + (GM + gmbs) / GDS) / GDS
    assert mirror.rout(_devices(gmbs), substrate_bodies=True) == pytest.approx(expected, rel=1e-6)
    assert mirror.rout(_devices(gmbs), substrate_bodies=False) == pytest.approx((2 + GM / GDS) / GDS, rel=1e-9)


@pytest.mark.parametrize("name, steps", [("1", {"1": 1, "1p": 1}), ("2", {"2": 1, "2p": 1}), ("3", {"3": 1}), ("4", {"4": 1})])
def test_each_device_alone_follows_the_closed_form(name, steps):
    expected = _closed_form(**{f"dt{name}": 1.0})
    assert mirror.incremental(_devices(), steps=steps) == pytest.approx(expected, rel=1e-9)


def test_bottom_terms_outweigh_the_cascode_terms_by_gm_r0():
    found = mirror.sensitivities(_devices())
    assert found["1"] == pytest.approx(GM * ALPHA, rel=2e-3)     # hotter 1 with a negative alpha: less Iout
    assert found["1"] < 0 < found["2"]
    assert abs(found["3"]) < abs(found["1"]) * 2 / (GM / GDS)
    assert abs(found["4"]) < abs(found["1"]) * 2 / (GM / GDS)


def test_uniform_step_leaves_only_the_input_shift_over_rout():
    steps = {name: 1.0 for name in mirror.DEVICES}
    gain = GM / GDS
    shift = 2 * gain * ALPHA / (1 + gain)
    # a hotter stack with a negative alpha sits lower, as if Vout had risen by the shift of V(iin)
    assert mirror.incremental(_devices(), steps=steps) * mirror.rout(_devices()) == pytest.approx(-shift, rel=1e-6)
    # the printed equation (1) would leave about gm r0 alpha dT, gm r0 / 2 times more
    printed = gain * ALPHA * (gain / (1 + gain) - 2)
    assert abs(printed / shift) > gain / 3


def test_linear_gradient_cancels_across_the_quad():
    diagonal = {"1": 5.0, "1p": -5.0, "2": 0.0, "2p": 0.0}
    side = {"1": -5.0, "2": 5.0, "2p": -5.0, "1p": 5.0}
    assert mirror.incremental(_devices(), steps=diagonal) == pytest.approx(0.0, abs=1e-18)
    assert mirror.incremental(_devices(), steps=side) == pytest.approx(0.0, abs=1e-18)
    plain = mirror.incremental(_devices(), steps={"1": -5.0, "1p": -5.0, "2": 5.0, "2p": 5.0})
    assert abs(plain) > 1e-7


def test_gate_offset_is_a_threshold_shift():
    # a threshold 1 mV higher on both halves of 2 is the same as a step of -1 mV / alpha
    offset = mirror.incremental(_devices(), offsets={"2": 1e-3, "2p": 1e-3})
    step = mirror.incremental(_devices(), steps={"2": 1e-3 / ALPHA, "2p": 1e-3 / ALPHA})
    assert offset == pytest.approx(step, rel=1e-9)


def test_unknown_device_fails():
    with pytest.raises(NisotError, match="no mirror device"):
        mirror.incremental(_devices(), steps={"5": 1.0})


# FIELD
SQUARE = {"1": (-1.0, 1.0), "2": (1.0, 1.0), "2p": (-1.0, -1.0), "1p": (1.0, -1.0), "3": (-1.0, 3.0), "4": (1.0, 3.0)}


def test_field_spans_ten_degrees_across_the_corners():
    for direction in mirror.DIRECTIONS:
        steps = mirror.field(SQUARE, direction)
        corners = [steps[name] for name in mirror.QUAD_CORNERS]
        assert max(corners) - min(corners) == pytest.approx(10.0)
        assert max(corners) + min(corners) == pytest.approx(0.0, abs=1e-12)


def test_field_points_at_the_hot_side():
    up, right, down_left = mirror.field(SQUARE, 1), mirror.field(SQUARE, 3), mirror.field(SQUARE, 6)
    assert up["1"] == pytest.approx(5.0) and up["2"] == pytest.approx(5.0) and up["3"] == pytest.approx(15.0)
    assert right["2"] == pytest.approx(5.0) and right["2p"] == pytest.approx(-5.0)
    assert down_left["2p"] == pytest.approx(5.0) and down_left["2"] == pytest.approx(-5.0)
    assert down_left["1"] == pytest.approx(0.0, abs=1e-12)


def test_field_ignores_the_order_of_the_corners():
    forward = mirror.field(SQUARE, 2, corners=("1", "1p", "2", "2p"))
    backward = mirror.field(SQUARE, 2, corners=("2p", "2", "1p", "1"))
    assert forward == backward


@pytest.mark.parametrize("positions, direction, message", [
    ({"1": (0, 0), "2": (1, 0), "2p": (0, 1)}, 1, "no position for device 1p"),
    (SQUARE, 9, "direction 9"),
    ({name: (0.0, 0.0) for name in SQUARE}, 3, "do not spread"),
])
def test_field_refuses_bad_input(positions, direction, message):
    with pytest.raises(NisotError, match=message):
        mirror.field(positions, direction)


# ROUT OF A SWEEP
def test_least_rout_takes_the_steepest_secant_in_either_order():
    vout = np.round(np.arange(1.5, 2.01, 0.01), 6)
    gentle, steep = 1e-9, 4e-9
    for first, last in ((gentle, steep), (steep, gentle)):
        slope = np.where(vout < 1.75, first, last)
        iout = 20e-6 + np.concatenate([[0.0], np.cumsum(slope[1:] * 0.01)])
        assert mirror.least_rout(vout, iout) == pytest.approx(1e-6 / steep, rel=1e-6)


def test_falling_secant_gives_a_negative_rout():
    vout = np.round(np.arange(1.5, 2.01, 0.01), 6)
    iout = 20e-6 + 1e-9 * (vout - 1.5) - 3e-9 * np.maximum(vout - 1.9, 0)
    assert mirror.least_rout(vout, iout) < 0


def test_short_sweep_fails():
    with pytest.raises(NisotError, match="too few"):
        mirror.least_rout(np.arange(5) * 0.01, np.ones(5))


def test_pelgrom_coefficient_is_the_kit_one():
    assert mirror.PELGROM_V_UM * math.sqrt(2) == pytest.approx(11.6e-3, rel=0.01)
