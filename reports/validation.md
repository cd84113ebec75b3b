# Validation of the aged tables

The scaled aged tables are judged against direct aged runs at levels and points from which no table was made. The levels are 8.6, 25.8 and 42.9 mV, between and below the written levels 17.2, 34.3 and 51.5 mV, and the nine points of a cell lie at the geometric midpoints of the kit's intervals 1-2, 3-4 and 6-7 in slew and in load. The ci set judges every arc edge and vector at 8.6, 25.8 and 42.9 mV and each arc edge's worst vector at 17.2, 34.3 and 51.5 mV. The full set judges every arc edge and vector at 25.8 mV and each arc edge's worst vector at 8.6, 17.2, 34.3, 42.9 and 51.5 mV. A worst vector is the one that the aged libraries' rule takes at that level from the vector libraries, and the vector libraries at the levels that have no written library are written under `build/validation` for this step only. Each review point of the pending list (a `quill:point` row) whose cell is in the set is run on every arc from its pin at 25.8 and 51.5 mV. The tables are read as OpenSTA reads them, bilinear on the written grid.

A delay or transition read from the tables must lie within 5 % of the direct aged value or within 2 ps, whichever is larger, and its bound ratio is its error over that bound. Where the direct fresh delay is at least its floor, the %aging of the tables must also lie within 1 pp of the direct runs' %aging. The floor is 1000 r, where r is the point's own repeatability, the difference of the shift between the deck's time step and half of it. A point under its floor is judged on the delay and transition bound alone. The 1 pp is split into three parts, and the tables below give each part of a point in pp with its share of its budget in parentheses. The shift and grid parts keep their sign, and their sum is the tables' %aging less the direct runs'.

| Part | Budget (pp) | Formed from |
|---|---|---|
| shift | 0.4 | the interpolated shift less the direct shift, over the direct fresh delay |
| grid | 0.4 | the tables' %aging less that of the direct fresh delay with the interpolated shift |
| measurement | 0.2 | 2r over the direct fresh delay |

## ci set

Made by the .ci/run of 6060d19 on a clean clone on two cores (taskset -c 0,1) with an empty HOME on 2026-12-21, beside a signoff of the full set on the other six cores.

