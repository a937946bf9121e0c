# Paper cases 3 and 7 of the quad

In cases 3 and 7 of Table II of "Quad configuration for improved thermal design of a cascode current mirror" the gradient runs across the quad, with 1 and 2' on one side and 2 and 1' on the other. Every half then sits 5 °C from the run's temperature: in case 3, 1 and 2' are 5 °C colder and 2 and 1' 5 °C warmer, and case 7 swaps them. The gradient study holds the quad's paper cases to the pattern that directions d and d + 4 share a sign (developer notes, section "Rules of the gradient bench and study"). On the committed layout cases 3 and 7 read +2.74e-5 % and -2.68e-5 % at `tt` 27 °C 5.5 V, and +2.37e-5 % and -2.30e-5 % at `sf` 125 °C 3.0 V. This note shows why, and records three attempts to meet the pattern.

The figures of the study come from `python3 doc/quad_axial.py`, run after `make study`, and those of the rows from `signoff run signoff/nisot.toml`, each on the commit named with it. The script prints its tables in the form used here.

## Even and odd parts

Going from case d to case d + 4 changes the sign of every half's step. We split the change of Iout into an even part E, which is the same in both cases, and an odd part O, which changes sign. Case d then reads E + O and case d + 4 reads E - O, and the two share a sign only if |E| > |O|.

In the diagonal cases (2, 4, 6 and 8) one pair has a half 5 °C up and a half 5 °C down, and the other pair stays at the run's temperature. That pair's even part shows in full, +3.84e-4 % for 1 and 1' and -3.84e-4 % for 2 and 2' at `tt`. In cases 3 and 7 both pairs are stepped this way at once. A warmer 1 lowers Iout and a warmer 2 raises it, and 1 and 2 sit at the same bias apart from VDS (1.2468 V against 1.2490 V at `tt`), so their even parts cancel to about one part in a thousand. What is left is E = +2.9e-7 % at `tt` and +3.2e-7 % at `sf`.

The two halves of a pair are in parallel, so with equal halves cases 3 and 7 are the same circuit and O is zero. O therefore measures how much the two halves of a pair differ. The bench stands for a half's temperature by a gate offset a from the alpha fit of its device, the same for both halves. A half then moves its current by its own gm times a. If the upper half of a pair has a VGS higher by dV and a VDS higher by dVD than the lower half, the odd part of case 3 is

    O = -a [ (dgm/dVGS) dV + (dgm/dVDS) dVD ] / Iin, summed over both pairs,

with a the offset of a half 5 °C up and gm that of one half. Case 3 steps the upper 1 down and the upper 2 up, and the pairs act on Iout with opposite signs, so an offset of the same sense in both pairs adds. O is first order in a, so it scales with the span and changes sign between d and d + 4. The halves' positions do not enter, because the paper cases name the temperature of each half and keep 3 and 4 at the run's temperature.

## The residual of the bias feed

On the committed layout, bias comes down from the tap rail of 3 to the upper bias bar, and the current of 1' (10 uA) runs on down the metal 2 centre column to the lower bar. An operating point of the extracted quad gives the offsets between the halves (commit 45d8b2f):

| point | VGS 1 - VGS 1' (uV) | VGS 2 - VGS 2' (uV) | VDS 1 - VDS 1' (uV) | VDS 2 - VDS 2' (uV) |
|---|---|---|---|---|
| tt 27 degC 5.5 V | +73.764 | +73.765 | +73.713 | +40.714 |
| sf 125 degC 3 V | +73.777 | +73.778 | +73.735 | +40.737 |

The sources of the two halves of each pair lie within 0.03 uV of each other. The drain of 2' sits 41 uV below that of 2 because its current reaches the lower mid track through the columns over the dummies. The slopes come from the device tables at the bias of each half:

| point | pair | gm of a half (uS) | dgm/dVGS (uS/V) | dgm/dVDS (uS/V) | dgm/dT (nS/K) | gate offset of +5 °C (mV) |
|---|---|---|---|---|---|---|
| tt 27 degC 5.5 V | 1, 1' | 41.555 | 85.260 | 0.268 | -111.66 | -0.4295 |
| tt 27 degC 5.5 V | 2, 2' | 41.555 | 85.263 | 0.266 | -111.66 | -0.4295 |
| sf 125 degC 3 V | 1, 1' | 32.461 | 50.837 | 0.349 | -68.55 | -0.6182 |
| sf 125 degC 3 V | 2, 2' | 32.462 | 50.838 | 0.348 | -68.55 | -0.6182 |

