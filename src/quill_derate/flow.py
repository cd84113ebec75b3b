import json
import os
import time
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import characterize as ch
from . import stress
from .kit import Kit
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

    def _timed(self, label, sessions, folder):
        start = time.perf_counter()
        measured = ch.run_sessions(sessions, self.kit, self.header, folder, self.workers, label, self.log,
                                   self.cache)
        elapsed = time.perf_counter() - start
        for result in measured:
            self.sessions["cached" if result.cached else "simulated"] += 1
        points = sum(len(session.points) for session in sessions)
        self.timing[label] = {"seconds": round(elapsed, 1), "points": points, "workers": self.workers,
                              "sessions": {result.session.name: [len(result.session.points), round(result.seconds, 2)]
                                           for result in measured},
                              "transients": {result.session.name: transient_summary(result) for result in measured}}
        self.log(f"{label}: {points} points in {elapsed:.0f} s on {self.workers} workers")
        return measured

    def fresh(self, names: list) -> tuple[list, dict]:
        """Kit grid plus midpoints for every arc, then the refined written grid."""
        cells = [self.kit.cell(name) for name in names]
        folder = self.runs("fresh")
        sessions, charges, owners = [], [], []
        for cell in cells:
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
                owners.append((cell, block))
            charges.append(ch.charge_session(f"{cell.name}__charge", cell.subcircuit.name, netlist, cell, arcs,
                                             *capacitance_point(cell)))
        measured = self._timed("fresh", sessions + charges, folder)
        by_arc = {(cell.name, index): session_result
                  for (cell, block), session_result in zip(owners, measured) for index in block}

        results, written_grids = [], {}
        for cell, charge in zip(cells, measured[len(sessions):]):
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

    def aged_direct(self, names: list, stressed: dict, grids: dict, level_mv: float) -> list:
        """Direct runs of every vector on the fresh written grid, in sessions by vector block.

        A session loops over its vectors with alterparam on one shift parameter a
        device. The numeric netlist of each variant, which signoff simulates, is
        written by the same code.
        """
        corner = stress.corner_name(level_mv)
        netlists = self.build / "netlists" / corner
        netlists.mkdir(parents=True, exist_ok=True)
        session_netlists = self.runs(corner) / "netlists"
        session_netlists.mkdir(parents=True, exist_ok=True)
        sessions, charges, owners = [], [], []
        for name in names:
            cell = self.kit.cell(name)
            arcs = ch.cell_arcs(cell)
            parametric = session_netlists / f"{name}.sp"
            parametric.write_text(stress.parametric_subcircuit(cell.subcircuit, name))
            # an arc whose fresh group failed has no grid, and so no points
            arc_grids = {index: grids[name].get(index, ([], [])) for index in range(len(arcs))}
            points = sum(len(slews) * len(loads) for slews, loads in arc_grids.values())

            units = []
            for bits in vectors(cell.inputs):
                variant = stress.variant_name(name, bits)
                shifts = stress.level_shifts(stressed[name][bits], level_mv / 1000.0)
                (netlists / f"{variant}.sp").write_text(stress.shifted_subcircuit(cell.subcircuit, variant, shifts))
                units.append((ch.Variant(variant, tuple(sorted((stress.shift_parameter(device), volts)
                                                               for device, volts in shifts.items()))), points))
            parameters = [stress.shift_parameter(device.name) for device in cell.subcircuit.devices]
            for block in ch.blocks(units, BLOCK_POINTS):
                label = block[0].name if len(block) == 1 else f"{block[0].name}_to_v{block[-1].name.rsplit('__v', 1)[1]}"
                sessions.append(ch.grid_session(label, name, parametric, cell, arcs, arc_grids, block, parameters))
                charges.append(ch.charge_session(f"{label}__charge", name, parametric, cell, arcs,
                                                 *capacitance_point(cell), block, parameters))
                owners.append((cell, arcs))
        measured = self._timed(f"aged {corner}", sessions + charges, self.runs(corner))

        results = []
        for (cell, arcs), session_result, charge in zip(owners, measured, measured[len(sessions):]):
            for variant_index, variant in enumerate(session_result.session.variants):
                result = CellResult(variant.name, cell)
                for index, arc in enumerate(arcs):
                    if index not in grids[cell.name]:
                        result.omitted.append((arc.key, "its fresh timing group failed"))
                        continue
                    slews, loads = grids[cell.name][index]
                    tables = ch.arc_tables(session_result, index, slews, loads, self.header.slew_derate,
                                           variant_index)
                    if not tables.ok:
                        result.omitted.append((arc.key, failure_text(tables)))
                    result.arcs.append(tables)
                ch.attach_charge(result.arcs, charge, *capacitance_point(cell), variant_index)
                good = [tables for tables in result.arcs if tables.ok]
                result.capacitance = capacitance(cell, good, self.header.voltage)
                results.append(result)
        return results


def transient_summary(measured) -> dict:
    times = measured.transients
    return {"count": len(times), "cached": measured.cached,
            "mean_s": round(sum(times) / len(times), 4) if times else None,
            "worst_s": round(max(times), 4) if times else None}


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


def aging_percent(fresh_rows: list, aged_rows: list) -> float:
    """%aging of an arc edge: summed shift over summed fresh delay."""
    fresh_sum = sum(sum(row) for row in fresh_rows)
    aged_sum = sum(sum(row) for row in aged_rows)
    if fresh_sum <= 0:
        raise FlowError("summed fresh delay is not positive, so %aging is undefined")
    return 100.0 * (aged_sum - fresh_sum) / fresh_sum


def save_json(data, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True))


def summarise(flow, fresh: list, stressed: dict, aged: list, level_mv: float, seconds: float) -> dict:
    fresh_by_cell = {result.name: result for result in fresh}
    aging = []
    for result in aged:
        base = fresh_by_cell[result.cell.name]
        base_arcs = {tables.arc.key: tables for tables in base.arcs if tables.ok}
        for tables in result.arcs:
            if not tables.ok or tables.arc.key not in base_arcs:
                continue
            reference = base_arcs[tables.arc.key]
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                aging.append({
                    "variant": result.name, "arc": tables.arc.key, "table": name,
                    "aging_pct": round(aging_percent(reference.tables[name], tables.tables[name]), 4),
                })
    omitted = []
    for result in list(fresh) + list(aged):
        omitted += [(result.name, key, reason) for key, reason in result.omitted]
    return {
        "level_mv": level_mv,
        "seconds": seconds,
        "timing": flow.timing,
        "workers": flow.workers,
        "stressed": {cell: {bits: vector.stressed for bits, vector in vectors_.items()}
                     for cell, vectors_ in stressed.items()},
        "grids": {result.name: {tables.arc.key: [len(tables.slews), len(tables.loads)]
                                for tables in result.arcs if tables.ok} for result in fresh},
        "capacitance_pf": {result.name: result.capacitance for result in fresh},
        "aging": aging,
        "omitted": omitted,
    }
