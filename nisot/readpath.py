import json
import math
import os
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

# DECK AND RUN FOLDER
DECK = Path(__file__).resolve().parent.parent / "benches" / "readpath.sp"
HEADER = "header.spice"
CELL = "cell.spice"
POINT = "point.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

PHASES = ("low end", "high end", "bisection", "last bracket, low end", "last bracket, high end",
          "last bracket, low end at half step", "last bracket, high end at half step",
          "read of 0.5 R_nominal", "read of 2 R_nominal")
FIELDS = ("phase", "r", "decision", "one_ns", "zero_ns", "one_v", "zero_v", "dout_v", "doutb_v",
          "one_end_v", "zero_end_v", "largest_ns")
SETTINGS = ("supply", "bias_ua", "r_nominal", "bracket", "resolution", "edge_ns", "rise_ns", "step_ns", "coarse_ns",
            "settle_ns", "sample_ns", "max_reads")
DONE = "readpath done"
NO_FLIP = "bracket holds no flip"
MAX_READS = 40
BENCH = "readpath"
RECORD = "readpath.json"
NOMINAL_POINT = ("tt", 27.0, 3.0)   # where R_nominal is the balance of the two outputs
NOMINAL_TOLERANCE_OHM = 1e-3

# SIGN-OFF ENVIRONMENT
# Every variable that signoff 1.6c sets for a command bench, found by running one that
# printed its environment; SIGNOFF_SEED is empty outside a mismatch sample. Each parameter
# of a row's at = {...} adds SIGNOFF_<NAME>, and this bench takes only the bias current.
SIGNOFF_USED = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR")
SIGNOFF_UNUSED = ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT")
BIAS_VARIABLE = "SIGNOFF_IIN_UA"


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


def settings(text):
    """The settings line that the deck prints before its first read, as numbers."""
    lines = [line.strip() for line in text.splitlines() if line.split()[:1] == ["settings"]]
    if len(lines) != 1:
        raise NisotError(f"the bench log holds {len(lines)} settings lines, expected 1")
    pairs = [word.split("=", 1) for word in lines[0].split()[1:]]
    if any(len(pair) != 2 for pair in pairs) or [key for key, _ in pairs] != list(SETTINGS):
        raise NisotError(f"the bench's settings line is garbled: {lines[0]!r}")
    if not all(re.fullmatch(NUMBER, value) for _, value in pairs):
        raise NisotError(f"the bench's settings line holds a value that is not a number: {lines[0]!r}")
    return {key: float(value) for key, value in pairs}


def check_settings(found, read, vdd, iin_ua):
    """The deck ran with the bench's own constants and the point's supply, bias and R_nominal."""
    wanted = {"supply": vdd, "bias_ua": iin_ua, "r_nominal": read.r_nominal_ohm, "bracket": BRACKET,
              "resolution": RESOLUTION, "edge_ns": EDGE_NS, "rise_ns": RISE_NS, "step_ns": STEP_NS,
              "coarse_ns": COARSE_NS, "settle_ns": SETTLE_NS, "sample_ns": EDGE_NS + read.decision_ns,
              "max_reads": MAX_READS}
    for key, value in wanted.items():
        if not _same(found[key], value):
            raise NisotError(f"the deck ran with {key} = {found[key]:g} where the bench wants {value:g}")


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
def bias_of(read, iin_ua):
    """The bias current of a run: the one given, or the design's own."""
    iin_ua = read.mirror.iin_ua if iin_ua is None else iin_ua
    if isinstance(iin_ua, bool) or not isinstance(iin_ua, (int, float)) or not math.isfinite(iin_ua) or iin_ua <= 0:
        raise NisotError(f"a bias current of {iin_ua!r} uA is not a positive finite number")
    return float(iin_ua)


def point_text(read, iin_ua, label):
    return f"* {label}\n.param bias_ua={iin_ua:.12g} r_nominal={read.r_nominal_ohm:.12g} decision_ns={read.decision_ns:.12g}\n"


def prepare(netlist_path, header_path, folder, read, iin_ua, label):
    """The run folder that the deck includes: corner header, cell netlist and the point's parameters."""
    netlist_text = files.read_text(netlist_path, "netlist")
    header_text = files.read_text(header_path, "corner header")
    if f".subckt {read.cell} " not in netlist_text.lower():
        raise NisotError(f"{netlist_path} holds no subcircuit {read.cell}")
    deck_text = files.read_text(DECK, "readpath deck")
    instances = [line.split() for line in deck_text.splitlines() if line.lower().startswith("xdut ")]
    if len(instances) != 1 or instances[0][-1] != read.cell:
        raise NisotError(f"{DECK} does not instantiate {read.cell} as xdut")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Under signoff the header already lies in the run folder, and stays as signoff wrote it.
    if Path(header_path).resolve() != (folder / HEADER).resolve():
        files.write_text(folder / HEADER, header_text)
    files.write_text(folder / CELL, netlist_text)
    files.write_text(folder / POINT, point_text(read, iin_ua, label))
    files.write_text(folder / ".spiceinit", SPICEINIT)
    return folder


