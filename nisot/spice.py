import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import NisotError

PROCESSES = ("tt", "ff", "ss", "sf", "fs")
PASSIVES = ("typ", "low", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


# LOCKED CORNERS
# The kit pairs its passive corners with typical transistors only, so ff and ss get
# their low and high passives swapped in, as sign-off does.
CORNERS = {
    "tt": Corner("tt", "tt", 5.0, 27.0),
    "ff": Corner("ff", "ff", 5.0, 27.0, "low", "low"),
    "ss": Corner("ss", "ss", 5.0, 27.0, "high", "high"),
    "sf": Corner("sf", "sf", 5.0, 27.0),
    "fs": Corner("fs", "fs", 5.0, 27.0),
}


def corner(name, vdd=None, temp=None):
    if name not in CORNERS:
        raise NisotError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    base = CORNERS[name]
    return Corner(base.name, base.process, base.vdd if vdd is None else float(vdd),
                  base.temp if temp is None else float(temp), base.res, base.cap)


def with_passive(base, passive):
    """The corner with its resistors and capacitors at another passive corner, for a crossing."""
    if passive not in PASSIVES:
        raise NisotError(f"unknown passive corner '{passive}' (known: {', '.join(PASSIVES)})")
    return Corner(base.name, base.process, base.vdd, base.temp, passive, passive)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NisotError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise NisotError(f"kit model library {path} not found")
    return path


def _cards(path, section):
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise NisotError(f"{path} has no section '{section}'")
    for line in found[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".lib":
            yield from _cards(path.parent / words[1].strip("'\""), words[2])
        elif words[0] == ".include":
            yield f".include {path.parent / words[1].strip(chr(39) + chr(34))}"
        else:
            yield line


def models(corner, mismatch=False):
    section = corner.process + ("_mm" if mismatch else "")
    lines = list(_cards(kit_library(), section))
    if corner.res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text:
            raise NisotError(f"section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        lines = text.split("\n")
    return lines


def header(corner, seed=None):
    """Model cards, temperature and vdd of one corner; a seed of 1 or more loads the mismatch section."""
    lines = models(corner, mismatch=seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def with_header(deck_text, header_text):
    """Puts a corner header after the deck's title line, which ngspice never reads as a card."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{header_text}{body}"


def ngspice_binary():
    found = shutil.which("ngspice")
    if not found:
        raise NisotError("ngspice is not on PATH")
    return found


def run(deck_text, folder, name="deck.sp", timeout=600):
    """Runs one deck in batch mode in its own folder, one thread, and returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = folder / name
    deck.write_text(deck_text)
    log = folder / (deck.stem + ".out")
    try:
        done = subprocess.run([ngspice_binary(), "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NisotError(f"ngspice on {deck} did not finish within {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines() if re.search(r"(?i)^\s*error|fatal|could not find a valid modelname|singular matrix|timestep too small", line)]
    if done.returncode != 0 or bad:
        raise NisotError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(bad[:3]) or 'see ' + str(log)}")
    return text


def figures(text):
    """Every 'name = number' line that a deck printed, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def figure(found, name, deck):
    """One figure of those a deck printed; a missing or non-finite one fails, naming the deck."""
    value = found.get(name)
    if value is None or not math.isfinite(value):
        raise NisotError(f"the {deck} printed no {name}")
    return value
