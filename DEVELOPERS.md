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

## Generated views

`make views` writes every view into build/views, and `make refresh` writes the committed copies under xschem/, netlist/ and layout/. Sign-off holds the committed copies equal to a fresh build (`[[rebuilt]]` in signoff/nisot.toml), so run `make refresh` and commit after any change to the design file or to a generator.

## Runs

Every ngspice run has its own folder under build/ and one thread. Runs with mismatch use fixed seeds.

## Open items

signoff/pending holds every row of the specification and every part of the requirements that is not met or not built yet, with its reason. Rows of the project's own tests and studies use the key prefix `own:`. A row is removed as soon as nothing under it fails.

## Rules for parts not built yet

These rules come from the second reading of the plan and from the review of the change to resistance extraction (doc/design_review.rst, rows R7.1, R7.2 and RC1 to RC15). They bind the parts named when those are built.

- The gradient bench reads the extracted netlist, where a net split by resistance extraction appears as NET and NET__1, NET__2 and so on. Only a trailing `__` and digits are stripped, and a net with no bare piece fails the bench. Devices are matched to the layout by position, not only by group, because under "rc" the halves of one group are no longer exactly in parallel.
- `cascode_plain` is extracted with "rc" like the quad, so the plain-against-quad study compares one extraction mode.
- `cascode_plain` places 1, 2, 3 and 4 on a true square (equal pitch between 1 and 2 and between 3 and 4, dummies filling the gaps), so that the centroid field itself gives the case of Table I of the paper.
- The gradient study (`nisot gradient`) keeps the centroid field of the sign-off row, and adds runs at the paper's device temperatures: Table I with 1, 2, 3 and 4 on the corners of a square, Table II with the quad halves on the square and 3 and 4 at the run's own temperature (no step), at `tt` and 27 °C. The corner map and the arrow convention follow the paper's figures, cited by title and number. These runs are held to a pattern and to the model, not to the printed values: for the plain mirror, directions d and d+4 have opposite signs and sizes within 1 ± 0.2, and directions 1 and 5 stay under a tenth of the worst; for the quad, d and d+4 have the same sign. The 1 °C runs and one asymmetric case are included.
- The paper-temperature mode exists only in the study. The sign-off bench refuses it, so that `adjacent_quad_pair` still tests the placement.
- For the quad, the study prints the sign-off field case beside the paper case, split into the cascode share and the bottom-pair share.

Until these parts are built, the rows own:gradient_study and own:paper_temperatures stay in signoff/pending. `cascode_plain` is built and follows both of its rules (doc/layout.md).
