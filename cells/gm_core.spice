* gm_core bias, regulated mirror and transconductor

.subckt gm_core xi xo boost amp ref pbias nbias en_n enb vdd vss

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

* Pair ABBA with dummies: A on ref draws from the regulated diode, B on amp from
* the mirror MBD and MBO, which gives its current back to the diode, so the diode
* carries the difference
XMPD_1 tail tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMA_1 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMA_2 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMB_1 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMB_2 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMB_3 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMB_4 nbd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMA_3 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMA_4 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
XMPD_2 tail tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5

* Difference mirror from the pair's B side into the regulated diode
XMBD nbd nbd vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.5
XMBO nreg nbd vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.5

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

.ends gm_core
