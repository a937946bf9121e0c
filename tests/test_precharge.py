import json
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import DESIGN, ROOT
from nisot import design, precharge, readpath, spice
from nisot.errors import NisotError

READ_DESIGN = ROOT / "designs" / "otp_read.toml"
NETLIST = ROOT / "netlist" / "otp_read.spice"
DECK = ROOT / "benches" / "precharge.sp"
STANDIN = ROOT / "tests" / "cases" / "standin_otp_read.spice"
RECORD = ROOT / "doc" / "data" / "precharge.json"
SHORT = (0.3, 20.0)         # bracket of the stand-in runs, in ns
CBIT = 200e-15
VDD = 3.0


@pytest.fixture(scope="module")
def read():
    return design.load_read(READ_DESIGN, design.load(DESIGN))


def standin_log(read, folder, rref=1.0, cbit=CBIT, sense=1):
    """The bench's own deck on the behavioural stand-in, with a capacitance on bit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = {"standin_rref": rref * read.r_nominal_ohm, "standin_sense": sense, "standin_fire": 1}
    cell = folder / "cell.spice"
    # The leak keeps bit from floating in the first iteration of the operating point, where the
    # bench's conductance source still reads 0.
    cell.write_text("".join(f".param {name}={value!r}\n" for name, value in params.items()) + STANDIN.read_text()
                    + (f"cbit bit 0 {cbit!r}\n" if cbit else "") + "rleak bit 0 1e12\n")
    run = folder / "run"
    precharge.prepare(DECK, cell, run, read, ("tt", 27.0, VDD), bracket_ns=SHORT)
    (run / "header.spice").write_text(f".param vdd={VDD:g}\n.temp 27\n")
    return precharge.run(run)[0]


def drain_crossing_ns(read, rref, order, cbit=CBIT):
    """Time from the bit change to bit crossing ref on the stand-in: an RC step through the new resistor."""
    _, old, new = precharge.ORDERS[order]
    current = 20e-6
    old_v, new_v = (VDD - current * readpath.READS[bit] * read.r_nominal_ohm for bit in (old, new))
    ref_v = VDD - current * rref * read.r_nominal_ohm
    return 1e9 * readpath.READS[new] * read.r_nominal_ohm * cbit * math.log((new_v - old_v) / (new_v - ref_v))


@pytest.fixture(scope="module")
def good_log(read, tmp_path_factory):
    return standin_log(read, tmp_path_factory.mktemp("standin"))


# SEARCH ON THE STAND-IN
@pytest.mark.parametrize("rref, slower", [(1.0, "high_after_low"), (0.6, "low_after_high")])
def test_standin_least_precharge(read, tmp_path, good_log, rref, slower):
    """Either order can be the slower one, and each lands on its own RC crossing."""
    log = good_log if rref == 1.0 else standin_log(read, tmp_path, rref=rref)
    cycles = precharge.parse(log)
    for order, (name, _, _) in enumerate(precharge.ORDERS):
        found = precharge.search(cycles, order, VDD, read.decision_ns, bracket_ns=SHORT)
        crossing = drain_crossing_ns(read, rref, order)
        assert found.name == name
        assert found.least_ns - found.wrong_ns == pytest.approx(precharge.RESOLUTION_NS)
        # the stand-in's latch output needs 0.07 ns to reach half the supply
        assert found.wrong_ns - 0.1 < crossing < found.least_ns + 0.1
        assert found.drain_ns == pytest.approx(crossing, abs=0.1)
    result = precharge.judge(log, VDD, read.decision_ns, bracket_ns=SHORT)
    assert result["least_precharge_ns"] == result[slower + "_ns"]
    assert result["least_precharge_ns"] > result[({"high_after_low", "low_after_high"} - {slower}).pop() + "_ns"]
    assert result["period_ns"] == pytest.approx(result["least_precharge_ns"] + precharge.HIGH_NS)
    assert result["static_ua"] == pytest.approx(60.0, rel=1e-3)     # iin and the stand-in's two sinks


def test_bracket_without_a_change_fails(read, tmp_path):
    """Without the capacitance the drain follows at once, so the low end already reads right."""
    log = standin_log(read, tmp_path / "fast", cbit=0)
    with pytest.raises(NisotError, match="holds no change .* for low after high"):
        precharge.parse(log)


def test_bracket_that_never_reads_right_fails(read, tmp_path):
    log = standin_log(read, tmp_path / "swapped", sense=-1)
    with pytest.raises(NisotError, match="holds no change"):
        precharge.parse(log)


# SYNTHETIC LOGS
def _line(order, phase, pre, right, step):
    _, old, new = precharge.ORDERS[order]

    def read_values(bit, good):
        one_falls = (readpath.RIGHT[bit] == 1) == good
        low, high = 0.0, VDD
        return ([0.3, -1] if one_falls else [-1, 0.3]) + ([low, high, high, low] if one_falls else [high, low, low, high])

    values = [order, phase, pre, int(right), *read_values(old, True), *read_values(new, right), 2.0, step, 92.0, 94.0]
    return "cycle " + " ".join(f"{key}={value:g}" for key, value in zip(precharge.FIELDS, values))


def synthetic_log(boundaries, resolution=precharge.RESOLUTION_NS, bracket=precharge.BRACKET_NS, stop_early=0):
    """The log that the deck prints when every read at or past the boundary of its order is right."""
    lines, least = [], []
    step = readpath.STEP_NS

    def cycle(order, phase, pre, step=step):
        right = pre >= boundaries[order]
        lines.append(_line(order, phase, pre, right, step))
        return right

    for order in range(2):
        low, high = bracket
        if cycle(order, 0, low) or not cycle(order, 1, high):
            return "\n".join(lines + [f"{precharge.NO_CHANGE} order={order}"]) + "\n"
        while high - low > resolution / 4 * (1 + stop_early):
            middle = (low + high) / 2
            if cycle(order, 2, middle):
                high = middle
            else:
                low = middle
        centre = (low + high) / 2
        ends = (centre - resolution / 2, centre + resolution / 2)
        for phase, pre in zip(range(3, 7), ends * 2):
            cycle(order, phase, pre, step / 2 if phase > 4 else step)
        least.append(ends[1])
    for order in range(2):
        cycle(order, 7, max(least))
    return "\n".join(lines + [precharge.DONE]) + "\n"


@pytest.mark.parametrize("boundaries", [(40.3, 61.7), (61.7, 40.3)])
def test_synthetic_search_in_both_orders(boundaries):
    result = precharge.judge(synthetic_log(boundaries), VDD, 1.0)
    for (name, _, _), boundary in zip(precharge.ORDERS, boundaries):
        assert result[name + "_ns"] - precharge.RESOLUTION_NS < boundary <= result[name + "_ns"]
    assert result["least_precharge_ns"] == max(result[name + "_ns"] for name, _, _ in precharge.ORDERS)


# The bisection reads 150.5 ns first, so a boundary on either side of it takes either half.
@pytest.mark.parametrize("boundary", [150.5 - 1e-3, 150.5 + 1e-3, 1.0 + 1e-3, 300.0 - 1e-3])
def test_boundary_on_either_side_of_a_read(boundary):
    cycles = precharge.parse(synthetic_log((boundary, 60.0)))
    found = precharge.search(cycles, 0, VDD, 1.0)
    assert found.wrong_ns < boundary <= found.least_ns
    assert found.least_ns - found.wrong_ns == pytest.approx(precharge.RESOLUTION_NS)


@pytest.mark.parametrize("stop_early", [1.0, -0.5])
def test_bisection_that_stops_past_the_resolution_fails(stop_early):
    """A last bracket twice as wide as the search's end, or a bisection one read longer, is out of place."""
    cycles = precharge.parse(synthetic_log((40.3, 61.7), stop_early=stop_early))
    with pytest.raises(NisotError, match="should read|stops at|last bracket"):
        precharge.search(cycles, 0, VDD, 1.0)


