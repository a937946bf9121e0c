import math
from dataclasses import dataclass
from pathlib import Path

from . import files
from .errors import NisotError

LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0)
FINGER_BIN_UM = (7.0, 15.0)     # the kit's nfet_g5v0d10v5 bin that holds the finger width
MAX_FINGERS = 20
VARIANTS = ("quad", "plain")
POLARITIES = ("nmos", "pmos")
PLAIN_CELLS = {"nmos": "cascode_plain", "pmos": "cascode_plain_pmos"}   # Figure 1(a) of the paper, from the same design file
PLAIN_CELL = PLAIN_CELLS["nmos"]
KIT_DEVICES = {"nmos": "sky130_fd_pr__nfet_g5v0d10v5", "pmos": "sky130_fd_pr__pfet_g5v0d10v5"}
BIAS_RESISTOR = "sky130_fd_pr__res_high_po"   # the pmos input branch's resistor from the gate net to iin


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers

    def widened(self, ratio):
        """The same device with each finger widened by ratio, at the same L and finger count."""
        return Device(self.w_um * ratio, self.l_um, self.fingers)


@dataclass(frozen=True)
class Resistor:
    w_um: float
    l_um: float
    model: str = "res_high_po"


@dataclass(frozen=True)
class Mirror:
    cell: str
    iin_ua: float
    finger_w_um: float
    half: Device          # one half of device 1 or 2
    cascode: Device       # device 3 or 4
    source: str
    polarity: str = "nmos"
    resistor: object = None     # Resistor of the pmos input branch, None for nmos

    @property
    def kit_device(self):
        return KIT_DEVICES[self.polarity]

    @property
    def plain_cell(self):
        return PLAIN_CELLS[self.polarity]

    @property
    def bottom_w_um(self):
        return 2 * self.half.w_um

    @property
    def bottom(self):
        """Device 1 or 2 drawn whole, as in the plain mirror."""
        return Device(self.bottom_w_um, self.half.l_um, 2 * self.half.fingers)

    def cell_name(self, variant):
        if variant == "quad":
            return self.cell
        if variant == "plain":
            return self.plain_cell
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(VARIANTS)}")

    @property
    def source_name(self):
        return _source_name(self.source)


def _source_name(source):
    """The design file as generated views name it, relative to the working folder where it can be."""
    path = Path(source)
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            path = Path(path.name)
    return path.as_posix()


