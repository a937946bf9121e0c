from . import gds
from .errors import NisotError
from .gds import DIFF, DNWELL, NWELL, POLY, PSDM, TAP


def check(path):
    """Lines naming every substrate transistor that no closed p+ tap ring encloses."""
    import klayout.db as db
    layout, top = gds.read(path)
    wells = gds.region(layout, top, NWELL) + gds.region(layout, top, DNWELL)
    gates = (gds.region(layout, top, POLY) & gds.region(layout, top, DIFF)) - wells
    if gates.is_empty():
        raise NisotError(f"{path}: no transistor on the substrate")
    taps = (gds.region(layout, top, TAP) & gds.region(layout, top, PSDM)) - wells

    # Every hole of a tap polygon is an area that a closed ring surrounds
    inside = db.Region()
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    inside.merge()

    unit = layout.dbu
    misses = []
    for gate in (gates - inside).each():
        box = gate.bbox()
        misses.append(f"transistor at ({box.center().x * unit:.3f}, {box.center().y * unit:.3f}) um "
                      "is not enclosed by a closed p+ tap ring")
    return misses, gates.count()


def report(path):
    misses, count = check(path)
    if misses:
        return False, "\n".join(misses + [f"ringcheck: FAIL, {len(misses)} of {count} substrate gates"])
    return True, f"ringcheck: PASS, {count} substrate gates inside a closed p+ tap ring"
