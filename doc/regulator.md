# Amplitude regulator

The regulator holds the amplitude at xi at the detector's balance, the swing at which the peak follower's output amp equals the replica's output ref. It has two paths into the regulated diode nreg of gm_core, whose mirror of gain 64 feeds the transconductor. The proportional path is the pair in gm_core. The integral path is the subcircuit integrator of cells/xo16m.spice, which integrates the pair's imbalance on C_I and steers a bounded current into the same diode. In the settled state the pair is balanced, so the amplitude sits at the balance within the offsets of the pair and the copies, and the trip, a fixed fraction of the balance, is a fixed fraction of the settled amplitude at every corner.

## Proportional path

The pair (MA, MB, 8 / 0.5 um fingers, four a side, common centroid with a dummy at each end) steers the tail MT (2.7 I_ref) between its two PMOS diodes, MAD on na and MBD on nbd (16 / 1 um each). MBO returns B's current to nreg, and MAO, MAN and MAS fold A's current and draw it from nreg, so nreg carries I_A - I_B. This is the gain of the proportional regulation of commit adb0576, unchanged. The pair has its own diodes, and is not steered straight into nreg, so that both drain currents can be copied for the integral path.

## Integral path

| device | size (um) | function |
|---|---|---|
| XMBI, XMAI | pfet 0.5 / 20 | copies of I_B and I_A from nbd and na, about 1/640 |
| XMAF, XMAC | nfet 1 / 8 | fold of A's copy, drawn from ci |
| XCI | MIM 38 x 38 | C_I, about 2.9 pF at tt |
| XMS1, XMS2 | nfet 8 / 1 | steering pair, gates ref and ci; MS1's drain is nreg |
| XMST | nfet 5.6 / 1 | bounded current, 1.12 I_ref |
| XMCL | nfet 0.5 / 20 | lower clamp, a weak follower from the detector's gate bias |
| XMCH | pfet 0.5 / 20 | upper clamp, gate on the pair's tail |
| XMHI | nfet 0.42 / 1 | pulls ci low while hold is high |

C_I integrates I_B - I_A at about 1/640, so it rises while the amplitude lies above the balance. The copies and the fold are long devices and not cascoded. A cascoded fold, tried first, leaves ci no headroom at ss_cold, where ci must sit low, and the integral path then settled 7 mV below its null. At these lengths the output conductance moves the null by about 1 mV for each 0.1 V of ci (tests/cases/integrator_null.sp, which sweeps vd = amp - ref at fixed ci), and across the range where ci settles the null lies between +0.5 and +2.5 mV.

The steering pair runs in weak inversion, so its steering range is a few nUt either side of ref, and its sources keep their headroom at ss, -40 C, where ref sits near 0.83 V. MST is sized for 1.3 times the regulated input that ss, -40 C needs, read from start-up runs of an earlier sizing: with the integral path at its clamp (2.1 uA) the loop still settled 2 mV below balance, so the need is about 2.3 uA, 0.87 I_ref, and MST is 1.12 I_ref, 3.1 uA at ss_cold. In the start-up run of reports/startup.md at ss_cold, ci settles at 0.78 V, 0.04 V below ref, where the DC sweep of tests/cases/integrator_null.sp gives MS1 about 2.2 uA of its 3.1 uA, about 1.4 times. The sizing model of reports/sizing.md, which takes the need from the transconductor's DC transfer curve at the detector's balance, gives 1.13 at ss_cold instead, short of 1.3. The two disagree and neither was checked against the other. The proportional path's tail is 2.4 times the integral path's largest current, short of the plan's four. A tail of 4.5 I_ref, tried in scratch runs, gave the ratio but raised the settled supply at ff, 125 C to 239 uA against the 250 uA row, and raised the overshoot after the trip at every corner, because the current left in the regulated branch at the trip grows with the tail.

MCL holds ci just below the steering range (about 0.15 V below ref at tt and 0.23 V at ss, -40 C) and leaks under 1 nA, about 1 mV of null, once ci is 0.05 V inside the range. A clamp with its gate on ref sat 0.4 to 0.6 V below ref, and the integrator's travel from there after the trip held the amplitude above the balance for 100 us or more. MHI holds ci at 0 V while hold is high, below the clamp, so the path starts at its largest current from power-down and from power-on with en tied high.

## Loop dynamics

