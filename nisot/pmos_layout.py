from .design import Mirror
from .drawing import (COLUMN, DRAIN_VIA_DROP, GATE_BAR, GATE_STRIP_INSET, GRID_UM, IIN_RISE, IOUT_BAR, LI,
                      METAL1_SPACE, N_TAP, N_TAP_CONTACT, NWELL_RING, NWELL_SPACING, P_TAP, P_TAP_CONTACT,
                      PIN_INSET, PIN_OFFSET, PTAP_TO_NWELL, RESISTOR_GAP, RESISTOR_HEAD, RESISTOR_HEAD_METAL_INSET,
                      RESISTOR_TO_TAP, RING_CLEARANCE, RING_INSIDE, ROW_CLEARANCE, SOURCE_TRACK, STRIP_OVERLAP, TAP,
                      TAP_BELOW_IIN, TRACK_GAP, VIA_PAD, WIRE, Drawing, PfetShape, ResistorShape, abutting,
                      check_devices, check_square, dummy_offset, fill, plain_pitch, quad_columns, snap, table_slots,
                      tcl_text)
from .errors import NisotError

KIT_DEVICE = "sky130::sky130_fd_pr__pfet_g5v0d10v5"
POLARITY = "pmos"

# PLACEMENT
# Rows run from the top of the cell down, as in the nmos mirror: 1 and 2 in the upper quad row and
# 2' and 1' below, so 1 and 1' share a diagonal.
CASCODE_ROW = (("D3", "M3", "D3"), ("D4", "M4", "D4"))
QUAD_ROWS = (("D", "M1", "M2", "D"), ("D", "M2p", "M1p", "D"))
PLAIN_ROWS = (("D", "M1", "F", "M2", "D"),)
BOTTOM_ROWS = {"quad": QUAD_ROWS, "plain": PLAIN_ROWS}

# The resistor stands upright at the right of the wells, between two dummies of its own size whose
# ends and body are all at vss. Its upper end is iin, beside the cascodes' iin track.
RESISTOR_COLUMN = ("DRa", "R1", "DRb")
RESISTOR_NETS = ("iin", "gate", "vss")      # upper end, lower end, body

# Nets of the main devices: drain, gate, source. The body is the well net below.
NETS = {
    "M1": ("bias", "gate", "vdd"),
    "M1p": ("bias", "gate", "vdd"),
    "M2": ("mid", "gate", "vdd"),
    "M2p": ("mid", "gate", "vdd"),
    "M3": ("gate", "iin", "bias"),
    "M4": ("iout", "iin", "mid"),
}
WELLS = {"M3": "bias", "M4": "mid"}     # the n-well of each cascode, tied to its source
LABELS = ("iin", "iout", "vdd", "vss", "gate", "bias", "mid")
PINS = ("iin", "iout", "vdd", "vss")

# WELLS
NWELL_OVER_TAP = (NWELL_RING - TAP) / 2     # n-well beyond an n-tap ring, as around the nmos cascodes
DIFF_TO_NTAP = 0.4                          # cascode diffusion to the lower side of its n-tap ring
CROSSING = 1.0                              # bias and mid columns between the quad rows, either side of the outer dummies' centres
GATE_LABEL_SHIFT = 1.0


def placement(variant="quad"):
    if variant not in BOTTOM_ROWS:
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(BOTTOM_ROWS)}")
    return table_slots(CASCODE_ROW, BOTTOM_ROWS[variant], NETS, WELLS, "half" if variant == "quad" else "bottom", "vdd")


# SHAPES
def quad_shapes(mirror):
    half, cascode = mirror.half, mirror.cascode
    return {
        "half": PfetShape(half.fingers, half.l_um, half.finger_w_um),
        "cascode": PfetShape(cascode.fingers, cascode.l_um, cascode.finger_w_um),
        "quad_dummy": PfetShape(1, half.l_um, half.finger_w_um),
        "cascode_dummy": PfetShape(1, cascode.l_um, cascode.finger_w_um),
    }


def plain_shapes(mirror):
    shapes = quad_shapes(mirror)
    bottom = mirror.bottom
    return {
        "bottom": PfetShape(bottom.fingers, bottom.l_um, bottom.finger_w_um),
        "cascode": shapes["cascode"],
        "bottom_dummy": shapes["quad_dummy"],
        "cascode_dummy": shapes["cascode_dummy"],
    }


