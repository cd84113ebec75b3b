import math
import os
import re
import signal
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from multiprocessing import connection
from pathlib import Path

from .kit import Cell, Header, Kit
from .logic import derive_arcs
from .spice import cache as results_cache
from .spice import runner
from .spice.deck import number, render

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the kit sizes each cell's largest load to about a 1.5 ns output slew, so
# the settling time and the step cap scale with load over largest load
SETTLE_FIXED = 1e-9
SETTLE_AT_LARGEST_LOAD = 12e-9

# ngspice's own step control leaves output slews of a few tens of ps about
# 5 % long, so the step is capped at 2 ps, growing with the load
MAX_STEP_FIXED = 2e-12
MAX_STEP_AT_LARGEST_LOAD = 40e-12

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
# seconds an ended worker has to kill its ngspice and exit before it is killed itself
WORKER_GRACE = 5.0


class CharacterizationError(RuntimeError):
    pass


class SessionError(RuntimeError):
    def __init__(self, stage: str, errors: list):
        self.stage = stage
        self.errors = list(errors)
        shown = "\n  ".join(self.errors)
        super().__init__(f"{stage}: {len(self.errors)} ngspice session(s) failed, so nothing is written\n  {shown}")


class Terminated(KeyboardInterrupt):
    """SIGTERM or SIGHUP as an exception, so either ends a run as Ctrl-C does."""

    def __init__(self, number: int):
        super().__init__(number)
        self.number = number


class Interrupted(KeyboardInterrupt):
    """A run stopped by a signal, with its sessions finished and its queued sessions cancelled.

    The cancelled sessions include those running at the signal, whose ngspice
    was killed.
    """

    def __init__(self, finished: int, cancelled: int, running: int, number: int = signal.SIGINT):
        super().__init__(finished, cancelled, running, number)
        self.finished, self.cancelled, self.running, self.number = finished, cancelled, running, number

    @property
    def status(self) -> int:
        return 128 + self.number

    def line(self) -> str:
        cause = "interrupted" if self.number == signal.SIGINT else f"stopped by {signal.Signals(self.number).name}"
        return (f"{cause}: {self.finished} session{'' if self.finished == 1 else 's'} finished, "
                f"{self.cancelled} cancelled ({self.running} of them ended while running)")

    def after(self, finished: int) -> "Interrupted":
        """The same stop with sessions finished before it added."""
        return Interrupted(finished + self.finished, self.cancelled, self.running, self.number)


def signal_number(stop: KeyboardInterrupt) -> int:
    return getattr(stop, "number", signal.SIGINT)


def raise_terminated(number, frame):
    raise Terminated(number)


def catch(numbers, handler) -> dict:
    """Set a handler for each signal the process does not ignore, and return the handlers it had.

    A signal ignored from the start stays ignored, so a run under nohup
    still outlives its terminal.
    """
    previous = {number: signal.getsignal(number) for number in numbers}
    for number, found in previous.items():
        if found != signal.SIG_IGN:
            signal.signal(number, handler)
    return previous


@dataclass(frozen=True)
class TimingArc:
    output: str
    related_pin: str
    when: str | None
    timing_sense: str
    side: tuple

    @property
    def key(self) -> str:
        state = self.when or "always"
        return f"{self.related_pin}-{self.output}/{state}"

    def tables_for(self) -> dict:
        """Map the two measured output edges to Liberty table names."""
        if self.timing_sense == "negative_unate":
            return {"d1": "cell_fall", "t1": "fall_transition", "d2": "cell_rise", "t2": "rise_transition"}
        return {"d1": "cell_rise", "t1": "rise_transition", "d2": "cell_fall", "t2": "fall_transition"}


def cell_arcs(cell: Cell) -> list:
    arcs = []
    for output in cell.outputs:
        for arc in derive_arcs(output.function, cell.inputs, output.name):
            side = tuple(sorted(arc.side.items()))
            arcs.append(TimingArc(output.name, arc.related_pin, arc.when, arc.timing_sense, side))
    return arcs


def midpoint(low: float, high: float) -> float:
    return math.sqrt(low * high)


def with_midpoints(values: list) -> list:
    dense = []
    for low, high in zip(values, values[1:]):
        dense += [low, midpoint(low, high)]
    return dense + [values[-1]]


