import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from . import characterize as ch
from . import cellsets, factors, grids, runclass, stress, worst
from .kit import KitError, read_subcircuit
from .liberty import Group, LibertyError, parse_file
from .liberty import scale
from .liberty.tree import number_text

CHECKED_LEVELS_MV = cellsets.CHECKED_LEVELS_MV
# a review point runs at every level that has a written vector library
REVIEW_LEVELS_MV = (17.2, 25.8, 34.3, 51.5)
HALF_STEP = 0.5

# bounds of the aged tables against direct aged runs
SHARE = 0.05
SECONDS_PS = 2.0
AGING_PP = 1.0
SPLIT_PP = {"shift": 0.4, "grid": 0.4, "measurement": 0.2}

SET, AGED, REVIEW = "set", "aged", "review"
# a validation coordinate on a grid coordinate, compared as computed and as the Liberty writer prints it
SAME_REL = 1e-9
UNITS = {"slew": "ns", "load": "pF"}
REVIEW_KEY = re.compile(r"quill:point:(?P<cell>[a-z0-9_]+)-v(?P<bits>[01]+)-(?P<pin>[A-Za-z0-9_]+)-"
                        r"(?P<edge>rise|fall)-(?P<slew>\d+(?:p\d+)?)ps-(?P<load>\d+(?:p\d+)?)fF")
CORNER = re.compile(r"bti_(\d+)(?:p(\d+))?mV")
KIT_PREFIX = "sky130_fd_sc_hd__"


class ValidationError(RuntimeError):
    pass


# points and levels
def validation_values(kit_values: list) -> list:
    """Index values at kit positions 1.25, 3.75 and 6.75, geometric within each kit interval."""
    if len(kit_values) != 7:
        raise ValidationError(f"the validation positions need a kit index of 7 values, not {len(kit_values)}")
    return [factors.position_value(kit_values, position) for position in factors.VALIDATION_POSITIONS]


# coordinates that a grid can take
def grid_coordinates(kit_values: list) -> list:
    """(value, description) of every coordinate a written or pair grid can take on one kit axis.

    The written grids take the dense grid's values and the thirds of its
    intervals, and the pair grids start at kit positions 1, 3, 5 and 7 and
    take the thirds of the start grid's intervals.
    """
    dense = ch.with_midpoints(kit_values)
    dense_positions = [1 + number / 2 for number in range(len(dense))]
    start = [factors.position_value(kit_values, position) for position in grids.START_POSITIONS]
    found = [(value, f"the kit value at position {position}") for position, value in enumerate(kit_values, 1)]
    found += [(value, f"the dense midpoint at kit position {position:g}")
              for position, value in zip(dense_positions[1::2], dense[1::2])]
    found += [(value, f"the pair grids' start position {position}")
              for position, value in zip(grids.START_POSITIONS, start)]
    for name, values, positions in (("dense", dense, dense_positions), ("start", start, grids.START_POSITIONS)):
        for low, high, low_position, high_position in zip(values, values[1:], positions, positions[1:]):
            interval = f"of the {name} interval at kit positions {low_position:g} to {high_position:g}"
            found += [(factors.one_third(low, high), f"the one-third point {interval}"),
                      (factors.two_thirds(low, high), f"the two-thirds point {interval}")]
    return found


def same_coordinate(value: float, coordinate: float) -> bool:
    return any(math.isclose(candidate, coordinate, rel_tol=SAME_REL, abs_tol=0.0)
               for candidate in (value, float(number_text(value))))


def own_values(cell, review: list) -> list:
    """(axis, value, description) of every slew and load that the validation runs on a cell."""
    found = [(axis, value, f"validation {axis}") for axis, kit_values in (("slew", cell.slews), ("load", cell.loads))
             for value in validation_values(kit_values)]
    for point in review:
        if point.cell == cell.name:
            found += [("slew", point.slew, f"slew of {point.key}"), ("load", point.load, f"load of {point.key}")]
    return found


def clash(cell_name: str, values: list, coordinates: dict):
    """Fails on the first value that equals a coordinate; coordinates maps an axis to (value, description)."""
    for axis, value, what in values:
        for coordinate, about in coordinates[axis]:
            if same_coordinate(value, coordinate):
                unit = UNITS[axis]
                raise ValidationError(f"{cell_name}: the {what} {value:.7g} {unit} equals {about} "
                                      f"({coordinate:.7g} {unit}), so a grid can hold it")


def check_free(cell, review: list):
    """Before any run: no slew or load of the validation may be a coordinate that a grid can take."""
    for axis, kit_values in (("slew", cell.slews), ("load", cell.loads)):
        if len(kit_values) != 7:
            raise ValidationError(f"{cell.name}: the validation positions need a kit {axis} index of 7 values, "
                                  f"not {len(kit_values)}")
    clash(cell.name, own_values(cell, review),
          {"slew": grid_coordinates(cell.slews), "load": grid_coordinates(cell.loads)})


