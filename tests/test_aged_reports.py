import csv
import json

import pytest

from quill_derate import grids, study
from quill_derate.reports.ci_cells import aging_by_hand, linearity, worst_vectors
from quill_derate.reports.common import ReportError, direct_grids, with_section
from quill_derate.reports.full_set import FULL_HEADING, full_run
from quill_derate.reports.grids import grid_study, held_out_csv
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
    text = full_run(run_log("8300 pool of 5 sessions: 7300 s on 2 workers"), "ci job 7", 2)
    assert "| fresh | 3 | 600 | 1200 |" in text
    assert "| aged | 2 | 400 | 800 |" in text

    # 600 points in 7200 s, 9000 session-seconds, 400 points left at 300 an hour
    assert "3 of 5 sessions finished, 600 of 1000 points, in 2.00 h of wall time, using 2.5 session-hours." in text
    assert "rate of 300 points an hour on 2 workers" in text
    assert "the 400 points left would take about 1.3 h more" in text


def test_finished_run_has_no_rate_line():
    done = ["9000 fresh+aged: session d, 250 points, 900.0 s, ok, 4 of 5 sessions",
            "9800 fresh+aged: session e, 150 points, 700.0 s, ok, 5 of 5 sessions"]
    text = full_run(run_log(*done), "ci job 7", 2)
    assert "5 of 5 sessions finished, 1000 of 1000 points, in 2.44 h" in text
    assert "measured rate" not in text


def test_log_without_planned_line_fails():
    with pytest.raises(ReportError):
        full_run("\n".join(FINISHED) + "\n", "ci job 7", 2)


def test_failed_session_fails():
    failed = "8400 fresh+aged: session d, 250 points, 90.0 s, FAILED, 4 of 5 sessions"
    with pytest.raises(ReportError):
        full_run(run_log(failed), "ci job 7", 2)


@pytest.mark.parametrize("garbled", [
    "9900 fresh+aged: session d, 2x0 points, 90.0 s, ok, 4 of 5 sessions",
    "9900 fresh+aged: session d, 250 points, 9O.0 s, ok, 4 of 5 sessions",
    "9900 fresh+aged: session d, 250 points, 90.0 s, ok, 4 of 5 sessio"])
def test_garbled_progress_line_is_not_finished(garbled):
    text = full_run(run_log(garbled), "ci job 7", 2)
    assert "3 of 5 sessions finished, 600 of 1000 points, in 2.00 h of wall time" in text


def test_planned_lines_of_one_stage_add_up():
    log = ("1000 aged: 2 sessions, 400 points to run\n"
           "1000 fresh: 1 sessions, 100 points to run\n"
           "1060 aged: session a__round0, 150 points, 50.0 s, ok, 1 of 3 sessions\n"
           "1061 aged: 1 sessions, 300 points to run\n")
    text = full_run(log, "ci job 7", 2)
    assert "| aged | 3 | 700 | 1400 |" in text
    assert "1 of 4 sessions finished, 150 of 800 points" in text


def test_a_stage_with_a_hyphen_counts_its_planned_sessions():
    log = ("1000 validation: 1 sessions, 100 points to run\n"
           "1050 validation: session a, 100 points, 50.0 s, ok, 1 of 1 sessions\n"
           "1060 validation-worst: 1 sessions, 40 points to run\n"
           "1080 validation-worst: session b, 40 points, 20.0 s, ok, 1 of 1 sessions\n")
    text = full_run(log, "ci job 7", 2)
    assert "| validation-worst | 1 | 40 | 80 |" in text
    assert "2 of 2 sessions finished, 140 of 140 points" in text


def test_sessions_from_the_cache_in_the_first_second():
    log = ("1000 fresh: 2 sessions, 400 points to run\n"
           "1000 fresh: session a, 100 points, 5.0 s, from the cache, 1 of 2 sessions\n")
    text = full_run(log, "ci job 7", 2)
    assert "1 of 2 sessions finished, 100 of 400 points, in 0.00 h" in text
    assert "No rate can be given" in text


