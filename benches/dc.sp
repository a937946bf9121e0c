cascode_quad dc bench, Vout swept from 0 V to VDD at the design input current
.param iin_ua=20
.csparam iin_ua={iin_ua}

vdd vdd 0 {vdd}
iin vdd iin {iin_ua*1e-6}
vout iout 0 0
xdut iin iout vdd 0 cascode_quad

.dc vout 0 {vdd} 10m

.control
run

* SWEEP
let out_v = v(iout)
let out_i = -i(vout)
let in_i = iin_ua * 1e-6
let supply = vecmax(v(vdd))
let in_v = vecmax(v(iin))
let points = length(out_v)
let index = vector(points)

* INPUT HEADROOM
let input_headroom_v = supply - in_v
print input_headroom_v

* An ideal source can push V(iin) above VDD, where the compliance reference lies off the
* sweep and no real source could follow, so the run stops with an error and exit code 1.
if in_v > supply
  echo Error: V(iin) lies above VDD
  quit 1
end

* SYSTEMATIC ERROR FROM 1.5 V
let window = out_v ge 1.4999
let systematic_error_pct = 100 * vecmax(window * abs(out_i - in_i)) / in_i
print systematic_error_pct

* LEAST ROUT OVER 100 MV SECANTS, TEN SWEEP STEPS
let low_v = out_v[0, points - 11]
let high_v = out_v[10, points - 1]
let low_i = out_i[0, points - 11]
let high_i = out_i[10, points - 1]
let conductance = (high_i - low_i) / (high_v - low_v)
let secant_window = low_v ge 1.4999
let falling = secant_window * (conductance lt 0)
let peak = vecmax(secant_window * conductance - (1 - secant_window) * 1e30)

* A secant on which Iout falls has a negative dVout / dIout, which is then the least one.
if vecmax(falling) gt 0
  let peak = vecmax(falling * conductance - (1 - falling) * 1e30)
end
let rout_mohm = 1e-6 / peak
print rout_mohm

* IOUT AT VOUT = V(IIN)
let below = out_v le in_v
let step = vecmax(below * index)
let ref_i = out_i[step]
if step lt points - 1
  let ref_i = out_i[step] + (out_i[step + 1] - out_i[step]) * (in_v - out_v[step]) / (out_v[step + 1] - out_v[step])
end

* COMPLIANCE
* The last sweep point below V(iin) that lies outside the 1 % band sets the figure, and the
* crossing is interpolated towards the next point, or towards V(iin) itself where that is nearer.
let deviation = abs(out_i - ref_i) / ref_i - 0.01
let outside = below * (deviation gt 0)
let last = vecmax(outside * index)
let compliance_v = out_v[0]
if outside[last] gt 0
  if last lt step
    let compliance_v = out_v[last] + (out_v[last + 1] - out_v[last]) * deviation[last] / (deviation[last] - deviation[last + 1])
  else
    let compliance_v = out_v[last] + (in_v - out_v[last]) * deviation[last] / (deviation[last] + 0.01)
  end
end
print compliance_v
.endc
.end
