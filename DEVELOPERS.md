# Working on NISOT

## The locked specification

The corners and the rows of the specification are locked outside the project. The project keeps an equal copy, which `signoff run` compares with the lock on every run. After the lock changes, copy it again from the folder that holds the project's checkout and commit the copy:

```
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
```

`signoff lock` must print LOCK PASS. The limits file is never edited by hand, and no limit is eased.

## The design file

designs/cascode_quad.toml is written by `nisot size` (`make size`) from the device tables and the locked limits, together with doc/sizing.md, and designs/cascode_quad_pmos.toml from the pfet and resistor tables and signoff/nisot_pmos.limits.toml, together with doc/sizing_pmos.md. `make size` writes both. Tests run both sizings again and compare (about 57 s and 75 s on one core), so after any change to the model, the sizing or the tables run `make size`, then `make refresh`, and commit the design files, the reports and the views.

A design file that `nisot size` has not written yet takes its cell, polarity, input current and finger width from the file given with `--design`. The pmos design was first written that way and then sized again from itself, so its report names designs/cascode_quad_pmos.toml.

The PMOS views are made from tests/cases/pmos_pr1.toml until `nisot size` writes the PMOS design file. It is a hand-made design with the sizes of finding PR1 of the design review: halves of 10/10 um, cascodes of 50/2 um and R1 of W = 1 um and L = 22.69 um, which is 7.75 kOhm at `tt` 27 °C with 20 uA through it. Once the sized file exists, `DESIGN_PMOS` in the Makefile and `PMOS_DESIGN` in tests/conftest.py name it, and `make refresh` writes the PMOS views again from it. The same holds after any change to the PMOS design file.

designs/otp_read.toml is not written by `nisot size`. It holds the read path's own devices and takes the mirror's devices from designs/cascode_quad.toml. Its `r_nominal_ohm` is the balance of the two drains at `tt` 27 °C and 3.0 V (doc/otp_read.md, section "R_nominal and the current ratio"), and a test holds it to the cell. After a change of the reference, the tracking output or the ratio, run `make views`, then `python3 -m nisot read-nominal`, and write the value that it prints.

## Generated views

`make views` writes every view of the nmos design (`DESIGN`), the pmos design (`DESIGN_PMOS`) and the read path (`READ`) into build/views, and `make refresh` writes the committed copies under xschem/, netlist/ and layout/. Sign-off holds the committed copies equal to a fresh build (`[[rebuilt]]` in signoff/nisot.toml, and for the PMOS cells in signoff/nisot_pmos.toml too), so run `make refresh` and commit after any change to a design file or to a generator. The xschem code that the mirror and read path views share lives in nisot/xschem.py, below both. The PMOS cells get their Magic Tcl from nisot/pmos_layout.py, and `make layout` builds all four mirror cells. The pictures of the PMOS layouts in doc/figures are made by `python3 doc/layout_pmos_plots.py` from build/layout after `make views layout`, and the caption in doc/layout.md names the commit.

## Runs

Every ngspice run has its own folder under build/ and one thread. Runs with mismatch use fixed seeds.

## The datasheet

doc/datasheet.md and its figures are made from the last full signoff run of each configuration, in build/signoff/nisot and build/signoff/nisot_pmos, and committed together. signoff's report names no commit, so the commit that each run was made on is given, `RUN_COMMIT` for signoff/nisot.toml and `RUN_COMMIT_PMOS` for signoff/nisot_pmos.toml. `RUN_COMMIT_PMOS` defaults to `RUN_COMMIT`, as after `make test`, which runs both:

```
make signoff
make figures datasheet RUN_COMMIT=abc1234
```

When the runs were made on two commits, both are given (`make figures datasheet RUN_COMMIT=abc1234 RUN_COMMIT_PMOS=def5678`). Both commands hold each commit to its own run. Every committed file whose hash the run's report lists must be equal in that commit, so a commit that changed a view, a deck or a fault patch since the run is refused. Changes to the Python code are not hashed by the run, so they are not caught.

