# gm_core

gm_core holds the bias, the regulated mirror and the transconductor of xo16m. A constant-gm reference (MN1, MN2 and R_B) sets a current I_ref of a few microamps, and its start-up circuit (the leaker MSL, MSN and MSK) pulls the PMOS mirror gate pbias low until the reference runs. One PMOS row copies I_ref into the reference's two legs (MP2, MP1) and into the fold feed MPT. The NMOS fold diode MF, on nbias, mirrors that current into the pair's tail MT (2.7 units) and into the boost sink MK (1 unit). The common-centroid pair compares the detector's outputs, and each side draws from a PMOS diode of its own: device A (gate ref) from MAD on na, and device B (gate amp) from MBD on nbd. MAO copies A's current into the NMOS diode MAN, and MAS draws that copy from the diode MRD of the regulated PMOS mirror, while MBO gives B's current back to MRD. MRD therefore carries the difference of the two sides, and the regulated mirror's output MRO, 64 times MRD, feeds xo. The two drain currents stand on separate diodes so that the integral path of the amplitude regulation (subcircuit integrator in xo16m) can copy them, and na, nbd, nreg and tail are pins of gm_core for that path. While boost is high, MSW adds the boost sink's current to MRD. The NMOS MG has its gate on xi and its drain on xo, and R_F from xo to xi biases it at its own drain voltage.

With no amplitude, ref lies above amp, the whole tail flows through A and the regulated current is at its largest. As the amplitude grows past the detector's reference, B takes over the tail, and at balance the two sides cancel in MRD, so the regulated current falls to nothing. The supply then carries only the fixed branches (the reference's legs, the fold feed, the tail and the leaker) and the regulated output, so the regulation lowers the supply current rather than diverting it. Because the difference doubles the slope and the mirror has a gain of 64, the loop's equilibrium lies within a few nUt of the detector's balance at every corner.

While the block is off, en_n is high and enb low (in xo16m they are driven by pd and by enb = en or ready, so the bias stays up after en falls until the clock gate has closed; doc/buffer.md). Eight small ties then hold every mirror gate and the start-up sense node at its rail (n1, ns, nbias and nan at vss, pbias, nreg, nbd and na at vdd), and MSL is off, so the reference, the mirrors and MSK are all off.

| pin | direction | function |
|---|---|---|
| xi | analog | crystal, gate of MG |
| xo | analog | crystal, drain of MG and of the regulated output |
| boost | input | boost on when high |
| amp | input | pair gate B, the detector's peak output |
| ref | input | pair gate A, the detector's reference |
| pbias | output | PMOS mirror gate, for the detector and the latch |
| nbias | output | NMOS mirror gate, for the detector's sinks |
| en_n | input | power-down when high, which ties n1, ns, nbias and nan to vss and turns MSL off |
| enb | input | complement of en_n, which ties pbias, nreg, nbd and na to vdd while low |
| nreg | analog | regulated diode MRD, for the integral path |
| nbd | analog | pair side B's diode MBD, for the integral path |
| na | analog | pair side A's diode MAD, for the integral path |
| tail | analog | the pair's common source, for the integral path |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |

The schematic is cells/gm_core.spice. It contains kit devices only, 50 MOS and 3 res_xhigh_po_0p35 instances, each a drawn finger or resistor body except MAD, MAO, MBD, MBO, MAN and MAS, which are one instance each and are drawn as four fingers. The extracted layout therefore has 68 MOS fingers, which LVS merges back into the schematic's devices.

## Hand calculation

The sizes start at ss, -40 C, 1.62 V with resistors high, the corner with the least gm (xo16m design review, DR5). The load there is trim code 15 at cap-high MIM, about 17.4 pF a side, plus the bench's 1 pF a pin and C0 = 2 pF across the crystal.

### Transconductance

For a Pierce stage with C1 and C2 from each pin to ground and C3 between the pins, the negative resistance that the motional arm sees is