reports/sizing.md models the loop at every corner about the detector's balance, with both paths, the detector's release, the steering nodes and the envelope's own leak, and gives the crossover, the phase margin, the integral zero, the slowest closed-loop time constant and C_I (reports/loop_model.txt holds the same figures for the benches). The start-up and steady benches take their settle windows as three times that slowest time constant (bench::settle_window). The model puts the integral zero above a third of the crossover at every corner and the phase margin under 60 degrees at tt, tt_cold and ff_cold, against the plan's rules. Its second simulation fails too: after a 5% kick at tt the steady bench's envelope recovers with 17.1 us against the model's 9.7 us, a ratio of 0.57 where the plan asks for agreement within 30%, and tests/sizing.test keeps that case as a listed miss (knownMiss). The start-up runs also show the supply current ringing once or twice after the trip with a period of about 130 us at tt, slower than the model predicts. The model leaves out the transconductor's gate bias, which follows the regulated current through R_F and the load capacitors with a time constant near 15 us, and that is the likeliest missing pole; it has not been tried.

## Results

reports/startup.md gives the figures at every corner, from `tclsh scripts/startup_table.tcl -jobs 4` on this schematic. At the corners where the start-up bench finished (tt_cold, ss_cold, ss_hot) the trip lies at 84.9% to 86.3% of the settled amplitude and the overshoot at 0.8% to 7.1%. The bench rejected the other four runs: the overshoot was 11.5% at tt and 11.7% at tt_hot, the trip came at 78.6% at ff_hot, and at ff_cold the latch flipped at 40.7% (section Simulation notes). The settled amplitude lies 2.7% to 3.5% above the detector's balance, which the ramp of tests/cases/detector_ramp.sp measures with a clean sine. About 1 point of that is the integrator's null (+1.5 to +2.5 mV). The rest is most likely xi's distortion, which puts the positive peak that the follower reads below half the peak-to-peak, but no run has separated the two.

The trip replica MFT is 13.8 times the peak follower's width (11 before), and the detector alone then trips at 85.3% to 88.0% of its balance. In the loop the trip falls about 3 points lower, because the settled amplitude lies above the balance, and at ff, 125 C a further 4 to 6 points lower, where the envelope grows fastest as it reaches the trip.

After the trip the boost ends, but the regulated branch still carries both paths at their largest, and the envelope grows until the pair has steered enough current away. Where the reference current is high against the need (tt, tt_hot and the ff corners), this overshoot exceeds 10%. The start-up bench ends with an error above 10% (PI3), so those corners fail the start-up row and stand in signoff/pending with their figures. Scratch runs with a tail of 4.5 I_ref, a C_I of 2 pF or a lower clamp 0.4 to 0.6 V below ref each left the overshoot above 10% at two or more corners.

The 20 fixed-seed samples at ss_cold and at ff_hot are in reports/startup_mc.md (`make characterise`), with the start-up at ss_cold with the no_boost patch applied to a copy. At ss_cold 7 of the 20 samples trip outside 80% to 90% (78.7% to 96.7%), a spread of several points a side where the corners move the trip by under 2 points. The integral path removes the loop's own offset, so what is left is mostly the detector's: the peak follower MFP is 1 / 1 um and the three followers each have their own 0.42 / 5 um sink, so their offsets against each other move both the balance and the trip level by several millivolts. That is reasoned from the sizes and was not separated by a run. The regulated branch alone (no_boost) starts at ss_cold in 437.7 us, under startup_worst's 1500 us, so that fault is not caught.

## Simulation notes

- The kit's nfet_01v8 and pfet_01v8 have no model bin above L = 20 um, and nfet_01v8 at W = 0.42, L = 20 um fails the kit's parameter check at ss (a negative Pclm), so MCL is 0.5 um wide.
- Newton from zero finds a false operating point at tt_cold with en low, in which R_B's node sits near 1.7e9 V (the voltage coefficient of res_xhigh_po's model lets its current saturate). The bench decks find the operating point by gmin stepping (`.options noopiter`).
- With the trapezoidal rule the latch's nodes carry a step-to-step ringing of about 2 mV, and in 4 of about 20 scratch start-up runs at ff_hot and ff_cold the latch flipped within one time step with its trip input low, which the bench then reports as a trip at 35% to 74% of the settled amplitude. The same deck run in one piece, without the bench's 20 us pieces, did not flip, so the flip depends on the step sequence. The bench decks set chgtol = 1e-16, so that the truncation-error control also watches the latch's small charges. That costs about 20% of run time and made flips rarer (1 in about 26 runs, at ff_cold in the run of reports/startup.md) but did not remove them. The cause is not found, and the start-up figures at the ff corners are to be read with this in mind.
