# Validation of the aged tables

The scaled aged tables are judged against direct aged runs at levels and points from which no table was made. The levels are 8.6, 25.8 and 42.9 mV, between and below the written levels 17.2, 34.3 and 51.5 mV, and the nine points of a cell lie at kit positions 1.25, 3.75 and 6.75 in slew and in load, geometric within the kit's intervals 1-2, 3-4 and 6-7. No written or pair grid can take these coordinates, and the validation fails before its runs and again before judging if one of its slews or loads equals a grid's coordinate. The ci set judges every arc edge and vector at 8.6, 25.8 and 42.9 mV and each arc edge's worst vector at 17.2, 34.3 and 51.5 mV. The full set judges every arc edge and vector at 25.8 mV and each arc edge's worst vector at 8.6, 17.2, 34.3, 42.9 and 51.5 mV. A worst vector is the one that the aged libraries' rule takes at that level from the vector libraries, and the vector libraries at the levels that have no written library are written under `build/validation` for this step only. Each review point of the pending list (a `quill:point` row) whose cell is in the set is run on every arc from its pin at 17.2, 25.8, 34.3 and 51.5 mV. The tables are read as OpenSTA reads them, bilinear on the written grid.

A delay or transition read from the tables must lie within 5 % of the direct aged value or within 2 ps, whichever is larger, and its bound ratio is its error over that bound. Where the direct fresh delay is at least its floor, the %aging of the tables must also lie within 1 pp of the direct runs' %aging. The floor is 1000 r, where r is the point's own repeatability, the difference of the shift between the deck's time step and half of it. A point under its floor is judged on the delay and transition bound alone. The 1 pp is split into three parts, and the tables below give each part of a point in pp with its share of its budget in parentheses. The shift and grid parts keep their sign, and their sum is the tables' %aging less the direct runs'.

| Part | Budget (pp) | Formed from |
|---|---|---|
| shift | 0.4 | the interpolated shift less the direct shift, over the direct fresh delay |
| grid | 0.4 | the tables' %aging less that of the direct fresh delay with the interpolated shift |
| measurement | 0.2 | 2r over the direct fresh delay |

## ci set

Made by the `.ci/run` of e0464cf from a clean clone on two cores (taskset -c 0,1) with an empty cache and an empty HOME, with the machine otherwise idle, on 2026-12-22.

The run judged 2242 of its 2462 points, and the other 220 lie in timing groups that their vector libraries had already left out.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 8.6 | every vector | 144 | 4 | 0.320 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.036 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.023 (0.06) | 0.013 (0.03) | 0.001 (0.01) | 0.0 | 42.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 2 | 0.321 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.068 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.042 (0.11) | 0.026 (0.07) | 0.001 (0.00) | 0.0 | 78.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.323 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.104 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.064 (0.16) | 0.040 (0.10) | 0.001 (0.00) | 0.0 | 117.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 2 | 0.322 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.136 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.082 (0.21) | 0.054 (0.13) | 0.001 (0.00) | 0.0 | 158.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | every vector | 144 | 4 | 0.323 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.169 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.099 (0.25) | 0.069 (0.17) | 0.000 (0.00) | 0.0 | 200.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 2 | 0.320 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.198 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.113 (0.28) | 0.085 (0.21) | 0.001 (0.00) | 0.0 | 245.0 | 0 | 0 |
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
| sky130_fd_sc_hd__xnor2_1 | 34.3 | worst vectors | 72 | 4 | 0.366 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.270 | v00 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.193 (0.48) | 0.077 (0.19) | 0.006 (0.03) | 0.0 | 399.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 42.9 | every vector | 288 | 4 | 0.487 | v01 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.927 | v00 B-Y/!A cell_fall, 1217 ps, 0.6142 fF | 0.278 (0.69) | -1.205 (3.01) | 0.035 (0.17) | 0.0 | 494.0 | 6 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 51.5 | worst vectors | 72 | 4 | 0.343 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.418 | v00 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.303 (0.76) | 0.115 (0.29) | 0.002 (0.01) | 0.0 | 588.0 | 3 | 0 |

### %aging refinement of the written grids

Once the shift tables exist, a simulated point off the written grid (a dense node, or a one-third or two-thirds point of a dense cell) adds a coordinate where the %aging read from the tables misses its own by more than 0.4 pp at any shared run and direct level, and where its fresh delay reaches the floor. A new row or column is a third point's own slew or load, simulated in one more fresh session. Grid points are summed over the cell's timing groups.

