import importlib.util

import pytest

from conftest import ROOT
from nisot.errors import NisotError

SCRIPT = ROOT / "doc" / "quad_axial.py"


def load_script():
    spec = importlib.util.spec_from_file_location("quad_axial", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_refuses_a_tree_without_the_study(tmp_path, monkeypatch):
    axial = load_script()
    missing = tmp_path / "cascode_quad.res.ext"
    monkeypatch.setattr(axial, "EXTRACTED", {"quad": (SCRIPT, missing, SCRIPT)})
    with pytest.raises(NisotError, match="cascode_quad.res.ext not found; run make study first"):
        axial.main([str(tmp_path / "work")])
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("upper, lower", [(1.2474, 1.2473), (1.2473, 1.2474)])
def test_bar_offset_is_the_upper_half_less_the_lower(upper, lower):
    axial = load_script()
    volts = {name: {"gate": gate, "source": 0.0005} for name, gate in
             (("1", upper), ("1p", lower), ("2", upper), ("2p", lower))}
    offsets = axial.bar_offsets(volts)
    assert offsets == {"1": pytest.approx(upper - lower), "2": pytest.approx(upper - lower)}


def test_even_and_odd_parts_of_a_swapped_pair():
    axial = load_script()
    assert axial._parts(3e-5, -2e-5) == pytest.approx((0.5e-5, 2.5e-5))
    assert axial._parts(-2e-5, 3e-5) == pytest.approx((0.5e-5, -2.5e-5))
