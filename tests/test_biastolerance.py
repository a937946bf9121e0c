import pytest

from conftest import ROOT
from nisot import biastolerance
from nisot.errors import NisotError

LIMITS = ROOT / "signoff" / "nisot.limits.toml"


def line(at_nominal, slope):
    """A trip error that falls by slope % for each uA of bias above 20 uA."""
    return lambda iin_ua: at_nominal - slope * (iin_ua - 20.0)


# SEARCH
@pytest.mark.parametrize("start, end, bound", [(20.0, 5.0, 17.5), (20.0, 80.0, 32.5)])
def test_crossing_of_a_line(start, end, bound):
    found, error = biastolerance.crossing(line(10.0, 2.0), start, end, -15.0, 15.0)
    assert found == pytest.approx(bound, abs=1e-3)
    assert -15.0 <= error <= 15.0 and abs(abs(error) - 15.0) < 1e-2


@pytest.mark.parametrize("at_floor, good", [(15.001, True), (14.999, False)])
def test_bound_just_inside_and_just_past_the_limit(at_floor, good):
    """The trip error reaches -at_floor at the end of the search, 5 uA."""
    error_at = line(0.0, -at_floor / 15.0)
    if good:
        found, error = biastolerance.crossing(error_at, 20.0, 5.0, -15.0, 15.0)
        assert 5.0 < found < 5.0 + 0.01 and error >= -15.0
    else:
        with pytest.raises(NisotError, match="holds no bound"):
            biastolerance.crossing(error_at, 20.0, 5.0, -15.0, 15.0)


def test_lower_limit_just_past():
    found, error = biastolerance.crossing(line(-10.0, 5.0 / 60.0 * 1.0001), 20.0, 80.0, -15.0, 15.0)
    assert 79.9 < found < 80.0 and error >= -15.0
    with pytest.raises(NisotError, match="holds no bound"):
        biastolerance.crossing(line(-10.0, 5.0 / 60.0 * 0.9999), 20.0, 80.0, -15.0, 15.0)


def test_start_outside_the_limit_fails():
    with pytest.raises(NisotError, match="already \\+15.001 % at 20 uA"):
        biastolerance.crossing(line(15.001, 1.0), 20.0, 5.0, -15.0, 15.0)


def test_first_crossing_of_a_curve_that_comes_back():
    """Outside only from 13.5 to 14 uA and again at the end of the search; the first crossing counts."""
    def error_at(iin_ua):
        return 16.0 if 13.5 < iin_ua < 14.0 or iin_ua < 5.5 else 0.0
    found, error = biastolerance.crossing(error_at, 20.0, 5.0, -15.0, 15.0)
    assert found == pytest.approx(14.0, abs=1e-3) and error == 0.0


# WINDOW OF SEVERAL POINTS
@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_tightest_point_in_either_order(order):
    evaluators = dict(list({("ss", 125.0, 5.5): line(9.0, 3.0), ("ff", -40.0, 3.0): line(-8.0, 2.0)}.items())[::order])
    (least, greatest), (lower, upper), bounds = biastolerance.tolerance(evaluators, 20.0, -15.0, 15.0)
    assert least == pytest.approx(18.0, abs=1e-3) and lower == ("ss", 125.0, 5.5)
    assert greatest == pytest.approx(23.5, abs=1e-3) and upper == ("ff", -40.0, 3.0)
    assert bounds[("ff", -40.0, 3.0)][0][0] == pytest.approx(8.5, abs=1e-3)
    assert bounds[("ss", 125.0, 5.5)][1][0] == pytest.approx(28.0, abs=1e-3)


def test_window_of_no_points_fails():
    with pytest.raises(NisotError, match="no corner point"):
        biastolerance.tolerance({}, 20.0, -15.0, 15.0)


def test_row_window_of_the_locked_row():
    low, high, points = biastolerance.row_window(LIMITS)
    assert (low, high) == (-15.0, 15.0) and len(points) == 8
    assert {point[0] for point in points} == {"ss", "ff"}


def test_row_window_refuses_a_one_sided_row(tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    limits.write_text(text.replace("min = -15.0\nmax = 15.0\nstretch = true\ncorners", "max = 15.0\nstretch = true\ncorners"))
    assert limits.read_text() != text
    with pytest.raises(NisotError, match="no window"):
        biastolerance.row_window(limits)