def test_high_end_that_reads_wrong_fails_in_the_replay():
    """The replay holds the bracket itself, even when the deck goes on."""
    cycles = precharge.parse(synthetic_log((40.3, 61.7)))
    high_end = next(index for index, cycle in enumerate(cycles) if cycle.order == 1 and cycle.phase == 1)
    second = cycles[high_end].second
    wrong = replace(second, one_ns=second.zero_ns, zero_ns=second.one_ns, one_v=second.zero_v, zero_v=second.one_v,
                    dout_v=second.doutb_v, doutb_v=second.dout_v)
    cycles[high_end] = replace(cycles[high_end], second=wrong, right=0)
    with pytest.raises(NisotError, match="holds no change .* high after low: the low end reads wrong, the high end wrong"):
        precharge.search(cycles, 1, VDD, 1.0)


@pytest.mark.parametrize("phase", [3, 4, 5, 6])
def test_changed_read_on_the_last_bracket_voids_the_run(phase):
    cycles = precharge.parse(synthetic_log((40.3, 61.7)))
    position = next(number for number, cycle in enumerate(cycles) if cycle.order == 0 and cycle.phase == phase)
    cycle = cycles[position]
    second = cycle.second
    cycles[position] = replace(cycle, right=1 - cycle.right,
                               second=replace(second, one_ns=second.zero_ns, zero_ns=second.one_ns, one_v=second.zero_v,
                                              zero_v=second.one_v, dout_v=second.doutb_v, doutb_v=second.dout_v))
    with pytest.raises(NisotError, match="last bracket's end"):
        precharge.search(cycles, 0, VDD, 1.0)