```
Rneg = gm C1 C2 / (w^2 Cs^2 + C3^2 gm^2),  Cs = C1 C2 + C3 (C1 + C2)
```

With C1 = C2 = 18.7 pF and C3 = 2 pF, 750 ohm needs gm = 4.05 mS. The start-up gm is set near 12 mS at ss, -40 C, three times that, because R_B is low at -40 C by its temperature coefficient, which ngspice leaves out (section Reference), and because the device's capacitances and the layout take part of it. The largest negative resistance that any gm gives is about 1.65 kOhm, near 12.7 mS, so a larger start-up gm at the fast corners lowers the negative resistance only slowly.

### Currents

Every current is a multiple of I_ref. The PMOS unit is two fingers of 8 / 0.5 um, and MP2, MP1 and MPT are one unit each. The fold is MF (5 / 1 um), MT (13.5 / 1 um, 2.7 times MF) and MK (5 / 1 um, once MF). The pair's diodes MAD and MBD and their copies MAO and MBO are 16 / 1 um each, and MAN and MAS are 8 / 2 um each, so A's current reaches MRD at 1:1 through two mirrors and B's through one. The pair itself has four fingers of 8 / 0.5 um a side. The regulated diode MRD is 2.2 / 0.5 um and the output MRO 4 x 35 / 0.5 um, a gain of 64. The largest regulated current is therefore 64 x 2.7 I_ref = 173 I_ref, and the start-up current 64 x 3.7 I_ref = 237 I_ref.

The largest regulated current must hold the settled amplitude, not only sustain oscillation (xo16m design review, RM1). At ss, -40 C about 0.82 to 0.88 mS sustains the crystal, and the fundamental drain current is at most about twice the mean, so a peak of 0.3 V at xi needs at least 0.88 mS x 0.3 V / 2 = 131 uA. The large-signal model of reports/sizing.md (section Settled supply current) asks for 142 uA there. With I_ref = 2.96 uA, 173 I_ref is about 510 uA before the mirror's errors, and ngspice gives 424 uA. The regulation loop holds a smaller amplitude than 0.3 V (doc/detector.md), so the margin is wide.

### Transconductor MG

MG runs in moderate inversion, where gm/Id is high, at L = 0.3 um. It is 240 um wide in six fingers of 40 um, which keeps the instance count low. At 40 um and L = 0.3 um a finger's poly has about 130 squares, and by a hand estimate the distributed gate resistance of the six fingers adds about 0.6 uS to the input conductance at 16 MHz, which is negligible. Its gm/Id is 14.9 /V at 1375 uA at tt and 20.2 /V at 766 uA at ss, -40 C, from the DC transfer curve of its six fingers at a drain voltage of 0.73 V (sizing/transfer.sp, through sizing::transfer).

### Reference

R_B is one body of 6.6 um. The kit's model equations give 49.0 kOhm at tt and 58.1 kOhm with resistors high at ss, -40 C. MN1 is one finger of 2 / 6.2 um and MN2 one finger of 32 / 6.2 um, so K = 16 is set by width alone and neither device sits at the kit's narrowest width, where the threshold moves with width. The beta-multiplier relation, with the body effect of MN2 written as dVth = eta V_SB, is

```
I_ref = 2 (1 - 1/sqrt(K))^2 / (beta1 R_B^2 (1 + eta)^2)
```

where beta1 = mu Cox W/L of MN1. MN1 keeps the W/L of the first gm_core's unit (2 x 0.42 / 2.6 um), so the fitted constants of that unit are used.

| corner | beta1 (uA/V^2) | eta | R_B (kOhm) | I_ref (uA) | I_MG = 237 I_ref (uA) | gm/Id (1/V) | gm (mS) |
|---|---|---|---|---|---|---|---|
| tt | 54.8 | 0.214 | 49.0 | 5.79 | 1375 | 14.9 | 20.4 |
| ss_cold | 70.4 | 0.211 | 58.1 | 3.23 | 766 | 20.2 | 15.5 |