def written_coordinates(fresh_root: Group, cell_name: str) -> dict:
    """axis -> (value, description) of every index of every timing table of a cell in the fresh library."""
    cell = fresh_root.group("cell", cell_name)
    if cell is None:
        raise ValidationError(f"fresh library: no cell {cell_name}, so its written grids cannot be checked")
    found = {"slew": [], "load": []}
    tables = 0
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            label = f"pin {pin.args[0] if pin.args else '?'} from {timing.attr('related_pin')}"
            if timing.attr("when") is not None:
                label += f" when {timing.attr('when')}"
            for table in timing.groups():
                if not table.is_table:
                    continue
                where = f"fresh {cell_name} {label} {table.kind}"
                try:
                    axes = scale.table_axes(table, where)
                except LibertyError as error:
                    raise ValidationError(str(error)) from None
                if len(axes) != 2:
                    raise ValidationError(f"{where}: a table of {len(axes)} indices, so its grid cannot be checked")
                tables += 1
                for axis, index in zip(("slew", "load"), axes):
                    found[axis] += [(value, f"a written {axis} of {where}") for value in index]
    if not tables:
        raise ValidationError(f"fresh library: {cell_name} holds no timing table, so its written grids cannot be "
                              "checked")
    return found


def pair_coordinates(shifts, cell_name: str) -> dict:
    """axis -> (value, description) of every coordinate of a cell's pair grids."""
    edges = getattr(shifts, "edges", None)
    if not isinstance(edges, dict):
        raise ValidationError("no shift tables, so the pair grids cannot be checked")
    found = {"slew": [], "load": []}
    for key, edge in edges.items():
        if edge.cell != cell_name:
            continue
        where = f"the pair grid of {' '.join(str(part) for part in key[1:])}"
        found["slew"] += [(value, f"a slew of {where}") for value in edge.slews]
        found["load"] += [(value, f"a load of {where}") for value in edge.loads]
    return found


def check_grids(validation: "Validation", fresh_root: Group, shifts):
    """After the run: no slew or load of the validation may be a coordinate of a written or a pair grid."""
    if not validation.plans:
        raise ValidationError("no cell to validate, so the grids cannot be checked")
    for name, plan in validation.plans.items():
        values = own_values(plan.cell, validation.review)
        clash(name, values, written_coordinates(fresh_root, name))
        clash(name, values, pair_coordinates(shifts, name))


def level_of_corner(corner: str) -> float:
    found = CORNER.fullmatch(corner or "")
    if found is None:
        raise ValidationError(f"corner {corner!r} is not an aged corner (bti_<level>mV)")
    level = float(found.group(1) + ("." + found.group(2) if found.group(2) else ""))
    if stress.corner_name(level) != corner:
        raise ValidationError(f"corner {corner!r} does not name its level as the libraries do")
    return level


def scaled_number(text: str, unit: float) -> float:
    return float(text.replace("p", ".")) * unit


@dataclass(frozen=True)
class ReviewPoint:
    key: str
    cell: str
    bits: str
    pin: str
    edge: str
    slew: float  # ns
    load: float  # pF


def review_points(path: Path) -> list:
    """The quill:point rows of a pending list, each a point that missed in a review."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValidationError(f"{path}: cannot read the review points ({error})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        key = line.split(" ", 1)[0]
        if not key.startswith("quill:point:"):
            continue
        match = REVIEW_KEY.fullmatch(key)
        if match is None:
            raise ValidationError(f"{path}:{number}: cannot read the point of {key}")
        found.append(ReviewPoint(key, KIT_PREFIX + match["cell"], match["bits"], match["pin"],
                                 "cell_" + match["edge"], scaled_number(match["slew"], 1e-3),
                                 scaled_number(match["load"], 1e-3)))
    return found


# judging one point
@dataclass
class Bound:
    table_ps: float
    direct_ps: float
    error_ps: float
    bound_ps: float

    @property
    def ratio(self) -> float:
        return self.error_ps / self.bound_ps


def bound(table_ns: float, direct_ns: float) -> Bound:
    """A table value against its direct run: 5 % or 2 ps, whichever is larger."""
    checked(table_ns, direct_ns)
    table_ps, direct_ps = table_ns * 1000, direct_ns * 1000
    return Bound(table_ps, direct_ps, abs(table_ps - direct_ps), max(SHARE * abs(direct_ps), SECONDS_PS))


@dataclass
class Aging:
    table_pct: float | None
    direct_pct: float | None
    error_pp: float | None  # None under the floor; inf where the tables give no %aging
    r_ps: float
    floor_ps: float
    parts: dict = field(default_factory=dict)  # shift, grid and measurement, in pp

    @property
    def judged(self) -> bool:
        return self.error_pp is not None


def checked(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValidationError("a validation value is missing or not a number")


def aging(fresh_table: float, aged_table: float, fresh: float, aged: float, fresh_half: float,
          aged_half: float, interpolated_shift: float | None = None) -> Aging:
    """%aging read from the tables against the direct runs, in ns, where the fresh delay reaches the floor.

    r is the difference of the shift between the deck's step and half of it,
    and the floor is 1000 r. The interpolated shift, where given, splits the
    error into the shift's and the written grid's parts.
    """
    checked(fresh_table, aged_table, fresh, aged, fresh_half, aged_half)
    shift = aged - fresh
    r = factors.repeatability(shift, aged_half - fresh_half)
    floor = factors.FLOOR_REPEATS * r
    direct_pct = 100.0 * shift / fresh if fresh > 0 else None
    table_pct = 100.0 * (aged_table - fresh_table) / fresh_table if fresh_table > 0 else None
    found = Aging(table_pct, direct_pct, None, r * 1000, floor * 1000)
    if not (fresh > 0 and fresh >= floor):
        return found
    found.error_pp = math.inf if table_pct is None else abs(table_pct - direct_pct)
    found.parts["measurement"] = 100.0 * 2 * r / fresh
    if interpolated_shift is not None:
        checked(interpolated_shift)
        found.parts["shift"] = 100.0 * (interpolated_shift - shift) / fresh
        if table_pct is not None:
            found.parts["grid"] = table_pct - 100.0 * interpolated_shift / fresh
    return found


# reading the written tables
def read_table(table: Group, slew: float, load: float, where: str) -> float:
    """A table's value at a point as OpenSTA reads it: bilinear on its grid, never past its edges."""
    try:
        axes = scale.table_axes(table, where)
        values = table.values()
    except LibertyError as error:
        raise ValidationError(f"{where}: {error}") from None
    if len(axes) != 2:
        raise ValidationError(f"{where}: a table of {len(axes)} indices, not slew by load")
    value, outside = scale.interpolate(axes, values, (slew, load))
    if outside:
        raise ValidationError(f"{where}: slew {slew:g} ns, load {load:g} pF lies outside the table")
    return value


