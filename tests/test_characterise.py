import json

import numpy as np
import pytest

from nisot import characterise, cli
from nisot.errors import NisotError
from test_rawfile import plot_bytes

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


# DECKS
def test_nfet_deck():
    deck = characterise.deck(NFET, "tt")
    for index, length in enumerate((1, 2, 5, 10, 20)):
        assert f"xm{index} d{index} g 0 b{index} sky130_fd_pr__nfet_g5v0d10v5 W=10 L={length} nf=1\n" in deck
        assert f"vid{index} d d{index} 0\n" in deck
        assert f"vib{index} b b{index} 0\n" in deck
        assert f"@m.xm{index}.msky130_fd_pr__nfet_g5v0d10v5[gmbs]" in deck
    assert "\nvg g 0 0.3\n" in deck and "\nvd d 0 0.001\n" in deck
    assert deck.count("dc vg 0.3 2.6 0.01 vd 0.001 0.002 0.001\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 0.005 0.01 0.005\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 0.02 0.05 0.03\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 0.1 0.4 0.05\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 0.55 1 0.15\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 1.5 2.5 0.5\n") == 60
    assert deck.count("dc vg 0.3 2.6 0.01 vd 3 5.5 0.1\n") == 60
    assert deck.count("destroy all\n") == 420
    assert [line for line in deck.splitlines() if line.startswith("alter")][:4] == \
        ["alter vb dc=0", "alter vb dc=-0.5", "alter vb dc=-1", "alter vb dc=-1.5"]
    temps = [line for line in deck.splitlines() if line.startswith("option temp=")]
    assert temps[0] == "option temp=-60" and temps[-1] == "option temp=150" and len(temps) == 15
    assert "write temp14.raw\n" in deck


def test_pfet_deck_is_mirrored():
    deck = characterise.deck(PFET, "ss", width_um=7)
    assert "xm4 d4 g 0 b4 sky130_fd_pr__pfet_g5v0d10v5 W=7 L=20 nf=1\n" in deck
    assert "@m.xm0.msky130_fd_pr__pfet_g5v0d10v5[gm]" in deck
    assert "\nvg g 0 -0.3\n" in deck and "\nvd d 0 -0.001\n" in deck
    assert deck.count("dc vg -0.3 -2.6 -0.01 vd -0.1 -0.4 -0.05\n") == 60
    assert deck.count("dc vg -0.3 -2.6 -0.01 vd -3 -5.5 -0.1\n") == 60
    assert "alter vb dc=1.5\n" in deck and "alter vb dc=-" not in deck


def test_grid():
    assert len(characterise.VGS) == 231 and characterise.VGS[-1] == 2.6
    assert len(characterise.VDS) == 46
    assert characterise.VDS[:20].tolist() == [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35,
                                              0.4, 0.55, 0.7, 0.85, 1.0, 1.5, 2.0, 2.5]
    assert characterise.VDS[20] == 3.0
    assert len(characterise.TEMPS_C) == 15 and characterise.TEMPS_C[-1] == 150


