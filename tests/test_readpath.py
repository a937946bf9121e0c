import csv
import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import DESIGN, ROOT
from nisot import design, readpath, spice
from nisot.errors import NisotError

READ_DESIGN = ROOT / "designs" / "otp_read.toml"
NETLIST = ROOT / "netlist" / "otp_read.spice"
STANDIN = ROOT / "tests" / "cases" / "standin_otp_read.spice"
HALF_RESOLUTION_PCT = 100 * readpath.RESOLUTION / 2


@pytest.fixture(scope="module")
def read():
    return design.load_read(READ_DESIGN, design.load(DESIGN))


def standin_bench(read, folder, vdd=3.0, rref=1.0, sense=1, fire=1):
    """The bench's own deck and judge on the behavioural stand-in, whose trip is rref times R_nominal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"standin_rref": rref * read.r_nominal_ohm, "standin_sense": sense, "standin_fire": fire}
    cell = folder / "cell.spice"
    cell.write_text("".join(f".param {name}={value!r}\n" for name, value in params.items()) + STANDIN.read_text())
    header = folder / "header.spice"
    header.write_text(f".param vdd={vdd:g}\n.temp 27\n")
    return readpath.bench(cell, header, folder / "run", read, vdd, ("tt", 27.0, vdd))


@pytest.fixture(scope="module")
def good_log(read, tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    standin_bench(read, folder, rref=1.1234)
    return (folder / "run" / "readpath.log").read_text()


# BISECTION ON THE STAND-IN
@pytest.mark.parametrize("rref", [1.1234, 0.8123])
def test_standin_trip(read, tmp_path, rref):
    found, decisions, record = standin_bench(read, tmp_path, rref=rref)
    assert found.error_pct == pytest.approx(100 * (rref - 1), abs=HALF_RESOLUTION_PCT)
    assert found.low_ohm < rref * read.r_nominal_ohm < found.high_ohm
    assert (found.high_ohm - found.low_ohm) / read.r_nominal_ohm == pytest.approx(readpath.RESOLUTION)
    assert [item.right for item in decisions] == [True, True]
    assert readpath.problems(record, read.decision_ns) == []


@pytest.mark.parametrize("rref", [1 - readpath.BRACKET + 2e-4, 1 + readpath.BRACKET - 2e-4])
def test_flip_at_either_end_of_the_bracket(read, tmp_path, rref):
    found, _, _ = standin_bench(read, tmp_path, rref=rref)
    assert found.error_pct == pytest.approx(100 * (rref - 1), abs=HALF_RESOLUTION_PCT)


@pytest.mark.parametrize("rref", [1 - readpath.BRACKET - 2e-4, 1 + readpath.BRACKET + 2e-4, 2.0])
def test_bracket_that_misses_the_flip_fails(read, tmp_path, rref):
    with pytest.raises(NisotError, match="holds no flip"):
        standin_bench(read, tmp_path, rref=rref)
    assert not (tmp_path / "run" / readpath.RECORD).exists()


def test_decisions_in_both_orders(read, tmp_path):
    """Swapped inputs still give the trip, but both reads come out wrong."""
    straight, _, _ = standin_bench(read, tmp_path / "straight", rref=1.0537)
    swapped, decisions, record = standin_bench(read, tmp_path / "swapped", rref=1.0537, sense=-1)
    assert (straight.low_decision, swapped.low_decision) == (0, 1)
    assert swapped.error_pct == pytest.approx(straight.error_pct, abs=HALF_RESOLUTION_PCT)
    assert [item.right for item in decisions] == [False, False]
    assert all("read decision is wrong" in line for line in readpath.problems(record, read.decision_ns))


def test_latch_that_never_fires_fails(read, tmp_path):
    with pytest.raises(NisotError, match="did not resolve"):
        standin_bench(read, tmp_path, fire=0)


# BENCH OUTPUT
def test_good_log_replays(read, good_log):
    reads, status = readpath.parse(good_log)
    assert status == "done"
    found = readpath.trip(reads, status, read.r_nominal_ohm, 3.0)
    readpath.check_steps(reads)
    assert found.error_pct == pytest.approx(12.34, abs=HALF_RESOLUTION_PCT)


def _read_lines(text):
    return [line for line in text.splitlines() if line.startswith("read ")]


def test_missing_output_fails(read):
    with pytest.raises(NisotError, match="ends before"):
        readpath.parse("")
    with pytest.raises(NisotError, match="both ends"):
        readpath.trip([], "done", read.r_nominal_ohm, 3.0)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(readpath.DONE, ""), "ends before"),
    (lambda text: text.replace(" decision=", " decided=", 1), "garbled"),
    (lambda text: text.replace(" r=", " r=1.2.3", 1), "not a number"),
    (lambda text: text.replace(" one_ns=", " one_ns=nan ", 1), "garbled"),
    (lambda text: re.sub(r"largest_ns=\S+", "largest_ns=1e999", text, count=1), "not finite"),
    (lambda text: text.replace(" decision=0", " decision=2", 1), "decision 2"),
])
def test_garbled_output_fails(good_log, damage, message):
    damaged = damage(good_log)
    assert damaged != good_log
    with pytest.raises(NisotError, match=message):
        readpath.parse(damaged)


def test_dropped_read_fails(read, good_log):
    lines = good_log.splitlines()
    fifth = [index for index, line in enumerate(lines) if line.startswith("read ")][4]
    reads, status = readpath.parse("\n".join(lines[:fifth] + lines[fifth + 1:]))
    with pytest.raises(NisotError, match="should read"):
        readpath.trip(reads, status, read.r_nominal_ohm, 3.0)


@pytest.mark.parametrize("phase", [3, 4, 5, 6])
def test_changed_decision_on_the_last_bracket_voids_the_run(read, good_log, phase):
    reads, status = readpath.parse(good_log)
    changed = [replace(item, decision=1 - item.decision) if item.phase == phase else item for item in reads]
    with pytest.raises(NisotError, match="last bracket's end"):
        readpath.trip(changed, status, read.r_nominal_ohm, 3.0)


@pytest.mark.parametrize("phase, largest, good", [(2, 0.05, True), (2, 0.0501, False), (5, 0.025, True),
                                                  (5, 0.0251, False), (7, 0.0, False)])
def test_step_limit(good_log, phase, largest, good):
    reads, _ = readpath.parse(good_log)
    index = next(index for index, item in enumerate(reads) if item.phase == phase)
    reads[index] = replace(reads[index], largest_ns=largest)
    if good:
        readpath.check_steps(reads)
    else:
        with pytest.raises(NisotError, match="step"):
            readpath.check_steps(reads)


# READ DECISION
def _bit_read(expected, one_ns, zero_ns, vdd=3.0, swing=True):
    low, high = (0.0, vdd) if swing else (0.5 * vdd, 0.5 * vdd)
    one_v, zero_v = (low, high) if expected else (high, low)
    dout_v, doutb_v = (high, low) if expected else (low, high)
    return readpath.Read(7 + expected, 1.0, expected, one_ns, zero_ns, one_v, zero_v, dout_v, doutb_v,
                         one_v, zero_v, 0.02)


@pytest.mark.parametrize("name, expected", [("low", 0), ("high", 1)])
def test_read_decision(name, expected):
    first, other = (0.3, -1.0)
    one_ns, zero_ns = (first, other) if expected else (other, first)
    assert readpath.judge_read(name, _bit_read(expected, one_ns, zero_ns), 3.0, 1.0).right
    assert readpath.judge_read(name, _bit_read(expected, one_ns, zero_ns), 3.0, 1.0).decision_ns == 0.3
    # the other output falling first is a wrong bit, in either order
    wrong = readpath.judge_read(name, _bit_read(expected, zero_ns, one_ns), 3.0, 1.0)
    assert not wrong.right and "falls first" in wrong.reason
    late = readpath.judge_read(name, _bit_read(expected, *(1.0001 if value > 0 else value for value in (one_ns, zero_ns))),
                             3.0, 1.0)
    assert not late.right and "after" in late.reason
    at_limit = readpath.judge_read(name, _bit_read(expected, *(1.0 if value > 0 else value for value in (one_ns, zero_ns))),
                                 3.0, 1.0)
    assert at_limit.right
    assert not readpath.judge_read(name, _bit_read(expected, one_ns, zero_ns, swing=False), 3.0, 1.0).right
    silent = readpath.judge_read(name, _bit_read(expected, -1.0, -1.0), 3.0, 1.0)
    assert not silent.right and "neither" in silent.reason and silent.decision_ns > 1.0


def _record(point, trip=1.5, rights=(1, 1), times=(0.2, 0.2)):
    return {"corner": point[0], "temp": point[1], "vdd": point[2], "trip_error_pct": trip, "r_trip_ohm": 1.0,
            "cpu_s": 1.0, "reads": {name: {"right": right, "decision_ns": time, "reason": "" if right else "wrong"}
                                    for name, right, time in zip(readpath.READS, rights, times)}}


@pytest.mark.parametrize("times, count", [((1.0, 0.2), 0), ((1.0001, 0.2), 1), ((0.2, 1.0001), 1), ((2.0, 2.0), 2)])
def test_problems_at_the_time_limit(times, count):
    assert len(readpath.problems(_record(("tt", 27.0, 3.0), times=times), 1.0)) == count


# CHECK OF A SIGN-OFF RUN
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "ss"
process = "ss"

[[spec]]
name = "trip_resistance"
figure = "readpath.trip_error_pct"
at = {temp = [-40, 125], vdd = 3.0}
"""


