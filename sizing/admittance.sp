gm_core and transconductor admittances for the sizing flow
* The runner places the model lines, .temp, .param vdd, the cells, the parameter
* boost_on, the replica of the transconductor's fingers (drain rd, gate rg) and
* the finger counts output_fingers and mg_fingers after this title.

* gm_core and its integral path with the boost switched by boost_on, the pair
* driven by the detector at zero amplitude as in xo16m; Vamp and Vref offset
* the pair's gates. hold and tripped are low and ci is free, so ci lies at its
* lower clamp and the integral path gives its largest current, as during
* start-up. Everything is enabled, with en_n on ground and enb on vdd.
Vdd vdd 0 {vdd}
Vboost boost 0 {vdd * boost_on}
Vamp amp det_amp 0
Vref ref det_ref 0
Xcore xi xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core
Xint det_ref bias nbias na nbd nreg tail 0 0 vdd vdd 0 integrator
Xdet xi det_amp det_ref bias det_trip pbias nbias 0 vdd vdd 0 detector
I1 0 xi dc 0 ac 0
I2 0 xo dc 0 ac 0

* Replica biased at gm_core's operating point
Vgate rg 0 dc 0.6 ac 0
Vdrain rd 0 dc 0.6 ac 0

.control
op
let vxi = v(xi)
let vxo = v(xo)
echo "vxi_v = $&vxi"
echo "vxo_v = $&vxo"

* Currents of the reference, the pair's tail, the regulated output and the transconductor
let i_ref = @m.xcore.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_tail = @m.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
let i_out = 0
let k = 1
while k le output_fingers
  let i_out = i_out + abs(@m.xcore.xmro_{$&k}.msky130_fd_pr__pfet_01v8[id])
  let k = k + 1
end
let i_mg = 0
let k = 1
while k le mg_fingers
  let i_mg = i_mg + @m.xcore.xmg_{$&k}.msky130_fd_pr__nfet_01v8[id]
  let k = k + 1
end
let i_ref_ua = i_ref * 1e6
let i_tail_ua = i_tail * 1e6
let i_out_ua = i_out * 1e6
let i_mg_ua = i_mg * 1e6
let i_supply_ua = -i(vdd) * 1e6
let ci_v = v(xint.ci)
echo "i_ref_ua = $&i_ref_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "i_out_ua = $&i_out_ua"
echo "i_mg_ua = $&i_mg_ua"
echo "i_supply_ua = $&i_supply_ua"
echo "ci_v = $&ci_v"

* Bias the replica where the transconductor sits
alter vgate dc = $&vxi
alter vdrain dc = $&vxo

* Port 1 driven: gm_core by current, the replica by voltage
alter I1 acmag = 1
alter vgate acmag = 1
ac lin 1 16meg 16meg
let z11 = v(xi)
let z21 = v(xo)
let m11 = -i(vgate)
let m21 = -i(vdrain)
set first = $curplot

* Port 2 driven
alter I1 acmag = 0
alter vgate acmag = 0
alter I2 acmag = 1
alter vdrain acmag = 1
ac lin 1 16meg 16meg
let z12 = v(xi)
let z22 = v(xo)
let m12 = -i(vgate)
let m22 = -i(vdrain)
let z11 = {$first}.z11
let z21 = {$first}.z21
let m11 = {$first}.m11
let m21 = {$first}.m21

* gm_core's admittances from its impedances
let det = z11 * z22 - z12 * z21
let c11 = z22 / det
let c22 = z11 / det
let c12 = -z12 / det
let c21 = -z21 / det

* Print real and imaginary parts, in siemens
foreach name c11 c12 c21 c22 m11 m12 m21 m22
  let part = real({$name})
  echo "{$name}_g = $&part"
  let part = imag({$name})
  echo "{$name}_b = $&part"
end

* Supply of the fixed branches alone: the pair steered wholly to its B side, so
* ci rises to its upper clamp and the steered current flows through MS2
alter vamp dc = 0.5
alter vref dc = -0.5
op
let i_fixed_ua = -i(vdd) * 1e6
let ci_fixed_v = v(xint.ci)
echo "i_fixed_ua = $&i_fixed_ua"
echo "ci_fixed_v = $&ci_fixed_v"
.endc
.end
