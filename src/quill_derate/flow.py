import json
import os
import shutil
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import characterize as ch
from . import refine as rf
from . import cellsets, factors, grids, idvg, library, rank, runclass, stress, validate, worst
from .kit import Kit, KitError
from .liberty import Group, scale, write_file
from .logic import LogicError, vectors

CAPACITANCE_SLEW_INDEX = 3
CAPACITANCE_LOAD_INDEX = 0
# blocks of at least 200 points keep a session's start (program, models and circuit) a small share
BLOCK_POINTS = 200
CELL_LIST = cellsets.CELL_LIST
SEQUENTIAL_GROUPS = ("ff", "latch", "statetable")


class FlowError(RuntimeError):
    pass


def say(text: str):
    print(text, flush=True)


def cell_list(path=None) -> cellsets.CellList:
    """The cell list and its sets, every set checked before any simulation."""
    try:
        return cellsets.read(CELL_LIST if path is None else path)
    except cellsets.CellListError as error:
        raise FlowError(str(error)) from None


def set_of(name: str, path=None) -> cellsets.CellSet:
    try:
        return cell_list(path).cell_set(name)
    except cellsets.CellListError as error:
        raise FlowError(str(error)) from None


def cell_set(name: str, path=None) -> list:
    return list(set_of(name, path).cells)


def buffer_cells(path=None) -> list:
    """The cells of the list whose role is the buffer that a mapper needs."""
    return cell_list(path).role("buffer")


def check_cells(kit: Kit, names: list):
    """Refuse every cell that cannot be characterised, all in one message, before any simulation."""
    liberty = kit.liberty()
    problems = []
    for name in names:
        group = liberty.group("cell", name)
        if group is None:
            problems.append(f"{name}: not a cell of the kit's tt Liberty {kit.liberty_file}")
            continue
        kinds = [kind for kind in SEQUENTIAL_GROUPS if group.group(kind) is not None]
        if kinds:
            problems.append(f"{name}: sequential (Liberty group{'s' if len(kinds) > 1 else ''} "
                            f"{' and '.join(kinds)}), and sequential cells are not characterised")
            continue
        # an enable arc comes from three_state, which the arcs leave out, so such a cell would be written short
        three_state = [pin.args[0] for pin in group.groups("pin") if pin.attr("three_state") is not None]
        if three_state:
            problems.append(f"{name}: three-state output {' '.join(three_state)}, and three-state cells are not "
                            "characterised")
            continue
        try:
            cell = kit.cell(name)
            arcs = ch.cell_arcs(cell)
            stress.net_names(cell.subcircuit, cell.inputs, [pin.name for pin in cell.outputs])
        except (KitError, LogicError, stress.StressError) as error:
            text = str(error)
            problems.append(text if text.startswith(name) else f"{name}: {text}")
            continue
        if not arcs:
            problems.append(f"{name}: its functions give no timing arc")
    if problems:
        raise FlowError("the run stops before any simulation, because these cells cannot be characterised:\n"
                        + "\n".join(f"  {problem}" for problem in problems))


def default_workers() -> int:
    return len(os.sched_getaffinity(0))


@dataclass
class CellResult:
    """Characterised tables of one cell or variant."""
    name: str
    cell: object
    arcs: list = field(default_factory=list)       # ArcTables, in arc order
    capacitance: dict = field(default_factory=dict)  # pin -> (rise pF, fall pF)
    omitted: list = field(default_factory=list)    # (arc key, reason)
    dense: dict = field(default_factory=dict)      # arc index -> ArcTables on the dense grid, with its third points


def capacitance_point(cell) -> tuple:
    return cell.slews[CAPACITANCE_SLEW_INDEX], cell.loads[CAPACITANCE_LOAD_INDEX]


def capacitance(cell, arc_results: list, vdd: float) -> dict:
    """Charge over swing per input pin, the largest over the pin's arcs."""
    result = {}
    for pin in cell.inputs:
        rises, falls = [], []
        for tables in arc_results:
            if tables.arc.related_pin != pin:
                continue
            slew, load = capacitance_point(cell)
            if (slew, load) not in tables.charge:
                continue
            rise_charge, fall_charge = tables.charge[(slew, load)]
            rises.append(-rise_charge / vdd * 1e12)
            falls.append(fall_charge / vdd * 1e12)
        if not rises:
            raise FlowError(f"{cell.name}: no charge measured for pin {pin}")
        result[pin] = (max(rises), max(falls))
    return result