# REFUSED INPUTS
@pytest.mark.parametrize("options, message", [
    (["--corners", "nokit"], "unknown corner 'nokit'"),
    (["--devices", "nokit"], "unknown device 'nokit'"),
    (["--width", "20"], "outside the kit's 7 to 15 um bin"),
    (["--temps", "27"], "unknown temperature 27"),
])
def test_refused_before_any_file(tmp_path, capsys, options, message):
    out = tmp_path / "tables"
    assert cli.main(["characterise", "--out", str(out), *options]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# RUNS
def test_failed_run_writes_no_table(tmp_path, monkeypatch, capsys):
    deck = characterise.deck
    monkeypatch.setattr(characterise, "deck", lambda *args: deck(*args).replace("sky130_fd_pr__nfet_g5v0d10v5 W", "nokit W"))
    out = tmp_path / "tables"
    assert cli.main(["characterise", "--out", str(out), "--devices", NFET, "--corners", "tt", "--temps", "30"]) == 1
    assert "1 of 1 characterise runs failed: nfet_g5v0d10v5 tt" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == ["run"]


def write_raw(folder, polarity, poison=None):
    """A raw file shaped like one temperature of a real run, flat currents, with one value spoiled."""
    sign = 1 if polarity == "n" else -1
    device = "sky130_fd_pr__nfet_g5v0d10v5" if polarity == "n" else "sky130_fd_pr__pfet_g5v0d10v5"
    names = ["v(v-sweep)", "v(d)", "v(b)"]
    for index in range(5):
        names += [f"@m.xm{index}.m{device}[{value}]" for value in ("gm", "gds", "gmbs")]
        names += [f"i(vid{index})", f"i(vib{index})"]
    plots = b""
    for vsb in characterise.VSB:
        for drain in characterise.VDS_BLOCKS:
            values = np.full((len(drain) * len(characterise.VGS), len(names)), 1e-6)
            values[:, 0] = np.tile(sign * characterise.VGS, len(drain))
            values[:, 1] = np.repeat(sign * drain, len(characterise.VGS))
            values[:, 2] = -sign * vsb
            if poison == "nan":
                values[5, 4] = np.nan
            plots += plot_bytes("DC transfer characteristic", names, values)
    if poison == "short":
        plots = plots[:-8]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "temp00.raw").write_bytes(plots)


def test_assemble_signs(tmp_path):
    write_raw(tmp_path, "p")
    axes, data = characterise.assemble(characterise.Job(PFET, "tt"), tmp_path, [30.0])
    assert axes["vds"][-1] == 5.5 and axes["vgs"][0] == 0.3 and axes["vsb"].tolist() == [0, 0.5, 1, 1.5]
    assert np.all(data["id"] == np.float32(-1e-6))
    assert np.all(data["ibulk"] == np.float32(1e-6))
    assert np.all(data["gm"] == np.float32(1e-6))


@pytest.mark.parametrize("poison, message", [("nan", "not a finite number"), ("short", "truncated")])
def test_assemble_refuses_bad_data(tmp_path, poison, message):
    write_raw(tmp_path, "n", poison)
    with pytest.raises(NisotError, match=message):
        characterise.assemble(characterise.Job(NFET, "tt"), tmp_path, [30.0])


def test_one_temperature_run(tmp_path):
    out = tmp_path / "tables"
    lines = []
    written = characterise.characterise(out, [NFET], ["tt"], temps=[30.0], jobs=1, report=lines.append)
    assert written == [out / "nfet_g5v0d10v5_tt.npz"]
    assert lines[0].startswith("characterise: nfet_g5v0d10v5 tt done (1 of 1,")
    assert sorted(path.name for path in (out / "run" / "nfet_g5v0d10v5_tt").iterdir()) == [".spiceinit", "deck.out", "deck.sp"]

    table = np.load(written[0])
    meta = json.loads(table["meta"][()])
    assert meta["format"] == "nisot-table 1"
    assert meta["device"] == "sky130_fd_pr__nfet_g5v0d10v5" and meta["polarity"] == "n"
    assert meta["corner"] == "tt" and meta["corners"] == ["tt"]
    assert meta["width_um"] == 10 and meta["fingers"] == 1
    assert meta["axes"] == ["length_um", "temp_c", "vsb", "vds", "vgs"]
    assert meta["units"]["gds"] == "S"
    assert table["temp_c"].tolist() == [30.0]
    for quantity in ("id", "gm", "gds", "gmbs", "ibulk"):
        assert table[quantity].shape == (5, 1, 4, 46, 231)
        assert table[quantity].dtype == np.float32

    drain = int(np.flatnonzero(table["vds"] == 3.0)[0])
    current = table["id"][:, 0, :, drain, :]
    assert np.all(current > 0)

    # Below about 10 pA the drain current is mostly gmin and junction current, which do not rise with VGS
    channel = current[..., :-1] > 1e-10
    assert channel.sum() > 0.8 * channel.size
    assert np.all(np.diff(current, axis=-1)[channel] > 0)
