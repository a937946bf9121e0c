import klayout.db as db

from nisot import gds

UM = 1000       # database units per micron at a 1 nm grid
STEP = 1 / UM   # one grid step in um
TRACK_Y = 10.0
TRACK_PITCH = 2.0
NETS = ("vdd", "bias", "mid", "gate", "iout")

# PMOS MIRROR SKETCH
# Three n-wells in a row (quad, 3, 4) inside a p+ ring with a bar between each pair of wells.
# Each device is (x, left net, right net), and each well has one n-tap.
WELLS = {"quad": (0.0, 14.0), "3": (18.0, 30.0), "4": (34.0, 44.0)}
WELL_Y = (-3.0, 3.0)
DEVICES = {"quad": [(3.0, "vdd", "bias"), (8.0, "vdd", "mid")],
           "3": [(21.0, "bias", "gate"), (26.0, "bias", "bias")],
           "4": [(37.0, "mid", "iout")]}
TAPS = {"quad": 12.0, "3": 28.5, "4": 41.5}
TIES = {"quad": "vdd", "3": "bias", "4": "mid"}
RING = (-2.0, -5.0, 46.0, 5.0)
RING_WIDTH = 0.5
BARS = (16.0, 32.0)


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


class Sketch:
    """A flat top cell with one labelled met2 track a net, above the devices."""

    def __init__(self, nets=NETS, span=(-4.0, 60.0), labels=None):
        self.layout = db.Layout()
        self.layout.dbu = 1 / UM
        self.top = self.layout.create_cell("top")
        self.tracks = {net: TRACK_Y + index * TRACK_PITCH for index, net in enumerate(nets)}
        labels = dict(zip(nets, nets)) | (labels or {})
        for net, y in self.tracks.items():
            self.box(gds.MET2, span[0], y - 0.25, span[1], y + 0.25)
            if labels[net]:
                self.top.shapes(self.layout.layer(69, 5)).insert(
                    db.Text(labels[net], db.Trans(db.Vector(round((span[0] + 0.5) * UM), round(y * UM)))))

    def box(self, key, *corners):
        self.top.shapes(self.layout.layer(*key)).insert(_box(*corners))

    def contact(self, x, y, net):
        """A licon on the diffusion at (x, y), up through li and met1 to the net's track; no licon for net None."""
        if net is None:
            return
        track = self.tracks[net]
        self.box(gds.LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(gds.LI, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(gds.MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(gds.MET1, x - 0.15, y - 0.15, x + 0.15, track + 0.15)
        self.box(gds.VIA, x - 0.075, track - 0.075, x + 0.075, track + 0.075)

    def pfet(self, x, left, right, y=0.0):
        self.box(gds.DIFF, x - 1.5, y - 1.0, x + 1.5, y + 1.0)
        self.box(gds.PSDM, x - 1.6, y - 1.1, x + 1.6, y + 1.1)
        self.box(gds.POLY, x - 0.25, y - 1.4, x + 0.25, y + 1.4)
        self.contact(x - 0.9, y, left)
        self.contact(x + 0.9, y, right)

    def nfet(self, x, y=0.0):
        self.box(gds.DIFF, x - 1.5, y - 1.0, x + 1.5, y + 1.0)
        self.box(gds.NSDM, x - 1.6, y - 1.1, x + 1.6, y + 1.1)
        self.box(gds.POLY, x - 0.25, y - 1.4, x + 0.25, y + 1.4)

    def ntap(self, x, net, y=0.0):
        self.box(gds.TAP, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.box(gds.NSDM, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.contact(x, y, net)

    def ptap(self, *corners):
        self.box(gds.TAP, *corners)
        self.box(gds.PSDM, *corners)

    def ring(self, outer=RING, bars=BARS, width=RING_WIDTH, gap=None):
        """A p+ tap ring with vertical bars; gap is (side, length) of an opening from the middle of one side."""
        x0, y0, x1, y1 = outer
        sides = {"south": (x0, y0, x1, y0 + width), "north": (x0, y1 - width, x1, y1),
                 "west": (x0, y0, x0 + width, y1), "east": (x1 - width, y0, x1, y1)}
        sides |= {f"bar {index}": (x - width / 2, y0, x + width / 2, y1) for index, x in enumerate(bars)}
        for name, (left, bottom, right, top) in sides.items():
            if gap and gap[0] == name and right - left > top - bottom:
                middle = (left + right) / 2
                self.ptap(left, bottom, middle, top)
                self.ptap(middle + gap[1], bottom, right, top)
            elif gap and gap[0] == name:
                middle = (bottom + top) / 2
                self.ptap(left, bottom, right, middle)
                self.ptap(left, middle + gap[1], right, top)
            else:
                self.ptap(left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))
        return path


def mirror(sketch, wells=None, devices=None, ties=None, taps=None):
    """The wells of a pmos mirror with their devices and n-taps; a well, tap or tie of None is not drawn."""
    wells = WELLS | (wells or {})
    devices = DEVICES | (devices or {})
    ties = TIES | (ties or {})
    taps = TAPS | (taps or {})
    for name, bounds in wells.items():
        if bounds is not None:
            sketch.box(gds.NWELL, bounds[0], WELL_Y[0], bounds[1], WELL_Y[1])
        for x, source, drain in devices[name]:
            sketch.pfet(x, source, drain)
        if taps[name] is not None:
            sketch.ntap(taps[name], ties[name])
    return sketch


def centre(left, right, y=sum(WELL_Y) / 2):
    """Where a check names the well or device that spans left to right, rounded to the grid as KLayout does."""
    middle = _box(left, y, right, y).center()
    return f"({middle.x / UM:.3f}, {middle.y / UM:.3f}) um"
