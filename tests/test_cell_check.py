import os
from pathlib import Path

import pytest

from quill_derate import cli, flow
from quill_derate.kit import Kit, KitError

CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "ngspice" / "counts"
MADE_UP_KIT = CASES / "kit"


@pytest.fixture
def refused_list(tmp_path, monkeypatch):
    """The made-up cell lists, and a stand-in ngspice that records every call."""
    monkeypatch.setattr(flow, "CELL_LIST", CASES / "cells" / "refused.toml")
    monkeypatch.setenv("PATH", f"{STAND_IN}{os.pathsep}{os.environ['PATH']}")
    calls = tmp_path / "ngspice-calls.log"
    monkeypatch.setenv("QD_STAND_IN_LOG", str(calls))
    return calls


def refused_run(kit, build, set_name):
    with pytest.raises(flow.FlowError) as caught:
        flow.run(flow.Flow(build, kit, 1), flow.select_cells(set_name, None), flow.checked_levels([51.5]))
    return str(caught.value)


def problem_lines(message):
    return [line.strip() for line in message.splitlines()[1:]]


def assert_nothing_simulated(calls, build):
    assert not calls.exists()
    assert not (build / "idvg").exists()
    assert not (build / "runs").exists()


@pytest.mark.kit
def test_sequential_cell_stops_the_run_before_any_simulation(kit, tmp_path, refused_list):
    message = refused_run(kit, tmp_path / "build", "flop")
    assert problem_lines(message) == ["sky130_fd_sc_hd__dfxtp_1: sequential (Liberty group ff), and sequential "
                                      "cells are not characterised"]
    assert_nothing_simulated(refused_list, tmp_path / "build")


@pytest.mark.kit
def test_unknown_cell_stops_the_run_before_the_idvg_proof(kit, tmp_path, refused_list):
    message = refused_run(kit, tmp_path / "build", "unknown")
    assert problem_lines(message) == [f"sky130_fd_sc_hd__nocell_1: not a cell of the kit's tt Liberty "
                                      f"{kit.liberty_file}"]
    assert_nothing_simulated(refused_list, tmp_path / "build")


@pytest.mark.kit
def test_every_refused_cell_is_named_in_one_message(kit, tmp_path, refused_list):
    message = refused_run(kit, tmp_path / "build", "both")
    lines = problem_lines(message)
    assert [line.split(":")[0] for line in lines] == ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__nocell_1"]
    assert "Liberty group ff" in lines[0] and str(kit.liberty_file) in lines[1]
    assert "inv_1" not in message
    assert_nothing_simulated(refused_list, tmp_path / "build")


