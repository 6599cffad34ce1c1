# gm_core

gm_core is the bias and the transconductor of xo16m. A constant-gm reference (MN1, MN2 and R_B) sets a current of a few microamps, and its start-up circuit (R_S, MSN and MSK) pulls the PMOS mirror gate n2 low until the reference runs. One row of PMOS units copies the reference into the regulated output R, which feeds xo directly, and the boost output B, which reaches xo through the switch MSW while boost is high. The NMOS MG has its gate on xi and its drain on xo, and R_F from xo to xi biases it at its own drain voltage. These sizes come from a first hand calculation, resized once after the sizing run (section Resize after the sizing run), and they work at all seven corners of the specification.

| pin | direction | function |
|---|---|---|
| xi | analog | crystal, gate of MG |
| xo | analog | crystal, drain of MG and the mirror outputs |
| boost | input | boost on when high |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |

The schematic is cells/gm_core.spice. It contains kit devices only, and every finger and resistor segment is its own instance.

## Hand calculation

The sizes start at ss, -40 C, 1.62 V with resistors high, which is the corner with the least gm (xo16m design review, DR5). The load there is trim code 15 at cap-high MIM, so C_XI = C_XO = 17.7 pF, plus the bench's 1 pF on each pin and C0 = 2 pF across the crystal (xo16m architecture, section Crystal and load).

### Transconductance

For a Pierce stage with C1 = C2 = 18.7 pF from each pin to ground and C3 = 2 pF between the pins, the negative resistance that the motional arm sees is

```
Rneg = -Re(1/Yin) = gm C1 C2 / (w^2 Cs^2 + C3^2 gm^2),  Cs = C1 C2 + C3 (C1 + C2)
```

With w = 2 pi 16 MHz, Cs = 424.5 pF^2 and 750 ohm need gm = 4.05 mS. The target is 5.0 mS, which gives 910 ohm in the formula. The margin covers the gate capacitances of MG, its output conductance and the layout, none of which the formula holds.

### Transconductor MG

MG runs in moderate inversion, where gm/Id is high. At equal width, L = 0.3 um gives more gm/Id than 0.5 um, so MG has 48 fingers of 5 um at L = 0.3 um (W = 240 um). Its gm/Id at ss, -40 C is 24.3 /V at 200 uA, so 5.0 mS needs I_MG = 206 uA. The same sweep gives 23.6 /V at 250 uA and 23.1 /V at 300 uA there, and 19.3 /V at 400 uA and 18.0 /V at 600 uA at tt. These gm/Id values come from a single-device sweep of a diode-connected MG in a scratch deck, which is not kept.

### Mirror ratios

Every mirror unit carries the same current I_u, and P = Q = 1 unit, so I_ref = I_u. With at most 48 units, R + B = 46 and I_MG = 46 I_ref, so the reference must give 206 / 46 = 4.5 uA at ss, -40 C. The regulated branch alone must keep the crystal oscillating once the boost ends. R = 16 gives 16/46 of 5.0 mS, or 1.74 mS, which the formula above turns into 332 ohm, more than twice R1 (150 ohm). The boost took the other 30 units in the first cut, and it now has 40 (section Resize after the sizing run).

| letter | device | drain | units | fingers |
|---|---|---|---|---|
| P | MP2 | n2 (diode) | 1 | 2 |
| Q | MP1 | n1 | 1 | 2 |
| R | MPR | xo | 16 | 32 |
| B | MPB | nb | 40 | 80 |

### Reference

R_B is a single 5 um segment, the shortest allowed. The kit's model equations give 36.7 kOhm, and 42.2 kOhm with resistors high. Note that ngspice applies no temperature coefficient to res_xhigh_po_0p35. Its body resistance is an expression of the voltage across it, and ngspice 45 drops the model's tc1 for a resistor whose value depends on a node voltage, as a scratch deck with two otherwise equal resistors shows. A lone 5 um segment reads 36.66, 36.67 and 36.63 kOhm at -40, 27 and 125 C at tt in a scratch operating point. R_B is therefore 1.15 times typical at ss, -40 C, not about 1.3 times as xo16m design review, DR5, expects.

With 4.5 uA and 42.2 kOhm, I_ref R_B is near 0.19 V, many thermal voltages, so MN1 runs in strong inversion. The beta-multiplier relation, with the body effect of MN2 written as dVth = eta V_SB, is