The formula above gives the odd part by hand. The network solve of the mirror model (nisot/mirror.py) gives a second figure, with the lower halves' gates held 73.8 uV down and each case solved in full. The bench's own odd part is half the difference of cases 3 and 7.

| point | odd part, by hand (%) | network solve, case 3 (%) | network solve, case 7 (%) | bench, odd part (%) |
|---|---|---|---|---|
| tt 27 degC 5.5 V | +2.708e-05 | +2.719e-05 | -2.681e-05 | +2.709e-05 |
| sf 125 degC 3 V | +2.331e-05 | +2.338e-05 | -2.296e-05 | +2.335e-05 |

The hand figure is within 0.2 % of the bench at both points. The odd part is 93 times the even part at `tt` and 73 times at `sf`, so cases 3 and 7 take opposite signs. For them to agree, the two bars must sit within about 0.8 uV of each other (1.0 uV at `sf`).

Note that the gate offset keeps the current of a half right but not its gm. A real step of 5 °C lowers gm by 1.3 %, where the offset raises it by 0.09 %. With each device at its own temperature on the tables, the same 73.8 uV give -4.12e-4 % at `tt` (hand -4.116e-4 %, network solve -4.115e-4 % and +4.120e-4 % for cases 3 and 7) and -2.52e-4 % at `sf`. That is 15 and 11 times the bench's figure, of the other sign, and odd as well. Both forms agree that the sign changes between 3 and 7. The sign-off row is not at stake either way: its worst direction reads 0.0142 % against a limit of 0.1 %.

## Attempts

| attempt | what changed | run and commit | case 3, 7 at tt (%) | case 3, 7 at sf (%) | same sign | kept |
|---|---|---|---|---|---|---|
| committed layout | nothing | `doc/quad_axial.py` on 45d8b2f | +2.738e-05, -2.680e-05 | +2.367e-05, -2.303e-05 | no | |
| 1. the 1 °C span | a tenth of every step (study only) | the same run | +2.718e-06, -2.708e-06 | +2.341e-06, -2.325e-06 | no | no default changes |
| 2. schematic netlist | no wiring (study only) | the same run | +1.876e-07, +1.899e-07 | +2.137e-07, +2.159e-07 | yes | no default changes |
| 3a. centre-fed bias, one via2 | layout | `doc/quad_axial.py` of 00782b5 on the layout of 5981a84 | +3.586e-07, +2.348e-07 | +3.823e-07, +2.195e-07 | yes | no |
| 3b. centre-fed bias, rows of seven via2 | layout | `doc/quad_axial.py` of 00782b5 on the layout of 2d44cb7 | +3.142e-07, +2.004e-07 | +3.677e-07, +2.048e-07 | yes | no |

### 1. The 1 °C span

The study already runs each paper case at a tenth of its steps. There the odd part falls by 10 (to +2.713e-6 % at `tt`) and the even part by about 60 (to +4.9e-9 %), so the odd part wins by a wider margin and the signs still differ. A smaller span can only make the pattern harder to meet.

### 2. The schematic netlist

The study's cases were run on netlist/cascode_quad.spice, which has no wiring, with each instance at the channel centre of its half. Cases 3 and 7 are then the same circuit and read the even part alone. The network solve of the study, with equal halves, is the second figure.

