import csv
import json
import subprocess
import sys

import pytest

from conftest import DESIGN, ROOT
from nisot import design, readcheck, readpath
from nisot.errors import NisotError

LIMITS = ROOT / "signoff" / "nisot.limits.toml"
NOMINAL_UA = 20.0


@pytest.fixture(scope="module")
def read():
    return design.load_read(ROOT / "designs" / "otp_read.toml", design.load(DESIGN))


def _record(corner, temp, vdd, iin_ua, sample, trip, rights=(1, 1), times=(0.2, 0.2)):
    return {"corner": corner, "temp": temp, "vdd": vdd, "iin_ua": iin_ua, "sample": sample, "trip_error_pct": trip,
            "r_trip_ohm": 1.0, "cpu_s": 1.0,
            "reads": {name: {"right": right, "decision_ns": time, "reason": "" if right else "wrong"}
                      for name, right, time in zip(readpath.READS, rights, times)}}


def _folder(corner, temp, vdd, bias=None, sample=None):
    """The folder that signoff 1.6c names for a point."""
    name = corner + (f"_iin_ua_{bias:.1f}" if bias is not None else "") + f"_temp_{temp:g}_vdd_{vdd:.1f}"
    return name + (f"_sample_{sample}" if sample else "")


def _trip(corner, temp, vdd, iin_ua=NOMINAL_UA, sample=None):
    """A made-up trip that moves with every coordinate, as the bench's does."""
    base = {"tt": 0.2, "ff": -8.1, "ss": 7.9, "sf": -1.7, "fs": 2.3}[corner] + 0.004 * temp + 0.1 * vdd
    return round(base + 2.0 * (NOMINAL_UA - iin_ua) + (0.013 * sample - 0.27 if sample else 0.0), 6)


def synthetic_run():
    """Records and sign-off values of a whole passing run of the three read path rows.

    Each entry is (folder, record, row); the values are the lines of spec/values.csv."""
    entries, values = [], []
    for corner in ("tt", "ff", "ss", "sf", "fs"):
        for temp in (-40, 27, 125):
            for vdd in (3.0, 5.5):
                trip = _trip(corner, temp, vdd)
                entries.append((_folder(corner, temp, vdd), _record(corner, temp, vdd, NOMINAL_UA, None, trip),
                                "trip_resistance"))
                values.append(["trip_resistance", f"{corner} temp={temp} vdd={vdd:.1f}", trip])
    for temp in (-40, 27, 125):
        for sample in range(1, 41):
            trip = _trip("tt", temp, 3.0, sample=sample)
            entries.append((_folder("tt", temp, 3.0, sample=sample),
                            _record("tt", temp, 3.0, NOMINAL_UA, sample, trip), "trip_mismatch"))
        for bound in (-1.0, 1.0):
            values.append(["trip_mismatch", f"tt temp={temp} vdd=3.0, 3sigma of 40 samples", bound])
    for corner in ("ss", "ff"):
        for bias in (18.0, 22.0):
            for temp in (-40, 125):
                for vdd in (3.0, 5.5):
                    trip = _trip(corner, temp, vdd, bias)
                    entries.append((_folder(corner, temp, vdd, bias),
                                    _record(corner, temp, vdd, bias, None, trip), "trip_bias"))
                    values.append(["trip_bias", f"{corner} iin_ua={bias:.1f} temp={temp} vdd={vdd:.1f}", trip])
    return entries, values


def write_run(folder, entries, values):
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    for name, record, _ in entries:
        (spec / "readpath" / name).mkdir(parents=True, exist_ok=True)
        path = spec / "readpath" / name / readpath.RECORD
        path.write_text(record if isinstance(record, str) else json.dumps(record))
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["systematic_error", "tt temp=27 vdd=3.0", "0.01", "%", "layout"])
        for row, where, value in values:
            writer.writerow([row, where, value, "%", "schematic"])
    return folder


def _check(tmp_path, read, entries, values):
    return readcheck.check_run(write_run(tmp_path / "run", entries, values), LIMITS, read)


def _failed(passed, text, *messages):
    assert not passed and text.splitlines()[-1].startswith("FAIL")
    for message in messages:
        assert message in text, message


