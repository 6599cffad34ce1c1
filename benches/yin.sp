xo16m port admittance at the crystal pins, start-up state

* Supply, enable and trim code (trim[k] is bit k of trim_code)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vt0 trim[0] 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
Vt1 trim[1] 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vt2 trim[2] 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vt3 trim[3] 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Pads, board and the crystal's shunt capacitance; the motional arm is removed
Cpi xi 0 1p
Cpo xo 0 1p
Cc0 xi xo {xtal_c0}
Cclk clk 0 100f

* Unit AC current into xi, out of xo
Iin xo xi dc 0 ac 1

* Start-up state: boost on, no oscillation
.nodeset v(xdut.boost)={vdd} v(xdut.tripped)=0

.control
op
let boost_pct = 100 * v(xdut.boost) / v(vdd)
echo "boost_pct = $&boost_pct"
if boost_pct < 90
  echo "Error: boost is not at the rail in the start-up state"
end
ac lin 1 16meg 16meg
let zin = v(xi) - v(xo)
let yin = 1 / zin
let rneg = -real(zin)
let gin = 1e6 * real(yin)
let bin = 1e6 * imag(yin)
echo "rneg_ohm = $&rneg"
echo "gin_us = $&gin"
echo "bin_us = $&bin"
.endc
.end
