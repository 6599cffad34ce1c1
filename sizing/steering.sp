Integral path's range and steering of the regulated output
* The runner places the model lines, .temp, .param vdd, the cells and the finger
* count output_fingers after this title.

* gm_core and its integral path with the boost off and hold and tripped low,
* enabled with en_n on ground and enb on vdd. The detector sets ref and bias,
* and amp = ref + vd comes from a source, so the detector's own amp_det is left
* open. Its input is on ground, since the coupling capacitor passes no DC. Vci
* forces ci through Rci, which stands at 1e15 ohm while ci is left free.
Vdd vdd 0 {vdd}
Vboost boost 0 0
Vd vd 0 0
Eamp amp ref vd 0 1
Xdet 0 amp_det ref bias trip pbias nbias 0 vdd vdd 0 detector
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core
Xint ref bias nbias na nbd nreg tail 0 0 vdd vdd 0 integrator
Vci ci_source 0 0.9
Rci ci_source xint.ci 1e15

.control
save all @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
let k = 1
while k le output_fingers
  save @m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end

* Find both clamps with ci free
alter vd dc = -0.3
op
let ci_low_v = v(xint.ci)
let integral_largest_ua = 1e6 * @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
set ci_low = "$&ci_low_v"
echo "ci_low_v = $&ci_low_v"
echo "integral_largest_ua = $&integral_largest_ua"
alter vd dc = 0.3
op
let ci_high_v = v(xint.ci)
let integral_smallest_ua = 1e6 * @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
set ci_high = "$&ci_high_v"
echo "ci_high_v = $&ci_high_v"
echo "integral_smallest_ua = $&integral_smallest_ua"

* Sweep ci between the clamps at vd = 0
alter rci = 1e-3
alter vd dc = 0
dc vci $ci_low $ci_high 2m
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let i_integral = @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
let i_ci = i(vci)
set wr_singlescale
wrdata steering.txt i_out i_integral i_ci
let points = length(i_out)
echo "points = $&points"

* Sweep vd with ci at its upper clamp, where the proportional path acts alone
alter vci dc = $ci_high
dc vd -0.3 0.3 1m
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
wrdata proportional.txt i_out
let proportional_points = length(i_out)
echo "proportional_points = $&proportional_points"

* Sweep vd with ci at its lower clamp, where the integral path gives its largest
alter vci dc = $ci_low
dc vd -0.3 0.3 1m
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
wrdata clamped.txt i_out
let clamped_points = length(i_out)
echo "clamped_points = $&clamped_points"
.endc
.end
