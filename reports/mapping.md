# Mapping an adder with the written libraries

## ci set

Written by `quill-derate report --mapping` from `quill-derate check mapping` on the build of the .ci/run of 6060d19 on a clean clone on two cores (taskset -c 0,1) with an empty HOME on 2026-12-21, beside a signoff of the full set on the other six cores. The check passed: Yosys mapped the adder with 17 of the 17 libraries the run wrote, and OpenSTA read with no warning the 8 that signoff does not read (the factor libraries and the validation's vector and factor libraries).

Yosys and ABC printed no warning or error beyond ABC's note on a combinational network and, for a library with multi-output cells, its note on them.

### Cells of each mapping

| Library | Cells | By type |
|---|---|---|
| fresh | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| factor 17.2 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 17.2 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 17.2 mV | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| factor 25.8 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 25.8 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 25.8 mV | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| factor 34.3 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 34.3 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 34.3 mV | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| factor 51.5 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 51.5 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 51.5 mV | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| validation factor 8.6 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 8.6 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 42.9 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 42.9 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |

### The adder in OpenSTA

The netlist mapped with the fresh library is timed on the fresh library and on the aged library of each level. The arrival is that of the worst path to `co`, the loss is its increase against fresh, and the sum is the same path read again from the library's tables.

| Library | Arrival (ns) | Loss (%) | Summed from the tables (ns) | Error (%) |
|---|---|---|---|---|
| fresh | 1.5909 |  | 1.5909 | -0.000 |
| aged 17.2 mV | 1.6235 | +2.05 | 1.6235 | -0.000 |
| aged 25.8 mV | 1.6406 | +3.12 | 1.6406 | -0.000 |
| aged 34.3 mV | 1.6575 | +4.19 | 1.6575 | -0.000 |
| aged 51.5 mV | 1.6937 | +6.46 | 1.6937 | -0.000 |

### The fresh path stage by stage

From `a[0]` to `co`. Slew and load are OpenSTA's, the table delay is read at them by bilinear interpolation, and the wires and the input delay add 0.00 ps.

| Instance | Cell | Arc | Table | Slew (ns) | Load (fF) | OpenSTA (ps) | Table (ps) |
|---|---|---|---|---|---|---|---|
| _066_ | sky130_fd_sc_hd__xnor2_1 | A to Y | cell_rise | 0.0500 | 19.891 | 381.06 | 381.06 |
| _067_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_fall | 0.4533 | 16.451 | 51.47 | 51.47 |
| _068_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0724 | 18.253 | 86.05 | 86.05 |
| _071_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_fall | 0.0703 | 16.451 | 39.84 | 39.84 |
| _072_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0724 | 18.253 | 86.05 | 86.05 |
| _075_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_fall | 0.0703 | 16.451 | 39.84 | 39.84 |
| _076_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0724 | 18.253 | 86.05 | 86.05 |
| _079_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_fall | 0.0703 | 16.451 | 39.84 | 39.84 |
| _080_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0724 | 18.253 | 86.05 | 86.05 |
| _083_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_fall | 0.0703 | 16.451 | 39.84 | 39.84 |
| _084_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0724 | 4.887 | 59.69 | 59.69 |
| _085_ | sky130_fd_sc_hd__and2_2 | B to X | cell_rise | 0.0388 | 16.455 | 155.83 | 155.83 |
| _086_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_fall | 0.0984 | 4.507 | 24.96 | 24.96 |
| _087_ | sky130_fd_sc_hd__and2_2 | B to X | cell_fall | 0.0212 | 16.451 | 179.85 | 179.85 |
| _088_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_rise | 0.0580 | 4.887 | 53.72 | 53.72 |
| _089_ | sky130_fd_sc_hd__and2_2 | B to X | cell_rise | 0.0365 | 16.455 | 155.16 | 155.15 |
| _090_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_fall | 0.0984 | 5.000 | 25.63 | 25.63 |

## full set

Written by `quill-derate report --mapping` from `quill-derate check mapping` on the build of `quill-derate run --set full --workers 6` of 1d34291 on 2026-12-21 (4574 s, beside a ci run with its signoff and a .ci/run on the other two cores), checked at 6060d19. The check passed: Yosys mapped the adder with 17 of the 17 libraries the run wrote, and OpenSTA read with no warning the 8 that signoff does not read (the factor libraries and the validation's vector and factor libraries).

Yosys and ABC printed no warning or error beyond ABC's note on a combinational network and, for a library with multi-output cells, its note on them.

### Cells of each mapping

| Library | Cells | By type |
|---|---|---|
| fresh | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| factor 17.2 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 17.2 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 17.2 mV | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| factor 25.8 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 25.8 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 25.8 mV | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| factor 34.3 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 34.3 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 34.3 mV | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| factor 51.5 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 51.5 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| aged 51.5 mV | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| validation factor 8.6 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 8.6 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 42.9 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 42.9 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |

### The adder in OpenSTA

The netlist mapped with the fresh library is timed on the fresh library and on the aged library of each level. The arrival is that of the worst path to `co`, the loss is its increase against fresh, and the sum is the same path read again from the library's tables.

| Library | Arrival (ns) | Loss (%) | Summed from the tables (ns) | Error (%) |
|---|---|---|---|---|
| fresh | 1.3114 |  | 1.3114 | +0.001 |
| aged 17.2 mV | 1.3378 | +2.01 | 1.3378 | +0.001 |
| aged 25.8 mV | 1.3517 | +3.07 | 1.3517 | +0.001 |
| aged 34.3 mV | 1.3654 | +4.12 | 1.3654 | +0.001 |
| aged 51.5 mV | 1.3947 | +6.35 | 1.3947 | +0.001 |

### The fresh path stage by stage

From `a[0]` to `co`. Slew and load are OpenSTA's, the table delay is read at them by bilinear interpolation, and the wires and the input delay add 0.00 ps.

| Instance | Cell | Arc | Table | Slew (ns) | Load (fF) | OpenSTA (ps) | Table (ps) |
|---|---|---|---|---|---|---|---|
| _085_ | sky130_fd_sc_hd__xnor2_1 | A to Y | cell_rise | 0.0500 | 19.891 | 381.06 | 381.06 |
| _086_ | sky130_fd_sc_hd__nor2_8 | B to Y | cell_fall | 0.4533 | 6.040 | 25.42 | 25.42 |
| _090_ | sky130_fd_sc_hd__o211ai_2 | A2 to Y | cell_rise | 0.0573 | 2.156 | 101.66 | 101.66 |
| _091_ | sky130_fd_sc_hd__and2_2 | B to X | cell_rise | 0.0792 | 18.253 | 174.13 | 174.14 |
| _094_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_fall | 0.1076 | 6.040 | 38.25 | 38.25 |
| _098_ | sky130_fd_sc_hd__o211ai_2 | A2 to Y | cell_rise | 0.0573 | 2.156 | 101.66 | 101.66 |
| _099_ | sky130_fd_sc_hd__and2_2 | B to X | cell_rise | 0.0792 | 9.848 | 141.33 | 141.33 |
| _105_ | sky130_fd_sc_hd__o211ai_2 | A1 to Y | cell_fall | 0.0650 | 5.165 | 74.51 | 74.51 |
| _107_ | sky130_fd_sc_hd__o211ai_2 | C1 to Y | cell_rise | 0.0497 | 5.178 | 56.40 | 56.40 |
| _109_ | sky130_fd_sc_hd__o211ai_2 | C1 to Y | cell_fall | 0.1109 | 1.052 | 60.41 | 60.41 |
| _110_ | sky130_fd_sc_hd__and2_2 | B to X | cell_fall | 0.0369 | 5.000 | 156.52 | 156.52 |