def device_shapes(mirror, variant="quad"):
    return plain_shapes(mirror) if variant == "plain" else quad_shapes(mirror)


def resistor_shape(mirror):
    return ResistorShape(mirror.resistor.w_um, mirror.resistor.l_um)


def _check(mirror, variant="quad"):
    if not isinstance(mirror, Mirror):
        raise NisotError(f"the layout needs a loaded design, got {type(mirror).__name__}")
    if mirror.polarity != POLARITY:
        raise NisotError(f"the pmos layout generator cannot draw a {mirror.polarity} mirror ({mirror.cell_name(variant)})")
    if variant not in BOTTOM_ROWS:
        raise NisotError(f"no layout variant {variant!r}, only {', '.join(BOTTOM_ROWS)}")
    if mirror.resistor is None:
        raise NisotError(f"{mirror.source_name}: a pmos mirror needs the resistor of its input branch")
    check_devices(mirror, variant)
    resistor_shape(mirror)      # refuses a width that Magic does not draw


# ROWS IN THE N-WELL AT VDD
def _drains_up(drawing, shape, strips, row_y, to_y, track=True):
    """Each drain strip through a via and a metal 2 column up to to_y, with a via on to the metal 1 track there if asked."""
    for strip in strips:
        y = row_y + shape.diff_high - DRAIN_VIA_DROP - VIA_PAD / 2
        drawing.via(strip, y)
        drawing.column(strip, y, to_y)
        if track:
            drawing.via(strip, to_y)


def _tracks(gate_low):
    gate_bar = (gate_low, gate_low + GATE_BAR)
    bias_track = (gate_bar[1] + TRACK_GAP, gate_bar[1] + TRACK_GAP + WIRE)
    mid_track = (bias_track[1] + TRACK_GAP, bias_track[1] + TRACK_GAP + WIRE)
    return gate_bar, bias_track, mid_track


def _quad(drawing, shapes, slots):
    """The quad in its n-well at vdd, centred on the origin. The lower row is the upper row turned by 180 degrees."""
    half, dummy = shapes["half"], shapes["quad_dummy"]
    row_y = snap(-half.diff_low + ROW_CLEARANCE)
    columns = quad_columns(half, dummy)
    gate_bar, bias_track, mid_track = _tracks(row_y + half.gate_low)
    gate_y, bias_y, mid_y = (sum(wire) / 2 for wire in (gate_bar, bias_track, mid_track))
    ring_inner_x = columns[-1] + dummy.half_span + RING_INSIDE
    ring_inner_y = mid_track[1] + RING_CLEARANCE
    # The crossing columns stand over the outer dummies, clear of the ring for a short dummy
    crossing = min(CROSSING, dummy.half_span + RING_INSIDE - VIA_PAD / 2 - METAL1_SPACE)
    crossings = {"bias": columns[-1] - crossing, "mid": columns[-1] + crossing}
    upper = [slot for slot in slots if slot.row == 1]
    lower = [slot for slot in slots if slot.row == 2]

    # Upper row first, then every wire of it turned about the origin for the lower row
    start = len(drawing.paint)
    for slot, x in zip(upper, columns):
        shape = _device(drawing, shapes, slot, x, row_y, False)
        if slot.kind == "dummy":
            drawing.tie_dummy(shape, x, row_y, 0.0)
            continue
        strips = [x + offset for offset in shape.strips()]
        for strip in strips[1::2]:
            drawing.strip(strip, row_y + shape.diff_low + STRIP_OVERLAP, 0.0)
        _drains_up(drawing, shape, strips[0::2], row_y, bias_y if slot.drain == "bias" else mid_y)

    left_gate = columns[1] + half.gates()[0] - half.length / 2 + GATE_STRIP_INSET
    right_gate = columns[2] + half.gates()[-1] + half.length / 2 - GATE_STRIP_INSET
    drawing.track(*gate_bar, left_gate, right_gate)
    reach = crossings["mid"] + VIA_PAD / 2
    for track in (bias_track, mid_track):
        drawing.track(*track, -reach, reach)
    drawing.via(0.0, gate_y)
    for net, y in (("bias", bias_y), ("mid", mid_y)):
        for x in (-crossings[net], crossings[net]):
            drawing.via(x, y)

    for layer, x0, y0, x1, y1 in drawing.paint[start:]:
        if layer in ("metal1", "metal2", "m2contact"):
            drawing.rect(layer, -x1, -y1, -x0, -y0)
    for slot, x in zip(lower, columns):
        _device(drawing, shapes, slot, x, -row_y, True)

    # Shared wiring on the centre lines, and the columns that join the rows' bias and mid tracks
    drawing.track(-SOURCE_TRACK / 2, SOURCE_TRACK / 2, -ring_inner_x - TAP, ring_inner_x + TAP)
    drawing.column(0.0, -gate_y, gate_y)
    for net, y in (("bias", bias_y), ("mid", mid_y)):
        for x in (-crossings[net], crossings[net]):
            drawing.column(x, -y, y)

    ring = drawing.ring((-ring_inner_x, -ring_inner_y, ring_inner_x, ring_inner_y), N_TAP, N_TAP_CONTACT)
    well = _grown(ring, NWELL_OVER_TAP)
    drawing.rect("nwell", *well)
    drawing.label("gate", "metal1", left_gate + GATE_LABEL_SHIFT, gate_y)
    drawing.label("bias", "metal1", -crossings["bias"], bias_y + PIN_OFFSET)
    drawing.label("mid", "metal1", crossings["mid"], mid_y + PIN_OFFSET)
    return {"well": well, "ring": ring, "gate_y": gate_y, "bias_y": bias_y, "mid_y": mid_y,
            "bias_x": (-crossings["bias"], 0.0), "mid_x": (0.0, crossings["mid"])}


