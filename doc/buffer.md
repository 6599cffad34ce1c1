# Squaring buffer, clock gate and power-down

The buffer turns the swing at xo into clk, and the gate holds clk low until ready is high. Power-down switches the whole block off with en low. All three are in cells/xo16m.spice (the subckt clock_buffer, the enable logic of xo16m and the ties in gm_core and detector), drawn as schematics only until xo16m_core is laid out.

## Buffer

xo is coupled through XCB (14 x 14 um, about 0.4 pF) into bin, the input stage's gate. XRBUF (90 um, about 0.5 MOhm) sets bin's mean from r, the output of a shorted replica inverter (XMRN, XMRP), so the input stage is biased near its own trip point and never through a feedback resistor of its own, whose output would pull the mean to the duty cycle times vdd (xo16m design review, DR9). The high-pass corner is about 0.8 MHz. The input stage (XM1N, XM1P, output s1) is followed by two inverters (sq_n, sq) and the gate, clk = NOR(sq, g_n). The input stage and the replica use L = 1 um, and the later stages L = 0.5 um.

| device | size (W / L, um) | function |
|---|---|---|
| XMRN, XMRP | 1 / 1, 2.5 / 1 | shorted replica, r |
| XM1N, XM1P | 1 / 1, 4 / 1 | input stage, s1 |
| XM2N, XM2P | 0.42 / 0.5, 2.5 / 0.5 | sq_n |
| XM3N, XM3P | 0.84 / 0.5, 2 / 0.5 | sq |
| XMCP1, XMCP2, XMCN1, XMCN2 | 8 / 0.5, 8 / 0.5, 1 / 0.5, 1 / 0.5 | clk = NOR(sq, g_n), 100 fF load on the benches |

xo is not a sine. The transconductor's current is strongly nonlinear, so xo's trough is deeper and narrower than its crest, and its second harmonic is 7% to 11% of the fundamental (the steady runs of this schematic at tt, tt_hot, ss_cold, ss_hot and ff_hot). Crossing xo's mean would then give a duty cycle of about 46% at the ss corners. The input stage's PMOS is therefore 1.6 times the replica's, which puts its trip point about 10 mV above bin's mean and brings the duty cycle back towards 50%. Note that a change of that ratio moves the duty cycle by about 1.3 points for each 10% at tt.

The later stages are drawn at L = 0.5 um to keep their edges near 1 ns. With minimum-length stages the edges are a few hundred picoseconds, the simulator cuts its steps at every edge, and a 4 ns largest step then no longer integrates the crystal correctly: in a steady run at tt_cold the loop was trapped at 290 uA with 115 mV at xi, where 2 ns and 1 ns steps gave the normal state near 90 uA. With the slower edges the 4 ns run agrees with the 1 ns run and takes fewer points.

## Clock gate and ready

g_n is a clocked inverter of tripped (XMGP1, XMGP2, XMGN2, XMGN1) that conducts only while sq is high, that is while clk is low. It needs no keeper, because sq is low only within a high pulse of clk, at most half a period while the clock runs. ready = g is its inverse (XMYN, XMYP). clk therefore starts only at the start of a low phase of sq after the trip, and stops only at the end of a high pulse after tripped falls. The gate never cuts a pulse of sq, so the stop after en falls is free of runts (xo16m design review, DR11). With no swing, the input stage rests with s1 and sq high, the phase in which g_n is written, so the gate also follows tripped when there is no clock.

The start is not free of runts, because sq itself is not. The trip also ends the boost, so xo's mean steps, and the AC-coupled input stage (XCB, XRBUF) takes microseconds to bring bin back to its trip point, while the gate is already open. After ready rises, clk can therefore stay low for some cycles and then start with runt pulses, with its duty cycle outside 45% to 55% until the buffer has recovered (xo16m design review, CG1). The duty-cycle figures below, like the specification's duty row, hold in settled oscillation only.

## Enable and power-down

| net | meaning |
|---|---|
| en_n | not en; resets the boost latch at once when en falls |
| enb | en or ready; keeps the bias, the detector and the buffer up after en falls until the gate has closed |
| pd | not enb; drives the NMOS ties |

en falling resets tripped through the latch's hold, and g closes at the end of the next clk pulse. Only then does enb fall, so the bias and xo's mean stay put while the last pulse ends. With enb low:

| part | state |
|---|---|
| reference | pbias tied to vdd, n1 tied to vss, the start-up leaker MSL off and its sense node ns tied to vss |
| mirrors | nbias tied to vss, nreg and nbd tied to vdd |
| transconductor | off, with xi and xo held near 30 mV through MG and R_F |
| detector | the followers' drains hang from enb, so amp, ref and trip_ref are pulled to vss with no current while bias sits at vdd; cm is tied to vdd and trip to vss |
| buffer | the replica's head is open and r is pulled to vss, so bin sits at vss, the input stage's NMOS is off and s1 is high |
| outputs | clk and ready low |

No node that drives a gate is left floating, and no resistor carries a current. The pd bench (benches/pd.sp) is an operating point with en low, and reports/pd.md compares its figure with a sum of the off devices' leakage.

## Results on the schematic

The steady bench (doc/detector.md) gives the figures below, from runs of `tclsh benches/steady.tcl -corner C` at each corner on the schematic of commit 745d704, before the integral path was added: duty_pct over the last settle window at vdd / 2, and clk_least_pct, the shortest pulse after en falls as a share of the period. The ramp bench (benches/ramp.sp) gives boost_pct = 100 at every corner. The sign-off run of `.ci/run` on a clean clone of commit 745d704 gave the same figures, and over its 20 mismatch samples at tt the duty cycle lies between 49.9% and 52.6%.

| corner | duty (%) | shortest pulse after en falls (% of a period) | supply (uA) |
|---|---|---|---|
| tt | 51.17 | 50.4 | 117.1 |
| tt_cold | 52.26 | 50.1 | 93.9 |
| tt_hot | 50.23 | 48.2 | 159.1 |
| ss_cold | 50.45 | 51.9 | 97.8 |
| ss_hot | 52.98 | 52.8 | 160.7 |
| ff_cold | 50.07 | 49.4 | 95.3 |
| ff_hot | 48.87 | 50.7 | 176.9 |

The pd bench gives 0.180 nA at tt on the present schematic, and reports/pd.md sums the leakage of every device that holds a node off its rail to the same figure within 0.1%, about half of it ngspice's gmin across the junctions.

The duty cycle at tt is checked against a hand figure by tests/buffer_duty.test. It drives the buffer alone with a pure sine at xo, reads bin's amplitude and mean, and takes the trip point and the chain's delay from bin's values at clk's rising and falling crossings. The hand duty 50% - (100% / pi) asin((T - M) / A) agrees with the measured one within 1 point at 0.1 V and 0.2 V, where swapping the edges would move it by 7.7 and 3.4 points (46.10% measured against 46.23% by hand at 0.1 V). Note that the pure sine gives less than 50%, because the trip point lies above the mean to offset xo's distortion.
