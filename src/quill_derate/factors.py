import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

LEVELS_MV = (17.2, 34.3, 51.5)
UNSEEN_MV = (8.6, 25.8, 42.9)

# kit positions are counted from 1; the selection grid is the same for every cell
SELECTION_POSITIONS = (1, 3, 5, 7)
# the geometric one-quarter point of kit interval 1-2 and the three-quarter points of 3-4 and 6-7, kept free
# for the validation set. The dense grid and its thirds lie on sixths of a kit interval, while the thirds of
# the pair grids move with the kit's steps, so the validation checks every grid's candidates before a run.
VALIDATION_POSITIONS = (1.25, 3.75, 6.75)

EDGES = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
DELAY_TABLES = tuple(EDGES)

# the shift interpolation's share of the bounds: 2.5 % or 1 ps, and 0.4 pp of %aging
SHARE = 0.025
SECONDS_NS = 1e-3
AGING_PP = 0.4
# a point's %aging is judged where its fresh delay is at least this many times its repeatability
FLOOR_REPEATS = 1000


class FactorError(RuntimeError):
    pass


# kit positions
def position_value(kit_values: list, position: float) -> float:
    """Index value at a kit position, geometric between the two kit neighbours."""
    if not 1 <= position <= len(kit_values):
        raise FactorError(f"position {position:g} lies outside the kit's positions 1 to {len(kit_values)}")
    lower = int(math.floor(position))
    if lower == position:
        return kit_values[lower - 1]
    low, high = kit_values[lower - 1], kit_values[lower]
    return low * (high / low) ** (position - lower)


def value_position(kit_values: list, value: float) -> float:
    """Kit position of an index value, the inverse of position_value."""
    if not kit_values[0] <= value <= kit_values[-1]:
        raise FactorError(f"value {value:g} lies outside the kit's index {kit_values[0]:g} to {kit_values[-1]:g}")
    if value in kit_values:
        return float(kit_values.index(value) + 1)
    lower = bisect_right(kit_values, value)
    low, high = kit_values[lower - 1], kit_values[lower]
    return lower + math.log(value / low) / math.log(high / low)


def one_third(low: float, high: float) -> float:
    """Geometric one-third of an interval of index values."""
    return low ** (2 / 3) * high ** (1 / 3)


def two_thirds(low: float, high: float) -> float:
    """Geometric two-thirds of an interval of index values."""
    return low ** (1 / 3) * high ** (2 / 3)


def is_validation_position(position: float) -> bool:
    return any(abs(position - kept) < 1e-9 for kept in VALIDATION_POSITIONS)


def selection_indices(positions: list) -> list:
    """Places of the selection grid's kit positions (1, 3, 5 and 7) within a grid's kit positions."""
    try:
        return [list(positions).index(float(position)) for position in SELECTION_POSITIONS]
    except ValueError:
        raise FactorError("the shift grid lacks a selection position (kit positions 1, 3, 5 and 7)") from None


def positions_of(kit_values: list, values: list) -> list:
    """Kit positions of a grid's index values."""
    return [value_position(kit_values, value) for value in values]


