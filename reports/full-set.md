# Runs of the full set

## Full set

Written by `quill-derate report --full-log` from the log of `quill-derate run --set full --workers 8 --review-points signoff/pending` of commit 5fd46a3 on the eight-core machine on 2026-12-21, with an empty cache and no other run beside it after its first minute; with that run's summary, and of `signoff run signoff/fresh.toml`, `signoff/vectors.toml` and `signoff/aged.toml` with `-D set=full` on six cores on its libraries, from a checkout of cb1ca38, whose method is that of 5fd46a3, on 8 workers. The fresh sessions and the rounds of the direct-run grids of the 9 cells share one pool, and the rounds serve 65 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8, 4 for sky130_fd_sc_hd__xnor2_1, 4 for sky130_fd_sc_hd__and2_2, 2 for sky130_fd_sc_hd__buf_1, 24 for sky130_fd_sc_hd__a221oi_1, 14 for sky130_fd_sc_hd__o211ai_2, 8 for sky130_fd_sc_hd__fa_2, 6 for sky130_fd_sc_hd__mux2i_4).

| Stage | Sessions | Points | Transients |
|---|---|---|---|
| fresh | 72 | 28854 | 57708 |
| aged | 125 | 94203 | 188406 |
| validation | 65 | 29778 | 59556 |
| fresh-rows-fresh-0 | 6 | 1281 | 2562 |
| fresh-rows-fresh-1 | 4 | 249 | 498 |
| fresh-rows-fresh-2 | 2 | 137 | 274 |
| fresh-rows-aging-0 | 6 | 1728 | 3456 |
| fresh-rows-aging-1 | 5 | 1122 | 2244 |
| fresh-rows-aging-2 | 3 | 771 | 1542 |
| fresh-rows-aging-3 | 1 | 66 | 132 |
| validation-worst | 37 | 11646 | 23292 |

326 of 326 sessions finished, 169835 of 169835 points, in 0.64 h of wall time, using 4.0 session-hours.

The run ended after 2388 s on 8 workers.

| Stage | Sessions | Points | Session seconds | Pool wall time (s) |
|---|---|---|---|---|
| aged | 125 | 94203 | 7783 | 1778 |
| fresh | 72 | 28854 | 1827 | 1778 |
| fresh-rows-aging-0 | 6 | 1728 | 188 | 58 |
| fresh-rows-aging-1 | 5 | 1122 | 114 | 36 |
| fresh-rows-aging-2 | 3 | 771 | 64 | 35 |
| fresh-rows-aging-3 | 1 | 66 | 10 | 10 |
| fresh-rows-fresh-0 | 6 | 1281 | 165 | 61 |
| fresh-rows-fresh-1 | 4 | 249 | 19 | 10 |
| fresh-rows-fresh-2 | 2 | 137 | 5 | 4 |
| validation | 65 | 29778 | 2690 | 1778 |
| validation-worst | 37 | 11646 | 1677 | 218 |

Wall time of each step of the run:

| Step | Wall time (s) |
|---|---|
| idvg | 0.3 |
| stress | 3.3 |
| pool | 1777.9 |
| tables | 268.1 |
| vector libraries | 18.3 |
| aged libraries | 5.9 |
| ranking | 0.3 |
| set-up and summaries | 1.8 |
| validation | 312.6 |

Each pair (one timing group of one shared run) belongs to a run class, the pairs of its timing group whose shifts agree on every device that does not stay off through the group. The class's first run grows one grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at 51.5 mV (`reports/pair-grids.md` gives the rule), and every member takes its shift tables. Least, median and largest are over the cell's grown grids. A round runs a cell's growing grids together, and a session start is the time ngspice took before its first point. Points and session seconds are those of the cell's rounds.

| Cell | Pairs | Classes | Met | Least | Median | Largest | Grid points | Rounds | Sessions | Points | Session seconds | Starts (s) | Mean start (s) | Worst share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 504 | 232 | 232 | 4 x 4 | 4 x 4 | 10 x 10 | 7413 | 6 | 66 | 55011 | 2551 | 28.3 | 0.43 | 1.00 |
| sky130_fd_sc_hd__and2_2 | 8 | 6 | 6 | 4 x 4 | 4 x 4 | 6 x 4 | 112 | 2 | 3 | 816 | 56 | 1.5 | 0.50 | 0.58 |
| sky130_fd_sc_hd__buf_1 | 2 | 2 | 2 | 4 x 4 | 4 x 4 | 5 x 4 | 36 | 2 | 2 | 284 | 10 | 0.8 | 0.41 | 0.67 |
| sky130_fd_sc_hd__fa_2 | 144 | 139 | 139 | 4 x 4 | 4 x 4 | 6 x 4 | 2420 | 3 | 13 | 14652 | 2807 | 7.3 | 0.56 | 0.96 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 12 x 11 | 12 x 11 | 12 x 11 | 132 | 5 | 5 | 1844 | 34 | 1.5 | 0.31 | 0.85 |
| sky130_fd_sc_hd__mux2i_4 | 36 | 28 | 28 | 4 x 4 | 4 x 4 | 9 x 9 | 1018 | 4 | 14 | 9128 | 1376 | 7.5 | 0.53 | 0.89 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 4 | 4 x 4 | 8 x 5 | 9 x 9 | 201 | 4 | 4 | 2236 | 329 | 2.4 | 0.59 | 0.76 |
| sky130_fd_sc_hd__o211ai_2 | 112 | 28 | 28 | 4 x 4 | 4 x 4 | 8 x 8 | 934 | 3 | 12 | 7870 | 513 | 5.5 | 0.46 | 0.88 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 15 | 15 | 4 x 4 | 4 x 4 | 7 x 7 | 304 | 3 | 6 | 2362 | 107 | 2.9 | 0.49 | 0.93 |

signoff fresh-full: PASS, 496 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between` at 461.98 ps against 447.83 ps, 0.63 of its bound.

signoff vectors-full: PASS, 31936 delay and slew items of its arcs check, the worst `sky130_fd_sc_hd__fa_2__v011/bti_51p5mV/delay/CIN-SUM@!A&B/rise` at 503.81 ps against 485.39 ps, 0.76 of its bound.

signoff aged-full: PASS, with no arcs item (lock pass, logic pass, liberty pass, arcs n/a, reference n/a, spec pass, rebuilt n/a, goals n/a, faults pass).

