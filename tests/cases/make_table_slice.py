"""Writes tests/cases/nfet_g5v0d10v5_tt_slice.npz from a full table of nisot characterise."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nisot import alpha, tables  # noqa: E402

LENGTH_UM = 10.0
TEMPS_C = (0.0, 15.0, 30.0, 45.0, 60.0)
VDS = (2.0, 2.5, 3.0, 3.1)
VGS = (0.8, 1.6)
REFERENCE = {"length_um": 10.0, "temp_c": 30.0, "vsb": 0.0, "vds": 3.0, "vgs": 1.25}


def _pick(axis, values):
    return [int(np.flatnonzero(np.abs(axis - value) < 1e-9)[0]) for value in values]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default=str(Path(__file__).with_name("nfet_g5v0d10v5_tt_slice.npz")))
    arguments = parser.parse_args()
    full = tables.load_for(arguments.tables, "nfet_g5v0d10v5", "tt")

    picks = {
        "length_um": _pick(full.axes["length_um"], [LENGTH_UM]),
        "temp_c": _pick(full.axes["temp_c"], TEMPS_C),
        "vsb": list(range(len(full.axes["vsb"]))),
        "vds": _pick(full.axes["vds"], VDS),
        "vgs": list(np.flatnonzero((full.axes["vgs"] > VGS[0] - 1e-9) & (full.axes["vgs"] < VGS[1] + 1e-9))),
    }
    axes = {name: full.axes[name][picks[name]] for name in tables.AXES}
    index = np.ix_(*(picks[name] for name in tables.AXES))
    data = {name: full.data[name][index] for name in tables.QUANTITIES}

    # Figures of the full table at one bias, for the tests to hold the slice to
    fitted = alpha.fit(full, **REFERENCE)
    point = {key: REFERENCE[key] for key in ("length_um", "temp_c", "vsb", "vds")}
    reference = dict(REFERENCE, alpha_first=fitted.first, alpha_second=fitted.second,
                     id=full.at("id", **REFERENCE), vgs_at_10ua=full.vgs_at(10e-6, **point))
    # The committed slice names the kit by $PDK_ROOT, not by this machine's path
    kit = "$PDK_ROOT/" + Path(full.meta["kit"]).relative_to(full.meta["pdk_root"]).as_posix()
    meta = dict(full.meta, kit=kit, pdk_root="$PDK_ROOT", reference=reference,
                generator="tests/cases/make_table_slice.py from nisot characterise")
    print(f"wrote {tables.write(arguments.out, meta, axes, data)}")


if __name__ == "__main__":
    main()
