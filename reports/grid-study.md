# Direct-run grid study

This is the record of the one direct-run grid that every arc shared until grids per arc and shared run replaced it (`reports/pair-grids.md`). The `quill-derate study` that wrote it chose one grid for every pair, and the command now compares interpolants on the pairs' own grids instead.

Written by `quill-derate study` from three invocations of `quill-derate study --set ci --workers 8` on 2026-12-20, which simulated round 0 (pool 198 s), rounds 1 to 12 (`--limit 16`, pools 2,188 s) and rounds 13 to 17 (`--limit 30`, pools 1,383 s); positions were rounded to four decimals after round 0 and the limit was raised once round 12 was done. Every figure below comes from that run, at 51.5 mV on the ci cells, in 18 rounds. The invocation that wrote this report took 28 s on 2 workers, and took every session already in the result cache from it.

The study starts from kit slew and load positions 1, 3, 5 and 7. Every interval of the current grid holds one held-out point at its geometric one-third in slew and in load. Each held-out point is run at dvth 0 and at the level, at the deck's time step and at half of it. A held-out point is met when the interpolated shift is within 2.5 % of the direct aged value or 1 ps, and, for a delay whose fresh value is at least 1000 r, when %aging is within 0.4 percentage point. r is the difference between the shifts at the two time steps. Where PCHIP misses, the worst point's slew or load joins the grid, in the axis where PCHIP and linear interpolation disagree most around it. The study stops at the first grid on which an interpolant meets every point, and keeps that interpolant (PCHIP first on a tie).

## Chosen grid

Interpolant kept: pchip. Positions are kit positions, a fraction lying geometrically between two kit neighbours.

| Axis | Positions |
|---|---|
| slew | 1, 1.6667, 3, 3.0741, 3.2222, 3.6667, 3.8148, 4.1111, 4.4074, 5, 5.6667, 6.1111, 6.4074, 7 |
| load | 1, 1.6667, 2.1111, 3, 3.6667, 4.1111, 5, 5.6667, 6.1111, 6.4074, 7 |

| Cell | Slews (ns) | Loads (pF) | Shared runs |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0.01 0.01745 0.05313 0.05652 0.06397 0.09272 0.1049 0.1344 0.1721 0.2823 0.4926 0.714 0.9145 1.5 | 0.0005 0.0009624 0.001489 0.003565 0.006863 0.01062 0.02542 0.04894 0.07572 0.1013 0.1813 | 0: X1 |
| sky130_fd_sc_hd__nor2_8 | 0.01 0.01745 0.05313 0.05652 0.06397 0.09272 0.1049 0.1344 0.1721 0.2823 0.4926 0.714 0.9145 1.5 | 0.0005 0.00106 0.00175 0.004766 0.01011 0.01668 0.04543 0.09633 0.159 0.222 0.4331 | 00: X0 X10 X12 X16 X18 X2 X21 X22 X23 X24 X25 X27 X28 X4 X5 X7; 01: X0 X10 X12 X18 X2 X24 X4 X5 |
| sky130_fd_sc_hd__xnor2_1 | 0.01 0.01745 0.05313 0.05652 0.06397 0.09272 0.1049 0.1344 0.1721 0.2823 0.4926 0.714 0.9145 1.5 | 0.0005 0.0008653 0.001247 0.002591 0.004484 0.006463 0.01343 0.02324 0.03349 0.04274 0.06959 | 00: X0 X1 X6 X7; 01: X0 X7; 10: X6; 11: X2 |
| sky130_fd_sc_hd__and2_2 | 0.01 0.01745 0.05313 0.05652 0.06397 0.09272 0.1049 0.1344 0.1721 0.2823 0.4926 0.714 0.9145 1.5 | 0.0005 0.001019 0.001638 0.004231 0.008623 0.01386 0.03581 0.07298 0.1173 0.1609 0.303 | 00: X1 X3; 01: X1; 10: X3; 11: X0 X7 |

