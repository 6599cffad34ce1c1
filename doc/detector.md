# Amplitude detector and boost latch

The detector measures the swing of xi against a reference and drives the pair in gm_core, which steers the regulated mirror's input, so the transconductor's current falls as the amplitude grows. The latch ends the boost once the detected amplitude has reached the trip level, and it sets ready. Both are subcircuits of cells/xo16m.spice (detector and boost_latch), drawn as schematics only until xo16m_core is laid out.

## Detector

xi is coupled into the node d through XCC (0.5 pF), and XRD (135 um, about 1 MOhm) holds d's mean at the node bias. The high-pass corner is about 0.3 MHz, far below 16 MHz, so d carries xi's swing about a level that does not move with xi's mean. This is what lets the detector follow the amplitude and not the bias (xo16m design review, DR1): the self-biased transconductor rectifies, so xi's mean falls by about 0.2 V as the amplitude grows, and a peak detector on xi itself would mostly follow that mean.

| device | function |
|---|---|
| XRT, XMBS | gate bias, vdd less a quarter of I_ref through XRT (26 um) |
| XMFP, XCPK, XMSP | peak follower (1 / 1 um) with its 1 pF hold capacitor and its sink |
| XMFR, XMSR | replica follower, 32 times as wide, same gate level and sink: ref |
| XMFT, XMST | trip replica, 13.8 times as wide: trip_ref |
| XMCA, XMCB, XMCT, XMCD, XMCO | trip comparator (pair 16 / 2 um, load 4 / 4 um), trip_n low once amp rises above trip_ref |
| XMTN, XMTP | output inverter with a high threshold (NMOS 0.42 / 2 um, PMOS 1 / 0.5 um): trip |
| XMCU, XMCZ | power-down ties of cm and trip_n to vdd |

Every follower runs in weak inversion from the same sink current, about 1/60 of I_ref. With no swing, ref sits nUt ln 32 above amp and trip_ref nUt ln 13.8 above it. The peak follower conducts only near the peaks of d, so its output lies below the peak by about two nUt. The pair in gm_core therefore balances at a swing of 175 to 182 mV at -40 C, 210 mV at 27 C and 265 to 271 mV at 125 C, and the trip comparator fires at 85.3% to 88.0% of that (the runs of reports/startup.md; with MFT 11 times as wide it fired at 81% to 86%). These figures come from a ramp of a clean 16 MHz swing into the detector alone at each corner, with the deck tests/cases/detector_ramp.sp run through ngspice::run with each corner's header (it prints a_trip_mv and a_bal_mv). The comparator's output can fall no lower than its tail node, which lies near the threshold of the latch's NMOS at ff, -40 C. At the end of the ramp the tail node sits at 0.20 V at ss, -40 C, 0.33 V at tt and 0.42 V at ff, -40 C (v(xdet.ctail) at 199 us, from a copy of that deck run with each corner's header), so the tail keeps its headroom at ss, -40 C. A comparator that drove the latch directly set it falsely once the buffer began to switch (at ff_cold, 262 us after en, with 24 mV at xi), so the output inverter restores trip to the rails first. The followers' drains hang from enb, so with en low amp, ref and trip_ref are pulled to vss with no current (doc/buffer.md).

The comparator's pair is 16 / 2 um a side and its load 4 / 4 um, because their mismatch set most of the trip's spread. With a pair of 8 / 0.5 um and a load of 2 / 1 um, 20 fixed-seed mismatch samples at ss_cold of tests/cases/detector_ramp.sp gave a mean trip of 87.5% of the balance with a standard deviation of 4.8 points. The same samples give a mean of 87.0% and a standard deviation of 2.2 points with the present sizes, so the comparator's pair and load were the larger part of the spread. The rest, with sample 17 lowest at 80.9%, was not traced to its devices. Without mismatch the larger devices move the ramp's trip by 0.1 to 0.2 points, from 86.4% to 86.5% at ss, -40 C, 86.2% to 86.3% at tt and 88.0% to 88.3% at ff, -40 C, in the same copy of the deck.

The gate bias is chosen for the pair's window at ss, -40 C, 1.62 V (xo16m design review, DR16). There the pair's tail must stay above about 0.1 V and device A must stay saturated below a gate level of about 1.0 V (doc/gm_core.md, section Regulation), and ref and amp sit near 0.8 V. At ff, -40 C, 1.98 V they sit near 1.07 V, inside that corner's wider window.

The peak detector's release is set by its sink and hold capacitor, a droop of about 0.05 V/us at ss, -40 C, and the pair's output node is the regulated diode, whose pole lies near 100 MHz. Both are far faster than the regulation loop, so the crystal envelope is the loop's only slow pole and the loop cannot squeg (xo16m design review, DR2).

## Results on the schematic