# shift tables
GRID = {"slews": [1.0, 2.0, 3.0, 5.0, 7.0], "loads": [1.0, 3.0, 4.0, 5.0, 7.0]}
ROWS = (0, 2, 3, 4)
COLUMNS = (0, 1, 3, 4)
LEVELS = [17.2, 34.3, 51.5]


def table(value):
    return [[value(i, j) for j in range(5)] for i in range(5)]


def shift_edge(gap, grid=GRID):
    """Shift of 0.1 ps times (5i + j + 1) at 17.2 mV, three times that at 51.5 mV, the mean plus gap between."""
    def low(i, j):
        return 1e-4 * (5 * i + j + 1)

    def transition(i, j):
        return 7e-4 * (5 * i + j + 1)

    tables = {"17.2": table(low), "34.3": table(lambda i, j: 2 * low(i, j) + gap[i][j]),
              "51.5": table(lambda i, j: 3 * low(i, j))}
    return {"cell": CELL, "run": RUN, "arc": "A-Y/always", "edge": "cell_rise",
            "slews": [0.01, 0.04, 0.08, 0.32, 1.28], "loads": [0.001, 0.004, 0.008, 0.016, 0.064],
            "slew_positions": grid["slews"], "load_positions": grid["loads"],
            "fresh": {"cell_rise": table(lambda i, j: 0.1 + 0.01 * i + 0.001 * j),
                      "rise_transition": table(lambda i, j: 0.5 + 0.01 * i + 0.001 * j)},
            "shifts": {level: {"cell_rise": rows, "rise_transition": table(transition)}
                       for level, rows in tables.items()}}


def test_aging_by_hand_sums_the_selection_only():
    found = aging_by_hand({"edges": [shift_edge(table(lambda i, j: 0.0))]}, 51.5)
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
    (found,) = linearity({"edges": [shift_edge(gap)]}, LEVELS)

    assert (found["cell"], found["run"], found["edge"]) == (CELL, RUN, "cell_rise")
    assert found["gap_ps"] == pytest.approx(sign * 0.05)
    assert found["shift_ps"] == pytest.approx(1.6 + sign * 0.05)
    summed = 228e-6 if rising else 188e-6
    assert found["aging_pp"] == pytest.approx(100 * summed / 1.992)


def test_grid_without_position_five_fails():
    grid = {"slews": [1.0, 2.0, 3.0, 4.0, 7.0], "loads": GRID["loads"]}
    shifts = {"edges": [shift_edge(table(lambda i, j: 0.0), grid)]}
    with pytest.raises(ReportError, match="selection position"):
        aging_by_hand(shifts, 51.5)
    with pytest.raises(ReportError, match="selection position"):
        linearity(shifts, LEVELS)


def test_run_without_shift_table_fails():
    with pytest.raises(ReportError):
        aging_by_hand({"edges": []}, 51.5)


# grid study
def judged(errors, aging=None, floor=0.0):
    """Judged values of the three interpolants against a 1 ps bound; aging goes with pchip."""
    return {name: Judged(error, 1e-3, aging if name == "pchip" else None, floor)
            for name, error in zip(grids.COMPARED, errors)}


def held_out(table_name, slew, load, half_step, errors, aging=None, cell=CELL):
    shift = 0.004
    return grids.HeldOut(cell, RUN, "A-Y/always", table_name, slew, load, 0.03, shift, shift + half_step,
                         judged(errors, aging, 1000 * half_step))


def pair_summary(slews, loads, state=grids.MET, reason=""):
    return {"run": RUN, "arc": "A-Y/always", "state": state, "reason": reason, "rounds": 2,
            "slews": [0.0] * slews, "loads": [0.0] * loads}


def study_inputs(reverse=False):
    points = [held_out("cell_rise", 0.0252, 0.0025, 1.5e-6, (0.2e-3, 1.3e-3, 0.1e-3)),
              held_out("cell_fall", 0.101, 0.0025, 4.5e-6, (0.7e-3, 0.3e-3, 1.1e-3), aging=0.12),
              held_out("rise_transition", 0.404, 0.0101, 1e-5, (0.4e-3, 0.6e-3, 1.8e-3))]
    if reverse:
        points.reverse()
    summaries = {CELL: {"rounds": 3, "sessions": ["a", "b", "c", "d"],
                        "pairs": [pair_summary(5, 4), pair_summary(4, 4), pair_summary(6, 7),
                                  pair_summary(14, 11, grids.LEFT_OUT, "its grid would grow to 15 x 11")]}}
    return summaries, points


