import json
import os
import subprocess
import sys

from conftest import DESIGN, ROOT
from nisot import design, readpath

STANDIN = ROOT / "tests" / "cases" / "standin_otp_read.spice"
BIAS_UA = 18.0


def test_bench_takes_the_bias_that_signoff_sets(tmp_path):
    """The bias that sign-off sets reaches the deck's current source and the record, not the design's 20 uA."""
    read = design.load_read(ROOT / "designs" / "otp_read.toml", design.load(DESIGN))
    cell = tmp_path / "cell.spice"
    cell.write_text(f".param standin_rref={read.r_nominal_ohm * 1.1234!r}\n.param standin_sense=1\n.param standin_fire=1\n"
                    + STANDIN.read_text())
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3\n.temp 27\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_RES="typ", SIGNOFF_CAP="typ",
                       SIGNOFF_HBT="typ", SIGNOFF_TEMP="27", SIGNOFF_VDD="3.0", SIGNOFF_SEED="",
                       SIGNOFF_IIN_UA=f"{BIAS_UA:g}", SIGNOFF_NETLIST=str(cell), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "nisot", "readpath-bench"], capture_output=True, text=True,
                          cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    assert readpath.settings((folder / "readpath.log").read_text())["bias_ua"] == BIAS_UA
    assert json.loads((folder / readpath.RECORD).read_text())["iin_ua"] == BIAS_UA
