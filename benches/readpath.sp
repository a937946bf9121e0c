otp_read readpath bench, R_trip by bisection on the bit resistor
* The run folder holds header.spice (models, temperature, vdd), cell.spice (the otp_read
* netlist) and point.spice (bias_ua, r_nominal, decision_ns); ngspice runs in that folder.
.include header.spice
.include cell.spice
.include point.spice

* BENCH SETTINGS
.param bracket=0.4 resolution=0.001 max_reads=40
.param edge_ns=2 rise_ns=0.1 step_ns=0.05 coarse_ns=0.5 settle_ns=20

* SOURCES
vdd vdd 0 {vdd}
iin vdd iin {bias_ua * 1u}
rbit vdd bit {r_nominal}
vclk clk 0 pwl(0 0 {(edge_ns - rise_ns / 2) * 1n} 0 {(edge_ns + rise_ns / 2) * 1n} {vdd})
xdut iin bit clk dout doutb vdd 0 otp_read

* The corners of this pulse set a breakpoint every step_ns from the start until past the
* sampling instant, so no step there is longer. It drives nothing.
vgrid grid 0 pulse(0 1 0 {step_ns * 1n} {step_ns * 1n} {step_ns * 1n} {4 * step_ns * 1n}
+ {floor((edge_ns + decision_ns) / (4 * step_ns)) + 2})

* A bracket of 0.1 % is 0.7 mV between the drains, below the default tolerances. Gear
* integration is used because the trapezoidal rule rings after the clock edge and moves
* decisions near the trip from one step to the next.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* The output latch starts holding 0. A nodeset only guides the operating point, which then
* settles at the NOR latch's metastable balance (both outputs near 1.43 V at tt 27 degC 3.0 V).
.ic v(dout)=0 v(doutb)={vdd}

* CONTROL VECTORS
.csparam supply={vdd}
.csparam r_nominal={r_nominal}
.csparam bracket={bracket}
.csparam resolution={resolution}
.csparam max_reads={max_reads}
.csparam edge_ns={edge_ns}
.csparam rise_ns={rise_ns}
.csparam step_ns={step_ns}
.csparam coarse_ns={coarse_ns}
.csparam settle_ns={settle_ns}
.csparam sample_ns={edge_ns + decision_ns}

.control
* SETTINGS AS RUN
let bias_ua = 1e6 * @iin[dc]
echo settings supply=$&supply bias_ua=$&bias_ua r_nominal=$&r_nominal bracket=$&bracket resolution=$&resolution edge_ns=$&edge_ns rise_ns=$&rise_ns step_ns=$&step_ns coarse_ns=$&coarse_ns settle_ns=$&settle_ns sample_ns=$&sample_ns max_reads=$&max_reads

* SEARCH STATE
let r_low = r_nominal * (1 - bracket)
let r_high = r_nominal * (1 + bracket)
let width = r_nominal * resolution
let last_low = 0
let last_high = 0
let half = supply / 2
let edge_s = edge_ns * 1e-9
let sample_s = sample_ns * 1e-9
let step_s = step_ns * 1e-9
let half_step_s = step_s / 2
let coarse_s = coarse_ns * 1e-9
let stop_s = (edge_ns + settle_ns) * 1e-9
let r = r_low
let phase = 0
let count = 0
let decision = 0
let low_decision = 0
let high_decision = 0

* Phases: 0 and 1 the ends of the bracket, 2 the bisection, 3 and 4 the last bracket, 5 and 6
* the same at half the step, 7 and 8 the reads of 0.5 and 2 R_nominal.
while (phase lt 9) and (count lt max_reads)
  if phase eq 0
    let r = r_low
  end
  if phase eq 1
    let r = r_high
  end
  if phase eq 2
    let r = (r_low + r_high) / 2
  end
  if (phase eq 3) or (phase eq 5)
    let r = last_low
  end
  if (phase eq 4) or (phase eq 6)
    let r = last_high
  end
  if phase eq 7
    let r = 0.5 * r_nominal
  end
  if phase eq 8
    let r = 2 * r_nominal
  end
  alter rbit = r
  if (phase eq 5) or (phase eq 6)
    tran $&half_step_s $&stop_s 0 $&half_step_s
  else
    tran $&step_s $&stop_s 0 $&coarse_s
  end

  * FIRST LATCH OUTPUT THROUGH HALF THE SUPPLY
  let n = length(time)
  let index = vector(n)
  let after = time gt edge_s
  let one = v(xdut.one_n)
  let zero = v(xdut.zero_n)
  let one_ns = -1
  let zero_ns = -1
  let first = vecmin(index + 2 * n * (1 - after * (one lt half)))
  if first lt n
    let one_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (one[first - 1] - half) / (one[first - 1] - one[first]) - edge_s)
  end
  let first = vecmin(index + 2 * n * (1 - after * (zero lt half)))
  if first lt n
    let zero_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (zero[first - 1] - half) / (zero[first - 1] - zero[first]) - edge_s)
  end

  * SAMPLING INSTANT AND END OF THE RUN
  meas tran one_v find v(xdut.one_n) at=$&sample_s
  meas tran zero_v find v(xdut.zero_n) at=$&sample_s
  meas tran dout_v find v(dout) at=$&sample_s
  meas tran doutb_v find v(doutb) at=$&sample_s
  let one_end_v = one[n - 1]
  let zero_end_v = zero[n - 1]
  let decision = one_end_v lt zero_end_v

  * LARGEST STEP FROM THE START TO THE SAMPLING INSTANT
  let steps = time[1, n - 1] - time[0, n - 2]
  let largest_ns = 1e9 * vecmax(steps * (time[1, n - 1] le sample_s))
  echo read phase=$&phase r=$&r decision=$&decision one_ns=$&one_ns zero_ns=$&zero_ns one_v=$&one_v zero_v=$&zero_v dout_v=$&dout_v doutb_v=$&doutb_v one_end_v=$&one_end_v zero_end_v=$&zero_end_v largest_ns=$&largest_ns

  * NEXT PHASE
  if phase eq 0
    let low_decision = decision
  end
  if phase eq 1
    let high_decision = decision
    if low_decision eq high_decision
      echo bracket holds no flip
      let phase = 9
    end
  end
  if phase eq 2
    if decision eq low_decision
      let r_low = r
    else
      let r_high = r
    end
  else
    let phase = phase + 1
  end

  * The bisection goes on to a quarter of the resolution, and the last bracket is the
  * resolution centred on it, so that neither of its ends lies where the simulator's
  * own error decides.
  if phase eq 2
    if r_high - r_low le width / 4
      let last_low = (r_low + r_high - width) / 2
      let last_high = (r_low + r_high + width) / 2
      let phase = 3
    end
  end
  let count = count + 1
  destroy all
end
if phase eq 9
  echo readpath done
end
.endc
.end
