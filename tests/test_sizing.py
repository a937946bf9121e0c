import argparse
import math
from types import SimpleNamespace

import pytest

from conftest import DESIGN, ROOT
from nisot import design, sizing
from nisot.errors import NisotError
from nisot.mirror import Point

LIMITS = ROOT / "signoff" / "nisot.limits.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def rows():
    return sizing.read_limits(LIMITS)[0]


def _arguments(folder, limits=LIMITS):
    return argparse.Namespace(tables=str(TABLES), limits=str(limits), out=str(folder / "cascode_quad.toml"),
                              report=str(folder / "sizing.md"))


def _limits_with(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new))
    return path


# MARGINS
@pytest.mark.parametrize("name, value, holds", [
    ("systematic_error", 0.4999, True), ("systematic_error", 0.5001, False),
    ("rout", 10.001, True), ("rout", 9.999, False),
    ("compliance", 1.2999, True), ("compliance", 1.3001, False),
    ("input_headroom", 0.6001, True), ("input_headroom", 0.5999, False),
    ("gradient", 0.04999, True), ("gradient", 0.05001, False),
    ("mismatch", 1.7999, True), ("mismatch", 1.8001, False),
    ("mismatch", -1.7999, True), ("mismatch", -1.8001, False),
])
def test_margin_edges(rows, name, value, holds):
    assert rows[name].holds(value) is holds


def test_no_figure_never_holds(rows):
    assert not rows["rout"].holds(math.nan)


def test_margins_only_tighten(rows):
    for row in rows.values():
        assert row.low is None or row.floor > row.low
        assert row.high is None or row.ceiling < row.high


def test_rows_cover_every_point(rows):
    assert all(len(rows[name].points) == 30 for name in sizing.ROWS if name != "mismatch")
    assert {point.corner for point in rows["mismatch"].points} == {"tt"}
    assert len(rows["mismatch"].points) == 6


# WORST OVER POINTS
HOT, COLD = Point("ss", 125.0, 3.0), Point("ff", -40.0, 5.5)


@pytest.mark.parametrize("name, hot, cold, expected", [
    ("systematic_error", 0.2, 0.4, (COLD, 0.4)),
    ("systematic_error", 0.4, 0.2, (HOT, 0.4)),
    ("rout", 12.0, 20.0, (HOT, 12.0)),
    ("rout", 20.0, 12.0, (COLD, 12.0)),
    ("mismatch", 1.0, -1.5, (COLD, -1.5)),
    ("mismatch", -1.5, 1.0, (HOT, -1.5)),
])
def test_worst_in_both_orders(rows, name, hot, cold, expected):
    assert sizing.worst(rows[name], [(HOT, hot), (COLD, cold)]) == expected
    assert sizing.worst(rows[name], [(COLD, cold), (HOT, hot)]) == expected


# SEARCH ORDER
def test_area_orders_before_fingers():
    small = sizing.Candidate(4, 20.0, 6, 20.0)
    large = sizing.Candidate(1, 1.0, 1, 1.0)
    ordered = sorted([(1000.01, large), (1000.0, small)], key=lambda item: sizing.rank(*item))
    assert [candidate for _, candidate in ordered] == [small, large]


def test_equal_area_ties_on_fingers_then_length():
    tied = [sizing.Candidate(2, 1.0, 1, 1.0), sizing.Candidate(1, 2.0, 1, 1.0), sizing.Candidate(1, 1.0, 2, 1.0),
            sizing.Candidate(1, 1.0, 1, 2.0), sizing.Candidate(1, 1.0, 1, 1.0)]
    areas = [923.1, 923.1 + 1e-9, 923.1 - 1e-9, 923.1, 923.1]
    ordered = sorted(zip(areas, tied), key=lambda item: sizing.rank(*item))
    assert [candidate for _, candidate in ordered] == [tied[4], tied[3], tied[2], tied[1], tied[0]]


def test_grid_is_sorted_by_drawn_area():
    found, undrawable = sizing.candidates(design.load(DESIGN))
    assert not undrawable
    assert len(found) == 4 * 5 * 6 * 5
    areas = [area for area, _ in found]
    assert all(round(first, 6) <= round(second, 6) for first, second in zip(areas, areas[1:]))


@pytest.mark.parametrize("message, name", [
    ("ss -40 degC 3 V: V(iin) = 3.100 V lies above VDD", "input_headroom"),
    ("V(bias) lies outside the tables (0.300 to 2.600 V)", "input_headroom"),
    ("tt 27 degC 3 V: no V(mid) inside the tables at Vout = 1.5 to 3 V", "systematic_error"),
])
def test_unsolved_dc_point_counts_against_its_row(message, name):
    assert sizing._unsolved_row("dc", message) == name
    assert sizing._unsolved_row("gradient", message) == "gradient"


# LIMITS FILE
def test_missing_limits(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        sizing.read_limits(tmp_path / "nokit.limits.toml")


def test_garbled_limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]\nname = "rout"\n')
    with pytest.raises(NisotError, match="not readable as TOML"):
        sizing.read_limits(path)


