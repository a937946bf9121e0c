import math
from dataclasses import dataclass

from .design import MAX_FINGERS
from .errors import NisotError

GRID_UM = 0.005

# Magic's own names for the thick-oxide taps and their contacts
P_TAP, P_TAP_CONTACT = "mvpsubstratepdiff", "mvpsubstratepcontact"
N_TAP, N_TAP_CONTACT = "mvnsubstratendiff", "mvnsubstratencontact"
PAINT_ORDER = ("dnwell", "nwell", "pwell", P_TAP, N_TAP, "locali", "metal1", "metal2",
               "viali", P_TAP_CONTACT, N_TAP_CONTACT, "m2contact")

# GENERATOR GEOMETRY
# Offsets of the kit generator's nfet_g5v0d10v5 cell (guard 0, gate contact on top only),
# read from the GDS it writes. The cell origin is the middle of the gate array, and the
# diffusion sits 0.155 um below it because the bottom poly contact is left out.
DIFF_DROP = 0.155
CONTACT_PITCH_EXTRA = 0.29      # finger pitch is L + 0.29
DIFF_BEYOND_STRIP = 0.145       # diffusion edge past the outer contact centre
STRIP_HALF = 0.115              # half width of the generator's source and drain metal 1
GATE_STRIP = (0.16, 0.39)       # gate metal 1 above the top of the diffusion
GATE_STRIP_INSET = 0.02

# The pfet_g5v0d10v5 cell of the same generator has the same finger pitch and strips, but its
# diffusion sits 0.18 um below the origin and its gate metal runs 0.205 um to 0.435 um above it.
PFET_DIFF_DROP = 0.18
PFET_GATE_STRIP = (0.205, 0.435)

# The kit generator's res_high_po cells (guard 0) are centred on the origin. The poly runs 2.08 um
# past each end of the drawn length, and each head holds its contacts and li over the last 2.16 um
# and metal 1, 0.1 um narrower than the resistor, from 0.03 um to 2.135 um in from the end.
RESISTOR_GENERATORS = {0.35: "sky130::sky130_fd_pr__res_high_po_0p35", 0.69: "sky130::sky130_fd_pr__res_high_po_0p69",
                       1.41: "sky130::sky130_fd_pr__res_high_po_1p41", 2.85: "sky130::sky130_fd_pr__res_high_po_2p85",
                       5.73: "sky130::sky130_fd_pr__res_high_po_5p73"}
RESISTOR_HEADS = 4.16
RESISTOR_HEAD = 2.16
RESISTOR_HEAD_METAL = (0.03, 2.135)
RESISTOR_HEAD_METAL_INSET = 0.05

# RULES USED BY THE WIRING
SLOT_GAP = 0.82                 # diffusion to diffusion across a slot edge
RING_INSIDE = 0.41              # device diffusion to the inner edge of a p+ tap ring
STRIP_OVERLAP = 0.1
STRIP_JOIN = 0.3                # a wire's overlap on the top of a generator strip or on the end of its gate strip
DRAIN_VIA_DROP = 0.2            # drain via pad below the top of the diffusion, clear of the gate metal
TAP = 0.53                      # tap strip of a ring
TAP_CONTACT = 0.17              # licon.1
TAP_INSET = 0.18
LI = 0.33                       # li.5 on both sides of a tap contact
LI_PAST_CONTACT = 0.08          # li.5, li past the ends of a row of tap contacts
WIRE = 0.5                      # metal 1 track
COLUMN = 0.38                   # metal 2 column
VIA = 0.26                      # Magic's via1 width (via.1a + 2 * via.4a)
VIA_PAD = 0.38
NWELL_RING = 1.6
NWELL_OUTSIDE_DNW = 0.45        # nwell.5a asks 0.4
DIFF_TO_PTAP = 0.4
PTAP_TO_NWELL = 0.25
PIN_OFFSET = 0.17               # a label on a via pad, clear of the cut
METAL1_SPACE = 0.14             # m1.2
RESISTOR_GAP = 0.21             # between precision resistors (poly.2)
RESISTOR_TO_TAP = 0.48          # precision resistor to diffusion (poly.9)
NWELL_SPACING = 2.0             # between thick-oxide n-wells on different nets

