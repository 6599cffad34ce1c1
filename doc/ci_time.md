# CI time

Sign-off simulates the extracted netlist, so the time that CI takes is set mostly by the number of device instances that each transient time point must evaluate. This page keeps the counted list of the core's devices against the caps of 100 MOS and 16 res_xhigh_po_0p35 instances for the whole extracted xo16m, the timing of one start-up-length transient, and the timed CI run. The budget for CI is 45 minutes on two cores, and never more than 60.

## Devices

The counts of gm_core, C_XI and C_XO are read from their netlists (cells/gm_core.spice and the emitted build/spice/c_xi.spice and c_xo.spice), one instance a device; the layout of gm_core draws some of them as several fingers, which LVS merges. The detector, the integrator, the latch, the buffer and the enable logic have no layout yet, so their counts are those of the schematic cells/xo16m.spice.

| part | MOS | res_xhigh_po_0p35 |
|---|---|---|
| gm_core: reference and start-up (MN1, MSN, MN2, MSL, MSK) | 5 | 1 (R_B) |
| gm_core: PMOS mirror row (MPT, MP2, MP1) | 6 | |
| gm_core: fold, boost sink and switch (MF, MT, MK, MSW) | 4 | |
| gm_core: pair with its two dummies | 10 | |
| gm_core: pair diodes, A's fold and the regulated mirror (MAD, MAO, MAN, MAS, MBD, MBO, MRD, MRO) | 11 | |
| gm_core: transconductor MG | 6 | 2 (R_F in two bodies) |
| gm_core: power-down ties (n1, ns, nbias, pbias, nreg, nbd, na, nan) | 8 | |
| integrator: stacked copies, fold, steering pair and its current, two clamps and the hold switch | 12 | |
| C_XI: four trim switches and holders | 4 | 4 |
| C_XO: four trim switches and holders | 4 | 4 |
| detector: bias sink, three followers with their sinks | 7 | 2 (bias, coupling) |
| trip comparator, its output inverter and two power-down ties | 9 | |
| boost latch: reset hold, two NOR2 and the boost NOR2 | 16 | |
| enable: en_n, the NAND2 for enb and the pd inverter | 8 | |
| squaring buffer: replica, input stage, two inverters, head and pull-down | 10 | 1 (R_BUF) |
| clock gate: clocked inverter, ready inverter and the NOR2 for clk | 10 | |
| whole xo16m | 130 | 14 |

