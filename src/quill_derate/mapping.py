import json
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, stress, worst
from .liberty import LibertyError, parse_file, scale
from .sta_proof import StaProofError, fault_lines, run_tool, tool, tool_environment

DESIGN = Path(__file__).with_name("path")
TOP = "add8"
OUTPUT = "co"
END_MARK = "MAPPING END"
PATH_MARK = "MAPPING PATH"
SUM_BOUND_PCT = 1.0
# signoff's liberty check reads the fresh, vector and aged libraries
READ_IN_STA = ("factor", "validation factor", "validation vector")

# abc's own notes, printed on every mapping of a combinational design (and on
# libraries with multi-output cells), the same two the round-trip proof accepts
ABC_NOTES = (
    re.compile(r"^ABC: Warning: The network is combinational"),
    re.compile(r"^ABC: Warning: Detected \d+ multi-output cells"),
)

_INSTANCE = re.compile(r"^\s*(\\?[$\w]+)\s+(\\?\S+)\s*\($")
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
_PIN_LINE = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.+)\)\s*$")
_ARRIVAL = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time\s*$")
_EXTERNAL = re.compile(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+input external delay\s*$")
_SENSES = {"positive_unate": (("rise", "rise"), ("fall", "fall")),
           "negative_unate": (("rise", "fall"), ("fall", "rise")),
           "non_unate": (("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall"))}


class MappingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Library:
    kind: str
    level: float | None
    path: Path

    @property
    def label(self) -> str:
        return self.kind if self.level is None else f"{self.kind} {self.level:g} mV"

    @property
    def folder_name(self) -> str:
        return self.label.replace(" ", "_").replace(".", "p")


@dataclass
class Stage:
    instance: str
    cell: str
    related_pin: str
    pin: str
    input_edge: str
    edge: str
    slew: float
    load: float
    delay: float
    table_delay: float | None = None
    extrapolated: bool = False


@dataclass
class TimedPath:
    start: str
    end: str
    arrival: float
    external: float
    stages: list
    wires: float = 0.0

    def summed(self) -> float:
        return self.external + self.wires + sum(stage.table_delay for stage in self.stages)

    def error_pct(self) -> float:
        return 100.0 * (self.summed() - self.arrival) / self.arrival


@dataclass
class Result:
    mapped: dict = field(default_factory=dict)
    read: list = field(default_factory=list)
    timed: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)  # aged library -> {cell: reasons} for the listed cells it lacks

    @property
    def passed(self) -> bool:
        return not self.problems


# libraries of a run
def written_libraries(build: Path, kit_name: str, levels: list, validation_levels: list) -> list:
    """Every Liberty file a run wrote, in a fixed order; a file need not exist to be listed."""
    lib = Path(build) / "lib"
    found = [Library("fresh", None, lib / "fresh" / "tt.lib")]
    for level in levels:
        corner = stress.corner_name(level)
        found.append(Library("factor", level, lib / "factors" / f"{corner}.lib"))
        found.append(Library("vector", level, lib / "vectors" / f"{corner}.lib"))
        found.append(Library("aged", level, lib / "aged" / f"{worst.aged_name(kit_name, level)}.lib"))
    for level in validation_levels:
        corner = stress.corner_name(level)
        folder = Path(build) / "validation" / "lib"
        found.append(Library("validation factor", level, folder / "factors" / f"{corner}.lib"))
        found.append(Library("validation vector", level, folder / "vectors" / f"{corner}.lib"))
    return found


def read_root(path: Path, label: str):
    if not Path(path).is_file():
        raise MappingError(f"the {label} library {path} is missing")
    try:
        return parse_file(path).root
    except (LibertyError, OSError) as error:
        raise MappingError(f"the {label} library {path} cannot be read: {error}") from None


def held_cells(root) -> list:
    return [cell.args[0] for cell in root.groups("cell") if cell.args]


def listed_cells(library: Library, lacking: list, omitted_path: Path, pending_path: Path) -> dict:
    """The cells an aged library lacks, each with its reasons from omitted.txt, where pending lists every one."""
    named = ", ".join(lacking)
    try:
        listed = checks.listed_absent(omitted_path, pending_path, stress.corner_name(library.level))
    except checks.CheckError as error:
        raise MappingError(f"the {library.label} library {library.path} lacks {named}, and the pending list "
                           f"cannot be read against it: {error}") from None
    unlisted = [name for name in lacking if name not in listed]
    if unlisted:
        raise MappingError(f"the {library.label} library {library.path} lacks {', '.join(unlisted)} of the fresh "
                           "library, and the pending list does not cover "
                           f"{'its' if len(unlisted) == 1 else 'their'} lines of omitted.txt")
    return {name: listed[name] for name in lacking}


