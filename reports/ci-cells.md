# ci cells at tt, fresh and at three levels

Written by `quill-derate report` from the `.ci/run` of e0464cf from a clean clone on two cores (taskset -c 0,1) with an empty cache and an empty HOME, with the machine otherwise idle, on 2026-12-22. Every figure below comes from that run.

signoff verdicts: fresh-ci PASS, vectors-ci PASS, aged-ci PASS.

## Fresh tables against the kit

The error of each fresh delay and transition entry against the kit's tt table, from signoff's reference csv (signoff's own median over the same entries is 12.42 %).

| Arc class | Entries | Median error (%) |
|---|---|---|
| delay rise | 898 | 15.9 |
| delay fall | 898 | 11.6 |
| transition rise | 898 | 12.4 |
| transition fall | 898 | 9.5 |
| all | 3592 | 12.4 |

Entries by error band (%):

| Arc class | 0-5 | 5-10 | 10-15 | 15-20 | 20-25 | 25-30 | 30-35 | 35-40 | 40-45 | 45-50 | >=50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay rise | 144 | 134 | 143 | 145 | 160 | 108 | 42 | 13 | 7 | 1 | 1 |
| delay fall | 197 | 201 | 156 | 123 | 76 | 52 | 25 | 15 | 8 | 3 | 42 |
| transition rise | 222 | 161 | 146 | 103 | 107 | 99 | 38 | 11 | 5 | 6 | 0 |
| transition fall | 281 | 178 | 133 | 104 | 80 | 46 | 44 | 19 | 5 | 5 | 3 |
| all | 844 | 674 | 578 | 475 | 423 | 305 | 149 | 58 | 25 | 15 | 46 |

## Tables against signoff's own ngspice runs

| Configuration | Items | Worst item | Table (ps) | ngspice (ps) | Error | Share of the bound |
|---|---|---|---|---|---|---|
| fresh-ci | 72 | sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y@B/rise/between | 103.75 | 105.73 | -1.87 % | 0.37 |
| vectors-ci | 800 | sky130_fd_sc_hd__buf_1__v0/bti_34p3mV/delay/A-X/rise/between | 73.38 | 75.16 | -2.36 % | 0.47 |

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
| sky130_fd_sc_hd__buf_1 | run_v0 | 0 | X1 |
| sky130_fd_sc_hd__buf_1 | run_v1 | 1 | X3 |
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

Per arc edge and vector, the summed shift over the summed fresh delay across the selection grid (kit slew and load positions 1, 3, 5 and 7), both from the pair's direct runs at the deck's time step.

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
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 01 | -0.31 % | -0.59 % | -0.84 % |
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
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_rise | 0 | -0.27 % | -0.51 % | -0.74 % |
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_fall | 0 | +1.86 % | +3.75 % | +5.70 % |
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_rise | 1 | +2.19 % | +4.48 % | +6.91 % |
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_fall | 1 | -0.08 % | -0.15 % | -0.23 % |

Summed again in plain Python from the shift table entries of sky130_fd_sc_hd__inv_1 A-Y/always cell_rise at 51.5 mV (run_v0): the 16 selection entries sum to a shift of 700.313 ps over a fresh delay of 8820.970 ps, 7.9392 %, against 7.9392 % above.

## Linearity in dVth

The shift at 34.3 mV against the mean of the shifts at 17.2 and 51.5 mV, as the measured basis for interpolating linearly in dVth. The gap is the largest over the direct-run grid, and its %aging is summed over the selection grid like %aging itself.

| Cell | Run | Arc | Edge | Largest gap (ps) | Shift there (ps) | Summed gap (pp of %aging) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_rise | -1.040 | 65.710 | -0.061 |
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | cell_fall | -0.127 | -8.235 | -0.008 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_rise | -0.835 | 58.690 | -0.081 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | cell_fall | -0.095 | -7.473 | -0.015 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_rise | -0.851 | 52.778 | -0.075 |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | cell_fall | -0.096 | -5.870 | -0.019 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_rise | -0.496 | 32.686 | -0.039 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | cell_fall | -0.105 | -6.932 | -0.018 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_rise | -0.297 | 13.998 | -0.020 |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | cell_fall | 0.002 | -0.121 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_rise | -1.075 | 69.610 | -0.075 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | cell_fall | -0.117 | -6.190 | -0.007 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_rise | -0.159 | -5.868 | -0.016 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | cell_fall | -0.270 | 38.124 | -0.028 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_rise | -1.080 | 64.040 | -0.073 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | cell_fall | -0.138 | -6.446 | -0.010 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_rise | -0.169 | -8.189 | -0.018 |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | cell_fall | -0.277 | 35.937 | -0.030 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_rise | -0.385 | 20.080 | -0.032 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | cell_fall | -0.128 | -4.335 | -0.008 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_rise | -0.375 | 19.060 | -0.022 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | cell_fall | -0.002 | 0.071 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_rise | 0.001 | -0.001 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | cell_fall | -0.001 | -0.002 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_rise | 0.001 | -0.001 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | cell_fall | -0.001 | 0.042 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_rise | 0.001 | -0.001 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | cell_fall | -0.001 | -0.001 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_rise | 0.005 | 0.010 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | cell_fall | -0.001 | 0.009 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_rise | -0.169 | -8.184 | -0.018 |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | cell_fall | -0.285 | 36.658 | -0.031 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_rise | -0.001 | -0.001 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | cell_fall | 0.001 | -0.004 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_rise | -0.464 | 25.670 | -0.056 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | cell_fall | 0.004 | -0.907 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_rise | -0.001 | -0.001 | +0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | cell_fall | -0.001 | -0.001 | -0.000 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_rise | -0.418 | 25.762 | -0.052 |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | cell_fall | 0.006 | -1.087 | +0.001 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_rise | -0.159 | -5.868 | -0.016 |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/B | cell_fall | -0.270 | 38.124 | -0.028 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_rise | -0.094 | -3.983 | -0.005 |
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | cell_fall | -0.208 | 42.231 | -0.024 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_rise | -0.076 | -2.540 | -0.004 |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | cell_fall | -0.197 | 42.899 | -0.026 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_rise | 0.005 | 0.000 | +0.000 |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | cell_fall | -0.005 | -0.010 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_rise | -0.001 | -0.002 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | cell_fall | -0.005 | -0.010 | -0.000 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_rise | -0.890 | 55.880 | -0.056 |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | cell_fall | -0.017 | -2.782 | +0.001 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_rise | -0.885 | 56.900 | -0.056 |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | cell_fall | -0.020 | -2.720 | +0.000 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_rise | -0.094 | -3.983 | -0.005 |
| sky130_fd_sc_hd__and2_2 | run_v01 | A-X/B | cell_fall | -0.208 | 42.231 | -0.024 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_rise | -0.076 | -2.540 | -0.004 |
| sky130_fd_sc_hd__and2_2 | run_v10 | B-X/A | cell_fall | -0.197 | 42.899 | -0.026 |
| sky130_fd_sc_hd__buf_1 | run_v0 | A-X/always | cell_rise | -0.149 | -8.056 | -0.009 |
| sky130_fd_sc_hd__buf_1 | run_v0 | A-X/always | cell_fall | -0.298 | 35.897 | -0.027 |
| sky130_fd_sc_hd__buf_1 | run_v1 | A-X/always | cell_rise | -0.965 | 59.130 | -0.068 |
| sky130_fd_sc_hd__buf_1 | run_v1 | A-X/always | cell_fall | 0.005 | -1.067 | +0.001 |

The largest summed gap is -0.081 pp (sky130_fd_sc_hd__nor2_8 A-Y/!B cell_rise).

## Worst vectors

The vector whose tables each aged library takes for an arc edge, with its %aging over the selection grid read from the written vector and fresh libraries. The largest %aging wins and a tie goes to the lower vector index. `reports/ranking.md` ranks the cells by these tables.

| Cell | Arc | Edge | 17.2 mV | 25.8 mV | 34.3 mV | 51.5 mV |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_rise | 00 (+3.04 %) | 00 (+4.63 %) | 00 (+6.19 %) | 00 (+9.49 %) |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | cell_fall | 10 (+0.00 %) | 10 (+0.00 %) | 10 (+0.01 %) | 10 (+0.01 %) |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_rise | 11 (+1.87 %) | 11 (+2.85 %) | 11 (+3.82 %) | 11 (+5.88 %) |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | cell_fall | 00 (+2.15 %) | 00 (+3.25 %) | 00 (+4.34 %) | 00 (+6.59 %) |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_rise | 11 (+1.90 %) | 11 (+2.90 %) | 11 (+3.88 %) | 11 (+5.96 %) |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | cell_fall | 10 (+2.18 %) | 10 (+3.29 %) | 10 (+4.39 %) | 10 (+6.67 %) |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_rise | 11 (+1.84 %) | 11 (+2.81 %) | 11 (+3.77 %) | 11 (+5.81 %) |
| sky130_fd_sc_hd__and2_2 | A-X/B | cell_fall | 00 (+1.83 %) | 00 (+2.76 %) | 00 (+3.68 %) | 00 (+5.58 %) |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_rise | 11 (+1.85 %) | 11 (+2.82 %) | 11 (+3.78 %) | 11 (+5.82 %) |
| sky130_fd_sc_hd__and2_2 | B-X/A | cell_fall | 00 (+1.81 %) | 00 (+2.74 %) | 00 (+3.66 %) | 00 (+5.55 %) |
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_rise | 1 (+2.19 %) | 1 (+3.34 %) | 1 (+4.48 %) | 1 (+6.91 %) |
| sky130_fd_sc_hd__buf_1 | A-X/always | cell_fall | 0 (+1.86 %) | 0 (+2.81 %) | 0 (+3.75 %) | 0 (+5.70 %) |

Timing groups left out of an aged library:

- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_17p2mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_17p2mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_34p3mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_34p3mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_51p5mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_51p5mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_25p8mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_25p8mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)