def test_deck_and_read_rules_must_agree():
    cycles = precharge.parse(synthetic_log((40.3, 61.7)))
    cycles[5] = replace(cycles[5], right=1 - cycles[5].right)
    with pytest.raises(NisotError, match="the deck judged the read"):
        precharge.judge_cycle(cycles[5], VDD, 1.0)


def test_wrong_read_of_the_old_bit_fails():
    cycles = precharge.parse(synthetic_log((40.3, 61.7)))
    first = cycles[3].first
    cycles[3] = replace(cycles[3], first=replace(first, dout_v=first.doutb_v))
    with pytest.raises(NisotError, match="read of the old bit is wrong"):
        precharge.judge_cycle(cycles[3], VDD, 1.0)


@pytest.mark.parametrize("phase, largest, good", [(2, 0.05, True), (2, 0.0501, False), (5, 0.025, True),
                                                  (5, 0.0251, False), (7, 0.0, False)])
def test_step_limit(phase, largest, good):
    cycles = precharge.parse(synthetic_log((40.3, 61.7)))
    cycle = next(cycle for cycle in cycles if cycle.phase == phase)
    cycle = replace(cycle, largest_ns=largest)
    if good:
        precharge.judge_cycle(cycle, VDD, 1.0)
    else:
        with pytest.raises(NisotError, match="a step of"):
            precharge.judge_cycle(cycle, VDD, 1.0)


def test_supply_cycles_must_close_the_log():
    text = synthetic_log((40.3, 61.7))
    lines = text.splitlines()
    last = max(index for index, line in enumerate(lines) if "phase=7 " in line)
    with pytest.raises(NisotError, match="supply current"):
        precharge.judge("\n".join(lines[:last] + lines[last + 1:]) + "\n", VDD, 1.0)


# BENCH OUTPUT
def test_missing_output_fails(read, tmp_path):
    with pytest.raises(NisotError, match="ends before"):
        precharge.parse("")
    with pytest.raises(NisotError, match="precharge deck .* not found"):
        precharge.prepare(tmp_path / "absent.sp", NETLIST, tmp_path / "run", read, precharge.POINTS[0])
    with pytest.raises(NisotError, match="netlist .* not found"):
        precharge.prepare(DECK, tmp_path / "absent.spice", tmp_path / "run", read, precharge.POINTS[0])
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(precharge.DONE, ""), "ends before"),
    (lambda text: text.replace(" right=", " rite=", 1), "garbled"),
    (lambda text: text.replace(" precharge_ns=", " precharge_ns=1.2.3", 1), "not a number"),
    (lambda text: text.replace(" one_ns=", " one_ns=nan ", 1), "garbled"),
    (lambda text: re.sub(r"mean_ua=\S+", "mean_ua=1e999", text, count=1), "not finite"),
    (lambda text: text.replace(" right=0", " right=2", 1), "right 2"),
    (lambda text: text.replace("cycle order=0", "cycle order=3", 1), "order 3"),
])
def test_garbled_output_fails(good_log, damage, message):
    damaged = damage(good_log)
    assert damaged != good_log
    with pytest.raises(NisotError, match=message):
        precharge.parse(damaged)


def test_dropped_cycle_fails(read, good_log):
    lines = good_log.splitlines()
    fifth = [index for index, line in enumerate(lines) if line.startswith("cycle ")][4]
    with pytest.raises(NisotError, match="should read"):
        precharge.judge("\n".join(lines[:fifth] + lines[fifth + 1:]), VDD, read.decision_ns, bracket_ns=SHORT)


def test_ngspice_error_fails(read, tmp_path):
    run = precharge.prepare(DECK, NETLIST, tmp_path / "run", read, precharge.POINTS[0])
    (run / precharge.PARAMS).write_text(".param nokit=1\n")
    with pytest.raises(NisotError, match="ngspice failed on the precharge bench"):
        precharge.run(run)


def test_parameters_refuse_a_bracket_too_narrow(read):
    with pytest.raises(NisotError, match="does not hold a resolution"):
        precharge.parameters(read, resolution_ns=2.0, bracket_ns=(1.0, 2.5))
    with pytest.raises(NisotError, match="does not hold a resolution"):
        precharge.parameters(read, bracket_ns=(0.05, 20.0))