def test_limits_without_a_row(tmp_path):
    path = _limits_with(tmp_path, 'name = "rout"', 'name = "rout_at_dc"')
    with pytest.raises(NisotError, match="no row 'rout'"):
        sizing.read_limits(path)


@pytest.mark.parametrize("old, new, message", [
    ("min = 5.0", "# no min", "'rout' has no min"),
    ("min = 5.0", 'min = "five"', "must be a number"),
    ("samples = 40", "samples = 100", "for 40 samples"),
    ('at = {temp = [-40, 27, 125], vdd = [3.0, 5.5]}\n\n[[spec]]\nname = "rout"',
     'at = {temp = [], vdd = [3.0, 5.5]}\n\n[[spec]]\nname = "rout"', "list of numbers"),
])
def test_limits_with_a_bad_row(tmp_path, old, new, message):
    with pytest.raises(NisotError, match=message):
        sizing.read_limits(_limits_with(tmp_path, old, new))


def test_infeasible_limits_name_the_row_and_write_nothing(tmp_path, monkeypatch):
    # Two candidates of the grid keep the test short, and both meet every row but mismatch
    monkeypatch.setattr(sizing, "HALF_FINGERS", (1,))
    monkeypatch.setattr(sizing, "HALF_LENGTHS_UM", (10.0,))
    monkeypatch.setattr(sizing, "CASCODE_FINGERS", (1,))
    monkeypatch.setattr(sizing, "CASCODE_LENGTHS_UM", (1.0, 2.0))
    limits = _limits_with(tmp_path, "min = -2.0\nmax = 2.0", "min = -0.1\nmax = 0.1")
    out = tmp_path / "out"
    with pytest.raises(NisotError, match="mismatch cannot be met") as error:
        sizing.command(_arguments(out, limits))
    assert "input_headroom" not in str(error.value)
    assert not out.exists()


# WHOLE SIZING
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert sizing.command(_arguments(folder)) == 0
    return folder


def test_sized_design_loads(sized):
    text = (sized / "cascode_quad.toml").read_text()
    assert text.startswith(sizing.GENERATED_DESIGN + "\n")
    mirror = design.load(sized / "cascode_quad.toml")
    assert mirror.cell == "cascode_quad" and mirror.finger_w_um == 10.0
    report = (sized / "sizing.md").read_text()
    assert report.startswith(sizing.GENERATED_REPORT + "\n")
    assert "## Binding constraint" in report


def test_sizing_reproduces_the_committed_design(sized):
    assert (sized / "cascode_quad.toml").read_text() == DESIGN.read_text()


# CANDIDATES OFF THE TABLES
def _raising(message):
    def compute(model, point, positions):
        raise NisotError(message)
    return compute


@pytest.mark.parametrize("message, aside", [
    ("tt -40 degC 3 V: Iout is still inside the 1 % band at Vout = 0.56 V, the lowest that the tables reach", True),
    ("VDS from 0.001 to 0.002 V leaves the table's 0.005 to 5.5 V (L = 1 um, -40 degC)", True),
    ("temp_c = 155 lies outside the table's -60 to 150", True),
    ("fs -40 degC 3 V: V(iin) = 3.100 V lies above VDD", False),
])
def test_a_request_past_the_tables_sets_the_candidate_aside(rows, monkeypatch, message, aside):
    point = rows["input_headroom"].points[0]
    monkeypatch.setitem(sizing.CHECKS, "dc", (_raising(message), tuple(sizing.DC_FIGURES), True))
    monkeypatch.setattr(sizing.layout, "centroids", lambda mirror_design: {})
    verdict = sizing.evaluate(sizing.Candidate(1, 10.0, 1, 1.0), 1000.0, SimpleNamespace(design=None), rows,
                              [("dc", point)])
    assert not verdict.passed
    assert bool(verdict.unevaluated) is aside
    assert bool(verdict.misses) is not aside


# TIE-BREAK AT EQUAL AREA
def _verdict(rows, least, second):
    """A passing candidate whose least room is in mismatch and next least in input headroom."""
    figures = {name: [] for name in sizing.ROWS}
    figures["mismatch"] = [(rows["mismatch"].points[0], 1.8 - 2.0 * least)]
    figures["input_headroom"] = [(rows["input_headroom"].points[0], 0.6 + 0.5 * second)]
    return sizing.Verdict(sizing.Candidate(1, 10.0, 1, 2.0), 1983.0, figures)


@pytest.mark.parametrize("first, then", [((0.1280, 0.14), (0.1284, 0.16)), ((0.1284, 0.16), (0.1280, 0.14))])
def test_equal_least_rooms_go_to_the_next_room(rows, first, then):
    peers = [_verdict(rows, *first), _verdict(rows, *then)]
    chosen = max(peers, key=lambda peer: sizing.preference(rows, peer))
    assert sizing.rooms(rows, chosen)[1] == pytest.approx(0.16)