class Flow:
    def __init__(self, build: Path, kit: Kit, workers: int | None = None, log=say, cache=None):
        self.build = Path(build)
        self.cache = cache
        self.sessions = {"simulated": 0, "cached": 0}
        self.pending = 0  # sessions of a stage run in this process, not yet finished
        self.kit = kit
        self.header = kit.header()
        self.workers = workers or default_workers()
        self.log = log
        self.timing = {}
        # the validation's cell set and review points; a run without a set validates nothing and says so
        self.validation_set = None
        self.review_points = []

    def runs(self, stage: str) -> Path:
        return self.build / "runs" / stage

    def pool(self, stages: list) -> list:
        """Run the sessions of every stage in one pool, so no stage waits for another.

        stages holds (label, sessions, folder); each stage's results come back
        in its sessions' order.
        """
        tasks = [ch.FixedSessions(label, sessions, folder) for label, sessions, folder in stages]
        self.schedule(tasks)
        return [task.measured for task in tasks]

    def schedule(self, tasks: list) -> list:
        """Run tasks (characterize.Batches) in one pool, larger sessions of a batch first.

        Each stage's time (the tasks of one label) is the summed time of its
        sessions over the workers, and the pool's wall time is kept beside it.
        """
        start = time.perf_counter()
        try:
            measured = ch.run_tasks(tasks, self.kit, self.header, self.workers, self.log, self.cache)
        except ch.Interrupted as stop:
            raise stop.after(sum(self.sessions.values())) from None
        elapsed = time.perf_counter() - start
        for label in dict.fromkeys(task.label for task in tasks):
            found = [result for task, results in zip(tasks, measured) if task.label == label for result in results]
            for result in found:
                self.sessions["cached" if result.cached else "simulated"] += 1
            busy = sum(result.seconds for result in found)
            points = sum(len(result.session.points) for result in found)
            self.timing[label] = {
                "seconds": round(busy / self.workers, 1), "session_seconds": round(busy, 1),
                "pool_seconds": round(elapsed, 1), "points": points, "workers": self.workers,
                "sessions": {result.session.name: [len(result.session.points), round(result.seconds, 2)]
                             for result in found},
                "transients": {result.session.name: transient_summary(result) for result in found}}
            self.log(f"{label}: {len(found)} sessions, {points} points, {busy:.0f} session-seconds")
        self.log(f"pool of {sum(len(results) for results in measured)} sessions: {elapsed:.0f} s on "
                 f"{self.workers} workers")
        return measured

    def interrupted(self, stop: KeyboardInterrupt) -> ch.Interrupted:
        """The counts of a run stopped by a signal.

        The pool's own stop already holds them. Elsewhere the session in
        progress of a stage run in this process counts as running.
        """
        if isinstance(stop, ch.Interrupted):
            return stop
        return ch.Interrupted(sum(self.sessions.values()), self.pending, min(self.pending, 1),
                              ch.signal_number(stop))

    def fresh_sessions(self, names: list) -> tuple[list, list]:
        """Kit grid plus midpoints and the third points of its cells for every arc, in sessions by timing-group
        block, and the charge sessions."""
        folder = self.runs("fresh")
        sessions, plan, charges, charge_plan = [], [], [], []
        for name in names:
            cell = self.kit.cell(name)
            netlist = folder / "netlists" / f"{cell.name}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(cell.subcircuit.text + "\n")
            arcs = ch.cell_arcs(cell)
            dense = (ch.with_midpoints(cell.slews), ch.with_midpoints(cell.loads))
            thirds = rf.third_points(*dense)
            units = [(index, len(dense[0]) * len(dense[1]) + len(thirds)) for index in range(len(arcs))]
            groups = ch.blocks(units, BLOCK_POINTS)
            for block in groups:
                label = cell.name if len(groups) == 1 else f"{cell.name}__groups_{block[0]}_to_{block[-1]}"
                sessions.append(ch.grid_session(label, cell.subcircuit.name, netlist, cell, arcs,
                                                {index: dense for index in block},
                                                extra={index: thirds for index in block}))
                plan.append(("groups", cell, block))
            charges.append(ch.charge_session(f"{cell.name}__charge", cell.subcircuit.name, netlist, cell, arcs,
                                             *capacitance_point(cell)))
            charge_plan.append(("charge", cell, None))
        return sessions + charges, plan + charge_plan

    def fresh_results(self, plan: list, measured: list) -> list:
        """The dense tables of every arc, each written on the kit's grid until the refinement grows it."""
        by_arc, charges, cells = {}, {}, []
        for (kind, cell, block), session_result in zip(plan, measured):
            if kind == "charge":
                charges[cell.name] = session_result
                cells.append(cell)
                continue
            for index in block:
                by_arc[(cell.name, index)] = session_result

        results = []
        for cell in cells:
            charge = charges[cell.name]
            result = CellResult(cell.name, cell)
            dense_axes = ch.with_midpoints(cell.slews), ch.with_midpoints(cell.loads)
            for index, arc in enumerate(charge.session.arcs):
                session_result = by_arc[(cell.name, index)]
                dense = ch.arc_tables(session_result, index, *dense_axes, self.header.slew_derate,
                                      extra=rf.third_points(*dense_axes))
                if not dense.ok:
                    result.omitted.append((arc.key, failure_text(dense)))
                    result.arcs.append(dense)
                    continue
                result.dense[index] = dense
                result.arcs.append(subset_tables(dense, cell.slews, cell.loads))
            ch.attach_charge(result.arcs, charge, *capacitance_point(cell))
            good = [tables for tables in result.arcs if tables.ok]
            result.capacitance = capacitance(cell, good, self.header.voltage)
            results.append(result)
        return results

    def idvg(self) -> dict:
        """The Id-Vg proof of the shift source, which must hold before any shifted run."""
        start = time.perf_counter()
        self.pending = 1
        proof = idvg.measure(folder=self.build / "idvg", cache=self.cache)
        self.pending = 0
        idvg.check(proof)
        self.sessions["cached" if proof["cached"] else "simulated"] += 1
        self.log(ch.progress_line("idvg", "idvg", len(proof["levels"]) + 1, time.perf_counter() - start, False,
                                  1, 1, proof["cached"]))
        self.log("Id-Vg shifts: " + ", ".join(f"{row['dvth_mv']:g} mV -> {row['shift_mv']:.3f} mV"
                                             for row in proof["levels"]))
        return proof

    def stress(self, names: list) -> dict:
        found = {}
        for done, name in enumerate(names, start=1):
            self.pending = len(names) - done + 1
            cell = self.kit.cell(name)
            start = time.perf_counter()
            found[name], cached = stress.analyse(cell, self.kit, self.header, self.runs("stress") / name,
                                                 self.cache)
            self.sessions["cached" if cached else "simulated"] += 1
            self.pending -= 1
            self.log(ch.progress_line("stress", name, len(found[name]), time.perf_counter() - start, False,
                                      done, len(names), cached))
        return found

    def run_classes(self, names: list, stressed: dict) -> dict:
        """The run classes of every cell's timing groups, from the operating points of the stress analysis."""
        found = {}
        for name in names:
            cell = self.kit.cell(name)
            try:
                found[name] = runclass.cell_classes(cell, ch.cell_arcs(cell), stressed[name], self.header.voltage)
            except runclass.RunClassError as error:
                raise FlowError(f"run classes: {error}") from None
        return found

    def growths(self, names: list, stressed: dict, levels=factors.LEVELS_MV, classes: dict | None = None) -> list:
        """One growing set of direct-run grids a cell, over its run classes' representatives."""
        netlists = self.runs("aged") / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        found = []
        for name in names:
            cell = self.kit.cell(name)
            runs, _ = stress.shared_runs(name, stressed[name])
            if not runs:
                continue
            shifted = netlists / f"{name}.sp"
            shifted.write_text(stress.shifted_subcircuit(cell.subcircuit, name, {}))
            found.append(GrowthTask(grids.CellGrowth(cell, ch.cell_arcs(cell), shifted, runs, tuple(levels),
                                                     self.header, BLOCK_POINTS,
                                                     None if classes is None else classes[name]),
                                    self.runs("aged"), self.log))
        return found


class GrowthTask(ch.Batches):
    """The rounds of one cell's direct-run grids as a task of the pool."""
    label = "aged"

    def __init__(self, growth, folder: Path, log=say):
        self.growth, self.folder, self.log = growth, Path(folder), log

    def first(self) -> list:
        return self.record(self.growth.round_sessions())

    def then(self, measured: list) -> list:
        try:
            sessions = self.growth.advance(measured)
        except grids.GridError as error:
            raise FlowError(str(error)) from None
        pairs = self.growth.pairs
        counts = {state: sum(pair.state == state for pair in pairs) for state in (grids.GROWING, grids.MET,
                                                                                  grids.LEFT_OUT)}
        self.log(f"aged: {self.growth.cell.name} round {self.growth.round - 1} judged: {counts[grids.MET]} grids "
                 f"met, {counts[grids.GROWING]} growing, {counts[grids.LEFT_OUT]} left out")
        return self.record(sessions)

    def record(self, sessions: list) -> list:
        self.growth.sessions += [session.name for session in sessions]
        return sessions


