import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import checks, stress
from .liberty import LibertyError, parse_file

INVERTER = "sky130_fd_sc_hd__inv_1"
DELAY_TABLES = ("cell_rise", "cell_fall")
INDEX_TOLERANCE = 1e-6

UNDERESTIMATES = "underestimates"
OVERESTIMATES = "overestimates"
MATCHES = "matches"

HISTOGRAM_BINS = 24
FIGURE_INCHES = (8.0, 6.0)
FIGURE_DPI = 80


class RankError(RuntimeError):
    pass


@dataclass(frozen=True)
class EdgeAging:
    cell: str
    arc: str  # related pin-output/when
    edge: str  # cell_rise or cell_fall
    fresh_ns: float  # summed over the selection grid
    shift_ns: float
    aging_pct: float


@dataclass(frozen=True)
class CellAging:
    cell: str
    rank: int
    edges: tuple
    fresh_ns: float
    shift_ns: float
    aging_pct: float  # pooled over every arc edge
    ratio: float  # to inv_1 at the same level
    verdict: str  # what inv_1 does to this cell


@dataclass(frozen=True)
class Incomplete:
    cell: str
    arcs: tuple  # timing groups the aged library lacks

    @property
    def missing(self) -> int:
        return len(self.arcs)


@dataclass(frozen=True)
class Spread:
    least_cell: str
    least_pct: float
    greatest_cell: str
    greatest_pct: float

    @property
    def difference_pp(self) -> float:
        return self.greatest_pct - self.least_pct


@dataclass(frozen=True)
class LevelRanking:
    level_mv: float
    baseline_pct: float | None  # inv_1, None where the aged library leaves it out
    cells: tuple  # largest %aging first
    incomplete: tuple
    spread: Spread | None
    absent: tuple = ()  # cells to rank that the aged library does not hold
    library: str = ""
    left_out: dict = field(default_factory=dict)  # absent cells that pending lists, with omitted.txt's reasons

    def cell(self, name: str) -> CellAging:
        for entry in self.cells:
            if entry.cell == name:
                return entry
        if name in self.left_out:
            raise RankError(f"{name} is {left_out_text(self.level_mv)}")
        raise RankError(f"{name} is not ranked at {self.level_mv:g} mV")

    @property
    def ranked(self) -> bool:
        return self.baseline_pct is not None

    def unsettled(self) -> list:
        return [name for name in self.absent if name not in self.left_out]


@dataclass(frozen=True)
class Ranking:
    levels: tuple  # ascending level

    def at(self, level_mv: float) -> LevelRanking:
        for level in self.levels:
            if math.isclose(level.level_mv, level_mv, abs_tol=1e-9):
                return level
        shown = ", ".join(f"{level.level_mv:g}" for level in self.levels)
        raise RankError(f"no ranking at {level_mv:g} mV (levels {shown})")

    def ranked_levels(self) -> tuple:
        return tuple(level for level in self.levels if level.ranked)


def left_out_text(level_mv: float) -> str:
    return f"not ranked at {level_mv:g} mV: left out of the aged library (listed)"


def no_ranking_text(level: LevelRanking) -> str:
    return (f"no ranking at {level.level_mv:g} mV, because the aged library leaves out {INVERTER} (listed), "
            "so no cell can be set against it")


# reading
def read_root(path):
    try:
        root = parse_file(path).root
    except LibertyError as error:
        raise RankError(str(error)) from None
    if root.kind != "library":
        raise RankError(f"{path}: top group is {root.kind}, not library")
    return root


def timing_groups(cell) -> dict:
    """Timing groups of a cell by arc key (related pin-output/when)."""
    name = cell.args[0]
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            related = timing.attr("related_pin")
            if related is None:
                raise RankError(f"{name}: a timing group on {pin.args[0]} has no related_pin")
            key = f"{related}-{pin.args[0]}/{timing.attr('when') or 'always'}"
            if key in found:
                raise RankError(f"{name}: two timing groups for {key}")
            found[key] = timing
    return found


