# Device tables

Every transistor of `cascode_quad` is a `sky130_fd_pr__nfet_g5v0d10v5` built from fingers of 10 um, so the tables hold one finger of W = 10 um, and the sizing tool (`nisot size`) will scale by the finger count. The bottom halves are L = 10 um at 10 uA a finger and sit close to the zero-temperature-coefficient point. The cascodes are L = 2 um at 4 uA a finger (five fingers of 50/2 um from `nisot size`). `nisot characterise` (`make tables`) writes one table for each device (the nfet and the pfet of the g5v0d10v5 family) and each of the corners `tt`, `ff`, `ss`, `sf` and `fs` into build/tables. It also writes a table of `res_high_po` for each corner, which the pmos mirror's input branch reads (doc/model.md, section "Resistor").

## Sweep

| axis | values |
|---|---|
| L | 1, 2, 5, 10 and 20 um |
| W | 10 um, one finger |
| VGS | 0.3 V to 2.6 V in steps of 10 mV |
| VDS | 1, 2, 5, 10, 20 and 50 mV, 0.1 V to 0.4 V in steps of 50 mV, 0.55 V to 1.0 V in steps of 0.15 V, then 1.5, 2.0 and 2.5 V, then 3.0 V to 5.5 V in steps of 0.1 V |
| VSB | 0, 0.5, 1.0 and 1.5 V |
| temperature | -60 °C to 150 °C in steps of 15 °C |

| quantity | meaning |
|---|---|
| `id` | drain terminal current (A) |
| `gm`, `gds`, `gmbs` | small-signal conductances of the model (S) |
| `ibulk` | bulk terminal current (A) |

Each device and corner runs in one ngspice process with one thread, with the five lengths side by side and every terminal on its own source. The deck tightens reltol to 1e-4 and abstol to 1e-15 and keeps the default gmin, as the sign-off benches do. The pfet is stored in its mirrored sense, so its currents and voltages are positive like those of the nfet. Before a table is written, the log is checked for the temperature of every analysis and each raw file for its sweep values.

Note that both currents are terminal currents:
- `id` holds the 1 pS of gmin that ngspice puts across the drain junction. At VDS = 3 V this is 3 pA, a third of the current of L = 10 um at VGS = 0.3 V.
- `id` also holds the impact-ionisation current, which leaves through the bulk. At L = 2 um, VGS = 1.0 V and VDS = 5 V it adds 8 % to the channel current.
- `ibulk` is the same gmin term (1 pA at 1 V) up to about 1.5 V, and impact ionisation above.

## Reading

`Table.at` returns one quantity at one bias. Along temperature, body bias and drain voltage it uses a cubic through the four nearest grid points, and along VGS a cubic spline through the whole axis. The bulk current is interpolated in its logarithm, with a floor of 1e-18 A. Only the five table lengths are accepted, and every request outside the grid is refused with an error rather than extrapolated. `Table.vgs_at` inverts the spline of `id` at a given current, and `Table.gm_over_id` evaluates gm at that VGS.

Between 1 V and 3 V the drain axis has only three points, so the bulk current, which rises by one to two decades for each 0.5 V there, is interpolated coarsely in that range. The six points under 0.1 V let the mirror model follow device 4 into deep triode, where it sits with 2 mV to 20 mV across it at the compliance edge of the mirror, and the 50 mV steps up to 0.4 V hold the knee of a cascode, where steps of 0.15 V put its gds off by up to a factor of 2 (design review, rows PC1 and PC5).

## Alpha

alpha is the gate offset that stands for a device running dT hotter than the reference temperature T0:

ID(VGS - offset(dT), T0) = ID(VGS, T0 + dT), with offset(dT) = first dT + second dT^2.

The first-order term is dVGS/dT at constant ID. It is negative below the zero-temperature-coefficient point, where the current rises with temperature, and positive above it. For each step of ±1, ±2, ±5, ±10 and ±15 °C, the table gives the current at T0 + dT and the gate voltage at T0 that carries it. The quadratic without a constant term is fitted to these offsets by least squares, and the largest misfit is kept with the fit. A 10 °C gradient across the quad puts the cascodes up to 15 °C from the mean, so the steps reach that far. The secant value for one step is first + second dT.

