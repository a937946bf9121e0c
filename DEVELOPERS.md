# Working on NISOT

## The locked specification

The corners and the rows of the specification are locked outside the project. The project keeps an equal copy, which `signoff run` compares with the lock on every run. After the lock changes, copy it again from the folder that holds the project's checkout and commit the copy:

```
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
```

`signoff lock` must print LOCK PASS. The limits file is never edited by hand, and no limit is eased.

## The design file

designs/cascode_quad.toml is written by `nisot size` (`make size`) from the device tables and the locked limits, together with doc/sizing.md. A test runs the sizing again and compares, so after any change to the model, the sizing or the tables run `make size`, then `make refresh`, and commit all three.

designs/otp_read.toml is not written by `nisot size`. It holds the read path's own devices and takes the mirror's devices from designs/cascode_quad.toml. Its `r_nominal_ohm` is the balance of the two drains at `tt` 27 °C and 3.0 V (doc/otp_read.md, section "R_nominal and the current ratio"), and a test holds it to the cell. After a change of the reference, the tracking output or the ratio, run `make views`, then `python3 -m nisot read-nominal`, and write the value that it prints.

## Generated views

`make views` writes every view into build/views, and `make refresh` writes the committed copies under xschem/, netlist/ and layout/. Sign-off holds the committed copies equal to a fresh build (`[[rebuilt]]` in signoff/nisot.toml), so run `make refresh` and commit after any change to the design file or to a generator.

## Runs

Every ngspice run has its own folder under build/ and one thread. Runs with mismatch use fixed seeds.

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
