import numpy as np
import pytest

import refine_calls
from quill_derate import characterize as ch
from quill_derate import refine as rf
from quill_derate import flow
from quill_derate.characterize import ArcTables, TimingArc

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
ROWS = [[1.0, 2.0, 4.0],
        [3.0, 5.0, 11.0],
        [7.0, 13.0, 29.0]]


def test_bilinear_in_last_interval_of_both_axes():
    # slew 0.55 is halfway through 0.1..1.0, load 0.028 is a fifth of 0.01..0.1
    value = refine_calls.read_at(SLEWS, LOADS, ROWS, 0.55, 0.028)
    low = 5.0 + (11.0 - 5.0) * 0.2      # slew 0.1 row
    high = 13.0 + (29.0 - 13.0) * 0.2   # slew 1.0 row
    assert value == pytest.approx(low + (high - low) * 0.5)
    assert value == pytest.approx(11.2)


def test_bilinear_in_first_interval_and_on_grid():
    assert refine_calls.read_at(SLEWS, LOADS, ROWS, 0.055, 0.001) == pytest.approx(2.0)
    assert refine_calls.read_at(SLEWS, LOADS, ROWS, 1.0, 0.1) == pytest.approx(29.0)


@pytest.mark.parametrize("actual,estimate,missed", [
    (0.100, 0.1024, False),   # 2.4 % of 100 ps, past 1 ps
    (0.100, 0.1026, True),    # 2.6 %
    (0.020, 0.0209, False),   # 0.9 ps on 20 ps
    (0.020, 0.0211, True),    # 1.1 ps
    (-0.040, -0.0391, False),  # 0.9 ps on a negative 40 ps
    (-0.040, -0.0389, True),   # 1.1 ps
])
def test_refinement_limit(actual, estimate, missed):
    assert bool(rf.misses(actual, estimate)) is missed


def dense_tables(function):
    slews = ch.with_midpoints([0.01, 0.1, 1.0])
    loads = ch.with_midpoints([0.001, 0.01, 0.1])
    arc = TimingArc("Y", "A", None, "negative_unate", ())
    tables = ArcTables(arc, slews, loads)
    for name in ch.TABLES:
        tables.tables[name] = [[function(s, l) for l in loads] for s in slews]
    return tables


def test_refine_keeps_kit_grid_for_bilinear_tables():
    dense = dense_tables(lambda s, l: 0.05 + 2 * s + 3 * l + 4 * s * l)
    slews, loads, added = refine_calls.refine(dense, [0.01, 0.1, 1.0], [0.001, 0.01, 0.1])
    assert (slews, loads, added) == ([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [])


def test_refine_adds_the_midpoint_where_a_table_bends():
    # curved in slew only: the slew midpoints join, the loads stay
    dense = dense_tables(lambda s, l: 0.05 + 0.5 * s * s + 3 * l)
    slews, loads, added = refine_calls.refine(dense, [0.01, 0.1, 1.0], [0.001, 0.01, 0.1])
    assert loads == [0.001, 0.01, 0.1]
    assert ch.midpoint(0.1, 1.0) in slews
    assert added


def test_ramp_time_from_thresholds():
    class Header:
        slew_derate = 1.0

        def slew_points(self, edge):
            return (0.2, 0.8)
    assert ch.ramp_time(0.6, Header(), "rise") == pytest.approx(1e-9)


def test_tables_follow_the_timing_sense():
    negative = TimingArc("Y", "A", None, "negative_unate", ())
    positive = TimingArc("X", "A", "B", "positive_unate", (("B", 1),))
    assert negative.tables_for()["d1"] == "cell_fall"
    assert positive.tables_for()["d1"] == "cell_rise"
    assert negative.tables_for()["t2"] == "rise_transition"


def test_refinement_limit_on_arrays_in_both_orders():
    actual = np.array([0.100, 0.100])
    assert list(rf.misses(actual, np.array([0.1024, 0.1026]))) == [False, True]
    assert list(rf.misses(actual, np.array([0.1026, 0.1024]))) == [True, False]
