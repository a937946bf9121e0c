from pathlib import Path

from .errors import NisotError

# sky130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
PSDM = (94, 20)


def _region(layout, cell, key):
    import klayout.db as db
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _read(path):
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise NisotError(f"layout {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NisotError(f"{path}: not readable as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise NisotError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def check(path):
    """Lines naming every substrate transistor that no closed p+ tap ring encloses."""
    import klayout.db as db
    layout, top = _read(path)
    wells = _region(layout, top, NWELL) + _region(layout, top, DNWELL)
    gates = (_region(layout, top, POLY) & _region(layout, top, DIFF)) - wells
    if gates.is_empty():
        raise NisotError(f"{path}: no transistor on the substrate")
    taps = (_region(layout, top, TAP) & _region(layout, top, PSDM)) - wells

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
