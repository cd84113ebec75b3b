# Validation of the aged tables

The scaled aged tables are judged against direct aged runs at levels and points from which no table was made. The levels are 8.6, 25.8 and 42.9 mV, between and below the written levels 17.2, 34.3 and 51.5 mV, and the nine points of a cell lie at the geometric midpoints of the kit's intervals 1-2, 3-4 and 6-7 in slew and in load. The ci set judges every arc edge and vector at 8.6, 25.8 and 42.9 mV and each arc edge's worst vector at 17.2, 34.3 and 51.5 mV. The full set judges every arc edge and vector at 25.8 mV and each arc edge's worst vector at 8.6, 17.2, 34.3, 42.9 and 51.5 mV. A worst vector is the one that the aged libraries' rule takes at that level from the vector libraries, and the vector libraries at the levels that have no written library are written under `build/validation` for this step only. Each review point of the pending list (a `quill:point` row) whose cell is in the set is run on every arc from its pin at 25.8 and 51.5 mV. The tables are read as OpenSTA reads them, bilinear on the written grid.

A delay or transition read from the tables must lie within 5 % of the direct aged value or within 2 ps, whichever is larger, and its bound ratio is its error over that bound. Where the direct fresh delay is at least its floor, the %aging of the tables must also lie within 1 pp of the direct runs' %aging. The floor is 1000 r, where r is the point's own repeatability, the difference of the shift between the deck's time step and half of it. A point under its floor is judged on the delay and transition bound alone. The 1 pp is split into three parts, and the tables below give each part of a point in pp with its share of its budget in parentheses. The shift and grid parts keep their sign, and their sum is the tables' %aging less the direct runs'.

| Part | Budget (pp) | Formed from |
|---|---|---|
| shift | 0.4 | the interpolated shift less the direct shift, over the direct fresh delay |
| grid | 0.4 | the tables' %aging less that of the direct fresh delay with the interpolated shift |
| measurement | 0.2 | 2r over the direct fresh delay |

## ci set

Made by the .ci/run of cc1dd68 on a clean clone on two cores (taskset -c 0,1) on 2026-12-21.

The run judged every one of its 2324 points.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 8.6 | every vector | 144 | 4 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.040 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.041 (0.10) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 18.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 3 | 0.287 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.084 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.086 (0.21) | 0.001 (0.00) | 0.001 (0.00) | 0.0 | 34.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.128 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.130 (0.32) | 0.002 (0.01) | 0.000 (0.00) | 0.0 | 47.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 3 | 0.290 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.175 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.178 (0.44) | 0.003 (0.01) | 0.002 (0.01) | 0.0 | 60.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | every vector | 144 | 4 | 0.289 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.217 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.221 (0.55) | 0.004 (0.01) | 0.000 (0.00) | 0.0 | 82.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 3 | 0.286 | v01 A-X/B fall_transition, 988 ps, 7.217 fF | 0.264 | v11 A-X/B cell_rise, 988 ps, 0.8528 fF | -0.268 (0.67) | 0.004 (0.01) | 0.001 (0.00) | 0.0 | 104.0 | 0 | 0 |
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