| Cell | Timing groups | Grown | Coordinates added | New dense rows or columns | Grid points before | Grid points after | Largest grid |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 0 | 0 | 126 | 126 | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | 1 | 1 | 1 | 1 | 63 | 70 | 10 x 7 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 0 | 182 | 196 | 14 x 14 |
| sky130_fd_sc_hd__nor2_8 | 1 | 1 | 4 | 2 | 132 | 182 | 14 x 13 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 3 | 5 | 4 | 372 | 428 | 14 x 14 |

These timing groups would pass the written grid's 14 x 14, so the run left them out of the vector and factor libraries of every vector that stresses a device and their cells out of every aged library, each with its worst miss:

- sky130_fd_sc_hd__inv_1 A-Y/always: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 A-Y/!B: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)

### Review points

A review point is met when every arc from its pin meets both bounds at every level. A missed point leaves its vector's timing group out as a miss of the fixed points does, and it is listed with them below. A timing group that the %aging refinement left out is judged on its tables as they were before. A level marked not judged had no written table of the point's timing groups.

| Point | Level (mV) | Arcs | State | Worst bound ratio | At | Worst %aging error (pp) | At |
|---|---|---|---|---|---|---|---|
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 17.2 | 1 | missed | 0.360 | A-Y/always cell_fall | 38.800 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 25.8 | 1 | missed | 0.353 | A-Y/always cell_fall | 55.980 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 34.3 | 1 | missed | 0.374 | A-Y/always cell_fall | 74.875 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 51.5 | 1 | missed | 0.390 | A-Y/always cell_fall | 108.770 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 17.2 | 1 | met | 0.295 | A-Y/always cell_fall | 0.388 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 25.8 | 1 | met | 0.289 | A-Y/always cell_fall | 0.470 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 34.3 | 1 | met | 0.308 | A-Y/always cell_fall | 0.761 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 51.5 | 1 | missed | 0.323 | A-Y/always cell_fall | 1.121 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 17.2 | 1 | met | 0.168 | A-Y/always cell_fall | 0.620 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 25.8 | 1 | met | 0.163 | A-Y/always cell_fall | 0.748 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 34.3 | 1 | missed | 0.174 | A-Y/always cell_fall | 1.185 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 51.5 | 1 | missed | 0.180 | A-Y/always cell_fall | 1.717 | A-Y/always cell_fall |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 17.2 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 25.8 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 34.3 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 51.5 | 0 | not judged |  |  |  |  |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 17.2 | 2 | missed | 0.254 | B-Y/!A cell_fall | 3.031 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 25.8 | 2 | missed | 0.249 | B-Y/!A cell_fall | 4.137 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 34.3 | 2 | missed | 0.271 | B-Y/!A cell_fall | 5.970 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 51.5 | 2 | missed | 0.287 | B-Y/!A cell_fall | 8.628 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 17.2 | 2 | met | 0.293 | B-Y/!A cell_fall | 0.856 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 25.8 | 2 | missed | 0.291 | B-Y/!A cell_fall | 1.066 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 34.3 | 2 | missed | 0.319 | B-Y/!A cell_fall | 1.631 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 51.5 | 2 | missed | 0.349 | B-Y/!A cell_fall | 2.402 | B-Y/!A cell_fall |

### Review rows not run

Every review row's cell is in the set.

### Misses left out of the written libraries

The run left these timing groups out of every written library of their vector, each with its worst missed point:

- sky130_fd_sc_hd__inv_1__v0 A-Y/always: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp)

### Misses of the class rule

No member of a run class missed where its representative met.

## full set

Made by the full run of ea6a847 on six workers (`quill-derate run --set full --review-points signoff/pending`), which simulated 261 of its 336 sessions and took 75 from the cache of an interrupted full run of 9f0ea02, in 1827 s on 2026-12-22.

The run judged 24040 of its 24116 points, and the other 76 lie in timing groups that their vector libraries had already left out.

Each row holds one cell at one level. The worst bound ratio is the largest over the delays and transitions of its points, and the worst %aging error the largest over the points above their floor, whose parts follow it.

