# CI budget

Measured by the .ci/run of 6060d19 on a clean clone on two cores (taskset -c 0,1) with an empty HOME on 2026-12-21, beside a signoff of the full set on the other six cores, and written by `quill-derate budget`. The budget is the architecture's, for `.ci/run` on two cores from a clean clone, and its 60 minutes do not move.

| Part | Budget (min) | Measured (min) |
|---|---|---|
| install and unit tests | 2 | 2.0 |
| round-trip | 4 | 1.6 |
| fresh ci cells | 7 | 0.9 |
| aged ci cells | 13 | 6.5 |
| validation | 5 | 2.7 |
| path | 3 | not built yet |
| signoff | 10 | 4.1 (less the planted faults) |
| planted faults | 6 | 1.5 (3 of three built, run inside signoff) |
| margin | 10 |  |
| whole `.ci/run` | 60 | 21.4 |

The aged line is the summed time of the shift sessions over the workers, session starts included, and the fresh line the same for the fresh sessions.

Steps with no line of their own (second run from the result cache, pin capacitance proof, worst-vector selection, omitted timing groups, mapping an adder with every written library) count against the margin.

## Steps of `.ci/run`

| Step | Seconds |
|---|---|
| install | 0 |
| tests | 123 |
| liberty round-trip of the tt file and one ccsnoise file | 77 |
| round-trip slacks in OpenSTA | 16 |
| characterisation of the ci cells | 672 |
| second run from the result cache | 30 |
| pin capacitance proof | 7 |
| worst-vector selection | 8 |
| validation at unseen levels and points | 1 |
| omitted timing groups | 2 |
| mapping an adder with every written library | 16 |
| signoff | 332 |
| pending | 0 |

## Stages of `quill-derate run --set ci`

The run took 663 s on 2 workers. The fresh and aged sessions share one pool, so a stage's share is its summed session time over the workers, and the measured lines above for the fresh and aged cells are these shares.

| Run | Stage | Sessions | Points | Session seconds | Share (s) | Pool wall time (s) |
|---|---|---|---|---|---|---|
| measured | aged | 20 | 7950 | 784 | 392 | 589 |
| measured | fresh | 11 | 1700 | 111 | 56 | 589 |
| measured | validation | 13 | 2238 | 214 | 107 | 589 |
| measured | validation-worst | 11 | 1224 | 109 | 55 | 55 |

## Time of one transient and of a session start

A transient's own time is the difference of ngspice's running analysis time (`rusage time`) before and after it, so model loading and measurement are left out. A point is two transients, one an input edge. A session start is the elapsed time since ngspice started, as `rusage totalcputime` prints it before the first point: the program, the model library and the circuit.

| Stage | Cell | Transients | Mean (s) | Worst (s) |
|---|---|---|---|---|
| aged | sky130_fd_sc_hd__inv_1 | 3688 | 0.012 | 0.095 |
| aged | sky130_fd_sc_hd__nor2_8 | 4472 | 0.102 | 0.951 |
| aged | sky130_fd_sc_hd__xnor2_1 | 4964 | 0.032 | 0.268 |
| aged | sky130_fd_sc_hd__and2_2 | 2208 | 0.034 | 0.200 |
| aged | sky130_fd_sc_hd__buf_1 | 568 | 0.018 | 0.110 |
| fresh | sky130_fd_sc_hd__inv_1 | 340 | 0.008 | 0.038 |
| fresh | sky130_fd_sc_hd__nor2_8 | 680 | 0.073 | 0.425 |
| fresh | sky130_fd_sc_hd__xnor2_1 | 1360 | 0.021 | 0.133 |
| fresh | sky130_fd_sc_hd__and2_2 | 680 | 0.024 | 0.172 |
| fresh | sky130_fd_sc_hd__buf_1 | 340 | 0.010 | 0.050 |
| validation | sky130_fd_sc_hd__inv_1 | 144 | 0.012 | 0.061 |
| validation | sky130_fd_sc_hd__nor2_8 | 588 | 0.106 | 0.613 |
| validation | sky130_fd_sc_hd__xnor2_1 | 2304 | 0.037 | 0.257 |
| validation | sky130_fd_sc_hd__and2_2 | 1152 | 0.038 | 0.197 |
| validation | sky130_fd_sc_hd__buf_1 | 288 | 0.023 | 0.242 |
| validation-worst | sky130_fd_sc_hd__inv_1 | 144 | 0.011 | 0.055 |
| validation-worst | sky130_fd_sc_hd__nor2_8 | 288 | 0.114 | 0.586 |
| validation-worst | sky130_fd_sc_hd__xnor2_1 | 1152 | 0.038 | 0.267 |
| validation-worst | sky130_fd_sc_hd__and2_2 | 576 | 0.032 | 0.156 |
| validation-worst | sky130_fd_sc_hd__buf_1 | 288 | 0.013 | 0.060 |

| Cell | Sessions | Mean start (s) |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | 9 | 0.50 |
| sky130_fd_sc_hd__nor2_8 | 9 | 0.93 |
| sky130_fd_sc_hd__xnor2_1 | 17 | 0.55 |
| sky130_fd_sc_hd__and2_2 | 12 | 0.50 |
| sky130_fd_sc_hd__buf_1 | 8 | 0.47 |