# buffers
def bare(expression) -> str:
    text = str(expression).strip().strip('"').replace(" ", "")
    while text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    return text


def buffers(root) -> list:
    """Cells whose one output's function is their one input, as ABC's mapper needs."""
    found = []
    for cell in root.groups("cell"):
        pins = cell.groups("pin")
        inputs = [pin.args[0] for pin in pins if str(pin.attr("direction")) == "input"]
        outputs = [pin for pin in pins if str(pin.attr("direction")) == "output"]
        if len(inputs) == 1 and len(outputs) == 1 and bare(outputs[0].attr("function")) == inputs[0]:
            found.append(cell.args[0])
    return found


def need_buffer(root, library: Library, wanted: list):
    if buffers(root):
        return
    named = ", ".join(wanted) if wanted else "no cell of the set"
    raise MappingError(f"the {library.label} library {library.path} has no buffer cell ({named} is not in it); "
                       "ABC's mapper needs one and stops with status B without it")


# yosys
def yosys_faults(text: str) -> list:
    return fault_lines(text, ABC_NOTES)


def netlist_cells(text: str) -> Counter:
    """Instance count per cell type of a netlist that Yosys wrote."""
    if not re.search(rf"^module\s+{TOP}\b", text, re.MULTILINE):
        raise MappingError(f"the netlist holds no module {TOP}")
    cells = Counter()
    for line in text.splitlines():
        match = _INSTANCE.match(line)
        if match and match.group(1) not in _KEYWORDS:
            cells[match.group(1)] += 1
    return cells


def netlist_problems(cells: Counter, library_cells: set) -> list:
    problems = []
    for name, count in sorted(cells.items()):
        if name.lstrip("\\").startswith("$"):
            problems.append(f"{count} internal gate {name} left unmapped")
        elif name not in library_cells:
            problems.append(f"{count} instance of {name}, which is not in the library")
    if not cells:
        problems.append("the netlist holds no cell")
    return problems


def map_adder(library: Library, root, folder: Path) -> Counter:
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.v"
    log = folder / "yosys.log"
    netlist.unlink(missing_ok=True)
    env = tool_environment(MAPPING_LIBERTY=str(Path(library.path).resolve()),
                           MAPPING_DESIGN=str(DESIGN / f"{TOP}.v"), MAPPING_NETLIST=str(netlist.resolve()))
    try:
        run_tool([tool("yosys"), "-q", "-l", log.name, "-c", str(DESIGN / f"{TOP}_map.tcl")], folder,
                 folder / "yosys.out", env)
    except StaProofError as error:
        raise MappingError(f"{library.label}: {error}") from None
    faults = yosys_faults(log.read_text(errors="replace"))
    if faults:
        raise MappingError(f"{library.label}: yosys: {faults[0]} (log in {log})")
    if not netlist.is_file():
        raise MappingError(f"{library.label}: yosys wrote no netlist (log in {log})")
    cells = netlist_cells(netlist.read_text())
    problems = netlist_problems(cells, {cell.args[0] for cell in root.groups("cell")})
    if problems:
        raise MappingError(f"{library.label}: {'; '.join(problems)} (netlist {netlist})")
    return cells


# opensta
def run_sta(script: str, folder: Path, label: str, **env) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"sta_{label.replace(' ', '_')}.out"
    try:
        done = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(DESIGN / script)], folder, log,
                        tool_environment(**env))
    except StaProofError as error:
        raise MappingError(f"sta on the {label} library: {error}") from None
    text = done.stdout + "\n" + done.stderr
    faults = fault_lines(text)
    if faults:
        raise MappingError(f"sta on the {label} library: {faults[0]} (output in {log})")
    if END_MARK not in done.stdout:
        raise MappingError(f"sta on the {label} library stopped before its end mark (output in {log})")
    return done.stdout


