import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import NisotError

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2"
KIT_LIBRARY = "sky130_fd_pr"
XSCHEM_TIMEOUT_S = 120


def number(value):
    return f"{value:.6g}"


def is_resistor(model):
    return model.startswith("res_")


# PARTS
def kit_symbol(model):
    return f"{KIT_LIBRARY}/{model}.sym"


def fet_lines(name, device, model, x, y):
    return [
        f"C {{{kit_symbol(model)}}} {x} {y} 0 0 {{name={name}",
        f"L={number(device.l_um)}",
        f"W={number(device.w_um)}",
        f"nf={device.fingers}",
        "mult=1",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={model}",
        "spiceprefix=X",
        "}",
    ]


def resistor_lines(name, resistor, model, x, y):
    return [f"C {{{kit_symbol(model)}}} {x} {y} 0 0 {{name={name}",
            f"W={number(resistor.w_um)}",
            f"L={number(resistor.l_um)}",
            f"model={model}",
            "spiceprefix=X",
            "mult=1",
            "}"]


def part_lines(name, size, model, x, y):
    if is_resistor(model):
        return resistor_lines(name, size, model, x, y)
    return fet_lines(name, size, model, x, y)


def stubs(model, nets, x, y):
    """Wire stub and label end of each terminal: (x1, y1, x2, y2, net, text to the right).

    nets are drain, gate, source, body of a fet, or lower end, upper end, body of a resistor.
    """
    if is_resistor(model):
        low, high, body = nets
        return ((x, y - 50, x, y - 30, high, True), (x, y + 50, x, y + 30, low, True),
                (x - 40, y, x - 20, y, body, False))
    drain, gate, source, body = nets
    # The kit's pfet symbol has its source pin on top
    if model.startswith("pfet"):
        drain, source = source, drain
    return ((x + 20, y - 50, x + 20, y - 30, drain, True), (x - 40, y, x - 20, y, gate, False),
            (x + 20, y + 50, x + 20, y + 30, source, True), (x + 40, y, x + 20, y, body, True))


# SCHEMATIC AND SYMBOL
def schematic(note, texts, drawn, ports, port_top):
    """An xschem schematic: each drawn part as (its lines, its stubs), a label on every stub, the ports in a column."""
    wires, parts = [], []
    label = 0
    for part_lines, part_stubs in drawn:
        parts += part_lines
        for x1, y1, x2, y2, net, right in part_stubs:
            label += 1
            wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
            parts.append(f"C {{lab_pin.sym}} {x1} {y1} 0 {int(right)} {{name=l{label} sig_type=std_logic lab={net}}}")

    for count, (port, symbol) in enumerate(ports, start=1):
        parts.append(f"C {{{symbol}.sym}} -240 {port_top + 40 * count} 0 0 {{name=p{count} lab={port}}}")

    head = [XSCHEM_VERSION, f"* {note}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(head + texts + wires + parts) + "\n"


def box_symbol(note, half_width, half_height, pins, symname_at, name_at):
    """An xschem subcircuit symbol: a box of the given half sizes, its pins, and the two labels."""
    lines = [
        XSCHEM_VERSION,
        f"* {note}",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half_width} {-half_height} {half_width} {-half_height} {{}}",
        f"L 4 {-half_width} {half_height} {half_width} {half_height} {{}}",
        f"L 4 {-half_width} {-half_height} {-half_width} {half_height} {{}}",
        f"L 4 {half_width} {-half_height} {half_width} {half_height} {{}}",
    ]
    for name, direction, x, y, inner_x, inner_y, text_place in pins:
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {inner_x} {inner_y} {{}}")
        lines.append(f"T {{{name}}} {text_place} 0.2 0.2 {{}}")
    lines += [
        f"T {{@symname}} {symname_at} 0 0 0.25 0.25 {{}}",
        f"T {{@name}} {name_at} 0 0 0.2 0.2 {{}}",
    ]
    return "\n".join(lines) + "\n"


# NETLIST
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NisotError("PDK_ROOT is not set, so the kit's xschem symbols cannot be found")
    folder = Path(root, "sky130A", "libs.tech", "xschem")
    if not (folder / "xschemrc").is_file() or not (folder / KIT_LIBRARY).is_dir():
        raise NisotError(f"the kit's xschem setup is not in $PDK_ROOT/sky130A/libs.tech/xschem ({folder})")
    return folder


