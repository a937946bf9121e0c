# First cut of cascode_quad

The first size of the mirror came from one operating point at the slowest NMOS corner and a Pelgrom estimate. `nisot size` has since replaced it (doc/sizing.md), keeping the halves and choosing cascodes of 50/2 um. The first cut is kept as tests/cases/first_cut.toml, for tests that edit one value of a design file.

| device | W (um) | L (um) | fingers of 10 um |
|---|---|---|---|
| each half of 1 and 2 | 10 | 10 | 1 |
| 3 and 4 (isolated p-well, body on source) | 30 | 2 | 3 |

## The run

doc/first_cut.py puts the `fs` header (-40 °C, VDD = 3.0 V) in front of doc/first_cut.sp and runs one operating point of the schematic at Iin = 20 uA. The `fs` section is the kit's slowest NMOS (threshold +45 mV), so V(iin) is highest there. The figures below were printed by `python3 doc/first_cut.py`.

| figure | value |
|---|---|
| gm/ID of one bottom half (10 uA) | 5.14 /V |
| gm/ID of a cascode (20 uA) | 13.4 /V |
| VGS of the bottom pair, V(bias) | 1.295 V |
| threshold of a bottom half | 0.926 V |
| VGS of a cascode | 1.054 V |
| V(iin) | 2.349 V |
| input headroom, VDD - V(iin) | 0.651 V |

## Input headroom

V(iin) is the sum of the bottom pair's and the cascode's VGS. Each cascode sits in its own p-well with the body on its source, so it carries no body effect. The bottom pair is held at W/L = 2, because a lower W/L raises VGS faster than it helps matching. The same run with each half at 10/20 um (W/L = 1 for the whole device) gives V(iin) = 2.51 V, a headroom of 0.49 V, which misses the 0.5 V row. The cascode is short and wide (W/L = 15) to keep its VGS near its threshold. The 0.65 V of headroom leaves 0.15 V for the extracted wiring and for the model's spread.

## Mismatch

The kit's mismatch coefficient for one `nfet_g5v0d10v5` is 8.2 mV um, so a pair of devices of W L = 200 um^2 has a threshold spread of

sigma(dVth) = sqrt(2) x 8.2 mV um / sqrt(200 um^2) = 0.82 mV.

The current error of the pair is gm/ID times this, 5.14 x 0.82 mV = 0.42 %. We take gm/ID at -40 °C, where it is highest in strong inversion. The cascodes add little, because with their bodies on their sources a threshold step in 3 or 4 only moves the drains of the bottom pair. With the factor of 1.22 for a 40-sample estimate of sigma, the 3 sigma figure is

3 x 1.22 x 0.42 % = 1.54 %,

against the limit of 2 %. The mean at VDD - 0.5 V is the systematic error, which the planning runs of the NISOT architecture (section "Why the cascodes are isolated") put under 0.01 %. The sample count of the sign-off run is 40, so the true 3 sigma of about 1.26 % may read as high as the 1.54 % above.

## Area

The gate area is 4 x 100 um^2 for the quad and 2 x 60 um^2 for the cascodes. The deep n-well around the cascodes, its n-tap ring and the p+ guard ring take most of the cell, so the stretch row of 2500 um^2 may not be met. The layout gives the real figure.
