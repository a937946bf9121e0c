from dataclasses import dataclass

from .design import ReadPath
from .errors import NisotError
from .xschem import Cell, box_symbol, check_devices, part_lines, part_values, schematic, stubs

RESISTOR_MODEL = "res_high_po"
PORTS = (("iin", "ipin"), ("bit", "iopin"), ("clk", "ipin"), ("dout", "opin"), ("doutb", "opin"),
         ("vdd", "iopin"), ("vss", "iopin"))


@dataclass(frozen=True)
class Part:
    name: str
    model: str            # kit model without the sky130_fd_pr__ prefix
    nets: tuple           # drain, gate, source, body of a fet; lower end, upper end, body of a resistor
    size: object          # Device or Resistor
    x: int
    y: int


def parts(read):
    if not isinstance(read, ReadPath):
        raise NisotError(f"the read path needs a loaded design, got {type(read).__name__}")
    nfet, pfet = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    device = read.devices
    mirror = read.mirror
    return (
        # MIRROR
        # M3, M4B and M4R each sit in an isolated p-well with the body on the source.
        Part("M3", nfet, ("iin", "iin", "bias", "bias"), mirror.cascode, 0, -240),
        Part("M4B", nfet, ("bit", "iin", "mid_bit", "mid_bit"), read.bit_cascode, 320, -240),
        Part("M4R", nfet, ("ref", "iin", "mid_ref", "mid_ref"), read.ref_cascode, 640, -240),
        Part("M1", nfet, ("bias", "bias", "vss", "vss"), mirror.bottom, 0, 0),
        Part("M2B", nfet, ("mid_bit", "bias", "vss", "vss"), read.bit_half, 160, 0),
        Part("M2Bp", nfet, ("mid_bit", "bias", "vss", "vss"), read.bit_half, 320, 0),
        Part("M2R", nfet, ("mid_ref", "bias", "vss", "vss"), read.ref_half, 480, 0),
        Part("M2Rp", nfet, ("mid_ref", "bias", "vss", "vss"), read.ref_half, 640, 0),

        # REFERENCE AND ITS DUMMY
        # Both ends of RDUM sit on bit, so it loads bit with the capacitance that RREF puts on ref.
        Part("RREF", RESISTOR_MODEL, ("ref", "vdd", "vss"), read.reference, 640, -480),
        Part("RDUM", RESISTOR_MODEL, ("bit", "bit", "vss"), read.dummy, 320, -480),
        *_tracking(read, nfet),

        # PREAMPLIFIER
        Part("MAB", nfet, ("amp_bit", "bit", "amp_tail", "vss"), device["amp_input"], 960, -240),
        Part("MAR", nfet, ("amp_ref", "ref", "amp_tail", "vss"), device["amp_input"], 1120, -240),
        Part("MAT", nfet, ("amp_tail", "bias", "vss", "vss"), device["amp_tail"], 1040, 0),
        Part("MAPB", pfet, ("amp_bit", "amp_bit", "vdd", "vdd"), device["amp_load"], 960, -480),
        Part("MAPR", pfet, ("amp_ref", "amp_ref", "vdd", "vdd"), device["amp_load"], 1120, -480),
        Part("MAXB", pfet, ("amp_bit", "amp_ref", "vdd", "vdd"), device["amp_cross"], 960, -720),
        Part("MAXR", pfet, ("amp_ref", "amp_bit", "vdd", "vdd"), device["amp_cross"], 1120, -720),

        # LATCH
        Part("MLT", nfet, ("latch_tail", "clk", "vss", "vss"), device["latch_tail"], 1600, 240),
        Part("MLB", nfet, ("x_bit", "amp_bit", "latch_tail", "vss"), device["latch_input"], 1520, 0),
        Part("MLR", nfet, ("x_ref", "amp_ref", "latch_tail", "vss"), device["latch_input"], 1680, 0),
        Part("MLNB", nfet, ("one_n", "zero_n", "x_bit", "vss"), device["latch_nmos"], 1520, -240),
        Part("MLNR", nfet, ("zero_n", "one_n", "x_ref", "vss"), device["latch_nmos"], 1680, -240),
        Part("MLPB", pfet, ("one_n", "zero_n", "vdd", "vdd"), device["latch_pmos"], 1520, -480),
        Part("MLPR", pfet, ("zero_n", "one_n", "vdd", "vdd"), device["latch_pmos"], 1680, -480),
        Part("MLRB", pfet, ("one_n", "clk", "vdd", "vdd"), device["latch_reset"], 1360, -480),
        Part("MLRR", pfet, ("zero_n", "clk", "vdd", "vdd"), device["latch_reset"], 1840, -480),
        Part("MLXB", pfet, ("x_bit", "clk", "vdd", "vdd"), device["latch_reset"], 1360, -240),
        Part("MLXR", pfet, ("x_ref", "clk", "vdd", "vdd"), device["latch_reset"], 1840, -240),

        # OUTPUT LATCH
        # Inverters give the latch outputs equal loads whatever state the NOR latch holds.
        Part("MVPB", pfet, ("one", "one_n", "vdd", "vdd"), device["inverter_pmos"], 2160, -480),
        Part("MVNB", nfet, ("one", "one_n", "vss", "vss"), device["inverter_nmos"], 2160, -240),
        Part("MVPR", pfet, ("zero", "zero_n", "vdd", "vdd"), device["inverter_pmos"], 2320, -480),
        Part("MVNR", nfet, ("zero", "zero_n", "vss", "vss"), device["inverter_nmos"], 2320, -240),
        Part("MQP1", pfet, ("dout_stack", "zero", "vdd", "vdd"), device["nor_pmos"], 2640, -480),
        Part("MQP2", pfet, ("dout", "doutb", "dout_stack", "vdd"), device["nor_pmos"], 2640, -240),
        Part("MQN1", nfet, ("dout", "zero", "vss", "vss"), device["nor_nmos"], 2640, 0),
        Part("MQN2", nfet, ("dout", "doutb", "vss", "vss"), device["nor_nmos"], 2800, 0),
        Part("MQBP1", pfet, ("doutb_stack", "one", "vdd", "vdd"), device["nor_pmos"], 3040, -480),
        Part("MQBP2", pfet, ("doutb", "dout", "doutb_stack", "vdd"), device["nor_pmos"], 3040, -240),
        Part("MQBN1", nfet, ("doutb", "one", "vss", "vss"), device["nor_nmos"], 3040, 0),
        Part("MQBN2", nfet, ("doutb", "dout", "vss", "vss"), device["nor_nmos"], 3200, 0),
    )


