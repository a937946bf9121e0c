# Hand-made PMOS design with the sizes of finding PR1 of the design review, until nisot size writes designs/cascode_quad_pmos.toml. R1 is 7.75 kOhm at tt 27 degC and 20 uA (L = 22.69 um).

[mirror]
cell = "cascode_quad_pmos"
polarity = "pmos"
iin_ua = 20.0
finger_w_um = 10.0

[bottom]               # devices 1 and 2, each split into two halves, sources and shared n-well at vdd
w_um = 20.0
l_um = 10.0

[cascode]              # devices 3 and 4, each in its own n-well tied to its source
w_um = 50.0
l_um = 2.0

[resistor]             # res_high_po from gate to iin
w_um = 1.0
l_um = 22.69
