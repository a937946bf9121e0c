# Working on NISOT

## The locked specification

The corners and the rows of the specification are locked outside the project. The project keeps an equal copy, which `signoff run` compares with the lock on every run. After the lock changes, copy it again from the folder that holds the project's checkout and commit the copy:

```
rsync -rl --exclude pending ../shared/lock/ .
signoff lock
```

`signoff lock` must print LOCK PASS. The limits file is never edited by hand, and no limit is eased.

## Generated views

`make views` writes every view into build/views, and `make refresh` writes the committed copies under xschem/, netlist/ and layout/. Sign-off holds the committed copies equal to a fresh build (`[[rebuilt]]` in signoff/nisot.toml), so run `make refresh` and commit after any change to the design file or to a generator.

## Runs

Every ngspice run has its own folder under build/ and one thread. Runs with mismatch use fixed seeds.

## Open items

signoff/pending holds every row of the specification and every part of the requirements that is not met or not built yet, with its reason. Rows of the project's own tests and studies use the key prefix `own:`. A row is removed as soon as nothing under it fails.

## Rules for parts not built yet

These rules come from the second reading of the plan (doc/design_review.rst, rows R7.1 and R7.2) and bind the parts named when they are built.

- The gradient bench reads the extracted netlist, where a net split by resistance extraction appears as NET and NET__1, NET__2 and so on. It matches each device to its group by the base name, so that 1 and 1' still form one group.
- The gradient study (`nisot gradient`) keeps the centroid field of the sign-off row, and adds runs that set each device's temperature to the paper's values: Table I with 1, 2, 3 and 4 on the corners of a square, Table II with the quad halves on the square and 3 and 4 at 25 °C. Each of those runs prints its error beside the paper's printed figure. Until then the row own:paper_temperatures stays in signoff/pending.
