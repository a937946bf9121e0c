# Trip study of otp_read

The trip of `otp_read` is R_trip = R_ref I_ref / I_bit, so with a plain `res_high_po` reference it follows that resistor over its passive corners and temperature. The plain cell of commit 4fb3a7f read -16.24 % at `ff` -40 °C and +19.46 % at `ss` 125 °C (doc/otp_read.md of that commit, section "Results"), and four points missed the stretch row `trip_resistance` (±15 % at every corner, temperature and supply). We now add a tracking output to the reference branch, and the row is met at all 30 points, from -8.51 % (`ff` 27 °C 3.0 V) to +9.19 % (`ss` 125 °C 5.5 V) in the signoff run on commit e24a83e. The price is that the trip now depends on the bias current, which the bench holds ideal (section "Bias current").

## The kept design

MT is an nfet of 10/2 um (one finger) with its gate on `iin` and its drain on `ref`. Its source, the new net `track`, carries its body in an isolated p-well, as M3 does, and RT (`res_high_po`, 1/150 um) runs from `track` to `vss`. RREF is shortened to 1/50 um and RDUM to 1/23.98 um, so that R_nominal stays near its old value.

MT sits at V(track) = V(iin) - V_GS(MT) and sinks V(track) / R_T into the reference branch, on top of the mirror's I_m. With the ideal bias, the trip becomes

R_trip = R_ref I_m / I_bit + (R_ref / R_T) V(track) / I_bit.

In the second term the resistors appear only as R_ref / R_T, the ratio of two `res_high_po` of one width, which does not move at the corners or with temperature. About half of I_ref flows in MT (51.9 % at `tt` 27 °C), so the reference's spread reaches the trip with about half of its weight. As RT rises, with temperature or at the high passive corner, I_ref/I_bit falls, which is the falling ratio that the study looked for.

MT runs at about five times the current density of M3, so V_GS(MT) falls with temperature less than V_GS(M3) does, and V(track) falls from 1.094 V at -40 °C to 1.021 V at 125 °C (`tt`, 3.0 V). This takes out most of the temperature part that the half weight leaves, and `tt` now reads +0.11 % at -40 °C and +1.03 % at 125 °C.

| figure at `tt` 27 °C 3.0 V | value |
|---|---|
| R_nominal | 34590.86 ohm |
| current in MT | 21.62 uA, 51.9 % of I_ref |
| V(track) | 1.062 V |
| V_DS of MT against its V_DSAT | 1.246 V against 0.222 V |
| extra supply current | about 22 uA |

The least V_DS margin of MT is at `ss` 125 °C 3.0 V, 1.190 V against 0.263 V, so MT stays saturated at every point. These figures come from `python3 -m nisot read-balance` on commit e24a83e, which finds the balance of the two drains with an operating point at the given corner, temperature, supply and bias.

## The resize of the cascodes

The attempts below were run with the mirror's cascodes at 40/2 um, four fingers. The sizing of the mirror later took cascodes of 50/2 um, five fingers (doc/sizing.md), and M3, M4B and M4R of `otp_read` follow designs/cascode_quad.toml. MT kept its 10/2 um and so now runs at about five times M3's current density instead of four, and R_nominal was taken again with `python3 -m nisot read-nominal`: 34590.86 ohm in place of 34852.99 ohm. The figures of this section and the previous one come from that design (commit e24a83e). The signoff run on that commit read the trip from -8.506 % (`ff` 27 °C 3.0 V) to +9.189 % (`ss` 125 °C 5.5 V) with every read right, against -8.447 % to +9.326 % for attempt 4 with the smaller cascodes. `tt` moved from +0.107 % to +0.244 % at -40 °C and from +1.025 % to +0.889 % at 125 °C (3.0 V). MT was sized against the cascodes of 40/2 um, so the change of the ratio of current densities moves the temperature part; it was not sized again, since every point holds.

## The reference alone

`python3 -m nisot trip-resistors` (commit 0430e50) runs the kit's resistor models at 20 uA, one ngspice process for each corner and temperature. It uses the corners as sign-off builds them (`ff` with low and `ss` with high passives) and also the kit's own passive corners on `tt` transistors (`tt_low`, `tt_high`). Each value is the change from `tt` 27 °C in percent.