# ROWS OF A MIRROR
ROW_CLEARANCE = 0.845           # quad diffusion to the source track on the centre line
SOURCE_TRACK = 0.8              # metal 1 on the centre line that takes the sources of the quad
GATE_BAR = 0.43                 # metal 1 over the gate strips of a row
TRACK_GAP = 0.3
RING_CLEARANCE = 0.4            # top metal 1 track of the quad to the ring around it
IIN_RISE = 0.6                  # iin track above the lower edge of the cascodes' gate strip
TAP_BELOW_IIN = 0.05            # cascode tap ring's inner edge below the iin track, so its north side runs under the track
IOUT_BAR = 0.5                  # metal 2 bar that joins the drains of 4 under the iout pin
PIN_INSET = 0.1                 # pins end just inside the well's edge


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class Shape:
    fingers: int
    length: float
    width: float          # one finger
    drop = DIFF_DROP
    gate_strip = GATE_STRIP

    @property
    def pitch(self):
        return self.length + CONTACT_PITCH_EXTRA

    def strips(self):
        return [(k - self.fingers / 2) * self.pitch for k in range(self.fingers + 1)]

    def gates(self):
        return [(k - (self.fingers - 1) / 2) * self.pitch for k in range(self.fingers)]

    @property
    def half_span(self):
        return self.fingers * self.pitch / 2 + DIFF_BEYOND_STRIP

    @property
    def diff_low(self):
        return -self.width / 2 - self.drop

    @property
    def diff_high(self):
        return self.width / 2 - self.drop

    @property
    def gate_low(self):
        return self.diff_high + self.gate_strip[0]

    @property
    def gate_high(self):
        return self.diff_high + self.gate_strip[1]

    @property
    def parameters(self):
        """The kit generator's parameters that give the geometry above."""
        return (f"w {self.width:g} l {self.length:g} nf {self.fingers} guard 0 topc 1 botc 0 "
                "viasrc 100 viadrn 100 viagate 100")


class PfetShape(Shape):
    drop = PFET_DIFF_DROP
    gate_strip = PFET_GATE_STRIP


@dataclass(frozen=True)
class ResistorShape:
    width: float
    length: float

    def __post_init__(self):
        if not any(abs(width - self.width) < GRID_UM / 2 for width in RESISTOR_GENERATORS):
            raise NisotError(f"Magic draws res_high_po only at W = {', '.join(f'{width:g}' for width in RESISTOR_GENERATORS)} "
                             f"um, not at {self.width:g} um")

    @property
    def poly(self):
        return self.length + RESISTOR_HEADS

    @property
    def generator(self):
        return next(name for width, name in RESISTOR_GENERATORS.items() if abs(width - self.width) < GRID_UM / 2)

    @property
    def parameters(self):
        return f"w {self.width:g} l {self.length:g} m 1 nx 1 guard 0"

    def head_metal(self, end):
        """Metal 1 of the head at the upper (end = 1) or lower (end = -1) end, relative to the origin."""
        outer = end * self.poly / 2
        near, far = (outer - end * inset for inset in RESISTOR_HEAD_METAL)
        half = self.width / 2 - RESISTOR_HEAD_METAL_INSET
        return (-half, min(near, far), half, max(near, far))


def dummy_offset(main, dummy):
    """Centre to centre of a device and the dummy beside it, at the quad's diffusion spacing."""
    return snap(main.half_span + SLOT_GAP + dummy.half_span)


def quad_columns(half, dummy):
    """Equal slots for the four halves, and a dummy at the quad's diffusion spacing on each side."""
    pitch = snap(2 * half.half_span + SLOT_GAP)
    beside = dummy_offset(half, dummy)
    return [-pitch / 2 - beside, -pitch / 2, pitch / 2, pitch / 2 + beside]


# PLACEMENT
@dataclass(frozen=True)
class Slot:
    name: str             # instance name in the layout
    device: str           # main device this slot holds or flanks
    kind: str             # "half", "bottom", "cascode", "dummy" or "fill"
    row: int              # 0 is the cascode row, 1 and 2 the quad rows or 1 the plain row
    column: int
    drain: str
    gate: str
    source: str
    body: str

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


