# Direct-run grids per arc and shared run

Written by `quill-derate study` from the result cache of the `make run` inside the `.ci/run` of commit 25a4ee8 on two cores (2026-12-20). Every figure below comes from that run. The invocation that wrote this report took 2 s on 2 workers and took every session already in the result cache from it.

Each pair (one timing group of one shared run, both edges) starts from kit slew and load positions 1, 3, 5 and 7. Every cell of its grid holds two held-out points, at the geometric one-third in slew and in load and at the geometric two-thirds in both, each run at dvth 0 and 51.5 mV at the deck's time step and at half of it. A held-out point is met when the interpolated shift is within 2.5 % of the direct aged value or 1 ps, and, for a delay whose fresh value is at least 1000 r, when %aging is within 0.4 percentage point; r is the difference between the shifts at the two time steps. Where a point misses, its slew or its load joins the pair's grid (the axis where PCHIP and linear interpolation disagree more around it), all of a round's additions at once. A pair whose grid would pass 14 x 11 positions is left out. The grids grow on pchip, and the other interpolants are judged on the same held-out points.

## Grid sizes

A grid's size is its slews x loads; least, median and largest are over the cell's pairs.

| Cell | Pairs | Met | Left out | Least | Median | Largest | Rounds | Sessions |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 0 | 12 x 11 | 12 x 11 | 12 x 11 | 5 | 5 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 0 | 4 x 4 | 8 x 5 | 9 x 9 | 4 | 4 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 16 | 0 | 4 x 4 | 4 x 4 | 7 x 7 | 3 | 6 |
| sky130_fd_sc_hd__and2_2 | 8 | 8 | 0 | 4 x 4 | 4 x 4 | 6 x 4 | 2 | 3 |

## Interpolants on the held-out points of the final grids

Share is the largest share of a bound used (above 1 is a miss).

| Interpolant | Held-out values | Misses | Worst share | Worst at | Slew (ns) | Load (pF) | Error (ps) | Bound (ps) | %aging error (pp) |
|---|---|---|---|---|---|---|---|---|---|
| pchip | 4432 | 0 | 0.93 | sky130_fd_sc_hd__xnor2_1 run_v01 A-Y/!B cell_rise | 0.4092 | 0.04021 | 3.067 | 21.507 | 0.370 |
| pchip_over_slew | 4432 | 312 | 11.92 | sky130_fd_sc_hd__xnor2_1 run_v00 B-Y/!A cell_rise | 0.03045 | 0.05796 | 44.581 | 25.448 | 4.769 |
| bilinear | 4432 | 73 | 7.80 | sky130_fd_sc_hd__nor2_8 run_v00 B-Y/!A cell_fall | 0.714 | 0.00371 | 0.109 | 1.000 | 3.121 |

## Repeatability and floors

Each floor is 1000 r; a delay under its floor (or with a fresh value of 0 or less) is judged on the delay bound alone. `quill-derate study --points FILE` lists every held-out point (in build/, because the list is bulk).

| Cell | Held-out delays | r min (ps) | r median (ps) | r max (ps) | Floor max (ps) | Under the floor |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 440 | 0.0000 | 0.0010 | 0.2300 | 230.0 | 12 |
| sky130_fd_sc_hd__nor2_8 | 600 | 0.0000 | 0.0020 | 0.2210 | 221.0 | 10 |
| sky130_fd_sc_hd__xnor2_1 | 792 | 0.0000 | 0.0010 | 0.4260 | 426.0 | 2 |
| sky130_fd_sc_hd__and2_2 | 384 | 0.0000 | 0.0010 | 0.1480 | 148.0 | 0 |

## Pairs left out

None.
