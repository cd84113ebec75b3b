# Ranking against inv_1

## ci set

Written by `quill-derate rank` from the aged libraries of the `.ci/run` of 5d64c84 from a clean clone on two cores (taskset -c 0,1) with an empty cache, beside a full run on the other cores, on 2026-12-21. A cell's %aging pools every arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid (kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts interpolated in dVth between 17.2 and 34.3 mV.

### 17.2 mV

No ranking at 17.2 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 25.8 mV

No ranking at 25.8 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 34.3 mV

No ranking at 34.3 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 51.5 mV

No ranking at 51.5 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### Cells left out

An aged library leaves a cell out whole when one of its timing groups has no model that meets its bound. Each cell below stands on the pending list, is not ranked at its level and is given with the reasons of build/omitted.txt.

| Level (mV) | Cell | Reasons |
|---|---|---|
| 17.2 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 17.2 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 17.2 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 25.8 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 25.8 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 25.8 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 34.3 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 34.3 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 34.3 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 51.5 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 51.5 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 51.5 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |

No histogram is drawn, because the aged library at 51.5 mV leaves out sky130_fd_sc_hd__inv_1 (listed) and that level has no ranking.


## full set

Written by `quill-derate rank` from the aged libraries of `quill-derate run --set full --workers 6` of 1d34291 on 2026-12-21 (4574 s, beside a ci run with its signoff and a .ci/run on the other two cores). A cell's %aging pools every arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid (kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts interpolated in dVth between 17.2 and 34.3 mV.

### 17.2 mV

| Rank | Cell | Arc edges | %aging | Ratio to inv_1 | inv_1 |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__nor2_8 | 4 | 2.428 | 1.381 | underestimates |
| 2 | sky130_fd_sc_hd__a221oi_1 | 42 | 2.386 | 1.357 | underestimates |
| 3 | sky130_fd_sc_hd__mux2i_4 | 12 | 2.149 | 1.222 | underestimates |
| 4 | sky130_fd_sc_hd__xnor2_1 | 8 | 2.093 | 1.191 | underestimates |
| 5 | sky130_fd_sc_hd__buf_1 | 2 | 2.046 | 1.164 | underestimates |
| 6 | sky130_fd_sc_hd__fa_2 | 36 | 1.885 | 1.072 | underestimates |
| 7 | sky130_fd_sc_hd__and2_2 | 4 | 1.833 | 1.043 | underestimates |
| 8 | sky130_fd_sc_hd__inv_1 | 2 | 1.758 | 1.000 | matches |
| 9 | sky130_fd_sc_hd__o211ai_2 | 16 | 1.749 | 0.995 | overestimates |

Single-cell %aging runs from 1.749 % (sky130_fd_sc_hd__o211ai_2) to 2.428 % (sky130_fd_sc_hd__nor2_8), a spread of 0.679 pp.

### 25.8 mV

| Rank | Cell | Arc edges | %aging | Ratio to inv_1 | inv_1 |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__nor2_8 | 4 | 3.693 | 1.382 | underestimates |
| 2 | sky130_fd_sc_hd__a221oi_1 | 42 | 3.631 | 1.359 | underestimates |
| 3 | sky130_fd_sc_hd__mux2i_4 | 12 | 3.265 | 1.222 | underestimates |
| 4 | sky130_fd_sc_hd__xnor2_1 | 8 | 3.180 | 1.190 | underestimates |
| 5 | sky130_fd_sc_hd__buf_1 | 2 | 3.112 | 1.165 | underestimates |
| 6 | sky130_fd_sc_hd__fa_2 | 36 | 2.866 | 1.073 | underestimates |
| 7 | sky130_fd_sc_hd__and2_2 | 4 | 2.783 | 1.042 | underestimates |
| 8 | sky130_fd_sc_hd__inv_1 | 2 | 2.671 | 1.000 | matches |
| 9 | sky130_fd_sc_hd__o211ai_2 | 16 | 2.651 | 0.992 | overestimates |

Single-cell %aging runs from 2.651 % (sky130_fd_sc_hd__o211ai_2) to 3.693 % (sky130_fd_sc_hd__nor2_8), a spread of 1.042 pp.

### 34.3 mV

| Rank | Cell | Arc edges | %aging | Ratio to inv_1 | inv_1 |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__nor2_8 | 4 | 4.943 | 1.383 | underestimates |
| 2 | sky130_fd_sc_hd__a221oi_1 | 42 | 4.861 | 1.360 | underestimates |
| 3 | sky130_fd_sc_hd__mux2i_4 | 12 | 4.369 | 1.222 | underestimates |
| 4 | sky130_fd_sc_hd__xnor2_1 | 8 | 4.254 | 1.190 | underestimates |
| 5 | sky130_fd_sc_hd__buf_1 | 2 | 4.165 | 1.165 | underestimates |
| 6 | sky130_fd_sc_hd__fa_2 | 36 | 3.836 | 1.073 | underestimates |
| 7 | sky130_fd_sc_hd__and2_2 | 4 | 3.722 | 1.041 | underestimates |
| 8 | sky130_fd_sc_hd__inv_1 | 2 | 3.574 | 1.000 | matches |
| 9 | sky130_fd_sc_hd__o211ai_2 | 16 | 3.543 | 0.991 | overestimates |

Single-cell %aging runs from 3.543 % (sky130_fd_sc_hd__o211ai_2) to 4.943 % (sky130_fd_sc_hd__nor2_8), a spread of 1.400 pp.

### 51.5 mV

| Rank | Cell | Arc edges | %aging | Ratio to inv_1 | inv_1 |
|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__nor2_8 | 4 | 7.581 | 1.385 | underestimates |
| 2 | sky130_fd_sc_hd__a221oi_1 | 42 | 7.461 | 1.363 | underestimates |
| 3 | sky130_fd_sc_hd__mux2i_4 | 12 | 6.691 | 1.222 | underestimates |
| 4 | sky130_fd_sc_hd__xnor2_1 | 8 | 6.510 | 1.189 | underestimates |
| 5 | sky130_fd_sc_hd__buf_1 | 2 | 6.385 | 1.166 | underestimates |
| 6 | sky130_fd_sc_hd__fa_2 | 36 | 5.878 | 1.074 | underestimates |
| 7 | sky130_fd_sc_hd__and2_2 | 4 | 5.692 | 1.040 | underestimates |
| 8 | sky130_fd_sc_hd__inv_1 | 2 | 5.475 | 1.000 | matches |
| 9 | sky130_fd_sc_hd__o211ai_2 | 16 | 5.406 | 0.987 | overestimates |

Single-cell %aging runs from 5.406 % (sky130_fd_sc_hd__o211ai_2) to 7.581 % (sky130_fd_sc_hd__nor2_8), a spread of 2.175 pp.

![arc-edge %aging per cell at 51.5 mV](ranking-full.png)

`ranking-full.png` holds the histogram of arc-edge %aging per cell at 51.5 mV, with inv_1's pooled figure marked.

The run took 4574 s on 6 workers.

| Stage | Wall time (s) |
|---|---|
| idvg | 0.8 |
| stress | 4.7 |
| pool | 4033.2 |
| tables | 30.9 |
| vector libraries | 16.2 |
| aged libraries | 9.1 |
| ranking | 0.9 |
| set-up and summaries | 3.0 |
| validation | 474.9 |