def places(index: list, values: list, what: str) -> list:
    found = []
    for value in values:
        for place, entry in enumerate(index):
            if math.isclose(entry, value, rel_tol=INDEX_TOLERANCE):
                found.append(place)
                break
        else:
            raise RankError(f"{what} {value:g} is not in the table's index {index}")
    return found


def selected_values(timing, table_name: str, selection: tuple, where: str) -> list:
    table = timing.group(table_name)
    if table is None:
        raise RankError(f"{where} has no {table_name}")
    slews, loads = selection
    try:
        table.check_table()
        rows = table.matrix()
        rows_at = places(table.index(1), slews, f"{where} {table_name}: slew")
        columns_at = places(table.index(2), loads, f"{where} {table_name}: load")
    except LibertyError as error:
        raise RankError(f"{where}: {error}") from None
    return [rows[i][j] for i in rows_at for j in columns_at]


def fresh_edges(fresh_root, selection: dict) -> dict:
    """Selected fresh delays of every cell of selection as {cell: {arc: {table: values}}}."""
    cells = {}
    for name, grid in selection.items():
        found = [cell for cell in fresh_root.groups("cell") if cell.args[:1] == [name]]
        if not found:
            raise RankError(f"the fresh library lacks {name}")
        if len(found) > 1:
            raise RankError(f"the fresh library holds {name} twice")
        arcs = {}
        for key, timing in timing_groups(found[0]).items():
            arcs[key] = {}
            for table_name in DELAY_TABLES:
                if timing.group(table_name) is None:
                    continue
                values = selected_values(timing, table_name, grid, f"fresh {name} {key}")
                if not math.fsum(values) > 0:
                    raise RankError(f"fresh {name} {key} {table_name}: summed delay over the selection "
                                    f"grid is {math.fsum(values):g} ns, not positive")
                arcs[key][table_name] = values
        cells[name] = arcs
    return cells


def lacking_cells(root, names) -> list:
    held = {cell.args[0] for cell in root.groups("cell") if cell.args}
    return [name for name in names if name not in held]


# ranking
def measure_cell(name: str, arcs: dict, aged_groups: dict, selection: tuple, level_mv: float) -> tuple:
    edges, fresh_all, shift_all = [], [], []
    for key, tables in arcs.items():
        for table_name, fresh in tables.items():
            aged = selected_values(aged_groups[key], table_name, selection, f"{level_mv:g} mV {name} {key}")
            shifts = [after - before for after, before in zip(aged, fresh)]
            fresh_ns, shift_ns = math.fsum(fresh), math.fsum(shifts)
            edges.append(EdgeAging(name, key, table_name, fresh_ns, shift_ns, 100.0 * shift_ns / fresh_ns))
            fresh_all += fresh
            shift_all += shifts

    fresh_ns = math.fsum(fresh_all)
    if not fresh_ns > 0:
        raise RankError(f"{name}: summed fresh delay over its arc edges is {fresh_ns:g} ns, not positive")
    shift_ns = math.fsum(shift_all)
    return tuple(edges), fresh_ns, shift_ns, 100.0 * shift_ns / fresh_ns


def verdict(ratio: float) -> str:
    if ratio > 1:
        return UNDERESTIMATES
    if ratio < 1:
        return OVERESTIMATES
    return MATCHES