The resistors lie within the cap of 16. The MOS devices exceed the cap of 100 by 30. The proportional-plus-integral regulator added 18 (the pair's own diodes and A's fold, two power-down ties and the integrator's twelve, of which two come from stacking each copy as two devices in series). At about 7 us a MOS instance a time point, the 30 extra instances cost about 20% of a transient run. Getting back under the cap means drawing the PMOS mirror row with one finger a device, the pair without its dummies and fewer power-down ties, which the layout of xo16m_core must decide. That is left open with the layout of xo16m_core.

## Start-up transient

One start-up-length transient was run on the xo16m schematic of commit 43d7d95, before the detector existed, at ss_cold on one core, with the boost on, trim code 15, the crystal in place, trapezoidal integration and the largest step given, from en rising to 1.5 ms. The deck is tests/cases/startup_cost.sp, and the command below runs it, where the argument is the largest step in seconds.

```sh
tclsh scripts/time_startup.tcl 2e-9
```

The envelope time is the first time after en rises at which the peak-to-peak of v(xi) - v(xo) over one 16 MHz period reaches 0.9 V (tcl/envelope.tcl). With no detector the boost stayed on, so the amplitude grew past the settled value of the finished block. That schematic held 56 MOS and 13 res_xhigh_po_0p35 instances.

| largest step (ns) | wall time (s) | time points | 0.9 V peak-to-peak after en (us) | against 1 ns |
|---|---|---|---|---|
| 1 | 884 | 1,540,970 | 575.8 | |
| 2 | 493 | 814,723 | 579.7 | +0.7% |
| 4 | 311 | 467,203 | 599.0 | +4.0% |

A 2 ns step moves the 0.9 V time by less than 1% and a 4 ns step by 4%. The start-up bench may move the result by up to 5% if the row keeps three times that margin, so a 4 ns step needs a start-up time of at most 1320 us (a margin of 12%), and a 2 ns step at most about 1470 us. Note that 493 s at 2 ns already exceeds the start-up bench's budget of 8 minutes a corner, on the schematic and with about half of the final devices, so the extracted and finished block will need the 4 ns step, a shorter run after the trip, or both.

## Transient benches

Sign-off runs the start-up bench at the seven corners and the steady bench at the seven corners and at 20 mismatch samples at tt, each run on one thread. The run times below come from the file times of each run's folder in the sign-off run of the CI run below, on eight cores with eight sign-off runs and up to six scratch runs side by side, so each run had somewhat less than a core; the time points come from each run's log.

| bench | runs | run time (s) | time points | budget a run |
|---|---|---|---|---|
| startup | 7 corners | 628 to 1021 | 207,000 to 325,000 | 8 minutes |
| steady | 7 corners and 20 samples | 255 to 617 | 111,000 to 226,000 | 1 minute (plan: 2 minutes extracted) |

Neither bench fits its budget on the schematic. The start-up runs grew with the settle window, three times the loop model's slowest closed-loop time constant (24 to 50 us, reports/loop_model.txt), and with chgtol = 1e-16 in both decks (about 20% of run time, doc/regulator.md). The steady runs are 4 to 10 times over the issue's minute: from the presets (amplitude, peak, latch and C_I) the supply current still rings for 300 to 500 us, because the block's xi and xo means and the regulated current start far from their settled values, so the deck's settle limit had to grow from 400 us, first to 700 us and then to 1000 us (below). Presetting those nodes as well has not been tried. This is an open item.

## Timed CI run

No two-core run of `.ci/run` was made for the regulator; the time it would take is not measured. From the core-seconds of the run below, a two-core run would take well over 60 minutes, which is over the budget and an open item.

The run below is `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit aa0b7ae beside a copy of shared/, on eight cores, on 2026-12-23, while up to six scratch start-up and DC runs of one ngspice thread each shared the machine. It took about 4590 s (77 minutes) and ended SIGNOFF OPEN, with every failure on signoff/pending: 664 tests passed and one was skipped as a listed miss, lock, drc, lvs and pex passed, spec passed 9 of 20 items and faults caught 5 of 6, with no_boost listed. The comparator, copies and kick that followed it (doc/regulator.md) did not change the number of benches or runs.

The steps are read from the file times of the same run's clone.

| step | wall time (s) |
|---|---|
| `make clean` and `make` (every GDS, the emitted netlists, reports/sizing.md with the steady bench's kick at tt) | about 976 |
| `tclsh tests/all.tcl` and `make guard-rings` (665 tests, one a listed miss, with their Magic and ngspice runs) | about 228 |
| `signoff run signoff/xo16m.toml`, by difference | about 3386 |

The sign-off log gives each check's own time. Its checks run side by side, so these times overlap and do not add up to the total.

| check | items | time (s) |
|---|---|---|
| lock | 3 | 0 |
| drc (Magic's full deck and the KLayout deck) | 8 cells | 14 |
| lvs | 8 cells | 2 |
| pex | 8 cells | 2 |
| spec (yin, loop, pd and ramp, startup at seven corners, steady at seven and 20 samples, all on the schematic) | 20 items | 2352 |
| faults (short_bias_res, no_guard_ring, mirror_quarter, mim_spacing, no_boost, async_clock_stop) | 6 | 1034 |

The transient benches take most of the time. On the extracted xo16m they will cost more, so this table is to be renewed once xo16m is laid out.
