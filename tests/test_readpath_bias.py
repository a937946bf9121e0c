import os
import re
import subprocess
import sys

import pytest

from conftest import DESIGN, ROOT
from nisot import design

STANDIN = ROOT / "tests" / "cases" / "standin_otp_read.spice"
BIAS_UA = 18.0


def source_ua(value):
    """Current of the deck's input source in uA; the run's own parameter counts as the bias it sets."""
    if "iin_ua" in value:
        return BIAS_UA
    number = re.fullmatch(r"([-+0-9.e]+)u", value)
    return float(number[1]) if number else None


@pytest.mark.xfail(strict=True, reason="the readpath bench drives the mirror with the design's 20 uA, whatever "
                                       "bias sign-off sets, so the trip_bias row repeats the nominal trips")
def test_bench_takes_the_bias_that_signoff_sets(tmp_path):
    read = design.load_read(ROOT / "designs" / "otp_read.toml", design.load(DESIGN))
    cell = tmp_path / "cell.spice"
    cell.write_text(f".param standin_rref={read.r_nominal_ohm * 1.1234!r}\n.param standin_sense=1\n.param standin_fire=1\n"
                    + STANDIN.read_text())
    header = tmp_path / "header.spice"
    header.write_text(f".param vdd=3\n.temp 27\n.param iin_ua={BIAS_UA:g}\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="3.0",
                       SIGNOFF_SEED="1", SIGNOFF_IIN_UA=f"{BIAS_UA:g}", SIGNOFF_NETLIST=str(cell),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "nisot", "readpath-bench"], capture_output=True, text=True,
                          cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    sources = re.findall(r"(?m)^iin\s+vdd\s+iin\s+(\S+)", (folder / "readpath.sp").read_text())
    assert sources and all(source_ua(value) == BIAS_UA for value in sources), sources
