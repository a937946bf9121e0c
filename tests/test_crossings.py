import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT
from nisot.errors import NisotError

SCRIPT = ROOT / "doc" / "crossings.py"


def load_script():
    spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossings_refuse_a_run_folder_without_netlists(tmp_path):
    work = tmp_path / "work"
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), str(work)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "cascode_quad.spice not found; run signoff run signoff/nisot.toml first" in done.stderr
    assert done.stdout == "" and not work.exists()


def test_crossings_refuse_a_bench_that_no_longer_names_the_quad(tmp_path, monkeypatch):
    crossings = load_script()
    bench = tmp_path / "benches" / "dc.sp"
    bench.parent.mkdir()
    bench.write_text((ROOT / "benches" / "dc.sp").read_text().replace("cascode_quad", "other_cell"))
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(NisotError, match="no longer instantiates cascode_quad"):
        crossings.dc_cell("cascode_plain", tmp_path / "cell.spice", tmp_path / "work")
    assert not (tmp_path / "work").exists()
