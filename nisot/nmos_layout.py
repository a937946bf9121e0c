from .design import Mirror
from .drawing import (COLUMN, DIFF_TO_PTAP, DRAIN_VIA_DROP, GATE_BAR, GATE_STRIP_INSET, GRID_UM, IIN_RISE, IOUT_BAR,
                      N_TAP, N_TAP_CONTACT, NWELL_OUTSIDE_DNW, NWELL_RING, P_TAP, P_TAP_CONTACT, PIN_INSET, PIN_OFFSET,
                      PTAP_TO_NWELL, RING_CLEARANCE, RING_INSIDE, ROW_CLEARANCE, SOURCE_TRACK, STRIP_HALF, STRIP_JOIN,
                      STRIP_OVERLAP, TAP, TAP_BELOW_IIN, TRACK_GAP, VIA_PAD, WIRE, Drawing, Shape, abutting,
                      check_devices, check_square, dummy_offset, fill, plain_pitch, quad_columns, snap, table_slots,
                      tcl_text)
from .errors import NisotError

KIT_DEVICE = "sky130::sky130_fd_pr__nfet_g5v0d10v5"
POLARITY = "nmos"

# PLACEMENT
# Rows run from the top of the cell down. In the quad, 1 and 2 sit in the upper row and
# 2' and 1' below, so 1 and 1' share a diagonal as in Table II of the paper.
CASCODE_ROW = (("D3", "M3", "D3"), ("D4", "M4", "D4"))
QUAD_ROWS = (("D", "M1", "M2", "D"), ("D", "M2p", "M1p", "D"))

# The plain mirror has 1 and 2 whole in one row under 3 and 4. F stands for the dummies that fill
# the gap between 1 and 2 when the square is wider than the two abutting devices.
PLAIN_ROWS = (("D", "M1", "F", "M2", "D"),)
BOTTOM_ROWS = {"quad": QUAD_ROWS, "plain": PLAIN_ROWS}

# Nets of the main devices: drain, gate, source. The body is the well net below.
NETS = {
    "M1": ("bias", "bias", "vss"),
    "M1p": ("bias", "bias", "vss"),
    "M2": ("mid", "bias", "vss"),
    "M2p": ("mid", "bias", "vss"),
    "M3": ("iin", "iin", "bias"),
    "M4": ("iout", "iin", "mid"),
}
WELLS = {"M3": "bias", "M4": "mid"}     # isolated p-well of each cascode, tied to its source
LABELS = ("iin", "iout", "vdd", "vss", "bias", "mid")
PINS = ("iin", "iout", "vdd", "vss")

# FLOORPLAN
VSS_TRACK = SOURCE_TRACK
BIAS_BAR = GATE_BAR             # the gate bar of the quad rows carries bias, since 1 is the diode
BIAS_LABEL_SHIFT = 1.0          # bias label along the bar from the diode's drain strip
STRIPE = 1.0


def placement(variant="quad"):
    if variant not in BOTTOM_ROWS:
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(BOTTOM_ROWS)}")
    return table_slots(CASCODE_ROW, BOTTOM_ROWS[variant], NETS, WELLS, "half" if variant == "quad" else "bottom", "vss")


# SHAPES
def quad_shapes(mirror):
    half, cascode = mirror.half, mirror.cascode
    return {
        "half": Shape(half.fingers, half.l_um, half.finger_w_um),
        "cascode": Shape(cascode.fingers, cascode.l_um, cascode.finger_w_um),
        "quad_dummy": Shape(1, half.l_um, half.finger_w_um),
        "cascode_dummy": Shape(1, cascode.l_um, cascode.finger_w_um),
    }


def plain_shapes(mirror):
    shapes = quad_shapes(mirror)
    bottom = mirror.bottom
    return {
        "bottom": Shape(bottom.fingers, bottom.l_um, bottom.finger_w_um),
        "cascode": shapes["cascode"],
        "bottom_dummy": shapes["quad_dummy"],
        "cascode_dummy": shapes["cascode_dummy"],
    }


def device_shapes(mirror, variant="quad"):
    return plain_shapes(mirror) if variant == "plain" else quad_shapes(mirror)


def _check(mirror, variant="quad"):
    if not isinstance(mirror, Mirror):
        raise NisotError(f"the layout needs a loaded design, got {type(mirror).__name__}")
    if mirror.polarity != POLARITY:
        raise NisotError(f"no layout generator for a {mirror.polarity} mirror ({mirror.cell_name(variant)})")
    if variant not in BOTTOM_ROWS:
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(BOTTOM_ROWS)}")
    check_devices(mirror, variant)


