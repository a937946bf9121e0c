import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nisot import cli, wiring
from nisot.errors import NisotError

CASES = Path(__file__).resolve().parent / "cases"
SMALL = (CASES / "wiring_small.spice").read_text()


def test_net_names_of_split_pieces():
    assert wiring.net_of("vss__label7xt4") == "vss"
    assert wiring.net_of("bias__label0xn85") == "bias"
    assert wiring.net_of("iout") == "iout"


def test_series_and_parallel_by_hand():
    # 10 + 20 ohm in series, in parallel with 30 ohm: 30 * 30 / 60 = 15 ohm
    resistors, _ = wiring.parse(SMALL)
    assert wiring.resistance(resistors, "vss__label1xt0", "vss") == pytest.approx(15.0)
    assert wiring.resistance(resistors, "vss", "vss__label1xt0") == pytest.approx(15.0)
    # the middle node: 10 ohm against 20 + 30 ohm, 10 * 50 / 60
    assert wiring.resistance(resistors, "vss__label1xn0", "vss") == pytest.approx(500 / 60)


def test_terminals_report_each_channel_end():
    rows = wiring.terminals(SMALL)
    found = {(row.device, row.node): round(row.ohms, 6) for row in rows}
    assert found == {("X0", "a__label0xt1"): 5.0, ("X0", "vss__label1xt0"): 15.0}


def test_unequal_ends_keep_their_own_values_in_both_orders():
    swapped = SMALL.replace("X0 a__label0xt1 a__label0xt2 vss__label1xt0 vss",
                            "X0 vss__label1xt0 a__label0xt2 a__label0xt1 vss")
    first = {row.node: row.ohms for row in wiring.terminals(SMALL)}
    second = {row.node: row.ohms for row in wiring.terminals(swapped)}
    assert first == pytest.approx(second)


def test_other_models_are_left_out():
    assert wiring.terminals(SMALL, model="nokit_nfet") == []


def test_missing_node_fails():
    resistors, _ = wiring.parse(SMALL)
    with pytest.raises(NisotError, match="no wiring resistor"):
        wiring.resistance(resistors, "vss__label1xt9", "vss")


def test_disconnected_nodes_fail():
    resistors, _ = wiring.parse(SMALL)
    with pytest.raises(NisotError, match="no resistive path"):
        wiring.resistance(resistors, "a__label0xt1", "vss")


def test_garbled_resistor_fails():
    with pytest.raises(NisotError, match="resistor card"):
        wiring.parse(SMALL.replace("R2 vss vss__label1xt0 30", "R2 vss vss__label1xt0 thirty"))


def test_zero_resistor_fails():
    with pytest.raises(NisotError, match="resistor of 0"):
        wiring.parse(SMALL.replace("R2 vss vss__label1xt0 30", "R2 vss vss__label1xt0 0"))


def test_unknown_card_fails():
    with pytest.raises(NisotError, match="not understood"):
        wiring.parse(SMALL.replace("C0 a vss 1f", "L0 a vss 1n"))


def test_netlist_without_transistors_fails():
    text = "\n".join(line for line in SMALL.splitlines() if not line.startswith("X"))
    with pytest.raises(NisotError, match="no transistor"):
        wiring.parse(text)


def test_kit_resistor_is_a_device_and_not_wiring():
    text = SMALL.replace("C0 a vss 1f", "C0 a vss 1f\nX1 a__label0xt1 vss__label1xt0 vss sky130_fd_pr__res_high_po_0p35 l=23")
    resistors, devices = wiring.parse(text)
    assert resistors == wiring.parse(SMALL)[0]
    assert [name for name, _, _ in devices] == ["X0"]


def test_three_terminal_card_of_another_model_fails():
    with pytest.raises(NisotError, match="expected four terminals"):
        wiring.parse(SMALL.replace("C0 a vss 1f", "C0 a vss 1f\nX1 a vss vss nokit_diode area=1"))


def test_report_takes_the_model_it_is_given(tmp_path, capsys):
    pfet = tmp_path / "pfet.spice"
    pfet.write_text(SMALL.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"))
    assert cli.main(["wiring", str(pfet), "--model", "sky130_fd_pr__pfet_g5v0d10v5"]) == 0
    assert "| X0 | vss__label1xt0 | vss | 15.00 |" in capsys.readouterr().out.splitlines()
    assert cli.main(["wiring", str(pfet)]) == 1
    assert "no transistor of the model sky130_fd_pr__nfet_g5v0d10v5" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert cli.main(["wiring", str(tmp_path / "absent.spice")]) == 1
    assert "not found" in capsys.readouterr().err


def test_report_is_a_table(capsys):
    assert cli.main(["wiring", str(CASES / "wiring_small.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| device | node | net | ohm |"
    assert "| X0 | vss__label1xt0 | vss | 15.00 |" in lines


def test_two_point_resistance_matches_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    resistors, _ = wiring.parse(SMALL)
    deck = ["two-point resistance of the small case"]
    deck += [f"R{index} {a} {b} {ohms}" for index, (a, b, ohms) in enumerate(resistors)]
    deck += ["Vground vss 0 0", "Vother a 0 0", "Idrive 0 vss__label1xn0 1", ".op", ".control", "run",
             "print v(vss__label1xn0)", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([ngspice, "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    match = re.search(r"v\(vss__label1xn0\)\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    assert float(match.group(1)) == pytest.approx(wiring.resistance(resistors, "vss__label1xn0", "vss"), rel=1e-6)
