# Mirror model

NISOT predicts the mirror from the device tables in two ways. A large-signal solve puts the six devices (1, 1', 2, 2', 3 and 4) on the tables and finds the node voltages and Iout at any corner, temperature, supply and output voltage. An incremental network, the one of Figure 2 of "Quad configuration for improved thermal design of a cascode current mirror", linearises the same circuit around that operating point and gives Rout, the sensitivity of Iout to the temperature of each device and the mismatch. Both live in nisot/mirror.py.

## Large-signal solve

Each device is one finger of the tables scaled by its finger count. The tables are read at the device's own temperature, so a device in a gradient simply reads another temperature. The bulk current of the tables is part of the drain current, which matters for device 4 at high Vout.

With every cascode in its own p-well, the circuit solves in three steps, each a one-dimensional root:
1. V(bias) makes the two halves of 1, diode-connected, carry Iin, because 3 returns all of its drain current (channel and bulk) into `bias`.
2. VGS of 3, also diode-connected, makes 3 carry Iin, and V(iin) = V(bias) + VGS3.
3. For each Vout, V(mid) balances the drain current of 4 against the currents of 2 and 2'. Device 4 falls and device 2 rises as V(mid) rises, so the root is found by bisection for every Vout at once. Iout is the drain current of 4.

The variant with the cascode bodies on `vss` (the one rejected in the design review, kept for its cases) takes the bulk current of 3 out of `bias` and that of 4 out of `mid`, and reads 3 and 4 at their own source voltage as body bias.

A request outside the tables is an error, never an extrapolation. The drain axis of the tables reaches down to 5 mV, so the solve follows device 4 into deep triode, which is where it sits at the compliance edge (10 mV to 20 mV across it). The bench figures are computed exactly as the dc bench computes them: the worst |Iout - Iin| / Iin over Vout from 1.5 V to VDD in 10 mV steps, the least Rout over 100 mV secants of that sweep, and the compliance as the highest 10 mV step below V(iin) outside the 1 % band, interpolated.

## Incremental network

Every device carries i = gm (vgs - alpha dT - dV) + gds vds, with gm and gds of its own terminal current at its operating point, alpha the first-order term of its own alpha fit, and dV an extra gate offset that stands for a threshold shift. Each half of 1 and 2 is a device of its own. The unknowns are V(bias), V(iin), V(mid) and Iout, with Iin held:

| node | balance |
|---|---|
| `iin` | i3 = 0 |
| `bias` | i3 = i1 + i1' |
| `mid` | i4 = i2 + i2' |
| output | Iout = i4 |

numpy solves the four equations for any set of temperature steps, gate offsets and dVout.

### Closed form for equal devices

With four equal devices (gm, r0 = 1/gds, one alpha) and no body effect, the plain cascode mirror gives

V(bias) = alpha dT1 gm r0 / (1 + gm r0)

V(iin) - V(bias) = alpha dT3 gm r0 / (1 + gm r0)

dVout = r0 (2 + gm r0) dIout - gm^2 r0^2 alpha [(2 + gm r0) dT1 + dT3] / (1 + gm r0) + gm r0 alpha [(1 + gm r0) dT2 + dT4]

The equation (1) printed in the paper reads

dVout = r0 (2 + gm r0) dIout + gm^2 r0^2 alpha [(1 + gm r0) dT1 + dT3] / (1 + gm r0) - gm r0 alpha [(1 + gm r0) dT2 + dT4]

Term by term:

| term | derived here | printed (1) | agreement |
|---|---|---|---|
| dIout | r0 (2 + gm r0) | r0 (2 + gm r0) | equal |
| dT1 | -gm^2 r0^2 alpha (2 + gm r0) / (1 + gm r0) | +gm^2 r0^2 alpha | (2 + gm r0) / (1 + gm r0) times the printed size, opposite sign |
| dT3 | -gm^2 r0^2 alpha / (1 + gm r0) | +gm^2 r0^2 alpha / (1 + gm r0) | same size, opposite sign |
| dT2 | +gm r0 alpha (1 + gm r0) | -gm r0 alpha (1 + gm r0) | same size, opposite sign |
| dT4 | +gm r0 alpha | -gm r0 alpha | same size, opposite sign |

The sign follows from the physics. Below the zero-temperature-coefficient point alpha is negative, so a hotter device 1 carries more current at the same VGS and pulls V(bias) down by alpha dT1, and device 2 then carries less. At a fixed Vout the derived form gives dIout = gm alpha dT1 gm r0 / (1 + gm r0), about gm alpha dT1, which is negative for a negative alpha. The printed form gives the opposite sign, so its temperature terms carry the opposite sign convention for alpha or for dIout.