# QUAD
def _device(drawing, shapes, slot, x, y, rotated):
    """Places one generator device and returns its shape."""
    if slot.kind == "dummy":
        shape = shapes["quad_dummy" if slot.row else "cascode_dummy"]
        kind = "quad_dummy" if slot.row else "cascode_dummy"
    else:
        shape = shapes[slot.kind]
        kind = slot.kind
    drawing.place(kind, slot.name, 180 if rotated else 0, x, y)
    return shape


def _quad(drawing, shapes, slots):
    """The quad on the substrate, centred on the origin. The lower row is the upper row turned by 180 degrees."""
    half = shapes["half"]
    dummy = shapes["quad_dummy"]
    row_y = snap(-half.diff_low + ROW_CLEARANCE)
    columns = quad_columns(half, shapes["quad_dummy"])

    gate_low = row_y + half.gate_low
    bias_bar = (gate_low, gate_low + BIAS_BAR)
    mid_track = (bias_bar[1] + TRACK_GAP, bias_bar[1] + TRACK_GAP + WIRE)
    ring_inner_y = mid_track[1] + RING_CLEARANCE
    dummy_outer = columns[-1] + dummy.half_span
    ring_inner_x = dummy_outer + RING_INSIDE
    upper = [slot for slot in slots if slot.row == 1]
    lower = [slot for slot in slots if slot.row == 2]

    # Upper row first, then every wire of it turned about the origin for the lower row
    start = len(drawing.paint)
    drain_strip = {}
    for slot, x in zip(upper, columns):
        shape = _device(drawing, shapes, slot, x, row_y, False)
        if slot.kind == "dummy":
            drawing.tie_dummy(shape, x, row_y, 0.0)
            continue
        strips = [x + offset for offset in shape.strips()]
        drains, sources = strips[0::2], strips[1::2]
        for strip in sources:
            drawing.strip(strip, row_y + shape.diff_low + STRIP_OVERLAP, 0.0)
        drain_strip[slot.name] = drains
        if slot.drain == "bias":
            for strip in drains:
                drawing.strip(strip, row_y + shape.diff_high - STRIP_JOIN, bias_bar[0] + STRIP_OVERLAP)
        else:
            for strip in drains:
                y = row_y + shape.diff_high - DRAIN_VIA_DROP - VIA_PAD / 2
                drawing.via(strip, y)
                drawing.column(strip, y, (mid_track[0] + mid_track[1]) / 2)
                drawing.via(strip, (mid_track[0] + mid_track[1]) / 2)

    diode_drain = drain_strip["M1"][0]
    right_gate = columns[2] + half.gates()[-1] + half.length / 2 - GATE_STRIP_INSET
    drawing.track(*bias_bar, diode_drain - STRIP_HALF, right_gate)
    drawing.track(*mid_track, columns[0] - COLUMN, columns[-1] + COLUMN)
    drawing.via(0.0, sum(bias_bar) / 2)
    for x in (columns[0], columns[-1]):
        drawing.via(x, sum(mid_track) / 2)

    for layer, x0, y0, x1, y1 in drawing.paint[start:]:
        if layer in ("metal1", "metal2", "m2contact"):
            drawing.rect(layer, -x1, -y1, -x0, -y0)
    for slot, x in zip(lower, columns):
        _device(drawing, shapes, slot, x, -row_y, True)

    # Shared wiring on the centre lines
    drawing.track(-VSS_TRACK / 2, VSS_TRACK / 2, -ring_inner_x - TAP, ring_inner_x + TAP)
    drawing.column(0.0, -sum(bias_bar) / 2, sum(bias_bar) / 2)
    for x in (columns[0], columns[-1]):
        drawing.column(x, -sum(mid_track) / 2, sum(mid_track) / 2)

    # Guard ring
    outer = drawing.ring((-ring_inner_x, -ring_inner_y, ring_inner_x, ring_inner_y), P_TAP, P_TAP_CONTACT)
    drawing.label("bias", "metal1", diode_drain + BIAS_LABEL_SHIFT, sum(bias_bar) / 2)
    drawing.label("mid", "metal1", columns[1], sum(mid_track) / 2)
    return {
        "outer": outer,
        "bias_y": sum(bias_bar) / 2,
        "mid_y": sum(mid_track) / 2,
        "columns": columns,
    }


