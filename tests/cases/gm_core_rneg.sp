gm_core scratch negative resistance with ideal loads
.include ../../cells/gm_core.spice

Vdd vdd 0 {vdd}
Vboost boost 0 {vdd}
Vref ref 0 {vdd}
* Enabled, with en_n on ground and enb on vdd
Xcore xi xo boost 0 ref pbias nbias 0 vdd nreg nbd na tail vdd 0 gm_core

* Code 15 at cap-high plus the pad, C0, no motional arm
Cxi xi 0 18.7p
Cxo xo 0 18.7p
C0 xi xo 2p
Iin xo xi dc 0 ac 1

.control
foreach mode on off
  strcmp same "$mode" "off"
  if $same = 0
    alter vboost dc = 0
  end
  ac lin 1 16meg 16meg
  let rneg = -real(v(xi) - v(xo))
  echo "rneg_{$mode}_ohm = $&rneg"
end
.endc
.end