```
I_ref = 2 (1 - 1/sqrt(K))^2 / (beta1 R_B^2 (1 + eta)^2)
```

where beta1 = mu Cox W/L of MN1. K = 16 keeps the overdrive of MN1, I_ref R_B (1 + eta) / (1 - 1/sqrt(K)), near 0.31 V at ss, -40 C (0.46 V with K = 4), so MP1 stays in saturation at 1.62 V. A diode-connected MN1 unit in a scratch deck, driven from 4 to 16 uA with its source at 0 to 0.4 V, fits the square law with these constants.

| corner | beta1 (uA/V^2) | Vth (V) | eta |
|---|---|---|---|
| tt | 54.8 | 0.509 | 0.214 |
| ss_cold | 70.4 | 0.601 | 0.211 |

For 4.5 uA the relation asks for beta1 = 96 uA/V^2, or two fingers of 0.42 / 1.9 um. With that unit the operating-point deck below gave 3.82 uA and 4.21 mS at ss, -40 C, 15% less current than the relation, so the unit was lengthened to 0.42 / 2.6 um, which gives 4.95 uA and 5.34 mS with the first cut's 46 output units. MN1 is 2 fingers, MN2 is 32 fingers of the same unit, and MSN shares the unit and the row of MN1. For the final unit and the resized mirror the relation gives the currents and gm below, where I_MG = 56 I_ref and gm = I_MG (gm/Id of MG at that current, read from the single-device sweep above).

| corner | I_ref (uA) | I_MG (uA) | gm/Id (1/V) | gm (mS) |
|---|---|---|---|---|
| tt | 10.4 | 582 | 18.0 | 10.5 |
| ss_cold | 6.13 | 343 | 22.7 | 7.8 |

tests/gm_core.test holds ngspice to these I_ref and gm values within 25% at both corners.

### Feedback and start-up resistors

R_F is 18 segments of 15 um, 1.99 MOhm (2.29 MOhm with resistors high). Across the crystal port it adds about X^2 / R_F = 0.6 ohm of loss, with X about 1.1 kOhm at ss, -40 C, and R_F C_XI is about 37 us, short against the start-up.

R_S is 10 segments of 13.5 um, 0.99 MOhm. Its current is vdd / R_S, from 1.4 uA at ss to 2.3 uA at ff. MSN has the unit of MN1 and the gate voltage of MN1, so it can sink I_ref, which is at least 4.9 uA, and it holds ns near 50 mV once the reference runs. MSK then sits far below its threshold.

### PMOS unit and boost switch

The PMOS unit (2 fingers of 8 / 0.5 um) and MSW (22 fingers of 5 / 0.5 um) were set from ngspice operating points at the seven corners, not from a closed form. The diode MP2 must leave n2 high enough for MN2 to stay in saturation above I_ref R_B, which is tightest at ss, 125 C. MSW has its source on nb with its bulk at vdd, so its threshold rises by the body effect, and it runs in saturation as a cascode (0.60 V across it against a saturation voltage of 0.15 V at ss, -40 C). It is wide enough to keep B above saturation at ss, -40 C, and it grew with B from 16 to 22 fingers, which keeps its current density.

## Devices

Each row has one dummy finger at each end, and MN2 is drawn as two rows of 16 fingers, so it has four dummies. Each dummy has its gate, drain and source on the row's source net and the bulk at the rail.

| group | drain, gate, source | finger W (um) | L (um) | fingers | row and dummies |
|---|---|---|---|---|---|
| MN1 | n1, n1, vss | 0.42 | 2.6 | 2 | shared with MSN, dummies on vss |
| MSN | ns, n1, vss | 0.42 | 2.6 | 2 | shared with MN1 |
| MN2 | n2, n1, nr | 0.42 | 2.6 | 32 | two rows of 16, dummies on nr |
| MSK | n2, ns, vss | 0.42 | 0.5 | 2 | own row, dummies on vss |
| MIN | boost_n, boost, vss | 0.42 | 0.5 | 2 | own row, dummies on vss |
| MIP | boost_n, boost, vdd | 0.84 | 0.5 | 2 | own row, dummies on vdd |
| MP2, MP1, MPR, MPB | see mirror ratios, gate n2, source vdd | 8 | 0.5 | 116 | one row, dummies on vdd |
| MSW | xo, boost_n, nb | 5 | 0.5 | 22 | own row, dummies on nb |
| MG | xo, xi, vss | 5 | 0.3 | 48 | own row, dummies on vss |

