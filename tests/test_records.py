import json
import shutil
from dataclasses import dataclass

import numpy as np
import pytest

from conftest import ROOT
from nisot import rawfile, records
from nisot.errors import NisotError
from nisot.mirror import Point
from nisot.records import RunPoint

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_run"
COLD = RunPoint("tt", -40.0, 3.0)
HOT = RunPoint("tt", 125.0, 3.0)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


def write_mc(run, point_name, values):
    for number, value in enumerate(values, start=1):
        folder = run / "spec" / "mc" / f"{point_name}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Doing analysis at TEMP = 27\nmirror_error_pct = {value!r}\n")


def write_trip(run, folder_name, corner, temp, vdd, value, **extra):
    folder = run / "spec" / "readpath" / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    record = {"corner": corner, "temp": temp, "vdd": vdd, "trip_error_pct": value, "iin_ua": 20.0, **extra}
    (folder / "readpath.json").write_text(json.dumps(record))


# POINTS
@pytest.mark.parametrize("name, point, sample", [
    ("tt_temp_-40_vdd_3.0", RunPoint("tt", -40.0, 3.0), None),
    ("ss_iin_ua_18.0_temp_125_vdd_5.5", RunPoint("ss", 125.0, 5.5, 18.0), None),
    ("tt_temp_27_vdd_3.0_sample_12", RunPoint("tt", 27.0, 3.0), 12),
])
def test_folder_point(name, point, sample):
    assert records.folder_point(name) == (point, sample)


@pytest.mark.parametrize("name", ["tt_temp_-40", "tt_cload_1p_temp_27_vdd_3.0", "tt_temp_x_vdd_3.0", "tt_temp_nan_vdd_3.0"])
def test_unreadable_folder_point(name):
    with pytest.raises(NisotError, match="run folder|not"):
        records.folder_point(name)


def test_where_point():
    assert records.where_point("tt temp=125 vdd=3.0, 3sigma of 40 samples") == HOT
    assert records.where_point("ff iin_ua=22.0 temp=-40 vdd=5.5") == RunPoint("ff", -40.0, 5.5, 22.0)
    assert records.where_point("the bounding box of cascode_quad") is None


def test_run_values_of_the_fixture(run):
    values = records.run_values(run)
    assert records.values_at(values, "gradient", RunPoint("sf", 125.0, 3.0)) == [0.0142148774]
    assert len(records.row_points(values, "trip_bias")) == 16


