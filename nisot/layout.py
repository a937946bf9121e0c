from pathlib import Path

from . import files, nmos_layout, pmos_layout
from .design import Mirror
from .errors import NisotError

# One generator for each cell family, chosen by the design's polarity
GENERATORS = {"nmos": nmos_layout, "pmos": pmos_layout}


def generator(mirror, variant="quad"):
    if not isinstance(mirror, Mirror):
        raise NisotError(f"the layout needs a loaded design, got {type(mirror).__name__}")
    if mirror.polarity not in GENERATORS:
        raise NisotError(f"no layout generator for a {mirror.polarity} mirror ({mirror.cell_name(variant)})")
    return GENERATORS[mirror.polarity]


def placement(variant="quad", polarity="nmos"):
    if polarity not in GENERATORS:
        raise NisotError(f"no layout generator for a {polarity} mirror")
    return GENERATORS[polarity].placement(variant)


def draw(mirror, variant="quad"):
    return generator(mirror, variant).draw(mirror, variant)


def layout_text(mirror, variant="quad"):
    return generator(mirror, variant).layout_text(mirror, variant)


def bounding_box(mirror, variant="quad"):
    return draw(mirror, variant)[1]


def centroids(mirror, variant="quad"):
    """Channel centre in um of each device of the mirror, named as in the model (1, 1p, 2, 2p, 3, 4)."""
    return generator(mirror, variant).centroids(mirror, variant)


def write_layout(mirror, root, variant="quad"):
    text, _ = layout_text(mirror, variant)
    return files.write_text(Path(root, "layout", f"{mirror.cell_name(variant)}.tcl"), text)
