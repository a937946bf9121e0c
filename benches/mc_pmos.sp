cascode_quad_pmos mismatch bench, mirror error at Vout = 0.5 V
.param iin_ua=20
.csparam iin_ua={iin_ua}

vdd vdd 0 {vdd}
iin iin 0 {iin_ua*1e-6}
vout iout 0 0.5
xdut iin iout vdd 0 cascode_quad_pmos

.control
op

* As in the dc bench, an input pulled to 0 V by the ideal sink voids the run.
if v(iin) le 0
  echo Error: V(iin) lies at or below 0 V
  quit 1
end

let in_i = iin_ua * 1e-6
let mirror_error_pct = 100 * (i(vout) - in_i) / in_i
print mirror_error_pct
.endc
.end
