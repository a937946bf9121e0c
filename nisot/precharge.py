import json
import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design, files, readpath, spice
from .errors import NisotError

POINTS = (("ss", -40.0, 3.0), ("ff", 125.0, 3.0), ("sf", 125.0, 3.0), ("fs", -40.0, 3.0))
HAND_POINT = ("ss", -40.0, 3.0)

# SEARCH
BRACKET_NS = (1.0, 300.0)   # least and greatest precharge time read
RESOLUTION_NS = 0.5         # width of the last bracket
HIGH_NS = 2.0               # clock high time of every read, twice the decision time
MAX_CYCLES = 60
TIMEOUT_S = 1800
HAND_BAND = (0.7, 1.4)      # hand estimate over the simulated time

# Order 0 reads 2 R_nominal and then 0.5 R_nominal, order 1 the reverse.
ORDERS = (("low_after_high", "high", "low"), ("high_after_low", "low", "high"))
PHASES = ("low end", "high end", "bisection", "last bracket, low end", "last bracket, high end",
          "last bracket, low end at half step", "last bracket, high end at half step", "supply current")
FIELDS = ("order", "phase", "precharge_ns", "right",
          "first_one_ns", "first_zero_ns", "first_one_v", "first_zero_v", "first_dout_v", "first_doutb_v",
          "one_ns", "zero_ns", "one_v", "zero_v", "dout_v", "doutb_v",
          "drain_ns", "largest_ns", "static_ua", "mean_ua")
DONE = "precharge done"
NO_CHANGE = "bracket holds no change"
DECK = "precharge.sp"
PARAMS = "precharge_params.spice"
CELL = "otp_read.spice"
LOG = "precharge.log"
RECORD = "precharge.json"
GENERATOR = "python3 -m nisot precharge"


@dataclass(frozen=True)
class Cycle:
    order: int
    phase: int
    precharge_ns: float
    right: int              # the deck's own verdict on the read of the new bit
    first: readpath.Read    # read of the old bit, from the operating point
    second: readpath.Read   # read of the new bit after the precharge
    drain_ns: float         # bit crosses ref after the falling edge, -1 if it does not before the next read
    largest_ns: float       # largest step up to the sampling instant of the second read
    static_ua: float        # supply current of the operating point, clock low
    mean_ua: float          # mean supply current from the falling edge to the next falling edge


@dataclass(frozen=True)
class Search:
    name: str
    least_ns: float         # high end of the last bracket, read right at both steps
    wrong_ns: float         # low end of the last bracket, read wrong at both steps
    drain_ns: float         # drain crossing in the read at the least time


# PARAMETERS
def parameters(read, resolution_ns=RESOLUTION_NS, bracket_ns=BRACKET_NS):
    """The short parameter file that the deck includes after the corner header and the cell."""
    low, high = bracket_ns
    if not 0 < resolution_ns < high - low or low <= readpath.RISE_NS or HIGH_NS <= readpath.RISE_NS:
        raise NisotError(f"a bracket of {low:g} ns to {high:g} ns does not hold a resolution of {resolution_ns:g} ns")
    values = {
        "r_nominal": f"{read.r_nominal_ohm:.12g}", "iin_ua": f"{read.mirror.iin_ua:g}",
        "low_bit": f"{readpath.READS['low']:g}", "high_bit": f"{readpath.READS['high']:g}",
        "edge_ns": f"{readpath.EDGE_NS:g}", "rise_ns": f"{readpath.RISE_NS:g}", "high_ns": f"{HIGH_NS:g}",
        "decision_ns": f"{read.decision_ns:g}", "full_swing": f"{readpath.FULL_SWING:g}",
        "bracket_low_ns": f"{low:g}", "bracket_high_ns": f"{high:g}", "resolution_ns": f"{resolution_ns:g}",
        "step_ns": f"{readpath.STEP_NS:g}", "max_reads": f"{MAX_CYCLES:d}",
    }
    names = ["vdd", *values]
    lines = [".param " + " ".join(f"{name}={value}" for name, value in values.items()),
             ".csparam " + " ".join(f"{name}={{{name}}}" for name in names)]
    return "\n".join(lines) + "\n"


