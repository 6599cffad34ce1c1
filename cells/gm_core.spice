* gm_core bias, regulated mirror and transconductor

.subckt gm_core xi xo boost amp ref pbias nbias en_n enb nreg nbd na tail vdd vss

* Reference diode MN1 and start-up sense MSN
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6.2
XMSN ns n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=6.2

* Reference device MN2, K = 16
XMN2 pbias n1 nr vss sky130_fd_pr__nfet_01v8 w=32 l=6.2

* Bias resistor R_B
XRB nr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.6

* Start-up leaker MSL, off with en low, and kick MSK
XMSL ns en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
XMSK pbias ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* PMOS mirror row T P Q: fold feed, diode MP2, MP1
XMPT_1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPT_2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP2_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP2_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP1_1 n1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP1_2 n1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5

* Fold: diode MF, pair tail MT and boost sink MK, 1 : 2.7 : 1
XMF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=1
XMK nk nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1

* Boost switch MSW from the regulated diode to the boost sink
XMSW nreg boost nk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Pair ABBA with dummies: A on ref and B on amp, each into a PMOS diode of
* its own (MAD, MBD), so that both drain currents can be copied separately
XMPD_1 tail tail tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_1 na ref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_2 na ref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_1 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_2 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_3 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMB_4 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_3 na ref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMA_4 na ref tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMPD_2 tail tail tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5

* Proportional path: A's current is folded through MAO and the NMOS diode MAN
* and drawn from the regulated diode by MAS; MBO gives B's current back to it,
* so the regulated diode carries the difference. na and nbd also feed the
* integral path's copies (subcircuit integrator in xo16m).
XMAD na na vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
XMAO nan na vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
XMAN nan nan vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMAS nreg nan vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
XMBD nbd nbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
XMBO nreg nbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1

* Regulated mirror, gain 64: diode MRD and output MRO into xo
XMRD nreg nreg vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5
XMRO_1 xo nreg vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_2 xo nreg vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_3 xo nreg vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5
XMRO_4 xo nreg vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.5

* Transconductor MG
XMG_1 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_2 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_3 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_4 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_5 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_6 xo xi vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3

* Feedback resistor R_F, two bodies
XRF_1 xo rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=67.5
XRF_2 rf1 xi vss sky130_fd_pr__res_xhigh_po_0p35 l=67.5

* Power-down ties: every mirror gate and the start-up sense to its rail while en is low
XMXN1 n1 en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMXNS ns en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMXNB nbias en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMXPB pbias enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMXPR nreg enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMXPD nbd enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMXPA na enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMXNA nan en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends gm_core
