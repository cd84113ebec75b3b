# Model lines: values and session starts before and after

Made by runs on one eight-core machine on 2026-12-21 with the deck of commit bb9df0d and that of commit 45a3b12, whose deck is that of the final commit, each described under its section, and written by `tools/deck_values.py report`. Each pair of runs simulated the same sessions with the older deck, which loads the models with `.lib` of the kit's `sky130.lib.spice` section `tt`, and the newer one, which takes that section's own `.param` and `.include` lines, without the result cache. A value agrees when the printed digits are equal. A transient's time is ngspice's analysis time. The empty session is the same deck with no point and one operating point, timed as a whole process, and the rest of a point is a session's time less its start and its transients, over its points. The start is the one the session printed where every session printed one (the newer deck), and the empty session's time otherwise.

## The full set's fresh stage and its charge sessions

39 sessions, 62992 printed values compared, 0 differ.

| Run | Workers | Wall time (s) | Session seconds |
|---|---|---|---|
| before | 2 | 949 | 1892 |
| after | 2 | 747 | 1493 |

| Cell | Transients | Mean transient before (s) | After (s) | Empty session before (s) | After (s) | Start printed in session (s) | Rest of a point before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 7140 | 0.0305 | 0.0307 | not measured | not measured | 0.83 | 0.0038 | 0.0036 |
| sky130_fd_sc_hd__and2_2 | 680 | 0.0302 | 0.0434 | not measured | not measured | 0.55 | 0.0033 | 0.0037 |
| sky130_fd_sc_hd__fa_2 | 6120 | 0.1102 | 0.1252 | not measured | not measured | 0.95 | 0.0033 | 0.0035 |
| sky130_fd_sc_hd__inv_1 | 340 | 0.0073 | 0.0069 | not measured | not measured | 0.43 | 0.0023 | 0.0021 |
| sky130_fd_sc_hd__mux2i_4 | 2040 | 0.1066 | 0.0765 | not measured | not measured | 0.69 | 0.0037 | 0.0028 |
| sky130_fd_sc_hd__nor2_8 | 680 | 0.0972 | 0.0991 | not measured | not measured | 1.08 | 0.0038 | 0.0042 |
| sky130_fd_sc_hd__o211ai_2 | 2720 | 0.0434 | 0.0473 | not measured | not measured | 1.02 | 0.0036 | 0.0035 |
| sky130_fd_sc_hd__xnor2_1 | 1360 | 0.0360 | 0.0394 | not measured | not measured | 0.76 | 0.0034 | 0.0036 |

Both runs were `tools/deck_values.py run --set full --stage fresh --workers 2 --start-runs 0`, the older with `PYTHONPATH` at the sources of bb9df0d under `taskset -c 4,5` and the newer at those of 45a3b12 under `taskset -c 6,7`, at the same time, while other runs took the other four cores. The times are therefore those of a loaded machine, and only the values are the point of this section.

## The first shift session of each full-set cell

8 sessions, 51600 printed values compared, 0 differ.

| Run | Workers | Wall time (s) | Session seconds |
|---|---|---|---|
| before | 1 | 1449 | 1449 |
| after | 1 | 1313 | 1313 |

| Cell | Transients | Mean transient before (s) | After (s) | Empty session before (s) | After (s) | Start printed in session (s) | Rest of a point before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 5712 | 0.0263 | 0.0285 | not measured | not measured | 1.14 | 0.0030 | 0.0028 |
| sky130_fd_sc_hd__and2_2 | 544 | 0.0306 | 0.0275 | not measured | not measured | 0.50 | 0.0029 | 0.0026 |
| sky130_fd_sc_hd__fa_2 | 4896 | 0.1548 | 0.1428 | not measured | not measured | 0.87 | 0.0042 | 0.0037 |
| sky130_fd_sc_hd__inv_1 | 272 | 0.0084 | 0.0090 | not measured | not measured | 0.51 | 0.0023 | 0.0024 |
| sky130_fd_sc_hd__mux2i_4 | 1632 | 0.1089 | 0.1097 | not measured | not measured | 0.86 | 0.0039 | 0.0039 |
| sky130_fd_sc_hd__nor2_8 | 880 | 0.0960 | 0.0895 | not measured | not measured | 0.85 | 0.0038 | 0.0035 |
| sky130_fd_sc_hd__o211ai_2 | 2176 | 0.0507 | 0.0512 | not measured | not measured | 0.83 | 0.0038 | 0.0034 |
| sky130_fd_sc_hd__xnor2_1 | 1088 | 0.0289 | 0.0280 | not measured | not measured | 0.67 | 0.0029 | 0.0026 |

