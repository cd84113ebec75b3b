# Runs of the full set

## Full set

Written by `quill-derate report --full-log` from the log of `quill-derate run --set full --workers 7 --review-points signoff/pending` of commit 6f6eb5f on the eight-core machine on 2026-12-21, with an empty cache and a .ci/run on two cores beside it for its first 22 minutes, and of `signoff run signoff/fresh.toml`, `signoff/vectors.toml` and `signoff/aged.toml` with `-D set=full` on its libraries as the same run of d9c9c61 wrote them again from its cache (0 sessions simulated, every library byte-identical), on 7 workers. The fresh sessions and the rounds of the direct-run grids of the 8 cells share one pool, and the rounds serve 63 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8, 4 for sky130_fd_sc_hd__xnor2_1, 4 for sky130_fd_sc_hd__and2_2, 24 for sky130_fd_sc_hd__a221oi_1, 14 for sky130_fd_sc_hd__o211ai_2, 8 for sky130_fd_sc_hd__fa_2, 6 for sky130_fd_sc_hd__mux2i_4).

| Stage | Sessions | Points | Transients |
|---|---|---|---|
| fresh | 39 | 10540 | 21080 |
| aged | 163 | 162804 | 325608 |
| validation | 63 | 29724 | 59448 |
| validation-worst | 47 | 12294 | 24588 |

312 of 312 sessions finished, 215362 of 215362 points, in 1.20 h of wall time, using 7.5 session-hours.

The run ended after 4430 s on 7 workers.

| Stage | Sessions | Points | Session seconds | Pool wall time (s) |
|---|---|---|---|---|
| aged | 163 | 162804 | 19135 | 3852 |
| fresh | 39 | 10540 | 1338 | 3852 |
| validation | 63 | 29724 | 4165 | 3852 |
| validation-worst | 47 | 12294 | 2270 | 338 |

Wall time of each step of the run:

| Step | Wall time (s) |
|---|---|
| idvg | 0.8 |
| stress | 5.2 |
| pool | 3852.1 |
| tables | 47.2 |
| vector libraries | 27.6 |
| aged libraries | 9.3 |
| ranking | 0.8 |
| set-up and summaries | 3.2 |
| validation | 483.5 |

Each pair (one timing group of one shared run) grows its own grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at 51.5 mV (`reports/pair-grids.md` gives the rule). Least, median and largest are over the cell's pairs; a round runs a cell's growing pairs together, and a session start is the time ngspice took before its first point.

| Cell | Pairs | Met | Least | Median | Largest | Grid points | Rounds | Sessions | Starts (s) | Mean start (s) | Worst share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 504 | 504 | 4 x 4 | 4 x 4 | 10 x 10 | 14683 | 6 | 80 | 79.9 | 1.00 | 1.00 |
| sky130_fd_sc_hd__and2_2 | 8 | 8 | 4 x 4 | 4 x 4 | 6 x 4 | 160 | 2 | 3 | 2.7 | 0.89 | 0.58 |
| sky130_fd_sc_hd__fa_2 | 144 | 144 | 4 x 4 | 4 x 4 | 6 x 4 | 2512 | 3 | 13 | 14.8 | 1.14 | 0.96 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 12 x 11 | 12 x 11 | 12 x 11 | 132 | 5 | 5 | 3.4 | 0.69 | 0.85 |
| sky130_fd_sc_hd__mux2i_4 | 36 | 36 | 4 x 4 | 4 x 4 | 9 x 9 | 1254 | 4 | 16 | 17.5 | 1.10 | 0.89 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 4 x 4 | 8 x 5 | 9 x 9 | 201 | 4 | 4 | 5.3 | 1.32 | 0.76 |
| sky130_fd_sc_hd__o211ai_2 | 112 | 112 | 4 x 4 | 6 x 6 | 8 x 8 | 4030 | 3 | 36 | 32.3 | 0.90 | 0.88 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 16 | 4 x 4 | 4 x 4 | 7 x 7 | 324 | 3 | 6 | 5.2 | 0.87 | 0.93 |

signoff fresh-full: PASS, 496 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` at 461.98 ps against 447.83 ps, 0.63 of its bound.

signoff vectors-full: PASS, 32832 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__a221oi_1__v00000/bti_51p5mV/delay/C1-Y@A1&!A2&B1&!B2/fall/between` at 27.53 ps against 29.05 ps, 0.76 of its bound.

signoff aged-full: PASS, with no arcs item (lock pass, logic pass, liberty pass, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass).

