import re
from pathlib import Path

import pytest

from quill_derate import cli
from quill_derate.reports.common import ReportError
from quill_derate.reports.roundtrip import liberty_roundtrip
from quill_derate.kit import Kit, KitError
from quill_derate.liberty import LibertyError, parse_file, parse_text, write_text
from quill_derate.liberty import roundtrip
from quill_derate.liberty.roundtrip import (Agreement, Batch, Counts, RoundTrip, Speed, agree,
                                            first_difference, round_trip_file)

CASES = Path(__file__).parent / "cases" / "liberty"
GOOD = ["group", "simple", "complex", "define", "continuation", "scalar_values", "one_index",
        "table_2index", "ccsnoise_vector", "comments", "header"]
PEER_READS = ["ccsnoise_vector", "complex", "define", "group", "header", "one_index",
              "scalar_values", "table_2index"]
BAD = {
    "syntax_error": "syntax_error.lib:4:9: syntax error",
    "size_over": "size_over.lib:6: table cell_rise (del_2_2) holds 5 values",
    "non_numeric": "non_numeric.lib:6: non-numeric entry 'n/a'",
}


def tree(text):
    return parse_text(text).root


TABLE = ('library (x) {\n  cell (a) {\n    t (k) {\n      index_1("1, 2");\n'
         '      values("3, 4");\n    }\n    area : 2;\n  }\n}\n')


# tree comparison
def test_equal_trees_have_no_difference():
    assert first_difference(tree(TABLE), tree(TABLE)) is None


@pytest.mark.parametrize("order", [0, 1])
def test_changed_table_value_is_found_in_both_orders(order):
    trees = [tree(TABLE), tree(TABLE.replace('"3, 4"', '"3, 4.5"'))]
    if order:
        trees.reverse()
    found = first_difference(*trees)
    assert found.startswith("library (x)/cell (a)/t (k)/values: ")
    assert "4.5" in found


@pytest.mark.parametrize("order", [0, 1])
def test_extra_child_is_found_in_both_orders(order):
    trees = [tree(TABLE), tree(TABLE.replace("area : 2;", "area : 2;\n    footprint : f;"))]
    if order:
        trees.reverse()
    found = first_difference(*trees)
    assert found == f"library (x)/cell (a): {[2, 3][order]} children against {[3, 2][order]}"


def test_number_text_matters():
    # 2 and 2.0 are one float but not one source text
    assert first_difference(tree(TABLE), tree(TABLE.replace("area : 2;", "area : 2.0;"))) is not None


def test_group_argument_difference():
    found = first_difference(tree(TABLE), tree(TABLE.replace("cell (a)", "cell (b)")))
    assert found == "library (x)/cell (a): against cell (b)"


# one file
@pytest.mark.parametrize("name", GOOD)
def test_case_round_trip_equal(name):
    result = round_trip_file(CASES / f"{name}.lib")
    assert result.equal, result.difference
    assert result.counts.groups >= 1


def test_counts_on_one_index_case():
    counts = round_trip_file(CASES / "one_index.lib").counts
    assert (counts.cells, counts.pins, counts.tables, counts.table_values) == (1, 2, 1, 3)


def test_dropped_constructs_listed_with_lines():
    result = round_trip_file(CASES / "comments.lib")
    assert [line for line, _ in result.dropped] == [1, 3, 4, 5, 9, 10, 13]
    assert roundtrip.dropped_line(*result.dropped[5]) == "line 10: stray semicolon ;"
    assert roundtrip.dropped_line(*result.dropped[0]).startswith("line 1: comment /*")


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_case_raises(name):
    with pytest.raises(LibertyError, match=re.escape(BAD[name])):
        round_trip_file(CASES / f"{name}.lib")


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: no such file"):
        round_trip_file(tmp_path / "absent.lib")


