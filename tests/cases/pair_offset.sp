pair_test input offset, ideal 5 uA tail, both drains held at 1.1 V
* The model section, the seed and .temp are placed after this title by the driver.

.include ../../build/spice/pair_test.spice

* Set the gates near the followers' level and the drains near a PMOS diode's
.param vcm=0.75 vdrain=1.1 itail=5u

* Drive the differential input around the common mode
Vcm cm 0 dc {vcm}
Vid id 0 dc 0
Ega ga cm id 0 0.5
Egb gb cm id 0 -0.5

* Hold both drains at one voltage, so balance means equal currents
Vda da 0 dc {vdrain}
Vdb db 0 dc {vdrain}
Itail tail 0 dc {itail}
Xpair da db ga gb tail 0 pair_test

.control
* Sweep the input and find where the drain currents cross
dc vid -20m 20m 0.1m
let imbalance = i(vdb) - i(vda)
meas dc vos when imbalance=0
meas dc vtail find v(tail) when imbalance=0
let vos_mv = vos * 1e3
let itotal_ua = -(i(vda)[200] + i(vdb)[200]) * 1e6
echo "vos_mv = $&vos_mv"
echo "vtail_v = $&vtail"
echo "itotal_ua = $&itotal_ua"
.endc

.end
