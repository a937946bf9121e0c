import json
import math
import os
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


# SETTINGS OF THE DECK
def test_settings_as_run(read, good_log):
    found = readpath.settings(good_log)
    assert found["bias_ua"] == read.mirror.iin_ua and found["sample_ns"] == readpath.EDGE_NS + read.decision_ns
    readpath.check_settings(found, read, 3.0, read.mirror.iin_ua)


@pytest.mark.parametrize("key, value, message", [
    ("bias_ua", 18.0, "bias_ua = 20 where the bench wants 18"),
    ("bias_ua", 20.001, "bias_ua = 20 where the bench wants 20.001"),
    ("supply", 5.5, "supply = 3 where the bench wants 5.5"),
])
def test_settings_that_differ_from_the_point_fail(read, good_log, key, value, message):
    wanted = {"supply": 3.0, "bias_ua": read.mirror.iin_ua, key: value}
    with pytest.raises(NisotError, match=message):
        readpath.check_settings(readpath.settings(good_log), read, wanted["supply"], wanted["bias_ua"])


@pytest.mark.parametrize("damage, message", [
    (lambda text: re.sub(r"step_ns=\S+", "step_ns=0.1", text), "step_ns = 0.1 where the bench wants 0.05"),
    (lambda text: re.sub(r"sample_ns=\S+", "sample_ns=4", text), "sample_ns = 4 where the bench wants 3"),
    (lambda text: re.sub(r"bracket=\S+", "bracket=0.5", text), "bracket = 0.5 where the bench wants 0.4"),
    (lambda text: re.sub(r"^settings .*$", "", text, flags=re.M), "0 settings lines"),
    (lambda text: re.sub(r"^(settings .*)$", r"\1\n\1", text, flags=re.M), "2 settings lines"),
    (lambda text: text.replace(" bias_ua=", " bias=", 1), "garbled"),
    (lambda text: re.sub(r"supply=\S+", "supply=three", text), "not a number"),
])
def test_garbled_or_other_settings_fail(read, good_log, damage, message):
    damaged = damage(good_log)
    assert damaged != good_log
    with pytest.raises(NisotError, match=message):
        readpath.judge(damaged, read, 3.0)