The run judged every one of its 2486 points.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 8.6 | every vector | 144 | 4 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.040 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.041 (0.10) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 18.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 3 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.084 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.086 (0.21) | 0.001 (0.00) | 0.001 (0.00) | 0.0 | 34.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.128 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.130 (0.32) | 0.002 (0.01) | 0.000 (0.00) | 0.0 | 47.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 3 | 0.290 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.175 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.178 (0.44) | 0.003 (0.01) | 0.002 (0.01) | 0.0 | 60.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | every vector | 144 | 4 | 0.289 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.217 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.221 (0.55) | 0.004 (0.01) | 0.000 (0.00) | 0.0 | 82.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 3 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.264 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.268 (0.67) | 0.004 (0.01) | 0.001 (0.00) | 0.0 | 104.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 8.6 | every vector | 36 | 2 | 0.354 | v0 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.036 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.008 (0.02) | 0.044 (0.11) | 0.002 (0.01) | 0.0 | 31.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 17.2 | worst vectors | 18 | 2 | 0.354 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.071 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.018 (0.04) | 0.089 (0.22) | 0.006 (0.03) | 0.0 | 65.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 25.8 | every vector | 36 | 2 | 0.355 | v0 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.122 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.009 (0.02) | 0.131 (0.33) | 0.001 (0.01) | 0.0 | 67.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 34.3 | worst vectors | 18 | 2 | 0.350 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.168 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.005 (0.01) | 0.173 (0.43) | 0.006 (0.03) | 0.0 | 81.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 42.9 | every vector | 36 | 2 | 0.355 | v0 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.229 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | 0.012 (0.03) | 0.217 (0.54) | 0.004 (0.02) | 0.0 | 90.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 51.5 | worst vectors | 18 | 2 | 0.349 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.274 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | 0.012 (0.03) | 0.262 (0.65) | 0.001 (0.00) | 0.0 | 93.0 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | 8.6 | every vector | 36 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.021 | v0 A-Y/always cell_rise, 80.67 ps, 0.8171 fF | 0.021 (0.05) | 0.000 (0.00) | 0.028 (0.14) | 0.0 | 20.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 17.2 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.040 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.040 (0.10) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 30.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 25.8 | every vector | 36 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.049 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.049 (0.12) | 0.000 (0.00) | 0.004 (0.02) | 0.0 | 27.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 34.3 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.074 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.074 (0.18) | 0.000 (0.00) | 0.003 (0.02) | 0.0 | 43.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 42.9 | every vector | 36 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.080 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.080 (0.20) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 53.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 51.5 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.107 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.107 (0.27) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 62.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 8.6 | every vector | 144 | 4 | 0.191 | v00 B-Y/!A fall_transition, 15.18 ps, 8.374 fF | 0.346 | v00 B-Y/!A cell_fall, 988 ps, 8.374 fF | 0.346 (0.86) | 0.000 (0.00) | 0.009 (0.05) | 0.0 | 30.0 | 4 | 0 |
| sky130_fd_sc_hd__nor2_8 | 17.2 | worst vectors | 36 | 2 | 0.191 | v10 B-Y/!A fall_transition, 15.18 ps, 8.374 fF | 0.057 | v00 B-Y/!A cell_rise, 988 ps, 246.5 fF | -0.057 (0.14) | 0.000 (0.00) | 0.001 (0.00) | 0.0 | 38.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 25.8 | every vector | 144 | 4 | 0.194 | v00 A-Y/!B fall_transition, 15.18 ps, 8.374 fF | 0.499 | v00 B-Y/!A cell_fall, 988 ps, 8.374 fF | 0.499 (1.25) | 0.000 (0.00) | 0.009 (0.05) | 0.0 | 47.0 | 4 | 0 |
| sky130_fd_sc_hd__nor2_8 | 34.3 | worst vectors | 36 | 2 | 0.207 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.117 | v00 A-Y/!B cell_rise, 80.67 ps, 0.8786 fF | 0.112 (0.28) | 0.004 (0.01) | 0.006 (0.03) | 0.0 | 46.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 42.9 | every vector | 144 | 4 | 0.215 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.652 | v00 B-Y/!A cell_fall, 988 ps, 8.374 fF | 0.652 (1.63) | 0.000 (0.00) | 0.010 (0.05) | 0.0 | 122.0 | 4 | 0 |
| sky130_fd_sc_hd__nor2_8 | 51.5 | worst vectors | 36 | 2 | 0.201 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.250 | v00 A-Y/!B cell_rise, 80.67 ps, 0.8786 fF | 0.243 (0.61) | 0.007 (0.02) | 0.014 (0.07) | 0.0 | 106.0 | 1 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8.6 | every vector | 288 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.118 | v10 B-Y/A cell_rise, 988 ps, 0.7544 fF | 0.120 (0.30) | -0.002 (0.00) | 0.003 (0.02) | 0.0 | 82.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 17.2 | worst vectors | 72 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.108 | v10 B-Y/A cell_fall, 80.67 ps, 0.7544 fF | 0.049 (0.12) | 0.060 (0.15) | 0.030 (0.15) | 0.0 | 129.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 25.8 | every vector | 288 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.289 | v00 B-Y/A cell_rise, 988 ps, 0.7544 fF | 0.295 (0.74) | -0.006 (0.01) | 0.005 (0.03) | 0.0 | 206.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 34.3 | worst vectors | 72 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.205 | v01 A-Y/B cell_fall, 80.67 ps, 0.7544 fF | 0.114 (0.29) | 0.091 (0.23) | 0.001 (0.00) | 0.0 | 233.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 42.9 | every vector | 288 | 4 | 0.362 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.431 | v10 B-Y/A cell_rise, 988 ps, 0.7544 fF | 0.440 (1.10) | -0.009 (0.02) | 0.005 (0.03) | 0.0 | 296.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 51.5 | worst vectors | 72 | 4 | 0.364 | v11 B-Y/A cell_rise, 80.67 ps, 0.7544 fF | 0.313 | v01 A-Y/B cell_fall, 80.67 ps, 0.7544 fF | 0.178 (0.45) | 0.135 (0.34) | 0.006 (0.03) | 0.0 | 329.0 | 0 | 0 |

### %aging refinement of the written grids

Once the shift tables exist, a midpoint joins a timing group's written grid where the %aging read from its tables misses the midpoint's own by more than 0.4 pp at any shared run and direct level. Grid points are summed over the cell's timing groups.

| Cell | Timing groups | Grown | Coordinates added | Grid points before | Grid points after | Largest grid |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 0 | 126 | 126 | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | 1 | 0 | 0 | 63 | 63 | 9 x 7 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 143 | 156 | 12 x 13 |
| sky130_fd_sc_hd__nor2_8 | 2 | 2 | 2 | 253 | 276 | 12 x 12 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 1 | 2 | 317 | 339 | 11 x 13 |

