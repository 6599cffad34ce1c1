Squaring buffer duty cycle from a pure sine at xo
* The runner places the model lines, .temp and .param vdd after this title, and a .param
* line for amplitude, the sine's peak at xo.

.include ../../cells/xo16m.spice

* Supply, and the buffer powered up with its gate released
Vdd vdd 0 dc {vdd}
Xbuf xo 0 vdd clk ready ready_n vdd 0 clock_buffer
Cclk clk 0 100f

* Bench-only drive: a pure 16 MHz sine about mid-supply
Vxo xo 0 dc {vdd / 2} sin({vdd / 2} {amplitude} 16meg)

* Trapezoidal integration with a 0.1 ns largest step, keeping the last 2 us
* A 0.05 ns step or a 5 us run moved the duty by less than 0.01 points, and bin's
* mean moves by less than 0.1 mV across the kept span.
.options method=trap
.tran 0.1n 3u 1u 0.1n
.save v(clk) v(xbuf.bin) v(xbuf.s1) v(ready)

.control
run

* Write the waveform and report its size and the state of ready
set wr_singlescale
wrdata buffer_duty.txt v(clk) v(xbuf.bin) v(xbuf.s1)
let points = length(time)
let ready_v = v(ready)[length(time) - 1]
echo "points = $&points"
echo "ready_v = $&ready_v"
.endc
.end