def _device(drawing, shapes, slot, x, y, rotated):
    """Places one generator device and returns its shape."""
    if slot.kind == "dummy":
        kind = "quad_dummy" if slot.row else "cascode_dummy"
    else:
        kind = slot.kind
    drawing.place(kind, slot.name, 180 if rotated else 0, x, y)
    return shapes[kind]


def _grown(box, by):
    x0, y0, x1, y1 = box
    return (snap(x0 - by), snap(y0 - by), snap(x1 + by), snap(y1 + by))


# PLAIN ROW
def _plain_row(drawing, shapes, slots, pitch):
    """1 and 2 whole in one row of the n-well at vdd, pitch apart about the centre line, vdd on the track at y = 0."""
    bottom, dummy = shapes["bottom"], shapes["bottom_dummy"]
    row = sorted((slot for slot in slots if slot.row == 1), key=lambda slot: slot.column)
    row_y = snap(-bottom.diff_low + ROW_CLEARANCE)
    beside = dummy_offset(bottom, dummy)
    left, right = (slot.name for slot in row if slot.kind == "bottom")
    centre = {left: -pitch / 2, right: pitch / 2}
    gate_bar, bias_track, mid_track = _tracks(row_y + bottom.gate_low)
    gate_y, bias_y, mid_y = (sum(wire) / 2 for wire in (gate_bar, bias_track, mid_track))

    # Devices
    columns = []
    drains = {"bias": [], "mid": []}
    for slot in row:
        if slot.kind == "fill":
            # Turned so that their gate contacts sit below the row, clear of the gate bar above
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
        for strip in strips[1::2]:
            drawing.strip(strip, row_y + bottom.diff_low + STRIP_OVERLAP, 0.0)
        drains[slot.drain] += strips[0::2]
        _drains_up(drawing, bottom, strips[0::2], row_y, bias_y if slot.drain == "bias" else mid_y)

    # Gate bar over both devices and the dummies between them; each drain track reaches the centre of its device
    left_gate = centre[left] + bottom.gates()[0] - bottom.length / 2 + GATE_STRIP_INSET
    right_gate = centre[right] + bottom.gates()[-1] + bottom.length / 2 - GATE_STRIP_INSET
    drawing.track(*gate_bar, left_gate, right_gate)
    drawing.via(0.0, gate_y)
    for net, track, x in (("bias", bias_track, centre[left]), ("mid", mid_track, centre[right])):
        ends = drains[net] + [x]
        drawing.track(*track, min(ends) - VIA_PAD / 2, max(ends) + VIA_PAD / 2)

    ring_inner_x = columns[-1] + dummy.half_span + RING_INSIDE
    ring = drawing.ring((-ring_inner_x, -SOURCE_TRACK / 2 - RING_CLEARANCE, ring_inner_x, mid_track[1] + RING_CLEARANCE),
                        N_TAP, N_TAP_CONTACT)
    drawing.track(-SOURCE_TRACK / 2, SOURCE_TRACK / 2, -ring_inner_x - TAP, ring_inner_x + TAP)
    well = _grown(ring, NWELL_OVER_TAP)
    drawing.rect("nwell", *well)
    drawing.label("gate", "metal1", left_gate + GATE_LABEL_SHIFT, gate_y)
    drawing.label("bias", "metal1", centre[left], bias_y + PIN_OFFSET)
    drawing.label("mid", "metal1", centre[right], mid_y + PIN_OFFSET)
    return {"well": well, "ring": ring, "gate_y": gate_y, "bias_y": bias_y, "mid_y": mid_y,
            "bias_x": (centre[left], centre[left]), "mid_x": (centre[right], centre[right])}


