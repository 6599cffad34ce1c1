Integrator null against the pair input
* Run with a corner's header from sizing::header (models and cells), for
* example through ngspice::run; it writes i(vci), MS1's current and ref
* against vd = amp - ref at each forced ci.
Vdd vdd 0 dc {vdd}
Vboost boost 0 dc 0
Vhold hold 0 dc 0
Vxi xi 0 dc 0.6
Xdet xi amp_det ref bias trip pbias nbias 0 vdd vdd 0 detector
Eamp amp ref vd 0 1
Vd vd 0 dc 0
Xcore core_xi core_xo boost amp ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core
Xint ref bias nbias na nbd nreg tail hold 0 vdd vdd 0 integrator
Vci xint.ci 0 dc 0.9
.control
save all @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
op
print v(ref) v(bias) v(tail) v(nreg) v(na) v(nbd)
dc vd -0.04 0.04 0.0005 vci 0.3 1.5 0.025
let ici = i(vci)
let ii = @m.xint.xms1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
wrdata nulldat.txt ici ii v(ref)
.endc
.end
