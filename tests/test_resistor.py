import json
import os
from pathlib import Path

import numpy as np
import pytest

from nisot import files, resistor, spice
from nisot.errors import NisotError

ROOT = Path(__file__).resolve().parent.parent
TABLES = Path(os.environ.get("NISOT_TABLES", ROOT / "build" / "tables"))


@pytest.fixture(scope="module")
def table():
    return resistor.load_for(TABLES, "ff")


# AGAINST NGSPICE
def test_table_against_a_direct_run(table, tmp_path):
    # Between the table's lengths and temperatures, at the low passives that ff carries
    deck = "\n".join([
        "res_high_po at two temperatures",
        "xr n 0 0 sky130_fd_pr__res_high_po w=0.35 l=23",
        "i 0 n 20u",
        ".control", "option numdgt=12",
        "option temp=-40", "op", "let r_cold = v(n) / 20u", "print r_cold",
        "option temp=125", "op", "let r_hot = v(n) / 20u", "print r_hot",
        ".endc", ".end",
    ]) + "\n"
    found = spice.figures(spice.run(spice.with_header(deck, spice.header(spice.corner("ff"))), tmp_path))
    assert table.ohms(0.35, 23.0, -40.0) == pytest.approx(spice.figure(found, "r_cold", "resistor run"), rel=2e-4)
    assert table.ohms(0.35, 23.0, 125.0) == pytest.approx(spice.figure(found, "r_hot", "resistor run"), rel=2e-4)


def test_passive_corners_move_the_resistor(table):
    typical = resistor.load_for(TABLES, "tt").ohms(0.35, 23.0, 27.0)
    high = resistor.load_for(TABLES, "ss").ohms(0.35, 23.0, 27.0)
    assert table.ohms(0.35, 23.0, 27.0) < 0.9 * typical
    assert high > 1.1 * typical
    assert table.ohms(0.35, 23.0, -40.0) < table.ohms(0.35, 23.0, 27.0) < table.ohms(0.35, 23.0, 125.0)


# DECK
def test_deck_holds_every_width_and_length():
    deck = resistor.deck("ss", (-40.0, 27.0))
    assert deck.count("sky130_fd_pr__res_high_po w=") == len(resistor.WIDTHS_UM) * len(resistor.LENGTHS_UM)
    assert "xr3_4 n3_4 0 0 sky130_fd_pr__res_high_po w=1.41 l=20\n" in deck
    assert deck.count("\nop\n") == 2 and "print r_1_n5_7\n" in deck


def test_log_at_another_temperature_fails():
    with pytest.raises(NisotError, match="expected"):
        resistor.check_temps("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", (-40.0,), "run")


def test_missing_value_fails():
    with pytest.raises(NisotError, match="printed no positive r_0_n0_0"):
        resistor.assemble("r_0_n0_0 = -1.0\n", (27.0,))


# REFUSED REQUESTS
@pytest.mark.parametrize("width, length, temp, message", [
    (0.5, 23.0, 27.0, "not a table width"),
    (0.35, 0.5, 27.0, "lies outside the table's 1 to 200 um"),
    (0.35, 201.0, 27.0, "lies outside"),
    (0.35, 23.0, 150.5, "temp_c = 150.5 lies outside"),
    (0.35, 23.0, -60.5, "temp_c = -60.5 lies outside"),
])
def test_request_off_the_table_fails(table, width, length, temp, message):
    with pytest.raises(NisotError, match=message):
        table.ohms(width, length, temp)


def test_linear_in_length_between_the_table_lengths(table):
    low, high = table.ohms(0.35, 20.0, 27.0), table.ohms(0.35, 50.0, 27.0)
    assert table.ohms(0.35, 30.0, 27.0) == pytest.approx(low + (high - low) / 3, rel=1e-12)


# FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(NisotError, match="not found; run nisot characterise"):
        resistor.load_for(tmp_path, "tt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / resistor.file_name("tt")
    path.write_bytes(b"not an archive")
    with pytest.raises(NisotError, match="not a readable resistor table"):
        resistor.load(path)


def _write(path, meta=None, values=None):
    meta = meta or {"device": resistor.DEVICE, "corner": "tt", "format": resistor.FORMAT}
    shape = (len(resistor.WIDTHS_UM), len(resistor.LENGTHS_UM), 2)
    files.write_arrays(path, {"meta": np.array(json.dumps(meta)), "width_um": np.array(resistor.WIDTHS_UM),
                              "length_um": np.array(resistor.LENGTHS_UM), "temp_c": np.array([27.0, 42.0]),
                              "r_ohm": np.full(shape, 1e3) if values is None else values})
    return path


def test_table_of_another_corner_fails(tmp_path):
    path = _write(tmp_path / "res_high_po_ss.npz")
    with pytest.raises(NisotError, match="holds corner tt, not ss"):
        resistor.load(path, "ss")


@pytest.mark.parametrize("meta, values, message", [
    ({"device": "nokit", "corner": "tt", "format": resistor.FORMAT}, None, "not a res_high_po table"),
    (None, np.full((6, 8, 2), -1.0), "not a positive array"),
    (None, np.full((6, 8, 3), 1e3), "not a positive array"),
])
def test_bad_table_fails(tmp_path, meta, values, message):
    with pytest.raises(NisotError, match=message):
        resistor.load(_write(tmp_path / "res_high_po_tt.npz", meta, values))