| Cell | Level (mV) | Judged | Points | Vectors | Worst bound ratio | At | Worst %aging error (pp) | At | Shift (pp) | Grid (pp) | Measurement (pp) | Least floor (ps) | Largest floor (ps) | Under the floor | Missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 8.6 | worst vectors | 378 | 10 | 0.411 | v11000 A1-Y/A2&!B1&B2&!C1 cell_fall, 1217 ps, 45.17 fF | 0.171 | v00000 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.131 (0.33) | 0.040 (0.10) | 0.001 (0.01) | 0.0 | 140.0 | 9 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 17.2 | worst vectors | 378 | 11 | 0.411 | v11000 A1-Y/A2&!B1&B2&!C1 cell_fall, 1217 ps, 45.17 fF | 0.318 | v00000 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.239 (0.60) | 0.080 (0.20) | 0.009 (0.04) | 0.0 | 230.0 | 9 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 25.8 | every vector | 12096 | 32 | 0.419 | v10100 B2-Y/!A1&A2&B1&!C1 cell_fall, 1217 ps, 4.309 fF | 0.482 | v01010 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.363 (0.91) | 0.120 (0.30) | 0.004 (0.02) | 0.0 | 340.0 | 288 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 34.3 | worst vectors | 378 | 12 | 0.411 | v11000 A1-Y/A2&!B1&B2&!C1 cell_fall, 1217 ps, 45.17 fF | 0.602 | v00000 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.439 (1.10) | 0.163 (0.41) | 0.018 (0.09) | 0.0 | 400.0 | 9 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 42.9 | worst vectors | 378 | 11 | 0.411 | v11000 A1-Y/A2&!B1&B2&!C1 cell_fall, 1217 ps, 45.17 fF | 0.742 | v00000 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.529 (1.32) | 0.213 (0.53) | 0.013 (0.07) | 0.0 | 470.0 | 9 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 51.5 | worst vectors | 378 | 11 | 0.411 | v11000 A1-Y/A2&!B1&B2&!C1 cell_fall, 1217 ps, 45.17 fF | 0.847 | v00000 C1-Y/!A1&A2&!B1&B2 cell_rise, 99.4 ps, 0.6081 fF | 0.585 (1.46) | 0.262 (0.65) | 0.014 (0.07) | 0.0 | 520.0 | 9 | 0 |
| sky130_fd_sc_hd__and2_2 | 8.6 | worst vectors | 36 | 2 | 0.320 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.036 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.023 (0.06) | 0.013 (0.03) | 0.001 (0.01) | 0.0 | 42.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 17.2 | worst vectors | 36 | 2 | 0.321 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.068 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.042 (0.11) | 0.026 (0.07) | 0.001 (0.00) | 0.0 | 78.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 25.8 | every vector | 144 | 4 | 0.323 | v01 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.104 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.064 (0.16) | 0.040 (0.10) | 0.001 (0.00) | 0.0 | 117.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 34.3 | worst vectors | 36 | 2 | 0.322 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.136 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.082 (0.21) | 0.054 (0.13) | 0.001 (0.00) | 0.0 | 158.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 42.9 | worst vectors | 36 | 2 | 0.323 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.169 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.099 (0.25) | 0.069 (0.17) | 0.000 (0.00) | 0.0 | 199.0 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 51.5 | worst vectors | 36 | 2 | 0.320 | v00 A-X/B fall_transition, 1217 ps, 9.425 fF | 0.198 | v11 A-X/B cell_rise, 1217 ps, 9.425 fF | 0.113 (0.28) | 0.085 (0.21) | 0.001 (0.00) | 0.0 | 245.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 8.6 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.027 | v1 A-X/always cell_rise, 99.4 ps, 103.1 fF | 0.022 (0.06) | 0.005 (0.01) | 0.006 (0.03) | 0.0 | 138.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 17.2 | worst vectors | 18 | 2 | 0.281 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.045 | v0 A-X/always cell_fall, 99.4 ps, 103.1 fF | 0.041 (0.10) | 0.004 (0.01) | 0.110 (0.55) | 0.0 | 283.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 25.8 | every vector | 36 | 2 | 0.282 | v0 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.073 | v0 A-X/always cell_fall, 99.4 ps, 103.1 fF | 0.068 (0.17) | 0.005 (0.01) | 0.166 (0.83) | 0.0 | 428.0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 34.3 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.080 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | -0.013 (0.03) | 0.093 (0.23) | 0.002 (0.01) | 0.0 | 562.0 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 42.9 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.114 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | -0.003 (0.01) | 0.116 (0.29) | 0.003 (0.02) | 0.0 | 687.0 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 51.5 | worst vectors | 18 | 2 | 0.280 | v1 A-X/always cell_rise, 99.4 ps, 0.6304 fF | 0.142 | v0 A-X/always cell_fall, 99.4 ps, 6.395 fF | 0.003 (0.01) | 0.140 (0.35) | 0.003 (0.02) | 0.1 | 798.0 | 2 | 0 |
| sky130_fd_sc_hd__fa_2 | 8.6 | worst vectors | 324 | 8 | 0.314 | v110 B-SUM/A&!CIN cell_fall, 1217 ps, 9.281 fF | 0.045 | v000 CIN-COUT/A&!B cell_fall, 12.32 ps, 9.281 fF | 0.040 (0.10) | 0.005 (0.01) | 0.000 (0.00) | 0.0 | 240.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 17.2 | worst vectors | 324 | 8 | 0.312 | v110 B-SUM/A&!CIN cell_fall, 1217 ps, 9.281 fF | 0.069 | v100 CIN-SUM/A&!B cell_rise, 1217 ps, 0.6521 fF | -0.115 (0.29) | 0.046 (0.12) | 0.000 (0.00) | 0.0 | 280.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 25.8 | every vector | 2592 | 8 | 0.326 | v010 CIN-COUT/A&!B fall_transition, 1217 ps, 9.281 fF | 0.116 | v101 B-SUM/!A&!CIN cell_fall, 1217 ps, 0.6521 fF | -0.158 (0.40) | 0.042 (0.10) | 0.001 (0.00) | 0.0 | 310.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 34.3 | worst vectors | 324 | 8 | 0.311 | v000 CIN-COUT/!A&B fall_transition, 1217 ps, 9.281 fF | 0.128 | v100 CIN-SUM/A&!B cell_rise, 1217 ps, 0.6521 fF | -0.221 (0.55) | 0.093 (0.23) | 0.000 (0.00) | 0.0 | 260.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 42.9 | worst vectors | 324 | 8 | 0.315 | v000 CIN-COUT/!A&B fall_transition, 1217 ps, 9.281 fF | 0.153 | v000 CIN-COUT/A&!B cell_fall, 12.32 ps, 9.281 fF | 0.129 (0.32) | 0.024 (0.06) | 0.001 (0.00) | 0.0 | 310.0 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 51.5 | worst vectors | 324 | 8 | 0.317 | v000 CIN-COUT/!A&B fall_transition, 1217 ps, 9.281 fF | 0.181 | v100 CIN-SUM/A&!B cell_rise, 1217 ps, 0.6521 fF | -0.321 (0.80) | 0.140 (0.35) | 0.001 (0.01) | 0.0 | 260.0 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | 8.6 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.021 | v0 A-Y/always cell_rise, 1217 ps, 0.6392 fF | 0.020 (0.05) | 0.001 (0.00) | 0.000 (0.00) | 0.0 | 40.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 17.2 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.050 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.056 (0.14) | 0.006 (0.01) | 0.059 (0.29) | 0.0 | 50.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 25.8 | every vector | 36 | 2 | 0.374 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.083 | v0 A-Y/always cell_fall, 1217 ps, 7.448 fF | -0.003 (0.01) | -0.080 (0.20) | 0.000 (0.00) | 0.0 | 70.0 | 2 | 0 |
| sky130_fd_sc_hd__inv_1 | 34.3 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.056 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.053 (0.13) | -0.003 (0.01) | 0.113 (0.56) | 0.0 | 100.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 42.9 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.045 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.035 (0.09) | -0.010 (0.02) | 0.131 (0.66) | 0.0 | 100.0 | 1 | 0 |
| sky130_fd_sc_hd__inv_1 | 51.5 | worst vectors | 18 | 2 | 0.358 | v1 A-Y/always cell_fall, 1217 ps, 7.448 fF | 0.051 | v0 A-Y/always cell_rise, 12.32 ps, 0.6392 fF | -0.033 (0.08) | -0.017 (0.04) | 0.083 (0.41) | 0.0 | 150.0 | 1 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 8.6 | worst vectors | 108 | 6 | 0.375 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.075 | v001 A1-Y/A0&S cell_rise, 99.4 ps, 0.6405 fF | 0.059 (0.15) | 0.017 (0.04) | 0.012 (0.06) | 0.0 | 51.0 | 2 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 17.2 | worst vectors | 108 | 6 | 0.417 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.140 | v001 A1-Y/A0&S cell_rise, 99.4 ps, 0.6405 fF | 0.107 (0.27) | 0.033 (0.08) | 0.003 (0.02) | 0.0 | 113.0 | 2 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 25.8 | every vector | 864 | 8 | 0.457 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.173 | v000 A1-Y/A0&S cell_fall, 1217 ps, 7.618 fF | 0.002 (0.01) | -0.175 (0.44) | 0.000 (0.00) | 0.0 | 184.0 | 16 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 34.3 | worst vectors | 108 | 6 | 0.487 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.163 | v000 S-Y/!A0&A1 cell_rise, 99.4 ps, 0.6405 fF | 0.093 (0.23) | 0.070 (0.17) | 0.031 (0.16) | 0.0 | 227.0 | 2 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 42.9 | worst vectors | 108 | 6 | 0.528 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.225 | v000 S-Y/!A0&A1 cell_rise, 99.4 ps, 0.6405 fF | 0.137 (0.34) | 0.089 (0.22) | 0.001 (0.01) | 0.0 | 275.0 | 2 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 51.5 | worst vectors | 108 | 6 | 0.563 | v000 S-Y/!A0&A1 rise_transition, 99.4 ps, 0.6405 fF | 0.248 | v000 S-Y/!A0&A1 cell_rise, 99.4 ps, 0.6405 fF | 0.140 (0.35) | 0.107 (0.27) | 0.003 (0.01) | 0.0 | 344.0 | 2 | 0 |
| sky130_fd_sc_hd__nor2_8 | 8.6 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.065 | v00 A-Y/!B cell_rise, 1217 ps, 0.6628 fF | 0.078 (0.19) | -0.013 (0.03) | 0.001 (0.00) | 0.0 | 28.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 17.2 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.078 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.015 (0.04) | 0.063 (0.16) | 0.000 (0.00) | 0.0 | 57.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 25.8 | every vector | 72 | 4 | 0.344 | v01 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 2.411 | v00 A-Y/!B cell_fall, 1217 ps, 0.6628 fF | 0.501 (1.25) | -2.911 (7.28) | 0.002 (0.01) | 0.0 | 92.0 | 0 | 2 |
| sky130_fd_sc_hd__nor2_8 | 34.3 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.150 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.031 (0.08) | 0.119 (0.30) | 0.001 (0.01) | 0.0 | 98.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 42.9 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.184 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.047 (0.12) | 0.137 (0.34) | 0.004 (0.02) | 0.0 | 125.0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 51.5 | worst vectors | 18 | 2 | 0.301 | v10 A-Y/!B cell_fall, 1217 ps, 11.1 fF | 0.198 | v00 A-Y/!B cell_rise, 99.4 ps, 11.1 fF | 0.043 (0.11) | 0.155 (0.39) | 0.001 (0.01) | 0.0 | 184.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 8.6 | worst vectors | 144 | 3 | 0.428 | v1011 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 0.069 | v0000 C1-Y/A1&A2&B1 cell_rise, 99.4 ps, 6.477 fF | -0.001 (0.00) | 0.070 (0.18) | 0.002 (0.01) | 0.0 | 49.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 17.2 | worst vectors | 144 | 3 | 0.428 | v1011 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 0.123 | v0000 C1-Y/A1&A2&B1 cell_rise, 99.4 ps, 6.477 fF | -0.018 (0.05) | 0.141 (0.35) | 0.004 (0.02) | 0.0 | 100.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 25.8 | every vector | 2304 | 16 | 0.467 | v1101 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 11.580 | v1110 C1-Y/A1&A2&B1 cell_fall, 1217 ps, 0.6311 fF | 1.139 (2.85) | -12.719 (31.80) | 0.008 (0.04) | 0.0 | 151.0 | 0 | 24 |
| sky130_fd_sc_hd__o211ai_2 | 34.3 | worst vectors | 144 | 3 | 0.428 | v1011 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 0.239 | v0000 C1-Y/A1&A2&B1 cell_rise, 99.4 ps, 6.477 fF | -0.036 (0.09) | 0.276 (0.69) | 0.007 (0.03) | 0.0 | 192.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 42.9 | worst vectors | 144 | 3 | 0.428 | v1011 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 0.302 | v0000 C1-Y/A1&A2&B1 cell_rise, 99.4 ps, 6.477 fF | -0.041 (0.10) | 0.342 (0.86) | 0.006 (0.03) | 0.0 | 244.0 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 51.5 | worst vectors | 144 | 3 | 0.428 | v1011 B1-Y/A1&A2&C1 cell_fall, 1217 ps, 0.6311 fF | 0.373 | v0100 B1-Y/A1&!A2&C1 cell_rise, 99.4 ps, 6.477 fF | -0.591 (1.48) | 0.218 (0.54) | 0.003 (0.01) | 0.0 | 267.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8.6 | worst vectors | 72 | 4 | 0.354 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.094 | v00 B-Y/!A cell_rise, 99.4 ps, 0.6142 fF | 0.088 (0.22) | 0.006 (0.02) | 0.024 (0.12) | 0.0 | 93.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 17.2 | worst vectors | 72 | 4 | 0.361 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.142 | v00 B-Y/!A cell_rise, 99.4 ps, 0.6142 fF | 0.130 (0.32) | 0.013 (0.03) | 0.001 (0.01) | 0.0 | 189.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 25.8 | every vector | 288 | 4 | 0.436 | v01 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.516 | v00 B-Y/!A cell_fall, 1217 ps, 0.6142 fF | 0.234 (0.58) | -0.750 (1.87) | 0.035 (0.17) | 0.0 | 300.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 34.3 | worst vectors | 72 | 4 | 0.366 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.270 | v00 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.193 (0.48) | 0.077 (0.19) | 0.006 (0.03) | 0.0 | 399.0 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 42.9 | worst vectors | 72 | 4 | 0.367 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.352 | v00 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.256 (0.64) | 0.096 (0.24) | 0.002 (0.01) | 0.0 | 479.0 | 3 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 51.5 | worst vectors | 72 | 4 | 0.343 | v00 A-Y/!B rise_transition, 99.4 ps, 0.6142 fF | 0.418 | v00 A-Y/B cell_fall, 99.4 ps, 0.6142 fF | 0.303 (0.76) | 0.115 (0.29) | 0.002 (0.01) | 0.0 | 588.0 | 3 | 0 |

