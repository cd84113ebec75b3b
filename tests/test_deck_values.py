import copy
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "tools" / "deck_values.py"
spec = importlib.util.spec_from_file_location("deck_values", SCRIPT)
deck_values = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_values)


def run(d1=1.02577e-11, extra=None, start=4.5):
    values = {"d1": d1, "t1": 4.68714e-12}
    if extra:
        values.update(extra)
    return {"workers": 8, "wall_seconds": 100.0, "session_starts": {"inv": start},
            "sessions": {"inv": {"cell": "inv", "kind": "delay", "seconds": 12.0, "transients": [0.5, 1.5],
                                 "points": {"0/0/0.01/0.0005": {"values": values, "failed": []},
                                            "0/0/0.5/0.0005": {"values": {"d1": -1.8e-11}, "failed": ["t1"]}}}}}


def test_equal_runs_have_no_difference():
    found = deck_values.compare(run(), run())
    assert found == {"values": 3, "differences": [], "new_fields": []}


@pytest.mark.parametrize("first, second", [(1.02577e-11, 1.02578e-11), (1.02578e-11, 1.02577e-11)])
def test_last_printed_digit_is_a_difference_in_either_order(first, second):
    found = deck_values.compare(run(first), run(second))
    assert found["differences"] == [("inv", "0/0/0.01/0.0005", "d1", first, second)]


def test_field_only_the_new_deck_prints_is_listed_apart():
    found = deck_values.compare(run(), run(extra={"e1": 7.2e-11}))
    assert found["differences"] == [] and found["new_fields"] == ["e1"]
    with pytest.raises(ValueError, match="lacks e1"):
        deck_values.compare(run(extra={"e1": 7.2e-11}), run())


def test_a_point_failing_in_one_run_only_differs():
    after = run()
    after["sessions"]["inv"]["points"]["0/0/0.01/0.0005"]["failed"] = ["d1"]
    del after["sessions"]["inv"]["points"]["0/0/0.01/0.0005"]["values"]["d1"]
    found = deck_values.compare(run(), after)
    assert ("inv", "0/0/0.01/0.0005", "failed", [], ["d1"]) in found["differences"]


def test_missing_session_or_point_fails():
    other = copy.deepcopy(run())
    other["sessions"]["nor"] = other["sessions"].pop("inv")
    with pytest.raises(ValueError, match="one run only"):
        deck_values.compare(run(), other)
    fewer = run()
    del fewer["sessions"]["inv"]["points"]["0/0/0.5/0.0005"]
    with pytest.raises(ValueError, match="one run only"):
        deck_values.compare(run(), fewer)


def test_times_per_cell_against_hand_figures():
    rows = deck_values.times(run())
    # 12 s less one 4.5 s start and 2 s of transients over two points
    assert rows["inv"]["mean_s"] == pytest.approx(1.0)
    assert rows["inv"]["other_per_point_s"] == pytest.approx(2.75)
    printed = run()
    printed["sessions"]["inv"]["start"] = 6.0
    # the session's own start: 12 less 6 less 2, over two points
    assert deck_values.times(printed)["inv"]["other_per_point_s"] == pytest.approx(2.0)


def test_garbled_or_missing_run_file_fails(tmp_path, capsys):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(run()))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"sessions": ')
    command = ["report", "--made-by", "a test", "--pair", "inv"]
    assert deck_values.main(command + [str(good), str(garbled)]) == 2
    assert deck_values.main(command + [str(good), str(tmp_path / "missing.json")]) == 2
    assert deck_values.main(command + [str(good), str(good)]) == 0
    text = capsys.readouterr().out
    assert "1 sessions, 3 printed values compared, 0 differ." in text
    assert "| inv | 2 | 1.0000 | 1.0000 | 4.50 | 4.50 | not measured | 2.7500 | 2.7500 |" in text


def build(folder: Path, factor="1.05"):
    for name, text in (("lib/fresh/tt.lib", "library (tt) {}"), ("lib/vectors/bti_51p5mV.lib", "library (v) {}"),
                       ("lib/factors/bti_51p5mV.lib", f"values ({factor})"), ("shifts.json", "{}")):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder


def test_equal_builds_and_one_that_differs(tmp_path):
    old = build(tmp_path / "old")
    assert deck_values.same_builds(old, build(tmp_path / "new")) == (
        ["lib/factors/bti_51p5mV.lib", "lib/fresh/tt.lib", "lib/vectors/bti_51p5mV.lib", "shifts.json"], [])
    equal, differing = deck_values.same_builds(old, build(tmp_path / "other", factor="1.06"))
    assert differing == ["lib/factors/bti_51p5mV.lib"] and len(equal) == 3


def test_build_missing_a_file_or_empty_fails(tmp_path):
    old = build(tmp_path / "old")
    new = build(tmp_path / "new")
    (new / "shifts.json").unlink()
    with pytest.raises(ValueError, match="no such file"):
        deck_values.same_builds(old, new)
    with pytest.raises(ValueError, match="newer build only"):
        deck_values.same_builds(new, old)
    with pytest.raises(ValueError, match="no library"):
        deck_values.same_builds(tmp_path / "empty", old)


def test_remark_follows_its_section_and_an_unknown_title_fails():
    text = deck_values.report([("inv", run(), run())], "a test", remarks={"inv": "A remark."})
    assert text.endswith("A remark.\n")
    with pytest.raises(ValueError, match="names no section"):
        deck_values.report([("inv", run(), run())], "a test", remarks={"nor": "A remark."})