def _tracking(read, nfet):
    track = read.tracking
    if track is None:
        return ()
    # MT sits in an isolated p-well with the body on the source, as M3 does.
    return (Part("MT", nfet, (track.output, track.gate, "track", "track"), track.device, 800, -240),
            Part("RT", track.resistor.model, ("vss", "track", "vss"), track.resistor, 800, 0))


def _note(read):
    return f"Generated by nisot views from {read.source_name} with the mirror of {read.mirror.source_name}"


# SCHEMATIC
def schematic_text(read):
    drawn = [(part_lines(part.name, part.size, part.model, part.x, part.y), stubs(part.model, part.nets, part.x, part.y))
             for part in parts(read)]
    texts = [
        "T {M3, M4B and M4R each sit in an isolated p-well over deep n-well, body on source.",
        "M2B and M2Bp lie on one diagonal of the quad, M2R and M2Rp on the other.",
        "RDUM has both ends on bit, so it adds only its capacitance.} -240 200 0 0 0.3 0.3 {}",
    ]
    if read.tracking is not None:
        texts.append("T {MT sits in an isolated p-well over deep n-well, body on source.} -240 320 0 0 0.3 0.3 {}")
    return schematic(_note(read), texts, drawn, PORTS, -480)


# SYMBOL
def symbol_text(read):
    pins = (
        ("iin", "in", -100, -40, -80, -40, "-75 -44 0 0"),
        ("bit", "inout", -100, 0, -80, 0, "-75 -4 0 0"),
        ("clk", "in", -100, 40, -80, 40, "-75 36 0 0"),
        ("dout", "out", 100, -20, 80, -20, "75 -24 0 1"),
        ("doutb", "out", 100, 20, 80, 20, "75 16 0 1"),
        ("vdd", "inout", 0, -80, 0, -60, "4 -58 0 0"),
        ("vss", "inout", 0, 80, 0, 60, "4 46 0 0"),
    )
    return box_symbol(_note(read), 80, 60, pins, "-45 -6", "85 -72")


# NETLIST
def check_netlist(read, text):
    """Holds xschem's netlist to the schematic that was written, so a lost symbol or pin cannot slip through."""
    expected = {"X" + part.name: (part.nets, part.model, part_values(part.size, part.model)) for part in parts(read)}
    check_devices(text, read.cell, PORTS, expected)


def cell(read):
    """The read path's cell, for write_cells."""
    return Cell(read.cell, schematic_text(read), symbol_text(read), _note(read), lambda text: check_netlist(read, text))
