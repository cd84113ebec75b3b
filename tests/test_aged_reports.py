import csv

import pytest

from quill_derate import reports, stress, study
from quill_derate.factors import Judged

CELL = "sky130_fd_sc_hd__nand2_1"
RUN = f"{CELL}__run_v01"


# full run log
PLANNED = ["1000 fresh: 3 sessions, 600 points to run",
           "1000 aged: 2 sessions, 400 points to run"]
FINISHED = ["2500 fresh+aged: session a__fresh, 300 points, 3000.0 s, ok, 1 of 5 sessions",
            "5200 fresh+aged: session b__aged, 200 points, 2500.0 s, from the cache, 2 of 5 sessions",
            "8200 fresh+aged: session c__fresh, 100 points, 3500.0 s, ok, 3 of 5 sessions"]


def run_log(*extra):
    return "\n".join(PLANNED[:1] + ["ngspice 42 started"] + PLANNED[1:] + FINISHED + list(extra)) + "\n"


def test_full_run_figures_by_hand():
    text = reports.full_run(run_log("8300 pool of 5 sessions: 7300 s on 2 workers"), "ci job 7", 2)
    assert "| fresh | 3 | 600 | 1200 |" in text
    assert "| aged | 2 | 400 | 800 |" in text

    # 600 points in 7200 s, 9000 session-seconds, 400 points left at 300 an hour
    assert "3 of 5 sessions finished, 600 of 1000 points, in 2.00 h of wall time, using 2.5 session-hours." in text
    assert "rate of 300 points an hour on 2 workers" in text
    assert "the 400 points left would take about 1.3 h more" in text


def test_finished_run_has_no_rate_line():
    done = ["9000 fresh+aged: session d, 250 points, 900.0 s, ok, 4 of 5 sessions",
            "9800 fresh+aged: session e, 150 points, 700.0 s, ok, 5 of 5 sessions"]
    text = reports.full_run(run_log(*done), "ci job 7", 2)
    assert "5 of 5 sessions finished, 1000 of 1000 points, in 2.44 h" in text
    assert "measured rate" not in text


def test_log_without_planned_line_fails():
    with pytest.raises(reports.ReportError):
        reports.full_run("\n".join(FINISHED) + "\n", "ci job 7", 2)


def test_failed_session_fails():
    failed = "8400 fresh+aged: session d, 250 points, 90.0 s, FAILED, 4 of 5 sessions"
    with pytest.raises(reports.ReportError):
        reports.full_run(run_log(failed), "ci job 7", 2)


@pytest.mark.parametrize("garbled", [
    "9900 fresh+aged: session d, 2x0 points, 90.0 s, ok, 4 of 5 sessions",
    "9900 fresh+aged: session d, 250 points, 9O.0 s, ok, 4 of 5 sessions",
    "9900 fresh+aged: session d, 250 points, 90.0 s, ok, 4 of 5 sessio"])
def test_garbled_progress_line_is_not_finished(garbled):
    text = reports.full_run(run_log(garbled), "ci job 7", 2)
    assert "3 of 5 sessions finished, 600 of 1000 points, in 2.00 h of wall time" in text


def test_sessions_from_the_cache_in_the_first_second():
    log = ("1000 fresh: 2 sessions, 400 points to run\n"
           "1000 fresh: session a, 100 points, 5.0 s, from the cache, 1 of 2 sessions\n")
    text = reports.full_run(log, "ci job 7", 2)
    assert "1 of 2 sessions finished, 100 of 400 points, in 0.00 h" in text
    assert "No rate can be given" in text


# shift tables
GRID = {"slews": [1.0, 2.0, 3.0, 5.0, 7.0], "loads": [1.0, 3.0, 4.0, 5.0, 7.0]}
ROWS = (0, 2, 3, 4)
COLUMNS = (0, 1, 3, 4)
LEVELS = [17.2, 34.3, 51.5]


def table(value):
    return [[value(i, j) for j in range(5)] for i in range(5)]