@pytest.mark.parametrize("reverse", [False, True])
def test_grid_study_report(reverse):
    text = grid_study(*study_inputs(reverse), "ci job 7", 95.0, 2)
    assert "The invocation that wrote this report took 95 s on 2 workers" in text
    # sizes by points: 16, 20, 42 and 154, and the lower of the two middle ones
    assert f"| {CELL} | 4 | 3 | 1 | 4 x 4 | 5 x 4 | 14 x 11 | 3 | 4 |" in text

    assert (f"| pchip | 3 | 0 | 0.70 | {CELL} run_v01 A-Y/always cell_fall | 0.101 | 0.0025 | 0.700 | 1.000 | "
            "0.120 |") in text
    assert (f"| pchip_over_slew | 3 | 1 | 1.30 | {CELL} run_v01 A-Y/always cell_rise | 0.0252 | 0.0025 | 1.300 | "
            "1.000 | under floor |") in text
    assert (f"| bilinear | 3 | 2 | 1.80 | {CELL} run_v01 A-Y/always rise_transition | 0.404 | 0.0101 | 1.800 | "
            "1.000 | under floor |") in text
    # r of 0.0015 and 0.0045 ps over the two delays, one of them under its floor
    assert f"| {CELL} | 2 | 0.0015 | 0.0030 | 0.0045 | 4.5 | 1 |" in text
    assert f"- {CELL} run_v01 A-Y/always: its grid would grow to 15 x 11" in text


def test_grid_study_without_met_pairs_fails():
    summaries, _ = study_inputs()
    with pytest.raises(study.StudyError, match="no pair met"):
        grid_study(summaries, [], "ci job 7", 95.0, 2)


def test_held_out_csv_lists_every_point():
    lines = held_out_csv(study_inputs()[1]).splitlines()
    assert lines[0].startswith("# ")
    assert len(lines) == 2 + 3

    rows = list(csv.DictReader(lines[1:]))
    assert [row["table"] for row in rows] == ["cell_rise", "cell_fall", "rise_transition"]
    assert [row["run"] for row in rows] == ["run_v01"] * 3
    assert [row["r_ps"] for row in rows] == ["0.00150", "0.00450", "0.01000"]
    assert [row["floor_ps"] for row in rows] == ["1.500", "4.500", "10.000"]
    assert rows[1]["pchip_aging_pp"] == "0.1200"
    assert rows[0]["pchip_aging_pp"] == ""


# direct-run grids of a run
def grid_summary(start=5.0):
    runs = [f"{CELL}__run_v{bits}" for bits in ("00", "01", "10")]
    pairs = [{"run": run, "arc": "A-Y/B", "state": grids.MET, "reason": "", "rounds": rounds,
              "slews": [0.0] * slews, "loads": [0.0] * loads,
              "worst": {"table": "cell_rise", "slew": 0.02, "load": 0.004, "ratio": {"pchip": share}}}
             for run, (slews, loads, rounds, share) in zip(runs, ((4, 4, 1, 0.5), (6, 5, 3, 0.93), (5, 4, 2, 0.2)))]
    pairs.append({"run": RUN, "arc": "B-Y/A", "state": grids.LEFT_OUT, "reason": "its grid would grow to 15 x 4",
                  "rounds": 4, "slews": [0.0] * 14, "loads": [0.0] * 4, "worst": None})
    classes = [{"arc": "A-Y/B", "runs": [runs[0], f"{CELL}__run_v11"], "off": ["X2"]},
               {"arc": "A-Y/B", "runs": [runs[1]], "off": ["X2"]},
               {"arc": "A-Y/B", "runs": [runs[2]], "off": ["X2"]},
               {"arc": "B-Y/A", "runs": [RUN, runs[0], runs[2], f"{CELL}__run_v11"], "off": ["X1", "X3"]}]
    sessions = [f"{CELL}__round{number}" for number in range(4)]
    transients = {name: {"start_s": start + number} for number, name in enumerate(sessions)}
    figures = {name: [100 * (number + 1), 10.0 * (number + 1)] for number, name in enumerate(sessions)}
    return {"pair_grids": {CELL: {"rounds": 4, "sessions": sessions, "pairs": pairs, "all_pairs": 8,
                                  "classes": classes}},
            "timing": {"aged": {"transients": transients, "sessions": figures}}}


