import pytest

from nisot import alpha, twotemp
from nisot.errors import NisotError

BASE = 10e-6


def _case(first_real=2e-8, first_shifted=None, even_real=-2.2e-4, even_shifted=None):
    """A case whose currents give chosen first-order changes and even parts."""
    bias = twotemp.Bias("1", 10.0, 10.0, 1, 1.2, 1.2, 0.0, BASE)
    case = twotemp.Case("tt", 27.0, 5.5, bias, alpha.Alpha(-7e-4, 1e-6, 27.0, 0.0))
    first_shifted = first_real if first_shifted is None else first_shifted
    even_shifted = even_real if even_shifted is None else even_shifted
    case.real[0.0] = BASE
    for step in twotemp.FIRST_STEPS_C:
        case.real[step] = BASE + first_real * step
        case.shifted[step] = BASE + first_shifted * step
    for sign in (-1, 1):
        step = sign * twotemp.EVEN_STEP_C
        case.real[step] = BASE + first_real * step + even_real * BASE
        case.shifted[step] = BASE + first_real * step + even_shifted * BASE
    return case


def _by_kind(case):
    return {verdict.kind: verdict for verdict in twotemp.judge(case)}


def test_matching_offset_holds():
    assert all(verdict.passed for verdict in twotemp.judge(_case()))


@pytest.mark.parametrize("scale, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_first_order_limit_is_two_percent(scale, holds):
    verdicts = _by_kind(_case(first_shifted=2e-8 * scale))
    assert verdicts["first order, dT = 1 degC"].passed is holds
    assert verdicts["first order, dT = -10 degC"].passed is holds


@pytest.mark.parametrize("shifted, holds", [(-5e-4 * 1.199, True), (-5e-4 * 1.201, False),
                                            (-5e-4 * 0.801, True), (-5e-4 * 0.799, False)])
def test_even_part_limit_is_twenty_percent(shifted, holds):
    assert _by_kind(_case(even_real=-5e-4, even_shifted=shifted))["even part"].passed is holds


@pytest.mark.parametrize("shifted, holds", [(1.0e-5 + 4.99e-5, True), (1.0e-5 + 5.01e-5, False),
                                            (1.0e-5 - 4.99e-5, True), (1.0e-5 - 5.01e-5, False)])
def test_small_even_part_uses_the_floor(shifted, holds):
    assert _by_kind(_case(even_real=1.0e-5, even_shifted=shifted))["even part"].passed is holds


def test_tangent_sign_of_the_even_part_misses():
    # a constant alpha gives +0.040 % where the real part is -0.022 %
    assert not _by_kind(_case(even_real=-2.2e-4, even_shifted=4.0e-4))["even part"].passed


def test_report_names_each_miss_and_counts():
    verdicts = twotemp.judge(_case()) + twotemp.judge(_case(first_shifted=3e-8))
    passed, text = twotemp.report(verdicts, [])
    assert not passed
    assert sum(" misses: " in line for line in text.splitlines()) == 4
    assert text.splitlines()[-1] == "twotemp: FAIL, 6 of 10 cases hold, 0 node misses"


def test_node_miss_alone_fails_the_report():
    passed, text = twotemp.report(twotemp.judge(_case()), ["tt 27 degC 5.5 V: V(bias) off"])
    assert not passed and "1 node misses" in text


def test_missing_figure_is_an_error():
    case = _case()
    with pytest.raises(NisotError, match="printed no real_0_m10"):
        twotemp.read([case], {"real_0_p0": BASE})


def test_no_current_is_an_error():
    case = _case()
    case.real[0.0] = 0.0
    with pytest.raises(NisotError, match="no drain current"):
        twotemp.judge(case)
