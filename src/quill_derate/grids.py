import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import characterize as ch
from . import factors, refine, runclass, stress

START_POSITIONS = (1, 3, 5, 7)
JUDGED_LEVEL_MV = 51.5
HALF_STEP = 0.5
# the one grid of the earlier study needed 14 x 11 positions, and no pair may pass it
MOST_SLEWS, MOST_LOADS = 14, 11
# compared on every held-out point; the grids grow on factors.INTERPOLANT
COMPARED = ("pchip", "pchip_over_slew", "bilinear")
GROWING, MET, LEFT_OUT = "growing", "met", "left out"


class GridError(RuntimeError):
    pass


class PointFailure(GridError):
    pass


@dataclass(frozen=True)
class Setting:
    """One variant of a cell's shift sessions.

    run is None at dvth 0, where every shift source is 0 and the netlist is the
    same for every shared run of the cell, so the cell's runs share that value.
    """
    run: str | None
    level_mv: float
    step: float

    def sort_key(self) -> tuple:
        return (self.run or "", self.level_mv, -self.step)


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

    @property
    def ratio(self) -> float:
        return self.judged[factors.INTERPOLANT].ratio

    def where(self) -> str:
        return (f"{self.arc} {self.table} at slew {self.slew:.4g} ns, load {self.load:.4g} pF, "
                f"{self.ratio:.2f} of its bound")


@dataclass
class Pair:
    cell: str
    run: object  # stress.SharedRun
    index: int
    arc: object  # characterize.TimingArc
    slews: list
    loads: list
    state: str = GROWING
    reason: str = ""
    rounds: int = 0
    points: list = field(default_factory=list)  # HeldOut of the last judged grid
    added: list = field(default_factory=list)   # per round: [(axis, value)]

    @property
    def name(self) -> str:
        return f"{self.run.name} {self.arc.key}"

    def worst(self) -> HeldOut | None:
        return max(self.points, key=lambda point: point.ratio) if self.points else None


def held_out_points(slews: list, loads: list) -> list:
    """Two points in every grid cell, at the geometric one-third and two-thirds in both axes."""
    return refine.third_points(slews, loads)


def validation_clash(kit_slews: list, kit_loads: list, points: list) -> str | None:
    """The first held-out point that would sit at a validation position, described."""
    for slew, load in points:
        for axis, kit, value in (("slew", kit_slews, slew), ("load", kit_loads, load)):
            position = factors.value_position(kit, value)
            if factors.is_validation_position(position):
                return (f"its held-out point at slew {slew:.4g} ns, load {load:.4g} pF would sit at the "
                        f"validation {axis} position {position:g}")
    return None


def choose_axis(slews: list, loads: list, rows, slew: float, load: float) -> str:
    """The axis in which PCHIP and linear interpolation disagree more around a point; slew wins a tie.

    Their gap measures the curvature that the grid does not resolve there.
    """
    values = np.asarray(rows, dtype=float)
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load)) - 1, 0), len(loads) - 2)
    slew_gap = max(abs(PchipInterpolator(slews, values[:, column])(slew)
                       - np.interp(slew, slews, values[:, column])) for column in (j, j + 1))
    load_gap = max(abs(PchipInterpolator(loads, values[row, :])(load)
                       - np.interp(load, loads, values[row, :])) for row in (i, i + 1))
    return "slews" if slew_gap >= load_gap else "loads"


def next_grid(pair: Pair, rows_of: dict) -> tuple[list, list]:
    """The grid after a round: every missed held-out point adds its slew or its load.

    rows_of maps a table to its shift rows on the pair's grid at the judged
    level; each missed point is placed by its worst table.
    """
    slews, loads = set(pair.slews), set(pair.loads)
    places = {}
    for point in pair.points:
        if point.judged[factors.INTERPOLANT].passed:
            continue
        found = places.get((point.slew, point.load))
        if found is None or point.ratio > found.ratio:
            places[(point.slew, point.load)] = point
    for (slew, load), point in places.items():
        axis = choose_axis(pair.slews, pair.loads, rows_of[point.table], slew, load)
        (slews if axis == "slews" else loads).add(slew if axis == "slews" else load)
    return sorted(slews), sorted(loads)


