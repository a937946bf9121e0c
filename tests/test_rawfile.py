import numpy as np
import pytest

from nisot import rawfile
from nisot.errors import NisotError


def plot_bytes(name, variables, values, flags="real"):
    lines = ["Title: raw reader test", "Date: Thu Dec 25 12:00:00  2025", f"Plotname: {name}",
             f"Flags: {flags}", f"No. Variables: {len(variables)}", f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(variables)]
    lines.append("Binary:")
    return ("\n".join(lines) + "\n").encode("ascii") + np.asarray(values, "<f8").tobytes()


@pytest.fixture
def good(tmp_path):
    first = plot_bytes("DC transfer characteristic", ["v(v-sweep)", "i(vid0)"], [[0.3, 1e-6], [0.4, 2e-6], [0.5, 4e-6]])
    second = plot_bytes("DC transfer characteristic", ["v(v-sweep)", "v(d)", "i(vid0)"], [[1.0, 5.5, 3e-4]])
    path = tmp_path / "good.raw"
    path.write_bytes(first + second)
    return path


def test_two_plots(good):
    plots = rawfile.read(good)
    assert [plot.points for plot in plots] == [3, 1]
    assert plots[0].variables == ("v(v-sweep)", "i(vid0)")
    assert plots[0]["i(vid0)"].tolist() == [1e-6, 2e-6, 4e-6]
    assert plots[1]["v(d)"].tolist() == [5.5]
    with pytest.raises(NisotError, match="no vector"):
        plots[1]["i(vib0)"]


def test_truncated_data(good, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-4])
    with pytest.raises(NisotError, match="truncated"):
        rawfile.read(cut)


def test_truncated_header(good, tmp_path):
    cut = tmp_path / "cut.raw"
    text = good.read_bytes()
    cut.write_bytes(text[:text.index(b"Variables:")])
    with pytest.raises(NisotError, match="truncated"):
        rawfile.read(cut)


def test_garbled_header(good, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(good.read_bytes().replace(b"No. Points: 3", b"No. Points 3"))
    with pytest.raises(NisotError, match="garbled"):
        rawfile.read(garbled)


def test_garbled_count(good, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(good.read_bytes().replace(b"No. Points: 3", b"No. Points: x"))
    with pytest.raises(NisotError, match="not a count"):
        rawfile.read(garbled)


def test_complex_is_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(plot_bytes("AC Analysis", ["frequency", "v(out)"], [[1.0, 0.0, 0.5, 0.1]], flags="complex"))
    with pytest.raises(NisotError, match="complex"):
        rawfile.read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(NisotError, match="empty"):
        rawfile.read(path)