# CASCODE ROW
def _cascodes(drawing, shapes, slots, quad, stripe=STRIPE, lift=0.0):
    """The cascode row over the rows in the guard ring. The plain mirror widens the n-well stripe
    and lifts the row to put 3 and 4 on its square."""
    cascode = shapes["cascode"]
    row = [slot for slot in slots if slot.row == 0]
    per_well = len(CASCODE_ROW[0])
    beside = dummy_offset(cascode, shapes["cascode_dummy"])
    offsets = [beside * (index - 1) for index in range(per_well)]

    nwell_outer_low = quad["outer"][3] + TRACK_GAP + lift
    nwell_inner_low = nwell_outer_low + NWELL_RING
    ptap_inner_low = nwell_inner_low + PTAP_TO_NWELL + TAP
    row_y = snap(ptap_inner_low + DIFF_TO_PTAP - cascode.diff_low)
    gate_low = row_y + cascode.gate_low
    iin_track = (gate_low + IIN_RISE, gate_low + IIN_RISE + WIRE)
    ptap_inner_high = iin_track[0] - TAP_BELOW_IIN
    nwell_inner_high = ptap_inner_high + TAP + PTAP_TO_NWELL
    nwell_outer_high = nwell_inner_high + NWELL_RING

    # Each p-well is as wide as its dummy, cascode and dummy, so the cascode row has its own pitch
    well_inner = stripe / 2 + PTAP_TO_NWELL + TAP
    block = snap(2 * (beside + shapes["cascode_dummy"].half_span + RING_INSIDE))
    wells = [(-well_inner - block, -well_inner), (well_inner, well_inner + block)]
    nwell_inner_x = well_inner + block + TAP + PTAP_TO_NWELL
    nwell_outer_x = nwell_inner_x + NWELL_RING

    # Wells
    dnw = (-nwell_outer_x + NWELL_OUTSIDE_DNW, nwell_outer_low + NWELL_OUTSIDE_DNW,
           nwell_outer_x - NWELL_OUTSIDE_DNW, nwell_outer_high - NWELL_OUTSIDE_DNW)
    drawing.rect("dnwell", *dnw)
    drawing.rect("nwell", -nwell_outer_x, nwell_outer_low, nwell_outer_x, nwell_inner_low)
    drawing.rect("nwell", -nwell_outer_x, nwell_inner_high, nwell_outer_x, nwell_outer_high)
    drawing.rect("nwell", -nwell_outer_x, nwell_outer_low, -nwell_inner_x, nwell_outer_high)
    drawing.rect("nwell", nwell_inner_x, nwell_outer_low, nwell_outer_x, nwell_outer_high)
    drawing.rect("nwell", -stripe / 2, nwell_outer_low, stripe / 2, nwell_outer_high)
    for x0, x1 in wells:
        drawing.rect("pwell", x0 - TAP, ptap_inner_low - TAP, x1 + TAP, ptap_inner_high + TAP)

    # n-tap ring at vdd
    middle = NWELL_RING / 2 - TAP / 2
    drawing.ring((-nwell_outer_x + middle + TAP, nwell_outer_low + middle + TAP,
                  nwell_outer_x - middle - TAP, nwell_outer_high - middle - TAP), N_TAP, N_TAP_CONTACT)
    vdd_y = nwell_outer_high - NWELL_RING / 2

    # p-well tap rings, metal 1 on the lower side only, which carries the source
    rails = []
    for x0, x1 in wells:
        drawing.ring((x0, ptap_inner_low, x1, ptap_inner_high), P_TAP, P_TAP_CONTACT, metal_sides="s")
        rails.append(ptap_inner_low - TAP / 2)

    # Devices
    iin_x = []
    iout_x = []
    for index, slot in enumerate(row):
        well = index // per_well
        x = sum(wells[well]) / 2 + offsets[index % per_well]
        shape = _device(drawing, shapes, slot, x, row_y, False)
        rail = rails[well]
        if slot.kind == "dummy":
            drawing.tie_dummy(shape, x, row_y, rail)
            continue
        strips = [x + offset for offset in shape.strips()]
        drains, sources = strips[0::2], strips[1::2]
        for strip in sources:
            drawing.strip(strip, row_y + shape.diff_low + STRIP_OVERLAP, rail)
        # With an even finger count the outer strip on the right is a drain too, and the bar covers it
        # as it covers the left one, so that a diode's drain joins its gate on both sides.
        bar_left = min(drains[0], x + shape.gates()[0] - shape.length / 2) - STRIP_HALF
        bar_right = max(drains[-1] + STRIP_HALF, x + shape.gates()[-1] + shape.length / 2 - GATE_STRIP_INSET)
        drawing.rect("metal1", bar_left, gate_low, bar_right, iin_track[1])
        iin_x += [bar_left, bar_right]
        if slot.drain == "iin":
            for strip in drains:
                drawing.strip(strip, row_y + shape.diff_high - STRIP_JOIN, gate_low + STRIP_OVERLAP)
        else:
            for strip in drains:
                y = row_y + shape.diff_high - DRAIN_VIA_DROP - VIA_PAD / 2
                drawing.via(strip, y)
                drawing.column(strip, y, nwell_outer_high - PIN_INSET)
                iout_x.append(strip)

    # Signal wiring and pins
    top = nwell_outer_high - PIN_INSET
    drawing.track(*iin_track, min(iin_x), max(iin_x))
    drawing.via(0.0, sum(iin_track) / 2)
    drawing.column(0.0, sum(iin_track) / 2, top)
    drawing.rect("metal2", min(iout_x) - COLUMN / 2, top - IOUT_BAR, max(iout_x) + COLUMN / 2, top)
    drawing.label("iin", "metal2", 0.0, top - COLUMN / 2, port=True)
    drawing.label("iout", "metal2", (min(iout_x) + max(iout_x)) / 2, top - IOUT_BAR / 2, port=True)
    drawing.via(-nwell_outer_x + NWELL_RING / 2, vdd_y)
    drawing.label("vdd", "metal2", -nwell_outer_x + NWELL_RING / 2, vdd_y + PIN_OFFSET, port=True)

    # bias and mid up from the quad, each jogging over to the rail under its cascode
    bias_x, mid_x = (sum(well) / 2 for well in wells)
    quad_mid_x = quad["columns"][-1]
    jog = (quad["outer"][3] + nwell_outer_low) / 2
    drawing.column(0.0, quad["bias_y"], jog + COLUMN / 2)
    drawing.rect("metal2", bias_x - COLUMN / 2, jog - COLUMN / 2, 0.0, jog + COLUMN / 2)
    drawing.column(quad_mid_x, quad["mid_y"], jog + COLUMN / 2)
    drawing.rect("metal2", mid_x - COLUMN / 2, jog - COLUMN / 2, quad_mid_x + COLUMN / 2, jog + COLUMN / 2)
    for x, rail in ((bias_x, rails[0]), (mid_x, rails[1])):
        drawing.column(x, jog - COLUMN / 2, rail)
        drawing.via(x, rail)
    drawing.label("bias", "metal1", bias_x, rails[0] + PIN_OFFSET)
    drawing.label("mid", "metal1", mid_x, rails[1] + PIN_OFFSET)

    half_width = max(nwell_outer_x, quad["outer"][2])
    return (-half_width, quad["outer"][1], half_width, nwell_outer_high)