class CellGrowth:
    """Every pair of one cell, grown round by round on a shared store of simulated points."""

    def __init__(self, cell, arcs: list, netlist: Path, runs: list, levels: tuple, header,
                 block_points: int, classes: list | None = None):
        if JUDGED_LEVEL_MV not in levels:
            raise GridError(f"held-out points are judged at {JUDGED_LEVEL_MV:g} mV, so the levels must include it")
        self.cell = cell
        self.arcs = arcs
        self.netlist = netlist
        self.runs = {run.name: run for run in runs}
        self.levels = tuple(levels)
        self.header = header
        self.block_points = block_points
        self.sources = [device.name for device in cell.subcircuit.devices]
        start = ([factors.position_value(cell.slews, position) for position in START_POSITIONS],
                 [factors.position_value(cell.loads, position) for position in START_POSITIONS])
        # only a run class's representative grows a grid; without classes every pair does
        self.classes = list(classes) if classes is not None else [
            runclass.RunClass(cell.name, arc.key, (run.name,), ((run.name, tuple(run.vectors)),), ())
            for arc in arcs for run in runs]
        placed = sorted((entry.arc, run) for entry in self.classes for run in entry.runs)
        wanted = sorted((arc.key, run.name) for arc in arcs for run in runs)
        if placed != wanted:
            stray = sorted(set(placed) ^ set(wanted)) or sorted(pair for pair in placed if placed.count(pair) > 1)
            raise GridError(f"{cell.name}: the run classes do not hold each pair once ({stray[0][1]} "
                            f"{stray[0][0]})")
        growing = {(entry.arc, entry.representative) for entry in self.classes}
        self.pairs = [Pair(cell.name, run, index, arc, list(start[0]), list(start[1]))
                      for run in runs for index, arc in enumerate(arcs) if (arc.key, run.name) in growing]
        self.store = {}    # (Setting, arc index, slew, load) -> runner.Point
        self.round = 0
        self.sessions = []  # names of every session run, in order
        for pair in self.pairs:
            self.check_held_out(pair)

    # points
    def grid_settings(self, pair: Pair) -> list:
        return [Setting(None, 0.0, 1.0)] + [Setting(pair.run.name, level, 1.0) for level in self.levels]

    def held_settings(self, pair: Pair) -> list:
        return [Setting(None, 0.0, step) for step in (1.0, HALF_STEP)] + [
            Setting(pair.run.name, JUDGED_LEVEL_MV, step) for step in (1.0, HALF_STEP)]

    def wanted(self, pair: Pair) -> list:
        points = [(setting, pair.index, slew, load) for setting in self.grid_settings(pair)
                  for slew in pair.slews for load in pair.loads]
        points += [(setting, pair.index, slew, load) for setting in self.held_settings(pair)
                   for slew, load in held_out_points(pair.slews, pair.loads)]
        return points

    def variant(self, setting: Setting) -> ch.Variant:
        suffix = "" if setting.step == 1.0 else "__half_step"
        if setting.run is None:
            return ch.Variant(f"{self.cell.name}__0mV{suffix}", (), setting.step)
        return ch.Variant(f"{setting.run}__{stress.corner_name(setting.level_mv)}{suffix}",
                          stress.run_shifts(self.runs[setting.run], setting.level_mv / 1000), setting.step)

    def round_sessions(self) -> list:
        """Sessions of the points that the growing pairs lack, in blocks of stressed sets.

        A point at dvth 0 goes with the first run that needs it.
        """
        units, seen = {}, set()
        for pair in self.pairs:
            if pair.state != GROWING:
                continue
            for point in self.wanted(pair):
                if point in self.store or point in seen:
                    continue
                seen.add(point)
                units.setdefault(pair.run.name, []).append(point)
        if not units:
            return []
        groups = ch.blocks([(run, len(points)) for run, points in units.items()], self.block_points)
        sessions = []
        for number, block in enumerate(groups):
            points = sorted((point for run in block for point in units[run]),
                            key=lambda point: (point[0].sort_key(), point[1], point[2], point[3]))
            settings = sorted({point[0] for point in points}, key=Setting.sort_key)
            place = {setting: position for position, setting in enumerate(settings)}
            name = f"{self.cell.name}__round{self.round}" + (f"_block{number}" if len(groups) > 1 else "")
            session = ch.point_session(name, self.cell.name, self.netlist, self.cell, self.arcs,
                                       [(place[setting], index, slew, load) for setting, index, slew, load in points],
                                       [self.variant(setting) for setting in settings], self.sources)
            session.settings = settings
            sessions.append(session)
        return sessions

    def take(self, measured: list):
        for result in measured:
            if result.error:
                raise GridError(f"{result.session.name}: {result.error}")
            settings = result.session.settings
            for _, variant, index, slew, load in result.session.points:
                self.store[(settings[variant], index, slew, load)] = result.value(index, slew, load, variant)

    def value(self, setting: Setting, pair: Pair, slew: float, load: float, table: str) -> float:
        point = self.store.get((setting, pair.index, slew, load))
        field_name = {name: field for field, name in pair.arc.tables_for().items()}[table]
        if point is None or field_name in point.failed or field_name not in point.values:
            state = "was not run" if point is None else f"failed ({field_name})"
            raise PointFailure(f"{table} at slew {slew:.4g} ns, load {load:.4g} pF, "
                               f"{setting.level_mv:g} mV, {'half' if setting.step != 1.0 else 'deck'} step "
                               f"{state}")
        value = point.values[field_name]
        if field_name.startswith("t"):
            value /= self.header.slew_derate
        return value * 1e9

    def rows(self, pair: Pair, level_mv: float | None, table: str) -> list:
        """A table on the pair's grid at the deck's step: dvth 0 values, or shifts at a level."""
        base = Setting(None, 0.0, 1.0)
        if level_mv is None:
            return [[self.value(base, pair, slew, load, table) for load in pair.loads] for slew in pair.slews]
        aged = Setting(pair.run.name, level_mv, 1.0)
        return [[self.value(aged, pair, slew, load, table) - self.value(base, pair, slew, load, table)
                 for load in pair.loads] for slew in pair.slews]

    # judging and growing
    def judge(self, pair: Pair) -> tuple[list, dict]:
        """Held-out points of the pair's grid, judged by every compared interpolant, and the shift rows."""
        held = held_out_points(pair.slews, pair.loads)
        at_slews = sorted({slew for slew, _ in held})
        at_loads = sorted({load for _, load in held})
        found, rows_of = [], {}
        for table in ch.TABLES:
            rows = rows_of[table] = self.rows(pair, JUDGED_LEVEL_MV, table)
            predicted = {name: factors.interpolant(name)(pair.slews, pair.loads, rows, at_slews, at_loads)
                         for name in COMPARED}
            for slew, load in held:
                i, j = at_slews.index(slew), at_loads.index(load)
                settings = self.held_settings(pair)
                fresh, fresh_half = (self.value(setting, pair, slew, load, table) for setting in settings[:2])
                aged, aged_half = (self.value(setting, pair, slew, load, table) for setting in settings[2:])
                shift, half = aged - fresh, aged_half - fresh_half
                judged = {name: factors.judge(table, fresh, shift, half, predicted[name][i][j]) for name in COMPARED}
                found.append(HeldOut(self.cell.name, pair.run.name, pair.arc.key, table, slew, load, fresh,
                                     shift, half, judged))
        return found, rows_of

    def check_held_out(self, pair: Pair):
        clash = validation_clash(self.cell.slews, self.cell.loads, held_out_points(pair.slews, pair.loads))
        if clash:
            self.leave_out(pair, f"{len(pair.slews)} x {len(pair.loads)} grid: {clash}")

    def leave_out(self, pair: Pair, reason: str):
        pair.state, pair.reason = LEFT_OUT, reason

    def grow(self, pair: Pair):
        try:
            pair.points, rows_of = self.judge(pair)
        except (PointFailure, factors.FactorError) as error:
            self.leave_out(pair, f"round {self.round}: {error}")
            return
        pair.rounds = self.round + 1
        worst = pair.worst()
        if worst.judged[factors.INTERPOLANT].passed:
            self.finish(pair)
            return
        slews, loads = next_grid(pair, rows_of)
        if len(slews) > MOST_SLEWS or len(loads) > MOST_LOADS:
            self.leave_out(pair, f"its grid would grow to {len(slews)} x {len(loads)} positions, past "
                                 f"{MOST_SLEWS} x {MOST_LOADS}; worst held-out miss {worst.where()}")
            return
        clash = validation_clash(self.cell.slews, self.cell.loads, held_out_points(slews, loads))
        if clash:
            self.leave_out(pair, f"its grid would grow to {len(slews)} x {len(loads)} positions, where {clash}")
            return
        pair.added.append([("slews", value) for value in slews if value not in pair.slews]
                          + [("loads", value) for value in loads if value not in pair.loads])
        pair.slews, pair.loads = slews, loads

    def finish(self, pair: Pair):
        """A met pair, once every value of its grid at every level has been read."""
        try:
            for table in ch.TABLES:
                self.rows(pair, None, table)
                for level in self.levels:
                    self.rows(pair, level, table)
        except PointFailure as error:
            self.leave_out(pair, f"round {self.round}: {error}")
            return
        pair.state = MET

    def advance(self, measured: list) -> list:
        """Take a round's results, judge and grow every growing pair, and give the next round's sessions."""
        self.take(measured)
        for pair in self.pairs:
            if pair.state == GROWING:
                self.grow(pair)
        self.round += 1
        return self.round_sessions()

    # results
    def edges(self) -> tuple[list, list]:
        """ShiftEdge arguments of every met pair, and (cell, run, arc key, edge, reason) of every other."""
        found, omitted = [], []
        for pair in self.pairs:
            if pair.state != MET:
                reason = pair.reason or f"the pair was still growing after round {self.round}"
                omitted += [(self.cell.name, pair.run.name, pair.arc.key, edge, reason) for edge in factors.EDGES]
                continue
            for edge, transition in factors.EDGES.items():
                tables = (edge, transition)
                fresh = {table: self.rows(pair, None, table) for table in tables}
                shifts = {level: {table: self.rows(pair, level, table) for table in tables} for level in self.levels}
                found.append((self.cell.name, pair.run.name, pair.arc, edge, list(pair.slews), list(pair.loads),
                              fresh, shifts, self.repeatability(pair, edge)))
        return found, omitted

    def repeatability(self, pair: Pair, table: str) -> list:
        """The largest repeatability of a table's held-out points in each cell of the pair's grid, ns."""
        rows = [[None] * (len(pair.loads) - 1) for _ in pair.slews[1:]]
        for point in pair.points:
            if point.table != table:
                continue
            i, j = refine.interval(pair.slews, point.slew), refine.interval(pair.loads, point.load)
            rows[i][j] = point.r if rows[i][j] is None else max(rows[i][j], point.r)
        if any(value is None for row in rows for value in row):
            raise GridError(f"{pair.name}: a cell of its grid has no held-out point of {table}")
        return rows

    def summary(self) -> dict:
        """Grid, rounds and worst held-out point of every pair, for build/ and the reports."""
        pairs = []
        for pair in self.pairs:
            worst = pair.worst()
            pairs.append({
                "run": pair.run.name, "arc": pair.arc.key, "state": pair.state, "reason": pair.reason,
                "rounds": pair.rounds, "slews": pair.slews, "loads": pair.loads,
                "slew_positions": factors.positions_of(self.cell.slews, pair.slews),
                "load_positions": factors.positions_of(self.cell.loads, pair.loads),
                "added": [[[axis, value] for axis, value in found] for found in pair.added],
                "held_out": len(pair.points) // len(ch.TABLES),
                "worst": None if worst is None else {
                    "table": worst.table, "slew": worst.slew, "load": worst.load,
                    "ratio": {name: worst.judged[name].ratio for name in COMPARED},
                    "error_ps": worst.judged[factors.INTERPOLANT].error * 1000,
                    "aging_pp": worst.judged[factors.INTERPOLANT].aging_pp}})
        return {"rounds": self.round, "sessions": list(self.sessions), "pairs": pairs,
                "all_pairs": len(self.runs) * len(self.arcs),
                "classes": [{"arc": entry.arc, "runs": list(entry.runs), "off": list(entry.off)}
                            for entry in self.classes]}


def grid_sizes(pairs: list) -> dict:
    """Least, median and largest grid of a cell's pairs, by positions."""
    sizes = sorted((len(pair["slews"]) * len(pair["loads"]), len(pair["slews"]), len(pair["loads"]))
                   for pair in pairs)
    if not sizes:
        raise GridError("a cell without pairs has no grid sizes")
    return {"least": sizes[0], "median": statistics.median_low(sizes), "largest": sizes[-1]}