def _run_folder(tmp_path, records, values):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    spec = tmp_path / "run" / "spec"
    for point, record in records.items():
        folder = spec / "readpath" / f"{point[0]}_temp_{point[1]:g}_vdd_{point[2]:g}"
        folder.mkdir(parents=True)
        (folder / readpath.RECORD).write_text(record if isinstance(record, str) else json.dumps(record))
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["systematic_error", "tt temp=27 vdd=3.0", "0.01", "%", "layout"])
        for (corner, temp, vdd), value in values.items():
            writer.writerow(["trip_resistance", f"{corner} temp={temp:g} vdd={vdd:.1f}", value, "%", "schematic"])
    return tmp_path / "run", limits


POINTS = [("ss", -40.0, 3.0), ("ss", 125.0, 3.0), ("tt", -40.0, 3.0), ("tt", 125.0, 3.0)]


def test_run_check_passes(read, tmp_path):
    run, limits = _run_folder(tmp_path, {point: _record(point) for point in POINTS}, {point: 1.5 for point in POINTS})
    passed, text = readpath.check_run(run, limits, read)
    assert passed and text.splitlines()[-1].startswith("PASS: 4 points")
    assert "low bit right in" in text and "WRONG" not in text


@pytest.mark.parametrize("change, message", [
    ("missing record", "no readpath.json"),
    ("missing value", "recorded no trip_error_pct"),
    ("other value", "where sign-off recorded"),
    ("wrong read", "read decision is wrong"),
    ("late read", "more than 1 ns"),
    ("extra point", "names no such point"),
])
def test_run_check_fails(read, tmp_path, change, message):
    records = {point: _record(point) for point in POINTS}
    values = {point: 1.5 for point in POINTS}
    point = POINTS[1]
    if change == "missing record":
        del records[point]
    elif change == "missing value":
        del values[point]
    elif change == "other value":
        values[point] = 1.6
    elif change == "wrong read":
        records[point] = _record(point, rights=(1, 0))
    elif change == "late read":
        records[point] = _record(point, times=(0.2, 1.01))
    else:
        extra = ("tt", 27.0, 3.0)
        records[extra], values[extra] = _record(extra), 1.5
    run, limits = _run_folder(tmp_path, records, values)
    passed, text = readpath.check_run(run, limits, read)
    assert not passed and message in text and text.splitlines()[-1].startswith("FAIL")
    if change == "wrong read":
        assert "high bit WRONG in" in text