def read_in_sta(library: Library, folder: Path):
    run_sta("read_liberty.tcl", folder, library.label, MAPPING_LIBERTY=str(Path(library.path).resolve()))


def time_adder(library: Library, netlist: Path, folder: Path) -> str:
    return run_sta(f"{TOP}_sta.tcl", folder, library.label, MAPPING_LIBERTY=str(Path(library.path).resolve()),
                   MAPPING_NETLIST=str(Path(netlist).resolve()), MAPPING_SDC=str(DESIGN / f"{TOP}.sdc"))


def parse_path(text: str) -> TimedPath:
    """The stages of the one path that report_checks printed, with the fields slew and capacitance."""
    if PATH_MARK not in text:
        raise MappingError(f"the report has no {PATH_MARK} section")
    body = text.split(PATH_MARK, 1)[1].split(END_MARK, 1)[0]
    lines = body.splitlines()
    arrival = external = None
    pins = []
    for line in lines:
        if arrival is None and (match := _ARRIVAL.match(line)):
            arrival = float(match.group(1))
        elif (match := _EXTERNAL.match(line)):
            external = float(match.group(1))
        elif arrival is None and (match := _PIN_LINE.match(line)):
            cap, slew, delay, _, edge, name, kind = match.groups()
            pins.append((name, kind, "rise" if edge == "^" else "fall", None if cap is None else float(cap),
                         float(slew), float(delay)))
    if arrival is None or external is None or len(pins) < 2:
        raise MappingError("the path report holds no start, end or data arrival time")
    if pins[0][1] != "in" or pins[-1][1] != "out":
        raise MappingError(f"the path runs from {pins[0][0]} to {pins[-1][0]}, not from an input to an output port")

    stages, wires = [], 0.0
    for previous, current in zip(pins, pins[1:]):
        same_instance = ("/" in previous[0] and "/" in current[0]
                         and previous[0].rsplit("/", 1)[0] == current[0].rsplit("/", 1)[0])
        if same_instance:
            instance, related = previous[0].rsplit("/", 1)
            if current[3] is None:
                raise MappingError(f"{current[0]}: the report gives no load")
            stages.append(Stage(instance, current[1], related, current[0].rsplit("/", 1)[1], previous[2],
                                current[2], previous[4], current[3], current[5]))
        else:
            wires += current[5]
    if not stages:
        raise MappingError("the path report holds no cell stage")
    return TimedPath(pins[0][0], pins[-1][0], arrival, external, stages, wires)


# the path summed again from the tables
def table_delay(root, stage: Stage) -> tuple[float, bool]:
    """The stage's delay read from its cell's tables at OpenSTA's slew and load; the largest where several
    timing groups fit the edges, as a max path takes it."""
    cell = root.group("cell", stage.cell)
    if cell is None:
        raise MappingError(f"{stage.instance}: no cell {stage.cell} in the library")
    pin = cell.group("pin", stage.pin)
    if pin is None:
        raise MappingError(f"{stage.instance}: no pin {stage.pin} on {stage.cell}")
    found = []
    for timing in pin.groups("timing"):
        if bare(timing.attr("related_pin")) != stage.related_pin:
            continue
        sense = str(timing.attr("timing_sense") or "non_unate").strip('"')
        if (stage.input_edge, stage.edge) not in _SENSES.get(sense, ()):
            continue
        table = timing.group(f"cell_{stage.edge}")
        if table is None:
            continue
        where = f"{stage.cell} {stage.related_pin}->{stage.pin} cell_{stage.edge}"
        found.append(read_delay(root, table, stage.slew, stage.load, where))
    if not found:
        raise MappingError(f"{stage.instance}: {stage.cell} has no cell_{stage.edge} table from "
                           f"{stage.related_pin} ({stage.input_edge}) to {stage.pin}")
    return max(found)


def read_delay(root, table, slew: float, load: float, where: str) -> tuple[float, bool]:
    template = root.group("lu_table_template", table.args[0] if table.args else None)
    if template is None:
        raise MappingError(f"{where}: the template {table.args} is not in the library")
    variables = tuple(str(template.attr(f"variable_{number}")) for number in (1, 2))
    point = {("input_net_transition", "total_output_net_capacitance"): (slew, load),
             ("total_output_net_capacitance", "input_net_transition"): (load, slew)}.get(variables)
    if point is None:
        raise MappingError(f"{where}: template variables {variables} are not slew and load")
    try:
        axes = scale.table_axes(table, where)
        values = table.values()
    except LibertyError as error:
        raise MappingError(f"{where}: {error}") from None
    if len(axes) != 2:
        raise MappingError(f"{where}: a table of {len(axes)} indices, not two")
    value, outside = scale.interpolate(axes, values, point)
    return value, bool(outside)


