# Runs of the full set

## Full set

Written by `quill-derate report --full-log` from the log of `quill-derate run --set full --workers 8` of commit ec8040b on the eight-core machine on 2026-12-20, with an empty cache while unit tests and a reviewer's short scripts ran beside it (the run of 25a4ee8, with nothing beside it, took 1876 s to the vector libraries), and of `signoff run signoff/vectors.toml -D set=full` (293 s) and `signoff run signoff/aged.toml -D set=full` (41 s) on its build, after `quill-derate age` of b08966a had written its aged libraries again byte-identical, on 8 workers. The fresh sessions and the rounds of the direct-run grids of the 8 cells share one pool, and the rounds serve 63 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8, 4 for sky130_fd_sc_hd__xnor2_1, 4 for sky130_fd_sc_hd__and2_2, 24 for sky130_fd_sc_hd__a221oi_1, 14 for sky130_fd_sc_hd__o211ai_2, 8 for sky130_fd_sc_hd__fa_2, 6 for sky130_fd_sc_hd__mux2i_4).

| Stage | Sessions | Points | Transients |
|---|---|---|---|
| fresh | 39 | 10540 | 21080 |
| aged | 163 | 162804 | 325608 |

202 of 202 sessions finished, 173344 of 173344 points, in 0.54 h of wall time, using 3.8 session-hours.

The run ended after 2045 s on 8 workers.

| Stage | Sessions | Points | Session seconds | Pool wall time (s) |
|---|---|---|---|---|
| aged | 163 | 162804 | 12644 | 1946 |
| fresh | 39 | 10540 | 1036 | 1946 |

Wall time of each step of the run:

| Step | Wall time (s) |
|---|---|
| idvg | 7.4 |
| stress | 56.5 |
| pool | 1945.6 |
| tables | 17.5 |
| vector libraries | 12.0 |
| aged libraries | 4.8 |
| ranking | 0.6 |

Each pair (one timing group of one shared run) grows its own grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at 51.5 mV (`reports/pair-grids.md` gives the rule). Least, median and largest are over the cell's pairs; a round runs a cell's growing pairs together, and a session start is the time ngspice took before its first point.

| Cell | Pairs | Met | Least | Median | Largest | Grid points | Rounds | Sessions | Starts (s) | Mean start (s) | Worst share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 504 | 504 | 4 x 4 | 4 x 4 | 10 x 10 | 14683 | 6 | 80 | 505.9 | 6.32 | 1.00 |
| sky130_fd_sc_hd__and2_2 | 8 | 8 | 4 x 4 | 4 x 4 | 6 x 4 | 160 | 2 | 3 | 18.9 | 6.30 | 0.58 |
| sky130_fd_sc_hd__fa_2 | 144 | 144 | 4 x 4 | 4 x 4 | 6 x 4 | 2512 | 3 | 13 | 87.5 | 6.73 | 0.96 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 12 x 11 | 12 x 11 | 12 x 11 | 132 | 5 | 5 | 29.3 | 5.87 | 0.85 |
| sky130_fd_sc_hd__mux2i_4 | 36 | 36 | 4 x 4 | 4 x 4 | 9 x 9 | 1254 | 4 | 16 | 107.5 | 6.72 | 0.89 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 4 x 4 | 8 x 5 | 9 x 9 | 201 | 4 | 4 | 28.7 | 7.17 | 0.76 |
| sky130_fd_sc_hd__o211ai_2 | 112 | 112 | 4 x 4 | 6 x 6 | 8 x 8 | 4030 | 3 | 36 | 228.7 | 6.35 | 0.88 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 16 | 4 x 4 | 4 x 4 | 7 x 7 | 324 | 3 | 6 | 40.8 | 6.79 | 0.93 |

signoff vectors-full: PASS, 32832 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__nor2_8__v01/bti_34p3mV/delay/B-Y@!A/fall/between` at 1.84 ps against 3.38 ps, 0.77 of its bound.

signoff aged-full: OPEN, with no arcs item (lock n/a, logic open, liberty pass, arcs n/a, reference n/a, spec n/a, rebuilt n/a, goals n/a, faults pass).

