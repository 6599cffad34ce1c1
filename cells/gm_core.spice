* gm_core bias and transconductor

.subckt gm_core xi xo boost vdd vss

* Reference diode MN1 and start-up sense MSN
XMN1_D1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN1_1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN1_2 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMSN_1 ns n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMSN_2 ns n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN1_D2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6

* Reference device MN2, 16 units in two rows of 8
XMN2_D1 nr nr nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_1 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_2 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_3 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_4 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_5 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_6 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_7 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_8 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_9 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_10 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_11 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_12 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_13 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_14 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_15 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_16 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_17 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_18 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_19 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_20 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_21 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_22 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_23 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_24 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_25 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_26 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_27 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_28 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_29 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_30 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_31 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_32 n2 n1 nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_D2 nr nr nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_D3 nr nr nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6
XMN2_D4 nr nr nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6

* Bias resistor R_B
XRB_1 nr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5

* Start-up resistor R_S
XRS_1 vdd rs1 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_2 rs1 rs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_3 rs2 rs3 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_4 rs3 rs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_5 rs4 rs5 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_6 rs5 rs6 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_7 rs6 rs7 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_8 rs7 rs8 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_9 rs8 rs9 vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5
XRS_10 rs9 ns vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5

* Start-up kick MSK
XMSK_D1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMSK_1 n2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMSK_2 n2 ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMSK_D2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* Boost inverter
XMIN_D1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMIN_1 boost_n boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMIN_2 boost_n boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMIN_D2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMIP_D1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XMIP_1 boost_n boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XMIP_2 boost_n boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XMIP_D2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* PMOS mirror row, P Q R B
XMPD_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
* P, diode MP2
XMP2_1 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP2_2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
* Q, MP1 into n1
XMP1_1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMP1_2 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
* R, regulated output
XMPR_1 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_2 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_3 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_4 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_5 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_6 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_7 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_8 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_9 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_10 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_11 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_12 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_13 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_14 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_15 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_16 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_17 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_18 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_19 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_20 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_21 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_22 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_23 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_24 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_25 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_26 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_27 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_28 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_29 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_30 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_31 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPR_32 xo n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
* B, boost output
XMPB_1 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_2 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_3 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_4 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_5 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_6 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_7 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_8 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_9 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_10 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_11 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_12 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_13 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_14 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_15 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_16 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_17 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_18 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_19 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_20 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_21 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_22 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_23 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_24 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_25 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_26 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_27 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_28 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_29 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_30 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_31 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_32 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_33 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_34 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_35 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_36 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_37 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_38 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_39 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_40 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_41 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_42 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_43 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_44 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_45 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_46 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_47 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_48 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_49 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_50 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_51 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_52 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_53 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_54 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_55 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_56 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_57 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_58 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_59 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_60 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_61 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_62 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_63 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_64 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_65 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_66 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_67 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_68 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_69 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_70 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_71 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_72 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_73 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_74 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_75 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_76 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_77 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_78 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_79 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPB_80 nb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5
XMPD_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5

* Boost switch MSW
XMSW_D1 nb nb nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_1 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_2 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_3 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_4 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_5 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_6 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_7 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_8 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_9 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_10 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_11 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_12 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_13 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_14 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_15 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_16 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_17 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_18 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_19 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_20 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_21 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_22 xo boost_n nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
XMSW_D2 nb nb nb vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5

* Transconductor MG
XMG_D1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_1 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_2 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_3 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_4 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_5 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_6 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_7 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_8 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_9 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_10 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_11 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_12 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_13 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_14 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_15 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_16 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_17 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_18 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_19 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_20 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_21 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_22 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_23 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_24 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_25 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_26 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_27 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_28 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_29 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_30 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_31 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_32 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_33 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_34 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_35 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_36 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_37 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_38 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_39 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_40 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_41 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_42 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_43 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_44 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_45 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_46 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_47 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_48 xo xi vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3
XMG_D2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3

* Feedback resistor R_F
XRF_1 xo rf1 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_6 rf5 rf6 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_7 rf6 rf7 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_8 rf7 rf8 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_9 rf8 rf9 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_10 rf9 rf10 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_11 rf10 rf11 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_12 rf11 rf12 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_13 rf12 rf13 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_14 rf13 rf14 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_15 rf14 rf15 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_16 rf15 rf16 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_17 rf16 rf17 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
XRF_18 rf17 xi vss sky130_fd_pr__res_xhigh_po_0p35 l=15

.ends gm_core