def rank_level(fresh: dict, aged_root, level_mv: float, selection: dict) -> LevelRanking:
    measured, incomplete, absent = [], [], []
    for name, arcs in fresh.items():
        aged_cell = aged_root.group("cell", name)
        if aged_cell is None:
            absent.append(name)
            continue
        aged_groups = timing_groups(aged_cell)
        unknown = sorted(aged_groups.keys() - arcs.keys())
        if unknown:
            raise RankError(f"{level_mv:g} mV {name}: timing groups {', '.join(unknown)} are not in the fresh library")
        lacking = tuple(key for key in arcs if key not in aged_groups)
        # a cell whose every fresh timing group failed has nothing to pool
        if lacking or not any(arcs.values()):
            incomplete.append(Incomplete(name, lacking))
            continue
        measured.append((name, *measure_cell(name, arcs, aged_groups, selection[name], level_mv)))

    # the cells held are still read, so a broken table fails at a level without inv_1 too
    if INVERTER in absent:
        return LevelRanking(level_mv, None, (), tuple(incomplete), None, tuple(absent))

    # sorted() is stable, so equal figures keep the fresh library's cell order
    measured.sort(key=lambda entry: entry[4], reverse=True)
    baseline = next((entry[4] for entry in measured if entry[0] == INVERTER), None)
    if baseline is None:
        raise RankError(f"{INVERTER} is not ranked at {level_mv:g} mV, so no cell can be set against it")
    if not baseline > 0:
        raise RankError(f"{INVERTER} ages by {baseline:g} % at {level_mv:g} mV, so ratios to it mean nothing")

    cells = []
    for place, (name, edges, fresh_ns, shift_ns, aging) in enumerate(measured, start=1):
        ratio = aging / baseline
        cells.append(CellAging(name, place, edges, fresh_ns, shift_ns, aging, ratio, verdict(ratio)))
    spread = Spread(cells[-1].cell, cells[-1].aging_pct, cells[0].cell, cells[0].aging_pct)
    return LevelRanking(level_mv, baseline, tuple(cells), tuple(incomplete), spread, tuple(absent))


def rank(fresh_root, aged_roots: dict, selection: dict) -> Ranking:
    """The cells of selection ranked by pooled %aging at every level, against inv_1.

    aged_roots maps the level in mV to the aged library's root group, and
    selection maps each cell to rank, in order, to its (slews, loads) of the
    selection grid. A cell that the fresh library lacks fails. A cell that an
    aged library lacks is kept in its level's absent cells, and settle() must
    find it on the pending list before the ranking is shown.
    """
    if INVERTER not in selection:
        raise RankError(f"{INVERTER} is not among the cells to rank, so no cell can be set against it")
    if not aged_roots:
        raise RankError("no aged library to rank")
    fresh = fresh_edges(fresh_root, selection)
    return Ranking(tuple(rank_level(fresh, aged_roots[level_mv], float(level_mv), selection)
                         for level_mv in sorted(aged_roots)))


def rank_files(fresh_path, aged_paths: dict, selection: dict) -> Ranking:
    """rank() on the libraries in these files; a cell to rank that the fresh one lacks fails, naming the file."""
    fresh = read_root(fresh_path)
    aged = {level_mv: read_root(path) for level_mv, path in aged_paths.items()}
    lacking = lacking_cells(fresh, selection)
    if lacking:
        raise RankError(f"{fresh_path} lacks {', '.join(lacking)} of the cells to rank")
    found = rank(fresh, aged, selection)
    return Ranking(tuple(replace(level, library=str(aged_paths[level_mv]))
                         for level, level_mv in zip(found.levels, sorted(aged_paths))))


def settle(ranking: Ranking, omitted_path, pending_path) -> Ranking:
    """The ranking with every cell an aged library lacks found on the pending list.

    omitted.txt and pending are read only when a level lacks a cell. A
    lacking cell passes only where pending covers each of its omitted.txt
    lines at that level's corner; any other fails, naming the library.
    """
    levels = []
    for level in ranking.levels:
        if not level.absent:
            levels.append(level)
            continue
        where = level.library or f"the aged library at {level.level_mv:g} mV"
        try:
            listed = checks.listed_absent(omitted_path, pending_path, stress.corner_name(level.level_mv))
        except checks.CheckError as error:
            raise RankError(f"{where} lacks {', '.join(level.absent)} of the cells to rank, and the pending list "
                            f"cannot be read against it: {error}") from None
        unlisted = [name for name in level.absent if name not in listed]
        if unlisted:
            raise RankError(f"{where} lacks {', '.join(unlisted)} of the cells to rank, and the pending list does "
                            f"not cover {'its' if len(unlisted) == 1 else 'their'} lines of omitted.txt")
        levels.append(replace(level, left_out={name: tuple(listed[name]) for name in level.absent}))
    return Ranking(tuple(levels))