def test_grids_per_cell_and_pair():
    text = "\n".join(direct_grids(grid_summary()))
    # sizes 16, 20, 30 and 56 points: the lower middle is 5 x 4; starts 5, 6, 7 and 8 s; 1000 points in 100 s
    assert (f"| {CELL} | 8 | 4 | 3 | 4 x 4 | 5 x 4 | 14 x 4 | 122 | 4 | 4 | 1000 | 100 | 26.0 | 6.50 | 0.93 |"
            in text)
    assert (f"| {CELL} | run_v01 | A-Y/B | none | X2 | 6 x 5 | 3 | 0.93 | cell_rise at 0.02 ns, 0.004 pF | met |"
            in text)
    assert f"| {CELL} | run_v00 | A-Y/B | run_v11 | X2 | 4 x 4 | 1 | 0.50 |" in text
    assert (f"| {CELL} | run_v01 | B-Y/A | run_v00 run_v10 run_v11 | X1 X3 | 14 x 4 | 4 |  |  | left out: its grid "
            "would grow to 15 x 4 |" in text)
    short = "\n".join(direct_grids(grid_summary(), per_pair=False))
    assert "run_v01" not in short


def test_grids_without_a_start_or_grids_fail():
    summary = grid_summary()
    del summary["timing"]["aged"]["transients"][f"{CELL}__round2"]
    with pytest.raises(ReportError, match="no start time"):
        direct_grids(summary)
    with pytest.raises(ReportError, match="no direct-run grids"):
        direct_grids({"timing": {}})


def test_grids_without_classes_or_session_figures_fail():
    summary = grid_summary()
    del summary["pair_grids"][CELL]["classes"]
    with pytest.raises(ReportError, match="no run classes"):
        direct_grids(summary)
    summary = grid_summary()
    del summary["timing"]["aged"]["sessions"][f"{CELL}__round1"]
    with pytest.raises(ReportError, match="no points or seconds"):
        direct_grids(summary)
    summary = grid_summary()
    summary["pair_grids"][CELL]["classes"].pop(1)
    with pytest.raises(ReportError, match="not a run class's"):
        direct_grids(summary)


def test_full_run_with_its_summary():
    summary = grid_summary()
    summary.update(seconds=3600.0, workers=8)
    summary["timing"]["aged"].update(points=600, session_seconds=5000.0, pool_seconds=3500.0)
    text = full_run(run_log(), "ci job 7", 8, summary)
    assert "The run ended after 3600 s on 8 workers." in text
    assert "| aged | 4 | 600 | 5000 | 3500 |" in text
    assert f"| {CELL} | 8 | 4 | 3 |" in text and "## " not in text.split("## Full set", 1)[1]


def test_full_run_names_its_signoff_run(tmp_path):
    report = tmp_path / "report.json"
    items = [{"name": "c/bti_51p5mV/delay/A-Y/rise", "status": "pass", "table_ps": 102.0, "ngspice_ps": [100.0]},
             {"name": "c/bti_51p5mV/slew/A-Y/rise", "status": "pass", "table_ps": 50.0, "ngspice_ps": [51.0, 49.5]}]
    report.write_text(json.dumps({"verdict": "PASS", "checks": {"arcs": {"items": items}}}))
    text = full_run(run_log(), "ci job 7", 8, signoff_runs=[("vectors-full", report)])
    # 2 ps of a 5 ps bound against 1 ps of a 2.55 ps bound
    assert ("signoff vectors-full: PASS, 2 delay and slew items of its arcs check, the worst "
            "`c/bti_51p5mV/delay/A-Y/rise` at 102.00 ps against 100.00 ps, 0.40 of its bound.") in text
    with pytest.raises(ReportError, match="missing"):
        full_run(run_log(), "ci job 7", 8, signoff_runs=[("vectors-full", tmp_path / "none.json")])


