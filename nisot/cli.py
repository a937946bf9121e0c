import argparse
import importlib
import sys
from pathlib import Path

from . import design
from .errors import NisotError

DEFAULT_DESIGN = "designs/cascode_quad.toml"
READ_DESIGN = "designs/otp_read.toml"
PMOS_DESIGN = "designs/cascode_quad_pmos.toml"


def _read_path(arguments, mirrors):
    """The read path's design, drawn with the one nmos mirror among the designs."""
    nmos = [mirror for mirror in mirrors if mirror.polarity == "nmos"]
    if arguments.read is None and len(nmos) != 1:
        print(f"no read path: otp_read takes its mirror from exactly one nmos design, and {len(nmos)} were given")
        return None
    if len(nmos) != 1:
        raise NisotError(f"the read path {arguments.read} needs exactly one nmos design among those given, "
                         f"found {len(nmos)}")
    return design.load_read(arguments.read or READ_DESIGN, nmos[0])


def _views(arguments):
    from . import layout, readcell, views
    mirrors = [design.load(path) for path in arguments.designs or [DEFAULT_DESIGN]]
    read = _read_path(arguments, mirrors)
    root = Path(arguments.root)

    # A design that either layout cannot draw stops here, before any view is written
    for mirror in mirrors:
        for variant in design.VARIANTS:
            layout.draw(mirror, variant)
    extra = [readcell.cell(read)] if read is not None else []
    for path in views.write_views(mirrors, root, extra):
        print(f"wrote {path}")
    for mirror in mirrors:
        for variant in design.VARIANTS:
            print(f"wrote {layout.write_layout(mirror, root, variant)}")


def _wiring(arguments):
    from . import wiring
    print(wiring.report(arguments.netlist, arguments.model))


def _layout_check(module, paths, **options):
    failed = False
    for path in paths:
        try:
            passed, text = module.report(path, **options)
        except NisotError as error:
            print(f"nisot: error: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{path}:\n{text}")
        failed |= not passed
    return 1 if failed else 0


def _ringcheck(arguments):
    from . import ringcheck
    return _layout_check(ringcheck, arguments.gds)


def _wellcheck(arguments):
    from . import wellcheck
    return _layout_check(wellcheck, arguments.gds, pin=arguments.pin)


def _twotemp(arguments):
    from . import twotemp
    verdicts, misses = twotemp.run(arguments.tables, arguments.design, arguments.netlist, arguments.work, arguments.corners)
    passed, text = twotemp.report(twotemp.of_devices(verdicts, arguments.devices), misses)
    print(text)
    return 0 if passed else 1


def _characterise(arguments):
    from . import characterise
    temps = arguments.temps or characterise.TEMPS_C
    characterise.characterise(arguments.out, arguments.devices, arguments.corners, arguments.width, temps, arguments.jobs)


def _command(module, function="command"):
    """A command whose code lives in one module, imported only when the command runs."""
    def run(arguments):
        return getattr(importlib.import_module(f".{module}", __package__), function)(arguments)
    return run


def _summary(arguments):
    from . import summary
    for folder in arguments.folders:
        summary.print_summary(folder)


def _datasheet(arguments):
    from . import datasheet
    nmos = datasheet.SheetRun(arguments.design, arguments.run_folder, arguments.limits, arguments.commit)
    pmos = datasheet.SheetRun(arguments.design_pmos, arguments.run_pmos, arguments.limits_pmos, arguments.commit_pmos)
    target = datasheet.write_datasheet(nmos, pmos, arguments.output, arguments.figures, arguments.bias_tolerance,
                                       arguments.precharge)
    print(f"wrote {target}")


