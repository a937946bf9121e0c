import csv
import json
import math
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import design, files, spice
from .errors import NisotError

BRACKET = 0.4               # the search starts from R_nominal -/+ 40 %
RESOLUTION = 0.001          # and ends on a bracket 0.1 % of R_nominal wide
READS = {"low": 0.5, "high": 2.0}   # bits read at these multiples of R_nominal
RIGHT = {"low": 0, "high": 1}       # and the dout that each must give
FULL_SWING = 0.1            # within 10 % of the supply of either rail

# TIMING
EDGE_NS = 2.0               # 50 % point of the rising clock edge
RISE_NS = 0.1
STEP_NS = 0.05              # largest step from the start to the sampling instant
COARSE_NS = 0.5             # largest step after it
SETTLE_NS = 20.0            # the bisection reads the latch this long after the edge
TIMEOUT_S = 300
RELTOL = 1e-6

PHASES = ("low end", "high end", "bisection", "last bracket, low end", "last bracket, high end",
          "last bracket, low end at half step", "last bracket, high end at half step",
          "read of 0.5 R_nominal", "read of 2 R_nominal")
FIELDS = ("phase", "r", "decision", "one_ns", "zero_ns", "one_v", "zero_v", "dout_v", "doutb_v",
          "one_end_v", "zero_end_v", "largest_ns")
DONE = "readpath done"
NO_FLIP = "bracket holds no flip"
MAX_READS = 40
BENCH = "readpath"
ROW = "trip_resistance"
RECORD = "readpath.json"
NOMINAL_POINT = ("tt", 27.0, 3.0)   # where R_nominal is the balance of the two outputs
NOMINAL_TOLERANCE_OHM = 1e-3


@dataclass(frozen=True)
class Read:
    phase: int
    r_ohm: float
    decision: int           # 1 when one_n ends below zero_n
    one_ns: float           # one_n through half the supply after the edge, -1 if never
    zero_ns: float
    one_v: float            # at the sampling instant
    zero_v: float
    dout_v: float
    doutb_v: float
    one_end_v: float        # at the end of the run
    zero_end_v: float
    largest_ns: float       # largest step up to the sampling instant


@dataclass(frozen=True)
class Trip:
    r_trip_ohm: float
    error_pct: float
    low_ohm: float
    high_ohm: float
    low_decision: int


@dataclass(frozen=True)
class Decision:
    name: str
    right: bool
    decision_ns: float      # first latch output through half the supply; the run's length after the edge if none
    reason: str


# DECK
def _clock(vdd, window_end_ns, step_ns):
    """A clock whose corners set a breakpoint every step inside the window, so no step there is longer."""
    low_end, high_start = EDGE_NS - RISE_NS / 2, EDGE_NS + RISE_NS / 2
    count = int(round(window_end_ns / step_ns))
    grid = [step_ns * index for index in range(1, count + 1)]
    times = sorted({round(time, 6) for time in grid if time <= low_end or time >= high_start} | {low_end, high_start})
    points = ["0 0"] + [f"{time:.6g}n {0 if time <= low_end else vdd:g}" for time in times]
    return "vclk clk 0 pwl(" + " ".join(points) + ")"


# The resistance of each phase, and whether it runs at half the step
PHASE_READS = (
    ("r_low", False),
    ("r_high", False),
    ("(r_low + r_high) / 2", False),
    ("last_low", False),
    ("last_high", False),
    ("last_low", True),
    ("last_high", True),
    (f"{READS['low']:g} * r_nominal", False),
    (f"{READS['high']:g} * r_nominal", False),
)


