cascode_quad_pmos dc bench, Vout swept from 0 V to VDD at the design input current
.param iin_ua=20
.csparam iin_ua={iin_ua}

vdd vdd 0 {vdd}
iin iin 0 {iin_ua*1e-6}
vout iout 0 0
xdut iin iout vdd 0 cascode_quad_pmos

.dc vout 0 {vdd} 10m

.control
run

* SWEEP
* Iout flows out of iout into the output source.
let out_v = v(iout)
let out_i = i(vout)
let in_i = iin_ua * 1e-6
let supply = vecmax(v(vdd))
let in_v = vecmin(v(iin))
let points = length(out_v)
let index = vector(points)
let top = supply - 1.5

* INPUT HEADROOM
let input_headroom_v = in_v
print input_headroom_v

* The ideal sink pulls V(iin) to or below 0 V when the mirror cannot carry the input current,
* and the compliance reference then lies off the sweep, so the run stops with exit code 1.
if in_v le 0
  echo Error: V(iin) lies at or below 0 V
  quit 1
end
if vecmax(v(iin)) ge supply
  echo Error: V(iin) lies at or above VDD
  quit 1
end

* SYSTEMATIC ERROR UP TO VDD - 1.5 V
let window = out_v le top + 1e-4
let systematic_error_pct = 100 * vecmax(window * abs(out_i - in_i)) / in_i
print systematic_error_pct

* LEAST ROUT OVER 100 MV SECANTS, TEN SWEEP STEPS
* Iout falls as Vout rises, so the conductance is taken with its sign turned.
let low_v = out_v[0, points - 11]
let high_v = out_v[10, points - 1]
let low_i = out_i[0, points - 11]
let high_i = out_i[10, points - 1]
let conductance = (low_i - high_i) / (high_v - low_v)
let secant_window = high_v le top + 1e-4
let rising = secant_window * (conductance lt 0)
let peak = vecmax(secant_window * conductance - (1 - secant_window) * 1e30)

* A secant on which Iout rises has a negative Rout, which is then the least one.
if vecmax(rising) gt 0
  let peak = vecmax(rising * conductance - (1 - rising) * 1e30)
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
* The first sweep point above V(iin) that lies outside the 1 % band ends the good range. The
* crossing is interpolated from the point before it, or from V(iin) itself where that is nearer.
let deviation = abs(out_i - ref_i) / ref_i - 0.01
let outside = (1 - below) * (deviation gt 0)
let good_v = supply
if vecmax(outside) gt 0
  let first = vecmin(outside * index + (1 - outside) * points)
  if first - 1 gt step
    let good_v = out_v[first - 1] + (out_v[first] - out_v[first - 1]) * deviation[first - 1] / (deviation[first - 1] - deviation[first])
  else
    let good_v = in_v + (out_v[first] - in_v) * 0.01 / (deviation[first] + 0.01)
  end
end
let compliance_v = supply - good_v
print compliance_v
.endc
.end