def table_slots(cascode_row, bottom_rows, nets, wells, main, rail):
    """The slots of a placement table. Each cascode's dummies take its well's net, and the bottom
    rows' dummies and bodies take rail."""
    found = []
    for group, names in enumerate(cascode_row):
        device = next(name for name in names if name in nets)
        well = wells[device]
        for index, name in enumerate(names):
            column = group * len(names) + index
            if name in nets:
                found.append(Slot(name, name, "cascode", 0, column, *nets[name], well))
            else:
                found.append(Slot(f"{name}{'ab'[index // 2]}", device, "dummy", 0, column, well, well, well, well))

    for row, names in enumerate(bottom_rows, start=1):
        for column, name in enumerate(names):
            if name in nets:
                found.append(Slot(name, name, main, row, column, *nets[name], rail))
            elif name == "F":
                found.append(Slot("F", "", "fill", row, column, rail, rail, rail, rail))
            else:
                side = "l" if column == 0 else "r"
                neighbour = names[1] if column == 0 else names[-2]
                found.append(Slot(f"D{row}{side}", neighbour, "dummy", row, column, rail, rail, rail, rail))
    return tuple(found)


# THE PLAIN MIRROR'S SQUARE
# 1 and 2 drawn whole sit pitch apart in one row, and dummies of one finger fill the gap between
# them when the square is wider than the two devices side by side.
def abutting(bottom):
    return snap(2 * bottom.half_span + SLOT_GAP)


def plain_pitch(bottom, dummy, least):
    """Smallest pitch of at least `least` at which the gap between 1 and 2 holds a whole number of dummies."""
    side_by_side = abutting(bottom)
    width = 2 * dummy.half_span
    for pitch in (side_by_side, snap(side_by_side + width + SLOT_GAP)):
        if least <= pitch + GRID_UM / 2:
            return pitch
    step = 2 * GRID_UM      # so that 1 and 2 sit on the grid either side of the centre line
    least = max(least, side_by_side + 2 * (width + SLOT_GAP))
    return snap(step * math.ceil(least / step - 1e-6))


def check_square(found, pitch):
    """1, 2, 3 and 4 of found (channel centres by instance name) must sit on a square of side pitch."""
    (x1, y1), (x2, y2), (x3, y3), (x4, y4) = (found[name] for name in ("M1", "M2", "M3", "M4"))
    sides = {"1 to 2": x2 - x1, "3 to 4": x4 - x3, "1 to 3": y3 - y1, "2 to 4": y4 - y2}
    if any(abs(side - pitch) > GRID_UM / 2 for side in sides.values()) or abs(x3 - x1) > GRID_UM / 2:
        raise NisotError(f"plain mirror: 1, 2, 3 and 4 miss the square of {pitch:g} um ({sides})")


def fill(bottom, dummy, pitch):
    """Centres of the dummies between 1 and 2, the outer two at the quad's spacing from 1 and 2."""
    width = 2 * dummy.half_span
    gap = pitch - 2 * bottom.half_span
    if abs(gap - SLOT_GAP) < GRID_UM / 2:
        return []
    if abs(gap - 2 * SLOT_GAP - width) < GRID_UM / 2:
        return [0.0]
    count = 2 + math.floor((gap - 3 * SLOT_GAP - 2 * width) / (width + SLOT_GAP) + 1e-6)
    if count < 2:
        raise NisotError(f"plain mirror: a gap of {gap:g} um between 1 and 2 takes no whole number of dummies")
    first = -pitch / 2 + bottom.half_span + SLOT_GAP + dummy.half_span
    step = -2 * first / (count - 1)
    return [snap(first + index * step) for index in range(count)]