def test_garbled_values(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.0142148774", "lots", 1))
    with pytest.raises(NisotError, match="is not a number"):
        records.run_values(run)


def test_run_paths_name_what_is_missing(run):
    with pytest.raises(NisotError, match=r"lacks report \(.*cascode_quad netlist .*run signoff run"):
        records.run_paths(run / "gone", ["cascode_quad"])


# MISMATCH SAMPLES
def test_mc_samples_in_sample_order(run):
    write_mc(run, "tt_temp_-40_vdd_3.0", [0.1, -0.2, 0.3])
    assert records.mc_samples(run) == {COLD: [0.1, -0.2, 0.3]}


def test_no_mc_samples(run):
    with pytest.raises(NisotError, match="no mismatch samples"):
        records.mc_samples(run)


def test_mc_log_without_its_figure(run):
    write_mc(run, "tt_temp_-40_vdd_3.0", [0.1, 0.2])
    (run / "spec" / "mc" / "tt_temp_-40_vdd_3.0_sample_2" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(NisotError, match="printed no mirror_error_pct"):
        records.mc_samples(run)


def test_mc_sample_missing_in_between(run):
    write_mc(run, "tt_temp_-40_vdd_3.0", [0.1, 0.2, 0.3])
    shutil.rmtree(run / "spec" / "mc" / "tt_temp_-40_vdd_3.0_sample_2")
    with pytest.raises(NisotError, match="with gaps"):
        records.mc_samples(run)


def test_points_with_different_sample_counts(run):
    write_mc(run, "tt_temp_-40_vdd_3.0", [0.1, 0.2, 0.3])
    write_mc(run, "tt_temp_125_vdd_3.0", [0.1, 0.2])
    with pytest.raises(NisotError, match="different numbers"):
        records.mc_samples(run)


# READ PATH RECORDS
def test_readpath_records_of_the_fixture(run):
    found = records.readpath_records(run, 20.0)
    trip = found[(RunPoint("ss", 125.0, 5.5, 18.0), None)]
    assert trip == records.Trip(13.0176)


def test_trip_samples(run):
    for number, value in enumerate([1.0, 2.0], start=1):
        write_trip(run, f"tt_temp_125_vdd_3.0_sample_{number}", "tt", 125.0, 3.0, value)
    assert records.trip_samples(records.readpath_records(run, 20.0)) == {HOT: [1.0, 2.0]}


@pytest.mark.parametrize("record, message", [
    ({"corner": "tt", "temp": 125.0, "vdd": 3.0}, "not a readpath record"),
    ({"corner": "tt", "temp": 27.0, "vdd": 3.0, "trip_error_pct": 1.0, "iin_ua": 20.0}, "not the point of its folder"),
    ({"corner": "tt", "temp": 125.0, "vdd": 3.0, "trip_error_pct": "NaN", "iin_ua": 20.0}, "trip_error_pct is nan"),
    ({"corner": "tt", "temp": 125.0, "vdd": 3.0, "trip_error_pct": 1.0, "iin_ua": 18.0}, "bias of 18 uA in the folder of 20 uA"),
])
def test_garbled_readpath_record(run, record, message):
    folder = run / "spec" / "readpath" / "tt_temp_125_vdd_3.0"
    folder.mkdir()
    (folder / "readpath.json").write_text(json.dumps(record))
    with pytest.raises(NisotError, match=message):
        records.readpath_records(run, 20.0)


def test_record_that_names_its_bias(run):
    write_trip(run, "tt_temp_125_vdd_3.0", "tt", 125.0, 3.0, 1.0, iin_ua=20.0)
    assert records.readpath_records(run, 20.0)[(HOT, None)] == records.Trip(1.0)


def test_record_without_its_bias_fails(run):
    folder = run / "spec" / "readpath" / "tt_temp_125_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "readpath.json").write_text(json.dumps({"corner": "tt", "temp": 125.0, "vdd": 3.0, "trip_error_pct": 1.0}))
    with pytest.raises(NisotError, match="not a readpath record"):
        records.readpath_records(run, 20.0)


def test_missing_trip_point(run):
    with pytest.raises(NisotError, match="no readpath record at tt 125 °C 3.0 V"):
        records.trips_at(records.readpath_records(run, 20.0), [HOT])


# SPREAD
def test_spread_by_hand():
    found = records.spread([1.0, 2.0, 3.0])
    assert (found.mean, found.sigma, found.low, found.high, found.count) == (2.0, 1.0, -1.0, 5.0, 3)


def test_spread_of_one_sample():
    with pytest.raises(NisotError, match="two samples"):
        records.spread([1.0])


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_spread_in_both_orders(order):
    samples = {COLD: [-1.0, 0.0, 1.0], HOT: [0.0, 0.1, 0.2]}
    assert records.worst_spread({point: samples[point] for point in order})[0] == COLD
    samples = {COLD: [0.0, 0.1, 0.2], HOT: [-1.0, 0.0, 1.0]}
    assert records.worst_spread({point: samples[point] for point in order})[0] == HOT


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_spread_on_the_low_side(order):
    samples = {COLD: [-3.0, -2.0, -1.0], HOT: [1.0, 2.0, 2.9]}
    assert records.worst_spread({point: samples[point] for point in order})[0] == COLD


@pytest.mark.parametrize("mine, held", [(0.3572 * 1.149, True), (0.3572 * 1.151, False), (0.3572 * 0.851, True),
                                         (0.3572 * 0.849, False), (-0.3572, False), (0.3572 / 2, False)])
def test_hold_close_at_its_limit_and_in_sense(mine, held):
    if held:
        records.hold_close(mine, 0.3572, 0.15, "direction 3")
    else:
        with pytest.raises(NisotError, match="direction 3: .* more than 15% apart"):
            records.hold_close(mine, 0.3572, 0.15, "direction 3")


def test_hold_value_just_inside_and_just_past(run):
    values = records.run_values(run)
    point = RunPoint("tt", 27.0, 3.0)
    recorded = records.values_at(values, "systematic_error", point)[0]
    assert records.hold_value(values, "systematic_error", point, recorded * 1.0099, 0.01) == recorded
    with pytest.raises(NisotError, match="more than 1% apart"):
        records.hold_value(values, "systematic_error", point, recorded * 0.9899, 0.01)


# LAYOUT
def write_gds(path, boxes, dbu=0.001):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(layer, 20)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_same_geometry(tmp_path):
    first = write_gds(tmp_path / "a.gds", [(66, (0, 0, 1, 2)), (67, (0, 0, 3, 3))])
    second = write_gds(tmp_path / "b.gds", [(67, (0, 0, 3, 3)), (66, (0, 0, 1, 1)), (66, (0, 1, 1, 2))], dbu=0.0005)
    records.same_geometry(first, second)


def test_geometry_one_grid_step_apart(tmp_path):
    first = write_gds(tmp_path / "a.gds", [(66, (0, 0, 1, 2))])
    second = write_gds(tmp_path / "b.gds", [(66, (0, 0, 1.001, 2))])
    with pytest.raises(NisotError, match="differ on the layers 66/20"):
        records.same_geometry(first, second)


def test_geometry_of_a_missing_file(tmp_path):
    first = write_gds(tmp_path / "a.gds", [(66, (0, 0, 1, 2))])
    with pytest.raises(NisotError, match="not found"):
        records.same_geometry(first, tmp_path / "gone.gds")


def test_geometry_of_a_file_that_is_not_gds(tmp_path):
    first = write_gds(tmp_path / "a.gds", [(66, (0, 0, 1, 2))])
    (tmp_path / "b.gds").write_text("not a layout\n")
    with pytest.raises(NisotError, match="not readable as GDS"):
        records.same_geometry(first, tmp_path / "b.gds")


# OWN SWEEPS
IIN = 20e-6
STEP = 0.01


def sweep_plot(polarity, vdd=3.0, reverse=False, scale=1.0):
    """A sweep of Vout from 0 V to VDD as ngspice writes it, i(vout) in its own sense."""
    vout = np.round(np.arange(0.0, vdd + STEP / 2, STEP), 6)
    if polarity == "pmos":
        iout = IIN * np.clip((vdd - vout) / 0.5, 0.0, 1.0)
    else:
        iout = IIN * np.clip(vout / 0.3, 0.0, 1.0)
    if reverse:
        vout = vout[::-1]
    sense = -1.0 if polarity == "nmos" else 1.0
    values = np.column_stack([vout, sense * scale * iout, vout * 0.0])
    return rawfile.Plot("sweep", "DC transfer characteristic", ("v(iout)", "i(vout)", "v(iin)"), ("voltage",) * 3, values)


@pytest.mark.parametrize("polarity, vdd, point, window", [
    ("nmos", 3.0, 2.5, (1.5, 3.0)), ("nmos", 5.5, 5.0, (1.5, 5.5)),
    ("pmos", 3.0, 0.5, (0.0, 1.5)), ("pmos", 5.5, 0.5, (0.0, 4.0)),
])
def test_row_point_and_window_of_each_polarity(polarity, vdd, point, window):
    assert records.row_vout(polarity, vdd) == point
    assert records.error_window(polarity, vdd) == window


def test_unknown_polarity():
    with pytest.raises(NisotError, match="no mirror of polarity 'cmos'"):
        records.error_window("cmos", 3.0)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_sweep_in_the_mirror_sense(polarity):
    vout, iout = records.sweep_curve(sweep_plot(polarity), polarity, 3.0, STEP, "sweep")
    assert len(vout) == 301 and vout[-1] == 3.0
    assert iout[150] == pytest.approx(IIN)
    records.hold_sweep(vout, iout, IIN, 3.0, polarity, "sweep")


@pytest.mark.parametrize("plot, message", [
    (sweep_plot("pmos", vdd=5.5), "551 points from 0 V to 5.5 V, expected 301"),
    (sweep_plot("pmos", reverse=True), "from 3 V to 0 V, expected 301 from 0 V to 3 V"),
    (rawfile.Plot("sweep", "dc", ("v(iout)",), ("voltage",), np.zeros((301, 1))), "lacks a vector .*no vector i\\(vout\\)"),
])
def test_sweep_that_is_not_the_one_asked_for(plot, message):
    with pytest.raises(NisotError, match=message):
        records.sweep_curve(plot, "pmos", 3.0, STEP, "sweep")


def test_sweep_with_a_current_that_is_not_finite():
    plot = sweep_plot("pmos")
    plot.values[7, 1] = np.nan
    with pytest.raises(NisotError, match="not finite"):
        records.sweep_curve(plot, "pmos", 3.0, STEP, "sweep")


@pytest.mark.parametrize("scale, held", [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False),
                                         (0.5, False)])
def test_sweep_against_iin_at_its_limit(scale, held):
    vout, iout = records.sweep_curve(sweep_plot("pmos", scale=scale), "pmos", 3.0, STEP, "sweep")
    if held:
        records.hold_sweep(vout, iout, IIN, 3.0, "pmos", "sweep")
    else:
        with pytest.raises(NisotError, match="Iout at Vout = 0.5 V against Iin: .* more than 5% apart"):
            records.hold_sweep(vout, iout, IIN, 3.0, "pmos", "sweep")


@pytest.mark.parametrize("taken, drawn", [("pmos", "nmos"), ("nmos", "pmos")])
def test_sweep_taken_in_the_other_sense(taken, drawn):
    vout, iout = records.sweep_curve(sweep_plot(drawn), taken, 3.0, STEP, "sweep")
    with pytest.raises(NisotError, match="against Iin"):
        records.hold_sweep(vout, iout, IIN, 3.0, taken, "sweep")


@pytest.mark.parametrize("polarity, edge", [("pmos", "3"), ("nmos", "0")])
def test_sweep_with_its_ends_swapped(polarity, edge):
    """Iout of a curve turned end to end still equals Iin at the rows' point, so its starved end must catch it."""
    plot = sweep_plot(polarity)
    if polarity == "nmos":
        plot.values[:, 1] = -IIN * np.clip((3.0 - plot.values[:, 0]) / 0.3, 0.0, 1.0)
    else:
        plot.values[:, 1] = IIN * np.clip(plot.values[:, 0] / 0.3, 0.0, 1.0)
    vout, iout = records.sweep_curve(plot, polarity, 3.0, STEP, "sweep")
    with pytest.raises(NisotError, match=f"at Vout = {edge} V, where the output device has no voltage left"):
        records.hold_sweep(vout, iout, IIN, 3.0, polarity, "sweep")


# GRADIENT STUDY
@dataclass
class StudyRun:
    variant: str
    point: Point
    bench: dict


def bench_of(changes, span_c=10.0):
    return {f"field {span_c:g} C {direction}": value for direction, value in changes.items()}


CHANGES = {direction: 0.001 * direction for direction in range(1, 9)}


def test_study_run_at_its_point():
    runs = [StudyRun(variant, Point(corner, temp, 5.5), {}) for variant in ("plain", "quad")
            for corner, temp in (("tt", 27.0), ("ff", 27.0), ("tt", 125.0))]
    chosen = records.study_run(runs, "quad", "tt", 27.0)
    assert (chosen.variant, chosen.point) == ("quad", Point("tt", 27.0, 5.5))


@pytest.mark.parametrize("count", [0, 2])
def test_study_run_that_is_missing_or_twice(count):
    runs = [StudyRun("quad", Point("tt", 27.0, vdd), {}) for vdd in (3.0, 5.5)[:count]]
    with pytest.raises(NisotError, match=f"holds {count} runs of the quad mirror at tt 27 degC, expected 1"):
        records.study_run(runs + [StudyRun("plain", Point("tt", 27.0, 5.5), {})], "quad", "tt", 27.0)


def test_direction_changes():
    bench = bench_of(CHANGES) | bench_of({direction: 1.0 for direction in range(1, 9)}, 1.0) | {"paper 1": 2.0}
    assert records.direction_changes(bench, 10.0, "quad") == CHANGES


@pytest.mark.parametrize("edit", [lambda bench: bench.pop("field 10 C 8"), lambda bench: bench.update({"field 10 C 3": float("nan")}),
                                  lambda bench: bench.update({"field 10 C 3": True}),
                                  lambda bench: bench.update({"field 10 C 3": "0.1"})])
def test_direction_changes_of_a_garbled_study(edit):
    bench = bench_of(CHANGES)
    edit(bench)
    with pytest.raises(NisotError, match="quad at tt: the gradient study holds no figure for direction [38] at 10 C"):
        records.direction_changes(bench, 10.0, "quad at tt")


@pytest.mark.parametrize("order", [(2, 6), (6, 2)])
def test_worst_direction_in_both_orders(order):
    for values, worst in (({2: 0.004, 6: -0.005}, (6, -0.005)), ({2: -0.005, 6: 0.004}, (2, -0.005))):
        assert records.worst_direction({direction: values[direction] for direction in order}) == worst


def test_worst_direction_on_a_tie_and_of_nothing():
    assert records.worst_direction({7: 0.002, 3: -0.002}) == (3, -0.002)
    with pytest.raises(NisotError, match="no direction"):
        records.worst_direction({})


def test_row_recorded_in_the_pmos_run():
    values = records.run_values(ROOT / "tests" / "fixtures" / "signoff_run_pmos")
    assert not records.row_recorded(values, "gradient")
    assert records.row_recorded(values, "mismatch") and records.row_recorded(values, "area")
    assert records.row_recorded(records.run_values(FIXTURE), "gradient")