@dataclass(frozen=True)
class Variant:
    """One setting of a session: the shift sources' values and the time step of its points."""
    name: str
    shifts: tuple = ()  # (device, volts), every other shift source of the session at 0
    step_scale: float = 1.0  # times the session's own; 0.5 runs a point again at half the time step


@dataclass
class Session:
    name: str
    subckt: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    arcs: list
    points: list  # (tag, variant index, arc index, slew ns, load pF)
    largest_load: float = 1.0  # pF, the kit grid's largest
    variants: list = field(default_factory=list)
    shift_sources: list = field(default_factory=list)  # devices whose VSH_ source the session sets
    kind: str = "delay"  # or "charge", the pin charge over one input edge
    step_scale: float = 1.0  # 0.5 runs a point again at half the time step, for its repeatability
    models: str | None = None  # lines that load the device models, in place of the kit's tt section

    def deck(self, kit: Kit, header: Header) -> str:
        # every value a point changes is set with alter on its instance, so the
        # circuit and its models are built once a session
        input_sources = "\n".join(f"v_{pin} in_{pin} 0 pulse(0 0 0 1p 1p 1n 1)" for pin in self.inputs)
        circuit = circuit_text(kit, header, self.netlist, self.subckt, self.ports, self.inputs, self.outputs,
                               input_sources, self.models)
        lines = ["rusage totalcputime"]
        current = None
        for tag, variant_index, arc_index, slew, load in self.points:
            if self.shift_sources and variant_index != current:
                shifts = dict(self.variants[variant_index].shifts)
                unknown = sorted(set(shifts) - set(self.shift_sources))
                if unknown:
                    raise CharacterizationError(f"{self.name}: no shift source for {', '.join(unknown)}")
                lines += [f"alter {shift_instance(device)}[dc] = {number(shifts.get(device, 0.0))}"
                          for device in self.shift_sources]
                current = variant_index
            scale = self.variants[variant_index].step_scale if self.variants else 1.0
            lines += point_commands(tag, self.arcs[arc_index], slew, load, self, header, scale)
        return render(runner.template(TEMPLATES[self.kind]), cell=self.name, circuit=circuit,
                      points="\n".join(lines))

    def expected(self) -> dict:
        expected = {}
        for tag, *_ in self.points:
            for name, suffix in EDGE_TAGS.items():
                expected[tag + suffix] = tuple(f"{field}{name}" for field in MEASURES[self.kind])
        return expected


def shift_instance(device: str) -> str:
    """ngspice's name of a device's shift source inside the cell instance xdut."""
    return f"@v.xdut.vsh_{device.lower()}"


def circuit_text(kit: Kit, header: Header, netlist: Path, subckt: str, ports: list, inputs: list, outputs: list,
                 input_sources: str, models: str | None = None) -> str:
    """The cell between its supplies, input sources and output loads (circuit.sp)."""
    nets = {pin: f"in_{pin}" for pin in inputs}
    nets.update({pin: f"out_{pin}" for pin in outputs})
    nets.update(VPWR="vpwr", VPB="vpb", VGND="vgnd", VNB="vnb")
    try:
        port_nets = " ".join(nets[port] for port in ports)
    except KeyError as error:
        raise CharacterizationError(f"{subckt}: port {error} has no net in the deck") from None
    loads = "\n".join(f"c_{pin} out_{pin} 0 1f" for pin in outputs)
    return render(
        runner.template("circuit.sp"), models=kit.model_lines if models is None else models, netlist=Path(netlist).resolve(),
        temperature=number(header.temperature), vdd=number(header.voltage), input_sources=input_sources,
        loads=loads, ports=port_nets, subckt=subckt).rstrip()


def ramp_time(slew_ns: float, header: Header, edge: str) -> float:
    low, high = header.slew_points(edge)
    return slew_ns * 1e-9 * header.slew_derate / (high - low)


def relation(edge: str) -> str:
    return "gt" if edge == "rise" else "lt"