## Direct-run grids

Each pair (one timing group of one shared run) belongs to a run class, the pairs of its timing group whose shifts agree on every device that does not stay off through the group. The class's first run grows one grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at 51.5 mV (`reports/pair-grids.md` gives the rule), and every member takes its shift tables. Least, median and largest are over the cell's grown grids. A round runs a cell's growing grids together, and a session start is the time ngspice took before its first point. Points and session seconds are those of the cell's rounds.

| Cell | Pairs | Classes | Met | Least | Median | Largest | Grid points | Rounds | Sessions | Points | Session seconds | Starts (s) | Mean start (s) | Worst share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 8 | 6 | 6 | 4 x 4 | 4 x 4 | 6 x 4 | 112 | 2 | 3 | 816 | 28 | 0.7 | 0.23 | 0.58 |
| sky130_fd_sc_hd__buf_1 | 2 | 2 | 2 | 4 x 4 | 4 x 4 | 5 x 4 | 36 | 2 | 2 | 284 | 5 | 0.5 | 0.25 | 0.67 |
| sky130_fd_sc_hd__inv_1 | 1 | 1 | 1 | 12 x 11 | 12 x 11 | 12 x 11 | 132 | 5 | 5 | 1844 | 23 | 1.0 | 0.21 | 0.85 |
| sky130_fd_sc_hd__nor2_8 | 4 | 4 | 4 | 4 x 4 | 8 x 5 | 9 x 9 | 201 | 4 | 4 | 2236 | 202 | 1.3 | 0.33 | 0.76 |
| sky130_fd_sc_hd__xnor2_1 | 16 | 15 | 15 | 4 x 4 | 4 x 4 | 7 x 7 | 304 | 3 | 6 | 2362 | 70 | 1.4 | 0.24 | 0.93 |

