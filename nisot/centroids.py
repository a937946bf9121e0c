from collections import defaultdict
from dataclasses import dataclass

from . import gds
from .errors import NisotError
from .gds import (DIFF, DNWELL, HVI, LABELS, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM,
                  TAP, VIA, VIA2)

CONDUCTORS = (LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)     # bottom up, each joined to the next
TERMINALS = {"source": 0, "gate": 1, "drain": 2, "body": 3}    # ids of the MOS4 device class

# Main devices of a mirror by gate and diffusion nets, the upper one of a pair first
MAIN = {
    ("bias", ("bias", "vss")): ("1", "1p"),
    ("bias", ("mid", "vss")): ("2", "2p"),
    ("iin", ("bias", "iin")): ("3",),
    ("iin", ("iout", "mid")): ("4",),
}


@dataclass(frozen=True)
class Transistor:
    x_um: float             # centroid of the channel
    y_um: float
    width_um: float
    length_um: float
    gate: str
    diffusion: tuple        # both diffusion nets, sorted
    body: str
    island: int             # index of the diffusion island it sits on
    area_um2: float
    channel: tuple          # hull of the channel, (x, y) in um


@dataclass(frozen=True)
class Device:
    island: int
    x_um: float             # centroid of all channels, weighted by area
    y_um: float
    width_um: float         # all fingers together
    length_um: float
    gate: str
    diffusion: tuple
    body: str
    dummy: bool
    fingers: tuple


def _order(x, y):
    """Top row first, then left to right, as in the placement table."""
    return (-round(y, 3), round(x, 3))


def _centroid(polygon):
    """Area and centroid of a polygon and its holes, in database units."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    total = moment_x = moment_y = 0.0
    for index, points in enumerate(contours):
        area = cx = cy = 0.0
        for start, end in zip(points, points[1:] + points[:1]):
            cross = start.x * end.y - end.x * start.y
            area += cross
            cx += (start.x + end.x) * cross
            cy += (start.y + end.y) * cross
        sign = 1 if index == 0 else -1
        total += sign * abs(area) / 2
        moment_x += sign * abs(area) / 2 * cx / (3 * area)
        moment_y += sign * abs(area) / 2 * cy / (3 * area)
    return total, moment_x / total, moment_y / total


def _kinds(gates, region, where):
    """Lines naming every channel that is not the thick-oxide nfet."""
    import klayout.db as db
    problems = []
    for polygon in gates.each():
        channel = db.Region(polygon)
        island = region[DIFF].interacting(channel)
        reasons = []
        if not (channel & region[NWELL]).is_empty():
            reasons.append("it lies in an n-well")
        if not (channel - region[HVI]).is_empty():
            reasons.append("it is not under the hvi marker")
        if not (channel & region[LVTN]).is_empty():
            reasons.append("it is under lvtn")
        if not (island - region[NSDM]).is_empty() or not (island & region[PSDM]).is_empty():
            reasons.append("its diffusion is not n+ throughout")
        if reasons:
            problems.append(f"channel at {where(channel)} is not a thick-oxide nfet: {', '.join(reasons)}")
    return problems


def _extract(layout, top, layers, metals):
    """Connectivity and MOS4 devices of the flattened cell."""
    import klayout.db as db
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in list(layers.items()) + [(f"{key[0]}/{key[1]}", region) for key, region in metals.items()]:
        extractor.register(region, name)

    nfet = db.DeviceExtractorMOS4Transistor("NFET")
    extractor.extract_devices(nfet, {"SD": layers["sd"], "G": layers["gate"], "P": layers["poly"], "W": layers["body"]})

    # CONNECTIVITY
    # The substrate is one net however the n-wells cut it up, so it is joined globally.
    # An isolated p-well is a net of its own, tied only through its p+ taps.
    for name in ("body", "substrate", "ptap", "nwell", "ntap", "sd", "poly"):
        extractor.connect(layers[name])
    extractor.connect(layers["body"], layers["substrate"])
    extractor.connect_global(layers["substrate"], "substrate")
    extractor.connect(layers["body"], layers["ptap"])
    extractor.connect(layers["nwell"], layers["ntap"])
    stack = [metals[key] for key in CONDUCTORS]
    for name in ("ptap", "ntap", "sd", "poly"):
        extractor.connect(layers[name], stack[0])
    for region in stack:
        extractor.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)

    extractor.extract_netlist()
    return extractor


def _labels(layout, top, extractor, metals, where):
    """Label texts per net cluster, and lines naming every text that lands on no metal."""
    import klayout.db as db
    names = defaultdict(set)
    problems = []
    label_keys = {text_key for text_key, _ in LABELS.values()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in label_keys:
            for text in db.Texts(top.begin_shapes_rec(index)).each():
                problems.append(f"text {text.string} at {where(text)} is on {info.layer}/{info.datatype}, "
                                "which is not a label layer")

    # A probe also finds metal a grid step away from the text, so the text is tested against the net's shapes.
    for layer, (text_key, metal_key) in LABELS.items():
        metal = metals[metal_key]
        for text in gds.texts(layout, top, text_key).each():
            net = extractor.probe_net(metal, db.Point(text.x, text.y))
            if net is None or extractor.shapes_of_net(net, metal).interacting(db.Texts(text)).is_empty():
                problems.append(f"label {text.string} at {where(text)} is on no {layer} shape")
            else:
                names[net.cluster_id].add(text.string)
    return names, problems


def _terminal_nets(device, channel, extractor, sd, names, where):
    """The label of each terminal's net, and lines naming every terminal without exactly one."""
    nets = {}
    missing = []
    for terminal, index in TERMINALS.items():
        net = device.net_for_terminal(index)
        if net is None:
            missing.append(f"{terminal} cannot be traced to a net")
            continue
        place = channel
        if terminal in ("source", "drain"):
            place = extractor.shapes_of_net(net, sd).interacting(channel)
        labels = sorted(names.get(net.cluster_id, ()))
        if not labels:
            missing.append(f"{terminal} at {where(place)} is on a net with no label")
        elif len(labels) > 1:
            missing.append(f"{terminal} at {where(place)} is on one net with the labels {', '.join(labels)}")
        else:
            nets[terminal] = labels[0]
    return nets, missing