| resistor (W/L um) | ff -40 °C | ff 27 °C | ff 125 °C | ss -40 °C | ss 27 °C | ss 125 °C | tt -40 °C | tt 125 °C | tt_low 27 °C | tt_high 27 °C |
|---|---|---|---|---|---|---|---|---|---|---|
| res_high_po 1/100 | -16.24 | -13.80 | -8.55 | +9.41 | +12.60 | +19.45 | -2.83 | +6.09 | -14.75 | +13.83 |
| res_high_po 1/20 | -16.08 | -13.73 | -8.66 | +9.48 | +12.56 | +19.18 | -2.73 | +5.88 | -14.67 | +13.79 |
| res_xhigh_po 1/20 | -14.99 | -14.99 | -15.04 | +14.97 | +14.98 | +14.91 | -0.01 | -0.07 | -14.99 | +14.98 |
| res_generic_po 1/20 | -19.42 | -14.64 | -6.49 | +11.50 | +18.11 | +29.38 | -5.59 | +9.55 | -12.66 | +15.35 |
| res_generic_nd 1/20 | -14.53 | -5.83 | +7.89 | -4.39 | +5.34 | +20.69 | -9.23 | +14.57 | -10.00 | +10.00 |

We agree with the starting figures for `res_high_po` 1/20: +13.79 % and -14.67 % at the kit's high and low passives, +5.88 % at 125 °C and -2.73 % at -40 °C, and so about +20.5 % and -17.0 % at the two extremes (+20.48 % at `tt_high` 125 °C and -16.99 % at `tt_low` -40 °C in the run). Sign-off's corners differ from the kit's. The `ff` and `ss` sections also change the poly width, which `res_high_po` takes into its effective width, so at sign-off the resistor moves about 1 % less (-13.73 % and +12.56 % at 27 °C). For the reference of the cell (1/100) sign-off sees -16.24 % at `ff` -40 °C and +19.45 % at `ss` 125 °C, which the readpath bench reproduced within 0.02 %.

- `res_xhigh_po` moves ±15.0 % at its corners and less than 0.1 % over temperature.
- `res_generic_po` and `res_generic_nd` rise with temperature, faster than `res_high_po`. No kit resistor falls with temperature, so no series pair cancels the temperature part.

### Series reference of res_high_po and res_xhigh_po

Row RP4 of the design review gave, for a share a of `res_high_po` (of the resistance at `tt` 27 °C) and the rest `res_xhigh_po`, 0.8500 - 0.020 a at low passives and -40 °C and 0.8495 + 0.054 a at low passives and 125 °C. The same run gives 0.8501 - 0.0200 a and 0.8496 + 0.0538 a at the kit's corners, and 0.8501 - 0.0108 a and 0.8496 + 0.0638 a at sign-off's. We agree. At the kit's corners the low side needs a of at least 0.007 at 125 °C and at most 0.005 at -40 °C. The best share leaves -0.008 % (kit) and -0.002 % (sign-off) to the row, so no share meets it. A share that met it at sign-off's corners would hold the trip by a few thousandths of a percent, against a bench resolution of 0.1 % and a comparator offset of 0.01 %.

A reference that tracked the bit (the same material as a real fuse) cannot show here, because the bench's bit resistor is ideal and has no corner or temperature coefficient.

## What a ratio must do

With R_nominal taken at `tt` 27 °C, the trip at a corner and temperature is ρ(c, T) r(T) / r(27 °C), where ρ is the reference's change. A ratio that depends on temperature only must therefore stay in a window at each temperature. `nisot trip-resistors` prints them from the table above.

| temperature | windows from res_high_po 1/20 at the kit's corners | windows from the cell's reference (1/100) at sign-off's corners |
|---|---|---|
| -40 °C | 1.0240 to 1.0390 | 1.0148 to 1.0511 |
| 27 °C | 0.9961 to 1.0107 | 0.9861 to 1.0214 |
| 125 °C | 0.9409 to 0.9545 | 0.9295 to 0.9627 |

