gm_core regulated output against the pair's differential input
* The runner places the model lines, .temp, .param vdd, the cells and the finger
* count output_fingers after this title.

* gm_core alone, so the regulated diode carries the proportional path only.
* Supply, boost off, pair inputs about a common mode of 0.9 V, enabled with en_n
* on ground and enb on vdd.
Vdd vdd 0 {vdd}
Vboost boost 0 0
Vcm cm 0 0.9
Vd vd 0 0
Eamp amp cm vd 0 0.5
Eref ref cm vd 0 -0.5
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core

.control
* Sweep vd = amp - ref
save all
let k = 1
while k le output_fingers
  save @m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id]
  let k = k + 1
end
dc vd -0.3 0.3 1m

* Sum the output fingers
let i_out = 0 * v(vd)
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end

* Write the sweep and report its size
set wr_singlescale
wrdata gain.txt i_out
let points = length(i_out)
echo "points = $&points"
.endc
.end
