# otp_read

`otp_read` reads one fuse or OTP bit. The bit resistor R_bit lies between `vdd` and the pin `bit`, and a clocked comparator holds it against R_nominal. After the rising edge of `clk`, `dout` is 1 when R_bit is above the trip resistance R_trip and 0 when it is below, and `doutb` is its complement. The cell is a schematic in this release, made from designs/otp_read.toml by `nisot views` like the mirror cells, and its layout is for a later release.

| parameter | value |
|---|---|
| supply | 3.0 V to 5.5 V |
| temperature | -40 °C to 125 °C |
| bias current into `iin` | 20 uA |
| static supply current | about 92 uA: 20 uA into `iin`, 20 uA in the bit output, about 42 uA in the reference branch, about 10 uA in the preamplifier |
| R_nominal | 34590.86 ohm |
| decision time, from the 50 % point of the rising `clk` to either latch output through half the supply | at most 1 ns |
| `dout` and `doutb` valid, full swing and opposite | 1 ns after the rising `clk`, with no load on `dout` and `doutb` |

One inverter of 5 V devices (pfet 2/0.5 um, nfet 1/0.5 um) and 20 fF on each output was seen to miss 1 ns at 3.0 V. The later output reached 90 % or 10 % of the supply up to 1.61 ns after the 50 % point of `clk` (`ss` 125 °C), and 14 of the 15 points at 3.0 V missed 1 ns, against 0.87 ns unloaded at the same point. These were transient runs by hand in copies of the readpath bench's run folders on commit f251fdf, one read of each bit, with the passives paired as sign-off pairs them.

## Operation

The cell is a two-output cascode mirror, a tracking output, a reference resistor, a preamplifier, a StrongARM latch and an output latch.

The mirror's input branch (M1 and its cascode M3) takes the 20 uA bias. Its bit output (M2B, M2Bp and the cascode M4B) sinks I_bit from `bit`, and its reference output (M2R, M2Rp and M4R) sinks ratio × I_bit from `ref`, which RREF ties to `vdd`. The tracking output MT sinks I_MT from `ref` as well, so I_ref = ratio × I_bit + I_MT. The two drains sit at vdd - I_bit R_bit and vdd - I_ref R_ref, so they cross at

R_trip = R_ref I_ref / I_bit.