The worst held-out point of each grown grid, with the share of its bound that pchip used (above 1 is a miss). Members are the other runs of its class, and off names the devices taken as off through the timing group.

| Cell | Run | Arc | Members | Off | Grid | Rounds | Worst share | Worst point | State |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | run_v00 | A-X/B | run_v01 | X3 | 6 x 4 | 2 | 0.41 | cell_fall at 0.3399 ns, 0.001019 pF | met |
| sky130_fd_sc_hd__and2_2 | run_v00 | B-X/A | run_v10 | X1 | 6 x 4 | 2 | 0.58 | fall_transition at 0.3399 ns, 0.001019 pF | met |
| sky130_fd_sc_hd__and2_2 | run_v01 | B-X/A | none | X1 | 4 x 4 | 1 | 0.00 | cell_rise at 0.01745 ns, 0.008623 pF | met |
| sky130_fd_sc_hd__and2_2 | run_v10 | A-X/B | none | X3 | 4 x 4 | 1 | 0.00 | cell_rise at 0.01745 ns, 0.008623 pF | met |
| sky130_fd_sc_hd__and2_2 | run_v11 | A-X/B | none | X3 | 4 x 4 | 1 | 0.55 | cell_rise at 0.8596 ns, 0.002076 pF | met |
| sky130_fd_sc_hd__and2_2 | run_v11 | B-X/A | none | X1 | 4 x 4 | 1 | 0.45 | cell_rise at 0.8596 ns, 0.1487 pF | met |
| sky130_fd_sc_hd__buf_1 | run_v0 | A-X/always | none | none | 5 x 4 | 2 | 0.67 | cell_fall at 0.1618 ns, 0.00172 pF | met |
| sky130_fd_sc_hd__buf_1 | run_v1 | A-X/always | none | none | 4 x 4 | 1 | 0.57 | rise_transition at 0.8596 ns, 0.00172 pF | met |
| sky130_fd_sc_hd__inv_1 | run_v0 | A-Y/always | none | none | 12 x 11 | 5 | 0.85 | cell_rise at 0.1344 ns, 0.004435 pF | met |
| sky130_fd_sc_hd__nor2_8 | run_v00 | A-Y/!B | none | X3 X8 X9 X11 X14 X15 X26 X30 | 8 x 8 | 4 | 0.76 | cell_fall at 0.01745 ns, 0.00106 pF | met |
| sky130_fd_sc_hd__nor2_8 | run_v00 | B-Y/!A | none | X1 X6 X13 X17 X19 X20 X29 X31 | 9 x 9 | 4 | 0.71 | rise_transition at 0.1116 ns, 0.0008252 pF | met |
| sky130_fd_sc_hd__nor2_8 | run_v01 | A-Y/!B | none | X3 X8 X9 X11 X14 X15 X26 X30 | 8 x 5 | 3 | 0.69 | cell_rise at 0.1344 ns, 0.01011 pF | met |
| sky130_fd_sc_hd__nor2_8 | run_v01 | B-Y/!A | none | X1 X6 X13 X17 X19 X20 X29 X31 | 4 x 4 | 1 | 0.41 | cell_fall at 0.4926 ns, 0.00106 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/!B | none | X2 X4 X5 | 7 x 5 | 3 | 0.66 | cell_rise at 0.4092 ns, 0.00776 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | A-Y/B | run_v01 | X1 X6 | 5 x 4 | 2 | 0.64 | cell_fall at 0.09272 ns, 0.0008653 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/!A | none | X2 X3 X8 | 7 x 7 | 3 | 0.36 | rise_transition at 0.1948 ns, 0.0008653 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v00 | B-Y/A | none | X0 X7 | 4 x 4 | 1 | 0.92 | cell_rise at 0.8596 ns, 0.001497 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | A-Y/!B | none | X2 X4 X5 | 6 x 4 | 2 | 0.93 | cell_rise at 0.4092 ns, 0.04021 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/!A | none | X2 X3 X8 | 4 x 4 | 1 | 0.31 | cell_rise at 0.8596 ns, 0.001497 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v01 | B-Y/A | none | X0 X7 | 4 x 4 | 1 | 0.00 | cell_rise at 0.03045 ns, 0.00776 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/!B | none | X2 X4 X5 | 4 x 4 | 1 | 0.05 | cell_fall at 0.01745 ns, 0.004484 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | A-Y/B | none | X1 X6 | 4 x 4 | 1 | 0.00 | cell_fall at 0.09272 ns, 0.004484 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/!A | none | X2 X3 X8 | 4 x 4 | 1 | 0.01 | cell_fall at 0.01745 ns, 0.0008653 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v10 | B-Y/A | none | X0 X7 | 4 x 4 | 1 | 0.92 | cell_rise at 0.8596 ns, 0.001497 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/!B | none | X2 X4 X5 | 4 x 4 | 1 | 0.00 | cell_fall at 0.09272 ns, 0.0008653 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | A-Y/B | none | X1 X6 | 4 x 4 | 1 | 0.38 | rise_transition at 0.8596 ns, 0.001497 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/!A | none | X2 X3 X8 | 4 x 4 | 1 | 0.01 | cell_fall at 0.09272 ns, 0.0008653 pF | met |
| sky130_fd_sc_hd__xnor2_1 | run_v11 | B-Y/A | none | X0 X7 | 4 x 4 | 1 | 0.47 | rise_transition at 0.8596 ns, 0.001497 pF | met |