### %aging refinement of the written grids

Once the shift tables exist, a simulated point off the written grid (a dense node, or a one-third or two-thirds point of a dense cell) adds a coordinate where the %aging read from the tables misses its own by more than 0.4 pp at any shared run and direct level, and where its fresh delay reaches the floor. A new row or column is a third point's own slew or load, simulated in one more fresh session. Grid points are summed over the cell's timing groups.

| Cell | Timing groups | Grown | Coordinates added | New dense rows or columns | Grid points before | Grid points after | Largest grid |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 21 | 12 | 38 | 29 | 2223 | 2703 | 14 x 14 |
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 0 | 0 | 126 | 126 | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | 1 | 1 | 1 | 1 | 63 | 70 | 10 x 7 |
| sky130_fd_sc_hd__fa_2 | 18 | 3 | 3 | 0 | 1015 | 1036 | 9 x 7 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 0 | 182 | 196 | 14 x 14 |
| sky130_fd_sc_hd__mux2i_4 | 6 | 5 | 13 | 8 | 660 | 817 | 14 x 14 |
| sky130_fd_sc_hd__nor2_8 | 1 | 1 | 4 | 2 | 132 | 182 | 14 x 13 |
| sky130_fd_sc_hd__o211ai_2 | 8 | 7 | 21 | 13 | 952 | 1210 | 14 x 14 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 3 | 5 | 4 | 372 | 428 | 14 x 14 |

