import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from quill_derate import validate
from quill_derate.characterize import TimingArc
from quill_derate.liberty import parse_file
from quill_derate.spice.runner import Point

CASES = Path(__file__).parent / "cases" / "validation"
KIT_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]


# points, levels and rows
def test_validation_values_are_a_quarter_into_interval_1_2_and_three_quarters_into_3_4_and_6_7():
    assert validate.validation_values(KIT_SLEWS) == pytest.approx(
        [0.01 * 2 ** 0.25, 0.05 * 2 ** 0.75, 0.5 * 3 ** 0.75], rel=1e-12)
    with pytest.raises(validate.ValidationError, match="7 values"):
        validate.validation_values(KIT_SLEWS[:6])


def test_level_of_corner():
    assert validate.level_of_corner("bti_51p5mV") == 51.5
    assert validate.level_of_corner("bti_8p6mV") == 8.6
    for garbled in ("bti_51.5mV", "tt", "", None, "bti_51p50mV"):
        with pytest.raises(validate.ValidationError):
            validate.level_of_corner(garbled)


def test_review_points_read_from_the_pending_rows():
    nor2, o211ai = validate.review_points(CASES / "pending")
    assert (nor2.cell, nor2.bits, nor2.pin, nor2.edge) == ("sky130_fd_sc_hd__nor2_8", "00", "B", "cell_fall")
    assert (nor2.slew, nor2.load) == pytest.approx((0.7788, 0.00683))
    assert (o211ai.bits, o211ai.pin, o211ai.slew, o211ai.load) == pytest.approx(("1000", "C1", 1.0897, 0.001214))


def test_a_review_point_runs_on_every_arc_of_its_pin_at_every_written_level():
    arcs = [TimingArc("Y", "A", "!B", "negative_unate", ()), TimingArc("Y", "B", "!A", "negative_unate", ()),
            TimingArc("Y", "B", "A", "positive_unate", ())]
    kit = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
    plan = validate.CellPlan(SimpleNamespace(name="xnor2", slews=kit, loads=kit), arcs, {},
                             {"00": "xnor2__run_v00", "11": None})
    point = validate.ReviewPoint("quill:point:xnor2-v00-B-fall-1323ps-0p555fF", "xnor2", "00", "B", "cell_fall",
                                 1.323, 0.555)
    targets = validate.review_targets(plan, [point])
    assert sorted((target.arc, target.level_mv) for target in targets) == [
        (arc, level) for arc in (1, 2) for level in (17.2, 25.8, 34.3, 51.5)]
    assert {(target.bits, target.run, target.edge, target.kind, target.key) for target in targets} == {
        ("00", "xnor2__run_v00", "cell_fall", validate.REVIEW, point.key)}


def test_a_garbled_or_missing_pending_list_fails():
    with pytest.raises(validate.ValidationError, match="cannot read the point"):
        validate.review_points(CASES / "garbled_pending")
    with pytest.raises(validate.ValidationError, match="cannot read the review points"):
        validate.review_points(CASES / "absent")


# bounds
@pytest.mark.parametrize("table, direct, over", [
    (105.01, 100.0, True), (104.99, 100.0, False), (94.99, 100.0, True), (95.01, 100.0, False),
    (12.01, 10.0, True), (11.99, 10.0, False), (7.99, 10.0, True), (8.01, 10.0, False)])
def test_bound_is_5_percent_or_2_ps_in_both_directions(table, direct, over):
    assert (validate.bound(table / 1000, direct / 1000).ratio > 1) is over


def test_aging_against_a_hand_calculation():
    # tables 20.2 and 22.1 ps give 9.40594 %, the direct runs 20 and 22 ps give 10 %
    found = validate.aging(0.0202, 0.0221, 0.020, 0.022, 0.020, 0.022)
    assert found.table_pct == pytest.approx(100 * 1.9 / 20.2)
    assert found.direct_pct == pytest.approx(10.0)
    assert found.error_pp == pytest.approx(10.0 - 100 * 1.9 / 20.2)