def shift_tables(growths: list) -> "ShiftTables":
    """Each representative's shift tables, which every member of its run class takes as its own."""
    found = ShiftTables()
    for task in growths:
        edges, omitted = task.growth.edges()
        for cell, run, arc, edge, slews, loads, fresh, shifts, repeats in edges:
            found.edges[(cell, run, arc.key, edge)] = ShiftEdge(cell, run, arc, edge, slews, loads, fresh, shifts,
                                                                factors.positions_of(task.growth.cell.slews, slews),
                                                                factors.positions_of(task.growth.cell.loads, loads),
                                                                repeats)
        found.omitted += omitted
        for entry in task.growth.classes:
            found.classes.append(entry)
            for member in entry.runs[1:]:
                for edge in factors.EDGES:
                    shared = found.edges.get((entry.cell, entry.representative, entry.arc, edge))
                    if shared is not None:
                        found.edges[(entry.cell, member, entry.arc, edge)] = replace(shared, run=member,
                                                                                     taken_from=shared.run)
                found.omitted += [(cell, member, arc_key, edge, f"run class of {entry.representative}: {reason}")
                                  for cell, run, arc_key, edge, reason in omitted
                                  if (cell, run, arc_key) == (entry.cell, entry.representative, entry.arc)]
    return found


@dataclass
class ShiftEdge:
    """Direct-run shifts of one arc edge (a delay table with its transition table) of one shared run."""
    cell: str
    run: str
    arc: object
    edge: str
    slews: list
    loads: list
    fresh: dict   # table -> rows at dvth 0, ns
    shifts: dict  # level in mV -> table -> rows, ns
    slew_positions: list = field(default_factory=list)  # kit positions of slews
    load_positions: list = field(default_factory=list)
    repeatability: list = field(default_factory=list)  # largest held-out r of the delay table a grid cell, ns
    taken_from: str | None = None  # the representative whose tables a run class member takes

    def at(self, level_mv: float, table: str) -> list:
        return factors.shift_at_level({level: tables[table] for level, tables in self.shifts.items()}, level_mv)

    def floor(self, slew: float, load: float) -> float:
        """The least fresh delay at which %aging is judged near a point: 1000 times its grid cell's repeatability."""
        return factors.FLOOR_REPEATS * self.repeatability[rf.interval(self.slews, slew)][rf.interval(self.loads, load)]


@dataclass
class ShiftTables:
    edges: dict = field(default_factory=dict)    # (cell, run, arc key, edge) -> ShiftEdge
    omitted: list = field(default_factory=list)  # (cell, run, arc key, edge, reason)
    classes: list = field(default_factory=list)  # runclass.RunClass of every grown cell

    def dropped(self, cell: str, run: str, arc_key: str) -> list:
        return [entry for entry in self.omitted if entry[:3] == (cell, run, arc_key)]


def transient_summary(measured) -> dict:
    times = measured.transients
    return {"count": len(times), "cached": measured.cached,
            "mean_s": round(sum(times) / len(times), 4) if times else None,
            "worst_s": round(max(times), 4) if times else None,
            "start_s": None if measured.start is None else round(measured.start, 3)}


def failure_text(tables) -> str:
    first = tables.failed[0]
    slew, load, reason = first
    where = "session" if slew is None else f"slew {slew:g} ns, load {load:g} pF"
    return f"{len(tables.failed)} failed points, first at {where}: {reason}"


def subset_tables(dense, slews: list, loads: list):
    rows_index = [dense.slews.index(slew) for slew in slews]
    cols_index = [dense.loads.index(load) for load in loads]
    subset = ch.ArcTables(dense.arc, list(slews), list(loads))
    subset.tables = {name: [[dense.tables[name][i][j] for j in cols_index] for i in rows_index]
                     for name in dense.tables}
    subset.charge = {key: value for key, value in dense.charge.items() if key[0] in slews and key[1] in loads}
    return subset


def save_json(data, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))


def vector_aging(shifts: ShiftTables, stressed: dict, arcs_by_cell: dict, levels) -> list:
    """%aging of every arc edge, vector and level over the selection grid.

    A vector that stresses no device has a %aging of exactly 0; an edge whose
    shared run dropped it has none.
    """
    entries = []
    for cell, found in stressed.items():
        runs, _ = stress.shared_runs(cell, found)
        run_of = {bits: run.name for run in runs for bits in run.vectors}
        for bits in found:
            run = run_of.get(bits)
            for arc_key in arcs_by_cell[cell]:
                for edge in factors.EDGES:
                    edge_shift = shifts.edges.get((cell, run, arc_key, edge))
                    if run is not None and edge_shift is None:
                        continue
                    for level in levels:
                        aging = 0.0
                        if run is not None:
                            rows_at = factors.selection_indices(edge_shift.slew_positions)
                            columns_at = factors.selection_indices(edge_shift.load_positions)
                            fresh = [[edge_shift.fresh[edge][i][j] for j in columns_at] for i in rows_at]
                            shift = edge_shift.at(level, edge)
                            aging = factors.aging_percent(fresh, [[shift[i][j] for j in columns_at] for i in rows_at])
                        entries.append({"cell": cell, "vector": bits, "run": run, "arc": arc_key, "edge": edge,
                                        "level_mv": level, "aging_pct": round(aging, 4)})
    return entries


def vector_results(fresh: list, stressed: dict, shifts: ShiftTables, level_mv: float,
                   interpolant: str = factors.INTERPOLANT) -> list:
    """(fresh tables, factor tables) a vector at one level, on the fresh written grid.

    The shift is interpolated onto the fresh grid and the factor is formed
    there as 1 + shift / fresh. A timing group with a dropped edge is left out
    of the vector and listed.
    """
    interpolate = factors.interpolant(interpolant)
    pairs = []
    for result in fresh:
        if result.name not in stressed:
            continue
        runs, _ = stress.shared_runs(result.name, stressed[result.name])
        run_of = {bits: run.name for run in runs for bits in run.vectors}
        for bits in stressed[result.name]:
            variant = stress.variant_name(result.name, bits)
            run = run_of.get(bits)
            scaled = CellResult(variant, result.cell, capacitance=dict(result.capacitance))
            factor = CellResult(variant, result.cell, capacitance=dict(result.capacitance))
            for tables in result.arcs:
                if not tables.ok:
                    continue
                dropped = shifts.dropped(result.name, run, tables.arc.key) if run else []
                missing = [edge for edge in factors.EDGES
                           if run and (result.name, run, tables.arc.key, edge) not in shifts.edges]
                if dropped or missing:
                    reason = dropped[0][4] if dropped else f"no shift table for {missing[0]} of run {run}"
                    scaled.omitted.append((tables.arc.key, f"shared run {run}: {reason}"))
                    continue
                factor_tables = ch.ArcTables(tables.arc, list(tables.slews), list(tables.loads))
                for edge, transition in factors.EDGES.items():
                    for table in (edge, transition):
                        if run is None:
                            factor_tables.tables[table] = [[1.0] * len(tables.loads) for _ in tables.slews]
                            continue
                        found = shifts.edges[(result.name, run, tables.arc.key, edge)]
                        shift = interpolate(found.slews, found.loads, found.at(level_mv, table),
                                            tables.slews, tables.loads)
                        factor_tables.tables[table] = factors.factor_rows(tables.tables[table], shift)
                scaled.arcs.append(tables)
                factor.arcs.append(factor_tables)
            pairs.append((scaled, factor))
    return pairs


