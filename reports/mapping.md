# Mapping an adder with the written libraries

## ci set

Written by `quill-derate report --mapping` from `quill-derate check mapping` on the build of the `.ci/run` of 5d64c84 from a clean clone on two cores (taskset -c 0,1) with an empty cache, beside a full run on the other cores, on 2026-12-21. The check passed: Yosys mapped the adder with 13 of the 17 libraries the run wrote, and OpenSTA read with no warning the 8 that signoff does not read (the factor libraries and the validation's vector and factor libraries).

The aged libraries below leave out cells of the fresh library, and the pending list names each of those cells, so the check neither mapped the adder with these libraries nor timed it on them. The reasons are those of build/omitted.txt.

| Library | Cell left out | Reasons |
|---|---|---|
| aged 17.2 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 17.2 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 17.2 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 25.8 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 25.8 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 25.8 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 34.3 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 34.3 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 34.3 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 51.5 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 51.5 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 51.5 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |

Yosys and ABC printed no warning or error beyond ABC's note on a combinational network and, for a library with multi-output cells, its note on them.

### Cells of each mapping

| Library | Cells | By type |
|---|---|---|
| fresh | 55 | 13 sky130_fd_sc_hd__and2_2, 12 sky130_fd_sc_hd__inv_1, 13 sky130_fd_sc_hd__nor2_8, 17 sky130_fd_sc_hd__xnor2_1 |
| factor 17.2 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 17.2 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 25.8 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 25.8 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 34.3 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 34.3 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 51.5 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 51.5 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 8.6 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 8.6 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 42.9 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 42.9 mV | 55 | 13 sky130_fd_sc_hd__and2_2__v00, 12 sky130_fd_sc_hd__inv_1__v0, 13 sky130_fd_sc_hd__nor2_8__v00, 17 sky130_fd_sc_hd__xnor2_1__v00 |

### The adder in OpenSTA

The netlist mapped with the fresh library is timed on the fresh library and on the aged library of each level. The arrival is that of the worst path to `co`, the loss is its increase against fresh, and the sum is the same path read again from the library's tables.

| Library | Arrival (ns) | Loss (%) | Summed from the tables (ns) | Error (%) |
|---|---|---|---|---|
| fresh | 0.2767 |  | 0.2767 | +0.001 |

### The fresh path stage by stage

From `a[7]` to `co`. Slew and load are OpenSTA's, the table delay is read at them by bilinear interpolation, and the wires and the input delay add 0.00 ps.

| Instance | Cell | Arc | Table | Slew (ns) | Load (fF) | OpenSTA (ps) | Table (ps) |
|---|---|---|---|---|---|---|---|
| _046_ | sky130_fd_sc_hd__inv_1 | A to Y | cell_fall | 0.0500 | 4.911 | 39.78 | 39.78 |
| _054_ | sky130_fd_sc_hd__and2_2 | A to X | cell_fall | 0.0269 | 16.296 | 169.16 | 169.16 |
| _090_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_rise | 0.0577 | 5.000 | 67.72 | 67.72 |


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