def shift_edge(gap):
    """Shift of 0.1 ps times (5i + j + 1) at 17.2 mV, three times that at 51.5 mV, the mean plus gap between."""
    def low(i, j):
        return 1e-4 * (5 * i + j + 1)

    def transition(i, j):
        return 7e-4 * (5 * i + j + 1)

    tables = {"17.2": table(low), "34.3": table(lambda i, j: 2 * low(i, j) + gap[i][j]),
              "51.5": table(lambda i, j: 3 * low(i, j))}
    return {"cell": CELL, "run": RUN, "arc": "A-Y/always", "edge": "cell_rise",
            "slews": [0.01, 0.04, 0.08, 0.32, 1.28], "loads": [0.001, 0.004, 0.008, 0.016, 0.064],
            "fresh": {"cell_rise": table(lambda i, j: 0.1 + 0.01 * i + 0.001 * j),
                      "rise_transition": table(lambda i, j: 0.5 + 0.01 * i + 0.001 * j)},
            "shifts": {level: {"cell_rise": rows, "rise_transition": table(transition)}
                       for level, rows in tables.items()}}


def test_aging_by_hand_sums_the_selection_only():
    found = reports.aging_by_hand({"edges": [shift_edge(table(lambda i, j: 0.0))]}, GRID, 51.5)
    assert (found["cell"], found["run"], found["arc"], found["edge"]) == (CELL, RUN, "A-Y/always", "cell_rise")
    assert found["vector"] == "01"

    # fresh: 16 x 0.1 + 0.01 x 4 x 9 + 0.001 x 4 x 8 ns; shift: 0.3 ps times the sum of 5i + j + 1
    assert found["count"] == 16
    assert found["fresh_ps"] == pytest.approx(1992.0)
    assert found["shift_ps"] == pytest.approx(68.4)
    assert found["aging_pct"] == pytest.approx(100 * 68.4 / 1992.0)


@pytest.mark.parametrize("rising, sign", [(True, -1), (False, 1)])
def test_linearity_gap_over_grid_and_summed_over_selection(rising, sign):
    def base(i, j):
        return 1e-6 * (5 * i + j + 1 if rising else 25 - 5 * i - j)

    gap = table(base)
    # the largest gap sits in slew row 1, which the selection grid leaves out
    gap[1][2] = sign * 5e-5
    (found,) = reports.linearity({"edges": [shift_edge(gap)]}, GRID, LEVELS)

    assert (found["cell"], found["run"], found["edge"]) == (CELL, RUN, "cell_rise")
    assert found["gap_ps"] == pytest.approx(sign * 0.05)
    assert found["shift_ps"] == pytest.approx(1.6 + sign * 0.05)
    summed = 228e-6 if rising else 188e-6
    assert found["aging_pp"] == pytest.approx(100 * summed / 1.992)


def test_grid_without_position_five_fails():
    shifts = {"edges": [shift_edge(table(lambda i, j: 0.0))]}
    grid = {"slews": [1.0, 2.0, 3.0, 4.0, 7.0], "loads": GRID["loads"]}
    with pytest.raises(reports.ReportError):
        reports.aging_by_hand(shifts, grid, 51.5)
    with pytest.raises(reports.ReportError):
        reports.linearity(shifts, grid, LEVELS)


def test_run_without_shift_table_fails():
    with pytest.raises(reports.ReportError):
        reports.aging_by_hand({"edges": []}, GRID, 51.5)


# grid study
KIT_SLEWS = [0.01, 0.02, 0.04, 0.08, 0.32, 0.64, 1.28]
KIT_LOADS = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]


def judged(errors, aging=None, floor=0.0):
    """Judged values of the three interpolants against a 1 ps bound; aging goes with the first."""
    return {name: Judged(error, 1e-3, aging if number == 0 else None, floor)
            for number, (name, error) in enumerate(zip(study.ORDER, errors))}


def held_out(table_name, slew, load, half_step, errors, aging=None):
    shift = 0.004
    return study.HeldOut(CELL, RUN, "A-Y/always", table_name, slew, load, 0.03, shift, shift + half_step,
                         judged(errors, aging, 1000 * half_step))