def write_vectors(path: Path, factor_path: Path, kit_library, name: str, pairs: list, note: str) -> tuple:
    """The factor library and the vector library, fresh tables times factor tables by lib scale's rule."""
    vectors_root = library.library_root(kit_library, name, [(scaled, scaled.name) for scaled, _ in pairs], note)
    factor_root = library.library_root(kit_library, f"{name}_factors",
                                       [(factor, factor.name) for _, factor in pairs],
                                       note + "; each table entry is the factor 1 + shift / fresh value")
    # the factor library holds factor tables only, so the header's driver waveform goes
    header_tables = [child for child in factor_root.children if isinstance(child, Group) and child.is_table]
    factor_root.children = [child for child in factor_root.children if child not in header_tables]
    result = scale.scale(vectors_root, factor_root)
    tables = sum(4 * len(factor.arcs) for _, factor in pairs)
    if result.extrapolated or result.scaled != tables or result.unscaled != len(header_tables):
        raise FlowError(f"{name}: scaling touched {result.scaled} of {tables} tables, "
                        f"{result.unscaled} without a factor, {len(result.extrapolated)} extrapolated")
    for target, root in ((path, vectors_root), (factor_path, factor_root)):
        target.parent.mkdir(parents=True, exist_ok=True)
        write_file(root, target)
    return vectors_root, factor_root


def summarise(flow, fresh: list, stressed: dict, shifts: ShiftTables, aging: list, levels, seconds: float,
              vectors: dict) -> dict:
    omitted = []
    for result in fresh:
        omitted += [(result.name, key, reason) for key, reason in result.omitted]
    for level, pairs in vectors.items():
        for scaled, _ in pairs:
            omitted += [(scaled.name, f"{key}@{stress.corner_name(level)}", reason) for key, reason in scaled.omitted]
    runs = {}
    for cell, found in stressed.items():
        shared, unstressed = stress.shared_runs(cell, found)
        runs[cell] = {"runs": {run.name: {"devices": list(run.devices), "vectors": run.vectors} for run in shared},
                      "unstressed": unstressed}
    return {
        "levels_mv": list(levels),
        "seconds": seconds,
        "timing": flow.timing,
        "workers": flow.workers,
        "stressed": {cell: {bits: vector.stressed for bits, vector in vectors_.items()}
                     for cell, vectors_ in stressed.items()},
        "shared_runs": runs,
        "grids": {result.name: {tables.arc.key: [len(tables.slews), len(tables.loads)]
                                for tables in result.arcs if tables.ok} for result in fresh},
        "capacitance_pf": {result.name: result.capacitance for result in fresh},
        "aging": aging,
        "shift_omitted": [list(entry) for entry in shifts.omitted],
        "omitted": omitted,
    }


def select_cells(set_name: str, cells: list | None, path=None) -> list:
    names = cell_set(set_name, path)
    if cells:
        unknown = sorted(set(cells) - set(names))
        if unknown:
            raise FlowError(f"not in set {set_name}: {', '.join(unknown)}")
        names = [name for name in names if name in cells]
    return names


def checked_levels(levels) -> tuple:
    levels = tuple(sorted(levels))
    unknown = [level for level in levels if level not in factors.LEVELS_MV]
    if unknown:
        raise FlowError(f"{unknown[0]:g} mV is not a level of the shift tables "
                        f"({', '.join(f'{level:g}' for level in factors.LEVELS_MV)} mV)")
    if grids.JUDGED_LEVEL_MV not in levels:
        raise FlowError(f"held-out points are judged at {grids.JUDGED_LEVEL_MV:g} mV, so the levels must "
                        "include it")
    return levels


def written_levels(levels) -> list:
    """The direct levels, and 25.8 mV from the shifts at 17.2 and 34.3 mV when both ran."""
    written = list(levels)
    if all(level in levels for level in factors.LEVELS_MV[:2]):
        written.append(factors.UNSEEN_MV[1])
    return written


def clear_outputs(build: Path):
    """Remove the libraries and summaries of an earlier run, so a failed or stopped run leaves none."""
    shutil.rmtree(build / "lib", ignore_errors=True)
    shutil.rmtree(build / "validation", ignore_errors=True)
    for name in ("summary.json", "omitted.txt", "shifts.json", "validation.json"):
        (build / name).unlink(missing_ok=True)


def run(flow: Flow, names: list, levels: tuple) -> dict:
    """Every stage of a cell set, each one call; every simulation runs before anything is written.

    A run stopped by a signal removes whatever it had written and raises
    characterize.Interrupted with its counts.
    """
    clear_outputs(flow.build)
    try:
        return run_stages(flow, names, levels)
    except KeyboardInterrupt as stop:
        clear_outputs(flow.build)
        raise flow.interrupted(stop) from None


