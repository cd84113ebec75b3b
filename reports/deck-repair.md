# Deck repairs: values and times before and after

Made by runs on one eight-core machine on 2026-12-20 with the older deck of commit 67114c2 and the newer deck of commit 29c910b, whose deck is that of the final commit, each pair described under its section, and written by `tools/deck_values.py report`. Each pair of runs simulated the same sessions with the older deck (`alterparam` and `reset` at every point, every transient to its stop time) and the newer one (`alter`, and an early stop for delay transients), without the result cache. A value agrees when the printed digits are equal. A transient's time is ngspice's analysis time. The empty session is the same deck with no point and one operating point, timed as a whole process, and the rest of a point is a session's time less its start and its transients, over its points. The start is the one the session printed where every session printed one (the newer deck), and the empty session's time otherwise.

## The full set's fresh stage and its charge sessions

39 sessions, 42036 printed values compared, 7 differ. Only the newer deck prints e1, e2.

| Session | Point | Field | Before | After |
|---|---|---|---|---|
| sky130_fd_sc_hd__fa_2__groups_12_to_13 | 0/12/0.01/0.10128 | d1 | 4.96525e-10 | 4.96526e-10 |
| sky130_fd_sc_hd__fa_2__groups_14_to_15 | 0/14/0.01/0.172258 | t2 | 3.97911e-10 | 3.9791e-10 |
| sky130_fd_sc_hd__fa_2__groups_14_to_15 | 0/14/0.0151824/0.172258 | d1 | 7.41179e-10 | 7.4118e-10 |
| sky130_fd_sc_hd__fa_2__groups_14_to_15 | 0/14/0.0151824/0.172258 | d2 | 6.60786e-10 | 6.60785e-10 |
| sky130_fd_sc_hd__fa_2__groups_6_to_7 | 0/6/0.0230506/0.00144638 | t1 | 2.55048e-11 | 2.55049e-11 |
| sky130_fd_sc_hd__fa_2__groups_6_to_7 | 0/6/0.0349964/0.172258 | d1 | 7.57964e-10 | 7.57965e-10 |
| sky130_fd_sc_hd__fa_2__groups_8_to_9 | 0/9/0.0151824/0.0350118 | d2 | 3.10716e-10 | 3.10715e-10 |

| Run | Workers | Wall time (s) | Session seconds |
|---|---|---|---|
| before | 8 | 624 | 4136 |
| after | 8 | 161 | 1206 |

| Cell | Transients | Mean transient before (s) | After (s) | Empty session before (s) | After (s) | Start printed in session (s) | Rest of a point before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 7140 | 0.0491 | 0.0179 | 4.66 | 6.86 | 6.37 | 0.0990 | 0.0025 |
| sky130_fd_sc_hd__and2_2 | 680 | 0.0412 | 0.0173 | 4.32 | 6.70 | 6.02 | 0.0741 | 0.0020 |
| sky130_fd_sc_hd__fa_2 | 6120 | 0.1767 | 0.0850 | 4.98 | 7.42 | 6.55 | 0.2457 | 0.0029 |
| sky130_fd_sc_hd__inv_1 | 340 | 0.0209 | 0.0060 | 5.82 | 7.80 | 6.80 | 0.0364 | 0.0022 |
| sky130_fd_sc_hd__mux2i_4 | 2040 | 0.1778 | 0.0643 | 5.18 | 7.42 | 7.02 | 0.2618 | 0.0028 |
| sky130_fd_sc_hd__nor2_8 | 680 | 0.1644 | 0.0524 | 4.63 | 6.85 | 6.70 | 0.2408 | 0.0026 |
| sky130_fd_sc_hd__o211ai_2 | 2720 | 0.0779 | 0.0273 | 4.53 | 7.26 | 6.47 | 0.1342 | 0.0025 |
| sky130_fd_sc_hd__xnor2_1 | 1360 | 0.0473 | 0.0157 | 5.12 | 6.72 | 6.39 | 0.0899 | 0.0021 |