tests/gm_core.test holds ngspice to these I_ref and gm values within 25% at both corners. ngspice gives 5.10 uA and 17.3 mS at tt (-12% and -15%), and 2.96 uA and 12.2 mS at ss, -40 C (-8% and -21%). The relation overestimates for the reasons found on the first gm_core: MN2 runs at a sixteenth of MN1's current density, in moderate inversion, where its gate voltage lies above the square law, and the gm then follows the lower current.

Note that ngspice applies no temperature coefficient to res_xhigh_po_0p35. Its body resistance is an expression of the voltage across it, and ngspice 45 drops the model's tc1 for such a resistor, so R_B keeps its 27 C value at every temperature. The architecture puts the coefficient near -2.5e-3/K (section Bias and mirror), so R_B is about 17.7% higher at -40 C than ngspice shows. The sizing run repeats ss, -40 C with R_B drawn 17.7% longer (reports/sizing.md, section Negative resistance and loaded Q).

### Start-up and feedback

The leaker MSL is a PMOS of 0.42 / 20 um with its gate on en_n, which is low while the block is enabled. It pulls ns up at power-on, so MSK pulls pbias down and the reference starts, and MSN, which has MN1's size and gate, then holds ns near 12 to 27 mV, far below MSK's threshold. It replaces the first gm_core's start-up resistor, which saves two resistor bodies and about 2 uA.

R_F is two bodies of 67.5 um (0.99 MOhm). Across the crystal port it adds about X^2 / R_F = 1.2 ohm of loss, with X about 1.1 kOhm at ss, -40 C, and R_F C_XI is about 18 us. It is split in two so that the column of resistors is no taller than the devices beside it.

## Devices

Dummies stand only at the ends of the pair, whose offset sets the regulated amplitude. Every other row has none. MAD and MAO share one row in the pattern D O O D, two fingers a unit, and MBD and MBO share another. MAN and MAS form a common-centroid quad over two rows (N S above S N). Each row sits in a guard ring shared by its block: the transconductor, the reference with the fold, the boost switch and the NMOS ties, the pair, the resistors, MAN and MAS with the tie MXNA, and the PMOS rows with the PMOS ties in one n-well.

| group | drain, gate, source | finger W (um) | L (um) | fingers |
|---|---|---|---|---|
| MN1 | n1, n1, vss | 2 | 6.2 | 1 |
| MSN | ns, n1, vss | 2 | 6.2 | 1 |
| MN2 | pbias, n1, nr | 32 | 6.2 | 1 |
| MSL | ns, en_n, vdd | 0.42 | 20 | 1 |
| MSK | pbias, ns, vss | 0.42 | 0.5 | 1 |
| MPT, MP2, MP1 | nbias, pbias, n1; gate pbias, source vdd | 8 | 0.5 | 2 each |
| MF | nbias, nbias, vss | 5 | 1 | 1 |
| MT | tail, nbias, vss | 13.5 | 1 | 1 |
| MK | nk, nbias, vss | 5 | 1 | 1 |
| MSW | nreg, boost, nk | 2 | 0.5 | 1 |
| pair A, B | na and nbd, ref and amp, tail | 8 | 0.5 | 4 each, ABBA, a dummy at each end |
| MAD | na, na, vdd | 4 | 1 | 4 |
| MAO | nan, na, vdd | 4 | 1 | 4 |
| MAN | nan, nan, vss | 2 | 2 | 4 |
| MAS | nreg, nan, vss | 2 | 2 | 4 |
| MBD | nbd, nbd, vdd | 4 | 1 | 4 |
| MBO | nreg, nbd, vdd | 4 | 1 | 4 |
| MRD | nreg, nreg, vdd | 2.2 | 0.5 | 1 |
| MRO | xo, nreg, vdd | 35 | 0.5 | 4 |
| MG | xo, xi, vss | 40 | 0.3 | 6 |
| MXN1 | n1, en_n, vss | 0.42 | 0.5 | 1 |
| MXNS | ns, en_n, vss | 0.42 | 0.5 | 1 |
| MXNB | nbias, en_n, vss | 0.42 | 0.5 | 1 |
| MXPB | pbias, enb, vdd | 0.42 | 0.5 | 1 |
| MXPR | nreg, enb, vdd | 0.42 | 0.5 | 1 |
| MXPD | nbd, enb, vdd | 0.42 | 0.5 | 1 |
| MXPA | na, enb, vdd | 0.42 | 0.5 | 1 |
| MXNA | nan, en_n, vss | 0.42 | 0.5 | 1 |

