import math

import numpy as np
import pytest

import refine_calls
from quill_derate import characterize as ch
from quill_derate import refine as rf
from quill_derate.characterize import ArcTables, CharacterizationError, TimingArc

KIT_SLEWS = [0.01, 0.1, 1.0]
KIT_LOADS = [0.001, 0.01, 0.1]
SLEWS = ch.with_midpoints(KIT_SLEWS)
LOADS = ch.with_midpoints(KIT_LOADS)


def dense_tables(function, changes=None, functions=None):
    """Made-up 5 x 5 tables in ns, with changes {(table, slew index, load index): ns} added to single values."""
    changes = changes or {}
    functions = functions or {}
    tables = ArcTables(TimingArc("Y", "A", None, "negative_unate", ()), list(SLEWS), list(LOADS))
    for name in ch.TABLES:
        rows = [[functions.get(name, function)(s, l) for l in LOADS] for s in SLEWS]
        for (table, i, j), value in changes.items():
            if table == name:
                rows[i][j] += value
        tables.tables[name] = rows
    return tables


def shift_rows(function, bumps=None):
    bumps = bumps or {}
    return [[function(s, l) + bumps.get((i, j), 0.0) for j, l in enumerate(LOADS)] for i, s in enumerate(SLEWS)]


def bump_for(dense, table, i, j, pp):
    """The shift added at one point that moves its own %aging by pp against a flat shift."""
    return pp / 100 * dense.tables[table][i][j]


def grid(*extra_slews, loads=()):
    return sorted(KIT_SLEWS + list(extra_slews)), sorted(KIT_LOADS + list(loads))


def refine_aging(dense, shifts):
    return refine_calls.refine_aging(dense, KIT_SLEWS, KIT_LOADS, shifts)


def smooth(s, l):
    return 0.05 + 2 * s + 3 * l + 4 * s * l


@pytest.mark.parametrize("shift", [
    lambda s, l: 0.003,
    lambda s, l: 0.002 + 0.01 * s + 0.05 * l + 0.02 * s * l,
])
def test_flat_or_bilinear_shift_adds_nothing(shift):
    dense = dense_tables(smooth)
    shifts = [{"cell_rise": shift_rows(shift), "cell_fall": shift_rows(shift)}]
    assert refine_aging(dense, shifts) == (KIT_SLEWS, KIT_LOADS, [])


def test_a_bent_shift_adds_its_midpoint():
    dense = dense_tables(smooth)
    bump = bump_for(dense, "cell_rise", 1, 2, 0.5)
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.003, {(1, 2): bump})}]
    slews, loads = grid(SLEWS[1])
    assert refine_aging(dense, shifts) == (slews, loads, [(SLEWS[1], LOADS[2], "cell_rise", "aging")])
    assert refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS) == (KIT_SLEWS, KIT_LOADS, [])


@pytest.mark.parametrize("pp,adds", [(0.401, True), (0.399, False)])
def test_limit_of_aging_miss(pp, adds):
    # off in load only, at a kit slew
    dense = dense_tables(smooth)
    bump = bump_for(dense, "cell_fall", 2, 1, pp)
    shifts = [{"cell_fall": shift_rows(lambda s, l: 0.003, {(2, 1): bump})}]
    slews, loads, added = refine_aging(dense, shifts)
    if adds:
        assert (slews, loads, added) == (KIT_SLEWS, sorted(KIT_LOADS + [LOADS[1]]),
                                         [(SLEWS[2], LOADS[1], "cell_fall", "aging")])
    else:
        assert (slews, loads, added) == (KIT_SLEWS, KIT_LOADS, [])


def test_fresh_bend_within_its_allowance_adds_through_aging():
    # 0.9 ps under the bilinear value of 20.8 ps meets 1 ps, but a 2.5 ps shift reads 0.54 pp off
    dense = dense_tables(lambda s, l: 0.02 + 0.01 * s + 0.5 * l, {("cell_rise", 1, 0): -0.0009})
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.0025)}]
    slews, loads = grid(SLEWS[1])
    assert refine_aging(dense, shifts) == (slews, loads, [(SLEWS[1], LOADS[0], "cell_rise", "aging")])
    assert refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS) == (KIT_SLEWS, KIT_LOADS, [])


def falling_fresh(s, l):
    # made up: exactly linear in slew, about -0.3 ps all along slew index 3
    return 0.1 - 0.1 * s / SLEWS[3] - 0.0003


