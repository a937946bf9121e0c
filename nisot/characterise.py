import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import design, rawfile, resistor, spice, tables
from .errors import NisotError
from .tables import AXES, QUANTITIES

GENERATOR = "nisot characterise"
POLARITY = {"nfet_g5v0d10v5": "n", "pfet_g5v0d10v5": "p"}
DEVICES = {short: (device, POLARITY[short]) for short, device in tables.DEVICES.items()}
CORNERS = spice.PROCESSES
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmbs": "S", "ibulk": "A",
         "vgs": "V", "vds": "V", "vsb": "V", "temp_c": "degC", "length_um": "um"}

# GRID
VGS_SWEEP = (0.3, 2.6, 0.01)
# Six points under 0.1 V let the mirror model follow device 4 into deep triode, where it sits
# with 2 to 20 mV across it at the compliance edge of the mirror. The 50 mV steps up to 0.4 V
# hold the knee of a cascode, where coarser steps put its gds off by up to a factor of 2.
VDS_SWEEPS = ((0.001, 0.002, 0.001), (0.005, 0.01, 0.005), (0.02, 0.05, 0.03), (0.1, 0.4, 0.05),
              (0.55, 1.0, 0.15), (1.5, 2.5, 0.5), (3.0, 5.5, 0.1))
VSB = (0.0, 0.5, 1.0, 1.5)
TEMPS_C = tuple(float(temp) for temp in range(-60, 151, 15))
WIDTH_UM = 10.0
TIMEOUT_S = 1800


def _steps(start, stop, step):
    return numpy.round(start + step * numpy.arange(round((stop - start) / step) + 1), 9)


VGS = _steps(*VGS_SWEEP)
VDS_BLOCKS = tuple(_steps(*sweep) for sweep in VDS_SWEEPS)
VDS = numpy.concatenate(VDS_BLOCKS)


@dataclass(frozen=True)
class Job:
    short: str
    corner: str

    @property
    def device(self):
        return DEVICES[self.short][0]

    @property
    def polarity(self):
        return DEVICES[self.short][1]

    @property
    def label(self):
        return f"{self.short} {self.corner}"


def _volts(value):
    return f"{value + 0.0:g}"     # no "-0" for the body at zero


def _model(device, index):
    return f"@m.xm{index}.m{device}"


def deck(short, corner, width_um=WIDTH_UM, temps=TEMPS_C):
    """Five lengths side by side, every terminal on a source, swept over the whole grid."""
    device, polarity = DEVICES[short]
    sign = 1 if polarity == "n" else -1
    lines = [f"{short} {corner} characterisation",
             # Tighter than the defaults for a 2 % rise in iterations. gmin stays at the default
             # to match the sign-off benches, although it adds 1 pS across every junction.
             ".option reltol=1e-4 abstol=1e-15",
             f"vg g 0 {_volts(sign * VGS_SWEEP[0])}",
             f"vd d 0 {_volts(sign * VDS_SWEEPS[0][0])}",
             "vb b 0 0"]
    saves = ["v(d)", "v(b)"]
    for index, length in enumerate(design.LENGTHS_UM):
        lines += [f"vid{index} d d{index} 0",
                  f"vib{index} b b{index} 0",
                  f"xm{index} d{index} g 0 b{index} {device} W={width_um:g} L={length:g} nf=1"]
        model = _model(device, index)
        saves += [f"{model}[gm]", f"{model}[gds]", f"{model}[gmbs]", f"i(vid{index})", f"i(vib{index})"]

    lines += [".control", f"save {' '.join(saves)}", "set filetype=binary", "set appendwrite"]
    gate = " ".join(_volts(sign * value) for value in VGS_SWEEP)
    for number, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for vsb in VSB:
            lines.append(f"alter vb dc={_volts(-sign * vsb)}")
            for sweep in VDS_SWEEPS:
                drain = " ".join(_volts(sign * value) for value in sweep)
                lines += [f"dc vg {gate} vd {drain}", f"write temp{number:02d}.raw", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING BACK
def _check_plot(plot, drain, sign, vsb, where):
    if not plot.name.startswith("DC transfer"):
        raise NisotError(f"{where}: plot '{plot.name}' is not a dc sweep")
    if plot.points != len(drain) * len(VGS):
        raise NisotError(f"{where}: {plot.points} points, expected {len(drain)} x {len(VGS)}")
    gate = plot["v(v-sweep)"].reshape(len(drain), len(VGS))
    if numpy.abs(gate - sign * VGS).max() > 1e-9:
        raise NisotError(f"{where}: the gate sweep came back as {gate[0, 0]:g} to {gate[0, -1]:g} V, not the grid")
    swept = plot["v(d)"].reshape(len(drain), len(VGS))
    if numpy.abs(swept - sign * drain[:, None]).max() > 1e-9:
        raise NisotError(f"{where}: the drain sweep came back as {swept[0, 0]:g} to {swept[-1, 0]:g} V, not the grid")
    if numpy.abs(plot["v(b)"] + sign * vsb).max() > 1e-9:
        raise NisotError(f"{where}: the body sat at {plot['v(b)'][0]:g} V, not {-sign * vsb:g} V")


def _check_temps(log, temps, where):
    """ngspice reports the temperature of every analysis, which shows that each option temp took."""
    found = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)]
    expected = [temp for temp in temps for _ in range(len(VSB) * len(VDS_SWEEPS))]
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        raise NisotError(f"{where}: the log shows {len(found)} analyses at the wrong temperatures, "
                         f"expected {len(expected)}")