def test_aging_parts_add_up_to_the_error():
    found = validate.aging(0.0202, 0.0221, 0.020, 0.022, 0.020, 0.0220004, interpolated_shift=0.00195)
    parts = found.parts
    assert parts["shift"] == pytest.approx(100 * (0.00195 - 0.002) / 0.020)
    assert abs(parts["shift"] + parts["grid"]) == pytest.approx(found.error_pp)
    assert parts["measurement"] == pytest.approx(100 * 2 * 0.0000004 / 0.020)


def test_floor_just_past_in_both_directions():
    # r is exactly 2**-20 ns, so the floor is exactly 1000 * 2**-20 ns
    floor = 1000 * 2.0 ** -20
    at = validate.aging(floor, floor + 0.5, floor, floor + 0.5, floor, floor + 0.5 + 2.0 ** -20)
    assert at.floor_ps == pytest.approx(floor * 1000) and at.judged
    under = floor - 2.0 ** -30
    below = validate.aging(under, under + 0.5, under, under + 0.5, under, under + 0.5 + 2.0 ** -20)
    assert not below.judged and below.error_pp is None


def test_a_table_with_no_positive_fresh_value_misses_above_the_floor():
    found = validate.aging(-0.001, 0.0, 0.010, 0.011, 0.010, 0.011)
    assert found.error_pp == math.inf


def test_a_missing_value_fails():
    with pytest.raises(validate.ValidationError):
        validate.aging(0.02, 0.022, None, 0.022, 0.02, 0.022)
    with pytest.raises(validate.ValidationError):
        validate.bound(float("nan"), 0.02)


# reading the written tables
def hand_bilinear(x0, x1, y0, y1, corners, x, y):
    (v00, v01), (v10, v11) = corners
    fx, fy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return v00 * (1 - fx) * (1 - fy) + v01 * (1 - fx) * fy + v10 * fx * (1 - fy) + v11 * fx * fy


def timing(root):
    return root.group("cell", "made_up_inv").group("pin", "Y").group("timing")


def test_read_table_off_the_grid_in_both_axes_and_in_the_last_interval():
    table = timing(parse_file(CASES / "tables.lib").root).group("cell_rise")
    assert validate.read_table(table, 0.05, 0.05, "t") == pytest.approx(
        hand_bilinear(0.01, 0.1, 0.01, 0.1, ((0.030, 0.200), (0.045, 0.230)), 0.05, 0.05))
    assert validate.read_table(table, 0.5, 0.05, "t") == pytest.approx(
        hand_bilinear(0.1, 1.0, 0.01, 0.1, ((0.045, 0.230), (0.150, 0.370)), 0.5, 0.05))
    assert validate.read_table(table, 0.5, 0.005, "t") == pytest.approx(
        hand_bilinear(0.1, 1.0, 0.001, 0.01, ((0.020, 0.045), (0.110, 0.150)), 0.5, 0.005))
    with pytest.raises(validate.ValidationError, match="outside"):
        validate.read_table(table, 1.2, 0.05, "t")


def test_a_template_with_swapped_variables_fails():
    root = parse_file(CASES / "tables.lib").root
    arc = TimingArc("Y", "A", None, "negative_unate", ())
    with pytest.raises(validate.ValidationError, match="template variables"):
        validate.table_values(root, "made_up_inv", arc, "cell_fall", 0.1, 0.01, "t")


# judging one target
ARC = TimingArc("Y", "A", None, "negative_unate", ())


def made_up_plan():
    return SimpleNamespace(name="made_up_inv", arcs=[ARC], runs={"run_v0": None})


def store_with(values: dict, failed=()):
    """values: (level, step) -> (cell_rise ps, rise_transition ps) at slew 0.1 ns, load 0.01 pF."""
    store = validate.Store(SimpleNamespace(slew_derate=1.0))
    for (level, step), (delay, transition) in values.items():
        point = Point("p")
        point.values = {"d2": delay * 1e-12, "t2": transition * 1e-12, "d1": 0.0, "t1": 0.0}
        point.failed = list(failed)
        store.values[("set", "run_v0", level, step, 0, 0.1, 0.01)] = point
    return store


