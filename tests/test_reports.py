from pathlib import Path

import pytest

from quill_derate import reports

CASES = Path(__file__).parent / "cases" / "reports"


def test_median_per_class_by_hand():
    result = reports.reference_classes(CASES / "reference.csv")
    # rise: 10 %, 10 %, 30 %; fall: 10 %, 25 %; transitions 25 % and 0 %
    assert result["delay rise"]["median_pct"] == pytest.approx(10.0)
    assert result["delay fall"]["median_pct"] == pytest.approx(17.5)
    assert result["transition rise"]["median_pct"] == pytest.approx(25.0)
    assert result["transition fall"]["median_pct"] == pytest.approx(0.0)
    assert result["all"]["entries"] == 7
    assert result["all"]["median_pct"] == pytest.approx(10.0)


def test_missing_or_garbled_reference_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.reference_classes(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,table,own_ps,kit_ps\nc,cell_rise,x,1\n")
    with pytest.raises(reports.ReportError):
        reports.reference_classes(bad)
    bad.write_text("cell,own\nc,1\n")
    with pytest.raises(reports.ReportError):
        reports.reference_classes(bad)


def test_arc_errors_and_worst():
    items = reports.arc_items(CASES / "arcs.json")
    assert [item["name"] for item in items] == [
        "c/tt/delay/A-Y/fall", "c/tt/slew/A-Y/fall", "c/tt/delay/A-Y/rise/between"]
    # 101 against the farther 100: 1 ps of 5 ps allowed; 21 against 20: 1 of 2; 196 against 200: 4 of 10
    assert [item["bound_ratio"] for item in items] == pytest.approx([0.2, 0.5, 0.4])
    assert reports.worst(items)["name"] == "c/tt/slew/A-Y/fall"
    assert reports.worst(list(reversed(items)))["name"] == "c/tt/slew/A-Y/fall"


def test_arcs_report_without_figures_fails(tmp_path):
    bad = tmp_path / "report.json"
    bad.write_text('{"checks": {"arcs": {"items": [{"name": "c/tt/delay/A-Y/fall", "status": "pass"}]}}}')
    with pytest.raises(reports.ReportError):
        reports.arc_items(bad)
    bad.write_text('{"checks": {}}')
    with pytest.raises(reports.ReportError):
        reports.arc_items(bad)