The printed dT1 coefficient also misses the factor (2 + gm r0) / (1 + gm r0). The effect shows under a uniform step dT1 = dT2 = dT3 = dT4 = dT, where the circuit must only move by the shift of V(iin) seen through Rout:
- The derived coefficients sum to 2 gm r0 alpha dT / (1 + gm r0), about 2 alpha dT, which is exactly the shift of V(iin) (alpha dT for each of the two stacked diodes) divided into Rout. No term in gm r0 is left.
- The printed coefficients sum to gm r0 alpha dT (gm r0 / (1 + gm r0) - 2), about -gm r0 alpha dT, which would move Iout by about alpha dT / r0 under a uniform temperature.

For the quad, the halves of 1 have gm/2 and 2 r0 each and sit in parallel, so their pair behaves as one device at the mean of dT1 and dT1'. The same holds for 2 and 2'. The bottom-pair term becomes proportional to (dT1 + dT1')/2 - (dT2 + dT2')/2, which is zero for any linear gradient across a square with 1 and 1' on one diagonal. This agrees with equations (6) and (7) of the paper. What remains for the quad is the cascode terms, weighted about 1 / (gm r0) against the bottom pair, and the even part of each half's current, which the linear network leaves out and the large-signal solve keeps.

## Proof

We hold every prediction of the model against ngspice on the schematic netlist (netlist/cascode_quad.spice) with `python3 -m nisot proof`, at tt 27 °C, fs -40 °C, sf 125 °C, ss -40 °C and ff 125 °C, each at VDD = 3.0 V and 5.5 V. Each corner is one ngspice process, which holds the operating point, the dc sweeps with the figure code of benches/dc.sp and the gate-offset runs. The mismatch samples need the kit's `tt_mm` section, so they run as a sixth process. Every row is taken where its figure is large enough for a factor of 2 to show, and the verdicts are made in Python.

