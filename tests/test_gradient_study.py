import os
import subprocess
from pathlib import Path

import pytest

from nisot import study
from nisot.errors import NisotError
from nisot.mirror import DIRECTIONS, Point

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))
DESIGN = ROOT / "designs" / "cascode_quad.toml"
POINT = study.STUDY_POINT


def _run(variant, ten, one=None, paper=None, model_scale=1.0, point=POINT):
    """A run with chosen changes at 10 degC and 1 degC, the model a fixed factor off the bench."""
    one = one or {direction: value / 10 for direction, value in ten.items()}
    bench = {f"field 10 C {d}": ten[d] for d in DIRECTIONS} | {f"field 1 C {d}": one[d] for d in DIRECTIONS}
    if paper is not None:
        bench |= {f"paper {d}": paper[d] for d in DIRECTIONS}
    model = {(mode, f"field 10 C {d}"): ten[d] * model_scale for d in DIRECTIONS for mode in ("temperature", "offset")}
    return study.Run(variant, point, {}, bench, {}, model)


PLAIN = {1: 0.001, 2: 0.18, 3: 0.36, 4: 0.18, 5: -0.001, 6: -0.18, 7: -0.36, 8: -0.18}
QUAD = {1: 0.00005, 2: 0.0037, 3: 0.0086, 4: 0.0048, 5: -0.00006, 6: -0.005, 7: -0.0088, 8: -0.0037}


def _verdicts(runs, words):
    return [check.passed for check in study.checks(runs) if words in check.name]


# SCALING
@pytest.mark.parametrize("ratio, holds", [(11.49, True), (11.51, False), (8.51, True), (8.49, False)])
def test_plain_scaling_holds_ten_plus_or_minus_one_and_a_half(ratio, holds):
    one = {direction: value / ratio for direction, value in PLAIN.items()}
    assert all(verdict is holds for verdict in _verdicts([_run("plain", PLAIN, one)], "10 C against 1 C"))


@pytest.mark.parametrize("share, holds", [(0.099, True), (0.101, False)])
def test_axial_directions_stay_under_a_tenth_of_the_worst(share, holds):
    ten = PLAIN | {1: 0.36 * share}
    verdicts = _verdicts([_run("plain", ten)], "direction 1: under a tenth")
    assert verdicts == [holds]


