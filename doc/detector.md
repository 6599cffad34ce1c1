# Amplitude detector and boost latch

The detector measures the swing of xi against a reference and drives the pair in gm_core, which steers the regulated mirror's input, so the transconductor's current falls as the amplitude grows. The latch ends the boost once the detected amplitude has reached the trip level, and it sets ready. Both are subcircuits of cells/xo16m.spice (detector and boost_latch), drawn as schematics only until xo16m_core is laid out.

## Detector

xi is coupled into the node d through XCC (0.5 pF), and XRD (135 um, about 1 MOhm) holds d's mean at the node bias. The high-pass corner is about 0.3 MHz, far below 16 MHz, so d carries xi's swing about a level that does not move with xi's mean. This is what lets the detector follow the amplitude and not the bias (xo16m design review, DR1): the self-biased transconductor rectifies, so xi's mean falls by about 0.2 V as the amplitude grows, and a peak detector on xi itself would mostly follow that mean.

| device | function |
|---|---|
| XRT, XMBS | gate bias, vdd less a quarter of I_ref through XRT (26 um) |
| XMFP, XCPK, XMSP | peak follower (1 / 1 um) with its 1 pF hold capacitor and its sink |
| XMFR, XMSR | replica follower, 32 times as wide, same gate level and sink: ref |
| XMFT, XMST | trip replica, 11 times as wide: trip_ref |
| XMCA, XMCB, XMCT, XMCD, XMCO | trip comparator, trip high once amp rises above trip_ref |

Every follower runs in weak inversion from the same sink current, about 1/60 of I_ref. With no swing, ref sits nUt ln 32 above amp and trip_ref nUt ln 11 above it. The peak follower conducts only near the peaks of d, so its output lies below the peak by about two nUt. The pair in gm_core therefore balances at a swing of about 175 mV at -40 C, 207 mV at 27 C and 265 mV at 125 C, and the trip comparator fires at 81% to 86% of that. These figures come from a ramp of a clean 16 MHz swing into the detector alone at each corner, with the deck tests/cases/detector_ramp.sp run through ngspice::run with each corner's header (it prints a_trip_mv and a_bal_mv). The comparator's input pair is 8 / 0.5 um a side, so its tail keeps its headroom at ss, -40 C.

The gate bias is chosen for the pair's window at ss, -40 C, 1.62 V (xo16m design review, DR16). There the pair's tail must stay above about 0.1 V and device A must stay saturated below a gate level of about 1.0 V (doc/gm_core.md, section Regulation), and ref and amp sit near 0.8 V. At ff, -40 C, 1.98 V they sit near 1.07 V, inside that corner's wider window.

The peak detector's release is set by its sink and hold capacitor, a droop of about 0.05 V/us at ss, -40 C, and the pair's output node is the regulated diode, whose pole lies near 100 MHz. Both are far faster than the regulation loop, so the crystal envelope is the loop's only slow pole and the loop cannot squeg (xo16m design review, DR2).

## Results on the schematic

The start-up bench (benches/startup.tcl, with its deck benches/startup.sp) runs xo16m from en rising with the crystal, trim code 15 and a largest step of 4 ns, in 20 us pieces. It stops at 1.51 ms after en when the latch has not tripped, and otherwise once the peak-to-peak of xi over 2 us has moved less than 0.3% over 150 us after the trip, or at 2.5 ms. tcl/startup.tcl then measures the per-cycle envelope of v(xi), half its peak-to-peak, and judges the run: it must have settled within 0.5% over the last 150 us, and the trip must lie between 80% and 90% of the settled value. The envelope is taken on v(xi), as the specification's start-up row states it ("at xi"), and not on v(xi) - v(xo): while the boost is on, gm is far above its sustaining value and xo swings several times as far as xi, so an envelope of xi - xo would cross 90% of its settled value long before the crystal's energy does.

The table below comes from `signoff run signoff/xo16m.toml` on the schematic (build/signoff/xo16m/spec), and reports/startup.md holds the same runs made outside sign-off by scripts/startup_table.tcl.

| corner | t_start (us) | amplitude at xi (mV) | trip (% of settled) | trip after en (us) | supply before the trip (uA) |
|---|---|---|---|---|---|
| tt | 477 | 201 | 84.8 | 477 | 586 |
| tt_cold | 478 | 166 | 89.7 | 478 | 381 |
| tt_hot | 513 | 259 | 84.7 | 513 | 928 |
| ss_cold | error | | 96.3 | | |
| ss_hot | error | | 94.0 | | |
| ff_cold | 487 | 172 | 84.0 | 486 | 554 |
| ff_hot | 611 | 267 | 80.3 | 611 | 1312 |

At ss_cold and ss_hot the bench ends with an error, as it must, because the trip comes at 96% and 94% of the settled amplitude. The detector's own trip point lies at 81% to 86% of its balance point at every corner (a ramp of a clean 16 MHz swing into the detector alone), so the spread comes from where the loop settles. At the ss corners, at 1.62 V, the loop settles 10% to 13% below the detector's balance, and within 5% of it elsewhere. With a proportional loop of this gain, the settled amplitude moves with the share of the pair's tail that the transconductor needs. The designs tried on the way, in scratch runs that are not kept, were a single-sided pair of gain 16 (the band held at 2 of the 4 corners run), the difference mirror at gain 32 (3 of 6) and at gain 64 (3 of 6), and this one, which adds a faster trip comparator (5 of 7), each with its trip replica set anew. A higher loop gain, for example an integrating stage in the regulation path, would remove the offset, at the cost of a second slow pole that must be damped against the crystal envelope.