@pytest.mark.parametrize("fresh,adds", [(0.0004, True), (0.0, False), (-0.0004, False)])
def test_only_a_positive_fresh_delay_is_judged(fresh, adds):
    dense = dense_tables(falling_fresh)
    dense.tables["cell_fall"][3][0] = fresh
    # a large bend at a point whose fresh delay is negative is never judged
    shifts = [{"cell_fall": shift_rows(lambda s, l: 0.0001, {(3, 1): 0.05, (3, 0): 0.05})}]
    assert refine_calls.read_at(KIT_SLEWS, KIT_LOADS, [[dense.tables["cell_fall"][i][j] for j in (0, 2, 4)]
                                              for i in (0, 2, 4)], SLEWS[3], LOADS[0]) < 0
    slews, loads, added = refine_aging(dense, shifts)
    if adds:
        assert (slews, loads, added) == (*grid(SLEWS[3]), [(SLEWS[3], LOADS[0], "cell_fall", "aging")])
    else:
        assert (slews, loads, added) == (KIT_SLEWS, KIT_LOADS, [])


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_larger_aging_miss_is_added_first(larger, reverse):
    dense = dense_tables(smooth)
    points = [(1, 2), (2, 3)]  # off in slew, off in load
    sizes = [0.45, 0.5] if larger else [0.5, 0.45]
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.003, {point: bump_for(dense, "cell_rise", *point, pp)})}
              for point, pp in zip(points, sizes)]
    if reverse:
        shifts.reverse()
    i, j = points[larger]
    other = points[1 - larger]
    slews, loads, added = refine_aging(dense, shifts)
    assert added[0] == (SLEWS[i], LOADS[j], "cell_rise", "aging")
    assert (SLEWS[other[0]], LOADS[other[1]], "cell_rise", "aging") in added
    assert (slews, loads) == grid(SLEWS[1], loads=[LOADS[3]])


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_misses_go_to_the_lower_slew(reverse):
    # fresh values do not change with slew, so both points read exactly the same %aging
    dense = dense_tables(lambda s, l: 0.02 + 0.5 * l)
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.003, {(i, 2): bump_for(dense, "cell_rise", i, 2, 0.5)})}
              for i in (1, 3)]
    if reverse:
        shifts.reverse()
    added = refine_aging(dense, shifts)[2]
    assert added == [(SLEWS[1], LOADS[2], "cell_rise", "aging"), (SLEWS[3], LOADS[2], "cell_rise", "aging")]


@pytest.mark.parametrize("fresh_larger", [False, True])
def test_the_larger_share_of_either_allowance_is_added_first(fresh_larger):
    # 1.5 against 1.2 of the allowance: 1.5 or 1.2 ps on a 1 ps allowance, 0.6 or 0.48 pp
    fresh_ratio, aging_ratio = (1.5, 1.2) if fresh_larger else (1.2, 1.5)
    dense = dense_tables(lambda s, l: 0.02 + 0.01 * s + 0.05 * l,
                         {("rise_transition", 1, 2): fresh_ratio * 0.001})
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.003,
                                       {(2, 3): bump_for(dense, "cell_rise", 2, 3, aging_ratio * 0.4)})}]
    added = refine_aging(dense, shifts)[2]
    fresh = (SLEWS[1], LOADS[2], "rise_transition", "fresh")
    aging = (SLEWS[2], LOADS[3], "cell_rise", "aging")
    assert added[0] == (fresh if fresh_larger else aging)
    assert fresh in added and aging in added


@pytest.mark.parametrize("first_larger", [False, True])
def test_refine_takes_the_larger_share_not_the_larger_time(first_larger):
    # cell_rise near 0.4 ns has a 10 ps allowance, cell_fall near 20 ps has 1 ps
    large, small = (20e-3, 1.2e-3) if first_larger else (12e-3, 2e-3)
    functions = {"cell_rise": lambda s, l: 0.4 + 0.01 * s + 0.05 * l,
                 "cell_fall": lambda s, l: 0.02 + 0.01 * s + 0.05 * l}
    dense = dense_tables(smooth, {("cell_rise", 1, 2): large, ("cell_fall", 2, 3): small}, functions)
    first = (SLEWS[1], LOADS[2], "cell_rise") if first_larger else (SLEWS[2], LOADS[3], "cell_fall")
    slews, loads, added = refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS)
    assert added[0] == first
    assert refine_aging(dense, []) == (slews, loads, [point + ("fresh",) for point in added])


def shrinking_fresh(s, l):
    # made up: positive only up to load index 1
    return 0.02 - 2.5 * l


def line_bend(s, l):
    """Piecewise linear in load along slew index 1 (0 at loads 0 and 4, 1 ns at load 2), else 0."""
    if s != SLEWS[1]:
        return 0.0
    if l <= LOADS[2]:
        return (l - LOADS[0]) / (LOADS[2] - LOADS[0])
    return (LOADS[4] - l) / (LOADS[4] - LOADS[2])


def test_a_point_off_in_both_axes_adds_its_slew():
    # adding the slew meets the point, while adding its load would still miss
    dense = dense_tables(shrinking_fresh)
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.001 + 0.001 * line_bend(s, l))}]
    assert refine_aging(dense, shifts) == (*grid(SLEWS[1]), [(SLEWS[1], LOADS[1], "cell_rise", "aging")])


def test_a_point_off_in_one_axis_comes_before_a_larger_miss_off_in_both():
    dense = dense_tables(shrinking_fresh)
    bent = {"cell_rise": shift_rows(lambda s, l: 0.001 + 0.001 * line_bend(s, l))}  # 2 pp at (1, 1)
    bump = {"cell_fall": shift_rows(lambda s, l: 0.001, {(2, 1): bump_for(dense, "cell_fall", 2, 1, 0.5)})}
    for shifts in ([bent, bump], [bump, bent]):
        assert refine_aging(dense, shifts) == (*grid(SLEWS[1], loads=[LOADS[1]]),
                                               [(SLEWS[2], LOADS[1], "cell_fall", "aging"),
                                                (SLEWS[1], LOADS[1], "cell_rise", "aging")])


