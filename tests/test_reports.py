from pathlib import Path

import pytest

from quill_derate.reports.budget import budget_parts, ci_budget, ci_steps, load_starts, transient_figures
from quill_derate.reports.common import (ReportError, arc_items, draw_histograms, reference_cells, reference_classes,
                                         reference_rows, worst)

CASES = Path(__file__).parent / "cases" / "reports"


def test_median_per_class_by_hand():
    result = reference_classes(CASES / "reference.csv")
    # rise: 10 %, 10 %, 30 %; fall: 10 %, 25 %; transitions 25 % and 0 %
    assert result["delay rise"]["median_pct"] == pytest.approx(10.0)
    assert result["delay fall"]["median_pct"] == pytest.approx(17.5)
    assert result["transition rise"]["median_pct"] == pytest.approx(25.0)
    assert result["transition fall"]["median_pct"] == pytest.approx(0.0)
    assert result["all"]["entries"] == 7
    assert result["all"]["median_pct"] == pytest.approx(10.0)


def test_missing_or_garbled_reference_fails(tmp_path):
    with pytest.raises(ReportError):
        reference_classes(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,table,own_ps,kit_ps\nc,cell_rise,x,1\n")
    with pytest.raises(ReportError):
        reference_classes(bad)
    bad.write_text("cell,own\nc,1\n")
    with pytest.raises(ReportError):
        reference_classes(bad)


def test_arc_errors_and_worst():
    items = arc_items(CASES / "arcs.json")
    assert [item["name"] for item in items] == [
        "c/tt/delay/A-Y/fall", "c/tt/slew/A-Y/fall", "c/tt/delay/A-Y/rise/between"]
    # 101 against the farther 100: 1 ps of 5 ps allowed; 21 against 20: 1 of 2; 196 against 200: 4 of 10
    assert [item["bound_ratio"] for item in items] == pytest.approx([0.2, 0.5, 0.4])
    assert worst(items)["name"] == "c/tt/slew/A-Y/fall"
    assert worst(list(reversed(items)))["name"] == "c/tt/slew/A-Y/fall"


def test_arcs_report_without_figures_fails(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text('{"checks": {"arcs": {"items": [{"name": "c/tt/delay/A-Y/fall", "status": "pass"}]}}}')
    with pytest.raises(ReportError):
        arc_items(bad)
    bad.write_text('{"checks": {}}')
    with pytest.raises(ReportError):
        arc_items(bad)


# CI budget
CI_LOG = """== 10:00:00 install
== 10:00:05 tests
== 10:01:05 liberty round-trip of the tt file and one ccsnoise file
== 10:01:35 round-trip slacks in OpenSTA
== 10:01:40 characterisation of the ci cells
== 10:08:00 signoff
PASS  faults       1 of 1 items passed, 30 s
== 10:09:00 pending
== 10:09:01 done
"""


def budget_summary(first_cached=False, order=0, start=(4.0, 5.0, 6.0)):
    entries = [("sky130_fd_sc_hd__inv_1", {"count": 2, "mean_s": 1.0, "worst_s": 1.5, "cached": first_cached,
                                           "start_s": start[0]}),
               ("sky130_fd_sc_hd__inv_1__charge", {"count": 6, "mean_s": 2.0, "worst_s": 2.5, "cached": False,
                                                   "start_s": start[1]})]
    if order:
        entries.reverse()
    return {"seconds": 380.0, "workers": 2, "timing": {
        "fresh": {"seconds": 120.0, "session_seconds": 240.0, "pool_seconds": 300.0, "points": 4,
                  "sessions": {"a": [1, 1.0], "b": [3, 1.0]}, "transients": dict(entries)},
        "aged": {"seconds": 240.0, "session_seconds": 480.0, "pool_seconds": 300.0, "points": 8,
                 "sessions": {"c": [8, 2.0]},
                 "transients": {"sky130_fd_sc_hd__inv_1__v0": {"count": 4, "mean_s": 0.5, "worst_s": 0.75,
                                                               "cached": False, "start_s": start[2]}}}}}


def test_ci_steps_from_stamps():
    steps = ci_steps(CI_LOG)
    assert steps[0] == ("install", 5)
    assert steps[4] == ("characterisation of the ci cells", 380)
    assert sum(seconds for _, seconds in steps) == 541


@pytest.mark.parametrize("text", ["", CI_LOG.replace("== 10:09:01 done\n", "")])
def test_ci_steps_need_the_done_stamp(text):
    with pytest.raises(ReportError, match="ending in 'done'"):
        ci_steps(text)


@pytest.mark.parametrize("order", [0, 1])
def test_transient_mean_is_weighted_and_worst_is_largest(order):
    rows = transient_figures(budget_summary(order=order), ["sky130_fd_sc_hd__inv_1"])
    stage, cell, count, mean, worst = rows[0]
    # (2 x 1.0 + 6 x 2.0) / 8
    assert (stage, count, worst) == ("fresh", 8, 2.5)
    assert mean == pytest.approx(1.75)
    assert rows[1][2:] == (4, 0.5, 0.75)


def test_cached_session_has_no_budget_time():
    with pytest.raises(ReportError, match="came from the cache"):
        transient_figures(budget_summary(first_cached=True), ["sky130_fd_sc_hd__inv_1"])


def test_budget_report_lines():
    text = ci_budget(budget_summary(), CI_LOG, "a test", ["sky130_fd_sc_hd__inv_1"])
    assert "| install and unit tests | 2 | 1.1 |" in text
    assert "| round-trip | 4 | 0.6 |" in text
    assert "| fresh ci cells | 7 | 2.0 |" in text
    assert "| aged ci cells | 13 | 4.0 |" in text
    assert "| validation | 5 | not built yet |" in text
    assert "| signoff | 10 | 0.5 (less the planted faults) |" in text
    assert "| planted faults | 6 | 0.5 (1 of three built, run inside signoff) |" in text
    assert "| whole `.ci/run` | 60 | 9.0 |" in text
    # (4 + 5 + 6) / 3 over the fresh and aged sessions of the cell
    assert "| sky130_fd_sc_hd__inv_1 | 3 | 5.00 |" in text


def test_budget_validation_is_its_stages_share_and_its_check():
    summary = budget_summary()
    for stage, share in (("validation", 90.0), ("validation-worst", 24.0)):
        summary["timing"][stage] = dict(summary["timing"]["fresh"], seconds=share)
    log = CI_LOG.replace("== 10:08:00 signoff", "== 10:07:54 validation at unseen levels and points\n== 10:08:00 signoff")
    values, _, _ = budget_parts(summary, log)
    # (90 + 24 + 6) s
    assert values["validation"] == "2.0"


OLD_LOG = CI_LOG.replace("10:08:00 signoff", "10:41:40 signoff").replace("10:09:00", "10:42:40").replace(
    "10:09:01", "10:42:41")


def old_summary():
    summary = budget_summary()
    for timing in summary["timing"].values():
        for entry in timing["transients"].values():
            entry["mean_s"] *= 4
            del entry["start_s"]
    return summary


def test_budget_report_beside_an_older_run():
    before = {"summary": old_summary(), "log": OLD_LOG, "made_by": "an older test",
              "starts": {"sky130_fd_sc_hd__inv_1": 5.25}, "starts_made_by": "empty sessions"}
    text = ci_budget(budget_summary(), CI_LOG, "a test", ["sky130_fd_sc_hd__inv_1"], before)
    assert "| whole `.ci/run` | 60 | 9.0 | 42.7 |" in text
    assert "| characterisation of the ci cells | 380 | 2400 |" in text
    assert "| fresh | sky130_fd_sc_hd__inv_1 | 8 | 1.750 | 2.500 | 8 | 7.000 |" in text
    assert "| sky130_fd_sc_hd__inv_1 | 3 | 5.00 | 5.25 |" in text
    assert "an older test" in text and "empty sessions" in text


def test_starts_before_come_from_the_older_summary_when_not_given():
    before = {"summary": budget_summary(start=(6.0, 7.0, 8.0)), "log": OLD_LOG, "made_by": "an older test"}
    text = ci_budget(budget_summary(), CI_LOG, "a test", ["sky130_fd_sc_hd__inv_1"], before)
    assert "| sky130_fd_sc_hd__inv_1 | 3 | 5.00 | 7.00 |" in text


def test_session_without_a_start_time_fails():
    summary = budget_summary(start=(4.0, None, 6.0))
    with pytest.raises(ReportError, match="no start time"):
        ci_budget(summary, CI_LOG, "a test", ["sky130_fd_sc_hd__inv_1"])


@pytest.mark.parametrize("text", ["", "{}", '{"session_starts": {"inv": "slow"}}', '{"session_starts": 4}'])
def test_garbled_starts_before_fail(tmp_path, text):
    path = tmp_path / "starts.json"
    path.write_text(text)
    with pytest.raises(ReportError, match="no session starts"):
        load_starts(path)
    with pytest.raises(ReportError, match="no session starts"):
        load_starts(tmp_path / "missing.json")


# errors against the kit per class and cell
FIVE_ROWS = """cell,arc,timing_type,table,index,own_ps,kit_ps
inv,A-Y,combinational,cell_rise,0 0,11,10
inv,A-Y,combinational,cell_rise,0 1,13,10
inv,A-Y,combinational,cell_fall,0 0,9,10
nor,A-Y,combinational,cell_rise,0 0,20,10
nor,A-Y,combinational,fall_transition,0 0,10,8
"""


def test_class_and_cell_medians_against_hand_calculation(tmp_path):
    table = tmp_path / "reference.tt.csv"
    table.write_text(FIVE_ROWS)
    classes = reference_classes(table)
    # delay rise errors 10, 30 and 100 %; delay fall 10 %; transition fall 25 %
    assert classes["delay rise"]["median_pct"] == pytest.approx(30.0)
    assert classes["delay fall"]["median_pct"] == pytest.approx(10.0)
    assert classes["transition fall"]["median_pct"] == pytest.approx(25.0)
    assert classes["transition rise"]["median_pct"] is None
    assert classes["all"]["median_pct"] == pytest.approx(25.0)
    cells = reference_cells(table)
    assert cells["inv"]["median_pct"] == pytest.approx(10.0)
    assert cells["inv"]["delay rise"] == pytest.approx(20.0)
    assert cells["nor"]["median_pct"] == pytest.approx(62.5)


def test_reference_csv_without_cell_column_fails(tmp_path):
    table = tmp_path / "reference.tt.csv"
    table.write_text(FIVE_ROWS.replace("cell,arc", "name,arc"))
    with pytest.raises(ReportError, match="lacks the columns"):
        reference_rows(table)


def test_histograms_are_small_pngs(tmp_path):
    table = tmp_path / "reference.tt.csv"
    table.write_text(FIVE_ROWS + "nor,A-Y,combinational,rise_transition,0 0,12,10\n")
    drawn = draw_histograms(table, tmp_path / "figures", "ci")
    assert [path.name for path in drawn] == ["ci-delay-rise.png", "ci-delay-fall.png",
                                            "ci-transition-rise.png", "ci-transition-fall.png"]
    for path in drawn:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000


def test_histogram_of_an_empty_class_fails(tmp_path):
    table = tmp_path / "reference.tt.csv"
    table.write_text(FIVE_ROWS)
    with pytest.raises(ReportError, match="no transition rise entry"):
        draw_histograms(table, tmp_path / "figures", "ci")


def test_budget_names_the_steps_without_a_line():
    log = CI_LOG.replace("== 10:08:00 signoff", "== 10:07:50 worst-vector selection\n== 10:08:00 signoff")
    text = ci_budget(budget_summary(), log, "a test", ["sky130_fd_sc_hd__inv_1"])
    assert "Steps with no line of their own (worst-vector selection) count against the margin." in text
    assert "Steps with no line" not in ci_budget(budget_summary(), CI_LOG, "a test", ["sky130_fd_sc_hd__inv_1"])