@pytest.mark.parametrize("scale, holds", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_plain_model_within_twenty_percent(scale, holds):
    assert all(verdict is holds for verdict in _verdicts([_run("plain", PLAIN, model_scale=scale)], "solve"))


@pytest.mark.parametrize("scale, holds", [(1.39, True), (1.41, False), (0.61, True), (0.59, False)])
def test_quad_worst_direction_within_forty_percent(scale, holds):
    verdicts = _verdicts([_run("quad", QUAD, model_scale=scale)], "worst direction 7")
    assert len(verdicts) == 2 and all(verdict is holds for verdict in verdicts)


def test_quad_worst_direction_is_found_in_either_order():
    flipped = {direction: -value for direction, value in QUAD.items()}
    assert [check.name for check in study.checks([_run("quad", flipped)])][0].startswith(
        "quad at tt 27 degC 5.5 V, worst direction 7")


# PAPER PATTERNS
@pytest.mark.parametrize("ratio, holds", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_plain_paper_cases_are_opposite_and_of_equal_size(ratio, holds):
    paper = PLAIN | {6: -0.18 / ratio}
    assert _verdicts([_run("plain", PLAIN, paper=paper)], "paper cases 2 and 6") == [holds]


def test_plain_paper_cases_of_one_sign_miss():
    paper = PLAIN | {7: 0.36}
    assert _verdicts([_run("plain", PLAIN, paper=paper)], "paper cases 3 and 7") == [False]


def test_quad_paper_cases_of_one_sign_hold():
    paper = {1: 1e-7, 2: -0.0004, 3: 3e-5, 4: 0.0004, 5: 1e-7, 6: -0.0004, 7: 3e-5, 8: 0.0004}
    assert all(_verdicts([_run("quad", QUAD, paper=paper)], "same sign"))
    assert _verdicts([_run("quad", QUAD, paper=paper | {6: 0.0004})], "cases 2 and 6") == [False]


DIAGONAL = {1: 2e-7, 2: -0.0004, 4: 0.0004, 5: 2e-7, 6: -0.0004, 8: 0.0004}


@pytest.mark.parametrize("case", [3, 7])
@pytest.mark.parametrize("share, holds", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_quad_axial_cases_stay_under_a_tenth_of_the_worst_diagonal_case(case, share, holds):
    paper = DIAGONAL | {3: 1e-6, 7: 1e-6} | {case: 0.0004 * share}
    assert _verdicts([_run("quad", QUAD, paper=paper)], f"paper case {case}: under a tenth") == [holds]


@pytest.mark.parametrize("largest", [{2: -0.0004}, {8: 0.0004}])
def test_quad_axial_cases_are_held_to_the_largest_diagonal_case_in_either_order(largest):
    paper = {1: 2e-7, 2: -0.0001, 4: 0.0001, 5: 2e-7, 6: -0.0001, 8: 0.0001} | largest
    assert _verdicts([_run("quad", QUAD, paper=paper | {3: 3e-5, 7: -3e-5})], "under a tenth of the worst diagonal") == [True, True]
    assert _verdicts([_run("quad", QUAD, paper=paper | {3: 5e-5, 7: -5e-5})], "under a tenth of the worst diagonal") == [False, False]


def test_quad_axial_cases_miss_when_no_diagonal_case_moves():
    paper = {case: 0.0 for case in DIRECTIONS} | {3: 1e-9, 7: 1e-9}
    assert _verdicts([_run("quad", QUAD, paper=paper)], "under a tenth of the worst diagonal") == [False, False]


@pytest.mark.parametrize("value", [None, float("nan")])
def test_quad_axial_cases_need_every_paper_case(value):
    paper = DIAGONAL | {3: 3e-5, 7: -3e-5}
    run = _run("quad", QUAD, paper=paper)
    if value is None:
        del run.bench["paper 7"]
    else:
        run.bench["paper 7"] = value
    with pytest.raises(NisotError, match="no figure for the case 'paper 7'"):
        study.checks([run])


def test_split_finds_first_and_second_order():
    first, second = 0.004, 0.0006
    run = _run("quad", {d: first + second for d in DIRECTIONS}, {d: first / 10 + second / 100 for d in DIRECTIONS})
    assert study.split(run, 3) == pytest.approx((first, second))


def test_paper_steps_follow_the_tables():
    plain = study.paper_steps("plain", 3)
    assert (plain["1"], plain["2"], plain["3"], plain["4"]) == (-5, 5, -5, 5)
    quad = study.paper_steps("quad", 2)
    assert (quad["1"], quad["2"], quad["2p"], quad["1p"], quad["3"], quad["4"]) == (0, 5, -5, 0, 0, 0)


@pytest.mark.parametrize("text", ["", "[predicted]\n", "[predicted]\ngradient = { worst = 1 }\n", "[predicted\n"])
def test_worst_point_needs_the_sizing_prediction(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(NisotError, match="no predicted gradient point"):
        study.worst_point(path)


# THE STUDY ON THE EXTRACTED LAYOUTS
@pytest.fixture(scope="module")
def found():
    done = subprocess.run(["signoff", "extract", "signoff/nisot.toml", "cascode_quad", "cascode_plain"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    extraction = ROOT / "build" / "signoff" / "nisot.extract.cascode_quad" / "cells"
    extracted = {variant: (ROOT / "build" / "extracted" / f"{cell}.spice", extraction / cell / "rc" / "flat.res.ext",
                           ROOT / "build" / "layout" / f"{cell}.gds")
                 for variant, cell in (("quad", "cascode_quad"), ("plain", "cascode_plain"))}
    runs = study.run(TABLES, DESIGN, extracted, ROOT / "build" / "gradient_study")
    return runs, study.checks(runs)


AXIAL_REASON = ("in the quad's paper cases 3 and 7 every half sits at +-5 degC, so the even parts of the two pairs cancel "
                "to +3e-7 %, and the first-order residual of the bias feed, 2.3e-5 % to 2.7e-5 %, changes sign with the "
                "gradient (doc/quad_axial.md)")


@pytest.mark.parametrize("words", [
    "plain at tt 27 degC 5.5 V, direction", "plain at tt 27 degC 5.5 V, paper",
    "quad at tt 27 degC 5.5 V, worst direction", "quad at tt 27 degC 5.5 V, paper cases 1 and 5",
    "quad at tt 27 degC 5.5 V, paper cases 2 and 6", "quad at tt 27 degC 5.5 V, paper cases 4 and 8",
    pytest.param("quad at tt 27 degC 5.5 V, paper cases 3 and 7", marks=pytest.mark.xfail(strict=True, reason=AXIAL_REASON)),
    "quad at tt 27 degC 5.5 V, paper case 3: under a tenth", "quad at tt 27 degC 5.5 V, paper case 7: under a tenth",
    "plain at sf 125 degC 3 V", "quad at sf 125 degC 3 V, worst direction", "quad at sf 125 degC 3 V, paper cases 1 and 5",
    "quad at sf 125 degC 3 V, paper cases 2 and 6", "quad at sf 125 degC 3 V, paper cases 4 and 8",
    pytest.param("quad at sf 125 degC 3 V, paper cases 3 and 7", marks=pytest.mark.xfail(strict=True, reason=AXIAL_REASON)),
    "quad at sf 125 degC 3 V, paper case 3: under a tenth", "quad at sf 125 degC 3 V, paper case 7: under a tenth",
])
def test_study_checks_hold(found, words):
    _, checks = found
    mine = [check for check in checks if check.name.startswith(words)]
    assert mine
    missed = [f"{check.name}: {check.detail}" for check in mine if not check.passed]
    assert not missed, "\n".join(missed)


def test_quad_beats_the_plain_mirror_by_an_order_of_magnitude(found):
    runs, _ = found
    for point in {run.point for run in runs}:
        worst = {run.variant: max(abs(run.bench[f"field 10 C {d}"]) for d in DIRECTIONS)
                 for run in runs if run.point == point}
        assert worst["plain"] > 10 * worst["quad"]