def target(level=51.5):
    return validate.Target("made_up_inv", "0", "run_v0", 0, "cell_rise", level, validate.SET, 0.1, 0.01)


@pytest.mark.parametrize("aged, met", [(45.4, True), (45.5, False)])
def test_judge_meets_1_pp_just_under_and_misses_just_over(aged, met):
    # the tables read 45 ps fresh and aged, so the direct %aging is the whole error: 0.89 and 1.11 pp
    root = parse_file(CASES / "tables.lib").root
    store = store_with({(0.0, 1.0): (45.0, 55.0), (0.0, 0.5): (45.0, 55.0),
                        (51.5, 1.0): (aged, 55.0), (51.5, 0.5): (aged, 55.0)})
    record = validate.judge(made_up_plan(), target(), store, root, root, "made_up_inv")
    assert record["aging"]["error_pp"] == pytest.approx(100 * (aged - 45.0) / 45.0)
    assert record["cell_rise"]["ratio"] == pytest.approx((aged - 45.0) / (0.05 * aged))
    assert record["met"] is met


def test_judge_without_a_direct_run_fails():
    root = parse_file(CASES / "tables.lib").root
    store = store_with({(0.0, 1.0): (45.0, 55.0), (0.0, 0.5): (45.0, 55.0), (51.5, 1.0): (45.4, 55.0)})
    with pytest.raises(validate.ValidationError, match="no direct run"):
        validate.judge(made_up_plan(), target(), store, root, root, "made_up_inv")


def test_judge_of_a_failed_measurement_fails():
    root = parse_file(CASES / "tables.lib").root
    values = {(0.0, 1.0): (45.0, 55.0), (0.0, 0.5): (45.0, 55.0), (51.5, 1.0): (45.4, 55.0),
              (51.5, 0.5): (45.4, 55.0)}
    with pytest.raises(validate.ValidationError, match="failed"):
        validate.judge(made_up_plan(), target(), store_with(values, failed=["d2"]), root, root, "made_up_inv")


def test_a_garbled_session_fails():
    result = SimpleNamespace(error="session x: cannot read line 'QD p0r d1=oops'", session=SimpleNamespace(name="x"))
    with pytest.raises(validate.ValidationError, match="cannot read"):
        validate.Store(SimpleNamespace(slew_derate=1.0)).take([result])


def record(ratio, aging, vector="0", met=True):
    return {"cell": "c", "vector": vector, "arc": "A-Y/always", "edge": "cell_rise", "level_mv": 51.5,
            "slew": 0.1, "load": 0.01, "ratio": ratio, "aging": {"error_pp": aging, "floor_ps": 0.1},
            "met": met, "kind": validate.SET}


def test_worst_of_picks_the_larger_in_both_orders():
    first, second = record(0.2, 0.7, "0"), record(0.5, 0.3, "1")
    for order in ([first, second], [second, first]):
        found = validate.worst_of(order)
        assert found["ratio"] == 0.5 and found["ratio_at"]["vector"] == "1"
        assert found["aging_pp"] == 0.7 and found["aging_at"]["vector"] == "0"
    assert validate.worst_of([record(0.2, None)])["aging_pp"] is None
    with pytest.raises(validate.ValidationError):
        validate.worst_of([])


def test_misses_keep_the_worst_point_of_each_timing_group_in_both_orders():
    light, heavy = record(1.2, 0.5, met=False), record(0.3, 3.0, met=False)
    for order in ([light, heavy], [heavy, light]):
        assert "3.000 pp" in validate.misses(order)[("c", "0", "A-Y/always")]
    # a review point that misses leaves its group out as a fixed point does
    review = dict(record(2.0, 0.1, met=False), kind=validate.REVIEW, key="quill:point:c-v0-A-rise-1ps-1fF")
    assert validate.misses([review])[("c", "0", "A-Y/always")].startswith("review point quill:point:c-v0")


