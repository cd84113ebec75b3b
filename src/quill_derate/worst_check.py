import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .liberty import LibertyError, Simple, parse_file

EDGES = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
VECTOR_LIBRARY = "bti_*.lib"
LEVEL_TEXT = re.compile(r"(\d+)(?:p(\d+))?mV")
COMMENT = re.compile(r"worst vectors at (\S+) mV by %aging over the selection grid: (.+)")
COMMENT_ENTRY = re.compile(r"(cell_rise|cell_fall) v([01]+) ([+-]\d+\.\d{6}) %")
GRID_TOLERANCE = 1e-6


class WorstCheckError(RuntimeError):
    pass


@dataclass
class Result:
    """Counts summed over the levels, and every problem found."""
    levels: int = 0
    cells: int = 0
    timing_groups: int = 0
    edges: int = 0
    problems: list = field(default_factory=list)
    left_out: list = field(default_factory=list)  # (cell, reason), once a level

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        return (f"{self.levels} levels, {self.cells} cells, {self.timing_groups} timing groups, "
                f"{self.edges} arc edges confirmed, {len(self.left_out)} cells rightly left out, "
                f"{len(self.problems)} problems")


def kit_selection(kit, fresh_path) -> dict:
    """Slews and loads at kit positions 1, 3, 5 and 7 of every cell of the fresh library."""
    selection = {}
    for cell in load(fresh_path).groups("cell"):
        found = kit.cell(cell.args[0])
        selection[cell.args[0]] = (found.slews[0:7:2], found.loads[0:7:2])
        if len(selection[cell.args[0]][0]) != 4 or len(selection[cell.args[0]][1]) != 4:
            raise WorstCheckError(f"{cell.args[0]}: the kit grid has fewer than seven slews or loads")
    return selection


def check(fresh_path, vectors_folder, aged_folder, selection: dict, levels: list,
          left_out: dict | None = None) -> Result:
    """Confirm that each aged library holds the worst vector's tables for every arc edge.

    selection maps a cell name to its four slews and four loads of the selection grid,
    and levels names every level the build must hold (51p5mV). A cell must be
    missing from an aged library exactly when one of its timing groups is
    left out: left_out maps a cell to the (pin, related pin, when) keys that
    the run left out of the fresh library or of the aged tables, and every
    vector must hold every other group of the fresh cell.
    """
    fresh = load(fresh_path)
    library_name = fresh.args[0] if fresh.args else None
    if fresh.kind != "library" or not library_name:
        raise WorstCheckError(f"{fresh_path}: not a named library")
    if not levels:
        raise WorstCheckError("no level to check")

    result = Result()
    pairs = level_pairs(Path(vectors_folder), Path(aged_folder), library_name, result.problems)
    for level in levels:
        if level not in pairs:
            result.problems.append(f"{level}: the build lacks the vector or the aged library of this level")
    for level, (vectors_path, aged_path) in pairs.items():
        result.levels += 1
        vectors = load(vectors_path)
        aged = load(aged_path)
        if aged.args[:1] != [aged_path.stem]:
            result.problems.append(f"{level}: {aged_path.name} names its library "
                                   f"{', '.join(aged.args) or 'nothing'}, not {aged_path.stem}")
        expected = f"{library_name}_vectors_bti_{level}"
        if vectors.args[:1] != [expected]:
            result.problems.append(f"{level}: {vectors_path.name} names its library "
                                   f"{', '.join(vectors.args) or 'nothing'}, not {expected}")
        result.problems += [f"{level} header: {difference}"
                            for difference in differences(fresh, aged, {"cell", "comment"})]
        check_level(Level(level, fresh, vectors, aged, selection, result, left_out or {}))
    return result


def level_text(level_mv: float) -> str:
    """The level as library names hold it (51p5mV)."""
    return f"{level_mv:g}".replace(".", "p") + "mV"


def load(path):
    try:
        return parse_file(path).root
    except LibertyError as error:
        raise WorstCheckError(str(error)) from None


