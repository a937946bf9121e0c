from dataclasses import dataclass
from pathlib import Path

import numpy

from .errors import NisotError

REQUIRED = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


@dataclass(frozen=True)
class Plot:
    title: str
    name: str
    variables: tuple
    kinds: tuple
    values: numpy.ndarray     # points x variables, float64

    @property
    def points(self):
        return self.values.shape[0]

    def __getitem__(self, variable):
        if variable not in self.variables:
            raise NisotError(f"plot '{self.name}' has no vector {variable}")
        return self.values[:, self.variables.index(variable)]


def _line(data, start, where):
    end = data.find(b"\n", start)
    if end < 0:
        raise NisotError(f"{where}: header ends before 'Binary:' (truncated file)")
    try:
        return data[start:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise NisotError(f"{where}: header line at byte {start} is not text (garbled header)") from None


def _count(fields, key, where):
    text = fields[key].strip()
    if not text.isdigit():
        raise NisotError(f"{where}: '{key}' is not a count: {text!r}")
    return int(text)


def _plot(data, start, where):
    fields = {}
    position = start
    while True:
        line, position = _line(data, position, where)
        if line == "Binary:":
            break
        if line == "Values:":
            raise NisotError(f"{where}: ASCII raw data is not read, write the file with filetype=binary")
        key, colon, value = line.partition(":")
        if not colon or not key or key.startswith(("\t", " ")):
            raise NisotError(f"{where}: unexpected header line {line!r} (garbled header)")
        if key == "Variables":
            missing = [name for name in REQUIRED if name not in fields]
            if missing:
                raise NisotError(f"{where}: header has no {', '.join(missing)} before 'Variables:'")
            count = _count(fields, "No. Variables", where)
            variables, kinds = [], []
            for index in range(count):
                line, position = _line(data, position, where)
                words = line.split()
                if len(words) < 3 or words[0] != str(index):
                    raise NisotError(f"{where}: variable line {line!r} is not number {index}, name and type")
                variables.append(words[1])
                kinds.append(words[2])
            fields[key] = (tuple(variables), tuple(kinds))
        else:
            fields[key] = value.strip()

    if "Variables" not in fields:
        raise NisotError(f"{where}: header has no 'Variables:' list")
    flags = fields["Flags"].split()
    if "complex" in flags:
        raise NisotError(f"{where}: plot '{fields['Plotname']}' holds complex data, which is not read")
    if "real" not in flags:
        raise NisotError(f"{where}: plot '{fields['Plotname']}' has flags {fields['Flags']!r}, not real")

    variables, kinds = fields["Variables"]
    points = _count(fields, "No. Points", where)
    size = points * len(variables) * 8
    if len(data) - position < size:
        raise NisotError(f"{where}: plot '{fields['Plotname']}' needs {size} bytes of data, "
                         f"{len(data) - position} are left (truncated file)")
    values = numpy.frombuffer(data, dtype="<f8", count=points * len(variables), offset=position)
    plot = Plot(fields["Title"], fields["Plotname"], variables, kinds, values.reshape(points, len(variables)))
    return plot, position + size


def read(path):
    """Every plot of an ngspice binary raw file, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NisotError(f"cannot read raw file {path} ({error})") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, f"{path} plot {len(plots) + 1}")
        plots.append(plot)
    if not plots:
        raise NisotError(f"raw file {path} is empty")
    return plots
