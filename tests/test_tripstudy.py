import pytest

from nisot import tripstudy
from nisot.errors import NisotError

TEMPS = tripstudy.TEMPS_C


def _moves(low, high, tc=(0.97, 1.0, 1.06)):
    """A reference that moves by the factors low and high at ff and ss, times tc over temperature."""
    found = {}
    for corner, factor in (("tt", 1.0), ("ff", low), ("ss", high)):
        for temp, value in zip(TEMPS, tc):
            found[(corner, temp)] = factor * value
    return found


def test_windows_of_a_reference_without_temperature_coefficient():
    found = tripstudy.windows(_moves(0.9, 1.1, (1.0, 1.0, 1.0)))
    for low, high in found.values():
        assert low == pytest.approx(0.85 / 0.9)
        assert high == pytest.approx(1.15 / 1.1)


def test_windows_follow_the_temperature_coefficient():
    found = tripstudy.windows(_moves(0.86, 1.13))
    for temp, value in zip(TEMPS, (0.97, 1.0, 1.06)):
        assert found[temp] == pytest.approx((0.85 / (0.86 * value), 1.15 / (1.13 * value)))


def test_ratio_in_its_windows_holds_the_trip():
    moves = _moves(0.86, 1.13)
    found = tripstudy.windows(moves)
    centre = {temp: sum(found[temp]) / 2 for temp in TEMPS}
    errors = tripstudy.trip_moves(moves, centre)
    assert max(abs(value) for value in errors.values()) < tripstudy.LIMIT
    edge = {**centre, 125.0: found[125.0][1] * 1.001}
    assert tripstudy.trip_moves(moves, edge)[("ss", 125.0)] > tripstudy.LIMIT


def test_series_reference_is_linear_in_the_share():
    high = _moves(0.85, 1.14)
    xhigh = _moves(0.85, 1.15, (1.0, 1.0, 1.0))
    mix = tripstudy.series(high, xhigh, 0.25)
    point = ("ff", -40.0)
    start, slope = tripstudy.series_line(high, xhigh, point)
    assert mix[point] == pytest.approx(start + 0.25 * slope)
    assert start == pytest.approx(0.85) and slope == pytest.approx(0.85 * 0.97 - 0.85)
    with pytest.raises(NisotError, match="outside 0 to 1"):
        tripstudy.series(high, xhigh, 1.2)


def test_best_share():
    # xhigh alone misses at ff, and too much res_high_po misses at ss
    high = _moves(0.9, 1.2, (1.0, 1.0, 1.0))
    xhigh = _moves(0.84, 1.0, (1.0, 1.0, 1.0))
    share, margin = tripstudy.best_share(high, xhigh)
    assert share == pytest.approx(0.16 / 0.26, abs=2 * tripstudy.SHARE_STEP)
    assert margin == pytest.approx(0.15 - 0.2 * 0.16 / 0.26, abs=1e-3)
    share, margin = tripstudy.best_share(_moves(0.8, 1.2), _moves(0.8, 1.2))
    assert margin < 0


def test_relative_needs_the_typical_point():
    with pytest.raises(NisotError, match="no value at tt 27"):
        tripstudy.relative({("ff", 27.0): 1.0})


def test_kit_resistors_at_two_points(tmp_path):
    resistors = tripstudy.RESISTORS[:1]
    values = tripstudy.resistor_values(tmp_path, resistors, pairings=("tt", "ss"), temps=(27.0,), jobs=2)
    moves = tripstudy.relative(values[resistors[0]])
    assert moves[("tt", 27.0)] == 1.0
    assert 1.05 < moves[("ss", 27.0)] < 1.2