def check_template(root: Group, table: Group, where: str):
    template = root.group("lu_table_template", table.args[0] if table.args else None)
    if template is None:
        raise ValidationError(f"{where}: the template {table.args} is not in the library")
    wanted = ("input_net_transition", "total_output_net_capacitance")
    found = tuple(str(template.attr(f"variable_{number}")) for number in (1, 2))
    if found != wanted:
        raise ValidationError(f"{where}: template variables {found}, not {wanted}")


def timing_group(root: Group, cell: str, arc, where: str) -> Group:
    group = root.group("cell", cell)
    if group is None:
        raise ValidationError(f"{where}: no cell {cell}")
    for pin in group.groups("pin"):
        if pin.args[0] != arc.output:
            continue
        for timing in pin.groups("timing"):
            if timing.attr("related_pin") == arc.related_pin and timing.attr("when") == arc.when:
                return timing
    return None


def table_values(root: Group, cell: str, arc, edge: str, slew: float, load: float, where: str) -> dict:
    """The delay and transition of one arc edge at a point, in ns, or None where the group is left out."""
    timing = timing_group(root, cell, arc, where)
    if timing is None:
        return None
    found = {}
    for name in (edge, factors.EDGES[edge]):
        table = timing.group(name)
        if table is None:
            raise ValidationError(f"{where}: no {name} table")
        check_template(root, table, f"{where} {name}")
        found[name] = read_table(table, slew, load, f"{where} {name}")
    return found


# the plan
@dataclass(frozen=True)
class Target:
    """One arc edge of one vector's tables, judged at one level and point."""
    cell: str
    bits: str
    run: str | None  # the shared run, None for a vector with no stressed device
    arc: int
    edge: str
    level_mv: float
    kind: str
    slew: float
    load: float
    key: str = ""  # the pending row of a review point
    phase: str = "set"  # the sessions that run it, whose dvth 0 values it takes


@dataclass
class CellPlan:
    cell: object
    arcs: list
    runs: dict                 # run name -> stress.SharedRun
    run_of: dict               # bits -> run name or None
    targets: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.cell.name


def cell_plan(cell, stressed: dict) -> CellPlan:
    runs, _ = stress.shared_runs(cell.name, stressed)
    run_of = {bits: None for bits in stressed}
    run_of.update({bits: run.name for run in runs for bits in run.vectors})
    return CellPlan(cell, ch.cell_arcs(cell), {run.name: run for run in runs}, run_of)


def grid_points(cell) -> list:
    return [(slew, load) for slew in validation_values(cell.slews) for load in validation_values(cell.loads)]


def every_vector_targets(plan: CellPlan, levels) -> list:
    return [Target(plan.name, bits, run, index, edge, level, SET, slew, load)
            for bits, run in plan.run_of.items() for index in range(len(plan.arcs)) for edge in factors.EDGES
            for level in levels for slew, load in grid_points(plan.cell)]


def chosen_targets(plan: CellPlan, choices: list, level: float, kind: str, phase: str) -> list:
    """The nine points of each arc edge's worst vector at a level (worst.Choice of the cell)."""
    index_of = {(arc.output, arc.related_pin, arc.when): index for index, arc in enumerate(plan.arcs)}
    found = []
    for choice in choices:
        if choice.cell != plan.name:
            continue
        if choice.timing not in index_of or choice.vector not in plan.run_of:
            raise ValidationError(f"{plan.name}: the worst vector {choice.vector} of {choice.label} is not one "
                                  "of the cell's arcs and vectors")
        found += [Target(plan.name, choice.vector, plan.run_of[choice.vector], index_of[choice.timing],
                         choice.edge, level, kind, slew, load, phase=phase) for slew, load in grid_points(plan.cell)]
    return found