def transistors(path):
    """Every transistor of the layout with its channel centroid, size and nets, top row first."""
    import klayout.db as db
    layout, top = gds.read(path)
    dbu = layout.dbu

    def where(shape):
        center = shape.bbox().center()
        return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"

    # LAYERS
    region = {key: gds.region(layout, top, key)
              for key in (DNWELL, NWELL, DIFF, TAP, POLY, HVI, LVTN, NSDM, PSDM)}
    metals = {key: gds.region(layout, top, key) for key in CONDUCTORS}
    diff, poly = region[DIFF], region[POLY]
    substrate = db.Region(top.bbox().enlarged(1, 1)) - region[NWELL] - region[DNWELL]
    layers = {
        "body": (substrate + (region[DNWELL] - region[NWELL])).merged(),
        "substrate": substrate,
        "ptap": region[TAP] & region[PSDM],
        "nwell": region[NWELL],
        "ntap": region[TAP] & region[NSDM],
        "sd": diff - poly,
        "poly": poly,
        "gate": poly & diff,
    }
    if layers["gate"].is_empty():
        raise NisotError(f"{path}: no transistor (no poly over diffusion)")
    problems = _kinds(layers["gate"], region, where)
    if problems:
        raise NisotError("\n".join(f"{path}: {problem}" for problem in problems))

    extractor = _extract(layout, top, layers, metals)
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise NisotError(f"{path}: no circuit extracted for {top.name}")
    names, problems = _labels(layout, top, extractor, metals, where)
    for entry in extractor.each_log_entry():
        problems.append(f"device extraction: {entry.message}")

    islands = sorted(diff.each(), key=lambda island: _order(island.bbox().center().x, island.bbox().center().y))
    islands = [db.Region(island) for island in islands]

    # The MOS extractor places each device at the centre of its gate's bounding box
    channels = defaultdict(list)
    for polygon in layers["gate"].each():
        center = polygon.bbox().center()
        channels[(center.x, center.y)].append(polygon)

    found = []
    traced = set()
    for device in circuit.each_device():
        spot = device.trans.disp
        key = (round(spot.x / dbu), round(spot.y / dbu))
        matches = channels.get(key, [])
        if len(matches) != 1:
            problems.append(f"transistor at ({spot.x:.3f}, {spot.y:.3f}) um matches {len(matches)} channels, not one")
            continue
        traced.add(key)
        polygon = matches[0]
        channel = db.Region(polygon)
        area, cx, cy = _centroid(polygon)
        x_um, y_um = cx * dbu, cy * dbu

        nets, missing = _terminal_nets(device, channel, extractor, layers["sd"], names, where)
        problems += [f"transistor at ({x_um:.3f}, {y_um:.3f}) um: {line}" for line in missing]
        if missing:
            continue

        island = next(index for index, piece in enumerate(islands) if not piece.interacting(channel).is_empty())
        found.append(Transistor(
            x_um=round(x_um, 6), y_um=round(y_um, 6),
            width_um=round(device.parameter("W"), 6), length_um=round(device.parameter("L"), 6),
            gate=nets["gate"], diffusion=tuple(sorted((nets["source"], nets["drain"]))), body=nets["body"],
            island=island, area_um2=round(area * dbu * dbu, 6),
            channel=tuple((round(point.x * dbu, 6), round(point.y * dbu, 6)) for point in polygon.each_point_hull()),
        ))

    for key, polygons in channels.items():
        if key not in traced:
            for polygon in polygons:
                problems.append(f"channel at {where(polygon)} gives no transistor")
    if problems:
        raise NisotError("\n".join(f"{path}: {problem}" for problem in problems))
    return sorted(found, key=lambda item: _order(item.x_um, item.y_um))