The preamplifier (MAB and MAR, with its tail MAT on the mirror's `bias`) compares the two drains continuously. The StrongARM latch compares the preamplifier's outputs when `clk` rises, and the output latch keeps the answer.

### The tracking output

MT has its gate on `iin` and its source on `track`, which RT ties to `vss`. It runs at about five times the current density of M3 (2.16 against 0.40 uA/um), so `track` sits near 1.06 V at `tt` 27 °C and falls a little with temperature, and MT sinks about V(track) / R_T (21.6 uA at `tt` 27 °C, 52 % of I_ref). RT is a `res_high_po` of the width of RREF, so R_ref / R_T does not move, and the trip becomes R_ref ratio + (R_ref / R_T) V(track) / I_bit. Only the first term follows the reference's passive corner and temperature, so the trip holds about half of the reference's spread. doc/readpath_study.md gives the reasoning, the attempts that led to it and the figures of MT.

Because I_MT does not scale with the bias, the trip now depends on the bias current into `iin`: at `tt` 27 °C it reads +4.2 % at 18 uA and -3.5 % at 22 uA (`python3 -m nisot read-balance --iin 18,20,22` on commit e24a83e). The bias must come from a source that does not follow `res_high_po`, since a bias that scales with that resistor takes the trip back to the plain reference's spread (doc/readpath_study.md, section "Bias current").

### Precharge and evaluation

While `clk` is low the latch is in precharge. MLRB, MLRR, MLXB and MLXR pull `one_n`, `zero_n`, `x_bit` and `x_ref` to `vdd`, the tail MLT is off, and the latch draws no current. Both inverter outputs are low, so the NOR latch holds `dout` and `doutb` from the last read. The drains and the preamplifier are static and settle during precharge.

When `clk` rises, MLT turns on and the input pair MLB and MLR discharges `x_bit` and `x_ref`. The side whose preamplifier output is higher discharges faster, and the cross-coupled pairs then regenerate, so exactly one of `one_n` and `zero_n` falls to `vss` while the other stays at `vdd`. `one_n` falls when R_bit is above R_trip. Its inverter sets the NOR latch, so `dout` goes to 1 and `doutb` to 0. The result stays valid through the next precharge until the next rising edge.

The decision is timed on the two complementary latch outputs and not on `dout`. `dout` does not move when a read gives the same bit as the one before, whereas one of `one_n` and `zero_n` falls in every read.

### Keeping the latch off the drains

A latch on the bare drains kicks them at the clock edge, and the drains recover slowly through R_bit and RREF, so the kick sets the trip (design review, row RP1). We put a preamplifier between the drains and the latch rather than input switches. It needs no second clock phase, it loads both drains with the same gate, and the latch kicks only its outputs. The latch's input devices MLB and MLR are of the least size (1/0.5 um), and the preamplifier's outputs carry the large gates of its loads, so the kick moves them little. What reaches the preamplifier's outputs comes back to the drains only through the gate-drain capacitance of MAB and MAR.

The preamplifier's loads are the diodes MAPB and MAPR with the cross-coupled pair MAXB and MAXR across them. At balance the two pairs carry the same gate voltage, so the cross-coupled pair's transconductance is 0.6 of the diodes' at every corner. The pair raises the gain without a hysteresis.

### Equal capacitance on the drains

The kit's model of `res_high_po` puts half of its poly-to-substrate capacitance at each end, so RREF loads `ref` with half of its own. The bit resistor is an ideal element of the testbench and has none. RDUM is a `res_high_po` of the same width with both ends on `bit`, so it adds only its capacitance, and its length of 23.98 um gives it the capacitance of half of RREF (1/50 um). In ngspice this is 2.760 fF on `bit` against 2.758 fF on `ref` at `tt`, and the same 0.08 % at `ff` and `ss`. The test `test_dummy_matches_the_reference_capacitance` holds the two to 0.2 % at `tt`, `ff` and `ss`. The cascodes M4B and M4R and the preamplifier's inputs are equal on both sides.

MT adds its drain capacitance to `ref`, which nothing on `bit` balances. The bench reads the trip at `tt` 27 °C 3.0 V within 0.010 % of R_nominal, the balance of the two drains at that point, so the difference stays within the bench's resolution.

The fuse and its wiring bring a capacitance of their own on silicon, which RDUM does not follow. It matters only through the kick, which the preamplifier keeps off the drains.

### The quad

Apart from MT, the trip depends only on the ratio of the two output currents. The outputs are therefore the pair that the quad protects. Each is split into two halves on one diagonal of the square: M2B upper left and M2Bp lower right, M2R upper right and M2Rp lower left. A linear gradient across the square then moves the mean temperature of both diagonals by the same amount, and the ratio holds to first order, as the mirror's Iout does in "Quad configuration for improved thermal design of a cascode current mirror". The input device M1 moves both outputs together and does not enter the ratio, so it is drawn whole (two fingers, as in the plain mirror) beside the quad. M3, M4B, M4R and MT each sit in their own isolated p-well over deep n-well with the body on the source, as 3 and 4 do in `cascode_quad`. RT and RREF form a matched pair of one width, and the layout should interleave them.

## Ports

| pin | direction | meaning |
|---|---|---|
| `iin` | input | the 20 uA bias current, drain and gate of M3, gate of MT |
| `bit` | inout | the bit resistor's lower end, drain of M4B |
| `clk` | input | low for precharge, the rising edge starts a read |
| `dout` | output | 1 when R_bit is above R_trip, held until the next rising edge |
| `doutb` | output | complement of `dout` |
| `vdd` | inout | supply, upper end of RREF and of the bit resistor, deep n-well |
| `vss` | inout | ground and substrate |

## Internal nets

| net | meaning |
|---|---|
| `bias` | gates of the mirror's lower devices and of MAT, drain of M1 |
| `mid_bit`, `mid_ref` | drains of the output halves, sources and bodies of M4B and M4R |
| `ref` | drains of M4R and MT, lower end of RREF |
| `track` | source and body of MT, upper end of RT |
| `amp_tail` | sources of the preamplifier's input pair |
| `amp_bit`, `amp_ref` | preamplifier outputs, at the drains of MAB and MAR |
| `latch_tail` | drain of the latch's tail MLT |
| `x_bit`, `x_ref` | drains of the latch's input pair |
| `one_n`, `zero_n` | latch outputs, both high in precharge; `one_n` falls for a 1, `zero_n` for a 0 |
| `one`, `zero` | inverted latch outputs, the set and reset of the NOR latch |
| `dout_stack`, `doutb_stack` | between the series pfets of each NOR gate |

## Devices

Every transistor is a `sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5` of one finger unless the table says otherwise, and every resistor is a `sky130_fd_pr__res_high_po`.

| device | kind | W/L (um) | why |
|---|---|---|---|
| M1 | nfet, 2 fingers | 20/10 | the two halves of an output drawn whole, so that each output carries the bias current |
| M3, M4B, M4R | nfet, 5 fingers | 50/2 | the mirror's cascodes, of the size that designs/cascode_quad.toml gives; M4R is ratio times as wide |
| M2B, M2Bp, M2R, M2Rp | nfet | 10/10 | the mirror's halves; M2R and M2Rp are ratio times as wide |
| RREF | res_high_po | 1/50 | 16.62 kohm, 0.69 V at 41.6 uA, so 0.1 % of R_nominal is 0.69 mV between the drains |
| RDUM | res_high_po | 1/23.98 | the capacitance of half of RREF |
| MT | nfet | 10/2 | tracking output, gate on `iin`, at about five times the current density of M3 |
| RT | res_high_po | 1/150 | sets the current of MT, 21.6 uA at `tt` 27 °C |
| MAB, MAR | nfet | 10/2 | preamplifier input pair, near weak inversion for its transconductance |
| MAT | nfet | 10/10 | a copy of a half on `bias`, 10 uA |
| MAPB, MAPR | pfet | 20/10 | diode loads, whose gates absorb the latch's kick |
| MAXB, MAXR | pfet | 12/10 | cross-coupled loads at 0.6 of the diodes |
| MLT | nfet | 4/0.5 | latch tail, gate on `clk` |
| MLB, MLR | nfet | 1/0.5 | latch input pair, the least kick |
| MLNB, MLNR, MLPB, MLPR | nfet, pfet | 2/0.5 | cross-coupled pairs |
| MLRB, MLRR, MLXB, MLXR | pfet | 1/0.5 | precharge |
| MVNB, MVNR, MVPB, MVPR | nfet, pfet | 1/0.5, 2/0.5 | inverters that give `one_n` and `zero_n` equal loads whatever the NOR latch holds |
| MQN1, MQN2, MQBN1, MQBN2, MQP1, MQP2, MQBP1, MQBP2 | nfet, pfet | 1/0.5, 4/0.5 | the NOR latch, pfets in series |

At 3.0 V a read of 2 R_nominal puts `bit` at 1.61 V, well above the 0.71 V compliance of the mirror's output (doc/datasheet.md).

## R_nominal and the current ratio

designs/otp_read.toml declares R_nominal once, as 34590.86 ohm. It is the balance of the two drains at `tt` 27 °C and 3.0 V, R_ref I_ref / I_bit from an operating point of the cell with the bit resistor at R_nominal itself. With the tracking output I_ref / I_bit is no longer the width ratio (2.081 at that point), so R_nominal is taken from the whole cell and not from RREF alone. `python3 -m nisot read-nominal` finds it by repeating the operating point until the value settles within 0.001 ohm, and the test `test_nominal_is_the_balance_at_tt` holds the declared value to the balance within 0.01 ohm. A change of RREF, RT, MT or the ratio must therefore come with a new R_nominal. The bench finds the trip at `tt` 27 °C at -0.010 % of this value at 3.0 V, and at +0.127 % at 5.5 V, where the drain of MT sits 2.5 V higher (signoff run on commit e24a83e).

The ratio of the design file is the width of the reference output over that of the bit output, 1 in this release. The reference output is drawn ratio times as wide as the bit output with the same fingers and L, so the loader refuses a ratio that puts a finger of 10 um outside the kit's bin of 7 um to 15 um (0.7 to 1.5). The tracking output is the optional section [tracking] of the design file, which names the output that MT drains, the gate net, MT's size and RT's model and size.

## The readpath bench

The `readpath` bench of signoff/nisot.toml runs the deck benches/readpath.sp, one ngspice process a point. Sign-off calls it through `python3 -m nisot readpath-bench` (nisot/readpath.py), which writes the run folder, runs the deck, replays its search from the log and judges the two reads. The bit resistor and the bias current are ideal elements of the testbench, and `clk` rises at 2 ns.

The deck includes three files from the folder that ngspice runs in:

| file | written by | holds |
|---|---|---|
| header.spice | signoff (`SIGNOFF_HEADER`), or the bench outside sign-off | model cards of the corner, `.temp`, `.param vdd`, and the seed of a mismatch sample |
| cell.spice | the bench, from `SIGNOFF_NETLIST` | the `otp_read` netlist |
| point.spice | the bench | `.param bias_ua`, `r_nominal` and `decision_ns` |

To run it by hand, let `nisot readpath-point` prepare a folder and run ngspice on the deck from there, for example at the hottest bias point of the row `trip_bias`:

```
python3 -m nisot readpath-point --corner ss --temp 125 --vdd 5.5 --iin 18
cd build/readpath/ss_125_5.5_iin_18
ngspice -b ../../../benches/readpath.sp
```

The search runs inside the deck's control script:

1. Both ends of the bracket, 0.6 and 1.4 R_nominal, are read. When they give the same bit the bracket holds no flip, and the run is void.
2. Bisection with `alter` on the bit resistor narrows the bracket to a quarter of 0.1 % of R_nominal.
3. The last bracket is the 0.1 % of R_nominal centred on it. Both its ends are read at the step, then again at half the step, and each must give the bit that the bisection found on its side. Any other bit voids the run.
4. Bits of 0.5 R_nominal and 2 R_nominal are read.

The bench prints `trip_error_pct` = 100 (R_trip - R_nominal) / R_nominal with R_trip the centre of the last bracket, and, for each of the two bits, whether it was read right and its decision time. A read is right when the latch output on the right side falls first, both latch outputs and both of `dout` and `doutb` are within 10 % of the supply of the rails and opposite at the sampling instant 1 ns after the edge, and the decision took at most 1 ns. Every read prints one line in the run's log, and the bench replays the search from those lines. A line out of place, a garbled or missing line, or a latch that does not resolve voids the run.

Before its first read the deck prints one settings line: the supply, the bias that the current source drives (read back from the source), R_nominal, and its own bracket, resolution, timing and read count. The bench voids a run whose settings differ from its own constants or from the point's supply and bias, so a deck that drives another current than the point asks for can't print a trip.

The largest step is 0.05 ns from the start to the sampling instant, and 0.5 ns after it. A pulse source `vgrid`, which drives nothing, has a corner every 0.05 ns up to just past the sampling instant and so sets the breakpoints. The runs at half the step take 0.025 ns throughout. The bench reads the largest step of each run from its time points, and a longer one voids the run. The run uses Gear integration and a relative tolerance of 1e-6. The trapezoidal rule rings after the clock edge, and with it the bits read within 0.02 % of the trip changed with the step in an earlier version of the cell.

The last bracket is centred on the bisection instead of being the bisection's own, because an end that falls within a few thousandths of a percent of the trip gives whichever bit the simulator's error picks. In an earlier version of the bench and of the preamplifier, whose last bracket was the bisection's own, the point `fs` 125 °C 3.0 V voided on such an end, 0.003 % from the trip.

The output latch would start from its metastable balance in the operating point, and its resolution then loads the latch outputs unequally. The testbench therefore holds `dout` at 0 with an initial condition (`.ic`), which fixes the initial solution and is then released. A `.nodeset` only guides the operating point, and left both outputs at 1.43 V at `tt` 27 °C 3.0 V in an earlier version of the bench. Each run also leaves readpath.log, readpath.md (every read) and readpath.json in its folder.

### Bias, samples and the sign-off environment

The bench takes the bias current from `SIGNOFF_IIN_UA` where the run sets it, which is only at the points of the row `trip_bias`, and from the design's 20 uA everywhere else. A bias that is not a positive finite number fails the run. The row `trip_mismatch` reaches the bench as a header that loads the kit's mismatch models with the sample's seed, and the bench records the sample number from `SIGNOFF_SEED`.

We found the variables below by running, under signoff 1.6c, a command bench that wrote its environment into its run folder, at all 166 points of `signoff run` and under `signoff sim` with a bias point and 40 samples. No other `SIGNOFF_` variable was set, and no variable holds a sample number besides the seed.

| variable | value | use in the bench |
|---|---|---|
| `SIGNOFF_CORNER` | name of the corner | recorded |
| `SIGNOFF_PROCESS`, `SIGNOFF_RES`, `SIGNOFF_CAP`, `SIGNOFF_HBT` | transistor and passive corners (`typ` where the corner sets none) | accepted and not used, since the header carries them |
| `SIGNOFF_VDD`, `SIGNOFF_TEMP` | supply and temperature (`27` under `signoff run`, `27.0` under `signoff sim`) | judged and recorded |
| `SIGNOFF_SEED` | the sample, 1 to 40, in a mismatch run; set and empty elsewhere | recorded as the sample |
| `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR` | corner header, netlist of the cells and run folder | read and written |
| `SIGNOFF_IIN_UA` | the bias of a row with `iin_ua` in its `at`, and only there | the bias current |

Any other `SIGNOFF_` variable fails the run as a parameter of sign-off that the bench does not use, and so does a missing one of those that the bench reads. Signoff also points `SPICE_USERINIT_DIR` at its own .spiceinit (one thread) and sets `OMP_NUM_THREADS=1`.

Each record (readpath.json) holds:

| key | meaning |
|---|---|
| `corner`, `temp`, `vdd` | the point |
| `iin_ua` | the bias that the deck drove, in uA |
| `sample` | the mismatch sample, or null in a run without mismatch |
| `trip_error_pct`, `r_trip_ohm` | the trip |
| `cpu_s` | CPU time of the ngspice process |
| `reads` | for each of the two bits, whether it was right, its decision time and the reason when wrong |

### Checks in CI

| check | where | what fails it |
|---|---|---|
| `trip_resistance`, `trip_mismatch`, `trip_bias` | stretch rows of the specification, `signoff run` | printed only; they gate nothing |
| read decisions | `make readcheck`, in `make test` after `signoff run` | a wrong bit or a decision time over 1 ns at any of the 166 points |
| points and records | `make readcheck` | a missing record, a record at a point that no row names (among them a bias other than its row's), two records of one point, a record whose trip differs from the value that sign-off recorded, a point of `trip_mismatch` whose 40 samples all read one trip, a point of `trip_bias` whose two biases read one trip, a garbled or missing input |
| the bias reaches the cell | `test_trip_follows_the_bias_as_the_balance_does` in pytest | the bench's trip at 18 uA or 22 uA moving from the one at 20 uA by more than 0.12 % other than the operating-point balance does, at `tt` 27 °C 3.0 V |
| RP1 | `test_trip_agrees_with_branch_currents` in pytest | R_trip more than 1 % from R_ref I_ref / I_bit of an operating point with the bit resistor at R_trip, at `tt` 27 °C, 3.0 V and 5.5 V |
| `swapped_sense_inputs` | `[[fault]]` in signoff/nisot.toml | must make `python3 -m nisot readpath-point` (one point, `tt` 27 °C 5.5 V) print "read decision is wrong" |

The read decisions are the project's own check and not `[[goal]]` bounds, because a goal bounds a figure of the whole run. For a bench those are only the worst value of each specification row (`spec.trip_resistance.schematic`). A goal on `readpath.read_low_right` made signoff 1.6c answer that the run measured no such figure.

`make readcheck` (nisot/readcheck.py) takes the points of the three read path rows from the limits file, with the design's 20 uA where a row sets no `iin_ua` and the typical corner for a row with samples. It keys every record on corner, temperature, supply, bias and sample. A bench that ignores the bias therefore leaves three records at each 20 uA point of `trip_bias` and none at 18 uA and 22 uA, and fails (design review, row PR3). For a point without samples the record's trip must equal the value that sign-off recorded in spec/values.csv, so that the check reads only the run just made. Sign-off records only the statistic of a mismatch row, so for a sample the check asks that sign-off recorded `trip_mismatch` at that point over 40 samples, and ties the record to the run only through its folder, which every signoff run empties first. It neither recomputes mean ± 3 sigma nor judges it against the limit, which is sign-off's part.

## Results

The tables come from `signoff run signoff/nisot.toml` (signoff 1.6c, SIGNOFF PASS) on commit a22f356, run whole on 2 cores, and `make readcheck` after it (PASS at 166 points), on the schematic netlist. Every read of every point, sample and bias point was right, with decision times from 0.066 ns to 0.208 ns. The decision times of the two bits agree within 1 ps at the 46 points without samples and within 2.5 ps in every sample, because both bits saturate the preamplifier, so the table gives the later one. The CPU column is the ngspice process of the point alone.

| corner | temperature (°C) | VDD (V) | trip_error_pct (%) | decision time (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | -40 | 3.0 | +0.244 | 0.123 | 7.3 |
| tt | -40 | 5.5 | +0.361 | 0.073 | 8.8 |
| tt | 27 | 3.0 | +0.010 | 0.145 | 5.4 |
| tt | 27 | 5.5 | +0.127 | 0.086 | 6.9 |
| tt | 125 | 3.0 | +0.889 | 0.181 | 4.7 |
| tt | 125 | 5.5 | +1.006 | 0.112 | 10.0 |
| ff | -40 | 3.0 | -7.939 | 0.110 | 6.0 |
| ff | -40 | 5.5 | -7.822 | 0.067 | 5.0 |
| ff | 27 | 3.0 | -8.506 | 0.129 | 5.8 |
| ff | 27 | 5.5 | -8.350 | 0.080 | 5.4 |
| ff | 125 | 3.0 | -8.193 | 0.161 | 5.0 |
| ff | 125 | 5.5 | -8.018 | 0.104 | 5.0 |
| ss | -40 | 3.0 | +7.705 | 0.136 | 6.2 |
| ss | -40 | 5.5 | +7.822 | 0.078 | 5.4 |
| ss | 27 | 3.0 | +7.725 | 0.162 | 5.6 |
| ss | 27 | 5.5 | +7.842 | 0.093 | 5.4 |
| ss | 125 | 3.0 | +9.053 | 0.203 | 7.9 |
| ss | 125 | 5.5 | +9.189 | 0.120 | 7.4 |
| sf | -40 | 3.0 | -1.748 | 0.107 | 6.2 |
| sf | -40 | 5.5 | -1.631 | 0.066 | 5.5 |
| sf | 27 | 3.0 | -1.924 | 0.126 | 5.3 |
| sf | 27 | 5.5 | -1.787 | 0.078 | 6.1 |
| sf | 125 | 3.0 | -1.006 | 0.158 | 6.3 |
| sf | 125 | 5.5 | -0.850 | 0.101 | 6.8 |
| fs | -40 | 3.0 | +2.256 | 0.140 | 6.3 |
| fs | -40 | 5.5 | +2.373 | 0.080 | 5.3 |
| fs | 27 | 3.0 | +1.924 | 0.166 | 6.4 |
| fs | 27 | 5.5 | +2.061 | 0.095 | 6.1 |
| fs | 125 | 3.0 | +2.725 | 0.208 | 4.7 |
| fs | 125 | 5.5 | +2.881 | 0.125 | 5.4 |

The trip lies between -8.506 % (`ff` 27 °C 3.0 V) and +9.189 % (`ss` 125 °C 5.5 V), and meets the stretch row's ±15 % at every point. What is left is the reference's passive spread at about half weight (-8.5 % at `ff` and +7.7 % at `ss`, 27 °C), and the tracking output takes out most of the temperature part (`tt` reads +0.244 % at -40 °C and +0.889 % at 125 °C, 3.0 V). The supply moves the trip by +0.12 % to +0.18 % from 3.0 V to 5.5 V. At `tt` 27 °C 3.0 V the trip sits on R_nominal itself, so the first bisection step there falls either way: this run reads +0.010 % where commit e24a83e read -0.010 %, one step of the search apart. doc/crossings.md gives the trip with the passives of the other extreme, within ±8.9 %. The plain reference of commit 4fb3a7f read -16.24 % to +19.46 % and missed at four points (doc/readpath_study.md).

### Mismatch

The row `trip_mismatch` ran 40 fixed-seed samples at `tt` and 3.0 V. Sign-off's statistic, mean ± 3 sigma of the trip:

| temperature (°C) | mean - 3 sigma (%) | mean + 3 sigma (%) | 3 sigma (%) |
|---|---|---|---|
| -40 | -1.625 | +2.204 | 1.915 |
| 27 | -1.788 | +1.931 | 1.860 |
| 125 | -0.927 | +2.871 | 1.899 |

The mean follows the corner trip of the same point, and 3 sigma is close to 1.9 % at every temperature. It comes from the comparator's offset, the ratio of the quad's two outputs and MT against M3.

### Bias current

The row `trip_bias` ran the bench with the bias 10 % off:

| corner | temperature (°C) | VDD (V) | trip_error_pct at 18 uA (%) | at 20 uA (%) | at 22 uA (%) |
|---|---|---|---|---|---|
| ss | -40 | 3.0 | +12.549 | +7.705 | +3.682 |
| ss | -40 | 5.5 | +12.666 | +7.822 | +3.779 |
| ss | 125 | 3.0 | +12.861 | +9.053 | +5.869 |
| ss | 125 | 5.5 | +13.018 | +9.189 | +5.986 |
| ff | -40 | 3.0 | -3.447 | -7.939 | -11.670 |
| ff | -40 | 5.5 | -3.311 | -7.822 | -11.572 |
| ff | 125 | 3.0 | -4.775 | -8.193 | -11.084 |
| ff | 125 | 5.5 | -4.561 | -8.018 | -10.947 |

The trip falls with the bias, because MT's current does not scale with it (section "The tracking output"). The row holds at every point, from -11.670 % (`ff` -40 °C 3.0 V, 22 uA) to +13.018 % (`ss` 125 °C 5.5 V, 18 uA).

`python3 -m nisot bias-tolerance` on commit 2aab92d wrote doc/data/bias_tolerance.json. It searches, on the operating-point balance, the bias at which the trip leaves ±15 % at each point of the row `trip_bias`, and runs the bench at the two ends it finds. The trip stays within ±15 % from 17.168 uA to 24.117 uA (-14.2 % to +20.6 % of 20 uA). The low end is set by `ss` -40 °C 5.5 V, where the bench reads +15.010 %, and the high end by `ff` -40 °C 3.0 V, where it reads -14.990 %. Both agree with the balance within the bench's 0.1 % resolution. At both ends we ran `nisot read-balance` at all five corners, -40, 27 and 125 °C, and 3.0 and 5.5 V on the same commit. No point reads beyond ±14.999 %, and the nearest outside the row are `ff` 27 °C 3.0 V (-14.887 % at 24.117 uA) and `ss` 27 °C 5.5 V (+14.369 % at 17.168 uA).

### The trip as quoted

We add the largest 3 sigma of mismatch (1.915 %) to the worst corner, as a designer quotes the trip:

| bias | worst corner (%) | with 3 sigma of mismatch (%) | stretch row |
|---|---|---|---|
| 20 uA | -8.506 to +9.189 | -10.421 to +11.104 | ±15 % |
| 18 uA to 22 uA | -11.670 to +13.018 | -13.585 to +14.933 | ±15 % |

The read path holds ±15 % with the bias within ±10 % and 3 sigma of mismatch, with 0.07 % to spare at `ss` 125 °C 5.5 V and 18 uA. Mismatch is sampled at `tt` only, as the specification asks, so the sum assumes the same sigma at `ss` and `ff`. The bias window of doc/data/bias_tolerance.json leaves nothing for mismatch. With 3 sigma set aside, the bias must stay within ±10 % (18 uA to 22 uA), and the low end then has 0.07 % to spare.

## Least precharge time

A read that follows a read of the opposite bit must wait until the cell has forgotten the old bit. While `clk` is low, `bit` must move from the old bit's voltage to the new one through the bit resistor and the drain capacitance, the preamplifier's outputs must follow, and the latch pulls `one_n`, `zero_n`, `x_bit` and `x_ref` back to `vdd`. The least precharge time is the shortest low time of `clk` after which the new bit is read right. We find it for a read of 0.5 R_nominal after one of 2 R_nominal (low after high) and the reverse (high after low), and it holds for those two bits only. A bit 10 % either side of the trip, read after a bit of the opposite extreme, reads wrong at these times, and a bit nearer the trip needs longer still.

### The precharge bench

`python3 -m nisot precharge` runs benches/precharge.sp at four points, one ngspice process a point with one thread, two at a time. Each run folder under build/precharge/ holds the deck, the corner header, the cell netlist and the short parameter file precharge_params.spice, so `ngspice -b precharge.sp` runs it again by hand. Every cycle of the bench is one transient:

1. `clk` rises at 2 ns, and the old bit is read from the operating point.
2. `clk` stays high for 2 ns, twice the decision time, and falls.
3. The next bit is selected at that falling edge. The bit resistor is a conductance source of the testbench that steps from the old bit to the new one over the 0.1 ns fall time of `clk`.
4. After the precharge time, `clk` rises again and the new bit is read.

Both reads are judged by the rules of the readpath bench (section "The readpath bench"), and the old bit must read right. The control script bisects the precharge time from a bracket of 1 ns to 300 ns, first for low after high and then for high after low. When both ends of the bracket read alike, the run fails. The bisection goes on to 0.125 ns, and the last bracket is the 0.5 ns centred on it, read at the step and again at half the step. Its low end must read wrong and its high end right both times, and the high end is the least precharge time. A last cycle of each order at the larger of the two times gives the supply current. The bench replays the search from the log, judges every read again with `readpath.judge_read` and fails on any read out of place, a verdict of the deck that the rules do not share, a garbled line or an ngspice error.

The resolution of 0.5 ns is under 1 % of every least precharge time found and ten steps of the simulator. The largest step is 0.05 ns over the whole cycle, both clock edges and the precharge included, and 0.025 ns for the half-step reads. The run uses Gear integration and a relative tolerance of 1e-6, as the readpath bench does.

The output latch is held at 0 by an initial condition for the operating point. A nodeset, as the readpath bench had before, leaves `dout` and `doutb` both at 1.42 V in the operating point at `ss` -40 °C 3.0 V, with about 80 uA through the NOR gates, and the static current would read 170 uA instead of 91 uA.

### Results

The table comes from `taskset -c 2,3 python3 -m nisot precharge` on commit ca72164, which wrote doc/data/precharge.json. The passives follow each corner as sign-off pairs them. The static current is the supply current of the operating point with `clk` low, the larger of the two bits, and includes the 20 uA bias. The mean current is taken over one read cycle, from a falling edge of `clk` to the next, at the least precharge time and 2 ns high, the larger of the two orders. The CPU column is the ngspice process of the point alone, and the whole command took 78 s on 2 cores.

| corner | temperature (°C) | VDD (V) | low after high (ns) | high after low (ns) | least precharge (ns) | static current (uA) | mean current (uA) | period (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 3.0 | 65.74 | 68.15 | 68.15 | 90.9 | 94.3 | 70.15 | 39.9 |
| ff | 125 | 3.0 | 64.50 | 62.02 | 64.50 | 91.9 | 96.2 | 66.50 | 35.7 |
| sf | 125 | 3.0 | 71.88 | 71.15 | 71.88 | 89.0 | 92.6 | 73.88 | 36.6 |
| fs | -40 | 3.0 | 58.52 | 60.41 | 60.41 | 93.5 | 97.6 | 62.41 | 36.5 |

A read of the opposite bit needs up to 71.9 ns of precharge at these points (`sf` 125 °C), and a read cycle of 73.9 ns. The drains are not what takes the time. The bench logs when `bit` crosses `ref`, which it does 1.1 ns to 2.1 ns after the bit changes. `one_n` is back at 90 % of `vdd` 0.39 ns after the falling edge (`ss` -40 °C 3.0 V, a transient run by hand in a copy of the run folder). The rest is the preamplifier. Its falling output must be pulled from `vdd` to below the other output by the 10 uA of the tail alone, and each output carries the gates of a diode load and a cross-coupled load (320 um² of gate together), chosen large to absorb the latch's kick. A shorter cycle would have to come from a smaller load gate or a larger tail.

The answer does not depend on the step or on the high time. At `ss` -40 °C 3.0 V the whole search was run again by hand in a copy of the run folder, once with the step at 0.025 ns and once each with `clk` high for 1 ns and for 5 ns, and all three gave 65.74 ns and 68.15 ns again.

### Hand check

At `ss` -40 °C 3.0 V, high after low, the read waits for two things in turn. The drain settles through the resistance and the capacitance on `bit` until it crosses `ref`, which is the sign that the preamplifier needs in these runs without mismatch. Then the tail current slews the falling preamplifier output (`amp_ref`) from `vdd` to the low level of the other output. The resistance and both capacitances come from small-signal runs of the cell (`precharge.hand_estimate`), the charge on `amp_ref` from 13 small-signal analyses with that node forced along its swing.

| quantity | value |
|---|---|
| R on `bit`: 2 R_nominal in parallel with the cascode and the preamplifier input | 69.09 kohm |
| C on `bit`, mean of the operating points of both bits | 76.2 fF |
| drain step from 0.5 to 2 R_nominal, and from the new level to `ref` | 1.036 V, 0.638 V |
| drain time, R C ln(1.036 / 0.638) | 2.56 ns (the simulated crossing is at 2.08 ns) |
| swing of `amp_ref`, from `vdd` to the low level | 1.654 V |
| charge on `amp_ref` over the swing | 0.674 pC (0.41 pF on average) |
| tail current of MAT | 9.96 uA |
| slew time, charge over tail current | 67.7 ns |
| hand estimate | 70.2 ns |
| simulated | 68.15 ns |
| ratio | 1.03 |

The drain time alone would put the least precharge time 27 times too short. The slew estimate neglects two effects that act in opposite directions. The outputs cross before `amp_ref` reaches the low level, because `amp_bit` rises meanwhile, and the cross-coupled load MAXR still supplies part of the tail current while `amp_bit` is low. Its 3 % agreement is therefore closer than the model deserves, and a factor of 2 in the capacitance, the current or the swing would still fall far outside the band of 0.7 to 1.4 that the test holds.

### Tests

tests/test_precharge.py takes about 8 s of CPU. It runs the bench's own deck on the behavioural stand-in with a capacitance on `bit`, where the least precharge time of either order must bracket the RC crossing of the drain, once with each order the slower. Synthetic logs place the boundary on either side of a bisection read and at either end of the bracket, and the tests fail a bisection that stops early or runs on, a bracket without a change, a changed read on the last bracket, a verdict of the deck that the read rules do not share, a wrong read of the old bit, a step over the limit, a missing or garbled log and an ngspice error. `test_hand_check_of_the_least_precharge_time` runs the hand estimate again and holds it to doc/data/precharge.json within the band. At the same point the static current must equal the sum of the bias, the bit and reference branches of an operating point and the tail of MAT within 0.5 % (90.83 uA against 90.85 uA), and the mean current must lie between the static current and the static current plus the charge of one swing of `amp_ref` over the period (94.27 uA between 90.85 uA and 100.46 uA). The search itself runs outside CI. `test_readpath_bench_starts_with_the_output_latch_at_zero` holds the initial solution of the readpath bench's deck to `dout` at 0. It stood as a strict xfail while the deck used a nodeset, which gave both outputs at 1.43 V at `tt` 27 °C 3.0 V.

## Not yet covered

- Mismatch is simulated at `tt` only, as the row `trip_mismatch` asks. At `ss` and `ff`, where the corner trip is largest, the quoted trip assumes the same sigma.
- The bias source is ideal. The bias window above holds only for a source that does not follow `res_high_po` (doc/readpath_study.md, section "Bias current").
- The least precharge time is found for reads of 0.5 and 2 R_nominal at four points at 3.0 V, and 5.5 V and the other points of the corners are not run. A bit near the trip gives the preamplifier less overdrive. At each of the four points, with `clk` low for 72.3756 ns (the longest least precharge time plus 0.5 ns) and high for 2 ns, a bit at 0.9 times the trip read after 2 R_nominal and a bit at 1.1 times the trip read after 0.5 R_nominal both returned the old bit. These bits needed 99 ns to 166 ns of precharge, and bits at 0.97 and 1.03 times the trip needed 191 ns to 460 ns (`sf` 125 °C the longest). These were runs by hand of the precharge bench in copies of its run folders on commit f251fdf, with the two bits and the bracket changed and the trip of the readpath bench at each point.
- The layout, and with it the wiring capacitance on the latch nodes and the drains.