def review_targets(plan: CellPlan, points: list) -> list:
    found = []
    for point in points:
        if point.cell != plan.name:
            continue
        if point.bits not in plan.run_of:
            raise ValidationError(f"{point.key}: {point.bits} is not a vector of {plan.name}")
        arcs = [index for index, arc in enumerate(plan.arcs) if arc.related_pin == point.pin]
        if not arcs:
            raise ValidationError(f"{point.key}: {plan.name} has no arc from pin {point.pin}")
        for kit_values, value, axis in ((plan.cell.slews, point.slew, "slew"), (plan.cell.loads, point.load, "load")):
            if not kit_values[0] < value < kit_values[-1]:
                raise ValidationError(f"{point.key}: the {axis} lies outside the kit's grid")
        found += [Target(plan.name, point.bits, plan.run_of[point.bits], index, point.edge, level, REVIEW,
                         point.slew, point.load, point.key) for index in arcs for level in REVIEW_LEVELS_MV]
    return found


def settings_of(target: Target) -> list:
    """(level, step) of the four values a target needs: dvth 0 and its level, each at both steps."""
    steps = (1.0, HALF_STEP)
    if target.run is None:
        return [(0.0, step) for step in steps]
    return [(0.0, step) for step in steps] + [(target.level_mv, step) for step in steps]


def session_run(plan: CellPlan, target: Target) -> str | None:
    """A vector with no stressed device takes its dvth 0 values from the cell's first shared run."""
    if target.run is not None or not plan.runs:
        return target.run
    return next(iter(plan.runs))


def sessions(plan: CellPlan, targets: list, netlist: Path, phase: str) -> list:
    """One session a shared run, over every value its targets need; each point runs at dvth 0 there too."""
    wanted = {}
    for target in targets:
        if target.phase != phase:
            raise ValidationError(f"{plan.name}: a target of the {target.phase} sessions among the {phase} sessions")
        run = session_run(plan, target)
        points = wanted.setdefault(run, set())
        for level, step in settings_of(target):
            points.add((level, step, target.arc, target.slew, target.load))
    found = []
    sources = [device.name for device in plan.cell.subcircuit.devices]
    for run, points in wanted.items():
        settings = sorted({(level, step) for level, step, *_ in points}, key=lambda item: (item[0], -item[1]))
        place = {setting: position for position, setting in enumerate(settings)}
        variants = [variant(plan, run, level, step) for level, step in settings]
        ordered = sorted(points, key=lambda point: (place[point[:2]], point[2], point[3], point[4]))
        label = (run or f"{plan.name}__unstressed") + f"__validation_{phase}"
        session = ch.point_session(label, plan.cell.subcircuit.name, netlist, plan.cell, plan.arcs,
                                   [(place[point[:2]], *point[2:]) for point in ordered], variants, sources)
        session.settings = settings
        session.run = run
        session.phase = phase
        found.append(session)
    return found


def variant(plan: CellPlan, run: str | None, level: float, step: float) -> ch.Variant:
    suffix = "" if step == 1.0 else "__half_step"
    if level == 0.0 or run is None:
        return ch.Variant(f"{run or plan.name}__0mV{suffix}", (), step)
    return ch.Variant(f"{run}__{stress.corner_name(level)}{suffix}",
                      stress.run_shifts(plan.runs[run], level / 1000), step)


class Store:
    """Direct values of the validation sessions by (phase, run, level, step, arc, slew, load).

    A target reads the dvth 0 values of its own phase's session, so each
    shift is formed within one session.
    """

    def __init__(self, header):
        self.header = header
        self.values = {}

    def take(self, measured: list):
        for result in measured:
            if result.error:
                raise ValidationError(f"{result.session.name}: {result.error}")
            settings = result.session.settings
            for _, position, index, slew, load in result.session.points:
                level, step = settings[position]
                self.values[(result.session.phase, result.session.run, level, step, index, slew, load)] = \
                    result.value(index, slew, load, position)

    def value(self, plan: CellPlan, target: Target, level: float, step: float, table: str) -> float:
        arc = plan.arcs[target.arc]
        point = self.values.get((target.phase, session_run(plan, target), level, step, target.arc, target.slew,
                                 target.load))
        field_name = {name: field for field, name in arc.tables_for().items()}[table]
        where = (f"{plan.name} vector {target.bits} {arc.key} {table} at slew {target.slew:.4g} ns, load "
                 f"{target.load:.4g} pF, {level:g} mV, {'half' if step != 1.0 else 'deck'} step")
        if point is None:
            raise ValidationError(f"{where}: no direct run")
        if field_name in point.failed or field_name not in point.values:
            raise ValidationError(f"{where}: the direct run failed ({field_name})")
        value = point.values[field_name]
        if field_name.startswith("t"):
            value /= self.header.slew_derate
        return value * 1e9