def _design_files(parser):
    parser.add_argument("--design", default=DEFAULT_DESIGN, help="design file of the mirror")
    parser.add_argument("--read", default=READ_DESIGN, help="design file of the read path")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nisot", description="NMOS cascode quad mirror on sky130")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="xschem schematics, SPICE netlists and Magic Tcl from design files")
    views.add_argument("designs", nargs="*", help=f"design files of the mirrors ({DEFAULT_DESIGN} if none)")
    views.add_argument("--read", help=f"design file of the read path, drawn with the devices of the nmos mirror "
                                      f"({READ_DESIGN} if one nmos design is given)")
    views.add_argument("--root", default=".", help="project folder that receives xschem/, netlist/ and layout/")
    views.set_defaults(run=_views)

    sweep = commands.add_parser("characterise", help="device tables of both 5 V fets and res_high_po at every corner, from ngspice runs")
    sweep.add_argument("--out", default="build/tables", help="folder that receives the tables and the run folders")
    sweep.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time, one thread each")
    sweep.add_argument("--devices", nargs="+", default=["nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_high_po"])
    sweep.add_argument("--corners", nargs="+", default=["tt", "ff", "ss", "sf", "fs"])
    sweep.add_argument("--width", type=float, default=10.0, help="finger width in um, inside the kit's 7 to 15 um bin")
    sweep.add_argument("--temps", nargs="+", type=float, help="a subset of the temperature grid, for short runs")
    sweep.set_defaults(run=_characterise)

    summary = commands.add_parser("summary", help="table of the figures that the last signoff sim left")
    summary.add_argument("folders", nargs="*", default=["build/signoff/nisot.sim.dc/spec", "build/signoff/nisot.sim.mc/spec"])
    summary.set_defaults(run=_summary)

    sheet = commands.add_parser("datasheet", help="datasheet of both quads from the last signoff run of each configuration")
    sheet.add_argument("design", nargs="?", default=DEFAULT_DESIGN)
    sheet.add_argument("--run", dest="run_folder", default="build/signoff/nisot", help="folder of the signoff run")
    sheet.add_argument("--limits", default="signoff/nisot.limits.toml")
    sheet.add_argument("--commit", required=True, help="commit that the signoff run was made on; its report names none")
    sheet.add_argument("--design-pmos", default=PMOS_DESIGN)
    sheet.add_argument("--run-pmos", default="build/signoff/nisot_pmos", help="folder of the pmos signoff run")
    sheet.add_argument("--limits-pmos", default="signoff/nisot_pmos.limits.toml")
    sheet.add_argument("--commit-pmos", required=True, help="commit that the pmos signoff run was made on")
    sheet.add_argument("--output", default="doc/datasheet.md")
    sheet.add_argument("--figures", default="doc/data/figures.json", help="figure list of doc/datasheet_plots.py")
    sheet.add_argument("--bias-tolerance", default="doc/data/bias_tolerance.json")
    sheet.add_argument("--precharge", default="doc/data/precharge.json")
    sheet.set_defaults(run=_datasheet)

    wiring = commands.add_parser("wiring", help="resistance from each transistor's channel ends to its net's named node")
    wiring.add_argument("netlist", help="flat netlist extracted with parasitics = \"rc\"")
    wiring.add_argument("--model", default="sky130_fd_pr__nfet_g5v0d10v5", help="kit model of the transistors to report")
    wiring.set_defaults(run=_wiring)

    ring = commands.add_parser("ringcheck", help="every substrate transistor and every n-well inside a closed p+ tap ring")
    ring.add_argument("gds", nargs="+")
    ring.set_defaults(run=_ringcheck)

    well = commands.add_parser("wellcheck", help="every deep n-well on the net of the vdd pin, "
                                                 "every other n-well on the net of its pfets' sources")
    well.add_argument("gds", nargs="+")
    well.add_argument("--pin", default="vdd", help="label of the pin that must bias the deep n-well, "
                                                   "and from which the pfets' sources are traced")
    well.set_defaults(run=_wellcheck)

    check = commands.add_parser("twotemp", help="gate offset of the alpha fit against a device at two global temperatures")
    check.add_argument("--tables", default="build/tables", help="folder written by nisot characterise")
    check.add_argument("--design", default=DEFAULT_DESIGN)
    check.add_argument("--netlist", help="the mirror's netlist, by default netlist/CELL.spice of the design")
    check.add_argument("--work", default="build/twotemp", help="run folders, one a corner")
    check.add_argument("--corners", nargs="+", default=["tt", "ff", "ss", "sf", "fs"])
    check.add_argument("--devices", nargs="+", choices=("1", "2", "3", "4"), default=["1", "2", "3", "4"],
                       help="mirror devices whose cases are judged, all four by default")
    check.set_defaults(run=_twotemp)

    size = commands.add_parser("size", help="size a quad mirror on the device tables and write the design file")
    size.add_argument("--tables", default="build/tables", help="folder written by nisot characterise")
    size.add_argument("--limits", default="signoff/nisot.limits.toml", help="the specification table")
    size.add_argument("--out", default=DEFAULT_DESIGN, help="design file to write")
    size.add_argument("--report", default="doc/sizing.md", help="report of every prediction beside its limit")
    size.add_argument("--design", help="design file that gives the cell, polarity, current and finger width; "
                                       "the one at --out by default")
    size.set_defaults(run=_command("sizing"))

    check = commands.add_parser("proof", help="every prediction of the model held against ngspice")
    check.add_argument("--tables", default="build/tables", help="folder written by nisot characterise")
    check.add_argument("--design", default=DEFAULT_DESIGN)
    check.add_argument("--netlist", help="schematic netlist of the design's cell, netlist/CELL.spice by default")
    check.add_argument("--work", default="build/proof", help="run folders, one a corner")
    check.add_argument("--only", nargs="+", help="kinds of prediction to hold, all of them by default")
    check.set_defaults(run=_command("proof"))

    bench = commands.add_parser("gradient-bench", help="the gradient bench, run by signoff on an extracted netlist")
    bench.add_argument("--cell", default="cascode_quad")
    bench.add_argument("--gds", default="build/layout/cascode_quad.gds", help="layout that places the devices")
    bench.add_argument("--tables", default="build/tables", help="folder written by nisot characterise")
    bench.add_argument("--design", default=DEFAULT_DESIGN)
    bench.set_defaults(run=_command("gradient"))

    bench = commands.add_parser("readpath-bench", help="R_trip of the read path and two reads, run by signoff at one point")
    _design_files(bench)
    bench.set_defaults(run=_command("readpath"))

    point = commands.add_parser("readpath-point", help="the readpath bench at one point, held to its read decisions")
    _design_files(point)
    point.add_argument("--netlist", default="build/views/netlist/otp_read.spice")
    point.add_argument("--corner", default="tt")
    point.add_argument("--temp", type=float, default=27.0)
    point.add_argument("--vdd", type=float, default=5.5)
    point.add_argument("--passive", choices=("corner", "typ", "low", "high"), default="corner",
                       help="passive corner of the resistors and capacitors; corner takes the one the locked corner pairs")
    point.add_argument("--iin", type=float, help="bias current in uA, the design's own by default")
    point.add_argument("--work", default="build/readpath", help="run folders, one a point")
    point.set_defaults(run=_command("readpath", "point_command"))

    precharge = commands.add_parser("precharge", help="least precharge time and supply current of the read path at four points")
    _design_files(precharge)
    precharge.add_argument("--netlist", default="build/views/netlist/otp_read.spice")
    precharge.add_argument("--deck", default="benches/precharge.sp")
    precharge.add_argument("--work", default="build/precharge", help="run folders, one a point")
    precharge.add_argument("-j", "--jobs", type=int, default=2, help="ngspice processes at a time, one thread each")
    precharge.add_argument("--output", default="doc/data/precharge.json")
    precharge.set_defaults(run=_command("precharge"))

    check = commands.add_parser("readcheck", help="read decisions at every point of the last signoff run")
    _design_files(check)
    check.add_argument("--run", dest="run_folder", default="build/signoff/nisot", help="folder of the signoff run")
    check.add_argument("--limits", default="signoff/nisot.limits.toml")
    check.set_defaults(run=_command("readcheck"))

    nominal = commands.add_parser("read-nominal", help="R_nominal of the read path from its balance at tt 27 degC 3.0 V")
    _design_files(nominal)
    nominal.add_argument("--netlist", default="build/views/netlist/otp_read.spice")
    nominal.add_argument("--work", default="build/read_nominal", help="folder of the operating points")
    nominal.set_defaults(run=_command("readpath", "nominal_command"))

    balance = commands.add_parser("read-balance", help="the read path's balance at one point for several bias currents")
    _design_files(balance)
    balance.add_argument("--netlist", default="build/views/netlist/otp_read.spice")
    balance.add_argument("--corner", default="tt")
    balance.add_argument("--temp", type=float, default=27.0)
    balance.add_argument("--vdd", type=float, default=3.0)
    balance.add_argument("--iin", type=lambda text: [float(value) for value in text.split(",")], default=[20.0],
                         help="bias currents in uA, separated by commas")
    balance.add_argument("--work", default="build/read_balance", help="folder of the operating points")
    balance.set_defaults(run=_command("readpath", "balance_command"))

    tolerance = commands.add_parser("bias-tolerance", help="the bias currents over which the trip holds the trip_bias row")
    _design_files(tolerance)
    tolerance.add_argument("--netlist", default="build/views/netlist/otp_read.spice")
    tolerance.add_argument("--limits", default="signoff/nisot.limits.toml")
    tolerance.add_argument("--work", default="build/bias_tolerance", help="folders of the operating points and benches")
    tolerance.add_argument("--out", default="doc/data/bias_tolerance.json")
    tolerance.set_defaults(run=_command("biastolerance"))

    resistors = commands.add_parser("trip-resistors", help="kit resistors at the corners and the r(T) windows of the trip")
    resistors.add_argument("--work", default="build/trip_resistors", help="run folders, one a corner and temperature")
    resistors.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    resistors.set_defaults(run=_command("tripstudy"))

    extract = "build/signoff/nisot.extract.cascode_quad/cells/{}/rc/flat.res.ext"
    gradient = commands.add_parser("gradient", help="the gradient study of the plain and the quad mirror")
    gradient.add_argument("--tables", default="build/tables", help="folder written by nisot characterise")
    gradient.add_argument("--design", default=DEFAULT_DESIGN)
    gradient.add_argument("--quad", default="build/extracted/cascode_quad.spice", help="extracted netlist of the quad")
    gradient.add_argument("--plain", default="build/extracted/cascode_plain.spice", help="extracted netlist of the plain mirror")
    gradient.add_argument("--quad-extraction", default=extract.format("cascode_quad"))
    gradient.add_argument("--plain-extraction", default=extract.format("cascode_plain"))
    gradient.add_argument("--quad-gds", default="build/layout/cascode_quad.gds")
    gradient.add_argument("--plain-gds", default="build/layout/cascode_plain.gds")
    gradient.add_argument("--work", default="build/gradient_study")
    gradient.add_argument("--out", default="doc/gradient_study.md")
    gradient.set_defaults(run=_command("study"))

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except NisotError as error:
        print(f"nisot: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
