# CI budget

Measured by `.ci/run` on a clean clone of commit 30ea529 under `taskset -c 0,1` with an empty HOME on 2026-12-20, the other six cores idle, 1441 s in all, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

| Part | Budget (min) | Measured (min) |
|---|---|---|
| install and unit tests | 2 | 1.8 |
| round-trip | 4 | 0.9 |
| fresh ci cells | 7 | 5.2 |
| aged ci cells | 13 | 13.1 (direct runs at 51.5 mV only) |
| validation | 5 | not built yet |
| path | 3 | not built yet |
| signoff | 10 | 0.2 (less the planted faults) |
| planted faults | 6 | 1.4 (1 of three built, run inside signoff) |
| margin | 10 |  |
| whole `.ci/run` | 60 | 24.0 |

Steps with no line of their own (the second run from the result cache and the pin capacitance proof) count against the margin.

## Steps of `.ci/run`

| Step | Seconds |
|---|---|
| install | 0 |
| tests | 107 |
| liberty round-trip of the tt file and one ccsnoise file | 46 |
| round-trip slacks in OpenSTA | 7 |
| characterisation of the ci cells | 1133 |
| second run from the result cache | 6 |
| pin capacitance proof | 41 |
| omitted timing groups | 1 |
| signoff | 100 |
| pending | 0 |

## Stages of `quill-derate run --set ci`

The run took 1129 s on 2 workers.

| Stage | Sessions | Points | Seconds |
|---|---|---|---|
| aged bti_51p5mV | 22 | 3104 | 785 |
| fresh | 9 | 1530 | 311 |

## Time of one transient

Each transient analysis prints its own time (ngspice's `rusage time` after a `reset`), so model loading and measurement are left out. A point is two transients, one an input edge.

| Stage | Cell | Transients | Mean (s) | Worst (s) |
|---|---|---|---|---|
| aged bti_51p5mV | sky130_fd_sc_hd__inv_1 | 576 | 0.021 | 0.089 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8 | 2040 | 0.241 | 1.010 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1 | 2568 | 0.082 | 0.377 |
| aged bti_51p5mV | sky130_fd_sc_hd__and2_2 | 1024 | 0.078 | 0.282 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.021 | 0.111 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.238 | 1.018 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.072 | 0.293 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.052 | 0.233 |
