import copy
import json
import math
from pathlib import Path

import pytest

from quill_derate import cli
from quill_derate.reports.common import ReportError
from quill_derate.reports.validation import (VALIDATION_TITLE, load_validation, refinement_lines, validation,
                                             validation_section, worst_table)

CASES = Path(__file__).parent / "cases" / "reports"
CELL = "sky130_fd_sc_hd__inv_1"


def ci_report() -> dict:
    return json.loads((CASES / "validation.json").read_text())


def full_report() -> dict:
    report = ci_report()
    report.update(set="full", every_vector_mv=[25.8], worst_vector_mv=[8.6, 17.2, 34.3, 42.9, 51.5])
    return report


def row(text: str, level: str) -> str:
    return next(line for line in text.splitlines() if line.startswith(f"| {CELL} | {level} |"))


def write_build(folder: Path, report: dict) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "validation.json").write_text(json.dumps(report))
    return folder


# the page
def test_section_appears_once_and_is_replaced():
    page = validation(None, "ci", ci_report(), "run one")
    assert page.startswith(VALIDATION_TITLE + "\n")
    assert page.count("## ci set") == 1 and "Made by run one." in page
    again = validation(page, "ci", ci_report(), "run two")
    assert again.count("## ci set") == 1 and again.count(VALIDATION_TITLE) == 1
    assert "run one" not in again and "Made by run two." in again
    assert again == validation(None, "ci", ci_report(), "run two")


def test_other_sets_section_is_kept():
    page = validation(None, "full", full_report(), "the full run")
    page = validation(page, "ci", ci_report(), "ci run one")
    full_section = page[page.index("## full set"):page.index("## ci set")]
    assert "Made by the full run." in full_section and "| 25.8 | every vector |" in full_section
    page = validation(page, "ci", ci_report(), "ci run two")
    assert page[page.index("## full set"):page.index("## ci set")] == full_section
    assert "ci run one" not in page and page.count("## full set") == 1 and page.count("## ci set") == 1
    assert page.count("The scaled aged tables are judged") == 1


def test_a_page_of_another_kind_is_refused():
    with pytest.raises(ReportError, match="does not begin with"):
        validation("# Ranking against inv_1\n\n## ci set\n\nold\n", "ci", ci_report(), "run")


def test_design_takes_the_bounds_from_the_report():
    page = validation(None, "ci", ci_report(), "run")
    assert "within 5 % of the direct aged value or within 2 ps" in page
    assert "within 1 pp of the direct runs' %aging" in page and "The floor is 1000 r" in page
    assert "| shift | 0.4 |" in page and "| grid | 0.4 |" in page and "| measurement | 0.2 |" in page
    assert "intervals 1-2, 3-4 and 6-7" in page
    assert "every arc edge and vector at 25.8 mV and each arc edge's worst vector at 8.6, 17.2, 34.3, 42.9 and " \
           "51.5 mV" in page
    report = ci_report()
    report["bounds"].update(share=0.04, seconds_ps=3.0, floor_repeats=500)
    report["bounds"]["split_pp"].update(shift=0.5, grid=0.3)
    page = validation(None, "ci", report, "run")
    assert "within 4 % of the direct aged value or within 3 ps" in page and "The floor is 500 r" in page
    assert "| shift | 0.5 |" in page and "| grid | 0.3 |" in page
    # the shares follow the budgets
    assert "| 0.107 (0.21) | 0.143 (0.48) | 0.050 (0.25) |" in row(page, "25.8")


# rows
def test_parts_in_pp_with_their_share_of_each_budget():
    text = validation_section("ci", ci_report(), "run")
    assert "| 0.250 | v0 A-Y/always cell_rise, 80.67 ps, 5.826 fF | 0.107 (0.27) | 0.143 (0.36) | 0.050 (0.25) |" \
        in row(text, "25.8")
    assert "| -0.150 (0.37) | -0.050 (0.12) | 0.010 (0.05) |" in row(text, "17.2")
    # 0.5 pp of shift is past its 0.4 pp budget
    assert "| 0.500 (1.25) | 0.100 (0.25) | 0.030 (0.15) |" in row(text, "51.5")
    assert "| 0.0 | 27.0 | 4 | 0 |" in row(text, "25.8")


def test_an_infinite_error_is_printed_as_such():
    text = validation_section("ci", ci_report(), "run")
    assert "| infinite | v1 A-Y/always cell_fall, 15.18 ps, 0.8171 fF | 0.000 (0.00) |  | 0.000 (0.00) |" \
        in row(text, "42.9")
    assert "An infinite %aging error marks a point" in text and "A blank part could not be formed" in text


def test_every_point_under_the_floor_and_a_missing_shift_part():
    text = validation_section("ci", ci_report(), "run")
    assert "| all under the floor |  |  |  |  | 70.0 | 90.0 | 36 | 0 |" in row(text, "8.6")
    assert "| 0.300 | v0 A-Y/always cell_rise, 80.67 ps, 81.42 fF |  | 0.300 (0.75) |" in row(text, "34.3")


