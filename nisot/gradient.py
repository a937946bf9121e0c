import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import alpha, centroids, design, files, mirror, spice
from .errors import NisotError
from .netlist import instances, offset_gates, subckt
from .mirror import DIRECTIONS, Point

OFFSET_CELL = "gradient_offsets"
EXTRACTION = Path("cells", "{cell}", "rc", "flat.res.ext")
SEARCH_LEVELS = 6
POSITION_TOLERANCE_UM = 0.02

# Iout moves by about 1 nA of 20 uA across the directions, so every op converges far below that
TIGHT = ".option reltol=1e-9 abstol=1e-15 vntol=1e-12"
ROUT_HALF_V = 0.05

# Magic names a piece of a split net NET__labelKxtN, and the same node labelK.tN in its .res.ext file
PIECE = re.compile(r"^(?P<net>.+?)__(?P<label>label\d+x)(?P<piece>[tn]\d+)$")


# LAYOUT DEVICES
GROUPS = {                  # (gate, diffusion nets) -> the mirror device whose bias a finger takes
    ("bias", ("bias", "vss")): "1",
    ("bias", ("mid", "vss")): "2",
    ("iin", ("bias", "iin")): "3",
    ("iin", ("iout", "mid")): "4",
}


def group_of(device):
    if device.dummy:
        return "dummy"
    key = (device.gate, tuple(device.diffusion))
    if key not in GROUPS:
        raise NisotError(f"a device at ({device.x_um:.3f}, {device.y_um:.3f}) um with gate {device.gate} and "
                         f"diffusion {device.diffusion} is none of the mirror's devices")
    return GROUPS[key]


def corners_of(layout_devices):
    """The devices on the square: the four bottom halves of a quad, or 1, 2, 3 and 4 of a plain mirror."""
    bottom = [device for device in layout_devices if group_of(device) in ("1", "2")]
    counts = {name: sum(group_of(device) == name for device in layout_devices) for name in ("1", "2", "3", "4")}
    if counts == {"1": 2, "2": 2, "3": 1, "4": 1}:
        return bottom
    if counts == {"1": 1, "2": 1, "3": 1, "4": 1}:
        return [device for device in layout_devices if group_of(device) != "dummy"]
    raise NisotError(f"the layout holds {counts} devices of the groups 1, 2, 3 and 4, neither a quad nor a plain mirror")


# EXTRACTED DEVICES
@dataclass(frozen=True)
class Placed:
    """One transistor of the extracted netlist with the layout transistor it was found to be."""
    instance: str           # name in the extracted netlist
    device: str             # mirror device whose bias it takes (1, 2, 3, 4) or "dummy"
    x_um: float             # channel centroid in the layout
    y_um: float
    length_um: float


def net_of(node):
    """The net of a node of the extracted netlist; only a trailing piece suffix is stripped."""
    found = PIECE.match(node)
    return found["net"] if found else node


def magic_node(node):
    found = PIECE.match(node)
    return f"{found['label']}.{found['piece']}" if found else None


def find_extraction(start, cell, levels=SEARCH_LEVELS):
    """Magic's .res.ext file of the cell from the sign-off run that made the netlist, found above start."""
    folder = Path(start).resolve()
    for _ in range(levels):
        candidate = folder / str(EXTRACTION).format(cell=cell)
        if candidate.is_file():
            return candidate
        folder = folder.parent
    raise NisotError(f"no {str(EXTRACTION).format(cell=cell)} within {levels} folders above {start}; the bench needs "
                     "the resistance extraction of the sign-off run to place the extracted devices")


def extracted_points(path):
    """A corner in um of every channel of a .res.ext file, keyed by the set of its terminal nodes."""
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"extraction file {path} not found")
    unit = None
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            try:
                unit = float(words[3]) / 1e8
            except (IndexError, ValueError):
                raise NisotError(f"{path}:{number}: scale line is not 'scale r c l': {line!r}") from None
        elif words[0] == "device":
            if unit is None:
                raise NisotError(f"{path}:{number}: a device before the scale line")
            try:
                x, y = float(words[3]), float(words[4])
            except (IndexError, ValueError):
                raise NisotError(f"{path}:{number}: device line without a position: {line!r}") from None
            nodes = frozenset(re.findall(r'"([^"]+)"', line))
            if len(nodes) < 2:
                raise NisotError(f"{path}:{number}: device line without its terminal nodes: {line!r}")
            if nodes in found:
                raise NisotError(f"{path}:{number}: two devices on the nodes {sorted(nodes)}")
            found[nodes] = (x * unit, y * unit)
    if not found:
        raise NisotError(f"{path}: no device lines")
    return found


def _holds(finger, x, y, tolerance):
    xs = [corner[0] for corner in finger.channel]
    ys = [corner[1] for corner in finger.channel]
    return min(xs) - tolerance <= x <= max(xs) + tolerance and min(ys) - tolerance <= y <= max(ys) + tolerance


