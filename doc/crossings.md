# Corner crossings

The requirements ask for each block's shortest bench to be run once, outside CI, at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, and passives against transistors. doc/crossings.py made every figure below, on commit e24a83e, from the extracted netlists of a `signoff run signoff/nisot.toml` that ended with SIGNOFF PASS on that commit and from the schematic netlist of `otp_read` that `make views` writes. Its command was `python3 doc/crossings.py RUN_FOLDER WORK`, and the tables are its output. It is not part of CI.

## The mirror cells

The shortest bench of `cascode_quad` and `cascode_plain` is the dc bench (benches/dc.sp), run here on each cell's extracted netlist at 3.0 V, the low end of the supply.

| cell | crossing | point | input headroom (V) | systematic error (%) | Rout (MOhm) | compliance (V) |
|---|---|---|---|---|---|---|
| `cascode_quad` | slow and cold | `ss`, -40 °C, 3.0 V | 0.738 | 0.020 | 1010 | 0.562 |
| `cascode_quad` | slow and hot, low supply | `ss`, 125 °C, 3.0 V | 0.915 | 0.013 | 385 | 0.708 |
| `cascode_quad` | fast and cold, low supply | `ff`, -40 °C, 3.0 V | 0.832 | 0.020 | 1426 | 0.556 |
| `cascode_quad` | fast and hot, low supply | `ff`, 125 °C, 3.0 V | 1.013 | 0.013 | 577 | 0.700 |
| `cascode_plain` | slow and cold | `ss`, -40 °C, 3.0 V | 0.738 | 0.034 | 1007 | 0.562 |
| `cascode_plain` | slow and hot, low supply | `ss`, 125 °C, 3.0 V | 0.915 | 0.022 | 384 | 0.708 |
| `cascode_plain` | fast and cold, low supply | `ff`, -40 °C, 3.0 V | 0.831 | 0.034 | 1422 | 0.557 |
| `cascode_plain` | fast and hot, low supply | `ff`, 125 °C, 3.0 V | 1.012 | 0.022 | 575 | 0.701 |

Every row of the specification holds at these points on both cells. The corners `ss` and `ff` with -40 °C and 125 °C are among the locked points that `signoff run` takes, so for `cascode_quad` these figures are a second simulation of its own: at `ss` -40 °C 3.0 V the run's spec/values.csv holds 0.738 V, 0.020 %, 1010 MOhm and 0.562 V, the same as the table. `cascode_plain` has no bench in sign-off, so its rows are its only dc figures. The two cells agree within 1 mV of headroom and 0.5 % of Rout; the plain cell's systematic error is larger (0.034 % against 0.020 % when cold). Its 1 and 2 are each drawn whole and wired otherwise, and these runs do not separate the cause. The NMOS extremes `fs` and `sf` are locked corners too, and the least input headroom of all 30 points of the quad stays at `fs` -40 °C 3.0 V.

Neither mirror cell contains a resistor or capacitor device, and their extracted wiring does not follow the kit's passive corners, so the crossing of passives against transistors has nothing to act on in them.

## otp_read

The trip of `otp_read` follows its `res_high_po` reference, so the crossing that matters is the passives against the transistors. Sign-off pairs `ss` transistors with high passives and `ff` with low ones. The readpath bench (`python3 -m nisot readpath-point --passive`, which keeps the transistors of the corner and takes the passives given) was run with the other pairing at every temperature and supply. A run of `--passive high` at `ss` 125 °C 5.5 V gave 9.18945 %, the value of the signoff run at that point, which shows that the header is built as sign-off builds it.

| transistors | passives | temperature (°C) | VDD (V) | trip_error_pct (%) | bits read right | decision time (ns) |
|---|---|---|---|---|---|---|
| ss | low | -40 | 3.0 | -7.158 | 2 of 2 | 0.136 |
| ss | low | -40 | 5.5 | -7.041 | 2 of 2 | 0.078 |
| ss | low | 27 | 3.0 | -7.822 | 2 of 2 | 0.162 |
| ss | low | 27 | 5.5 | -7.666 | 2 of 2 | 0.093 |
| ss | low | 125 | 3.0 | -7.627 | 2 of 2 | 0.204 |
| ss | low | 125 | 5.5 | -7.471 | 2 of 2 | 0.121 |
| ff | high | -40 | 3.0 | +7.158 | 2 of 2 | 0.110 |
| ff | high | -40 | 5.5 | +7.256 | 2 of 2 | 0.067 |
| ff | high | 27 | 3.0 | +7.256 | 2 of 2 | 0.129 |
| ff | high | 27 | 5.5 | +7.393 | 2 of 2 | 0.080 |
| ff | high | 125 | 3.0 | +8.740 | 2 of 2 | 0.160 |
| ff | high | 125 | 5.5 | +8.877 | 2 of 2 | 0.104 |

Both bits were read right within 1 ns at every point, and the trip stays within the stretch row's ±15 %. The trip follows the passives and not the transistors: `ss` transistors with low passives read -7.8 % to -7.0 %, close to `ff` (-8.5 % to -7.8 %), and `ff` with high passives read +7.2 % to +8.9 %, close to `ss`. Slow and cold (`ss` -40 °C) and fast and hot at low supply (`ff` 125 °C 3.0 V) are locked points of the bench, and read +7.705 % and -8.193 % in the signoff run (doc/otp_read.md, section "Results").

The read path's bias is an ideal 20 uA in every run here, and its mismatch is not simulated; both stay open in signoff/pending under own:otp_read.
