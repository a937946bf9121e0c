* Behavioural stand-in for cascode_quad, shaped by the standin_* parameters of the test
.subckt cascode_quad iin iout vdd vss

* INPUT
bin iin vss v = {standin_viin} + {standin_viin_slope} * v(iout, vss)

* OUTPUT
* A ramp up to the knee, two slopes and a triangular dip of depth standin_dip (a fraction of standin_i0).
bout iout vss i = {standin_i0} * min(v(iout, vss) / {standin_knee}, 1)
+ + {standin_slope} * (v(iout, vss) - {standin_slope_v})
+ + {standin_upper_slope} * max(v(iout, vss) - {standin_upper_v}, 0)
+ - {standin_i0} * {standin_dip} * max(1 - abs(v(iout, vss) - {standin_dip_v}) / {standin_dip_width}, 0)
.ends
