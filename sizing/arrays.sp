Load-capacitor arrays at trim codes 0 and 15
* The runner places the model lines, .temp, .param vdd and the cells after this title.

* Both arrays at both codes, each top plate driven on its own
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vxi15 t_xi15 0 dc 0.65 ac 1
Vxo15 t_xo15 0 dc 0.65 ac 1
Vxi0 t_xi0 0 dc 0.65 ac 1
Vxo0 t_xo0 0 dc 0.65 ac 1
Xxi15 t_xi15 on on on on 0 c_xi
Xxo15 t_xo15 on on on on 0 c_xo
Xxi0 t_xi0 off off off off 0 c_xi
Xxo0 t_xo0 off off off off 0 c_xo

.control
op
ac lin 1 16meg 16meg
let w = 2 * pi * 16e6
foreach name xi15 xo15 xi0 xo0
  let y = -i(v{$name})
  let c = 1e12 * imag(y) / w
  let g = 1e6 * real(y)
  echo "c_{$name}_pf = $&c"
  echo "g_{$name}_us = $&g"
end
.endc
.end