The windows that the study started from (1.024 to 1.039, 0.9965 to 1.0105, 0.941 to 0.954) are the first column. They differ at 27 °C only by the rounding of the starting figures. The arithmetic is right, but the inputs are not those of sign-off, whose windows are more than twice as wide. The passive spread alone is still -13.80 % to +12.60 % at 27 °C, so even a perfect r(T) leaves 1.2 % on the low side.

The harder limit is that sign-off ties the transistor corner to the passive corner. A ratio made by transistors moves with `ff` and `ss`, and a ratio made by a resistor moves with the low and high passives. Either way it must move in the right direction at the corners as well as over temperature, and a ratio of temperature alone does not exist in this kit.

## Attempts

Each attempt was committed, built with `make refresh`, and run with `signoff run signoff/nisot.toml --only spec` and then `make readcheck` on that commit. Every read of 0.5 R_nominal and 2 R_nominal was right within the decision time at all 30 points in all four attempts. Sizes were chosen with operating points at `tt` before each run.

| attempt | commit | R_nominal (ohm) | least trip (%) | largest trip (%) | points outside ±15 % |
|---|---|---|---|---|---|
| plain reference | 4fb3a7f | 32862.43 | -16.240 (`ff` -40 °C) | +19.463 (`ss` 125 °C) | 4 |
| 1: PTAT-ish output into `bit` over res_high_po | ddaba1b | 19095.32 | -17.295 (`ff` 27 °C 5.5 V) | +17.334 (`ss` -40 °C 3.0 V) | 12 |
| 2: the same over res_xhigh_po | f1b4e91 | 24092.86 | -16.709 (`ff` 27 °C 5.5 V) | +16.865 (`ss` 125 °C 3.0 V) | 12 |
| 3: degenerated copy of M3 into `ref` | 4ec5c05 | 33306.36 | -9.170 (`ff` -40 °C 3.0 V) | +10.889 (`ss` 125 °C 5.5 V) | 0 |
| 4: MT at four times M3's current density | a95fbc7 | 34852.99 | -8.447 (`ff` 27 °C 3.0 V) | +9.326 (`ss` 125 °C 5.5 V) | 0 |

trip_error_pct at 3.0 V / 5.5 V:

| attempt | tt -40 °C | tt 125 °C | ff -40 °C | ff 27 °C | ff 125 °C | ss -40 °C | ss 27 °C | ss 125 °C |
|---|---|---|---|---|---|---|---|---|
| 1 | +1.494 / +0.889 | +1.436 / +0.869 | -15.400 / -16.025 | -16.670 / -17.295 | -15.479 / -16.064 | +17.334 / +16.729 | +15.654 / +15.068 | +17.334 / +16.768 |
| 2 | +1.045 / +0.811 | +0.967 / +0.713 | -15.361 / -15.615 | -16.436 / -16.709 | -15.830 / -16.104 | +16.436 / +16.221 | +15.479 / +15.244 | +16.865 / +16.631 |
| 3 | -1.279 / -1.201 | +2.842 / +2.920 | -9.170 / -9.111 | -8.174 / -8.096 | -5.869 / -5.771 | +5.986 / +6.045 | +7.490 / +7.549 | +10.810 / +10.889 |
| 4 | +0.107 / +0.225 | +1.025 / +1.182 | -8.037 / -7.900 | -8.447 / -8.311 | -7.959 / -7.803 | +7.510 / +7.627 | +7.666 / +7.783 | +9.189 / +9.326 |

### Attempt 1: a PTAT-ish output into the bit branch

MT (40/10 um, four fingers) has its gate on `bias`, its drain on `bit` and its source on RT (`res_high_po` 1/40 um). M1 carries 20 uA at a higher current density than MT, so the difference of their gate-source voltages across RT gives a current that rises with temperature. It adds to I_bit, so I_ref / I_bit falls as the reference rises. The sizes were chosen so that `tt` reads the same at -40 °C and 125 °C. The ratio is linear in temperature while the reference curves, which leaves about +1.5 % at both ends.