def assemble(job, folder, temps):
    """Quantities of every raw file of one run, shaped like AXES, with the pfet in its mirrored sense."""
    sign = 1 if job.polarity == "n" else -1
    lengths = design.LENGTHS_UM
    shape = (len(lengths), len(temps), len(VSB), len(VDS), len(VGS))
    data = {quantity: numpy.empty(shape, numpy.float32) for quantity in QUANTITIES}
    axes = {"length_um": numpy.round(numpy.array(lengths, float), 9),
            "temp_c": numpy.round(numpy.array(temps, float), 9)}

    for number in range(len(temps)):
        path = Path(folder) / f"temp{number:02d}.raw"
        if not path.is_file():
            raise NisotError(f"ngspice wrote no raw file {path}")
        plots = rawfile.read(path)
        if len(plots) != len(VSB) * len(VDS_BLOCKS):
            raise NisotError(f"{path}: {len(plots)} plots, expected {len(VSB) * len(VDS_BLOCKS)}")

        for bias, vsb in enumerate(VSB):
            first = 0
            for part, drain in enumerate(VDS_BLOCKS):
                index = bias * len(VDS_BLOCKS) + part
                plot = plots[index]
                where = f"{path} plot {index + 1}"
                _check_plot(plot, drain, sign, vsb, where)
                if number == 0 and bias == 0:
                    axes.setdefault("vds", []).append(numpy.abs(plot["v(d)"][::len(VGS)]))
                    axes["vgs"] = numpy.abs(plot["v(v-sweep)"][:len(VGS)])
                if number == 0 and part == 0:
                    axes.setdefault("vsb", []).append(abs(plot["v(b)"][0]))

                rows = slice(first, first + len(drain))
                for length in range(len(lengths)):
                    model = _model(job.device, length)
                    columns = {
                        "id": sign * plot[f"i(vid{length})"],
                        "gm": plot[f"{model}[gm]"],
                        "gds": plot[f"{model}[gds]"],
                        "gmbs": plot[f"{model}[gmbs]"],
                        "ibulk": -sign * plot[f"i(vib{length})"],
                    }
                    for quantity, values in columns.items():
                        if not numpy.isfinite(values).all():
                            raise NisotError(f"{where}: {quantity} of L = {lengths[length]:g} um is not a finite number "
                                             f"at {numpy.count_nonzero(~numpy.isfinite(values))} points")
                        data[quantity][length, number, bias, rows] = values.reshape(len(drain), len(VGS))
                first += len(drain)

    axes["vds"] = numpy.concatenate(axes["vds"])
    axes["vsb"] = numpy.array(axes["vsb"])
    for quantity, values in data.items():
        if not numpy.isfinite(values).all():
            raise NisotError(f"{folder}: {quantity} overflows single precision")
    return {name: numpy.round(axes[name], 9) for name in AXES}, data