The start-up bench (benches/startup.tcl, with its deck benches/startup.sp) runs xo16m from en rising with the crystal, trim code 15 and a largest step of 4 ns, in 20 us pieces. The block starts from power-down, so xi and xo first charge from about 30 mV through R_F, and the latch's hold covers that bias transient. The run stops at 1.51 ms after en when the latch has not tripped, and otherwise once settled after the trip, or at 2.5 ms. The settle window is three times the regulation loop's slowest closed-loop time constant at the run's corner, from reports/loop_model.txt (doc/regulator.md), and the driver gives the deck and tcl/startup.tcl the same window, period and enable time. The deck stops once the mean of the per-cycle peak-to-peak of xi over the last 32 cycles has moved less than 0.3% against the same mean one window earlier. tcl/startup.tcl then measures the per-cycle envelope of v(xi), half its peak-to-peak, and judges the run: it must have settled within 0.5% over the window, the trip must lie between 80% and 90% of the settled value, and the largest envelope after the trip (overshoot_pct) must lie at most 10% above it. The amplitude at the trip is read from the last whole cycle before it, because the trip switches the boost off and the bias step that follows swells the cycle it falls in by up to 10%. The envelope is taken on v(xi), as the specification's start-up row states it ("at xi"), and not on v(xi) - v(xo): while the boost is on, gm is far above its sustaining value and xo swings several times as far as xi, so an envelope of xi - xo would cross 90% of its settled value long before the crystal's energy does.

reports/startup.md, which scripts/startup_table.tcl writes outside sign-off, gives at every corner the detector's balance, the settled amplitude, the trip's share, the overshoot, the start-up time and the supply before the trip and once settled. doc/regulator.md explains the figures.

The steady bench (benches/steady.tcl, deck benches/steady.sp) starts from a preset: a 1 ns current pulse charges the crystal's motional capacitor to the corner's expected amplitude, and .ic sets the hold node, the latch, the peak detector and C_I to their settled states. It runs in 10 us pieces until the rms swing of xi and the mean supply current over 10 us have each moved less than 0.35% over one settle window, and tcl/steady.tcl then checks the per-cycle envelope and the supply against 0.5% over windows of whole cycles and measures over the last window. It then stops on a rising edge of clk, drops en there and runs 2 us more, and fails when any clk pulse that ends after en falls is shorter than 40% of a period, when clk does not stay low, or when ready does not fall (tcl/clockout.tcl). The supply reaches the block through a bench filter of 10 ohm and 10 nF, because the 4 ns steps integrate the current pulses of the clock edges with an error of about 2.5%. With -kick 1 the bench also gives the settled crystal a bench-only kick of about 5% and fits the envelope's recovery (recovery_tau_us), which reports/sizing.md compares with the loop model at tt. The trapezoidal rule runs the crystal about 1.3% slow at a 4 ns step, and the bench maps the measured frequency back through the rule's warping. Because the steps are cut at the clock's edges, the step that sets the warping is sqrt(sum h^3 / sum h) over the settled span, not the mean step. fosc_mhz is still a check of the oscillation, not a frequency figure; the loop bench gives fosc to 10 Hz.

### Checks of the figures

These checks were run on the schematic of commit 745d704, before the integral path and its bench changes, and have not been repeated on the present schematic.

The start-up bench at tt with a largest step of 1 ns gave t_start = 342.5 us against 354.3 us at 4 ns (+3.4%) and 202.4 mV against 201.2 mV, with `tclsh benches/startup.tcl -corner tt -step 1e-9` and `tclsh benches/startup.tcl -corner tt`. The start-up row keeps a margin of at least 68% at every corner that measured, far more than three times that difference, so the bench keeps the 4 ns step. Note that this holds only while the buffer's edges are near 1 ns (doc/buffer.md).

The steady current at tt was compared, before the buffer existed, with a hand estimate from the settled amplitude and the transconductor's gm. The closed form for an ideal transconductance with C1 = C2 = 16.9 pF and C3 = 2.3 pF gives a critical gm of 0.70 mS, and a hand allowance of 7% for the output conductances at the settled current makes it about 0.75 mS. For a device in weak inversion the fundamental over the mean current is 2 I1(x) / I0(x) at x = A / nUt, and with A = 200 mV and nUt = 34 mV that ratio is 1.82, so the mean current is 0.75 mS x 0.2 V / 1.82 = 82 uA. The fixed branches, the supply with the pair steered wholly to its B side, draw 33.9 uA (sizing/admittance.sp at tt). The sum, 116 uA, lay 6% above the bench's 109.4 uA then. The buffer now adds about 6 uA at tt (the replica and input stage about 2.5 uA, the 100 fF load on clk 2.9 uA and the rest of the chain about 1 uA), which makes the estimate 122 uA against the bench's 117.1 uA.

The start-up bench at trim code 0 was run at ss_cold and ff_cold, the corners with the shortest hold (33 us and 43 us), from power-down, with `tclsh benches/startup.tcl -corner ss_cold -trim 0` and the same for ff_cold. At ff_cold the trip came at 408.6 us after en, at 87.2% of the settled amplitude. At ss_cold it came at 365.2 us after en, and the bench ended with the same error as at code 15, the trip at 90.75% of the settled amplitude. Neither run tripped while xi and the detector were settling from power-down (xo16m design review, R2-1).

## Boost latch

| signal | meaning |
|---|---|
| hold | high while en is low, and for a delay after en rises or after power-on |
| tripped | set by trip, reset with priority by hold |
| boost | en and not tripped |
| ready | g of the clock gate, which follows tripped at the next low phase of clk (doc/buffer.md) |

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
