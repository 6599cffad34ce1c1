xo16m start-up from enable
* benches/startup.tcl places the corner's models and parameters, the cells, max_step
* and the settle constants after this title.

* Supply, enable and trim code (trim[k] is bit k of trim_code)
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {en_time} 0 {en_time + 0.1u} {vdd})
Vt0 trim[0] 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
Vt1 trim[1] 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vt2 trim[2] 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vt3 trim[3] 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Pads, board and clock load
Cpi xi 0 1p
Cpo xo 0 1p
Cclk clk 0 100f

* Crystal
Rx1 xi xm1 {xtal_r1}
Lx1 xm1 xm2 {xtal_l1}
Cx1 xm2 xo {xtal_c1}
Cx0 xi xo {xtal_c0}

* Trapezoidal integration, because Gear damps the crystal. The operating point
* with en low is found by gmin stepping, because Newton from zero finds a false
* one at tt_cold with R_B's node near 1.7e9 V (res_xhigh_po's voltage
* coefficient). chgtol is lowered so that the step control also watches the
* latch's small charges. At the default the latch flipped within one 4 ns step,
* with its trip input low, in 4 of about 20 scratch runs at the ff corners, and
* with this setting in 1 of about 26, so it makes such a flip rarer but does
* not remove it.
.options method=trap noopiter chgtol=1e-16
.tran {max_step} 2.5m 0 {max_step}
.save v(xi) v(xdut.tripped) i(vdd)

.control
set wr_singlescale
* Run in 20 us steps from the operating point with en low
let step = 20e-6
let vdd_half = @vdd[dc] / 2
let tripped_at = 0
let now = 20e-6
stop when time > 20u
run
let done = 0
while done = 0
  let now = time[length(time) - 1]
  let level = v(xdut.tripped)[length(time) - 1]
  if tripped_at = 0
    if level > vdd_half
      let tripped_at = now
    end
  end

  * Stop at 1.51 ms after en without a trip, once settled after one, or at 2.5 ms.
  * Settled is judged as the measurement judges it: the mean of the per-cycle
  * peak-to-peak over the last average_cycles against those a window earlier.
  if tripped_at = 0
    if now > 1.511e-3
      let done = 1
    end
  else
    if now > tripped_at + window + 4e-6
      let cycles_done = floor((now - en_time) / period)
      let late_sum = 0
      let early_sum = 0
      let cycle = 1
      while cycle <= average_cycles
        let late_to = en_time + (cycles_done - cycle + 1) * period
        let late_from = late_to - period
        meas tran cycle_pp pp v(xi) from=$&late_from to=$&late_to
        let late_sum = late_sum + cycle_pp
        let early_to = late_to - window_cycles * period
        let early_from = early_to - period
        meas tran cycle_pp pp v(xi) from=$&early_from to=$&early_to
        let early_sum = early_sum + cycle_pp
        let cycle = cycle + 1
      end
      if abs(late_sum / early_sum - 1) < 0.003
        let done = 1
      end
    end
  end
  if now > 2.499e-3
    let done = 1
  end
  if done = 0
    let next = now + step
    delete all
    stop when time > $&next
    resume
  end
end

* Write the waveform for the measurement
let supply = -i(vdd)
wrdata startup.txt v(xi) v(xdut.tripped) supply
let points = length(time)
echo "points = $&points"
.endc
.end
