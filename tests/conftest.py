import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "cascode_quad.toml"
PMOS_DESIGN = ROOT / "designs" / "cascode_quad_pmos.toml"


@pytest.fixture
def design_text():
    """A fixed design text for tests that edit one value; the committed design is generated and moves."""
    return (ROOT / "tests" / "cases" / "first_cut.toml").read_text()


@pytest.fixture
def xschem_home(tmp_path, monkeypatch):
    """xschem wants a settings folder under HOME."""
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    monkeypatch.setenv("HOME", str(home))
    if not shutil.which("xschem") or not os.environ.get("PDK_ROOT"):
        pytest.fail("xschem and PDK_ROOT are needed for the views tests")
    return home
