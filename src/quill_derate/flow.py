import json
import os
import time
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import characterize as ch
from . import factors, stress
from . import library
from .kit import Kit
from .liberty import Group, scale, write_file
from .logic import vectors

CAPACITANCE_SLEW_INDEX = 3
CAPACITANCE_LOAD_INDEX = 0
# a session's model loading is about a second, so blocks of fewer points waste it
BLOCK_POINTS = 200


class FlowError(RuntimeError):
    pass


def say(text: str):
    print(text, flush=True)


def cell_set(name: str) -> list:
    data = tomllib.loads(resources.files("quill_derate").joinpath("cells.toml").read_text())
    names = [entry["name"] for entry in data["cell"] if name in entry["sets"]]
    if not names:
        known = sorted({set_name for entry in data["cell"] for set_name in entry["sets"]})
        raise FlowError(f"unknown cell set {name!r}; cells.toml has the sets {', '.join(known)}")
    return names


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
        self.kit = kit
        self.header = kit.header()
        self.workers = workers or default_workers()
        self.log = log
        self.timing = {}

    def runs(self, stage: str) -> Path:
        return self.build / "runs" / stage

    def pool(self, stages: list) -> list:
        """Run the sessions of every stage in one pool, so no stage waits for another.

        stages holds (label, sessions, folder). Larger sessions start first. Each
        stage's time is the summed time of its sessions over the workers, and the
        pool's wall time is kept beside it.
        """
        jobs = [(label, session, folder) for label, sessions, folder in stages for session in sessions]
        if not jobs:
            return [[] for _ in stages]
        order = sorted(range(len(jobs)), key=lambda position: -len(jobs[position][1].points))
        for label, sessions, _ in stages:
            self.log(f"{label}: {len(sessions)} sessions, {sum(len(session.points) for session in sessions)} "
                     "points to run")
        start = time.perf_counter()
        folders = {session.name: folder for _, session, folder in jobs}
        if len(folders) != len(jobs):
            raise FlowError("two sessions of one run share a name")
        measured = ch.run_sessions([jobs[position][1] for position in order], self.kit, self.header,
                                   None, self.workers, "+".join(label for label, *_ in stages), self.log,
                                   self.cache, folders)
        elapsed = time.perf_counter() - start
        by_name = {result.session.name: result for result in measured}
        results = []
        for label, sessions, _ in stages:
            found = [by_name[session.name] for session in sessions]
            for result in found:
                self.sessions["cached" if result.cached else "simulated"] += 1
            busy = sum(result.seconds for result in found)
            points = sum(len(session.points) for session in sessions)
            self.timing[label] = {
                "seconds": round(busy / self.workers, 1), "session_seconds": round(busy, 1),
                "pool_seconds": round(elapsed, 1), "points": points, "workers": self.workers,
                "sessions": {result.session.name: [len(result.session.points), round(result.seconds, 2)]
                             for result in found},
                "transients": {result.session.name: transient_summary(result) for result in found}}
            self.log(f"{label}: {len(sessions)} sessions, {points} points, {busy:.0f} session-seconds")
            results.append(found)
        self.log(f"pool of {len(jobs)} sessions: {elapsed:.0f} s on {self.workers} workers")
        return results

    def fresh_sessions(self, names: list) -> tuple[list, list]:
        """Kit grid plus midpoints for every arc, in sessions by timing-group block, and the charge sessions."""
        folder = self.runs("fresh")
        sessions, plan, charges, charge_plan = [], [], [], []
        for name in names:
            cell = self.kit.cell(name)
            netlist = folder / "netlists" / f"{cell.name}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(cell.subcircuit.text + "\n")
            arcs = ch.cell_arcs(cell)
            dense = (ch.with_midpoints(cell.slews), ch.with_midpoints(cell.loads))
            units = [(index, len(dense[0]) * len(dense[1])) for index in range(len(arcs))]
            groups = ch.blocks(units, BLOCK_POINTS)
            for block in groups:
                label = cell.name if len(groups) == 1 else f"{cell.name}__groups_{block[0]}_to_{block[-1]}"
                sessions.append(ch.grid_session(label, cell.subcircuit.name, netlist, cell, arcs,
                                                {index: dense for index in block}))
                plan.append(("groups", cell, block))
            charges.append(ch.charge_session(f"{cell.name}__charge", cell.subcircuit.name, netlist, cell, arcs,
                                             *capacitance_point(cell)))
            charge_plan.append(("charge", cell, None))
        return sessions + charges, plan + charge_plan

    def fresh_results(self, plan: list, measured: list) -> tuple[list, dict]:
        """The refined written grid and tables of every arc."""
        by_arc, charges, cells = {}, {}, []
        for (kind, cell, block), session_result in zip(plan, measured):
            if kind == "charge":
                charges[cell.name] = session_result
                cells.append(cell)
                continue
            for index in block:
                by_arc[(cell.name, index)] = session_result

        results, written_grids = [], {}
        for cell in cells:
            charge = charges[cell.name]
            result = CellResult(cell.name, cell)
            grids = {}
            for index, arc in enumerate(charge.session.arcs):
                session_result = by_arc[(cell.name, index)]
                dense = ch.arc_tables(session_result, index, ch.with_midpoints(cell.slews),
                                      ch.with_midpoints(cell.loads), self.header.slew_derate)
                if not dense.ok:
                    result.omitted.append((arc.key, failure_text(dense)))
                    result.arcs.append(dense)
                    continue
                slews, loads, added = ch.refine(dense, cell.slews, cell.loads)
                grids[index] = (slews, loads)
                result.arcs.append(subset_tables(dense, slews, loads))
                self.log(f"{cell.name} {arc.key}: written grid {len(slews)} x {len(loads)} "
                         f"from the kit's {len(cell.slews)} x {len(cell.loads)}")
            written_grids[cell.name] = grids
            ch.attach_charge(result.arcs, charge, *capacitance_point(cell))
            good = [tables for tables in result.arcs if tables.ok]
            result.capacitance = capacitance(cell, good, self.header.voltage)
            results.append(result)
        return results, written_grids

    def stress(self, names: list) -> dict:
        found = {}
        for done, name in enumerate(names, start=1):
            cell = self.kit.cell(name)
            start = time.perf_counter()
            found[name], cached = stress.analyse(cell, self.kit, self.header, self.runs("stress") / name,
                                                 self.cache)
            self.sessions["cached" if cached else "simulated"] += 1
            self.log(ch.progress_line("stress", name, len(found[name]), time.perf_counter() - start, False,
                                      done, len(names), cached))
        return found

    def shift_sessions(self, names: list, stressed: dict, positions: dict, levels=factors.LEVELS_MV,
                       step_scale: float = 1.0) -> tuple[list, list]:
        """One session a shared run, split by arc into blocks, looping over dvth 0 and each level.

        The shift of a point takes its fresh value from the same session at
        dvth = 0, so both runs share the netlist and the time step.
        """
        folder = self.runs("aged")
        netlists = folder / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)
        sessions, plan = [], []
        for name in names:
            cell = self.kit.cell(name)
            arcs = ch.cell_arcs(cell)
            shifted = netlists / f"{name}.sp"
            shifted.write_text(stress.shifted_subcircuit(cell.subcircuit, name, {}))
            sources = [device.name for device in cell.subcircuit.devices]
            slews, loads = shift_grid(cell, positions)
            runs, _ = stress.shared_runs(name, stressed[name])
            for run in runs:
                variants = [ch.Variant(f"{run.name}__0mV")] + [
                    ch.Variant(f"{run.name}__{stress.corner_name(level)}", stress.run_shifts(run, level / 1000.0))
                    for level in levels]
                units = [(index, len(slews) * len(loads) * len(variants)) for index in range(len(arcs))]
                groups = ch.blocks(units, BLOCK_POINTS)
                for block in groups:
                    label = run.name if len(groups) == 1 else f"{run.name}__arcs_{block[0]}_to_{block[-1]}"
                    points = [(variant, index, slew, load) for variant in range(len(variants)) for index in block
                              for slew in slews for load in loads]
                    sessions.append(ch.point_session(label, name, shifted, cell, arcs, points, variants,
                                                     sources, step_scale))
                    plan.append((name, run, block, (slews, loads), tuple(levels)))
        return sessions, plan

    def shift_results(self, plan: list, measured: list) -> "ShiftTables":
        found = ShiftTables()
        for (name, run, block, (slews, loads), levels), result in zip(plan, measured):
            arcs = result.session.arcs
            for index in block:
                arc = arcs[index]
                rows = [ch.table_rows(result, index, slews, loads, self.header.slew_derate, variant)
                        for variant in range(len(levels) + 1)]
                for edge, transition in factors.EDGES.items():
                    failures = [(level, failure) for level, (_, failed) in zip((0.0,) + levels, rows)
                                for failure in failed if failure[2] in (edge, transition)]
                    if failures:
                        level, (slew, load, table, reason) = failures[0]
                        found.omitted.append((name, run.name, arc.key, edge,
                                              f"{len(failures)} failed values, first {table} at {level:g} mV, "
                                              f"slew {slew:g} ns, load {load:g} pF: {reason}"))
                        continue
                    fresh = {table: rows[0][0][table] for table in (edge, transition)}
                    shifts = {level: {table: [[aged - base for aged, base in zip(aged_row, base_row)]
                                              for aged_row, base_row in zip(rows[number][0][table], fresh[table])]
                                      for table in (edge, transition)}
                              for number, level in enumerate(levels, start=1)}
                    found.edges[(name, run.name, arc.key, edge)] = ShiftEdge(
                        name, run.name, arc, edge, list(slews), list(loads), fresh, shifts)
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

    def at(self, level_mv: float, table: str) -> list:
        return factors.shift_at_level({level: tables[table] for level, tables in self.shifts.items()}, level_mv)