def run_stages(flow: Flow, names: list, levels: tuple) -> dict:
    build, kit = flow.build, flow.kit
    check_cells(kit, names)
    started = time.perf_counter()

    stages = {}

    def timed(name, work):
        start = time.perf_counter()
        result = work()
        stages[name] = round(time.perf_counter() - start, 1)
        return result

    proof = timed("idvg", flow.idvg)
    stressed = timed("stress", lambda: flow.stress(names))
    for name in names:
        runs, unstressed = stress.shared_runs(name, stressed[name])
        shared = "; ".join(f"{run.name.rsplit('__', 1)[1]} for {' '.join(run.vectors)}" for run in runs)
        flow.log(f"{name}: {len(runs)} shared runs ({shared}), no run for {' '.join(unstressed) or 'no vector'}")
    classes = flow.run_classes(names, stressed)
    for name in names:
        pairs = sum(len(entry.runs) for entry in classes[name])
        if pairs:
            flow.log(f"{name}: {pairs} pairs in {len(classes[name])} run classes")

    # the fresh sessions, every cell's rounds of direct-run grids and the validation's first phase share one pool
    fresh_sessions, fresh_plan = flow.fresh_sessions(names)
    fresh_task = ch.FixedSessions("fresh", fresh_sessions, flow.runs("fresh"))
    growths = flow.growths(names, stressed, levels, classes)
    checking, not_checked = validation_plan(flow, names, stressed, levels, classes)
    first = [] if checking is None else [ch.FixedSessions("validation", checking.first, flow.runs("validation"))]
    timed("pool", lambda: flow.schedule([fresh_task] + growths + first))
    written = written_levels(levels)
    refined, refined_fresh = {}, {}

    def tables():
        fresh = flow.fresh_results(fresh_plan, fresh_task.measured)
        refined_fresh.update(refine_written(flow, fresh))
        shifts = shift_tables(growths)
        refined.update(refine_written(flow, fresh, shifts))
        arcs_by_cell = {name: [arc.key for arc in ch.cell_arcs(kit.cell(name))] for name in names}
        aging = vector_aging(shifts, stressed, arcs_by_cell, levels)
        return fresh, shifts, aging, {level: vector_results(fresh, stressed, shifts, level) for level in written}

    fresh, shifts, aging, vectors = timed("tables", tables)

    def libraries():
        write_fresh(flow, fresh)
        for level in written:
            write_level(flow, names, stressed, vectors[level], level, direct=level in levels)

    timed("vector libraries", libraries)
    missed = {}
    if checking is not None:
        report, missed = timed("validation", lambda: validation_stage(flow, checking, names, stressed, fresh,
                                                                      shifts, vectors, levels, first[0].measured))
    else:
        report = {"run": False, "reason": not_checked}
        flow.log(f"validation: not run, because {not_checked}")
    report["refinement"] = refined

    # the judged candidates lose every miss of the validation and of the %aging refinement together
    missed = joined_misses(missed, refinement_misses(refined, stressed))
    if missed:
        timed("misses left out", lambda: leave_out_misses(flow, names, stressed, vectors, levels, missed))
    save_json(report, build / "validation.json")
    left_out = {(result.name, key): reason for result in fresh for key, reason in result.omitted}
    left_out.update(aging_left_out(refined))
    selections = timed("aged libraries", lambda: age(flow, written, left_out))

    # the omissions and the summary are written before the ranking, which can fail on its own
    summary = summarise(flow, fresh, stressed, shifts, aging, levels, 0.0, vectors)
    summary["idvg"] = proof
    summary["sessions"] = dict(flow.sessions)
    summary["pair_grids"] = {task.growth.cell.name: task.growth.summary() for task in growths}
    summary["interpolant"] = factors.INTERPOLANT
    summary["worst"] = worst_summary(selections)
    summary["aging_refinement"] = refined
    summary["fresh_refinement"] = refined_fresh
    summary["omitted"] += aged_omissions(selections)
    save_json(shift_data(shifts, summary["pair_grids"]), build / "shifts.json")
    for cell, key, reason in summary["omitted"]:
        flow.log(f"omitted: {cell} {key}: {reason}")
    write_omitted(build, summary["omitted"])

    failure = None
    try:
        summary["ranking"] = timed("ranking", lambda: rank_cells(flow, written))
    except FlowError as error:
        summary["ranking"], failure = None, str(error)
    summary["seconds"] = time.perf_counter() - started
    stages["set-up and summaries"] = round(summary["seconds"] - sum(stages.values()), 1)
    summary["stage_seconds"] = stages
    save_json(summary, build / "summary.json")
    if failure:
        raise FlowError(failure)
    flow.log(f"sessions: {flow.sessions['simulated']} simulated, {flow.sessions['cached']} from the cache")
    flow.log(f"run finished in {summary['seconds']:.0f} s")
    return summary


def validation_plan(flow: Flow, names: list, stressed: dict, levels: tuple, classes: dict | None = None):
    """The validation's first phase, or None and the reason it is not run."""
    if flow.validation_set is None:
        return None, "no cell set was given for the validation"
    if tuple(levels) != factors.LEVELS_MV:
        return None, (f"the run's levels are {', '.join(f'{level:g}' for level in levels)} mV, and the validation "
                      f"levels lie between {', '.join(f'{level:g}' for level in factors.LEVELS_MV)} mV")
    try:
        return validate.prepare(flow.kit, names, stressed, flow.validation_set, flow.review_points,
                                flow.runs("validation"),
                                [entry for name in names for entry in (classes or {}).get(name, [])]), None
    except validate.ValidationError as error:
        raise FlowError(f"validation: {error}") from None


def validation_stage(flow: Flow, checking, names: list, stressed: dict, fresh: list, shifts, vectors: dict,
                     levels: tuple, first: list) -> tuple[dict, dict]:
    """The worst vectors' second phase and every record judged, with the misses that leave their timing groups out.

    The levels without a written library (8.6 and 42.9 mV) get their vector
    libraries under build/validation, so every judged table is read from a
    written file.
    """
    kit_library = flow.kit.liberty()
    roots = {}
    for level in validate.CHECKED_LEVELS_MV:
        corner = stress.corner_name(level)
        if level in vectors:
            path = flow.build / "lib" / "vectors" / f"{corner}.lib"
        else:
            path = flow.build / "validation" / "lib" / "vectors" / f"{corner}.lib"
            note = library.generator_note(f"fresh tables times factor tables from shifts at {level:g} mV "
                                          "interpolated in dVth, written only to be validated")
            write_vectors(path, flow.build / "validation" / "lib" / "factors" / f"{corner}.lib", kit_library,
                          f"{kit_library.args[0]}_vectors_{corner}",
                          vector_results(fresh, stressed, shifts, level), note)
        roots[level] = validate.read_library(path, "vector library")
    fresh_root = validate.read_library(flow.build / "lib" / "fresh" / "tt.lib", "fresh library")
    try:
        validate.check_grids(checking, fresh_root, shifts)
        second = validate.second_phase(checking, flow.kit, fresh_root, roots)
        measured = [first]
        if second:
            [measured_second] = flow.pool([("validation-worst", second, flow.runs("validation"))])
            measured.append(measured_second)
        records = validate.judge_run(checking, flow.header, measured, fresh_root, roots, shifts)
        report = validate.summary(checking, records)
    except validate.ValidationError as error:
        raise FlowError(f"validation: {error}") from None
    report["run"] = True
    save_json(records, flow.build / "validation" / "points.json")

    for name, found in report["cells"].items():
        for level, entry in found.items():
            aging = entry["worst_aging_pp"]
            flow.log(f"validation: {name} at {level} mV, {entry['points']} points, worst bound ratio "
                     f"{entry['worst_ratio']:.3f}, worst %aging error "
                     f"{'none above the floor' if aging is None else f'{aging:.3f} pp'}, {entry['missed']} missed")
    for key, entry in report["review"].items():
        flow.log(f"validation: review point {key} {'met' if entry['met'] else 'missed'}")
    return report, validate.misses(records, checking.classes)


def refinement_misses(refinement: dict, stressed: dict) -> dict:
    """(cell, vector, arc key) -> reason, for every stressed vector of a timing group the %aging refinement left out.

    The written grid is the group's in every vector, so every vector whose
    tables carry a shift misses with it. A vector with no stressed device has
    factors of exactly 1 and keeps the group.
    """
    found = {}
    for (cell, arc), reason in sorted(aging_left_out(refinement).items()):
        if cell not in stressed:
            raise FlowError(f"the %aging refinement names {cell}, which has no stress analysis")
        runs, _ = stress.shared_runs(cell, stressed[cell])
        found.update({(cell, bits, arc): reason for run in runs for bits in run.vectors})
    return found


