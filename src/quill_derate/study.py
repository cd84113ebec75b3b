import time
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import characterize as ch
from . import factors, stress
from .flow import FlowError, shift_grid

# the first grid, and the order in which interpolants are kept on a tie
START_POSITIONS = [1.0, 3.0, 5.0, 7.0]
ORDER = ("pchip", "pchip_over_slew", "bilinear")
JUDGED_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
HALF_STEP = 0.5


class StudyError(FlowError):
    pass


@dataclass
class HeldOut:
    cell: str
    run: str
    arc: str
    table: str
    slew: float
    load: float
    fresh: float
    shift: float
    shift_half_step: float
    judged: dict  # interpolant -> factors.Judged

    @property
    def r(self) -> float:
        return factors.repeatability(self.shift, self.shift_half_step)


@dataclass
class Round:
    positions: dict
    points: list           # HeldOut of this grid
    added: tuple | None = None  # (axis, position, why)
    simulated: int = 0     # points simulated for this round
    seconds: float = 0.0

    def worst(self, name: str) -> HeldOut:
        return max(self.points, key=lambda point: point.judged[name].ratio)

    def misses(self, name: str) -> list:
        return [point for point in self.points if not point.judged[name].passed]


@dataclass
class StudyResult:
    rounds: list = field(default_factory=list)
    chosen: str | None = None
    cells: dict = field(default_factory=dict)  # cell -> (kit slews, kit loads)
    runs: dict = field(default_factory=dict)   # cell -> shared runs
    level_mv: float = 51.5
    workers: int = 1

    @property
    def final(self) -> Round:
        return self.rounds[-1]


def held_out_values(values: list) -> list:
    """One point in every interval, at its geometric one-third."""
    return [factors.one_third(low, high) for low, high in zip(values, values[1:])]


def unjudged_intervals(values: list, held_out: list) -> list:
    """Intervals of a grid axis that hold no held-out value strictly inside."""
    return [(low, high) for low, high in zip(values, values[1:])
            if not any(low < value < high for value in held_out)]


def kept_held_out(kit_values: list, values: list) -> list:
    """The held-out values of an axis, less any that would sit at a validation point."""
    return [value for value in held_out_values(values)
            if not factors.is_validation_position(factors.value_position(kit_values, value))]


def choose_axis(slews: list, loads: list, rows, slew: float, load: float) -> str:
    """The axis in which PCHIP and linear interpolation disagree most around a point.

    Their gap measures the curvature the grid does not resolve, so the
    position is added in that axis; slew wins a tie.
    """
    values = np.asarray(rows, dtype=float)
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    slew_gap = max(abs(PchipInterpolator(slews, values[:, column])(slew)
                       - np.interp(slew, slews, values[:, column])) for column in (j, j + 1))
    load_gap = max(abs(PchipInterpolator(loads, values[row, :])(load)
                       - np.interp(load, loads, values[row, :])) for row in (i, i + 1))
    return "slews" if slew_gap >= load_gap else "loads"


def passing(round_: Round) -> list:
    return [name for name in ORDER if all(point.judged[name].passed for point in round_.points)]


