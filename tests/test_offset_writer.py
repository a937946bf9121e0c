from pathlib import Path

import pytest

from nisot import netlist, spice
from nisot.errors import NisotError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
STEP_V = 0.01


def _cell(model, name="single"):
    return f".subckt {name} d g s b\nxm d g s b {model} W=10 L=10 nf=1\n.ends\n"


# POLARITY
@pytest.mark.parametrize("model, kind", [(NFET, "nmos"), (PFET, "pmos"), ("SKY130_FD_PR__PFET_01V8", "pmos"),
                                         ("nfet_g5v0d10v5", "nmos")])
def test_polarity_comes_from_the_model_name(model, kind):
    assert netlist.polarity(model) == kind


@pytest.mark.parametrize("model", ["nokit", "sky130_fd_pr__res_high_po", "sky130_fd_pr__nokit_g5v0d10v5"])
def test_device_whose_polarity_cannot_be_told_fails(model):
    with pytest.raises(NisotError, match=f"polarity of model '{model}' can't be told"):
        netlist.polarity(model)
    with pytest.raises(NisotError, match="can't be told"):
        netlist.offset_gates(_cell(model), "single", ["xm"], "moved")


def test_device_of_the_other_polarity_fails():
    with pytest.raises(NisotError, match=r"xm of subckt single is nmos \(sky130_fd_pr__nfet_g5v0d10v5\), not pmos"):
        netlist.offset_gates(_cell(NFET), "single", ["xm"], "moved", "pmos")
    with pytest.raises(NisotError, match="is pmos"):
        netlist.offset_gates(_cell(PFET), "single", ["xm"], "moved", "nmos")


# SOURCE ORIENTATION
@pytest.mark.parametrize("model, plus, minus", [(NFET, "g", "gate_xm"), (PFET, "gate_xm", "g")])
def test_source_is_turned_by_polarity(model, plus, minus):
    lines = netlist.offset_gates(_cell(model), "single", ["xm"], "moved").splitlines()
    assert lines[0] == ".subckt moved d g s b"
    assert lines[1] == f"voffset_xm {plus} {minus} dc 0"
    assert lines[2] == f"xm d gate_xm s b {model} W=10 L=10 nf=1"


# SIGN IN NGSPICE
@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    """Both polarities through the writer at offsets of 0 and +-10 mV, and with the gate source itself moved.

    The nfet has VGS = 1.2 V and the pfet VSG = 1.5 V, each with 2 V across it, at tt and 27 degC.
    """
    lines = ["offset writer sign", netlist.offset_gates(_cell(NFET, "n"), "n", ["xm"], "moved_n").strip(),
             netlist.offset_gates(_cell(PFET, "p"), "p", ["xm"], "moved_p").strip(),
             "vgn gn 0 1.2", "vdn dn 0 2", "xn dn gn 0 0 moved_n",
             "vgp gp 0 -1.5", "vdp dp 0 -2", "xp dp gp 0 0 moved_p", ".control", "option numdgt=12"]
    for tag, value in (("zero", 0.0), ("up", STEP_V), ("down", -STEP_V)):
        lines += [f"alter v.xn.voffset_xm dc = {value}", f"alter v.xp.voffset_xm dc = {value}", "op",
                  f"let n_{tag} = -i(vdn)", f"let p_{tag} = i(vdp)", f"print n_{tag} p_{tag}"]
    lines += ["alter v.xn.voffset_xm dc = 0", "alter v.xp.voffset_xm dc = 0",
              f"alter vgn dc = {1.2 - STEP_V}", f"alter vgp dc = {-1.5 + STEP_V}", "op",
              "let n_gate = -i(vdn)", "let p_gate = i(vdp)", "print n_gate p_gate", ".endc", ".end"]
    text = spice.with_header("\n".join(lines) + "\n", spice.header(spice.corner("tt")))
    return spice.figures(spice.run(text, Path(tmp_path_factory.mktemp("writer"))))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_positive_offset_lowers_the_current_and_negative_raises_it(currents, kind):
    assert currents[f"{kind}_zero"] > 1e-6
    assert currents[f"{kind}_up"] < currents[f"{kind}_zero"] < currents[f"{kind}_down"]


@pytest.mark.parametrize("kind", ["n", "p"])
def test_offset_equals_the_same_move_of_the_gate_source(currents, kind):
    # +10 mV of offset is VGS, or VSG, 10 mV lower
    assert currents[f"{kind}_up"] == pytest.approx(currents[f"{kind}_gate"], rel=1e-9)
