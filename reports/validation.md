# Validation of the aged tables

The scaled aged tables are judged against direct aged runs at levels and points from which no table was made. The levels are 8.6, 25.8 and 42.9 mV, between and below the written levels 17.2, 34.3 and 51.5 mV, and the nine points of a cell lie at kit positions 1.25, 3.75 and 6.75 in slew and in load, geometric within the kit's intervals 1-2, 3-4 and 6-7. No written or pair grid can take these coordinates, and the validation fails before its runs and again before judging if one of its slews or loads equals a grid's coordinate. The ci set judges every arc edge and vector at 8.6, 25.8 and 42.9 mV and each arc edge's worst vector at 17.2, 34.3 and 51.5 mV. The full set judges every arc edge and vector at 25.8 mV and each arc edge's worst vector at 8.6, 17.2, 34.3, 42.9 and 51.5 mV. A worst vector is the one that the aged libraries' rule takes at that level from the vector libraries, and the vector libraries at the levels that have no written library are written under `build/validation` for this step only. Each review point of the pending list (a `quill:point` row) whose cell is in the set is run on every arc from its pin at 25.8 and 51.5 mV. The tables are read as OpenSTA reads them, bilinear on the written grid.

A delay or transition read from the tables must lie within 5 % of the direct aged value or within 2 ps, whichever is larger, and its bound ratio is its error over that bound. Where the direct fresh delay is at least its floor, the %aging of the tables must also lie within 1 pp of the direct runs' %aging. The floor is 1000 r, where r is the point's own repeatability, the difference of the shift between the deck's time step and half of it. A point under its floor is judged on the delay and transition bound alone. The 1 pp is split into three parts, and the tables below give each part of a point in pp with its share of its budget in parentheses. The shift and grid parts keep their sign, and their sum is the tables' %aging less the direct runs'.

| Part | Budget (pp) | Formed from |
|---|---|---|
| shift | 0.4 | the interpolated shift less the direct shift, over the direct fresh delay |
| grid | 0.4 | the tables' %aging less that of the direct fresh delay with the interpolated shift |
| measurement | 0.2 | 2r over the direct fresh delay |

## ci set

Made by the `.ci/run` of 5d64c84 from a clean clone on two cores (taskset -c 0,1) with an empty cache, beside a full run on the other cores, on 2026-12-21.