For a cascode finger at 4 uA, `tt`, 27 °C and VDS = 3 V, the fit gives first = -0.998 mV/K and second = 2.81 uV/K^2 with a misfit of 7.8 uV, so the secant value is -0.956 mV/K for a step of +15 °C and -1.040 mV/K for -15 °C. The zero-temperature-coefficient VGS is where the centred difference of ID over ±1 °C falls through zero.

### Sign of a pfet's offset

The pfet's tables hold VSG, VSD and the source current, so the same definition reads ID(VSG - offset(dT), T0) = ID(VSG, T0 + dT), and the fit is the same as for the nfet. In the netlist the offset therefore has the opposite sign. A positive offset moves an nfet's gate down and a pfet's gate up. The gradient bench, the gradient study and the two-temperature check all put the offset on a gate through one writer (`offset_gates` in nisot/netlist.py), which reads the polarity from the kit model name (`sky130_fd_pr__nfet_...` or `sky130_fd_pr__pfet_...`) and refuses any other model. It puts a source `voffset_NAME` in front of the gate and turns it by polarity, so one value in the device's own sense serves both.

| device | source | gate node |
|---|---|---|
| nfet | from the gate net to the new gate node | V(net) - offset |
| pfet | from the new gate node to the gate net | V(net) + offset |

tests/test_offset_writer.py holds this in ngspice. For an nfet at VGS = 1.2 V and a pfet at VSG = 1.5 V (`tt`, 27 °C, 2 V across each), +10 mV of offset must lower the current and -10 mV raise it, and +10 mV must give the same current as the gate source itself moved by 10 mV, within 1e-9.

## Two-temperature check

`nisot twotemp` holds the offset of the alpha fit against a single device at real temperatures. Each mirror device (1, 2, 3 and 4) gets a cell holding one transistor of the design's kit device, at its own W, L and finger count, with its gate behind the offset writer. Each case sets the cell to the device's bias in the mirror, at every corner, at -40, 27 and 125 °C and at 3.0 V and 5.5 V. The real cases step the global temperature, and the shifted cases stay at T0 with the writer's source set to the fitted offset. The first order must lie within 2 % of the real change for dT of ±1 and ±10 °C, and the even part within 20 % or 0.005 % of ID. A pfet cell runs with its source at ground and its other terminals below it, and its current is read in the tables' mirrored sense.

The biases are those at which the gradient row is held, Vout = VDD - 0.5 V for the nmos mirror and 0.5 V for the pmos mirror. The nmos biases come from diode solves on the tables. For the pmos mirror the input branch is solved as VSD3 = VSG3 - I R and VSD1 = VSG1 - VSG3 + I R, with R the kit's `res_high_po` of the design, measured at the corner and temperature in its own short ngspice run. The mirror's own operating point runs in the same process as the cases, and every node of the solve (`bias`, `iin` and `mid`, and `gate` for the pmos mirror) must agree with it within 5 mV. The design's netlist is netlist/CELL.spice unless `--netlist` names another.

The figures below are from commit 8786cf5. The pmos design is the stand-in at the sizes of PR1 (tests/cases/pmos_pr1.toml, halves 10/10 um, cascodes 50/2 um, R = 7.75 kOhm at `tt` 27 °C), with the hand-written netlist tests/cases/pmos_pr1_quad.spice.

| design | command | cases held | worst first order | worst even part | time on 2 cores |
|---|---|---|---|---|---|
| nmos | `nisot twotemp` | 600 of 600 | 0.390 of its limit (`fs` -40 °C 3.0 V, device 4, dT = 1 °C) | 0.184 of its limit (`fs` -40 °C 3.0 V, device 3) | 6.9 s |
| pmos | `nisot twotemp --design tests/cases/pmos_pr1.toml --netlist tests/cases/pmos_pr1_quad.spice` | 475 of 600 | 932 of its limit (`ff` -40 °C 3.0 V, device 1, dT = -1 °C) | 0.451 of its limit (`ss` 125 °C 3.0 V, device 2) | 9.1 s |
| pmos, devices 3 and 4 only | same run | 300 of 300 | 0.089 of its limit (`ss` -40 °C 5.5 V, device 4, dT = 1 °C) | 0.049 of its limit (`ss` -40 °C 3.0 V, device 3) | |