def deck(netlist_text, header_text, read, vdd):
    """One ngspice run that searches R_trip, reads the last bracket at both steps and reads two bits."""
    nominal = read.r_nominal_ohm
    sample_ns = EDGE_NS + read.decision_ns
    stop_ns = EDGE_NS + SETTLE_NS
    if stop_ns <= sample_ns:
        raise NisotError(f"a decision time of {read.decision_ns:g} ns lies past the bench's {SETTLE_NS:g} ns")
    half_step = STEP_NS / 2
    lines = [
        f"{read.cell} readpath bench, R_trip by bisection on the bit resistor",
        header_text.rstrip("\n"),
        netlist_text.rstrip("\n"),
        "",
        "vdd vdd 0 {vdd}",
        f"iin vdd iin {read.mirror.iin_ua:g}u",
        f"rbit vdd bit {nominal:.10g}",
        _clock(vdd, sample_ns, STEP_NS),
        f"xdut iin bit clk dout doutb vdd 0 {read.cell}",
        "",
        "* A bracket of 0.1 % is 0.7 mV between the drains, below the default tolerances. Gear",
        "* integration is used because the trapezoidal rule rings after the clock edge and moves",
        "* decisions near the trip from one step to the next.",
        f".option method=gear reltol={RELTOL:g} vntol=1e-9 abstol=1e-14",
        "",
        "* The output latch starts holding 0 instead of its metastable balance.",
        f".nodeset v(dout)=0 v(doutb)={vdd:g}",
        "",
        ".control",
        f"let r_nominal = {nominal:.12g}",
        f"let r_low = {nominal * (1 - BRACKET):.12g}",
        f"let r_high = {nominal * (1 + BRACKET):.12g}",
        f"let resolution = {nominal * RESOLUTION:.12g}",
        "let last_low = 0",
        "let last_high = 0",
        f"let half = {vdd / 2:.12g}",
        f"let edge = {EDGE_NS * 1e-9:.12g}",
        f"let window_end = {sample_ns * 1e-9:.12g}",
        "let r = r_low",
        "let phase = 0",
        "let count = 0",
        "let decision = 0",
        "let low_decision = 0",
        "let high_decision = 0",
        "",
        f"while (phase lt {len(PHASE_READS)}) and (count lt {MAX_READS})",
    ]
    for phase, (value, _) in enumerate(PHASE_READS):
        lines += [f"  if phase eq {phase}", f"    let r = {value}", "  end"]
    halves = " or ".join(f"(phase eq {phase})" for phase, (_, half) in enumerate(PHASE_READS) if half)
    lines += [
        "  alter rbit = r",
        f"  if {halves}",
        f"    tran {half_step:g}n {stop_ns:g}n 0 {half_step:g}n",
        "  else",
        f"    tran {STEP_NS:g}n {stop_ns:g}n 0 {COARSE_NS:g}n",
        "  end",
        "",
        "  * FIRST LATCH OUTPUT THROUGH HALF THE SUPPLY",
        "  let n = length(time)",
        "  let index = vector(n)",
        "  let after = time gt edge",
        "  let one = v(xdut.one_n)",
        "  let zero = v(xdut.zero_n)",
        "  let one_ns = -1",
        "  let zero_ns = -1",
        "  let first = vecmin(index + 2 * n * (1 - after * (one lt half)))",
        "  if first lt n",
        "    let one_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (one[first - 1] - half) "
        "/ (one[first - 1] - one[first]) - edge)",
        "  end",
        "  let first = vecmin(index + 2 * n * (1 - after * (zero lt half)))",
        "  if first lt n",
        "    let zero_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (zero[first - 1] - half) "
        "/ (zero[first - 1] - zero[first]) - edge)",
        "  end",
        "",
        "  * SAMPLING INSTANT AND END OF THE RUN",
        f"  meas tran one_v find v(xdut.one_n) at={sample_ns:g}n",
        f"  meas tran zero_v find v(xdut.zero_n) at={sample_ns:g}n",
        f"  meas tran dout_v find v(dout) at={sample_ns:g}n",
        f"  meas tran doutb_v find v(doutb) at={sample_ns:g}n",
        "  let one_end_v = one[n - 1]",
        "  let zero_end_v = zero[n - 1]",
        "  let decision = one_end_v lt zero_end_v",
        "",
        "  * LARGEST STEP FROM THE START TO THE SAMPLING INSTANT",
        "  let steps = time[1, n - 1] - time[0, n - 2]",
        "  let largest_ns = 1e9 * vecmax(steps * (time[1, n - 1] le window_end))",
        "  echo read phase=$&phase r=$&r decision=$&decision one_ns=$&one_ns zero_ns=$&zero_ns one_v=$&one_v "
        "zero_v=$&zero_v dout_v=$&dout_v doutb_v=$&doutb_v one_end_v=$&one_end_v zero_end_v=$&zero_end_v "
        "largest_ns=$&largest_ns",
        "",
        "  * NEXT PHASE",
        "  if phase eq 0",
        "    let low_decision = decision",
        "  end",
        "  if phase eq 1",
        "    let high_decision = decision",
        "    if low_decision eq high_decision",
        f"      echo {NO_FLIP}",
        f"      let phase = {len(PHASE_READS)}",
        "    end",
        "  end",
        "  if phase eq 2",
        "    if decision eq low_decision",
        "      let r_low = r",
        "    else",
        "      let r_high = r",
        "    end",
        "  else",
        "    let phase = phase + 1",
        "  end",
        "",
        "  * The bisection goes on to a quarter of the resolution, and the last bracket is the",
        "  * resolution centred on it, so that neither of its ends lies where the simulator's",
        "  * own error decides.",
        "  if phase eq 2",
        "    if r_high - r_low le resolution / 4",
        "      let last_low = (r_low + r_high - resolution) / 2",
        "      let last_high = (r_low + r_high + resolution) / 2",
        "      let phase = 3",
        "    end",
        "  end",
        "  let count = count + 1",
        "  destroy all",
        "end",
        f"if phase eq {len(PHASE_READS)}",
        f"  echo {DONE}",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# BENCH OUTPUT
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text):
    """Every read line of the log; a garbled one is an error, and a log without the last line is one too."""
    reads, finished, no_flip = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if line.strip() == DONE:
            finished = True
            continue
        if line.strip() == NO_FLIP:
            no_flip = True
            continue
        if words[0] != "read":
            continue
        pairs = [word.split("=", 1) for word in words[1:]]
        if any(len(pair) != 2 for pair in pairs) or [key for key, _ in pairs] != list(FIELDS):
            raise NisotError(f"bench log line {number} is garbled: {line.strip()!r}")
        if not all(re.fullmatch(NUMBER, value) for _, value in pairs):
            raise NisotError(f"bench log line {number} holds a value that is not a number: {line.strip()!r}")
        values = [float(value) for _, value in pairs]
        if not all(math.isfinite(value) for value in values):
            raise NisotError(f"bench log line {number} holds a value that is not finite: {line.strip()!r}")
        phase, decision = values[0], values[2]
        if phase not in range(len(PHASES)) or decision not in (0, 1):
            raise NisotError(f"bench log line {number} has phase {phase:g} and decision {decision:g}")
        reads.append(Read(int(phase), values[1], int(decision), *values[3:]))
    if no_flip:
        return reads, "no flip"
    if not finished:
        raise NisotError(f"the bench log ends before '{DONE}', after {len(reads)} reads")
    return reads, "done"