# PASSING RUN
def test_whole_run_passes(read, tmp_path):
    entries, values = synthetic_run()
    passed, text = _check(tmp_path, read, entries, values)
    assert passed, text
    assert text.splitlines()[-1] == ("PASS: 166 points (30 trip_resistance, 120 trip_mismatch, 16 trip_bias), "
                                     "read decisions within 1 ns")
    assert "ss 125 degC 5.5 V 18 uA" in text and "tt -40 degC 3 V 20 uA sample 40" in text
    assert "WRONG" not in text


def test_expected_points_of_the_locked_rows():
    rows = {row.name: row for row in readcheck.expected_rows(LIMITS, NOMINAL_UA)}
    assert {name: len(row.points) for name, row in rows.items()} == {
        "trip_resistance": 30, "trip_mismatch": 120, "trip_bias": 16}
    assert {point[0] for point in rows["trip_mismatch"].points} == {"tt"}
    assert {point[3] for point in rows["trip_bias"].points} == {18.0, 22.0}
    assert {point[3] for point in rows["trip_resistance"].points} == {NOMINAL_UA}
    assert {point[4] for point in rows["trip_mismatch"].points} == set(range(1, 41))


# BIAS
def test_bench_that_ignores_the_bias_fails(read, tmp_path):
    """PR3: every trip_bias record says 20 uA and reads the 20 uA trip."""
    entries, values = synthetic_run()
    ignored = []
    for name, record, row in entries:
        if row == "trip_bias":
            record = dict(record, iin_ua=NOMINAL_UA,
                          trip_error_pct=_trip(record["corner"], record["temp"], record["vdd"]))
        ignored.append((name, record, row))
    passed, text = _check(tmp_path, read, ignored, values)
    _failed(passed, text, "3 records of this point, in ss_iin_ua_18.0_temp_125_vdd_5.5",
            "ss 125 degC 5.5 V 18 uA", "no readpath.json from the bench here")


@pytest.mark.parametrize("bias, good", [(22.0, True), (22.00001, False), (21.99999, False), (18.0, False)])
def test_record_whose_bias_is_not_its_rows(read, tmp_path, bias, good):
    entries, values = synthetic_run()
    index = next(index for index, (name, _, _) in enumerate(entries) if name == "ff_iin_ua_22.0_temp_-40_vdd_3.0")
    name, record, row = entries[index]
    entries[index] = (name, dict(record, iin_ua=bias), row)
    passed, text = _check(tmp_path, read, entries, values)
    if good:
        assert passed, text
    else:
        _failed(passed, text, "ff -40 degC 3 V 22 uA", "no readpath.json from the bench here")


@pytest.mark.parametrize("step", [0.0, 1e-6])
def test_biases_that_read_the_same_trip_fail(read, tmp_path, step):
    """Records that carry both biases but read one trip: the bias never reached the cell."""
    entries, values = synthetic_run()
    changed, fixed = [], {}
    for name, record, row in entries:
        if row == "trip_bias" and (record["corner"], record["temp"], record["vdd"]) == ("ss", 125, 5.5):
            trip = 9.18945 + (step if record["iin_ua"] > NOMINAL_UA else 0.0)
            record = dict(record, trip_error_pct=trip)
            fixed[record["iin_ua"]] = trip
        changed.append((name, record, row))
    values = [[row, where, fixed[18.0] if where == "ss iin_ua=18.0 temp=125 vdd=5.5" else
               fixed[22.0] if where == "ss iin_ua=22.0 temp=125 vdd=5.5" else value] for row, where, value in values]
    passed, text = _check(tmp_path, read, changed, values)
    if step:
        assert passed, text
    else:
        _failed(passed, text, "every bias of trip_bias reads 9.18945 %, so the bench ignores the bias")


# MISMATCH
@pytest.mark.parametrize("spread", [0.0, 1e-6])
def test_samples_that_all_agree_fail(read, tmp_path, spread):
    entries, values = synthetic_run()
    agreed = []
    for name, record, row in entries:
        if row == "trip_mismatch" and record["temp"] == 27:
            record = dict(record, trip_error_pct=0.5 + (spread if record["sample"] == 40 else 0.0))
        agreed.append((name, record, row))
    passed, text = _check(tmp_path, read, agreed, values)
    if spread:
        assert passed, text
    else:
        _failed(passed, text, "tt 27 degC 3 V 20 uA", "all 40 samples read 0.5 %, so they draw no mismatch")