@dataclass
class ShiftTables:
    edges: dict = field(default_factory=dict)    # (cell, run, arc key, edge) -> ShiftEdge
    omitted: list = field(default_factory=list)  # (cell, run, arc key, edge, reason)

    def dropped(self, cell: str, run: str, arc_key: str) -> list:
        return [entry for entry in self.omitted if entry[:3] == (cell, run, arc_key)]


def shift_positions() -> dict:
    """The direct-run grid as kit positions, and the interpolant, from cells.toml."""
    data = tomllib.loads(resources.files("quill_derate").joinpath("cells.toml").read_text())
    try:
        grid = data["shift_grid"]
        positions = {"slews": [float(value) for value in grid["slew_positions"]],
                     "loads": [float(value) for value in grid["load_positions"]],
                     "interpolant": grid["interpolant"]}
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"cells.toml: the shift_grid section is incomplete ({error})") from None
    factors.interpolant(positions["interpolant"])
    for axis in ("slews", "loads"):
        values = positions[axis]
        if values != sorted(set(values)) or values[0] != 1 or values[-1] != 7:
            raise FlowError(f"cells.toml: shift_grid {axis} positions must increase from 1 to 7")
        if any(factors.is_validation_position(value) for value in values):
            raise FlowError(f"cells.toml: a shift_grid {axis} position sits at a validation point")
    return positions