### Review points

A review point is met when every arc from its pin meets both bounds at every level.

| Point | Level (mV) | Arcs | State | Worst bound ratio | At | Worst %aging error (pp) | At |
|---|---|---|---|---|---|---|---|
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 25.8 | 1 | missed | 0.459 | B-Y/!A cell_fall | 1.676 | B-Y/!A cell_fall |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 51.5 | 1 | missed | 0.486 | B-Y/!A cell_fall | 3.444 | B-Y/!A cell_fall |

### Review rows not run

The cells of these review rows are not in the set, so they were not run:

- quill:point:o211ai_2-v1000-C1-fall-1089p7ps-1p214fF

### Misses left out of the written libraries

No point of the fixed set missed, so the run left nothing out of the written libraries.

## full set

Made by `quill-derate run --set full --workers 6` of 1d34291 on 2026-12-21 (4574 s, beside a ci run with its signoff and a .ci/run on the other two cores).

The run judged every one of its 24182 points.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 8.6 | worst vectors | 378 | 16 | 0.455 | v01011 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.087 | v00000 C1-Y/!A1&A2&!B1&!B2 cell_rise, 80.67 ps, 0.7397 fF | 0.087 (0.22) | 0.000 (0.00) | 0.010 (0.05) | 0.0 | 68.0 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 17.2 | worst vectors | 378 | 16 | 0.455 | v01011 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.138 | v00000 C1-Y/!A1&A2&!B1&!B2 cell_rise, 80.67 ps, 0.7397 fF | 0.138 (0.34) | 0.000 (0.00) | 0.008 (0.04) | 0.0 | 90.0 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 25.8 | every vector | 12096 | 32 | 0.457 | v01010 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.618 | v01011 C1-Y/!A1&A2&!B1&B2 cell_fall, 988 ps, 0.7397 fF | 0.618 (1.54) | 0.000 (0.00) | 0.000 (0.00) | 0.0 | 141.0 | 45 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 34.3 | worst vectors | 378 | 17 | 0.455 | v01011 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.270 | v00000 C1-Y/!A1&!A2&!B1&!B2 cell_rise, 80.67 ps, 0.7397 fF | 0.270 (0.68) | 0.000 (0.00) | 0.010 (0.05) | 0.0 | 160.0 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 42.9 | worst vectors | 378 | 16 | 0.455 | v11011 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.353 | v00000 C1-Y/!A1&!A2&!B1&!B2 cell_rise, 80.67 ps, 0.7397 fF | 0.353 (0.88) | 0.000 (0.00) | 0.005 (0.02) | 0.0 | 185.0 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 51.5 | worst vectors | 378 | 15 | 0.455 | v11011 C1-Y/A1&!A2&B1&!B2 cell_fall, 988 ps, 37.14 fF | 0.405 | v00000 C1-Y/!A1&!A2&!B1&!B2 cell_rise, 80.67 ps, 0.7397 fF | 0.405 (1.01) | 0.000 (0.00) | 0.014 (0.07) | 0.0 | 227.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 8.6 | worst vectors | 36 | 3 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.040 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.041 (0.10) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 18.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 3 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.084 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.086 (0.21) | 0.001 (0.00) | 0.001 (0.00) | 0.0 | 34.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.128 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.130 (0.32) | 0.002 (0.01) | 0.000 (0.00) | 0.0 | 47.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 3 | 0.290 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.175 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.178 (0.44) | 0.003 (0.01) | 0.002 (0.01) | 0.0 | 60.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | worst vectors | 36 | 3 | 0.289 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.217 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.221 (0.55) | 0.004 (0.01) | 0.000 (0.00) | 0.0 | 81.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 3 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.264 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.268 (0.67) | 0.004 (0.01) | 0.001 (0.00) | 0.0 | 104.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 8.6 | worst vectors | 18 | 2 | 0.354 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.036 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.008 (0.02) | 0.044 (0.11) | 0.002 (0.01) | 0.0 | 31.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 17.2 | worst vectors | 18 | 2 | 0.354 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.071 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.018 (0.04) | 0.089 (0.22) | 0.006 (0.03) | 0.0 | 65.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 25.8 | every vector | 36 | 2 | 0.355 | v0 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.122 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.009 (0.02) | 0.131 (0.33) | 0.001 (0.01) | 0.0 | 67.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 34.3 | worst vectors | 18 | 2 | 0.350 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.168 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | -0.005 (0.01) | 0.173 (0.43) | 0.006 (0.03) | 0.0 | 81.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 42.9 | worst vectors | 18 | 2 | 0.348 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.229 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | 0.012 (0.03) | 0.217 (0.54) | 0.004 (0.02) | 0.0 | 90.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 51.5 | worst vectors | 18 | 2 | 0.349 | v1 A-X/always cell_rise, 80.67 ps, 0.7947 fF | 0.274 | v0 A-X/always cell_fall, 80.67 ps, 0.7947 fF | 0.012 (0.03) | 0.262 (0.65) | 0.001 (0.00) | 0.0 | 93.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 8.6 | worst vectors | 324 | 8 | 0.395 | v110 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.067 | v100 CIN-SUM/A&!B cell_rise, 988 ps, 0.8504 fF | -0.067 (0.17) | 0.000 (0.00) | 0.000 (0.00) | 0.0 | 140.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 17.2 | worst vectors | 324 | 8 | 0.393 | v110 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.142 | v100 CIN-SUM/A&!B cell_rise, 988 ps, 0.8504 fF | -0.143 (0.36) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 140.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 25.8 | every vector | 2592 | 8 | 0.403 | v001 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.215 | v101 B-SUM/!A&!CIN cell_fall, 988 ps, 0.8504 fF | -0.217 (0.54) | 0.002 (0.00) | 0.000 (0.00) | 0.0 | 154.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 34.3 | worst vectors | 324 | 8 | 0.387 | v110 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.269 | v100 CIN-SUM/A&!B cell_rise, 988 ps, 0.8504 fF | -0.270 (0.68) | 0.002 (0.00) | 0.000 (0.00) | 0.0 | 220.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 42.9 | worst vectors | 324 | 8 | 0.383 | v110 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.321 | v100 CIN-SUM/A&!B cell_rise, 988 ps, 0.8504 fF | -0.322 (0.81) | 0.002 (0.00) | 0.000 (0.00) | 0.0 | 271.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 51.5 | worst vectors | 324 | 8 | 0.381 | v110 B-SUM/A&!CIN cell_fall, 988 ps, 7.116 fF | 0.381 | v100 CIN-SUM/A&!B cell_rise, 988 ps, 0.8504 fF | -0.384 (0.96) | 0.002 (0.01) | 0.001 (0.00) | 0.0 | 313.0 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | 8.6 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.021 | v0 A-Y/always cell_rise, 80.67 ps, 0.8171 fF | 0.021 (0.05) | 0.000 (0.00) | 0.028 (0.14) | 0.0 | 20.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 17.2 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.040 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.040 (0.10) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 30.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 25.8 | every vector | 36 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.049 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.049 (0.12) | 0.000 (0.00) | 0.004 (0.02) | 0.0 | 27.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 34.3 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.074 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.074 (0.18) | 0.000 (0.00) | 0.003 (0.02) | 0.0 | 43.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 42.9 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.080 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.080 (0.20) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 53.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 51.5 | worst vectors | 18 | 2 | 0.135 | v1 A-Y/always fall_transition, 15.18 ps, 0.8171 fF | 0.107 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | -0.107 (0.27) | 0.000 (0.00) | 0.002 (0.01) | 0.0 | 62.0 | 1 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 8.6 | worst vectors | 108 | 5 | 0.483 | v010 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.054 | v010 S-Y/!A0&A1 cell_rise, 80.67 ps, 0.8204 fF | 0.033 (0.08) | 0.021 (0.05) | 0.028 (0.14) | 0.0 | 39.0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 17.2 | worst vectors | 108 | 5 | 0.482 | v010 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.069 | v010 S-Y/!A0&A1 cell_rise, 80.67 ps, 0.8204 fF | 0.027 (0.07) | 0.041 (0.10) | 0.017 (0.08) | 0.0 | 65.0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 25.8 | every vector | 864 | 8 | 0.485 | v110 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.672 | v000 A0-Y/A1&!S cell_fall, 988 ps, 0.8204 fF | 0.672 (1.68) | 0.000 (0.00) | 0.016 (0.08) | 0.0 | 99.0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 34.3 | worst vectors | 108 | 5 | 0.473 | v010 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.128 | v010 S-Y/!A0&A1 cell_rise, 80.67 ps, 0.8204 fF | 0.045 (0.11) | 0.084 (0.21) | 0.028 (0.14) | 0.0 | 155.0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 42.9 | worst vectors | 108 | 5 | 0.469 | v010 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.153 | v010 S-Y/!A0&A1 cell_rise, 80.67 ps, 0.8204 fF | 0.047 (0.12) | 0.106 (0.27) | 0.005 (0.03) | 0.0 | 227.0 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 51.5 | worst vectors | 108 | 5 | 0.452 | v010 S-Y/!A0&A1 rise_transition, 80.67 ps, 0.8204 fF | 0.178 | v010 S-Y/!A0&A1 cell_rise, 80.67 ps, 0.8204 fF | 0.050 (0.12) | 0.129 (0.32) | 0.029 (0.15) | 0.0 | 298.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 8.6 | worst vectors | 36 | 2 | 0.191 | v10 B-Y/!A fall_transition, 15.18 ps, 8.374 fF | 0.045 | v00 A-Y/!B cell_rise, 988 ps, 0.8786 fF | 0.045 (0.11) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 30.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 17.2 | worst vectors | 36 | 2 | 0.191 | v10 B-Y/!A fall_transition, 15.18 ps, 8.374 fF | 0.057 | v00 B-Y/!A cell_rise, 988 ps, 246.5 fF | -0.057 (0.14) | 0.000 (0.00) | 0.001 (0.00) | 0.0 | 38.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 25.8 | every vector | 144 | 4 | 0.194 | v00 A-Y/!B fall_transition, 15.18 ps, 8.374 fF | 0.499 | v00 B-Y/!A cell_fall, 988 ps, 8.374 fF | 0.499 (1.25) | 0.000 (0.00) | 0.009 (0.05) | 0.0 | 47.0 | 4 | 0 |
| sky130_fd_sc_hd__nor2_8 | 34.3 | worst vectors | 36 | 2 | 0.207 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.117 | v00 A-Y/!B cell_rise, 80.67 ps, 0.8786 fF | 0.112 (0.28) | 0.004 (0.01) | 0.006 (0.03) | 0.0 | 46.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 42.9 | worst vectors | 36 | 2 | 0.215 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.186 | v00 A-Y/!B cell_rise, 80.67 ps, 0.8786 fF | 0.180 (0.45) | 0.006 (0.01) | 0.007 (0.04) | 0.0 | 79.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 51.5 | worst vectors | 36 | 2 | 0.201 | v00 B-Y/!A rise_transition, 80.67 ps, 0.8786 fF | 0.250 | v00 A-Y/!B cell_rise, 80.67 ps, 0.8786 fF | 0.243 (0.61) | 0.007 (0.02) | 0.014 (0.07) | 0.0 | 106.0 | 1 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 8.6 | worst vectors | 144 | 5 | 0.336 | v0011 A2-Y/!A1&B1&C1 rise_transition, 80.67 ps, 0.7966 fF | 0.077 | v0110 C1-Y/A1&A2&B1 cell_rise, 15.18 ps, 0.7966 fF | 0.074 (0.19) | 0.002 (0.01) | 0.043 (0.22) | 0.0 | 55.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 17.2 | worst vectors | 144 | 5 | 0.301 | v0011 A2-Y/!A1&B1&C1 rise_transition, 80.67 ps, 0.7966 fF | 0.141 | v0110 C1-Y/A1&A2&B1 cell_rise, 15.18 ps, 0.7966 fF | 0.136 (0.34) | 0.005 (0.01) | 0.117 (0.59) | 0.0 | 77.0 | 1 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 25.8 | every vector | 2304 | 16 | 0.366 | v1111 A2-Y/!A1&B1&C1 rise_transition, 80.67 ps, 0.7966 fF | 0.211 | v1110 C1-Y/A1&!A2&B1 cell_rise, 80.67 ps, 5.132 fF | 0.089 (0.22) | 0.122 (0.30) | 0.004 (0.02) | 0.0 | 89.0 | 8 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 34.3 | worst vectors | 144 | 6 | 0.277 | v0111 A2-Y/!A1&B1&C1 fall_transition, 80.67 ps, 5.132 fF | 0.255 | v1110 C1-Y/A1&!A2&B1 cell_rise, 80.67 ps, 5.132 fF | 0.094 (0.23) | 0.161 (0.40) | 0.024 (0.12) | 0.0 | 119.0 | 1 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 42.9 | worst vectors | 144 | 7 | 0.277 | v0111 A2-Y/!A1&B1&C1 fall_transition, 80.67 ps, 5.132 fF | 0.321 | v1110 C1-Y/A1&!A2&B1 cell_rise, 80.67 ps, 5.132 fF | 0.121 (0.30) | 0.200 (0.50) | 0.024 (0.12) | 0.0 | 107.0 | 1 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 51.5 | worst vectors | 144 | 6 | 0.277 | v0111 A2-Y/!A1&B1&C1 fall_transition, 80.67 ps, 5.132 fF | 0.384 | v0110 C1-Y/A1&!A2&B1 cell_rise, 80.67 ps, 5.132 fF | 0.144 (0.36) | 0.240 (0.60) | 0.003 (0.01) | 0.0 | 83.0 | 1 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8.6 | worst vectors | 72 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.062 | v10 B-Y/A cell_fall, 80.67 ps, 0.7544 fF | 0.032 (0.08) | 0.030 (0.07) | 0.025 (0.13) | 0.0 | 69.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 17.2 | worst vectors | 72 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.108 | v10 B-Y/A cell_fall, 80.67 ps, 0.7544 fF | 0.049 (0.12) | 0.060 (0.15) | 0.030 (0.15) | 0.0 | 129.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 25.8 | every vector | 288 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.289 | v00 B-Y/A cell_rise, 988 ps, 0.7544 fF | 0.295 (0.74) | -0.006 (0.01) | 0.005 (0.03) | 0.0 | 206.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 34.3 | worst vectors | 72 | 4 | 0.361 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.205 | v01 A-Y/B cell_fall, 80.67 ps, 0.7544 fF | 0.114 (0.29) | 0.091 (0.23) | 0.001 (0.00) | 0.0 | 233.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 42.9 | worst vectors | 72 | 4 | 0.362 | v10 A-Y/!B fall_transition, 80.67 ps, 3.91 fF | 0.264 | v01 A-Y/B cell_fall, 80.67 ps, 0.7544 fF | 0.152 (0.38) | 0.113 (0.28) | 0.001 (0.01) | 0.0 | 296.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 51.5 | worst vectors | 72 | 4 | 0.364 | v11 B-Y/A cell_rise, 80.67 ps, 0.7544 fF | 0.313 | v01 A-Y/B cell_fall, 80.67 ps, 0.7544 fF | 0.178 (0.45) | 0.135 (0.34) | 0.006 (0.03) | 0.0 | 329.0 | 0 | 0 |

