Transconductor under a large gate drive, for the settled-current model
* The runner places the model lines, .temp and .param vdd after this title, and .param lines
* for the gate bias v0, the amplitude and the drain voltage.

* The six fingers of MG, gate at v0 + amplitude cos(wt) at 1 MHz, drain held
Vgate gate 0 dc 0 sin({v0} {amplitude} 1meg 0 0 90)
Vdrain drain 0 {drain_v}
XMG_1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_2 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_4 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_5 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3
XMG_6 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3

.control
tran 0.5n 3u 0 0.5n
let id = -i(vdrain)
let product = id * cos(2 * pi * 1e6 * time)
meas tran mean_a avg id from=2u to=3u
meas tran product_a avg product from=2u to=3u
let mean_ua = mean_a * 1e6
let fundamental_ua = 2 * product_a * 1e6
echo "mean_ua = $&mean_ua"
echo "fundamental_ua = $&fundamental_ua"
.endc
.end
