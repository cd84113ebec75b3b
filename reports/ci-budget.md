# CI budget

Measured by `.ci/run` on a clean clone of commit 508167f under `taskset -c 0,1` with an empty HOME on 2026-12-21, with the other six cores of the eight-core machine idle, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit bb9df0d (the last landing, whose deck loads the models with `.lib`) under `taskset -c 2,3` with an empty HOME, 28 minutes earlier on the same machine, while a run of commit dc0bac9 took cores 0 and 1 and the other four cores were idle.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 1.6 | 3.4 |
| round-trip | 4 | 1.1 | 1.0 |
| fresh ci cells | 7 | 0.8 | 1.6 |
| aged ci cells | 13 | 5.3 | 7.2 |
| validation | 5 | not built yet | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 0.9 (less the planted faults) | 1.0 (less the planted faults) |
| planted faults | 6 | 1.3 (3 of three built, run inside signoff) | 2.2 (3 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 12.6 | 18.5 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (second run from the result cache, pin capacitance proof, worst-vector selection, omitted timing groups) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 97 | 205 |
| liberty round-trip of the tt file and one ccsnoise file | 57 | 51 |
| round-trip slacks in OpenSTA | 10 | 10 |
| characterisation of the ci cells | 429 | 608 |
| second run from the result cache | 13 | 17 |
| pin capacitance proof | 8 | 16 |
| worst-vector selection | 6 | 7 |
| omitted timing groups | 2 | 2 |
| signoff | 131 | 192 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 424 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 18 | 7666 | 642 | 321 | 419 |
| measured | fresh | 9 | 1530 | 97 | 48 | 419 |
| before | aged | 18 | 7666 | 865 | 432 | 554 |
| before | fresh | 9 | 1530 | 187 | 93 | 554 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.010 | 0.071 | 3688 | 0.011 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.082 | 0.869 | 4472 | 0.094 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.028 | 0.210 | 4964 | 0.029 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.033 | 0.210 | 2208 | 0.033 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.005 | 0.024 | 340 | 0.008 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.064 | 0.437 | 680 | 0.068 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.020 | 0.121 | 1360 | 0.022 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.025 | 0.131 | 680 | 0.025 |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 7 | 0.38 | 8.70 |
| sky130_fd_sc_hd__nor2_8 | 6 | 0.68 | 8.98 |
| sky130_fd_sc_hd__xnor2_1 | 9 | 0.45 | 9.74 |
| sky130_fd_sc_hd__and2_2 | 5 | 0.38 | 9.76 |
