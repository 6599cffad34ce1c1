gm_core supply current steered by the pair
* The model lines, .temp and .param vdd are placed after this title by the runner.
* A run at another common mode sets the control variable cm in a .control
* block of its header, because a .param there would be overridden by the one below.

.include ../../cells/gm_core.spice

.param cm=0.85

* Supply, boost off, pair inputs about the common mode, enabled with en_n on
* ground and enb on vdd
Vdd vdd 0 dc {vdd}
Vboost boost 0 dc 0
Vcm cm 0 dc {cm}
Vd vd 0 dc 0
Eamp amp cm vd 0 0.5
Eref ref cm vd 0 -0.5
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core

.control
* Take the common mode from the header, if it set one
if $?cm
  alter vcm dc = $cm
end

* Sweep the difference amp - ref
save all @m.xcore.xmro_1.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmro_2.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmro_3.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmro_4.msky130_fd_pr__pfet_01v8[id]
save @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
dc vd -0.3 0.3 0.01

* Sum the output fingers
let i_supply = -i(vdd)
let i_reg = 0 * i_supply
let k = 1
while k le 4
  let i_reg = i_reg + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let v_tail = v(tail)
let hr_tail = @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]

* Write the sweep and report its size and common mode
set wr_singlescale
wrdata steer.txt i_supply i_reg v_tail hr_tail
let points = length(i_supply)
let cm_v = v(cm)[0]
echo "points = $&points"
echo "cm_v = $&cm_v"
.endc

.end