def test_deck_of_another_cell_fails(read, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nokit_read iin bit clk dout doutb vdd vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3\n")
    with pytest.raises(NisotError, match="does not instantiate nokit_read"):
        readpath.run(netlist, header, tmp_path / "run", replace(read, cell="nokit_read"), 3.0)


# BIAS CURRENT
@pytest.mark.parametrize("value, good", [(20.0, True), (1e-9, True), (0.0, False), (-1e-9, False),
                                         (math.nan, False), (math.inf, False), ("18", False), (True, False)])
def test_bias_must_be_positive_and_finite(read, value, good):
    if good:
        assert readpath.bias_of(read, value) == value
    else:
        with pytest.raises(NisotError, match="is not a positive finite number"):
            readpath.bias_of(read, value)
    assert readpath.bias_of(read, None) == read.mirror.iin_ua


# SIGN-OFF'S ENVIRONMENT
# What signoff 1.6c set for the readpath bench at a point without parameters (signoff run of signoff/nisot.toml)
SIGNOFF_ENVIRONMENT = {
    "SIGNOFF_CAP": "typ", "SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "run", "SIGNOFF_HBT": "typ",
    "SIGNOFF_HEADER": "run/header.spice", "SIGNOFF_NETLIST": "run/cells.spice", "SIGNOFF_PROCESS": "tt",
    "SIGNOFF_RES": "typ", "SIGNOFF_SEED": "", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.0",
}


def test_everything_that_signoff_sets_is_accepted(read):
    assert readpath.signoff_point(read, dict(SIGNOFF_ENVIRONMENT, HOME="/root")) == (("tt", 27.0, 3.0), 20.0, None)
    sample = dict(SIGNOFF_ENVIRONMENT, SIGNOFF_SEED="7", SIGNOFF_TEMP="125.0")
    assert readpath.signoff_point(read, sample) == (("tt", 125.0, 3.0), 20.0, 7)
    bias = dict(SIGNOFF_ENVIRONMENT, SIGNOFF_CORNER="ss", SIGNOFF_PROCESS="ss", SIGNOFF_RES="high", SIGNOFF_CAP="high",
                SIGNOFF_IIN_UA="18.0", SIGNOFF_VDD="5.5")
    assert readpath.signoff_point(read, bias) == (("ss", 27.0, 5.5), 18.0, None)


@pytest.mark.parametrize("value, good", [("1e-6", True), ("0", False), ("-0.0", False), ("-1e-6", False),
                                         ("18uA", False), ("nan", False), ("inf", False), ("", False)])
def test_signoff_bias_just_past_zero_and_garbled(read, value, good):
    environment = dict(SIGNOFF_ENVIRONMENT, SIGNOFF_IIN_UA=value)
    if good:
        assert readpath.signoff_point(read, environment)[1] == float(value)
    else:
        with pytest.raises(NisotError, match="SIGNOFF_IIN_UA"):
            readpath.signoff_point(read, environment)


@pytest.mark.parametrize("name", ["SIGNOFF_CLOAD", "SIGNOFF_IIN_NA", "SIGNOFF_SAMPLE"])
def test_unknown_parameter_fails(read, name):
    with pytest.raises(NisotError, match=f"signoff sets {name}, a parameter that the readpath bench does not use"):
        readpath.signoff_point(read, dict(SIGNOFF_ENVIRONMENT, **{name: "1"}))


@pytest.mark.parametrize("name", readpath.SIGNOFF_USED)
def test_missing_variable_fails(read, name):
    environment = dict(SIGNOFF_ENVIRONMENT)
    del environment[name]
    with pytest.raises(NisotError, match=f"{name} is not set"):
        readpath.signoff_point(read, environment)


@pytest.mark.parametrize("name, value", [("SIGNOFF_SEED", "0"), ("SIGNOFF_SEED", "x"), ("SIGNOFF_TEMP", "warm"),
                                         ("SIGNOFF_VDD", "nan"), ("SIGNOFF_CORNER", "")])
def test_garbled_variable_fails(read, name, value):
    with pytest.raises(NisotError, match=name):
        readpath.signoff_point(read, dict(SIGNOFF_ENVIRONMENT, **{name: value}))


def test_bench_command_with_an_unknown_parameter_writes_nothing(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_ENVIRONMENT, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_CLOAD="1p")
    done = subprocess.run([sys.executable, "-m", "nisot", "readpath-bench"], capture_output=True, text=True, cwd=ROOT,
                          env=environment)
    assert done.returncode == 1 and "SIGNOFF_CLOAD" in done.stderr
    assert not any(folder.iterdir())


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


def _bench_command(folder, vdd, corner="tt", temp=27.0, **parameters):
    """The readpath bench as signoff runs it, with the header in its run folder."""
    folder.mkdir(parents=True)
    _header(folder, vdd, corner, temp)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_ENVIRONMENT, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=corner, SIGNOFF_TEMP=f"{temp:g}",
                       SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(NETLIST), **parameters)
    done = subprocess.run([sys.executable, "-m", "nisot", "readpath-bench"], capture_output=True, text=True, cwd=ROOT,
                          env=environment)
    assert done.returncode == 0, done.stderr
    return spice.figure(spice.figures(done.stdout), "trip_error_pct", "readpath bench"), \
        json.loads((folder / readpath.RECORD).read_text())


def test_trip_follows_the_bias_as_the_balance_does(read, tmp_path):
    """The bench's trip at 18 and 22 uA moves from the one at 20 uA as the operating-point balance does."""
    point = readpath.NOMINAL_POINT
    bench = {None: _bench_command(tmp_path / "bench_20", point[2])}
    balance = {}
    for bias in (18.0, 20.0, 22.0):
        if bias != 20.0:
            bench[bias] = _bench_command(tmp_path / f"bench_{bias:g}", point[2], SIGNOFF_IIN_UA=f"{bias:.1f}")
        value, _ = readpath.balance_at(NETLIST, tmp_path / f"op_{bias:g}", read, point, bias)
        balance[bias] = 100 * (value - read.r_nominal_ohm) / read.r_nominal_ohm

    assert bench[None][1]["iin_ua"] == read.mirror.iin_ua == 20.0 and bench[None][1]["sample"] is None
    for bias in (18.0, 22.0):
        shift = balance[bias] - balance[20.0]
        assert abs(shift) > 3.0
        assert bench[bias][1]["iin_ua"] == bias
        assert bench[bias][0] - bench[None][0] == pytest.approx(shift, abs=100 * readpath.RESOLUTION + 0.02)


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