class Drawing:
    def __init__(self):
        self.paint = []       # (layer, x0, y0, x1, y1)
        self.cells = []       # (kind, name, orientation, x, y)
        self.labels = []      # (text, layer, x, y, port)
        self.rings = []       # (diffusion, inner box, outer box, sides with metal 1)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.paint.append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))

    def place(self, kind, name, orientation, x, y):
        self.cells.append((kind, name, orientation, snap(x), snap(y)))

    def via(self, x, y):
        # The centre goes on the grid first, since Magic writes no cut for a via narrower than VIA
        x, y = snap(x), snap(y)
        pad, cut = VIA_PAD / 2, VIA / 2
        self.rect("metal1", x - pad, y - pad, x + pad, y + pad)
        self.rect("metal2", x - pad, y - pad, x + pad, y + pad)
        self.rect("m2contact", x - cut, y - cut, x + cut, y + cut)

    def column(self, x, y0, y1):
        self.rect("metal2", x - COLUMN / 2, y0, x + COLUMN / 2, y1)

    def track(self, y0, y1, x0, x1):
        self.rect("metal1", x0, y0, x1, y1)

    def strip(self, x, y0, y1):
        """Metal 1 of a generator strip's width, to run a strip on to a wire."""
        self.rect("metal1", x - STRIP_HALF, y0, x + STRIP_HALF, y1)

    def ring(self, box, diff, contact, metal_sides="nsew"):
        """A tap ring whose inner edge is box, with metal 1 and mcon only on metal_sides."""
        x0, y0, x1, y1 = box
        outer = (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)
        self.rings.append((diff, box, outer, metal_sides))
        sides = {
            "s": (outer[0], outer[1], outer[2], y0),
            "n": (outer[0], y1, outer[2], outer[3]),
            "w": (outer[0], outer[1], x0, outer[3]),
            "e": (x1, outer[1], outer[2], outer[3]),
        }
        for side, box in sides.items():
            self.tap_strip(box, diff, contact, horizontal=side in "ns", metal=side in metal_sides)
        return outer

    def tap_strip(self, box, diff, contact, horizontal, metal=False):
        """One straight tap, with a row of contacts and li along its middle, and metal 1 over it if asked."""
        a, b, c, d = box
        self.rect(diff, a, b, c, d)
        middle = (b + d) / 2 if horizontal else (a + c) / 2
        if horizontal:
            li = (a + TAP_INSET - LI_PAST_CONTACT, middle - LI / 2, c - TAP_INSET + LI_PAST_CONTACT, middle + LI / 2)
            cut = (a + TAP_INSET, middle - TAP_CONTACT / 2, c - TAP_INSET, middle + TAP_CONTACT / 2)
        else:
            li = (middle - LI / 2, b + TAP_INSET - LI_PAST_CONTACT, middle + LI / 2, d - TAP_INSET + LI_PAST_CONTACT)
            cut = (middle - TAP_CONTACT / 2, b + TAP_INSET, middle + TAP_CONTACT / 2, d - TAP_INSET)
        self.rect("locali", *li)
        if metal:
            self.rect("metal1", a, b, c, d)
            self.rect("viali", *cut)
        self.rect(contact, *cut)

    def label(self, text, layer, x, y, port=False):
        self.labels.append((text, layer, snap(x), snap(y), port))

    # DUMMIES
    def tie_dummy(self, shape, x, y, rail_y):
        """Gate, drain and source of a dummy tied together and run down to the rail at rail_y."""
        strips = [x + offset for offset in shape.strips()]
        for strip in strips:
            self.strip(strip, y + shape.diff_low + STRIP_OVERLAP, rail_y)
        gate_edge = x + shape.gates()[0] - shape.length / 2 + GATE_STRIP_INSET + STRIP_JOIN
        self.rect("metal1", strips[0] - STRIP_HALF, y + shape.diff_high - STRIP_JOIN, gate_edge, y + shape.gate_high)

    def tie_turned_dummy(self, shape, x, y, rail_y):
        """A dummy turned by 180 degrees has its gate contact below, so one plate joins strips, gate and rail."""
        strips = [x - offset for offset in shape.strips()]
        self.rect("metal1", min(strips) - STRIP_HALF, rail_y, max(strips) + STRIP_HALF, y - shape.diff_high + STRIP_JOIN)

    def channels(self, drop=DIFF_DROP):
        """Channel centre of every placed device by instance name, for devices whose diffusion sits drop below the origin."""
        found = {}
        for _, name, orientation, x, y in self.cells:
            found[name] = (x, y - (drop if orientation == 0 else -drop))
        return found