def joined_misses(validation: dict, refinement: dict) -> dict:
    """Both sources' misses; a timing group that both name keeps both reasons, the validation's first."""
    found = dict(validation)
    for key, reason in refinement.items():
        found[key] = f"{found[key]}; {reason}" if key in found else reason
    return found


def leave_out_misses(flow: Flow, names: list, stressed: dict, vectors: dict, levels: tuple, missed: dict):
    """Every miss out of its vector's vector and factor libraries at every written level, once the judged
    libraries are kept."""
    for (cell, bits, arc), reason in sorted(missed.items()):
        flow.log(f"left out of the vector and factor libraries: {stress.variant_name(cell, bits)} {arc}: {reason}")
    keep_candidates(flow.build, vectors)
    for level, pairs in vectors.items():
        leave_out(pairs, missed)
        write_level(flow, names, stressed, pairs, level, direct=level in levels)


def keep_candidates(build: Path, vectors: dict):
    """The vector and factor libraries of the written levels as they were before any miss left them, kept
    under build/validation/lib.

    The levels without a written library are there already, so every table
    that a miss leaves out stays as a candidate beside the points that
    judged it. Each run judges its points on its tables before it leaves a
    miss out, so a missed point is judged again by every run, and its row
    clears in the run whose tables meet it.
    """
    for level in vectors:
        corner = stress.corner_name(level)
        for kind in ("vectors", "factors"):
            source = build / "lib" / kind / f"{corner}.lib"
            target = build / "validation" / "lib" / kind / f"{corner}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)


def leave_out(pairs: list, missed: dict):
    """Drop each missed timing group from its vector's scaled and factor tables, with the reason."""
    for scaled, factor in pairs:
        gone = {arc: reason for (cell, bits, arc), reason in missed.items()
                if stress.variant_name(cell, bits) == scaled.name}
        if not gone:
            continue
        keep = [position for position, tables in enumerate(scaled.arcs) if tables.arc.key not in gone]
        scaled.omitted += [(tables.arc.key, gone[tables.arc.key]) for tables in scaled.arcs
                           if tables.arc.key in gone]
        scaled.arcs = [scaled.arcs[position] for position in keep]
        factor.arcs = [factor.arcs[position] for position in keep]


def shift_settings(shifts: "ShiftTables", cell: str, dense) -> list:
    """Every shared run and direct level of an arc's shifts, on its dense grid and at its points off it.

    Each shift is interpolated as the factor tables interpolate it, and its
    floor is 1000 times the largest repeatability of the pair grid's held-out
    points in the grid cell around a point.
    """
    interpolate = factors.interpolant(factors.INTERPOLANT)
    extra = sorted(dense.extra)
    at_slews = sorted({slew for slew, _ in extra})
    at_loads = sorted({load for _, load in extra})
    by_setting = {}
    for (name, run, arc_key, edge), edge_shift in shifts.edges.items():
        # a run class member's tables are its representative's, judged once
        if name != cell or arc_key != dense.arc.key or edge_shift.taken_from:
            continue
        for level in edge_shift.shifts:
            rows = edge_shift.at(level, edge)
            setting = by_setting.setdefault((run, level), {"rows": {}, "extra": {}, "edges": {}})
            setting["rows"][edge] = interpolate(edge_shift.slews, edge_shift.loads, rows, dense.slews, dense.loads)
            setting["edges"][edge] = edge_shift
            if extra:
                off = interpolate(edge_shift.slews, edge_shift.loads, rows, at_slews, at_loads)
                for slew, load in extra:
                    setting["extra"].setdefault((slew, load), {})[edge] = off[at_slews.index(slew)][at_loads.index(load)]

    def floor_of(edges):
        return lambda table, slew, load: edges[table].floor(slew, load)

    return [rf.Shift(setting["rows"], setting["extra"], floor_of(setting["edges"]))
            for _, setting in sorted(by_setting.items())]


def row_sessions(flow: Flow, fresh: list, requests: dict, label: str) -> tuple[list, dict]:
    """One fresh session a cell for the new dense rows and columns its arcs asked for."""
    sessions, wanted = [], {}
    for result in fresh:
        points = []
        for index in sorted(index for name, index in requests if name == result.name):
            axis, value = requests[(result.name, index)]
            found = rf.new_points(result.dense[index], axis, value)
            wanted[(result.name, index)] = found
            points += [(0, index, slew, load) for slew, load in found]
        if not points:
            continue
        netlist = flow.runs("fresh") / "netlists" / f"{result.name}.sp"
        arcs = ch.cell_arcs(result.cell)
        sessions.append(ch.point_session(f"{result.name}__{label}", result.cell.subcircuit.name, netlist,
                                         result.cell, arcs, points, [ch.Variant(f"{result.name}__{label}")]))
    return sessions, wanted


