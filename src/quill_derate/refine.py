import math
import numbers
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import factors
from .characterize import TABLES, ArcTables, CharacterizationError

# a point joins the written grid where bilinear interpolation misses it by
# more than this share or this time (half the sign-off bound)
REFINE_SHARE = 0.025
REFINE_SECONDS = 1e-12

# and where the %aging read from the written fresh and aged tables misses the
# point's own by more than this many percentage points
AGING_REFINE_PP = 0.4
DELAY_TABLES = ("cell_rise", "cell_fall")
CRITERIA = ("fresh", "aging")

# a written grid never grows past this many slews or loads
MOST_WRITTEN = 14
# bends of the written tables closer than this, in ns, are a tie
TIE_NS = 1e-12


def allowance(actual):
    """The larger of the share and the absolute allowance, in ns, of a value or an array of them."""
    return np.maximum(REFINE_SHARE * np.abs(actual), REFINE_SECONDS * 1e9)


def misses(actual, estimate):
    """Values in ns; a miss is beyond both the share and the absolute allowance."""
    return np.abs(estimate - actual) > allowance(actual)


def interval(axis, value) -> int:
    """The interval of a sorted axis that bilinear interpolation reads a value from."""
    if value >= axis[-1]:
        return len(axis) - 2
    return max(k for k in range(len(axis) - 1) if axis[k] <= value)


def third_points(slews: list, loads: list) -> list:
    """Two points in every cell of a grid, at the geometric one-third in slew and load and at two-thirds in both."""
    points = []
    for low_s, high_s in zip(slews, slews[1:]):
        for low_l, high_l in zip(loads, loads[1:]):
            points.append((factors.one_third(low_s, high_s), factors.one_third(low_l, high_l)))
            points.append((factors.two_thirds(low_s, high_s), factors.two_thirds(low_l, high_l)))
    return points


def new_points(dense: ArcTables, axis: str, value: float) -> list:
    """The points a new dense row (axis "slew") or column ("load") at value needs, less those already simulated.

    These are the row's nodes at every coordinate of the other axis and the
    third points of the dense cells on either side of it.
    """
    slews, loads = list(dense.slews), list(dense.loads)
    grown = sorted((slews if axis == "slew" else loads) + [value])
    at = grown.index(value)
    near = grown[max(at - 1, 0):at + 2]
    if axis == "slew":
        wanted = [(value, load) for load in loads] + third_points(near, loads)
    else:
        wanted = [(slew, value) for slew in slews] + third_points(slews, near)
    return [point for point in dict.fromkeys(wanted) if point not in dense.extra]


def insert(dense: ArcTables, axis: str, value: float, values: dict):
    """Grow the dense grid by one row or column from simulated values.

    values maps (slew, load) to {table: ns} for every point new_points
    named. The extra points are then the third points of the grown grid's
    cells, so the old third points of the two split cells are no longer
    judged.
    """
    found = dict(dense.extra)
    found.update(values)
    dense_axis = dense.slews if axis == "slew" else dense.loads
    if value in dense_axis:
        raise CharacterizationError(f"the dense grid already holds {axis} {value:g}")
    wanted = new_points(dense, axis, value)
    missing = [point for point in wanted if point not in values]
    if missing:
        raise CharacterizationError(f"no simulated value at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF "
                                    f"for the new {axis} {value:g}")
    slews = sorted(dense.slews + [value]) if axis == "slew" else list(dense.slews)
    loads = sorted(dense.loads + [value]) if axis == "load" else list(dense.loads)

    def at(slew, load, table):
        if (slew, load) in found:
            return found[(slew, load)][table]
        return dense.tables[table][dense.slews.index(slew)][dense.loads.index(load)]

    dense.tables = {table: [[at(slew, load, table) for load in loads] for slew in slews] for table in TABLES}
    dense.slews, dense.loads = slews, loads
    thirds = set(third_points(slews, loads))
    dense.extra = {point: entry for point, entry in found.items() if point in thirds}


@dataclass
class Shift:
    """One shift setting of an arc for the %aging rule.

    rows maps a delay table to its shift rows on the dense grid, extra holds
    {table: ns} at each dense point off that grid, and floor(table, slew,
    load) gives the least fresh delay in ns at which %aging is judged.
    """
    rows: dict
    extra: dict = field(default_factory=dict)
    floor: object = None


