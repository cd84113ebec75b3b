import pytest

from quill_derate.spice.runner import OutputError, parse_output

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