@pytest.mark.parametrize("order", [0, 1])
def test_a_larger_least_room_wins_over_the_next(rows, order):
    peers = [_verdict(rows, 0.130, 0.14), _verdict(rows, 0.128, 0.50)]
    peers = peers if order == 0 else peers[::-1]
    chosen = max(peers, key=lambda peer: sizing.preference(rows, peer))
    assert sizing.room(rows, chosen) == pytest.approx(0.130)


# PMOS
PMOS_LIMITS = ROOT / "signoff" / "nisot_pmos.limits.toml"
PMOS_DESIGN = ROOT / "designs" / "cascode_quad_pmos.toml"
PMOS_REPORT = ROOT / "doc" / "sizing_pmos.md"


@pytest.fixture(scope="module")
def pmos_rows():
    return sizing.with_saturation(sizing.read_limits(PMOS_LIMITS)[0])


@pytest.mark.parametrize("value, holds", [(0.1001, True), (0.0999, False)])
def test_saturation_margin_edges(pmos_rows, value, holds):
    assert pmos_rows["saturation"].holds(value) is holds
    assert len(pmos_rows["saturation"].points) == 30


def test_a_pmos_input_at_zero_counts_against_the_headroom():
    assert sizing._unsolved_row("dc", "sf -40 degC 3 V: V(iin) = -0.010 V lies at or below 0 V") == "input_headroom"


def test_limits_of_another_cell_are_refused(tmp_path):
    arguments = argparse.Namespace(tables=str(TABLES), limits=str(LIMITS), out=str(tmp_path / "out.toml"),
                                   report=str(tmp_path / "out.md"), design=str(PMOS_DESIGN))
    with pytest.raises(NisotError, match="holds rows of cascode_quad, and .* sizes cascode_quad_pmos"):
        sizing.command(arguments)
    assert not list(tmp_path.iterdir())


class _Branch:
    """A stand-in model whose V(iin) and saturation margin are straight lines in the resistor's length."""

    def __init__(self, mirror_design, headroom, saturation):
        self.length = mirror_design.resistor.l_um
        self.headroom, self.saturation = headroom, saturation

    def input_branch(self, point):
        return 0.0, 0.0, point.vdd - self.headroom(self.length), 0.0

    def bottom_saturation(self, point):
        return self.saturation(self.length)


@pytest.mark.parametrize("headroom, saturation, length, row", [
    (lambda length: 1.2 - 0.02 * length, lambda length: 0.01 * length, 30.0, None),       # the longest with headroom
    (lambda length: 1.2 - 0.01 * length, lambda length: 0.01 * length, 39.5, None),       # the longest that fits
    (lambda length: 1.2 - 0.01 * length, lambda length: 0.1 if length >= 39.9 else 0.0, 40.0, None),
    (lambda length: 1.2 - 0.02 * length, lambda length: 0.003 * length, 30.0, "saturation"),
    (lambda length: 0.59 - 0.001 * length, lambda length: 1.0, 1.0, "input_headroom"),
])
def test_resistor_choice(pmos_rows, headroom, saturation, length, row):
    base = design.load(PMOS_DESIGN)
    candidate = sizing.Candidate(1, 10.0, 3, 1.0, sizing.RESISTOR_LENGTHS_UM[0])
    chosen = sizing.choose_resistor(lambda mirror_design: _Branch(mirror_design, headroom, saturation), base,
                                    candidate, pmos_rows)
    if row is None:
        assert chosen == sizing.Candidate(1, 10.0, 3, 1.0, length)
    else:
        assert chosen.misses[0].row == row and chosen.candidate.resistor_l_um == length


@pytest.fixture(scope="module")
def sized_pmos(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size_pmos")
    arguments = argparse.Namespace(tables=str(TABLES), limits=str(PMOS_LIMITS), out=str(folder / "cascode_quad_pmos.toml"),
                                   report=str(folder / "sizing_pmos.md"), design=str(PMOS_DESIGN))
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert sizing.command(arguments) == 0
    return folder


def test_pmos_sizing_reproduces_the_committed_design(sized_pmos):
    assert (sized_pmos / "cascode_quad_pmos.toml").read_text() == PMOS_DESIGN.read_text()


def test_pmos_report_equals_the_committed_one_up_to_its_run(sized_pmos):
    def body(text):
        return text.split("\n## Run\n")[0]
    assert body((sized_pmos / "sizing_pmos.md").read_text()) == body(PMOS_REPORT.read_text())


def test_every_pmos_row_is_predicted_met():
    predicted = design.files.read_toml(PMOS_DESIGN, "design file")["predicted"]
    rows, area = sizing.read_limits(PMOS_LIMITS)
    for name, row in rows.items():
        value = predicted[name]["worst"]
        assert (row.low is None or value >= row.low) and (row.high is None or value <= row.high), name
    assert predicted["area_um2"] <= area