class Study:
    """The direct-run grid study at one level on the ci cells."""

    def __init__(self, flow, names: list, stressed: dict, level_mv: float = 51.5, limit: int = 16):
        self.flow = flow
        self.level = level_mv
        self.limit = limit
        self.store = {}  # (session key, step, variant, arc, slew, load) -> runner.Point
        self.cells = {}
        folder = flow.runs("study") / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        for name in names:
            cell = flow.kit.cell(name)
            netlist = folder / f"{name}.sp"
            netlist.write_text(stress.shifted_subcircuit(cell.subcircuit, name, {}))
            runs, _ = stress.shared_runs(name, stressed[name])
            if not runs:
                raise StudyError(f"{name}: no vector stresses a device, so the study has nothing to judge")
            self.cells[name] = (cell, ch.cell_arcs(cell), netlist, runs,
                                [device.name for device in cell.subcircuit.devices])

    def variants(self, run) -> list:
        return [ch.Variant(f"{run.name}__0mV"),
                ch.Variant(f"{run.name}__{stress.corner_name(self.level)}", stress.run_shifts(run, self.level / 1000))]

    def needed(self, positions: dict) -> dict:
        """Points per (cell, run, step): the grid at the deck's step, held-out points at both."""
        wanted = {}
        for name, (cell, arcs, _, runs, _) in self.cells.items():
            slews, loads = shift_grid(cell, positions)
            for axis, kit, values in (("slew", cell.slews, slews), ("load", cell.loads, loads)):
                missing = unjudged_intervals(values, kept_held_out(kit, values))
                if missing:
                    low, high = missing[0]
                    raise StudyError(f"{name}: the {axis} interval {low:g} to {high:g} holds no held-out point, "
                                     "so the grid cannot be judged")
            held_slews, held_loads = kept_held_out(cell.slews, slews), kept_held_out(cell.loads, loads)
            for run in runs:
                for variant in (0, 1):
                    for index in range(len(arcs)):
                        for slew in slews:
                            for load in loads:
                                wanted.setdefault((name, run.name, 1.0), []).append((variant, index, slew, load))
                        for slew in held_slews:
                            for load in held_loads:
                                for step in (1.0, HALF_STEP):
                                    wanted.setdefault((name, run.name, step), []).append(
                                        (variant, index, slew, load))
        return wanted

    def simulate(self, wanted: dict, label: str) -> int:
        sessions, keys = [], []
        for (name, run_name, step), points in wanted.items():
            fresh = [point for point in points if (name, run_name, step, *point) not in self.store]
            if not fresh:
                continue
            cell, arcs, netlist, runs, sources = self.cells[name]
            run = next(run for run in runs if run.name == run_name)
            suffix = "" if step == 1.0 else "__half_step"
            sessions.append(ch.point_session(f"{label}__{run_name}{suffix}", name, netlist, cell, arcs, fresh,
                                             self.variants(run), sources, step))
            keys.append((name, run_name, step))
        if not sessions:
            return 0
        (measured,) = self.flow.pool([(label, sessions, self.flow.runs("study"))])
        for (name, run_name, step), result in zip(keys, measured):
            for (_, variant, arc, slew, load) in result.session.points:
                self.store[(name, run_name, step, variant, arc, slew, load)] = result.value(arc, slew, load, variant)
        return sum(len(session.points) for session in sessions)

    def value(self, name, run_name, step, variant, arc_index, slew, load, table) -> float:
        point = self.store.get((name, run_name, step, variant, arc_index, slew, load))
        arc = self.cells[name][1][arc_index]
        field_name = {table_name: field for field, table_name in arc.tables_for().items()}[table]
        if point is None or field_name in point.failed or field_name not in point.values:
            raise StudyError(f"{name} {run_name} {arc.key} {table}: the point at slew {slew:g} ns, load {load:g} pF "
                             f"({'half' if step != 1.0 else 'deck'} step, dvth {'0' if variant == 0 else self.level}) "
                             "failed, so its interval cannot be judged")
        value = point.values[field_name]
        if field_name.startswith("t"):
            value /= self.flow.header.slew_derate
        return value * 1e9

    def judge(self, positions: dict) -> list:
        found = []
        for name, (cell, arcs, _, runs, _) in self.cells.items():
            slews, loads = shift_grid(cell, positions)
            held_slews, held_loads = kept_held_out(cell.slews, slews), kept_held_out(cell.loads, loads)
            for run in runs:
                for index, arc in enumerate(arcs):
                    for table in JUDGED_TABLES:
                        def shift(slew, load, step=1.0):
                            return (self.value(name, run.name, step, 1, index, slew, load, table)
                                    - self.value(name, run.name, step, 0, index, slew, load, table))
                        rows = [[shift(slew, load) for load in loads] for slew in slews]
                        predicted = {method: factors.interpolant(method)(slews, loads, rows, held_slews, held_loads)
                                     for method in ORDER}
                        for i, slew in enumerate(held_slews):
                            for j, load in enumerate(held_loads):
                                fresh = self.value(name, run.name, 1.0, 0, index, slew, load, table)
                                direct, half = shift(slew, load), shift(slew, load, HALF_STEP)
                                judged = {method: factors.judge(table, fresh, direct, half, predicted[method][i][j])
                                          for method in ORDER}
                                found.append(HeldOut(name, run.name, arc.key, table, slew, load, fresh, direct,
                                                     half, judged))
        return found

    def grid_rows(self, point: HeldOut, positions: dict) -> tuple:
        cell, arcs, *_ = self.cells[point.cell]
        index = next(number for number, arc in enumerate(arcs) if arc.key == point.arc)
        slews, loads = shift_grid(cell, positions)
        rows = [[self.value(point.cell, point.run, 1.0, 1, index, slew, load, point.table)
                 - self.value(point.cell, point.run, 1.0, 0, index, slew, load, point.table)
                 for load in loads] for slew in slews]
        return cell, slews, loads, rows

    def run(self) -> StudyResult:
        positions = {"slews": list(START_POSITIONS), "loads": list(START_POSITIONS)}
        result = StudyResult(level_mv=self.level, workers=self.flow.workers,
                             cells={name: (entry[0].slews, entry[0].loads) for name, entry in self.cells.items()},
                             runs={name: entry[3] for name, entry in self.cells.items()})
        for number in range(self.limit + 1):
            start = time.perf_counter()
            simulated = self.simulate(self.needed(positions), f"study{number}")
            round_ = Round({axis: list(values) for axis, values in positions.items()}, self.judge(positions),
                           simulated=simulated, seconds=time.perf_counter() - start)
            result.rounds.append(round_)
            kept = passing(round_)
            self.flow.log(f"study round {number}: slew positions {positions['slews']}, load positions "
                          f"{positions['loads']}; " + ", ".join(
                              f"{method} {len(round_.misses(method))} misses, worst "
                              f"{round_.worst(method).judged[method].ratio:.2f}" for method in ORDER))
            if kept:
                result.chosen = kept[0]
                return result
            worst = round_.worst(ORDER[0])
            cell, slews, loads, rows = self.grid_rows(worst, positions)
            axis = choose_axis(slews, loads, rows, worst.slew, worst.load)
            kit = cell.slews if axis == "slews" else cell.loads
            # rounded to keep cells.toml readable; the value moves by well under 0.01 %
            position = round(factors.value_position(kit, worst.slew if axis == "slews" else worst.load), 4)
            if factors.is_validation_position(position):
                raise StudyError(f"position {position:g} would sit at a validation point")
            where = f"{worst.cell} {worst.run.rsplit('__', 1)[1]} {worst.arc} {worst.table}"
            round_.added = (axis, position, f"{where} at slew {worst.slew:g} ns, load {worst.load:g} pF, "
                                            f"{worst.judged[ORDER[0]].ratio:.2f} of its bound")
            positions[axis] = sorted(positions[axis] + [position])
        raise StudyError(f"no interpolant met every held-out point within {self.limit} added positions")