# RUN
def prepare(deck_path, netlist_path, folder, read, point, **search):
    """A run folder that ngspice can run by hand: the deck, the corner header, the cell and the parameters."""
    deck_text = files.read_text(deck_path, "precharge deck")
    netlist_text = files.read_text(netlist_path, "netlist")
    if f".subckt {read.cell} " not in netlist_text.lower():
        raise NisotError(f"{netlist_path} holds no subcircuit {read.cell}")
    if f" {read.cell}\n" not in deck_text:
        raise NisotError(f"{deck_path} does not instantiate {read.cell}")
    corner, temp, vdd = point
    folder = Path(folder)
    files.write_text(folder / ".spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    files.write_text(folder / "header.spice", spice.header(spice.corner(corner, vdd=vdd, temp=temp)))
    files.write_text(folder / CELL, netlist_text)
    files.write_text(folder / PARAMS, parameters(read, **search))
    files.write_text(folder / DECK, deck_text)
    return folder


def run(folder):
    """One ngspice process, one thread, on a prepared folder; returns the log and the CPU time of that process."""
    folder = Path(folder)
    log_path = folder / LOG
    with open(log_path, "w") as stream:
        try:
            process = subprocess.Popen([spice.ngspice_binary(), "-b", DECK], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise NisotError(f"cannot start ngspice in {folder} ({error})") from None

        # wait4 gives the CPU time of this process alone, where the points run side by side.
        timer = threading.Timer(TIMEOUT_S, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = files.read_text(log_path, "bench log")
    if process.returncode < 0:
        raise NisotError(f"ngspice did not finish the precharge bench in {folder} within {TIMEOUT_S} s")
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|fatal|singular matrix|timestep too small|failed|could not find", line)]
    if process.returncode != 0 or bad:
        raise NisotError(f"ngspice failed on the precharge bench in {folder} (exit {process.returncode}): "
                         f"{'; '.join(bad[:3]) or 'see ' + LOG}")
    return log, usage.ru_utime + usage.ru_stime


# BENCH OUTPUT
def _read(values, prefix):
    one_ns, zero_ns, one_v, zero_v, dout_v, doutb_v = (values[prefix + name] for name in
                                                        ("one_ns", "zero_ns", "one_v", "zero_v", "dout_v", "doutb_v"))
    return readpath.Read(0, 0.0, int(one_v < zero_v), one_ns, zero_ns, one_v, zero_v, dout_v, doutb_v,
                         one_v, zero_v, values["largest_ns"])


def parse(text):
    """Every cycle of the log. A garbled line, a bracket without a change or a log without its last line fails."""
    cycles, finished = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if line.strip() == DONE:
            finished = True
            continue
        if line.startswith(NO_CHANGE):
            order = line[len(NO_CHANGE):].strip().removeprefix("order=")
            name = ORDERS[int(order)][0] if order in ("0", "1") else f"order {order!r}"
            raise NisotError(f"the bracket holds no change from a wrong to a right read for {name.replace('_', ' ')} "
                             f"(bench log line {number})")
        if words[0] != "cycle":
            continue
        pairs = [word.split("=", 1) for word in words[1:]]
        if any(len(pair) != 2 for pair in pairs) or [key for key, _ in pairs] != list(FIELDS):
            raise NisotError(f"bench log line {number} is garbled: {line.strip()!r}")
        if not all(re.fullmatch(readpath.NUMBER, value) for _, value in pairs):
            raise NisotError(f"bench log line {number} holds a value that is not a number: {line.strip()!r}")
        values = {key: float(value) for key, value in pairs}
        if not all(math.isfinite(value) for value in values.values()):
            raise NisotError(f"bench log line {number} holds a value that is not finite: {line.strip()!r}")
        if values["order"] not in (0, 1) or values["phase"] not in range(len(PHASES)) or values["right"] not in (0, 1):
            raise NisotError(f"bench log line {number} has order {values['order']:g}, phase {values['phase']:g} "
                             f"and right {values['right']:g}")
        cycles.append(Cycle(int(values["order"]), int(values["phase"]), values["precharge_ns"], int(values["right"]),
                            _read(values, "first_"), _read(values, ""), values["drain_ns"], values["largest_ns"],
                            values["static_ua"], values["mean_ua"]))
    if not finished:
        raise NisotError(f"the bench log ends before '{DONE}', after {len(cycles)} cycles")
    return cycles


def _same(value, wanted):
    # The log prints six significant digits.
    return abs(value - wanted) <= 1e-5 * max(abs(wanted), 1.0)


def judge_cycle(cycle, vdd, limit_ns, step_ns=readpath.STEP_NS):
    """Whether the new bit was read right, by the readpath bench's rules; every other fault of the cycle fails."""
    name, old, new = ORDERS[cycle.order]
    where = f"{name.replace('_', ' ')} at {cycle.precharge_ns:g} ns ({PHASES[cycle.phase]})"
    first = readpath.judge_read(old, cycle.first, vdd, limit_ns)
    if not first.right:
        raise NisotError(f"{where}: the read of the old bit is wrong ({first.reason})")
    second = readpath.judge_read(new, cycle.second, vdd, limit_ns)
    if second.right != bool(cycle.right):
        raise NisotError(f"{where}: the deck judged the read {'right' if cycle.right else 'wrong'}, the read rules "
                         f"{'right' if second.right else 'wrong'} ({second.reason or 'no reason'})")
    limit = step_ns / 2 if cycle.phase in (5, 6) else step_ns
    if not 0 < cycle.largest_ns <= limit * (1 + 1e-6):
        raise NisotError(f"{where}: a step of {cycle.largest_ns:g} ns, more than {limit:g} ns")
    return second.right


def search(cycles, order, vdd, limit_ns, resolution_ns=RESOLUTION_NS, bracket_ns=BRACKET_NS):
    """Replays the bisection of one order from its cycles; any cycle out of its place voids the run."""
    name = ORDERS[order][0]
    low, high = bracket_ns
    mine = [cycle for cycle in cycles if cycle.order == order and cycle.phase < 7]
    if [cycle.phase for cycle in mine[:2]] != [0, 1]:
        raise NisotError(f"the bench did not read both ends of the bracket for {name.replace('_', ' ')}")
    ends = [judge_cycle(cycle, vdd, limit_ns) for cycle in _expect(mine[:2], (low, high))]
    if ends != [False, True]:
        raise NisotError(f"the bracket {low:g} ns to {high:g} ns holds no change from a wrong to a right read for "
                         f"{name.replace('_', ' ')}: the low end reads {_word(ends[0])}, the high end {_word(ends[1])}")

    position = 2
    while high - low > resolution_ns / 4 * (1 + 1e-9):
        if position >= len(mine) or mine[position].phase != 2:
            raise NisotError(f"the bisection for {name.replace('_', ' ')} stops at a bracket of {high - low:.4g} ns")
        middle = (low + high) / 2
        if judge_cycle(_expect([mine[position]], (middle,))[0], vdd, limit_ns):
            high = middle
        else:
            low = middle
        position += 1

    centre = (low + high) / 2
    last = mine[position:position + 4]
    if [cycle.phase for cycle in last] != [3, 4, 5, 6] or len(mine) != position + 4:
        raise NisotError(f"the bench did not read the last bracket at both steps for {name.replace('_', ' ')}")
    wanted = (centre - resolution_ns / 2, centre + resolution_ns / 2) * 2
    for cycle, right in zip(_expect(last, wanted), (False, True) * 2):
        if judge_cycle(cycle, vdd, limit_ns) != right:
            step = "half the step" if cycle.phase in (5, 6) else "the step"
            raise NisotError(f"at {step} the last bracket's end {cycle.precharge_ns:g} ns reads {_word(not right)} for "
                             f"{name.replace('_', ' ')}, so the step or the search sets the answer")
    return Search(name, wanted[1], wanted[0], last[1].drain_ns)


def _expect(cycles, times):
    for cycle, wanted in zip(cycles, times):
        if not _same(cycle.precharge_ns, wanted):
            raise NisotError(f"the {PHASES[cycle.phase]} of {ORDERS[cycle.order][0].replace('_', ' ')} reads "
                             f"{cycle.precharge_ns:g} ns where it should read {wanted:g} ns")
    return cycles


def _word(right):
    return "right" if right else "wrong"


def judge(text, vdd, limit_ns, resolution_ns=RESOLUTION_NS, bracket_ns=BRACKET_NS):
    """Both orders and the supply current of one point from its log."""
    cycles = parse(text)
    found = [search(cycles, order, vdd, limit_ns, resolution_ns, bracket_ns) for order in range(len(ORDERS))]
    least = max(item.least_ns for item in found)
    supply = [cycle for cycle in cycles if cycle.phase == 7]
    if [cycle.order for cycle in supply] != [0, 1] or cycles[-2:] != supply:
        raise NisotError("the bench did not run one cycle of each order for the supply current, last")
    for cycle in _expect(supply, (least, least)):
        if not judge_cycle(cycle, vdd, limit_ns):
            raise NisotError(f"{ORDERS[cycle.order][0].replace('_', ' ')} reads wrong at the least precharge time of "
                             f"{least:g} ns, above the time its own search found right")
    return {
        **{item.name + "_ns": round(item.least_ns, 4) for item in found},
        "least_precharge_ns": round(least, 4),
        "static_ua": round(max(cycle.static_ua for cycle in supply), 3),
        "mean_ua": round(max(cycle.mean_ua for cycle in supply), 3),
        "period_ns": round(least + HIGH_NS, 4),
        "drain_ns": {item.name: item.drain_ns for item in found},
    }


def point_run(deck_path, netlist_path, folder, read, point, **search_options):
    """Prepares, runs and judges one point; writes its record beside the run."""
    corner, temp, vdd = point
    prepare(deck_path, netlist_path, folder, read, point, **search_options)
    log, cpu_s = run(folder)
    found = judge(log, vdd, read.decision_ns, **search_options)
    record = {"corner": corner, "temp": temp, "vdd": vdd, **found, "cpu_s": round(cpu_s, 1)}
    files.write_text(Path(folder) / RECORD, json.dumps(record, indent=1) + "\n")
    return record


# HAND CHECK
def _small_run(lines, folder, name):
    return spice.figures(spice.run("\n".join(lines) + "\n", folder, name=name))


def hand_estimate(netlist_path, folder, read, point, order):
    """Least precharge time by hand: bit settles through R and C until it crosses ref, then the tail current
    slews the falling preamplifier output from vdd to the low level, with R, C and that output's charge
    taken from small-signal runs."""
    corner, temp, vdd = point
    _, old, new = ORDERS[order]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = files.read_text(files.write_text(folder / "header.spice",
                                              spice.header(spice.corner(corner, vdd=vdd, temp=temp))), "header")
    netlist = files.read_text(netlist_path, "netlist")
    falling = "amp_ref" if new == "high" else "amp_bit"
    frequency = 1e6
    omega = 2 * math.pi * frequency

    def state(bit):
        r_bit = readpath.READS[bit] * read.r_nominal_ohm
        lines = [f"{read.cell} small-signal state with {readpath.READS[bit]:g} R_nominal", header.rstrip("\n"),
                 netlist.rstrip("\n"), "vdd vdd 0 {vdd}", f"iin vdd iin {read.mirror.iin_ua:g}u",
                 f"rbit vdd bit {r_bit:.12g}", "vclk clk 0 0", "ibit 0 bit dc 0 ac 1",
                 f"xdut iin bit clk dout doutb vdd 0 {read.cell}",
                 f".option reltol={readpath.RELTOL:g} vntol=1e-9 abstol=1e-14",
                 ".control", "set numdgt=12", "op",
                 "let bit_v = v(bit)", "let ref_v = v(xdut.ref)", f"let low_v = v(xdut.{falling})",
                 "let tail_a = @m.xdut.xmat.msky130_fd_pr__nfet_g5v0d10v5[id]",
                 "print bit_v ref_v low_v tail_a",
                 f"ac lin 1 {frequency:g} {frequency:g}",
                 "let admittance = 1 / v(bit)",
                 "let bit_g = real(admittance)",
                 f"let bit_f = imag(admittance) / {omega:.12g}",
                 "print bit_g bit_f", ".endc", ".end"]
        found = _small_run(lines, folder, f"state_{bit}.sp")
        return {key: _positive(found, key, bit) for key in ("bit_v", "ref_v", "low_v", "tail_a", "bit_g", "bit_f")}

    before, after = state(old), state(new)

    # Falling output forced along its swing, in the state of the new bit
    count = 12
    r_bit = readpath.READS[new] * read.r_nominal_ohm
    swing = vdd - after["low_v"]
    lines = [f"{read.cell} capacitance of {falling} along its swing", header.rstrip("\n"), netlist.rstrip("\n"),
             "vdd vdd 0 {vdd}", f"iin vdd iin {read.mirror.iin_ua:g}u", f"rbit vdd bit {r_bit:.12g}", "vclk clk 0 0",
             f"xdut iin bit clk dout doutb vdd 0 {read.cell}", f"vforce xdut.{falling} 0 dc {vdd:g} ac 1",
             f".option reltol={readpath.RELTOL:g} vntol=1e-9 abstol=1e-14",
             ".control", "set numdgt=12", "let charge = 0", "let previous = 0", "let index = 0",
             f"while index le {count}",
             f"  let level = {vdd:.12g} - {swing:.12g} * index / {count}",
             "  alter vforce dc = level",
             f"  ac lin 1 {frequency:g} {frequency:g}",
             f"  let here = abs(imag(i(vforce))) / {omega:.12g}",
             "  if index gt 0",
             f"    let charge = charge + (here + previous) / 2 * {swing / count:.12g}",
             "  end",
             "  let previous = here",
             "  let index = index + 1",
             "  destroy all",
             "end",
             "print charge", ".endc", ".end"]
    charge = _positive(_small_run(lines, folder, "slew.sp"), "charge", falling)

    resistance = 1 / after["bit_g"]
    capacitance = (before["bit_f"] + after["bit_f"]) / 2
    step = before["bit_v"] - after["bit_v"]
    remaining = after["ref_v"] - after["bit_v"]
    if step * remaining <= 0 or abs(remaining) >= abs(step):
        raise NisotError(f"at {_label(point)} the drain does not cross ref between the two bits "
                         f"({before['bit_v']:.4g} V to {after['bit_v']:.4g} V, ref {after['ref_v']:.4g} V)")
    drain_s = resistance * capacitance * math.log(step / remaining)
    preamp_s = charge / after["tail_a"]
    return {
        "resistance_ohm": float(f"{resistance:.6g}"), "capacitance_f": float(f"{capacitance:.4g}"),
        "drain_step_v": round(step, 4), "drain_to_ref_v": round(remaining, 4), "drain_ns": round(1e9 * drain_s, 3),
        "preamp_output": falling, "preamp_swing_v": round(swing, 4), "preamp_charge_c": float(f"{charge:.4g}"),
        "tail_current_a": float(f"{after['tail_a']:.4g}"), "preamp_ns": round(1e9 * preamp_s, 3),
        "hand_ns": round(1e9 * (drain_s + preamp_s), 3),
    }


def _positive(found, name, where):
    value = spice.figure(found, name, f"hand check deck ({where})")
    if not value > 0:
        raise NisotError(f"the hand check deck ({where}) printed {name} = {value:g}, which must be positive")
    return value


def hand_check(netlist_path, folder, read, point, record):
    """The hand estimate for the order that sets the least precharge time, beside the simulated time."""
    order = max(range(len(ORDERS)), key=lambda index: record[ORDERS[index][0] + "_ns"])
    name = ORDERS[order][0]
    estimate = hand_estimate(netlist_path, folder, read, point, order)
    simulated = record[name + "_ns"]
    return {"corner": point[0], "temp": point[1], "vdd": point[2], "order": name, "simulated_ns": simulated,
            "simulated_drain_ns": record["drain_ns"][name], **estimate,
            "ratio": round(estimate["hand_ns"] / simulated, 4)}


def _label(point):
    corner, temp, vdd = point
    return f"{corner} {temp:g} degC {vdd:g} V"


# COMMAND
def describe(root="."):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True,
                              timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise NisotError(f"cannot name the commit ({error})") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise NisotError(f"cannot name the commit: {done.stderr.strip() or 'git printed nothing'}")
    return done.stdout.strip()


def _folder_name(point):
    corner, temp, vdd = point
    return f"{corner}_{temp:g}_{vdd:g}"


def command(arguments):
    read = design.load_read(arguments.read, design.load(arguments.design))
    if shutil.which("git") is None:
        raise NisotError("git is not on PATH, so the record cannot name its commit")
    commit = describe()
    work = Path(arguments.work)
    for path in (arguments.deck, arguments.netlist):
        if not Path(path).is_file():
            raise NisotError(f"{path} not found")
    if arguments.jobs < 1:
        raise NisotError(f"{arguments.jobs} jobs cannot run the points")

    def one(point):
        return point_run(arguments.deck, arguments.netlist, work / _folder_name(point), read, point)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(one, point) for point in POINTS]
        failures, records = [], []
        for point, future in zip(POINTS, futures):
            try:
                records.append(future.result())
            except NisotError as error:
                failures.append(f"{_label(point)}: {error}")
    if failures:
        raise NisotError("the precharge bench failed at " + "; ".join(failures))

    hand_record = next(record for record in records if (record["corner"], record["temp"], record["vdd"]) == HAND_POINT)
    hand = hand_check(arguments.netlist, work / f"hand_{_folder_name(HAND_POINT)}", read, HAND_POINT, hand_record)

    keys = ("corner", "temp", "vdd", "low_after_high_ns", "high_after_low_ns", "least_precharge_ns", "static_ua",
            "mean_ua", "period_ns")
    data = {"generated_by": GENERATOR, "commit": commit, "high_ns": HIGH_NS, "resolution_ns": RESOLUTION_NS,
            "points": [{key: record[key] for key in keys} for record in records], "hand_check": hand}
    files.write_text(arguments.output, json.dumps(data, indent=1) + "\n")

    print("| corner | temperature (degC) | VDD (V) | low after high (ns) | high after low (ns) | static (uA) | "
          "mean (uA) | period (ns) | CPU (s) |")
    for record in records:
        print(f"| {record['corner']} | {record['temp']:g} | {record['vdd']:.1f} | {record['low_after_high_ns']:.2f} | "
              f"{record['high_after_low_ns']:.2f} | {record['static_ua']:.1f} | {record['mean_ua']:.1f} | "
              f"{record['period_ns']:.2f} | {record['cpu_s']:.1f} |")
    agrees = HAND_BAND[0] <= hand["ratio"] <= HAND_BAND[1]
    order = hand["order"].replace("_", " ")
    print(f"hand check at {_label(HAND_POINT)}, {order}: {hand['hand_ns']:.1f} ns by hand "
          f"(drain {hand['drain_ns']:.2f} ns, preamplifier {hand['preamp_ns']:.1f} ns) against {hand['simulated_ns']:.2f} "
          f"ns simulated, ratio {hand['ratio']:.3f}, {'within' if agrees else 'OUTSIDE'} {HAND_BAND[0]:g} to "
          f"{HAND_BAND[1]:g}")
    print(f"wrote {arguments.output}")
    return 0 if agrees else 1
