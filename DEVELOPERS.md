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
