import math

import pytest

from quill_derate import factors
from quill_derate.factors import FactorError

SLEWS = [0.01, 0.03, 0.1, 0.3]
LOADS = [0.002, 0.01, 0.05]
ROWS = [[0.010, 0.020, 0.050],
        [0.018, 0.035, 0.065],
        [0.040, 0.070, 0.100],
        [0.110, 0.060, 0.250]]
KIT = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]


def sign(value):
    return (value > 0) - (value < 0)


def hand_pchip_last(xs, ys, x):
    (x0, x1, x2), (y0, y1, y2) = xs[-3:], ys[-3:]
    h_before, h_last = x1 - x0, x2 - x1
    secant_before, secant_last = (y1 - y0) / h_before, (y2 - y1) / h_last

    if sign(secant_before) != sign(secant_last) or secant_before == 0 or secant_last == 0:
        slope_inner = 0.0
    else:
        w1 = 2 * h_last + h_before
        w2 = h_last + 2 * h_before
        slope_inner = (w1 + w2) / (w1 / secant_before + w2 / secant_last)

    slope_end = ((2 * h_last + h_before) * secant_last - h_last * secant_before) / (h_last + h_before)
    if sign(slope_end) != sign(secant_last):
        slope_end = 0.0
    elif sign(secant_last) != sign(secant_before) and abs(slope_end) > 3 * abs(secant_last):
        slope_end = 3 * secant_last

    t = (x - x1) / h_last
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    return h00 * y1 + h10 * h_last * slope_inner + h01 * y2 + h11 * h_last * slope_end


# interpolants
def test_pchip_in_the_last_interval_of_both_axes():
    slew, load = 0.2, 0.03
    along_slew = [hand_pchip_last(SLEWS, [row[j] for row in ROWS], slew) for j in range(len(LOADS))]
    expected = hand_pchip_last(LOADS, along_slew, load)

    found = factors.pchip(SLEWS, LOADS, ROWS, [slew], [load])[0][0]
    assert found == pytest.approx(expected, rel=1e-12)
    linear = factors.bilinear(SLEWS, LOADS, ROWS, [slew], [load])[0][0]
    assert abs(linear - found) > 1e-4


def test_bilinear_in_the_last_interval():
    slew, load = 0.25, 0.02
    ts = (slew - 0.1) / (0.3 - 0.1)
    tl = (load - 0.01) / (0.05 - 0.01)
    expected = ((1 - ts) * (1 - tl) * 0.070 + (1 - ts) * tl * 0.100
                + ts * (1 - tl) * 0.060 + ts * tl * 0.250)
    found = factors.bilinear(SLEWS, LOADS, ROWS, [slew], [load])[0][0]
    assert found == pytest.approx(expected, rel=1e-12)


def test_pchip_over_slew_scales_by_slew():
    slew, load = 0.05, 0.004
    scaled = [[value / s for value in row] for s, row in zip(SLEWS, ROWS)]
    expected = factors.pchip(SLEWS, LOADS, scaled, [slew], [load])[0][0]
    found = factors.pchip_over_slew(SLEWS, LOADS, ROWS, [slew], [load])[0][0]
    assert found == pytest.approx(slew * expected, rel=1e-12)


@pytest.mark.parametrize("name", sorted(factors.INTERPOLANTS))
@pytest.mark.parametrize("slew, load", [(0.009, 0.01), (0.31, 0.01), (0.1, 0.0019), (0.1, 0.051)])
def test_no_extrapolation(name, slew, load):
    with pytest.raises(FactorError, match="outside the shift grid"):
        factors.interpolant(name)(SLEWS, LOADS, ROWS, [slew], [load])


@pytest.mark.parametrize("rows", [ROWS[:3], [row[:2] for row in ROWS],
                                  ROWS[:3] + [[0.11, math.nan, 0.25]]])
def test_bad_table_raises(rows):
    with pytest.raises(FactorError):
        factors.pchip(SLEWS, LOADS, rows, [0.05], [0.004])


def test_unknown_interpolant():
    with pytest.raises(FactorError, match="no interpolant"):
        factors.interpolant("spline")


# levels
SHIFTS = {17.2: [[0.001, 0.002], [0.003, 0.004]],
          34.3: [[0.003, 0.005], [0.006, 0.009]],
          51.5: [[0.005, 0.007], [0.010, 0.013]]}


@pytest.mark.parametrize("level", [17.2, 34.3, 51.5])
def test_run_level_returns_its_rows(level):
    assert factors.shift_at_level(SHIFTS, level) == SHIFTS[level]


def test_level_between_runs_is_linear():
    weight = (25.8 - 17.2) / (34.3 - 17.2)
    expected = [[low + weight * (high - low) for low, high in zip(low_row, high_row)]
                for low_row, high_row in zip(SHIFTS[17.2], SHIFTS[34.3])]
    found = factors.shift_at_level(SHIFTS, 25.8)
    for row, hand in zip(found, expected):
        assert row == pytest.approx(hand, rel=1e-12)


def test_level_under_the_first_run_is_linear_from_zero():
    found = factors.shift_at_level(SHIFTS, 8.6)
    for row, base in zip(found, SHIFTS[17.2]):
        assert row == pytest.approx([value * 8.6 / 17.2 for value in base], rel=1e-12)