def _same(value, wanted):
    # The log prints six significant digits.
    return abs(value - wanted) <= 1e-5 * abs(wanted)


def _resolved(read, vdd):
    low, high = sorted((read.one_end_v, read.zero_end_v))
    return low < FULL_SWING * vdd and high > (1 - FULL_SWING) * vdd


def trip(reads, status, r_nominal, vdd):
    """R_trip from the reads, replaying the bisection; any read out of its place voids the run."""
    low, high = r_nominal * (1 - BRACKET), r_nominal * (1 + BRACKET)
    resolution = r_nominal * RESOLUTION
    if len(reads) < 2 or [read.phase for read in reads[:2]] != [0, 1]:
        raise NisotError(f"the bench did not read both ends of the bracket ({len(reads)} reads)")
    for read, wanted in zip(reads[:2], (low, high)):
        _expect(read, wanted, vdd)
    low_decision, high_decision = reads[0].decision, reads[1].decision
    if low_decision == high_decision or status == "no flip":
        raise NisotError(f"the bracket {low:.6g} to {high:.6g} ohm holds no flip: both ends read {low_decision}")

    position = 2
    while high - low > resolution / 4 * (1 + 1e-9):
        if position >= len(reads) or reads[position].phase != 2:
            raise NisotError(f"the bisection stops at a bracket of {100 * (high - low) / r_nominal:.3g} % of R_nominal")
        read, middle = reads[position], (low + high) / 2
        _expect(read, middle, vdd)
        if read.decision == low_decision:
            low = middle
        else:
            high = middle
        position += 1

    centre = (low + high) / 2
    last = reads[position:position + 4]
    if [read.phase for read in last] != [3, 4, 5, 6]:
        raise NisotError("the bench did not read the last bracket at both steps")
    ends = (centre - resolution / 2, centre + resolution / 2) * 2
    for read, wanted, side in zip(last, ends, (low_decision, high_decision) * 2):
        _expect(read, wanted, vdd)
        if read.decision != side:
            step = "half the step" if read.phase in (5, 6) else "the step"
            raise NisotError(f"at {step} the last bracket's end {wanted:.6g} ohm reads {read.decision} where the "
                             f"bisection found {side}, so the step or the search sets the answer")
    position += 4
    if len(reads) != position + 2 or [read.phase for read in reads[position:]] != [7, 8]:
        raise NisotError(f"the bench log holds {len(reads)} reads, expected {position + 2}")
    return Trip(centre, 100 * (centre - r_nominal) / r_nominal, *ends[:2], low_decision)


