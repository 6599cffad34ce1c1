# Amplitude regulator

The regulator holds the amplitude at xi at the detector's balance, the swing at which the peak follower's output amp equals the replica's output ref. It has two paths into the regulated diode nreg of gm_core, whose mirror of gain 64 feeds the transconductor. The proportional path is the pair in gm_core. The integral path is the subcircuit integrator of cells/xo16m.spice, which integrates the pair's imbalance on C_I and steers a bounded current into the same diode. In the settled state the pair is balanced, so the amplitude sits at the balance within the offsets of the pair and the copies, and the trip, a fixed fraction of the balance, is a fixed fraction of the settled amplitude at every corner.

## Proportional path

The pair (MA, MB, 8 / 0.5 um fingers, four a side, common centroid with a dummy at each end) steers the tail MT (2.7 I_ref) between its two PMOS diodes, MAD on na and MBD on nbd (16 / 1 um each). MBO returns B's current to nreg, and MAO, MAN and MAS fold A's current and draw it from nreg, so nreg carries I_A - I_B. This is the gain of the proportional regulation of commit adb0576, unchanged. The pair has its own diodes, and is not steered straight into nreg, so that both drain currents can be copied for the integral path.

## Integral path

| device | size (um) | function |
|---|---|---|
| XMBI_1, XMBI_2 | pfet 1 / 20, two in series | copy of I_B from nbd into ci, 1/640 by size |
| XMAI_1, XMAI_2 | pfet 1 / 20, two in series | copy of I_A from na into af, 1/640 by size |
| XMAF, XMAC | nfet 2 / 16 | fold of A's copy, drawn from ci |
| XCI | MIM 38 x 38 | C_I, about 2.9 pF at tt |
| XCK | MIM 14 x 14 | kick from tripped into ci at the trip |
| XMS1, XMS2 | nfet 8 / 1 | steering pair, gates ref and ci; MS1's drain is nreg |
| XMST | nfet 5.6 / 1 | bounded current, 1.12 I_ref |
| XMCL | nfet 0.5 / 20 | lower clamp, a weak follower from the detector's gate bias |
| XMCH | pfet 0.5 / 20 | upper clamp, gate on the pair's tail |
| XMHI | nfet 0.42 / 1 | pulls ci low while hold is high |

C_I integrates I_B - I_A, copied at 1/640 by drawn size and about 1/370 in simulation (below), so it rises while the amplitude lies above the balance. The copies and the fold are long devices and not cascoded. A cascoded fold, tried first, leaves ci no headroom at ss_cold, where ci must sit low, and the integral path then settled 7 mV below its null. Each copy is two 1 / 20 um devices in series, since the models have no bin above L = 20 um (section Simulation notes).

The copies and the fold are sized for the spread of the null, the pair's input vd = amp - ref at which C_I's current is zero. With single 0.5 / 20 um copies and a 1 / 8 um fold, 20 fixed-seed mismatch samples at ss_cold of a DC sweep of the integrator's null (as tests/cases/integrator_null.sp), with ci held 40 mV below ref, gave a standard deviation of 5.1 mV. Nearly all of it came from the copies and the fold, since the null of the pair alone (where MAD and MBD carry equal currents) stayed under 1.5 mV in the four runs made of it (without mismatch and at seeds 1 to 3). The stacked copies and the 2 / 16 um fold keep the drawn ratio and have four times the area, and the same samples then give 2.4 mV, with a mean of -1.9 mV. Without mismatch, the DC sweep of tests/cases/integrator_null.sp at tt (run through ngspice::run with the tt header of sizing::header) moves the null from -1.4 mV at ci = 0.90 V, where MS1 carries 3.9 uA of MST's 5.7 uA, to +3.4 mV at ci = 1.20 V, where MS1 carries 10 nA. With the single copies it moved from -0.2 mV to +3.9 mV over the same range. The same sweep gives the integrator's slope at vd = 0 and ci = 1.0 V as 0.35 nA/mV, against 0.50 nA/mV with the single copies, and an operating point of the deck at tt with ci at 1.0 V gives the copy of B 1/368 of MBD's current, against 1/222 with the single copy. The simulated ratio therefore differs from the drawn 1/640, and the stacked copies carry about 40% less current than the single ones.