| point | netlist | case 1 (%) | case 2 (%) | case 3 (%) | case 4 (%) | case 5 (%) | case 6 (%) | case 7 (%) | case 8 (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 degC 5.5 V | schematic | +1.876e-07 | -3.842e-04 | +1.876e-07 | +3.844e-04 | +1.876e-07 | -3.842e-04 | +1.899e-07 | +3.844e-04 |
| tt 27 degC 5.5 V | network solve, gate offsets | +1.876e-07 | -3.843e-04 | +1.876e-07 | +3.845e-04 | +1.876e-07 | -3.843e-04 | +1.876e-07 | +3.845e-04 |
| sf 125 degC 3 V | schematic | +2.148e-07 | -2.567e-03 | +2.137e-07 | +2.567e-03 | +2.165e-07 | -2.567e-03 | +2.159e-07 | +2.567e-03 |
| sf 125 degC 3 V | network solve, gate offsets | +2.142e-07 | -2.568e-03 | +2.142e-07 | +2.568e-03 | +2.142e-07 | -2.568e-03 | +2.142e-07 | +2.568e-03 |

The pattern holds without wiring, which places the whole miss in the extracted wiring. Sign-off and the study read the extracted netlist, so this changes nothing in the product.

### 3. A centre-fed bias column

The bias was brought down in metal 3 and through via2 onto the middle of the centre column, between the two quad rows, so that the currents of 1 and 1' each run down half of the column. The first cut (5981a84) used a single via2 at each end. The second (2d44cb7) used rows of seven via2 cuts and widened the centre column to 1.5 um between the drain vias of 2 and 2', because the first cut added about 8 ohm to the feed. Both were clean in DRC and LVS in their sign-off runs, 2d44cb7 also passed `make ringcheck` and `make wellcheck`, and every fault patch was re-diffed to apply without offsets.

The two bars then sit within 0.01 uV of each other, and cases 3 and 7 share their sign at both points. The gradient study holds all 66 of its checks on either layout. Of the odd part that is left (+5.7e-8 % at `tt` and +8.1e-8 % at `sf` for 2d44cb7), about half is the term of the 41 uV between the drains of 2 and 2', +2.7e-8 % and +4.7e-8 % by hand. We did not trace the rest.

Each layout was held against every row with `signoff run signoff/nisot.toml` on cores of its own. All three runs ended with SIGNOFF PASS and 9 of 9 faults caught. The worst figure of each row:

| row | committed layout (2da44b3) | 3a (5981a84) | 3b (00782b5, layout of 2d44cb7) |
|---|---|---|---|
| `systematic_error` (%) | 0.021814 | 0.021898 | 0.021805 |
| `rout` (MOhm) | 303.39 | 302.86 | 303.44 |
| `compliance` (V) | 0.709613 | 0.709627 | 0.709612 |
| `input_headroom` (V) | 0.683343 | 0.683187 | 0.683360 |
| `gradient` (%) | 0.014215 | 0.014187 | 0.014192 |
| `mismatch` (%) | -1.151104 | -1.151031 | -1.151117 |
| `area` (um^2) | 2007.5 | 2007.5 | 2007.5 |

3a raised V(iin) by 0.16 mV, which cost four rows a little. 3b lowered it by 17 uV against the committed layout, and five rows improved. The smaller drop also lowers Iout: the systematic error, which is positive, fell by 0.8e-5 % to 1.2e-5 % at every point, and the mean error of the mismatch row, which is negative, grew by 1.7e-5 %. So the mismatch figure moved from -1.151104 % to -1.151117 %, although every 3-sigma value fell. In these runs the drop of the feed traded the systematic error against the mismatch mean, and neither layout was kept. The row stays in signoff/pending.

## The check beside it

The analysis gives a check that the committed layout must meet: cases 3 and 7 of the quad each stay under a tenth of the worst diagonal case, at both points of the study. The diagonal cases carry the even part of one pair, and cases 3 and 7 keep only what is left after the two pairs cancel, so a residual of the wiring that grows to a tenth of a pair's even part fails it. At `tt` that happens once the bars sit about 107 uV apart, 1.45 times the committed 73.8 uV.

| point | case 3 | case 7 | worst diagonal case |
|---|---|---|---|
| tt 27 degC 5.5 V | 0.069 of it | 0.067 of it | 3.98e-4 % |
| sf 125 degC 3 V | 0.0092 of it | 0.0089 of it | 2.58e-3 % |

At `tt` the margin is small, because the even part of a pair is small there. The strict xfail of the same-sign pattern stays in tests/test_gradient_study.py.

## What is left

- The pattern can be met by the layout of 2d44cb7, at the cost of 1.3e-5 % on the mismatch figure, which a 40-sample estimate cannot resolve.
- With real device temperatures in place of gate offsets, the 41 uV between the drains of 2 and 2' would give an odd part of +2.0e-7 % at `sf` on the layout of 2d44cb7 (by hand, with dgds/dT from the tables), as large as the even part. A feed of the mid net into the middle of its columns would remove that term. It was not drawn.
- At 1 °C the layout of 2d44cb7 still gives opposite signs at `tt` (+1.0e-8 % and -1.2e-9 %), where the even part has fallen to 4.4e-9 %. The study holds the pattern at 10 °C only.