These timing groups would pass the written grid's 14 x 14, so the run left them out of the vector and factor libraries of every vector that stresses a device and their cells out of every aged library, each with its worst miss:

- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&!A2&!B1&!B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&!A2&!B1&B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&!A2&B1&!B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&A2&!B1&!B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&A2&!B1&B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.189 ns, load 0.001421 pF, 7.50 of its bound (fresh 12.902 ps over a floor of 1.615 ps, %aging read -52.20 % against -49.20 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/!A1&A2&B1&!B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/A1&!A2&!B1&!B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/A1&!A2&!B1&B2: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %)
- sky130_fd_sc_hd__a221oi_1 C1-Y/A1&!A2&B1&!B2: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %)
- sky130_fd_sc_hd__inv_1 A-Y/always: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__mux2i_4 A0-Y/A1&!S: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %)
- sky130_fd_sc_hd__mux2i_4 A1-Y/A0&S: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %)
- sky130_fd_sc_hd__nor2_8 A-Y/!B: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__o211ai_2 B1-Y/A1&A2&C1: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %)
- sky130_fd_sc_hd__o211ai_2 C1-Y/!A1&A2&B1: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %)
- sky130_fd_sc_hd__o211ai_2 C1-Y/A1&A2&B1: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)

### Review points

A review point is met when every arc from its pin meets both bounds at every level. A missed point leaves its vector's timing group out as a miss of the fixed points does, and it is listed with them below. A timing group that the %aging refinement left out is judged on its tables as they were before. A level marked not judged had no written table of the point's timing groups.