def point_commands(tag: str, arc: TimingArc, slew: float, load: float, session: Session, header: Header,
                   step_scale: float = 1.0) -> list:
    """Two transients, each edge starting from the operating point before it.

    A second edge after a pulse would start from internal nodes that are
    still settling (nor2_8's PMOS stack drifts 1 % a decade of wait), so each
    edge has its own run.
    """
    vdd = header.voltage
    load_farad = load * 1e-12
    share = load / session.largest_load
    settle = SETTLE_FIXED + 2 * slew * 1e-9 + SETTLE_AT_LARGEST_LOAD * share
    delay = 50e-12
    side = dict(arc.side)
    pin_in = f"v(in_{arc.related_pin})"
    pin_out = f"v(out_{arc.output})"
    first = "fall" if arc.timing_sense == "negative_unate" else "rise"
    second = "rise" if first == "fall" else "fall"

    commands = []
    for pin in session.outputs:
        value = load_farad if pin == arc.output else 1e-15
        commands.append(f"alter c_{pin} {number(value)}")
    for name, in_edge, out_edge in (("1", "rise", first), ("2", "fall", second)):
        ramp = ramp_time(slew, header, in_edge)
        stop = delay + ramp + settle
        largest_step = max(MAX_STEP_FIXED, MAX_STEP_AT_LARGEST_LOAD * share) * session.step_scale * step_scale
        for pin in session.inputs:
            if pin == arc.related_pin:
                low, high = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
            else:
                low = high = vdd if side[pin] else 0.0
            commands.append(f"alter @v_{pin}[pulse] = [ {number(low)} {number(high)} {number(delay)} "
                            f"{number(ramp)} {number(ramp)} {number(stop)} 1 ]")
        lower, upper = header.slew_points(out_edge)
        start, end = (lower, upper) if out_edge == "rise" else (upper, lower)
        trigger = header.input_threshold(in_edge) * vdd
        if session.kind == "delay":
            # the run ends once the output is past its far slew threshold and the
            # input past its delay threshold, so a negative delay is still caught;
            # the step and stop of tran stay as they were, and so do the values
            commands += ["delete all",
                         f"stop when {pin_out} {relation(out_edge)} {number(end * vdd)} "
                         f"when {pin_in} {relation(in_edge)} {number(trigger)}"]
        # the analysis time runs on over the session, so a transient's own
        # time is the difference of two totals
        commands += [f"tran {number(largest_step)} {number(stop)} 0 {number(largest_step)}", "rusage time"]
        if session.kind == "delay":
            commands.append(
                f"meas tran d{name} trig {pin_in} val={number(trigger)} {in_edge}=1 "
                f"targ {pin_out} val={number(header.output_threshold(out_edge) * vdd)} {out_edge}=1")
            commands.append(
                f"meas tran t{name} trig {pin_out} val={number(start * vdd)} {out_edge}=1 "
                f"targ {pin_out} val={number(end * vdd)} {out_edge}=1")
            commands.append(f"let e{name} = time[length(time) - 1]")
        else:
            commands.append(f"meas tran q{name} integ i(v_{arc.related_pin}) from={number(delay)} to={number(stop)}")
        fields = " ".join(f"{field}{name}=$&{field}{name}" for field in MEASURES[session.kind])
        commands += [f'echo "QD {tag}{EDGE_TAGS[name]} {fields}"', "destroy all"]
    return commands


EDGE_TAGS = {"1": "r", "2": "f"}
TEMPLATES = {"delay": "delay.sp", "charge": "capacitance.sp"}
# d delay, t transition, e the time the transient ended, q pin charge
MEASURES = {"delay": ("d", "t", "e"), "charge": ("q",)}
_ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
_START_TIME = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def analysis_times(output: str) -> list:
    """Each transient's own time from ngspice's running totals."""
    try:
        totals = [float(value) for value in _ANALYSIS_TIME.findall(output)]
    except ValueError as error:
        raise runner.OutputError(f"cannot read an analysis time: {error}") from None
    times = [later - earlier for earlier, later in zip([0.0] + totals, totals)]
    if any(value < 0 for value in times):
        raise runner.OutputError("the running analysis time went back")
    return times


def start_time(output: str) -> float:
    """Elapsed seconds from ngspice's start to the first point: program, models and circuit."""
    found = _START_TIME.search(output)
    if found is None:
        raise runner.OutputError("the session printed no start time")
    try:
        return float(found.group(1))
    except ValueError:
        raise runner.OutputError(f"cannot read the start time {found.group(1)!r}") from None


