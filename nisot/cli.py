import argparse
import sys
from pathlib import Path

from . import design
from .errors import NisotError

DEFAULT_DESIGN = "designs/cascode_quad.toml"


def _views(arguments):
    from . import views
    mirror = design.load(arguments.design)
    for path in views.write_views(mirror, Path(arguments.root)):
        print(f"wrote {path}")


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

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except NisotError as error:
        print(f"nisot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