def sum_path(root, path: TimedPath) -> TimedPath:
    for stage in path.stages:
        stage.table_delay, stage.extrapolated = table_delay(root, stage)
    return path


def path_problem(path: TimedPath, label: str) -> str | None:
    error = path.error_pct()
    if abs(error) <= SUM_BOUND_PCT:
        return None
    return (f"{label}: the {path.start} to {path.end} path summed from the tables is {path.summed():.6f} ns "
            f"against OpenSTA's {path.arrival:.6f} ns ({error:+.3f} %, bound {SUM_BOUND_PCT:g} %)")


# the check
def check(libraries: list, folder: Path, wanted_buffers: list, timed_levels: list, omitted_path: Path,
          pending_path: Path) -> Result:
    """Map the adder with every library, read those that signoff does not read in OpenSTA, and time the
    fresh mapping on the fresh and aged libraries, one path summed again from the tables at each.

    An aged library that lacks cells of the fresh one is neither mapped nor timed. It is counted apart
    where pending lists each cell it lacks (omitted.txt and pending are read only then), and fails
    otherwise.
    """
    result = Result()
    roots = {}
    fresh_cells = None
    # the fresh library goes first, so each aged library can be held to its cells
    for library in sorted(libraries, key=lambda library: library.kind != "fresh"):
        try:
            root = read_root(library.path, library.label)
            if library.kind == "fresh":
                fresh_cells = held_cells(root)
            elif library.kind == "aged" and fresh_cells is not None:
                held = set(held_cells(root))
                lacking = [name for name in fresh_cells if name not in held]
                if lacking:
                    result.left_out[library.label] = listed_cells(library, lacking, omitted_path, pending_path)
                    continue
            roots[library.label] = root
            need_buffer(root, library, wanted_buffers)
            cells = map_adder(library, root, Path(folder) / library.folder_name)
            result.mapped[library.label] = {"path": str(library.path), "cells": dict(sorted(cells.items()))}
            if library.kind in READ_IN_STA:
                read_in_sta(library, Path(folder) / library.folder_name)
                result.read.append(library.label)
        except MappingError as error:
            result.problems.append(str(error))

    fresh = next((library for library in libraries if library.kind == "fresh"), None)
    if fresh is None or fresh.label not in result.mapped:
        result.problems.append("the adder mapped with the fresh library is missing, so nothing was timed")
        return result
    netlist = Path(folder) / fresh.folder_name / "netlist.v"
    timed = [fresh] + [library for library in libraries
                       if library.kind == "aged" and library.level in timed_levels]
    for library in timed:
        # a library that was not read or was left out has no root
        if library.label not in roots:
            continue
        try:
            text = time_adder(library, netlist, Path(folder) / "timing")
            path = sum_path(roots[library.label], parse_path(text))
        except MappingError as error:
            result.problems.append(f"{library.label}: {error}")
            continue
        result.timed[library.label] = path_record(library, path)
        problem = path_problem(path, library.label)
        if problem:
            result.problems.append(problem)
    return result


def path_record(library: Library, path: TimedPath) -> dict:
    return {"level_mv": library.level, "start": path.start, "end": path.end, "arrival_ns": path.arrival,
            "summed_ns": path.summed(), "error_pct": path.error_pct(), "wires_ns": path.wires,
            "external_ns": path.external,
            "stages": [{"instance": stage.instance, "cell": stage.cell, "from": stage.related_pin,
                        "to": stage.pin, "input_edge": stage.input_edge, "edge": stage.edge,
                        "slew_ns": stage.slew, "load_pf": stage.load, "sta_ns": stage.delay,
                        "table_ns": stage.table_delay, "extrapolated": stage.extrapolated}
                       for stage in path.stages]}


def save(result: Result, path: Path, made_from: dict):
    data = dict(made_from, passed=result.passed, problems=result.problems, mapped=result.mapped,
                read_in_sta=result.read, timed=result.timed, left_out=result.left_out)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