| resistor | from, to | segments | segment length (um) | typical value |
|---|---|---|---|---|
| R_B | nr, vss | 1 | 5 | 36.7 kOhm |
| R_S | vdd, ns | 10 | 13.5 | 0.99 MOhm |
| R_F | xo, xi | 18 | 15 | 1.99 MOhm |

Every resistor is res_xhigh_po_0p35 with its third terminal on vss. The values come from the kit's model equations, and ngspice gives them at every temperature.

## Results at the seven corners

The deck tests/cases/gm_core_op.sp solves the operating point with the boost on and then off, and then ramps vdd and boost from 0 to the corner's vdd in 100 us and runs to 200 us. Start-up counts as passed when I_ref at 200 us is within 2% of the operating point, ns ends below 0.1 V and MSK carries less than 1% of I_ref. The deck takes its model lines from the runner, so you run it from the repository root with this command.

```sh
tclsh <<'EOF'
source tcl/corners.tcl
source tcl/ngspice.tcl
foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} {
    set figures [ngspice::run tests/cases/gm_core_op.sp -name gm_core_op_$corner -header [corners::named $corner]]
    puts "$corner $figures"
}
EOF
```

Both tables below come from that command, run on the resized schematic. Headroom is the source-drain voltage of the output less its saturation voltage, and I_MG is the current of MG. The boost is on.

| corner | I_ref (uA) | I_reg (uA) | I_boost (uA) | I_MG (uA) | gm (mS) | gm/Id (1/V) | v(xi) (V) | R headroom (V) | B headroom (V) | start-up |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.75 | 146 | 341 | 487 | 9.09 | 18.7 | 0.683 | 1.02 | 0.41 | yes |
| tt_cold | 6.17 | 102 | 235 | 337 | 7.71 | 22.9 | 0.709 | 1.02 | 0.39 | yes |
| tt_hot | 13.42 | 228 | 540 | 769 | 10.85 | 14.1 | 0.660 | 1.00 | 0.43 | yes |
| ss_cold | 4.95 | 82 | 188 | 270 | 6.32 | 23.4 | 0.717 | 0.83 | 0.25 | yes |
| ss_hot | 10.77 | 184 | 436 | 620 | 9.03 | 14.6 | 0.664 | 0.83 | 0.30 | yes |
| ff_cold | 8.03 | 132 | 305 | 438 | 9.70 | 22.2 | 0.703 | 1.19 | 0.53 | yes |
| ff_hot | 17.60 | 299 | 708 | 1008 | 13.57 | 13.5 | 0.661 | 1.17 | 0.55 | yes |

The second table shows the boost-off state, the supply current of gm_core alone and the margins inside the reference. The MN2 and MP1 headrooms are measured like those of the outputs, and the last column is the time from the start of the ramp at which I_ref first reaches 90% of its operating point.