| resistor | from, to | bodies | body length (um) | typical value |
|---|---|---|---|---|
| R_B | nr, vss | 1 | 6.6 | 49 kOhm |
| R_F | xo, xi | 2 | 67.5 | 0.99 MOhm |

Every resistor is res_xhigh_po_0p35 with its third terminal on vss.

The layout, cells/gm_core.tcl, has the transconductor, the reference block and the pair in the left column and the resistors, side by side, with the PMOS rows above them in the right column. The block of MAN and MAS stands beside the resistors, above the met2 stubs of their pads. The NMOS ties stand at the top of the reference block, except MXNA, which stands with MAN and MAS. The PMOS ties stand beside MRO in the n-well, between its source rail and its gate track, where MRO has no met2, so they add no height. Every pin reaches a met1 bus on its column's outer side, and straps below join the nets that both columns carry. vdd, enb and nan reach only the right bus, which carries the ports of vdd and enb. en_n reaches both buses, because MSL is in the n-well, and its port is on the left, as is tail's. The cell is 11,060 um2 by `signoff run signoff/xo16m.toml --only drc,lvs`. It is larger than the first gm_core's 9,215 um2 because the single wide fingers stand in tall rows, and larger than the 10,482 um2 before the A-side mirrors because the pair's row is taller and the buses carry three more lines and one more strap.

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

Both tables come from that command, run on the schematic of commit adb0576, before the pair was widened to 8 um fingers and given its own diodes; they have not been rerun since. The pair's new diodes change neither the reference nor the transconductor's bias. Headroom is the source-drain (or drain-source) voltage less the saturation voltage. The start-up current is MRO's output with the boost on, and the largest regulated current is MRO's output with the boost off. The reference starts at every corner.