def run(netlist_path, header_path, folder, read, vdd, iin_ua=None, label="readpath point"):
    folder = prepare(netlist_path, header_path, folder, read, bias_of(read, iin_ua), label)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([spice.ngspice_binary(), "-b", str(DECK)], cwd=folder, capture_output=True,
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


def judge(log, read, vdd, iin_ua=None):
    check_settings(settings(log), read, vdd, bias_of(read, iin_ua))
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


def _detail(folder, found, decisions, reads, cpu_s, label):
    lines = ["# Readpath bench", "", f"{label}.", "",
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


def label(point, iin_ua=None, sample=None):
    corner, temp, vdd = point[:3]
    text = f"{corner} {temp:g} degC {vdd:g} V"
    if iin_ua is not None:
        text += f" {iin_ua:g} uA"
    if sample is not None:
        text += f" sample {sample}"
    return text


def bench(netlist_path, header_path, folder, read, vdd, point, iin_ua=None, sample=None):
    """The trip and the two reads at one point at iin_ua, or the design's bias; writes readpath.md and readpath.json."""
    iin_ua = bias_of(read, iin_ua)
    where = label(point, iin_ua, sample)
    log, cpu_s = run(netlist_path, header_path, folder, read, vdd, iin_ua, where)
    found, decisions, reads = judge(log, read, vdd, iin_ua)
    _detail(folder, found, decisions, reads, cpu_s, where)
    record = {
        "corner": point[0], "temp": point[1], "vdd": point[2], "iin_ua": iin_ua, "sample": sample,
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


def load(arguments):
    return design.load_read(arguments.read, design.load(arguments.design))


# SIGN-OFF'S POINT
def _number(environ, name):
    text = environ[name]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise NisotError(f"{name} = {text!r} is not a finite number")
    return value


def signoff_point(read, environ=None):
    """The point of a signoff run from its environment; a variable that the bench does not know fails."""
    environ = os.environ if environ is None else environ
    known = SIGNOFF_USED + SIGNOFF_UNUSED + (BIAS_VARIABLE,)
    unknown = sorted(name for name in environ if name.startswith("SIGNOFF_") and name not in known)
    if unknown:
        raise NisotError(f"signoff sets {', '.join(unknown)}, a parameter that the readpath bench does not use")
    for name in SIGNOFF_USED:
        if name not in environ or (not environ[name] and name != "SIGNOFF_SEED"):
            raise NisotError(f"{name} is not set; the readpath bench runs under signoff run or signoff sim")

    point = (environ["SIGNOFF_CORNER"], _number(environ, "SIGNOFF_TEMP"), _number(environ, "SIGNOFF_VDD"))
    iin_ua = None
    if BIAS_VARIABLE in environ:
        iin_ua = _number(environ, BIAS_VARIABLE)
        if iin_ua <= 0:
            raise NisotError(f"{BIAS_VARIABLE} = {environ[BIAS_VARIABLE]!r} is not a positive bias current")
    seed = environ["SIGNOFF_SEED"]
    if seed and not re.fullmatch(r"[1-9]\d*", seed):
        raise NisotError(f"SIGNOFF_SEED = {seed!r} is not a sample number")
    return point, bias_of(read, iin_ua), int(seed) if seed else None


def command(arguments):
    read = load(arguments)
    point, iin_ua, sample = signoff_point(read)
    found, decisions, _ = bench(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"],
                                read, point[2], point, iin_ua, sample)
    print(figures(found, decisions))
    return 0


def point_command(arguments):
    """The bench at one point outside sign-off, held to its read decisions."""
    read = load(arguments)
    point = (arguments.corner, arguments.temp, arguments.vdd)
    where = spice.corner(arguments.corner, vdd=arguments.vdd, temp=arguments.temp)
    passive = getattr(arguments, "passive", "corner")
    name = f"{point[0]}_{point[1]:g}_{point[2]:g}"
    if getattr(arguments, "iin", None) is not None:
        name += f"_iin_{arguments.iin:g}"
    if passive != "corner":
        # A crossing: the transistors of one corner with the passives of another.
        where = spice.with_passive(where, passive)
        name += f"_res_{passive}"
    folder = Path(arguments.work) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = files.write_text(folder / "header.spice", spice.header(where))
    iin_ua = getattr(arguments, "iin", None)
    found, decisions, record = bench(arguments.netlist, header, folder, read, arguments.vdd, point, iin_ua)
    print(figures(found, decisions))
    found = problems(record, read.decision_ns)
    for item in found:
        print(f"{label(point, record['iin_ua'])}: {item}")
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
        line = (f"{label(point)} iin {iin_ua:g} uA: balance {value:.2f} ohm, "
                f"{100 * (value - read.r_nominal_ohm) / read.r_nominal_ohm:+.3f} % of R_nominal")
        if "mt_a" in branches:
            line += (f"; MT {1e6 * branches['mt_a']:.2f} uA, {100 * branches['mt_a'] / branches['i_ref_a']:.1f} % of "
                     f"I_ref, V(track) {branches['track_v']:.3f} V, VDS {branches['mt_vds']:.3f} V against VDSAT "
                     f"{branches['mt_vdsat']:.3f} V")
        print(line)
    return 0