def shift_grid(cell, positions: dict) -> tuple[list, list]:
    return ([factors.position_value(cell.slews, value) for value in positions["slews"]],
            [factors.position_value(cell.loads, value) for value in positions["loads"]])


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


def selection_indices(positions: list) -> list:
    """Places of the selection grid's kit positions within a grid's positions."""
    try:
        return [positions.index(float(position)) for position in factors.SELECTION_POSITIONS]
    except ValueError:
        raise FlowError("the shift grid lacks a selection position (kit positions 1, 3, 5 and 7)") from None


def vector_aging(shifts: ShiftTables, stressed: dict, arcs_by_cell: dict, positions: dict, levels) -> list:
    """%aging of every arc edge, vector and level over the selection grid.

    A vector that stresses no device has a %aging of exactly 0; an edge whose
    shared run dropped it has none.
    """
    rows_at = selection_indices(positions["slews"])
    columns_at = selection_indices(positions["loads"])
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
                            fresh = [[edge_shift.fresh[edge][i][j] for j in columns_at] for i in rows_at]
                            shift = edge_shift.at(level, edge)
                            aging = factors.aging_percent(fresh, [[shift[i][j] for j in columns_at] for i in rows_at])
                        entries.append({"cell": cell, "vector": bits, "run": run, "arc": arc_key, "edge": edge,
                                        "level_mv": level, "aging_pct": round(aging, 4)})
    return entries


def vector_results(fresh: list, stressed: dict, shifts: ShiftTables, level_mv: float, interpolant: str) -> list:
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