@dataclass
class Measured:
    """Parsed results of one session: arc index -> (slew, load) -> point."""
    session: Session
    points: dict = field(default_factory=dict)
    error: str | None = None
    seconds: float = 0.0
    cached: bool = False
    transients: list = field(default_factory=list)  # seconds of each transient analysis
    start: float | None = None  # ngspice's seconds before the first point

    def value(self, arc_index: int, slew: float, load: float, variant: int = 0):
        return self.points.get((variant, arc_index, slew, load))


def run_session(job) -> Measured:
    session, kit_name, pdk_root, header, folder, cache = job
    kit = Kit(kit_name, pdk_root)
    measured = Measured(session)
    start = time.perf_counter()
    try:
        (parsed, measured.transients, measured.start), measured.cached = results_cache.run(
            session.deck(kit, header), folder, "deck.sp", session.name,
            lambda output: (runner.parse_output(output, session.expected()), analysis_times(output),
                            start_time(output)), cache)
    except (runner.NgspiceError, results_cache.CacheError) as error:
        measured.error = str(error)
        return measured
    except runner.OutputError as error:
        measured.error = f"session {session.name}: {error} (output in {Path(folder) / 'ngspice.out'})"
        return measured
    finally:
        measured.seconds = time.perf_counter() - start
    for tag, variant, arc_index, slew, load in session.points:
        point = runner.Point(tag)
        for suffix in EDGE_TAGS.values():
            point.values.update(parsed[tag + suffix].values)
            point.failed += parsed[tag + suffix].failed
        measured.points[(variant, arc_index, slew, load)] = point
    return measured


def worker_failure(session: Session, error: Exception) -> Measured:
    measured = Measured(session)
    measured.error = f"session {session.name}: failed outside ngspice ({type(error).__name__}: {error})"
    return measured


_worker_busy = False


def worker_start():
    catch(STOP_SIGNALS, worker_stop)


def worker_stop(number, frame):
    # a busy worker raises, so its ngspice is killed and a half-written cache
    # entry removed on the way out; an idle one has nothing to clean up
    if not _worker_busy:
        os._exit(128 + number)
    raise Terminated(number)


def pooled(job) -> Measured:
    """run_session in a worker, which exits when stopped instead of taking its next session."""
    global _worker_busy
    _worker_busy = True
    try:
        return run_session(job)
    except KeyboardInterrupt as stop:
        os._exit(128 + signal_number(stop))
    finally:
        _worker_busy = False


