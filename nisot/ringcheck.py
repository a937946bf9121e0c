from . import gds
from .errors import NisotError
from .gds import DIFF, DNWELL, NWELL, POLY, PSDM, TAP


def check(path):
    """Lines naming every substrate transistor and every n-well that no closed p+ tap ring encloses."""
    import klayout.db as db
    layout, top = gds.read(path)
    deep = gds.region(layout, top, DNWELL)
    nwell = gds.region(layout, top, NWELL)
    gates = (gds.region(layout, top, POLY) & gds.region(layout, top, DIFF)) - (nwell + deep)

    # An n-well that touches a deep n-well belongs to that isolation and is held by the well check
    # instead. Any other n-well is a pfet body on the substrate and must sit inside the ring.
    wells = nwell.not_interacting(deep)
    if gates.is_empty() and wells.is_empty():
        raise NisotError(f"{path}: no transistor on the substrate and no n-well for a ring to enclose")

    # A p+ tap over a deep n-well is the tap of an isolated p-well, not a substrate tie. The taps
    # are not cut by the n-wells, so an n-well that reaches into the ring is not inside it.
    taps = (gds.region(layout, top, TAP) & gds.region(layout, top, PSDM)) - deep

    # Every hole of a tap polygon is an area that a closed ring surrounds
    inside = db.Region()
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))

    def where(polygon):
        center = polygon.bbox().center()
        return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"

    misses = [] if not inside.is_empty() else ["no closed p+ tap ring in the cell"]
    loose_wells = list(wells.not_inside(inside).each())
    loose_gates = list(gates.not_inside(inside).each())
    misses += [f"n-well at {where(polygon)} is not enclosed by a closed p+ tap ring" for polygon in loose_wells]
    misses += [f"transistor at {where(polygon)} is not enclosed by a closed p+ tap ring" for polygon in loose_gates]
    return misses, (wells.count(), len(loose_wells), gates.count(), len(loose_gates))


def report(path):
    misses, (wells, loose_wells, gates, loose_gates) = check(path)
    counted = f"{gates} substrate gates"
    if wells:
        counted = f"{wells} n-wells and {counted}"
    if misses:
        outside = f"{loose_gates} of {gates} substrate gates"
        if wells:
            outside = f"{loose_wells} of {wells} n-wells and {outside}"
        return False, "\n".join(misses + [f"ringcheck: FAIL, {outside} outside a closed p+ tap ring"])
    return True, f"ringcheck: PASS, {counted} inside a closed p+ tap ring"