def study_result(reverse=False):
    first = [held_out("cell_rise", 0.0252, 0.0025, 2e-6, (1.5e-3, 1.2e-3, 0.9e-3)),
             held_out("cell_fall", 0.101, 0.0101, 3e-6, (0.5e-3, 0.4e-3, 1.1e-3))]
    final = [held_out("cell_rise", 0.0252, 0.0025, 1.5e-6, (0.2e-3, 1.3e-3, 0.1e-3)),
             held_out("cell_fall", 0.101, 0.0025, 4.5e-6, (0.7e-3, 0.3e-3, 1.1e-3), aging=0.12),
             held_out("rise_transition", 0.404, 0.0101, 1e-5, (0.4e-3, 0.6e-3, 1.8e-3))]
    if reverse:
        final.reverse()
    slews = {"slews": [1.0, 3.0, 5.0, 7.0], "loads": [1.0, 3.0, 5.0, 7.0]}
    rounds = [study.Round(slews, first, ("slews", 4.5, "cell_rise at slew 0.0252 ns"), simulated=120, seconds=60.0),
              study.Round({"slews": [1.0, 3.0, 4.5, 5.0, 7.0], "loads": [1.0, 3.0, 5.0, 7.0]}, final,
                          simulated=48, seconds=30.0)]
    runs = {CELL: [stress.SharedRun(RUN, ("X0", "X2"), ["01", "11"])]}
    return study.StudyResult(rounds, "pchip", {CELL: (KIT_SLEWS, KIT_LOADS)}, runs, 51.5, 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_grid_study_report(reverse):
    text = reports.grid_study(study_result(reverse), "ci job 7", 95.0)
    assert "in 2 rounds. The invocation that wrote this report took 95 s on 2 workers" in text
    assert "Interpolant kept: pchip." in text
    assert "| slew | 1, 3, 4.5, 5, 7 |" in text
    assert "| load | 1, 3, 5, 7 |" in text
    # position 4.5 lies halfway between 0.08 and 0.32 ns in log
    assert f"| {CELL} | 0.01 0.04 0.16 0.32 1.28 | 0.001 0.004 0.016 0.064 | 01 11: X0 X2 |" in text

    assert ("| 0 | 4 x 4 | 2 | 120 | 1 | 1.50 | 1 | 1.20 | 1 | 1.10 | "
            "slew position 4.5 for cell_rise at slew 0.0252 ns |") in text
    assert "| 1 | 5 x 4 | 3 | 48 | 0 | 0.70 | 1 | 1.30 | 2 | 1.80 |  |" in text
    assert "In all 168 points (336 transients) were run." in text

    assert f"| pchip | {CELL} | run_v01 | A-Y/always | cell_fall | 0.101 | 0.0025 | 0.700 | 1.000 | 0.120 | 0.70 |" in text
    assert (f"| pchip_over_slew | {CELL} | run_v01 | A-Y/always | cell_rise | 0.0252 | 0.0025 | 1.300 | 1.000 | "
            "under floor | 1.30 |") in text
    assert (f"| bilinear | {CELL} | run_v01 | A-Y/always | rise_transition | 0.404 | 0.0101 | 1.800 | 1.000 | "
            "under floor | 1.80 |") in text
    assert "1 of them lie under their floor" in text


def test_grid_study_median_r_of_two_delays():
    text = reports.grid_study(study_result(), "ci job 7", 95.0)
    # r of 0.0015 and 0.0045 ps
    assert "(median 0.003 ps)" in text


def test_held_out_csv_lists_the_final_round():
    lines = reports.held_out_csv(study_result()).splitlines()
    assert lines[0].startswith("# ")
    assert len(lines) == 2 + 3

    rows = list(csv.DictReader(lines[1:]))
    assert [row["table"] for row in rows] == ["cell_rise", "cell_fall", "rise_transition"]
    assert [row["run"] for row in rows] == ["run_v01"] * 3
    assert [row["r_ps"] for row in rows] == ["0.00150", "0.00450", "0.01000"]
    assert [row["floor_ps"] for row in rows] == ["1.500", "4.500", "10.000"]
    assert rows[1]["pchip_aging_pp"] == "0.1200"
    assert rows[0]["pchip_aging_pp"] == ""


# the full set's section
def test_section_replaced_or_added():
    text = "# Study\n\nbody\n\n## Full set\n\nold\n\n## Later\n\nkept\n"
    replaced = reports.with_section(text, reports.FULL_HEADING, "## Full set\n\nnew\n")
    assert "old" not in replaced and "new" in replaced and replaced.endswith("## Later\n\nkept\n")
    added = reports.with_section("# Study\n\nbody\n", reports.FULL_HEADING, "## Full set\n\nnew\n")
    assert added == "# Study\n\nbody\n\n## Full set\n\nnew\n"


def test_distinct_runs_are_summed():
    log = ("900 sky130_fd_sc_hd__inv_1: 1 shared runs (run_v0 for 0), no run for 1\n"
           "901 sky130_fd_sc_hd__nor2_8: 2 shared runs (run_v00 for 00; run_v01 for 01), no run for 10 11\n"
           "1000 aged: 3 sessions, 600 points to run\n"
           "1060 fresh+aged: session a, 200 points, 50.0 s, ok, 1 of 3 sessions\n")
    text = reports.full_run(log, "ci job 7", 2)
    assert "3 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8)" in text