At `tt` the trip holds within +1.5 %, but the corners spread to -17.3 % and +17.3 %. The current is set by RT, so it is larger at the low passive corner, where the reference is already low, and r falls there. At the high corner it rises. The extra current (about 14 uA) is large enough that this adds about 3 % at each end. MT also has no cascode, so the trip moves by -0.6 % from 3.0 V to 5.5 V.

### Attempt 2: the same over res_xhigh_po

RT becomes `res_xhigh_po` (1/18 um), which has no temperature coefficient of its own, so that a smaller and purely PTAT-ish current does the same work at `tt`. It fell short for the same reason (-16.7 % to +16.9 %). `res_xhigh_po` moves ±15 % at its corners as `res_high_po` does, so the current still grows where the reference falls. Attempts 1 and 2 show that an extra current into the bit branch cannot help while the resistor that sets it sits at the same passive corner as the reference.

### Attempt 3: a degenerated copy of M3 into the reference branch

The sign is turned round. MT becomes a copy of M3 (40/2 um, four fingers) with its gate on `iin`, its drain on `ref` and its source on RT (`res_high_po` 1/190 um). At M3's current density, V(track) is close to V(bias), which moves little because M1 sits near its zero-temperature-coefficient point. The current V(track) / R_T enters I_ref and falls as RT rises, with temperature and at the high passive corner. About 20 uA flows in MT, so RREF was shortened to 1/50 um and RDUM to 1/23.98 um, and R_nominal became 33306.36 ohm.

The row was met at every point, from -9.17 % to +10.89 %. What is left is half of the reference's temperature coefficient (`tt` reads -1.28 % at -40 °C and +2.84 % at 125 °C) and half of its corner spread.

### Attempt 4: MT at four times the current density

MT is narrowed to 10/2 um (one finger) and RT shortened to 1/150 um. V_GS(MT) is now larger and falls less with temperature than V_GS(M3), so V(track) falls with temperature and takes out most of the temperature part. The row was met from -8.45 % to +9.33 %, with `tt` within +1.18 %. This is the kept design, and section "The resize of the cascodes" gives its figures with the cascodes of 50/2 um. The rest is the corner spread at half weight, -8.4 % at `ff` and +7.7 % at `ss` at 27 °C, which no temperature term can remove.

## Bias current

The plain reference's trip does not depend on the bias current, because the mirror scales I_bit and I_ref together. The tracking output's current is set by V(track) and RT, and not by the bias, so the trip now moves with the bias current into `iin`. `python3 -m nisot read-balance --iin 18,20,22` on commit e24a83e gives, at 3.0 V:

| point | 18 uA | 20 uA | 22 uA |
|---|---|---|---|
| tt 27 °C | +4.234 % | 0.000 % | -3.529 % |
| ff -40 °C | -3.455 % | -7.948 % | -11.679 % |
| ff 27 °C | -4.449 % | -8.496 % | -11.870 % |
| ss 125 °C | +12.862 % | +9.054 % | +5.858 % |

The row therefore holds for a bias within ±10 % of 20 uA at the worst points, when the bias does not follow `res_high_po`. A bias made from a `res_high_po` (for example a band-gap voltage across such a resistor) undoes the tracking output. With the bias scaled by the reference's own change, 16.742 uA at `ss` 125 °C and 23.878 uA at `ff` -40 °C, the same command gives +15.661 % and -14.651 %, and the row is missed at `ss` 125 °C again. The bias must come from a source that does not follow this resistor, and its tolerance must be taken from the margin above. signoff/pending keeps this under own:otp_read, since the bench feeds an ideal 20 uA.

## What the bench does not cover

- MT against M3 and RT against RREF are new matched pairs. Their mismatch is not simulated, like that of the mirror. RT and RREF should be drawn at the same width and interleaved.
- MT adds its drain capacitance to `ref`, and RDUM balances only RREF. The bench read the trip at `tt` 27 °C 3.0 V at -0.010 % of the balance that defines R_nominal on commit f9f14ee, against +0.010 % for the plain reference, so the difference stays within the bench's resolution.
- The cell draws about 22 uA more, about 92 uA in all.