@dataclass
class Refined:
    slews: list
    loads: list
    added: list  # (slew, load, table, criterion)
    request: tuple | None = None  # ("slew" or "load", value), a dense row or column to simulate before going on
    left_out: str | None = None


def checked_rows(rows, shape: tuple, label: str) -> np.ndarray:
    """Rows of finite numbers in the dense grid's shape."""
    try:
        found = [list(row) for row in rows]
    except TypeError:
        raise CharacterizationError(f"{label}: no rows") from None
    if len(found) != shape[0] or any(len(row) != shape[1] for row in found):
        raise CharacterizationError(f"{label}: the rows do not match the dense grid of {shape[0]} x {shape[1]}")
    for row in found:
        for value in row:
            checked_value(value, label)
    return np.array(found, dtype=float)


def checked_value(value, label: str) -> float:
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CharacterizationError(f"{label}: {value!r} is not a finite number")
    return float(value)


def read(nodes: np.ndarray, slews: list, loads: list, at_s: np.ndarray, at_l: np.ndarray) -> np.ndarray:
    """Bilinear reads of rows on (slews, loads) at many points, in bilinear's order of operations."""
    axis_s, axis_l = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    i = np.clip(np.searchsorted(axis_s, at_s, side="right") - 1, 0, len(slews) - 2)
    j = np.clip(np.searchsorted(axis_l, at_l, side="right") - 1, 0, len(loads) - 2)
    s0, s1, l0, l1 = axis_s[i], axis_s[i + 1], axis_l[j], axis_l[j + 1]
    low = nodes[i, j] + (nodes[i, j + 1] - nodes[i, j]) * (at_l - l0) / (l1 - l0)
    high = nodes[i + 1, j] + (nodes[i + 1, j + 1] - nodes[i + 1, j]) * (at_l - l0) / (l1 - l0)
    return low + (high - low) * (at_s - s0) / (s1 - s0)