## Written grids and time

| Cell | Arc | Written grid (slews x loads) |
|---|---|---|
| sky130_fd_sc_hd__and2_2 | A-X/B | 9 x 7 |
| sky130_fd_sc_hd__and2_2 | B-X/A | 9 x 7 |
| sky130_fd_sc_hd__buf_1 | A-X/always | 10 x 7 |
| sky130_fd_sc_hd__inv_1 | A-Y/always | 13 x 14 |
| sky130_fd_sc_hd__nor2_8 | A-Y/!B | 12 x 11 |
| sky130_fd_sc_hd__xnor2_1 | A-Y/!B | 11 x 9 |
| sky130_fd_sc_hd__xnor2_1 | A-Y/B | 9 x 7 |
| sky130_fd_sc_hd__xnor2_1 | B-Y/!A | 13 x 12 |
| sky130_fd_sc_hd__xnor2_1 | B-Y/A | 10 x 7 |

Each session is one ngspice process on one thread, and the fresh and aged sessions share one pool. A point is two transients, one for each input edge.

| Stage | Sessions | Points | Session seconds | Mean seconds a transient |
|---|---|---|---|---|
| aged | 20 | 7542 | 329 | 0.022 |
| fresh | 15 | 4580 | 127 | 0.014 |
| fresh-rows-aging-0 | 3 | 305 | 24 | 0.039 |
| fresh-rows-aging-1 | 2 | 137 | 12 | 0.045 |
| fresh-rows-fresh-0 | 3 | 244 | 28 | 0.056 |
| fresh-rows-fresh-1 | 3 | 188 | 12 | 0.031 |
| fresh-rows-fresh-2 | 2 | 137 | 3 | 0.012 |
| validation | 13 | 2312 | 108 | 0.023 |
| validation-worst | 10 | 1152 | 46 | 0.020 |

