# NISOT

NISOT sizes an NMOS cascode current mirror on sky130 with temperature gradients built into the sizing, lays its bottom pair out as a cross-coupled quad, and proves the block over corners, mismatch and gradients, clean in DRC and LVS and after extraction. It is meant for fuse and OTP read paths that sit beside hot output drivers.

The mirror is the cascode mirror of "Quad configuration for improved thermal design of a cascode current mirror". The two bottom devices are each split into two halves on the corners of a square (1 and 2 in the upper row, 2' and 1' below), and the cascodes 3 and 4 each sit in their own isolated p-well over deep n-well with the body on their source. Every device is a `sky130_fd_pr__nfet_g5v0d10v5`, and the block runs from 3.0 V to 5.5 V.

The PMOS variant of stage 2 mirrors the topology for a sourcing output. Its halves are `sky130_fd_pr__pfet_g5v0d10v5` devices with their sources and their shared n-well at `vdd`, and each pfet cascode sits in its own n-well tied to its source. A pfet diode stack leaves no input headroom at 3.0 V, so the input branch is self-biased: the gates of 3 and 4 sit at `iin`, and a `res_high_po` (R1) from `iin` up to the net `gate` drives the gates of 1 and 2. The input current flows out of `iin` into a sink, and Iout flows out of `iout`.

| cell | state |
|---|---|
| `cascode_quad` | sized by `nisot size` (doc/sizing.md); schematic, netlist and Magic layout; clean in DRC and LVS, and every row met after extraction, the gradient row included (doc/datasheet.md) |
| `cascode_plain` | the paper's plain cascode mirror from the same design file, with 1, 2, 3 and 4 on a square; schematic, netlist and Magic layout; clean in DRC and LVS (doc/layout.md); held against the quad in doc/gradient_study.md |
| `otp_read` | schematic and netlist from designs/otp_read.toml, with the mirror's devices; the `readpath` bench (benches/readpath.sp) at every corner, over 40 mismatch samples and with the bias 10 % off (doc/otp_read.md), and the trip study that led to its tracking output (doc/readpath_study.md); its layout is for a later release |
| `cascode_quad_pmos` | the PMOS quad, sized by `nisot size` (doc/sizing_pmos.md); schematic, netlist and Magic layout from designs/cascode_quad_pmos.toml; clean in DRC and LVS, and every row of signoff/nisot_pmos.toml but the gradient row met after extraction (doc/layout.md) |
| `cascode_plain_pmos` | the plain PMOS mirror from the same design file, with 1, 2, 3 and 4 on a square; schematic, netlist and Magic layout; clean in DRC and LVS (doc/layout.md) |

## Stages

The work runs in four stages, and one release is cut when all four stand (doc/releases.md).

| stage | contains | state |
|---|---|---|
| 1 | the NMOS quad and plain mirror, the tool, the OTP read path on the schematic | ended (`signoff run signoff/nisot.toml --release` on commit 0224bf9, SIGNOFF PASS) |
| 2 | the PMOS variant and its plain mirror | under construction |
| 3 | the laid-out read path | not started |
| 4 | a second fuse-sense topology | not started |

## Tools

| tool | used for |
|---|---|
| ngspice | every simulation |
| xschem | schematics, and the netlists made from them |
| Magic | the layout, its DRC and its extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck, and the pictures of the layouts in doc/datasheet.md and doc/layout.md |
| `signoff` | the project's sign-off |
| Python 3.11 with numpy and scipy | the tool itself |
| matplotlib (the optional extra `plot`) | the figures of doc/characterisation.md, doc/datasheet.md and doc/layout.md, made by doc/characterisation_plots.py, doc/datasheet_plots.py and doc/layout_pmos_plots.py |

The sky130A kit must lie under `$PDK_ROOT`. `signoff run signoff/nisot.toml` runs the kit's DRC, LVS, extraction and the project's benches on the extracted netlists at every corner, and holds each figure against the locked specification table. Its last line is the verdict, and only SIGNOFF PASS means that the block is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`signoff run signoff/nisot_pmos.toml` judges the two PMOS cells against their own locked table, signoff/nisot_pmos.limits.toml. Its benches are benches/dc_pmos.sp and benches/mc_pmos.sp. They sink the input current from `iin` with an ideal source, force `iout` with a voltage source and take Iout as the current out of `iout`. The window of the systematic error and Rout is Vout from 0 V to VDD - 1.5 V, the compliance is VDD less the highest Vout up to which Iout stays within 1 % of its value at Vout = V(iin), the input headroom is V(iin), and the mismatch row is taken at Vout = 0.5 V. A point at which V(iin) lies at or below 0 V voids the run, since the mirror can't carry the input current there. Both PMOS cells are laid out by nisot/pmos_layout.py and extracted with `parasitics = "rc"`, and the rows are held on the extracted netlist of the quad. The gradient row has no PMOS bench yet.

