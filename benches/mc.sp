cascode_quad mismatch bench, mirror error at Vout = VDD - 0.5 V
.param iin_ua=20
.csparam iin_ua={iin_ua}

vdd vdd 0 {vdd}
iin vdd iin {iin_ua*1e-6}
vout iout 0 {vdd - 0.5}
xdut iin iout vdd 0 cascode_quad

.control
op

* As in the dc bench, an input pushed above VDD by the ideal source voids the run.
if v(iin) > v(vdd)
  echo Error: V(iin) lies above VDD
  quit 1
end

let in_i = iin_ua * 1e-6
let mirror_error_pct = 100 * (-i(vout) - in_i) / in_i
print mirror_error_pct
.endc
.end