### %aging refinement of the written grids

Once the shift tables exist, a midpoint joins a timing group's written grid where the %aging read from its tables misses the midpoint's own by more than 0.4 pp at any shared run and direct level. Grid points are summed over the cell's timing groups.

| Cell | Timing groups | Grown | Coordinates added | Grid points before | Grid points after | Largest grid |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 21 | 9 | 9 | 2059 | 2158 | 11 x 13 |
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 0 | 126 | 126 | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | 1 | 0 | 0 | 63 | 63 | 9 x 7 |
| sky130_fd_sc_hd__fa_2 | 18 | 3 | 3 | 1015 | 1036 | 9 x 7 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 143 | 156 | 12 x 13 |
| sky130_fd_sc_hd__mux2i_4 | 6 | 4 | 6 | 608 | 674 | 11 x 13 |
| sky130_fd_sc_hd__nor2_8 | 2 | 2 | 2 | 253 | 276 | 12 x 12 |
| sky130_fd_sc_hd__o211ai_2 | 8 | 7 | 8 | 867 | 954 | 11 x 13 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 1 | 2 | 317 | 339 | 11 x 13 |

### Review points

A review point is met when every arc from its pin meets both bounds at every level.

| Point | Level (mV) | Arcs | State | Worst bound ratio | At | Worst %aging error (pp) | At |
|---|---|---|---|---|---|---|---|
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 25.8 | 1 | missed | 0.459 | B-Y/!A cell_fall | 1.676 | B-Y/!A cell_fall |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 51.5 | 1 | missed | 0.486 | B-Y/!A cell_fall | 3.444 | B-Y/!A cell_fall |
| quill:point:o211ai_2-v1000-C1-fall-1089p7ps-1p214fF | 25.8 | 3 | met | 0.308 | C1-Y/!A1&A2&B1 cell_fall | 0.578 | C1-Y/A1&A2&B1 cell_fall |
| quill:point:o211ai_2-v1000-C1-fall-1089p7ps-1p214fF | 51.5 | 3 | missed | 0.357 | C1-Y/!A1&A2&B1 cell_fall | 1.383 | C1-Y/A1&A2&B1 cell_fall |

### Review rows not run

Every review row's cell is in the set.

### Misses left out of the written libraries

No point of the fixed set missed, so the run left nothing out of the written libraries.