def refine_grid(dense: ArcTables, slews: list, loads: list, shifts=(), most: int = MOST_WRITTEN) -> Refined:
    """Grow a written grid until it meets every simulated fresh value and its %aging.

    The judged points are the dense grid's nodes and the simulated points
    off it (dense.extra, the third points of the dense cells). Each is read
    bilinearly from the written grid's nodes. Its fresh value misses beyond
    2.5 % or 1 ps in any table, and its %aging (each shift's delay table over
    the fresh one) beyond AGING_REFINE_PP. %aging is judged only where the
    point's own fresh delay is positive and at least the shift's floor there,
    and a positive delay that reads as not positive always misses.

    Each step adds one coordinate of the worst miss, measured as its error
    over its allowance. Points off the grid in one axis come before points off
    in both. Ties go to the lower slew, load, table (in TABLES order) and
    fresh before %aging, so the order of the shifts does not matter. A dense
    node off in both axes adds its slew. A point off the dense grid takes
    the axis where its miss is larger (larger_miss). On that axis it adds
    its dense cell's nearer coordinate, or the farther one where the nearer
    is written, and where both are written the step stops with a request to
    simulate the point's own coordinate as a new dense row or column, which
    then joins the written grid. A grid that would pass `most` slews or loads
    stops with the timing group left out and its worst miss.
    """
    shape = (len(dense.slews), len(dense.loads))
    fresh = {name: checked_rows(dense.tables.get(name), shape, f"fresh {name}") for name in TABLES}
    extra = sorted(dense.extra)
    for slew, load in extra:
        if slew in dense.slews and load in dense.loads:
            raise CharacterizationError(f"the point at slew {slew:g} ns, load {load:g} pF is a dense node")
        if not (dense.slews[0] < slew < dense.slews[-1] or slew in dense.slews) or \
                not (dense.loads[0] < load < dense.loads[-1] or load in dense.loads):
            raise CharacterizationError(f"the point at slew {slew:g} ns, load {load:g} pF lies outside the dense grid")
        for name in TABLES:
            if not isinstance(dense.extra[(slew, load)], dict) or name not in dense.extra[(slew, load)]:
                raise CharacterizationError(f"the point at slew {slew:g} ns, load {load:g} pF has no {name}")
            checked_value(dense.extra[(slew, load)][name], f"fresh {name} at slew {slew:g} ns, load {load:g} pF")
    aged = []
    for position, shift in enumerate(shifts):
        shift = shift if isinstance(shift, Shift) else Shift(shift)
        if not isinstance(shift.rows, dict) or not shift.rows:
            raise CharacterizationError(f"shift {position} holds no delay table")
        for name in shift.rows:
            if name not in DELAY_TABLES:
                raise CharacterizationError(f"shift {position}: {name!r} is not a delay table")
        for point in extra:
            entry = shift.extra.get(point)
            for name in shift.rows:
                if not isinstance(entry, dict) or name not in entry:
                    raise CharacterizationError(f"shift {position} has no {name} at slew {point[0]:g} ns, load "
                                                f"{point[1]:g} pF")
                checked_value(entry[name], f"shift {position} {name} at slew {point[0]:g} ns, load {point[1]:g} pF")
        aged.append((shift, {name: checked_rows(rows, shape, f"shift {position} {name}")
                             for name, rows in shift.rows.items()}))
    slews, loads = set(slews), set(loads)
    for axis, grid, dense_axis in (("slew", slews, dense.slews), ("load", loads, dense.loads)):
        outside = sorted(value for value in grid if value not in dense_axis)
        if outside:
            raise CharacterizationError(f"written {axis}s off the dense grid: {outside}")
        if dense_axis[0] not in grid or dense_axis[-1] not in grid:
            raise CharacterizationError(f"the written {axis}s must hold both ends of the dense grid")

    # every judged point: the dense nodes, then the points off the dense grid
    points = [(slew, load) for slew in dense.slews for load in dense.loads] + extra
    at_s = np.array([slew for slew, _ in points], dtype=float)
    at_l = np.array([load for _, load in points], dtype=float)
    nodes = len(dense.slews) * len(dense.loads)
    actual = {name: np.concatenate([fresh[name].ravel(), [dense.extra[point][name] for point in extra]])
              for name in TABLES}
    shift_actual, floors = [], []
    for shift, rows in aged:
        shift_actual.append({name: np.concatenate([rows[name].ravel(), [shift.extra[point][name] for point in extra]])
                             for name in rows})
        floors.append({name: np.array([0.0 if shift.floor is None else shift.floor(name, slew, load)
                                       for slew, load in points], dtype=float) for name in rows})

    order = {name: position for position, name in enumerate(TABLES)}
    added = []
    while True:
        grid_s, grid_l = sorted(slews), sorted(loads)
        rows_at = [dense.slews.index(slew) for slew in grid_s]
        columns_at = [dense.loads.index(load) for load in grid_l]
        pick = np.ix_(rows_at, columns_at)
        off = (~np.isin(at_s, grid_s)).astype(int) + (~np.isin(at_l, grid_l)).astype(int)

        estimates, found = {}, {}
        for name in TABLES:
            estimates[name] = read(fresh[name][pick], grid_s, grid_l, at_s, at_l)
            target = actual[name]
            allow = allowance(target)
            error = np.abs(estimates[name] - target)
            for k in np.nonzero(misses(target, estimates[name]) & (off > 0))[0]:
                found[(k, name, 0)] = (error[k] / allow[k], f"fresh {target[k] * 1000:.3f} ps, read "
                                                           f"{estimates[name][k] * 1000:.3f} ps")
        for (shift, rows), own_shift, floor in zip(aged, shift_actual, floors):
            for name in rows:
                own = actual[name]
                judged = (off > 0) & (own > 0) & (own >= floor[name])
                fresh_read = estimates[name]
                with np.errstate(divide="ignore", invalid="ignore"):
                    read_pct = 100 * read(rows[name][pick], grid_s, grid_l, at_s, at_l) / fresh_read
                    own_pct = 100 * own_shift[name] / own
                    error = np.abs(read_pct - own_pct)
                ratio = np.where(fresh_read <= 0, np.inf, error / AGING_REFINE_PP)
                ratio = np.where(np.isfinite(ratio), ratio, np.inf)
                for k in np.nonzero(judged & ((fresh_read <= 0) | ~(error <= AGING_REFINE_PP)))[0]:
                    if (k, name, 1) not in found or float(ratio[k]) > found[(k, name, 1)][0]:
                        found[(k, name, 1)] = (float(ratio[k]), (
                            f"fresh {own[k] * 1000:.3f} ps over a floor of {floor[name][k] * 1000:.3f} ps, "
                            f"%aging read {read_pct[k]:.2f} % against {own_pct[k]:.2f} %"))
        if not found:
            return Refined(grid_s, grid_l, added)

        def key(entry):
            (k, name, criterion), (ratio, _) = entry
            return (int(off[k]), -ratio, points[k][0], points[k][1], order[name], criterion)

        (k, name, criterion), (ratio, detail) = min(found.items(), key=key)
        slew, load = points[k]
        if slew in slews:
            axis = "load"
        elif load in loads or k < nodes:
            axis = "slew"
        else:
            judged = [(rows[name][pick], own[name][k]) for (_, rows), own, floor in zip(aged, shift_actual, floors)
                      if name in rows and 0 < actual[name][k] and actual[name][k] >= floor[name][k]]
            axis = larger_miss(fresh[name][pick], [rows for rows, _ in judged], grid_s, grid_l, slew, load, criterion,
                               actual[name][k], [value for _, value in judged])
        value, simulate = coordinate(dense, slews if axis == "slew" else loads, axis, slew if axis == "slew" else load)
        grown = (len(slews) + (axis == "slew"), len(loads) + (axis == "load"))
        if max(grown) > most:
            where = (f"{name} {CRITERIA[criterion]} at slew {slew:.4g} ns, load {load:.4g} pF, "
                     f"{ratio:.2f} of its bound ({detail})")
            return Refined(grid_s, grid_l, added, left_out=(
                f"its written grid would grow to {grown[0]} x {grown[1]}, past {most} x {most}; worst miss {where}"))
        added.append((value if axis == "slew" else slew, value if axis == "load" else load, name,
                      CRITERIA[criterion]))
        if simulate:
            return Refined(grid_s, grid_l, added, request=(axis, value))
        (slews if axis == "slew" else loads).add(value)


