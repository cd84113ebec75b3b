# CI budget

Measured by `.ci/run` on a clean clone of commit b39c062 under `taskset -c 0,1` with an empty HOME on 2026-12-20, with the other six cores of the eight-core machine idle but for a short word and duplicate check at its start, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit 1d007e2 (before the worst vector and the aged libraries) under `taskset -c 0,1` with an empty HOME earlier the same day on the same machine, with the other six cores idle.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 1.7 | 2.2 |
| round-trip | 4 | 0.6 | 0.8 |
| fresh ci cells | 7 | 0.9 | 0.9 |
| aged ci cells | 13 | 4.8 | 4.6 |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.8 (less the planted faults) | 0.7 (less the planted faults) |
| planted faults | 6 | 1.6 (3 of three built, run inside signoff) | 1.2 (2 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 11.7 | 11.8 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (second run from the result cache, pin capacitance proof, worst-vector selection, omitted timing groups) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 102 | 133 |
| liberty round-trip of the tt file and one ccsnoise file | 32 | 44 |
| round-trip slacks in OpenSTA | 6 | 7 |
| characterisation of the ci cells | 392 | 391 |
| second run from the result cache | 10 | 8 |
| pin capacitance proof | 11 | 10 |
| worst-vector selection | 4 | no such step |
| omitted timing groups | 1 | 1 |
| signoff | 144 | 115 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 389 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 18 | 7666 | 575 | 287 | 363 |
| measured | fresh | 9 | 1530 | 109 | 54 | 363 |
| before | aged | 18 | 7666 | 549 | 275 | 350 |
| before | fresh | 9 | 1530 | 105 | 52 | 350 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.007 | 0.058 | 3688 | 0.007 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.062 | 0.645 | 4472 | 0.060 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.019 | 0.196 | 4964 | 0.019 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.023 | 0.164 | 2208 | 0.019 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.004 | 0.024 | 340 | 0.004 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.041 | 0.250 | 680 | 0.034 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.014 | 0.095 | 1360 | 0.013 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.013 | 0.076 | 680 | 0.014 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 5.99 | 5.78 |
| sky130_fd_sc_hd__nor2_8 | 6 | 5.35 | 5.52 |
| sky130_fd_sc_hd__xnor2_1 | 9 | 5.88 | 5.80 |
| sky130_fd_sc_hd__and2_2 | 5 | 5.62 | 5.96 |
