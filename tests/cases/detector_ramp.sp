Detector trip and balance against a ramped swing
* The runner places the model lines, .temp and .param vdd after this title.

.include ../../cells/gm_core.spice
.include ../../cells/xo16m.spice
* Supply, boost off, enabled with en_n on ground and enb on vdd, which also feeds
* the detector's followers
Vdd vdd 0 dc {vdd}
Vboost boost 0 dc 0
Xcore core_xi core_xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core
Vmean mean 0 dc 0.65
Bswing xi mean v = (time / 200u) * 0.3 * sin(2 * 3.14159265 * 16e6 * time)
Xdet xi amp ref bias trip pbias nbias 0 vdd vdd 0 detector
.tran 4n 200u 0 4n
.save v(xi) v(amp) v(ref) v(trip) v(xdet.trip_ref)
.control
run
let half = @vdd[dc] / 2
meas tran t_trip when v(trip) = $&half rise = 1
meas tran t_bal when v(amp) = v(ref) rise = 1
let a_trip_mv = t_trip / 200e-6 * 300
let a_bal_mv = t_bal / 200e-6 * 300
echo "a_trip_mv = $&a_trip_mv"
echo "a_bal_mv = $&a_bal_mv"
.endc
.end
