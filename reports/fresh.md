# Fresh characterisation against the kit

Each delay and transition entry of the fresh library is compared with the kit's tt table at the same index, as signoff's `reference` check lists it (`models/reference.tt.csv`). The error is |own - kit| / |kit|. The classes are delay rise (`cell_rise`), delay fall (`cell_fall`), transition rise (`rise_transition`) and transition fall (`fall_transition`). The worst arc item is the largest error against signoff's own ngspice runs as a share of its bound (5 % or 2 ps). This file and its figures are written by `quill-derate report --fresh`.

## The ci set

Made by the .ci/run of 6060d19 on a clean clone on two cores (taskset -c 0,1) with an empty HOME on 2026-12-21, beside a signoff of the full set on the other six cores, whose fresh-ci signoff it is.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 960 | 17.9 | [ci-delay-rise.png](fresh/ci-delay-rise.png) |
| delay fall | 960 | 12.7 | [ci-delay-fall.png](fresh/ci-delay-fall.png) |
| transition rise | 960 | 16.1 | [ci-transition-rise.png](fresh/ci-transition-rise.png) |
| transition fall | 960 | 11.8 | [ci-transition-fall.png](fresh/ci-transition-fall.png) |
| all | 3840 | 14.6 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__buf_1 | 252 | 11.9 | 13.9 | 6.6 | 14.2 | 11.2 |
| sky130_fd_sc_hd__inv_1 | 624 | 11.7 | 20.3 | 9.2 | 14.9 | 6.7 |
| sky130_fd_sc_hd__nor2_8 | 1104 | 22.3 | 22.8 | 18.2 | 24.1 | 18.9 |
| sky130_fd_sc_hd__xnor2_1 | 1356 | 10.9 | 12.4 | 13.3 | 10.2 | 8.2 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y@B/rise/between`, table 103.75 ps against 105.73 ps, 0.37 of its bound (pass).

## The full set

Made by `quill-derate run --set full --workers 6` of 1d34291 on 2026-12-21 (4574 s, beside a ci run with its signoff and a .ci/run on the other two cores), and its fresh-full signoff run at 6060d19.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 5687 | 17.8 | [full-delay-rise.png](fresh/full-delay-rise.png) |
| delay fall | 5687 | 20.2 | [full-delay-fall.png](fresh/full-delay-fall.png) |
| transition rise | 5687 | 21.2 | [full-transition-rise.png](fresh/full-transition-rise.png) |
| transition fall | 5687 | 18.3 | [full-transition-fall.png](fresh/full-transition-fall.png) |
| all | 22748 | 19.3 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 8632 | 20.1 | 19.8 | 17.2 | 24.8 | 18.0 |
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__buf_1 | 252 | 11.9 | 13.9 | 6.6 | 14.2 | 11.2 |
| sky130_fd_sc_hd__fa_2 | 3764 | 20.9 | 18.5 | 24.2 | 13.8 | 22.3 |
| sky130_fd_sc_hd__inv_1 | 624 | 11.7 | 20.3 | 9.2 | 14.9 | 6.7 |
| sky130_fd_sc_hd__mux2i_4 | 2696 | 26.4 | 27.2 | 23.5 | 29.1 | 20.8 |
| sky130_fd_sc_hd__nor2_8 | 1104 | 22.3 | 22.8 | 18.2 | 24.1 | 18.9 |
| sky130_fd_sc_hd__o211ai_2 | 3816 | 13.8 | 4.5 | 22.8 | 13.8 | 19.0 |
| sky130_fd_sc_hd__xnor2_1 | 1356 | 10.9 | 12.4 | 13.3 | 10.2 | 8.2 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between`, table 461.98 ps against 447.83 ps, 0.63 of its bound (pass).
