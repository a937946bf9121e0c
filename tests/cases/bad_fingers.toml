# The bottom device splits into halves of 12.5 um, which is not a whole number of 10 um fingers.

[mirror]
cell = "cascode_quad"
polarity = "nmos"
iin_ua = 20.0
finger_w_um = 10.0

[bottom]
w_um = 25.0
l_um = 10.0

[cascode]
w_um = 30.0
l_um = 2.0
