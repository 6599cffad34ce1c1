Regulator's small-signal figures at the settled point
* The runner places the model lines, .temp, .param vdd, the cells, the finger
* count output_fingers, the parameters ci_point and vd_point and a copy of C_I
* (XCAP from node cap to ground) after this title.

* The circuit of sizing/steering.sp with ci forced at ci_point and vd at
* vd_point, the regulator's settled point
Vdd vdd 0 {vdd}
Vboost boost 0 0
Vd vd 0 {vd_point}
Eamp amp ref vd 0 1
Xdet 0 amp_det ref bias trip pbias nbias 0 vdd vdd 0 detector
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core
Xint ref bias nbias na nbd nreg tail 0 0 vdd vdd 0 integrator
Vci ci_source 0 dc {ci_point} ac 0
Rci ci_source xint.ci 1e-3
.csparam ci_point={ci_point}
.csparam vd_point={vd_point}

* Test currents for the node impedances
Itest_nreg 0 nreg dc 0 ac 0
Itest_na 0 na dc 0 ac 0
Itest_nbd 0 nbd dc 0 ac 0
Itest_nan 0 xcore.nan dc 0 ac 0
Itest_s 0 xint.s dc 0 ac 0
Itest_af 0 xint.af dc 0 ac 0
Itest_bi 0 xint.bi dc 0 ac 0
Itest_ai 0 xint.ai dc 0 ac 0

* C_I alone at the same bias
Vcap cap 0 dc {ci_point} ac 0

.control
save all @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
let k = 1
while k le output_fingers
  save @m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end

* Operating point
op
let i_out = 0
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let i_out_ua = 1e6 * i_out
let i_integral_ua = 1e6 * @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
let i_ci_na = 1e9 * i(vci)
let gm_mrd_us = 1e6 * @m.xcore.xmrd.msky130_fd_pr__pfet_01v8[gm]
let ci_v = v(xint.ci)
echo "i_out_ua = $&i_out_ua"
echo "i_integral_ua = $&i_integral_ua"
echo "i_ci_na = $&i_ci_na"
echo "gm_mrd_us = $&gm_mrd_us"
echo "ci_v = $&ci_v"

* Sweep vd about the point
set wr_singlescale
let from = vd_point - 0.04
let to = vd_point + 0.04
dc vd $&from $&to 0.5m
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let i_ci = i(vci)
wrdata pair.txt i_out i_ci
let pair_points = length(i_out)
echo "pair_points = $&pair_points"

* Sweep ci about ci_point
let from = ci_point - 0.02
let to = ci_point + 0.02
dc vci $&from $&to 1m
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let i_ci = i(vci)
wrdata ci.txt i_out i_ci
let ci_points = length(i_out)
echo "ci_points = $&ci_points"

* Corner frequency of each node: where its impedance to a unit test current
* falls 3 dB below its value at 100 Hz
op
alter itest_nreg acmag = 1
ac dec 20 100 100g
let z = mag(v(nreg))
let target = z[0] / sqrt(2)
meas ac nreg_hz when z=$&target fall=1
alter itest_nreg acmag = 0
alter itest_na acmag = 1
ac dec 20 100 100g
let z = mag(v(na))
let target = z[0] / sqrt(2)
meas ac na_hz when z=$&target fall=1
alter itest_na acmag = 0
alter itest_nbd acmag = 1
ac dec 20 100 100g
let z = mag(v(nbd))
let target = z[0] / sqrt(2)
meas ac nbd_hz when z=$&target fall=1
alter itest_nbd acmag = 0
alter itest_nan acmag = 1
ac dec 20 100 100g
let z = mag(v(xcore.nan))
let target = z[0] / sqrt(2)
meas ac nan_hz when z=$&target fall=1
alter itest_nan acmag = 0
alter itest_s acmag = 1
ac dec 20 100 100g
let z = mag(v(xint.s))
let target = z[0] / sqrt(2)
meas ac s_hz when z=$&target fall=1
alter itest_s acmag = 0
alter itest_af acmag = 1
ac dec 20 100 100g
let z = mag(v(xint.af))
let target = z[0] / sqrt(2)
meas ac af_hz when z=$&target fall=1
alter itest_af acmag = 0
alter itest_bi acmag = 1
ac dec 20 100 100g
let z = mag(v(xint.bi))
let target = z[0] / sqrt(2)
meas ac bi_hz when z=$&target fall=1
alter itest_bi acmag = 0
alter itest_ai acmag = 1
ac dec 20 100 100g
let z = mag(v(xint.ai))
let target = z[0] / sqrt(2)
meas ac ai_hz when z=$&target fall=1
alter itest_ai acmag = 0

* Conductance and capacitance at ci with its devices, at 1 kHz
alter vci acmag = 1
ac lin 1 1k 1k
let y = -i(vci)
let conductance = real(y)
let capacitance = imag(y) / (2 * pi * 1e3)
echo "ci_g = $&conductance"
echo "ci_c = $&capacitance"
alter vci acmag = 0

* C_I alone
alter vcap acmag = 1
ac lin 1 1meg 1meg
let c_i_pf = 1e12 * imag(-i(vcap)) / (2 * pi * 1e6)
echo "c_i_pf = $&c_i_pf"
.endc
.end