# judging a target
def judge(plan: CellPlan, target: Target, store: Store, fresh_root: Group, table_root: Group,
          table_cell: str, interpolated: dict | None = None) -> dict:
    """One target's record: delay and transition against the direct aged run, and %aging.

    table_root holds the judged tables under table_cell (a vector library's
    variant or an aged library's cell); interpolated maps each table to the
    interpolated shift at the point in ns, where the run has it.
    """
    arc = plan.arcs[target.arc]
    where = f"{table_cell} {arc.key} {target.edge} at {target.level_mv:g} mV"
    tables = table_values(table_root, table_cell, arc, target.edge, target.slew, target.load, where)
    if tables is None:
        return None
    fresh_tables = table_values(fresh_root, plan.name, arc, target.edge, target.slew, target.load,
                                f"fresh {plan.name} {arc.key}")
    if fresh_tables is None:
        raise ValidationError(f"fresh {plan.name}: no timing group {arc.key}")
    aged_level = 0.0 if target.run is None else target.level_mv
    record = {"cell": plan.name, "vector": target.bits, "run": target.run, "arc": arc.key, "edge": target.edge,
              "level_mv": target.level_mv, "kind": target.kind, "slew": target.slew, "load": target.load}
    if target.key:
        record["key"] = target.key
    ratios = []
    for table in (target.edge, factors.EDGES[target.edge]):
        values = {(level, step): store.value(plan, target, level, step, table)
                  for level in (0.0, aged_level) for step in (1.0, HALF_STEP)}
        judged = bound(tables[table], values[(aged_level, 1.0)])
        ratios.append(judged.ratio)
        record[table] = {"table_ps": judged.table_ps, "direct_ps": judged.direct_ps,
                         "fresh_table_ps": fresh_tables[table] * 1000, "fresh_direct_ps": values[(0.0, 1.0)] * 1000,
                         "error_ps": judged.error_ps, "bound_ps": judged.bound_ps, "ratio": judged.ratio}
        if table == target.edge:
            shift = None if interpolated is None else interpolated[table]
            found = aging(fresh_tables[table], tables[table], values[(0.0, 1.0)], values[(aged_level, 1.0)],
                          values[(0.0, HALF_STEP)], values[(aged_level, HALF_STEP)], shift)
            record["aging"] = {"table_pct": found.table_pct, "direct_pct": found.direct_pct,
                               "error_pp": found.error_pp, "r_ps": found.r_ps, "floor_ps": found.floor_ps,
                               "parts": found.parts}
            if shift is not None:
                record["aging"]["interpolated_shift_ps"] = shift * 1000
    record["ratio"] = max(ratios)
    error = record["aging"]["error_pp"]
    record["met"] = record["ratio"] <= 1.0 and (error is None or error <= AGING_PP)
    return record


def worst_of(records: list) -> dict:
    """The largest bound ratio and the largest %aging error above the floor, with where each was read."""
    if not records:
        raise ValidationError("no point was judged")
    by_ratio = max(records, key=lambda record: (record["ratio"], place(record)))
    aged = [record for record in records if record["aging"]["error_pp"] is not None]
    by_aging = max(aged, key=lambda record: (record["aging"]["error_pp"], place(record))) if aged else None
    return {"ratio": by_ratio["ratio"], "ratio_at": by_ratio,
            "aging_pp": None if by_aging is None else by_aging["aging"]["error_pp"], "aging_at": by_aging,
            "judged_aging": len(aged), "points": len(records)}


def place(record: dict) -> tuple:
    """A fixed order among equal figures, so the same records give the same worst point."""
    return (record["cell"], record["vector"], record["arc"], record["edge"], record["level_mv"], record["slew"],
            record["load"])


def interpolated_shifts(shifts, plan: CellPlan, target: Target) -> dict | None:
    """The shift at a target's point as the vector library was written: PCHIP on the pair grid, linear in dVth."""
    if target.run is None:
        return {table: 0.0 for table in (target.edge, factors.EDGES[target.edge])}
    found = shifts.edges.get((plan.name, target.run, plan.arcs[target.arc].key, target.edge))
    if found is None:
        return None
    interpolate = factors.interpolant(factors.INTERPOLANT)
    return {table: interpolate(found.slews, found.loads, found.at(target.level_mv, table), [target.slew],
                               [target.load])[0][0]
            for table in (target.edge, factors.EDGES[target.edge])}


# the aged bench
def chosen_vectors(timing: Group, level_mv: float, where: str) -> dict:
    """edge -> vector bits from the comment that the aged library writes in each timing group."""
    text = str(timing.attr("comment") or "")
    if not text.startswith(f"worst vectors at {level_mv:g} mV"):
        raise ValidationError(f"{where}: no comment naming the worst vectors at {level_mv:g} mV")
    found = dict(re.findall(r"\b(cell_rise|cell_fall) v([01]+) ", text))
    if set(found) != set(factors.EDGES):
        raise ValidationError(f"{where}: the comment names the worst vector of {sorted(found) or 'no edge'}")
    return found


def aged_choices(aged_root: Group, plan: CellPlan, level_mv: float) -> list:
    cell = aged_root.group("cell", plan.name)
    if cell is None:
        raise ValidationError(f"the aged library at {level_mv:g} mV has no cell {plan.name}")
    choices = []
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            key = worst.timing_key(pin, timing)
            where = f"{plan.name} {worst.timing_label(key)}"
            for edge, bits in chosen_vectors(timing, level_mv, where).items():
                choices.append(worst.Choice(plan.name, key, edge, bits, 0.0))
    if not choices:
        raise ValidationError(f"the aged library at {level_mv:g} mV holds no timing group of {plan.name}")
    return choices


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise ValidationError(f"${name} is not set; signoff sets it for a bench's command")
    return value


def read_library(path: Path, what: str) -> Group:
    try:
        return parse_file(path).root
    except (LibertyError, OSError) as error:
        raise ValidationError(f"{what} {path}: {error}") from None


