xo16m boost at power-on with en tied to the supply
* The runner places the corner's models, parameters and cells after this title.

* Supply ramp from 0 to the corner's value in 100 us; en and the trim bits follow it
Vdd vdd 0 pwl(0 0 100u {vdd})
Ren en vdd 1
Bt0 trim[0] 0 v = v(vdd) * (floor(trim_code / 1) - 2 * floor(trim_code / 2))
Bt1 trim[1] 0 v = v(vdd) * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
Bt2 trim[2] 0 v = v(vdd) * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
Bt3 trim[3] 0 v = v(vdd) * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Pads and clock load, no crystal
Cpi xi 0 1p
Cpo xo 0 1p
Cclk clk 0 100f

.options method=trap
.tran 10n 120u 0 20n uic
.save v(vdd) v(xdut.boost) v(xdut.tripped) v(ready) v(clk)

.control
run

* Read the boost net 20 us after the ramp
meas tran boost_v find v(xdut.boost) at=120u
meas tran supply_v find v(vdd) at=120u
let boost_pct = 100 * boost_v / supply_v
echo "boost_pct = $&boost_pct"
.endc
.end