def level_pairs(vectors_folder: Path, aged_folder: Path, library_name: str, problems: list) -> dict:
    prefix = f"{library_name}_bti_"
    vectors = {path.stem.removeprefix("bti_"): path for path in vectors_folder.glob(VECTOR_LIBRARY)}
    aged = {path.stem.removeprefix(prefix): path for path in aged_folder.glob(f"{prefix}*.lib")}
    for level in sorted(set(vectors) | set(aged)):
        level_value(level)
        if level not in vectors:
            problems.append(f"{level}: {aged[level]} has no vector library in {vectors_folder}")
        elif level not in aged:
            problems.append(f"{level}: {vectors[level]} has no aged library in {aged_folder}")

    paired = sorted(set(vectors) & set(aged), key=level_value)
    if not paired:
        raise WorstCheckError(f"no level has both a vector library in {vectors_folder} "
                              f"and an aged library in {aged_folder}")
    return {level: (vectors[level], aged[level]) for level in paired}


def level_value(level: str) -> float:
    match = LEVEL_TEXT.fullmatch(level)
    value = float(f"{match[1]}.{match[2] or 0}") if match else None
    if value is None or level_text(value) != level:
        raise WorstCheckError(f"cannot read a level from {level!r}")
    return value


@dataclass
class Level:
    name: str
    fresh: object
    vectors: object
    aged: object
    selection: dict
    result: Result
    left_out: dict = field(default_factory=dict)

    def problem(self, text: str):
        self.result.problems.append(f"{self.name} {text}")


def cells_by_name(library) -> dict:
    cells = {}
    for cell in library.groups("cell"):
        if cell.args:
            cells.setdefault(cell.args[0], []).append(cell)
    return cells


def check_level(level: Level):
    fresh_cells = cells_by_name(level.fresh)
    aged_cells = cells_by_name(level.aged)
    variants = {name: cells[0] for name, cells in cells_by_name(level.vectors).items()}

    for name, cells in aged_cells.items():
        if name not in fresh_cells:
            level.problem(f"{name}: not a cell of the fresh library")
        elif len(cells) > 1:
            level.problem(f"{name}: {len(cells)} cells of this name in the aged library")

    for name, (fresh_cell, *_) in fresh_cells.items():
        vectors = cell_vectors(fresh_cell)
        absent = [bits for bits in vectors if f"{name}__v{bits}" not in variants]
        if absent:
            level.problem(f"{name}: the vector library lacks " + ", ".join(f"v{bits}" for bits in absent))
            continue
        cell_variants = {bits: variants[f"{name}__v{bits}"] for bits in vectors}
        reason = left_out_reason(level, name, fresh_cell, cell_variants)
        if reason and name in aged_cells:
            level.problem(f"{name}: kept in the aged library although {reason}")
            continue
        if reason:
            level.result.left_out.append((name, reason))
            continue
        if name not in aged_cells:
            level.problem(f"{name}: missing from the aged library")
            continue
        aged_cell = aged_cells[name][0]
        level.result.cells += 1
        for difference in differences(fresh_cell, aged_cell, {"timing"}):
            level.problem(f"{name}: {difference}")
        if name not in level.selection:
            raise WorstCheckError(f"{name}: no selection grid given")
        check_cell(level, name, fresh_cell, aged_cell, cell_variants)


def left_out_reason(level: Level, name: str, fresh_cell, variants: dict) -> str | None:
    """Why a cell must be missing from the aged library, or None where every timing group has its tables."""
    fresh = timing_groups(fresh_cell, f"{name} of the fresh library")
    for key in level.left_out.get(name, ()):
        if key in fresh:
            return f"the run left out the aged tables of {timing_label(key)}"
        return f"the run left {timing_label(key)} out of the fresh library"
    for bits, cell in variants.items():
        held = timing_groups(cell, f"{name}__v{bits}")
        lacking = [key for key in fresh if key not in held]
        if lacking:
            return f"v{bits} lacks {timing_label(lacking[0])}"
    return None


def cell_vectors(cell) -> list:
    inputs = [pin for pin in cell.groups("pin") if pin.attr("direction") == "input"]
    return [format(number, f"0{len(inputs)}b") for number in range(2 ** len(inputs))]


def timing_groups(cell, where: str) -> dict:
    groups = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            key = (pin.args[0] if pin.args else "", timing.attr_text("related_pin"), timing.attr_text("when"))
            if key in groups:
                raise WorstCheckError(f"{where}: two timing groups {timing_label(key)}")
            groups[key] = timing
    return groups


def label_key(label: str) -> tuple:
    """(pin, related pin, when) of a characterisation arc key such as A-Y/!B or A-Y/always."""
    arc, slash, state = label.partition("/")
    related, dash, pin = arc.partition("-")
    if not (slash and dash and related and pin and state):
        raise WorstCheckError(f"{label!r} is not an arc key")
    return pin, related, None if state == "always" else state