def test_worst_point_named_with_the_table_that_gave_its_ratio():
    text = validation_section("ci", ci_report(), "run")
    assert "| 0.600 | v1 A-Y/always fall_transition, 987.6 ps, 5.826 fF |" in row(text, "25.8")
    assert "| 0.700 | v0 A-Y/always cell_fall, 987.6 ps, 81.42 fF |" in row(text, "51.5")


@pytest.mark.parametrize("delay, transition, table", [
    (0.7, 0.65, "cell_fall"), (0.65, 0.7, "fall_transition"), (0.5, 0.5, "cell_fall")])
def test_worst_table_in_both_orders(delay, transition, table):
    record = {"edge": "cell_fall", "cell_fall": {"ratio": delay}, "fall_transition": {"ratio": transition}}
    assert worst_table(record) == table


def test_a_level_without_an_entry_says_so():
    report = ci_report()
    del report["cells"][CELL]["34.3"]
    text = validation_section("ci", report, "run")
    assert row(text, "34.3").startswith(f"| {CELL} | 34.3 | worst vectors | none judged |")
    assert "A level marked none judged holds no judged point of the cell." in text


# review points, rows not run and misses
def test_review_points_with_their_worst_figures_at_each_level():
    text = validation_section("ci", ci_report(), "run")
    missed = "| quill:point:inv_1-v0-A-fall-987p6ps-81p42fF |"
    assert f"{missed} 25.8 | 1 | met | 0.400 | A-Y/always fall_transition | 0.500 | A-Y/always cell_fall |" in text
    assert f"{missed} 51.5 | 1 | missed | 0.400 | A-Y/always fall_transition | 1.400 | A-Y/always cell_fall |" \
        in text
    assert "- quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF" in text
    assert "- sky130_fd_sc_hd__inv_1__v1 A-Y/always: validation: cell_fall at 42.9 mV" in text


def test_worst_review_arc_in_both_orders():
    report = ci_report()
    entry = report["review"]["quill:point:inv_1-v0-A-fall-987p6ps-81p42fF"]
    first = [record for record in entry["records"] if record["level_mv"] == 51.5][0]
    other = copy.deepcopy(first)
    other["arc"], other["ratio"], other["aging"]["error_pp"] = "A-Y/other", 0.9, 0.2
    other["fall_transition"]["ratio"] = 0.9
    for order in ([first, other], [other, first]):
        entry["records"] = [record for record in entry["records"] if record["level_mv"] != 51.5] + order
        text = validation_section("ci", report, "run")
        assert "| 51.5 | 2 | missed | 0.900 | A-Y/other fall_transition | 1.400 | A-Y/always cell_fall |" in text


def test_a_review_point_without_a_judged_level():
    report = ci_report()
    entry = report["review"]["quill:point:inv_1-v0-A-rise-80p67ps-5p826fF"]
    entry["records"] = [record for record in entry["records"] if record["level_mv"] == 25.8]
    text = validation_section("ci", report, "run")
    assert "| quill:point:inv_1-v0-A-rise-80p67ps-5p826fF | 51.5 | 0 | not judged |" in text


def test_sentences_when_nothing_is_listed():
    report = ci_report()
    report.update(review={}, review_not_run=[], missed=[], left_out=0, judged=166)
    text = validation_section("ci", report, "run")
    assert "No review point's cell is in this set." in text
    assert "Every review row's cell is in the set." in text
    assert "No point of the fixed set missed, so the run left nothing out of the written libraries." in text
    assert "The run judged every one of its 166 points." in text
    assert "No member of a run class missed where its representative met." in text


def test_a_miss_of_the_class_rule_is_listed_with_its_off_devices():
    report = ci_report()
    report["class_rule"] = [{"cell": "sky130_fd_sc_hd__and2_2", "vector": "01", "arc": "A-X/B",
                             "run": "sky130_fd_sc_hd__and2_2__run_v01",
                             "representative": "sky130_fd_sc_hd__and2_2__run_v00", "off": ["X3"]}]
    text = validation_section("ci", report, "run")
    assert ("- sky130_fd_sc_hd__and2_2__v01 A-X/B, in the class of sky130_fd_sc_hd__and2_2__run_v00, taken as off: "
            "X3") in text
    report["class_rule"] = [{"cell": "sky130_fd_sc_hd__and2_2"}]
    with pytest.raises(ReportError, match="garbled"):
        validation_section("ci", report, "run")


# reports that must fail
def test_a_report_that_was_not_run_fails():
    with pytest.raises(ReportError, match="not run: levels"):
        validation(None, "ci", {"run": False, "reason": "levels"}, "run")
    with pytest.raises(ReportError, match="not a validation report"):
        validation(None, "ci", {"set": "ci"}, "run")


@pytest.mark.parametrize("section", ["cells", "review", "review_not_run", "missed", "bounds", "class_rule"])
def test_a_missing_section_fails(section):
    report = ci_report()
    del report[section]
    with pytest.raises(ReportError, match=f"no section {section}"):
        validation(None, "ci", report, "run")


