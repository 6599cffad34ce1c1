# gm_core

gm_core holds the bias, the regulated mirror and the transconductor of xo16m. A constant-gm reference (MN1, MN2 and R_B) sets a current I_ref of a few microamps, and its start-up circuit (R_S, MSN and MSK) pulls the PMOS mirror gate n2 low until the reference runs. One PMOS row copies I_ref into the reference's two legs (MP2, MP1) and into the fold feed MPT. The NMOS fold diode MF mirrors that current into the pair's tail MT (3.5 units) and into the boost sink MK (4 units). The common-centroid pair steers the tail between the diode MRD of the regulated PMOS mirror (device A, gate ref) and vdd (device B, gate amp). The regulated mirror's output MRO, 16 times the diode, feeds xo. While boost is high, MSW adds the boost sink's current to the diode, so the boost also reaches xo through MRO. The NMOS MG has its gate on xi and its drain on xo, and R_F from xo to xi biases it at its own drain voltage.

When the detector sees no amplitude, ref lies well above amp, and the whole tail flows into the regulated diode, which gives the largest regulated current. As the amplitude grows past the reference, the pair steers the tail to vdd, and the regulated output falls with it. The supply then carries only the fixed branches (the reference's legs, the fold feed, the tail and R_S) and the regulated output, so the regulation lowers the supply current rather than diverting it.

| pin | direction | function |
|---|---|---|
| xi | analog | crystal, gate of MG |
| xo | analog | crystal, drain of MG and of the regulated output |
| boost | input | boost on when high |
| amp | input | pair gate B; above ref it steers the tail to vdd |
| ref | input | pair gate A; above amp it steers the tail into the regulated mirror |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |

Until the detector exists, xo16m ties ref to vdd and amp to vss, which holds the pair wholly toward the regulated mirror (device A then acts as a closed switch).

The schematic is cells/gm_core.spice. It contains kit devices only, one instance a drawn finger or resistor body, so it holds the same 42 MOS and 5 res_xhigh_po_0p35 instances as the extracted layout.

## Hand calculation

The sizes start at ss, -40 C, 1.62 V with resistors high, the corner with the least gm (xo16m design review, DR5). The load there is trim code 15 at cap-high MIM, about 17.4 pF a side, plus the bench's 1 pF a pin and C0 = 2 pF across the crystal.

### Transconductance

For a Pierce stage with C1 and C2 from each pin to ground and C3 between the pins, the negative resistance that the motional arm sees is

```
Rneg = gm C1 C2 / (w^2 Cs^2 + C3^2 gm^2),  Cs = C1 C2 + C3 (C1 + C2)
```

With C1 = C2 = 18.7 pF and C3 = 2 pF, 750 ohm needs gm = 4.05 mS. The start-up gm is set near 8 mS at ss, -40 C, twice that, because R_B is low at -40 C by its temperature coefficient, which ngspice leaves out (section Reference), and because the device's capacitances and the layout take part of it.

### Currents

Every current is a multiple of I_ref. The PMOS unit is two fingers of 8 / 0.5 um, and MP2, MP1 and MPT are one unit each. The fold is MF (2 x 2.5 / 1 um), MT (2 x 8.75 / 1 um, 3.5 times MF) and MK (2 x 10 / 1 um, 4 times MF). The regulated diode MRD is 2 x 4.4 / 0.5 um and the output MRO 4 x 35 / 0.5 um, a gain of 16. The largest regulated current is therefore 16 x 3.5 I_ref = 56 I_ref, and the start-up current 16 x 7.5 I_ref = 120 I_ref.

The largest regulated current must hold the settled amplitude, not only sustain oscillation (xo16m design review, RM1). At ss, -40 C about 0.82 to 0.88 mS sustains the crystal, and the fundamental drain current is at most about twice the mean, so a peak of 0.3 V at xi needs at least 0.88 mS x 0.3 V / 2 = 131 uA. The large-signal model of reports/sizing.md (section Settled supply current) asks for 142 uA there. With I_ref = 3.1 uA, 56 I_ref is about 176 uA before the mirror's errors, and ngspice gives 163 uA.

### Transconductor MG

MG runs in moderate inversion, where gm/Id is high, at L = 0.3 um. It is 240 um wide in six fingers of 40 um, which keeps the instance count low. At 40 um and L = 0.3 um a finger's poly has about 130 squares, and the distributed gate resistance of the six fingers adds about 0.6 uS to the input conductance at 16 MHz, which is negligible. Its gm/Id at ss, -40 C is 22.7 /V at 343 uA, and 18.0 /V at 600 uA at tt (a single-device sweep of a diode-connected MG in a scratch deck, not kept).

### Reference

R_B is one body of 7 um. The kit's model equations give 52.1 kOhm at tt and 61.9 kOhm with resistors high at ss, -40 C. MN1 and MN2 have the same L of 6.2 um and fingers of 1 um and 16 um, so K = 16 is set by width alone and neither device sits at the kit's narrowest width, where the threshold moves with width. The beta-multiplier relation, with the body effect of MN2 written as dVth = eta V_SB, is

```
I_ref = 2 (1 - 1/sqrt(K))^2 / (beta1 R_B^2 (1 + eta)^2)
```

where beta1 = mu Cox W/L of MN1. MN1 keeps the W/L of the first gm_core's unit (2 x 0.42 / 2.6 um), so the fitted constants of that unit still apply.

| corner | beta1 (uA/V^2) | eta | R_B (kOhm) | I_ref (uA) | I_MG = 120 I_ref (uA) | gm/Id (1/V) | gm (mS) |
|---|---|---|---|---|---|---|---|
| tt | 54.8 | 0.214 | 52.1 | 5.12 | 615 | 18.0 | 11.1 |
| ss_cold | 70.4 | 0.211 | 61.9 | 2.85 | 342 | 22.7 | 7.8 |

tests/gm_core.test holds ngspice to these I_ref and gm values within 25% at both corners. ngspice gives 5.12 uA and 10.98 mS at tt, and 3.13 uA (+10%) and 8.32 mS (+7%) at ss, -40 C.

Note that ngspice applies no temperature coefficient to res_xhigh_po_0p35. Its body resistance is an expression of the voltage across it, and ngspice 45 drops the model's tc1 for such a resistor, so R_B keeps its 27 C value at every temperature. The architecture puts the coefficient near -2.5e-3/K (section Bias and mirror), so R_B is about 17.7% higher at -40 C than ngspice shows. The sizing run repeats ss, -40 C with R_B drawn 17.7% longer (reports/sizing.md, section Negative resistance and loaded Q), and the negative resistance stays above 750 ohm there.

### Resistors

R_F is two bodies of 67.5 um (0.99 MOhm). Across the crystal port it adds about X^2 / R_F = 1.2 ohm of loss, with X about 1.1 kOhm at ss, -40 C, and R_F C_XI is about 18 us. R_S is two bodies of 67.5 um (0.99 MOhm). Its current is vdd / R_S, from 1.4 uA at ss to 2.3 uA at ff, and MSN, which has MN1's size and gate, sinks I_ref, at least 3.1 uA, so ns sits near 60 to 75 mV once the reference runs and MSK is off. Both resistors are split in two so that the column of resistors is no taller than the devices beside it.

## Devices

Dummies stand only at the ends of the pair, whose offset sets the regulated amplitude. Every other row has none. Each row sits in a guard ring shared by its block: the transconductor, the reference with the fold and the boost switch, the pair, the resistors, and the PMOS rows in one n-well.

| group | drain, gate, source | finger W (um) | L (um) | fingers |
|---|---|---|---|---|
| MN1 | n1, n1, vss | 1 | 6.2 | 2 |
| MSN | ns, n1, vss | 1 | 6.2 | 2 |
| MN2 | n2, n1, nr | 16 | 6.2 | 2 |
| MSK | n2, ns, vss | 0.42 | 0.5 | 1 |
| MPT, MP2, MP1 | nf, n2, n1; gate n2, source vdd | 8 | 0.5 | 2 each |
| MF | nf, nf, vss | 2.5 | 1 | 2 |
| MT | tail, nf, vss | 8.75 | 1 | 2 |
| MK | nk, nf, vss | 10 | 1 | 2 |
| MSW | nreg, boost, nk | 2 | 0.5 | 1 |
| pair A, B | nreg and vdd, ref and amp, tail | 4 | 1 | 4 each, ABBA, a dummy at each end |
| MRD | nreg, nreg, vdd | 4.4 | 0.5 | 2 |
| MRO | xo, nreg, vdd | 35 | 0.5 | 4 |
| MG | xo, xi, vss | 40 | 0.3 | 6 |

| resistor | from, to | bodies | body length (um) | typical value |
|---|---|---|---|---|
| R_B | nr, vss | 1 | 7 | 52 kOhm |
| R_S | vdd, ns | 2 | 67.5 | 0.99 MOhm |
| R_F | xo, xi | 2 | 67.5 | 0.99 MOhm |

Every resistor is res_xhigh_po_0p35 with its third terminal on vss.

The layout, cells/gm_core.tcl, has the transconductor, the reference block and the pair in the left column and the resistors, side by side, with the PMOS rows above them in the right column. Every pin reaches a met1 bus on its column's outer side, and straps below join the nets that both columns carry. The cell is 7,120 um2.

## Results at the seven corners

The deck tests/cases/gm_core_op.sp solves the operating point with the boost on and then off, the pair held toward the regulated mirror, and then ramps vdd, boost and ref from 0 to the corner's vdd in 100 us and runs to 200 us. Start-up counts as passed when I_ref at 200 us is within 2% of the operating point, ns ends below 0.1 V and MSK carries less than 1% of I_ref. Run it from the repository root with this command.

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

Both tables come from that command. Headroom is the source-drain (or drain-source) voltage less the saturation voltage. The start-up current is MRO's output with the boost on, and the largest regulated current is MRO's output with the boost off.

| corner | I_ref (uA) | tail (uA) | start-up into MG (uA) | gm (mS) | gm/Id (1/V) | v(xi) (V) | largest regulated (uA) | gm, boost off (mS) | supply, boost on (uA) | supply, boost off (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.12 | 19.9 | 606 | 10.98 | 18.1 | 0.691 | 275 | 5.61 | 666 | 312 |
| tt_cold | 3.83 | 15.1 | 445 | 9.87 | 22.2 | 0.718 | 198 | 4.91 | 490 | 227 |
| tt_hot | 7.35 | 29.4 | 920 | 12.56 | 13.7 | 0.667 | 424 | 6.62 | 1006 | 477 |
| ss_cold | 3.13 | 12.6 | 366 | 8.32 | 22.8 | 0.725 | 163 | 4.09 | 404 | 186 |
| ss_hot | 5.85 | 23.8 | 737 | 10.46 | 14.2 | 0.668 | 339 | 5.42 | 806 | 382 |
| ff_cold | 4.90 | 19.0 | 565 | 12.11 | 21.4 | 0.714 | 253 | 6.12 | 623 | 289 |
| ff_hot | 9.74 | 38.5 | 1213 | 15.64 | 12.9 | 0.670 | 560 | 8.47 | 1326 | 631 |

| corner | output headroom, boost on (V) | MN2 headroom (V) | MP1 headroom (V) | v(ns) (V) | MSK current (nA) | I_ref at 90% (us) | R_B (kOhm) |
|---|---|---|---|---|---|---|---|
| tt | 0.88 | 0.443 | 0.78 | 0.067 | 0.00048 | 79 | 52.1 |
| tt_cold | 0.90 | 0.427 | 0.85 | 0.068 | 2.5e-06 | 80 | 52.6 |
| tt_hot | 0.82 | 0.434 | 0.64 | 0.067 | 0.044 | 80 | 51.8 |
| ss_cold | 0.73 | 0.250 | 0.68 | 0.061 | 8.7e-07 | 83 | 61.9 |
| ss_hot | 0.66 | 0.290 | 0.50 | 0.061 | 0.024 | 81 | 60.6 |
| ff_cold | 1.07 | 0.594 | 1.02 | 0.075 | 7.6e-06 | 81 | 43.8 |
| ff_hot | 0.96 | 0.552 | 0.75 | 0.073 | 0.085 | 80 | 43.5 |

The reference spans 3.1 to 9.7 uA, a ratio of 3.1 between ss, -40 C and ff, 125 C. MN2, which had only 49 mV above saturation at ss, 125 C in the first gm_core, now has 290 mV, because the longer R_B drops less voltage. The start-up current at ff, 125 C (1.2 mA) is above the 0.5 to 0.6 mA that the architecture expects, which the specification does not limit.

## Regulation

tests/gm_core_steer.test sweeps the pair's differential input, vd = amp - ref, from -0.3 V to +0.3 V at a common mode of 0.85 V with the boost off (deck tests/cases/gm_core_steer.sp, judged by tcl/steer.tcl). The supply current falls from its largest value at vd = -0.3 V to its least at the positive end, by at least 80% of the regulated output, and never rises by more than 1% of its largest between steps. A branch that is only diverted, with the supply flat, fails that test. The run on the present schematic gave these figures.

| corner | largest supply (uA) | least supply (uA) | regulated output at the largest (uA) | least tail headroom (mV) |
|---|---|---|---|---|
| ss_cold | 181 | 23 | 158 | 83 |
| ff_hot | 592 | 71 | 524 | 50 |

The pair's tail needs headroom (xo16m design review, DR16). The same test scans the common mode at ss, -40 C. The tail stays saturated and the pair steers fully from 0.75 V to at least 1.10 V, the top of the scan, and at 0.70 V the tail leaves saturation. The scan does not show the upper end of the pair's gain. Device A stays saturated only while its gate lies less than a threshold (about 0.6 V at -40 C) above its drain, the regulated diode, which sits near 0.42 V at ss, -40 C because the PMOS threshold is near 1 V there. So above about 1.0 V device A works as a switch near balance, and the pair's gain falls. The detector should therefore place the pair's gates between 0.75 V and about 1.0 V at ss, -40 C, 1.62 V.

## Tests

`tclsh tests/all.tcl` runs tests/gm_core.test, which runs the operating-point deck at tt and ss_cold, compares I_ref and gm with the hand calculation within 25% and requires the start-up check to pass. A failed run or a missing figure fails the test. The same file tests the runner in tcl/ngspice.tcl (a missing deck, an Error line and a missing figure must fail) and the corner headers in tcl/corners.tcl (an unknown process such as nokit and an unknown corner must fail). tests/gm_core_steer.test runs the steering sweep, and tests/steer.test holds the sweep's judge to synthetic sweeps.

The runner writes each deck into its own new folder under build/ngspice, places the model lines, `.temp` and `.param vdd` after the title, writes a .spiceinit with `set num_threads=1`, `set ngbehavior=hsa` and `set ng_nomodcheck` beside it and runs `ngspice -b` with OMP_NUM_THREADS=1. The corner header is the kit's `.lib` section of the process with whole paths, with the resistor and capacitor corner swapped in when it is not typical.