def test_full_run_with_stage_times_and_a_run_without_arcs(tmp_path):
    summary = grid_summary()
    summary.update(seconds=3600.0, workers=8, stage_seconds={"aged libraries": 12.5, "pool": 3400.0})
    summary["timing"]["aged"].update(points=600, session_seconds=5000.0, pool_seconds=3500.0)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "FAIL", "checks": {"liberty": {"status": "pass", "items": []},
                                                                 "arcs": {"status": "n/a", "items": []}}}))
    text = full_run(run_log(), "ci job 7", 8, summary, signoff_runs=[("aged-full", report)])
    assert "| pool | 3400.0 |" in text and "| aged libraries | 12.5 |" in text
    assert text.index("| pool |") < text.index("| aged libraries |")
    assert "signoff aged-full: FAIL, with no arcs item (liberty pass, arcs n/a)." in text


# the full set's section
def test_section_replaced_or_added():
    text = "# Study\n\nbody\n\n## Full set\n\nold\n\n## Later\n\nkept\n"
    replaced = with_section(text, FULL_HEADING, "## Full set\n\nnew\n")
    assert "old" not in replaced and "new" in replaced and replaced.endswith("## Later\n\nkept\n")
    added = with_section("# Study\n\nbody\n", FULL_HEADING, "## Full set\n\nnew\n")
    assert added == "# Study\n\nbody\n\n## Full set\n\nnew\n"


def test_distinct_runs_are_summed():
    log = ("900 sky130_fd_sc_hd__inv_1: 1 shared runs (run_v0 for 0), no run for 1\n"
           "901 sky130_fd_sc_hd__nor2_8: 2 shared runs (run_v00 for 00; run_v01 for 01), no run for 10 11\n"
           "1000 aged: 3 sessions, 600 points to run\n"
           "1060 fresh+aged: session a, 200 points, 50.0 s, ok, 1 of 3 sessions\n")
    text = full_run(log, "ci job 7", 2)
    assert "3 distinct direct runs (1 for sky130_fd_sc_hd__inv_1, 2 for sky130_fd_sc_hd__nor2_8)" in text


def test_worst_vectors_per_level():
    found = [{"cell": "c", "arc": "A-Y/!B", "edge": "cell_rise", "level_mv": level, "vector": vector,
              "agings": {"00": 1.234, "01": 2.5, "10": 0.0}}
             for level, vector in ((51.5, "01"), (17.2, "00"))]
    lines = worst_vectors({"worst": found})
    assert "| Cell | Arc | Edge | 17.2 mV | 51.5 mV |" in lines
    assert "| c | A-Y/!B | cell_rise | 00 (+1.23 %) | 01 (+2.50 %) |" in lines
    with pytest.raises(ReportError, match="no worst vectors"):
        worst_vectors({})


def test_worst_vectors_name_the_groups_left_out():
    found = [{"cell": "c", "arc": "A-Y/!B", "edge": "cell_rise", "level_mv": 51.5, "vector": "01",
              "agings": {"00": 1.0, "01": 2.0}}]
    omitted = [("c", "B-Y/!A@aged_bti_51p5mV", "vector 10 was left without this timing group at 51.5 mV"),
               ("c__v10", "B-Y/!A@bti_51p5mV", "round 0 failed")]
    lines = worst_vectors({"worst": found, "omitted": omitted})
    assert "- c B-Y/!A@aged_bti_51p5mV: vector 10 was left without this timing group at 51.5 mV" in lines
    assert not any("round 0 failed" in line for line in lines)


def test_a_stage_label_with_spaces_counts():
    extra = ["8300 fresh rows fresh 0: 1 sessions, 50 points to run",
             "8400 fresh rows fresh 0: session a__fresh_rows0, 50 points, 10.0 s, ok, 1 of 1 sessions"]
    text = full_run(run_log(*extra), "ci job 7", 2)
    assert "| fresh rows fresh 0 | 1 | 50 | 100 |" in text
    assert "4 of 6 sessions finished, 650 of 1050 points" in text
