import os
from pathlib import Path

import pytest

from quill_derate.spice.runner import NgspiceError, OutputError, first_error_line, parse_output, run

EXPECTED = {"p0": ("d1", "t1"), "p1": ("d1", "t1")}


def test_reads_points():
    text = "noise\nQD p0 d1=1.5E-11 t1=2e-11\nQD p1 d1=3E-11 t1=4e-11\nQD END\n"
    points = parse_output(text, EXPECTED)
    assert points["p0"].values == {"d1": 1.5e-11, "t1": 2e-11}
    assert points["p1"].ok


def test_empty_measure_fails_its_point_only():
    text = "QD p0 d1= t1=2e-11\nQD p1 d1=3E-11 t1=4e-11\nQD END\n"
    points = parse_output(text, EXPECTED)
    assert points["p0"].failed == ["d1"] and not points["p0"].ok
    assert points["p1"].ok


def test_missing_point_fails():
    with pytest.raises(OutputError, match="never printed"):
        parse_output("QD p0 d1=1 t1=2\nQD END\n", EXPECTED)


def test_missing_field_fails():
    with pytest.raises(OutputError, match="lacks t1"):
        parse_output("QD p0 d1=1\nQD p1 d1=1 t1=2\nQD END\n", EXPECTED)


def test_session_without_end_marker_fails():
    with pytest.raises(OutputError, match="end marker"):
        parse_output("QD p0 d1=1 t1=2\nQD p1 d1=1 t1=2\n", EXPECTED)


@pytest.mark.parametrize("line", ["QD p0 d1=abc t1=2", "QD p0 d1 t1=2", "QD p9 d1=1 t1=2"])
def test_garbled_line_fails(line):
    with pytest.raises(OutputError):
        parse_output(line + "\nQD p1 d1=1 t1=2\nQD END\n", EXPECTED)


def test_repeated_point_fails():
    with pytest.raises(OutputError, match="twice"):
        parse_output("QD p0 d1=1 t1=2\nQD p0 d1=1 t1=2\nQD p1 d1=1 t1=2\nQD END\n", EXPECTED)


STAND_INS = Path(__file__).parent / "cases" / "ngspice"


def on_path(monkeypatch, name):
    monkeypatch.setenv("PATH", f"{STAND_INS / name}{os.pathsep}{os.environ['PATH']}")


def test_nonzero_exit_names_session_status_and_error(tmp_path, monkeypatch):
    on_path(monkeypatch, "exits_1")
    with pytest.raises(NgspiceError) as error:
        run("* deck\n.end\n", tmp_path / "run", session="inv_1 block 0")
    text = str(error.value)
    assert "session inv_1 block 0" in text
    assert "exit status 1" in text
    assert "Error: stand-in simulator refuses every deck" in text


def test_crash_names_the_signal(tmp_path, monkeypatch):
    on_path(monkeypatch, "crashes")
    with pytest.raises(NgspiceError, match=r"session run: ngspice killed by signal 11 \(SIGSEGV\); "
                                           r"no error line, last printed: Circuit"):
        run("* deck\n.end\n", tmp_path / "run")


def test_stop_before_end_marker_fails(tmp_path, monkeypatch):
    on_path(monkeypatch, "no_end")
    with pytest.raises(NgspiceError, match="exit status 0, stopped before its end marker.*stand-in transient"):
        run("* deck\n.end\n", tmp_path / "run")


def test_value_that_was_not_set_fails_the_session(tmp_path, monkeypatch):
    on_path(monkeypatch, "unknown_device")
    with pytest.raises(NgspiceError, match=r"a value was not set \(Error: no such device or model name v.xdut"):
        run("* deck\n.end\n", tmp_path / "run")


def test_end_marker_must_stand_alone(tmp_path, monkeypatch):
    on_path(monkeypatch, "echoes")
    deck = 'echo "QD p0 d1=$&d1 t1=$&t1"\n'
    with pytest.raises(NgspiceError, match="end marker"):
        run(deck + 'echo "QD ENDING"\n', tmp_path / "run")
    output = run(deck + 'echo "QD END"\n', tmp_path / "run")
    assert parse_output(output, {"p0": ("d1", "t1")})["p0"].values == {"d1": 1e-11, "t1": 1e-11}


def test_first_error_line_prefers_an_error():
    assert first_error_line("warning: x\nError: no such model\nError: later\n", "") == "first error: Error: no such model"
    assert first_error_line("", "ngspice: fatal error here\n") == "first error: ngspice: fatal error here"
    assert first_error_line("last words\n", "") == "no error line, last printed: last words"
    assert first_error_line("", "") == "nothing was printed"