def require_settled(ranking: Ranking):
    for level in ranking.levels:
        unsettled = level.unsettled()
        if unsettled:
            where = level.library or f"the aged library at {level.level_mv:g} mV"
            raise RankError(f"{where} lacks {', '.join(unsettled)} of the cells to rank, and the ranking was not "
                            "set against the pending list")


# reporting
def table_markdown(ranking: Ranking, heading: str = "##") -> str:
    require_settled(ranking)
    lines = []
    for level in ranking.levels:
        lines += [f"{heading} {level.level_mv:g} mV", ""]
        others = [name for name in level.left_out if name != INVERTER]
        if not level.ranked:
            text = no_ranking_text(level)
            lines.append(f"{text[0].upper()}{text[1:]}.")
            if others:
                lines += ["", f"The aged library also leaves out {', '.join(others)} (listed)."]
            lines.append("")
            continue
        lines += ["| Rank | Cell | Arc edges | %aging | Ratio to inv_1 | inv_1 |",
                  "|---|---|---|---|---|---|"]
        for cell in level.cells:
            lines.append(f"| {cell.rank} | {cell.cell} | {len(cell.edges)} | {cell.aging_pct:.3f} | "
                         f"{cell.ratio:.3f} | {cell.verdict} |")
        spread = level.spread
        lines += ["", f"Single-cell %aging runs from {spread.least_pct:.3f} % ({spread.least_cell}) to "
                      f"{spread.greatest_pct:.3f} % ({spread.greatest_cell}), a spread of "
                      f"{spread.difference_pp:.3f} pp."]
        if level.incomplete:
            shown = ", ".join(f"{entry.cell} ({entry.missing} timing group{'s' if entry.missing > 1 else ''})"
                              if entry.missing else f"{entry.cell} (no delay table in the fresh library)"
                              for entry in level.incomplete)
            lines += ["", f"Not ranked, because the aged library lacks timing groups: {shown}."]
        if others:
            lines += ["", f"Not ranked, because the aged library leaves them out (listed): {', '.join(others)}."]
        lines.append("")
    return "\n".join(lines)


def histogram_png(ranking: Ranking, path, level_mv: float = 51.5) -> Path:
    """One panel per cell with the histogram of its arc-edge %aging at one level."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    require_settled(ranking)
    level = ranking.at(level_mv)
    if not level.ranked:
        raise RankError(f"no histogram: {no_ranking_text(level)}")
    values = [edge.aging_pct for cell in level.cells for edge in cell.edges]
    low, high = math.floor(min(values)), math.ceil(max(values))
    if high == low:
        high = low + 1
    # every panel shares the bins, so the panels can be compared by eye
    bins = [low + (high - low) * step / HISTOGRAM_BINS for step in range(HISTOGRAM_BINS + 1)]

    count = len(level.cells)
    columns = math.ceil(math.sqrt(count))
    rows = -(-count // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=FIGURE_DPI,
                                   sharex=True, squeeze=False)
    for panel, cell in zip(axes.flat, level.cells):
        panel.hist([edge.aging_pct for edge in cell.edges], bins=bins, color="#4a6f8a")
        panel.axvline(level.baseline_pct, color="#b03a2e", linewidth=0.8)
        panel.set_title(f"{cell.cell.removeprefix('sky130_fd_sc_hd__')}: {cell.aging_pct:.2f} %", fontsize=7)
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
        panel.tick_params(labelsize=6)
    for panel in axes.flat[count:]:
        panel.set_visible(False)
    figure.supxlabel(f"arc-edge %aging at {level.level_mv:g} mV (red: inv_1 pooled)", fontsize=8)
    figure.supylabel("arc edges", fontsize=8)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    return path
