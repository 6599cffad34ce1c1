Detector reading across a step of the mean at xi
* The runner places the model lines, .temp and .param vdd after this title, and a .param
* line for mean_high, mean_low, low_first (1 puts the low mean first) and amplitude.

.include ../../cells/gm_core.spice
.include ../../cells/xo16m.spice

.param half=60u rise=10n
.param mean_first={low_first ? mean_low : mean_high}
.param mean_second={low_first ? mean_high : mean_low}

* Supply and bias, boost off
* The core keeps its own xi and xo, so only pbias, nbias and the pair's load on amp and ref are shared.
* Both are enabled, with en_n on ground and enb on vdd, which also feeds the detector's followers.
Vdd vdd 0 dc {vdd}
Vboost boost 0 dc 0
Xcore core_xi core_xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core

* Detector input, a 16 MHz sine on a mean that steps halfway
Vmean mean 0 dc {mean_first} pwl(0 {mean_first} {half} {mean_first} {half + rise} {mean_second})
Vswing xi mean dc 0 sin(0 {amplitude} 16meg)
Xdet xi amp ref bias trip pbias nbias 0 vdd vdd 0 detector
Edifference difference 0 amp ref 1

.tran 4n {2 * half} 0 4n
.save v(xi) v(amp) v(ref) v(difference)

.control
run

* Average amp - ref over the last 5 us of each half
let stop = time[length(time) - 1]
let middle = stop / 2
let first_from = middle - 5e-6
let second_from = stop - 5e-6
meas tran first_v avg v(difference) from=$&first_from to=$&middle
meas tran second_v avg v(difference) from=$&second_from to=$&stop

* Report the readings and the mean at xi in each half
meas tran first_mean avg v(xi) from=$&first_from to=$&middle
meas tran second_mean avg v(xi) from=$&second_from to=$&stop
let first_mv = first_v * 1e3
let second_mv = second_v * 1e3
echo "first_mv = $&first_mv"
echo "second_mv = $&second_mv"
echo "first_mean_v = $&first_mean"
echo "second_mean_v = $&second_mean"
.endc
.end
