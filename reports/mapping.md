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

Written by `quill-derate report --mapping` from `quill-derate check mapping` on the build of the full run of 064fdce on eight workers from an empty cache (2956 s, 379 sessions), written again from its cache by 228e8ad on six workers, which simulated 21 sessions of the validation's worst vectors because its vector libraries keep the timing groups that the %aging cap leaves out of the aged libraries, on 2026-12-21. The check passed: Yosys mapped the adder with 13 of the 17 libraries the run wrote, and OpenSTA read with no warning the 8 that signoff does not read (the factor libraries and the validation's vector and factor libraries).

The aged libraries below leave out cells of the fresh library, and the pending list names each of those cells, so the check neither mapped the adder with these libraries nor timed it on them. The reasons are those of build/omitted.txt.

| Library | Cell left out | Reasons |
|---|---|---|
| aged 17.2 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 17.2 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 17.2 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 17.2 mV | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| aged 17.2 mV | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| aged 17.2 mV | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| aged 25.8 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 25.8 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 25.8 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 25.8 mV | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| aged 25.8 mV | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| aged 25.8 mV | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| aged 34.3 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 34.3 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 34.3 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 34.3 mV | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| aged 34.3 mV | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| aged 34.3 mV | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| aged 51.5 mV | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| aged 51.5 mV | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| aged 51.5 mV | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| aged 51.5 mV | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| aged 51.5 mV | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| aged 51.5 mV | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |

Yosys and ABC printed no warning or error beyond ABC's note on a combinational network and, for a library with multi-output cells, its note on them.

### Cells of each mapping

| Library | Cells | By type |
|---|---|---|
| fresh | 66 | 19 sky130_fd_sc_hd__and2_2, 24 sky130_fd_sc_hd__inv_1, 4 sky130_fd_sc_hd__nor2_8, 7 sky130_fd_sc_hd__o211ai_2, 12 sky130_fd_sc_hd__xnor2_1 |
| factor 17.2 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 17.2 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 25.8 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 25.8 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 34.3 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 34.3 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| factor 51.5 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| vector 51.5 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 8.6 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 8.6 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation factor 42.9 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |
| validation vector 42.9 mV | 66 | 19 sky130_fd_sc_hd__and2_2__v00, 24 sky130_fd_sc_hd__inv_1__v0, 4 sky130_fd_sc_hd__nor2_8__v00, 7 sky130_fd_sc_hd__o211ai_2__v0000, 12 sky130_fd_sc_hd__xnor2_1__v00 |

### The adder in OpenSTA

The netlist mapped with the fresh library is timed on the fresh library and on the aged library of each level. The arrival is that of the worst path to `co`, the loss is its increase against fresh, and the sum is the same path read again from the library's tables.

| Library | Arrival (ns) | Loss (%) | Summed from the tables (ns) | Error (%) |
|---|---|---|---|---|
| fresh | 1.1363 |  | 1.1363 | +0.001 |

### The fresh path stage by stage

From `b[1]` to `co`. Slew and load are OpenSTA's, the table delay is read at them by bilinear interpolation, and the wires and the input delay add 0.00 ps.

| Instance | Cell | Arc | Table | Slew (ns) | Load (fF) | OpenSTA (ps) | Table (ps) |
|---|---|---|---|---|---|---|---|
| _081_ | sky130_fd_sc_hd__and2_2 | B to X | cell_fall | 0.0500 | 6.001 | 165.39 | 165.39 |
| _082_ | sky130_fd_sc_hd__inv_1 | A to Y | cell_rise | 0.0366 | 5.203 | 65.45 | 65.45 |
| _090_ | sky130_fd_sc_hd__o211ai_2 | C1 to Y | cell_fall | 0.0607 | 2.142 | 52.65 | 52.65 |
| _091_ | sky130_fd_sc_hd__and2_2 | B to X | cell_fall | 0.0348 | 18.352 | 189.80 | 189.80 |
| _094_ | sky130_fd_sc_hd__nor2_8 | A to Y | cell_rise | 0.0617 | 6.089 | 71.48 | 71.48 |
| _098_ | sky130_fd_sc_hd__o211ai_2 | A2 to Y | cell_fall | 0.0386 | 2.142 | 46.32 | 46.32 |
| _099_ | sky130_fd_sc_hd__and2_2 | B to X | cell_fall | 0.0348 | 9.822 | 170.02 | 170.02 |
| _105_ | sky130_fd_sc_hd__o211ai_2 | A1 to Y | cell_rise | 0.0447 | 5.178 | 134.14 | 134.13 |
| _107_ | sky130_fd_sc_hd__o211ai_2 | C1 to Y | cell_fall | 0.1109 | 5.165 | 81.12 | 81.12 |
| _109_ | sky130_fd_sc_hd__o211ai_2 | C1 to Y | cell_rise | 0.0561 | 1.066 | 42.31 | 42.32 |
| _110_ | sky130_fd_sc_hd__and2_2 | B to X | cell_rise | 0.0676 | 5.000 | 117.66 | 117.66 |