def timing_label(key) -> str:
    pin, related, when = key
    return f"{pin} from {related}" + (f" when {when}" if when is not None else "")


def check_cell(level: Level, name: str, fresh_cell, aged_cell, variants: dict):
    fresh = timing_groups(fresh_cell, f"{name} of the fresh library")
    aged = timing_groups(aged_cell, f"{name} of the aged library")
    held = {bits: timing_groups(cell, f"{name}__v{bits}") for bits, cell in variants.items()}

    for key in aged.keys() - fresh.keys():
        level.problem(f"{name} {timing_label(key)}: not a timing group of the fresh cell")

    for key, fresh_group in fresh.items():
        where = f"{name} {timing_label(key)}"
        if key not in aged:
            level.problem(f"{where}: missing although every vector holds it")
            continue
        level.result.timing_groups += 1
        variant_groups = {bits: held[bits][key] for bits in variants}
        check_timing(level, where, level.selection[name], fresh_group, aged[key], variant_groups)


def check_timing(level: Level, where: str, grid, fresh, aged, variants: dict):
    edges = [edge for edge in EDGES if fresh.group(edge) is not None]
    replaced = {table for edge in edges for table in (edge, EDGES[edge])}
    for difference in differences(fresh, aged, replaced | ({"comment"} if edges else set())):
        level.problem(f"{where}: {difference}")
    if not edges:
        return

    worst = {}
    confirmed = set()
    for edge in edges:
        agings = edge_agings(f"{where} {edge}", grid, fresh, variants, edge)

        # max keeps the first of equal values, and the vectors run in index order
        bits = max(agings, key=agings.get)
        worst[edge] = bits, agings[bits]
        if same_tables(level, where, edge, aged, variants, bits, agings):
            confirmed.add(edge)

    confirmed &= comment_edges(level, where, aged, worst)
    level.result.edges += len(confirmed)


def edge_agings(where: str, grid, fresh, variants: dict, edge: str) -> dict:
    slews, loads = grid
    fresh_delays = grid_points(where, fresh.group(edge), slews, loads)
    total = math.fsum(fresh_delays)
    if not total > 0:
        raise WorstCheckError(f"{where}: fresh delays over the selection grid sum to {total!r} ns")

    agings = {}
    for bits, variant in variants.items():
        table = variant.group(edge)
        if table is None:
            raise WorstCheckError(f"{where}: v{bits} lacks the table")
        delays = grid_points(f"{where} v{bits}", table, slews, loads)
        shift = math.fsum(delay - fresh_delay for delay, fresh_delay in zip(delays, fresh_delays))
        agings[bits] = 100.0 * shift / total
    return agings


def table_content(where: str, table):
    try:
        table.check_table()
        return table.index(1), table.index(2), table.matrix()
    except LibertyError as error:
        raise WorstCheckError(f"{where}: {error}") from None


def grid_points(where: str, table, slews, loads) -> list:
    slew_index, load_index, rows = table_content(where, table)
    row_numbers = [position(where, "slew", slew_index, slew) for slew in slews]
    column_numbers = [position(where, "load", load_index, load) for load in loads]
    return [rows[row][column] for row in row_numbers for column in column_numbers]


def position(where: str, what: str, index: list, value: float) -> int:
    for number, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=GRID_TOLERANCE):
            return number
    raise WorstCheckError(f"{where}: {what} {value:g} is not in the table's index")


def same_tables(level: Level, where: str, edge: str, aged, variants: dict, bits: str, agings: dict) -> bool:
    worst = f"worst is v{bits} ({agings[bits]:+.6f} %)"
    for kind in (edge, EDGES[edge]):
        expected = variants[bits].group(kind)
        found = aged.group(kind)
        if expected is None and found is None:
            continue
        if expected is None:
            raise WorstCheckError(f"{where} {kind}: v{bits} lacks the table")
        if found is None:
            level.problem(f"{where} {kind}: missing, {worst}")
            return False
        if len(aged.groups(kind)) > 1:
            level.problem(f"{where} {kind}: {len(aged.groups(kind))} tables of this kind")
            return False
        if found.args != expected.args:
            level.problem(f"{where} {kind}: template {', '.join(found.args) or 'none'}, "
                          f"v{bits} has {', '.join(expected.args) or 'none'}")
            return False
        content = table_content(f"{where} {kind} of the aged library", found)
        if content == table_content(f"{where} {kind} of v{bits}", expected):
            continue

        owners = [other for other, variant in variants.items() if variant.group(kind) is not None
                  and table_content(f"{where} {kind} of v{other}", variant.group(kind)) == content]
        taken = f"v{owners[0]} ({agings[owners[0]]:+.6f} %)" if owners else "the table of no vector"
        level.problem(f"{where} {kind}: {worst}, found {taken}")
        return False
    return True


