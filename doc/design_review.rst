Design review of xo16m
======================

This table follows the findings of the plan's review, one row each, with the case from the second
review of the plan that held and the findings of the review of the regulated mirror and the
simulation cost. A row is marked open until the test or run in its last column exists
and passes. Severity is the review's: serious findings could leave the block failing a row of the
specification in use, minor ones could hide a fault or cost margin.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - DR1
     - A detector that holds the positive peak of xi mostly follows xi's mean, which falls as the
       amplitude grows, so the trip fires at a fraction of the final amplitude and the boost ends
       early.
     - serious
     - The detector compares the peak of xi with xi's low-passed mean through matched followers;
       the trip lies at 80% to 90% of the settled amplitude; benches take the envelope as half the
       per-cycle peak-to-peak.
     - startup bench (amp_trip_pct, error outside 80% to 90%); tests/detector.test (the same
       swing read within 5 mV at xi means of 0.69 V and 0.50 V, in both orders)
     - open (the detector case passes; in reports/startup.md the trip lies at 84.9% to 86.3% where the
       bench finished, at 78.6% at ff_hot, and the latch flipped early at ff_cold)
   * - DR2
     - A loop pole below the crystal envelope's rate makes the loop settle in about a millisecond,
       so a short steady run reads an unregulated current; a fast-attack, slow-release detector
       can squeg.
     - serious
     - The crystal envelope is the slow pole; the detector release and pair node take 10 to 20 us;
       the steady bench presets the arm and the detector and fails when unsettled.
     - envelope model in sizing/run.tcl; the steady bench's settle test; a synthetic unsettled
       envelope that must fail
     - covered: the model's closed-loop tau at every corner in reports/sizing.md; tests/steady.test
       (unsettled envelope and supply fail); benches/steady.tcl settles at every corner
   * - DR3
     - A start-up run that takes the settled value from its last 50 us reports a time that is too
       short when the envelope still creeps up.
     - serious
     - The run goes on until the envelope moves less than 0.5% over one loop time constant, at
       most 2.5 ms; no trip by 1.6 ms prints 1600.
     - tests of the start-up measurement on synthetic envelopes
     - covered: tests/startup.test (the slowly settling case of 81% at 1.2 ms with 0.88 ms fails)
   * - DR4
     - A boost latch set by en's edge powers up at random when en is tied high during the supply
       ramp, and an operating point with en high sits at the latch's metastable point.
     - serious
     - boost = en and not tripped; tripped is reset with priority by en low and a power-on reset;
       yin and loop set boost by .nodeset and fail when it is not at the rail.
     - poweron row (ramp bench); boost_pct in benches/yin.sp and benches/loop.sp, which end with an
       error below 90%
     - covered on the schematic: benches/ramp.sp gives boost_pct = 100 at every corner, and yin
       and loop set boost and tripped by .nodeset; the row waits for the layout
   * - DR5
     - gm follows 1/R_B, so ss, -40 C with resistors high gives about three quarters of the sizing
       gm and too little negative resistance.
     - serious
     - Every current is sized with the real reference at all seven corners; the worst corner is
       ss, -40 C. Note that ngspice 45 applies no temperature coefficient to res_xhigh_po_0p35
       (doc/gm_core.md), so the simulated spread is the devices' alone.
     - tests/gm_core.test (ss_cold and tt against the hand calculation); reports/sizing.md; rneg at
       all corners
     - open (rneg is measured on the schematic only)
   * - DR6
     - The largest trim code and cap-high MIM put about 17.7 pF on each side, where the sizing gm
       gives less than 750 ohm.
     - serious
     - Every row is held at trim code 15 through the locked trim_code; sizing covers codes 0 and 15
       with each corner's MIM model.
     - trim_code in every locked corner; reports/sizing.md at codes 0 and 15
     - open
   * - DR7
     - The start-up and steady benches at every corner, with the fault reruns, do not fit the CI
       time on two cores.
     - serious
     - The start-up bench stops once settled; trim bits are single MIM devices; doc/ci_time.md
       keeps a timed table from a two-core run.
     - doc/ci_time.md
     - open (the two-core run of .ci/run takes 56 minutes on the schematic, over the budget of 45
       and within 60; the extracted xo16m must be timed again)
   * - DR8
     - The loop gain Zf12 gm evaluated in the drain-common frame is several times too large.
     - minor
     - Sv is computed in the source-common frame of "Optimizing MMIC Reflection-Type Oscillators",
       Fig. 3.
     - tests/pierce.test against the loop bench at tt
     - open
   * - DR9
     - A buffer inverter biased by its own feedback resistor pulls its input mean to the output
       mean and skews the duty cycle.
     - minor
     - The input is biased from a shorted replica inverter.
     - duty and duty_mc rows; tests/buffer_duty.test (the measured duty against a hand figure from
       the amplitude at the buffer input and the trip point, at tt)
     - covered on the schematic: the steady bench gives duty_pct from 48.9% to 53.0% at every corner
       and from 49.9% to 52.6% over the 20 samples (doc/buffer.md); the rows wait for the layout
   * - DR10
     - Sizing the regulated branch to the current row could tempt weakening the design so that
       the no_boost fault is caught.
     - minor
     - The regulated branch is sized for the loop's gain and range; start-up on it alone is a
       reported result.
     - the no_boost fault, listed as a miss if not caught
     - open
   * - DR11
     - clk forced low at once when en falls can end on a runt pulse.
     - minor
     - Disabling is retimed to the squared signal's low phase.
     - a disable case in the start-up or steady bench
     - covered on the schematic: the steady bench drops en on a rising edge of clk and fails on any
       later pulse under 40% of a period (clk_least_pct, tests/clockout.test,
       tests/steady.test)
   * - DR12
     - With no crystal the boost runs until en falls and ready stays low.
     - minor
     - None in the circuit: a millisecond timer costs area and current. The datasheet states it.
     - the datasheet
     - open (the datasheet is not written; todo:views:datasheet)
   * - DR13
     - A floating bottom plate of an off trim unit follows xi below ground and turns its switch
       partly on.
     - minor
     - Each off plate is held by a weak device.
     - steady bench at code 15; a characterisation run at code 0
     - open
   * - DR14
     - CL stood only in a comment of the locked file.
     - minor
     - xtal_cl is a locked parameter, and the reader fails on a missing value.
     - tests of tcl/spec.tcl with a missing and a garbled value
     - open
   * - DR15
     - A mirror_quarter patch that cut only the regulated branch could pass on the boost alone.
     - minor
     - The patch cuts every mirror output that feeds the transconductor. In the redrawn gm_core
       the boost reaches xo through the regulated mirror, so cutting that mirror's output to a
       quarter cuts both, and the pair's tail is left alone.
     - the mirror_quarter fault (spec:rneg)
     - open (covered once sign-off catches it on the redrawn gm_core)
   * - DR16
     - At ss, -40 C the pair's tail has little headroom, and a follower level shift can switch the
       pair off.
     - minor
     - The followers' level shift is chosen at ss, -40 C, 1.62 V.
     - tests/gm_core_steer.test (the tail's headroom over the steering sweep and the common-mode
       window at ss_cold, 0.75 V to at least 1.10 V); the current and startup rows at ss_cold
     - open (the detector is not built)
   * - R2-1
     - At enable, xi charges through R_F while the mean filter lags, so the detector reads the bias
       transient as amplitude and can set the latch before the crystal oscillates. Lower trim codes
       charge xi faster and make it worse.
     - serious
     - The latch is held in reset, by a level, until the mean filter has caught up with xi after
       enable or power-on; the start-up bench runs at code 0 as well as 15.
     - startup bench at codes 0 and 15
     - covered: the latch is held in reset for 33 to 171 us (tests/cases/hold_delay.sp); from
       power-down, where xi starts near 30 mV, the start-up bench at code 0 trips at 87.2% at
       ff_cold and at 90.75% at ss_cold, 365 us and later after en, with no false trip
       (doc/detector.md)
   * - RM1
     - A regulated branch that is only diverted by the pair leaves the supply carrying it (334 uA
       at ff, 125 C), and a 1:1 regulated mirror holds at most about 0.2 V peak at xi at
       ss, -40 C.
     - serious
     - The tail is a few reference units folded through an NMOS mirror; the pair's two sides meet
       in the diode of a regulated PMOS mirror of gain 64, whose largest output is 424 uA at
       ss, -40 C. The sizing run sums the settled supply at every corner.
     - tests/gm_core_steer.test (supply falls at ss_cold and ff_hot); reports/sizing.md, section
       Settled supply current; the current row
     - open (the sweep and the sum pass, and the steady bench gives at most 212 uA with the
       buffer and the integral path on the schematic; the row waits for the layout)
   * - RM2
     - The device caps could not hold the core.
     - serious
     - The caps are 100 MOS and 16 res_xhigh_po_0p35 instances, from a counted device list.
     - doc/ci_time.md, section Devices, with the counts of the extracted gm_core, C_XI and C_XO
     - open (the schematic holds 128 MOS and 14 resistors, 28 MOS over the cap; doc/ci_time.md
       says what the excess is and what would remove it)
   * - RM3
     - Seven start-up runs and seven no_boost reruns do not fit CI on two cores.
     - serious
     - The no_boost fault targets an own row, startup_worst, at ss_cold alone; the start-up
       bench's step is chosen against a 1 ns run; a total over 60 minutes is an open item.
     - doc/ci_time.md (the step comparison and a two-core run); the no_boost fault entry
     - open (with the proportional-plus-integral regulator the regulated branch alone starts at
       ss_cold in 437.7 us, under the row's 1500 us, so the fault is not caught and stays listed;
       reports/startup_mc.md)
   * - RM4
     - The steady bench cannot settle within its first budget of 15 s a run.
     - serious
     - The steady bench is budgeted at 2 minutes a run, preset at each corner's settled state.
     - doc/ci_time.md; the steady bench's settle test
     - open (with the integral path the steady runs take 267 to 658 s each in the eight-core CI run
       of a local commit of this change that did not land, because the supply rings for 300 to
       500 us from the presets; doc/ci_time.md)
   * - RM5
     - Stopping every start-up run at 1.51 ms reports 1510 for a run that tripped and would pass.
     - serious
     - The run stops at 1.51 ms only when the detector has not tripped; after a trip it runs until
       settled, and past 2.5 ms it ends with an error.
     - tests of the start-up measurement on synthetic envelopes: settled, slowly settling, never
       tripped, tripped late
     - covered: tests/startup.test (never tripped to 1.51 ms gives 1510, never tripped and cut short
       fails, tripped and settled after 1.51 ms passes); benches/startup.sp stops at 1.51 ms only
       without a trip
   * - PI1
     - Sizing the largest regulated current with 1.5 times margin and no more cuts the proportional
       path to about 0.19 of its gain, so the crossover falls to 5,000 to 15,000 per second and the
       60 degree rule needs 28 to 125 pF of C_I.
     - serious
     - The proportional path keeps the gain of commit adb0576 (tail 2.7 I_ref into a mirror of gain
       64); the integral path's largest current is 1.12 I_ref, and C_I is 2.9 pF at tt.
     - the envelope model's crossover, phase margin and C_I at every corner (reports/sizing.md,
       reports/loop_model.txt); the area row
     - open (the model's figures are in reports/sizing.md; the tail is 2.4 times the integral
       path's largest current, short of the plan's four (doc/regulator.md); the area row waits for
       the layout)
   * - PI2
     - With the integral zero at a third of the crossover the loop keeps a slow mode near the zero,
       and a settle test of 0.5% over 20 us passes a residual of 2% to 15%.
     - serious
     - sizing/run.tcl gives the slowest closed-loop time constant at every corner
       (reports/loop_model.txt), and both benches take their settle window as three times it
       (bench::settle_window).
     - tests/startup.test and tests/steady.test (an envelope with a slow residual passes the old
       window and fails three time constants); tests/bench.test (the window from the model file,
       and missing or garbled files fail)
     - covered
   * - PI3
     - With C_I on its rail until the amplitude passes the balance and a weak proportional path,
       the amplitude heads 43% to 54% above the balance at ff, 125 C.
     - serious
     - C_I is clamped just below the steering range, and XCK kicks it into the steering range when
       the latch trips; the start-up bench prints overshoot_pct and ends with an error above 10%.
     - the start-up bench at every corner (reports/startup.md); tests/startup.test (9.9% passes and
       10.1% fails, with the peak early and late)
     - open (met at six corners; at ff_cold xi's swing lies 14.9% above its settled value just
       after the trip; reports/startup.md and doc/regulator.md, section Results)
   * - PI4
     - A copy taken from the regulated diode never nulls; small copies, the pair's own 2 mV and the
       copies' output conductance put 20% to 30% of mismatch samples below 80% at ff, 125 C.
     - serious
     - The pair's two drain currents are copied separately by long devices (two pfet 1 / 20 um in
       series, 1/640 by size); the fold is nfet 2 / 16 um; the trip comparator's pair is 16 / 2 um;
       the pair is 32 um2 a side; the trip is centred near 85% (MFT 13.8 times the follower).
     - the start-up bench at seven corners (trip at 80% to 90%); 20 fixed-seed samples at ss_cold
       and ff_hot outside CI (reports/startup_mc.md, make characterise)
     - open (reports/startup_mc.md, run on commit aa0b7ae before the copies and the comparator
       were enlarged, and not run again)
   * - CG1
     - The trip ends the boost and steps xo's mean, so sq carries short pulses while the gate is
       already open, and clk starts with runts.
     - minor
     - None in the circuit yet. doc/buffer.md states it.
     - none
     - open