The nmos figures equal those of the check before it ran through the writer, to 1.5e-8 of each current. On the pmos stand-in, V(iin) lies between 0.934 V (`sf` -40 °C) and 1.138 V (`fs` 125 °C) at 3.0 V, and no node is off by more than 5 mV. The resistor reads 6.50 kOhm at `ff` -40 °C and 9.24 kOhm at `ss` 125 °C.

Devices 3 and 4 hold at every point, so the writer gives the pfet its own sign. Devices 1 and 2 miss 125 cases, all of them first-order cases at -40 °C and 125 °C, and they hold at 27 °C. At the sizes of PR1 they sit at VSG 1.7 V to 1.9 V with VSD 0.65 V to 0.95 V, near the edge of saturation, and in the fits of the same run:
- at -40 °C their first-order alpha lies between -0.013 and +0.031 mV/K, so the real change of 1 °C is as small as 1.1e-6 of ID, and the offset misses it by 2.2 % up to 18.6 times the change;
- at 125 °C the offset misses by up to 2.7 %.

tests/test_twotemp.py runs the pmos stand-in at `tt` only and keeps both misses as strict xfails. The sizing of the pmos mirror decides where 1 and 2 sit, so the full check is run again on its design.

Under the planted fault `flipped_pfet_offset` (the patch applied to a copy of commit 8786cf5, same command), 11 of the 600 pmos cases hold and every case of devices 3 and 4 misses, for example `tt -40 degC 3 V device 3, first order, dT = 1 degC misses: real 3.0186e-07, offset -2.99733e-07`. The nmos check still holds all 600 cases under the patch.

## Hand checks

tests/test_handchecks.py compares one point of each kind of figure with a hand calculation or with a second simulation. Every ngspice run of the file is batched into one process at `tt`, and each model parameter is printed by `showmod` from an instance of the same L and W as the table point. All points are at 27 °C and VSB = 0. The test reads the tables from the folder in `NISOT_TABLES` (by default build/tables) and fails when a table is missing. The values below are from a run on the `tt` nfet table that `nisot characterise` wrote on commit 1a1e972.

| figure | point | table | hand or second simulation | difference | tolerance |
|---|---|---|---|---|---|
| gm/ID, weak inversion | L = 10 um, VGS = 0.3 V, VDS = 3 V | 30.51 /V | 1/(n UT) = 33.43 /V | -8.7 % | ±20 % |
| overdrive VGS - vth0 | L = 10 um, 20 uA, VDS = 3 V | 656.1 mV | 658.6 mV | -0.4 % | ±5 % |
| bulk current | L = 2 um, VGS = 1.0 V, VDS = 5 V | 1.008 uA | Isub = 1.007 uA | +0.1 % | ±10 % |
| alpha, first order | L = 2 um, 6.67 uA (a cascode finger of the first cut), VDS = 3 V | -0.8730 mV/K | -0.8717 mV/K | +0.15 % | ±10 % |
| zero-TC VGS | L = 10 um, VDS = 3 V | 1.27652 V | 1.27651 V | +0.005 mV | ±10 mV |

Every tolerance catches a factor of 2 in the figure, and the alpha check also catches a swapped sign.