The steering pair runs in weak inversion, so its steering range is a few nUt either side of ref, and its sources keep their headroom at ss, -40 C, where ref sits near 0.83 V. MST is sized for 1.3 times the regulated input that ss, -40 C needs, read from start-up runs of an earlier sizing: with the integral path at its clamp (2.1 uA) the loop still settled 2 mV below balance, so the need is about 2.3 uA, 0.87 I_ref, and MST is 1.12 I_ref, 3.1 uA at ss_cold. In the start-up run at ss_cold of the table run of commit aa0b7ae, ci settled at 0.78 V, 0.04 V below ref, where the DC sweep of tests/cases/integrator_null.sp gives MS1 about 2.2 uA of its 3.1 uA, about 1.4 times. The sizing model of reports/sizing.md, which takes the need from the transconductor's DC transfer curve at the detector's balance, gives 1.12 at ss_cold instead, short of 1.3. The two disagree and neither was checked against the other. The proportional path's tail is 2.4 times the integral path's largest current, short of the plan's four. A tail of 4.5 I_ref, tried in scratch runs, gave the ratio but raised the settled supply at ff, 125 C to 239 uA against the 250 uA row, and raised the overshoot after the trip at every corner, because the current left in the regulated branch at the trip grows with the tail.

MCL holds ci just below the steering range (about 0.15 V below ref at tt and 0.23 V at ss, -40 C) and leaks under 1 nA, about 1 mV of null, once ci is 0.05 V inside the range. A clamp with its gate on ref sat 0.4 to 0.6 V below ref, and the integrator's travel from there after the trip held the amplitude above the balance for 100 us or more. MHI holds ci at 0 V while hold is high, below the clamp, so the path starts at its largest current from power-down and from power-on with en tied high.

XCK couples tripped into ci. When the latch trips, the step of tripped lifts ci from the lower clamp, where MS1 carries all of MST, into the steering range, so the integral path no longer holds its largest current while the envelope rises past the balance. In scratch start-up runs at tt the overshoot after the trip was 11.3% without the kick and about 4% with it. tripped falls only when hold rises, so the opposite step at reset lands while MHI holds ci low.

## Loop dynamics

reports/sizing.md models the loop at every corner about the detector's balance, with both paths, the detector's release, the steering nodes and the envelope's own leak, and gives the crossover, the phase margin, the integral zero, the slowest closed-loop time constant and C_I (reports/loop_model.txt holds the same figures for the benches). The start-up and steady benches take their settle windows as three times that slowest time constant (bench::settle_window). With the stacked copies the integrator is slower, and the model gives a phase margin of 65 to 88 degrees at every corner. It still puts the integral zero above a third of the crossover at tt, tt_cold, tt_hot, ss_hot and ff_cold (0.37 to 0.42 of it), against the plan's rule, and gives the integral path's largest current 1.12 times the settled need at ss_cold, short of 1.3. Its second simulation fails: after a 5% kick at tt the steady bench's envelope recovers with 19.5 us against the model's 11.1 us, a ratio of 0.57 where the plan asks for agreement within 30% (reports/sizing.md, from `tclsh sizing/run.tcl`), and tests/sizing.test keeps that case as a listed miss (knownMiss). The model takes C_I as XCI alone, without XCK. The start-up runs also show the supply current ringing once or twice after the trip with a period of about 130 us at tt, slower than the model predicts. The model leaves out the transconductor's gate bias, which follows the regulated current through R_F and the load capacitors with a time constant near 15 us, and that is the likeliest missing pole; it has not been tried.

## Results

