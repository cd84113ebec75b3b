# ci cells at tt, fresh and at three levels

Written by `quill-derate report` from `make run` and `signoff run` of both configurations inside the `.ci/run` of commit 7ff2828 on two cores (2026-12-20), where vectors-ci failed only `rebuilt`, against the 51.5 mV sample of the earlier direct runs that the next commit replaces with this run's library. Every figure below comes from that run.

signoff verdicts: fresh-ci PASS, vectors-ci FAIL.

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
| vectors-ci | 1088 | sky130_fd_sc_hd__nor2_8__v01/bti_34p3mV/delay/B-Y@!A/fall/between | 1.83 | 3.38 | -45.72 % | 0.77 |

## Id-Vg shift

One pfet_01v8_hvt (W = 1 um, L = 0.15 um, |Vds| = 50 mV), threshold at |Id| = 666.7 nA. Fresh threshold -897.045 mV.

| dVth (mV) | Vth (mV) | Shift (mV) | Error (mV) |
|---|---|---|---|
| 17.2 | -914.245 | 17.200 | +0.000 |
| 34.3 | -931.345 | 34.300 | +0.000 |
| 51.5 | -948.545 | 51.500 | +0.000 |

## Shared runs

Vectors with equal stressed sets share one direct run, and a vector that stresses no device has a shift of exactly zero without a run.

| Cell | Run | Vectors | Stressed PMOS |
|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | run_v00 | 00 | X1 X3 |
| sky130_fd_sc_hd__and2_2 | run_v01 | 01 | X1 |
| sky130_fd_sc_hd__and2_2 | run_v10 | 10 | X3 |
| sky130_fd_sc_hd__and2_2 | run_v11 | 11 | X0 X7 |
| sky130_fd_sc_hd__inv_1 | run_v0 | 0 | X1 |
| sky130_fd_sc_hd__inv_1 | none | 1 | none |
| sky130_fd_sc_hd__nor2_8 | run_v00 | 00 | X0 X10 X12 X16 X18 X2 X21 X22 X23 X24 X25 X27 X28 X4 X5 X7 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | 01 | X0 X10 X12 X18 X2 X24 X4 X5 |
| sky130_fd_sc_hd__nor2_8 | none | 10 11 | none |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | 00 | X0 X1 X6 X7 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | 01 | X0 X7 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | 10 | X6 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | 11 | X2 |

## %aging

Per arc edge and vector, the summed shift over the summed fresh delay across the selection grid (kit slew and load positions 1, 3, 5 and 7), both from the same shift session.

| Cell | Arc | Edge | Vector | 17.2 mV | 34.3 mV | 51.5 mV |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A-Y/always | cell_rise | 0 | +2.55 % | +5.18 % | +7.94 % |
| sky130_fd_sc_hd__inv_1 | A-Y/always | cell_fall | 0 | -0.27 % | -0.51 % | -0.74 % |
| sky130_fd_sc_hd__inv_1 | A-Y/always | cell_rise | 1 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__inv_1 | A-Y/always | cell_fall | 1 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_rise | 00 | +3.20 % | +6.52 % | +10.00 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_fall | 00 | -0.77 % | -1.51 % | -2.22 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_rise | 00 | +2.94 % | +5.98 % | +9.17 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_fall | 00 | -0.88 % | -1.71 % | -2.50 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_rise | 01 | +1.99 % | +4.04 % | +6.16 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_fall | 01 | -0.52 % | -1.00 % | -1.45 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_rise | 01 | +0.52 % | +1.07 % | +1.66 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_fall | 01 | +0.00 % | -0.01 % | -0.01 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_fall | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_fall | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_rise | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | cell_fall | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_rise | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__nor2_8 | B-Y/!A | cell_fall | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_rise | 00 | +3.04 % | +6.19 % | +9.49 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_fall | 00 | -0.26 % | -0.50 % | -0.72 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 00 | -0.31 % | -0.59 % | -0.84 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_fall | 00 | +2.15 % | +4.34 % | +6.59 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_rise | 00 | +2.83 % | +5.77 % | +8.86 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_fall | 00 | -0.22 % | -0.42 % | -0.60 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_rise | 00 | -0.48 % | -0.93 % | -1.33 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_fall | 00 | +2.14 % | +4.30 % | +6.53 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_rise | 01 | +1.73 % | +3.50 % | +5.33 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_fall | 01 | -0.15 % | -0.27 % | -0.38 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 01 | -0.32 % | -0.60 % | -0.85 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_fall | 01 | +2.15 % | +4.34 % | +6.59 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_rise | 01 | +0.56 % | +1.15 % | +1.79 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_fall | 01 | +0.01 % | +0.01 % | +0.02 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_rise | 01 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_fall | 01 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_fall | 10 | +0.00 % | +0.01 % | +0.01 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_fall | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_fall | 10 | +0.00 % | +0.01 % | +0.01 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_rise | 10 | -0.48 % | -0.93 % | -1.33 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_fall | 10 | +2.18 % | +4.39 % | +6.67 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_rise | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_fall | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 11 | +1.87 % | +3.82 % | +5.88 % |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_fall | 11 | -0.08 % | -0.15 % | -0.23 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_rise | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | cell_fall | 11 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_rise | 11 | +1.90 % | +3.88 % | +5.96 % |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_fall | 11 | -0.10 % | -0.20 % | -0.30 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_rise | 00 | -0.11 % | -0.21 % | -0.30 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_fall | 00 | +1.83 % | +3.68 % | +5.58 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_rise | 00 | -0.07 % | -0.14 % | -0.19 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_fall | 00 | +1.81 % | +3.66 % | +5.55 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_rise | 01 | -0.11 % | -0.21 % | -0.30 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_fall | 01 | +1.83 % | +3.68 % | +5.58 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_rise | 01 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_fall | 01 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_rise | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_fall | 10 | +0.00 % | +0.00 % | +0.00 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_rise | 10 | -0.07 % | -0.14 % | -0.19 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_fall | 10 | +1.81 % | +3.66 % | +5.55 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_rise | 11 | +1.84 % | +3.77 % | +5.81 % |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_fall | 11 | -0.14 % | -0.29 % | -0.43 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_rise | 11 | +1.85 % | +3.78 % | +5.82 % |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_fall | 11 | -0.14 % | -0.27 % | -0.41 % |