| corner | gm, boost off (mS) | I_MG, boost off (uA) | supply, boost on (uA) | supply, boost off (uA) | MN2 headroom (V) | MP1 headroom (V) | v(ns) (V) | MSK current (nA) | I_ref at 90% (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.15 | 147 | 506 | 166 | 0.310 | 0.63 | 0.052 | 0.00064 | 84 |
| tt_cold | 2.66 | 102 | 351 | 117 | 0.347 | 0.75 | 0.053 | 3e-06 | 85 |
| tt_hot | 3.80 | 230 | 798 | 259 | 0.197 | 0.38 | 0.051 | 0.065 | 87 |
| ss_cold | 2.16 | 82 | 282 | 94 | 0.176 | 0.57 | 0.050 | 1.2e-06 | 88 |
| ss_hot | 3.11 | 185 | 644 | 209 | 0.049 | 0.23 | 0.047 | 0.038 | 91 |
| ff_cold | 3.41 | 133 | 456 | 152 | 0.507 | 0.92 | 0.057 | 8.3e-06 | 84 |
| ff_hot | 4.89 | 301 | 1046 | 339 | 0.310 | 0.50 | 0.055 | 0.12 | 85 |

Against the hand calculation, ngspice gives 16% less I_ref and 13% less gm at tt, and 19% less of both at ss, -40 C. The difference comes from the reference, whose relation subtracts two gate voltages of similar size, so a few millivolts move I_ref by many percent. Two effects that the relation leaves out account for it. In a scratch operating point of the same schematic, the gate voltage of MN2 lies 18 mV (tt) and 11 mV (ss, -40 C) above the square law, because MN2 runs at a sixteenth of the current density of MN1 and so in moderate inversion. MN2 also carries 3% (tt) and 6% (ss, -40 C) more current than MN1, because MP2 and MP1 sit at different drain voltages.

gm spans 0.70 to 1.49 times its tt value, close to the spread that the architecture expects (section Bias and mirror), although R_B itself does not move with temperature in ngspice. The spread comes from the devices instead. MN1 runs in strong inversion, so I_ref follows 1 / (beta1 R_B^2) and rises as the mobility falls with temperature, while gm/Id of MG falls. The current of MG therefore spans 270 to 1008 uA with the boost on. Note that the boost current at ff, 125 C (708 uA, 1.0 mA in all into MG) is above the 0.5 to 0.6 mA that the architecture expects, and that the regulated branch alone draws up to 301 uA there. The regulation loop, which is not part of gm_core yet, must cut the regulated branch below the current row. MN2 keeps only 49 mV above saturation at ss, 125 C, which a later sizing should widen.

## Resize after the sizing run

reports/sizing.md solves the port admittance with the emitted load-capacitor arrays at each corner's MIM model. With the first cut (B = 30 units, MSW 16 fingers) its least negative resistance at code 15 was 903 ohm at ss, -40 C, and sign-off's yin bench gave 904 ohm on the schematic. That margin does not hold in silicon, because ngspice leaves out the temperature coefficient of R_B. The architecture puts it near -2.5e-3/K (section Bias and mirror), so R_B is about 17% higher at -40 C than the model gives. A scratch run of the sizing decks with R_B lengthened by 10% and by 17% at ss, -40 C gave 793 ohm and 728 ohm, the second below the 750 ohm row.

The boost branch was therefore raised from 30 to 40 units and MSW from 16 to 22 fingers. This raises only the start-up current, which the specification does not limit, and leaves the reference, the regulated branch and the regulation loop as they were. At ss, -40 C gm rises from 5.34 to 6.32 mS, and the same scratch run with R_B 17% high now gives 847 ohm. The present figures are in reports/sizing.md.

## Scratch check of the negative resistance

This is a scratch check on the schematic with ideal loads, not a sign-off figure. At ss, -40 C with the boost on, it gives 1016 ohm (886 ohm with the first cut), and with the boost off 386 ohm. The deck tests/cases/gm_core_rneg.sp places ideal capacitors of 18.7 pF from each pin to ground and 2 pF between the pins, removes the motional arm, and injects an AC current across xi and xo at 16 MHz. Run it from the repository root with the command below.

```sh
tclsh <<'EOF'
source tcl/corners.tcl
source tcl/ngspice.tcl
puts [ngspice::run tests/cases/gm_core_rneg.sp -name gm_core_rneg -header [corners::named ss_cold] -figures {rneg_on_ohm rneg_off_ohm}]
EOF
```

The formula gives 1116 ohm for the 6.32 mS that ngspice finds. The schematic gives less, as expected from the capacitances of MG on top of the ideal loads and from the conductances at xo, which this check does not separate.

## Tests

`tclsh tests/all.tcl` runs tests/gm_core.test, which runs the operating-point deck at tt and ss_cold, compares I_ref and gm with the hand calculation within 25% and requires the start-up check to pass. A failed run or a missing figure fails the test. The same file tests the runner in tcl/ngspice.tcl (a missing deck, an Error line and a missing figure must fail) and the corner headers in tcl/corners.tcl (an unknown process such as nokit and an unknown corner must fail).

The runner writes each deck into its own new folder under build/ngspice, places the model lines, `.temp` and `.param vdd` after the title, writes a .spiceinit with `set num_threads=1`, `set ngbehavior=hsa` and `set ng_nomodcheck` beside it and runs `ngspice -b` with OMP_NUM_THREADS=1. The corner header is the kit's `.lib` section of the process with whole paths, with the resistor and capacitor corner swapped in when it is not typical.
