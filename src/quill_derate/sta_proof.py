import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .liberty import LibertyError, parse_file, write_file

DESIGN = Path(__file__).with_name("path")
TOP = "roundtrip"
CELL_PREFIX = "sky130_fd_sc_hd__"
END_MARK = "ROUNDTRIP END"

# a hang guard only, so it stays fixed whatever the design size
TOOL_TIMEOUT = 300

_TOOL_FAULT = re.compile(r"^\s*(?:ABC:\s*)?(warning|error)\b", re.IGNORECASE)

# yosys hands abc the logic between the flip-flops, and abc sets the
# library's multi-output adders aside, so it prints these two notes on
# every mapping of the design
_ABC_NOTES = (
    re.compile(r"^ABC: Warning: The network is combinational"),
    re.compile(r"^ABC: Warning: Detected \d+ multi-output cells"),
)

_PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
_ENDPOINT = re.compile(r"^Endpoint: (\S+) \(")
_SLACK = re.compile(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


class StaProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Slack:
    delay: str
    endpoint: str
    text: str

    def label(self) -> str:
        return f"{self.delay} {self.endpoint}"


@dataclass
class Result:
    original: list
    rewrite: list
    differences: list
    folder: Path
    rewrite_file: Path
    reports: dict

    @property
    def passed(self) -> bool:
        return not self.differences

    @property
    def endpoint_count(self) -> int:
        return len({slack.endpoint for slack in self.original})

    @property
    def check_count(self) -> int:
        return len(self.original)


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise StaProofError(f"{name} is not on PATH")
    return path


def tool_environment(**extra) -> dict:
    # yosys-abc hangs when TMPDIR is a long path, so TMPDIR is pinned to /tmp
    env = dict(os.environ, TMPDIR="/tmp", TERM="dumb", LC_ALL="C")
    env.update(extra)
    return env


def fault_lines(text: str, allowed=()) -> list:
    return [line.strip() for line in text.splitlines()
            if _TOOL_FAULT.match(line) and not any(note.match(line) for note in allowed)]


def run_tool(command: list, folder: Path, log: Path, env: dict) -> subprocess.CompletedProcess:
    name = Path(command[0]).name
    try:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise StaProofError(f"{name} could not be started: {error}") from None

    # a hang kills the whole process group, so no abc child outlives yosys
    try:
        stdout, stderr = process.communicate(timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise StaProofError(f"{name} did not finish within {TOOL_TIMEOUT} s (hang guard)") from None

    log.write_text(stdout + "\n--- stderr\n" + stderr)
    if process.returncode != 0:
        faults = fault_lines(stderr + "\n" + stdout)
        detail = faults[0] if faults else f"last line: {last_line(stderr, stdout)}"
        raise StaProofError(f"{name} exit status {process.returncode}; {detail} (output in {log})")
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def last_line(*texts: str) -> str:
    for text in texts:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return "nothing was printed"


def synthesis_script(kit_lib: Path, netlist: Path) -> str:
    lib = Path(kit_lib).resolve()
    return "\n".join([
        f"read_liberty -lib {lib}",
        f"read_verilog -sv {DESIGN / 'roundtrip.v'}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {lib}",
        # the power-gating cells are left to power-aware flows
        f"abc -liberty {lib} -dont_use {CELL_PREFIX}lpflow_*",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {CELL_PREFIX}conb_1 HI -locell {CELL_PREFIX}conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"write_verilog -noattr -noexpr {netlist.resolve()}",
        "",
    ])


def map_design(kit_lib: Path, folder: Path) -> Path:
    """Map the design onto the kit library with Yosys and return the netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.v"
    script = folder / "synth.ys"
    script.write_text(synthesis_script(kit_lib, netlist))
    log = folder / "yosys.log"

    run_tool([tool("yosys"), "-q", "-l", log.name, "-s", script.name], folder,
             folder / "yosys.out", tool_environment())
    faults = fault_lines(log.read_text(errors="replace"), _ABC_NOTES)
    if faults:
        raise StaProofError(f"yosys: {faults[0]} (log in {log})")
    if not netlist.is_file():
        raise StaProofError(f"yosys wrote no netlist (log in {log})")
    return netlist


def run_sta(liberty: Path, netlist: Path, folder: Path, label: str) -> str:
    """Time the netlist on one library and return the report text."""
    folder = Path(folder)
    env = tool_environment(ROUNDTRIP_LIBERTY=str(Path(liberty).resolve()),
                           ROUNDTRIP_NETLIST=str(Path(netlist).resolve()),
                           ROUNDTRIP_SDC=str(DESIGN / "roundtrip.sdc"))
    log = folder / f"sta_{label}.out"
    done = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(DESIGN / "roundtrip.tcl")],
                    folder, log, env)
    faults = fault_lines(done.stdout + "\n" + done.stderr)
    if faults:
        raise StaProofError(f"sta on the {label} library: {faults[0]} (output in {log})")
    if END_MARK not in done.stdout:
        raise StaProofError(f"sta on the {label} library stopped before its end mark (output in {log})")
    return done.stdout


def parse_slacks(text: str, label: str = "report") -> list:
    """Every slack line of a report_checks text with its path type and endpoint."""
    slacks = []
    delay = endpoint = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := _PATH_TYPE.match(line):
            delay = match.group(1)
        elif match := _ENDPOINT.match(line):
            endpoint = match.group(1)
        elif "slack" in line:
            match = _SLACK.match(line)
            if match is None:
                raise StaProofError(f"{label} line {number}: cannot read slack line {line.strip()!r}")
            if delay is None or endpoint is None:
                raise StaProofError(f"{label} line {number}: slack without a path type and endpoint")
            slack = Slack(delay, endpoint, match.group(1))
            if any(seen.label() == slack.label() for seen in slacks):
                raise StaProofError(f"{label} line {number}: a second slack for {slack.label()}")
            slacks.append(slack)
            delay = endpoint = None
    if not slacks:
        raise StaProofError(f"{label} holds no slack line")
    return slacks


def compare_reports(original: str, rewrite: str, names: dict | None = None) -> list:
    """Differences between two reports, empty when they time exactly alike.

    names maps each library path that can appear in a report to one
    placeholder, so the file name alone is not a difference.
    """
    first = parse_slacks(original, "original report")
    second = parse_slacks(rewrite, "rewrite report")
    differences = []

    # slacks by endpoint first, so a slack that moves an endpoint up the
    # list is still named
    old_slacks = {slack.label(): slack.text for slack in first}
    new_slacks = {slack.label(): slack.text for slack in second}
    for label in old_slacks:
        if label not in new_slacks:
            differences.append(f"{label} is reported on the original only")
        elif old_slacks[label] != new_slacks[label]:
            differences.append(f"{label}: slack {old_slacks[label]} on the original, "
                               f"{new_slacks[label]} on the rewrite")
    differences.extend(f"{label} is reported on the rewrite only"
                       for label in new_slacks if label not in old_slacks)
    old_order = [slack.label() for slack in first]
    new_order = [slack.label() for slack in second]
    if old_order != new_order:
        position = next((number for number, (old, new) in enumerate(zip(old_order, new_order), start=1)
                         if old != new), min(len(old_order), len(new_order)) + 1)
        differences.append(f"the endpoints are reported in another order from check {position}")

    for path, placeholder in (names or {}).items():
        original = original.replace(path, placeholder)
        rewrite = rewrite.replace(path, placeholder)
    old_lines, new_lines = original.splitlines(), rewrite.splitlines()
    changed = [number for number, (old, new) in enumerate(zip(old_lines, new_lines), start=1) if old != new]
    if changed:
        number = changed[0]
        differences.append(f"{len(changed)} report lines differ, first line {number}: "
                           f"{old_lines[number - 1].strip()!r} against {new_lines[number - 1].strip()!r}")
    if len(old_lines) != len(new_lines):
        differences.append(f"the original report has {len(old_lines)} lines, the rewrite {len(new_lines)}")
    return differences


def compare_timing(original_lib: Path, rewrite_lib: Path, netlist: Path, folder: Path) -> Result:
    """Time the netlist on both libraries and compare the reports."""
    folder = Path(folder)
    reports = {
        "original": run_sta(original_lib, netlist, folder, "original"),
        "rewrite": run_sta(rewrite_lib, netlist, folder, "rewrite"),
    }
    for label, text in reports.items():
        (folder / f"{label}.rpt").write_text(text)

    names = {}
    for path in (original_lib, rewrite_lib):
        for form in (str(Path(path).resolve()), str(path), Path(path).name):
            names[form] = "<liberty>"
    differences = compare_reports(reports["original"], reports["rewrite"], names)
    return Result(original=parse_slacks(reports["original"], "original report"),
                  rewrite=parse_slacks(reports["rewrite"], "rewrite report"),
                  differences=differences, folder=folder, rewrite_file=Path(rewrite_lib),
                  reports=reports)


def roundtrip_slacks(kit_lib: Path, folder: Path) -> Result:
    """Prove that the rewrite of kit_lib times exactly like kit_lib in OpenSTA."""
    kit_lib = Path(kit_lib)
    folder = Path(folder)
    tool("yosys")
    tool("sta")
    if not kit_lib.is_file():
        raise StaProofError(f"the kit library is missing: {kit_lib}")
    folder.mkdir(parents=True, exist_ok=True)

    netlist = map_design(kit_lib, folder)
    rewrite = folder / "rewrite.lib"
    try:
        write_file(parse_file(kit_lib).root, rewrite)
    except LibertyError as error:
        raise StaProofError(f"cannot rewrite {kit_lib.name}: {error}") from error
    return compare_timing(kit_lib, rewrite, netlist, folder)
