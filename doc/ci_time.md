# CI time

The whole of `.ci/run` took 42 s of wall time on two cores, run as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 93fb067 beside a copy of shared/, on 2026-12-21. The budget is 45 minutes on two cores, and never more than 60.

The steps were then timed one by one in the same clone, again under `taskset -c 0,1`.

| step | wall time (s) |
|---|---|
| `make` (every GDS and emitted netlist) | 3.1 |
| `tclsh tests/all.tcl` (61 tests, with Magic and ngspice runs) | 18.2 |
| `signoff run signoff/xo16m.toml` | 18.2 |

The sign-off log gives each check's own time. Its checks run side by side, so these times overlap and do not add up to the total.

| check | items | time (s) |
|---|---|---|
| lock | 3 | 0 |
| drc (Magic's full deck and the KLayout deck) | 4 cells | 13 |
| lvs | 4 cells | 9 |
| pex | 4 cells | 9 |
| spec | 10 rows, all open: no bench exists yet | 0 |
| faults (short_bias_res, caught by lvs) | 1 | 6 |

No bench runs in CI yet, so this table says nothing about the start-up and steady benches, which the plan expects to be the largest items. It is to be renewed after each change to the benches or the layout.
