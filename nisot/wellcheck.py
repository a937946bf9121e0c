from collections import defaultdict, deque

from . import gds
from .errors import NisotError
from .gds import DIFF, DNWELL, LABELS, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP, VIA, VIA2

PIN_LAYER = "met2"


def _owners(extractor, nets, layer, polygons):
    """Each of the polygons with the nets whose shapes on the extracted layer touch it."""
    import klayout.db as db
    pieces = [(net, extractor.shapes_of_net(net, layer)) for net in nets]
    pieces = [(net, shapes) for net, shapes in pieces if not shapes.is_empty()]
    return [(polygon, [net for net, shapes in pieces if not shapes.interacting(db.Region(polygon)).is_empty()])
            for polygon in polygons.each()]


def _distances(starts, channels):
    """Least number of pfet channels from the start nets to every net that a chain of them reaches."""
    neighbours = defaultdict(set)
    for ends in channels:
        for end in ends:
            neighbours[end] |= ends
    distance = dict.fromkeys(starts, 0)
    queue = deque(starts)
    while queue:
        net = queue.popleft()
        for other in neighbours[net] - distance.keys():
            distance[other] = distance[net] + 1
            queue.append(other)
    return distance


def check(path, pin="vdd"):
    """Lines naming every well that is not on its net.

    A deep n-well and the n-taps over it must be on the net of the pin label. Any other n-well is
    the body of the pfets inside it and must be on the net of their sources, which is the net of
    their diffusion nearest the pin through a chain of pfet channels.
    """
    import klayout.db as db
    layout, top = gds.read(path)
    deep = gds.region(layout, top, DNWELL)
    nwell = gds.region(layout, top, NWELL)
    bodies = nwell.not_interacting(deep)
    if deep.is_empty() and bodies.is_empty():
        raise NisotError(f"{path}: no deep n-well and no n-well")
    ntap = gds.region(layout, top, TAP) & gds.region(layout, top, NSDM) & nwell
    poly = gds.region(layout, top, POLY)
    pdiff = gds.region(layout, top, DIFF) & gds.region(layout, top, PSDM) & bodies
    gates = poly & pdiff
    terminals = pdiff - poly

    # CONNECTIVITY
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    metals = {key: gds.region(layout, top, key) for key in (LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)}
    stack = [("dnwell", deep), ("nwell", nwell), ("ntap", ntap)]
    stack += [(f"{key[0]}/{key[1]}", region) for key, region in metals.items()]
    for name, region in stack + [("pfet terminals", terminals)]:
        extractor.register(region, name)
        extractor.connect(region)
    for (_, lower), (_, upper) in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(terminals, metals[LICON])
    labels = []
    for name, (text_key, metal_key) in LABELS.items():
        texts = gds.texts(layout, top, text_key)
        extractor.register(texts, f"{name} label")
        extractor.connect(metals[metal_key], texts)
        labels.append((name, texts, metals[metal_key]))
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise NisotError(f"{path}: no circuit extracted for {top.name}")
    nets = list(circuit.each_net())

    # LABELS PER NET
    # A probe also finds metal a grid step away from the text, so the text is tested against the net's shapes.
    carried = defaultdict(set)
    for name, texts, metal in labels:
        for text in texts.each():
            net = extractor.probe_net(metal, db.Point(text.x, text.y))
            if net is not None and not extractor.shapes_of_net(net, metal).interacting(db.Texts(text)).is_empty():
                carried[net.cluster_id].add((text.string, name))
    pin_nets = {cluster for cluster, found in carried.items() if (pin, PIN_LAYER) in found}

    def on_pin(owners):
        return bool(owners) and all(net.cluster_id in pin_nets for net in owners)

    def carries(owners):
        found = sorted({label for net in owners for label in carried[net.cluster_id]})
        if not owners:
            return "it is on no extracted net"
        if not found:
            return "its net carries no label"
        return "its net carries " + ", ".join(f"{text} on {layer}" for text, layer in found)

    def named(cluster):
        return "/".join(sorted({text for text, _ in carried[cluster]})) or "an unlabelled net"

    def where(polygon):
        center = polygon.bbox().center()
        return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"

    # DEEP N-WELLS AND THEIR TAPS
    misses = []
    if not pin_nets:
        misses.append(f"no {pin} label on {PIN_LAYER} metal")
    well_owners = _owners(extractor, nets, deep, deep)
    floating = [(polygon, owners) for polygon, owners in well_owners if not on_pin(owners)]
    for polygon, owners in floating:
        misses.append(f"deep n-well at {where(polygon)} is not tied to the {pin} pin ({carries(owners)})")
    tap_owners = _owners(extractor, nets, ntap, ntap.interacting(nwell.interacting(deep)))
    loose = [(polygon, owners) for polygon, owners in tap_owners if not on_pin(owners)]
    for polygon, owners in loose:
        misses.append(f"n-tap at {where(polygon)} over a deep n-well is not on the {pin} pin net ({carries(owners)})")

    # PFET CHANNELS
    ends = [(db.Region(polygon), {net.cluster_id for net in owners})
            for polygon, owners in _owners(extractor, nets, terminals, terminals)]
    channels = []
    for gate in gates.each():
        touching = db.Region(gate)
        nets_at_gate = [clusters for end, clusters in ends if not end.interacting(touching).is_empty()]
        channels.append((gate, set().union(*nets_at_gate)))
    distance = _distances(pin_nets, [clusters for _, clusters in channels])

    # N-WELLS ON THE SUBSTRATE
    wrong = 0
    for well, owners in _owners(extractor, nets, nwell, bodies):
        inner = [(gate, clusters) for gate, clusters in channels if db.Region(gate).inside(db.Region(well)).count()]
        unknown = [gate for gate, clusters in inner if not any(cluster in distance for cluster in clusters)]
        reached = {cluster: distance[cluster] for _, clusters in inner for cluster in clusters if cluster in distance}
        least = min(reached.values(), default=0)
        sources = sorted(cluster for cluster, steps in reached.items() if steps == least)
        joined = sorted({text for net in owners for text, _ in carried[net.cluster_id]})
        if unknown:
            misses += [f"n-well at {where(well)} holds a pfet at {where(gate)} that no chain of pfet channels joins "
                       f"to the {pin} pin, so its source is unknown" for gate in unknown]
        elif len(joined) > 1:
            misses.append(f"n-well at {where(well)} joins the nets {' and '.join(joined)}")
        elif not inner:
            if on_pin(owners):
                continue
            misses.append(f"n-well at {where(well)} holds no pfet and is not tied to the {pin} pin ({carries(owners)})")
        elif len(sources) > 1:
            misses.append(f"n-well at {where(well)} holds pfets with their sources on "
                          f"{' and '.join(named(cluster) for cluster in sources)}, so no one net can bias it")
        elif owners and all(net.cluster_id == sources[0] for net in owners):
            continue
        else:
            misses.append(f"n-well at {where(well)} is not tied to {named(sources[0])}, the net of its pfets' "
                          f"sources ({carries(owners)})")
        wrong += 1
    return misses, {"deep": len(well_owners), "floating": len(floating), "taps": len(tap_owners),
                    "loose": len(loose), "wells": bodies.count(), "wrong": wrong}


def report(path, pin="vdd"):
    misses, counts = check(path, pin)
    parts = []
    if counts["deep"]:
        parts.append((f"{counts['floating']} of {counts['deep']} deep n-wells and "
                      f"{counts['loose']} of {counts['taps']} n-taps off the {pin} pin",
                      f"{counts['deep']} deep n-wells on the {pin} pin"))
    if counts["wells"]:
        parts.append((f"{counts['wrong']} of {counts['wells']} n-wells off the net of their pfets' sources",
                      f"{counts['wells']} n-wells on the net of their pfets' sources"))
    if misses:
        return False, "\n".join(misses + ["wellcheck: FAIL, " + ", ".join(failed for failed, _ in parts)])
    return True, "wellcheck: PASS, " + " and ".join(passed for _, passed in parts)
