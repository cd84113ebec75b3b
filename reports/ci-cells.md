# First cells at tt, fresh and at 51.5 mV

Written by `quill-derate report` from `.ci/run` on a clean clone of commit 30ea529 on two cores (`make run`, then `signoff run` on both configurations), on 2026-12-20. Every figure below comes from that run.

signoff verdicts: fresh-ci PASS, vectors-ci OPEN.

## Fresh tables against the kit

The error of each fresh delay and transition entry against the kit's tt table, from signoff's reference csv (signoff's own median over the same entries is 14.61 %).

| Arc class | Entries | Median error (%) |
|---|---|---|
| delay rise | 839 | 18.0 |
| delay fall | 839 | 13.0 |
| transition rise | 839 | 16.2 |
| transition fall | 839 | 11.7 |
| all | 3356 | 14.6 |

Entries by error band (%):

| Arc class | 0-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-30 | 30-35 | 35-40 | 40-45 | 45-50 | >=50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay rise | 108 | 103 | 119 | 154 | 183 | 115 | 36 | 14 | 7 | 0 | 0 |
| delay fall | 156 | 178 | 155 | 132 | 75 | 60 | 29 | 15 | 8 | 4 | 27 |
| transition rise | 163 | 124 | 112 | 85 | 146 | 118 | 52 | 17 | 10 | 12 | 0 |
| transition fall | 207 | 160 | 135 | 123 | 89 | 48 | 44 | 17 | 7 | 6 | 3 |
| all | 634 | 565 | 521 | 494 | 493 | 341 | 161 | 63 | 32 | 22 | 30 |

## Tables against signoff's own ngspice runs

| Configuration | Items | Worst item | Table (ps) | ngspice (ps) | Error | Share of the bound |
|---|---|---|---|---|---|---|
| fresh-ci | 72 | sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y@B/rise/between | 103.75 | 105.73 | -1.87 % | 0.37 |
| vectors-ci | 272 | sky130_fd_sc_hd__nor2_8__v10/bti_51p5mV/delay/A-Y@!B/fall/between | 29.59 | 30.57 | -3.22 % | 0.49 |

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
| sky130_fd_sc_hd__and2_2 | 00 | X1 X3 |
| sky130_fd_sc_hd__and2_2 | 01 | X1 |
| sky130_fd_sc_hd__and2_2 | 10 | X3 |
| sky130_fd_sc_hd__and2_2 | 11 | X0 X7 |
| sky130_fd_sc_hd__inv_1 | 0 | X1 |
| sky130_fd_sc_hd__inv_1 | 1 | none |
| sky130_fd_sc_hd__nor2_8 | 00 | X0 X2 X4 X5 X7 X10 X12 X16 X18 X21 X22 X23 X24 X25 X27 X28 |
| sky130_fd_sc_hd__nor2_8 | 01 | X0 X2 X4 X5 X10 X12 X18 X24 |
| sky130_fd_sc_hd__nor2_8 | 10 | none |
| sky130_fd_sc_hd__nor2_8 | 11 | none |
| sky130_fd_sc_hd__xnor2_1 | 00 | X0 X1 X6 X7 |
| sky130_fd_sc_hd__xnor2_1 | 01 | X0 X7 |
| sky130_fd_sc_hd__xnor2_1 | 10 | X6 |
| sky130_fd_sc_hd__xnor2_1 | 11 | X2 |

## %aging at 51.5 mV

Summed shift over summed fresh value across the written grid of each timing group.

| Variant | Arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2__v00 | A-X/B | -0.26 % | +5.71 % | +0.02 % | +0.42 % |
| sky130_fd_sc_hd__and2_2__v00 | B-X/A | -0.16 % | +5.62 % | +0.01 % | +0.44 % |
| sky130_fd_sc_hd__and2_2__v01 | A-X/B | -0.26 % | +5.71 % | +0.02 % | +0.42 % |
| sky130_fd_sc_hd__and2_2__v01 | B-X/A | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2__v10 | A-X/B | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2__v10 | B-X/A | -0.16 % | +5.62 % | +0.01 % | +0.44 % |
| sky130_fd_sc_hd__and2_2__v11 | A-X/B | +5.33 % | -0.45 % | +6.60 % | -0.10 % |
| sky130_fd_sc_hd__and2_2__v11 | B-X/A | +5.35 % | -0.41 % | +6.65 % | -0.08 % |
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
| sky130_fd_sc_hd__xnor2_1__v00 | A-Y/!B | +9.33 % | -0.61 % | +6.84 % | -0.28 % |
| sky130_fd_sc_hd__xnor2_1__v00 | A-Y/B | -0.65 % | +6.85 % | +0.03 % | +0.16 % |
| sky130_fd_sc_hd__xnor2_1__v00 | B-Y/!A | +8.60 % | -0.42 % | +6.55 % | +0.12 % |
| sky130_fd_sc_hd__xnor2_1__v00 | B-Y/A | -1.15 % | +6.92 % | +0.04 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v01 | A-Y/!B | +5.43 % | -0.25 % | +2.08 % | +0.09 % |
| sky130_fd_sc_hd__xnor2_1__v01 | A-Y/B | -0.66 % | +6.85 % | +0.02 % | +0.16 % |
| sky130_fd_sc_hd__xnor2_1__v01 | B-Y/!A | +1.61 % | +0.03 % | +2.15 % | +0.01 % |
| sky130_fd_sc_hd__xnor2_1__v01 | B-Y/A | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v10 | A-Y/!B | +0.00 % | +0.01 % | +0.00 % | +0.01 % |
| sky130_fd_sc_hd__xnor2_1__v10 | A-Y/B | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v10 | B-Y/!A | +0.00 % | +0.01 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v10 | B-Y/A | -1.15 % | +7.07 % | +0.04 % | +0.20 % |
| sky130_fd_sc_hd__xnor2_1__v11 | A-Y/!B | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v11 | A-Y/B | +5.43 % | -0.24 % | +6.54 % | -0.02 % |
| sky130_fd_sc_hd__xnor2_1__v11 | B-Y/!A | +0.00 % | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1__v11 | B-Y/A | +5.51 % | -0.32 % | +6.52 % | -0.01 % |

## Grids and time

| Cell | Arc | Written grid (slews x loads) |
|---|---|---|
| sky130_fd_sc_hd__and2_2 | A-X/B | 9 x 7 |
| sky130_fd_sc_hd__and2_2 | B-X/A | 9 x 7 |
| sky130_fd_sc_hd__inv_1 | A-Y/always | 11 x 13 |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | 11 x 11 |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | 12 x 11 |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | 10 x 7 |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | 9 x 7 |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | 11 x 11 |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | 9 x 7 |

Each session is one ngspice process on one thread. A point is two transients, one for each input edge, each from its own operating point, and the time a transient includes the session's model loading.

| Stage | Session | Points | Seconds | Seconds a transient |
|---|---|---|---|---|
| aged bti_51p5mV | sky130_fd_sc_hd__and2_2__v00_to_v01 | 252 | 78.7 | 0.156 |
| aged bti_51p5mV | sky130_fd_sc_hd__and2_2__v00_to_v01__charge | 4 | 8.3 | 1.036 |
| aged bti_51p5mV | sky130_fd_sc_hd__and2_2__v10_to_v11 | 252 | 78.4 | 0.156 |
| aged bti_51p5mV | sky130_fd_sc_hd__and2_2__v10_to_v11__charge | 4 | 8.1 | 1.010 |
| aged bti_51p5mV | sky130_fd_sc_hd__inv_1__v0_to_v1 | 286 | 33.9 | 0.059 |
| aged bti_51p5mV | sky130_fd_sc_hd__inv_1__v0_to_v1__charge | 2 | 8.0 | 2.000 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v00 | 253 | 230.0 | 0.454 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v00__charge | 2 | 8.9 | 2.215 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v01 | 253 | 232.9 | 0.460 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v01__charge | 2 | 8.7 | 2.163 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v10 | 253 | 204.1 | 0.403 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v10__charge | 2 | 9.6 | 2.397 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v11 | 253 | 197.2 | 0.390 |
| aged bti_51p5mV | sky130_fd_sc_hd__nor2_8__v11__charge | 2 | 10.6 | 2.660 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v00 | 317 | 94.4 | 0.149 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v00__charge | 4 | 8.7 | 1.083 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v01 | 317 | 99.7 | 0.157 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v01__charge | 4 | 9.1 | 1.131 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v10 | 317 | 105.8 | 0.167 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v10__charge | 4 | 8.3 | 1.035 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v11 | 317 | 111.2 | 0.175 |
| aged bti_51p5mV | sky130_fd_sc_hd__xnor2_1__v11__charge | 4 | 9.4 | 1.179 |
| fresh | sky130_fd_sc_hd__and2_2 | 338 | 75.6 | 0.112 |
| fresh | sky130_fd_sc_hd__and2_2__charge | 2 | 7.1 | 1.778 |
| fresh | sky130_fd_sc_hd__inv_1 | 169 | 23.6 | 0.070 |
| fresh | sky130_fd_sc_hd__inv_1__charge | 1 | 6.6 | 3.305 |
| fresh | sky130_fd_sc_hd__nor2_8 | 338 | 286.3 | 0.424 |
| fresh | sky130_fd_sc_hd__nor2_8__charge | 2 | 6.4 | 1.595 |
| fresh | sky130_fd_sc_hd__xnor2_1__charge | 4 | 6.1 | 0.766 |
| fresh | sky130_fd_sc_hd__xnor2_1__groups_0_to_1 | 338 | 101.8 | 0.151 |
| fresh | sky130_fd_sc_hd__xnor2_1__groups_2_to_3 | 338 | 102.5 | 0.152 |

Mean time a transient over all sessions: 0.235 s. The whole run took 1129 s on 2 workers.

## Omitted timing groups

None.
