import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nisot import spice  # noqa: E402

PELGROM_MV_UM = 8.2       # kit's sw_mm_vth0 for one nfet_g5v0d10v5
SAMPLE_FACTOR = 1.22      # sigma of a 40-sample estimate, upper side
HALF_AREA_UM2 = 10 * 10
CASCODE_AREA_UM2 = 30 * 2

deck = Path(__file__).with_suffix(".sp").read_text()
corner = spice.corner("fs", vdd=3.0, temp=-40)
with tempfile.TemporaryDirectory() as folder:
    found = spice.figures(spice.run(spice.with_header(deck, spice.header(corner)), folder))

# LONGER BOTTOM PAIR
# The same op with each half at W/L = 10/20, to show what a longer bottom pair costs in V(iin).
longer = deck.replace(".param wh=10 lh=10", ".param wh=10 lh=20")
with tempfile.TemporaryDirectory() as folder:
    longer_found = spice.figures(spice.run(spice.with_header(longer, spice.header(corner)), folder))

# PELGROM
# Devices 1 and 2 are each two halves in parallel, so each holds twice the half's gate area.
pair_sigma_mv = math.sqrt(2) * PELGROM_MV_UM / math.sqrt(2 * HALF_AREA_UM2)
bottom_sigma_pct = found["half_gm_id"] * pair_sigma_mv / 10
cascode_sigma_pct = 0   # body on source and a high Rout make 3 and 4 add little; see first_cut.md
three_sigma_pct = 3 * SAMPLE_FACTOR * math.hypot(bottom_sigma_pct, cascode_sigma_pct)

for name in ("half_gm_id", "cascode_gm_id", "half_vgs", "cascode_vgs", "half_vth", "v_iin", "headroom", "iout_ua"):
    print(f"{name} = {found[name]:.4g}")
print(f"pair_sigma_mv = {pair_sigma_mv:.4g}")
print(f"bottom_sigma_pct = {bottom_sigma_pct:.4g}")
print(f"three_sigma_pct = {three_sigma_pct:.4g}")
print(f"v_iin_longer = {longer_found['v_iin']:.4g}")
print(f"headroom_longer = {longer_found['headroom']:.4g}")
