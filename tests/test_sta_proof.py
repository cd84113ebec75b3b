import copy
import os

import pytest

from quill_derate import sta_proof
from quill_derate.kit import Kit
from quill_derate.liberty import Complex, write_file
from quill_derate.sta_proof import StaProofError, compare_reports, parse_slacks, roundtrip_slacks

PATH_TEMPLATE = """Startpoint: data[0] (input port clocked by clk)
Endpoint: {endpoint} (output port clocked by clk)
Path Group: clk
Path Type: {delay}

                                              0.500000 v input external delay
                                              {arrival} data arrival time
---------------------------------------------------------------------------------------------
                                              {slack}   slack (MET)

"""


def report(*paths):
    return "".join(PATH_TEMPLATE.format(delay=delay, endpoint=endpoint, slack=slack,
                                        arrival=f"{1.5 - float(slack):.6f}")
                   for delay, endpoint, slack in paths)


REPORT = [("max", "match", "0.361719"), ("max", "total[0]", "1.077588"), ("min", "mixed[0]", "0.208728")]


def stand_in(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return folder


# real proof
@pytest.mark.kit
def test_rewrite_of_the_kit_tt_library_times_exactly_alike(tmp_path):
    result = roundtrip_slacks(Kit().liberty_file, tmp_path)
    assert result.passed, result.differences
    assert result.endpoint_count > 0
    assert result.check_count == len(result.rewrite)
    assert {slack.delay for slack in result.original} == {"max", "min"}
    assert all(float(slack.text) > 0 for slack in result.original)


@pytest.mark.kit
def test_planted_table_change_is_seen(kit, tmp_path):
    kit_lib = kit.liberty_file
    netlist = sta_proof.map_design(kit_lib, tmp_path)
    assert "sky130_fd_sc_hd__nor4_1" in netlist.read_text()

    # row 2, column 4 brackets the input slew and load of the nor4 that drives match
    root = copy.deepcopy(kit.liberty())
    pin = root.group("cell", "sky130_fd_sc_hd__nor4_1").group("pin", "Y")
    timing = next(timing for timing in pin.groups("timing") if timing.attr("related_pin") == "A")
    table = timing.group("cell_rise")
    rows = table.complex("values")
    entries = [entry.strip() for entry in rows[2].split(",")]
    entries[4] = f"{float(entries[4]) * 1.5:.10f}"
    rows[2] = ", ".join(entries)
    table.remove("values")
    table.append(Complex("values", rows))
    planted = tmp_path / "planted.lib"
    write_file(root, planted)

    result = sta_proof.compare_timing(kit_lib, planted, netlist, tmp_path)
    assert not result.passed
    assert any(difference.startswith("max match: slack") for difference in result.differences)


# comparison
@pytest.mark.parametrize("swap", [False, True])
def test_one_different_slack_names_its_endpoint(swap):
    first = report(*REPORT)
    second = report(REPORT[0], ("max", "total[0]", "1.077589"), REPORT[2])
    if swap:
        first, second = second, first
    differences = compare_reports(first, second)
    assert differences and differences[0].startswith("max total[0]: slack")
    assert not any("match" in difference or "mixed" in difference for difference in differences)


def test_same_reports_have_no_difference():
    assert compare_reports(report(*REPORT), report(*REPORT)) == []


@pytest.mark.parametrize("swap", [False, True])
def test_missing_endpoint_is_a_difference(swap):
    first, second = report(*REPORT), report(*REPORT[:2])
    side = "original"
    if swap:
        first, second, side = second, first, "rewrite"
    assert compare_reports(first, second)[0] == f"min mixed[0] is reported on the {side} only"


def test_endpoint_order_is_compared():
    differences = compare_reports(report(*REPORT), report(REPORT[1], REPORT[0], REPORT[2]))
    assert differences[0] == "the endpoints are reported in another order from check 1"


def test_library_name_alone_is_no_difference():
    first = report(*REPORT) + "read /kit/tt.lib\n"
    second = report(*REPORT) + "read /run/rewrite.lib\n"
    assert compare_reports(first, second)
    assert compare_reports(first, second, {"/kit/tt.lib": "<liberty>", "/run/rewrite.lib": "<liberty>"}) == []


# unreadable reports
def test_report_without_slack_fails():
    with pytest.raises(StaProofError, match="holds no slack line"):
        parse_slacks("Startpoint: data[0]\nNo paths found.\n")


def test_garbled_slack_line_fails():
    text = report(*REPORT).replace("1.077588   slack", "1.07x588   slack")
    with pytest.raises(StaProofError, match="cannot read slack line"):
        compare_reports(report(*REPORT), text)


def test_second_slack_for_an_endpoint_fails():
    with pytest.raises(StaProofError, match="a second slack for max match"):
        parse_slacks(report(*REPORT, REPORT[0]))


def test_slack_without_endpoint_fails():
    text = report(*REPORT).replace("Endpoint: match (output port clocked by clk)\n", "")
    with pytest.raises(StaProofError, match="without a path type and endpoint"):
        parse_slacks(text)


# tools
def test_missing_sta_fails(tmp_path, monkeypatch):
    bin_folder = stand_in(tmp_path / "bin", "yosys", "exit 0")
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(StaProofError, match="sta is not on PATH"):
        roundtrip_slacks(tmp_path / "tt.lib", tmp_path / "run")
    with pytest.raises(StaProofError, match="sta is not on PATH"):
        sta_proof.run_sta(tmp_path / "tt.lib", tmp_path / "netlist.v", tmp_path, "original")


@pytest.mark.parametrize("body, message", [
    ('echo "Warning: netlist.v line 4, module x not found."\necho ROUNDTRIP END', "Warning: netlist.v"),
    ('echo "Error: cannot read file netlist.v." >&2\nexit 1', "exit status 1; Error: cannot read"),
    ("echo ROUNDTRIP max", "stopped before its end mark"),
])
def test_sta_complaint_fails(tmp_path, monkeypatch, body, message):
    bin_folder = stand_in(tmp_path / "bin", "sta", body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(StaProofError, match=message):
        sta_proof.run_sta(tmp_path / "tt.lib", tmp_path / "netlist.v", tmp_path, "original")


def test_hung_tool_fails(tmp_path, monkeypatch):
    bin_folder = stand_in(tmp_path / "bin", "sta", "sleep 60")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sta_proof, "TOOL_TIMEOUT", 1)
    with pytest.raises(StaProofError, match="did not finish within 1 s"):
        sta_proof.run_sta(tmp_path / "tt.lib", tmp_path / "netlist.v", tmp_path, "original")


def test_yosys_warning_fails(tmp_path, monkeypatch):
    body = 'echo "Warning: Wire roundtrip.carry is used but has no driver." > yosys.log'
    bin_folder = stand_in(tmp_path / "bin", "yosys", body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(StaProofError, match="yosys: Warning: Wire roundtrip.carry"):
        sta_proof.map_design(tmp_path / "tt.lib", tmp_path / "run")
