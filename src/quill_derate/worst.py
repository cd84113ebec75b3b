import copy
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import factors, stress
from .liberty import Group, LibertyError, Simple, parse_file, write_file
from .logic import vector_index, vectors

INDEX_TOLERANCE = 1e-6


class WorstError(RuntimeError):
    pass


@dataclass
class Choice:
    """The worst vector of one arc edge at one level."""
    cell: str
    timing: tuple  # output pin, related pin, when (None without one)
    edge: str
    vector: str
    aging_pct: float
    agings: dict = field(default_factory=dict)  # bits -> %aging

    @property
    def label(self) -> str:
        return timing_label(self.timing)


@dataclass
class Selection:
    level_mv: float
    choices: list = field(default_factory=list)
    omitted: list = field(default_factory=list)  # (cell, timing label, reason)

    def cells_left_out(self) -> list:
        """Cells with a timing group left out, which the aged library leaves out whole."""
        return list(dict.fromkeys(cell for cell, _, _ in self.omitted))


def aged_name(kit_name: str, level_mv: float) -> str:
    return f"{kit_name}_{stress.corner_name(level_mv)}"


def selection_grid(cell) -> tuple[list, list]:
    """Kit slews and loads at the selection positions of a kit cell."""
    return ([cell.slews[position - 1] for position in factors.SELECTION_POSITIONS],
            [cell.loads[position - 1] for position in factors.SELECTION_POSITIONS])


def timing_key(pin: Group, timing: Group) -> tuple:
    return pin.args[0], timing.attr("related_pin"), timing.attr("when")


def timing_label(key: tuple) -> str:
    """The arc key of the characterisation (A-Y/!B), as omissions and pending rows name it."""
    output, related, when = key
    return f"{related}-{output}/{when or 'always'}"


def timing_groups(cell: Group) -> dict:
    found = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            key = timing_key(pin, timing)
            if key in found:
                raise WorstError(f"{cell.args[0]}: two timing groups of {key[1]} to {key[0]} when {key[2]}")
            found[key] = timing
    return found


def input_pins(cell: Group) -> list:
    return [pin.args[0] for pin in cell.groups("pin") if str(pin.attr("direction")) == "input"]


def _places(index: list, values: list, axis: str, where: str) -> list:
    places = []
    for value in values:
        near = [i for i, entry in enumerate(index) if math.isclose(entry, value, rel_tol=INDEX_TOLERANCE)]
        if len(near) != 1:
            raise WorstError(f"{where}: the {axis} index lacks the selection value {value:g}")
        places.append(near[0])
    return places


def edge_aging(fresh: Group, aged: Group, slews: list, loads: list, where: str) -> float:
    """%aging of one delay table over the selection grid, from table values as written."""
    try:
        if fresh.index(1) != aged.index(1) or fresh.index(2) != aged.index(2):
            raise WorstError(f"{where}: the vector's grid differs from the fresh grid")
        rows = _places(fresh.index(1), slews, "slew", where)
        columns = _places(fresh.index(2), loads, "load", where)
        before, after = fresh.matrix(), aged.matrix()
    except LibertyError as error:
        raise WorstError(f"{where}: {error}") from None
    shift = math.fsum(after[i][j] - before[i][j] for i in rows for j in columns)
    total = math.fsum(before[i][j] for i in rows for j in columns)
    if not total > 0:
        raise WorstError(f"{where}: the summed fresh delay over the selection grid is not positive")
    return 100.0 * shift / total


def worst_vector(agings: dict) -> str:
    """Largest %aging; a tie goes to the lower vector index."""
    if not agings:
        raise WorstError("no vector to choose from")
    return max(agings, key=lambda bits: (agings[bits], -vector_index(bits)))


def choose(fresh_root: Group, vector_root: Group, selection: dict, level_mv: float,
           left_out: dict | None = None) -> Selection:
    """The worst vector of every arc edge of every fresh cell at one level.

    left_out maps (cell, label) to the reason the run left that timing group
    out, of the fresh library or of the aged tables alone.
    """
    found = Selection(level_mv)
    left_out = left_out or {}
    for cell in fresh_root.groups("cell"):
        name = cell.args[0]
        if name not in selection:
            raise WorstError(f"{name}: no selection grid")
        held = {timing_label(key) for key in timing_groups(cell)}
        found.omitted += [(name, label, reason) for (owner, label), reason in left_out.items()
                          if owner == name and label not in held]
        slews, loads = selection[name]
        variants = {bits: vector_root.group("cell", stress.variant_name(name, bits))
                    for bits in vectors(input_pins(cell))}
        missing = [bits for bits, variant in variants.items() if variant is None]
        if missing:
            raise WorstError(f"{name}: the vector library at {level_mv:g} mV has no variant for vector "
                             f"{missing[0]}")
        groups = {bits: timing_groups(variant) for bits, variant in variants.items()}
        for key, timing in timing_groups(cell).items():
            label = timing_label(key)
            if (name, label) in left_out:
                found.omitted.append((name, label, left_out[(name, label)]))
                continue
            lacking = [bits for bits in variants if key not in groups[bits]]
            if lacking:
                found.omitted.append((name, label, f"vector {lacking[0]} was left without this timing group at "
                                                   f"{level_mv:g} mV, so no worst vector is chosen"))
                continue
            for edge in factors.EDGES:
                agings = {}
                for bits in variants:
                    where = f"{name} {label} {edge} vector {bits} at {level_mv:g} mV"
                    for table_name in (edge, factors.EDGES[edge]):
                        if timing.group(table_name) is None or groups[bits][key].group(table_name) is None:
                            raise WorstError(f"{where}: no {table_name} table")
                    table = groups[bits][key].group(edge)
                    agings[bits] = edge_aging(timing.group(edge), table, slews, loads, where)
                bits = worst_vector(agings)
                found.choices.append(Choice(name, key, edge, bits, agings[bits], agings))
    return found