def place(netlist_text, cell, points, layout_devices):
    """Each transistor of the extracted netlist matched to the layout by the position of its channel.

    The .res.ext file gives a corner of each extracted channel; the layout transistor whose channel
    holds that corner is the same transistor, and its nets must agree.
    """
    pins, body = subckt(netlist_text, cell)
    nodes = {word for line in body for word in line.split()[1:] if "=" not in word} | set(pins)
    placed, taken = [], set()
    for instance in instances(netlist_text, cell).values():
        name = instance.name
        magic = [magic_node(node) for node in instance.nodes]
        if None in magic:
            raise NisotError(f"{name}: terminal on a node that is no piece of a net ({' '.join(instance.nodes)})")
        key = frozenset(magic)
        if key not in points:
            raise NisotError(f"{name}: no device of the extraction file sits on the nodes {sorted(key)}")
        x, y = points[key]
        matches = [(device, finger) for device in layout_devices for finger in device.fingers
                   if _holds(finger, x, y, POSITION_TOLERANCE_UM)]
        if len(matches) != 1:
            raise NisotError(f"{name}: {len(matches)} layout transistors at ({x:.3f}, {y:.3f}) um, expected one")
        device, finger = matches[0]
        if (finger.x_um, finger.y_um) in taken:
            raise NisotError(f"{name}: the layout transistor at ({finger.x_um:.3f}, {finger.y_um:.3f}) um is taken twice")
        taken.add((finger.x_um, finger.y_um))
        drain, gate, source, bulk = (net_of(node) for node in instance.nodes)
        if (gate, tuple(sorted((drain, source))), bulk) != (finger.gate, tuple(finger.diffusion), finger.body):
            raise NisotError(f"{name}: nets {drain} {gate} {source} {bulk} in the netlist, but gate {finger.gate}, "
                             f"diffusion {finger.diffusion} and body {finger.body} in the layout")
        for net in {drain, gate, source, bulk}:
            if net not in nodes:
                raise NisotError(f"{name}: the net {net} has no bare piece in the netlist")
        placed.append(Placed(instance.name, group_of(device), finger.x_um, finger.y_um, finger.length_um))
    return sorted(placed, key=lambda item: (item.device, -item.y_um, item.x_um))


# FIELD AND OFFSETS
def steps(placed, layout_devices, direction, span_c=mirror.SPAN_C):
    """Temperature step of every placed transistor; the corner devices span span_c along the direction."""
    corners = corners_of(layout_devices)
    positions = {f"corner {index}": (device.x_um, device.y_um) for index, device in enumerate(corners)}
    positions |= {item.instance: (item.x_um, item.y_um) for item in placed}
    field = mirror.field(positions, direction, span_c, tuple(f"corner {index}" for index in range(len(corners))))
    return {item.instance: field[item.instance] for item in placed}


def alpha_fits(model, point, reach):
    """The alpha fit of each device at its bias, over steps that reach its own largest step.

    The cascodes sit up to about 18 degC from the run's temperature, so their fit reaches past the
    usual 15 degC and never extrapolates. A step past the tables' temperature grid fails in the fit.
    """
    devices = model.small_signal(point, point.vdd - mirror.OUTPUT_BELOW_VDD, fit_alpha=False)
    table = model.table(point.corner)
    fits = {}
    for name, largest in sorted(reach.items()):
        extra = math.ceil(largest)
        grid = sorted(set(alpha.STEPS_C) | ({-extra, extra} if extra > max(alpha.STEPS_C) else set()))
        device = devices[name]
        fits[name] = alpha.fit(table, model.size(name).l_um, point.temp_c, device.vsb, device.vds, device.vgs, grid)
    return fits


def offsets_of(model, point, placed, cases):
    """Gate offset of every active transistor in every case, each case a step for each instance."""
    active = [item for item in placed if item.device != "dummy"]
    reach = {}
    for item in active:
        largest = max(abs(case[item.instance]) for case in cases.values())
        reach[item.device] = max(reach.get(item.device, 0.0), largest)
    fits = alpha_fits(model, point, reach)
    return {(label, item.instance): fits[item.device].offset(case[item.instance])
            for label, case in cases.items() for item in active}


def offsets(model, point, placed, layout_devices, span_c=mirror.SPAN_C):
    """Gate offset of every placed transistor in every direction, from the alpha fit at its device's bias."""
    cases = {direction: steps(placed, layout_devices, direction, span_c) for direction in DIRECTIONS}
    return offsets_of(model, point, placed, cases)


# DECK
def _tag(label):
    # ngspice keeps vector names in lower case
    return f"direction_{label}" if isinstance(label, int) else re.sub(r"\W", "_", str(label)).lower()