def refine_written(flow: Flow, fresh: list, shifts: "ShiftTables | None" = None, most: int = rf.MOST_WRITTEN) -> dict:
    """Grow every written grid by the fresh rule, or by both rules once shift tables exist.

    Each round judges every open timing group on its dense grid and third
    points. Groups that ask for a new dense row or column get it simulated
    in one pool for the round, and are judged again on the grown grid. A
    group whose grid would pass 14 x 14, or whose new row fails, is left out
    of the written library and listed.
    """
    phase = "fresh" if shifts is None else "aging"
    entries = {}
    for result in fresh:
        for index, tables in enumerate(result.arcs):
            if index in result.dense and tables.ok:
                entries[(result.name, index)] = {
                    "result": result, "slews": list(tables.slews), "loads": list(tables.loads),
                    "start": [len(tables.slews), len(tables.loads)], "added": [], "rows": [], "shifts": 0}
    found, open_keys, number = {}, list(entries), 0
    while open_keys:
        requests = {}
        for key in open_keys:
            entry = entries[key]
            result, index = entry["result"], key[1]
            dense = result.dense[index]
            settings = [] if shifts is None else shift_settings(shifts, result.name, dense)
            entry["shifts"] = len(settings)
            try:
                refined = rf.refine_grid(dense, entry["slews"], entry["loads"], settings, most)
            except ch.CharacterizationError as error:
                raise FlowError(f"{result.name} {dense.arc.key}: {phase} refinement: {error}") from None
            entry["slews"], entry["loads"] = refined.slews, refined.loads
            entry["added"] += [[slew, load, table, criterion] for slew, load, table, criterion in refined.added]
            if refined.left_out:
                entry["left_out"] = refined.left_out
            elif refined.request:
                requests[key] = refined.request
        if requests:
            label = f"{phase}_rows{number}"
            sessions, wanted = row_sessions(flow, fresh, requests, label)
            [measured] = flow.pool([(f"fresh-rows-{phase}-{number}", sessions, flow.runs("fresh"))])
            by_cell = {found_session.session.name: found_session for found_session in measured}
            for key, (axis, value) in requests.items():
                entry = entries[key]
                result, index = entry["result"], key[1]
                dense = result.dense[index]
                session_result = by_cell[f"{result.name}__{label}"]
                simulated = ch.arc_tables(session_result, index, [], [], flow.header.slew_derate,
                                          extra=wanted[key])
                if simulated.failed:
                    entry["left_out"] = f"its new dense {axis} {value:g} failed: {failure_text(simulated)}"
                    continue
                rf.insert(dense, axis, value, simulated.extra)
                entry[f"{axis}s"] = sorted(entry[f"{axis}s"] + [value])
                entry["rows"].append([axis, value])
        open_keys = [key for key in requests if "left_out" not in entries[key]]
        number += 1

    for key, entry in entries.items():
        result, index = entry["result"], key[1]
        tables = result.arcs[index]
        arc = tables.arc
        if "left_out" in entry and shifts is not None:
            # the fresh tables met the fresh rule, so only the stressed vectors' tables and the aged cell go
            flow.log(f"{result.name} {arc.key}: left out of every stressed vector's vector and factor library "
                     f"and of every aged library, because {entry['left_out']}")
        elif "left_out" in entry:
            gone = ch.ArcTables(arc, [], [])
            gone.failed.append((None, None, entry["left_out"]))
            result.arcs[index] = gone
            result.omitted.append((arc.key, f"{phase} refinement: {entry['left_out']}"))
            flow.log(f"{result.name} {arc.key}: left out, because {entry['left_out']}")
        elif entry["slews"] != tables.slews or entry["loads"] != tables.loads:
            refined = subset_tables(result.dense[index], entry["slews"], entry["loads"])
            refined.charge = dict(tables.charge)
            result.arcs[index] = refined
            flow.log(f"{result.name} {arc.key}: written grid {len(entry['slews'])} x {len(entry['loads'])} after "
                     f"the {phase} refinement from {entry['start'][0]} x {entry['start'][1]} "
                     f"({len(entry['added'])} added, {len(entry['rows'])} new dense rows or columns)")
        found.setdefault(result.name, {})[arc.key] = {
            "fresh": entry["start"], "written": [len(entry["slews"]), len(entry["loads"])],
            "added": entry["added"], "rows": entry["rows"], "shifts": entry["shifts"],
            "left_out": entry.get("left_out")}
    return found


def aged_omissions(selections: list) -> list:
    return [(cell, f"{label}@aged_{stress.corner_name(selection.level_mv)}", reason)
            for selection in selections for cell, label, reason in selection.omitted]


def write_omitted(build: Path, omitted: list):
    (build / "omitted.txt").write_text("".join(f"{cell} {key} {reason}\n" for cell, key, reason in omitted))


