Power-down leakage figures
* The runner places the model lines, .temp and .param vdd after this title.
* Each figure is a device or a stack as drawn in xo16m, biased as power-down
* leaves it, on a supply source of its own. A stack keeps the instance names
* of its cell.

* Off NMOS, drain on the supply
.subckt nfet_0p42_0p3 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends nfet_0p42_0p3

.subckt nfet_0p42_0p5 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends nfet_0p42_0p5

.subckt nfet_0p84_0p5 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
.ends nfet_0p84_0p5

.subckt pfet_1_0p5 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends pfet_1_0p5

.subckt nfet_1_1 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends nfet_1_1

.subckt nfet_1p25_1 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1
.ends nfet_1p25_1

.subckt nfet_32_6p2 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=32 l=6.2
.ends nfet_32_6p2

.subckt nfet_8_2 supply vss
XM supply vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
.ends nfet_8_2

* Off PMOS, drain on vss
.subckt pfet_2_0p5 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends pfet_2_0p5

.subckt pfet_2_0p3 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.3
.ends pfet_2_0p3

.subckt pfet_8_0p5 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends pfet_8_0p5

.subckt pfet_2p5_0p5 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
.ends pfet_2p5_0p5

.subckt pfet_0p42_20 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=20
.ends pfet_0p42_20

.subckt pfet_16_1 supply vss
XM vss supply supply supply sky130_fd_pr__pfet_01v8 w=16 l=1
.ends pfet_16_1

* clk pull-up, both gates high
.subckt stack_clock supply vss
XMCP1 cp supply supply supply sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMCP2 vss supply cp supply sky130_fd_pr__pfet_01v8 w=8 l=0.5
.ends stack_clock

* Gate latch pull-down, sq high and tripped low
.subckt stack_gate supply vss
XMGN2 supply supply gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMGN1 gn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends stack_gate

* Open replica head over the replica PMOS, r pulled low
.subckt stack_replica supply vss
XMHA head supply supply supply sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMRP vss vss head supply sky130_fd_pr__pfet_01v8 w=2.5 l=1
.ends stack_replica

* boost pull-up, en_n high and tripped low
.subckt stack_boost_nor supply vss
XMEP1 q3 supply supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMEP2 vss vss q3 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
.ends stack_boost_nor

* tripped pull-up, hold and tripped_b high
.subckt stack_tripped_nor supply vss
XMQP1 q1 supply supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMQP2 vss supply q1 supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
.ends stack_tripped_nor

* Pair and dummies on the tail, ref, amp and nbias low, na and nbd high
.subckt stack_pair supply vss
XMPD_1 tail tail tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_1 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_2 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_1 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_2 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_3 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_4 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_3 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_4 supply vss tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMPD_2 tail tail tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMT tail vss vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1
.ends stack_pair

* Integrator's copy of A over its fold diode, na high
.subckt stack_copy supply vss
XMAI_1 ai supply supply supply sky130_fd_pr__pfet_01v8 w=1 l=20
XMAI_2 af supply ai supply sky130_fd_pr__pfet_01v8 w=1 l=20
XMAF af af vss vss sky130_fd_pr__nfet_01v8 w=2 l=16
.ends stack_copy

* ci held low by the hold switch, under the copy of B and the high clamp.
* XMCH's gate is on vss in place of tail, which the pair leaves within 50 mV
* of vss. Its n-well on the supply draws from both of its junctions.
.subckt stack_ci supply vss
XMBI_1 bi supply supply supply sky130_fd_pr__pfet_01v8 w=1 l=20
XMBI_2 ci supply bi supply sky130_fd_pr__pfet_01v8 w=1 l=20
XMCH vss vss ci supply sky130_fd_pr__pfet_01v8 w=0.5 l=20
XMHI ci supply vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends stack_ci

* Steering pair over its source MST, nreg high and ref, ci and nbias low
.subckt stack_steering supply vss
XMS1 supply vss s vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMS2 supply vss s vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMST s vss vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1
.ends stack_steering

* Boost switch over the boost sink, boost and nbias low
.subckt stack_boost_sink supply vss
XMSW supply vss nk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMK nk vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends stack_boost_sink

* Comparator with cm high, amp, trip_ref and nbias low and trip held low
.subckt stack_comparator supply vss
XMCA supply vss ctail vss sky130_fd_pr__nfet_01v8 w=16 l=2
XMCB supply vss ctail vss sky130_fd_pr__nfet_01v8 w=16 l=2
XMCT ctail vss vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1
.ends stack_comparator

* Regulated output into the transconductor, whose gate R_F holds at xo
.subckt stack_output supply vss
XMRO_1 xo supply supply supply sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_2 xo supply supply supply sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_3 xo supply supply supply sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_4 xo supply supply supply sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMG_1 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_2 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_3 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_4 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_5 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_6 xo xo vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
.ends stack_output