def devices(path):
    """One record per diffusion island with its fingers, top row first."""
    groups = defaultdict(list)
    for transistor in transistors(path):
        groups[transistor.island].append(transistor)

    found = []
    problems = []
    for island, fingers in groups.items():
        first = fingers[0]
        area = sum(finger.area_um2 for finger in fingers)
        x_um = sum(finger.x_um * finger.area_um2 for finger in fingers) / area
        y_um = sum(finger.y_um * finger.area_um2 for finger in fingers) / area
        nets = {(finger.gate, finger.diffusion, finger.body) for finger in fingers}
        lengths = {finger.length_um for finger in fingers}
        if len(nets) > 1 or len(lengths) > 1:
            problems.append(f"diffusion island at ({x_um:.3f}, {y_um:.3f}) um holds fingers of different nets "
                            "or lengths, so it is more than one device")
            continue
        found.append(Device(
            island=island, x_um=round(x_um, 6), y_um=round(y_um, 6),
            width_um=round(sum(finger.width_um for finger in fingers), 6), length_um=first.length_um,
            gate=first.gate, diffusion=first.diffusion, body=first.body,
            dummy=first.gate == first.diffusion[0] == first.diffusion[1], fingers=tuple(fingers),
        ))
    if problems:
        raise NisotError("\n".join(f"{path}: {problem}" for problem in problems))
    return sorted(found, key=lambda item: _order(item.x_um, item.y_um))


def main_devices(path):
    """The devices 1, 1p, 2, 2p, 3 and 4 of a mirror layout, found by their nets and rows."""
    groups = defaultdict(list)
    for device in devices(path):
        if not device.dummy:
            groups[(device.gate, device.diffusion)].append(device)

    named = {}
    problems = []
    for key, names in MAIN.items():
        members = sorted(groups.pop(key, []), key=lambda device: -device.y_um)
        gate, diffusion = key
        if len(members) != len(names):
            places = ", ".join(f"({device.x_um:.3f}, {device.y_um:.3f})" for device in members) or "none"
            problems.append(f"expected {len(names)} devices ({', '.join(names)}) with gate {gate} and diffusions "
                            f"{' and '.join(diffusion)}, found {len(members)}: {places}")
        elif len(members) == 2 and abs(members[0].y_um - members[1].y_um) < 0.001:
            problems.append(f"{' and '.join(names)} sit in one row at y = {members[0].y_um:.3f} um, "
                            "so the upper one is undefined")
        else:
            named.update(zip(names, members))
    for members in groups.values():
        for device in members:
            problems.append(f"device at ({device.x_um:.3f}, {device.y_um:.3f}) um with gate {device.gate} and "
                            f"diffusions {' and '.join(device.diffusion)} is none of the mirror's devices")
    if problems:
        raise NisotError("\n".join(f"{path}: {problem}" for problem in problems))
    return named
