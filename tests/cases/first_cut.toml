# The first cut of doc/first_cut.md, kept as a fixed design text for the tests that edit one value.

[mirror]
cell = "cascode_quad"
polarity = "nmos"
iin_ua = 20.0
finger_w_um = 10.0     # one finger width for every device, inside one W bin of the kit

[bottom]               # devices 1 and 2, each split into two halves
w_um = 20.0            # whole device, so each half is 10 um
l_um = 10.0

[cascode]              # devices 3 and 4, each in its own isolated p-well
w_um = 30.0
l_um = 2.0
