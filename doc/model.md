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

## PMOS mirror

The same module models `cascode_quad_pmos`, and the polarity comes from the design file. Its pfet tables are stored in the mirrored sense, so the pmos mirror is solved with every voltage measured down from VDD and every current flowing out of `vdd`. In that sense the pmos mirror is the nmos one with another input branch, and the dc figures of its rows come out of the same code: Vout from 0 V to VDD - 1.5 V is the nmos window from 1.5 V to VDD, the compliance is VDD less the highest good Vout, the input headroom is V(iin), and the gradient and mismatch rows sit at Vout = 0.5 V. A point at which V(iin) is at or below 0 V is an error, not a figure.

### Input branch

The gates of 3 and 4 sit at `iin`, and R (a `res_high_po` from `gate` to `iin`) carries Iin, so V(gate) = V(iin) + Iin R. The large-signal solve takes two one-dimensional roots:
1. VSD of 3, with VSG3 = VSD3 + Iin R, makes 3 carry Iin.
2. VSG of 1 makes the two halves of 1 carry Iin at VSD1 = VSG1 - VSD3.

So V(iin) = VDD - VSG1 - Iin R, and VSD1 = VSG1 - VSG3 + Iin R. The output is then solved as in the nmos mirror, with the gate of 2 at V(gate) and the gate of 4 at V(iin).

### Resistor

`nisot characterise` also writes a table of `res_high_po` for each corner (build/tables/res_high_po_CORNER.npz). One ngspice run a corner holds the widths that Magic's generator draws (0.35, 0.69, 1.41, 2.85 and 5.73 um) and 1 um, at lengths of 1 um to 200 um, each fed 20 uA, at the temperatures of the device tables (-60 °C to 150 °C in steps of 15 °C). The corner header is the one sign-off builds, so `ff` carries the low passives and `ss` the high ones. The kit's model is a body of (L + 0.247 um) / Weff squares with a quadratic temperature coefficient and a head of fixed value, so R is read with a cubic in temperature through the four nearest grid points and a straight line in L. A request outside the table is an error. tests/test_resistor.py holds the table against a direct ngspice run at `ff`, -40 °C and 125 °C, within 0.02 %.

For the design's resistor (0.35/23 um):

| corner | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| `tt`, `sf`, `fs` (typical passives) | 23.19 kOhm | 23.85 kOhm | 25.27 kOhm |
| `ff` (low passives) | 20.46 kOhm | 21.04 kOhm | 22.30 kOhm |
| `ss` (high passives) | 25.54 kOhm | 26.26 kOhm | 27.83 kOhm |

R rises with temperature (11.7 Ohm/K at `tt` 27 °C), so its lowest value is at `ff` and -40 °C.

### Saturation of 1 and 2

The sizing holds VSD of 1 and of 2 above their saturation voltage, which we take from the tables as the least VSD at which the current at the device's own VSG reaches 99 % of the straight line through its currents at 1.5 V and 2.5 V. The line takes channel-length modulation out of the comparison. For a half of 10/10 um at 10 uA this knee lies at about 0.6 V at -40 °C and 0.8 V at 125 °C, where 2 ID/gm reads 0.73 V and 1.05 V. VSD1 = VSG1 - VSG3 + Iin R grows with R, and for the design its margin is least at `ff` -40 °C (0.374 V), at the resistor's low corner and the coldest point.

A longer resistor holds 1 and 2 deeper in saturation, which lowers their gds. That matters for the gradient row. A field across the cell gives 3 and 4 different temperatures, so their VSG differ, and VSD1 and VSD2 differ by the same amount, which moves Iout through gds of 1 and 2. With the design's fets (halves of 10/10 um, cascodes of 30/1 um) at `sf` -40 °C and 3.0 V, the model's worst direction gives 0.043 % with a resistor of 11.5 um, 0.028 % with 16 um and 0.022 % with the chosen 23 um. So the sizing takes the longest resistor that keeps the input headroom (doc/sizing_pmos.md).

### Network, offsets and mismatch

The incremental network keeps its four unknowns and balances. In the pmos mirror V(gate) takes the place of V(iin), because R carries the fixed Iin and the gates of 3 and 4 move with the gates of 1 and 2. So 1 is no diode, and 3 looks like one:

| device | drain | gate | source |
|---|---|---|---|
| 1, 1' | `bias` | `gate` | vdd |
| 2, 2' | `mid` | `gate` | vdd |
| 3 | `gate` | `gate` | `bias` |
| 4 | output | `gate` | `mid` |

A change of Iin R (the resistor's own temperature) enters as an equal gate offset on 3 and 4. The alpha fit on the mirrored tables is the same fit as for the nfet, ID(VSG - offset, T0) = ID(VSG, T0 + dT). In the netlist a lower VSG is a higher gate, so a pfet's offset source carries the opposite sign of an nfet's (`mirror.GATE_SIGN`), and the proof's offset runs write it so.

Mismatch follows Pelgrom with the pfet's own coefficient, 12.0 mV um for one `pfet_g5v0d10v5`. That is `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5` of the kit's models_global.spice, which the pfet's card divides by sqrt(W L mult) in its `delvto` (the kit marks it as estimated). We measured it on the kit's `tt_mm` section with `mismatch.pelgrom`: 40 pairs of diode-connected pfets at each of 10/10, 10/2 and 30/1 um, 1 uA/um each, one ngspice run a seed. sigma of the difference of a pair's VSG over sqrt(2), times sqrt(W L), gave 13.0, 14.0 and 13.4 mV um with seed 1 and 12.4 mV um on average over seeds 1 to 8 (24 estimates of 40 pairs each). That mean lies 3.5 % above the card, 1.5 times its own standard error of 2.3 %. tests/test_mismatch.py runs seed 1 and holds the mean of the three sizes within 20 %. The resistor's own mismatch (2.06 % / sqrt(W L) of its body and 6.3 % / sqrt(W) of its head in the kit) gives sigma(Iin R) of about 3.7 mV, and the network turns that into 1e-4 % of Iout, against 0.33 % from the fets, so the model leaves it out.

The gradient row takes the channel centres of the floorplan in doc/sizing_pmos.md, and the resistor stays at the run's temperature.

### Extreme corners

The tables, read at the design's bias at 27 °C, make `sf` the slowest pfet (VSG of 1 +89 mV, of 3 +89 mV) and `fs` the fastest (-90 mV and -89 mV), with `ss` and `ff` at about ±47 mV (doc/sizing_pmos.md, section "Extreme corners"). This is the mirror image of the nfet. The pmos sizing visits `sf` first, and the pmos proof takes `sf` -40 °C and `fs` 125 °C in place of the nmos proof's `fs` -40 °C and `sf` 125 °C. The sizing fails if the tables ever name other corners.

### Proof of the pmos mirror

`python3 -m nisot proof --design designs/cascode_quad_pmos.toml --netlist build/views/netlist/cascode_quad_pmos.spice` (`make proof`) holds the pmos predictions against ngspice at `tt` 27 °C, `sf` -40 °C, `fs` 125 °C, `ss` -40 °C and `ff` 125 °C, each at 3.0 V and 5.5 V, and holds V(iin) and VSD of 1 also at `ff` -40 °C. The kinds and tolerances are those of the nmos proof, with these differences:
- The netlist is the one that `nisot views` writes through xschem. The proof holds the W, L and fingers of every device and the resistor's W and L to the design file, so that a netlist of another sizing fails. By default it reads netlist/CELL.spice. tests/test_proof_pmos.py runs on a netlist written by hand in tests/cases/ with the same nets.
- The input is a sink from `iin`, and Iout is the current that flows into the output source.
- The compliance reference is taken from the ngspice sweep in Python, with the steps of the nmos dc bench's code in the sense of the tables. The pmos dc bench (benches/dc_pmos.sp) computes the same figure in its own control script.
- The row `vsd` holds VSD of 1 against v(vdd) - v(xdut.bias) of the operating point, within 30 mV.
- Each gate offset is given in the device's own sense, and the offset writer (netlist.offset_gates) turns the source round for a pfet, as it does for the gradient bench and the two-temperature check.
- There is no substrate-body variant.

The response to a uniform step is not a row of the pmos proof's default set. In the pmos mirror it is what is left of the bottom pair's ±10 nA/K (at `tt` 27 °C) after 1 and 2 cancel, a few pA/K in 20 uA, about the resolution to which the single-precision currents of the tables give alpha. The rows run with `--only uniform iin`, and on commit fd7def2 nine of the ten miss, with the resistor's temperature coefficient in the network:

| point | model | ngspice | verdict |
|---|---|---|---|
| tt 27 degC 3 V | 3.061 pA/K | 2.35 pA/K | misses |
| tt 27 degC 5.5 V | 3.715 pA/K | 2.571 pA/K | misses |
| sf -40 degC 3 V | 2.784 pA/K | 0.781 pA/K | misses |
| sf -40 degC 5.5 V | 6.454 pA/K | -0.2985 pA/K | misses |
| fs 125 degC 3 V | -0.4191 pA/K | 8.949 pA/K | misses |
| fs 125 degC 5.5 V | -9.719 pA/K | 12.29 pA/K | misses |
| ss -40 degC 3 V | 2.589 pA/K | 0.9004 pA/K | misses |
| ss -40 degC 5.5 V | 4.956 pA/K | -0.2296 pA/K | misses |
| ff 125 degC 3 V | 7.033 pA/K | 7.598 pA/K | holds |
| ff 125 degC 5.5 V | 7.736 pA/K | 11.54 pA/K | misses |

The large-signal solve on the tables at T0 ± 1 K misses ngspice there as well (3.45 pA/K against 0.78 pA/K at `sf` -40 °C and 3.0 V, and the opposite sign at 5.5 V), which points at the tables' resolution rather than at the network. tests/test_proof_pmos.py keeps these rows as strict xfails, and signoff/pending lists them.

The planted fault `swapped_dt_term`, applied to a copy at commit fd7def2, makes all 20 sensitivity rows of devices 1 and 3 miss (`--only sensitivity`, 20 of 40 rows hold). At `sf` -40 °C device 1 gives only -0.12 nA/K, because the halves sit near their zero-temperature-coefficient point there, against -0.34 nA/K of device 3, and the moved term still misses both rows.

The table below is the report of `python3 -m nisot proof --design designs/cascode_quad_pmos.toml --netlist build/views/netlist/cascode_quad_pmos.spice` on commit f6932ed (the same rows and figures as on commit fd7def2 with the netlist written by hand), the design from `nisot size` (halves 10/10 um, cascodes 30/1 um, R 0.35/23 um). It reads PASS, 115 of 115 rows hold.

| kind | point | figure | model | reference | tolerance | verdict |
|---|---|---|---|---|---|---|
| rout | tt 27 degC 3 V | at 0.5 V | 725.3 MOhm | 785.4 MOhm | 25 % | holds |
| rout | tt 27 degC 3 V | at 0 V | 913.7 MOhm | 991.3 MOhm | 25 % | holds |
| rout | tt 27 degC 3 V | from 1.5 V to 1.4 V | 228.7 MOhm | 251.1 MOhm | 25 % | holds |
| compliance | tt 27 degC 3 V |  | 0.7501 V | 0.7505 V | 0.15 V | holds |
| iin | tt 27 degC 3 V |  | 0.7075 V | 0.7072 V | 0.03 V | holds |
| vsd | tt 27 degC 3 V | of 1 | 1.126 V | 1.126 V | 0.03 V | holds |
| systematic | tt 27 degC 3 V | at 2.16 V | -0.5127 % | -0.5222 % | 25 % | holds |
| sensitivity | tt 27 degC 3 V | of device 1 | -9.975 nA/K | -9.961 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 2 | 9.979 nA/K | 9.964 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 3 | -0.3249 nA/K | -0.2972 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 4 | 0.3247 nA/K | 0.2986 nA/K | 20 %, same sign | holds |
| rout | tt 27 degC 5.5 V | at 0.5 V | 1480 MOhm | 1646 MOhm | 25 % | holds |
| rout | tt 27 degC 5.5 V | at 0 V | 1404 MOhm | 1509 MOhm | 25 % | holds |
| rout | tt 27 degC 5.5 V | from 4 V to 3.9 V | 228.7 MOhm | 251.1 MOhm | 25 % | holds |
| compliance | tt 27 degC 5.5 V |  | 0.7501 V | 0.7505 V | 0.15 V | holds |
| iin | tt 27 degC 5.5 V |  | 3.208 V | 3.207 V | 0.03 V | holds |
| vsd | tt 27 degC 5.5 V | of 1 | 1.126 V | 1.126 V | 0.03 V | holds |
| systematic | tt 27 degC 5.5 V | at 4.66 V | -0.5127 % | -0.5222 % | 25 % | holds |
| sensitivity | tt 27 degC 5.5 V | of device 1 | -9.976 nA/K | -9.962 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 2 | 9.985 nA/K | 9.97 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 3 | -0.3249 nA/K | -0.2972 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 4 | 0.3211 nA/K | 0.2983 nA/K | 20 %, same sign | holds |
| rout | sf -40 degC 3 V | at 0.5 V | 859.2 MOhm | 813.8 MOhm | 25 % | holds |
| rout | sf -40 degC 3 V | at 0 V | 1047 MOhm | 997.3 MOhm | 25 % | holds |
| rout | sf -40 degC 3 V | from 1.5 V to 1.4 V | 340.1 MOhm | 320.3 MOhm | 25 % | holds |
| compliance | sf -40 degC 3 V |  | 0.6495 V | 0.6591 V | 0.15 V | holds |
| iin | sf -40 degC 3 V |  | 0.6236 V | 0.6233 V | 0.03 V | holds |
| vsd | sf -40 degC 3 V | of 1 | 1.019 V | 1.02 V | 0.03 V | holds |
| systematic | sf -40 degC 3 V | at 2.25 V | -0.5263 % | -0.5142 % | 25 % | holds |
| sensitivity | sf -40 degC 3 V | of device 1 | -0.1157 nA/K | -0.1155 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 3 V | of device 2 | 0.1165 nA/K | 0.1164 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 3 V | of device 3 | -0.3228 nA/K | -0.3405 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 3 V | of device 4 | 0.3246 nA/K | 0.3415 nA/K | 20 %, same sign | holds |
| rout | sf -40 degC 5.5 V | at 0.5 V | 1548 MOhm | 1480 MOhm | 25 % | holds |
| rout | sf -40 degC 5.5 V | at 0 V | 1417 MOhm | 1357 MOhm | 25 % | holds |
| rout | sf -40 degC 5.5 V | from 4 V to 3.9 V | 340.1 MOhm | 320.3 MOhm | 25 % | holds |
| compliance | sf -40 degC 5.5 V |  | 0.6495 V | 0.6591 V | 0.15 V | holds |
| iin | sf -40 degC 5.5 V |  | 3.124 V | 3.123 V | 0.03 V | holds |
| vsd | sf -40 degC 5.5 V | of 1 | 1.019 V | 1.02 V | 0.03 V | holds |
| systematic | sf -40 degC 5.5 V | at 4.75 V | -0.5263 % | -0.5142 % | 25 % | holds |
| sensitivity | sf -40 degC 5.5 V | of device 1 | -0.1157 nA/K | -0.1156 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 5.5 V | of device 2 | 0.1184 nA/K | 0.1183 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 5.5 V | of device 3 | -0.3228 nA/K | -0.3406 nA/K | 20 %, same sign | holds |
| sensitivity | sf -40 degC 5.5 V | of device 4 | 0.3266 nA/K | 0.3412 nA/K | 20 %, same sign | holds |
| rout | fs 125 degC 3 V | at 0.5 V | 705.6 MOhm | 688.2 MOhm | 25 % | holds |
| rout | fs 125 degC 3 V | at 0 V | 935.2 MOhm | 908.4 MOhm | 25 % | holds |
| rout | fs 125 degC 3 V | from 1.5 V to 1.4 V | 111.1 MOhm | 110.4 MOhm | 25 % | holds |
| compliance | fs 125 degC 3 V |  | 0.8782 V | 0.8764 V | 0.15 V | holds |
| iin | fs 125 degC 3 V |  | 0.8009 V | 0.8004 V | 0.03 V | holds |
| vsd | fs 125 degC 3 V | of 1 | 1.268 V | 1.268 V | 0.03 V | holds |
| systematic | fs 125 degC 3 V | at 2.03 V | -0.5302 % | -0.5256 % | 25 % | holds |
| sensitivity | fs 125 degC 3 V | of device 1 | -14.55 nA/K | -14.54 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 3 V | of device 2 | 14.55 nA/K | 14.54 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 3 V | of device 3 | -0.261 nA/K | -0.2642 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 3 V | of device 4 | 0.2614 nA/K | 0.2681 nA/K | 20 %, same sign | holds |
| rout | fs 125 degC 5.5 V | at 0.5 V | 1687 MOhm | 1621 MOhm | 25 % | holds |
| rout | fs 125 degC 5.5 V | at 0 V | 1673 MOhm | 1602 MOhm | 25 % | holds |
| rout | fs 125 degC 5.5 V | from 4 V to 3.9 V | 111.1 MOhm | 110.4 MOhm | 25 % | holds |
| compliance | fs 125 degC 5.5 V |  | 0.8782 V | 0.8764 V | 0.15 V | holds |
| iin | fs 125 degC 5.5 V |  | 3.301 V | 3.3 V | 0.03 V | holds |
| vsd | fs 125 degC 5.5 V | of 1 | 1.268 V | 1.268 V | 0.03 V | holds |
| systematic | fs 125 degC 5.5 V | at 4.53 V | -0.5302 % | -0.5256 % | 25 % | holds |
| sensitivity | fs 125 degC 5.5 V | of device 1 | -14.55 nA/K | -14.54 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 5.5 V | of device 2 | 14.55 nA/K | 14.54 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 5.5 V | of device 3 | -0.261 nA/K | -0.2642 nA/K | 20 %, same sign | holds |
| sensitivity | fs 125 degC 5.5 V | of device 4 | 0.2571 nA/K | 0.2679 nA/K | 20 %, same sign | holds |
| rout | ss -40 degC 3 V | at 0.5 V | 868.8 MOhm | 855.7 MOhm | 25 % | holds |
| rout | ss -40 degC 3 V | at 0 V | 1067 MOhm | 1043 MOhm | 25 % | holds |
| rout | ss -40 degC 3 V | from 1.5 V to 1.4 V | 320.9 MOhm | 311.6 MOhm | 25 % | holds |
| compliance | ss -40 degC 3 V |  | 0.6517 V | 0.6621 V | 0.15 V | holds |
| iin | ss -40 degC 3 V |  | 0.6189 V | 0.6186 V | 0.03 V | holds |
| vsd | ss -40 degC 3 V | of 1 | 1.066 V | 1.066 V | 0.03 V | holds |
| systematic | ss -40 degC 3 V | at 2.24 V | -0.5369 % | -0.5221 % | 25 % | holds |
| sensitivity | ss -40 degC 3 V | of device 1 | -0.2826 nA/K | -0.2823 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 2 | 0.2829 nA/K | 0.2826 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 3 | -0.3148 nA/K | -0.323 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 4 | 0.317 nA/K | 0.3246 nA/K | 20 %, same sign | holds |
| rout | ss -40 degC 5.5 V | at 0.5 V | 1588 MOhm | 1556 MOhm | 25 % | holds |
| rout | ss -40 degC 5.5 V | at 0 V | 1439 MOhm | 1411 MOhm | 25 % | holds |
| rout | ss -40 degC 5.5 V | from 4 V to 3.9 V | 320.9 MOhm | 311.6 MOhm | 25 % | holds |
| compliance | ss -40 degC 5.5 V |  | 0.6517 V | 0.6621 V | 0.15 V | holds |
| iin | ss -40 degC 5.5 V |  | 3.119 V | 3.119 V | 0.03 V | holds |
| vsd | ss -40 degC 5.5 V | of 1 | 1.066 V | 1.066 V | 0.03 V | holds |
| systematic | ss -40 degC 5.5 V | at 4.74 V | -0.5369 % | -0.5221 % | 25 % | holds |
| sensitivity | ss -40 degC 5.5 V | of device 1 | -0.2826 nA/K | -0.2823 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 2 | 0.2833 nA/K | 0.283 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 3 | -0.3148 nA/K | -0.323 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 4 | 0.3191 nA/K | 0.3252 nA/K | 20 %, same sign | holds |
| rout | ff 125 degC 3 V | at 0.5 V | 614.8 MOhm | 643.3 MOhm | 25 % | holds |
| rout | ff 125 degC 3 V | at 0 V | 801.8 MOhm | 837.9 MOhm | 25 % | holds |
| rout | ff 125 degC 3 V | from 1.5 V to 1.4 V | 139.4 MOhm | 148 MOhm | 25 % | holds |
| compliance | ff 125 degC 3 V |  | 0.8768 V | 0.8751 V | 0.15 V | holds |
| iin | ff 125 degC 3 V |  | 0.8175 V | 0.817 V | 0.03 V | holds |
| vsd | ff 125 degC 3 V | of 1 | 1.211 V | 1.211 V | 0.03 V | holds |
| systematic | ff 125 degC 3 V | at 2.04 V | -0.5316 % | -0.5295 % | 25 % | holds |
| sensitivity | ff 125 degC 3 V | of device 1 | -14.43 nA/K | -14.42 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 2 | 14.44 nA/K | 14.43 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 3 | -0.3099 nA/K | -0.2928 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 4 | 0.3085 nA/K | 0.2943 nA/K | 20 %, same sign | holds |
| rout | ff 125 degC 5.5 V | at 0.5 V | 1418 MOhm | 1466 MOhm | 25 % | holds |
| rout | ff 125 degC 5.5 V | at 0 V | 1411 MOhm | 1455 MOhm | 25 % | holds |
| rout | ff 125 degC 5.5 V | from 4 V to 3.9 V | 139.4 MOhm | 148 MOhm | 25 % | holds |
| compliance | ff 125 degC 5.5 V |  | 0.8768 V | 0.8751 V | 0.15 V | holds |
| iin | ff 125 degC 5.5 V |  | 3.317 V | 3.317 V | 0.03 V | holds |
| vsd | ff 125 degC 5.5 V | of 1 | 1.211 V | 1.211 V | 0.03 V | holds |
| systematic | ff 125 degC 5.5 V | at 4.54 V | -0.5316 % | -0.5295 % | 25 % | holds |
| sensitivity | ff 125 degC 5.5 V | of device 1 | -14.43 nA/K | -14.42 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 2 | 14.45 nA/K | 14.44 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 3 | -0.31 nA/K | -0.2929 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 4 | 0.302 nA/K | 0.2922 nA/K | 20 %, same sign | holds |
| iin | ff -40 degC 3 V |  | 0.8125 V | 0.8121 V | 0.03 V | holds |
| vsd | ff -40 degC 3 V | of 1 | 0.9653 V | 0.9652 V | 0.03 V | holds |
| iin | ff -40 degC 5.5 V |  | 3.312 V | 3.312 V | 0.03 V | holds |
| vsd | ff -40 degC 5.5 V | of 1 | 0.9653 V | 0.9652 V | 0.03 V | holds |
| sigma | tt -40 degC 5.5 V | of 40 samples | 0.3266 % | 0.3211 % | 30 % | holds |

### Rows on the schematic

Before the pmos layout was drawn, sign-off held each row of the pmos table on the schematic netlist only. `signoff sim signoff/nisot_pmos.toml dc --schematic` and `signoff sim signoff/nisot_pmos.toml mc --schematic` (signoff 1.6c) on commit f6932ed, at the 30 points of each row (40 samples a point for mismatch, at `tt`), gave:

| row | limit | worst | where | range over the points |
|---|---|---|---|---|
| systematic_error | at most 1 % | 0.0224 % | `ff` 125 °C 5.5 V | 0.0071 % to 0.0224 % |
| rout | at least 5 MOhm | 60.0 MOhm | `ss` 125 °C 3.0 V | 60.0 to 345 MOhm |
| compliance | at most 1.5 V | 0.893 V | `ss` 125 °C 5.5 V | 0.645 to 0.893 V |
| input_headroom | at least 0.5 V | 0.610 V | `ss` 125 °C 3.0 V | 0.610 to 3.317 V |
| mismatch | -2 % to 2 % | 1.090 % | `tt` -40 °C 5.5 V, mean + 3 sigma of 40 samples | -0.929 % to 1.090 % |

V(iin) is least at `ss` and 125 °C, where `res_high_po` is at its high corner and hottest, and not at the slowest pfet corner `sf`, because the resistor's drop I R enters V(iin) = VDD - VSG1 - I R beside VSG1. Every figure lies within its sizing prediction's margin (doc/sizing_pmos.md). The same rows after extraction are in doc/layout.md.