def coordinate(dense: ArcTables, written: set, axis: str, value: float) -> tuple[float, bool]:
    """The coordinate a miss at value adds on an axis, and whether it must be simulated first."""
    dense_axis = dense.slews if axis == "slew" else dense.loads
    if value in dense_axis:
        return value, False
    k = interval(dense_axis, value)
    low, high = dense_axis[k], dense_axis[k + 1]
    nearer, farther = (low, high) if value / low <= high / value else (high, low)
    for candidate in (nearer, farther):
        if candidate not in written:
            return candidate, False
    return value, True


def bends(slews: list, loads: list, rows: np.ndarray, slew: float, load: float) -> dict:
    """How far PCHIP and linear interpolation of a grid's rows disagree around a point, along each axis.

    Along slew the two columns of the point's grid cell are read at its
    slew, along load the two rows at its load; each axis takes the larger.
    Their gap measures the curvature that the grid does not resolve there.
    """
    i, j = interval(slews, slew), interval(loads, load)
    along_slew = max(abs(float(PchipInterpolator(slews, rows[:, column])(slew))
                         - float(np.interp(slew, slews, rows[:, column]))) for column in (j, j + 1))
    along_load = max(abs(float(PchipInterpolator(loads, rows[row, :])(load))
                         - float(np.interp(load, loads, rows[row, :]))) for row in (i, i + 1))
    return {"slew": along_slew, "load": along_load}


def larger_miss(fresh: np.ndarray, shifts: list, grid_s: list, grid_l: list, slew: float, load: float,
                criterion: int, own: float, own_shifts: list) -> str:
    """The axis whose miss is larger at a point off the written grid in both axes; slew wins a tie.

    fresh and each of shifts are the miss's delay table on the written
    grid's nodes. A fresh miss takes the axis where the fresh table bends
    more between the written nodes. A %aging miss takes, for each shift, the
    bend of the shift plus the fresh table's bend times the point's shift
    over its fresh delay (each one's first-order share of the %aging error),
    and the larger over every shift. Bends within TIE_NS of each other are
    equal, because a table that is linear along both axes leaves float noise.
    """
    fresh_bends = bends(grid_s, grid_l, fresh, slew, load)
    if criterion == 0:
        found = fresh_bends
    else:
        found = {"slew": 0.0, "load": 0.0}
        for rows, own_shift in zip(shifts, own_shifts):
            shift_bends = bends(grid_s, grid_l, rows, slew, load)
            for axis in found:
                found[axis] = max(found[axis], shift_bends[axis] + abs(own_shift / own) * fresh_bends[axis])
    return "slew" if found["slew"] >= found["load"] - TIE_NS else "load"