Both runs were `tools/deck_values.py run --set full --stage shift --first-block --workers 1 --start-runs 0`, the older under `taskset -c 2` and the newer under `taskset -c 3`, at the same time. Each session is the first block of the cell's first round: its grid points at dvth 0, 17.2, 34.3 and 51.5 mV at the deck's time step, and its held-out points at 0 and 51.5 mV at that step and at half of it. Every shift is the difference of two printed values of one session, so no shift differs either.

## Every session of the ci cells

33 sessions, 56091 printed values compared as printed, 0 differ.

The older build is that of `.ci/run` on a clean clone of bb9df0d under `taskset -c 0,1`, and the newer that of `make run` on a clean clone of 45a3b12 under `taskset -c 2,3` followed by `quill-derate check capacitance`, each with an empty result cache, so every session ran. Each session's printed values were compared as printed (`report --outputs`): the Id-Vg proof, the operating points at every input vector of the four cells, the nine fresh sessions, the eighteen aged sessions of every round and the capacitance sweep of nor2_8 pin A.

## Session start

| Cell | Before (s) | After (s) | After over before |
|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 11.32 | 0.50 | 0.044 |
| sky130_fd_sc_hd__and2_2 | 11.10 | 0.51 | 0.046 |
| sky130_fd_sc_hd__fa_2 | 11.18 | 0.77 | 0.069 |
| sky130_fd_sc_hd__inv_1 | 12.61 | 0.54 | 0.043 |
| sky130_fd_sc_hd__mux2i_4 | 11.27 | 0.74 | 0.065 |
| sky130_fd_sc_hd__nor2_8 | 12.37 | 0.86 | 0.069 |
| sky130_fd_sc_hd__o211ai_2 | 11.00 | 0.66 | 0.060 |
| sky130_fd_sc_hd__xnor2_1 | 12.22 | 0.61 | 0.050 |

Each cell's empty session (its first fresh session with no point and one operating point, written by `tools/deck_values.py empty --set full`) was run as a whole process with each deck in turn, five counted runs of each after one warm-up, pinned to one core, six cells at a time on six cores while other runs took the rest. The table gives the median wall time. The median CPU time was 9.98 to 10.79 s before and 0.45 to 0.70 s after, and the median of the paired ratios 0.046 to 0.074.

## Libraries and shift tables of the two ci runs

14 files compared byte by byte, 0 differ: `lib/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_17p2mV.lib`, `lib/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_25p8mV.lib`, `lib/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_34p3mV.lib`, `lib/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib`, `lib/factors/bti_17p2mV.lib`, `lib/factors/bti_25p8mV.lib`, `lib/factors/bti_34p3mV.lib`, `lib/factors/bti_51p5mV.lib`, `lib/fresh/tt.lib`, `lib/vectors/bti_17p2mV.lib`, `lib/vectors/bti_25p8mV.lib`, `lib/vectors/bti_34p3mV.lib`, `lib/vectors/bti_51p5mV.lib`, `shifts.json`.

The builds are those of the section on every session of the ci cells. The newer build's fresh library, vector library at 51.5 mV and aged library at 51.5 mV are also byte-identical to the committed samples (`samples/fresh/tt.lib`, `samples/vectors/bti_51p5mV.lib` and `samples/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib`).
