otp_read precharge bench, least precharge time between reads of opposite bits
.include header.spice
.include otp_read.spice
.include precharge_params.spice

vdd vdd 0 {vdd}
iin vdd iin {iin_ua * 1e-6}

* The bit resistor is a bench element. The next bit is selected at the falling clock edge
* that starts the precharge, where vsel steps the conductance (1 V for 1 uS) from the old
* bit to the new one over the clock's fall time. The control script sets both pulse trains.
vsel gsel 0 pwl(0 {1e6 / (high_bit * r_nominal)} 1 {1e6 / (high_bit * r_nominal)})
bbit vdd bit i = 1e-6 * v(gsel) * v(vdd, bit)
vclk clk 0 pwl(0 0 1 0)
xdut iin bit clk dout doutb vdd 0 otp_read

* Gear integration, as in the readpath bench, because the trapezoidal rule rings after the
* clock edge. The output latch is held at 0 for the initial solution only. A nodeset lets
* it settle at its metastable balance, where both NOR gates conduct about 80 uA.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14
.ic v(dout)=0 v(doutb)={vdd}

.control
* READ CYCLE
let half = vdd / 2
let low_v = full_swing * vdd
let high_v = (1 - full_swing) * vdd
let rise = rise_ns * 1e-9
let edge1 = edge_ns * 1e-9
let fall1 = edge1 + high_ns * 1e-9
let sample1 = edge1 + decision_ns * 1e-9

* SEARCH STATE
* order 0 reads 2 R_nominal, then 0.5 R_nominal; order 1 the reverse. Phases: 0 and 1 the
* ends of the bracket, 2 the bisection, 3 and 4 the last bracket, 5 and 6 the last bracket
* at half the step, 7 one cycle of each order at the least precharge time of the point.
* The state is made here, in the constant plot, because destroy all removes every vector
* made first after a run.
let order = 0
let phase = 0
let count = 0
let stopped = 0
let lo = bracket_low_ns
let hi = bracket_high_ns
let lo_right = 0
let last_lo = 0
let last_hi = 0
let least0 = 0
let supply_pre = 0

