# CI budget

Measured by `.ci/run` on a clean clone of commit 7ff2828 under `taskset -c 0,1` with an empty HOME on 2026-12-20, while the full set's shift sessions ran on the other six cores, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

| Part | Budget (min) | Measured (min) |
|---|---|---|
| install and unit tests | 2 | 3.0 |
| round-trip | 4 | 1.1 |
| fresh ci cells | 7 | 5.8 |
| aged ci cells | 13 | 63.2 (shift sessions at dvth 0 and three levels) |
| validation | 5 | not built yet |
| path | 3 | not built yet |
| signoff | 10 | 0.9 (less the planted faults) |
| planted faults | 6 | 1.4 (2 of three built, run inside signoff) |
| margin | 10 |  |
| whole `.ci/run` | 60 | 77.3 |

Steps with no line of their own (the second run from the result cache and the pin capacitance proof) count against the margin.

## Steps of `.ci/run`

| Step | Seconds |
|---|---|
| install | 0 |
| tests | 183 |
| liberty round-trip of the tt file and one ccsnoise file | 58 |
| round-trip slacks in OpenSTA | 10 |
| characterisation of the ci cells | 4185 |
| second run from the result cache | 13 |
| pin capacitance proof | 49 |
| omitted timing groups | 1 |
| signoff | 139 |
| pending | 0 |

## Stages of `quill-derate run --set ci`

The run took 4179 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|
| aged | 29 | 17864 | 7586 | 3793 | 4142 |
| fresh | 9 | 1530 | 697 | 348 | 4142 |

## Time of one transient

Each transient analysis prints its own time (ngspice's `rusage time` after a `reset`), so model loading and measurement are left out. A point is two transients, one an input edge.

| Stage | Cell | Transients | Mean (s) | Worst (s) |
|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 1232 | 0.024 | 0.110 |
| aged | sky130_fd_sc_hd__nor2_8 | 4928 | 0.297 | 1.633 |
| aged | sky130_fd_sc_hd__xnor2_1 | 19712 | 0.086 | 0.549 |
| aged | sky130_fd_sc_hd__and2_2 | 9856 | 0.076 | 0.408 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.029 | 0.110 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.260 | 1.036 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.072 | 0.381 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.079 | 0.303 |