## Rounds

Misses are held-out points of that round's grid that fail a bound, and the worst share is the largest share of a bound used (above 1 is a miss).

| Round | Grid | Judged values | Points run | pchip misses | pchip worst | pchip_over_slew misses | pchip_over_slew worst | bilinear misses | bilinear worst | Added |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 4 x 4 | 1044 | 1972 | 27 | 11.59 | 172 | 9.95 | 64 | 24.70 | slew position 5.667 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_fall at slew 0.492624 ns, load 0.00106015 pF, 11.59 of its bound |
| 1 | 5 x 4 | 1392 | 928 | 14 | 5.14 | 152 | 9.95 | 61 | 17.29 | slew position 6.111 for sky130_fd_sc_hd__inv_1 run_v0 A-Y/always cell_fall at slew 0.714029 ns, load 0.00096238 pF, 5.14 of its bound |
| 2 | 6 x 4 | 1740 | 928 | 19 | 3.80 | 155 | 9.95 | 58 | 11.44 | slew position 3.667 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.0927153 ns, load 0.00106015 pF, 3.80 of its bound |
| 3 | 7 x 4 | 2088 | 928 | 21 | 3.22 | 105 | 8.90 | 44 | 11.44 | load position 1.667 for sky130_fd_sc_hd__inv_1 run_v0 A-Y/always cell_fall at slew 0.55751 ns, load 0.00096238 pF, 3.22 of its bound |
| 4 | 7 x 5 | 2784 | 1798 | 20 | 3.12 | 130 | 8.90 | 54 | 11.44 | load position 3.667 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_fall at slew 0.914463 ns, load 0.0101055 pF, 3.12 of its bound |
| 5 | 7 x 6 | 3480 | 1798 | 17 | 5.75 | 158 | 8.81 | 56 | 61.61 | slew position 6.407 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_fall at slew 0.914463 ns, load 0.00612301 pF, 5.75 of its bound |
| 6 | 8 x 6 | 4060 | 1508 | 23 | 3.15 | 163 | 8.81 | 46 | 14.65 | load position 2.111 for sky130_fd_sc_hd__inv_1 run_v0 A-Y/always cell_fall at slew 1.07847 ns, load 0.00148916 pF, 3.15 of its bound |
| 7 | 8 x 7 | 4872 | 2088 | 23 | 3.02 | 191 | 8.81 | 51 | 4.39 | load position 5.667 for sky130_fd_sc_hd__inv_1 run_v0 A-Y/always cell_rise at slew 0.55751 ns, load 0.0489335 pF, 3.02 of its bound |
| 8 | 8 x 8 | 5684 | 2088 | 14 | 2.39 | 219 | 8.81 | 42 | 4.39 | slew position 3.222 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.0639681 ns, load 0.00125288 pF, 2.39 of its bound |
| 9 | 9 x 8 | 6496 | 2088 | 12 | 2.04 | 203 | 8.06 | 39 | 4.39 | load position 6.111 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.55751 ns, load 0.158985 pF, 2.04 of its bound |
| 10 | 9 x 9 | 7424 | 2378 | 8 | 1.37 | 231 | 8.04 | 37 | 4.39 | slew position 4.111 for sky130_fd_sc_hd__nor2_8 run_v00 A-Y/!B cell_rise at slew 0.134385 ns, load 0.00612301 pF, 1.37 of its bound |
| 11 | 10 x 9 | 8352 | 2378 | 8 | 1.66 | 189 | 8.04 | 32 | 4.39 | load position 4.111 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.104927 ns, load 0.0166789 pF, 1.66 of its bound |
| 12 | 10 x 10 | 9396 | 2668 | 6 | 1.30 | 211 | 8.04 | 29 | 3.61 | slew position 3.815 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A rise_transition at slew 0.104927 ns, load 0.00125288 pF, 1.30 of its bound |
| 13 | 11 x 10 | 10440 | 2668 | 5 | 1.34 | 210 | 8.04 | 28 | 3.61 | slew position 4.407 for sky130_fd_sc_hd__xnor2_1 run_v00 B-Y/!A cell_rise at slew 0.172108 ns, load 0.000977418 pF, 1.34 of its bound |
| 14 | 12 x 10 | 11484 | 2668 | 3 | 1.12 | 209 | 8.04 | 25 | 3.61 | slew position 1.667 for sky130_fd_sc_hd__inv_1 run_v0 A-Y/always cell_rise at slew 0.0174497 ns, load 0.000621967 pF, 1.12 of its bound |
| 15 | 13 x 10 | 12528 | 2668 | 2 | 1.08 | 84 | 1.99 | 25 | 3.61 | load position 6.407 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.775397 ns, load 0.222028 pF, 1.08 of its bound |
| 16 | 13 x 11 | 13920 | 3538 | 1 | 1.00 | 92 | 2.00 | 24 | 3.61 | slew position 3.074 for sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_rise at slew 0.0565231 ns, load 0.000642354 pF, 1.00 of its bound |
| 17 | 14 x 11 | 15080 | 2958 | 0 | 0.75 | 94 | 2.01 | 24 | 3.61 |  |

