from dataclasses import dataclass

from . import layout
from .drawing import (GATE_BAR, IIN_RISE, NWELL_SPACING, PTAP_TO_NWELL, RESISTOR_GAP, RESISTOR_HEADS, RESISTOR_TO_TAP,
                      RING_CLEARANCE, RING_INSIDE, ROW_CLEARANCE, TAP, TAP_BELOW_IIN, TRACK_GAP, WIRE, PfetShape,
                      check_devices, dummy_offset, quad_columns)
from .drawing import snap as _snap
from .errors import NisotError
from .pmos_layout import DIFF_TO_NTAP, NWELL_OVER_TAP


@dataclass(frozen=True)
class Floorplan:
    box: tuple                  # guard ring outer edge, x0, y0, x1, y1 in um
    centroids: dict             # channel centre of 1, 1p, 2, 2p, 3, 4 and of the resistor r
    parts: dict                 # name -> (x0, y0, x1, y1), the rectangles that set the box

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]

    @property
    def area_um2(self):
        return self.width * self.height


def _grown(box, by):
    x0, y0, x1, y1 = box
    return (_snap(x0 - by), _snap(y0 - by), _snap(x1 + by), _snap(y1 + by))


def pmos(mirror):
    """The floorplan of cascode_quad_pmos, from the rules of the pmos layout generator.

    The quad and its dummies sit in one n-well at vdd with an n-tap ring, each cascode with its
    dummies in an n-well of its own with an n-tap ring on its source, and the resistor with a dummy
    on each side stands upright at the right, beside the cascodes and the quad. A p+ ring at vss
    runs round the cell, with bars between the quad and the cascode row, between the two cascode
    wells and between the wells and the resistor, so that it encloses every n-well on its own.
    """
    if mirror.polarity != "pmos" or mirror.resistor is None:
        raise NisotError(f"{mirror.source_name} is not a pmos mirror with a resistor")
    check_devices(mirror)
    half = PfetShape(mirror.half.fingers, mirror.half.l_um, mirror.half.finger_w_um)
    quad_dummy = PfetShape(1, mirror.half.l_um, mirror.half.finger_w_um)
    cascode = PfetShape(mirror.cascode.fingers, mirror.cascode.l_um, mirror.cascode.finger_w_um)
    cascode_dummy = PfetShape(1, mirror.cascode.l_um, mirror.cascode.finger_w_um)

    # QUAD
    # As in the nmos quad, with a track for bias between the gate bar and mid, since 1 is no diode here
    columns = quad_columns(half, quad_dummy)
    row_y = _snap(-half.diff_low + ROW_CLEARANCE)
    gate_low = row_y + half.gate_low
    top_track = gate_low + GATE_BAR + 2 * (TRACK_GAP + WIRE)
    tap_inner = (-(columns[-1] + quad_dummy.half_span + RING_INSIDE), -(top_track + RING_CLEARANCE),
                 columns[-1] + quad_dummy.half_span + RING_INSIDE, top_track + RING_CLEARANCE)
    quad_well = _grown(tap_inner, TAP + NWELL_OVER_TAP)

    # CASCODE WELLS
    # Each cascode row is laid out as in the nmos generator, its ring now an n-tap ring in an n-well
    cascode_beside = dummy_offset(cascode, cascode_dummy)
    inner_width = _snap(2 * (cascode_beside + cascode_dummy.half_span + RING_INSIDE))
    cascode_row_y = DIFF_TO_NTAP - cascode.diff_low
    inner_height = cascode_row_y + cascode.gate_low + IIN_RISE - TAP_BELOW_IIN
    well_width = inner_width + 2 * (TAP + NWELL_OVER_TAP)
    well_height = inner_height + 2 * (TAP + NWELL_OVER_TAP)

    # ROWS
    # The two cascode wells stand the well spacing apart, with a p+ bar between them, and the row stands
    # the well spacing above the quad's well, with a p+ bar between the rows.
    gap = max(NWELL_SPACING, 2 * PTAP_TO_NWELL + TAP)
    cascode_low = quad_well[3] + NWELL_SPACING
    left_well = (-gap / 2 - well_width, cascode_low, -gap / 2, cascode_low + well_height)
    right_well = (gap / 2, cascode_low, gap / 2 + well_width, cascode_low + well_height)
    inner_low = quad_well[1] - PTAP_TO_NWELL
    inner_high = cascode_low + well_height + PTAP_TO_NWELL
    wells_right = max(quad_well[2], right_well[2])

    # RESISTOR COLUMN
    # Upright at the right of the wells, behind a p+ bar, its top under the top of the ring, where its
    # upper end meets the cascodes' iin track. A resistor longer than the ring is tall lifts the top of the ring.
    size = mirror.resistor
    column = 3 * size.w_um + 2 * RESISTOR_GAP
    resistor_length = size.l_um + RESISTOR_HEADS
    inner_high = max(inner_high, inner_low + 2 * RESISTOR_TO_TAP + resistor_length)
    column_low = wells_right + PTAP_TO_NWELL + TAP + RESISTOR_TO_TAP
    resistor_x = column_low + column / 2
    resistor_high = inner_high - RESISTOR_TO_TAP
    resistor_box = (resistor_x - size.w_um / 2, resistor_high - resistor_length, resistor_x + size.w_um / 2, resistor_high)
    inner = (-(wells_right + PTAP_TO_NWELL), inner_low, column_low + column + RESISTOR_TO_TAP, inner_high)
    box = _grown(inner, TAP)

    cascode_y = cascode_low + NWELL_OVER_TAP + TAP + cascode_row_y - cascode.drop
    centroids = {
        "1": (columns[1], row_y - half.drop), "2": (columns[2], row_y - half.drop),
        "2p": (columns[1], -(row_y - half.drop)), "1p": (columns[2], -(row_y - half.drop)),
        "3": ((left_well[0] + left_well[2]) / 2, cascode_y), "4": ((right_well[0] + right_well[2]) / 2, cascode_y),
        "r": (resistor_x, (resistor_box[1] + resistor_box[3]) / 2),
    }
    parts = {"quad n-well": quad_well, "n-well of 3": left_well, "n-well of 4": right_well,
             "resistor": resistor_box, "guard ring": box}
    return Floorplan(box, {name: (_snap(x), _snap(y)) for name, (x, y) in centroids.items()},
                     {name: tuple(_snap(value) for value in rect) for name, rect in parts.items()})


def bounding_box(mirror):
    return pmos(mirror).box if mirror.polarity == "pmos" else layout.bounding_box(mirror)


def centroids(mirror):
    """Channel centre of each mirror device, from the layout generator or, for the pmos quad, its floorplan."""
    if mirror.polarity != "pmos":
        return layout.centroids(mirror)
    return {name: place for name, place in pmos(mirror).centroids.items() if name != "r"}
