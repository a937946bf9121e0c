import subprocess
import sys

import pytest

from conftest import ROOT
from nisot import summary
from nisot.errors import NisotError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


@pytest.mark.parametrize("first, second", [("4.9", "5.1"), ("5.1", "4.9")])
def test_least_and_greatest_in_both_orders(tmp_path, first, second):
    path = write(tmp_path, f"rout,tt temp=27 vdd=3.0,{first},MOhm,extracted\n"
                           f"rout,tt temp=27 vdd=5.5,{second},MOhm,extracted\n")
    line = summary.summarise(summary.read_values(path)).splitlines()[2]
    low = "vdd=3.0" if first == "4.9" else "vdd=5.5"
    high = "vdd=5.5" if first == "4.9" else "vdd=3.0"
    assert line == f"| rout | 2 | 4.9 | tt temp=27 {low} | 5.1 | tt temp=27 {high} | MOhm | extracted |"


def test_rows_stay_apart(tmp_path):
    path = write(tmp_path, "rout,tt,5,MOhm,extracted\ncompliance,tt,1.2,V,extracted\nrout,ff,6,MOhm,extracted\n")
    lines = summary.summarise(summary.read_values(path)).splitlines()[2:]
    assert [line.split("|")[1].strip() for line in lines] == ["rout", "compliance"]
    assert lines[0].split("|")[2].strip() == "2"


def test_missing_file(tmp_path):
    with pytest.raises(NisotError, match="not found"):
        summary.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,value\nrout,5\n", "header"),
    (HEADER, "no values"),
    (HEADER + "rout,tt,five,MOhm,extracted\n", "not a number"),
    (HEADER + "rout,tt,nan,MOhm,extracted\n", "not finite"),
    (HEADER + "rout,tt,5,MOhm\n", "fields"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(NisotError, match=message):
        summary.read_values(path)


def test_command_fails_without_values(tmp_path):
    done = subprocess.run([sys.executable, "-m", "nisot", "summary", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "not found" in done.stderr