reports/startup.md gives the figures at every corner, from `tclsh scripts/startup_table.tcl -jobs 5` on this schematic. At six corners the start-up bench finishes in 340 to 570 us, with the trip at 82.8% to 87.3% of the settled amplitude and the overshoot at 0.5% to 8.9%, the largest at ff, 125 C. At ff, -40 C the bench ends with an error: xi's swing lies 14.9% above its settled value in the cycle that starts 1.2 us after the trip (below). The settled amplitude lies 1.3% to 5.8% above the detector's balance, which the ramp of tests/cases/detector_ramp.sp measures with a clean sine, so it is more than 3% away at every corner but ss, -40 C. The integrator's null accounts for under 1 point of that. The rest is most likely xi's distortion, which puts the positive peak that the follower reads below half the peak-to-peak, but no run has separated the two.

The kick of XCK brought the overshoot under 10% at tt, 27 C and 125 C and at ff, 125 C. In scratch start-up runs of this schematic with the kick capacitor at 10, 12 and 14 um a side, the overshoot was 6.7%, about 4.7% (12 um, single copies) and 4.0% at tt, and 13.9%, 9.4% and 8.9% at ff, 125 C. A larger kick (16 um, single copies) left 10.1% at ff, 125 C, because the current then falls at once at the trip and xi's waveform swells for a few microseconds. 14 um was kept.

At ff, -40 C the error does not depend on the kick (14.4%, 15.3% and 14.9% with 10, 12 and 14 um). A scratch run with the motional current saved shows why. During the boost, xo swings from 20 mV to 1.55 V, and that swing, coupled into xi through C0, holds xi's swing down: xi is 0.41 V a milliampere of motional current (peak-to-peak) at the trip, against 0.52 V in the settled state. When the boost ends, xo's swing falls to 0.4 V and xi's swing rises by 28% within 2 us, while the motional current stays within 1%. The trip on xi therefore comes when the crystal's motional current is already about 10% above its settled value, and the regulated branch is then cut off for about 30 us (nreg at 1.89 V) while the envelope falls back. Curing this needs less start-up drive at ff, -40 C, where the start-up supply is about 1.1 mA against 0.45 mA at ss, -40 C, or a trip that is not read on xi alone. Neither was tried, so ff_cold stays in signoff/pending.

The 20 fixed-seed samples in reports/startup_mc.md (`make characterise`) ran on commit aa0b7ae, before the comparator, the copies and the kick changed, and have not been run again. At ss_cold 7 of those 20 samples tripped outside 80% to 90% (78.7% to 96.7%). The two scratch studies of section Integral path and of the detector's comparator (doc/detector.md) traced that spread to the comparator's pair and load (4.8 points of trip against 2.2 with the present sizes, on the detector alone) and to the copies and the fold (5.1 mV of null against 2.4 mV). On that run the regulated branch alone (no_boost) started at ss_cold in 437.7 us, under startup_worst's 1500 us, so that fault is not caught.

## Simulation notes

- The kit's nfet_01v8 and pfet_01v8 have no model bin above L = 20 um, and nfet_01v8 at W = 0.42, L = 20 um fails the kit's parameter check at ss (a negative Pclm), so MCL is 0.5 um wide.
- Newton from zero finds a false operating point at tt_cold with en low, in which R_B's node sits near 1.7e9 V (the voltage coefficient of res_xhigh_po's model lets its current saturate). The bench decks find the operating point by gmin stepping (`.options noopiter`).
- With the trapezoidal rule the latch's nodes carry a step-to-step ringing of about 2 mV, and in 4 of about 20 scratch start-up runs at ff_hot and ff_cold the latch flipped within one time step with its trip input low, which the bench then reports as a trip at 35% to 74% of the settled amplitude. The same deck run in one piece, without the bench's 20 us pieces, did not flip, so the flip depends on the step sequence. The bench decks set chgtol = 1e-16, so that the truncation-error control also watches the latch's small charges. That costs about 20% of run time and made flips rarer (1 in about 26 runs, at ff_cold in the table run of commit aa0b7ae) but did not remove them. With the present schematic no flip appeared in the five start-up runs made at ff_cold and the four at ff_hot (the table run and scratch runs), but the cause is not found, and the start-up figures at the ff corners are to be read with this in mind.
