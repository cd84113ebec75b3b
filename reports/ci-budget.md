# CI budget

Measured by `.ci/run` on a clean clone of commit 1d007e2 under `taskset -c 0,1` with an empty HOME on 2026-12-20, with the other six cores of the eight-core machine idle, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit 0c88aa1 (one 14 x 11 grid for every arc, with the repaired deck) under `taskset -c 0,1` with an empty HOME earlier the same day on the same machine, with the other six cores idle. The `.ci/run` of 25a4ee8, whose flow is that of 1d007e2, took 12.8 min an hour earlier, with 461 s of characterisation and 126 s of tests.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 2.2 | 1.9 |
| round-trip | 4 | 0.8 | 0.7 |
| fresh ci cells | 7 | 0.9 | 1.1 |
| aged ci cells | 13 | 4.6 | 7.1 |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.7 (less the planted faults) | 0.6 (less the planted faults) |
| planted faults | 6 | 1.2 (2 of three built, run inside signoff) | 0.6 (2 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 11.8 | 12.8 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (the second run from the result cache and the pin capacitance proof) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 133 | 111 |
| liberty round-trip of the tt file and one ccsnoise file | 44 | 35 |
| round-trip slacks in OpenSTA | 7 | 8 |
| characterisation of the ci cells | 391 | 525 |
| second run from the result cache | 8 | 9 |
| pin capacitance proof | 10 | 10 |
| omitted timing groups | 1 | 1 |
| signoff | 115 | 71 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 387 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 18 | 7666 | 549 | 275 | 350 |
| measured | fresh | 9 | 1530 | 105 | 52 | 350 |
| before | aged | 29 | 17864 | 852 | 426 | 491 |
| before | fresh | 9 | 1530 | 126 | 63 | 491 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.007 | 0.056 | 1232 | 0.004 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.060 | 0.544 | 4928 | 0.048 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.019 | 0.166 | 19712 | 0.013 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.019 | 0.130 | 9856 | 0.016 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.004 | 0.022 | 340 | 0.006 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.034 | 0.199 | 680 | 0.051 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.013 | 0.098 | 1360 | 0.017 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.014 | 0.090 | 680 | 0.015 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 5.78 | 5.35 |
| sky130_fd_sc_hd__nor2_8 | 6 | 5.52 | 6.11 |
| sky130_fd_sc_hd__xnor2_1 | 9 | 5.80 | 5.57 |
| sky130_fd_sc_hd__and2_2 | 5 | 5.96 | 5.83 |