| Point | Level (mV) | Arcs | State | Worst bound ratio | At | Worst %aging error (pp) | At |
|---|---|---|---|---|---|---|---|
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 17.2 | 1 | missed | 0.360 | A-Y/always cell_fall | 38.800 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 25.8 | 1 | missed | 0.353 | A-Y/always cell_fall | 55.980 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 34.3 | 1 | missed | 0.374 | A-Y/always cell_fall | 74.875 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-1p459fF | 51.5 | 1 | missed | 0.390 | A-Y/always cell_fall | 108.770 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 17.2 | 1 | met | 0.295 | A-Y/always cell_fall | 0.388 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 25.8 | 1 | met | 0.289 | A-Y/always cell_fall | 0.470 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 34.3 | 1 | met | 0.308 | A-Y/always cell_fall | 0.761 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-1168ps-2p118fF | 51.5 | 1 | missed | 0.323 | A-Y/always cell_fall | 1.121 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 17.2 | 1 | met | 0.168 | A-Y/always cell_fall | 0.620 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 25.8 | 1 | met | 0.163 | A-Y/always cell_fall | 0.748 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 34.3 | 1 | missed | 0.174 | A-Y/always cell_fall | 1.185 | A-Y/always cell_fall |
| quill:point:inv_1-v0-A-fall-624ps-0p719fF | 51.5 | 1 | missed | 0.180 | A-Y/always cell_fall | 1.717 | A-Y/always cell_fall |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 17.2 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 25.8 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 34.3 | 0 | not judged |  |  |  |  |
| quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF | 51.5 | 0 | not judged |  |  |  |  |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 17.2 | 2 | missed | 0.254 | B-Y/!A cell_fall | 3.031 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 25.8 | 2 | missed | 0.249 | B-Y/!A cell_fall | 4.137 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 34.3 | 2 | missed | 0.271 | B-Y/!A cell_fall | 5.970 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF | 51.5 | 2 | missed | 0.287 | B-Y/!A cell_fall | 8.628 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 17.2 | 2 | met | 0.293 | B-Y/!A cell_fall | 0.856 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 25.8 | 2 | missed | 0.291 | B-Y/!A cell_fall | 1.066 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 34.3 | 2 | missed | 0.319 | B-Y/!A cell_fall | 1.631 | B-Y/!A cell_fall |
| quill:point:xnor2_1-v00-B-fall-1415ps-0p897fF | 51.5 | 2 | missed | 0.349 | B-Y/!A cell_fall | 2.402 | B-Y/!A cell_fall |

