# CI budget

Measured by `.ci/run` on a clean clone of commit d9c9c61 under `taskset -c 0,1` with an empty HOME on 2026-12-21, with the other six cores of the eight-core machine idle, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

The figures before are those of `.ci/run` on a clean clone of commit 037d2df (the last landing, before the validation) under `taskset -c 0,1` with an empty HOME on the same machine earlier on 2026-12-21.

| Part | Budget (min) | Measured (min) | Before (min) |
|---|---|---|---|
| install and unit tests | 2 | 1.7 | 1.5 |
| round-trip | 4 | 1.1 | 1.1 |
| fresh ci cells | 7 | 0.6 | 0.8 |
| aged ci cells | 13 | 5.4 | 5.8 |
| validation | 5 | 2.3 | not built yet |
| path | 3 | not built yet | not built yet |
| signoff | 10 | 3.6 (less the planted faults) | 1.0 (less the planted faults) |
| planted faults | 6 | 1.4 (3 of three built, run inside signoff) | 1.4 (3 of three built, run inside signoff) |
| margin | 10 |  |  |
| whole `.ci/run` | 60 | 17.6 | 13.1 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (second run from the result cache, pin capacitance proof, worst-vector selection, omitted timing groups) count against the margin.

## Steps of `.ci/run`

| Step | Seconds | Before (s) |
|---|---|---|
| install | 0 | 0 |
| tests | 101 | 92 |
| liberty round-trip of the tt file and one ccsnoise file | 55 | 52 |
| round-trip slacks in OpenSTA | 11 | 11 |
| characterisation of the ci cells | 543 | 463 |
| second run from the result cache | 27 | 13 |
| pin capacitance proof | 8 | 8 |
| worst-vector selection | 7 | 5 |
| validation at unseen levels and points | 1 | no such step |
| omitted timing groups | 2 | 1 |
| signoff | 303 | 143 |
| pending | 0 | 0 |

## Stages of `quill-derate run --set ci`

The run took 538 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 18 | 7666 | 644 | 322 | 472 |
| measured | fresh | 9 | 1530 | 75 | 37 | 472 |
| measured | validation | 11 | 2094 | 175 | 87 | 472 |
| measured | validation-worst | 9 | 1080 | 96 | 48 | 49 |
| before | aged | 18 | 7666 | 696 | 348 | 451 |
| before | fresh | 9 | 1530 | 98 | 49 | 451 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) | Transients before | Mean before (s) |
|---|---|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.010 | 0.079 | 3688 | 0.011 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.085 | 0.797 | 4472 | 0.091 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.027 | 0.284 | 4964 | 0.028 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.031 | 0.231 | 2208 | 0.036 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.006 | 0.042 | 340 | 0.007 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.045 | 0.335 | 680 | 0.066 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.015 | 0.100 | 1360 | 0.022 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.022 | 0.139 | 680 | 0.018 |
| validation | sky130_fd_sc_hd__inv_1 | 144 | 0.010 | 0.048 | not run |  |
| validation | sky130_fd_sc_hd__nor2_8 | 588 | 0.102 | 0.522 | not run |  |
| validation | sky130_fd_sc_hd__xnor2_1 | 2304 | 0.028 | 0.179 | not run |  |
| validation | sky130_fd_sc_hd__and2_2 | 1152 | 0.034 | 0.174 | not run |  |
| validation-worst | sky130_fd_sc_hd__inv_1 | 144 | 0.008 | 0.048 | not run |  |
| validation-worst | sky130_fd_sc_hd__nor2_8 | 288 | 0.105 | 0.544 | not run |  |
| validation-worst | sky130_fd_sc_hd__xnor2_1 | 1152 | 0.034 | 0.208 | not run |  |
| validation-worst | sky130_fd_sc_hd__and2_2 | 576 | 0.034 | 0.192 | not run |  |

| Cell | Sessions | Mean start (s) | Mean start before (s) |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 9 | 0.35 | 0.48 |
| sky130_fd_sc_hd__nor2_8 | 9 | 0.63 | 0.79 |
| sky130_fd_sc_hd__xnor2_1 | 17 | 0.42 | 0.52 |
| sky130_fd_sc_hd__and2_2 | 12 | 0.43 | 0.54 |
