# Fresh characterisation against the kit

Each delay and transition entry of the fresh library is compared with the kit's tt table at the same index, as signoff's `reference` check lists it (`models/reference.tt.csv`). The error is |own - kit| / |kit|. The classes are delay rise (`cell_rise`), delay fall (`cell_fall`), transition rise (`rise_transition`) and transition fall (`fall_transition`). The worst arc item is the largest error against signoff's own ngspice runs as a share of its bound (5 % or 2 ps). This file and its figures are written by `quill-derate report --fresh`.

## The ci set

Made by `quill-derate run --set ci` on 8 workers from the result cache of the full run below, then `signoff run signoff/fresh.toml`, on 2026-12-20 at commit 4a58391.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 839 | 18.0 | [ci-delay-rise.png](fresh/ci-delay-rise.png) |
| delay fall | 839 | 13.0 | [ci-delay-fall.png](fresh/ci-delay-fall.png) |
| transition rise | 839 | 16.2 | [ci-transition-rise.png](fresh/ci-transition-rise.png) |
| transition fall | 839 | 11.7 | [ci-transition-fall.png](fresh/ci-transition-fall.png) |
| all | 3356 | 14.6 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__inv_1 | 572 | 11.6 | 20.4 | 9.2 | 14.0 | 6.4 |
| sky130_fd_sc_hd__nor2_8 | 1012 | 22.0 | 22.5 | 17.1 | 24.0 | 18.9 |
| sky130_fd_sc_hd__xnor2_1 | 1268 | 11.0 | 12.4 | 13.3 | 10.2 | 8.2 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__xnor2_1/tt/delay/A-Y@B/rise/between`, table 103.75 ps against 105.73 ps, 0.37 of its bound (pass).

## The full set

Made by `quill-derate run --set full --workers 8` (980 s, of which the fresh stage took 730 s for 10,540 points), then `signoff run signoff/fresh.toml -D set=full`, on 2026-12-20 at commit 4a58391.

| Arc class | Entries | Median error (%) | Histogram |
|---|---|---|---|
| delay rise | 5296 | 17.6 | [full-delay-rise.png](fresh/full-delay-rise.png) |
| delay fall | 5296 | 19.7 | [full-delay-fall.png](fresh/full-delay-fall.png) |
| transition rise | 5296 | 20.8 | [full-transition-rise.png](fresh/full-transition-rise.png) |
| transition fall | 5296 | 18.0 | [full-transition-fall.png](fresh/full-transition-fall.png) |
| all | 21184 | 18.9 | |

| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 8236 | 19.0 | 19.1 | 16.1 | 24.0 | 17.4 |
| sky130_fd_sc_hd__and2_2 | 504 | 10.4 | 15.3 | 8.3 | 6.7 | 13.0 |
| sky130_fd_sc_hd__fa_2 | 3692 | 21.0 | 18.9 | 24.3 | 13.8 | 22.3 |
| sky130_fd_sc_hd__inv_1 | 572 | 11.6 | 20.4 | 9.2 | 14.0 | 6.4 |
| sky130_fd_sc_hd__mux2i_4 | 2432 | 26.2 | 27.0 | 22.3 | 28.9 | 21.5 |
| sky130_fd_sc_hd__nor2_8 | 1012 | 22.0 | 22.5 | 17.1 | 24.0 | 18.9 |
| sky130_fd_sc_hd__o211ai_2 | 3468 | 13.7 | 4.2 | 22.2 | 13.4 | 18.4 |
| sky130_fd_sc_hd__xnor2_1 | 1268 | 11.0 | 12.4 | 13.3 | 10.2 | 8.2 |

Worst arc item against signoff's runs: `sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@A&!B/rise/between`, table 461.98 ps against 447.83 ps, 0.63 of its bound (pass).