@pytest.mark.kit
def test_refused_cells_keep_the_order_of_the_list(kit):
    names = ["sky130_fd_sc_hd__nocell_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
    for order in (names, names[::-1]):
        with pytest.raises(flow.FlowError) as caught:
            flow.check_cells(kit, order)
        expected = [name for name in order if name != "sky130_fd_sc_hd__inv_1"]
        assert [line.split(":")[0] for line in problem_lines(str(caught.value))] == expected


@pytest.mark.kit
def test_latch_and_statetable_cells_are_refused_and_combinational_cells_pass(kit):
    with pytest.raises(flow.FlowError) as caught:
        flow.check_cells(kit, ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"])
    lines = problem_lines(str(caught.value))
    assert lines[0].startswith("sky130_fd_sc_hd__dlxtp_1: sequential (Liberty group latch)")
    assert lines[1].startswith("sky130_fd_sc_hd__dlclkp_1: sequential (Liberty group statetable)")
    flow.check_cells(kit, flow.cell_set("full"))


@pytest.mark.kit
def test_run_command_refuses_with_exit_2_and_no_traceback(kit, tmp_path, refused_list, monkeypatch, capsys):
    monkeypatch.setattr(cli, "Kit", lambda name: kit)
    build = tmp_path / "build"
    status = cli.main(["run", "--set", "both", "--build", str(build), "--workers", "1", "--no-cache"])
    error = capsys.readouterr().err
    assert status == 2
    assert error.startswith("quill-derate: the run stops before any simulation")
    assert "sky130_fd_sc_hd__dfxtp_1: sequential (Liberty group ff)" in error
    assert "sky130_fd_sc_hd__nocell_1: not a cell" in error
    assert "Traceback" not in error
    assert_nothing_simulated(refused_list, build)


@pytest.mark.kit
def test_study_command_refuses_before_the_stress_sessions(kit, tmp_path, refused_list, monkeypatch, capsys):
    monkeypatch.setattr(cli, "Kit", lambda name: kit)
    build = tmp_path / "study"
    assert cli.main(["study", "--set", "flop", "--build", str(build), "--workers", "1"]) == 2
    assert "sky130_fd_sc_hd__dfxtp_1: sequential (Liberty group ff)" in capsys.readouterr().err
    assert_nothing_simulated(refused_list, build)


MADE_UP_PROBLEMS = {
    "madeup_iq_1": "madeup_iq_1: function 'IQ' of Q names IQ, which is not among the inputs ['CLK', 'D']",
    "madeup_garbled_1": "madeup_garbled_1: cannot parse function 'A&'",
    "madeup_nospice_1": "madeup_nospice_1: subcircuit madeup_nospice_1 is not in the kit's SPICE file",
    "madeup_tie_1": "madeup_tie_1: its functions give no timing arc",
    "madeup_kapwr_1": "madeup_kapwr_1: port KAPWR is neither a pin nor a supply",
    "madeup_flop_1": "madeup_flop_1: sequential (Liberty groups ff and latch), and sequential cells are not "
                     "characterised",
}


def test_made_up_cells_name_each_problem():
    kit = Kit(pdk_root=str(MADE_UP_KIT))
    flow.check_cells(kit, ["madeup_buf_1"])
    with pytest.raises(flow.FlowError) as caught:
        flow.check_cells(kit, ["madeup_buf_1"] + list(MADE_UP_PROBLEMS))
    lines = problem_lines(str(caught.value))
    assert len(lines) == len(MADE_UP_PROBLEMS)
    for line, expected in zip(lines, MADE_UP_PROBLEMS.values()):
        assert line.startswith(expected)


def test_missing_kit_liberty_fails_the_check(tmp_path):
    with pytest.raises(KitError, match="tt Liberty file is missing"):
        flow.check_cells(Kit(pdk_root=str(tmp_path)), ["madeup_buf_1"])


def test_logic_error_of_a_command_gives_exit_2(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_KIT))
    monkeypatch.setattr(flow, "CELL_LIST", CASES / "cells" / "madeup.toml")
    assert cli.main(["kit", "--set", "tie", "--variants"]) == 2
    error = capsys.readouterr().err
    assert error == "quill-derate: a vector needs at least one input pin\n"


@pytest.mark.kit
def test_three_state_cell_is_refused(kit):
    with pytest.raises(flow.FlowError) as caught:
        flow.check_cells(kit, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__ebufn_1"])
    assert problem_lines(str(caught.value)) == ["sky130_fd_sc_hd__ebufn_1: three-state output Z, and three-state "
                                                "cells are not characterised"]


@pytest.mark.parametrize("text", ['[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\n', "[[cell]\nname = ", "cell = 3\n"])
def test_garbled_cell_list_fails(tmp_path, monkeypatch, text):
    (tmp_path / "cells.toml").write_text(text)
    monkeypatch.setattr(flow, "CELL_LIST", tmp_path / "cells.toml")
    with pytest.raises(flow.FlowError, match=str(tmp_path / "cells.toml")):
        flow.cell_set("ci")
    (tmp_path / "cells.toml").unlink()
    with pytest.raises(flow.FlowError, match="cannot read the cell list"):
        flow.cell_set("ci")
