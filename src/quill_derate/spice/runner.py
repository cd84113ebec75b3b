import functools
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

TEMPLATES = Path(__file__).parent
LINE_TAG = "QD"
END_TAG = "QD END"
_END = re.compile(rf"^\s*{END_TAG}\s*$", re.MULTILINE)
_ERROR = re.compile(r"\berror\b", re.IGNORECASE)
_UNSET = re.compile(r"^\s*Error: no such (?:device or model name|parameter)\b.*$", re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


class OutputError(RuntimeError):
    pass


def template(name: str) -> str:
    return (TEMPLATES / name).read_text()


def ngspice_binary() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


@functools.cache
def ngspice_version() -> str:
    done = subprocess.run([ngspice_binary(), "--version"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout.strip()
    if done.returncode != 0 or "ngspice" not in text:
        raise NgspiceError(f"ngspice --version gave no version: {done.stderr.strip()}")
    return text


def first_error_line(*texts: str) -> str:
    """ngspice's first line that names an error, else the last line it printed."""
    for text in texts:
        for line in text.splitlines():
            if _ERROR.search(line):
                return f"first error: {line.strip()}"
    for text in reversed(texts):
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        if lines:
            return f"no error line, last printed: {lines[-1]}"
    return "nothing was printed"


def exit_text(status: int) -> str:
    if status < 0:
        try:
            name = signal.Signals(-status).name
        except ValueError:
            name = "an unknown signal"
        return f"killed by signal {-status} ({name})"
    return f"exit status {status}"


def ended(text: str) -> bool:
    return _END.search(text) is not None


def run(deck: str, folder: Path, name: str = "deck.sp", session: str | None = None) -> str:
    """Run one batch ngspice session in its own folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)
    label = session or folder.name

    # HOME points at the run folder and -n skips .spiceinit, so no user
    # setting reaches the simulation; one thread a run
    env = {key: value for key, value in os.environ.items() if not key.startswith("SPICE")}
    env.update(HOME=str(folder.resolve()), OMP_NUM_THREADS="1", LC_ALL="C")
    try:
        process = subprocess.Popen([ngspice_binary(), "-b", "-n", name], cwd=folder, env=env,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, errors="replace")
    except OSError as error:
        raise NgspiceError(f"session {label}: ngspice could not be started: {error}") from None

    # ngspice is killed and reaped on any exception, as subprocess.run leaves
    # it unreaped after a KeyboardInterrupt
    with process:
        try:
            stdout, stderr = process.communicate()
        except BaseException:
            process.kill()
            process.wait()
            raise
    done = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    (folder / "ngspice.out").write_text(done.stdout + "\n--- stderr\n" + done.stderr)

    # a failed measure leaves the status at 0, so any other status is a
    # session failure even after the end marker
    if done.returncode != 0 or not ended(done.stdout):
        how = exit_text(done.returncode)
        if done.returncode == 0:
            how += ", stopped before its end marker"
        raise NgspiceError(f"session {label}: ngspice {how}; {first_error_line(done.stderr, done.stdout)} "
                           f"(output in {folder / 'ngspice.out'})")

    # an alter on an unknown instance or parameter leaves the old value and
    # the status at 0, so the session fails here
    unset = _UNSET.search(done.stderr) or _UNSET.search(done.stdout)
    if unset:
        raise NgspiceError(f"session {label}: a value was not set ({unset.group(0).strip()}) "
                           f"(output in {folder / 'ngspice.out'})")
    return done.stdout


_FIELD = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S*)")


@dataclass
class Point:
    tag: str
    values: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.failed


def parse_output(text: str, expected: dict[str, tuple[str, ...]]) -> dict[str, Point]:
    """Parse the QD lines of a session.

    expected maps each point tag to the fields it must print.  A field that
    ngspice left empty (a failed measure) fails its point; a missing point, a
    missing end marker or a line that does not parse is an OutputError.
    """
    points: dict[str, Point] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(LINE_TAG + " "):
            continue
        if line == END_TAG:
            ended = True
            continue
        parts = line.split()
        tag = parts[1]
        if tag not in expected:
            raise OutputError(f"line {number}: unknown point {tag!r}")
        if tag in points:
            raise OutputError(f"line {number}: point {tag} printed twice")
        point = Point(tag)
        for token in parts[2:]:
            match = _FIELD.fullmatch(token)
            if not match:
                raise OutputError(f"line {number}: cannot read {token!r} in {line!r}")
            key, raw = match.groups()
            if raw == "":
                point.failed.append(key)
                continue
            try:
                value = float(raw)
            except ValueError:
                raise OutputError(f"line {number}: {key}={raw!r} is not a number") from None
            if value != value:
                point.failed.append(key)
            else:
                point.values[key] = value
        missing = [key for key in expected[tag] if key not in point.values and key not in point.failed]
        if missing:
            raise OutputError(f"line {number}: point {tag} lacks {', '.join(missing)}")
        points[tag] = point
    if not ended:
        raise OutputError("the session ended before its end marker")
    absent = [tag for tag in expected if tag not in points]
    if absent:
        raise OutputError(f"{len(absent)} points were never printed, first {absent[0]}")
    return points
