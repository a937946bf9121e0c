import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import NisotError

LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0)
FINGER_BIN_UM = (7.0, 15.0)     # the kit's nfet_g5v0d10v5 bin that holds the finger width
MAX_FINGERS = 20
VARIANTS = ("quad", "plain")
PLAIN_CELL = "cascode_plain"    # Figure 1(a) of the paper, drawn from the same design file


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclass(frozen=True)
class Mirror:
    cell: str
    iin_ua: float
    finger_w_um: float
    half: Device          # one half of device 1 or 2
    cascode: Device       # device 3 or 4
    source: str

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
            return PLAIN_CELL
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(VARIANTS)}")

    @property
    def source_name(self):
        """The design file as generated views name it, relative to the working folder where it can be."""
        path = Path(self.source)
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


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"design file {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NisotError(f"{path}: not readable as TOML ({error})") from None

    for section in ("mirror", "bottom", "cascode"):
        if not isinstance(data.get(section), dict):
            raise NisotError(f"{path}: missing section [{section}]")

    mirror = data["mirror"]
    cell = mirror.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise NisotError(f"{path} [mirror]: 'cell' must be a plain name, got {cell!r}")
    if cell == PLAIN_CELL:
        raise NisotError(f"{path} [mirror]: '{cell}' is the name of the plain mirror drawn beside the quad")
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

    return Mirror(cell, iin, finger_w, half, cascode, str(path))