@pytest.mark.parametrize("count", [39, 41])
def test_statistic_over_other_sample_count_fails(read, tmp_path, count):
    entries, values = synthetic_run()
    values = [[row, where.replace("3sigma of 40", f"3sigma of {count}") if "temp=125" in where else where, value]
              for row, where, value in values]
    passed, text = _check(tmp_path, read, entries, values)
    _failed(passed, text, f"sign-off recorded trip_mismatch over {count} samples, the specification 40")


# POINTS AND VALUES
@pytest.mark.parametrize("change, messages", [
    ("missing sample", ("tt 125 degC 3 V 20 uA sample 17", "no readpath.json")),
    ("missing bias point", ("ff 125 degC 5.5 V 18 uA", "no readpath.json")),
    ("missing corner point", ("sf 27 degC 3 V 20 uA", "no readpath.json")),
    ("sample 41", ("tt 27 degC 3 V 20 uA sample 41", "names no such point")),
    ("sample of a corner row", ("ss 27 degC 3 V 20 uA sample 3", "names no such point")),
    ("other temperature", ("tt 85 degC 3 V 20 uA", "names no such point")),
    ("bias at tt", ("tt 27 degC 3 V 18 uA", "names no such point")),
    ("missing value", ("sign-off recorded no trip_resistance value here",)),
    ("missing bias value", ("sign-off recorded no trip_bias value here",)),
    ("missing statistic", ("sign-off recorded no trip_mismatch statistic here",)),
    ("other value", ("the record reads",)),
    ("statistic elsewhere", ("sign-off recorded trip_mismatch where the specification names no such point",)),
    ("wrong read", ("read decision is wrong", "high bit WRONG in")),
    ("late read", ("more than 1 ns",)),
    ("wrong read of a sample", ("tt -40 degC 3 V 20 uA sample 9", "read decision is wrong")),
])
def test_run_check_fails(read, tmp_path, change, messages):
    entries, values = synthetic_run()
    names = [name for name, _, _ in entries]

    def replace(name, **fields):
        index = names.index(name)
        entries[index] = (name, dict(entries[index][1], **fields), entries[index][2])

    if change == "missing sample":
        del entries[names.index("tt_temp_125_vdd_3.0_sample_17")]
    elif change == "missing bias point":
        del entries[names.index("ff_iin_ua_18.0_temp_125_vdd_5.5")]
    elif change == "missing corner point":
        del entries[names.index("sf_temp_27_vdd_3.0")]
    elif change == "sample 41":
        entries.append(("tt_temp_27_vdd_3.0_sample_41", _record("tt", 27, 3.0, NOMINAL_UA, 41, 0.3), ""))
    elif change == "sample of a corner row":
        entries.append(("ss_temp_27_vdd_3.0_sample_3", _record("ss", 27, 3.0, NOMINAL_UA, 3, 7.8), ""))
    elif change == "other temperature":
        entries.append(("tt_temp_85_vdd_3.0", _record("tt", 85, 3.0, NOMINAL_UA, None, 0.5), ""))
    elif change == "bias at tt":
        entries.append(("tt_iin_ua_18.0_temp_27_vdd_3.0", _record("tt", 27, 3.0, 18.0, None, 4.2), ""))
    elif change == "missing value":
        values = [item for item in values if item[1] != "fs temp=125 vdd=5.5"]
    elif change == "missing bias value":
        values = [item for item in values if item[1] != "ss iin_ua=22.0 temp=-40 vdd=3.0"]
    elif change == "missing statistic":
        values = [item for item in values if item[1] != "tt temp=-40 vdd=3.0, 3sigma of 40 samples"]
    elif change == "other value":
        values = [[row, where, value + 1e-4 if where == "ff temp=27 vdd=5.5" else value] for row, where, value in values]
    elif change == "statistic elsewhere":
        values.append(["trip_mismatch", "tt temp=27 vdd=5.5, 3sigma of 40 samples", 1.0])
    elif change == "wrong read":
        replace("ss_temp_125_vdd_5.5", reads=_record("ss", 125, 5.5, 20, None, 0, rights=(1, 0))["reads"])
    elif change == "late read":
        replace("ff_iin_ua_22.0_temp_125_vdd_3.0", reads=_record("ff", 0, 0, 0, None, 0, times=(0.2, 1.0001))["reads"])
    else:
        replace("tt_temp_-40_vdd_3.0_sample_9", reads=_record("tt", 0, 0, 0, None, 0, rights=(0, 1))["reads"])
    passed, text = _check(tmp_path, read, entries, values)
    _failed(passed, text, *messages)