The steady bench (benches/steady.tcl, deck benches/steady.sp) starts from a preset: a 1 ns current pulse charges the crystal's motional capacitor to the corner's expected amplitude, and .ic sets the hold node and the latch to their settled states. It runs in 10 us pieces until the peak-to-peak of xi and the mean supply current over 2 us have each moved less than 0.4% over 20 us, and tcl/steady.tcl then checks the per-cycle envelope and the supply against 0.5% and measures over the last 20 us. The same sign-off run gave these figures.

| corner | supply (uA) | amplitude at xi (mV) | drive in R1 (uW) | fosc (MHz) |
|---|---|---|---|---|
| tt | 109.4 | 200.5 | 13.8 | 15.99955 |
| tt_cold | 88.4 | 166.1 | 9.5 | 15.99951 |
| tt_hot | 149.8 | 258.8 | 23.6 | 15.99899 |
| ss_cold | 95.2 | 159.2 | 10.3 | 15.99932 |
| ss_hot | 155.8 | 251.9 | 26.0 | 15.99942 |
| ff_cold | 86.5 | 171.7 | 8.6 | 15.99979 |
| ff_hot | 158.8 | 267.0 | 21.5 | 15.98408 |

Over the 20 mismatch samples at tt the supply lies between 101 and 118 uA. The trapezoidal rule runs the crystal about 1.3% slow at a 4 ns step, and the bench maps the measured frequency back through the rule's warping at the run's mean step. That leaves an error of up to about 1000 ppm where the step varies, as at ff_hot, so fosc_mhz is a check of the oscillation, not a frequency figure; the loop bench gives fosc to 10 Hz.

### Checks of the figures

The start-up bench at tt with a largest step of 1 ns gave t_start = 458.3 us against 477.4 us at 4 ns (+4.2%) and 202.5 mV against 200.8 mV, with `tclsh benches/startup.tcl -corner tt -step 1e-9` and `tclsh benches/startup.tcl -corner tt`. The start-up row keeps a margin of at least 59% at every corner that measured, far more than three times that 4.2%, so the bench keeps the 4 ns step.

The steady current at tt, 109.4 uA, is compared with a hand estimate from the settled amplitude and the transconductor's gm. The closed form for an ideal transconductance with C1 = C2 = 16.9 pF and C3 = 2.3 pF gives a critical gm of 0.70 mS, and a hand allowance of 7% for the output conductances at the settled current makes it about 0.75 mS. For a device in weak inversion the fundamental over the mean current is 2 I1(x) / I0(x) at x = A / nUt, and with A = 200 mV and nUt = 34 mV that ratio is 1.82, so the mean current is 0.75 mS x 0.2 V / 1.82 = 82 uA. The fixed branches, the supply with the pair steered wholly to its B side, draw 33.9 uA (sizing/admittance.sp at tt). The sum, 116 uA, lies 6% above the bench. The sizing run's large-signal model (sizing::settled, with the device's gds kept at the zero-amplitude current) gives 106 uA for MG and 140 uA in all, which errs high as its report says.

The start-up bench at trim code 0 was run at ss_cold and ff_cold, the corners with the shortest hold (33 us and 43 us), with `tclsh benches/startup.tcl -corner ss_cold -trim 0` and the same for ff_cold. At ff_cold the trip came at 583 us after en, at 85.8% of the settled amplitude. At ss_cold the bench ended with the same error as at code 15, the trip at 92.9% of the settled amplitude. Neither run tripped while the detector was settling (xo16m design review, R2-1). Note that en does not yet switch the bias off, so xi carries no bias transient at enable. Once power-down exists, the code 0 run must be repeated.

## Boost latch

| signal | meaning |
|---|---|
| hold | high while en is low, and for a delay after en rises or after power-on |
| tripped | set by trip, reset with priority by hold |
| boost | en and not tripped |
| ready | tripped, through two inverters in xo16m until the buffer exists |

The latch is two NOR gates, tripped = NOR(hold, tripped_b) and tripped_b = NOR(trip, tripped), so hold wins over trip. boost is NOR(en_n, tripped). Every state is set by a level, never by an edge, so with en tied high while vdd ramps the latch comes up reset and the boost on (xo16m design review, DR4).

hold comes from the capacitor XCH (1 pF), which a long PMOS (0.42 / 20 um) charges from a copy of the reference of a few nanoamps and which en low discharges. An inverter turns its voltage into hold, which therefore stays high for a while after en rises or after the reference starts at power-on. The deck tests/cases/hold_delay.sp measures that delay with no crystal. It gave 66 us at tt, 33 us at ss_cold, 171 us at ss_hot, 43 us at ff_cold and 72 us at ff_hot, run from the repository root with the command below. That delay covers the settling of xi's bias through R_F and of d through XRD, so the detector cannot read the bias transient at enable as a swing and set the latch before the crystal oscillates (xo16m design review, R2-1).

```sh
tclsh <<'EOF'
source sizing/sizing.tcl
foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
    puts "$corner [sizing::run tests/cases/hold_delay.sp $corner hold_$corner -figures t_hold_us]"
}
EOF
```