# CASCODE ROW
def _block(shapes):
    """Inner width of a cascode's n-tap ring, which holds a dummy, the cascode and a dummy."""
    beside = dummy_offset(shapes["cascode"], shapes["cascode_dummy"])
    return beside, snap(2 * (beside + shapes["cascode_dummy"].half_span + RING_INSIDE))


def cascode_pitch(shapes, gap=NWELL_SPACING):
    """Centre to centre of 3 and 4 with their n-wells gap apart."""
    return snap(gap + 2 * (NWELL_OVER_TAP + TAP) + _block(shapes)[1])


def _cascodes(drawing, shapes, slots, bottom, gap=NWELL_SPACING, lift=0.0):
    """3 and 4, each with its dummies in an n-well of its own, above the bottom rows' n-well. The plain
    mirror widens the gap between the wells and lifts the row to put 3 and 4 on its square."""
    cascode = shapes["cascode"]
    row = [slot for slot in slots if slot.row == 0]
    per_well = len(CASCODE_ROW[0])
    beside, block = _block(shapes)
    offsets = [beside * (index - 1) for index in range(per_well)]

    well_low = bottom["well"][3] + NWELL_SPACING + lift
    inner_low = well_low + NWELL_OVER_TAP + TAP
    row_y = snap(inner_low + DIFF_TO_NTAP - cascode.diff_low)
    gate_low = row_y + cascode.gate_low
    iin_track = (gate_low + IIN_RISE, gate_low + IIN_RISE + WIRE)
    inner_high = iin_track[0] - TAP_BELOW_IIN
    well_high = inner_high + TAP + NWELL_OVER_TAP
    edge = gap / 2 + NWELL_OVER_TAP + TAP
    inners = [(-edge - block, -edge), (edge, edge + block)]

    # n-wells, each with an n-tap ring whose lower side carries metal 1 as the source rail
    wells, rails = [], []
    for x0, x1 in inners:
        ring = drawing.ring((x0, inner_low, x1, inner_high), N_TAP, N_TAP_CONTACT, metal_sides="s")
        wells.append(_grown(ring, NWELL_OVER_TAP))
        drawing.rect("nwell", *wells[-1])
        rails.append(inner_low - TAP / 2)

    # Devices
    top = well_high - PIN_INSET
    bars, drains = [], {"gate": [], "iout": []}
    for index, slot in enumerate(row):
        well = index // per_well
        x = sum(inners[well]) / 2 + offsets[index % per_well]
        shape = _device(drawing, shapes, slot, x, row_y, False)
        if slot.kind == "dummy":
            drawing.tie_dummy(shape, x, row_y, rails[well])
            continue
        strips = [x + offset for offset in shape.strips()]
        for strip in strips[1::2]:
            drawing.strip(strip, row_y + shape.diff_low + STRIP_OVERLAP, rails[well])
        bar_left = x + shape.gates()[0] - shape.length / 2 + GATE_STRIP_INSET
        bar_right = x + shape.gates()[-1] + shape.length / 2 - GATE_STRIP_INSET
        drawing.rect("metal1", bar_left, gate_low, bar_right, iin_track[1])
        bars += [bar_left, bar_right]
        drains[slot.drain] += strips[0::2]
        _drains_up(drawing, shape, strips[0::2], row_y, top, track=False)

    # The drains of 3 meet the gate column on the centre line, those of 4 the iout pin
    drawing.rect("metal2", min(drains["gate"]) - COLUMN / 2, top - IOUT_BAR, COLUMN / 2, top)
    drawing.rect("metal2", min(drains["iout"]) - COLUMN / 2, top - IOUT_BAR, max(drains["iout"]) + COLUMN / 2, top)
    drawing.label("iout", "metal2", (min(drains["iout"]) + max(drains["iout"])) / 2, top - IOUT_BAR / 2, port=True)

    # bias and mid up from their tracks in the bottom rows to the rails of 3 and 4, each jogging in
    # metal 2 between the bottom well's ring and the band where its rail lies past the end of its track
    band = snap((bottom["well"][3] + well_low) / 2)
    jog = snap((bottom["ring"][3] + band - WIRE / 2) / 2)
    for net, rail, (x0, x1) in (("bias", rails[0], inners[0]), ("mid", rails[1], inners[1])):
        x = (x0 + x1) / 2
        low, high = bottom[f"{net}_x"]
        start = min(max(x, low), high)
        if abs(start - x) < GRID_UM / 2:
            drawing.column(x, bottom[f"{net}_y"], rail)
        else:
            drawing.column(start, bottom[f"{net}_y"], jog + COLUMN / 2)
            drawing.rect("metal2", start, jog - COLUMN / 2, x, jog + COLUMN / 2)
            drawing.column(x, jog - COLUMN / 2, rail)
        drawing.via(start, bottom[f"{net}_y"])
        drawing.via(x, rail)
        drawing.label(net, "metal1", x, rail + PIN_OFFSET)
    return {"wells": wells, "band": band, "iin_track": iin_track, "iin_left": min(bars), "top": top}