| kind | model | reference | tolerance |
|---|---|---|---|
| rout | `rout` of the network at Vout = VDD - 0.5 V and at VDD - 0.05 V, and the large-signal secant from 1.5 V to 1.6 V | secant of the sweep over 100 mV centred on VDD - 0.5 V, from VDD - 0.1 V to VDD, and from 1.5 V to 1.6 V | 25 % |
| compliance | `compliance_v` of `dc_figures` | `compliance_v` of the dc bench code | 0.15 V |
| iin | V(iin) of the solve | operating point | 30 mV |
| systematic | error at the highest Vout below 1.5 V where ngspice reaches 0.5 %, and the worst error from 1.5 V to VDD of the substrate-body variant | ngspice at the same Vout | 25 % |
| substrate_rout | `least_rout` of the substrate-body variant from 5.4 V to 5.5 V | secant over the same span | 10 % |
| sigma | `mismatch` at tt -40 °C 5.5 V (Pelgrom with the kit's coefficient, without the factor 1.22) | sigma of 40 instances of the cell with the mismatch section, seed 1, Vout = 5.0 V | 30 % |
| sensitivity | `sensitivities` at Vout = VDD - 0.5 V | (Iout(+5 K) - Iout(-5 K)) / 10 K, with the gate of that device behind a source at its alpha offset | 20 %, same sign |
| uniform | dIout/dT of the network with all six devices stepped together | (Iout(T0 + 1 K) - Iout(T0 - 1 K)) / 2 K in ngspice, at Vout = VDD - 0.5 V | 20 %, same sign |

The substrate-body variant is the case in tests/cases/cascode_quad_substrate_body.spice, at sf 125 °C and 5.5 V. The error rows on the mirror as designed are taken below the window because the error inside it is too small for a factor of 2 to show. The model predicts at most 0.0036 % there (doc/sizing.md), and the dc bench reads at most 0.022 % on the netlist extracted from the layout (doc/datasheet.md), most of it from the wiring that the tables leave out. The offset runs and the uniform runs use reltol = 1e-9, abstol = 1e-15 A and vntol = 1e-12 V, because the cascode rows move Iout by about 0.1 nA/K and the uniform rows by about 1 pA/K in 20 uA.

The table below is the report of `python3 -m nisot proof` on commit 003b38f, the design from `nisot size` (halves 10/10 um, cascodes 50/2 um). It reads PASS, 113 of 113 rows hold.

| kind | point | figure | model | reference | tolerance | verdict |
|---|---|---|---|---|---|---|
| rout | tt 27 degC 3 V | at 2.5 V | 11679 MOhm | 11578 MOhm | 25 % | holds |
| rout | tt 27 degC 3 V | at 3 V | 15451 MOhm | 15355 MOhm | 25 % | holds |
| rout | tt 27 degC 3 V | from 1.5 V to 1.6 V | 845.7 MOhm | 839.6 MOhm | 25 % | holds |
| compliance | tt 27 degC 3 V |  | 0.6182 V | 0.6145 V | 0.15 V | holds |
| iin | tt 27 degC 3 V |  | 2.143 V | 2.144 V | 0.03 V | holds |
| systematic | tt 27 degC 3 V | at 0.76 V | -0.5154 % | -0.5137 % | 25 % | holds |
| sensitivity | tt 27 degC 3 V | of device 1 | -7.136 nA/K | -7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 2 | 7.136 nA/K | 7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 3 | -0.1056 nA/K | -0.1063 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 4 | 0.1058 nA/K | 0.1065 nA/K | 20 %, same sign | holds |
| uniform | tt 27 degC 3 V | dIout/dT, every device stepped | 0.2708 pA/K | 0.2696 pA/K | 20 %, same sign | holds |
| rout | tt 27 degC 5.5 V | at 5 V | 4761 MOhm | 4711 MOhm | 25 % | holds |
| rout | tt 27 degC 5.5 V | at 5.5 V | 2468 MOhm | 2441 MOhm | 25 % | holds |
| rout | tt 27 degC 5.5 V | from 1.5 V to 1.6 V | 845.7 MOhm | 839.6 MOhm | 25 % | holds |
| compliance | tt 27 degC 5.5 V |  | 0.6182 V | 0.6145 V | 0.15 V | holds |
| iin | tt 27 degC 5.5 V |  | 2.143 V | 2.144 V | 0.03 V | holds |
| systematic | tt 27 degC 5.5 V | at 0.76 V | -0.5154 % | -0.5137 % | 25 % | holds |
| sensitivity | tt 27 degC 5.5 V | of device 1 | -7.136 nA/K | -7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 2 | 7.137 nA/K | 7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 3 | -0.105 nA/K | -0.1058 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 4 | 0.1056 nA/K | 0.1065 nA/K | 20 %, same sign | holds |
| uniform | tt 27 degC 5.5 V | dIout/dT, every device stepped | 0.9341 pA/K | 0.9308 pA/K | 20 %, same sign | holds |
| rout | fs -40 degC 3 V | at 2.5 V | 15109 MOhm | 14807 MOhm | 25 % | holds |
| rout | fs -40 degC 3 V | at 3 V | 20025 MOhm | 19582 MOhm | 25 % | holds |
| rout | fs -40 degC 3 V | from 1.5 V to 1.6 V | 838.5 MOhm | 818.8 MOhm | 25 % | holds |
| compliance | fs -40 degC 3 V |  | 0.5638 V | 0.5624 V | 0.15 V | holds |
| iin | fs -40 degC 3 V |  | 2.316 V | 2.314 V | 0.03 V | holds |
| systematic | fs -40 degC 3 V | at 0.73 V | -0.5063 % | -0.5045 % | 25 % | holds |
| sensitivity | fs -40 degC 3 V | of device 1 | -4.824 nA/K | -4.822 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 2 | 4.824 nA/K | 4.822 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 3 | -0.09073 nA/K | -0.09277 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 4 | 0.09084 nA/K | 0.0929 nA/K | 20 %, same sign | holds |
| uniform | fs -40 degC 3 V | dIout/dT, every device stepped | 0.1215 pA/K | 0.1253 pA/K | 20 %, same sign | holds |
| rout | fs -40 degC 5.5 V | at 5 V | 6901 MOhm | 6723 MOhm | 25 % | holds |
| rout | fs -40 degC 5.5 V | at 5.5 V | 3592 MOhm | 3499 MOhm | 25 % | holds |
| rout | fs -40 degC 5.5 V | from 1.5 V to 1.6 V | 838.5 MOhm | 818.8 MOhm | 25 % | holds |
| compliance | fs -40 degC 5.5 V |  | 0.5638 V | 0.5624 V | 0.15 V | holds |
| iin | fs -40 degC 5.5 V |  | 2.316 V | 2.314 V | 0.03 V | holds |
| systematic | fs -40 degC 5.5 V | at 0.73 V | -0.5063 % | -0.5045 % | 25 % | holds |
| sensitivity | fs -40 degC 5.5 V | of device 1 | -4.824 nA/K | -4.822 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 2 | 4.824 nA/K | 4.822 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 3 | -0.09042 nA/K | -0.0925 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 4 | 0.09089 nA/K | 0.09301 nA/K | 20 %, same sign | holds |
| uniform | fs -40 degC 5.5 V | dIout/dT, every device stepped | 0.5141 pA/K | 0.5492 pA/K | 20 %, same sign | holds |
| rout | sf 125 degC 3 V | at 2.5 V | 7371 MOhm | 7531 MOhm | 25 % | holds |
| rout | sf 125 degC 3 V | at 3 V | 9718 MOhm | 10020 MOhm | 25 % | holds |
| rout | sf 125 degC 3 V | from 1.5 V to 1.6 V | 659.8 MOhm | 679.1 MOhm | 25 % | holds |
| compliance | sf 125 degC 3 V |  | 0.6979 V | 0.6977 V | 0.15 V | holds |
| iin | sf 125 degC 3 V |  | 1.931 V | 1.933 V | 0.03 V | holds |
| systematic | sf 125 degC 3 V | at 0.83 V | -0.512 % | -0.5052 % | 25 % | holds |
| sensitivity | sf 125 degC 3 V | of device 1 | -8.021 nA/K | -8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 2 | 8.021 nA/K | 8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 3 | -0.1484 nA/K | -0.1441 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 4 | 0.1489 nA/K | 0.1447 nA/K | 20 %, same sign | holds |
| uniform | sf 125 degC 3 V | dIout/dT, every device stepped | 0.8859 pA/K | 0.8128 pA/K | 20 %, same sign | holds |
| rout | sf 125 degC 5.5 V | at 5 V | 2676 MOhm | 2744 MOhm | 25 % | holds |
| rout | sf 125 degC 5.5 V | at 5.5 V | 1385 MOhm | 1420 MOhm | 25 % | holds |
| rout | sf 125 degC 5.5 V | from 1.5 V to 1.6 V | 659.8 MOhm | 679.1 MOhm | 25 % | holds |
| compliance | sf 125 degC 5.5 V |  | 0.6979 V | 0.6977 V | 0.15 V | holds |
| iin | sf 125 degC 5.5 V |  | 1.931 V | 1.933 V | 0.03 V | holds |
| systematic | sf 125 degC 5.5 V | at 0.83 V | -0.512 % | -0.5052 % | 25 % | holds |
| sensitivity | sf 125 degC 5.5 V | of device 1 | -8.021 nA/K | -8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 2 | 8.022 nA/K | 8.02 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 3 | -0.1472 nA/K | -0.1432 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 4 | 0.1483 nA/K | 0.1442 nA/K | 20 %, same sign | holds |
| uniform | sf 125 degC 5.5 V | dIout/dT, every device stepped | 2.484 pA/K | 2.241 pA/K | 20 %, same sign | holds |
| systematic | sf 125 degC 5.5 V | worst of the substrate-body variant | 2.467 % | 2.478 % | 25 % | holds |
| substrate_rout | sf 125 degC 5.5 V | least from 5.4 V to 5.5 V | 1.106 MOhm | 1.1 MOhm | 10 % | holds |
| rout | ss -40 degC 3 V | at 2.5 V | 14770 MOhm | 14569 MOhm | 25 % | holds |
| rout | ss -40 degC 3 V | at 3 V | 19396 MOhm | 19132 MOhm | 25 % | holds |
| rout | ss -40 degC 3 V | from 1.5 V to 1.6 V | 1037 MOhm | 1020 MOhm | 25 % | holds |
| compliance | ss -40 degC 3 V |  | 0.562 V | 0.5607 V | 0.15 V | holds |
| iin | ss -40 degC 3 V |  | 2.261 V | 2.26 V | 0.03 V | holds |
| systematic | ss -40 degC 3 V | at 0.72 V | -0.516 % | -0.5133 % | 25 % | holds |
| sensitivity | ss -40 degC 3 V | of device 1 | -4.846 nA/K | -4.844 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 2 | 4.846 nA/K | 4.844 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 3 | -0.09422 nA/K | -0.09555 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 4 | 0.09436 nA/K | 0.09571 nA/K | 20 %, same sign | holds |
| uniform | ss -40 degC 3 V | dIout/dT, every device stepped | 0.1456 pA/K | 0.1477 pA/K | 20 %, same sign | holds |
| rout | ss -40 degC 5.5 V | at 5 V | 6387 MOhm | 6274 MOhm | 25 % | holds |
| rout | ss -40 degC 5.5 V | at 5.5 V | 3343 MOhm | 3283 MOhm | 25 % | holds |
| rout | ss -40 degC 5.5 V | from 1.5 V to 1.6 V | 1037 MOhm | 1020 MOhm | 25 % | holds |
| compliance | ss -40 degC 5.5 V |  | 0.562 V | 0.5607 V | 0.15 V | holds |
| iin | ss -40 degC 5.5 V |  | 2.261 V | 2.26 V | 0.03 V | holds |
| systematic | ss -40 degC 5.5 V | at 0.72 V | -0.516 % | -0.5133 % | 25 % | holds |
| sensitivity | ss -40 degC 5.5 V | of device 1 | -4.846 nA/K | -4.844 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 2 | 4.846 nA/K | 4.844 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 3 | -0.09389 nA/K | -0.09527 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 4 | 0.0944 nA/K | 0.09581 nA/K | 20 %, same sign | holds |
| uniform | ss -40 degC 5.5 V | dIout/dT, every device stepped | 0.5871 pA/K | 0.6055 pA/K | 20 %, same sign | holds |
| rout | ff 125 degC 3 V | at 2.5 V | 7714 MOhm | 7810 MOhm | 25 % | holds |
| rout | ff 125 degC 3 V | at 3 V | 10268 MOhm | 10463 MOhm | 25 % | holds |
| rout | ff 125 degC 3 V | from 1.5 V to 1.6 V | 573.1 MOhm | 582.5 MOhm | 25 % | holds |
| compliance | ff 125 degC 3 V |  | 0.6999 V | 0.6995 V | 0.15 V | holds |
| iin | ff 125 degC 3 V |  | 1.986 V | 1.987 V | 0.03 V | holds |
| systematic | ff 125 degC 3 V | at 0.83 V | -0.5249 % | -0.5178 % | 25 % | holds |
| sensitivity | ff 125 degC 3 V | of device 1 | -7.792 nA/K | -7.79 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 2 | 7.793 nA/K | 7.79 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 3 | -0.1391 nA/K | -0.1367 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 4 | 0.1396 nA/K | 0.1372 nA/K | 20 %, same sign | holds |
| uniform | ff 125 degC 3 V | dIout/dT, every device stepped | 0.7253 pA/K | 0.686 pA/K | 20 %, same sign | holds |
| rout | ff 125 degC 5.5 V | at 5 V | 2964 MOhm | 3005 MOhm | 25 % | holds |
| rout | ff 125 degC 5.5 V | at 5.5 V | 1523 MOhm | 1544 MOhm | 25 % | holds |
| rout | ff 125 degC 5.5 V | from 1.5 V to 1.6 V | 573.1 MOhm | 582.5 MOhm | 25 % | holds |
| compliance | ff 125 degC 5.5 V |  | 0.6999 V | 0.6995 V | 0.15 V | holds |
| iin | ff 125 degC 5.5 V |  | 1.986 V | 1.987 V | 0.03 V | holds |
| systematic | ff 125 degC 5.5 V | at 0.83 V | -0.5249 % | -0.5178 % | 25 % | holds |
| sensitivity | ff 125 degC 5.5 V | of device 1 | -7.792 nA/K | -7.79 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 2 | 7.794 nA/K | 7.791 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 3 | -0.1381 nA/K | -0.1359 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 4 | 0.139 nA/K | 0.1368 nA/K | 20 %, same sign | holds |
| uniform | ff 125 degC 5.5 V | dIout/dT, every device stepped | 2.117 pA/K | 1.978 pA/K | 20 %, same sign | holds |
| sigma | tt -40 degC 5.5 V | of 40 samples | 0.4214 % | 0.3849 % | 30 % | holds |

The uniform row replaces the closed-form case of DR14 on the real devices. With equal devices the network leaves only the shift of V(iin) over Rout (tests/test_mirror_network.py holds that case), but 3 sits at VDS = VGS and 4 at VDD - 0.5 V - V(mid), so their gm/gds and alpha differ, and that difference, multiplied by gm4 r04, sets the response to a uniform step. The network and ngspice agree on it within 11 %, at 0.12 pA/K to 2.5 pA/K.

The planted fault `swapped_dt_term` moves the temperature step of device 1 to device 3 and the reverse in the network. Its sensitivity rows of devices 1 and 3 then miss at every point, and `signoff run` holds that as a fault of its own.