def _expect(read, wanted, vdd):
    if not _same(read.r_ohm, wanted):
        raise NisotError(f"the {PHASES[read.phase]} read {read.r_ohm:g} ohm where it should read {wanted:g} ohm")
    if not _resolved(read, vdd):
        raise NisotError(f"the latch did not resolve at {read.r_ohm:g} ohm")


def check_steps(reads):
    for read in reads:
        limit = STEP_NS / 2 if read.phase in (5, 6) else STEP_NS
        if not 0 < read.largest_ns <= limit * (1 + 1e-6):
            raise NisotError(f"the {PHASES[read.phase]} at {read.r_ohm:g} ohm took a step of {read.largest_ns:g} ns "
                             f"before the sampling instant, more than {limit:g} ns")


def judge_read(name, read, vdd, limit_ns):
    """Whether a read of a known bit is right, and how long the latch took to decide it."""
    expected = RIGHT[name]
    crossings = {side: time for side, time in (("one", read.one_ns), ("zero", read.zero_ns)) if time >= 0}
    if crossings:
        first = min(crossings, key=crossings.get)
        decision_ns = crossings[first]
    else:
        first, decision_ns = None, SETTLE_NS

    low, high = FULL_SWING * vdd, (1 - FULL_SWING) * vdd
    falls, stays = (read.one_v, read.zero_v) if expected else (read.zero_v, read.one_v)
    rises, clears = (read.dout_v, read.doutb_v) if expected else (read.doutb_v, read.dout_v)
    wanted_side = "one" if expected else "zero"
    if first is None:
        reason = "neither latch output crosses half the supply"
    elif first != wanted_side:
        reason = f"{first}_n falls first, so the bit reads {1 - expected}"
    elif not (falls < low and stays > high):
        reason = f"one_n {read.one_v:.3g} V and zero_n {read.zero_v:.3g} V at the sampling instant"
    elif not (rises > high and clears < low):
        reason = f"dout {read.dout_v:.3g} V and doutb {read.doutb_v:.3g} V at the sampling instant"
    elif decision_ns > limit_ns:
        reason = f"decided after {decision_ns:.3g} ns"
    else:
        reason = ""
    return Decision(name, not reason, decision_ns, reason)