# PLAIN MIRROR
def _plain_row(drawing, shapes, slots, pitch):
    """1 and 2 whole in one row on the substrate, pitch apart about the centre line, vss on the track at y = 0."""
    bottom, dummy = shapes["bottom"], shapes["bottom_dummy"]
    row = sorted((slot for slot in slots if slot.row == 1), key=lambda slot: slot.column)
    row_y = snap(-bottom.diff_low + ROW_CLEARANCE)
    beside = dummy_offset(bottom, dummy)
    left, right = (slot.name for slot in row if slot.kind == "bottom")
    centre = {left: -pitch / 2, right: pitch / 2}

    gate_low = row_y + bottom.gate_low
    bias_bar = (gate_low, gate_low + BIAS_BAR)
    mid_track = (bias_bar[1] + TRACK_GAP, bias_bar[1] + TRACK_GAP + WIRE)
    rail = (-VSS_TRACK / 2, VSS_TRACK / 2)
    bias_y, mid_y = sum(bias_bar) / 2, sum(mid_track) / 2

    # Devices
    columns = []
    drains = {"bias": [], "mid": []}
    for slot in row:
        if slot.kind == "fill":
            # Turned so that their gate contacts sit below the row, clear of the bias bar above
            y = row_y + dummy.diff_low + dummy.diff_high
            for index, x in enumerate(fill(bottom, dummy, pitch), start=1):
                drawing.place("bottom_dummy", f"F{index}", 180, x, y)
                drawing.tie_turned_dummy(dummy, x, y, 0.0)
            continue
        if slot.kind == "dummy":
            x = centre[slot.device] + (beside if slot.column else -beside)
            drawing.place("bottom_dummy", slot.name, 0, x, row_y)
            drawing.tie_dummy(dummy, x, row_y, 0.0)
            columns.append(x)
            continue
        x = centre[slot.name]
        drawing.place("bottom", slot.name, 0, x, row_y)
        columns.append(x)
        strips = [x + offset for offset in bottom.strips()]
        drains[slot.drain] += strips[0::2]
        for strip in strips[1::2]:
            drawing.strip(strip, row_y + bottom.diff_low + STRIP_OVERLAP, 0.0)
        for strip in strips[0::2]:
            if slot.drain == "bias":
                drawing.strip(strip, row_y + bottom.diff_high - STRIP_JOIN, bias_bar[0] + STRIP_OVERLAP)
            else:
                y = row_y + bottom.diff_high - DRAIN_VIA_DROP - VIA_PAD / 2
                drawing.via(strip, y)
                drawing.column(strip, y, mid_y)
                drawing.via(strip, mid_y)

    # bias bar over both gates, mid track from the drains of 2 to the column over the right dummy
    diode_drain = min(drains["bias"])
    left_edge = min(diode_drain, centre[left] + bottom.gates()[0] - bottom.length / 2) - STRIP_HALF
    right_gate = centre[right] + bottom.gates()[-1] + bottom.length / 2 - GATE_STRIP_INSET
    drawing.track(*bias_bar, left_edge, max(right_gate, max(drains["bias"]) + STRIP_HALF))
    drawing.track(*mid_track, min(drains["mid"]) - COLUMN, columns[-1] + COLUMN)
    drawing.via(0.0, bias_y)
    drawing.via(columns[-1], mid_y)

    # vss track and guard ring
    ring_inner_x = columns[-1] + dummy.half_span + RING_INSIDE
    ring_inner_y = mid_track[1] + RING_CLEARANCE
    drawing.track(*rail, -ring_inner_x - TAP, ring_inner_x + TAP)
    outer = drawing.ring((-ring_inner_x, rail[0] - RING_CLEARANCE, ring_inner_x, ring_inner_y), P_TAP, P_TAP_CONTACT)
    drawing.label("bias", "metal1", diode_drain + BIAS_LABEL_SHIFT, bias_y)
    drawing.label("mid", "metal1", (min(drains["mid"]) + max(drains["mid"])) / 2, mid_y)
    return {"outer": outer, "bias_y": bias_y, "mid_y": mid_y, "columns": columns}


