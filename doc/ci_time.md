# CI time

The whole of `.ci/run` took 279 s of wall time on two cores, run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit d62cd04 beside a copy of shared/, on 2026-12-21. The budget is 45 minutes on two cores, and never more than 60.

The steps were then timed one by one in the same clone, again under `taskset -c 0,1`, starting from `make clean`.

| step | wall time (s) |
|---|---|
| `make` (every GDS, the emitted netlists and reports/sizing.md, whose 21 ngspice runs take most of it) | 44 |
| `tclsh tests/all.tcl` (176 tests, with their Magic and ngspice runs) | 66 |
| `make guard-rings` (the guard-ring check on seven layouts) | 3 |
| `signoff run signoff/xo16m.toml` | 164 |

The sign-off log gives each check's own time. Its checks run side by side, so these times overlap and do not add up to the total.

| check | items | time (s) |
|---|---|---|
| lock | 3 | 1 |
| drc (Magic's full deck and the KLayout deck) | 8 cells | 32 |
| lvs | 8 cells | 21 |
| pex | 8 cells | 20 |
| spec (yin and loop on the schematic at seven corners; the other rows are open) | 11 items | 106 |
| faults (short_bias_res, no_guard_ring, mirror_quarter, mim_spacing) | 4 | 56 |

No transient bench runs in CI yet, so this table says nothing about the start-up and steady benches, which the plan expects to be the largest items. It is to be renewed after each change to the benches or the layout.
