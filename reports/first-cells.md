# First cells at tt, fresh and at 51.5 mV

Written by `quill-derate report` from `make run` on 8 workers, then `signoff run` on both configurations, on 2026-12-20. Every figure below comes from that run.

signoff verdicts: fresh-ci PASS, vectors-ci OPEN.

## Fresh tables against the kit

The error of each fresh delay and transition entry against the kit's tt table, from signoff's reference csv (signoff's own median over the same entries is 19.36 %).

| Arc class | Entries | Median error (%) |
|---|---|---|
| delay rise | 396 | 21.9 |
| delay fall | 396 | 15.1 |
| transition rise | 396 | 23.1 |
| transition fall | 396 | 14.4 |
| all | 1584 | 19.4 |

Entries by error band (%):

| Arc class | 0-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-30 | 30-35 | 35-40 | 40-45 | 45-50 | >=50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay rise | 13 | 18 | 46 | 75 | 122 | 80 | 25 | 12 | 5 | 0 | 0 |
| delay fall | 76 | 63 | 58 | 56 | 44 | 36 | 20 | 11 | 7 | 2 | 23 |
| transition rise | 31 | 27 | 46 | 37 | 103 | 89 | 30 | 11 | 10 | 12 | 0 |
| transition fall | 53 | 87 | 65 | 70 | 48 | 20 | 28 | 9 | 7 | 6 | 3 |
| all | 173 | 195 | 215 | 238 | 317 | 225 | 103 | 43 | 29 | 20 | 26 |

## Tables against signoff's own ngspice runs

| Configuration | Items | Worst item | Table (ps) | ngspice (ps) | Error | Share of the bound |
|---|---|---|---|---|---|---|
| fresh-ci | 24 | sky130_fd_sc_hd__nor2_8/tt/slew/B-Y@!A/fall/between | 10.11 | 9.68 | +4.45 % | 0.22 |
| vectors-ci | 80 | sky130_fd_sc_hd__nor2_8__v10/bti_51p5mV/delay/A-Y@!B/fall/between | 29.59 | 30.57 | -3.22 % | 0.49 |

## Id-Vg shift

One pfet_01v8_hvt (W = 1 um, L = 0.15 um, |Vds| = 50 mV), threshold at |Id| = 666.7 nA. Fresh threshold -897.045 mV.

| dVth (mV) | Vth (mV) | Shift (mV) | Error (mV) |
|---|---|---|---|
| 17.2 | -914.245 | 17.200 | +0.000 |
| 34.3 | -931.345 | 34.300 | +0.000 |
| 51.5 | -948.545 | 51.500 | +0.000 |

## Stressed devices

| Cell | Vector | Stressed PMOS |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | 0 | X1 |
| sky130_fd_sc_hd__inv_1 | 1 | none |
| sky130_fd_sc_hd__nor2_8 | 00 | X0 X2 X4 X5 X7 X10 X12 X16 X18 X21 X22 X23 X24 X25 X27 X28 |
| sky130_fd_sc_hd__nor2_8 | 01 | X0 X2 X4 X5 X10 X12 X18 X24 |
| sky130_fd_sc_hd__nor2_8 | 10 | none |
| sky130_fd_sc_hd__nor2_8 | 11 | none |

## %aging at 51.5 mV

Summed shift over summed fresh value across the written grid of each timing group.

| Variant | Arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1__v0 | A-Y/always | +7.84 % | -0.61 % | +5.98 % | +0.21 % |
| sky130_fd_sc_hd__inv_1__v1 | A-Y/always | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8__v00 | A-Y/!B | +9.87 % | -1.63 % | +6.20 % | -0.25 % |
| sky130_fd_sc_hd__nor2_8__v00 | B-Y/!A | +8.95 % | -1.58 % | +6.51 % | +0.45 % |
| sky130_fd_sc_hd__nor2_8__v01 | A-Y/!B | +6.39 % | -0.92 % | +1.97 % | +0.38 % |
| sky130_fd_sc_hd__nor2_8__v01 | B-Y/!A | +1.56 % | +0.01 % | +2.11 % | -0.01 % |
| sky130_fd_sc_hd__nor2_8__v10 | A-Y/!B | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8__v10 | B-Y/!A | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8__v11 | A-Y/!B | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8__v11 | B-Y/!A | +0.00 % | +0.00 % | +0.00 % | +0.00 % |

## Grids and time

| Cell | Arc | Written grid (slews x loads) |
|---|---|---|
| sky130_fd_sc_hd__inv_1 | A-Y/always | 11 x 13 |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | 11 x 11 |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | 12 x 11 |

Each session is one ngspice process on one thread. A point is two transients, one for each input edge, each from its own operating point, and the time a transient includes the session's model loading.

| Stage | Session | Points | Seconds | Seconds a transient |
|---|---|---|---|---|
| aged bti_51p5mV | sky130_fd_sc_hd__inv_1__v0 | 143 | 21.1 | 0.074 |
| aged bti_51p5mV | sky130_fd_sc_hd__inv_1__v1 | 143 | 21.5 | 0.075 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v00 | 253 | 185.3 | 0.366 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v01 | 253 | 184.9 | 0.365 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v10 | 253 | 171.9 | 0.340 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v11 | 253 | 182.7 | 0.361 |
| fresh | sky130_fd_sc_hd__inv_1 | 169 | 21.6 | 0.064 |
| fresh | sky130_fd_sc_hd__nor2_8 | 338 | 236.4 | 0.350 |

Mean time a transient over all sessions: 0.284 s. The whole run took 441 s on 8 workers.

## Omitted timing groups

None.
