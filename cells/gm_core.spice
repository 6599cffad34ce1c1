* gm_core bias, regulated mirror and transconductor

.subckt gm_core xi xo boost amp ref vdd vss

* Reference diode MN1 and start-up sense MSN
XMN1_1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=6.2
XMN1_2 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=6.2
XMSN_1 ns n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=6.2
XMSN_2 ns n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=6.2

* Reference device MN2, K = 16
XMN2_1 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=6.2
XMN2_2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=16 l=6.2

* Bias resistor R_B
XRB nr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7

* Start-up resistor R_S, two bodies, and kick MSK
XRS_1 vdd rs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=67.5
XRS_2 rs1 ns vss sky130_fd_pr__res_xhigh_po_0p35 l=67.5
XMSK n2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* PMOS mirror row T P Q: tail feed, diode MP2, MP1
XMPT_1 nf n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPT_2 nf n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP2_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP2_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP1_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP1_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5

* Fold: diode MF, pair tail MT and boost sink MK, 1 : 3.5 : 4
XMF_1 nf nf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XMF_2 nf nf vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1
XMT_1 tail nf vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=1
XMT_2 tail nf vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=1
XMK_1 nk nf vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XMK_2 nk nf vss vss sky130_fd_pr__nfet_01v8 w=10 l=1

* Boost switch MSW from the regulated diode to the boost sink
XMSW nreg boost nk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Pair ABBA with dummies: A on ref feeds the regulated diode, B on amp returns to vdd
XMPD_1 tail tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMA_1 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMA_2 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMB_1 vdd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMB_2 vdd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMB_3 vdd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMB_4 vdd amp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMA_3 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMA_4 nreg ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMPD_2 tail tail tail vss sky130_fd_pr__nfet_01v8 w=4 l=1

* Regulated mirror, gain 16: diode MRD and output MRO into xo
XMRD_1 nreg nreg vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5
XMRD_2 nreg nreg vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5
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

.ends gm_core