The whole run took 370 s on 2 workers.

## Omitted timing groups

- sky130_fd_sc_hd__nor2_8 B-Y/!A: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__inv_1__v0 A-Y/always@bti_17p2mV: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B@bti_17p2mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B@bti_17p2mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A@bti_17p2mV: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v01 B-Y/!A@bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v10 B-Y/!A@bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v11 B-Y/!A@bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1__v0 A-Y/always@bti_34p3mV: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B@bti_34p3mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B@bti_34p3mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A@bti_34p3mV: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v01 B-Y/!A@bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v10 B-Y/!A@bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v11 B-Y/!A@bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1__v0 A-Y/always@bti_51p5mV: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B@bti_51p5mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B@bti_51p5mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A@bti_51p5mV: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v01 B-Y/!A@bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v10 B-Y/!A@bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v11 B-Y/!A@bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1__v0 A-Y/always@bti_25p8mV: review point quill:point:inv_1-v0-A-fall-1168ps-1p459fF: cell_fall at 51.5 mV, slew 1.168 ns, load 0.001459 pF, bound ratio 0.390, 108.770 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8__v00 A-Y/!B@bti_25p8mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.151, 4.040 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__nor2_8__v01 A-Y/!B@bti_25p8mV: validation: cell_fall at 42.9 mV, slew 1.217 ns, load 0.0006628 pF, bound ratio 0.161, 2.994 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1__v00 B-Y/!A@bti_25p8mV: review point quill:point:xnor2_1-v00-B-fall-1323ps-0p555fF: cell_fall at 51.5 mV, slew 1.323 ns, load 0.000555 pF, bound ratio 0.287, 8.628 pp off in %aging (bound 1 and 1 pp); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v01 B-Y/!A@bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v10 B-Y/!A@bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__xnor2_1__v11 B-Y/!A@bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_17p2mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_17p2mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_17p2mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_34p3mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_34p3mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_34p3mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_51p5mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_51p5mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_51p5mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
- sky130_fd_sc_hd__inv_1 A-Y/always@aged_bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %)
- sky130_fd_sc_hd__nor2_8 B-Y/!A@aged_bti_25p8mV: fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps)
- sky130_fd_sc_hd__nor2_8 A-Y/!B@aged_bti_25p8mV: aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %)
- sky130_fd_sc_hd__xnor2_1 B-Y/!A@aged_bti_25p8mV: aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %)
