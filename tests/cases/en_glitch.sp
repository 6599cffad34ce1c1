xo16m en pulse shorter than a clock period
* The runner places the corner's models and parameters, the cells, the crystal, the
* preset parameters kick_charge, peak_preset and ci_preset and max_step after this title.

* Supply, enable and trim code (trim[k] is bit k of trim_code)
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

* Crystal
Rx1 xi xm1 {xtal_r1}
Lx1 xm1 xm2 {xtal_l1}
Cx1 xm2 xo {xtal_c1}
Cx0 xi xo {xtal_c0}

* Bench-only preset: a 1 ns pulse charges the motional capacitor to the
* expected amplitude, and the latch, the peak detector and C_I start settled
Ikick xo xm2 pulse(0 {kick_charge / 1n} 10n 0.1n 0.1n 1n 1)
.ic v(xdut.amp)={peak_preset} v(xdut.tripped)={vdd} v(xdut.xlatch.tripped_b)=0 v(xdut.boost)=0
+ v(xdut.xlatch.hc)={vdd} v(xdut.hold)=0 v(xdut.xint.ci)={ci_preset}

* Trapezoidal integration, because Gear damps the crystal
.options method=trap
.tran {max_step} 16u 0 {max_step}
.save v(clk) v(ready) v(en) v(xdut.boost) v(xdut.tripped) v(xdut.hold) v(xdut.enb)

.control
set wr_singlescale

* Run 3 us with the clock going, then stop on a rising edge of clk
stop when time > 3u
run
let high = v(en)[length(time) - 1]
let half = high / 2
delete all
stop when v(clk) < $&half
resume
delete all
stop when v(clk) > $&half
resume

* Drop en for 30 ns, within the clock pulse that has just begun
* alter applies from the next time point on, so each edge of en takes one step.
alter ven dc = 0
let fall = time[length(time) - 1]
let back = fall + 30e-9
delete all
stop when time > $&back
resume
alter ven dc = $&high
let rise = time[length(time) - 1]

* Run 10 us more
let finish = rise + 10e-6
delete all
stop when time > $&finish
resume

* Write the waveform and report its size and the edges of en
wrdata en_glitch.txt v(clk) v(ready) v(en) v(xdut.boost) v(xdut.tripped) v(xdut.hold) v(xdut.enb)
let points = length(time)
echo "points = $&points"
echo "en_fall_s = $&fall"
echo "en_rise_s = $&rise"
.endc
.end
