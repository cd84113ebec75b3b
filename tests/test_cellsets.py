import os
import re
from pathlib import Path

import pytest

from quill_derate import cellsets, cli, flow

CASES = Path(__file__).parent / "cases" / "cells"
INV, BUF, AND = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__and2_2"
GOOD_SET = f'[[set]]\nname = "s"\nno_ring = "made up"\n'


def cells(roles=(("buffer", BUF),), extra=""):
    text = f'[[cell]]\nname = "{INV}"\nsets = ["s"]\n'
    for role, name in roles:
        text += f'[[cell]]\nname = "{name}"\nsets = ["s"]\nrole = "{role}"\n'
    return text + extra


def read(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return cellsets.read(path)


def refused(tmp_path, text, match):
    with pytest.raises(cellsets.CellListError, match=match) as caught:
        read(tmp_path, text)
    assert str(tmp_path / "cells.toml") in str(caught.value)
    return str(caught.value)


def test_levels_of_the_package_sets():
    ci, full = cellsets.cell_set("ci"), cellsets.cell_set("full")
    assert (ci.every_vector_mv, ci.worst_vector_mv) == ((8.6, 25.8, 42.9), (17.2, 34.3, 51.5))
    assert (full.every_vector_mv, full.worst_vector_mv) == ((25.8,), (8.6, 17.2, 34.3, 42.9, 51.5))
    assert ci.ring == (AND, "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nor2_8", INV)
    assert len(full.ring) == 8 and full.ring[0] == AND and full.ring[-1] == INV
    with pytest.raises(cellsets.CellListError, match="unknown cell set 'nokit'"):
        cellsets.cell_set("nokit")


def test_a_set_without_a_plan_judges_every_vector_at_every_unseen_level(tmp_path):
    found = read(tmp_path, cells() + GOOD_SET).cell_set("s")
    assert found.every_vector_mv == (8.6, 25.8, 42.9) and found.worst_vector_mv == (17.2, 34.3, 51.5)
    assert found.cells == (INV, BUF) and found.no_ring == "made up" and found.ring == ()


@pytest.mark.parametrize("levels, every", [("[25.8]", (25.8,)), ("[42.9, 25.8]", (25.8, 42.9)),
                                           ("[8.6, 25.8, 42.9]", (8.6, 25.8, 42.9))])
def test_a_plan_at_or_above_the_full_sets_rule(tmp_path, levels, every):
    found = read(tmp_path, cells() + GOOD_SET + f"[set.validation]\nevery_vector_mv = {levels}\n").cell_set("s")
    assert found.every_vector_mv == every
    assert sorted(found.every_vector_mv + found.worst_vector_mv) == sorted(cellsets.CHECKED_LEVELS_MV)


@pytest.mark.parametrize("levels, match", [
    ("[8.6]", "leaves out 25.8 mV, so the plan judges less than the full set's rule"),
    ("[8.6, 42.9]", "leaves out 25.8 mV"),
    ("[25.8, 17.2]", "names 17.2 mV, which is not an unseen level"),
    ("[25.8, 25.9]", "names 25.9 mV"),
    ("[25.8, 25.8]", "names a level twice"),
    ("[]", "must be a list of levels"),
    ('["25.8"]', "must be a list of levels"),
    ("25.8", "must be a list of levels"),
    ("[25.8, nan]", "must be a list of levels"),
])
def test_a_weaker_or_garbled_plan_fails(tmp_path, levels, match):
    message = refused(tmp_path, cells() + GOOD_SET + f"[set.validation]\nevery_vector_mv = {levels}\n", match)
    assert "set s:" in message


def test_a_plan_with_another_key_fails(tmp_path):
    refused(tmp_path, cells() + GOOD_SET + "[set.validation]\nevery_vector_mv = [25.8]\nworst = [8.6]\n",
            "holding every_vector_mv alone")


def test_a_set_without_a_buffer_fails(tmp_path):
    message = refused(tmp_path, cells(roles=()) + GOOD_SET, "holds no cell of role buffer")
    assert "set s:" in message
    # a buffer of another set does not serve
    other = f'[[cell]]\nname = "{BUF}"\nsets = ["t"]\nrole = "buffer"\n'
    refused(tmp_path, cells(roles=()) + other + GOOD_SET + '[[set]]\nname = "t"\nno_ring = "x"\n',
            "set s: holds no cell of role buffer")


def test_a_ring_from_the_enable_gate_through_cells_of_the_set(tmp_path):
    ring = f'[[set]]\nname = "s"\nring = ["{AND}", "{INV}"]\n'
    found = read(tmp_path, cells(roles=(("buffer", BUF), ("enable", AND))) + ring).cell_set("s")
    assert found.ring == (AND, INV) and found.no_ring == ""


@pytest.mark.parametrize("entry, match", [
    ('name = "s"\n', "must name its path ring"),
    (f'name = "s"\nring = ["{AND}", "{INV}"]\nno_ring = "x"\n', "and not both"),
    ('name = "s"\nno_ring = ""\n', "no_ring must give the reason"),
    ('name = "s"\nno_ring = 3\n', "no_ring must give the reason"),
    (f'name = "s"\nring = ["{AND}"]\n', "at least two cells"),
    (f'name = "s"\nring = "{AND}"\n', "at least two cells"),
    (f'name = "s"\nring = ["{AND}", "sky130_fd_sc_hd__nor2_8"]\n', "nor2_8 is not a cell of the set"),
    (f'name = "s"\nring = ["{INV}", "{AND}"]\n', "starts at sky130_fd_sc_hd__inv_1, which is not of role enable"),
    ('name = "s"\nno_ring = "x"\nplan = 1\n', "unknown key plan"),
])
def test_a_set_without_its_ring_or_a_garbled_ring_fails(tmp_path, entry, match):
    refused(tmp_path, cells(roles=(("buffer", BUF), ("enable", AND))) + "[[set]]\n" + entry, match)


@pytest.mark.parametrize("text, match", [
    (cells(), "set s: no \\[\\[set\\]\\] entry"),
    (cells() + GOOD_SET + GOOD_SET, "set s is described twice"),
    (cells() + GOOD_SET + '[[set]]\nname = "t"\nno_ring = "x"\n', "set t: no cell is in it"),
    (cells(roles=(("driver", BUF),)) + GOOD_SET, "role 'driver' is not one of buffer, enable"),
    (cells() + f'[[cell]]\nname = "{INV}"\nsets = ["s"]\n' + GOOD_SET, "listed twice"),
    (f'[[cell]]\nname = "{INV}"\n' + GOOD_SET, "'sets' must be a list"),
    (f'[[cell]]\nname = "{INV}"\nsets = ["s", "s"]\n' + GOOD_SET, "names a set twice"),
    (f'[[cell]]\nname = "{INV}"\nsets = ["s"]\ncolour = 1\n' + GOOD_SET, "unknown key colour"),
    ("cell = 3\n", "no \\[\\[cell\\]\\] entry"),
    (cells() + GOOD_SET + "[extra]\n", "unknown table extra"),
    ("[[cell]\nname = ", "cannot read the cell list"),
])
def test_a_garbled_cell_list_fails(tmp_path, text, match):
    refused(tmp_path, text, match)


def test_a_missing_cell_list_fails(tmp_path):
    with pytest.raises(cellsets.CellListError, match="cannot read the cell list"):
        cellsets.read(tmp_path / "none.toml")


def test_the_made_up_set_of_the_cases_reads(tmp_path):
    found = cellsets.cell_set("sample", CASES / "sample.toml")
    assert found.no_ring and BUF in found.cells
    assert flow.cell_set("sample", CASES / "sample.toml") == list(found.cells)


STAND_IN = CASES.parent / "ngspice" / "counts"


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A stand-in ngspice that records every call, so a run that simulates is seen."""
    monkeypatch.setenv("PATH", f"{STAND_IN}{os.pathsep}{os.environ['PATH']}")
    calls = tmp_path / "ngspice-calls.log"
    monkeypatch.setenv("QD_STAND_IN_LOG", str(calls))
    return calls


@pytest.mark.parametrize("text, match", [
    (cells(roles=()) + GOOD_SET, "set s: holds no cell of role buffer"),
    (cells() + GOOD_SET + "[set.validation]\nevery_vector_mv = [8.6, 42.9]\n", "set s: validation.every_vector_mv "
     "leaves out 25.8 mV"),
    (cells() + GOOD_SET + "[set.validation]\nevery_vector_mv = [25.8, \"42.9\"]\n", "must be a list of levels"),
    (cells() + '[[set]]\nname = "s"\n', "set s: must name its path ring"),
])
def test_a_refused_set_stops_the_run_before_any_simulation(tmp_path, capsys, stand_in, text, match):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    build = tmp_path / "build"
    assert cli.main(["run", "--cell-list", str(path), "--set", "s", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert re.search(match, error) and str(path) in error
    assert not stand_in.exists() and not build.exists()


@pytest.mark.kit
def test_the_made_up_set_passes_its_checks_and_stops_at_its_first_session_not_cached(kit, tmp_path, capsys, stand_in):
    build = tmp_path / "build"
    status = cli.main(["run", "--cell-list", str(CASES / "sample.toml"), "--set", "sample", "--build", str(build),
                       "--cached-only"])
    assert status == 2
    error = capsys.readouterr().err
    assert "not in the cache" in error and "validation set" not in error
    assert not stand_in.exists()