# interpolants of a shift table, on its own index values
def _checked(axis: list, at: list, name: str) -> tuple:
    axis = np.asarray(axis, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise FactorError(f"the {name} axis must hold two or more increasing values")
    outside = at[(at < axis[0] * (1 - 1e-12)) | (at > axis[-1] * (1 + 1e-12))]
    if outside.size:
        raise FactorError(f"{name} {outside[0]:g} lies outside the shift grid "
                          f"({axis[0]:g} to {axis[-1]:g}), and shifts are never extrapolated")
    return axis, np.clip(at, axis[0], axis[-1])


def _rows(rows, slews, loads) -> np.ndarray:
    values = np.asarray(rows, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise FactorError(f"a shift table of {values.shape} does not fit a {len(slews)} x {len(loads)} grid")
    if not np.all(np.isfinite(values)):
        raise FactorError("a shift table holds a value that is not a number")
    return values


def pchip(slews, loads, rows, at_slews, at_loads) -> list:
    """scipy's PCHIP along slew at every grid load, then along load."""
    slew_axis, at_s = _checked(slews, at_slews, "slew")
    load_axis, at_l = _checked(loads, at_loads, "load")
    values = _rows(rows, slews, loads)
    along_slew = PchipInterpolator(slew_axis, values, axis=0)(at_s)
    return PchipInterpolator(load_axis, along_slew, axis=1)(at_l).tolist()


def bilinear(slews, loads, rows, at_slews, at_loads) -> list:
    slew_axis, at_s = _checked(slews, at_slews, "slew")
    load_axis, at_l = _checked(loads, at_loads, "load")
    values = _rows(rows, slews, loads)
    along_slew = np.array([np.interp(at_s, slew_axis, values[:, column]) for column in range(len(loads))]).T
    return np.array([np.interp(at_l, load_axis, row) for row in along_slew]).tolist()


def pchip_over_slew(slews, loads, rows, at_slews, at_loads) -> list:
    """PCHIP of the shift divided by slew, times slew; the shift grows about as slew^1.7."""
    slew_axis, at_s = _checked(slews, at_slews, "slew")
    values = _rows(rows, slews, loads) / slew_axis[:, None]
    scaled = np.asarray(pchip(slews, loads, values, at_slews, at_loads))
    return (scaled * at_s[:, None]).tolist()


INTERPOLANTS = {"pchip": pchip, "bilinear": bilinear, "pchip_over_slew": pchip_over_slew}
# the interpolant of every shift table (the grid study's choice, reports/grid-study.md)
INTERPOLANT = "pchip"


def interpolant(name: str):
    try:
        return INTERPOLANTS[name]
    except KeyError:
        raise FactorError(f"no interpolant {name!r}; known are {', '.join(INTERPOLANTS)}") from None


# levels
def shift_at_level(shifts: dict, level_mv: float) -> list:
    """Shift rows at a level, linear in dVth between the levels run and exactly 0 at 0 mV."""
    if not shifts:
        raise FactorError("no level was run")
    known = sorted(shifts)
    if level_mv < 0 or level_mv > known[-1] + 1e-9:
        raise FactorError(f"{level_mv:g} mV lies outside 0 to {known[-1]:g} mV, and levels are never extrapolated")
    for level in known:
        if abs(level - level_mv) < 1e-9:
            return [list(row) for row in shifts[level]]
    upper = next(level for level in known if level > level_mv)
    below = [level for level in known if level < level_mv]
    low_rows = np.asarray(shifts[below[-1]]) if below else np.zeros_like(np.asarray(shifts[upper], dtype=float))
    low = below[-1] if below else 0.0
    weight = (level_mv - low) / (upper - low)
    return (low_rows + weight * (np.asarray(shifts[upper]) - low_rows)).tolist()


def linearity(shifts: dict, low_mv: float, middle_mv: float, high_mv: float) -> float:
    """Largest gap between the middle level's shift and the mean of the outer two, in ns."""
    middle = np.asarray(shifts[middle_mv])
    mean = (np.asarray(shifts[low_mv]) + np.asarray(shifts[high_mv])) / 2
    return float(np.max(np.abs(middle - mean)))


# %aging and factors
def aging_percent(fresh_rows, shift_rows) -> float:
    """%aging of an arc edge: summed shift over summed fresh delay."""
    fresh = np.asarray(fresh_rows, dtype=float)
    shift = np.asarray(shift_rows, dtype=float)
    if fresh.shape != shift.shape:
        raise FactorError(f"fresh table {fresh.shape} and shift table {shift.shape} differ in size")
    total = float(fresh.sum())
    if not total > 0:
        raise FactorError("summed fresh delay is not positive, so %aging is undefined")
    return 100.0 * float(shift.sum()) / total


def factor_rows(fresh_rows, shift_rows) -> list:
    fresh = np.asarray(fresh_rows, dtype=float)
    shift = np.asarray(shift_rows, dtype=float)
    if fresh.shape != shift.shape:
        raise FactorError(f"fresh table {fresh.shape} and shift table {shift.shape} differ in size")
    if np.any(fresh == 0):
        raise FactorError("a fresh value of exactly 0 has no factor")
    return (1.0 + shift / fresh).tolist()


# judging a held-out point
@dataclass
class Judged:
    error: float          # ns, predicted against direct shift
    bound: float          # ns
    aging_pp: float | None  # None where the point lies under its floor or is a transition
    floor: float          # ns

    @property
    def ratio(self) -> float:
        """Worst share of a bound used; above 1 is a miss."""
        aging = 0.0 if self.aging_pp is None else self.aging_pp / AGING_PP
        return max(self.error / self.bound, aging)

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0


def repeatability(shift: float, shift_half_step: float) -> float:
    return abs(shift - shift_half_step)


def judge(table: str, fresh: float, shift: float, shift_half_step: float, predicted: float) -> Judged:
    """A held-out point: its direct shift against the interpolated one, in ns."""
    values = (fresh, shift, shift_half_step, predicted)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise FactorError(f"{table}: a held-out value is missing or not a number")
    error = abs(predicted - shift)
    aged = fresh + shift
    bound = max(SHARE * abs(aged), SECONDS_NS)
    floor = FLOOR_REPEATS * repeatability(shift, shift_half_step)
    aging = None
    if table in DELAY_TABLES and fresh > 0 and fresh >= floor:
        aging = 100.0 * error / fresh
    return Judged(error, bound, aging, floor)
