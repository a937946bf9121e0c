"""Runs the corner crossings of doc/crossings.md once, outside CI, and prints their tables.

    python3 doc/crossings.py [RUN_FOLDER] [WORK]

RUN_FOLDER is the folder of a finished `signoff run signoff/nisot.toml` (default
build/signoff/nisot), whose extracted netlists of the two mirror cells the dc bench reads; WORK
(default build/crossings) takes one run folder a point. The readpath bench reads the
schematic netlist that `make views` writes. The tables of doc/crossings.md are this
script's output, pasted with the commit it ran on.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nisot import design, readpath, spice  # noqa: E402
from nisot.errors import NisotError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DC_FIGURES = ("input_headroom_v", "systematic_error_pct", "rout_mohm", "compliance_v")

# The dc bench at the crossings of the transistor corners with temperature at the low supply.
DC_POINTS = (("slow and cold", "ss", -40.0, 3.0), ("slow and hot, low supply", "ss", 125.0, 3.0),
             ("fast and cold, low supply", "ff", -40.0, 3.0), ("fast and hot, low supply", "ff", 125.0, 3.0))

# The readpath bench with the transistors of one extreme and the passives of the other.
READ_CROSSINGS = (("ss", "low"), ("ff", "high"))
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 5.5)


def dc_cell(cell, netlist, work):
    deck = (ROOT / "benches" / "dc.sp").read_text()
    if "xdut iin iout vdd 0 cascode_quad" not in deck:
        raise NisotError("benches/dc.sp no longer instantiates cascode_quad as xdut")
    deck = deck.replace("xdut iin iout vdd 0 cascode_quad", f".include {netlist}\nxdut iin iout vdd 0 {cell}")
    rows = []
    for label, name, temp, vdd in DC_POINTS:
        where = spice.corner(name, vdd=vdd, temp=temp)
        found = spice.figures(spice.run(spice.with_header(deck, spice.header(where)), Path(work) / f"dc_{cell}_{name}_{temp:g}_{vdd:g}"))
        missing = [item for item in DC_FIGURES if item not in found]
        if missing:
            raise NisotError(f"the dc bench printed no {', '.join(missing)} on {cell} at {name} {temp:g} degC {vdd:g} V")
        rows.append(f"| `{cell}` | {label} | `{name}`, {temp:g} °C, {vdd:.1f} V | {found['input_headroom_v']:.3f} | "
                    f"{found['systematic_error_pct']:.3f} | {found['rout_mohm']:.0f} | {found['compliance_v']:.3f} |")
    return rows


def read_crossings(work):
    read = design.load_read(ROOT / "designs" / "otp_read.toml", design.load(ROOT / "designs" / "cascode_quad.toml"))
    netlist = ROOT / "build" / "views" / "netlist" / "otp_read.spice"
    rows = ["| transistors | passives | temperature (°C) | VDD (V) | trip_error_pct (%) | bits read right | decision time (ns) |",
            "|---|---|---|---|---|---|---|"]
    for process, passive in READ_CROSSINGS:
        for temp in TEMPS:
            for vdd in SUPPLIES:
                where = spice.with_passive(spice.corner(process, vdd=vdd, temp=temp), passive)
                folder = Path(work) / f"read_{process}_{passive}_{temp:g}_{vdd:g}"
                folder.mkdir(parents=True, exist_ok=True)
                header = folder / "header.spice"
                header.write_text(spice.header(where))
                _, decisions, record = readpath.bench(netlist, header, folder, read, vdd, (process, temp, vdd))
                problems = readpath.problems(record, read.decision_ns)
                right = sum(item.right for item in decisions)
                slowest = max(item.decision_ns for item in decisions)
                rows.append(f"| {process} | {passive} | {temp:g} | {vdd:.1f} | {record['trip_error_pct']:+.3f} | "
                            f"{right} of {len(decisions)} | {slowest:.3f} |" + (f" {'; '.join(problems)}" if problems else ""))
    return rows


def main(arguments):
    run_folder = Path(arguments[0]) if arguments else ROOT / "build" / "signoff" / "nisot"
    work = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "crossings"
    rows = ["| cell | crossing | point | input headroom (V) | systematic error (%) | Rout (MOhm) | compliance (V) |",
            "|---|---|---|---|---|---|---|"]
    for cell in ("cascode_quad", "cascode_plain"):
        netlist = (run_folder / "netlists" / f"{cell}.spice").resolve()
        if not netlist.is_file():
            raise NisotError(f"{netlist} not found; run signoff run signoff/nisot.toml first")
        rows += dc_cell(cell, netlist, work)
    print("\n".join(rows))
    print()
    print("\n".join(read_crossings(work)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except NisotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
