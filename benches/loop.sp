xo16m loop gain with the crystal, start-up state

* Supply, enable and trim code (trim[k] is bit k of trim_code)
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vt0 trim[0] 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
Vt1 trim[1] 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vt2 trim[2] 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vt3 trim[3] 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Pads and board; the crystal is applied in the control script
Cpi xi 0 1p
Cpo xo 0 1p
Cclk clk 0 100f

* Test currents for the two-port impedances of the chip side
I1 0 xi dc 0 ac 0
I2 0 xo dc 0 ac 0

* Crystal values carried into the control script
Vr1 par_r1 0 {xtal_r1}
Vl1 par_l1 0 {xtal_l1}
Vc1 par_c1 0 {xtal_c1 * 1e15}
Vc0 par_c0 0 {xtal_c0 * 1e12}

* Start-up state: boost on, no oscillation
.nodeset v(xdut.boost)={vdd} v(xdut.tripped)=0

.control
op
let boost_pct = 100 * v(xdut.boost) / v(vdd)
echo "boost_pct = $&boost_pct"
if boost_pct < 90
  echo "Error: boost is not at the rail in the start-up state"
end
set opplot = $curplot

* Two-port impedances of the chip side, one port driven at a time
alter I1 acmag = 1
ac lin 6001 15.99meg 16.02meg
let z11 = v(xi)
let z21 = v(xo)
set first = $curplot
alter I1 acmag = 0
alter I2 acmag = 1
ac lin 6001 15.99meg 16.02meg
let z12 = v(xi)
let z22 = v(xo)
let r1 = {$opplot}.v(par_r1)
let l1 = {$opplot}.v(par_l1)
let c1 = {$opplot}.v(par_c1) * 1e-15
let c0 = {$opplot}.v(par_c0) * 1e-12
let z11 = {$first}.z11
let z21 = {$first}.z21

* Admittances of the chip; gm is the part that is not reciprocal
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y22 = z11 / det
let y12 = -z12 / det
let y21 = -z21 / det
let gm = y21 - y12

* Crystal between the pins, and the passive network with it
let w = 2 * pi * real(frequency)
let zm = r1 + j(w * l1) - j(1 / (w * c1))
let yx = 1 / zm + j(w * c0)
let p11 = y11 + yx
let p22 = y22 + yx
let p12 = y12 - yx
let zf12 = -p12 / (p11 * p22 - p12 * p12)

* Loop gain, zero phase at the oscillation frequency. The device draws gm v1
* out of xo, so the gate sees -zf12 gm v1.
let sv = -zf12 * gm
let sv_phase = cph(sv)
let sv_abs = mag(sv)
let slope = deriv(sv_phase)
meas ac fosc when sv_phase=0 cross=1
meas ac sv_mag find sv_abs when sv_phase=0 cross=1
meas ac dphase find slope when sv_phase=0 cross=1
let ql = fosc * abs(dphase) / 2

* Phase of the loop gain at the nominal 16 MHz
meas ac sv_rad find sv_phase at=16e6
let sv_deg = sv_rad * 180 / pi
let fs = 1 / (2 * pi * sqrt(l1 * c1))
let q_xtal = 1 / (2 * pi * fs * r1 * c1)
let ql_ratio = ql / q_xtal
let fosc_mhz = fosc / 1e6
print fosc_mhz
echo "sv_mag = $&sv_mag"
echo "sv_deg = $&sv_deg"
echo "ql = $&ql"
echo "ql_ratio = $&ql_ratio"
.endc
.end