def test_value_just_inside_the_cross_check_passes(read, tmp_path):
    entries, values = synthetic_run()
    values = [[row, where, value + 0.9e-6 if where == "ff temp=27 vdd=5.5" else value] for row, where, value in values]
    passed, text = _check(tmp_path, read, entries, values)
    assert passed, text


@pytest.mark.parametrize("times, count", [((1.0, 0.2), 0), ((1.0001, 0.2), 1), ((0.2, 1.0001), 1), ((2.0, 2.0), 2)])
def test_problems_at_the_time_limit(times, count):
    assert len(readpath.problems(_record("tt", 27.0, 3.0, 20.0, None, 0.1, times=times), 1.0)) == count


# GARBLED AND MISSING INPUT
@pytest.mark.parametrize("damage", [
    lambda record: '{"corner": "ss", "temp": -40',
    lambda record: json.dumps({key: value for key, value in record.items() if key != "sample"}),
    lambda record: json.dumps({key: value for key, value in record.items() if key != "iin_ua"}),
    lambda record: json.dumps(dict(record, sample=0)),
    lambda record: json.dumps(dict(record, sample="7")),
    lambda record: json.dumps(dict(record, iin_ua="18uA")),
    lambda record: json.dumps(dict(record, iin_ua=0)),
    lambda record: json.dumps(dict(record, temp=None)),
    lambda record: json.dumps(dict(record, trip_error_pct="nan")),
    lambda record: json.dumps(dict(record, reads={"low": record["reads"]["low"]})),
    lambda record: "[]",
])
def test_garbled_record_fails(read, tmp_path, damage):
    entries, values = synthetic_run()
    name, record, row = entries[40]
    entries[40] = (name, damage(record), row)
    with pytest.raises(NisotError, match="is not a readpath record"):
        _check(tmp_path, read, entries, values)


@pytest.mark.parametrize("where", ["tt temp=27", "tt temp=27 vdd=3.0 cload=1p", "tt temp=27 vdd=3.0, 40 samples",
                                   "", "tt temp=hot vdd=3.0", "tt temp=27 vdd=3.0 extra"])
def test_garbled_values_fail(read, tmp_path, where):
    entries, values = synthetic_run()
    values.append(["trip_resistance", where, 0.1])
    with pytest.raises(NisotError, match="values.csv is garbled"):
        _check(tmp_path, read, entries, values)


def test_two_values_at_one_point_fail(read, tmp_path):
    entries, values = synthetic_run()
    values.append(["trip_resistance", "tt temp=27 vdd=3.0", 0.3])
    with pytest.raises(NisotError, match="two values"):
        _check(tmp_path, read, entries, values)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('name = "trip_bias"', 'name = "trip_biased"'), "0 rows named trip_bias"),
    (lambda text: text.replace("iin_ua = [18.0, 22.0]", "iin_ua = [18.0, 22.0], cload = 1"), "cload"),
    (lambda text: text.replace("iin_ua = [18.0, 22.0]", "iin_ua = [0.0, 22.0]"), "not positive"),
    (lambda text: text.replace('corners = ["ss", "ff"]', 'corners = ["ss", "nokit"]'), "nokit"),
    (lambda text: text.replace("at = {temp = [-40, 27, 125], vdd = [3.0]}", "at = {vdd = [3.0]}"), "no temperatures"),
    (lambda text: text + "\n[[spec\n", "not readable as TOML"),
])
def test_garbled_limits_fail(read, tmp_path, edit, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(edit(LIMITS.read_text()))
    assert limits.read_text() != LIMITS.read_text()
    entries, values = synthetic_run()
    with pytest.raises(NisotError, match=message):
        readcheck.check_run(write_run(tmp_path / "run", entries, values), limits, read)


def test_run_check_without_a_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nisot", "readcheck", "--run", str(tmp_path / "absent")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "values.csv" in done.stderr


def test_run_check_without_records_fails(read, tmp_path):
    _, values = synthetic_run()
    passed, text = _check(tmp_path, read, [], values)
    _failed(passed, text, "no readpath.json")
    assert text.count("no readpath.json") == 166