def test_command_refuses_bad_input_and_writes_nothing(tmp_path):
    output = tmp_path / "precharge.json"
    for extra, message in (([f"--deck={tmp_path / 'absent.sp'}"], "not found"), (["--jobs", "0"], "cannot run")):
        done = subprocess.run([sys.executable, "-m", "nisot", "precharge", "--work", str(tmp_path / "work"),
                               "--output", str(output), *extra], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 1 and message in done.stderr
    assert not output.exists() and not (tmp_path / "work").exists()


# COMMITTED RECORD AND THE HAND CHECK
@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


def test_record_holds_the_four_points(record):
    assert record["generated_by"] == precharge.GENERATOR and record["commit"]
    points = [(item["corner"], item["temp"], item["vdd"]) for item in record["points"]]
    assert points == list(precharge.POINTS)
    for item in record["points"]:
        assert item["least_precharge_ns"] == max(item["low_after_high_ns"], item["high_after_low_ns"])
        assert item["period_ns"] == pytest.approx(item["least_precharge_ns"] + record["high_ns"])
        assert 0 < item["static_ua"] <= item["mean_ua"]


@pytest.fixture(scope="module")
def fresh_hand(read, record, tmp_path_factory):
    hand = record["hand_check"]
    order = [name for name, _, _ in precharge.ORDERS].index(hand["order"])
    return precharge.hand_estimate(NETLIST, tmp_path_factory.mktemp("hand"), read, precharge.HAND_POINT, order)


def _hand_point(record):
    return next(item for item in record["points"] if (item["corner"], item["temp"], item["vdd"]) == precharge.HAND_POINT)


def test_hand_check_of_the_least_precharge_time(record, fresh_hand):
    """A fresh hand estimate at the hand point, against the committed simulation and the committed estimate."""
    hand = record["hand_check"]
    assert (hand["corner"], hand["temp"], hand["vdd"]) == precharge.HAND_POINT
    assert fresh_hand["hand_ns"] == pytest.approx(hand["hand_ns"], rel=0.01)
    low, high = precharge.HAND_BAND
    assert low <= fresh_hand["hand_ns"] / hand["simulated_ns"] <= high
    assert hand["simulated_ns"] == _hand_point(record)[hand["order"] + "_ns"]


def test_static_current_is_the_sum_of_the_branches(read, tmp_path, record, fresh_hand):
    """The bias, the bit and reference branches and the preamplifier's tail, from operating points of either bit."""
    corner, temp, vdd = precharge.HAND_POINT
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(corner, vdd=vdd, temp=temp)))
    sums = []
    for bit in readpath.READS.values():
        branches = readpath.operating_point(NETLIST, header, tmp_path, read, vdd, bit * read.r_nominal_ohm)
        sums.append(1e6 * (branches["i_bit_a"] + branches["i_ref_a"] + fresh_hand["tail_current_a"]) + read.mirror.iin_ua)
    assert _hand_point(record)["static_ua"] == pytest.approx(max(sums), rel=0.005)


def test_mean_current_lies_within_one_swing_of_the_preamplifier(record):
    """Over one cycle the supply gives at most the charge of one output's swing on top of the static current."""
    point = _hand_point(record)
    dynamic_ua = 1e6 * record["hand_check"]["preamp_charge_c"] / (1e-9 * point["period_ns"])
    assert point["static_ua"] < point["mean_ua"] < point["static_ua"] + dynamic_ua


# OUTPUT LATCH AT THE START
def test_readpath_bench_starts_with_the_output_latch_at_zero(read, tmp_path):
    """The initial solution of the readpath bench's own deck, whose initial condition holds dout at 0."""
    header = tmp_path / "corner.spice"
    header.write_text(spice.header(spice.corner("tt", vdd=VDD, temp=27.0)))
    folder = readpath.prepare(NETLIST, header, tmp_path / "run", read, read.mirror.iin_ua, "operating point")
    text = readpath.DECK.read_text()
    text = text[:text.index(".control")] + ".control\ntran 0.01n 0.1n\nlet dout_v = v(dout)[0]\n" \
        "let doutb_v = v(doutb)[0]\nprint dout_v doutb_v\n.endc\n.end\n"
    found = spice.figures(spice.run(text, folder, name="readpath_op.sp"))
    assert found["dout_v"] < readpath.FULL_SWING * VDD < (1 - readpath.FULL_SWING) * VDD < found["doutb_v"]