The PMOS design is sized by `nisot size` (designs/cascode_quad_pmos.toml, doc/sizing_pmos.md), doc/model.md gives its rows on the schematic from `signoff sim --schematic` and its proof, and doc/layout.md its layouts and the rows after extraction. The design of finding PR1 of the design review stays in tests/cases/pmos_pr1.toml for the tests that need its figures.

## Use

On a fresh machine with the tools above, these two commands do all the set-up:

```
make          # views, layout, device tables, the short benches at tt, a summary table
make test     # the same builds, pytest, the ring and well checks, signoff run of both configurations, then make readcheck
```

`nisot views [DESIGN ...] --root DIR` writes the xschem schematic and the SPICE netlist of the quad and of the plain mirror of each design file (by default designs/cascode_quad.toml), and the schematic and netlist of `otp_read` from designs/otp_read.toml (`--read`), drawn with the devices of the one nmos design given. It writes the Magic Tcl of every mirror cell, from the nmos generator (nisot/nmos_layout.py) or the pmos one (nisot/pmos_layout.py) on the drawing layer (nisot/drawing.py). `make refresh` writes the committed copies, and DEVELOPERS.md says how the locked specification is copied in. `make layout` runs Magic on the Tcl and writes build/layout/CELL.gds for the four mirror cells, and doc/layout.md describes the layouts.

The Makefile takes these variables:

| variable | default | used by |
|---|---|---|
| `DESIGN` | designs/cascode_quad.toml | `views`, `refresh` |
| `DESIGN_PMOS` | designs/cascode_quad_pmos.toml | `views`, `refresh` |
| `READ` | designs/otp_read.toml | `views`, `refresh`, `readcheck` |
| `CONFIGS` | `nisot nisot_pmos` | `signoff`, one `signoff run` a configuration |
| `JOBS` | 2 | `tables` |
| `RUN_COMMIT` | none | `figures`, `datasheet` (the commit of the last `signoff run signoff/nisot.toml`) |
| `RUN_COMMIT_PMOS` | `RUN_COMMIT` | `figures`, `datasheet` (the commit of the last `signoff run signoff/nisot_pmos.toml`) |

`nisot characterise` (run by `make tables`) sweeps `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` at the five corners in batch ngspice, measures `sky130_fd_pr__res_high_po` at the same corners and temperatures, and writes the tables to build/tables, which are never committed. `JOBS` sets how many ngspice processes run at a time (2 by default). doc/characterisation.md describes the tables, the alpha fit and their hand checks. `nisot twotemp` (run by `make twotemp`, and by pytest) holds the gate offset of the alpha fit against one device simulated at two global temperatures, at the bias of each device of the design, at every corner. Its shifted cases go through the gradient bench's offset writer, on a one-transistor cell of the design's polarity.

`nisot size` (run by `make size`) sizes the mirror on the device tables: it takes the smallest layout on the finger grid that meets every binding row of the specification with a margin of its own, at every corner, temperature and supply, and writes designs/cascode_quad.toml and the report doc/sizing.md, and with the pmos limits designs/cascode_quad_pmos.toml and doc/sizing_pmos.md. The model behind it is described in doc/model.md, and `nisot proof` holds each of its predictions against ngspice on the schematic netlist at five corners. The committed design is the output of `nisot size`, and pytest runs the sizing again and compares.

The gradient row of sign-off is measured by `nisot gradient-bench`, which `signoff run` calls on the extracted quad at every corner, temperature and supply. It reads each transistor's position from the layout, gives it the temperature of a linear field that spans 10 °C across the four halves, applies that as a gate offset from the tables, and prints the worst change of Iout over eight directions. `make study` (`nisot gradient`) runs the same machinery on both extracted layouts for Tables I and II of the paper, at 10 °C and 1 °C, and writes doc/gradient_study.md.

doc/datasheet.md is written by `nisot datasheet` from the last signoff run of each configuration, with figures made by doc/datasheet_plots.py from the same runs (`make figures datasheet RUN_COMMIT=... RUN_COMMIT_PMOS=...`, DEVELOPERS.md).

Sign-off keeps only the worst trip of the `readpath` bench, so `make readcheck` (`nisot readcheck`) holds the read decisions of `otp_read` at every point of the run just made: the 30 corner points of `trip_resistance`, the 120 samples of `trip_mismatch` and the 16 bias points of `trip_bias`. It keys each record on corner, temperature, supply, bias and sample, so a bench that ignores the bias or a mismatch row whose samples all agree fails it. It is the project's own check rather than a `[[goal]]`, because a goal bounds only the figures of the whole run, and for a bench those are the worst value of each specification row (doc/otp_read.md, section "Checks in CI").