# RESISTOR COLUMN AND RING
def _ring_and_resistor(drawing, mirror, bottom, cascodes):
    """The p+ ring at vss round every n-well, with a bar between the bottom well and the cascodes, one
    between the cascodes and one between the wells and the resistor column, and the resistor with its
    dummies in that column. Returns the ring's outer box."""
    resistor = resistor_shape(mirror)
    wells = [bottom["well"]] + cascodes["wells"]
    wells_right = max(well[2] for well in wells)
    inner_low = bottom["well"][1] - PTAP_TO_NWELL
    inner_high = max(well[3] for well in wells) + PTAP_TO_NWELL
    inner_high = max(inner_high, inner_low + 2 * RESISTOR_TO_TAP + resistor.poly)
    bar_x = (wells_right + PTAP_TO_NWELL, wells_right + PTAP_TO_NWELL + TAP)
    column_low = bar_x[1] + RESISTOR_TO_TAP
    pitch = resistor.width + RESISTOR_GAP
    xs = [column_low + resistor.width / 2 + index * pitch for index in range(len(RESISTOR_COLUMN))]
    inner_right = xs[-1] + resistor.width / 2 + RESISTOR_TO_TAP
    inner = (-(wells_right + PTAP_TO_NWELL), inner_low, inner_right, inner_high)

    # Ring and bars, with metal 1 only on the lower side of the ring, which takes the vss pin
    outer = drawing.ring(inner, P_TAP, P_TAP_CONTACT, metal_sides="s")
    band = cascodes["band"]
    drawing.tap_strip((outer[0], band - TAP / 2, bar_x[1], band + TAP / 2), P_TAP, P_TAP_CONTACT, horizontal=True)
    middle = (cascodes["wells"][0][2] + cascodes["wells"][1][0]) / 2
    drawing.tap_strip((middle - TAP / 2, band - TAP / 2, middle + TAP / 2, outer[3]), P_TAP, P_TAP_CONTACT, horizontal=False)
    drawing.tap_strip((bar_x[0], outer[1], bar_x[1], outer[3]), P_TAP, P_TAP_CONTACT, horizontal=False)

    # Resistor and dummies, their tops RESISTOR_TO_TAP under the ring
    y = inner_high - RESISTOR_TO_TAP - resistor.poly / 2
    for name, x in zip(RESISTOR_COLUMN, xs):
        drawing.place("resistor", name, 0, x, y)

    # Each head of a dummy tied in li to the tap beside it
    for x, tap_x in ((xs[0], sum(bar_x) / 2), (xs[-1], inner_right + TAP / 2)):
        for end in (1, -1):
            head = y + end * (resistor.poly - RESISTOR_HEAD) / 2
            drawing.rect("locali", tap_x, head - LI / 2, x, head + LI / 2)

    # iin from the cascodes' track to the upper head, and gate from the band to the lower head, each
    # stepping up to metal 2 clear of the left dummy's head
    dummy_metal = resistor.width / 2 - RESISTOR_HEAD_METAL_INSET
    step_x = xs[0] - dummy_metal - METAL1_SPACE - VIA_PAD / 2
    iin_y = sum(cascodes["iin_track"]) / 2
    drawing.track(*cascodes["iin_track"], cascodes["iin_left"], step_x)
    drawing.track(band - WIRE / 2, band + WIRE / 2, 0.0, step_x)
    drawing.via(0.0, band)
    drawing.column(0.0, bottom["gate_y"], cascodes["top"])
    for from_y, end in ((iin_y, 1), (band, -1)):
        _, low, _, high = resistor.head_metal(end)
        head_y = min(max(from_y, y + low + VIA_PAD / 2), y + high - VIA_PAD / 2)
        drawing.via(step_x, from_y)
        drawing.rect("metal2", step_x, from_y - COLUMN / 2, xs[1], from_y + COLUMN / 2)
        drawing.column(xs[1], min(from_y, head_y) - COLUMN / 2, max(from_y, head_y) + COLUMN / 2)
        drawing.via(xs[1], head_y)
    drawing.label("iin", "metal2", step_x, iin_y + PIN_OFFSET, port=True)
    return outer