`make figures` (doc/datasheet_plots.py) needs matplotlib (the extra `plot`). On commit fc37d59 it took 42 s on two cores, with every figure but the PMOS gradient directions, on the runs of commits f6932ed and baa8f4e. It reads the records that each run left (values.csv, the mismatch samples of the mc bench, the readpath records), runs its own dc sweeps of both extracted quads and the gradient study on the extracted layouts in build/datasheet_plots, and draws the layouts from build/layout after checking that their geometry equals the one that each run extracted. The PMOS layout is drawn by the code of doc/layout_pmos_plots.py. Each figure is held as below before it is drawn, and nothing is written unless every figure is made, save the one figure that may be left out. The PNG files go to doc/figures, and their captions, each run's commit and the hash of its report to doc/data/figures.json.

| figure | held to |
|---|---|
| Iout against Vout, both quads | by hand, at each corner and supply: Iout within 5 % of Iin at the output point of the mismatch row (VDD - 0.5 V for the NMOS quad, 0.5 V for the PMOS quad), and under half of Iin where Vout reaches the rail of the mirror's sources, which catches a wrong sense, a factor of 2 and a sweep turned end to end |
| gradient directions, both polarities | the run's gradient row at `tt` 27 °C (worst quad direction), within 2 %, and direction 3 of the plain mirror against -gm/ID x alpha x 10 °C of the bottom pair from the device tables, within 15 % |
| mismatch histograms | drawn from the samples of the run, with no check of their own |
| trip against temperature | the run's trip_resistance values |

The PMOS gradient directions are the one figure that may be left out, and only while the PMOS run has no value of the gradient row, since the figure then has nothing to be held to. The script then says so in its last line and in doc/data/figures.json, and the datasheet gives the reason in place of the figure. `make datasheet` refuses a figure list that leaves it out of a run that measured the row.

`make datasheet` fails unless doc/data/figures.json was made from the same two reports. It also reads doc/data/bias_tolerance.json (written by `python3 -m nisot bias-tolerance`) and doc/data/precharge.json (written by `python3 -m nisot precharge`) and names the commit that each of them records. A missing or garbled file stops it, and the old datasheet stays.

## Open items

signoff/pending holds every row of the specification and every part of the requirements that is not met or not built yet, with its reason. Rows of the project's own tests and studies use the key prefix `own:`. A row is removed as soon as nothing under it fails.

## Rules of the gradient bench and study

These rules come from the second reading of the plan and from the review of the change to resistance extraction (doc/design_review.rst, rows R7.1, R7.2 and RC1 to RC15). The bench (nisot/gradient.py), the plain cell and the study (nisot/study.py) follow them.

- The gradient bench reads the extracted netlist, where a net split by resistance extraction appears as pieces NET__labelKxtN. Only that trailing suffix is stripped, and a net with no bare piece fails the bench. Each extracted transistor is matched to the layout by the position of its channel, which Magic's .res.ext file of the same sign-off run gives, and its nets must agree with the layout's.
- `cascode_plain` is extracted with "rc" like the quad, so the plain-against-quad study compares one extraction mode.
- `cascode_plain` places 1, 2, 3 and 4 on a true square (equal pitch between 1 and 2 and between 3 and 4, dummies filling the gaps), so that the centroid field itself gives the case of Table I of the paper.
- The gradient study (`make study`) keeps the centroid field of the sign-off row, and adds runs at the paper's device temperatures: Table I with 1, 2, 3 and 4 on the corners of a square, Table II with the quad halves on the square and 3 and 4 at the run's own temperature (no step), at `tt` and 27 °C. The corner map and the arrow convention follow the paper's figures. These runs are held to a pattern and to the model, not to the printed values: for the plain mirror, directions d and d+4 have opposite signs and sizes within 1 ± 0.2, and directions 1 and 5 stay under a tenth of the worst; for the quad, d and d+4 have the same sign, and paper cases 3 and 7 each stay under a tenth of the worst diagonal case (doc/quad_axial.md). The 1 °C runs and one asymmetric case (device 1 alone) are included.
- The paper-temperature mode exists only in the study. The sign-off bench has no such mode, so that `adjacent_quad_pair` still tests the placement.
- For the quad, the study prints the sign-off field case split into the cascode share and the bottom-pair share, and into its first- and second-order parts.

doc/gradient_study.md is written by `make study` and committed.
