* xo16m first schematic

.subckt xo16m xi xo en trim[3] trim[2] trim[1] trim[0] clk ready vdd vss

* Boost follows en until the latch exists
XBN1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP1 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XBN2 boost en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP2 boost en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* Bias, regulated mirror and transconductor, the pair held toward the
* regulated mirror until the detector drives amp and ref
Xcore xi xo boost vss vdd vdd vss gm_core

* Load capacitors with their trim banks
Xcxi xi trim[0] trim[1] trim[2] trim[3] vss c_xi
Xcxo xo trim[0] trim[1] trim[2] trim[3] vss c_xo

* clk and ready held low: no buffer or detector yet
XCLK clk vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XRDY ready vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends xo16m
