# Review table

Each finding of the design review and of the second review of the plan is listed with the test or run that covers it. A finding whose part is not built yet names its row of `signoff/pending`, and its rule is written into that row.

## Design review

| Finding | Covered by |
|---|---|
| O1 delay ratio breaks near zero delay | not built: `quill:step:shift-tables`, `quill:step:factor-tables`. The fresh tables already hold the negative inv_1 `cell_fall` near 1.5 ns and 0.5 fF (`make run`, `build/lib/fresh/tt.lib`) |
| O2 a 4 x 4 factor grid misses the bound | fresh grid refinement: `tests/test_characterize.py::test_refine_adds_the_midpoint_where_a_table_bends` and `test_refinement_limit`, and signoff `arcs` between points on fresh-ci. The grid study is not built: `quill:step:grid-study` |
| O3 selection follows ratio artefacts | %aging as summed shift over summed fresh delay: `tests/test_characterize.py::test_aging_sums_over_points_with_a_negative_delay` and `test_aging_of_nonpositive_sum_fails`. Selection is not built: `quill:step:worst-vector` |
| O4 the path check cannot see wrong ageing | not built: `quill:step:path` |
| O5 CI has no budget | not built: `quill:step:budget` (see B1) |
| unranked: discharged source counted as stressed | `tests/test_stress.py::test_series_pmos_with_discharged_source_is_not_stressed` (xnor2_1 at A=1, B=0 in ngspice) and `test_rule_just_past_half_supply` |
| unranked: one vector per timing group | not built: `quill:step:worst-vector` (the worst vector is to be chosen per arc edge) |
| L1 ratio near zero delay | as O1 |
| L2 a failed run removes the worst vector | a failed fresh or aged point drops its timing group and keeps the cell: `tests/test_flow.py::test_failed_point_drops_only_its_timing_group`. Selection only over complete vectors is not built: `quill:step:worst-vector` |
| L3 the cache misses model and tool changes | not built: `quill:step:cache` |
| L4 one pending list for two run sizes | `signoff/fresh.toml` and `signoff/vectors.toml` carry `set`, and their rows are keyed `fresh-ci` and `vectors-ci` (CI's `signoff run`) |
| L5 ccsnoise tables with four indices | `tests/test_liberty.py::test_ccsnoise_vectors` on `tests/cases/liberty/ccsnoise_vector.lib` |
| B1 CI did not fit 60 minutes | not built: `quill:step:budget`. The ci cells of this release are inv_1 and nor2_8 |
| B2 one process per cell is serial | `destroy all` ends every point of the deck (`src/quill_derate/characterize.py`). Sessions by vector block are not built: `quill:step:sessions-by-block` |
| B3 planted faults repeat the most expensive work | the NMOS fault's build ages only inv_1 (`[[fault]] nmos_shift` in `signoff/vectors.toml`). The factor fault is not built: `quill:fault:factor-divided` |
| B4 every corner and the peer do not fit CI | not built: `quill:step:roundtrip` |
| B5 one-cell files exceed 50 KB | seven significant digits: `tests/test_liberty.py::test_computed_float_seven_digits`. Merge is not built: `quill:step:lib-scale` |

## Second review of the plan

| Case | Covered by |
|---|---|
| 1. `lib scale` on another grid interpolates a factor across a zero-crossing delay | not built: `quill:step:lib-scale-other-grid`. The rule is that scale on another grid interpolates the additive shift, (factor - 1) x D_fresh of the factor grid, and adds it to the target's fresh delay |
| 2. the aged-edge test passes with the shift on the NMOS | `quill-derate check aged-edge` compares inv_1 at A=0, fastest slew and largest load: the `cell_rise` shift must be positive and larger in magnitude than the `cell_fall` shift. Unit cases in `tests/test_checks.py`, and the planted fault `tests/faults/nmos_shift.patch` (`[[fault]] nmos_shift`), which moves the shift to gate-high NMOS with its sign kept. The case held: the patched copy's `quill-derate run --set ci --cells sky130_fd_sc_hd__inv_1` on 2026-12-19 gave inv_1 `cell_rise` +0.55 % at vector 1 (its NMOS shifted) and `cell_fall` 0 % at best, so the plan's rise-against-fall comparison of worst vectors passed, while the new check found no shift at A=0 and failed |
