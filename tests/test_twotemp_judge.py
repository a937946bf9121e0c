import pytest

from nisot import alpha, twotemp
from nisot.errors import NisotError

BASE = 10e-6


# A pfet cascode in the tables' mirrored sense: VSG, VSD and the source current
PFET_BIAS = twotemp.Bias("3", 2.0, 50.0, 5, 1.32, 0.95, 0.0, BASE)


def _case(first_real=2e-8, first_shifted=None, even_real=-2.2e-4, even_shifted=None, bias=None):
    """A case whose currents give chosen first-order changes and even parts."""
    bias = bias or twotemp.Bias("1", 10.0, 10.0, 1, 1.2, 1.2, 0.0, BASE)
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


# PFET CASES
@pytest.mark.parametrize("scale, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_pfet_first_order_limit_is_two_percent(scale, holds):
    verdicts = _by_kind(_case(first_real=2.3e-7, first_shifted=2.3e-7 * scale, bias=PFET_BIAS))
    assert verdicts["first order, dT = -1 degC"].passed is holds
    assert verdicts["first order, dT = 10 degC"].passed is holds


@pytest.mark.parametrize("shifted, holds", [(6.6e-4 * 1.199, True), (6.6e-4 * 1.201, False),
                                            (6.6e-4 * 0.801, True), (6.6e-4 * 0.799, False)])
def test_pfet_even_part_limit_is_twenty_percent(shifted, holds):
    assert _by_kind(_case(even_real=6.6e-4, even_shifted=shifted, bias=PFET_BIAS))["even part"].passed is holds


def test_offset_of_the_wrong_sign_misses_every_first_order_step():
    # an nfet's sign on a pfet moves the current against the temperature
    verdicts = twotemp.judge(_case(first_real=2.3e-7, first_shifted=-2.3e-7, bias=PFET_BIAS))
    assert [verdict.passed for verdict in verdicts if verdict.kind.startswith("first")] == [False] * 4


@pytest.mark.parametrize("order", [(1.0, 1.5), (1.5, 1.0)])
def test_worst_takes_the_case_nearest_its_limit_in_either_order(order):
    cases = [_case(first_shifted=2e-8 * (1 + 0.01 * scale)) for scale in order]
    for case, scale in zip(cases, order):
        case.corner = "ff" if scale > 1 else "ss"
    verdicts = twotemp.judge(cases[0]) + twotemp.judge(cases[1])
    found = twotemp.worst(verdicts, "first order")
    assert found.case.corner == "ff"
    assert found.shifted - found.real == pytest.approx(0.015 * found.real)
    _, text = twotemp.report(verdicts, [])
    assert "worst first order: ff 27 degC 5.5 V device 1, first order, dT = " in text
    assert "degC, 0.750 of its limit\n" in text


def test_worst_of_no_verdicts_is_an_error():
    with pytest.raises(NisotError, match="no even part verdicts"):
        twotemp.worst(twotemp.judge(_case())[:4], "even part")


def test_no_real_change_takes_any_difference_as_past_the_limit():
    case = _case(first_real=0.0, first_shifted=1e-12)
    found = twotemp.worst(twotemp.judge(case), "first order")
    assert twotemp.used(found) == float("inf") and not found.passed
    assert twotemp.used(twotemp.judge(_case(first_real=0.0))[0]) == 0.0


# DEVICES JUDGED
def test_devices_keep_only_their_own_cases():
    held = twotemp.judge(_case())
    missed = twotemp.judge(_case(first_shifted=3e-8, bias=PFET_BIAS))
    for verdicts in (held + missed, missed + held):
        assert twotemp.report(twotemp.of_devices(verdicts, ["1"]), [])[0]
        assert not twotemp.report(twotemp.of_devices(verdicts, ["3"]), [])[0]
        assert not twotemp.report(twotemp.of_devices(verdicts, ["1", "3"]), [])[0]


@pytest.mark.parametrize("devices", [["4"], []])
def test_devices_that_no_case_carries_fail(devices):
    with pytest.raises(NisotError, match="no two-temperature case"):
        twotemp.of_devices(twotemp.judge(_case()), devices)
