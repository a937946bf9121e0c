from pathlib import Path

from nisot import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

STANDIN_DEFAULTS = {
    "standin_i0": 20e-6,
    "standin_knee": 0.5,
    "standin_slope": 1e-12,
    "standin_slope_v": 3.0,
    "standin_upper_slope": 0.0,
    "standin_upper_v": 3.5,
    "standin_dip": 0.0,
    "standin_dip_v": 1.0,
    "standin_dip_width": 0.1,
    "standin_viin": 2.0,
    "standin_viin_slope": 0.0,
}


def case(name):
    return (CASES / name).read_text()


def _shaped(name, values):
    unknown = set(values) - set(STANDIN_DEFAULTS)
    if unknown:
        raise KeyError(f"no stand-in parameter {sorted(unknown)}")
    merged = STANDIN_DEFAULTS | values
    params = "".join(f".param {key}={value!r}\n" for key, value in merged.items())
    return params + case(name)


def standin(**values):
    return _shaped("standin_mirror.spice", values)


def standin_pmos(**values):
    """The pmos stand-in, whose output curve is the nmos one in VDD - Vout."""
    return _shaped("standin_mirror_pmos.spice", values)


def run_bench(bench, cell_text, folder, corner=None):
    """Runs benches/BENCH.sp with a corner header and the cell text, as sign-off assembles it."""
    corner = corner or spice.corner("tt", vdd=5.5)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = spice.run(spice.with_header(deck, spice.header(corner) + cell_text), folder)
    return spice.figures(text)