def bench(kit, build: Path, cell_name: str, log=None) -> dict:
    """The aged library of one cell at signoff's corner against direct aged runs from signoff's own header and netlist.

    Each arc edge's worst vector, as the library's comments name it, runs at
    the nine validation points at dvth 0 and the corner's level, each at the
    deck's step and at half of it.
    """
    corner = environment("SIGNOFF_CORNER")
    level = level_of_corner(corner)
    header_path, netlist_path = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    header = kit.header()
    for name, value in (("SIGNOFF_VDD", header.voltage), ("SIGNOFF_TEMP", header.temperature)):
        if not math.isclose(float(environment(name)), value, abs_tol=1e-9):
            raise ValidationError(f"${name} is {os.environ[name]}, while the library was made at {value:g}")

    summary_path = Path(build) / "summary.json"
    try:
        stressed = json.loads(summary_path.read_text())["stressed"][cell_name]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValidationError(f"{summary_path}: no stressed sets of {cell_name} ({error})") from None
    cell = kit.cell(cell_name)
    plan = cell_plan(cell, {bits: SimpleNamespace(stressed=list(devices)) for bits, devices in stressed.items()})

    aged_path = Path(build) / "lib" / "aged" / f"{worst.aged_name(kit.liberty().args[0], level)}.lib"
    aged_root = read_library(aged_path, "aged library")
    fresh_root = read_library(Path(build) / "lib" / "fresh" / "tt.lib", "fresh library")
    targets = chosen_targets(plan, aged_choices(aged_root, plan, level), level, AGED, "bench")

    try:
        subcircuit = read_subcircuit(netlist_path.read_text(), cell.subcircuit.name)
    except (OSError, KitError) as error:
        raise ValidationError(f"{netlist_path}: {error}") from None
    if [device.name for device in subcircuit.devices] != [device.name for device in cell.subcircuit.devices]:
        raise ValidationError(f"{netlist_path}: the devices of {cell_name} differ from the kit's")
    netlist = folder / f"{cell_name}.shifted.sp"
    netlist.write_text(stress.shifted_subcircuit(subcircuit, cell.subcircuit.name, {}))
    cell.subcircuit = subcircuit
    found = sessions(plan, targets, netlist, "bench")
    for session in found:
        session.models = f'.include "{header_path.resolve()}"'
    measured = ch.run_tasks([ch.FixedSessions("bench", found, folder / "runs")], kit, header, 1,
                            log or (lambda text: print(text, file=sys.stderr)))
    store = Store(header)
    store.take(measured[0])
    records = [judge(plan, target, store, fresh_root, aged_root, plan.name) for target in targets]
    if any(record is None for record in records):
        raise ValidationError(f"{aged_path}: a timing group named by its own comment is missing")
    return worst_of(records)


# the run's validation
@dataclass
class Validation:
    set_name: str
    every: tuple
    worst_levels: tuple
    plans: dict                 # cell name -> CellPlan
    folder: Path
    review: list = field(default_factory=list)   # ReviewPoint of this run's cells
    unrun: list = field(default_factory=list)    # ReviewPoint of other cells
    first: list = field(default_factory=list)    # sessions of every vector and the review points
    second: list = field(default_factory=list)   # sessions of the worst vectors
    targets: list = field(default_factory=list)
    classes: list = field(default_factory=list)  # runclass.RunClass of the run's cells


def prepare(kit, names: list, stressed: dict, cell_set: cellsets.CellSet, points: list, folder: Path,
            classes: list = ()) -> Validation:
    """The first phase's sessions: every vector at the set's every-vector levels, and the review points."""
    found = Validation(cell_set.name, cell_set.every_vector_mv, cell_set.worst_vector_mv, {}, Path(folder),
                       classes=list(classes))
    found.review = [point for point in points if point.cell in names]
    found.unrun = [point for point in points if point.cell not in names]
    for name in names:
        check_free(kit.cell(name), found.review)

    netlists = found.folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = kit.cell(name)
        plan = found.plans[name] = cell_plan(cell, stressed[name])
        netlist = netlists / f"{name}.sp"
        netlist.write_text(stress.shifted_subcircuit(cell.subcircuit, cell.subcircuit.name, {}))
        targets = every_vector_targets(plan, found.every) + review_targets(plan, found.review)
        found.targets += targets
        found.first += sessions(plan, targets, netlist, "set")
    return found


def second_phase(validation: Validation, kit, fresh_root: Group, vector_roots: dict) -> list:
    """Sessions of each arc edge's worst vector at the levels that judge only the worst."""
    grids = {name: worst.selection_grid(plan.cell) for name, plan in validation.plans.items()}
    targets = []
    for level in validation.worst_levels:
        try:
            selection = worst.choose(fresh_root, vector_roots[level], grids, level)
        except worst.WorstError as error:
            raise ValidationError(f"worst vectors at {level:g} mV: {error}") from None
        for plan in validation.plans.values():
            targets += chosen_targets(plan, selection.choices, level, AGED, "worst")
    validation.targets += targets
    netlists = validation.folder / "netlists"
    validation.second = []
    for name, plan in validation.plans.items():
        mine = [target for target in targets if target.cell == name]
        if mine:
            validation.second += sessions(plan, mine, netlists / f"{name}.sp", "worst")
    return validation.second