The run judged 2214 of its 2432 points, and the other 218 lie in timing groups that their vector libraries had already left out.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 8.6 | every vector | 144 | 4 | 0.320 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.036 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.023 (0.06) | 0.013 (0.03) | 0.001 (0.01) | 0.0 | 42.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 3 | 0.321 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.068 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.042 (0.11) | 0.026 (0.07) | 0.001 (0.00) | 0.0 | 79.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.323 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.104 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.064 (0.16) | 0.040 (0.10) | 0.001 (0.00) | 0.0 | 117.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 3 | 0.322 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.136 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.082 (0.21) | 0.054 (0.13) | 0.001 (0.00) | 0.0 | 158.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | every vector | 144 | 4 | 0.323 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.169 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.099 (0.25) | 0.069 (0.17) | 0.000 (0.00) | 0.0 | 200.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 3 | 0.320 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.198 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.113 (0.28) | 0.085 (0.21) | 0.001 (0.00) | 0.0 | 245.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 8.6 | every vector | 36 | 2 | 0.282 | v0 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.030 | v0 A-X/always cell_rise, 1217 ps, 0.6304 fF | 0.064 (0.16) | -0.035 (0.09) | 0.001 (0.01) | 0.0 | 138.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 17.2 | worst vectors | 18 | 2 | 0.281 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.045 | v0 A-X/always cell_fall, 99.4 ps, 103.1 fF | 0.041 (0.10) | 0.004 (0.01) | 0.110 (0.55) | 0.0 | 283.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 25.8 | every vector | 36 | 2 | 0.282 | v0 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.073 | v0 A-X/always cell_fall, 99.4 ps, 103.1 fF | 0.068 (0.17) | 0.005 (0.01) | 0.166 (0.83) | 0.0 | 428.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 34.3 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.080 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | -0.013 (0.03) | 0.093 (0.23) | 0.002 (0.01) | 0.0 | 562.0 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 42.9 | every vector | 36 | 2 | 0.285 | v0 A-X/always rise_transition, 1217 ps, 6.395 fF | 0.114 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | -0.003 (0.01) | 0.116 (0.29) | 0.003 (0.02) | 0.0 | 687.0 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 51.5 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.142 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | 0.003 (0.01) | 0.140 (0.35) | 0.003 (0.02) | 0.1 | 798.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 8.6 | every vector | 36 | 2 | 0.361 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.021 | v0 A-Y/always cell_rise, 1217 ps, 0.6392 fF | 0.020 (0.05) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 40.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 17.2 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.050 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.056 (0.14) | 0.006 (0.01) | 0.059 (0.29) | 0.0 | 50.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 25.8 | every vector | 36 | 2 | 0.374 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.083 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | -0.003 (0.01) | -0.080 (0.20) | 0.000 (0.00) | 0.0 | 70.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 34.3 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.056 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.053 (0.13) | -0.003 (0.01) | 0.113 (0.56) | 0.0 | 100.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 42.9 | every vector | 36 | 2 | 0.387 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.144 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | -0.014 (0.04) | -0.130 (0.32) | 0.000 (0.00) | 0.0 | 100.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 51.5 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.051 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.033 (0.08) | -0.017 (0.04) | 0.083 (0.41) | 0.0 | 150.0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_8 | 8.6 | every vector | 72 | 4 | 0.309 | v01 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.707 | v00 A-Y/!B cell_fall, 1217 ps, 0.6628 fF | 0.273 (0.68) | -0.980 (2.45) | 0.120 (0.60) | 0.0 | 39.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 17.2 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.078 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.015 (0.04) | 0.063 (0.16) | 0.000 (0.00) | 0.0 | 57.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 25.8 | every vector | 72 | 4 | 0.344 | v01 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 2.411 | v00 A-Y/!B cell_fall, 1217 ps, 0.6628 fF | 0.501 (1.25) | -2.911 (7.28) | 0.002 (0.01) | 0.0 | 92.0 | 0 | 2 |
| sky130_fd_sc_hd__nor2_8 | 34.3 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.150 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.031 (0.08) | 0.119 (0.30) | 0.001 (0.01) | 0.0 | 98.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 42.9 | every vector | 72 | 4 | 0.381 | v01 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 4.040 | v00 A-Y/!B cell_fall, 1217 ps, 0.6628 fF | 0.717 (1.79) | -4.756 (11.89) | 0.048 (0.24) | 0.0 | 143.0 | 0 | 2 |
| sky130_fd_sc_hd__nor2_8 | 51.5 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.198 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.043 (0.11) | 0.155 (0.39) | 0.001 (0.01) | 0.0 | 184.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8.6 | every vector | 288 | 4 | 0.379 | v01 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.096 | v10 B-Y/A cell_rise, 1217 ps, 0.6142 fF | 0.120 (0.30) | -0.024 (0.06) | 0.002 (0.01) | 0.0 | 97.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 17.2 | worst vectors | 72 | 4 | 0.361 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.142 | v00 B-Y/!A cell_rise, 99.4 ps, 0.6142 fF | 0.130 (0.32) | 0.013 (0.03) | 0.001 (0.01) | 0.0 | 189.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 25.8 | every vector | 288 | 4 | 0.436 | v01 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.516 | v00 B-Y/!A cell_fall, 1217 ps, 0.6142 fF | 0.234 (0.58) | -0.750 (1.87) | 0.035 (0.17) | 0.0 | 300.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 34.3 | worst vectors | 72 | 4 | 0.366 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.270 | v01 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.193 (0.48) | 0.077 (0.19) | 0.006 (0.03) | 0.0 | 399.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 42.9 | every vector | 288 | 4 | 0.487 | v01 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.927 | v00 B-Y/!A cell_fall, 1217 ps, 0.6142 fF | 0.278 (0.69) | -1.205 (3.01) | 0.035 (0.17) | 0.0 | 494.0 | 6 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 51.5 | worst vectors | 72 | 4 | 0.343 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.419 | v01 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.304 (0.76) | 0.115 (0.29) | 0.000 (0.00) | 0.0 | 588.0 | 3 | 0 |

### %aging refinement of the written grids

Once the shift tables exist, a simulated point off the written grid (a dense node, or a one-third or two-thirds point of a dense cell) adds a coordinate where the %aging read from the tables misses its own by more than 0.4 pp at any shared run and direct level, and where its fresh delay reaches the floor. A new row or column is a third point's own slew or load, simulated in one more fresh session. Grid points are summed over the cell's timing groups.

| Cell | Timing groups | Grown | Coordinates added | New dense rows or columns | Grid points before | Grid points after | Largest grid |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 0 | 0 | 126 | 126 | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | 1 | 1 | 1 | 1 | 63 | 70 | 10 x 7 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 0 | 182 | 196 | 14 x 14 |
| sky130_fd_sc_hd__nor2_8 | 1 | 1 | 4 | 2 | 132 | 182 | 14 x 13 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 3 | 5 | 4 | 372 | 428 | 14 x 14 |

These timing groups would pass the written grid's 14 x 14, so the run left them out of every aged library, each with its worst miss:

- sky130_fd_sc_hd__inv_1 A-Y/always: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 A-Y/!B: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)

### Review points

A review point is met when every arc from its pin meets both bounds at every level.

| Point | Level (mV) | Arcs | State | Worst bound ratio | At | Worst %aging error (pp) | At |
|---|---|---|---|---|---|---|---|
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 25.8 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 51.5 | 0 | not judged |  |  |  |  |

### Review rows not run

The cells of these review rows are not in the set, so they were not run:

- quill:point:o211ai_2-v1000-C1-fall-1089p7ps-1p214fF

### Misses left out of the written libraries

The run left these timing groups out of every written library of their vector, each with its worst missed point:

- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp)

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
