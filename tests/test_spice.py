import math

import pytest

from nisot import spice
from nisot.errors import NisotError


def test_figures_keeps_the_last_value_of_each_name():
    found = spice.figures("a = 1\nb = -2.5e-3\na = 3\n")
    assert found == {"a": 3.0, "b": -2.5e-3}


def test_figures_skips_lines_that_are_not_one_number():
    found = spice.figures("a = 1 2\nb = nan\nc = x\nd=4\n")
    assert found == {"d": 4.0}


def test_figure_returns_a_printed_value():
    assert spice.figure({"iout": 2e-5}, "iout", "gradient deck") == 2e-5


@pytest.mark.parametrize("found", [{}, {"iout": math.nan}, {"iout": math.inf}, {"other": 1.0}])
def test_figure_fails_on_a_missing_or_non_finite_value(found):
    with pytest.raises(NisotError, match="the gradient deck printed no iout"):
        spice.figure(found, "iout", "gradient deck")
