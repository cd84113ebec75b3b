# Fresh characterisation against the kit

Each delay and transition entry of the fresh library is compared with the kit's tt table at the same index, as signoff's `reference` check lists it (`models/reference.tt.csv`). The error is |own - kit| / |kit|. The classes are delay rise (`cell_rise`), delay fall (`cell_fall`), transition rise (`rise_transition`) and transition fall (`fall_transition`). The worst arc item is the largest error against signoff's own ngspice runs as a share of its bound (5 % or 2 ps). This file and its figures are written by `quill-derate report --fresh`.

## The ci set

Made by the `.ci/run` of 5d64c84 from a clean clone on two cores (taskset -c 0,1) with an empty cache, beside a full run on the other cores, on 2026-12-21.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 898 | 15.9 | [ci-delay-rise.png](fresh/ci-delay-rise.png) |
| delay fall | 898 | 11.6 | [ci-delay-fall.png](fresh/ci-delay-fall.png) |
| transition rise | 898 | 12.4 | [ci-transition-rise.png](fresh/ci-transition-rise.png) |
| transition fall | 898 | 9.5 | [ci-transition-fall.png](fresh/ci-transition-fall.png) |
| all | 3592 | 12.4 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__buf_1 | 280 | 11.8 | 14.2 | 5.8 | 14.2 | 11.7 |
| sky130_fd_sc_hd__inv_1 | 728 | 11.2 | 20.8 | 11.7 | 10.4 | 6.0 |
| sky130_fd_sc_hd__nor2_8 | 528 | 22.1 | 22.5 | 18.3 | 23.2 | 22.5 |
| sky130_fd_sc_hd__xnor2_1 | 1552 | 10.4 | 11.6 | 12.8 | 8.4 | 7.4 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y@B/rise/between`, table 103.75 ps against 105.73 ps, 0.37 of its bound (pass).

## The full set

Made by the full run of 064fdce on eight workers from an empty cache (2956 s, 379 sessions), written again from its cache by 228e8ad on six workers, which simulated 21 sessions of the validation's worst vectors because its vector libraries keep the timing groups that the %aging cap leaves out of the aged libraries, on 2026-12-21.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 5859 | 16.5 | [full-delay-rise.png](fresh/full-delay-rise.png) |
| delay fall | 5859 | 19.4 | [full-delay-fall.png](fresh/full-delay-fall.png) |
| transition rise | 5859 | 19.2 | [full-transition-rise.png](fresh/full-transition-rise.png) |
| transition fall | 5859 | 17.4 | [full-transition-fall.png](fresh/full-transition-fall.png) |
| all | 23436 | 18.0 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 8988 | 18.4 | 18.3 | 15.8 | 22.8 | 16.9 |
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__buf_1 | 280 | 11.8 | 14.2 | 5.8 | 14.2 | 11.7 |
| sky130_fd_sc_hd__fa_2 | 3764 | 20.9 | 18.5 | 24.2 | 13.8 | 22.3 |
| sky130_fd_sc_hd__inv_1 | 728 | 11.2 | 20.8 | 11.7 | 10.4 | 6.0 |
| sky130_fd_sc_hd__mux2i_4 | 2868 | 25.8 | 27.0 | 22.4 | 28.5 | 20.5 |
| sky130_fd_sc_hd__nor2_8 | 528 | 22.1 | 22.5 | 18.3 | 23.2 | 22.5 |
| sky130_fd_sc_hd__o211ai_2 | 4224 | 12.7 | 4.1 | 21.2 | 12.7 | 16.9 |
| sky130_fd_sc_hd__xnor2_1 | 1552 | 10.4 | 11.6 | 12.8 | 8.4 | 7.4 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between`, table 461.98 ps against 447.83 ps, 0.63 of its bound (pass).
