import pytest

from quill_derate import factors, study
from quill_derate.factors import Judged

KIT_SLEWS = [0.01, 0.04, 0.08, 0.2, 0.5, 1.0, 1.5]
GRID = [0.01, 0.08, 0.5, 1.5]
AXIS = [0.01, 0.02, 0.05, 0.1]


# held-out values
def test_held_out_at_geometric_one_third():
    found = study.held_out_values([0.01, 0.08, 0.5])
    assert found == pytest.approx([0.02, 0.08 * 6.25 ** (1 / 3)], rel=1e-12)


def test_interval_without_held_out_value_is_returned():
    assert study.unjudged_intervals([1.0, 2.0, 4.0, 8.0], [1.3, 4.0, 5.0]) == [(2.0, 4.0)]
    assert study.unjudged_intervals([1.0, 2.0, 4.0], [1.3, 3.0]) == []


def test_held_out_at_a_validation_position_is_dropped():
    first = factors.one_third(GRID[0], GRID[1])
    assert factors.value_position(KIT_SLEWS, first) == pytest.approx(1.5, abs=1e-12)

    kept = study.kept_held_out(KIT_SLEWS, GRID)
    assert kept == study.held_out_values(GRID)[1:]
    assert study.unjudged_intervals(GRID, kept) == [(0.01, 0.08)]


# axis choice
def curved_in_slew():
    return [[slew ** 2 + 3 * load for load in AXIS] for slew in AXIS]


def transposed(rows):
    return [list(column) for column in zip(*rows)]


def test_curved_only_in_slew_picks_slews():
    assert study.choose_axis(AXIS, AXIS, curved_in_slew(), 0.07, 0.03) == "slews"


def test_curved_only_in_load_picks_loads():
    assert study.choose_axis(AXIS, AXIS, transposed(curved_in_slew()), 0.07, 0.03) == "loads"


def test_tie_picks_slews():
    symmetric = [[slew ** 2 + load ** 2 for load in AXIS] for slew in AXIS]
    assert study.choose_axis(AXIS, AXIS, symmetric, 0.03, 0.03) == "slews"
    flat = [[0.004] * len(AXIS) for _ in AXIS]
    assert study.choose_axis(AXIS, AXIS, flat, 0.07, 0.03) == "slews"


# passing interpolants
def held_out(ratios):
    judged = {name: Judged(ratio * 0.001, 0.001, None, 0.0) for name, ratio in ratios.items()}
    return study.HeldOut("nor2", "nor2__run_v00", "A-Y/always", "cell_rise", 0.02, 0.004,
                         0.05, 0.002, 0.002, judged)


def test_passing_with_unequal_ratios():
    first = study.Round({}, [held_out({"pchip": 1.2, "pchip_over_slew": 0.9, "bilinear": 0.8}),
                             held_out({"pchip": 0.5, "pchip_over_slew": 0.5, "bilinear": 0.5})])
    assert study.passing(first) == ["pchip_over_slew", "bilinear"]

    second = study.Round({}, [held_out({"pchip": 0.8, "pchip_over_slew": 0.9, "bilinear": 1.2}),
                              held_out({"pchip": 0.5, "pchip_over_slew": 1.01, "bilinear": 0.5})])
    assert study.passing(second) == ["pchip"]


def test_passing_keeps_order_on_a_tie():
    tied = study.Round({}, [held_out({"bilinear": 0.7, "pchip_over_slew": 0.7, "pchip": 0.7})])
    assert study.passing(tied) == list(study.ORDER)
