Transconductor transfer curve for the large-signal model
* The runner places the model lines, .temp, .param vdd and the cells after this title.

* The six fingers of MG at a fixed drain voltage
Vgate gate 0 0
Vdrain drain 0 {drain_v}
XMG_1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_2 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_4 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_5 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_6 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3

.control
dc vgate 0 1.4 2m
let id = -i(vdrain)
wrdata transfer.txt id
let points = length(id)
echo "points = $&points"
.endc
.end