def _number(table, key, where):
    if key not in table:
        raise NisotError(f"{where}: missing value '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NisotError(f"{where}: '{key}' must be a number, got {value!r}")
    if value <= 0:
        raise NisotError(f"{where}: '{key}' must be positive, got {value}")
    return float(value)


def _fingers(width, finger_w, where):
    count = width / finger_w
    if abs(count - round(count)) > 1e-9 or round(count) < 1:
        raise NisotError(f"{where}: width {width:g} um is not a whole number of {finger_w:g} um fingers")
    if round(count) > MAX_FINGERS:
        raise NisotError(f"{where}: {round(count)} fingers is more than {MAX_FINGERS}")
    return int(round(count))


def _length(length, where):
    if not any(abs(length - allowed) < 1e-9 for allowed in LENGTHS_UM):
        allowed = ", ".join(f"{value:g}" for value in LENGTHS_UM)
        raise NisotError(f"{where}: L = {length:g} um is not one of the table lengths ({allowed} um)")
    return length


def _cell(table, where):
    cell = table.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise NisotError(f"{where}: 'cell' must be a plain name, got {cell!r}")
    return cell


def _polarity(table, where):
    if "polarity" not in table:
        raise NisotError(f"{where}: missing value 'polarity' (one of {', '.join(POLARITIES)})")
    polarity = table["polarity"]
    if polarity not in POLARITIES:
        raise NisotError(f"{where}: 'polarity' must be one of {', '.join(POLARITIES)}, got {polarity!r}")
    return polarity


def _bias_resistor(data, polarity, path):
    """The pmos input branch's resistor; an nmos mirror has none."""
    if polarity == "nmos":
        if "resistor" in data:
            raise NisotError(f"{path}: an nmos mirror has no [resistor]")
        return None
    if "resistor" not in data:
        raise NisotError(f"{path}: a pmos mirror needs [resistor], the {BIAS_RESISTOR} of its input branch")
    resistor = _resistor(data, "resistor", path)
    if resistor.w_um < RESISTOR_LEAST_W_UM:
        raise NisotError(f"{path} [resistor]: W = {resistor.w_um:g} um is below the kit's least {RESISTOR_LEAST_W_UM:g} um")
    return resistor


def load(path):
    path = Path(path)
    data = files.read_toml(path, "design file")
    for section in ("mirror", "bottom", "cascode"):
        _table(data, section, path)

    mirror = data["mirror"]
    cell = _cell(mirror, f"{path} [mirror]")
    polarity = _polarity(mirror, f"{path} [mirror]")
    if cell in PLAIN_CELLS.values():
        raise NisotError(f"{path} [mirror]: '{cell}' is the name of a plain mirror drawn beside the quad")
    iin = _number(mirror, "iin_ua", f"{path} [mirror]")
    finger_w = _number(mirror, "finger_w_um", f"{path} [mirror]")
    low, high = FINGER_BIN_UM
    if not low <= finger_w <= high:
        raise NisotError(f"{path} [mirror]: finger width {finger_w:g} um lies outside the kit's {low:g} to {high:g} um bin")

    where = f"{path} [bottom]"
    bottom_w = _number(data["bottom"], "w_um", where)
    bottom_l = _length(_number(data["bottom"], "l_um", where), where)
    half = Device(bottom_w / 2, bottom_l, _fingers(bottom_w / 2, finger_w, where + " half"))

    where = f"{path} [cascode]"
    cascode_w = _number(data["cascode"], "w_um", where)
    cascode_l = _length(_number(data["cascode"], "l_um", where), where)
    cascode = Device(cascode_w, cascode_l, _fingers(cascode_w, finger_w, where))

    return Mirror(cell, iin, finger_w, half, cascode, str(path), polarity, _bias_resistor(data, polarity, path))


# READ PATH
READ_DEVICES = ("amp_tail", "amp_input", "amp_load", "amp_cross", "latch_tail", "latch_input", "latch_nmos",
                "latch_pmos", "latch_reset", "inverter_nmos", "inverter_pmos", "nor_nmos", "nor_pmos")
FET_LIMITS_UM = (0.42, 0.5)   # least W and L of the kit's g5v0d10v5 devices
RESISTOR_LEAST_W_UM = 0.35
TRACKING_OUTPUTS = ("bit", "ref")
TRACKING_GATES = ("bias", "iin")
TRACKING_RESISTORS = ("res_high_po", "res_xhigh_po")


@dataclass(frozen=True)
class Tracking:
    output: str               # drain of MT, bit or ref
    gate: str                 # gate of MT, bias or iin
    device: Device            # MT, in an isolated p-well with its body on its source
    resistor: Resistor        # RT, from the source of MT to vss


@dataclass(frozen=True)
class ReadPath:
    cell: str
    mirror: Mirror
    ratio: float              # I(ref) / I(bit)
    r_nominal_ohm: float
    decision_ns: float
    reference: Resistor
    dummy: Resistor
    devices: dict             # each name of READ_DEVICES -> Device, one finger
    tracking: object          # Tracking, or None for a plain reference
    source: str

    @property
    def bit_half(self):
        return self.mirror.half

    @property
    def ref_half(self):
        return self.mirror.half.widened(self.ratio)

    @property
    def bit_cascode(self):
        return self.mirror.cascode

    @property
    def ref_cascode(self):
        return self.mirror.cascode.widened(self.ratio)

    @property
    def source_name(self):
        return _source_name(self.source)


def _table(data, section, path):
    if not isinstance(data.get(section), dict):
        raise NisotError(f"{path}: missing section [{section}]")
    return data[section]


def _resistor(data, section, path):
    where = f"{path} [{section}]"
    table = _table(data, section, path)
    return Resistor(_number(table, "w_um", where), _number(table, "l_um", where))


def _tracking(data, path):
    if "tracking" not in data:
        return None
    table = _table(data, "tracking", path)
    where = f"{path} [tracking]"
    unknown = sorted(set(table) - {"output", "gate", "device", "resistor"})
    if unknown:
        raise NisotError(f"{where}: unknown {unknown}")
    output, gate = table.get("output"), table.get("gate")
    if output not in TRACKING_OUTPUTS:
        raise NisotError(f"{where}: 'output' must be one of {', '.join(TRACKING_OUTPUTS)}, got {output!r}")
    if gate not in TRACKING_GATES:
        raise NisotError(f"{where}: 'gate' must be one of {', '.join(TRACKING_GATES)}, got {gate!r}")

    device = table.get("device")
    if not isinstance(device, dict):
        raise NisotError(f"{where}: 'device' must be a table with w_um, l_um and fingers")
    w_um = _number(device, "w_um", f"{where} device")
    l_um = _number(device, "l_um", f"{where} device")
    fingers = device.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
        raise NisotError(f"{where} device: 'fingers' must be a whole number from 1 to {MAX_FINGERS}, got {fingers!r}")
    least_w, least_l = FET_LIMITS_UM
    if w_um / fingers < least_w or l_um < least_l:
        raise NisotError(f"{where} device: a finger of W = {w_um / fingers:g} um, L = {l_um:g} um is below the "
                         f"kit's least {least_w:g} um by {least_l:g} um")

    resistor = table.get("resistor")
    if not isinstance(resistor, dict):
        raise NisotError(f"{where}: 'resistor' must be a table with model, w_um and l_um")
    model = resistor.get("model")
    if model not in TRACKING_RESISTORS:
        raise NisotError(f"{where} resistor: 'model' must be one of {', '.join(TRACKING_RESISTORS)}, got {model!r}")
    resistor_w = _number(resistor, "w_um", f"{where} resistor")
    if resistor_w < RESISTOR_LEAST_W_UM:
        raise NisotError(f"{where} resistor: W = {resistor_w:g} um is below the kit's least {RESISTOR_LEAST_W_UM:g} um")
    return Tracking(output, gate, Device(w_um, l_um, fingers),
                    Resistor(resistor_w, _number(resistor, "l_um", f"{where} resistor"), model))


def load_read(path, mirror):
    """The read path's design file; its mirror devices are those of the mirror design given."""
    path = Path(path)
    data = files.read_toml(path, "design file")
    read = _table(data, "read", path)
    where = f"{path} [read]"
    cell = _cell(read, where)
    if cell in (mirror.cell, *PLAIN_CELLS.values()):
        raise NisotError(f"{where}: '{cell}' is the name of a mirror cell")
    if mirror.polarity != "nmos":
        raise NisotError(f"{where}: the read path is drawn with an nmos mirror, and {mirror.source_name} is {mirror.polarity}")
    ratio = _number(read, "ratio", where)
    r_nominal = _number(read, "r_nominal_ohm", where)
    decision = _number(read, "decision_ns", where)

    # The reference output keeps the fingers and L of the bit output, so its finger must stay in the bin.
    low, high = FINGER_BIN_UM
    for name, device in (("half", mirror.half), ("cascode", mirror.cascode)):
        finger = device.finger_w_um * ratio
        if not low - 1e-9 <= finger <= high + 1e-9:
            raise NisotError(f"{where}: ratio {ratio:g} gives the reference {name} a {finger:g} um finger, "
                             f"outside the kit's {low:g} to {high:g} um bin")

    reference = _resistor(data, "reference", path)
    dummy = _resistor(data, "dummy", path)

    table = _table(data, "devices", path)
    unknown = sorted(set(table) - set(READ_DEVICES))
    missing = [name for name in READ_DEVICES if name not in table]
    if unknown or missing:
        raise NisotError(f"{path} [devices]: unknown {unknown}, missing {missing}")
    devices = {}
    least_w, least_l = FET_LIMITS_UM
    for name in READ_DEVICES:
        entry = table[name]
        if not isinstance(entry, dict):
            raise NisotError(f"{path} [devices]: '{name}' must be a table with w_um and l_um")
        w_um = _number(entry, "w_um", f"{path} [devices] {name}")
        l_um = _number(entry, "l_um", f"{path} [devices] {name}")
        if w_um < least_w or l_um < least_l:
            raise NisotError(f"{path} [devices] {name}: W = {w_um:g} um, L = {l_um:g} um is below the kit's "
                             f"least {least_w:g} um by {least_l:g} um")
        devices[name] = Device(w_um, l_um, 1)

    return ReadPath(cell, mirror, ratio, r_nominal, decision, reference, dummy, devices, _tracking(data, path),
                    str(path))