# TCL
def tcl_text(drawing, cell, source, devices):
    """Magic Tcl of the cell. devices gives the kit generator and its parameters for each kind of placed cell."""
    lines = [
        f"# Generated by nisot views from {source}",
        "",
        "# Magic reports a bad layer or cell on the console and carries on, so these procedures",
        "# raise a Tcl error themselves.",
        "proc rect {layer x0 y0 x1 y1} {",
        "    if {[lsearch -exact [tech layers *] $layer] < 0} {error \"unknown layer $layer\"}",
        "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
        "    paint $layer",
        "}",
        "",
        "proc place {def name orientation x y} {",
        "    getcell $def $orientation child 0 0 parent ${x}um ${y}um",
        "    identify $name",
        "    if {[instance list celldef $name] ne $def} {error \"instance $name of $def was not placed\"}",
        "}",
        "",
        "proc pin {text layer x y port} {",
        "    if {[lsearch -exact [tech layers *] $layer] < 0} {error \"unknown layer $layer\"}",
        "    box values ${x}um ${y}um ${x}um ${y}um",
        "    label $text c $layer",
        "    if {$port} {port make}",
        "}",
        "",
        "proc draw {} {",
        "    drc off",
        f"    load {cell} -silent",
        "    snap internal",
        "",
        "    # DEVICES",
        "    set defs [dict create]",
    ]
    for kind, (generator, parameters) in devices.items():
        lines += [
            "    box 0 0 0 0",
            f"    magic::gencell {generator} seed_{kind} {parameters}",
            f"    dict set defs {kind} [instance list celldef seed_{kind}]",
            f"    select cell seed_{kind}",
            "    delete",
        ]
    lines.append("")
    for kind, name, orientation, x, y in drawing.cells:
        if kind not in devices:
            raise NisotError(f"layout places {name} as {kind}, which has no generator device")
        lines.append(f"    place [dict get $defs {kind}] {name} {orientation} {x:g} {y:g}")
    lines += ["", "    # WELLS, RINGS AND WIRING"]
    for layer in PAINT_ORDER:
        for shape_layer, x0, y0, x1, y1 in drawing.paint:
            if shape_layer == layer:
                lines.append(f"    rect {layer} {x0:g} {y0:g} {x1:g} {y1:g}")
    lines += ["", "    # LABELS"]
    for text, layer, x, y, port in drawing.labels:
        lines.append(f"    pin {text} {layer} {x:g} {y:g} {int(port)}")
    lines += [
        "    select clear",
        "",
        "    # The generator cells are flattened into the top cell, because a hierarchy makes",
        "    # Magic write thick-oxide marker slivers where parent and child disagree.",
        f"    flatten {cell}_flat",
        f"    load {cell}_flat",
        f"    cellname delete {cell}",
        f"    cellname rename {cell}_flat {cell}",
        "}",
        "",
        "# Any failed step exits non-zero, and the GDS is renamed into place only once written whole.",
        f"file delete -force {cell}.gds {cell}.partial.gds",
        f"if {{[catch {{draw; gds write {cell}.partial.gds; file rename -force {cell}.partial.gds {cell}.gds}} message]}} {{",
        "    puts stderr \"layout error: $message\"",
        "    exit 1",
        "}",
        "quit -noprompt",
    ]
    unknown = {layer for layer, *_ in drawing.paint} - set(PAINT_ORDER)
    if unknown:
        raise NisotError(f"layout uses layers with no paint order: {sorted(unknown)}")
    return "\n".join(lines) + "\n"


# DESIGN CHECKS
def check_devices(mirror, variant="quad"):
    """Finger counts, widths and grid of a design's devices, whatever its polarity."""
    if variant == "plain" and mirror.bottom.fingers > MAX_FINGERS:
        raise NisotError(f"plain mirror: device 1 drawn whole is {mirror.bottom.fingers} fingers, "
                         f"more than the {MAX_FINGERS} that any device of a design may have")
    for label, device in (("bottom half", mirror.half), ("cascode", mirror.cascode)):
        count = device.w_um / mirror.finger_w_um
        if device.fingers < 1 or abs(count - device.fingers) > 1e-9:
            raise NisotError(f"{label}: W = {device.w_um:g} um is not {device.fingers} fingers of {mirror.finger_w_um:g} um")
        if abs(device.finger_w_um - mirror.finger_w_um) > 1e-9:
            raise NisotError(f"{label}: finger width {device.finger_w_um:g} um differs from the design's {mirror.finger_w_um:g} um")
        for value in (device.l_um, device.finger_w_um):
            if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                raise NisotError(f"{label}: {value:g} um is off the {GRID_UM:g} um grid")