def meta(job, corners, width_um):
    return {
        "device": job.device,
        "polarity": job.polarity,
        "corner": job.corner,
        "corners": list(corners),
        "kit": str(spice.kit_library()),
        "pdk_root": os.environ["PDK_ROOT"],
        "width_um": float(width_um),
        "fingers": 1,
        "generator": GENERATOR,
        "units": UNITS,
    }


# RUNS
def _table(job, out, header, corners, width_um, temps):
    start = time.monotonic()
    folder = Path(out) / "run" / f"{job.short}_{job.corner}"
    target = Path(out) / f"{job.short}_{job.corner}.npz"

    target.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice appends to raw files, so stale ones from an earlier run must go first
    for stale in folder.glob("*.raw"):
        stale.unlink()

    text = deck(job.short, job.corner, width_um, temps)
    log = spice.run(spice.with_header(text, header), folder, name="deck.sp", timeout=TIMEOUT_S)
    _check_temps(log, temps, folder / "deck.out")
    axes, data = assemble(job, folder, temps)
    tables.write(target, meta(job, corners, width_um), axes, data)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return target, time.monotonic() - start


def _choices(values, known, what):
    values = list(dict.fromkeys(values))
    unknown = [value for value in values if value not in known]
    if unknown:
        shown = ", ".join(f"{value:g}" if isinstance(value, float) else f"'{value}'" for value in unknown)
        allowed = ", ".join(f"{value:g}" if isinstance(value, float) else value for value in known)
        raise NisotError(f"unknown {what} {shown} (known: {allowed})")
    if not values:
        raise NisotError(f"no {what} given")
    return values


def _say(line):
    print(line, flush=True)


def _resistor_table(job, out, temps):
    start = time.monotonic()
    return resistor.characterise(out, job.corner, temps), time.monotonic() - start


def characterise(out, devices=tuple(DEVICES) + (resistor.SHORT,), corners=CORNERS, width_um=WIDTH_UM, temps=TEMPS_C,
                 jobs=2, report=_say):
    """Every device and corner in its own ngspice process, jobs at a time; returns the tables written."""
    devices = _choices(devices, tuple(DEVICES) + (resistor.SHORT,), "device")
    corners = _choices(corners, CORNERS, "corner")
    temps = sorted(_choices([float(temp) for temp in temps], TEMPS_C, "temperature"))
    low, high = design.FINGER_BIN_UM
    if not low <= width_um <= high:
        raise NisotError(f"finger width {width_um:g} um lies outside the kit's {low:g} to {high:g} um bin")
    if jobs < 1:
        raise NisotError(f"-j must be 1 or more, got {jobs}")
    spice.ngspice_binary()
    headers = {name: spice.header(spice.corner(name)) for name in corners}

    work = [Job(short, name) for short in devices for name in corners]
    written, failed = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {(pool.submit(_resistor_table, job, out, temps) if job.short == resistor.SHORT else
                 pool.submit(_table, job, out, headers[job.corner], corners, width_um, temps)): job for job in work}
        for count, run in enumerate(as_completed(runs), 1):
            job = runs[run]
            try:
                target, seconds = run.result()
            except (NisotError, OSError) as error:
                failed.append(job.label)
                report(f"characterise: {job.label} failed ({count} of {len(work)}): {error}")
                continue
            written.append(target)
            report(f"characterise: {job.label} done ({count} of {len(work)}, {seconds:.0f} s)")

    if failed:
        raise NisotError(f"{len(failed)} of {len(work)} characterise runs failed: {', '.join(failed)}")
    return written
