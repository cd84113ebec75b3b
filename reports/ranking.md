# Ranking against inv_1

## ci set

Written by `quill-derate rank` from the aged libraries of the `.ci/run` of 5d64c84 from a clean clone on two cores (taskset -c 0,1) with an empty cache, beside a full run on the other cores, on 2026-12-21. A cell's %aging pools every arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid (kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts interpolated in dVth between 17.2 and 34.3 mV.

### 17.2 mV

No ranking at 17.2 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 25.8 mV

No ranking at 25.8 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 34.3 mV

No ranking at 34.3 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### 51.5 mV

No ranking at 51.5 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1 (listed).

### Cells left out

An aged library leaves a cell out whole when one of its timing groups has no model that meets its bound. Each cell below stands on the pending list, is not ranked at its level and is given with the reasons of build/omitted.txt.

| Level (mV) | Cell | Reasons |
|---|---|---|
| 17.2 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 17.2 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 17.2 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 25.8 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 25.8 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 25.8 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 34.3 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 34.3 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 34.3 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 51.5 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 51.5 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 51.5 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |

No histogram is drawn, because the aged library at 51.5 mV leaves out sky130_fd_sc_hd__inv_1 (listed) and that level has no ranking.


## full set

Written by `quill-derate rank` from the aged libraries of the full run of 064fdce on eight workers from an empty cache (2956 s, 379 sessions), written again from its cache by 228e8ad on six workers, which simulated 21 sessions of the validation's worst vectors because its vector libraries keep the timing groups that the %aging cap leaves out of the aged libraries, on 2026-12-21. A cell's %aging pools every arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid (kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts interpolated in dVth between 17.2 and 34.3 mV.

### 17.2 mV

No ranking at 17.2 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__mux2i_4 (listed).

### 25.8 mV

No ranking at 25.8 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__mux2i_4 (listed).

### 34.3 mV

No ranking at 34.3 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__mux2i_4 (listed).

### 51.5 mV

No ranking at 51.5 mV, because the aged library leaves out sky130_fd_sc_hd__inv_1 (listed), so no cell can be set against it.

The aged library also leaves out sky130_fd_sc_hd__nor2_8, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__o211ai_2, sky130_fd_sc_hd__mux2i_4 (listed).

### Cells left out

An aged library leaves a cell out whole when one of its timing groups has no model that meets its bound. Each cell below stands on the pending list, is not ranked at its level and is given with the reasons of build/omitted.txt.

| Level (mV) | Cell | Reasons |
|---|---|---|
| 17.2 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 17.2 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 17.2 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 17.2 | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| 17.2 | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| 17.2 | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| 25.8 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 25.8 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 25.8 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 25.8 | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| 25.8 | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| 25.8 | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| 34.3 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 34.3 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 34.3 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 34.3 | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| 34.3 | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| 34.3 | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |
| 51.5 | sky130_fd_sc_hd__inv_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0009624 pF, 222.95 of its bound (fresh 1.909 ps over a floor of 1.680 ps, %aging read -443.69 % against -354.51 %) |
| 51.5 | sky130_fd_sc_hd__nor2_8 | fresh refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall fresh at slew 0.8596 ns, load 0.01219 pF, 1.22 of its bound (fresh 27.991 ps, read 26.773 ps); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 1.346 ns, load 0.001279 pF, 7.75 of its bound (fresh 3.194 ps over a floor of 2.460 ps, %aging read -364.25 % against -361.15 %) |
| 51.5 | sky130_fd_sc_hd__xnor2_1 | aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.454 ns, load 0.0006885 pF, 10.40 of its bound (fresh 4.810 ps over a floor of 1.100 ps, %aging read -178.01 % against -173.84 %) |
| 51.5 | sky130_fd_sc_hd__a221oi_1 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 59.13 of its bound (fresh 1.687 ps over a floor of 0.670 ps, %aging read -386.89 % against -363.23 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0005455 pF, 29.69 of its bound (fresh 2.226 ps over a floor of 1.810 ps, %aging read -256.76 % against -244.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 6.70 of its bound (fresh 9.182 ps over a floor of 9.030 ps, %aging read -59.05 % against -56.37 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 0.9432 ns, load 0.0005951 pF, 95.91 of its bound (fresh 1.323 ps over a floor of 0.940 ps, %aging read -478.13 % against -439.77 %); aging refinement: its written grid would grow to 15 x 13, past 14 x 14; worst miss cell_fall aging at slew 0.9004 ns, load 0.0006492 pF, 17.52 of its bound (fresh 5.608 ps over a floor of 1.510 ps, %aging read -96.90 % against -89.89 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.04 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001194 pF, 7.00 of its bound (fresh 7.403 ps over a floor of 5.180 ps, %aging read -101.44 % against -98.64 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.367 ns, load 0.001484 pF, 5.10 of its bound (fresh 7.546 ps over a floor of 6.200 ps, %aging read -103.08 % against -101.03 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.227 ns, load 0.001247 pF, 2.52 of its bound (fresh 12.815 ps over a floor of 12.230 ps, %aging read -53.38 % against -52.38 %) |
| 51.5 | sky130_fd_sc_hd__o211ai_2 | aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0005545 pF, 1.64 of its bound (fresh 5.265 ps over a floor of 4.400 ps, %aging read -230.90 % against -230.24 %); aging refinement: its written grid would grow to 13 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.477 ns, load 0.0007564 pF, 32.09 of its bound (fresh 1.459 ps over a floor of 0.700 ps, %aging read -1221.09 % against -1208.25 %); aging refinement: its written grid would grow to 14 x 15, past 14 x 14; worst miss cell_fall aging at slew 1.417 ns, load 0.0009798 pF, 52.29 of its bound (fresh 1.826 ps over a floor of 0.600 ps, %aging read -871.78 % against -850.86 %) |
| 51.5 | sky130_fd_sc_hd__mux2i_4 | aging refinement: its written grid would grow to 15 x 12, past 14 x 14; worst miss cell_fall aging at slew 1.118 ns, load 0.001873 pF, 5.35 of its bound (fresh 10.258 ps over a floor of 9.270 ps, %aging read -90.65 % against -88.51 %); aging refinement: its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_fall aging at slew 1.432 ns, load 0.00343 pF, 5.53 of its bound (fresh 8.473 ps over a floor of 4.352 ps, %aging read -142.58 % against -140.36 %) |

No histogram is drawn, because the aged library at 51.5 mV leaves out sky130_fd_sc_hd__inv_1 (listed) and that level has no ranking.

