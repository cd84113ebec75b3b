# CI budget

Measured by `.ci/run` on a clean clone of commit 0c88aa1 under `taskset -c 0,1` with an empty HOME on 2026-12-20, with the other six cores of the eight-core machine idle, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit 67114c2 (every point set with `alterparam` and `reset`, every transient to its stop time) under `taskset -c 0,1` with an empty HOME earlier the same day on the same machine, while the equal-values runs of `reports/deck-repair.md` and two CI runs of the newer deck used the other cores. In the same hour `.ci/run` of 32404de (the newer deck with earlier tests) took 15.0 min on cores 2 and 3, with 8.6 min of aged and 1.2 min of fresh cells.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 1.9 | 1.5 |
| round-trip | 4 | 0.7 | 0.7 |
| fresh ci cells | 7 | 1.1 | 5.5 |
| aged ci cells | 13 | 7.1 (shift sessions at dvth 0 and three levels) | 46.9 (shift sessions at dvth 0 and three levels) |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.6 (less the planted faults) | 0.7 (less the planted faults) |
| planted faults | 6 | 0.6 (2 of three built, run inside signoff) | 1.2 (2 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 12.8 | 57.9 |

Steps with no line of their own (the second run from the result cache and the pin capacitance proof) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 111 | 89 |
| liberty round-trip of the tt file and one ccsnoise file | 35 | 34 |
| round-trip slacks in OpenSTA | 8 | 6 |
| characterisation of the ci cells | 525 | 3182 |
| second run from the result cache | 9 | 9 |
| pin capacitance proof | 10 | 38 |
| omitted timing groups | 1 | 1 |
| signoff | 71 | 112 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 521 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 29 | 17864 | 852 | 426 | 491 |
| measured | fresh | 9 | 1530 | 126 | 63 | 491 |
| before | aged | 29 | 17864 | 5624 | 2812 | 3146 |
| before | fresh | 9 | 1530 | 663 | 332 | 3146 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 1232 | 0.004 | 0.023 | 1232 | 0.022 |
| aged | sky130_fd_sc_hd__nor2_8 | 4928 | 0.048 | 0.360 | 4928 | 0.217 |
| aged | sky130_fd_sc_hd__xnor2_1 | 19712 | 0.013 | 0.124 | 19712 | 0.059 |
| aged | sky130_fd_sc_hd__and2_2 | 9856 | 0.016 | 0.116 | 9856 | 0.065 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.006 | 0.032 | 340 | 0.016 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.051 | 0.281 | 680 | 0.274 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.017 | 0.102 | 1360 | 0.081 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.015 | 0.077 | 680 | 0.055 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 3 | 5.35 | 7.33 |
| sky130_fd_sc_hd__nor2_8 | 6 | 6.11 | 7.33 |
| sky130_fd_sc_hd__xnor2_1 | 19 | 5.57 | 7.94 |
| sky130_fd_sc_hd__and2_2 | 10 | 5.83 | 7.07 |

The starts before come from the older deck's empty sessions (the fresh deck with no point and one operating point), each timed as a whole process alternately with the newer deck's on one core, five runs each after a warm-up, by the medians. The newer deck's empty sessions took 6.93 s (inv_1), 7.19 s (nor2_8), 6.94 s (xnor2_1) and 7.10 s (and2_2) in the same runs, so the deck change leaves the start as it was. A whole-process time also holds the operating point and the exit, which the start printed inside a session does not.
