xo16m reset hold after enable, no crystal
* The runner places the corner's models, .temp, .param vdd, the cells and the crystal parameters after this title.

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1u 0 1.1u {vdd})
Vt0 trim[0] 0 {vdd}
Vt1 trim[1] 0 {vdd}
Vt2 trim[2] 0 {vdd}
Vt3 trim[3] 0 {vdd}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m
Cpi xi 0 1p
Cpo xo 0 1p
Cx0 xi xo 2p
.tran 20n 200u 0 50n
.control
run
let half = @vdd[dc] / 2
meas tran t_hold when v(xdut.hold) = $&half fall = 1
let t_hold_us = (t_hold - 1e-6) * 1e6
echo "t_hold_us = $&t_hold_us"
.endc
.end
