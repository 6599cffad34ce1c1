xo16m start-up transient from enable
* The runner places the corner, the cells, the crystal and max_step and
* stop_time (seconds after en rises) after this title.

.param en_start=1u en_rise=100n

* Supply, enable and trim code 15
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 {en_start} 0 {en_start + en_rise} {vdd})
Vt0 trim[0] 0 {vdd}
Vt1 trim[1] 0 {vdd}
Vt2 trim[2] 0 {vdd}
Vt3 trim[3] 0 {vdd}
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

* Start from the operating point with en low, so the enable step kicks the crystal
.options method=trap
.tran {max_step} {en_start + stop_time} 0 {max_step}
.save v(xi) v(xo) i(vdd)
.meas tran en_start_s param='en_start'

.control
run

* Report the cost of the run
let time_points = length(time)
echo "time_points = $&time_points"
rusage time trantime

* Write the differential swing for the envelope
let last = length(time) - 1
let i_supply_end_ua = -i(vdd)[last] * 1e6
echo "i_supply_end_ua = $&i_supply_end_ua"
let swing = v(xi) - v(xo)
wrdata swing.txt swing
.endc
.end