# RUN
def run(netlist_path, header_path, folder, read, vdd):
    netlist_text = files.read_text(netlist_path, "netlist")
    header_text = files.read_text(header_path, "corner header")
    if f".subckt {read.cell} " not in netlist_text.lower():
        raise NisotError(f"{netlist_path} holds no subcircuit {read.cell}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / ".spiceinit", "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    files.write_text(folder / "readpath.sp", deck(netlist_text, header_text, read, vdd))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([spice.ngspice_binary(), "-b", "readpath.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise NisotError(f"ngspice did not finish the readpath bench within {TIMEOUT_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log = done.stdout + done.stderr
    files.write_text(folder / "readpath.log", log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*error|fatal|singular matrix|timestep too small|failed", line)]
    if done.returncode != 0 or bad:
        raise NisotError(f"ngspice failed on the readpath bench (exit {done.returncode}): "
                         f"{'; '.join(bad[:3]) or 'see readpath.log'}")
    return log, cpu_s


def judge(log, read, vdd):
    reads, status = parse(log)
    found = trip(reads, status, read.r_nominal_ohm, vdd)
    check_steps(reads)
    decisions = [judge_read(name, reads[-2 + index], vdd, read.decision_ns) for index, name in enumerate(READS)]
    return found, decisions, reads


def figures(found, decisions):
    lines = [f"trip_error_pct = {found.error_pct:.6g}"]
    for item in decisions:
        lines.append(f"read_{item.name}_right = {int(item.right)}")
    for item in decisions:
        lines.append(f"decision_{item.name}_ns = {item.decision_ns:.6g}")
    return "\n".join(lines)


def _detail(folder, found, decisions, reads, cpu_s):
    lines = ["# Readpath bench", "",
             f"R_trip {found.r_trip_ohm:.6g} ohm, {found.error_pct:+.4f} % of R_nominal, "
             f"last bracket {found.low_ohm:.6g} to {found.high_ohm:.6g} ohm; ngspice CPU {cpu_s:.1f} s", "",
             "| read | R_bit (ohm) | decision | one_n falls (ns) | zero_n falls (ns) | largest step (ns) |",
             "|---|---|---|---|---|---|"]
    for item in reads:
        lines.append(f"| {PHASES[item.phase]} | {item.r_ohm:.6g} | {item.decision} | {item.one_ns:.4g} | "
                     f"{item.zero_ns:.4g} | {item.largest_ns:.3g} |")
    lines += ["", "| bit | right | decision time (ns) | reason |", "|---|---|---|---|"]
    lines += [f"| {item.name} | {int(item.right)} | {item.decision_ns:.4g} | {item.reason} |" for item in decisions]
    files.write_text(Path(folder) / "readpath.md", "\n".join(lines) + "\n")


def bench(netlist_path, header_path, folder, read, vdd, point):
    """The trip and the two reads at one point; writes readpath.md and readpath.json beside the run."""
    log, cpu_s = run(netlist_path, header_path, folder, read, vdd)
    found, decisions, reads = judge(log, read, vdd)
    _detail(folder, found, decisions, reads, cpu_s)
    record = {
        "corner": point[0], "temp": point[1], "vdd": point[2],
        "trip_error_pct": float(f"{found.error_pct:.6g}"), "r_trip_ohm": found.r_trip_ohm, "cpu_s": round(cpu_s, 2),
        "reads": {item.name: {"right": int(item.right), "decision_ns": float(f"{item.decision_ns:.6g}"),
                              "reason": item.reason} for item in decisions},
    }
    files.write_text(Path(folder) / RECORD, json.dumps(record, indent=1) + "\n")
    return found, decisions, record


# HAND CHECKS
def _small_run(lines, folder, name):
    text = spice.run("\n".join(lines) + "\n", folder, name=name)
    return spice.figures(text)


def operating_point(netlist_path, header_path, folder, read, vdd, r_bit, iin_ua=None):
    """Branch currents and the reference's own resistance with the bit resistor at r_bit, clock low."""
    iin_ua = read.mirror.iin_ua if iin_ua is None else iin_ua
    lines = [f"{read.cell} operating point", files.read_text(header_path, "corner header").rstrip("\n"),
             files.read_text(netlist_path, "netlist").rstrip("\n"),
             "vdd vdd 0 {vdd}", f"iin vdd iin {iin_ua:.12g}u", f"rbit vdd bit {r_bit:.12g}", "vclk clk 0 0",
             f"xdut iin bit clk dout doutb vdd 0 {read.cell}",
             f".option reltol={RELTOL:g} vntol=1e-9 abstol=1e-14",
             f".nodeset v(dout)=0 v(doutb)={vdd:g}",
             ".control", "set numdgt=12", "op",
             "let i_bit_a = abs(@rbit[i])",
             "let i_ref_a = abs(@r.xdut.xrref.rbody[i])",
             "let r_ref_ohm = (v(vdd) - v(xdut.ref)) / i_ref_a",
             "print i_bit_a i_ref_a r_ref_ohm"]
    names = ["i_bit_a", "i_ref_a", "r_ref_ohm"]
    if read.tracking is not None:
        device = "@m.xdut.xmt.msky130_fd_pr__nfet_g5v0d10v5"
        lines += [f"let mt_a = abs({device}[id])", f"let mt_vds = {device}[vds]", f"let mt_vdsat = {device}[vdsat]",
                  "let track_v = v(xdut.track)", "print mt_a mt_vds mt_vdsat track_v"]
        names += ["mt_a", "mt_vds", "mt_vdsat", "track_v"]
    found = _small_run(lines + [".endc", ".end"], folder, "op.sp")
    return {name: _finite(found, name) for name in names}


def balance_ohm(branches):
    """The bit resistance at which both drains sit at the same voltage."""
    return branches["r_ref_ohm"] * branches["i_ref_a"] / branches["i_bit_a"]


def fixed_point(evaluate, start, tolerance=NOMINAL_TOLERANCE_OHM, passes=8):
    """The bit resistance that equals the balance of its own operating point."""
    value = start
    for _ in range(passes):
        found = evaluate(value)
        if abs(found - value) <= tolerance:
            return found
        value = found
    raise NisotError(f"the balance does not settle within {tolerance:g} ohm in {passes} operating points")


def balance_at(netlist_path, folder, read, point, iin_ua=None):
    """The balance at one corner, temperature and supply, with the bit resistor at the balance."""
    corner, temp, vdd = point
    folder = Path(folder)
    header = files.write_text(folder / "header.spice", spice.header(spice.corner(corner, vdd=vdd, temp=temp)))
    last = {}

    def evaluate(r_bit):
        last.update(operating_point(netlist_path, header, folder, read, vdd, r_bit, iin_ua))
        return balance_ohm(last)

    return fixed_point(evaluate, read.r_nominal_ohm), last


def nominal_ohm(netlist_path, folder, read):
    """R_nominal: R_ref I_ref / I_bit at tt 27 degC and 3.0 V, with the bit resistor at that value."""
    return balance_at(netlist_path, folder, read, NOMINAL_POINT)[0]


def drain_capacitances(read, header_path, folder, frequency_hz=1e6):
    """Capacitance that the reference puts on ref and the dummy on bit, from one small-signal run."""
    reference, dummy = read.reference, read.dummy
    lines = ["res_high_po capacitance on the drains", files.read_text(header_path, "corner header").rstrip("\n"),
             "vdd vdd 0 {vdd}",
             f"xr ref vdd 0 sky130_fd_pr__res_high_po W={reference.w_um:g} L={reference.l_um:g} mult=1 m=1",
             f"xd bit bit 0 sky130_fd_pr__res_high_po W={dummy.w_um:g} L={dummy.l_um:g} mult=1 m=1",
             "vref ref 0 dc 0 ac 1", "vbit bit 0 dc 0 ac 1",
             ".control", "set numdgt=12", f"ac lin 1 {frequency_hz:g} {frequency_hz:g}",
             f"let on_ref_f = abs(imag(i(vref))) / {2 * math.pi * frequency_hz:.12g}",
             f"let on_bit_f = abs(imag(i(vbit))) / {2 * math.pi * frequency_hz:.12g}",
             "print on_ref_f on_bit_f", ".endc", ".end"]
    found = _small_run(lines, folder, "capacitance.sp")
    return _finite(found, "on_ref_f"), _finite(found, "on_bit_f")


def _finite(found, name):
    if name not in found or not math.isfinite(found[name]) or found[name] <= 0:
        raise NisotError(f"the run printed no positive {name}")
    return found[name]


# CHECKS
def problems(record, limit_ns):
    """Every wrong or late read decision of one point's record."""
    found = []
    for name in READS:
        item = record["reads"][name]
        if not item["right"]:
            found.append(f"read decision is wrong for {READS[name]:g} R_nominal ({item['reason']})")
        elif item["decision_ns"] > limit_ns:
            found.append(f"read decision of {READS[name]:g} R_nominal takes {item['decision_ns']:.4g} ns, "
                         f"more than {limit_ns:g} ns")
    return found


def _label(point):
    corner, temp, vdd = point
    return f"{corner} {temp:g} degC {vdd:g} V"


def _load_record(path):
    try:
        record = json.loads(Path(path).read_text())
        point = (str(record["corner"]), float(record["temp"]), float(record["vdd"]))
        float(record["trip_error_pct"])
        for name in READS:
            item = record["reads"][name]
            if item["right"] not in (0, 1) or not math.isfinite(float(item["decision_ns"])):
                raise ValueError(f"read {name} holds {item}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NisotError(f"{path} is not a readpath record ({error})") from None
    return point, record


def _expected_points(limits_path, row):
    data = files.read_toml(limits_path, "limits file")
    rows = [spec for spec in data.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise NisotError(f"{limits_path} holds {len(rows)} rows named {row}")
    at = rows[0].get("at", {})
    temps, vdds = at.get("temp"), at.get("vdd")
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not temps or not vdds or not corners:
        raise NisotError(f"{limits_path}: the row {row} names no corners, temperatures or supplies")
    temps = temps if isinstance(temps, list) else [temps]
    vdds = vdds if isinstance(vdds, list) else [vdds]
    return {(corner, float(temp), float(vdd)) for corner in corners for temp in temps for vdd in vdds}


def _run_values(values_path, row):
    """The values that sign-off recorded for the row, by point."""
    where = re.compile(r"(\S+) temp=(\S+) vdd=(\S+)")
    found = {}
    try:
        with open(values_path, newline="") as stream:
            for entry in csv.DictReader(stream):
                if entry.get("row") != row:
                    continue
                match = where.fullmatch(entry.get("where", ""))
                if not match:
                    raise NisotError(f"{values_path}: cannot read the point '{entry.get('where')}'")
                found[(match[1], float(match[2]), float(match[3]))] = float(entry["value"])
    except OSError as error:
        raise NisotError(f"cannot read {values_path} ({error})") from None
    except (ValueError, KeyError, csv.Error) as error:
        raise NisotError(f"{values_path} is garbled ({error})") from None
    return found


def check_run(run_folder, limits_path, read, row=ROW):
    """Holds every point of the last sign-off run of the readpath bench to its read decisions."""
    run_folder = Path(run_folder)
    expected = _expected_points(limits_path, row)
    values = _run_values(run_folder / "spec" / "values.csv", row)
    records = {}
    for path in sorted((run_folder / "spec" / BENCH).glob(f"*/{RECORD}")):
        point, record = _load_record(path)
        if point in records:
            raise NisotError(f"two records of the readpath bench at {_label(point)}")
        records[point] = record

    lines, failed = [], False
    for point in sorted(expected | set(values) | set(records)):
        label = _label(point)
        record = records.get(point)
        if point not in expected:
            found = ["the specification names no such point"]
        elif point not in values:
            found = ["sign-off recorded no trip_error_pct here"]
        elif record is None:
            found = [f"no {RECORD} from the bench here"]
        elif abs(record["trip_error_pct"] - values[point]) > 1e-6 * max(1.0, abs(values[point])):
            found = [f"the record reads {record['trip_error_pct']:g} % where sign-off recorded {values[point]:g} %"]
        else:
            found = problems(record, read.decision_ns)
        failed |= bool(found)
        reads = "" if record is None else "  ".join(
            f"{name} bit {'right' if record['reads'][name]['right'] else 'WRONG'} in {record['reads'][name]['decision_ns']:.3g} ns"
            for name in READS)
        lines.append(f"{label:24} {'FAIL' if found else 'pass'}  {reads}" + "".join(f"\n    {item}" for item in found))
    verdict = "FAIL" if failed else "PASS"
    lines.append(f"{verdict}: {len(expected)} points, read decisions within {read.decision_ns:g} ns")
    return not failed, "\n".join(lines)


def load(arguments):
    return design.load_read(arguments.read, design.load(arguments.design))


def _bench_env(name):
    return files.environment(name, "readpath")


def command(arguments):
    read = load(arguments)
    vdd = float(_bench_env("SIGNOFF_VDD"))
    point = (_bench_env("SIGNOFF_CORNER"), float(_bench_env("SIGNOFF_TEMP")), vdd)
    found, decisions, _ = bench(_bench_env("SIGNOFF_NETLIST"), _bench_env("SIGNOFF_HEADER"),
                                _bench_env("SIGNOFF_DIR"), read, vdd, point)
    print(figures(found, decisions))
    return 0


def point_command(arguments):
    """The bench at one point outside sign-off, held to its read decisions."""
    read = load(arguments)
    point = (arguments.corner, arguments.temp, arguments.vdd)
    where = spice.corner(arguments.corner, vdd=arguments.vdd, temp=arguments.temp)
    passive = getattr(arguments, "passive", "corner")
    name = f"{point[0]}_{point[1]:g}_{point[2]:g}"
    if passive != "corner":
        # A crossing: the transistors of one corner with the passives of another.
        where = spice.with_passive(where, passive)
        name += f"_res_{passive}"
    folder = Path(arguments.work) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = files.write_text(folder / "header.spice", spice.header(where))
    found, decisions, record = bench(arguments.netlist, header, folder, read, arguments.vdd, point)
    print(figures(found, decisions))
    found = problems(record, read.decision_ns)
    for item in found:
        print(f"{_label(point)}: {item}")
    return 1 if found else 0


def nominal_command(arguments):
    read = load(arguments)
    value = nominal_ohm(arguments.netlist, arguments.work, read)
    print(f"r_nominal_ohm = {value:.2f}   # declared {read.r_nominal_ohm:.2f}")
    return 0


def balance_command(arguments):
    """The balance against R_nominal at one point for each bias current given."""
    read = load(arguments)
    point = (arguments.corner, arguments.temp, arguments.vdd)
    bad = [iin_ua for iin_ua in arguments.iin if not iin_ua > 0]
    if bad:
        raise NisotError(f"a bias current of {bad[0]:g} uA is not positive")
    for iin_ua in arguments.iin:
        value, branches = balance_at(arguments.netlist, Path(arguments.work) / f"iin_{iin_ua:g}", read, point, iin_ua)
        line = (f"{_label(point)} iin {iin_ua:g} uA: balance {value:.2f} ohm, "
                f"{100 * (value - read.r_nominal_ohm) / read.r_nominal_ohm:+.3f} % of R_nominal")
        if "mt_a" in branches:
            line += (f"; MT {1e6 * branches['mt_a']:.2f} uA, {100 * branches['mt_a'] / branches['i_ref_a']:.1f} % of "
                     f"I_ref, V(track) {branches['track_v']:.3f} V, VDS {branches['mt_vds']:.3f} V against VDSAT "
                     f"{branches['mt_vdsat']:.3f} V")
        print(line)
    return 0


def check_command(arguments):
    passed, text = check_run(arguments.run_folder, arguments.limits, load(arguments))
    print(text)
    return 0 if passed else 1