* One supply source per figure
Vnfet_0p42_0p3 nfet_0p42_0p3 0 {vdd}
Xnfet_0p42_0p3 nfet_0p42_0p3 0 nfet_0p42_0p3
Vnfet_0p42_0p5 nfet_0p42_0p5 0 {vdd}
Xnfet_0p42_0p5 nfet_0p42_0p5 0 nfet_0p42_0p5
Vnfet_0p84_0p5 nfet_0p84_0p5 0 {vdd}
Xnfet_0p84_0p5 nfet_0p84_0p5 0 nfet_0p84_0p5
Vpfet_1_0p5 pfet_1_0p5 0 {vdd}
Xpfet_1_0p5 pfet_1_0p5 0 pfet_1_0p5
Vnfet_1_1 nfet_1_1 0 {vdd}
Xnfet_1_1 nfet_1_1 0 nfet_1_1
Vnfet_1p25_1 nfet_1p25_1 0 {vdd}
Xnfet_1p25_1 nfet_1p25_1 0 nfet_1p25_1
Vnfet_32_6p2 nfet_32_6p2 0 {vdd}
Xnfet_32_6p2 nfet_32_6p2 0 nfet_32_6p2
Vnfet_8_2 nfet_8_2 0 {vdd}
Xnfet_8_2 nfet_8_2 0 nfet_8_2
Vpfet_2_0p5 pfet_2_0p5 0 {vdd}
Xpfet_2_0p5 pfet_2_0p5 0 pfet_2_0p5
Vpfet_2_0p3 pfet_2_0p3 0 {vdd}
Xpfet_2_0p3 pfet_2_0p3 0 pfet_2_0p3
Vpfet_8_0p5 pfet_8_0p5 0 {vdd}
Xpfet_8_0p5 pfet_8_0p5 0 pfet_8_0p5
Vpfet_2p5_0p5 pfet_2p5_0p5 0 {vdd}
Xpfet_2p5_0p5 pfet_2p5_0p5 0 pfet_2p5_0p5
Vpfet_0p42_20 pfet_0p42_20 0 {vdd}
Xpfet_0p42_20 pfet_0p42_20 0 pfet_0p42_20
Vpfet_16_1 pfet_16_1 0 {vdd}
Xpfet_16_1 pfet_16_1 0 pfet_16_1
Vstack_clock stack_clock 0 {vdd}
Xstack_clock stack_clock 0 stack_clock
Vstack_gate stack_gate 0 {vdd}
Xstack_gate stack_gate 0 stack_gate
Vstack_replica stack_replica 0 {vdd}
Xstack_replica stack_replica 0 stack_replica
Vstack_boost_nor stack_boost_nor 0 {vdd}
Xstack_boost_nor stack_boost_nor 0 stack_boost_nor
Vstack_tripped_nor stack_tripped_nor 0 {vdd}
Xstack_tripped_nor stack_tripped_nor 0 stack_tripped_nor
Vstack_pair stack_pair 0 {vdd}
Xstack_pair stack_pair 0 stack_pair
Vstack_copy stack_copy 0 {vdd}
Xstack_copy stack_copy 0 stack_copy
Vstack_ci stack_ci 0 {vdd}
Xstack_ci stack_ci 0 stack_ci
Vstack_steering stack_steering 0 {vdd}
Xstack_steering stack_steering 0 stack_steering
Vstack_boost_sink stack_boost_sink 0 {vdd}
Xstack_boost_sink stack_boost_sink 0 stack_boost_sink
Vstack_comparator stack_comparator 0 {vdd}
Xstack_comparator stack_comparator 0 stack_comparator
Vstack_output stack_output 0 {vdd}
Xstack_output stack_output 0 stack_output

.control
op

* Print the current drawn from each supply source
foreach figure nfet_0p42_0p3 nfet_0p42_0p5 nfet_0p84_0p5 nfet_1_1 nfet_1p25_1 nfet_8_2 nfet_32_6p2 pfet_2_0p3 pfet_1_0p5 pfet_2_0p5 pfet_2p5_0p5 pfet_8_0p5 pfet_16_1 pfet_0p42_20 stack_clock stack_gate stack_replica stack_boost_nor stack_tripped_nor stack_pair stack_copy stack_ci stack_steering stack_boost_sink stack_comparator stack_output
  let leakage = -i(v{$figure}) * 1e12
  echo "{$figure}_pa = $&leakage"
end

* Print the drain-source voltage of each stack's blocking device
let supply = v(nfet_0p42_0p3)
let stack_clock_vds = v(xstack_clock.cp)
let stack_gate_vds = v(xstack_gate.gn)
let stack_replica_vds = supply - v(xstack_replica.head)
let stack_boost_nor_vds = supply - v(xstack_boost_nor.q3)
let stack_tripped_nor_vds = v(xstack_tripped_nor.q1)
let stack_pair_vds = supply - v(xstack_pair.tail)
let stack_copy_vds = supply - v(xstack_copy.af)
let stack_ci_vds = supply - v(xstack_ci.ci)
let stack_steering_vds = supply - v(xstack_steering.s)
let stack_boost_sink_vds = supply - v(xstack_boost_sink.nk)
let stack_comparator_vds = supply - v(xstack_comparator.ctail)
let stack_output_vds = supply - v(xstack_output.xo)
echo "supply_vds_v = $&supply"
foreach figure stack_clock stack_gate stack_replica stack_boost_nor stack_tripped_nor stack_pair stack_copy stack_ci stack_steering stack_boost_sink stack_comparator stack_output
  let vds = {$figure}_vds
  echo "{$figure}_vds_v = $&vds"
end
.endc

.end