### Review rows not run

Every review row's cell is in the set.

### Misses left out of the written libraries

The run left these timing groups out of every written library of their vector, each with its worst missed point:

- sky130_fd_sc_hd__inv_1__v0 A-Y/always: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.152, 2.411 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.159, 1.805 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0000 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.461, 1.104 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0000 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.187, 1.448 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0000 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.183, 11.383 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0001 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.464, 1.129 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0010 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.190, 1.487 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0010 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.186, 11.481 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0100 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.464, 1.129 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0100 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.190, 1.487 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0100 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.186, 11.481 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0101 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.467, 1.154 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0110 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.192, 1.526 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v0110 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.188, 11.580 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1000 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.461, 1.104 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1000 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.187, 1.448 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1000 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.183, 11.383 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1001 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.464, 1.129 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1010 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.190, 1.487 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1010 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.186, 11.481 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1100 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.464, 1.129 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1100 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.190, 1.487 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1100 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.186, 11.481 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1101 B1-Y/A1&A2&C1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.467, 1.154 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1110 C1-Y/!A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.192, 1.526 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__o211ai_2__v1110 C1-Y/A1&A2&B1: validation: cell_fall at 25.8 mV, slew 1.217 ns, load 0.0006311 pF, bound ratio 0.188, 11.580 pp off in %aging (bound 1 and 1 pp)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp)

### Misses of the class rule

No member of a run class missed where its representative met.