@pytest.mark.parametrize("change, message", [
    (lambda report: report["bounds"]["split_pp"].pop("grid"), "bounds lack"),
    (lambda report: report["bounds"].pop("floor_repeats"), "bounds lack"),
    (lambda report: report["bounds"].update(share="five"), "not a positive number"),
    (lambda report: report["bounds"]["split_pp"].update(measurement=0), "not a positive number"),
    (lambda report: report["cells"].clear(), "judged no cell"),
    (lambda report: report["cells"][CELL]["25.8"].pop("worst_ratio_at"), "garbled"),
    (lambda report: report["cells"][CELL]["51.5"]["worst_aging_at"].pop("aging"), "garbled"),
    (lambda report: report["review"]["quill:point:inv_1-v0-A-rise-80p67ps-5p826fF"].update(met=False),
     "marked missed against its own points"),
    (lambda report: report["review"]["quill:point:inv_1-v0-A-rise-80p67ps-5p826fF"].update(records=[]),
     "marked met against its own points"),
    (lambda report: report["cells"][CELL].update({"60": report["cells"][CELL]["8.6"]}), "60 mV"),
    (lambda report: report.update(every_vector_mv=[25.8]), "while the ci set"),
])
def test_a_garbled_report_fails(change, message):
    report = ci_report()
    change(report)
    with pytest.raises(ReportError, match=message):
        validation(None, "ci", report, "run")


def test_a_report_of_the_other_set_or_an_unknown_set_fails():
    with pytest.raises(ReportError, match="of the ci set, not the full set"):
        validation(None, "full", ci_report(), "run")
    with pytest.raises(ReportError, match="unknown cell set .nokit."):
        validation(None, "nokit", ci_report(), "run")


# the command line
def test_command_writes_the_default_page(tmp_path, monkeypatch, capsys):
    build = write_build(tmp_path / "build", ci_report())
    monkeypatch.chdir(tmp_path)
    assert cli.main(["report", "--validation", "ci", str(build), "a made-up run"]) == 0
    assert capsys.readouterr().out == "wrote reports/validation.md\n"
    page = (tmp_path / "reports" / "validation.md").read_text()
    assert "Made by a made-up run." in page and not (tmp_path / "reports" / "ci-cells.md").exists()
    assert math.isinf(load_validation(build)["cells"][CELL]["42.9"]["worst_aging_pp"])


def test_command_that_fails_writes_nothing(tmp_path, capsys):
    output = tmp_path / "validation.md"
    not_run = write_build(tmp_path / "not-run", {"run": False, "reason": "no cell set was given"})
    assert cli.main(["report", "--validation", "ci", str(not_run), "run", "--output", str(output)]) == 2
    assert "not run" in capsys.readouterr().err and not output.exists()

    assert cli.main(["report", "--validation", "ci", str(write_build(tmp_path / "good", ci_report())), "run one",
                     "--output", str(output)]) == 0
    before = output.read_text()
    partial = ci_report()
    del partial["missed"]
    assert cli.main(["report", "--validation", "ci", str(write_build(tmp_path / "partial", partial)), "run two",
                     "--output", str(output)]) == 2
    assert "no section missed" in capsys.readouterr().err and output.read_text() == before
    assert cli.main(["report", "--validation", "ci", str(tmp_path / "absent"), "run", "--output", str(output)]) == 2
    assert "no validation to read" in capsys.readouterr().err and output.read_text() == before


def test_command_takes_one_mode(tmp_path, capsys):
    build = write_build(tmp_path / "build", ci_report())
    assert cli.main(["report", "--validation", "ci", str(build), "run", "--full-log", "log",
                     "--output", str(tmp_path / "page.md")]) == 2
    assert "name one of" in capsys.readouterr().err and not (tmp_path / "page.md").exists()


def test_refinement_table_sums_the_grids_and_a_missing_refinement_fails():
    lines = refinement_lines({"c": {"A-Y/always": {"fresh": [11, 13], "written": [12, 13],
                                                   "added": [[0.035, 0.0005, "cell_rise", "aging"]]},
                                    "B-Y/!A": {"fresh": [7, 7], "written": [7, 7], "added": []}}})
    assert "| c | 2 | 1 | 1 | 0 | 192 | 205 | 12 x 13 |" in lines
    assert lines[-1] == "No timing group's grid would pass 14 x 14, so the refinement left nothing out."
    lines = refinement_lines({"c": {"A-Y/always": {"fresh": [13, 14], "written": [13, 14], "added": [],
                                                   "rows": [["load", 0.003]], "left_out": "past 14 x 14"}}})
    assert "| c | 1 | 0 | 0 | 1 | 182 | 182 | 13 x 14 |" in lines
    assert lines[-1] == "- c A-Y/always: past 14 x 14"
    with pytest.raises(ReportError):
        refinement_lines(None)
    with pytest.raises(ReportError):
        refinement_lines({"c": {"A-Y/always": {"fresh": [11]}}})
