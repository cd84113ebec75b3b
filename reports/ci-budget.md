# CI budget

Measured by `.ci/run` on a clean clone of commit f63bf1c under `taskset -c 0,1` with an empty HOME on 2026-12-21, with the other six cores of the eight-core machine idle, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit bb9df0d (the last landing, whose deck loads the models with `.lib`) under `taskset -c 2,3` with an empty HOME, an hour earlier on the same machine, while a run of commit dc0bac9 took cores 0 and 1 and the other four cores were idle.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 1.6 | 3.4 |
| round-trip | 4 | 1.1 | 1.0 |
| fresh ci cells | 7 | 0.7 | 1.6 |
| aged ci cells | 13 | 5.4 | 7.2 |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.9 (less the planted faults) | 1.0 (less the planted faults) |
| planted faults | 6 | 1.2 (3 of three built, run inside signoff) | 2.2 (3 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 12.2 | 18.5 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (second run from the result cache, pin capacitance proof, worst-vector selection, omitted timing groups) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 94 | 205 |
| liberty round-trip of the tt file and one ccsnoise file | 54 | 51 |
| round-trip slacks in OpenSTA | 11 | 10 |
| characterisation of the ci cells | 422 | 608 |
| second run from the result cache | 11 | 17 |
| pin capacitance proof | 6 | 16 |
| worst-vector selection | 7 | 7 |
| omitted timing groups | 1 | 2 |
| signoff | 128 | 192 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 417 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 18 | 7666 | 642 | 321 | 412 |
| measured | fresh | 9 | 1530 | 89 | 44 | 412 |
| before | aged | 18 | 7666 | 865 | 432 | 554 |
| before | fresh | 9 | 1530 | 187 | 93 | 554 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.010 | 0.075 | 3688 | 0.011 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.084 | 0.800 | 4472 | 0.094 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.028 | 0.228 | 4964 | 0.029 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.029 | 0.200 | 2208 | 0.033 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.007 | 0.041 | 340 | 0.008 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.060 | 0.346 | 680 | 0.068 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.016 | 0.117 | 1360 | 0.022 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.024 | 0.130 | 680 | 0.025 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 0.35 | 8.70 |
| sky130_fd_sc_hd__nor2_8 | 6 | 0.59 | 8.98 |
| sky130_fd_sc_hd__xnor2_1 | 9 | 0.43 | 9.74 |
| sky130_fd_sc_hd__and2_2 | 5 | 0.47 | 9.76 |
