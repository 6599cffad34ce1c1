* xo16m schematic

.subckt xo16m xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd vss

* Enable: en_n resets the latch at once; enb = en or ready keeps the bias and
* the buffer up after en falls until the clock gate has closed, and also feeds
* the detector's followers; pd = not enb
XEN_N en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XEN_P en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
XENB_PA enb en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
XENB_PB enb ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
XENB_NA enb en_n enb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
XENB_NB enb_s ready_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
XPD_N pd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XPD_P pd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3

* Bias, regulated mirror and transconductor
Xcore xi xo boost amp ref pbias nbias pd enb nreg nbd na tail vdd vss gm_core

* Integral path of the amplitude regulation
Xint ref bias nbias na nbd nreg tail hold tripped enb vdd vss integrator

* Amplitude detector and boost latch
Xdet xi amp ref bias trip pbias nbias pd enb vdd vss detector
Xlatch trip en_n pbias boost tripped hold vdd vss boost_latch

* Load capacitors with their trim banks
Xcxi xi trim[0] trim[1] trim[2] trim[3] vss c_xi
Xcxo xo trim[0] trim[1] trim[2] trim[3] vss c_xo

* Squaring buffer and clock gate
Xbuf xo pd tripped clk ready ready_n vdd vss clock_buffer

.ends xo16m

* Amplitude detector
*
* xi is coupled into d, whose mean is held at bias by R_D, so the peak follower
* MFP sees xi's swing about a known level. The replica MFR has the same gate
* level and sink but 32 times the width, so at zero swing ref sits nUt ln 32
* above amp; the trip replica MFT, 13.8 times as wide, sets trip_ref for the trip
* comparator. Every follower runs in weak inversion from the same sink current.
.subckt detector xi amp ref bias trip pbias nbias en_n enb vdd vss

* Gate bias: vdd less about 1.5 V_RB, from a quarter of I_ref
XRT vdd bias vss sky130_fd_pr__res_xhigh_po_0p35 l=26
XMBS bias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1

* Coupling from xi
XCC xi d sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRD bias d vss sky130_fd_pr__res_xhigh_po_0p35 l=135

* Peak follower with its hold capacitor
XMFP enb d amp vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMSP amp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5
XCPK amp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Replica and trip replica
XMFR enb bias ref vss sky130_fd_pr__nfet_01v8 w=32 l=1
XMSR ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5
XMFT enb bias trip_ref vss sky130_fd_pr__nfet_01v8 w=13.8 l=1
XMST trip_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5

* Trip comparator: trip_n falls once amp rises above trip_ref. Its low level
* is the tail node, 0.2 V to 0.42 V over the corners, so an inverter with a high threshold
* restores trip to the rails before it reaches the latch. The pair and the
* load are large because their mismatch set most of the trip's spread.
XMCA cm trip_ref ctail vss sky130_fd_pr__nfet_01v8 w=16 l=2
XMCB trip_n amp ctail vss sky130_fd_pr__nfet_01v8 w=16 l=2
XMCT ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1
XMCD cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XMCO trip_n cm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XMTN trip trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
XMTP trip trip_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5

* Power-down ties of the comparator
XMCU cm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMCZ trip_n enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

.ends detector

* Boost latch
*
* tripped is set by trip and reset, with priority, by hold, which stays high
* while en is low and for a delay after en rises or after power-on, while the
* hold capacitor charges from a small copy of the reference.
.subckt boost_latch trip en_n pbias boost tripped hold vdd vss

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

* Integral path of the amplitude regulation
*
* MAI and MBI copy the pair's two drain currents from their diodes na and nbd,
* at 1/640 by size and about 1/370 in simulation at tt. MBI's copy charges ci,
* and MAF, MAC fold MAI's copy and draw it from ci, so C_I integrates
* I_B - I_A: it rises while the amplitude lies
* above the detector's balance and falls below it. The copies and the fold are
* long instead of cascoded, because a cascoded fold left ci no headroom at
* ss_cold. They are also large, because their mismatch set most of the spread
* of the null. Each copy is two 1 / 20 um devices in series, since the models
* have no bin above L = 20 um. The steering pair MS1 (gate ref) and MS2 (gate
* ci) splits the bounded current MST, and MS1's share is drawn from the
* regulated diode nreg, so in the settled state, with the pair balanced, this
* path carries the whole regulated input. MCL, a weak follower from the
* detector's gate bias, clamps ci just below the steering range, where MS1
* takes all of MST, and MCH clamps it above. While hold is high MHI pulls ci
* low, so the path starts at its largest current.
*
* CK kicks ci when the latch trips. The step of tripped lifts ci off the lower
* clamp into the steering range, so the path gives up its largest current while
* the envelope is still rising past the balance, which would otherwise
* overshoot. tripped falls only when hold rises, so the opposite step at reset
* lands while MHI holds ci low.
.subckt integrator ref bias nbias na nbd nreg tail hold tripped enb vdd vss

* Copies of the pair's drain currents
XMBI_1 bi nbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
XMBI_2 ci nbd bi vdd sky130_fd_pr__pfet_01v8 w=1 l=20
XMAI_1 ai na vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20
XMAI_2 af na ai vdd sky130_fd_pr__pfet_01v8 w=1 l=20

* Fold of A's copy into ci
XMAF af af vss vss sky130_fd_pr__nfet_01v8 w=2 l=16
XMAC ci af vss vss sky130_fd_pr__nfet_01v8 w=2 l=16

* Integrating capacitor C_I and the kick at the trip
XCI ci vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCK tripped ci sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Steering of the bounded current MST into the regulated diode
XMS1 nreg ref s vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMS2 vdd ci s vss sky130_fd_pr__nfet_01v8 w=8 l=1
XMST s nbias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1

* Clamps and the hold switch
XMCL enb bias ci vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
XMCH vss tail ci vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20
XMHI ci hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1

.ends integrator

* Squaring buffer and clock gate
*
* xo is coupled into the input stage, whose input mean is set through R_BUF by
* a shorted replica inverter. xo's trough is deeper and narrower than its crest
* (its second harmonic is 7% to 11% of the fundamental), so the input stage's
* PMOS is 1.6 times the replica's, which puts its trip point above the input
* mean and brings the duty cycle back towards 50%. With no swing the input
* stage therefore rests with s1 and sq high, which is the phase in which the
* gate g_n is written and clk is low, so the gate also closes with no clock.
.subckt clock_buffer xo pd tripped clk ready g_n vdd vss

* Coupling and bias from the replica
XCB xo bin sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRBUF r bin vss sky130_fd_pr__res_xhigh_po_0p35 l=90
XMRN r r vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMRP r r head vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1

* Input stage and two squaring inverters
XM1N s1 bin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM1P s1 bin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XM2N sq_n s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XM2P sq_n s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5
XM3N sq sq_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XM3P sq sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

* Power-down: the replica's head opens and r is pulled low, which holds s1 high
XMHA head pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMUA r pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* Gate latch: g_n = not tripped, written while sq is high. sq is low only
* within a clock half period, so g_n needs no keeper.
XMGP1 gp tripped vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
XMGP2 g_n sq_n gp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
XMGN2 g_n sq gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMGN1 gn tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* ready = g, and clk = NOR(sq, g_n)
XMYN ready g_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XMYP ready g_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMCP1 cp g_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMCP2 clk sq cp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMCN1 clk g_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMCN2 clk sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

.ends clock_buffer