- **gm/ID.** n = 1 + (nfactor Cdep + cit)/Coxe, with Cdep = eps_si/Xdep, Xdep = sqrt(2 eps_si phis/(q ndep)) and phis = 0.4 + UT ln(ndep/ni) + phin, as in BSIM4. The bin gives n = 1.156, with cit = -0.8 mF/m^2 taking 0.27 off. The table side is gm/(ID - gmin VDS), because gmin carries a third of the table's current at this point. Without that correction the table gives 20.8 /V. The remaining -8.7 % is the smoothing of BSIM4 between weak and strong inversion (minv = 0), which at 0.3 V still gives 0.913 of the exponential slope. With that factor, taken from vth, voff and voffl of the same instance, the hand figure is 30.54 /V. Cdep/Coxe from k1/(2 sqrt(phis)) instead gives n = 1.202 and 32.2 /V.
- **Overdrive.** The hand figure solves ID = (Weff/Leff) ueff Coxe Vov (Vov + 2 UT)/(2 Abulk), with the mobility degradation of ua and ub at Eeff = (Vov + 2 vth0)/toxe and the bulk-charge factor from k1, a0, ags, b0, b1 and xj. The 2 UT term of the BSIM4 saturation voltage is worth 8 % in current at this bias. Without it, the hand overdrive is 684 mV, 4 % high. vth0 and u0 are taken at the card's own 30 °C, and their 3 K shifts move VGS by about 4 mV each in opposite directions.
- **Bulk current.** Isub = (alpha0 + alpha1 Leff)/Leff · x · exp(-beta0/x) · Ids, with x = VDS - Vdseff. Vdseff is the vdsat and Ids the id that ngspice prints for the instance at the same bias. The bin of L = 2 um has a length term lbeta0, which raises beta0 from 23.86 V to 29.57 V at Leff = 1.847 um. Without it, the hand figure is 3.3 times the table's. `showmod` prints alpha0 in the card's unit (m/V), which option scale leaves alone.
- **alpha.** The second simulation holds the device at 6.67 uA and VDS = 3 V with a behavioural gate servo and takes (VGS(28 °C) - VGS(26 °C))/2.
- **Zero-TC VGS.** The second simulation sweeps VGS from 0.8 V to 2.0 V in steps of 1 mV at 26 °C and at 28 °C and measures where the two drain currents cross.

## Figures

The figures and the two tables below were made by `python3 doc/characterisation_plots.py`, which reads a tables folder (by default build/tables) and writes the PNG files of doc/figures. The PNG files are generated, so the script is rerun after the tables change. The figures and tables of this note come from the tables that `nisot characterise` wrote on commit 1a1e972, at the corner named with each. The temperatures -40 °C and 125 °C lie between grid points and are interpolated.

![gm/ID against ID/W](figures/gm_over_id.png)

gm/ID of the nfet at `tt`, L = 10 um and 2 um, VDS = 3 V. The curves stop at 1 nA, below which gmin starts to show in the drain current. In this model gm/ID has a local maximum near 5 nA/um before it falls into strong inversion, and it comes within 10 % of 1/(n UT) only below about 1 pA/um. The bottom half works at 4.2 /V and a cascode finger at 13.0 /V.

![alpha against VGS](figures/alpha.png)

First-order alpha of the nfet at `tt`, 27 °C and VDS = 3 V. The open circles are the zero-temperature-coefficient points, and the filled ones are the design's devices. The bottom half sits 31 mV below its zero-TC point, where alpha is -0.089 mV/K. The cascode sits far below its own, at -0.998 mV/K.

![bulk current against VDS](figures/bulk_current.png)

Bulk current of the nfet at `tt`, L = 2 um and 27 °C, at the cascode's VGS and two higher gate voltages. At the cascode's VGS it is 0.06 uA at 4 V and 0.37 uA at 5 V, which is 1.5 % and 9 % of the 4 uA of a cascode finger.

### Zero-temperature-coefficient VGS

VGS in volts at 27 °C, VDS = 3 V and VSB = 0.

| corner | L = 1 um | L = 2 um | L = 5 um | L = 10 um | L = 20 um |
|---|---|---|---|---|---|
| `tt` | 1.267 | 1.253 | 1.279 | 1.277 | 1.277 |
| `ff` | 1.237 | 1.229 | 1.260 | 1.258 | 1.260 |
| `ss` | 1.298 | 1.278 | 1.299 | 1.295 | 1.294 |
| `sf` | 1.198 | 1.200 | 1.235 | 1.236 | 1.238 |
| `fs` | 1.338 | 1.307 | 1.323 | 1.317 | 1.316 |

### Design points

At 27 °C, VDS = 3 V and VSB = 0. The cascodes carry their body on their source, so VSB = 0 holds for them too.

| corner | bottom half VGS (V) | bottom half alpha (mV/K) | cascode VGS (V) | cascode alpha (mV/K) |
|---|---|---|---|---|
| `tt` | 1.245 | -0.089 | 0.895 | -0.998 |
| `ff` | 1.224 | -0.097 | 0.869 | -1.001 |
| `ss` | 1.267 | -0.080 | 0.922 | -0.994 |
| `sf` | 1.201 | -0.099 | 0.837 | -1.003 |
| `fs` | 1.290 | -0.079 | 0.953 | -0.993 |