def test_fresh_values_are_judged_again_after_an_aging_addition():
    # rise_transition is 0.9 ps high at loads 0 and 2 of slew index 1 and 0.9 ps low
    # between them: the kit grid meets all three, the slew line read at load 1 misses by 1.8 ps
    changes = {("rise_transition", 1, 0): 0.0009, ("rise_transition", 1, 2): 0.0009,
               ("rise_transition", 1, 1): -0.0009}
    dense = dense_tables(lambda s, l: 0.02 + 0.01 * s + 0.5 * l, changes)
    shifts = [{"cell_rise": shift_rows(lambda s, l: 0.003, {(1, 0): bump_for(dense, "cell_rise", 1, 0, 0.5)})}]
    assert refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS) == (KIT_SLEWS, KIT_LOADS, [])
    assert refine_aging(dense, shifts) == (*grid(SLEWS[1], loads=[LOADS[1]]),
                                           [(SLEWS[1], LOADS[0], "cell_rise", "aging"),
                                            (SLEWS[1], LOADS[1], "rise_transition", "fresh")])


@pytest.mark.parametrize("function", [
    smooth,
    lambda s, l: 0.05 + 0.5 * s * s + 3 * l,
    lambda s, l: 0.02 + 0.3 * math.sqrt(s) + 2 * l ** 0.7 + s * l,
    lambda s, l: 0.1 - 0.4 * s + 6 * l + 0.2 * math.sqrt(s * l),
])
def test_without_shifts_it_is_the_fresh_refinement(function):
    dense = dense_tables(function)
    slews, loads, added = refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS)
    assert refine_aging(dense, []) == (slews, loads, [point + ("fresh",) for point in added])
    assert refine_calls.refine_aging(dense, slews, loads, []) == (slews, loads, [])


def test_grid_grows_to_the_dense_grid_at_most():
    dense = dense_tables(smooth)
    # every point bent by 1 pp, up and down in turn
    bumps = {(i, j): (-1) ** (i + j) * bump_for(dense, "cell_rise", i, j, 1.0) for i in range(5) for j in range(5)}
    slews, loads, added = refine_aging(dense, [{"cell_rise": shift_rows(lambda s, l: 0.003, bumps)}])
    assert (slews, loads) == (SLEWS, LOADS)
    assert len(added) == 4


def good_shift():
    return shift_rows(lambda s, l: 0.003)


@pytest.mark.parametrize("shifts", [
    [{"cell_rise": good_shift()[:-1]}],
    [{"cell_rise": [row[:-1] for row in good_shift()]}],
    [{"cell_rise": good_shift() + [good_shift()[0]]}],
    [{"rise_transition": good_shift()}],
    [{"cell_rise": good_shift(), "cell_rize": good_shift()}],
    [{"cell_rise": shift_rows(lambda s, l: 0.003, {(1, 1): math.nan})}],
    [{"cell_rise": shift_rows(lambda s, l: 0.003, {(2, 4): math.inf})}],
    [{"cell_rise": [[None] * 5] * 5}],
    [{"cell_rise": None}],
    [{}],
    [None],
], ids=["short", "narrow", "long", "transition", "misspelt", "nan", "inf", "none-values", "no-rows", "empty",
        "none"])
def test_garbled_shift_fails(shifts):
    with pytest.raises(CharacterizationError):
        refine_aging(dense_tables(smooth), [{"cell_fall": good_shift()}] + shifts)


def test_garbled_fresh_fails():
    dense = dense_tables(smooth)
    dense.tables["fall_transition"][2][2] = math.nan
    with pytest.raises(CharacterizationError):
        refine_aging(dense, [])
    with pytest.raises(CharacterizationError):
        refine_calls.refine(dense, KIT_SLEWS, KIT_LOADS)
    del dense.tables["fall_transition"]
    with pytest.raises(CharacterizationError):
        refine_aging(dense, [])


@pytest.mark.parametrize("slews,loads", [
    ([0.01, 0.05, 1.0], KIT_LOADS),
    (KIT_SLEWS, [0.001, 0.01]),
    ([0.1, 1.0], KIT_LOADS),
])
def test_written_grid_off_the_dense_grid_fails(slews, loads):
    with pytest.raises(CharacterizationError):
        refine_calls.refine_aging(dense_tables(smooth), slews, loads, [])


def test_shift_rows_may_be_an_array():
    dense = dense_tables(smooth)
    rows = np.array(shift_rows(lambda s, l: 0.003, {(1, 2): bump_for(dense, "cell_rise", 1, 2, 0.5)}))
    assert refine_aging(dense, [{"cell_rise": rows}]) == (*grid(SLEWS[1]), [(SLEWS[1], LOADS[2], "cell_rise", "aging")])