def comment_text(choices: list, level_mv: float) -> str:
    parts = ", ".join(f"{choice.edge} v{choice.vector} {choice.aging_pct:+.6f} %" for choice in choices)
    return f"worst vectors at {level_mv:g} mV by %aging over the selection grid: {parts}"


def aged_root(fresh_root: Group, vector_root: Group, selection: Selection, name: str, note: str) -> Group:
    """The fresh library with each arc edge's tables from its worst vector."""
    root = copy.deepcopy(fresh_root)
    root.args = [name]
    root.set("comment", note)
    chosen = {}
    for choice in selection.choices:
        chosen.setdefault((choice.cell, choice.timing), []).append(choice)
    # a cell kept with an input that has no arc would let OpenSTA drop its paths unwarned
    gone = set(selection.cells_left_out())
    root.children = [child for child in root.children
                     if not (type(child) is Group and child.kind == "cell" and child.args[0] in gone)]
    for cell in root.groups("cell"):
        for pin in cell.groups("pin"):
            kept = []
            for child in pin.children:
                if type(child) is not Group or child.kind != "timing":
                    kept.append(child)
                    continue
                key = timing_key(pin, child)
                choices = chosen.get((cell.args[0], key))
                if not choices or len(choices) != len(factors.EDGES):
                    raise WorstError(f"{cell.args[0]} {key}: not every edge has a worst vector")
                for choice in choices:
                    variant = vector_root.group("cell", stress.variant_name(choice.cell, choice.vector))
                    source = timing_groups(variant)[key]
                    for table in (choice.edge, factors.EDGES[choice.edge]):
                        replace_table(child, copy.deepcopy(source.group(table)))
                place_comment(child, comment_text(choices, selection.level_mv))
                kept.append(child)
            pin.children = kept
    return root


def replace_table(timing: Group, table: Group):
    for position, child in enumerate(timing.children):
        if type(child) is Group and child.kind == table.kind:
            timing.children[position] = table
            return
    raise WorstError(f"the fresh timing group has no {table.kind} table")


def place_comment(timing: Group, text: str):
    """The comment goes after the timing group's own attributes, ahead of its tables."""
    position = max((i for i, child in enumerate(timing.children) if type(child) is Simple), default=-1) + 1
    timing.children.insert(position, Simple("comment", text))


def write_aged(build: Path, kit, levels: list, note, left_out: dict | None = None) -> list:
    """An aged library per level from the fresh and vector libraries in build/lib.

    Every level's vector library must be there, and every aged library is
    formed before the first is written. A cell with any timing group left
    out, of a vector or by left_out ((cell, label) -> reason), is left out
    of that aged library whole.
    """
    vector_paths = {level: build / "lib" / "vectors" / f"{stress.corner_name(level)}.lib" for level in levels}
    for level, path in vector_paths.items():
        if not path.is_file():
            raise WorstError(f"{path}: the vector library at {level:g} mV is missing")
    try:
        fresh_root = parse_file(build / "lib" / "fresh" / "tt.lib").root
    except (LibertyError, OSError) as error:
        raise WorstError(f"fresh library: {error}") from None
    kit_library = kit.liberty()
    selection_grids = {cell.args[0]: selection_grid(kit.cell(cell.args[0])) for cell in fresh_root.groups("cell")}
    formed = []
    for level, vector_path in vector_paths.items():
        try:
            vector_root = parse_file(vector_path).root
        except (LibertyError, OSError) as error:
            raise WorstError(f"vector library at {level:g} mV: {error}") from None
        selection = choose(fresh_root, vector_root, selection_grids, level, left_out)
        name = aged_name(kit_library.args[0], level)
        formed.append((build / "lib" / "aged" / f"{name}.lib", aged_root(fresh_root, vector_root, selection, name,
                                                                       note(level)), selection))
    for path, root, _ in formed:
        path.parent.mkdir(parents=True, exist_ok=True)
        write_file(root, path)
    return [(path, selection) for path, _, selection in formed]