def _plain(drawing, mirror):
    """Draws 1, 2, 3 and 4 on a true square and returns the plain row and the bounding box."""
    shapes = plain_shapes(mirror)
    slots = placement("plain")

    # A trial at the least spacings gives the widths and the rise that the square must cover
    trial = Drawing()
    side_by_side = abutting(shapes["bottom"])
    _cascodes(trial, shapes, slots, _plain_row(trial, shapes, slots, side_by_side))
    least = trial.channels()
    cascode_pitch = least["M4"][0] - least["M3"][0]
    rise = least["M3"][1] - least["M1"][1]
    pitch = plain_pitch(shapes["bottom"], shapes["bottom_dummy"], max(side_by_side, cascode_pitch, rise))

    row = _plain_row(drawing, shapes, slots, pitch)
    bound = _cascodes(drawing, shapes, slots, row, stripe=STRIPE + pitch - cascode_pitch, lift=pitch - rise)

    check_square(drawing.channels(), pitch)
    return row, bound


# CELL
def draw(mirror, variant="quad"):
    _check(mirror, variant)
    drawing = Drawing()
    if variant == "plain":
        # The plain row and its guard ring take the place of the quad
        quad, bound = _plain(drawing, mirror)
    else:
        shapes = quad_shapes(mirror)
        slots = placement()
        quad = _quad(drawing, shapes, slots)
        bound = _cascodes(drawing, shapes, slots, quad)

    # vss pin on the guard ring
    outer = quad["outer"]
    vss_y = outer[1] + TAP / 2
    drawing.via(0.0, vss_y)
    drawing.label("vss", "metal2", 0.0, vss_y + PIN_OFFSET, port=True)

    labels = {text for text, *_ in drawing.labels}
    ports = {text for text, _, _, _, port in drawing.labels if port}
    if labels != set(LABELS) or ports != set(PINS):
        raise NisotError(f"layout labels {sorted(labels)} with pins {sorted(ports)}, expected {LABELS} with pins {PINS}")
    return drawing, bound


def layout_text(mirror, variant="quad"):
    drawing, bound = draw(mirror, variant)
    devices = {kind: (KIT_DEVICE, shape.parameters) for kind, shape in device_shapes(mirror, variant).items()}
    return tcl_text(drawing, mirror.cell_name(variant), mirror.source_name, devices), bound


def centroids(mirror, variant="quad"):
    """Channel centre in um of each device of the mirror, named as in the model (1, 1p, 2, 2p, 3, 4)."""
    drawing, _ = draw(mirror, variant)
    names = {"M1": "1", "M1p": "1p", "M2": "2", "M2p": "2p", "M3": "3", "M4": "4"}
    return {names[name]: place for name, place in drawing.channels().items() if name in names}
