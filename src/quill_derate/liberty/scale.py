from bisect import bisect_right
from dataclasses import dataclass, field

from .tree import Complex, Group, LibertyError, list_text

# attributes that tell apart groups of one kind that carry no name
IDENTITY = ("related_pin", "related_pg_pin", "when", "timing_type", "timing_sense")
INDEX_NAMES = ("index_1", "index_2")


@dataclass
class Extrapolation:
    where: str
    point: tuple
    reason: str

    def __str__(self):
        at = ", ".join(f"{name} {value:g}" for name, value in zip(INDEX_NAMES, self.point))
        return f"extrapolated: {self.where} at {at or 'the scalar'}: {self.reason}"


@dataclass
class ScaleResult:
    scaled: int = 0
    unscaled: int = 0
    extrapolated: list = field(default_factory=list)


# grid positions
def axis_position(points, value):
    """Lower index and fraction of value on an increasing axis, and which edge it lies past.

    A value outside the axis takes the first or last interval, extended.
    """
    if len(points) == 1:
        past = None if value == points[0] else ("below" if value < points[0] else "above")
        return 0, 0.0, past
    if value < points[0]:
        lower, past = 0, "below"
    elif value > points[-1]:
        lower, past = len(points) - 2, "above"
    else:
        lower, past = min(bisect_right(points, value) - 1, len(points) - 2), None
    fraction = (value - points[lower]) / (points[lower + 1] - points[lower])
    return lower, fraction, past


def interpolate(axes, values, point):
    """Bilinear (or linear) value of a table at a point, with the axes it lies outside.

    axes holds zero, one or two increasing index lists; values is the flat table in
    Liberty order, the last index running fastest.
    """
    if not axes:
        return values[0], []
    if len(axes) == 1:
        lower, fraction, past = axis_position(axes[0], point[0])
        if len(axes[0]) == 1:
            return values[0], [(1, past)] if past else []
        value = values[lower] + fraction * (values[lower + 1] - values[lower])
        return value, [(1, past)] if past else []

    first, second = axes
    width = len(second)
    row, row_fraction, row_past = axis_position(first, point[0])
    column, column_fraction, column_past = axis_position(second, point[1])
    rows = [row] if len(first) == 1 else [row, row + 1]
    columns = [column] if len(second) == 1 else [column, column + 1]

    def along_columns(position):
        low = values[position * width + columns[0]]
        if len(columns) == 1:
            return low
        return low + column_fraction * (values[position * width + columns[1]] - low)

    low = along_columns(rows[0])
    value = low if len(rows) == 1 else low + row_fraction * (along_columns(rows[1]) - low)
    outside = [(number, past) for number, past in ((1, row_past), (2, column_past)) if past]
    return value, outside


def table_axes(table, where):
    present = [number for number in range(1, 5) if table.index(number) is not None]
    if present not in ([], [1], [1, 2]):
        raise LibertyError(f"{where}: scale handles tables of up to two indices, "
                           f"this one has index {', '.join(map(str, present))}")
    axes = [table.index(number) for number in present]
    for number, axis in enumerate(axes, start=1):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{where}: index_{number} is not increasing")
    return axes


def grid_points(axes):
    if not axes:
        return [()]
    if len(axes) == 1:
        return [(value,) for value in axes[0]]
    return [(first, second) for first in axes[0] for second in axes[1]]


def past_text(axes, number, past):
    axis = axes[number - 1]
    edge = axis[0] if past == "below" else axis[-1]
    return f"past the {'first' if past == 'below' else 'last'} index_{number} of the {{}} grid ({edge:g})"


# the scaling rule
def scale_values(target_axes, target_values, factor_axes, factor_values, where):
    """Scaled values of one table and the points that needed extrapolation.

    On the target's own grid this is the product with the factor. On another grid the
    additive shift (factor - 1) x D on the factor grid is interpolated instead, with D
    read from the target table, because a factor interpolated across a delay near zero
    is meaningless.
    """
    if len(target_axes) != len(factor_axes):
        raise LibertyError(f"{where}: the factor table has {len(factor_axes)} indices, "
                           f"the table {len(target_axes)}")
    if target_axes == factor_axes:
        return [value * factor for value, factor in zip(target_values, factor_values)], []

    flags = []
    shifts = []
    for point, factor in zip(grid_points(factor_axes), factor_values):
        fresh, outside = interpolate(target_axes, target_values, point)
        for number, past in outside:
            flags.append(Extrapolation(where, point, "table value at a factor point, "
                                       + past_text(target_axes, number, past).format("table's")))
        shifts.append((factor - 1.0) * fresh)

    scaled = []
    for point, value in zip(grid_points(target_axes), target_values):
        shift, outside = interpolate(factor_axes, shifts, point)
        for number, past in outside:
            flags.append(Extrapolation(where, point, past_text(factor_axes, number, past).format("factor")))
        scaled.append(value + shift)
    return scaled, flags


# matching tables
def group_key(group):
    identity = tuple((name, group.attr_text(name)) for name in IDENTITY if group.attr_text(name) is not None)
    return group.kind, tuple(group.args), identity


def key_text(key):
    parts = []
    for kind, args, identity in key:
        inner = ", ".join(list(args) + [f"{name} {value}" for name, value in identity])
        parts.append(f"{kind}({inner})" if inner else kind)
    return "/".join(parts)


def tables_by_key(root, label):
    found = {}

    def walk(group, path):
        for child in group.children:
            if type(child) is not Group:
                continue
            key = path + (group_key(child),)
            if child.is_table:
                # a factor table on another grid names another template
                key = path + ((child.kind, (), ()),)
                if key in found:
                    raise LibertyError(f"{label}: two tables at {key_text(key)}")
                found[key] = child
            walk(child, key)

    walk(root, ())
    return found


def scale(target, factors, factor_label="factor library"):
    """Multiply every table of target by its factor table in place."""
    result = ScaleResult()
    targets = tables_by_key(target, "library")
    factor_tables = tables_by_key(factors, factor_label)
    missing = [key for key in factor_tables if key not in targets]
    if missing:
        raise LibertyError(f"{factor_label}: no table {key_text(missing[0])} in the library "
                           f"({len(missing)} factor tables without a table)")

    for key, table in targets.items():
        factor = factor_tables.get(key)
        if factor is None:
            result.unscaled += 1
            continue
        where = key_text(key)
        scaled, flags = scale_values(table_axes(table, where), table.values(),
                                     table_axes(factor, f"{factor_label} {where}"), factor.values(), where)
        result.extrapolated.extend(flags)
        replace_values(table, scaled)
        result.scaled += 1
    return result


def replace_values(table, flat):
    axes = [table.index(number) for number in (1, 2) if table.index(number) is not None]
    width = len(axes[-1]) if len(axes) == 2 else len(flat)
    rows = [flat[start:start + width] for start in range(0, len(flat), width)]
    node = Complex("values", [list_text(row) for row in rows])
    position = next(number for number, child in enumerate(table.children)
                    if type(child) is Complex and child.name == "values")
    node.line = table.children[position].line
    table.children[position] = node
    table.check_table()