def run_levels(build: Path) -> list:
    """The levels of every library the run in build wrote, ascending, from its build/summary.json.

    They are the run's direct levels (levels_mv) and 25.8 mV when 17.2 and
    34.3 mV ran, whatever files stand in build/lib.
    """
    path = Path(build) / "summary.json"
    try:
        direct = json.loads(path.read_text())["levels_mv"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no levels of the run to read ({error})") from None
    if (not isinstance(direct, list) or len(set(direct)) != len(direct)
            or not all(type(level) in (int, float) for level in direct)):
        raise FlowError(f"{path}: levels_mv is {direct!r}, not a list of distinct levels in mV")
    try:
        return sorted(written_levels(checked_levels(direct)))
    except FlowError as error:
        raise FlowError(f"{path}: {error}") from None


def chosen_levels(build: Path, asked=None) -> list:
    """The levels the run in build wrote, or those of them that asked names; a level it did not write fails."""
    levels = run_levels(build)
    if not asked:
        return levels
    unwritten = [level for level in asked if level not in levels]
    if unwritten:
        raise FlowError(f"the run in {build} wrote no library at {unwritten[0]:g} mV; it wrote "
                        f"{', '.join(f'{level:g}' for level in levels)} mV")
    return sorted(set(asked))


def unaged_omissions(build: Path) -> list:
    """The rows of omitted.txt that are not of an aged library."""
    path = Path(build) / "omitted.txt"
    if not path.is_file():
        raise FlowError(f"{path} is missing; run the characterisation first")
    kept = []
    for line in path.read_text().splitlines():
        cell, key, reason = (line.split(" ", 2) + ["", ""])[:3]
        if "@aged_" not in key:
            kept.append((cell, key, reason))
    return kept


def refresh_aged_omissions(build: Path, selections: list):
    """omitted.txt with the aged rows of these selections in place of the earlier ones."""
    write_omitted(build, unaged_omissions(build) + aged_omissions(selections))


def write_fresh(flow: Flow, fresh: list):
    path = flow.build / "lib" / "fresh" / "tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    kit_library = flow.kit.liberty()
    library.write_library(path, kit_library, kit_library.args[0], [(result, result.name) for result in fresh],
                          library.generator_note("fresh tt characterisation"))
    flow.log(f"wrote {path}")


def write_level(flow: Flow, names: list, stressed: dict, pairs: list, level: float, direct: bool):
    """The vector and factor libraries of one level, and the shifted netlist of each variant."""
    corner = stress.corner_name(level)
    kind = "direct" if direct else "interpolated in dVth from the 17.2 and 34.3 mV"
    note = library.generator_note(f"fresh tables times factor tables from {kind} shifts at {level:g} mV, "
                                  f"interpolated onto the fresh grid by {factors.INTERPOLANT}")
    kit_library = flow.kit.liberty()
    path = flow.build / "lib" / "vectors" / f"{corner}.lib"
    write_vectors(path, flow.build / "lib" / "factors" / f"{corner}.lib", kit_library,
                  f"{kit_library.args[0]}_vectors_{corner}", pairs, note)
    flow.log(f"wrote {path} and its factor library")
    netlists = flow.build / "netlists" / corner
    netlists.mkdir(parents=True, exist_ok=True)
    for name in names:
        cell = flow.kit.cell(name)
        for bits, found in stressed[name].items():
            variant = stress.variant_name(name, bits)
            shifted = stress.shifted_subcircuit(cell.subcircuit, variant, stress.level_shifts(found, level / 1000))
            (netlists / f"{variant}.sp").write_text(shifted)


def aged_folder(build: Path) -> Path:
    return Path(build) / "lib" / "aged"


def aging_left_out(refinement: dict) -> dict:
    """(cell, arc key) -> reason of every timing group whose %aging refinement would pass its cap."""
    try:
        return {(cell, arc): f"aging refinement: {entry['left_out']}" for cell, arcs in refinement.items()
                for arc, entry in arcs.items() if entry.get("left_out")}
    except (AttributeError, TypeError) as error:
        raise FlowError(f"the %aging refinement's record is garbled ({error})") from None


def refinement_of(build: Path) -> dict:
    """The %aging refinement a run recorded in build/summary.json."""
    path = Path(build) / "summary.json"
    try:
        found = json.loads(path.read_text())["aging_refinement"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no %aging refinement ({error})") from None
    if not isinstance(found, dict):
        raise FlowError(f"{path}: the %aging refinement is not a table of cells")
    return found


def aged_left_out(build: Path) -> dict:
    """(cell, arc key) -> reason of every timing group the run left out of the fresh library or of its aged tables.

    The fresh library's are omitted.txt's rows without a level, the aged
    tables' the %aging refinement's record in summary.json.
    """
    found = {(cell, key): reason for cell, key, reason in unaged_omissions(build) if "@" not in key}
    found.update(aging_left_out(refinement_of(build)))
    return found


def age(flow: Flow, levels: list, left_out: dict | None = None) -> list:
    """The aged library of each level from the fresh and vector libraries in the build.

    The callers remove the earlier aged libraries first (run clears build/lib,
    age_build the aged folder), every library is formed before any is
    written, and a failure leaves no aged library.
    """
    def note(level):
        return library.generator_note(f"each arc edge's delay and transition tables from its worst vector at "
                                      f"{level:g} mV, every other attribute from the fresh library")

    try:
        written = worst.write_aged(flow.build, flow.kit, levels, note, left_out)
    except worst.WorstError as error:
        shutil.rmtree(aged_folder(flow.build), ignore_errors=True)
        raise FlowError(str(error)) from None
    except BaseException:
        shutil.rmtree(aged_folder(flow.build), ignore_errors=True)
        raise
    for path, selection in written:
        gone = selection.cells_left_out()
        flow.log(f"wrote {path}: {len(selection.choices)} arc edges, {len(selection.omitted)} timing groups "
                 f"left out" + (f", so {', '.join(gone)} left out whole" if gone else ""))
    return [selection for _, selection in written]


def age_build(flow: Flow, asked=None) -> list:
    """quill-derate age: the aged libraries again at the levels the run wrote (or those of them asked for).

    The earlier aged libraries and their rows of omitted.txt go first, so a
    failed age leaves neither, and a good one leaves the new libraries' rows.
    """
    shutil.rmtree(aged_folder(flow.build), ignore_errors=True)
    kept = unaged_omissions(flow.build)
    write_omitted(flow.build, kept)
    selections = age(flow, chosen_levels(flow.build, asked), aged_left_out(flow.build))
    write_omitted(flow.build, kept + aged_omissions(selections))
    return selections


def worst_summary(selections: list) -> list:
    return [{"cell": choice.cell, "arc": choice.label, "edge": choice.edge, "level_mv": selection.level_mv,
             "vector": choice.vector, "agings": {bits: round(value, 6) for bits, value in choice.agings.items()}}
            for selection in selections for choice in selection.choices]


def shift_data(shifts: ShiftTables, pair_grids: dict) -> dict:
    """The shift tables and direct-run grids of a run, kept under build/ and never committed."""
    return {"edges": [{"cell": found.cell, "run": found.run, "taken_from": found.taken_from,
                       "arc": found.arc.key, "edge": found.edge,
                       "slews": found.slews, "loads": found.loads, "slew_positions": found.slew_positions,
                       "load_positions": found.load_positions, "fresh": found.fresh,
                       "shifts": {f"{level:g}": tables for level, tables in found.shifts.items()}}
                      for found in shifts.edges.values()],
            "grids": pair_grids,
            "classes": runclass.data(shifts.classes),
            "omitted": [list(entry) for entry in shifts.omitted]}


def rank_libraries(build: Path, kit: Kit, levels: list, names: list):
    """The cells named, against inv_1 at each level, from the built aged and fresh libraries."""
    lib = Path(build) / "lib"
    paths = {level: aged_folder(build) / f"{worst.aged_name(kit.liberty().args[0], level)}.lib" for level in levels}
    return rank.rank_files(lib / "fresh" / "tt.lib", paths,
                           {name: worst.selection_grid(kit.cell(name)) for name in names})


def rank_cells(flow: Flow, levels: list, pending: Path = Path("signoff/pending")) -> dict | None:
    """The run's ranking for its summary; a run without inv_1 has none, and says so.

    Each level names the cells that its aged library leaves out and pending
    lists, and a level without inv_1 states why it has no ranking.
    """
    names = [cell.args[0] for cell in rank.read_root(flow.build / "lib" / "fresh" / "tt.lib").groups("cell")]
    if rank.INVERTER not in names:
        flow.log(f"ranking: not formed, because {rank.INVERTER} is not among the cells of this run")
        return None
    try:
        ranking = rank.settle(rank_libraries(flow.build, flow.kit, levels, names), flow.build / "omitted.txt",
                              pending)
    except rank.RankError as error:
        raise FlowError(f"ranking: {error}") from None

    entries = ranking_data(rank.Ranking(ranking.ranked_levels()))
    for level in ranking.levels:
        for name in level.left_out:
            flow.log(f"ranking: {name} {rank.left_out_text(level.level_mv)}")
        key = f"{level.level_mv:g}"
        if not level.ranked:
            flow.log(f"ranking: {rank.no_ranking_text(level)}")
            entries[key] = {"not_ranked": rank.no_ranking_text(level)}
        else:
            cells = ", ".join(f"{entry.cell.removeprefix('sky130_fd_sc_hd__')} {entry.aging_pct:.3f} % "
                              f"({entry.ratio:.3f})" for entry in level.cells)
            flow.log(f"ranking at {level.level_mv:g} mV, %aging (ratio to inv_1): {cells}; spread "
                     f"{level.spread.difference_pp:.3f} pp")
        if level.left_out:
            entries[key]["left_out"] = {name: list(reasons) for name, reasons in level.left_out.items()}
    if not ranking.ranked_levels():
        flow.log(f"ranking: no level is ranked, because every aged library leaves out {rank.INVERTER} (listed)")
    return {f"{level.level_mv:g}": entries[f"{level.level_mv:g}"] for level in ranking.levels}


def ranking_data(ranking) -> dict:
    return {f"{level.level_mv:g}": {
        "inv_1_pct": level.baseline_pct,
        "cells": [{"cell": entry.cell, "rank": entry.rank, "aging_pct": entry.aging_pct, "ratio": entry.ratio,
                   "inv_1": entry.verdict, "edges": [[edge.arc, edge.edge, edge.aging_pct] for edge in entry.edges]}
                  for entry in level.cells],
        "incomplete": {entry.cell: list(entry.arcs) for entry in level.incomplete},
        "spread_pp": level.spread.difference_pp} for level in ranking.levels}
