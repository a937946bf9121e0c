import math
import os
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from nisot import alpha, spice, tables
from nisot.errors import NisotError

ROOT = Path(__file__).resolve().parent.parent
MODEL = "msky130_fd_pr__nfet_g5v0d10v5"
THERMAL_V = 8.617333e-5 * 300.15    # kT/q at 27 degC
EPS_SI = 1.03594e-10                # F/m, the BSIM4 constants
EPS_0 = 8.85418e-12
CHARGE = 1.60219e-19
NI_CM3 = 1.45e10
GMIN = 1e-12                        # ngspice default, kept by the characterisation deck
CASCODE_A = 6.67e-6

DECK = f"""hand checks of the nfet_g5v0d10v5 tables
vgw gw 0 0.3
vdw dw 0 3
xw dw gw 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
vgb gb 0 1.0
vdb db 0 5
xb db gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1
vdc dc 0 3
vsc dc dc1 0
* The gate servo holds the cascode at its current within 1 nA for each volt of VGS
bgc gc 0 v = 1e9*({CASCODE_A} - i(vsc))
xc dc1 gc 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1
.control
option numdgt=12
option temp=26
op
let cascode_vgs_cold = v(gc)
print cascode_vgs_cold
dc vgw 0.8 2.0 0.001
let cold = i(vdw)
option temp=28
op
let cascode_vgs_hot = v(gc)
print cascode_vgs_hot
dc vgw 0.8 2.0 0.001
let gap = i(vdw) - dc1.cold
meas dc ztc_vgs when gap=0
print ztc_vgs
option temp=27
op
let bulk_vdsat = @m.xb.{MODEL}[vdsat]
let bulk_id = @m.xb.{MODEL}[id]
print bulk_vdsat bulk_id
showmod m.xw.{MODEL} : vth0 u0 toxe epsrox ndep phin nfactor cit k1 a0 ags b0 b1 xj ua ub lint wint
showmod m.xb.{MODEL} : alpha0 lalpha0 alpha1 lalpha1 beta0 lbeta0 lint
.endc
.end
"""


def _bins(text):
    """Model parameters that showmod printed, by instance."""
    found, current = {}, None
    for line in text.splitlines():
        header = re.fullmatch(r"\s*model\s+(\w+):\S+\s*", line)
        if header:
            current = found.setdefault(header[1], {})
            continue
        value = re.fullmatch(r"\s*([a-z]\w*)\s+([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*", line)
        if current is not None and value:
            current[value[1]] = float(value[2])
        elif line.strip():
            current = None
    return found


@pytest.fixture(scope="module")
def table():
    folder = ROOT / os.environ.get("NISOT_TABLES", "build/tables")
    try:
        return tables.load_for(folder, "nfet_g5v0d10v5", "tt")
    except NisotError as error:
        pytest.fail(str(error))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    deck = spice.with_header(DECK, spice.header(spice.corner("tt")))
    text = spice.run(deck, tmp_path_factory.mktemp("handchecks"))
    temps = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)]
    assert temps == [26, 26, 28, 28, 27], f"the hand-check deck ran at {temps} degC"
    figures, bins = spice.figures(text), _bins(text)
    wanted = ("cascode_vgs_cold", "cascode_vgs_hot", "ztc_vgs", "bulk_vdsat", "bulk_id")
    missing = [name for name in wanted if name not in figures] + [name for name in ("xw", "xb") if name not in bins]
    assert not missing, f"the hand-check deck printed no {', '.join(missing)}"
    return figures, bins


def _oxide(card):
    return card["epsrox"] * EPS_0 / card["toxe"]


def _surface(card):
    return 0.4 + THERMAL_V * math.log(card["ndep"] / NI_CM3) + card["phin"]


def _depth(card):
    return math.sqrt(2 * EPS_SI * _surface(card) / (CHARGE * card["ndep"] * 1e6))


# WEAK INVERSION
def test_gm_over_id_in_weak_inversion(table, run):
    card = run[1]["xw"]

    # The table's drain current holds gmin across the drain junction, a third of it at this bias
    channel = table.at("id", 10, 27, 0, 3, 0.3) - GMIN * 3
    found = table.at("gm", 10, 27, 0, 3, 0.3) / channel

    # n = 1 + (nfactor Cdep + cit) / Coxe, Cdep = eps_si / sqrt(2 eps_si phis / (q ndep)), phis = 0.4 + UT ln(ndep / ni) + phin
    slope = 1 + (card["nfactor"] * EPS_SI / _depth(card) + card["cit"]) / _oxide(card)
    hand = 1 / (slope * THERMAL_V)
    print(f"gm/ID at VGS = 0.3 V, L = 10 um: table {found:.2f} /V, 1/(n UT) {hand:.2f} /V with n = {slope:.4f}")

    # The smoothing of BSIM4 between weak and strong inversion (minv = 0) still takes about 9 % off at 0.3 V
    assert found == pytest.approx(hand, rel=0.2)