def test_run_check_refuses_a_garbled_record(read, tmp_path):
    records = {point: _record(point) for point in POINTS}
    records[POINTS[0]] = '{"corner": "ss", "temp": -40'
    run, limits = _run_folder(tmp_path, records, {point: 1.5 for point in POINTS})
    with pytest.raises(NisotError, match="not a readpath record"):
        readpath.check_run(run, limits, read)


def test_run_check_without_a_run_fails(read, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    done = subprocess.run([sys.executable, "-m", "nisot", "readcheck", "--run", str(tmp_path / "absent"),
                           "--limits", str(limits)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "values.csv" in done.stderr


# ON THE KIT
def _header(folder, vdd, corner="tt", temp=27.0):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(spice.corner(corner, vdd=vdd, temp=temp)))
    return path


@pytest.mark.parametrize("vdd", [3.0, 5.5])
def test_trip_agrees_with_branch_currents(read, tmp_path, vdd):
    """RP1: R_trip of the bench against R_ref times the ratio of the branch currents at that resistance."""
    header = _header(tmp_path, vdd)
    found, decisions, _ = readpath.bench(NETLIST, header, tmp_path / "bench", read, vdd, ("tt", 27.0, vdd))
    branches = readpath.operating_point(NETLIST, header, tmp_path / "op", read, vdd, found.r_trip_ohm)
    expected = branches["r_ref_ohm"] * branches["i_ref_a"] / branches["i_bit_a"]
    assert found.r_trip_ohm == pytest.approx(expected, rel=0.01)
    assert all(item.right for item in decisions)


def test_nominal_is_the_balance_at_tt(read, tmp_path):
    """R_nominal is R_ref I_ref / I_bit of the operating point at tt 27 degC 3.0 V with R_bit at R_nominal."""
    corner, temp, vdd = readpath.NOMINAL_POINT
    branches = readpath.operating_point(NETLIST, _header(tmp_path, vdd, corner, temp), tmp_path / "op", read, vdd,
                                        read.r_nominal_ohm)
    assert read.r_nominal_ohm == pytest.approx(readpath.balance_ohm(branches), abs=0.01)


def test_fixed_point_of_the_balance():
    assert readpath.fixed_point(lambda r: 30000 + 1e-3 * r, 1.0) == pytest.approx(30000 / (1 - 1e-3), abs=1e-3)
    with pytest.raises(NisotError, match="does not settle"):
        readpath.fixed_point(lambda r: 2 * r, 1.0)


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_dummy_matches_the_reference_capacitance(read, tmp_path, corner):
    on_ref, on_bit = readpath.drain_capacitances(read, _header(tmp_path, 3.0, corner), tmp_path / "ac")
    assert on_bit == pytest.approx(on_ref, rel=0.002, abs=0)


def test_datasheet_gives_the_decision_time_of_the_design(read):
    rows = [line for line in (ROOT / "doc" / "otp_read.md").read_text().splitlines()
            if line.startswith("| decision time,")]
    assert len(rows) == 1
    limit = re.fullmatch(r".*\| at most ([0-9.]+) ns \|", rows[0])
    assert limit and float(limit[1]) == read.decision_ns


def test_balance_refuses_a_bias_current_that_is_not_positive(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nisot", "read-balance", "--iin", "20,0", "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "is not positive" in done.stderr
    assert not any(tmp_path.iterdir())


# CROSSINGS
@pytest.mark.parametrize("process, passive", [("ss", "low"), ("ff", "high"), ("tt", "high")])
def test_crossing_takes_the_transistors_of_one_corner_and_the_passives_given(process, passive):
    where = spice.with_passive(spice.corner(process, vdd=3.0, temp=-40), passive)
    text = spice.header(where)
    assert f"parameters_res_{passive}.spice" in text and f"parameters_cap_{passive}.spice" in text
    assert "parameters_res_nom" not in text and (where.process, where.temp, where.vdd) == (process, -40.0, 3.0)


def test_crossing_refuses_an_unknown_passive_corner():
    with pytest.raises(NisotError, match="unknown passive corner 'nokit'"):
        spice.with_passive(spice.corner("ss"), "nokit")


def test_point_refuses_an_unknown_passive_corner(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nisot", "readpath-point", "--passive", "nokit", "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and "invalid choice: 'nokit'" in done.stderr
    assert not any(tmp_path.iterdir())
