Design review
=============

The table holds every finding of every review round of quill-derate, in the order of the rounds. Each row gives the failing case, its severity, the fix or the reason there is none, and the test, run or row of ``signoff/pending`` that covers it.

Severity follows the effect on a written number. A finding is serious when a written table value or a chosen vector could be wrong, moderate when the numbers are right but a check, budget or report could miss a wrong one or CI could fail or overrun, and minor when only placement, wording or logging is affected. The rounds are the design review of the architecture (O1 to O5, two unranked cases, L1 to L5 and B1 to B5), the second review of the plan, the review of the first cells (R1 to R5), the review of the aged steps (S1 to S5 and R6 to R8), the review of the interpolation and grid changes (T1 to T5), the review of the aged runs' cost (V1 to V5 and W1 to W4), the review of the worst vector, aged libraries and ranking (X1 to X11), the fourth review, of the worst vector, the aged libraries and the grids per arc (Y1 to Y8), the review of the next release's design (Z1 to Z5), the review of the fifth turn's repairs (P1 to P4 and Q1 to Q5), and the review of the ci build's vector libraries between the validation points (U1 and U2). Where a fix is not built yet, the pending row named in the last column carries its rule.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - **O1.** nor2_8 A-Y ``cell_fall`` at 51.5 mV, slew 0.65 ns and load 0.5 fF. Because the fresh delay crosses zero, the neighbouring factors are 0.96 and 2.31, and the interpolated factor gives 48.4 ps where a direct run gives 31.0 ps.
     - serious
     - The additive shift is interpolated on the direct-run grid, and a factor is formed only on the fresh grid as ``1 + ΔD / D_fresh``.
     - ``tests/test_factors.py::test_factor_rows``, ``tests/test_shared_runs.py::test_left_out_pair_leaves_its_group_out_of_the_run`` (factors of 1 + shift / fresh), signoff's ``arcs`` check on vectors-ci at every level, and the fresh library of the ``make run`` of 2026-12-20 (``samples/fresh/tt.lib``), which holds an inv_1 ``cell_fall`` of -62.9 ps at 1.5 ns and 0.5 fF.
   * - **O2.** nor2_8 ``cell_rise`` at 0.65 ns and 0.5 fF has a direct %aging of 17.6 % against 14.7 % interpolated from a 4 x 4 factor grid, which misses the 1 percentage point bound. %aging rises steeply across the last slew interval.
     - serious
     - A grid study chooses the direct-run grid to its share of the bounds at held-out points, the gate uses fixed points that no grid contains, and the fresh grid is refined to 2.5 % or 1 ps. The refinement, the study and the gate are built. The gate's points were midpoints of the dense fresh grid, which the refinements judge, so a point between the dense points was the random-point score's to find. Since Q3 they lie between the dense points, and since P2 both refinements judge the third points of every dense cell.
     - ``tests/test_characterize.py::test_refine_adds_the_midpoint_where_a_table_bends``, ``tests/test_characterize.py::test_refinement_limit``, ``reports/grid-study.md``, signoff's ``arcs`` check between points on fresh-ci and vectors-ci, and ``quill-derate check validation`` in ``.ci/run`` with ``reports/validation.md``.
   * - **O3.** nor2_8 vector 00 has two points with ``cell_fall`` %aging of +131 % and -130 %, each larger than the whole rise signal. A mean of point ratios can then pick an unstressed vector.
     - serious
     - The %aging of an arc edge is Σ(D_aged - D_fresh) / Σ D_fresh, with a unit case that holds a negative-delay point. The worst vector of each arc edge is chosen by that sum over the selection grid, read from the written fresh and vector libraries (``src/quill_derate/worst.py``).
     - ``tests/test_factors.py::test_aging_sums_every_entry``, ``tests/test_factors.py::test_aging_needs_a_positive_sum``, ``tests/test_worst.py::test_aging_by_hand_over_the_selection_grid``, ``tests/test_worst.py::test_a_fresh_sum_that_is_not_positive_fails`` and ``quill-derate check worst`` in ``.ci/run``.
   * - **O4.** At 51.5 mV the loop delay grows by about 4 to 5 %, so an aged library with no ageing at all still lands within 10 % of the aged ngspice period.
     - moderate
     - The STA frequency loss must also lie within 1 percentage point of the ngspice loss, and any OpenSTA or Yosys warning fails the check. Not built yet.
     - ``quill:step:path``
   * - **O5.** CI has no measured budget behind its 60 minutes. The case is given under B1.
     - moderate
     - As for B1.
     - ``reports/ci-budget.md``, measured on two cores with the rounds of the pairs' grids at three levels.
   * - **Unranked, discharged source.** The series PMOS of xnor2_1 at A=1, B=0 has its gate low but its source discharged, and it was counted as stressed.
     - serious
     - A PMOS is stressed only when Vgs < -VDD/2.
     - ``tests/test_stress.py::test_series_pmos_with_discharged_source_is_not_stressed`` (xnor2_1 at A=1, B=0 in ngspice) and ``tests/test_stress.py::test_rule_just_past_half_supply``.
   * - **Unranked, one vector per timing group.** and2_2 ages its rise under vector 11 and its fall under 00, so one worst vector per timing group leaves one edge of a two-stage cell unaged.
     - serious
     - The worst vector is chosen per arc edge, and the path reference drives the cut loop once per edge. In the aged library of the ci run at 51.5 mV (``samples/aged/sky130_fd_sc_hd__tt_025C_1v80_bti_51p5mV.lib``) and2_2 A takes its ``cell_rise`` from vector 11 and its ``cell_fall`` from vector 01, and the timing group's ``comment`` names both. The path is not built yet.
     - ``tests/test_worst.py::test_unequal_vectors_pick_the_largest_in_both_orders``, ``tests/test_worst.py::test_aged_library_takes_each_edge_from_its_vector``, ``tests/test_worst_check.py`` and ``quill:step:path``.
   * - **L1.** The fault of O1 on inv_1 ``cell_fall`` at 1.5 ns. The scaled value is -27.1 ps against a direct -37.0 ps.
     - serious
     - As for O1.
     - As for O1.
   * - **L2.** a221oi_1 with all inputs low is its slowest vector. If one of its points fails and the variant is dropped, selection takes the largest of the other 31 and every check agrees with the optimistic result. A single failed fresh point also dropped the whole cell and the path with it.
     - serious
     - A failed fresh or aged point drops its timing group and keeps the cell, and the group is listed in ``build/omitted.txt``. Selection is made only when every vector of an arc edge ran, otherwise the timing group is left out of the aged library and listed under ``CELL:ARC@aged_<corner>``.
     - ``tests/test_flow.py::test_failed_point_drops_only_its_timing_group``, ``tests/test_checks.py::test_omitted_groups_must_be_pending``, ``tests/test_worst.py::test_a_vector_lacking_a_timing_group_leaves_the_cell_out_whole`` and ``tests/test_worst_check.py::test_a_group_lacking_from_a_variant_leaves_the_cell_out_whole``.
   * - **L3.** The deck names the model file by path, so after an ngspice upgrade or a kit reinstall the deck text is unchanged and old results are replayed. A killed run could be cached as failed, and two workers could tear an entry.
     - serious
     - The key hashes the deck (with each included file named by its digest), every file it includes in turn (the model library and the files it includes), the output of ``ngspice --version`` and a digest of the measurement code. Only an output that ends normally and parses is stored, by rename, with an end marker. A torn entry is run again.
     - ``tests/test_cache.py`` (changed netlist, changed nested model file, changed version string, changed measurement code, truncated entry, two writers of one key, garbled and cut sessions) and the second run in ``.ci/run``, which must start no simulation.
   * - **L4.** A fa_2 SUM arc that misses in the full run must be listed as pending, but CI builds only the ring arc. The row then matches nothing in CI and signoff asks for its removal.
     - moderate
     - Every configuration has the variable ``set``, and rows are keyed to ``NAME-ci`` or ``NAME-full``.
     - ``signoff/fresh.toml`` and ``signoff/vectors.toml`` carry ``set``, and their rows are keyed ``fresh-ci`` and ``vectors-ci`` (CI's ``signoff run``).
   * - **L5.** The ``vector`` groups of the kit's ccsnoise corners hold a one-entry ``index_1`` and ``index_2``, a five-entry ``index_3`` and, in ``propagated_noise_*``, an ``index_4``. A size rule over two indices rejects 2 of the 20 corners.
     - moderate
     - The size of a table is the product of every index present.
     - ``tests/test_liberty.py::test_ccsnoise_vectors`` on ``tests/cases/liberty/ccsnoise_vector.lib``, and both ccsnoise corners round-tripped with equal trees in ``reports/liberty-roundtrip.md``.
   * - **B1.** The ring's arcs pulled in all 32 vectors of a221oi_1 and 16 of o211ai_2 (9,500 transients), and signoff on 78 variants at 4 corners took 10 to 40 minutes more. The estimate of 75 to 90 minutes does not fit CI's 60 minutes on two cores.
     - moderate
     - The ci set (inv_1, nor2_8, xnor2_1 and and2_2, with buf_1 since finding Y5) has its own ring, signoff judges only its variants in CI (16 with buf_1), and the budget table is measured on two cores and kept in ``reports/ci-budget.md``. The ring is not built yet.
     - ``reports/ci-budget.md``, ``tests/test_flow.py::test_ci_set_is_the_five_ci_cells`` and ``quill:step:path``.
   * - **B2.** a221oi_1 alone needs about 54,000 transients, 3.7 to 6 hours in one process on one thread. ngspice kept about 4 MB per point, so 24 GiB is used up after about 6,000 points.
     - moderate
     - Sessions run by (cell, shared run, block of timing groups) of at least 200 points, each looping over slew, load and dVth, with ``destroy all`` after each point, and the full set is an eight-core run.
     - ``destroy all`` ends every point of the deck (``src/quill_derate/characterize.py``), ``tests/test_flow.py::test_blocks_of_at_least_200_points``, the Full set section of ``reports/grid-study.md`` and ``quill:set:full``.
   * - **B3.** The NMOS fault changes netlist rewriting, so every aged deck missed the cache in the fault's copy (about 15 minutes). The factor fault ran the whole ``arcs`` check again on every variant.
     - moderate
     - Each fault's build ages one cell at 51.5 mV (``--levels 51.5``), xnor2_1 for the NMOS fault and buf_1 for the factor fault, which names one ``arcs`` item of buf_1 vector 1 in the vector library at 51.5 mV.
     - ``[[fault]] nmos_shift`` and ``[[fault]] factor_divided`` in ``signoff/vectors.toml``.
   * - **B4.** The twenty kit corners hold 373 MB, one ccsnoise file is 2.5 million tokens, and liberty-parser reads character by character. Every corner and the peer together do not fit in CI.
     - moderate
     - CI round-trips the tt file and the ff ccsnoise file without the peer, in about 25 s on two workers. Every corner and the peer run as ``quill-derate lib roundtrip --kit-corners``, each file in a process of its own, and its report is committed. The kit on this machine ships 18 corner files (331 MB), two of them ccsnoise files.
     - The round-trip step of ``.ci/run``, ``tests/test_roundtrip.py::test_cli_error_exits_non_zero_and_writes_nothing`` and ``reports/liberty-roundtrip.md`` (all 18 corners with the peer).
   * - **B5.** a221oi_1 with 21 timing groups is about 124 KB at full precision, past the 50 KB limit of merge for the project's own one-cell files.
     - moderate
     - The characteriser writes whole libraries directly, computed numbers are printed with seven significant digits, and merge keeps its limit of 50,000 bytes with cases just under, at and just past it.
     - ``tests/test_liberty.py::test_computed_float_seven_digits`` and ``tests/test_lib_tools.py::test_merge_size_limit``.
   * - **Second review, case 1.** ``lib scale`` on a factor table of another grid interpolates factors across a zero-crossing fresh delay. With inv_1 ``cell_fall`` fresh at -10 and +30 ps at two adjacent factor-grid loads and a shift of -15 ps at both (factors 2.5 and 0.5), a load halfway with a fresh 10 ps gets factor 1.5 and 15 ps instead of -5 ps.
     - serious
     - On another grid, scale interpolates the additive shift (factor - 1) x D_fresh of the factor grid and adds it to the target's fresh delay. Where the grids are equal, scale is the plain product.
     - ``tests/test_lib_tools.py::test_scale_across_a_zero_crossing_interpolates_the_shift`` (-5 ps at the halfway load) and ``tests/test_lib_tools.py::test_scale_on_another_grid_against_hand_calculation``.
   * - **Second review, case 2.** The aged-edge test, rise %aging larger than fall %aging of the worst vectors, passes with the shift on the NMOS. The patched copy's run of 2026-12-19 gave inv_1 ``cell_rise`` +0.55 % at vector 1 and ``cell_fall`` 0 %, so that comparison passed.
     - moderate
     - ``quill-derate check aged-edge`` reads one inverting stage at the vector that stresses its pull-up, xnor2_1 A-Y/!B at A=0 and B=0, fastest slew and largest load, where the ``cell_rise`` shift must be positive and larger in magnitude than the ``cell_fall`` shift.
     - ``tests/test_checks.py::test_pmos_shift_passes``, ``tests/test_checks.py::test_rise_must_outgrow_the_fall_in_magnitude``, ``tests/test_checks.py::test_nmos_shift_fails``, ``tests/test_checks.py::test_no_shift_fails``, and the planted fault ``tests/faults/nmos_shift.patch`` run by signoff's faults check (``[[fault]] nmos_shift`` in ``signoff/vectors.toml``).
   * - **R1.** The review result was kept in ``docs/review.md`` as a table of two columns, while the specification keeps it in ``doc/design_review.rst`` with four columns (failing case, severity, fix or reason for none, covering test or run).
     - minor
     - This table, with those four columns and every finding of every round.
     - This document and ``tests/test_review_table.py::test_every_finding_has_a_row``.
   * - **R2.** The fresh library of the first cells' run (``samples/fresh/tt.lib``) carried the kit's four ``wire_load`` groups with their ``fanout_length`` tables, its power and constraint templates and its ``normalized_driver_waveform`` values unchanged.
     - serious
     - The writer drops the ``wire_load`` groups, ``default_wire_load``, ``default_wire_load_mode``, the power and constraint templates and any template that no written table uses. It computes the ramp's ``normalized_driver_waveform`` from the slew thresholds and the derate (slew 0.01 ns at normalised voltage 0.5 gives 0.01 x 0.5 / 0.6 ns).
     - ``tests/test_library.py::test_header_drops_wire_load_and_unused_templates``, ``tests/test_library.py::test_driver_waveform_by_hand``, ``tests/test_library.py::test_driver_waveform_follows_derate_and_thresholds``, and signoff's ``rebuilt`` check on the samples rebuilt by the ``make run`` of 2026-12-20.
   * - **R3.** With a stand-in ngspice that exits 1, ``quill-derate run`` ends with "no charge measured for pin A", which hides the simulator's own error.
     - minor
     - The error names the session, ngspice's exit status and its first error line. The command exits non-zero and writes no library.
     - ``tests/test_runner.py::test_nonzero_exit_names_session_status_and_error``, ``tests/test_runner.py::test_crash_names_the_signal``, ``tests/test_runner.py::test_stop_before_end_marker_fails``, ``tests/test_runner.py::test_end_marker_must_stand_alone``, ``tests/test_flow.py::test_failure_outside_ngspice_names_its_session`` and ``tests/test_flow.py::test_failing_simulator_writes_no_library`` (a stand-in ngspice on ``PATH`` that prints an error and exits 1).
   * - **R4.** In the first cells' run from a clean clone on two cores, the CI log shows nothing for the 6 minutes of fresh runs and the 10 minutes of aged runs.
     - minor
     - One flushed line per finished session gives the stage, session, points, seconds, and the done and total sessions.
     - ``tests/test_flow.py::test_progress_line_per_session``, ``tests/test_flow.py::test_failed_session_stops_the_stage``, and the log of ``make run`` in CI.
   * - **R5.** inv_1 at A=1 and nor2_8 at 10 and 11 stress no device, yet they were three of the six aged sessions and about half of the aged time.
     - moderate
     - Vectors with equal stressed sets share one direct run, named after the first, and an empty stressed set has a shift of exactly zero without a run. The run prints the sharing of each cell, and ``reports/ci-cells.md`` lists it.
     - ``tests/test_shared_runs.py::test_equal_stressed_sets_share_one_run``, ``tests/test_shared_runs.py::test_aging_over_the_selection_grid`` (exactly 0 for an unstressed vector) and ``reports/ci-cells.md``.
   * - **S1.** The grid study judged the direct-run grid at kit positions left out of it. Once slew position 6 is added for the nor2_8 miss of O2 at 0.65 ns, the intervals 5 to 6 and 6 to 7 hold no kit position, yet the validation point at 0.988 ns lies there. A miss there leaves no position to add, and adding every position ends at 7 x 7 (aged ci time from 451 s to 1,382 s of CPU).
     - moderate
     - Held-out points lie inside the grid being judged, and an added position lies off the kit grid where its held-out point lies. The one-grid study put one point at each interval's geometric one-third and chose a 14 x 11 grid after 18 rounds (``reports/grid-study.md``). Since V3 and W3 each pair's grid holds two held-out points in every grid cell, every interval of a final grid holds a met one, and a held-out point that would sit at a validation position, or a failed run, leaves the pair out and listed.
     - ``tests/test_grids.py::test_held_out_point_at_a_validation_position_fails_the_pair``, ``tests/test_grids.py::test_failed_point_leaves_its_pair_out_only``, ``tests/test_grids.py::test_two_thirds_point_misses_while_one_third_meets`` and ``reports/pair-grids.md``.
   * - **S2.** A scaled %aging combines up to four measured delays from different sessions, so at a floor of 150 r a +r/-r pair alone gives 1.3 pp.
     - moderate
     - Each shift takes D_fresh from the run at dvth = 0 on the same netlist, point and time step (the cell's shared runs share it, since every shift source is then 0), and each held-out point's floor is 1000 times its own repeatability. ``reports/pair-grids.md`` gives r per cell on the pairs' final grids.
     - ``tests/test_factors.py::test_floor_decides_whether_aging_is_judged``, ``tests/test_grids.py::test_round_gathers_a_cells_pairs_and_both_steps``, ``reports/pair-grids.md`` (r and the floor per cell), and ``tests/test_validate.py::test_floor_just_past_in_both_directions`` with the floors of ``reports/validation.md`` for the validation points.
   * - **S3.** One fresh session per cell makes fa_2 take 36 minutes on one core (18 groups x 169 points x 2 transients x 0.36 s), and the aged stage waited for it. The full set came to 73 to 112 minutes against one hour on eight cores.
     - moderate
     - Fresh sessions run by timing-group block, aged sessions share one pool with them and start without waiting, and the full-set time is restated from a measured run.
     - ``tests/test_flow.py::test_blocks_of_at_least_200_points``, ``reports/fresh.md``, the Full set section of ``reports/grid-study.md``, ``reports/full-set.md`` and ``quill:set:full``.
   * - **S4.** Comparing rise and fall %aging of the worst vectors passes with the shift on the NMOS, the fault of the second review, case 2. At vector A=0, fastest slew and largest load, an NMOS shift moves the rise by a fraction of a ps and the fall by tens of ps.
     - moderate
     - The comparison had already been replaced by ``quill-derate check aged-edge`` after the second review of the plan. The architecture's fault table now states the built check.
     - ``tests/test_checks.py::test_nmos_shift_fails`` and the planted fault ``tests/faults/nmos_shift.patch`` in signoff's faults check, as for the second review, case 2.
   * - **S5.** Adding per-edge %aging gives nor2_8 2.40 times inv_1 at 51.5 mV while per edge it is 1.20 times, and a221oi_1 with 42 edges would read about 21 times at equal ageing.
     - serious
     - A cell's %aging pools every worst-vector shift over every edge and point against the summed fresh delay (``src/quill_derate/rank.py``). On the ci run at 51.5 mV nor2_8 pools to 1.385 times inv_1 (``reports/ranking.md``).
     - ``tests/test_rank.py::test_pooling_ignores_the_arc_count``, ``tests/test_rank.py::test_ratio_by_hand`` and ``reports/ranking.md``.
   * - **R6.** A random-point run on the first cells at 51.5 mV (seed 20261220) read inv_1 ``cell_rise`` at slew 45.6 ps and load 0.99 fF as a shift of 2.32 ps from the 11 x 13 tables against 2.12 ps direct, 0.54 pp of a 37 ps delay. The shift repeats to 0.003 ps across time steps of 2, 1 and 0.5 ps, so the miss comes from aged and fresh tables that bend differently near the smallest slews and loads.
     - moderate
     - Once shift tables exist, the refinement also adds a midpoint where the %aging read from the interpolated aged and fresh tables misses that midpoint's own (its simulated fresh delay with its interpolated shift) by more than 0.4 pp, at every shared run and direct level (T3). Built as ``characterize.refine_aging``, which judges the fresh bound again after every step. On the ci run it grew inv_1 A from 11 x 13 to 12 x 13 at 35 ps and 0.5 fF, where R6 missed, and three more timing groups by one or two coordinates (``reports/validation.md``).
     - ``tests/test_refine_aging.py::test_a_bent_shift_adds_its_midpoint``, ``tests/test_refine_aging.py::test_flat_or_bilinear_shift_adds_nothing``, ``tests/test_refine_aging.py::test_limit_of_aging_miss``, ``tests/test_refine_aging.py::test_fresh_values_are_judged_again_after_an_aging_addition``, and the refinement table of ``reports/validation.md``.
   * - **R7.** On the first cells' 51.5 mV tables, the shift interpolated linearly along slew from all seven kit slews misses %aging by 4.1 pp (inv_1 ``cell_fall``, 988 ps, 1.34 fF, fresh 9.3 ps) and 5.3 pp (nor2_8 B ``cell_fall``, 988 ps, 8.37 fF, fresh 6.1 ps). PCHIP with scipy's end rule misses by 2.0 and 2.1 pp, and from kit positions 1, 3, 5 and 7 in both axes the worst misses are 18.7 and 20.9 pp bilinear against 6.2 and 8.0 pp PCHIP.
     - serious
     - The shift is interpolated by scipy's PCHIP along slew and then load. The grid study compares it with bilinear interpolation and PCHIP of the shift divided by slew on every held-out point of every round, and kept PCHIP, the only interpolant that met every held-out point (bilinear still missed 24 on the chosen grid). On the pairs' own grids of the ci cells PCHIP meets all 4,432 held-out values, while bilinear misses 73 and PCHIP of the shift over slew 312 (``reports/pair-grids.md``). ``lib scale`` stays bilinear, as specified.
     - ``tests/test_factors.py::test_pchip_in_the_last_interval_of_both_axes``, ``tests/test_factors.py::test_bilinear_in_the_last_interval``, ``reports/grid-study.md`` and ``reports/pair-grids.md``.
   * - **R8.** %aging summed over each cell's own direct-run grid cannot be compared across vectors or cells once the study adds positions per cell.
     - serious
     - %aging uses one selection grid (kit positions 1, 3, 5 and 7) for every vector and cell, while every stressed set runs on the study's grid. The worst vector and the ranking come with their steps. A cheaper variant that ran non-chosen vectors of the full set on the selection grid only was dropped after T2.
     - ``tests/test_shared_runs.py::test_aging_over_the_selection_grid``, ``reports/ci-cells.md``, ``tests/test_worst.py::test_aging_by_hand_over_the_selection_grid`` and ``tests/test_rank.py::test_selection_value_off_the_grid_fails``.
   * - **T1.** The CI aged line allowed 11,136 transients in 13 minutes on two cores, 0.14 core-seconds each, while nor2_8 alone needs 0.36 s and two-core runs were 1.55 times slower than eight-worker runs.
     - moderate
     - The line was first measured with the shift sessions at dvth 0 and three levels on the study's 14 x 11 grid, and the 60 minutes stay the bound. With the older deck the shift sessions took 46.9 to 63.2 min of the two cores. With ``alter`` and the early stop (V1, V2) they took 7.1 min and the whole run 12.8 min in the CI run of 0c88aa1, and with the grids per pair (V3) 4.6 to 5.5 min in the CI runs of 1d007e2 and 25a4ee8, so every line that is built fits.
     - ``reports/ci-budget.md``.
   * - **T2.** Non-chosen vectors of the full set were written from four positions and never judged on %aging. PCHIP from kit positions 1, 3, 5 and 7 misses by 6 to 8 pp, and nor2_8 v01 A-Y is chosen for neither edge.
     - serious
     - Every stressed set of every cell runs on the study's grid, and the full set's validation judges every arc edge and vector at 25.8 mV. The full set's shift sessions are measured in the Full set section of ``reports/grid-study.md``, and its validation judges every vector at 25.8 mV and each arc edge's worst vector at the other five levels (``reports/validation.md``).
     - The Full set section of ``reports/grid-study.md``, the full set's section of ``reports/validation.md`` and ``quill:set:full``.
   * - **T3.** The 1 pp bound was spent three times near the floor. A 400 r floor let repeatability take the whole point, and the study's 0.5 pp and the refinement's 0.5 pp came on top.
     - moderate
     - The bound is split once into 0.4 pp for shift interpolation, 0.4 pp for the written grid and 0.2 pp for measurement, and each point's floor is 1000 times its own measured repeatability. The study holds its 0.4 pp with these floors, and the validation writes each part at the worst point of every cell and level.
     - ``tests/test_factors.py::test_aging_bound_in_percentage_points``, ``tests/test_factors.py::test_floor_decides_whether_aging_is_judged``, ``reports/grid-study.md``, ``tests/test_validate.py::test_aging_parts_add_up_to_the_error`` and the parts at each worst point in ``reports/validation.md``.
   * - **T4.** Recounted with the two tiers, the full-set estimate was about 100 minutes. Without them (T2) it is 3 to 3.5 hours.
     - moderate
     - The architecture states that estimate, and the speed step is measured against it.
     - The Full set section of ``reports/grid-study.md`` and ``quill:set:full``.
   * - **T5.** The R7 figures came from a study script that set end slopes to the end secant, while scipy uses a three-point end rule. The two differ in the last interval, where the 988 ps validation point lies.
     - moderate
     - R7 now quotes figures from scipy's end rule (2.0 and 2.1 pp from all seven kit slews), and the last-interval test case follows scipy.
     - ``tests/test_factors.py::test_pchip_in_the_last_interval_of_both_axes``, which computes scipy's three-point end rule and the Hermite cubic in plain Python.
   * - **V1.** ``alterparam`` followed by ``reset`` rebuilt the circuit with its models at every point and took 47 % (nor2_8), 56 % (a221oi_1) and 70 % (inv_1) of a session's time outside the transient analysis.
     - moderate
     - Every delay, charge and shift session sets its loads, input ramps and shift sources with ``alter`` on their instances, and the operating-point, Id-Vg and capacitance decks do the same. ngspice answers an ``alter`` on an unknown instance or parameter with an error line and status 0, keeping the old value, so such a line fails the session. A transient's own time is the difference of ngspice's running analysis totals.
     - ``tests/test_decks.py::test_delay_point_sets_values_with_alter_and_stops_on_its_own_output``, ``tests/test_decks.py::test_every_shift_source_is_set_with_alter_once_a_variant``, ``tests/test_decks.py::test_operating_point_and_idvg_decks_use_alter``, ``tests/test_decks.py::test_transient_times_are_differences_of_running_totals``, ``tests/test_runner.py::test_value_that_was_not_set_fails_the_session``, ``tests/test_decks.py::test_two_related_pins_stop_early_on_both_edges`` (every aged rise of and2_2 slower than fresh), the equal-values runs of ``reports/deck-repair.md`` and ``reports/ci-budget.md``.
   * - **V2.** nor2_8 at 1.5 ns and 0.5 fF runs 3,296 time points, of which 18 to 20 % are needed, because most of a slow input's points fall after the output has settled.
     - moderate
     - Each delay transient keeps its step and stop as the ``tran`` arguments and ends once the switching output has crossed its far slew threshold and the related input its delay threshold, so a negative delay is still measured. The time each transient ended is printed with its values.
     - ``tests/test_decks.py::test_two_related_pins_stop_early_on_both_edges``, ``tests/test_decks.py::test_both_outputs_of_fa_2_stop_early_on_both_edges``, ``tests/test_decks.py::test_negative_delay_is_measured_before_the_stop`` (inv_1 at 1.5 ns and 0.5 fF), ``tests/test_decks.py::test_output_that_never_crosses_is_a_failed_point``, ``reports/deck-repair.md`` and ``reports/ci-budget.md``.
   * - **V3.** One direct-run grid for every arc gives every arc the hardest arc's density. The study kept 14 x 11 positions for inv_1 A and nor2_8 B at the largest slews, so the shift sessions took 30 to 63 minutes of CI on two cores and the full set about nine hours on six.
     - moderate
     - Each pair (one timing group of one shared run) grows its own grid from kit positions 1, 3, 5 and 7 inside ``quill-derate run`` (``src/quill_derate/grids.py``), and a pair whose grid would pass 14 x 11 is left out and listed with its worst held-out miss. On the ci cells the 29 pairs keep 817 grid positions in all (4,466 on the one grid), from 4 x 4 to 12 x 11 (inv_1 A), and the aged stage ran 7,666 points instead of 17,864, with every pair met. The full set's 825 pairs keep 23,296 positions, from 4 x 4 to 12 x 11, and its run on eight workers ran 162,804 aged points (518,740 planned on the one grid) and ended in 1,876 s, with every pair met and vectors-full passing.
     - ``tests/test_grids.py::test_shift_that_meets_every_bound_keeps_the_start_grid``, ``tests/test_grids.py::test_local_miss_gains_its_position_and_nothing_else``, ``tests/test_grids.py::test_pair_past_the_limit_is_left_out_and_listed``, ``tests/test_grids.py::test_larger_disagreement_wins_in_both_orders``, ``reports/ci-cells.md``, ``reports/pair-grids.md`` and ``reports/full-set.md``.
   * - **V4.** The random-point score at review (seed 20261221) read nor2_8 vector 00 B ``cell_fall`` at 778.8 ps and 6.83 fF, fresh delay 12.5 ps, 3.58 pp off the direct runs in %aging at 51.5 mV (1.75 pp at 25.8 mV), while the interpolated shift was off by only 0.093 ps and the fresh table read 0.89 ps low.
     - serious
     - The refinement of the written grid for %aging (R6) is built, and the validation runs the point at 25.8 and 51.5 mV on every ci run. It still missed, by 3.44 pp at 51.5 mV on the ci run of 6f6eb5f, almost all of it the written grid's part (-3.38 pp), because the point lies between the dense fresh grid's points. With P2 the fresh rule grows nor2_8 B-Y/!A past 14 x 14, so the .ci/run of 5d64c84 leaves the timing group out of every library and the point cannot be judged. It stands on the pending list until a run writes the group and meets the bound.
     - ``quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF``, P2 and ``quill-derate check validation`` in ``.ci/run``, which fails while a met point keeps its row.
   * - **V5.** The same commit took 39 minutes on two cores in the review's run and 68 minutes in the project's own run on another machine.
     - moderate
     - The budget table is kept from the two-core ``.ci/run`` of 6060d19 (21.4 min with buf_1 and the mapping check, 16 s of it, beside a signoff of the full set on the other six cores). Before that it was kept from the run of d9c9c61 (17.6 min with the validation, 2.3 min of it, and the aged benches inside signoff, with the other cores idle), beside that of 037d2df, the landing before the validation, on the same machine the same day (13.1 min). Before that it was kept from the run of f63bf1c (12.2 min), beside that of bb9df0d (18.5 min, with the models read through ``.lib``). Both ran on a machine whose transients take about 1.5 times as long as on the machine of the earlier runs (nor2_8's aged mean 0.093 s against 0.062 s), where the run of b39c062 took 11.7 min, that of 1d007e2 11.8 min, that of 0c88aa1 on the one grid 12.8 min and the other two-core runs of the newer deck 12.3 to 15.0 min, so the 60 minutes hold. The install and unit tests had taken 102 to 139 s. With the section's own model lines (Y1), the venv installed without bytecode and the tests on two workers they took 94, 97 and 97 s in three runs of f63bf1c in a row, under their 2-minute line.
     - ``reports/ci-budget.md``.
   * - **W1.** ``.meas`` cards are fixed when the deck is read and ``alter`` cannot change them, so a card on a pin that does not switch never fires: a two-input test deck ran all 5,014 time points instead of 121. This hits the shared fresh blocks of nor2_8 and and2_2, both outputs of fa_2 and every aged block with both pins.
     - moderate
     - The stop is a control-block ``stop when`` condition, cleared with ``delete all`` and set again for every transient on its own output, edge and related input.
     - ``tests/test_decks.py::test_two_related_pins_stop_early_on_both_edges`` (and2_2, both pins, fresh and at 51.5 mV) and ``tests/test_decks.py::test_both_outputs_of_fa_2_stop_early_on_both_edges`` (all 18 arcs of COUT and SUM).
   * - **W2.** An early stop cuts the pin-charge integral short without an error: inv_1 pin A at 0.1225 ns and 0.5 fF gives 3.70 fC an edge, and 2.57 fC (rise) and 2.94 fC (fall) with the delay deck's stop, because ngspice moves the integral's end back to the last time point.
     - serious
     - The charge, operating-point and Id-Vg decks never stop early, and the charge integral runs to the transient's stop time.
     - ``tests/test_decks.py::test_charge_deck_never_stops_early`` and ``tests/test_decks.py::test_operating_point_and_idvg_decks_use_alter``.
   * - **W3.** One held-out point at an interval's one-third leaves its upper part unjudged. inv_1 ``cell_rise`` at 0.5 fF on a pair grid keeping [0.282, 1.5] ns misses by 0.17 pp at the one-third point (0.493 ns) and by 0.82 pp at the validation point (0.988 ns).
     - moderate
     - Every grid cell of a pair holds two held-out points, at the geometric one-third in both axes and at the geometric two-thirds in both, each at dvth 0 and 51.5 mV at the deck's step and at half of it.
     - ``tests/test_grids.py::test_two_held_out_points_in_every_grid_cell`` and ``tests/test_grids.py::test_two_thirds_point_misses_while_one_third_meets``.
   * - **W4.** Growth rounds add session starts that the budget left out. An ngspice start costs 4.5 to 5.5 s, each round waits for the last, and the ci cells need about 50 added positions, 80 to 160 starts if every round starts its own sessions.
     - moderate
     - A round adds all its missed positions at once and runs the points that a cell's growing pairs lack, both time steps included, in blocks of whole shared runs of at least 200 points, and a cell's next round starts as soon as its last has finished while other cells go on. The ci cells took 2 to 5 rounds and 18 sessions in all. The session starts are counted per cell in ``reports/ci-cells.md`` and ``reports/ci-budget.md``.
     - ``tests/test_grids.py::test_round_gathers_a_cells_pairs_and_both_steps``, ``tests/test_grids.py::test_large_round_splits_by_stressed_set``, ``tests/test_grids.py::test_second_round_runs_only_the_new_points``, ``tests/test_flow.py::test_later_batch_starts_once_its_first_has_finished``, ``reports/ci-cells.md`` and ``reports/ci-budget.md``.
   * - **X1.** ``quill-derate check worst`` paired only the files it found, so with the 25.8 mV vector and aged libraries both deleted it passed on three levels, and a vector library of another level with an aged library built from it passed too.
     - moderate
     - The check takes the levels that the run wrote from ``build/summary.json`` (its direct levels, and 25.8 mV when 17.2 and 34.3 mV ran) and fails on each level whose pair is absent. It also fails when a vector library's name is not that of its level.
     - ``tests/test_worst_check.py::test_a_level_the_run_wrote_must_be_there``, ``tests/test_worst_check.py::test_vector_library_of_another_level_fails`` and ``tests/test_worst_check.py::test_summary_levels``.
   * - **X2.** The selection check compared cells only, so an aged library with ``time_unit : "1ps"`` and another voltage passed it, and aged-ci has no ``arcs`` check that would catch delays read 1000 times too small.
     - moderate
     - The check compares the aged library's header with the fresh one's (every attribute and group but the cells and the ``comment``), and the aged library keeps every template of the fresh header.
     - ``tests/test_worst_check.py::test_aged_header_must_equal_the_fresh_one``.
   * - **X3.** A ranking that cannot be formed (inv_1 left out of an aged library, or a cell whose every fresh timing group failed) stopped the run before ``build/omitted.txt`` and ``build/summary.json`` were written, so the listed omissions were lost.
     - moderate
     - The run writes the omissions and the summary before the ranking. A failed ranking is kept in the summary and fails the run after that. A cell with no delay table is listed as not ranked.
     - ``tests/test_rank.py::test_cell_without_timing_groups_is_not_ranked``. The order inside ``flow.run`` has no test of its own, and the ``make run`` of ``.ci/run`` writes both files.
   * - **X4.** With one variant deleted from a vector library, ``worst.py`` left both of the cell's timing groups out and listed them with a wrong reason, while the check failed on the missing variant, so the run passed and CI failed.
     - moderate
     - A variant missing from a vector library is a broken library, and the selection fails on it with the vector named. A timing group missing from one variant is still left out and listed.
     - ``tests/test_worst.py::test_a_missing_variant_fails`` and ``tests/test_worst.py::test_a_vector_lacking_a_timing_group_leaves_the_cell_out_whole``.
   * - **X5.** No test called the run's new stages, the command-line ``check worst`` or ``kit --aged``, and the committed aged sample came from a standalone ``age``.
     - minor
     - Tests cover the cells and levels of a run, the written aged library against the check written apart, and the cells and benches of ``signoff/aged.ci.toml`` and ``signoff/aged.full.toml``. The sample is taken from the ``.ci/run`` build.
     - ``tests/test_flow.py::test_cells_and_levels_of_a_run``, ``tests/test_worst.py::test_written_aged_library_passes_the_check_written_apart``, ``tests/test_kit.py::test_aged_cells_are_those_signoff_reads`` and signoff's ``rebuilt`` check on aged-ci.
   * - **X6.** Rows S5 and R8 cited ``reports/ranking.md``, which had not been written.
     - minor
     - ``reports/ranking.md`` holds the ci set's section from the ``.ci/run`` build and the full set's from its run on eight workers, each naming its run.
     - ``reports/ranking.md``.
   * - **X7.** A standalone ``quill-derate age`` left ``build/omitted.txt`` as the earlier run wrote it, and ``age`` and ``rank`` failed on a build made with ``--levels 51.5`` because they asked for all four levels.
     - minor
     - Both take the levels that the run wrote from ``build/summary.json`` (Y3), and ``age`` replaces the aged rows of ``build/omitted.txt`` with its own.
     - ``tests/test_flow.py::test_levels_of_a_build_and_its_aged_omissions``.
   * - **X8.** A second ``cell_rise`` table appended to an aged timing group passed the check. OpenSTA reads the first, but another reader could take the last.
     - minor
     - The check fails on more than one table of a kind in a timing group and on a template name other than the vector's.
     - ``tests/test_worst_check.py::test_a_second_table_of_one_kind_fails``.
   * - **X9.** A vector timing group without its transition table made ``quill-derate age`` stop with a Python traceback instead of an error naming the table.
     - minor
     - The selection requires the delay and the transition table of every vector and names the one that is missing.
     - ``tests/test_worst.py::test_a_variant_without_its_transition_table_fails``.
   * - **X10.** The worst-vector table of ``reports/ci-cells.md`` showed no arc edge left out at every level, the ci cells' pending rows were keyed to ``aged`` rather than to the variant, and the stage times left out set-up and summaries, so they did not add up to the run's time.
     - minor
     - The table lists the timing groups left out of the aged libraries, the rows are keyed ``aged-ci`` and ``aged-full``, and the stages gain a set-up and summaries line that makes up the run's time.
     - ``tests/test_aged_reports.py::test_worst_vectors_name_the_groups_left_out`` and ``signoff/pending``.
   * - **X11.** The pooling test would also pass for a plain mean of per-edge percentages, because every edge ages by the same 10 %.
     - minor
     - No change to that test. The hand calculation's cells have unequal edges, and a mean of per-edge percentages misses its figures.
     - ``tests/test_rank.py::test_ratio_by_hand``.
   * - **Y1.** Every deck loaded the models with ``.lib "<kit>/libs.tech/combined/sky130.lib.spice" tt``, so ngspice read the whole library file for one section. That took 6.4 s on an idle core before the first point (13 to 15 s on a loaded machine), against 0.49 s for the section's own ``.param`` and ``.include`` lines, with equal values to every printed digit on an inv_1 transient. Session starts were about a fifth of CI's characterisation and of the worker time of a six-worker run.
     - moderate
     - The delay, charge, operating-point, Id-Vg and capacitance decks take the ``tt`` section as its own lines, read from the kit's file when the deck is made (``src/quill_derate/spice/models.py``), with each include resolved against the library's folder. A missing section, a section without ``.endl``, a missing include, a nested ``.lib`` and any other card inside the section fail with the file and line. On every session of the ci cells (33 sessions, 56,091 printed values), the full set's fresh stage (39 sessions, 62,992 values) and the first shift session of each full-set cell (8 sessions, 51,600 values) every printed value was equal, and the ci run's fresh, factor, vector and aged libraries and ``shifts.json`` were byte-identical, as were the committed samples. An empty session took 11.0 to 12.6 s before and 0.50 to 0.86 s after, by the medians of five runs of each deck in turn per cell on a loaded machine (``reports/model-lines.md``).
     - ``tests/test_models.py::test_section_lines_in_order_with_includes_resolved``, ``tests/test_models.py::test_bad_library_fails_with_file_and_line``, ``tests/test_models.py::test_kit_whose_section_is_broken_or_missing_fails``, ``tests/test_models.py::test_one_transient_is_equal_with_the_section_lines_and_with_lib``, ``tests/test_decks.py::test_every_deck_takes_the_model_section_lines``, ``reports/model-lines.md`` and ``reports/ci-budget.md``.
   * - **Y2.** ``quill-derate rank --set nosuchset`` ranked the build's aged libraries under that name, wrote the report section and its PNG, and exited 0.
     - minor
     - An unknown set fails as ``run --set`` does, naming the sets of ``cells.toml``, before anything is written. The cells ranked are those of the set, a cell of the set that the fresh or an aged library lacks fails the ranking with the cell and the file, and the levels are those of the run.
     - ``tests/test_rank.py::test_rank_of_an_unknown_set_fails_and_writes_nothing``, ``tests/test_rank.py::test_rank_fails_on_a_cell_of_the_set_that_an_aged_library_lacks`` and ``tests/test_rank.py::test_the_cells_ranked_are_those_asked_for``.
   * - **Y3.** ``quill-derate age`` took its levels from the files in ``build/lib/vectors``. With one vector library missing it wrote the other levels, kept the earlier run's aged library of the missing level beside them, and exited 0.
     - moderate
     - The levels come from the run's ``build/summary.json`` (its direct levels, and 25.8 mV when 17.2 and 34.3 mV ran), and ``--levels`` may only choose among them. The earlier aged libraries and their rows of ``build/omitted.txt`` are removed first, every aged library is formed before any is written, and a missing vector library or summary fails with no aged library left.
     - ``tests/test_flow.py::test_age_without_a_vector_library_of_the_run_fails_and_leaves_no_aged_library``, ``tests/test_flow.py::test_age_takes_the_levels_of_the_run_and_leaves_no_older_aged_library``, ``tests/test_flow.py::test_age_without_the_runs_summary_fails`` and ``tests/test_flow.py::test_levels_of_a_build_and_its_aged_omissions``.
   * - **Y4.** ``quill-derate kit --set nosuchset --variants`` printed ``cells = [`` before its error, so a redirected include was left half-written, and its include lacked the ``netlist`` line that the vectors include needs.
     - minor
     - The whole text is formed before any of it is printed, so an error prints nothing. ``--variants`` and ``--aged`` print the whole include, comment, ``netlist`` line and the ci set's ``rebuilt`` check included, and the four committed includes are that output unchanged.
     - ``tests/test_kit.py::test_printed_includes_are_the_committed_ones`` (ci and full, vectors and aged, byte for byte), ``tests/test_kit.py::test_unknown_set_prints_nothing`` and ``tests/test_kit.py::test_unknown_cell_prints_nothing``.
   * - **Y5.** An 8-bit adder mapped with ``synth`` and ``abc -liberty`` stopped with "ABC failed with status B" on the fresh, vector, aged and factor libraries of a CI build and on the kit's own four ci cells, and mapped once buf_1 was added. The factor libraries are read by nothing in CI.
     - moderate
     - buf_1 joins both sets as the one cell beyond those that the ranking and the ring need, because ABC's mapper needs a buffer in every library it maps to. It carries the role ``buffer`` in ``cells.toml`` and is characterised, aged, signed off and ranked like the others. ``quill-derate check mapping``, run by ``.ci/run``, maps the adder (``src/quill_derate/path/add8.v``) with every Liberty file the run wrote, 17 for a ci build. It fails on a library without a buffer before Yosys is called, naming the set's buffer, on a missing library, on any Yosys or ABC warning or error other than ABC's two notes that the round-trip proof also accepts, and on a mapped netlist holding a cell outside the library or an unmapped internal gate. OpenSTA reads each library that signoff does not read (the factor libraries and the validation's vector and factor libraries), and any warning fails. The fresh mapping is timed on the fresh and aged libraries, and each stage of the path to ``co`` is read again from the tables, within 1 % of OpenSTA's arrival. The figures are in ``reports/mapping.md``.
     - ``tests/test_mapping.py::test_buffer_found_and_missing``, ``tests/test_mapping.py::test_yosys_log_with_a_warning_fails``, ``tests/test_mapping.py::test_unmapped_gate_and_foreign_cell_fail``, ``tests/test_mapping.py::test_missing_factor_library_fails``, ``tests/test_mapping.py::test_path_sum_against_hand_in_both_orders``, ``tests/test_mapping.py::test_swapped_edges_and_a_factor_of_two_fail`` and the ``check mapping`` step of ``.ci/run``.
   * - **Y6.** sky130_fd_sc_hd__dfxtp_1 in the cell list ended ``quill-derate run`` in a ``LogicError`` traceback from the arc derivation, and an unknown cell failed only after the Id-Vg proof had run.
     - minor
     - Every cell of a run is checked before any simulation (``flow.check_cells``), and one message names each refused cell with its reason: a cell the kit's tt Liberty lacks, a cell with an ``ff``, ``latch`` or ``statetable`` group, a three-state output, a port that is neither a pin nor a supply, and a function the arcs cannot be derived from or that gives no arc. ``LogicError`` exits with status 2, and a garbled cell list fails with its file.
     - ``tests/test_cell_check.py::test_sequential_cell_stops_the_run_before_any_simulation``, ``tests/test_cell_check.py::test_unknown_cell_stops_the_run_before_the_idvg_proof``, ``tests/test_cell_check.py::test_every_refused_cell_is_named_in_one_message``, ``tests/test_cell_check.py::test_made_up_cells_name_each_problem``, ``tests/test_cell_check.py::test_three_state_cell_is_refused``, ``tests/test_cell_check.py::test_garbled_cell_list_fails`` and ``tests/test_cell_check.py::test_run_command_refuses_with_exit_2_and_no_traceback``.
   * - **Y7.** The fixed validation set, run at review on the full build of bb9df0d at 51.5 mV, met every delay and transition and every ci value, but missed %aging at 91 of 18,468 full-set delay values, all at slew 988 ps and loads of 0.74 to 0.82 fF on falls of a221oi_1 C1 and mux2i_4 (fresh delays of 2.9 to 10.5 ps). At the worst, a221oi_1 v00000, the fresh table read 2.446 ps against 2.905 ps, 38 pp of %aging.
     - serious
     - The %aging refinement runs on the shift tables before the vector libraries are formed, and the validation report gives its grids per cell. A timing group of a vector that still misses at any judged level is left out of that vector in every written library, and so of the aged libraries, and listed in ``build/omitted.txt`` with its worst miss, so it must stand on the pending list. The bound does not move. On the full run of 6f6eb5f the refinement grew 9 of a221oi_1's 21 timing groups and 4 of mux2i_4's 6, and no point of the full set missed: the worst %aging errors were 0.618 pp (a221oi_1) and 0.672 pp (mux2i_4) at 25.8 mV.
     - ``tests/test_validate.py::test_misses_keep_the_worst_point_of_each_timing_group_in_both_orders``, ``tests/test_validate.py::test_check_fails_a_miss_still_written_and_passes_it_left_out``, the full set's section of ``reports/validation.md``, where the review point of o211ai_2 vector 1000 C1 ``cell_fall`` at 1,089.7 ps and 1.214 fF meets the bound in the full run of 064fdce (0.845 pp at 51.5 mV) and so left the pending list.
   * - **Y8.** SIGINT to the process group of a ci run on six workers, as a terminal sends it, left the run going for more than four minutes to the end of every queued session, because the pool waited for its queued work when it closed. SIGTERM stopped it at once.
     - minor
     - A signal stops the pool at once. Each worker ends its running ngspice (killed and reaped) and exits instead of taking its next session, the queued sessions are dropped, and a worker still alive after 5 s is killed. An entry is stored in the cache only by rename once its session has ended, so the stored ones stay and a session cut short stores nothing. The run prints one line with the sessions finished and cancelled (the running ones among them), removes what it had written, and exits with 130 for SIGINT, 143 for SIGTERM and 129 for SIGHUP. A signal ignored at the start stays ignored. The executor's own thread is joined before the run returns, because the exit hook of Python 3.11's process pool can race that thread's closing of its wake-up pipe, and one CI run of 508167f failed ``test_worker_deaf_past_its_grace_is_killed`` with status 1 instead of 130 that way. An interrupt of a ci run on two workers after 45 s ended in 0.29 s with 7 sessions finished and 15 cancelled, no ngspice left, and the re-run took those 7 from the cache.
     - ``tests/test_flow.py::test_signal_stops_the_pool`` (one and two workers, SIGINT to the group or to the main process, SIGTERM), ``tests/test_flow.py::test_interrupt_stops_a_stage``, ``tests/test_flow.py::test_worker_deaf_past_its_grace_is_killed``, ``tests/test_flow.py::test_interrupted_run_writes_no_library``, ``tests/test_flow.py::test_stopped_run_counts_every_stage``, ``tests/test_flow.py::test_stop_line_names_its_counts_and_signal`` and ``tests/test_flow.py::test_ignored_signal_stays_ignored``, with the stand-in ngspice ``tests/cases/ngspice/sleeps``.
   * - **Z1.** Under the default AC profile inv_1's PMOS (NBTI, duty 0.5) and NMOS (PBTI, duty 0.5) each took a BTI part of 0.89 L, and the most damaged one L more from HCD: 1.89 L, about 97 mV at 51.5 mV, outside the range the Id-Vg proof covers.
     - serious
     - The BTI and HCD parts carry weights that sum to 1, and H_ref is the largest per-width charge of any single event over the full set's cells, so no device of those cells passes L. A device of another cell above it is listed and its cell left out. Next release, not built.
     - ``quill:next:hcd`` and ``quill:next:pbti``.
   * - **Z2.** HCD damage was summed over timing arcs, not over input events, and ignored width. mux2i_4's select inverter also switches when A0 equals A1, where no S arc exists, fa_2's events that move COUT and SUM were counted twice, and and2_2's 0.42 um devices carry more current per width than their charge says.
     - serious
     - H sums over input events (each input, both edges, every side state by its probability) with every output loaded, each event once, and Q is divided by the device's width. Next release, not built.
     - ``quill:next:hcd``.
   * - **Z3.** The planted toggle-rate fault was invisible under the default profile, because every rate of ``ac50`` is equal and H_ref used inv_1's own rate, so a weighting that ignored the rate left every library unchanged.
     - moderate
     - H_ref is the profile's reference rate times a fixed per-width charge, and a profile with unequal rates in ``tests/cases/`` builds nor2_8's AC variant in both orders for the fault's check. A zero rate or one above the reference fails. Next release, not built.
     - ``quill:next:hcd``.
   * - **Z4.** ngspice 45 rejects the ASAP7 netlist's ``M`` lines on an OSDI model, and with ``N`` lines rejects ``W``. ASAP7's slew thresholds are 10 and 90 %, and a FinFET has no W for the Id-Vg criterion.
     - moderate
     - The kit class rewrites the netlist (``N``, no ``W``), the ramp takes the header's thresholds, the Id-Vg criterion is per fin, and signoff's ``arcs`` check proves the adapted netlist. Next release, not built.
     - ``quill:next:asap7``.
   * - **Z5.** The ASAP7 kit median bound eased the requirement. Its netlists are extracted, so the bound is 10 %, while signoff applies 25 % to ASAP7.
     - moderate
     - The project gates the ASAP7 median itself per arc class at 10 %, or at one measured figure per class of at most 20 %, and a corner or cell that misses is left out and listed. Next release, not built.
     - ``quill:next:asap7``.
   * - **P1.** A review point that misses does not leave its model out. In the CI build the nor2_8 review point (vector 00, B ``cell_fall`` at 778.8 ps and 6.83 fF) is 3.44 pp off in %aging at 51.5 mV and 1.68 pp off at 25.8 mV, yet ``build/omitted.txt`` is empty and every vector, factor and aged library still holds the timing group. The specification keeps a model that misses out of the libraries until it passes.
     - serious
     - ``validate.misses`` takes the review points' records with those of the fixed points, so a review point that misses leaves its vector's timing group out of every vector and factor library, and with it the cell out of every aged library, under the reason ``review point KEY``. When a miss is left out, the judged vector and factor libraries of the written levels are first copied under ``build/validation/lib/``, beside those of 8.6 and 42.9 mV. Every run judges the point on its own tables before anything is left out, so its row clears in the run whose tables meet it. ``quill-derate check validation`` also reads each review point's own records and fails when a missed one's timing group is still written. In the ci run the nor2_8 point still cannot be judged, because the fresh refinement's cap leaves its timing group out of the fresh library (``quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF``).
     - ``tests/test_review_leave_out.py::test_a_review_miss_just_past_1_pp_leaves_the_group_and_the_aged_cell_out``, ``tests/test_review_leave_out.py::test_two_review_points_on_one_group_one_met_one_missed_in_both_orders``, ``tests/test_review_leave_out.py::test_a_review_miss_is_worse_than_a_smaller_fixed_miss_in_both_orders``, ``tests/test_review_leave_out.py::test_check_fails_a_missed_review_point_whose_group_is_still_written``, ``tests/test_review_leave_out.py::test_check_fails_a_garbled_review_record`` and ``quill-derate check validation`` in ``.ci/run``.
   * - **P2.** The written grid was judged only on the dense grid (the kit's points and their geometric midpoints). Both review points lie between dense points, and nearly all of their error was the written grid's part (for nor2_8 the fresh table read 11.59 ps where a direct run gave 12.48 ps).
     - serious
     - Both refinements also judge the points at one third and two thirds of every dense cell. Their fresh values are simulated in the fresh sessions and their shifts are read from the pair grids by PCHIP. A miss adds the dense cell's nearer coordinate on the axis where the written tables bend more, by the pair grids' own rule of PCHIP against linear (for %aging the bend of the shift plus the fresh bend times shift over fresh). A third point in a written cell adds its own slew or load instead, as a new dense row or column that one more fresh session simulates (``refine.refine_grid`` and ``flow.refine_written``).
     - ``tests/test_refine_thirds.py::test_a_third_point_grows_the_grid_past_04_pp``, ``tests/test_refine_thirds.py::test_a_third_point_grows_the_grid_past_25_percent``, ``tests/test_refine_thirds.py::test_a_third_point_in_a_written_cell_asks_for_its_own_row``, ``tests/test_refine_thirds.py::test_a_new_row_is_simulated_and_joins_the_dense_and_written_grids``, ``tests/test_refine_thirds.py::test_a_fresh_miss_takes_the_axis_that_bends_more``, ``tests/test_refine_thirds.py::test_an_aging_miss_takes_the_axis_where_the_shift_bends_more`` and ``quill-derate check validation`` in ``.ci/run`` with ``reports/validation.md``.
   * - **P3.** No set other than ci and full can run. A set ``ho`` of five further cells and inv_1 stopped after the stress analysis with "no validation set for the cell set 'ho'", because the code keys the validation plan by the names of those two sets.
     - moderate
     - Each set has a ``[[set]]`` entry in ``cells.toml``, and its validation plan (``validation.every_vector_mv``, the unseen levels at which every vector is judged) is part of it. A set that names none judges every vector at 8.6, 25.8 and 42.9 mV, and each arc edge's worst vector at the other levels. ``src/quill_derate/cellsets.py`` reads the list, and ``run --cell-list TOML`` runs a set of another list.
     - ``tests/test_cellsets.py::test_levels_of_the_package_sets``, ``tests/test_cellsets.py::test_a_set_without_a_plan_judges_every_vector_at_every_unseen_level``, ``tests/test_cellsets.py::test_a_plan_at_or_above_the_full_sets_rule`` and the made-up set ``sample`` of ``tests/cases/cells/sample.toml``, which ``.ci/run`` runs with ``--cached-only`` from the ci run's cache through its validation.
   * - **P4.** Shared runs that age an arc in the same way each grow a grid of their own. On the five further cells at 51.5 mV the shared runs of one arc edge fall into classes whose shifts agree within 0.1 ps or 1 % at every kit position. nand4_1 has 16 classes for its 120 pairs (0.13 of the pairs), a2bb2oi_1 0.42, o22ai_1 0.45 and mux2_1 0.79, against 0.75 to 1.00 for the ci cells. A stressed device that stays off through the arc changes only its leakage.
     - moderate
     - ``src/quill_derate/runclass.py`` takes a device as off through a timing group when its gate lies within a tenth of the corner's supply of its off rail (a PMOS gate at VDD, an NMOS gate at ground) at the operating points of both end states, the ``when`` state with the related pin low and high, which the stress analysis already has. A missing or unreadable operating point fails with the cell and vector. Pairs of one timing group whose shift maps (device to shift per volt of level, so an NMOS shift joins without a change) agree on every device that does not stay off form a run class. ``grids.CellGrowth`` grows only the class's first run, the one of the lowest vector index, and ``flow.shift_tables`` gives every member that run's tables (``taken_from``) and its omissions. ``build/shifts.json`` records each pair's class and the devices taken as off, and ``reports/ci-cells.md`` and ``reports/full-set.md`` give pairs, classes and grid points per cell. In the ``.ci/run`` of cb1ca38 and the full run of 5fd46a3 the rule makes 6 classes of and2_2's 8 pairs, 15 of xnor2_1's 16, 232 of a221oi_1's 504, 28 of o211ai_2's 112, 139 of fa_2's 144 and 28 of mux2i_4's 36, and leaves inv_1, nor2_8 and buf_1 as they were. Taken from operating points alone, it is more cautious than the review's classes, which came from results. ``quill-derate classes --cells`` on the review's cells gives nand4_1 8 classes for its 60 pairs (0.13, two a timing group), a2bb2oi_1 0.61, o22ai_1 0.57 and mux2_1 0.89.
     - ``tests/test_runclass.py::test_a_device_held_off_by_the_when_state_joins_runs_and_the_switching_one_does_not`` on the made-up cell of ``tests/cases/runclass/``, ``tests/test_runclass.py::test_a_gate_within_a_tenth_of_the_supply_from_its_off_rail_is_off``, ``tests/test_runclass.py::test_the_share_is_of_the_corners_own_supply``, ``tests/test_runclass.py::test_a_missing_vector_fails_with_the_cell_and_vector``, ``tests/test_runclass.py::test_a_garbled_gate_voltage_fails_with_the_cell_vector_and_device``, ``tests/test_runclass.py::test_only_each_class_representative_grows_a_grid``, ``tests/test_runclass.py::test_members_take_the_representatives_tables_and_its_omissions``, ``tests/test_runclass.py::test_the_classes_command_prints_pairs_and_classes`` (nand4_1), the second simulation ``tests/test_runclass.py::test_a_members_own_run_gives_its_class_shift_within_the_repeatability`` (a221oi_1), and the validation and signoff of both sets.
   * - **Q1.** Leaving out one timing group keeps a cell with an input that has no arc. With the B group of nor2_8's vector 00 left out, no worst vector can be chosen for B and the aged nor2_8 holds only the A to Y arc. OpenSTA drops every path through B of a nor2_8 in a netlist without a warning, so an aged path can come out shorter than the fresh one, and neither signoff's liberty check nor the mapping check notices.
     - serious
     - A cell with any timing group left out, of the fresh library, of a vector or of its aged tables by the %aging refinement's cap, is left out of that aged library whole, and each such timing group is listed in ``build/omitted.txt``, so that a netlist using the cell fails to link. The vector and factor libraries still leave out only the vector's timing group. ``quill-derate rank``, ``check mapping`` and ``kit --aged --build`` name each cell an aged library lacks and fail only where pending does not list it. A review point's miss leaves its cell out in the same way (P1).
     - ``tests/test_worst.py::test_a_vector_lacking_a_timing_group_leaves_the_cell_out_whole``, ``tests/test_worst.py::test_aged_tables_left_out_by_the_run_leave_the_cell_out_whole``, ``tests/test_worst_check.py::test_a_group_lacking_from_a_variant_leaves_the_cell_out_whole``, ``tests/test_rank.py::test_listed_absent_inverter_leaves_its_level_unranked``, ``tests/test_mapping.py::test_aged_library_left_out_for_a_listed_cell_is_not_mapped_or_timed``, ``tests/test_kit.py::test_a_listed_cell_left_out_loses_its_entries_and_bench``, ``tests/test_rank.py::test_the_same_cell_unlisted_fails``, ``tests/test_mapping.py::test_the_same_cell_unlisted_fails``, ``tests/test_kit.py::test_an_unlisted_cell_left_out_fails_and_prints_nothing``, ``tests/test_review_leave_out.py::test_a_review_miss_just_past_1_pp_leaves_the_group_and_the_aged_cell_out``, and ``quill-derate check worst`` and ``check mapping`` in ``.ci/run``.
   * - **Q2.** The refinement had neither a floor nor a cap. nor2_8 B ``cell_fall`` crosses zero inside the last slew interval (6.1 ps at 650.7 ps and -71.0 ps at 1.5 ns, both at 0.5 fF). At 2.9 ps and -194 % the 0.4 pp rule would have needed the fresh table within 6 fs, and each added row makes new cells with new third points near the same crossing, so the fresh stage would not have ended.
     - moderate
     - The %aging rule judges a point only where its fresh delay is at least 1000 r, where r is the largest repeatability of the pair grid's held-out points in the grid cell around the point. A point under that floor is still judged on its delay. A written grid stops at 14 x 14, and a timing group whose refinement would grow past that size is left out and listed with its worst miss. A miss by the fresh rule leaves the group out of every library. A miss by the %aging rule leaves its cell out of every aged library, while the fresh, vector and factor libraries keep the grid that the fresh rule gave it, for signoff and for the validation, which judges the group at its own points. Run on the ci set, the floors came out at 1.1 to 2.5 ps, so points just over them near the fresh delay's zero crossing (inv_1 ``cell_fall`` at 0.90 ns and 0.96 fF, fresh 1.909 ps, %aging -355 %) are still judged at 0.4 pp, and the caps leave inv_1, nor2_8 and xnor2_1 out of every aged library of the ci run (``quill:limit:aging-floor-near-zero``).
     - ``tests/test_refine_thirds.py::test_only_a_point_over_its_floor_is_judged_on_aging``, ``tests/test_refine_thirds.py::test_a_point_under_its_floor_is_still_judged_on_delay``, ``tests/test_refine_thirds.py::test_a_grid_at_its_cap_that_would_grow_again_is_left_out_with_its_worst_miss``, ``tests/test_refine_thirds.py::test_a_group_at_the_cap_is_left_out_of_the_written_library_and_listed``, ``tests/test_refine_thirds.py::test_a_written_grid_at_14_x_14_that_would_grow_again_is_left_out``, ``quill-derate check omitted`` in ``.ci/run`` and ``quill:limit:aging-floor-near-zero``.
   * - **Q3.** The refinement could write the validation's own coordinates. The validation points were the midpoints of kit intervals 1-2, 3-4 and 6-7, which are dense coordinates, and the first cells' 11 x 13 grid already held every midpoint on one axis. A point on a written row or column judges only the shift's interpolation, so the written grid's part of its error went unjudged there. Run at review at positions 1.25, 3.75 and 6.75 on a CI build at 51.5 mV with no floor applied, 5 of 648 delay values missed %aging by more than 1 pp against none at the midpoints, three of them with fresh delays of 8 to 17 ps at 1,217 ps (nor2_8 A ``cell_fall`` -17.4 pp at 0.66 fF), and the worst delay share rose from 0.36 to 0.86. On the full set's build 124 of 18,504 delay values missed, nearly all falls at 1,217 ps under 1 fF with fresh delays of 3 to 13 ps, against 91 at the midpoints before the %aging refinement.
     - serious
     - The validation points lie at kit positions 1.25, 3.75 and 6.75 in slew and in load (``factors.VALIDATION_POSITIONS``), the geometric one-quarter point of interval 1-2 and the three-quarter points of intervals 3-4 and 6-7, and signoff's aged benches take the same points. Before any run, ``validate.prepare`` fails when one of the validation's slews or loads, the review points' included, equals within a relative 1e-9 a coordinate that a grid can take (``validate.grid_coordinates``): a kit value, a dense midpoint, the one-third or two-thirds point of a dense interval, a start position of the pair grids or the one-third or two-thirds point of a start interval. The message names the cell, the axis, the value and the coordinate. A kit index of other than 7 values fails too. Before the worst vectors' phase, the run's validation fails in the same way when one of them is an index value of a timing table of a validated cell in the written fresh library, compared as computed and as the Liberty writer prints it (7 significant digits), or a coordinate of one of the cell's pair grids (``validate.check_grids``). Both checks pass on the kit's cells of the full set and on the written grids of ``samples/fresh/tt.lib``, and both fail there at the old midpoints. ``reports/validation.md`` still gives the runs at the midpoints.
     - ``tests/test_validation_positions.py::test_positions_are_a_quarter_and_three_quarters_into_unequal_kit_intervals``, ``tests/test_validation_positions.py::test_no_position_is_a_dense_coordinate_a_dense_third_or_a_pair_grid_position``, ``tests/test_validation_positions.py::test_a_planted_candidate_equal_to_a_validation_value_fails_prepare``, ``tests/test_validation_positions.py::test_a_planted_candidate_just_past_the_tolerance``, ``tests/test_validation_positions.py::test_a_start_grid_third_on_a_validation_position_fails_prepare``, ``tests/test_validation_positions.py::test_a_planted_written_index_value_fails_and_one_1e_6_off_passes``, ``tests/test_validation_positions.py::test_a_written_index_printed_from_the_exact_value_fails``, ``tests/test_validation_positions.py::test_a_planted_pair_grid_coordinate_fails``, ``tests/test_validation_positions.py::test_a_kit_index_of_6_values_fails``, ``tests/test_validation_positions.py::test_missing_or_garbled_grids_fail``, ``tests/test_validation_positions.py::test_the_flow_fails_its_validation_on_a_written_clash``, ``tests/test_grids.py::test_held_out_point_at_a_validation_position_fails_the_pair`` and ``quill-derate check validation`` in ``.ci/run``.
   * - **Q4.** A set taken from the cell list can lack what the mapping and path checks need, and can judge less than ci does. The next release's ss and ff sample (inv_1 and nor2_8) holds no buffer, so ABC stops with status B on its libraries after every simulation has run, and the sample has no enable gate for the ring. A ci plan of 25.8 mV alone would cut the judged point-levels from 783 to 261, and no check would notice.
     - moderate
     - A plan must hold 25.8 mV, the full set's rule, and no level other than 8.6, 25.8 and 42.9 mV. A set must hold a cell of role ``buffer`` and give either ``ring``, its cells in loop order from a cell of role ``enable`` (and2_2), or ``no_ring`` with the reason. ``quill-derate run`` checks all of this before it reads the kit, and a fault fails with the file and the set. The ring's stages are checked by name and role only. Whether a ring inverts an odd number of times depends on its pins and side inputs, which the path check (``quill:step:path``) will choose.
     - ``tests/test_cellsets.py::test_a_weaker_or_garbled_plan_fails``, ``tests/test_cellsets.py::test_a_set_without_a_buffer_fails``, ``tests/test_cellsets.py::test_a_set_without_its_ring_or_a_garbled_ring_fails``, ``tests/test_cellsets.py::test_a_garbled_cell_list_fails`` and ``tests/test_cellsets.py::test_a_refused_set_stops_the_run_before_any_simulation``.
   * - **Q5.** The members of a run class share one table, yet a miss would leave out only one of them. In xnor2_1's A group with B = 1, vectors 00 and 01 reduce to the same devices, so v01 takes the shift tables of v00. A miss on v00 would leave v00 out and keep the same table in v01, unlisted.
     - serious
     - The validation still runs every shared run on its own netlist at every level it judges, and signoff simulates every variant. ``validate.misses`` leaves out the timing group of every vector of every run of a missed vector's class, with the reason ``run class of RUN, whose vector BITS missed``. A member that misses where its representative was judged and met is named a miss of the class rule with the devices taken as off, in its reason and under ``class_rule`` in ``build/validation.json``. A representative that was not judged, or missed too, makes no such miss. Classes come from operating points only and are never split on results.
     - ``tests/test_runclass.py::test_a_member_that_misses_where_its_representative_meets_leaves_both_out`` (both orders), ``tests/test_runclass.py::test_a_representative_that_misses_too_is_no_miss_of_the_class_rule``, ``tests/test_runclass.py::test_a_representative_that_was_not_judged_is_no_miss_of_the_class_rule``, ``tests/test_runclass.py::test_a_representative_miss_leaves_its_members_out`` and ``quill-derate check validation`` in ``.ci/run``.
   * - **U1.** Refinement %aging misses left only aged libraries, so xnor2_1 v00 B ``cell_fall`` read 8.628 pp off at 1.323 ns, 0.555 fF.
     - serious
     - Such groups also leave the stressed vectors' vector and factor libraries.
     - ``tests/test_aging_leave_out.py`` and review points.
   * - **U2.** README quoted and2_2 A ``cell_fall`` as v01, not the sample's v00, and did not say that OpenSTA times no path through nor2_8 B, left out, unwarned.
     - minor
     - README and pending row now say both.
     - OpenSTA on ``samples/fresh/tt.lib``: "No paths found".
