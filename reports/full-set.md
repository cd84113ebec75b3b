# Runs of the full set

## Full set

Written by `quill-derate report --full-log` from the log of `quill-derate run --set full --workers 6 --review-points signoff/pending` of commit 8f9c58b on the eight-core machine on 2026-12-21, with an empty cache and a ci run and a `.ci/run` of two workers each beside it for parts of its first 36 minutes; with that run's summary, and of `signoff run signoff/fresh.toml`, `signoff/vectors.toml` and `signoff/aged.toml` with `-D set=full` on six cores on the libraries that 5a7d3fb wrote again from its cache (no session simulated), which are byte for byte those of the run, on 6 workers. The fresh sessions and the rounds of the direct-run grids of the 9 cells share one pool, and the rounds serve 65 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8, 4 for sky130_fd_sc_hd__xnor2_1, 4 for sky130_fd_sc_hd__and2_2, 2 for sky130_fd_sc_hd__buf_1, 24 for sky130_fd_sc_hd__a221oi_1, 14 for sky130_fd_sc_hd__o211ai_2, 8 for sky130_fd_sc_hd__fa_2, 6 for sky130_fd_sc_hd__mux2i_4).

| Stage | Sessions | Points | Transients |
|---|---|---|---|
| fresh | 72 | 28854 | 57708 |
| aged | 165 | 163088 | 326176 |
| validation | 65 | 29778 | 59556 |
| fresh-rows-fresh-0 | 6 | 1281 | 2562 |
| fresh-rows-fresh-1 | 4 | 249 | 498 |
| fresh-rows-fresh-2 | 2 | 137 | 274 |
| fresh-rows-aging-0 | 6 | 1728 | 3456 |
| fresh-rows-aging-1 | 5 | 1046 | 2092 |
| fresh-rows-aging-2 | 3 | 771 | 1542 |
| fresh-rows-aging-3 | 1 | 66 | 132 |
| validation-worst | 49 | 12402 | 24804 |

378 of 378 sessions finished, 239400 of 239400 points, in 1.03 h of wall time, using 5.5 session-hours.

The run ended after 3782 s on 6 workers.

| Stage | Sessions | Points | Session seconds | Pool wall time (s) |
|---|---|---|---|---|
| aged | 165 | 163088 | 12132 | 3063 |
| fresh | 72 | 28854 | 2123 | 3063 |
| fresh-rows-aging-0 | 6 | 1728 | 206 | 62 |
| fresh-rows-aging-1 | 5 | 1046 | 120 | 37 |
| fresh-rows-aging-2 | 3 | 771 | 57 | 30 |
| fresh-rows-aging-3 | 1 | 66 | 10 | 10 |
| fresh-rows-fresh-0 | 6 | 1281 | 164 | 62 |
| fresh-rows-fresh-1 | 4 | 249 | 20 | 9 |
| fresh-rows-fresh-2 | 2 | 137 | 5 | 4 |
| validation | 65 | 29778 | 3132 | 3063 |
| validation-worst | 49 | 12402 | 1739 | 297 |

Wall time of each step of the run:

| Step | Wall time (s) |
|---|---|
| idvg | 0.8 |
| stress | 3.9 |
| pool | 3063.3 |
| tables | 301.2 |
| vector libraries | 17.7 |
| aged libraries | 4.0 |
| ranking | 0.2 |
| set-up and summaries | 1.8 |
| validation | 388.8 |

Each pair (one timing group of one shared run) grows its own grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at 51.5 mV (`reports/pair-grids.md` gives the rule). Least, median and largest are over the cell's pairs; a round runs a cell's growing pairs together, and a session start is the time ngspice took before its first point.

| Cell | Pairs | Met | Least | Median | Largest | Grid points | Rounds | Sessions | Starts (s) | Mean start (s) | Worst share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 504 | 504 | 4 x 4 | 4 x 4 | 10 x 10 | 14683 | 6 | 80 | 44.1 | 0.55 | 1.00 |
| sky130_fd_sc_hd__and2_2 | 8 | 8 | 4 x 4 | 4 x 4 | 6 x 4 | 160 | 2 | 3 | 1.2 | 0.40 | 0.58 |
| sky130_fd_sc_hd__buf_1 | 2 | 2 | 4 x 4 | 4 x 4 | 5 x 4 | 36 | 2 | 2 | 0.7 | 0.34 | 0.67 |
| sky130_fd_sc_hd__fa_2 | 144 | 144 | 4 x 4 | 4 x 4 | 6 x 4 | 2512 | 3 | 13 | 7.9 | 0.61 | 0.96 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 12 x 11 | 12 x 11 | 12 x 11 | 132 | 5 | 5 | 1.7 | 0.33 | 0.85 |
| sky130_fd_sc_hd__mux2i_4 | 36 | 36 | 4 x 4 | 4 x 4 | 9 x 9 | 1254 | 4 | 16 | 8.7 | 0.54 | 0.89 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 4 x 4 | 8 x 5 | 9 x 9 | 201 | 4 | 4 | 2.0 | 0.50 | 0.76 |
| sky130_fd_sc_hd__o211ai_2 | 112 | 112 | 4 x 4 | 6 x 6 | 8 x 8 | 4030 | 3 | 36 | 16.7 | 0.46 | 0.88 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 16 | 4 x 4 | 4 x 4 | 7 x 7 | 324 | 3 | 6 | 2.3 | 0.39 | 0.93 |

signoff fresh-full: PASS, 496 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` at 461.98 ps against 447.83 ps, 0.63 of its bound.

signoff vectors-full: PASS, 31936 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__fa_2__v011/bti_51p5mV/delay/CIN-SUM@!A&B/rise` at 503.81 ps against 485.39 ps, 0.76 of its bound.

signoff aged-full: PASS, with no arcs item (lock pass, logic pass, liberty pass, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass).

