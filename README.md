# modcrystalcells

xo16m is a 16 MHz Pierce crystal oscillator for duty-cycled radios and sensor hubs, built on the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po_0p35). An NMOS common-source transconductor, self-biased through a high-value poly resistor, drives the off-chip crystal between the pins xi and xo. A constant-gm reference sets its current through a PMOS mirror, and a boost branch adds current until the amplitude builds, so the block starts fast and then runs at low current. The block is delivered as a Magic Tcl library of layout primitives and the cells built from them, with hand-written ngspice benches.

## Set-up

You need a machine with the tools below and the SKY130 PDK in `$PDK_ROOT` (sky130A). Two commands cover the flow:

```
make         # builds every layout, netlist and view from source into build/
make test    # runs the unit tests, then signs off and prints the open items
```

`make test` ends with the verdict of `signoff run signoff/xo16m.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in signoff/pending, which `make test` prints after the verdict.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout generators, DRC and extraction |
| Netgen 1.5 | LVS |
| KLayout 0.30 | the kit's DRC deck |
| Python with the klayout module (`$PYTHON_EXE`) | the guard-ring check, checks/guard_ring.py |
| ngspice 45 | benches and sizing runs |
| tclsh 8.6 with tcllib | generators, netlist emitters, sizing and tests |
| signoff | the project's sign-off command (DRC, LVS, extraction, specification, faults) |
| GNU make, patch, rsync | build, planted faults and the lock copy |

.ci/run installs the Debian packages among these and stops with a plain message when one of the others is missing.

## Layout

| path | contents |
|---|---|
| prims/ | layout primitives: guard ring, interdigitated mirror, common-centroid pair, MIM array, folded resistor, block assembly |
| cells/ | cell scripts (layout in Magic, netlist in tclsh) and hand-written schematics |
| tcl/ | complex arithmetic, specification reader, ngspice runner, corner headers, the Pierce solver, the benches' helpers and the waveform measurements |
| sizing/ | the sizing run, which writes reports/sizing.md and the loop model's figures in reports/loop_model.txt |
| benches/ | ngspice benches that sign-off runs, and the Tcl drivers of the start-up and steady benches |
| scripts/ | runs outside CI: the start-up table at every corner, the mismatch characterisation (`make characterise`), the start-up timing and the power-down hand sum |
| checks/ | the project's own layout checks (guard rings) |
| signoff/ | the locked specification, the sign-off configuration and the open items |
| tests/ | unit tests (`tclsh tests/all.tcl`), test inputs and planted faults |
| reports/, doc/ | generated reports, design notes (gm_core, the amplitude regulator, the detector and latch, the buffer, clock gate and power-down), the design-review table and the CI time table |

The specification is signoff/xo16m.limits.toml, a locked copy that is never edited here.