while (stopped eq 0) and (count lt max_reads)
  if order eq 0
    let g_first = 1e6 / (high_bit * r_nominal)
    let g_second = 1e6 / (low_bit * r_nominal)
    let want = 0
  else
    let g_first = 1e6 / (low_bit * r_nominal)
    let g_second = 1e6 / (high_bit * r_nominal)
    let want = 1
  end
  if phase eq 0
    let pre = lo
  end
  if phase eq 1
    let pre = hi
  end
  if phase eq 2
    let pre = (lo + hi) / 2
  end
  if (phase eq 3) or (phase eq 5)
    let pre = last_lo
  end
  if (phase eq 4) or (phase eq 6)
    let pre = last_hi
  end
  if phase eq 7
    let pre = supply_pre
  end

  * CLOCK AND BIT FOR THIS CYCLE
  let edge2 = fall1 + pre * 1e-9
  let fall2 = edge2 + high_ns * 1e-9
  let sample2 = edge2 + decision_ns * 1e-9
  let stop_s = fall2 + rise
  let t1 = edge1 - rise / 2
  let t2 = edge1 + rise / 2
  let t3 = fall1 - rise / 2
  let t4 = fall1 + rise / 2
  let t5 = edge2 - rise / 2
  let t6 = edge2 + rise / 2
  let t7 = fall2 - rise / 2
  let t8 = fall2 + rise / 2
  alter @vclk[pwl] = [ 0 0 $&t1 0 $&t2 $&vdd $&t3 $&vdd $&t4 0 $&t5 0 $&t6 $&vdd $&t7 $&vdd $&t8 0 ]
  alter @vsel[pwl] = [ 0 $&g_first $&t3 $&g_first $&t4 $&g_second ]

  * The step is held for the whole cycle, both clock edges and the precharge included.
  let step_s = step_ns * 1e-9
  if (phase eq 5) or (phase eq 6)
    let step_s = step_ns * 0.5e-9
  end
  tran $&step_s $&stop_s 0 $&step_s

  * FIRST LATCH OUTPUT THROUGH HALF THE SUPPLY, FOR EACH READ
  let n = length(time)
  let index = vector(n)
  let one = v(xdut.one_n)
  let zero = v(xdut.zero_n)
  let which = 0
  while which lt 2
    if which eq 0
      let edge = edge1
      let fall = fall1
      let sample = sample1
    else
      let edge = edge2
      let fall = fall2
      let sample = sample2
    end
    let window = (time gt edge) * (time lt fall)
    let one_ns = -1
    let zero_ns = -1
    let first = vecmin(index + 2 * n * (1 - window * (one lt half)))
    if first lt n
      let one_ns = 0
      if one[first - 1] ge half
        let one_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (one[first - 1] - half) / (one[first - 1] - one[first]) - edge)
      end
    end
    let first = vecmin(index + 2 * n * (1 - window * (zero lt half)))
    if first lt n
      let zero_ns = 0
      if zero[first - 1] ge half
        let zero_ns = 1e9 * (time[first - 1] + (time[first] - time[first - 1]) * (zero[first - 1] - half) / (zero[first - 1] - zero[first]) - edge)
      end
    end
    meas tran one_v find v(xdut.one_n) at=$&sample
    meas tran zero_v find v(xdut.zero_n) at=$&sample
    meas tran dout_v find v(dout) at=$&sample
    meas tran doutb_v find v(doutb) at=$&sample
    if which eq 0
      let first_one_ns = one_ns
      let first_zero_ns = zero_ns
      let first_one_v = one_v
      let first_zero_v = zero_v
      let first_dout_v = dout_v
      let first_doutb_v = doutb_v
    end
    let which = which + 1
  end

  * READ OF THE NEW BIT, BY THE RULES OF THE READPATH BENCH
  let one_first = (one_ns ge 0) * (((zero_ns lt 0) + (one_ns le zero_ns)) gt 0)
  let zero_first = (zero_ns ge 0) * (1 - one_first)
  let decision_ns_now = one_first * one_ns + zero_first * zero_ns
  let side = want * one_first + (1 - want) * zero_first
  let falls = want * one_v + (1 - want) * zero_v
  let stays = want * zero_v + (1 - want) * one_v
  let rises = want * dout_v + (1 - want) * doutb_v
  let clears = want * doutb_v + (1 - want) * dout_v
  let right = side * (falls lt low_v) * (stays gt high_v) * (rises gt high_v) * (clears lt low_v) * (decision_ns_now le decision_ns)

  * DRAIN CROSSING AFTER THE BIT CHANGES
  * bit lies above ref for 0.5 R_nominal and below it for 2 R_nominal.
  let new_side = (v(bit) - v(xdut.ref)) * (1 - 2 * want)
  let drain_ns = -1
  let first = vecmin(index + 2 * n * (1 - (time gt fall1) * (time lt edge2) * (new_side gt 0)))
  if first lt n
    let drain_ns = 1e9 * (time[first] - fall1)
  end

  * STEP AND SUPPLY CURRENT
  let steps = time[1, n - 1] - time[0, n - 2]
  let largest_ns = 1e9 * vecmax(steps * (time[1, n - 1] le sample2))
  let supply = i(vdd)
  let static_ua = -1e6 * supply[0]
  meas tran charge integ i(vdd) from=$&fall1 to=$&fall2
  let mean_ua = -1e6 * charge / (fall2 - fall1)
  echo cycle order=$&order phase=$&phase precharge_ns=$&pre right=$&right first_one_ns=$&first_one_ns first_zero_ns=$&first_zero_ns first_one_v=$&first_one_v first_zero_v=$&first_zero_v first_dout_v=$&first_dout_v first_doutb_v=$&first_doutb_v one_ns=$&one_ns zero_ns=$&zero_ns one_v=$&one_v zero_v=$&zero_v dout_v=$&dout_v doutb_v=$&doutb_v drain_ns=$&drain_ns largest_ns=$&largest_ns static_ua=$&static_ua mean_ua=$&mean_ua

  * NEXT CYCLE
  if phase eq 0
    let lo_right = right
  end
  if phase eq 1
    if (lo_right eq 1) or (right eq 0)
      echo bracket holds no change order=$&order
      let stopped = 1
    end
  end
  if phase eq 7
    if order eq 0
      let order = 1
    else
      let stopped = 2
    end
  end
  if (phase lt 7) and (stopped eq 0)
    if phase eq 2
      if right eq 1
        let hi = pre
      else
        let lo = pre
      end
    else
      let phase = phase + 1
    end

    * The bisection goes on to a quarter of the resolution, and the last bracket is the
    * resolution centred on it, so that neither end lies where the simulator's error decides.
    if phase eq 2
      if hi - lo le resolution_ns / 4
        let last_lo = (lo + hi - resolution_ns) / 2
        let last_hi = (lo + hi + resolution_ns) / 2
        let phase = 3
      end
    end
    if phase eq 7
      if order eq 0
        let least0 = last_hi
        let order = 1
        let phase = 0
        let lo = bracket_low_ns
        let hi = bracket_high_ns
      else
        let supply_pre = least0
        if last_hi gt least0
          let supply_pre = last_hi
        end
        let order = 0
      end
    end
  end
  let count = count + 1
  destroy all
end
if stopped eq 2
  echo precharge done
end
.endc
.end
