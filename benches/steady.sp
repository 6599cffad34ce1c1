xo16m settled oscillation from a preset
* benches/steady.tcl places the corner's models and parameters, the cells, the
* preset parameters kick_charge, peak_preset and ci_preset, and the settle and
* recovery constants after this title.

* Supply, enable and trim code (trim[k] is bit k of trim_code). The supply
* reaches the block through a bench filter of 100 ns, which spreads the current
* pulses of the clock edges, because the 4 ns steps integrate those pulses with
* an error of about 1% in a 2 us mean. Its drop is under 2 mV.
Vdd supply 0 {vdd}
Rsupply supply vdd 10
Csupply vdd 0 10n
Ven en 0 {vdd}
Vt0 trim[0] 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
Vt1 trim[1] 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vt2 trim[2] 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vt3 trim[3] 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Pads, board and clock load
Cpi xi 0 1p
Cpo xo 0 1p
Cclk clk 0 100f

* Crystal, with a probe of the motional current
Rx1 xi xm0 {xtal_r1}
Vm xm0 xm1 0
Lx1 xm1 xm2 {xtal_l1}
Cx1 xm2 xo {xtal_c1}
Cx0 xi xo {xtal_c0}

* Bench-only preset: a 1 ns pulse charges the motional capacitor to the
* expected amplitude, and the latch, the peak detector and C_I start settled
Ikick xo xm2 pulse(0 {kick_charge / 1n} 10n 0.1n 0.1n 1n 1)
.ic v(xdut.amp)={peak_preset} v(xdut.tripped)={vdd} v(xdut.xlatch.tripped_b)=0 v(xdut.boost)=0
+ v(xdut.xlatch.hc)={vdd} v(xdut.hold)=0 v(xdut.xint.ci)={ci_preset}

* Bench-only recovery kick, off until the control section places it
Irecover xo xm2 pulse(0 0 1 0.1n 0.1n 1n 1)

* Trapezoidal integration, because Gear damps the crystal. noopiter skips the
* direct Newton solution of the operating point under the .ic preset, which
* fails to converge at tt_cold before gmin stepping finds the same point.
* chgtol is lowered so that the step control also watches the latch's small
* charges, as in the start-up deck.
.options method=trap noopiter chgtol=1e-16
.tran {max_step} {run_length} 0 {max_step}
.save v(xi) i(vdd) i(vm) v(clk) v(ready) v(en)

.control
set wr_singlescale
* Run in steps of settle_average until the means over settle_average of the
* swing and the supply each move less than 0.35% over settle_span, inside the
* measurement's 0.5%, whose windows fall on whole cycles. Means over 2 us
* wander by about 0.5% at tt_cold.
let step = settle_average
let first = settle_span + settle_average
stop when time > $&first
run
let done = 0
let settled = 0
while done = 0
  let now = time[length(time) - 1]
  let late_from = now - step
  let early_to = now - settle_span
  let early_from = early_to - step
  meas tran late_mean avg v(xi) from=$&late_from to=$&now
  meas tran late_rms rms v(xi) from=$&late_from to=$&now
  meas tran early_mean avg v(xi) from=$&early_from to=$&early_to
  meas tran early_rms rms v(xi) from=$&early_from to=$&early_to
  meas tran late_supply avg i(vdd) from=$&late_from to=$&now
  meas tran early_supply avg i(vdd) from=$&early_from to=$&early_to
  let late_swing = sqrt(late_rms^2 - late_mean^2)
  let early_swing = sqrt(early_rms^2 - early_mean^2)
  let swing_moved = abs(late_swing / early_swing - 1)
  let supply_moved = abs(late_supply / early_supply - 1)
  if swing_moved < 0.0035
    if supply_moved < 0.0035
      let settled = 1
      let done = 1
    end
  end
  if now > settle_limit
    let done = 1
  end
  if done = 0
    let next = now + step
    delete all
    stop when time > $&next
    resume
  end
end

* Kick a settled run at the next crest of the motional capacitor's charge,
* where the motional current falls through zero, and let it recover. A pulse
* placed by alter gets no breakpoints, so 4 ns steps would step over it. The
* run therefore stops at each of its edges, and every stop sets a breakpoint.
if kick_on = 1
  if settled = 1
    delete all
    stop when i(vm) > 0
    resume
    delete all
    stop when i(vm) < 0
    resume
    let kick_time = time[length(time) - 1] + 1e-9
    alter @irecover[pulse] = [ 0 $&kick_current $&kick_time 0.1n 0.1n 1n 1 ]
    print kick_time
    let edges = vector(4)
    let edges[0] = 0
    let edges[1] = 0.1e-9
    let edges[2] = 1.1e-9
    let edges[3] = 1.2e-9
    let edge_index = 0
    while edge_index < 4
      let edge_time = kick_time + edges[edge_index]
      delete all
      stop when time > $&edge_time
      resume
      let edge_index = edge_index + 1
    end
    let recovered = kick_time + kick_length
    delete all
    stop when time > $&recovered
    resume
  end
end

* Stop on a rising edge of clk, drop en there and run 2 us more
* alter applies to the paused transient from its next time point on, so en
* falls within one step of the edge
let half = v(en)[length(time) - 1] / 2
delete all
stop when v(clk) < $&half
resume
delete all
stop when v(clk) > $&half
resume
alter ven dc = 0
let fall = time[length(time) - 1]
let finish = fall + 2e-6
delete all
stop when time > $&finish
resume

* Write the waveform for the measurement
let supply = -i(vdd)
let motional = i(vm)
wrdata steady.txt v(xi) supply motional v(clk) v(ready) v(en)
let points = length(time)
echo "points = $&points"
.endc
.end
