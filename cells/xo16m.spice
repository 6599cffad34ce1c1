* xo16m schematic

.subckt xo16m xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd vss

* Enable
XEN_N en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XEN_P en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3

* Bias, regulated mirror and transconductor
Xcore xi xo boost amp ref pbias nbias vdd vss gm_core

* Amplitude detector and boost latch
Xdet xi amp ref trip pbias nbias vdd vss detector
Xlatch trip en_n pbias boost tripped vdd vss boost_latch

* Load capacitors with their trim banks
Xcxi xi trim[0] trim[1] trim[2] trim[3] vss c_xi
Xcxo xo trim[0] trim[1] trim[2] trim[3] vss c_xo

* ready follows tripped until the buffer exists
XRD1_N tripped_n tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XRD1_P tripped_n tripped vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XRD2_N ready tripped_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XRD2_P ready tripped_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3

* clk held low: no buffer yet
XCLK clk vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3

.ends xo16m

* Amplitude detector
*
* xi is coupled into d, whose mean is held at bias by R_D, so the peak follower
* MFP sees xi's swing about a known level. The replica MFR has the same gate
* level and sink but 32 times the width, so at zero swing ref sits nUt ln 32
* above amp; the trip replica MFT, 11 times as wide, sets trip_ref for the trip
* comparator. Every follower runs in weak inversion from the same sink current.
.subckt detector xi amp ref trip pbias nbias vdd vss

* Gate bias: vdd less about 1.5 V_RB, from a quarter of I_ref
XRT vdd bias vss sky130_fd_pr__res_xhigh_po_0p35 l=26
XMBS bias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1

* Coupling from xi
XCC xi d sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRD bias d vss sky130_fd_pr__res_xhigh_po_0p35 l=135

* Peak follower with its hold capacitor
XMFP vdd d amp vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMSP amp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5
XCPK amp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Replica and trip replica
XMFR vdd bias ref vss sky130_fd_pr__nfet_01v8 w=32 l=1
XMSR ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5
XMFT vdd bias trip_ref vss sky130_fd_pr__nfet_01v8 w=11 l=1
XMST trip_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5

* Trip comparator: trip high once amp rises above trip_ref
XMCA cm amp ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMCB trip trip_ref ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMCT ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1
XMCD cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
XMCO trip cm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1

.ends detector

* Boost latch
*
* tripped is set by trip and reset, with priority, by hold, which stays high
* while en is low and for a delay after en rises or after power-on, while the
* hold capacitor charges from a small copy of the reference.
.subckt boost_latch trip en_n pbias boost tripped vdd vss

* Reset hold
XMHC hc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XMHD hc en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XCH hc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMHN hold hc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMHP hold hc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3

* tripped = NOR(hold, tripped_b), tripped_b = NOR(trip, tripped)
XMQP1 q1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMQP2 tripped tripped_b q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMQN1 tripped hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMQN2 tripped tripped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMBP1 q2 trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMBP2 tripped_b tripped q2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMBN1 tripped_b trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMBN2 tripped_b tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3

* boost = NOR(en_n, tripped)
XMEP1 q3 en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMEP2 boost tripped q3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XMEN1 boost en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XMEN2 boost tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3

.ends boost_latch