@contextmanager
def held_signals():
    """Ignore further stop signals, so a second Ctrl-C cannot cut the ending of a pool short."""
    previous = {number: signal.signal(number, signal.SIG_IGN) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def end_pool(pool: ProcessPoolExecutor):
    """Drop the queued sessions and end every worker with its ngspice."""
    # the executor of Python 3.11 has no call that ends its workers, so its own table of them is read
    workers = list((pool._processes or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in workers:
        process.terminate()
    pending = {process.sentinel: process for process in workers}
    deadline = time.monotonic() + WORKER_GRACE
    while pending and time.monotonic() < deadline:
        for sentinel in connection.wait(list(pending), deadline - time.monotonic()):
            del pending[sentinel]
    for process in pending.values():
        process.kill()
    # the executor's own thread must be done before the interpreter exits, because in Python 3.11
    # its exit hook can race that thread's closing of a pipe and fail the exit (status 1, not 128 + N)
    pool.shutdown(wait=True)


@contextmanager
def session_pool(workers: int):
    """A pool of workers that an interrupt ends at once, with their sessions."""
    pool = ProcessPoolExecutor(max_workers=workers, initializer=worker_start)
    try:
        try:
            yield pool
        except KeyboardInterrupt:
            raise
        except BaseException:
            pool.shutdown()
            raise
        pool.shutdown()
    except KeyboardInterrupt:
        # an interrupt while the pool waits for its running sessions ends them too
        with held_signals():
            end_pool(pool)
        raise


def guarded(job) -> Measured:
    try:
        return run_session(job)
    except Exception as error:
        return worker_failure(job[0], error)


def progress_line(stage: str, session: str, points: int, seconds: float, failed: bool,
                  done: int, total: int, cached: bool = False) -> str:
    state = "FAILED" if failed else "from the cache" if cached else "ok"
    return f"{stage}: session {session}, {points} points, {seconds:.1f} s, {state}, {done} of {total} sessions"


def serve(workers: int, queued, take, finished, failed: list, running: dict):
    """Hand queued sessions to the workers until none is left or one has failed.

    take() gives the next (where, job) and finished(where, measured) takes its
    result; running maps each future (None in this process) to its (where, job).
    """
    if workers <= 1:
        while queued() and not failed:
            where, job = take()
            running[None] = (where, job)
            measured = guarded(job)
            del running[None]
            finished(where, measured)
        return
    # no more sessions go to the pool than it has workers, so each one handed out is running;
    # a failed session, or a task that raises, leaves the rest of the queue unstarted
    with session_pool(workers) as pool:
        while (queued() or running) and not failed:
            while queued() and len(running) < workers:
                where, job = take()
                running[pool.submit(pooled, job)] = (where, job)
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                where, job = running.pop(future)
                try:
                    measured = future.result()
                except Exception as error:
                    measured = worker_failure(job[0], error)
                finished(where, measured)


def run_sessions(sessions: list, kit: Kit, header: Header, root: Path | None, workers: int,
                 stage: str = "run", log=print, cache=None, folders: dict | None = None) -> list:
    """Run every session and return the results in session order.

    A session that fails as a whole (ngspice's status, a crash, output cut
    short or garbled) stops the stage: the sessions not yet started are
    cancelled and a SessionError names every failed one. An interrupt
    cancels the sessions not yet started, kills the running ones and raises
    Interrupted with the counts.
    """
    folders = folders or {session.name: root for session in sessions}
    jobs = [(session, kit.name, str(kit.pdk_root), header, Path(folders[session.name]) / session.name, cache)
            for session in sessions]
    results: list = [None] * len(jobs)
    failed = []

    def finished(position, measured):
        results[position] = measured
        done = sum(result is not None for result in results)
        log(progress_line(stage, measured.session.name, len(measured.session.points), measured.seconds,
                          bool(measured.error), done, len(jobs), measured.cached))
        if measured.error:
            failed.append(measured)

    waiting = list(enumerate(jobs))
    running = {}
    try:
        serve(workers, lambda: bool(waiting), lambda: waiting.pop(0), finished, failed, running)
    except KeyboardInterrupt as stop:
        count = sum(result is not None for result in results)
        raise Interrupted(count, len(jobs) - count, len(running), signal_number(stop)) from None
    if failed:
        raise SessionError(stage, [measured.error for measured in failed])
    return results


class Batches:
    """A task of run_tasks: its first sessions, then each next batch from the results of the last."""
    label = "run"
    folder = Path(".")

    def first(self) -> list:
        return []

    def then(self, measured: list) -> list:
        return []


class FixedSessions(Batches):
    """One batch of sessions known in advance."""

    def __init__(self, label: str, sessions: list, folder: Path):
        self.label, self.sessions, self.folder = label, list(sessions), Path(folder)
        self.measured = []

    def first(self) -> list:
        return self.sessions

    def then(self, measured: list) -> list:
        self.measured = measured
        return []


def run_tasks(tasks: list, kit: Kit, header: Header, workers: int, log=print, cache=None) -> list:
    """Run tasks whose later sessions depend on their earlier ones, in one pool.

    Each batch of a task is queued once the task's last batch has finished,
    while other tasks' sessions go on. A free worker takes a session of the
    task that has started the fewest points so far, its largest first, so
    every task's rounds keep moving and none waits behind another's large
    batches. The progress line counts sessions against those queued so far. A session that
    fails as a whole stops every task: the sessions not yet started are
    dropped and a SessionError names every failed one. An interrupt cancels
    the queued sessions, kills the running ones and raises Interrupted with
    the counts of the sessions queued so far. Returns every task's Measured
    results in the order they were queued.
    """
    names = set()
    queue, results = [], [[] for _ in tasks]
    batches = {}  # task position -> [Measured or None] of its running batch
    started = [0] * len(tasks)  # points of a task's sessions handed to a worker
    counts = {"done": 0, "total": 0}
    failed = []

    def submit(position: int, sessions: list):
        if not sessions:
            return
        task = tasks[position]
        for session in sessions:
            if session.name in names:
                raise CharacterizationError(f"two sessions of one run share the name {session.name}")
            names.add(session.name)
        batches[position] = [None] * len(sessions)
        counts["total"] += len(sessions)
        log(f"{task.label}: {len(sessions)} sessions, {sum(len(session.points) for session in sessions)} points "
            "to run")
        for slot, session in enumerate(sessions):
            queue.append(((len(session.points), -counts["total"], -slot), (position, slot),
                          (session, kit.name, str(kit.pdk_root), header, Path(task.folder) / session.name, cache)))

    def take():
        entry = max(queue, key=lambda found: (-started[found[1][0]],) + found[0])
        queue.remove(entry)
        started[entry[1][0]] += entry[0][0]
        return entry[1:]

    def finished(where: tuple, measured: Measured):
        position, slot = where
        counts["done"] += 1
        log(progress_line(tasks[position].label, measured.session.name, len(measured.session.points),
                          measured.seconds, bool(measured.error), counts["done"], counts["total"], measured.cached))
        if measured.error:
            failed.append(measured)
            return
        batch = batches[position]
        batch[slot] = measured
        if any(found is None for found in batch):
            return
        results[position] += batch
        del batches[position]
        submit(position, tasks[position].then(batch))

    running = {}
    try:
        for position, task in enumerate(tasks):
            submit(position, task.first())
        serve(workers, lambda: bool(queue), take, finished, failed, running)
    except KeyboardInterrupt as stop:
        raise Interrupted(counts["done"], counts["total"] - counts["done"], len(running),
                          signal_number(stop)) from None
    if failed:
        raise SessionError("+".join(dict.fromkeys(task.label for task in tasks)),
                           [measured.error for measured in failed])
    return results


def grid_session(name: str, subckt: str, netlist: Path, cell: Cell, arcs: list, grids: dict,
                 variants: list | None = None, shift_sources=(), extra: dict | None = None) -> Session:
    """A session over each arc's own slew and load grid and its extra (slew, load) points, each variant in turn."""
    variants = variants or [Variant(name)]
    points = []
    for variant_index in range(len(variants)):
        for arc_index, arc in enumerate(arcs):
            if arc_index not in grids:
                continue
            slews, loads = grids[arc_index]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    points.append((f"v{variant_index}a{arc_index}s{i}l{j}", variant_index, arc_index, slew, load))
            for k, (slew, load) in enumerate((extra or {}).get(arc_index, ())):
                points.append((f"v{variant_index}a{arc_index}x{k}", variant_index, arc_index, slew, load))
    return Session(name=name, subckt=subckt, netlist=netlist, ports=cell.subcircuit.ports,
                   inputs=cell.inputs, outputs=[pin.name for pin in cell.outputs], arcs=arcs, points=points,
                   largest_load=max(cell.loads), variants=list(variants), shift_sources=list(shift_sources))


def point_session(name: str, subckt: str, netlist: Path, cell: Cell, arcs: list, points: list,
                  variants: list, shift_sources=(), step_scale: float = 1.0) -> Session:
    """A session over listed (variant index, arc index, slew, load) points."""
    tagged = [(f"p{number}", *point) for number, point in enumerate(points)]
    if len({point for point in points}) != len(points):
        raise CharacterizationError(f"{name}: a point is listed twice")
    return Session(name=name, subckt=subckt, netlist=netlist, ports=cell.subcircuit.ports,
                   inputs=cell.inputs, outputs=[pin.name for pin in cell.outputs], arcs=arcs, points=tagged,
                   largest_load=max(cell.loads), variants=list(variants), shift_sources=list(shift_sources),
                   step_scale=step_scale)


def charge_session(name: str, subckt: str, netlist: Path, cell: Cell, arcs: list, slew: float, load: float,
                   variants: list | None = None, shift_sources=()) -> Session:
    """A session of one point an arc, each input edge measuring the charge its source delivers."""
    variants = variants or [Variant(name)]
    points = [(f"v{variant_index}a{arc_index}q", variant_index, arc_index, slew, load)
              for variant_index in range(len(variants)) for arc_index in range(len(arcs))]
    return Session(name=name, subckt=subckt, netlist=netlist, ports=cell.subcircuit.ports,
                   inputs=cell.inputs, outputs=[pin.name for pin in cell.outputs], arcs=arcs, points=points,
                   largest_load=max(cell.loads), variants=list(variants), shift_sources=list(shift_sources),
                   kind="charge")


def attach_charge(tables: list, measured: Measured, slew: float, load: float, variant: int = 0):
    """Copy the charge points of a charge session onto each arc's tables."""
    arcs = measured.session.arcs
    for found in tables:
        point = measured.value(arcs.index(found.arc), slew, load, variant)
        if point is not None and point.ok:
            found.charge[(slew, load)] = (point.values["q1"], point.values["q2"])


def blocks(units: list, minimum: int) -> list:
    """Consecutive runs of (item, points) units, each of at least `minimum` points.

    A short remainder joins the block before it, so only a lone unit set may
    stay under the minimum.
    """
    if minimum < 1:
        raise CharacterizationError(f"a block needs a positive minimum, not {minimum}")
    found, current, count = [], [], 0
    for item, points in units:
        current.append(item)
        count += points
        if count >= minimum:
            found.append(current)
            current, count = [], 0
    if current:
        if found:
            found[-1].extend(current)
        else:
            found.append(current)
    return found


@dataclass
class ArcTables:
    arc: TimingArc
    slews: list
    loads: list
    tables: dict = field(default_factory=dict)  # name -> rows in ns
    charge: dict = field(default_factory=dict)  # (slew, load) -> (q rise, q fall) in coulomb
    failed: list = field(default_factory=list)  # (slew, load, fields)
    extra: dict = field(default_factory=dict)  # (slew, load) -> {table: ns} at simulated points off the grid

    @property
    def ok(self) -> bool:
        return not self.failed and bool(self.tables)


def arc_tables(measured: Measured, arc_index: int, slews: list, loads: list, derate: float,
               variant: int = 0, extra=()) -> ArcTables:
    """An arc's tables on a grid, and its values at the extra points off the grid."""
    arc = measured.session.arcs[arc_index]
    result = ArcTables(arc, list(slews), list(loads))
    if measured.error:
        result.failed.append((None, None, measured.error))
        return result
    names = arc.tables_for()
    for slew, load in extra:
        point = measured.value(arc_index, slew, load, variant)
        if point is None or not point.ok:
            result.failed.append((slew, load, "not simulated" if point is None else ",".join(point.failed)))
            continue
        result.extra[(slew, load)] = {table: point.values[field_name] / (derate if field_name.startswith("t") else 1)
                                      * 1e9 for field_name, table in names.items()}
    rows = {name: [] for name in names.values()}
    for slew in slews:
        row = {name: [] for name in names.values()}
        for load in loads:
            point = measured.value(arc_index, slew, load, variant)
            if point is None:
                result.failed.append((slew, load, "not simulated"))
                continue
            if not point.ok:
                result.failed.append((slew, load, ",".join(point.failed)))
                continue
            for field_name, table in names.items():
                value = point.values[field_name]
                if field_name.startswith("t"):
                    value /= derate
                row[table].append(value * 1e9)
        for table in rows:
            rows[table].append(row[table])
    if not result.failed:
        result.tables = {table: rows[table] for table in TABLES}
    return result


def table_rows(measured: Measured, arc_index: int, slews: list, loads: list, derate: float,
               variant: int = 0) -> tuple[dict, list]:
    """Rows of each table in ns, with None where a value failed, and the failures.

    A failure is (slew, load, table, reason); a session that failed as a whole
    fails every value.
    """
    arc = measured.session.arcs[arc_index]
    names = arc.tables_for()
    rows = {table: [] for table in TABLES}
    failures = []
    for slew in slews:
        row = {table: [] for table in TABLES}
        for load in loads:
            point = None if measured.error else measured.value(arc_index, slew, load, variant)
            for field_name, table in names.items():
                if measured.error:
                    reason = measured.error
                elif point is None:
                    reason = "not simulated"
                elif field_name in point.failed or field_name not in point.values:
                    reason = f"{field_name} failed"
                else:
                    value = point.values[field_name]
                    if field_name.startswith("t"):
                        value /= derate
                    row[table].append(value * 1e9)
                    continue
                row[table].append(None)
                failures.append((slew, load, table, reason))
        for table in TABLES:
            rows[table].append(row[table])
    return rows, failures