In all 38048 points (76096 transients) were run.

## Worst held-out points of the chosen grid

| Interpolant | Cell | Run | Arc | Table | Slew (ns) | Load (pF) | Error (ps) | Bound (ps) | %aging error (pp) | Share |
|---|---|---|---|---|---|---|---|---|---|---|
| pchip | sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_rise | 0.05424 | 0.001992 | 0.147 | 1.294 | 0.300 | 0.75 |
| pchip_over_slew | sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_rise | 0.02529 | 0.05028 | 6.578 | 22.242 | 0.805 | 2.01 |
| bilinear | sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_fall | 1.078 | 0.001992 | 0.357 | 1.000 | 1.444 | 3.61 |

## Repeatability and floors

The 7540 held-out delay values of the chosen grid have r from 0.000 to 1.229 ps (median 0.001 ps), and each floor is 1000 r. 39 of them lie under their floor (or have a fresh delay of 0 or less) and are judged on the delay bound alone. The table gives r and the floor for each arc edge and shared run, and `quill-derate study --points FILE` lists them for every held-out point (in build/, because the list is bulk).

| Cell | Run | Arc | Edge | Points | r min (ps) | r median (ps) | r max (ps) | Floor max (ps) | Under the floor |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_rise | 130 | 0.000 | 0.004 | 0.280 | 280.0 | 0 |
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_fall | 130 | 0.000 | 0.000 | 0.007 | 7.4 | 3 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_rise | 130 | 0.000 | 0.002 | 0.465 | 465.0 | 0 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_fall | 130 | 0.000 | 0.006 | 0.029 | 29.0 | 1 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_rise | 130 | 0.000 | 0.003 | 0.188 | 188.0 | 0 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_fall | 130 | 0.000 | 0.001 | 0.024 | 24.0 | 8 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_rise | 130 | 0.000 | 0.002 | 0.539 | 539.0 | 0 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_fall | 130 | 0.000 | 0.001 | 0.031 | 31.0 | 0 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_rise | 130 | 0.000 | 0.002 | 0.036 | 36.0 | 0 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_fall | 130 | 0.000 | 0.000 | 0.002 | 2.0 | 7 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_rise | 130 | 0.000 | 0.003 | 0.538 | 538.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_fall | 130 | 0.000 | 0.003 | 0.043 | 43.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_rise | 130 | 0.000 | 0.001 | 0.067 | 67.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_fall | 130 | 0.000 | 0.004 | 0.790 | 790.0 | 7 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_rise | 130 | 0.000 | 0.004 | 0.235 | 235.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_fall | 130 | 0.000 | 0.001 | 0.071 | 71.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_rise | 130 | 0.000 | 0.001 | 0.081 | 81.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_fall | 130 | 0.000 | 0.005 | 1.220 | 1220.0 | 3 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_rise | 130 | 0.000 | 0.003 | 0.560 | 560.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_fall | 130 | 0.000 | 0.001 | 0.045 | 45.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_rise | 130 | 0.000 | 0.001 | 0.066 | 66.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_fall | 130 | 0.000 | 0.005 | 0.791 | 791.0 | 7 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_rise | 130 | 0.000 | 0.002 | 0.028 | 28.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_fall | 130 | 0.000 | 0.000 | 0.006 | 6.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_rise | 130 | 0.000 | 0.000 | 0.002 | 2.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_fall | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_rise | 130 | 0.000 | 0.000 | 0.010 | 10.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_fall | 130 | 0.000 | 0.000 | 0.004 | 4.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_rise | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_fall | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_rise | 130 | 0.000 | 0.000 | 0.010 | 10.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_fall | 130 | 0.000 | 0.000 | 0.022 | 22.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_rise | 130 | 0.000 | 0.001 | 0.081 | 81.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_fall | 130 | 0.000 | 0.005 | 1.229 | 1229.0 | 3 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_rise | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_fall | 130 | 0.000 | 0.000 | 0.002 | 2.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_rise | 130 | 0.000 | 0.003 | 0.177 | 177.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_fall | 130 | 0.000 | 0.002 | 0.057 | 57.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_rise | 130 | 0.000 | 0.000 | 0.010 | 10.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_fall | 130 | 0.000 | 0.000 | 0.002 | 2.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_rise | 130 | 0.000 | 0.004 | 0.174 | 174.0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_fall | 130 | 0.000 | 0.003 | 0.067 | 67.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_rise | 130 | 0.000 | 0.001 | 0.023 | 23.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_fall | 130 | 0.000 | 0.002 | 0.269 | 269.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_rise | 130 | 0.000 | 0.001 | 0.010 | 10.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_fall | 130 | 0.000 | 0.003 | 0.243 | 243.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_rise | 130 | 0.000 | 0.001 | 0.023 | 23.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_fall | 130 | 0.000 | 0.003 | 0.270 | 270.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_rise | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_fall | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_rise | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_fall | 130 | 0.000 | 0.000 | 0.001 | 1.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_rise | 130 | 0.000 | 0.001 | 0.012 | 12.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_fall | 130 | 0.000 | 0.003 | 0.242 | 242.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_rise | 130 | 0.000 | 0.001 | 0.080 | 80.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_fall | 130 | 0.000 | 0.002 | 0.020 | 20.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_rise | 130 | 0.000 | 0.001 | 0.065 | 65.0 | 0 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_fall | 130 | 0.000 | 0.002 | 0.020 | 20.0 | 0 |

## Full set

Written by `quill-derate report --full-log` from the log of `quill-derate run --set full --workers 6` under `taskset -c 2-7` on 2026-12-20, begun once the grid was fixed in cells.toml and stopped after 1.5 hours so that its figures could join this change, while `.ci/run` used the other two cores, on 6 workers. The fresh and shift sessions of the 8 cells share one pool, largest sessions first, and the shift sessions serve 63 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8, 4 for sky130_fd_sc_hd__xnor2_1, 4 for sky130_fd_sc_hd__and2_2, 24 for sky130_fd_sc_hd__a221oi_1, 14 for sky130_fd_sc_hd__o211ai_2, 8 for sky130_fd_sc_hd__fa_2, 6 for sky130_fd_sc_hd__mux2i_4).

| Stage | Sessions | Points | Transients |
|---|---|---|---|
| fresh | 39 | 10540 | 21080 |
| aged | 825 | 508200 | 1016400 |

142 of 864 sessions finished, 87472 of 518740 points, in 1.53 h of wall time, using 9.1 session-hours.

At the measured rate of 57099 points an hour on 6 workers, the 431268 points left would take about 7.6 h more. The rate is that of the sessions finished so far, and the cells still to come may run at another.

