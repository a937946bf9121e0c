import argparse
import sys
from pathlib import Path

from . import design
from .errors import NisotError

DEFAULT_DESIGN = "designs/cascode_quad.toml"


def _views(arguments):
    from . import layout, views
    mirror = design.load(arguments.design)
    root = Path(arguments.root)

    # A design the layout cannot draw stops here, before any view is written
    layout.draw(mirror)
    for path in views.write_views(mirror, root):
        print(f"wrote {path}")
    print(f"wrote {layout.write_layout(mirror, root)}")


def _wiring(arguments):
    from . import wiring
    print(wiring.report(arguments.netlist))


def _ringcheck(arguments):
    from . import ringcheck
    failed = False
    for path in arguments.gds:
        passed, text = ringcheck.report(path)
        print(f"{path}:\n{text}")
        failed |= not passed
    return 1 if failed else 0


def _wellcheck(arguments):
    from . import wellcheck
    failed = False
    for path in arguments.gds:
        passed, text = wellcheck.report(path, arguments.pin)
        print(f"{path}:\n{text}")
        failed |= not passed
    return 1 if failed else 0


def _summary(arguments):
    from . import summary
    for folder in arguments.folders:
        summary.print_summary(folder)


def _datasheet(arguments):
    from . import datasheet
    print(f"wrote {datasheet.write_datasheet(arguments.design, arguments.run_folder, arguments.limits, arguments.output)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nisot", description="NMOS cascode quad mirror on sky130")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="xschem schematic, SPICE netlist and Magic Tcl from a design file")
    views.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    views.add_argument("--root", default=".", help="project folder that receives xschem/, netlist/ and layout/")
    views.set_defaults(run=_views)

    summary = commands.add_parser("summary", help="table of the figures that the last signoff sim left")
    summary.add_argument("folders", nargs="*", default=["build/signoff/nisot.sim.dc/spec", "build/signoff/nisot.sim.mc/spec"])
    summary.set_defaults(run=_summary)

    sheet = commands.add_parser("datasheet", help="datasheet of the block from the last signoff run")
    sheet.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    sheet.add_argument("--run", dest="run_folder", default="build/signoff/nisot", help="folder of the signoff run")
    sheet.add_argument("--limits", default="signoff/nisot.limits.toml")
    sheet.add_argument("--output", default="doc/datasheet.md")
    sheet.set_defaults(run=_datasheet)

    wiring = commands.add_parser("wiring", help="resistance from each transistor's channel ends to its net's named node")
    wiring.add_argument("netlist", help="flat netlist extracted with parasitics = \"rc\"")
    wiring.set_defaults(run=_wiring)

    ring = commands.add_parser("ringcheck", help="every substrate transistor inside a closed p+ tap ring")
    ring.add_argument("gds", nargs="+")
    ring.set_defaults(run=_ringcheck)

    well = commands.add_parser("wellcheck", help="every deep n-well and its n-tap ring on the net of the vdd pin")
    well.add_argument("gds", nargs="+")
    well.add_argument("--pin", default="vdd", help="label of the pin that must bias the deep n-well")
    well.set_defaults(run=_wellcheck)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except NisotError as error:
        print(f"nisot: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