# command line
def run(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_cli_prints_dropped_list_and_passes(capsys):
    status, out, _ = run(["lib", "roundtrip", str(CASES / "comments.lib"), "--workers", "1"], capsys)
    assert status == 0
    assert "round-trip equal" in out
    assert "dropped 7 constructs" in out
    assert "    line 10: stray semicolon ;" in out
    assert out.rstrip().splitlines()[-1].startswith("round-trip PASS: 1 files")


def test_cli_writes_rewrites_when_all_pass(tmp_path, capsys):
    status, out, _ = run(["lib", "roundtrip", str(CASES / "group.lib"), str(CASES / "define.lib"),
                          "--workers", "2", "--output", str(tmp_path)], capsys)
    assert status == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["define.lib", "group.lib"]
    assert parse_file(tmp_path / "group.lib").root == parse_file(CASES / "group.lib").root


@pytest.mark.parametrize("name", sorted(BAD) + ["absent"])
def test_cli_error_exits_non_zero_and_writes_nothing(name, tmp_path, capsys):
    output = tmp_path / "out"
    output.mkdir()
    files = [str(CASES / "group.lib"), str(CASES / f"{name}.lib")]
    status, _, err = run(["lib", "roundtrip", *files, "--workers", "2", "--output", str(output)], capsys)
    assert status == 2
    assert (BAD.get(name) or "absent.lib: no such file") in err
    assert list(output.iterdir()) == []


def test_cli_without_files_fails(capsys):
    status, _, err = run(["lib", "roundtrip"], capsys)
    assert status == 2
    assert "name a Liberty file" in err


def test_cli_report_needs_peer(tmp_path, capsys):
    status, _, err = run(["lib", "roundtrip", str(CASES / "group.lib"), "--no-peer",
                          "--report", str(tmp_path / "r.md")], capsys)
    assert status == 2
    assert "needs the peer" in err
    assert not (tmp_path / "r.md").exists()


# the peer
@pytest.mark.parametrize("name", PEER_READS)
def test_peer_agrees_on_case(name):
    result = roundtrip.peer_file(CASES / f"{name}.lib")
    assert result.agreement.total == 0, result.agreement.differences
    assert result.agreement.counts.groups >= 1


@pytest.mark.parametrize("order", [0, 1])
def test_peer_difference_in_table_value_found_in_both_orders(order):
    from liberty.parser import parse_liberty
    text = (CASES / "table_2index.lib").read_text()
    changed = text.replace("0.0220000000", "0.0230000000", 1)
    assert changed != text
    ours, theirs = (text, changed) if order == 0 else (changed, text)
    agreement = agree(tree(ours), parse_liberty(theirs))
    assert agreement.total == 1
    assert "/values" in agreement.differences[0] or "/index_" in agreement.differences[0]


def test_peer_difference_in_attribute_and_group_count():
    from liberty.parser import parse_liberty
    text = (CASES / "one_index.lib").read_text()
    agreement = agree(tree(text), parse_liberty(text.replace("capacitance : 0.0017500000;",
                                                              "capacitance : 0.0017600000;")))
    assert agreement.total == 1
    assert "pin (A)/capacitance" in agreement.differences[0]

    fewer = text.replace('        pin ("A") {\n            direction : input;\n'
                         '            capacitance : 0.0017500000;\n        }\n', "")
    agreement = agree(tree(text), parse_liberty(fewer))
    assert agreement.total >= 1
    assert any("groups against" in line for line in agreement.differences)


def test_peer_unreadable_entry_is_a_difference():
    from liberty.parser import parse_liberty
    text = (CASES / "continuation.lib").read_text()
    agreement = agree(tree(text), parse_liberty(text))
    assert agreement.total >= 1


def test_missing_peer_fails(monkeypatch):
    import builtins
    real_import = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name.startswith("liberty"):
            raise ImportError(name)
        return real_import(name, *args, **kwargs)

    monkeypatch.setattr(builtins, "__import__", refuse)
    with pytest.raises(LibertyError, match="needs the liberty-parser package"):
        roundtrip.peer_parser()


def test_speed_needs_a_run():
    with pytest.raises(LibertyError, match="at least one run"):
        roundtrip.speed(CASES / "group.lib", 0)


def test_speed_ratios():
    speed = Speed(path="x.lib", runs=3, ours=[1.0, 2.0, 4.0], peer=[3.0, 5.0, 6.0])
    assert speed.ratio_median == 2.5
    assert speed.ratio_minimum == 3.0


# report
def trip(name, difference=None):
    return RoundTrip(path=f"/kit/sky130_fd_sc_hd__{name}.lib", size=2_000_000,
                     counts=Counts(groups=5, attributes=9, tables=2, table_values=8, cells=1, pins=2),
                     dropped=[(38, "/* Wire load tables */")], difference=difference,
                     parse_seconds=1.0, write_seconds=0.2, reparse_seconds=1.0, peak_mb=100.0)


def peer_run(name, total=0):
    agreement = Agreement(counts=Counts(attributes=9, table_values=8), total=total,
                          differences=["library (x)/values: 1 against 2"] if total else [])
    return roundtrip.PeerRun(path=f"/kit/sky130_fd_sc_hd__{name}.lib", parse_seconds=3.0, peak_mb=90.0,
                             agreement=agreement)


def test_report_lists_corners_and_ratio():
    batch = Batch(trips=[trip("tt_025C_1v80"), trip("ff_n40C_1v95_ccsnoise")],
                  peers=[peer_run("tt_025C_1v80"), peer_run("ff_n40C_1v95_ccsnoise")],
                  errors=[], seconds=12.0, workers=2)
    speed = Speed(path="/kit/sky130_fd_sc_hd__tt_025C_1v80.lib", runs=3, ours=[1.0, 1.1, 1.2],
                  peer=[4.0, 4.4, 5.0])
    text = liberty_roundtrip(batch, speed, "quill-derate lib roundtrip --kit-corners", "2026-12-20", "0.0.29")
    assert "Made by `quill-derate lib roundtrip --kit-corners` on 2026-12-20" in text
    assert "2 corner files (1 NLDM files and 1 ccsnoise files)" in text
    assert "| tt_025C_1v80 | 2.0 | 1 | 2 | 2 | 8 | 1 | equal | 1.00 | 0.20 | 100 | 3.00 | 90 | 0 |" in text
    assert "| quill-derate | 1.00 | 1.10 |" in text
    assert "4.0 times as long by the medians" in text
    assert "## Differences" not in text


def test_report_shows_differences():
    batch = Batch(trips=[trip("tt_025C_1v80", "library (x): 1 children against 2")],
                  peers=[peer_run("tt_025C_1v80", total=1)], errors=[], seconds=1.0, workers=1)
    speed = Speed(path="tt.lib", runs=1, ours=[1.0], peer=[2.0])
    text = liberty_roundtrip(batch, speed, "c", "d", "v")
    assert "| DIFFERS |" in text
    assert "- tt_025C_1v80: library (x): 1 children against 2" in text
    assert "- tt_025C_1v80 against the peer: library (x)/values: 1 against 2" in text


def test_report_without_peer_fails():
    batch = Batch(trips=[trip("tt_025C_1v80")], peers=[], errors=[], seconds=1.0, workers=1)
    with pytest.raises(ReportError, match="needs the peer"):
        liberty_roundtrip(batch, None, "c", "d", "v")


# kit corners
def fake_kit(tmp_path, names):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for name in names:
        (folder / f"sky130_fd_sc_hd__{name}.lib").write_text("library (x) {\n}\n")
    return Kit(pdk_root=str(tmp_path))


def test_kit_corners_every_and_named(tmp_path):
    kit = fake_kit(tmp_path, ["tt_025C_1v80", "ss_100C_1v60"])
    assert [path.name for path in kit.corner_files()] == [
        "sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"]
    assert [path.name for path in kit.corner_files(["tt_025C_1v80"])] == [
        "sky130_fd_sc_hd__tt_025C_1v80.lib"]


def test_kit_unknown_corner_fails(tmp_path):
    kit = fake_kit(tmp_path, ["tt_025C_1v80"])
    with pytest.raises(KitError, match="no corner nokit"):
        kit.corner_files(["nokit"])


def test_kit_without_corners_fails(tmp_path):
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    with pytest.raises(KitError, match="has no sky130_fd_sc_hd Liberty file"):
        Kit(pdk_root=str(tmp_path)).corner_files()



def test_cli_sta_proof_without_sta_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(["check", "roundtrip-sta", "--build", str(tmp_path)], capsys)
    assert status == 2
    assert "is not on PATH" in err