# CELL
def _plain(drawing, mirror):
    """1, 2, 3 and 4 on a true square; returns the plain row and the cascodes."""
    shapes = plain_shapes(mirror)
    slots = placement("plain")

    # A trial at the least spacings gives the rise from the row to the cascodes
    trial = Drawing()
    side_by_side = abutting(shapes["bottom"])
    _cascodes(trial, shapes, slots, _plain_row(trial, shapes, slots, side_by_side))
    least = trial.channels(shapes["bottom"].drop)
    rise = least["M3"][1] - least["M1"][1]
    narrow = cascode_pitch(shapes)
    pitch = plain_pitch(shapes["bottom"], shapes["bottom_dummy"], max(side_by_side, narrow, rise))

    row = _plain_row(drawing, shapes, slots, pitch)
    cascodes = _cascodes(drawing, shapes, slots, row, gap=NWELL_SPACING + pitch - narrow, lift=pitch - rise)

    check_square(drawing.channels(shapes["bottom"].drop), pitch)
    return row, cascodes


def draw(mirror, variant="quad"):
    _check(mirror, variant)
    drawing = Drawing()
    if variant == "plain":
        bottom, cascodes = _plain(drawing, mirror)
    else:
        shapes = quad_shapes(mirror)
        slots = placement()
        bottom = _quad(drawing, shapes, slots)
        cascodes = _cascodes(drawing, shapes, slots, bottom)
    outer = _ring_and_resistor(drawing, mirror, bottom, cascodes)

    # vdd on the lower side of the bottom well's n-tap ring, vss on the lower side of the p+ ring
    for net, box in (("vdd", bottom["ring"]), ("vss", outer)):
        y = box[1] + TAP / 2
        drawing.via(0.0, y)
        drawing.label(net, "metal2", 0.0, y + PIN_OFFSET, port=True)

    labels = {text for text, *_ in drawing.labels}
    ports = {text for text, _, _, _, port in drawing.labels if port}
    if labels != set(LABELS) or ports != set(PINS):
        raise NisotError(f"layout labels {sorted(labels)} with pins {sorted(ports)}, expected {LABELS} with pins {PINS}")
    return drawing, tuple(snap(value) for value in outer)


def layout_text(mirror, variant="quad"):
    drawing, bound = draw(mirror, variant)
    devices = {kind: (KIT_DEVICE, shape.parameters) for kind, shape in device_shapes(mirror, variant).items()}
    resistor = resistor_shape(mirror)
    devices["resistor"] = (resistor.generator, resistor.parameters)
    return tcl_text(drawing, mirror.cell_name(variant), mirror.source_name, devices), bound


def centroids(mirror, variant="quad"):
    """Channel centre in um of each device of the mirror, named as in the model (1, 1p, 2, 2p, 3, 4)."""
    drawing, _ = draw(mirror, variant)
    names = {"M1": "1", "M1p": "1p", "M2": "2", "M2p": "2p", "M3": "3", "M4": "4"}
    found = drawing.channels(PfetShape.drop)
    return {names[name]: place for name, place in found.items() if name in names}
