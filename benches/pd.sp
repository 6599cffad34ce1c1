xo16m power-down supply current
* The runner places the corner's models, parameters and cells after this title.

* Supply, en low and trim code (trim[k] is bit k of trim_code)
Vdd vdd 0 {vdd}
Ven en 0 0
Vt0 trim[0] 0 {vdd * (floor(trim_code / 1) - 2 * floor(trim_code / 2))}
Vt1 trim[1] 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vt2 trim[2] 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vt3 trim[3] 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Xdut xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd 0 xo16m

* Crystal
Rx1 xi xm1 {xtal_r1}
Lx1 xm1 xm2 {xtal_l1}
Cx1 xm2 xo {xtal_c1}
Cx0 xi xo {xtal_c0}

.control
op
let i_pd_na = -i(vdd) * 1e9
echo "i_pd_na = $&i_pd_na"
.endc
.end