Summed again in plain Python from the shift table entries of sky130_fd_sc_hd__inv_1 A-Y/always cell_rise at 51.5 mV (run_v0): the 16 selection entries sum to a shift of 700.313 ps over a fresh delay of 8820.970 ps, 7.9392 %, against 7.9392 % above.

## Linearity in dVth

The shift at 34.3 mV against the mean of the shifts at 17.2 and 51.5 mV, as the measured basis for interpolating linearly in dVth. The gap is the largest over the direct-run grid, and its %aging is summed over the selection grid like %aging itself.

| Cell | Run | Arc | Edge | Largest gap (ps) | Shift there (ps) | Summed gap (pp of %aging) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_rise | -1.040 | 65.710 | -0.061 |
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_fall | -0.126 | -8.854 | -0.008 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_rise | -0.857 | 50.224 | -0.081 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_fall | -0.095 | -6.603 | -0.015 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_rise | -0.851 | 52.778 | -0.075 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_fall | -0.094 | -6.468 | -0.019 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_rise | -0.496 | 32.686 | -0.039 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_fall | -0.108 | -6.843 | -0.018 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_rise | -0.300 | 14.497 | -0.020 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_fall | 0.002 | -0.121 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_rise | -1.075 | 69.610 | -0.075 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_fall | -0.117 | -6.190 | -0.007 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_rise | -0.159 | -5.868 | -0.016 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_fall | -0.272 | 38.321 | -0.028 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_rise | -1.080 | 64.040 | -0.073 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_fall | -0.138 | -6.446 | -0.010 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_rise | -0.188 | -8.303 | -0.018 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_fall | -0.302 | 19.450 | -0.030 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_rise | -0.390 | 23.210 | -0.032 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_fall | -0.128 | -4.335 | -0.008 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_rise | -0.159 | -5.862 | -0.016 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_fall | -0.271 | 38.325 | -0.028 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_rise | -0.380 | 18.770 | -0.022 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_fall | -0.002 | 0.071 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_rise | -0.001 | -0.004 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_fall | -0.001 | -0.003 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_rise | -0.005 | -0.010 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_fall | -0.002 | 0.037 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_rise | -0.001 | -0.004 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_fall | 0.001 | -0.002 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_rise | -0.005 | 0.000 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_fall | -0.001 | 0.026 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_rise | -0.187 | -8.298 | -0.018 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_fall | -0.304 | 19.596 | -0.031 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_rise | 0.001 | 0.000 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_fall | 0.001 | -0.004 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_rise | -0.483 | 27.015 | -0.056 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_fall | 0.006 | -0.615 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_rise | -0.001 | 0.000 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_fall | -0.001 | -0.007 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_rise | -0.474 | 25.764 | -0.052 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_fall | 0.007 | -0.621 | +0.001 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_rise | -0.094 | -3.983 | -0.005 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_fall | -0.208 | 42.231 | -0.024 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_rise | -0.080 | -2.518 | -0.004 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_fall | -0.197 | 42.930 | -0.026 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_rise | -0.094 | -3.981 | -0.005 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_fall | -0.209 | 42.231 | -0.024 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_rise | 0.005 | 0.000 | +0.000 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_fall | -0.005 | -0.010 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_rise | -0.005 | -0.010 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_fall | -0.005 | -0.010 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_rise | -0.079 | -2.515 | -0.004 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_fall | -0.198 | 42.899 | -0.026 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_rise | -0.930 | 55.500 | -0.056 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_fall | 0.017 | -2.149 | +0.001 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_rise | -0.890 | 55.760 | -0.056 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_fall | -0.020 | -2.720 | +0.000 |

The largest summed gap is -0.081 pp (sky130_fd_sc_hd__nor2_8 A-Y/!B cell_rise).

## Grids and time

Direct-run grid at kit positions [1.0, 1.6667, 3.0, 3.0741, 3.2222, 3.6667, 3.8148, 4.1111, 4.4074, 5.0, 5.6667, 6.1111, 6.4074, 7.0] in slew and [1.0, 1.6667, 2.1111, 3.0, 3.6667, 4.1111, 5.0, 5.6667, 6.1111, 6.4074, 7.0] in load, interpolated onto the fresh grid by pchip.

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

Each session is one ngspice process on one thread, and the fresh and aged sessions share one pool. A point is two transients, one for each input edge.

| Stage | Sessions | Points | Session seconds | Mean seconds a transient |
|---|---|---|---|---|
| aged | 29 | 17864 | 7586 | 0.212 |
| fresh | 9 | 1530 | 697 | 0.228 |

The whole run took 4179 s on 2 workers.

## Omitted timing groups

None.