def run_xschem(schematic_path, netlist_folder, name):
    binary = shutil.which("xschem")
    if not binary:
        raise NisotError("xschem is not on PATH, so the netlist cannot be written")
    kit = kit_root()
    schematic_path = schematic_path.resolve()
    netlist_folder = netlist_folder.resolve()

    # Several xschem processes may start at once: undo stays in memory, and the kit's
    # xschemrc would otherwise open a TCP port for its waveform viewer in each of them.
    settings = "set undo_type memory; set top_is_subckt 1; set bespice_listen_port {}"
    command = [binary, "-n", "-s", "-q", "-x", "-r", "--tcl", settings, "--rcfile", str(kit / "xschemrc"),
               "-o", str(netlist_folder), "-N", name, str(schematic_path)]
    try:
        done = subprocess.run(command, cwd=schematic_path.parent, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=XSCHEM_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NisotError(f"xschem did not finish the netlist of {schematic_path.name} within {XSCHEM_TIMEOUT_S} s") from None
    except OSError as error:
        raise NisotError(f"xschem could not be started ({error})") from None

    log = done.stdout + done.stderr
    bad = [line for line in log.splitlines() if re.search(r"(?i)error|not found|cannot|can't|missing", line)]
    output = netlist_folder / name
    if done.returncode != 0 or bad or not output.is_file():
        reason = "; ".join(bad[:3]) or f"exit {done.returncode}, netlist {'written' if output.is_file() else 'missing'}"
        raise NisotError(f"xschem failed on {schematic_path.name}: {reason}")
    return output.read_text()


def clean_text(note, text):
    # The path line names the folder xschem ran in, which differs from run to run.
    lines = [line for line in text.splitlines() if not line.startswith("** sch_path:")]
    return "\n".join([f"* {note} through xschem"] + lines) + "\n"


def cards(text):
    """Netlist lines with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    return joined


def netlist_devices(text, cell, ports, names):
    """The device cards of xschem's netlist by name, once its .subckt line and its set of devices match the schematic."""
    found_cards = cards(text)
    heads = [card for card in found_cards if card.lower().startswith(".subckt")]
    expected_head = f".subckt {cell} " + " ".join(port for port, _ in ports)
    if heads != [expected_head]:
        raise NisotError(f"xschem wrote {heads or 'no .subckt line'}, expected '{expected_head}'")

    devices = [card for card in found_cards if card[0] not in ".*"]
    found = {card.split()[0]: card for card in devices}
    if len(devices) != len(names) or set(found) != set(names):
        raise NisotError(f"xschem wrote devices {sorted(found)}, expected {sorted(names)}")
    return found


def fet_values(device):
    return {"L": number(device.l_um), "W": number(device.w_um), "nf": str(device.fingers), "m": "1", "mult": "1"}


def resistor_values(resistor):
    return {"W": number(resistor.w_um), "L": number(resistor.l_um), "mult": "1", "m": "1"}


def part_values(size, model):
    return resistor_values(size) if is_resistor(model) else fet_values(size)


def check_devices(text, cell, ports, expected):
    """Holds xschem's netlist to the schematic that was written, so a lost symbol or pin cannot slip through.

    expected maps each card name to its nets, its kit model without the prefix, and the values it must carry.
    """
    found = netlist_devices(text, cell, ports, expected)
    for name, (nets, model, wanted) in expected.items():
        words = found[name].split()
        count = len(nets)
        kit_model = f"{KIT_LIBRARY}__{model}"
        if len(words) < count + 2 or tuple(words[1:count + 1]) != tuple(nets) or words[count + 1] != kit_model:
            raise NisotError(f"xschem wrote '{' '.join(words[:count + 2])}' for {name}, "
                             f"expected nets {' '.join(nets)} and {kit_model}")
        values = dict(word.split("=", 1) for word in words[count + 2:] if "=" in word)
        if any(values.get(key) != value for key, value in wanted.items()):
            raise NisotError(f"xschem wrote {name} with {values}, expected {wanted}")


# WRITER
@dataclass(frozen=True)
class Cell:
    name: str
    schematic: str
    symbol: str
    note: str
    check: object         # holds the cleaned netlist text to the schematic


def _names(cell):
    return {
        "schematic": Path("xschem", f"{cell}.sch"),
        "symbol": Path("xschem", f"{cell}.sym"),
        "netlist": Path("netlist", f"{cell}.spice"),
    }


def _build(cell, staging):
    names = _names(cell.name)
    for relative in names.values():
        (staging / relative).parent.mkdir(parents=True, exist_ok=True)
    (staging / names["schematic"]).write_text(cell.schematic)
    (staging / names["symbol"]).write_text(cell.symbol)

    scratch = staging / f"xschem-{cell.name}"
    scratch.mkdir()
    raw = run_xschem(staging / names["schematic"], scratch, names["netlist"].name)
    netlist = clean_text(cell.note, raw)
    cell.check(netlist)
    (staging / names["netlist"]).write_text(netlist)


def write_cells(cells, root):
    """Schematic, symbol and netlist of each cell under root, all of them or none."""
    root = Path(root)
    taken = [cell.name for cell in cells]
    doubled = sorted({name for name in taken if taken.count(name) > 1})
    if doubled:
        raise NisotError(f"two designs name the same cell: {', '.join(doubled)}")

    created_root = not root.exists()
    staging = None
    try:
        # Everything is built in a hidden folder inside root, so the final renames stay on
        # one file system and a failure leaves the views already there untouched.
        root.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".views-", dir=root))
        for cell in cells:
            _build(cell, staging)
        written = []
        for relative in (path for cell in cells for path in _names(cell.name).values()):
            target = root / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(staging / relative, target)
            written.append(target)
        return written
    except BaseException as error:
        if created_root:
            shutil.rmtree(root, ignore_errors=True)
        if isinstance(error, OSError):
            raise NisotError(f"cannot write the views into {root} ({error})") from None
        raise
    finally:
        if staging is not None:
            shutil.rmtree(staging, ignore_errors=True)