# the gate on a build
def write_build(folder: Path, report: dict, omitted: str = "") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "validation.json").write_text(json.dumps(report))
    (folder / "omitted.txt").write_text(omitted)
    return folder


def good_report(**changes):
    entry = {"points": 9, "vectors": 1, "worst_ratio": 0.3, "worst_aging_pp": 0.2, "missed": 0}
    report = {"run": True, "every_vector_mv": [25.8], "worst_vector_mv": [51.5],
              "cells": {"c": {"25.8": dict(entry), "51.5": dict(entry)}}, "missed": [],
              "review": {"quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF": {"met": False, "records": []}},
              "review_not_run": ["quill:point:o211ai_2-v1000-C1-fall-1089p7ps-1p214fF"]}
    report.update(changes)
    return report


def test_check_passes_a_complete_build(tmp_path):
    passed, lines = validate.check(write_build(tmp_path, good_report()), CASES / "pending")
    assert passed, lines


def test_check_fails_a_run_without_validation(tmp_path):
    passed, lines = validate.check(write_build(tmp_path, {"run": False, "reason": "levels"}), CASES / "pending")
    assert not passed and "not run" in lines[0]


def test_check_fails_a_missing_report_or_section(tmp_path):
    with pytest.raises(validate.ValidationError, match="no validation"):
        validate.check(tmp_path, CASES / "pending")
    report = good_report()
    del report["review"]
    with pytest.raises(validate.ValidationError, match="no section"):
        validate.check(write_build(tmp_path, report), CASES / "pending")


def test_check_fails_a_level_left_unjudged(tmp_path):
    report = good_report()
    del report["cells"]["c"]["51.5"]
    assert not validate.check(write_build(tmp_path, report), CASES / "pending")[0]


def test_check_fails_a_miss_still_written_and_passes_it_left_out(tmp_path):
    missed = [{"cell": "c", "vector": "0", "arc": "A-Y/always", "reason": "validation: made up"}]
    assert not validate.check(write_build(tmp_path, good_report(missed=missed)), CASES / "pending")[0]
    written = write_build(tmp_path, good_report(missed=missed), "c__v0 A-Y/always@bti_51p5mV validation: made up\n")
    assert validate.check(written, CASES / "pending")[0]


def test_check_fails_a_met_review_point_still_listed_and_an_unrun_row(tmp_path):
    met = good_report(review={"quill:point:nor2_8-v00-B-fall-778p8ps-6p83fF": {"met": True, "records": []}})
    passed, lines = validate.check(write_build(tmp_path, met), CASES / "pending")
    assert not passed and any("must leave" in line for line in lines)
    unrun = good_report(review={})
    passed, lines = validate.check(write_build(tmp_path, unrun), CASES / "pending")
    assert not passed and any("not run" in line for line in lines)


def test_bench_without_signoff_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(validate.ValidationError, match="SIGNOFF_CORNER"):
        validate.bench(None, tmp_path, "sky130_fd_sc_hd__inv_1")


def test_a_target_reads_only_its_own_phases_session():
    root = parse_file(CASES / "tables.lib").root
    store = store_with({(0.0, 1.0): (45.0, 55.0), (0.0, 0.5): (45.0, 55.0), (51.5, 1.0): (45.4, 55.0),
                        (51.5, 0.5): (45.4, 55.0)})
    worst_phase = validate.Target("made_up_inv", "0", "run_v0", 0, "cell_rise", 51.5, validate.AGED, 0.1, 0.01,
                                  phase="worst")
    with pytest.raises(validate.ValidationError, match="no direct run"):
        validate.judge(made_up_plan(), worst_phase, store, root, root, "made_up_inv")


def test_sessions_refuse_a_target_of_another_phase():
    plan = SimpleNamespace(name="made_up_inv", arcs=[ARC], runs={"run_v0": None})
    with pytest.raises(validate.ValidationError, match="worst sessions among the set sessions"):
        validate.sessions(plan, [dataclasses.replace(target(), phase="worst")], Path("unused.sp"), "set")