# STRONG INVERSION
def test_gate_voltage_at_20_ua(table, run):
    card = run[1]["xw"]
    current = 20e-6
    vgs = table.vgs_at(current, 10, 27, 0, 3)

    # Square law with the mobility degradation (ua, ub), the bulk-charge factor (k1, a0, ags, b0, b1, xj) and
    # the 2 UT that BSIM4 adds to the overdrive in its saturation voltage, worth 8 % in current here.
    # vth0 and u0 are taken at the card's own 30 degC. Each is worth about 4 mV at 27 degC, and they cancel in VGS.
    oxide = _oxide(card)
    length = 10e-6 - 2 * card["lint"]
    width = 10e-6 - 2 * card["wint"]
    ratio = length / (length + 2 * math.sqrt(card["xj"] * _depth(card)))
    body = card["k1"] / (2 * math.sqrt(_surface(card)))

    def drain(overdrive):
        field = (overdrive + 2 * card["vth0"]) / card["toxe"]
        mobility = card["u0"] / (1 + card["ua"] * field + card["ub"] * field ** 2)
        bulk = 1 + body * (card["a0"] * ratio * (1 - card["ags"] * overdrive * ratio ** 2) + card["b0"] / (width + card["b1"]))
        return width / length * mobility * oxide * overdrive * (overdrive + 2 * THERMAL_V) / (2 * bulk)

    hand = brentq(lambda overdrive: drain(overdrive) - current, 0.01, 2.0)
    found = vgs - card["vth0"]
    print(f"VGS at 20 uA, L = 10 um: table {vgs:.4f} V, vth0 + square law {card['vth0'] + hand:.4f} V; "
          f"overdrive {found * 1e3:.1f} mV against {hand * 1e3:.1f} mV")
    assert found == pytest.approx(hand, rel=0.05)


# IMPACT IONISATION
def test_bulk_current_against_isub(table, run):
    figures, card = run[0], run[1]["xb"]
    found = table.at("ibulk", 2, 27, 0, 5, 1.0)

    # Isub = (alpha0 + alpha1 Leff) / Leff * x * exp(-beta0 / x) * Ids, x = Vds - Vdseff, with the bin's 1/Leff terms.
    # The card is in metres (alpha0 in m/V), which option scale leaves alone.
    length = 2e-6 - 2 * card["lint"]
    alpha0 = card["alpha0"] + card["lalpha0"] / length
    alpha1 = card["alpha1"] + card["lalpha1"] / length
    beta0 = card["beta0"] + card["lbeta0"] / length
    excess = 5 - figures["bulk_vdsat"]
    hand = (alpha0 + alpha1 * length) / length * excess * math.exp(-beta0 / excess) * figures["bulk_id"]
    print(f"bulk current at VGS = 1.0 V, VDS = 5 V, L = 2 um: table {found:.4g} A, Isub {hand:.4g} A")
    assert found == pytest.approx(hand, rel=0.1)


# TEMPERATURE
def test_alpha_of_the_cascode(table, run):
    figures = run[0]
    found = alpha.at_current(table, CASCODE_A, 2, 27, 0, 3).first
    slope = (figures["cascode_vgs_hot"] - figures["cascode_vgs_cold"]) / 2
    print(f"alpha at 6.67 uA, L = 2 um, VDS = 3 V: table fit {found * 1e3:.4f} mV/K, "
          f"ngspice at 26 and 28 degC {slope * 1e3:.4f} mV/K")
    assert found == pytest.approx(slope, rel=0.1)


def test_zero_tc_gate_voltage(table, run):
    found = alpha.zero_tc_vgs(table, 10, 27, 0, 3)
    crossing = run[0]["ztc_vgs"]
    print(f"zero-TC VGS at L = 10 um, VDS = 3 V: tables {found:.4f} V, ngspice crossing {crossing:.4f} V")
    assert found == pytest.approx(crossing, abs=0.01)
