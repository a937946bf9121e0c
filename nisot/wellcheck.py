from collections import defaultdict

from . import gds
from .errors import NisotError
from .gds import DNWELL, LABELS, LI, LICON, MCON, MET1, MET2, MET3, NSDM, NWELL, TAP, VIA, VIA2

PIN_LAYER = "met2"


def _owners(extractor, nets, layer, polygons):
    """Each of the polygons with the nets whose shapes on the extracted layer touch it."""
    import klayout.db as db
    pieces = [(net, extractor.shapes_of_net(net, layer)) for net in nets]
    pieces = [(net, shapes) for net, shapes in pieces if not shapes.is_empty()]
    return [(polygon, [net for net, shapes in pieces if not shapes.interacting(db.Region(polygon)).is_empty()])
            for polygon in polygons.each()]


def check(path, pin="vdd"):
    """Lines naming every deep n-well and n-tap over it that is not on the net of the pin label."""
    import klayout.db as db
    layout, top = gds.read(path)
    wells = gds.region(layout, top, DNWELL)
    if wells.is_empty():
        raise NisotError(f"{path}: no deep n-well")
    nwell = gds.region(layout, top, NWELL)
    ntap = gds.region(layout, top, TAP) & gds.region(layout, top, NSDM) & nwell

    # CONNECTIVITY
    extractor = db.LayoutToNetlist(top.name, layout.dbu)
    metals = {key: gds.region(layout, top, key) for key in (LICON, LI, MCON, MET1, VIA, MET2, VIA2, MET3)}
    stack = [("dnwell", wells), ("nwell", nwell), ("ntap", ntap)]
    stack += [(f"{key[0]}/{key[1]}", region) for key, region in metals.items()]
    for name, region in stack:
        extractor.register(region, name)
        extractor.connect(region)
    for (_, lower), (_, upper) in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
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

    def on_pin(owners):
        return bool(owners) and all((pin, PIN_LAYER) in carried[net.cluster_id] for net in owners)

    def carries(owners):
        found = sorted({label for net in owners for label in carried[net.cluster_id]})
        if not owners:
            return "it is on no extracted net"
        if not found:
            return "its net carries no label"
        return "its net carries " + ", ".join(f"{text} on {layer}" for text, layer in found)

    def where(polygon):
        center = polygon.bbox().center()
        return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"

    # WELLS AND TAPS
    misses = []
    if not any((pin, PIN_LAYER) in found for found in carried.values()):
        misses.append(f"no {pin} label on {PIN_LAYER} metal")
    well_owners = _owners(extractor, nets, wells, wells)
    floating = [(polygon, owners) for polygon, owners in well_owners if not on_pin(owners)]
    for polygon, owners in floating:
        misses.append(f"deep n-well at {where(polygon)} is not tied to the {pin} pin ({carries(owners)})")
    tap_owners = _owners(extractor, nets, ntap, ntap.interacting(nwell.interacting(wells)))
    loose = [(polygon, owners) for polygon, owners in tap_owners if not on_pin(owners)]
    for polygon, owners in loose:
        misses.append(f"n-tap at {where(polygon)} over a deep n-well is not on the {pin} pin net ({carries(owners)})")
    return misses, (len(well_owners), len(floating), len(tap_owners), len(loose))


def report(path, pin="vdd"):
    misses, (wells, floating, taps, loose) = check(path, pin)
    if misses:
        return False, "\n".join(misses + [f"wellcheck: FAIL, {floating} of {wells} deep n-wells and "
                                          f"{loose} of {taps} n-taps off the {pin} pin"])
    return True, f"wellcheck: PASS, {wells} deep n-wells on the {pin} pin"