def judge_run(validation: Validation, header, measured: list, fresh_root: Group, vector_roots: dict,
              shifts) -> list:
    """A record for every target; a target whose timing group its vector library already left out has none."""
    store = Store(header)
    for results in measured:
        store.take(results)
    records = []
    for target in validation.targets:
        plan = validation.plans[target.cell]
        record = judge(plan, target, store, fresh_root, vector_roots[target.level_mv],
                       stress.variant_name(target.cell, target.bits), interpolated_shifts(shifts, plan, target))
        if record is None:
            record = {"cell": target.cell, "vector": target.bits, "arc": plan.arcs[target.arc].key,
                      "edge": target.edge, "level_mv": target.level_mv, "kind": target.kind, "left_out": True}
        records.append(record)
    return records


def missed_records(records: list) -> dict:
    """(cell, vector, arc key) -> its worst missed record, over the fixed set, the worst vectors and the
    review points, since a review point that misses shows a model that misses as a fixed point does."""
    found = {}
    for record in records:
        if record.get("left_out") or record["met"]:
            continue
        key = (record["cell"], record["vector"], record["arc"])
        if key not in found or severity(record) > severity(found[key]):
            found[key] = record
    return found


def class_rule_misses(records: list, classes=()) -> list:
    """Members that miss where their run class's representative was judged and met, with the devices taken as off."""
    missed = missed_records(records)
    judged = {(record["cell"], record["vector"], record["arc"]) for record in records if not record.get("left_out")}
    index = runclass.Index(classes)
    found = []
    for (cell, bits, arc), record in sorted(missed.items()):
        entry = index.get(cell, arc, record.get("run"))
        if entry is None or record["run"] == entry.representative:
            continue
        own = [(cell, vector, arc) for vector in entry.vectors_of(entry.representative)]
        if any(key in judged for key in own) and not any(key in missed for key in own):
            found.append({"cell": cell, "vector": bits, "arc": arc, "run": record["run"],
                          "representative": entry.representative, "off": list(entry.off)})
    return found


def misses(records: list, classes=()) -> dict:
    """(cell, vector, arc key) -> the reason its timing group is left out.

    A miss leaves out every vector of its run class with it, since they share
    one table, and a member that misses where its representative meets is
    named as a miss of the class rule.
    """
    missed = missed_records(records)
    found = {key: miss_text(record) for key, record in missed.items()}
    for entry in class_rule_misses(records, classes):
        key = (entry["cell"], entry["vector"], entry["arc"])
        found[key] = (f"miss of the class rule of {entry['representative']}, which met (taken as off: "
                      f"{', '.join(entry['off']) or 'no device'}): {found[key]}")
    index = runclass.Index(classes)
    for (cell, bits, arc), record in sorted(missed.items()):
        entry = index.get(cell, arc, record.get("run"))
        if entry is None:
            continue
        for _, vector in index.members(cell, arc, record["run"]):
            if (cell, vector, arc) not in found:
                found[(cell, vector, arc)] = (f"run class of {entry.representative}, whose vector {bits} missed: "
                                              f"{miss_text(record)}")
    return found


def severity(record: dict) -> tuple:
    error = record["aging"]["error_pp"]
    return (max(record["ratio"], 0.0 if error is None else error / AGING_PP),) + place(record)


def miss_text(record: dict) -> str:
    error = record["aging"]["error_pp"]
    aging = "under its floor" if error is None else f"{error:.3f} pp off in %aging"
    source = f"review point {record['key']}" if record["kind"] == REVIEW else "validation"
    return (f"{source}: {record['edge']} at {record['level_mv']:g} mV, slew {record['slew']:.4g} ns, load "
            f"{record['load']:.4g} pF, bound ratio {record['ratio']:.3f}, {aging} (bound 1 and {AGING_PP:g} pp)")


def summary(validation: Validation, records: list) -> dict:
    """The worst point per cell and level, the floors, and the review points, for build/validation.json."""
    judged = [record for record in records if not record.get("left_out")]
    cells = {}
    for name in validation.plans:
        for level in CHECKED_LEVELS_MV:
            mine = [record for record in judged if record["cell"] == name and record["level_mv"] == level
                    and record["kind"] != REVIEW]
            if not mine:
                continue
            worst_found = worst_of(mine)
            floors = [record["aging"]["floor_ps"] for record in mine]
            cells.setdefault(name, {})[f"{level:g}"] = {
                "points": len(mine), "judged_aging": worst_found["judged_aging"],
                "under_floor": sum(record["aging"]["error_pp"] is None for record in mine),
                "vectors": len({record["vector"] for record in mine}),
                "kinds": sorted({record["kind"] for record in mine}),
                "worst_ratio": worst_found["ratio"], "worst_ratio_at": worst_found["ratio_at"],
                "worst_aging_pp": worst_found["aging_pp"], "worst_aging_at": worst_found["aging_at"],
                "floor_ps": [min(floors), max(floors)],
                "missed": sum(not record["met"] for record in mine)}
    review = {}
    for point in validation.review:
        mine = [record for record in judged if record.get("key") == point.key]
        review[point.key] = {"met": bool(mine) and all(record["met"] for record in mine),
                             "records": mine}
    return {"set": validation.set_name, "every_vector_mv": list(validation.every),
            "worst_vector_mv": list(validation.worst_levels),
            "bounds": {"share": SHARE, "seconds_ps": SECONDS_PS, "aging_pp": AGING_PP, "split_pp": SPLIT_PP,
                       "floor_repeats": factors.FLOOR_REPEATS},
            "targets": len(validation.targets), "judged": len(judged),
            "left_out": len(records) - len(judged),
            "cells": cells, "review": review, "review_not_run": [point.key for point in validation.unrun],
            "missed": [{"cell": cell, "vector": bits, "arc": arc, "reason": reason}
                       for (cell, bits, arc), reason in sorted(misses(records, validation.classes).items())],
            "class_rule": class_rule_misses(records, validation.classes)}


