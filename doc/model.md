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
