gm_core operating point and supply ramp
* The model lines, .temp and .param vdd are placed after this title by the runner.

.include ../../cells/gm_core.spice

Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Vboost boost 0 dc {vdd} pwl(0 0 100u {vdd})
Vamp amp 0 0
Vref ref 0 dc {vdd} pwl(0 0 100u {vdd})
* Enabled, with en_n on ground and enb on vdd
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core

.control
* Solve the operating point with the boost on, then off, the pair toward the regulated mirror
foreach mode on off
  strcmp same "$mode" "off"
  if $same = 0
    alter vboost dc = 0
  end
  op

  * Sum the fingers of each group
  let i_ref = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
  let i_tail = @m.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
  let i_msk = @m.xcore.xmsk.msky130_fd_pr__nfet_01v8[id]
  let i_out = 0
  let k = 1
  while k le 4
    let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
    let k = k + 1
  end
  let gm = 0
  let i_total = 0
  let k = 1
  while k le 6
    let gm = gm + @m.xcore.xmg_{$&k}.msky130_fd_pr__nfet_01v8[gm]
    let i_total = i_total + @m.xcore.xmg_{$&k}.msky130_fd_pr__nfet_01v8[id]
    let k = k + 1
  end

  * Measure the headroom above saturation
  let hr_out = v(vdd) - v(xo) - abs(@m.xcore.xmro_1.msky130_fd_pr__pfet_01v8[vdsat])
  let hr_tail = @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let hr_mn2 = @m.xcore.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
  let hr_mp1 = v(vdd) - v(xcore.n1) - abs(@m.xcore.xmp1_1.msky130_fd_pr__pfet_01v8[vdsat])

  * Print the figures of this state
  let i_ref_ua = i_ref * 1e6
  let i_tail_ua = i_tail * 1e6
  let i_out_ua = i_out * 1e6
  let i_total_ua = i_total * 1e6
  let gm_ms = gm * 1e3
  let gm_id = gm / i_total
  let vxi = v(xi)
  let vns = v(xcore.ns)
  let i_msk_na = i_msk * 1e9
  let i_supply_ua = -i(vdd) * 1e6
  let r_b_kohm = v(xcore.nr) / i_ref / 1e3
  echo "i_ref_{$mode}_ua = $&i_ref_ua"
  echo "i_tail_{$mode}_ua = $&i_tail_ua"
  echo "i_out_{$mode}_ua = $&i_out_ua"
  echo "i_total_{$mode}_ua = $&i_total_ua"
  echo "gm_{$mode}_ms = $&gm_ms"
  echo "gm_id_{$mode} = $&gm_id"
  echo "vxi_{$mode}_v = $&vxi"
  echo "hr_out_{$mode}_v = $&hr_out"
  echo "hr_tail_{$mode}_v = $&hr_tail"
  echo "hr_mn2_{$mode}_v = $&hr_mn2"
  echo "hr_mp1_{$mode}_v = $&hr_mp1"
  echo "vns_{$mode}_v = $&vns"
  echo "i_msk_{$mode}_na = $&i_msk_na"
  echo "i_supply_{$mode}_ua = $&i_supply_ua"
  echo "r_b_{$mode}_kohm = $&r_b_kohm"
  if $same ne 0
    set reference_on = "$&i_ref"
    set msk_on = "$&i_msk"
  end
end

* Ramp the supply from zero with the boost tied to it
save all @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 0.5u 200u
let i_ramp = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let threshold = 0.9 * $reference_on
meas tran t_ref when i_ramp = $&threshold rise = 1
let last = length(i_ramp) - 1
let ramp_ref_pct = 100 * i_ramp[last] / $reference_on
let vns_ramp = v(xcore.ns)[last]
let t_ref_us = t_ref * 1e6
echo "t_ref_us = $&t_ref_us"
echo "ramp_ref_pct = $&ramp_ref_pct"
echo "vns_ramp_v = $&vns_ramp"

* Judge the start-up and the start-up device in operation
let settled = abs(ramp_ref_pct - 100) le 2
let quiet = (vns_ramp lt 0.1) and ($msk_on lt 0.01 * $reference_on)
let startup_ok = settled and quiet
echo "startup_ok = $&startup_ok"
.endc

.end