def deck(netlist_text, cell, placed, found, iin_ua, vdd, labels=tuple(DIRECTIONS), rout=False, polarity=None):
    """Every case as gate offsets on the extracted netlist, at Vout = VDD - 0.5 V.

    Each offset is in its device's own sense, and the writer turns it into a gate shift of the
    device's polarity. With rout, each case also runs 50 mV below and above that Vout.
    """
    active = [item.instance for item in placed if item.device != "dummy"]
    vout = vdd - mirror.OUTPUT_BELOW_VDD
    lines = ["gradient bench: each case as gate offsets on the extracted netlist", netlist_text.strip(),
             offset_gates(netlist_text, cell, active, OFFSET_CELL, polarity).strip(), TIGHT, "",
             f"vdd vdd 0 {vdd:g}", f"iin vdd iin {iin_ua:g}u", f"vout iout 0 {vout:g}",
             f"xdut iin iout vdd 0 {OFFSET_CELL}", "", ".control", "option numdgt=12"]
    shifts = (("", 0.0), ("_low", -ROUT_HALF_V), ("_high", ROUT_HALF_V)) if rout else (("", 0.0),)
    for label in ("uniform",) + tuple(labels):
        for name in active:
            value = 0.0 if label == "uniform" else found[(label, name)]
            lines.append(f"alter v.xdut.voffset_{name.lower()} dc = {value:.12e}")
        for suffix, shift in shifts:
            lines += [f"alter vout dc = {vout + shift:.6g}", "op", f"let iout_{_tag(label)}{suffix} = -i(vout)",
                      f"print iout_{_tag(label)}{suffix}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def changes_pct(figures, iin_ua, labels=tuple(DIRECTIONS)):
    """(Iout of each case - Iout uniform) / Iin in %."""
    uniform = spice.figure(figures, "iout_uniform", "gradient deck")
    return {label: 100 * (spice.figure(figures, f"iout_{_tag(label)}", "gradient deck") - uniform) / (iin_ua * 1e-6)
            for label in labels}


def routs_mohm(figures, labels):
    found = {}
    for label in ("uniform",) + tuple(labels):
        low, high = (spice.figure(figures, f"iout_{_tag(label)}{suffix}", "gradient deck")
                     for suffix in ("_low", "_high"))
        if high == low:
            raise NisotError(f"Iout of case {label} does not change over 100 mV")
        found[label] = 2 * ROUT_HALF_V / (high - low) / 1e6
    return found


def errors_pct(figures, iin_ua):
    return {direction: abs(change) for direction, change in changes_pct(figures, iin_ua).items()}


# BENCH
def bench(netlist_path, header_path, folder, gds_path, cell, tables_folder, design_path, corner, temp_c, vdd,
          extraction=None):
    """The extra error of every direction at one corner, temperature and supply, on the extracted netlist."""
    netlist_text = files.read_text(netlist_path, "extracted netlist")
    header_text = files.read_text(header_path, "corner header")
    mirror_design = design.load(design_path)
    layout_devices = centroids.devices(gds_path)
    points = extracted_points(extraction or find_extraction(folder, cell))
    placed = place(netlist_text, cell, points, layout_devices)

    point = Point(corner, float(temp_c), float(vdd))
    model = mirror.load(mirror_design, tables_folder, [corner])
    found = offsets(model, point, placed, layout_devices)
    text = deck(netlist_text, cell, placed, found, mirror_design.iin_ua, point.vdd, polarity=mirror_design.polarity)
    log = spice.run(spice.with_header(text, header_text), folder, name="gradient.sp")
    errors = errors_pct(spice.figures(log), mirror_design.iin_ua)
    _write_detail(folder, point, placed, layout_devices, found, errors)
    return errors


def _write_detail(folder, point, placed, layout_devices, found, errors):
    lines = [f"# Gradient bench at {point.label}", "", "| direction | extra error (%) |", "|---|---|"]
    lines += [f"| {direction} | {errors[direction]:.6f} |" for direction in DIRECTIONS]
    lines += ["", "| instance | device | x (um) | y (um) | " + " | ".join(f"dT {d}" for d in DIRECTIONS) + " |",
              "|---|---|---|---|" + "---|" * len(DIRECTIONS)]
    table = {direction: steps(placed, layout_devices, direction) for direction in DIRECTIONS}
    for item in placed:
        cells = " | ".join(f"{table[direction][item.instance]:.2f}" for direction in DIRECTIONS)
        lines.append(f"| {item.instance} | {item.device} | {item.x_um:.3f} | {item.y_um:.3f} | {cells} |")
    files.write_text(Path(folder) / "gradient.md", "\n".join(lines) + "\n")


def _bench_env(name):
    return files.environment(name, "gradient")


def command(arguments):
    folder = Path(_bench_env("SIGNOFF_DIR"))
    errors = bench(_bench_env("SIGNOFF_NETLIST"), _bench_env("SIGNOFF_HEADER"), folder, arguments.gds,
                   arguments.cell, arguments.tables, arguments.design, _bench_env("SIGNOFF_PROCESS"),
                   _bench_env("SIGNOFF_TEMP"), _bench_env("SIGNOFF_VDD"))
    print(f"extra_error_pct = {max(errors.values()):.9g}")
    return 0
