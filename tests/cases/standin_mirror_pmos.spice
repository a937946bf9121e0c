* Behavioural stand-in for cascode_quad_pmos, shaped by the standin_* parameters of the test
.subckt cascode_quad_pmos iin iout vdd vss

* INPUT
bin iin vss v = {standin_viin} + {standin_viin_slope} * v(iout, vss)

* OUTPUT
* Iout flows out of iout. With u = V(vdd) - V(iout) it is the nmos stand-in's curve in u: a ramp
* up to the knee, two slopes and a triangular dip of depth standin_dip (a fraction of standin_i0).
bout vdd iout i = {standin_i0} * min(v(vdd, iout) / {standin_knee}, 1)
+ + {standin_slope} * (v(vdd, iout) - {standin_slope_v})
+ + {standin_upper_slope} * max(v(vdd, iout) - {standin_upper_v}, 0)
+ - {standin_i0} * {standin_dip} * max(1 - abs(v(vdd, iout) - {standin_dip_v}) / {standin_dip_width}, 0)
.ends
