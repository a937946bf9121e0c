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
| rout | `rout` of the network at Vout = VDD - 0.5 V and at VDD - 0.05 V | secant of the sweep over 100 mV centred on VDD - 0.5 V, and from VDD - 0.1 V to VDD | 25 % |
| compliance | `compliance_v` of `dc_figures` | `compliance_v` of the dc bench code | 0.15 V |
| iin | V(iin) of the solve | operating point | 30 mV |
| systematic | error at the highest Vout below 1.5 V where ngspice reaches 0.5 %, and the worst error from 1.5 V to VDD of the substrate-body variant | ngspice at the same Vout | 25 % |
| substrate_rout | `least_rout` of the substrate-body variant from 5.4 V to 5.5 V | secant over the same span | 10 % |
| sigma | `mismatch` at tt -40 °C 5.5 V (Pelgrom with the kit's coefficient, without the factor 1.22) | sigma of 40 instances of the cell with the mismatch section, seed 1, Vout = 5.0 V | 30 % |
| sensitivity | `sensitivities` at Vout = VDD - 0.5 V | (Iout(+5 K) - Iout(-5 K)) / 10 K, with the gate of that device behind a source at its alpha offset | 20 %, same sign |
| uniform | dIout/dT of the network with all six devices stepped together | (Iout(T0 + 1 K) - Iout(T0 - 1 K)) / 2 K in ngspice, at Vout = VDD - 0.5 V | 20 %, same sign |

The substrate-body variant is the case in tests/cases/cascode_quad_substrate_body.spice, at sf 125 °C and 5.5 V. The error rows on the mirror as designed are taken below the window because the error inside it is too small for a factor of 2 to show. The model predicts at most 0.0037 % there (doc/sizing.md), and the dc bench reads at most 0.022 % on the netlist extracted from the layout (doc/datasheet.md), most of it from the wiring that the tables leave out. The offset runs and the uniform runs use reltol = 1e-9, abstol = 1e-15 A and vntol = 1e-12 V, because the cascode rows move Iout by about 0.1 nA/K and the uniform rows by about 1 pA/K in 20 uA.

The table below is the report of `python3 -m nisot proof` on commit 5f67e75, the design from `nisot size` (halves 10/10 um, cascodes 40/2 um). It reads PASS, 103 of 103 rows hold.

| kind | point | figure | model | reference | tolerance | verdict |
|---|---|---|---|---|---|---|
| rout | tt 27 degC 3 V | at 2.5 V | 11119 MOhm | 10914 MOhm | 25 % | holds |
| rout | tt 27 degC 3 V | at 3 V | 14744 MOhm | 14641 MOhm | 25 % | holds |
| compliance | tt 27 degC 3 V |  | 0.621 V | 0.6165 V | 0.15 V | holds |
| iin | tt 27 degC 3 V |  | 2.161 V | 2.161 V | 0.03 V | holds |
| systematic | tt 27 degC 3 V | at 0.76 V | -0.52 % | -0.519 % | 25 % | holds |
| sensitivity | tt 27 degC 3 V | of device 1 | -7.137 nA/K | -7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 2 | 7.137 nA/K | 7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 3 | -0.09984 nA/K | -0.1007 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 3 V | of device 4 | 0.1001 nA/K | 0.1009 nA/K | 20 %, same sign | holds |
| uniform | tt 27 degC 3 V | dIout/dT, every device stepped | 0.2753 pA/K | 0.2714 pA/K | 20 %, same sign | holds |
| rout | tt 27 degC 5.5 V | at 5 V | 4540 MOhm | 4485 MOhm | 25 % | holds |
| rout | tt 27 degC 5.5 V | at 5.5 V | 2339 MOhm | 2310 MOhm | 25 % | holds |
| compliance | tt 27 degC 5.5 V |  | 0.621 V | 0.6165 V | 0.15 V | holds |
| iin | tt 27 degC 5.5 V |  | 2.161 V | 2.161 V | 0.03 V | holds |
| systematic | tt 27 degC 5.5 V | at 0.76 V | -0.52 % | -0.519 % | 25 % | holds |
| sensitivity | tt 27 degC 5.5 V | of device 1 | -7.137 nA/K | -7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 2 | 7.137 nA/K | 7.133 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 3 | -0.0993 nA/K | -0.1003 nA/K | 20 %, same sign | holds |
| sensitivity | tt 27 degC 5.5 V | of device 4 | 0.09993 nA/K | 0.1009 nA/K | 20 %, same sign | holds |
| uniform | tt 27 degC 5.5 V | dIout/dT, every device stepped | 0.9651 pA/K | 0.9602 pA/K | 20 %, same sign | holds |
| rout | fs -40 degC 3 V | at 2.5 V | 14100 MOhm | 13997 MOhm | 25 % | holds |
| rout | fs -40 degC 3 V | at 3 V | 18911 MOhm | 18718 MOhm | 25 % | holds |
| compliance | fs -40 degC 3 V |  | 0.5636 V | 0.5637 V | 0.15 V | holds |
| iin | fs -40 degC 3 V |  | 2.33 V | 2.329 V | 0.03 V | holds |
| systematic | fs -40 degC 3 V | at 0.73 V | -0.5112 % | -0.5074 % | 25 % | holds |
| sensitivity | fs -40 degC 3 V | of device 1 | -4.823 nA/K | -4.821 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 2 | 4.823 nA/K | 4.821 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 3 | -0.08699 nA/K | -0.08769 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 3 V | of device 4 | 0.08711 nA/K | 0.08783 nA/K | 20 %, same sign | holds |
| uniform | fs -40 degC 3 V | dIout/dT, every device stepped | 0.1251 pA/K | 0.1243 pA/K | 20 %, same sign | holds |
| rout | fs -40 degC 5.5 V | at 5 V | 6451 MOhm | 6377 MOhm | 25 % | holds |
| rout | fs -40 degC 5.5 V | at 5.5 V | 3335 MOhm | 3296 MOhm | 25 % | holds |
| compliance | fs -40 degC 5.5 V |  | 0.5636 V | 0.5637 V | 0.15 V | holds |
| iin | fs -40 degC 5.5 V |  | 2.33 V | 2.329 V | 0.03 V | holds |
| systematic | fs -40 degC 5.5 V | at 0.73 V | -0.5112 % | -0.5074 % | 25 % | holds |
| sensitivity | fs -40 degC 5.5 V | of device 1 | -4.823 nA/K | -4.821 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 2 | 4.823 nA/K | 4.821 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 3 | -0.0867 nA/K | -0.08743 nA/K | 20 %, same sign | holds |
| sensitivity | fs -40 degC 5.5 V | of device 4 | 0.0872 nA/K | 0.08795 nA/K | 20 %, same sign | holds |
| uniform | fs -40 degC 5.5 V | dIout/dT, every device stepped | 0.5396 pA/K | 0.5679 pA/K | 20 %, same sign | holds |
| rout | sf 125 degC 3 V | at 2.5 V | 6982 MOhm | 7081 MOhm | 25 % | holds |
| rout | sf 125 degC 3 V | at 3 V | 9224 MOhm | 9801 MOhm | 25 % | holds |
| compliance | sf 125 degC 3 V |  | 0.7018 V | 0.7012 V | 0.15 V | holds |
| iin | sf 125 degC 3 V |  | 1.954 V | 1.955 V | 0.03 V | holds |
| systematic | sf 125 degC 3 V | at 0.83 V | -0.5223 % | -0.5159 % | 25 % | holds |
| sensitivity | sf 125 degC 3 V | of device 1 | -8.021 nA/K | -8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 2 | 8.021 nA/K | 8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 3 | -0.141 nA/K | -0.137 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 3 V | of device 4 | 0.1415 nA/K | 0.1375 nA/K | 20 %, same sign | holds |
| uniform | sf 125 degC 3 V | dIout/dT, every device stepped | 0.8912 pA/K | 0.8218 pA/K | 20 %, same sign | holds |
| rout | sf 125 degC 5.5 V | at 5 V | 2562 MOhm | 2628 MOhm | 25 % | holds |
| rout | sf 125 degC 5.5 V | at 5.5 V | 1318 MOhm | 1351 MOhm | 25 % | holds |
| compliance | sf 125 degC 5.5 V |  | 0.7018 V | 0.7012 V | 0.15 V | holds |
| iin | sf 125 degC 5.5 V |  | 1.954 V | 1.955 V | 0.03 V | holds |
| systematic | sf 125 degC 5.5 V | at 0.83 V | -0.5223 % | -0.5159 % | 25 % | holds |
| sensitivity | sf 125 degC 5.5 V | of device 1 | -8.021 nA/K | -8.018 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 2 | 8.022 nA/K | 8.019 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 3 | -0.1399 nA/K | -0.136 nA/K | 20 %, same sign | holds |
| sensitivity | sf 125 degC 5.5 V | of device 4 | 0.1409 nA/K | 0.1371 nA/K | 20 %, same sign | holds |
| uniform | sf 125 degC 5.5 V | dIout/dT, every device stepped | 2.552 pA/K | 2.305 pA/K | 20 %, same sign | holds |
| systematic | sf 125 degC 5.5 V | worst of the substrate-body variant | 2.467 % | 2.478 % | 25 % | holds |
| substrate_rout | sf 125 degC 5.5 V | least from 5.4 V to 5.5 V | 1.106 MOhm | 1.1 MOhm | 10 % | holds |
| rout | ss -40 degC 3 V | at 2.5 V | 13873 MOhm | 13767 MOhm | 25 % | holds |
| rout | ss -40 degC 3 V | at 3 V | 18345 MOhm | 18291 MOhm | 25 % | holds |
| compliance | ss -40 degC 3 V |  | 0.5621 V | 0.5621 V | 0.15 V | holds |
| iin | ss -40 degC 3 V |  | 2.275 V | 2.275 V | 0.03 V | holds |
| systematic | ss -40 degC 3 V | at 0.72 V | -0.5195 % | -0.5164 % | 25 % | holds |
| sensitivity | ss -40 degC 3 V | of device 1 | -4.845 nA/K | -4.842 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 2 | 4.845 nA/K | 4.842 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 3 | -0.09008 nA/K | -0.09033 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 3 V | of device 4 | 0.09022 nA/K | 0.09048 nA/K | 20 %, same sign | holds |
| uniform | ss -40 degC 3 V | dIout/dT, every device stepped | 0.1511 pA/K | 0.1478 pA/K | 20 %, same sign | holds |
| rout | ss -40 degC 5.5 V | at 5 V | 5984 MOhm | 5947 MOhm | 25 % | holds |
| rout | ss -40 degC 5.5 V | at 5.5 V | 3111 MOhm | 3091 MOhm | 25 % | holds |
| compliance | ss -40 degC 5.5 V |  | 0.5621 V | 0.5621 V | 0.15 V | holds |
| iin | ss -40 degC 5.5 V |  | 2.275 V | 2.275 V | 0.03 V | holds |
| systematic | ss -40 degC 5.5 V | at 0.72 V | -0.5195 % | -0.5164 % | 25 % | holds |
| sensitivity | ss -40 degC 5.5 V | of device 1 | -4.845 nA/K | -4.842 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 2 | 4.845 nA/K | 4.842 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 3 | -0.08976 nA/K | -0.09004 nA/K | 20 %, same sign | holds |
| sensitivity | ss -40 degC 5.5 V | of device 4 | 0.0903 nA/K | 0.0906 nA/K | 20 %, same sign | holds |
| uniform | ss -40 degC 5.5 V | dIout/dT, every device stepped | 0.6153 pA/K | 0.6265 pA/K | 20 %, same sign | holds |
| rout | ff 125 degC 3 V | at 2.5 V | 7303 MOhm | 7340 MOhm | 25 % | holds |
| rout | ff 125 degC 3 V | at 3 V | 9756 MOhm | 10251 MOhm | 25 % | holds |
| compliance | ff 125 degC 3 V |  | 0.7038 V | 0.703 V | 0.15 V | holds |
| iin | ff 125 degC 3 V |  | 2.009 V | 2.01 V | 0.03 V | holds |
| systematic | ff 125 degC 3 V | at 0.84 V | -0.5105 % | -0.5036 % | 25 % | holds |
| sensitivity | ff 125 degC 3 V | of device 1 | -7.792 nA/K | -7.789 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 2 | 7.792 nA/K | 7.79 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 3 | -0.1321 nA/K | -0.1299 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 3 V | of device 4 | 0.1325 nA/K | 0.1304 nA/K | 20 %, same sign | holds |
| uniform | ff 125 degC 3 V | dIout/dT, every device stepped | 0.721 pA/K | 0.6921 pA/K | 20 %, same sign | holds |
| rout | ff 125 degC 5.5 V | at 5 V | 2842 MOhm | 2879 MOhm | 25 % | holds |
| rout | ff 125 degC 5.5 V | at 5.5 V | 1452 MOhm | 1470 MOhm | 25 % | holds |
| compliance | ff 125 degC 5.5 V |  | 0.7038 V | 0.703 V | 0.15 V | holds |
| iin | ff 125 degC 5.5 V |  | 2.009 V | 2.01 V | 0.03 V | holds |
| systematic | ff 125 degC 5.5 V | at 0.84 V | -0.5105 % | -0.5036 % | 25 % | holds |
| sensitivity | ff 125 degC 5.5 V | of device 1 | -7.792 nA/K | -7.79 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 2 | 7.793 nA/K | 7.791 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 3 | -0.1311 nA/K | -0.1291 nA/K | 20 %, same sign | holds |
| sensitivity | ff 125 degC 5.5 V | of device 4 | 0.132 nA/K | 0.13 nA/K | 20 %, same sign | holds |
| uniform | ff 125 degC 5.5 V | dIout/dT, every device stepped | 2.168 pA/K | 2.035 pA/K | 20 %, same sign | holds |
| sigma | tt -40 degC 5.5 V | of 40 samples | 0.4214 % | 0.3848 % | 30 % | holds |

The uniform row replaces the closed-form case of DR14 on the real devices. With equal devices the network leaves only the shift of V(iin) over Rout (tests/test_mirror_network.py holds that case), but 3 sits at VDS = VGS and 4 at VDD - 0.5 V - V(mid), so their gm/gds and alpha differ, and that difference, multiplied by gm4 r04, sets the response to a uniform step. The network and ngspice agree on it within 11 %, at 0.12 pA/K to 2.6 pA/K.

The planted fault `swapped_dt_term` moves the temperature step of device 1 to device 3 and the reverse in the network. Its sensitivity rows of devices 1 and 3 then miss at every point, and `signoff run` holds that as a fault of its own.