# the gate on a build
def load_report(build: Path) -> dict:
    path = Path(build) / "validation.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValidationError(f"{path}: no validation to read ({error})") from None
    if not isinstance(report, dict) or "run" not in report:
        raise ValidationError(f"{path}: not a validation report")
    return report


def pending_keys(path: Path) -> set:
    try:
        return {line.split(" ", 1)[0] for line in Path(path).read_text().splitlines() if line.strip()}
    except OSError as error:
        raise ValidationError(f"{path}: cannot read the pending list ({error})") from None


def check(build: Path, pending_path: Path) -> tuple[bool, list]:
    """The fixed set on a build: every point met, or its timing group left out of every written library.

    A review point's row must stand while its point misses and go once it is
    met, and every review row of the set's cells must have been run.
    """
    report = load_report(build)
    if not report["run"]:
        return False, [f"the validation was not run: {report.get('reason', 'no reason given')}"]
    try:
        cells, missed, review = report["cells"], report["missed"], report["review"]
        not_run = report["review_not_run"]
        every, worst_levels = report["every_vector_mv"], report["worst_vector_mv"]
    except KeyError as error:
        raise ValidationError(f"{Path(build) / 'validation.json'}: no section {error}") from None
    lines, failed = [], False
    if not cells:
        return False, ["no cell was judged"]
    for name, levels in sorted(cells.items()):
        wanted = {f"{level:g}" for level in every + worst_levels}
        if set(levels) != wanted:
            lines.append(f"{name}: judged at {sorted(levels)} mV, not at every level {sorted(wanted)}")
            failed = True
        for level, entry in sorted(levels.items(), key=lambda item: float(item[0])):
            aging = entry["worst_aging_pp"]
            lines.append(f"{name} at {level} mV: {entry['points']} points of {entry['vectors']} vectors, worst "
                         f"bound ratio {entry['worst_ratio']:.3f}, worst %aging error "
                         + ("none above the floor" if aging is None else f"{aging:.3f} pp")
                         + f", {entry['missed']} missed")
            if aging is None:
                lines.append(f"  {name} at {level} mV: no point reached its floor, so %aging was not judged")
                failed = True
    omitted = omitted_rows(Path(build) / "omitted.txt")

    def left_out(cell: str, vector: str, arc: str) -> bool:
        variant = stress.variant_name(cell, vector)
        return any(name == variant and key.split("@")[0] == arc for name, key in omitted)

    for entry in missed:
        variant = stress.variant_name(entry["cell"], entry["vector"])
        if not left_out(entry["cell"], entry["vector"], entry["arc"]):
            lines.append(f"missed and still written: {variant} {entry['arc']}: {entry['reason']}")
            failed = True
        else:
            lines.append(f"missed and left out: {variant} {entry['arc']}: {entry['reason']}")
    # a review point's own records, so that a miss the missed list lacks is caught as well
    for key, entry in sorted(review.items()):
        for record in entry.get("records", []):
            try:
                state = record["met"], record["cell"], record["vector"], record["arc"]
            except (KeyError, TypeError):
                raise ValidationError(f"{Path(build) / 'validation.json'}: a record of review point {key} "
                                      "cannot be read") from None
            if not state[0] and not left_out(*state[1:]):
                lines.append(f"review point {key} missed and its timing group is still written: "
                             f"{stress.variant_name(state[1], state[2])} {state[3]} at {record.get('level_mv')} mV")
                failed = True
    keys = pending_keys(pending_path)
    listed = {key for key in keys if key.startswith("quill:point:")}
    for key, entry in sorted(review.items()):
        if entry["met"] and key in listed:
            lines.append(f"review point met, so its row must leave the pending list: {key}")
            failed = True
        elif not entry["met"] and key not in listed:
            lines.append(f"review point missed and not on the pending list: {key}")
            failed = True
        else:
            lines.append(f"review point {key}: {'met' if entry['met'] else 'missed, and listed'}")
    for key in sorted(listed - set(review) - set(not_run)):
        lines.append(f"review row not run by this validation: {key}")
        failed = True
    for key in sorted(set(not_run)):
        lines.append(f"review point {key}: its cell is not in this set")
    return not failed, lines


def omitted_rows(path: Path) -> list:
    try:
        text = path.read_text()
    except OSError as error:
        raise ValidationError(f"{path}: cannot read the omitted timing groups ({error})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split(" ", 2)
        if len(parts) < 3:
            raise ValidationError(f"{path}:{number}: cannot read {line!r}")
        rows.append((parts[0], parts[1]))
    return rows