`nisot read-nominal` prints R_nominal of `otp_read`, the balance of its two drains at `tt` 27 °C and 3.0 V, and `nisot read-balance` the balance at any corner, temperature, supply and bias current. `nisot trip-resistors` runs the kit's resistors at the corners and prints the windows that a current ratio must keep (doc/readpath_study.md). The `readpath` bench is the deck benches/readpath.sp, which runs by hand in ngspice in a folder that holds the corner header, the cell netlist and a short parameter file (doc/otp_read.md, section "The readpath bench"). `nisot readpath-point` prepares such a folder and runs the bench at one point outside sign-off, its `--iin` sets the bias current and its `--passive` takes the resistors and capacitors of another passive corner. `nisot bias-tolerance` finds the bias window over which the trip holds the row `trip_bias`, outside CI, and writes doc/data/bias_tolerance.json. `nisot precharge` runs benches/precharge.sp at four crossings of the corners outside CI, and writes the least precharge time between reads of 0.5 and 2 R_nominal and the supply current to doc/data/precharge.json (doc/otp_read.md, section "Least precharge time"). doc/crossings.py runs it and the dc bench once at the crossings of the corners, outside CI, for doc/crossings.md.

Three commands of the tool read the layout and extraction products:
- `nisot ringcheck GDS` (run by `make ringcheck`) fails when a transistor on the substrate, or an n-well that touches no deep n-well, lies outside a closed p+ tap ring, which the kit's DRC and LVS do not see.
- `nisot wellcheck GDS` (run by `make wellcheck`) fails unless every deep n-well and the n-taps over it are on the net of the `vdd` pin, and every other n-well is on the net of the sources of its pfets. No device terminal lies on `vdd` in the NMOS cells, so LVS passes a floating deep n-well.
- `nisot wiring NETLIST` lists the wiring resistance from both channel ends of every transistor to its net's named node, from a netlist extracted with `parasitics = "rc"` (for example build/extracted/cascode_quad.spice from `signoff extract signoff/nisot.toml cascode_quad`).

## Open items

signoff/pending lists every row that is not met yet and every part of the requirements that is not built yet, with its reason. CI prints it on every run, and no release is cut while it holds a row.

## CI

`.ci/run` installs what is missing (make, patch and git from apt, the Python packages from the project's own pyproject.toml), builds every view, layout and device table from source, prints signoff/pending and runs `make test`. The `signoff` target of `make test` runs `signoff run signoff/nisot.toml` and then `signoff run signoff/nisot_pmos.toml`, each whole and each followed by its wall time, and runs the second even when the first fails. CI fails when pytest, the ring check, the well check, either `signoff run` or the read-decision check fails, and prints the wall time of each step. It passes with an empty HOME.

The times below come from `.ci/run` on a clean clone of commit baa8f4e, held to 2 cores with `taskset -c 6,7` and run with an empty HOME; it passed (exit 0). Other jobs ran on the machine's other cores meanwhile. `signoff run signoff/nisot.toml` ended with SIGNOFF PASS and `signoff run signoff/nisot_pmos.toml` with SIGNOFF OPEN, whose one open item (the pmos gradient row) stands in signoff/pending. The clone lay beside the locked specification, so its lock check compared the copy with the lock and passed.

| step | wall time (2 cores) |
|---|---|
| install (packages already in pip's cache) | 6 s |
| views | 1 s |
| layout (four cells) | 3 s |
| tables: `nisot characterise`, fifteen ngspice processes two at a time (the two fets and `res_high_po` at five corners) | 204 s |
| pending | 0 s |
| test: views, layout, pytest (269 s, 1439 passed and 13 strict xfails), ring and well checks over four cells, `signoff run signoff/nisot.toml` (623 s, of which spec 509 s and faults 114 s), `signoff run signoff/nisot_pmos.toml` (105 s, with the pmos layouts and five faults), `make readcheck` (166 points) | 1002 s |

The whole run took 20.3 minutes. The tables step varies from run to run on this machine: on the same 2 cores it has taken 169 s to 334 s. Its limit is 6 minutes on 2 cores. Within the spec check of the first configuration, the `readpath` bench's 166 points took 810 s of CPU on commit 10e1743 (the sum of the `cpu_s` of the records).

Every package that the requirements name is served, so no stand-in is used. The KLayout Python module comes from pip as the package `klayout`.
