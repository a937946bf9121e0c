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


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class Shape:
    fingers: int
    length: float
    width: float          # one finger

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
        return -self.width / 2 - DIFF_DROP

    @property
    def diff_high(self):
        return self.width / 2 - DIFF_DROP

    @property
    def gate_low(self):
        return self.diff_high + GATE_STRIP[0]

    @property
    def gate_high(self):
        return self.diff_high + GATE_STRIP[1]

    @property
    def parameters(self):
        """The kit generator's parameters that give the geometry above."""
        return (f"w {self.width:g} l {self.length:g} nf {self.fingers} guard 0 topc 1 botc 0 "
                "viasrc 100 viadrn 100 viagate 100")


def dummy_offset(main, dummy):
    """Centre to centre of a device and the dummy beside it, at the quad's diffusion spacing."""
    return snap(main.half_span + SLOT_GAP + dummy.half_span)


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
        for side, (a, b, c, d) in sides.items():
            self.rect(diff, a, b, c, d)
            horizontal = side in "ns"
            middle = (b + d) / 2 if horizontal else (a + c) / 2
            if horizontal:
                li = (a + TAP_INSET - LI_PAST_CONTACT, middle - LI / 2, c - TAP_INSET + LI_PAST_CONTACT, middle + LI / 2)
                cut = (a + TAP_INSET, middle - TAP_CONTACT / 2, c - TAP_INSET, middle + TAP_CONTACT / 2)
            else:
                li = (middle - LI / 2, b + TAP_INSET - LI_PAST_CONTACT, middle + LI / 2, d - TAP_INSET + LI_PAST_CONTACT)
                cut = (middle - TAP_CONTACT / 2, b + TAP_INSET, middle + TAP_CONTACT / 2, d - TAP_INSET)
            self.rect("locali", *li)
            if side in metal_sides:
                self.rect("metal1", a, b, c, d)
                self.rect("viali", *cut)
            self.rect(contact, *cut)
        return outer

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

    def channels(self):
        """Channel centre of every placed device by instance name."""
        found = {}
        for _, name, orientation, x, y in self.cells:
            drop = DIFF_DROP if orientation == 0 else -DIFF_DROP
            found[name] = (x, y - drop)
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
