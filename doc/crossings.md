# Corner crossings of cascode_quad

The crossings that the specification's ranges allow were run once with the dc bench on the netlist extracted from the layout, outside CI. The runs were `signoff sim signoff/nisot.toml dc --corner ss -j 2` and the same with `--corner ff`, each at the six temperature and supply points of the rows.

| crossing | point | input headroom (V) | systematic error (%) | Rout (MOhm) | compliance (V) |
|---|---|---|---|---|---|
| slow and cold | `ss`, -40 °C, 3.0 V | 0.703 | 0.020 | 688 | 0.565 |
| slow and hot, low supply | `ss`, 125 °C, 3.0 V | 0.860 | 0.013 | 234 | 0.717 |
| fast and cold, low supply | `ff`, -40 °C, 3.0 V | 0.797 | 0.020 | 1006 | 0.560 |
| fast and hot, low supply | `ff`, 125 °C, 3.0 V | 0.958 | 0.014 | 368 | 0.709 |

Every row holds at these points. The NMOS extremes `fs` and `sf` are in the locked corners and run in every `signoff run`, and the least headroom of all 30 points stays at `fs`, -40 °C and 3.0 V.

The cell contains no resistor or capacitor device, and its extracted wiring does not follow the kit's passive corners, so the crossing of passives against transistors has nothing to act on in this block. It will matter for `otp_read`, whose reference is a `res_high_po` resistor, and its runs are listed in signoff/pending as own:crossings.
