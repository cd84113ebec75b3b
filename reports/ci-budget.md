# CI budget

Measured by `.ci/run` on a clean clone of commit 32404de under `taskset -c 2,3` with an empty HOME on 2026-12-20, while `.ci/run` of commit 67114c2 ran on cores 0 and 1 of the same eight-core machine, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit 67114c2 (every point set with `alterparam` and `reset`, every transient to its stop time) under `taskset -c 0,1` with an empty HOME on the same day and machine, beside the equal-values runs of `reports/deck-repair.md` and the CI runs of the newer deck on other cores.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 2.0 | 1.5 |
| round-trip | 4 | 0.9 | 0.7 |
| fresh ci cells | 7 | 1.2 | 5.5 |
| aged ci cells | 13 | 8.6 (shift sessions at dvth 0 and three levels) | 46.9 (shift sessions at dvth 0 and three levels) |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.7 (less the planted faults) | 0.7 (less the planted faults) |
| planted faults | 6 | 0.6 (2 of three built, run inside signoff) | 1.2 (2 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 15.0 | 57.9 |

Steps with no line of their own (the second run from the result cache and the pin capacitance proof) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 121 | 89 |
| liberty round-trip of the tt file and one ccsnoise file | 49 | 34 |
| round-trip slacks in OpenSTA | 8 | 6 |
| characterisation of the ci cells | 627 | 3182 |
| second run from the result cache | 9 | 9 |
| pin capacitance proof | 12 | 38 |
| omitted timing groups | 1 | 1 |
| signoff | 75 | 112 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 621 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 29 | 17864 | 1027 | 514 | 586 |
| measured | fresh | 9 | 1530 | 140 | 70 | 586 |
| before | aged | 29 | 17864 | 5624 | 2812 | 3146 |
| before | fresh | 9 | 1530 | 663 | 332 | 3146 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 1232 | 0.006 | 0.034 | 1232 | 0.022 |
| aged | sky130_fd_sc_hd__nor2_8 | 4928 | 0.053 | 0.371 | 4928 | 0.217 |
| aged | sky130_fd_sc_hd__xnor2_1 | 19712 | 0.017 | 0.176 | 19712 | 0.059 |
| aged | sky130_fd_sc_hd__and2_2 | 9856 | 0.019 | 0.139 | 9856 | 0.065 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.006 | 0.028 | 340 | 0.016 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.055 | 0.305 | 680 | 0.274 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.018 | 0.104 | 1360 | 0.081 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.018 | 0.096 | 680 | 0.055 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 3 | 6.78 | 7.33 |
| sky130_fd_sc_hd__nor2_8 | 6 | 6.69 | 7.33 |
| sky130_fd_sc_hd__xnor2_1 | 19 | 6.65 | 7.94 |
| sky130_fd_sc_hd__and2_2 | 10 | 6.75 | 7.07 |

The starts before come from the older deck's empty sessions (the fresh deck with no point and one operating point), each timed as a whole process alternately with the newer deck's on one core, five runs each after a warm-up, by the medians. The newer deck's empty sessions took 6.93 s (inv_1), 7.19 s (nor2_8), 6.94 s (xnor2_1) and 7.10 s (and2_2) in the same runs, so the deck change leaves the start as it was.
