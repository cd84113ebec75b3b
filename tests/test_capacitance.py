from pathlib import Path

import pytest

from quill_derate import capacitance as cap
from quill_derate.spice.runner import OutputError

CASES = Path(__file__).parent / "cases" / "liberty"


def test_trapezoid_against_hand_calculation():
    # 0.5 x (1 + 2) / 2 + 0.5 x (2 + 4) / 2
    assert cap.integrate([0.0, 0.5, 1.0], [1.0, 2.0, 4.0]) == pytest.approx(2.25)


@pytest.mark.parametrize("levels, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0])])
def test_integrate_needs_matching_levels(levels, values):
    with pytest.raises(cap.CapacitanceError):
        cap.integrate(levels, values)


def test_biases_cover_the_swing_in_10_mv_steps():
    levels = cap.biases(1.8)
    assert len(levels) == 181
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.8)
    with pytest.raises(cap.CapacitanceError, match="whole number"):
        cap.biases(1.805)


def proof(rise, fall, swept=1.0):
    return cap.Proof("cell", "A", rise, fall, swept, {"A-Y": swept})


@pytest.mark.parametrize("rise, fall, passed", [
    (1.0099, 1.0, True), (1.0101, 1.0, False), (0.9901, 1.0, True), (0.9899, 1.0, False),
    (1.0, 1.0101, False), (1.0, 0.9899, False),
])
def test_bound_just_inside_and_just_past_on_either_side(rise, fall, passed):
    assert proof(rise, fall).passed is passed


def test_bound_is_one_percent():
    assert cap.BOUND_PCT == 1.0
    assert proof(1.02, 1.0).errors["rise"] == pytest.approx(2.0)


def test_swept_value_must_be_positive():
    with pytest.raises(cap.CapacitanceError, match="not positive"):
        proof(1.0, 1.0, swept=0.0).errors


def test_sweep_output_parsed_and_checked():
    text = "QD b0 c=1e-15\nQD b1 c=2e-15\nQD END\n"
    assert cap.parse_sweep(text, 2) == [1e-15, 2e-15]
    with pytest.raises(OutputError, match="has no capacitance"):
        cap.parse_sweep("QD b0 c=\nQD b1 c=2e-15\nQD END\n", 2)
    with pytest.raises(OutputError):
        cap.parse_sweep("QD b0 c=1e-15\nQD END\n", 2)
    with pytest.raises(OutputError):
        cap.parse_sweep("QD b0 c=garbled\nQD b1 c=2e-15\nQD END\n", 2)


def test_written_values_read_from_library(tmp_path):
    library = tmp_path / "tt.lib"
    library.write_text('library (x) {\n  cell (c) {\n    pin (A) {\n      rise_capacitance : 0.002;\n'
                       '      fall_capacitance : 0.0021;\n    }\n    pin (B) {\n      capacitance : 0.002;\n'
                       '    }\n  }\n}\n')
    assert cap.written(library, "c", "A") == (0.002, 0.0021)
    with pytest.raises(cap.CapacitanceError, match="no rise_capacitance"):
        cap.written(library, "c", "B")
    with pytest.raises(cap.CapacitanceError, match="no cell nokit_inv"):
        cap.written(library, "nokit_inv", "A")


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(cap.CapacitanceError, match="no such file"):
        cap.written(tmp_path / "absent.lib", "c", "A")
    with pytest.raises(cap.CapacitanceError, match="syntax error"):
        cap.written(CASES / "syntax_error.lib", "c", "A")