def comment_edges(level: Level, where: str, aged, worst: dict) -> set:
    """Edges whose entry in the timing group's comment names the worst vector and its %aging."""
    level_text = f"{level_value(level.name):g}"
    entries = ", ".join(f"{edge} v{bits} {aging:+.6f} %" for edge, (bits, aging) in worst.items())
    expected = f"worst vectors at {level_text} mV by %aging over the selection grid: {entries}"

    comments = [child.value for child in aged.children if type(child) is Simple and child.name == "comment"]
    if not comments:
        level.problem(f"{where}: no comment, expected {expected!r}")
        return set()
    if len(comments) > 1:
        level.problem(f"{where}: {len(comments)} comments")
        return set()
    text = comments[0]
    if text == expected:
        return set(worst)

    match = COMMENT.fullmatch(text) if isinstance(text, str) else None
    parts = [COMMENT_ENTRY.fullmatch(part) for part in match[2].split(", ")] if match else []
    if (match is None or match[1] != level_text or None in parts
            or [part[1] for part in parts] != list(worst)):
        level.problem(f"{where}: comment {text!r} is malformed, expected {expected!r}")
        return set()

    confirmed = set()
    for part in parts:
        edge, bits, aging_text = part.groups()
        worst_bits, aging = worst[edge]
        if bits != worst_bits:
            level.problem(f"{where} {edge}: comment names v{bits} ({aging_text} %), "
                          f"worst is v{worst_bits} ({aging:+.6f} %)")
        elif aging_text != f"{aging:+.6f}":
            level.problem(f"{where} {edge}: comment gives v{bits} {aging_text} %, computed {aging:+.6f} %")
        else:
            confirmed.add(edge)
    return confirmed


# comparison of everything else

def differences(fresh, aged, skipped: set) -> list:
    """How aged departs from fresh, apart from the children named in skipped."""
    found = []
    before, after = attributes(fresh, skipped), attributes(aged, skipped)
    for name in ordered_union(before, after):
        if name not in after:
            found.append(f"{name} missing")
        elif name not in before:
            found.append(f"{name} added")
        elif not same_lists(before[name], after[name]):
            found.append(f"{name} {shown(before[name])} became {shown(after[name])}")

    before, after = subgroups(fresh, skipped), subgroups(aged, skipped)
    for key in ordered_union(before, after):
        kind, args, count = key
        label = f"{kind} ({', '.join(args)})" + (f" #{count + 1}" if count else "")
        if key not in after:
            found.append(f"{label} missing")
        elif key not in before:
            found.append(f"{label} added")
        else:
            found.extend(f"{label} {difference}"
                         for difference in differences(before[key], after[key], skipped))
    return found


def attributes(group, skipped: set) -> dict:
    values = {}
    for child in group.children:
        name = getattr(child, "name", None)
        if name is None or name in skipped:
            continue
        values.setdefault(name, []).append([child.value] if type(child) is Simple else child.values)
    return values


def subgroups(group, skipped: set) -> dict:
    groups = {}
    counts = {}
    for child in group.groups():
        if child.kind in skipped:
            continue
        key = (child.kind, tuple(child.args))
        count = counts.get(key, 0)
        counts[key] = count + 1
        groups[(*key, count)] = child
    return groups


def ordered_union(first: dict, second: dict) -> list:
    return list(first) + [key for key in second if key not in first]


def same_lists(first: list, second: list) -> bool:
    return len(first) == len(second) and all(
        len(one) == len(other) and all(map(same_value, one, other)) for one, other in zip(first, second))


def same_value(first, second) -> bool:
    if isinstance(first, float) and isinstance(second, float):
        return float(first) == float(second)
    if isinstance(first, str) and isinstance(second, str):
        return str(first) == str(second)
    return False


def shown(lists: list) -> str:
    return " / ".join(", ".join(str(getattr(value, "text", value)) for value in values) for values in lists)
