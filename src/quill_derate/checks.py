from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

from .liberty import LibertyError, parse_file

# xnor2_1 A-Y/!B is one inverting stage, the series pull-up X0-X1 against the pull-down X8-X9; at A and B low
# both pull-up devices sit under negative gate bias and no NMOS gate is high against its source
EDGE_CELL = "sky130_fd_sc_hd__xnor2_1"
STRESS_VECTOR = "00"
RELATED_PIN = "A"
WHEN = "!B"


class CheckError(RuntimeError):
    pass


@dataclass
class EdgeShift:
    slew: float
    load: float
    rise_shift: float  # ns
    fall_shift: float

    @property
    def passed(self) -> bool:
        return self.rise_shift > 0 and abs(self.rise_shift) > abs(self.fall_shift)


def _timing(library, cell_name: str):
    cell = library.group("cell", cell_name)
    if cell is None:
        raise CheckError(f"{cell_name} is not in the library")
    pin = cell.group("pin", "Y")
    found = [timing for timing in (pin.groups("timing") if pin is not None else [])
             if timing.attr("related_pin") == RELATED_PIN and timing.attr("when") == WHEN]
    if len(found) != 1:
        raise CheckError(f"{cell_name} has {len(found)} timing groups from {RELATED_PIN} to Y when {WHEN}, not one")
    return found[0]


def _corner_value(timing, table_name: str) -> tuple[float, float, float]:
    table = timing.group(table_name)
    if table is None:
        raise CheckError(f"timing group lacks {table_name}")
    slews, loads, rows = table.index(1), table.index(2), table.matrix()
    return slews[0], loads[-1], rows[0][-1]


def aged_edge(fresh_path: Path, vectors_path: Path) -> EdgeShift:
    """xnor2_1 A-Y/!B at A and B low, fastest slew and largest load: the PMOS-driven rise must slow most.

    A shift put on the NMOS instead finds no NMOS gate high at this vector,
    so the rise keeps its fresh value, while elsewhere it would slow the
    fall. The rise shift must be positive and larger in magnitude than the
    fall shift.
    """
    try:
        fresh = parse_file(fresh_path).root
        aged = parse_file(vectors_path).root
    except LibertyError as error:
        raise CheckError(str(error)) from error
    fresh_timing = _timing(fresh, EDGE_CELL)
    aged_timing = _timing(aged, f"{EDGE_CELL}__v{STRESS_VECTOR}")
    shifts = {}
    for table in ("cell_rise", "cell_fall"):
        slew, load, before = _corner_value(fresh_timing, table)
        aged_slew, aged_load, after = _corner_value(aged_timing, table)
        if (slew, load) != (aged_slew, aged_load):
            raise CheckError(f"{table}: fresh and aged grids differ at the corner point")
        shifts[table] = after - before
    return EdgeShift(slew, load, shifts["cell_rise"], shifts["cell_fall"])


def pending_keys(pending_path: Path) -> set:
    path = Path(pending_path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    keys = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise CheckError(f"{path}:{number}: row {key!r} gives no reason")
        keys.add(key)
    return keys


def listed(key: str, keys: set) -> bool:
    """Whether a pending row covers a key; a row's key may hold * for any run of characters."""
    return key in keys or any("*" in row and fnmatchcase(key, row) for row in keys)


def omission_rows(omitted_path: Path) -> list:
    """(cell, key, reason) of every line of build/omitted.txt, 'CELL KEY REASON'."""
    path = Path(omitted_path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run the characterisation first")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(" ", 2)
        if len(parts) < 3 or not parts[2].strip():
            raise CheckError(f"{path}:{number}: cannot read {line!r}")
        rows.append(tuple(parts))
    return rows


def unlisted_omissions(omitted_path: Path, pending_path: Path) -> list:
    """Timing groups left out of a written library but absent from the pending list.

    Each line of the omitted file is 'CELL ARC REASON'; its row is 'CELL:ARC'.
    """
    keys = pending_keys(pending_path)
    return [(f"{cell}:{key}", reason) for cell, key, reason in omission_rows(omitted_path)
            if not listed(f"{cell}:{key}", keys)]


def listed_absent(omitted_path: Path, pending_path: Path, corner: str) -> dict:
    """Cells that the aged library of a corner leaves out, each with its reasons, where pending lists them all.

    A cell counts when omitted.txt holds at least one of its '@aged_<corner>'
    lines and pending covers every one of them.
    """
    keys = pending_keys(pending_path)
    found, unlisted = {}, set()
    for cell, key, reason in omission_rows(omitted_path):
        if not key.endswith(f"@aged_{corner}"):
            continue
        if listed(f"{cell}:{key}", keys):
            found.setdefault(cell, []).append(reason)
        else:
            unlisted.add(cell)
    return {cell: reasons for cell, reasons in found.items() if cell not in unlisted}
