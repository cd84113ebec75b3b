"""A %aging miss of the refinement leaves its timing group out of the stressed vectors' vector and factor
libraries as well as the aged ones, after the validation has judged the candidate tables."""
from types import SimpleNamespace

import pytest

from quill_derate import characterize as ch
from quill_derate import flow, validate, worst
from test_review_leave_out import FRESH, KEY, review_record, vectors_library, write_build
from test_worst import SELECTION

# made-up nand2: vector 11 stresses no PMOS, 00 both, 01 and 10 one each
STRESSED = {"nand2": {"00": SimpleNamespace(stressed=["XPA", "XPB"]), "01": SimpleNamespace(stressed=["XPA"]),
                      "10": SimpleNamespace(stressed=["XPB"]), "11": SimpleNamespace(stressed=[])}}
CAP = "its written grid would grow to 15 x 14, past 14 x 14; worst miss cell_rise aging at slew 1 ns"
REFINED = {"nand2": {"B-Y/A": {"left_out": CAP}, "A-Y/B": {"left_out": None}}}


def test_every_stressed_vector_of_the_group_misses_and_the_unstressed_one_keeps_it():
    found = flow.refinement_misses(REFINED, STRESSED)
    assert sorted(found) == [("nand2", bits, "B-Y/A") for bits in ("00", "01", "10")]
    assert set(found.values()) == {f"aging refinement: {CAP}"}


def test_a_refinement_without_a_left_out_group_misses_nothing():
    assert flow.refinement_misses({"nand2": {"B-Y/A": {"left_out": None}}}, STRESSED) == {}


def test_a_cell_without_a_stress_analysis_or_a_garbled_record_fails():
    with pytest.raises(flow.FlowError, match="names nokit_1, which has no stress analysis"):
        flow.refinement_misses({"nokit_1": {"A-Y/always": {"left_out": CAP}}}, STRESSED)
    for garbled in ({"nand2": ["B-Y/A"]}, {"nand2": {"B-Y/A": "left out"}}, ["nand2"]):
        with pytest.raises(flow.FlowError, match="garbled"):
            flow.refinement_misses(garbled, STRESSED)


def test_joined_misses_keep_both_reasons_with_the_validations_first():
    validation = {("nand2", "10", "B-Y/A"): "validation: 1.2 pp", ("nand2", "01", "A-Y/B"): "validation: 3 pp"}
    refinement = {("nand2", "10", "B-Y/A"): "aging refinement: cap", ("nand2", "00", "B-Y/A"): "aging refinement: cap"}
    found = flow.joined_misses(validation, refinement)
    assert found == {("nand2", "10", "B-Y/A"): "validation: 1.2 pp; aging refinement: cap",
                     ("nand2", "01", "A-Y/B"): "validation: 3 pp",
                     ("nand2", "00", "B-Y/A"): "aging refinement: cap"}
    assert flow.joined_misses({}, refinement) == refinement
    assert flow.joined_misses(validation, {}) == validation


def pair(name, arcs):
    return tuple(flow.CellResult(name, None, arcs=[ch.ArcTables(arc, [], []) for arc in arcs]) for _ in "sf")


def test_the_candidates_are_kept_before_every_level_loses_the_misses(tmp_path, monkeypatch):
    arcs = [ch.TimingArc("Y", "A", "B", "negative_unate", ()), ch.TimingArc("Y", "B", "A", "negative_unate", ())]
    vectors = {level: [pair(f"nand2__v{bits}", arcs) for bits in ("00", "11")] for level in (17.2, 25.8)}
    calls = []
    monkeypatch.setattr(flow, "keep_candidates", lambda build, found: calls.append(("keep", sorted(found))))

    def write_level(made_up, names, stressed, pairs, level, direct):
        calls.append(("write", level, direct, [[tables.arc.key for tables in scaled.arcs] for scaled, _ in pairs]))

    monkeypatch.setattr(flow, "write_level", write_level)
    lines = []
    made_up = SimpleNamespace(build=tmp_path, log=lines.append)
    flow.leave_out_misses(made_up, ["nand2"], STRESSED, vectors, (17.2,), flow.refinement_misses(REFINED, STRESSED))
    assert calls == [("keep", [17.2, 25.8]),
                     ("write", 17.2, True, [["A-Y/B"], ["A-Y/B", "B-Y/A"]]),
                     ("write", 25.8, False, [["A-Y/B"], ["A-Y/B", "B-Y/A"]])]
    assert lines[0] == ("left out of the vector and factor libraries: nand2__v00 B-Y/A: "
                        f"aging refinement: {CAP}")
    assert len(lines) == 3
    for level in vectors:
        (scaled, factor), (kept, kept_factor) = vectors[level]
        assert scaled.omitted == [("B-Y/A", f"aging refinement: {CAP}")]
        assert [tables.arc.key for tables in factor.arcs] == ["A-Y/B"]
        assert len(kept.arcs) == len(kept_factor.arcs) == 2 and kept.omitted == []


def test_a_review_point_missed_on_the_candidates_passes_once_the_refinement_left_its_group_out(tmp_path):
    # the point misses by 1.5 pp on the judged tables, and only the refinement's miss names its group
    record = review_record(1.5)
    assert not record["met"]
    review = {KEY: {"met": False, "records": [record]}}
    written = write_build(tmp_path / "written", review, [], "")
    passed, lines = validate.check(written, written / "pending")
    assert not passed and any("still written" in line for line in lines)

    reason = flow.refinement_misses({"nand2": {"B-Y/A": {"left_out": CAP}}}, STRESSED)[("nand2", "10", "B-Y/A")]
    left = write_build(tmp_path / "left", review, [], f"nand2__v10 B-Y/A@bti_51p5mV {reason}\n")
    passed, lines = validate.check(left, left / "pending")
    assert passed, lines
    assert f"review point {KEY}: missed, and listed" in lines


def test_the_aged_library_then_leaves_the_cell_out():
    # vector 10 lacks B-Y/A as the refinement's leave-out writes it, so the aged library drops nand2 whole
    steps = {bits: (0.0, 0.0) for bits in ("00", "01", "10", "11")}
    selection = worst.choose(FRESH, vectors_library(steps, lacking="10"), SELECTION, 51.5,
                             {("nand2", "B-Y/A"): f"aging refinement: {CAP}"})
    assert selection.cells_left_out() == ["nand2"]
    assert worst.aged_root(FRESH, vectors_library(steps, lacking="10"), selection, "aged", "note").group(
        "cell", "nand2") is None