def outputs(folder: Path, d1="1.02577e-11", extra_session=False) -> Path:
    sessions = {"runs/fresh/inv/ngspice.out": f"Circuit: inv\nQD p0r d1={d1} t1=4.68714e-12 e1=8e-11\nQD p0f d2= t2=1e-11 "
                                               "e2=9e-11\nQD END\n",
                "idvg/ngspice.out": "QD P0 applied=0 vth=-0.41\nQD END\n",
                "runs/stress/inv/ngspice.out": "QD BEGIN v0\nin_a = 0.000000e+00\nout_y = 1.800000e+00\nQD STOP\n"
                                               "QD END\n"}
    if extra_session:
        sessions["runs/aged/inv__round0/ngspice.out"] = "QD p0r d1=1e-11\nQD END\n"
    for name, text in sessions.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder


def test_every_session_output_compared_as_printed(tmp_path):
    found = deck_values.same_outputs(outputs(tmp_path / "old"), outputs(tmp_path / "new"))
    # an empty field (a failed measure) is compared as printed too
    assert found == {"sessions": 3, "values": 10, "differences": []}


@pytest.mark.parametrize("first, second", [("1.02577e-11", "1.02578e-11"), ("1.02578e-11", "1.02577e-11")])
def test_one_printed_digit_differs_in_either_order(tmp_path, first, second):
    found = deck_values.same_outputs(outputs(tmp_path / "old", first), outputs(tmp_path / "new", second))
    assert found["differences"] == [("runs/fresh/inv/ngspice.out", "p0r", "d1", first, second)]


def test_session_in_one_build_only_or_garbled_output_fails(tmp_path):
    old, new = outputs(tmp_path / "old"), outputs(tmp_path / "new", extra_session=True)
    with pytest.raises(ValueError, match="inv__round0/ngspice.out is in one build only"):
        deck_values.same_outputs(old, new)
    with pytest.raises(ValueError, match="no session output"):
        deck_values.same_outputs(tmp_path / "empty", old)
    garbled = outputs(tmp_path / "garbled")
    (garbled / "idvg" / "ngspice.out").write_text("QD P0 applied 0\nQD END\n")
    with pytest.raises(ValueError, match="cannot read 'applied'"):
        deck_values.same_outputs(old, garbled)
    (garbled / "idvg" / "ngspice.out").write_text("ngspice stopped\n")
    with pytest.raises(ValueError, match="no QD line"):
        deck_values.same_outputs(old, garbled)
    (garbled / "idvg" / "ngspice.out").write_text("QD P0 applied=0 vth=-0.41\nQD END\n")
    (garbled / "runs" / "stress" / "inv" / "ngspice.out").write_text("QD BEGIN v0\nin_a = 0\nQD END\n")
    with pytest.raises(ValueError, match="cannot read 'QD END' in the block of v0"):
        deck_values.same_outputs(old, garbled)
    (garbled / "runs" / "stress" / "inv" / "ngspice.out").write_text("QD BEGIN v0\nin_a = 0\n")
    with pytest.raises(ValueError, match="block of v0 has no QD STOP"):
        deck_values.same_outputs(old, garbled)
    other = outputs(tmp_path / "other")
    (other / "idvg" / "ngspice.out").write_text("QD P1 applied=0 vth=-0.41\nQD END\n")
    with pytest.raises(ValueError, match="other points"):
        deck_values.same_outputs(old, other)


def test_report_of_outputs_only_and_of_nothing(tmp_path, capsys):
    old, new = outputs(tmp_path / "old"), outputs(tmp_path / "new")
    text = deck_values.report([], "a test", outputs=[("every session", old, new)], title="Model lines",
                              decks="the section read through `.lib` and its own lines")
    assert text.startswith("# Model lines\n") and "3 sessions, 10 printed values compared as printed, 0 differ." in text
    assert deck_values.main(["report", "--made-by", "a test"]) == 2
    assert "nothing to compare" in capsys.readouterr().err


def test_empty_deck_has_no_point_and_one_operating_point():
    from quill_derate import characterize as ch
    from fake_cells import nor2
    from test_decks import FakeKit, Header

    cell = nor2()
    session = ch.grid_session("nor2", "nor2", Path("nor2.sp"), cell, ch.cell_arcs(cell), {0: ([0.1], [0.01])})
    deck = deck_values.empty_deck(session, FakeKit(), Header())
    control = deck[deck.index(".control"):deck.index(".endc")].splitlines()
    assert not [line for line in control if line.startswith(("tran", "alter", "meas"))]
    assert control[-2:] == ["op", 'echo "QD END"']
    assert FakeKit.model_lines in deck


def test_session_starts_and_their_ratio():
    lines = deck_values.starts_section("starts", {"nor": {"before_s": 10.0, "after_s": 0.5},
                                                  "inv": {"before_s": 8.0, "after_s": 0.4}})
    assert lines[-2:] == ["| inv | 8.00 | 0.40 | 0.050 |", "| nor | 10.00 | 0.50 | 0.050 |"]
    for bad in ({}, {"inv": {"before_s": 0.0, "after_s": 0.4}}, {"inv": {"before_s": 8.0}}):
        with pytest.raises((ValueError, KeyError)):
            deck_values.starts_section("starts", bad)