@pytest.mark.parametrize("level", [51.6, -0.1])
def test_level_outside_raises(level):
    with pytest.raises(FactorError, match="never extrapolated"):
        factors.shift_at_level(SHIFTS, level)


def test_no_level_raises():
    with pytest.raises(FactorError, match="no level"):
        factors.shift_at_level({}, 17.2)


# %aging and factors
def test_aging_sums_every_entry():
    fresh = [[-0.01, 0.2], [0.3, 0.5]]
    shift = [[0.001, 0.002], [0.003, 0.004]]
    assert factors.aging_percent(fresh, shift) == pytest.approx(100 * 0.010 / 0.99, rel=1e-12)


def test_aging_needs_a_positive_sum():
    with pytest.raises(FactorError, match="not positive"):
        factors.aging_percent([[-0.5, 0.5]], [[0.001, 0.001]])


def test_aging_shape_mismatch():
    with pytest.raises(FactorError, match="differ in size"):
        factors.aging_percent([[0.1, 0.2]], [[0.001], [0.002]])


def test_factor_rows():
    (found,) = factors.factor_rows([[0.02, 0.04]], [[0.001, 0.003]])
    assert found == pytest.approx([1.05, 1.075], rel=1e-12)
    with pytest.raises(FactorError, match="exactly 0"):
        factors.factor_rows([[0.02, 0.0]], [[0.001, 0.003]])


# judging
def test_share_bound_on_a_large_aged_delay():
    fresh, shift, half = 0.98, 0.02, 0.03
    inside = factors.judge("cell_rise", fresh, shift, half, shift + 0.025 * (1 - 1e-6))
    past = factors.judge("cell_rise", fresh, shift, half, shift - 0.025 * (1 + 1e-6))
    assert inside.bound == pytest.approx(0.025, rel=1e-12)
    assert inside.aging_pp is None and past.aging_pp is None
    assert inside.passed and not past.passed


def test_absolute_bound_on_a_small_aged_delay():
    fresh, shift, half = 0.01, 0.001, 0.002
    inside = factors.judge("cell_fall", fresh, shift, half, shift + 0.001 * (1 - 1e-6))
    past = factors.judge("cell_fall", fresh, shift, half, shift + 0.001 * (1 + 1e-6))
    assert inside.bound == 0.001
    assert inside.passed and not past.passed


def test_aging_bound_in_percentage_points():
    fresh, shift = 1.0, 0.02
    inside = factors.judge("cell_rise", fresh, shift, shift, shift + 0.004 * (1 - 1e-6))
    past = factors.judge("cell_rise", fresh, shift, shift, shift + 0.004 * (1 + 1e-6))
    assert inside.error / inside.bound < 0.2
    assert inside.aging_pp == pytest.approx(0.4, rel=1e-5)
    assert inside.passed and not past.passed


def test_floor_decides_whether_aging_is_judged():
    shift, half = 0.25, 0.25 + 2**-11
    floor = 1000 * 2**-11
    above = factors.judge("cell_fall", floor * (1 + 1e-6), shift, half, shift + 0.01)
    below = factors.judge("cell_fall", floor * (1 - 1e-6), shift, half, shift + 0.01)
    assert above.floor == floor
    assert above.aging_pp == pytest.approx(100 * 0.01 / floor, rel=1e-5)
    assert not above.passed
    assert below.aging_pp is None and below.passed


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_transition_never_judged_on_aging(table):
    judged = factors.judge(table, 1.0, 0.02, 0.02, 0.03)
    assert judged.aging_pp is None and judged.passed


@pytest.mark.parametrize("place", range(4))
@pytest.mark.parametrize("bad", [None, math.nan])
def test_missing_value_raises(place, bad):
    values = [0.5, 0.01, 0.011, 0.012]
    values[place] = bad
    with pytest.raises(FactorError, match="missing or not a number"):
        factors.judge("cell_rise", *values)


# kit positions
@pytest.mark.parametrize("position", [1.0, 2.3, 4.7, 6.5, 7.0])
def test_position_round_trip(position):
    value = factors.position_value(KIT, position)
    assert factors.value_position(KIT, value) == pytest.approx(position, abs=1e-12)


@pytest.mark.parametrize("position", range(1, len(KIT) + 1))
def test_integer_position_is_the_kit_value(position):
    assert factors.position_value(KIT, position) == KIT[position - 1]
    assert factors.value_position(KIT, KIT[position - 1]) == position


@pytest.mark.parametrize("position", [0.99, 7.01])
def test_position_outside_raises(position):
    with pytest.raises(FactorError, match="outside the kit"):
        factors.position_value(KIT, position)


@pytest.mark.parametrize("value", [0.0099, 1.51])
def test_value_outside_raises(value):
    with pytest.raises(FactorError, match="outside the kit"):
        factors.value_position(KIT, value)


@pytest.mark.parametrize("position, expected", [(1.25, True), (3.75, True), (6.75, True), (1.5, False),
                                                (3.5, False), (6.5, False), (1.0, False), (7.0, False),
                                                (3.75 + 5e-10, True), (3.75 - 2e-9, False), (6.75 + 2e-9, False)])
def test_validation_positions(position, expected):
    assert factors.is_validation_position(position) is expected
