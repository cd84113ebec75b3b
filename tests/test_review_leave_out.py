"""A review point that misses leaves its vector's timing group out, as a miss of the fixed set does.

The records come from validate.judge on made-up tables and direct values,
so the chain from a judged point to the left-out group and the aged cell
is the product's own.
"""
import json
from types import SimpleNamespace

import pytest

from quill_derate import characterize as ch
from quill_derate import flow, validate, worst
from quill_derate.liberty import parse_text
from quill_derate.spice.runner import Point
from test_worst import INDEX, SELECTION, cell

TEMPLATE = ("lu_table_template (qd_del_7_7) { variable_1 : input_net_transition ; "
            f"variable_2 : total_output_net_capacitance ; {INDEX} }}\n")


def library(name, cells):
    return parse_text(f"library ({name}) {{\n" + TEMPLATE + "".join(cells) + "}\n").root


def vectors_library(steps, lacking=None):
    """steps: bits -> (rise step, fall step) in ns; lacking: a vector without the B timing group."""
    return library("v", [cell(f"nand2__v{bits}", *steps[bits], groups=("A",) if bits == lacking else ("A", "B"))
                         for bits in ("00", "01", "10", "11")])


FRESH = library("fresh", [cell("nand2")])

# nand2's B group (when A) of vector 10, at slew 0.1 ns and load 0.01 pF: index 3 and 4 of the made-up 7 x 7
# tables, so the fresh and vector tables read 84 ps cell_rise and 64 ps rise_transition there
ARC = ch.TimingArc("Y", "B", "A", "negative_unate", ())
SLEW, LOAD = 0.1, 0.01
FRESH_PS, TRANSITION_PS = 84.0, 64.0
KEY = "quill:point:nand2-v10-B-rise-100ps-10fF"
OTHER = "quill:point:nand2-v10-B-rise-100ps-11fF"


def plan():
    return SimpleNamespace(name="nand2", arcs=[ARC], runs={"nand2__s10": None})


def review_record(error_pp: float, key: str = KEY) -> dict:
    """The record of a review point whose direct %aging is error_pp over the tables' 0 %."""
    store = validate.Store(SimpleNamespace(slew_derate=1.0))
    for level, delay in ((0.0, FRESH_PS), (51.5, FRESH_PS * (1 + error_pp / 100))):
        for step in (1.0, validate.HALF_STEP):
            point = Point("p")
            point.values = {"d2": delay * 1e-12, "t2": TRANSITION_PS * 1e-12, "d1": 0.0, "t1": 0.0}
            store.values[("set", "nand2__s10", level, step, 0, SLEW, LOAD)] = point
    target = validate.Target("nand2", "10", "nand2__s10", 0, "cell_rise", 51.5, validate.REVIEW, SLEW, LOAD, key)
    vectors = vectors_library({bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")})
    return validate.judge(plan(), target, store, FRESH, vectors, "nand2__v10")


def test_the_hand_figures_of_the_made_up_point():
    record = review_record(1.01)
    assert record["cell_rise"]["table_ps"] == pytest.approx(FRESH_PS)
    assert record["rise_transition"]["table_ps"] == pytest.approx(TRANSITION_PS)
    assert record["aging"]["error_pp"] == pytest.approx(1.01)


@pytest.mark.parametrize("error_pp, out", [(1.01, True), (0.99, False)])
def test_a_review_miss_just_past_1_pp_leaves_the_group_and_the_aged_cell_out(error_pp, out):
    record = review_record(error_pp)
    assert record["met"] is not out
    missed = validate.misses([record])
    assert list(missed) == ([("nand2", "10", "B-Y/A")] if out else [])
    if out:
        assert missed[("nand2", "10", "B-Y/A")].startswith(f"review point {KEY}: cell_rise at 51.5 mV")

    # the vector and factor tables of vector 10 lose the group, and those of vector 00 keep it
    arcs = [ch.TimingArc("Y", "A", "B", "negative_unate", ()), ARC]

    def pair(name):
        return tuple(flow.CellResult(name, None, arcs=[ch.ArcTables(arc, [], []) for arc in arcs]) for _ in "sf")

    pairs = [pair("nand2__v10"), pair("nand2__v00")]
    flow.leave_out(pairs, missed)
    (scaled, factor), (kept, _) = pairs
    assert [tables.arc.key for tables in scaled.arcs] == (["A-Y/B"] if out else ["A-Y/B", "B-Y/A"])
    assert [tables.arc.key for tables in factor.arcs] == [tables.arc.key for tables in scaled.arcs]
    assert len(kept.arcs) == 2

    # the aged library is formed from the vector library as written, so the cell goes whole
    steps = {"00": (0.002, 0.0), "01": (0.0, 0.0), "10": (0.0, 0.0), "11": (0.0, 0.0)}
    written = vectors_library(steps, lacking="10" if out else None)
    selection = worst.choose(FRESH, written, SELECTION, 51.5)
    assert selection.cells_left_out() == (["nand2"] if out else [])
    aged = worst.aged_root(FRESH, written, selection, "aged", "note")
    assert (aged.group("cell", "nand2") is None) is out


def test_two_review_points_on_one_group_one_met_one_missed_in_both_orders():
    met, missed = review_record(0.5, OTHER), review_record(1.5, KEY)
    for order in ([met, missed], [missed, met]):
        found = validate.misses(order)
        assert list(found) == [("nand2", "10", "B-Y/A")]
        assert KEY in found[("nand2", "10", "B-Y/A")] and OTHER not in found[("nand2", "10", "B-Y/A")]


def test_a_review_miss_is_worse_than_a_smaller_fixed_miss_in_both_orders():
    review = review_record(3.0)
    fixed = dict(review_record(1.5), kind=validate.SET)
    del fixed["key"]
    for order in ([review, fixed], [fixed, review]):
        assert "3.000 pp" in validate.misses(order)[("nand2", "10", "B-Y/A")]


def write_build(folder, review: dict, missed: list, omitted: str):
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"points": 9, "vectors": 1, "worst_ratio": 0.3, "worst_aging_pp": 0.2, "missed": 0}
    report = {"run": True, "every_vector_mv": [25.8], "worst_vector_mv": [51.5],
              "cells": {"nand2": {"25.8": dict(entry), "51.5": dict(entry)}}, "missed": missed,
              "review": review, "review_not_run": []}
    (folder / "validation.json").write_text(json.dumps(report))
    (folder / "omitted.txt").write_text(omitted)
    (folder / "pending").write_text(f"{KEY} made-up reason\n")
    return folder


def test_check_fails_a_missed_review_point_whose_group_is_still_written(tmp_path):
    record = review_record(1.01)
    review = {KEY: {"met": False, "records": [record]}}
    # even where the missed list lacks it, the review point's own record names the written group
    build = write_build(tmp_path / "written", review, [], "")
    passed, lines = validate.check(build, build / "pending")
    assert not passed and any("still written" in line and "nand2__v10 B-Y/A" in line for line in lines)

    left = write_build(tmp_path / "left", review, [],
                       "nand2__v10 B-Y/A@bti_51p5mV review point: made up\n")
    passed, lines = validate.check(left, left / "pending")
    assert passed, lines


def test_check_fails_a_garbled_review_record(tmp_path):
    build = write_build(tmp_path, {KEY: {"met": False, "records": [{"met": False}]}}, [], "")
    with pytest.raises(validate.ValidationError, match="cannot be read"):
        validate.check(build, build / "pending")