Both runs were `tools/deck_values.py run --set full --stage fresh --workers 8` with the machine otherwise idle, about an hour apart. The seven differing values are all fa_2 delays and transitions, and each moves by one unit in the sixth printed digit, 0.001 ps or less and at most 2 parts in a million. The cause is the load capacitor. The older deck set it through a `.param` that ngspice's parameter expansion substitutes, while the newer one gives the number itself with `alter`. A one-point fa_2 deck (arc 12 at 10 ps and 101.28 fF) prints d1 = 4.96525e-10 s with the load written as `{cl}` and 4.96526e-10 s with the same number written out, with or without the early stop, and the newer deck prints the same value whether the point runs alone or inside its block. The shift's repeatability r of the grid study's held-out delay values has a median of 0.001 ps (`reports/grid-study.md`), so each difference is within the median r and far inside the 1000 r floor above which %aging is judged. No charge differs. The empty sessions of the two runs differ by the machine's drift over that hour, not by the deck. Timed alternately as whole processes on one core each, five runs of each deck after a warm-up, the empty sessions of the ci cells took 7.33 s (inv_1), 7.33 s (nor2_8), 7.94 s (xnor2_1) and 7.07 s (and2_2) by the medians with the older deck, against 6.93 s, 7.19 s, 6.94 s and 7.10 s with the newer one. One fresh session of five cells was timed the same way, three runs of each deck after a warm-up, with five such pairs on five cores at once. The medians were 27.9 against 9.4 s (inv_1), 260.1 against 38.7 s (nor2_8), 98.5 against 18.3 s (xnor2_1 groups 0 and 1), 89.0 against 21.5 s (and2_2) and 278.4 against 49.8 s (fa_2 groups 0 and 1), a session at 0.15 to 0.34 of its time. The mean transient of those runs went from 0.0266 to 0.0058 s, 0.2194 to 0.0458 s, 0.0707 to 0.0161 s, 0.0645 to 0.0188 s and 0.2356 to 0.0656 s.

## The first shift session of inv_1, nor2_8 and fa_2, at dvth 0, 17.2, 34.3 and 51.5 mV

3 sessions, 7392 printed values compared, 0 differ. Only the newer deck prints e1, e2.

| Run | Workers | Wall time (s) | Session seconds |
|---|---|---|---|
| before | 3 | 455 | 958 |
| after | 3 | 99 | 183 |

| Cell | Transients | Mean transient before (s) | After (s) | Empty session before (s) | After (s) | Start printed in session (s) | Rest of a point before (s) | After (s) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_2 | 1232 | 0.2154 | 0.0749 | not measured | not measured | not measured | not measured | not measured |
| sky130_fd_sc_hd__inv_1 | 1232 | 0.0163 | 0.0056 | not measured | not measured | not measured | not measured | not measured |
| sky130_fd_sc_hd__nor2_8 | 1232 | 0.2102 | 0.0510 | not measured | not measured | not measured | not measured | not measured |

Both runs were `tools/deck_values.py run --set full --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nor2_8 sky130_fd_sc_hd__fa_2 --stage shift --first-block --workers 3` under `taskset -c 2-7`, while `.ci/run` of 67114c2 ran on cores 0 and 1, and the newer run overlapped the older one, so their times are not those of an idle machine. No empty session was timed for them. Every shift is the difference of two printed values of one session, so no shift differs either.

## Libraries and shift tables of the two CI runs on the ci cells

10 files compared byte by byte, 0 differ: `lib/factors/bti_17p2mV.lib`, `lib/factors/bti_25p8mV.lib`, `lib/factors/bti_34p3mV.lib`, `lib/factors/bti_51p5mV.lib`, `lib/fresh/tt.lib`, `lib/vectors/bti_17p2mV.lib`, `lib/vectors/bti_25p8mV.lib`, `lib/vectors/bti_34p3mV.lib`, `lib/vectors/bti_51p5mV.lib`, `shifts.json`.

The builds are those of `.ci/run` on clean clones of 67114c2 (cores 0 and 1) and 32404de (cores 2 and 3, the deck of 29c910b with its tests changed). They hold the fresh, factor and vector libraries of the ci cells at every level and the shift tables of every arc edge, shared run and level, so every shift of the ci cells, and every fresh table value and pin capacitance that the libraries hold, is the same to its last written digit.
