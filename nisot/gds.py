from pathlib import Path

from .errors import NisotError

# SKY130 GDS LAYERS
DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

# Label texts and the metal each one names
LABELS = {"li": ((67, 5), LI), "met1": ((68, 5), MET1), "met2": ((69, 5), MET2), "met3": ((70, 5), MET3)}


def read(path):
    """The layout and its single top cell."""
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


def region(layout, cell, key):
    """Every shape of one layer under the cell, flattened and merged."""
    import klayout.db as db
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, key):
    import klayout.db as db
    index = layout.find_layer(*key)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))