| corner | I_ref (uA) | tail (uA) | start-up into MG (uA) | gm (mS) | gm/Id (1/V) | v(xi) (V) | largest regulated (uA) | gm, boost off (mS) | supply, boost on (uA) | supply, boost off (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.10 | 14.9 | 1100 | 17.33 | 15.7 | 0.726 | 800 | 13.66 | 1136 | 831 |
| tt_cold | 3.75 | 11.1 | 762 | 15.19 | 19.9 | 0.744 | 551 | 11.77 | 789 | 574 |
| tt_hot | 7.54 | 22.0 | 1702 | 19.63 | 11.5 | 0.715 | 1244 | 15.77 | 1755 | 1290 |
| ss_cold | 2.96 | 8.7 | 583 | 12.22 | 20.9 | 0.746 | 424 | 9.41 | 604 | 442 |
| ss_hot | 5.74 | 16.7 | 1279 | 15.90 | 12.4 | 0.709 | 938 | 12.63 | 1319 | 972 |
| ff_cold | 4.97 | 14.7 | 1038 | 19.35 | 18.6 | 0.744 | 750 | 15.14 | 1074 | 780 |
| ff_hot | 10.44 | 30.5 | 2382 | 24.74 | 10.4 | 0.728 | 1742 | 20.21 | 2456 | 1805 |

| corner | output headroom, boost on (V) | MN2 headroom (V) | MP1 headroom (V) | v(ns) (V) | MSK current (nA) | I_ref at 90% (us) | R_B (kOhm) |
|---|---|---|---|---|---|---|---|
| tt | 0.77 | 0.461 | 0.80 | 0.019 | 0.00014 | 79 | 49.0 |
| tt_cold | 0.83 | 0.445 | 0.87 | 0.019 | 5.1e-07 | 79 | 49.4 |
| tt_hot | 0.66 | 0.444 | 0.65 | 0.019 | 0.018 | 80 | 48.8 |
| ss_cold | 0.67 | 0.277 | 0.71 | 0.012 | 1.9e-07 | 82 | 58.1 |
| ss_hot | 0.54 | 0.321 | 0.54 | 0.012 | 0.01 | 80 | 56.9 |
| ff_cold | 0.98 | 0.602 | 1.03 | 0.027 | 1.6e-06 | 81 | 41.2 |
| ff_hot | 0.77 | 0.536 | 0.74 | 0.025 | 0.034 | 81 | 41.1 |

The reference spans 2.96 to 10.4 uA, a ratio of 3.5 between ss, -40 C and ff, 125 C. MN2 keeps at least 0.28 V above saturation at every corner. The start-up current at ff, 125 C (2.4 mA) is far above the 0.5 to 0.6 mA that the architecture expects, which the specification does not limit, and the regulation loop takes it down to about 0.1 to 0.2 mA once the boost ends.

## Regulation

tests/gm_core_steer.test sweeps the pair's differential input, vd = amp - ref, from -0.3 V to +0.3 V at a common mode of 0.85 V with the boost off (deck tests/cases/gm_core_steer.sp, judged by tcl/steer.tcl). The supply current must fall from its largest value at the negative end to its least, by at least 80% of the regulated output, never rise by more than 1% of its largest between steps, and end within that 1% of its least. A branch that is only diverted, with the supply flat, fails. The run on the schematic of commit adb0576 gave these figures, with the least reached at balance (vd = +0.01 V), where the difference mirror takes the whole output away. On the present schematic, whose pair has its own diodes and a fold into the regulated diode, the same test gave 430.8 uA largest and 17.9 uA least at ss_cold (at vd = +0.22 V) and 1794.6 uA and 62.4 uA at ff_hot (at vd = +0.30 V), with a least tail headroom of 117 mV and 106 mV; the integral path is not in that deck.

| corner | largest supply (uA) | least supply (uA) | regulated output at the largest (uA) | least tail headroom (mV) |
|---|---|---|---|---|
| ss_cold | 435 | 18 | 417 | 91 |
| ff_hot | 1716 | 61 | 1654 | 72 |

The pair's tail needs headroom (xo16m design review, DR16). The same test scans the common mode at ss, -40 C. The tail stays saturated and the pair steers fully from 0.75 V to at least 1.10 V, the top of the scan, and at 0.70 V the tail leaves saturation. The detector places the pair's gates near 0.8 V there (doc/detector.md).

## Tests

`tclsh tests/all.tcl` runs tests/gm_core.test, which runs the operating-point deck at tt and ss_cold, compares I_ref and gm with the hand calculation within 25% and requires the start-up check to pass. A failed run or a missing figure fails the test. The same file tests the runner in tcl/ngspice.tcl (a missing deck, an Error line and a missing figure must fail) and the corner headers in tcl/corners.tcl (an unknown process such as nokit and an unknown corner must fail). tests/gm_core_steer.test runs the steering sweep, and tests/steer.test holds the sweep's judge to synthetic sweeps.

The runner writes each deck into its own new folder under build/ngspice, places the model lines, `.temp` and `.param vdd` after the title, writes a .spiceinit with `set num_threads=1`, `set ngbehavior=hsa` and `set ng_nomodcheck` beside it and runs `ngspice -b` with OMP_NUM_THREADS=1. The corner header is the kit's `.lib` section of the process with whole paths, with the resistor and capacitor corner swapped in when it is not typical.
