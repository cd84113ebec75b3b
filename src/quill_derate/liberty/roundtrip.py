import math
import os
import resource
import statistics
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from multiprocessing import get_context
from pathlib import Path

from .parser import parse_text, read_source
from .tree import Complex, Define, Group, LibertyError, Simple, entry_floats, same_values
from .writer import write_text

TABLE_ATTRIBUTES = {"values", "index_1", "index_2", "index_3", "index_4"}
SHOWN_DIFFERENCES = 10


def peak_megabytes():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


# tree comparison
def node_label(node):
    if type(node) is Group:
        return node.label()
    return node.name


def first_difference(first, second, path=""):
    """Path and description of the first place where two trees differ, or None."""
    here = f"{path}/{node_label(first)}" if path else node_label(first)
    if type(first) is not type(second):
        return f"{here}: {type(first).__name__} against {type(second).__name__} {node_label(second)}"
    if type(first) is not Group:
        return None if first == second else f"{here}: {first!r} against {second!r}"
    if first.kind != second.kind or not same_values(first.args, second.args):
        return f"{here}: against {second.label()}"
    for mine, theirs in zip(first.children, second.children):
        found = first_difference(mine, theirs, here)
        if found:
            return found
    if len(first.children) != len(second.children):
        return f"{here}: {len(first.children)} children against {len(second.children)}"
    return None


@dataclass
class Counts:
    groups: int = 0
    attributes: int = 0
    tables: int = 0
    table_values: int = 0
    cells: int = 0
    pins: int = 0


def count_tree(root):
    counts = Counts()
    stack = [root]
    while stack:
        group = stack.pop()
        counts.groups += 1
        counts.cells += group.kind == "cell"
        counts.pins += group.kind == "pin"
        for child in group.children:
            if type(child) is Group:
                stack.append(child)
            elif type(child) is not Define:
                counts.attributes += 1
                if child.name == "values":
                    counts.tables += 1
                    counts.table_values += len(entry_floats(child.values))
    return counts


def dropped_kind(text):
    return "comment" if text.startswith("/*") else "stray semicolon" if text == ";" else "text"


def dropped_line(line, text):
    shown = " ".join(text.split())
    if len(shown) > 60:
        shown = shown[:57] + "..."
    return f"line {line}: {dropped_kind(text)} {shown}"


# one file
@dataclass
class RoundTrip:
    path: str
    size: int
    counts: Counts
    dropped: list
    difference: str | None
    parse_seconds: float
    write_seconds: float
    reparse_seconds: float
    peak_mb: float
    written: str | None = None

    @property
    def equal(self):
        return self.difference is None


def round_trip_file(path, output=None):
    """Parse, write, parse and compare one file; with an output folder, leave the rewrite
    under a temporary name there for the caller to rename once every file has passed."""
    text = read_source(path)
    start = time.perf_counter()
    document = parse_text(text, name=str(path))
    parsed = time.perf_counter()
    written = write_text(document.root)
    wrote = time.perf_counter()
    again = parse_text(written, name=f"rewrite of {path}")
    reparsed = time.perf_counter()

    difference = first_difference(document.root, again.root)
    if difference is None and again.dropped:
        line, dropped = again.dropped[0]
        difference = f"the rewrite drops {dropped_line(line, dropped)}"
    if difference is None and write_text(again.root) != written:
        difference = "the rewrite of the rewrite differs from the rewrite"

    temporary = None
    if output is not None and difference is None:
        temporary = Path(output) / f".{Path(path).name}.rewrite"
        temporary.write_text(written, encoding="utf-8")

    return RoundTrip(path=str(path), size=len(text.encode("utf-8")), counts=count_tree(document.root),
                     dropped=list(document.dropped), difference=difference,
                     parse_seconds=parsed - start, write_seconds=wrote - parsed,
                     reparse_seconds=reparsed - wrote, peak_mb=peak_megabytes(),
                     written=None if temporary is None else str(temporary))


# liberty-parser, the peer
def peer_parser():
    try:
        from liberty.parser import parse_liberty
    except ImportError:
        raise LibertyError("the peer comparison needs the liberty-parser package "
                           "(pip install '.[peer]')") from None
    return parse_liberty


def peer_scalar(value):
    kind = type(value).__name__
    if kind in ("EscapedString", "ArithExpression"):
        return str(value.value)
    if kind == "WithUnit":
        return (float(value.value), str(value.unit))
    if kind == "NameBitSelection":
        return str(value)
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, (int, float)):
        return float(value)
    return str(value)


def our_scalar(value):
    if isinstance(value, float):
        return float(value)
    return str(value)


def entries(values):
    return tuple(entry_floats([value if isinstance(value, str) else float(value) for value in values]))


def our_attribute(node):
    if type(node) is Simple:
        return node.name, our_scalar(node.value)
    if node.name in TABLE_ATTRIBUTES:
        return node.name, entries(node.values)
    return node.name, tuple(our_scalar(value) for value in node.values)


def peer_attribute(attribute):
    value = attribute.value
    if isinstance(value, list):
        items = tuple(peer_scalar(item) for item in value)
        if attribute.name in TABLE_ATTRIBUTES:
            try:
                return attribute.name, entries(items)
            except (ValueError, TypeError):
                # left as text, so the walk records it as a difference
                return attribute.name, items
        return attribute.name, items
    return attribute.name, peer_scalar(value)


def same(first, second):
    if isinstance(first, tuple) and isinstance(second, tuple):
        return len(first) == len(second) and all(map(same, first, second))
    if isinstance(first, float) and isinstance(second, float):
        return first == second or (math.isnan(first) and math.isnan(second))
    if isinstance(first, str) and isinstance(second, tuple) and len(second) == 2:
        # a bare number with a unit (1ns) is one word here and a WithUnit there
        return first.replace(" ", "") in (f"{second[0]:g}{second[1]}", f"{second[0]}{second[1]}")
    return type(first) is type(second) and first == second


@dataclass
class Agreement:
    counts: Counts = field(default_factory=Counts)
    differences: list = field(default_factory=list)
    total: int = 0

    def differ(self, path, text):
        self.total += 1
        if len(self.differences) < SHOWN_DIFFERENCES:
            self.differences.append(f"{path}: {text}")


def agree(ours, peer, path="", agreement=None):
    """Walk both trees together and record every group, attribute or table value that differs."""
    agreement = agreement or Agreement()
    here = f"{path}/{ours.label()}" if path else ours.label()
    counts = agreement.counts
    counts.groups += 1
    counts.cells += ours.kind == "cell"
    counts.pins += ours.kind == "pin"

    peer_args = [str(peer_scalar(arg)) if not isinstance(arg, str) else arg for arg in peer.args]
    if ours.kind != peer.group_name or list(ours.args) != peer_args:
        agreement.differ(here, f"peer group {peer.group_name} ({', '.join(peer_args)})")

    attributes = [our_attribute(child) for child in ours.children
                  if type(child) in (Simple, Complex)]
    theirs = [peer_attribute(attribute) for attribute in peer.attributes]
    for (name, value), (peer_name, peer_value) in zip(attributes, theirs):
        counts.attributes += 1
        if name in TABLE_ATTRIBUTES and name == "values":
            counts.tables += 1
            counts.table_values += len(value)
        if name != peer_name or not same(value, peer_value):
            agreement.differ(f"{here}/{name}", f"{shorten(value)} against peer {peer_name} {shorten(peer_value)}")
    if len(attributes) != len(theirs):
        agreement.differ(here, f"{len(attributes)} attributes against {len(theirs)} in the peer")

    defines = [tuple(map(str, child.values)) for child in ours.children if type(child) is Define]
    peer_defines = [(str(define.attribute_name), str(define.group_name), str(define.attribute_type))
                    for define in peer.defines]
    if defines != peer_defines:
        agreement.differ(here, f"{len(defines)} define statements against {len(peer_defines)} in the peer, "
                               "or one differs")

    groups = [child for child in ours.children if type(child) is Group]
    for mine, other in zip(groups, peer.groups):
        agree(mine, other, here, agreement)
    if len(groups) != len(peer.groups):
        agreement.differ(here, f"{len(groups)} groups against {len(peer.groups)} in the peer")
    return agreement


def shorten(value):
    text = repr(value)
    return text if len(text) <= 60 else text[:57] + "..."


@dataclass
class PeerRun:
    path: str
    parse_seconds: float
    peak_mb: float
    agreement: Agreement


def peer_file(path):
    """The peer's parse of one file, its time and memory, and its agreement with ours."""
    parse_liberty = peer_parser()
    text = read_source(path)
    start = time.perf_counter()
    try:
        peer = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser fails: {type(error).__name__}: {error}") from None
    seconds = time.perf_counter() - start
    peak = peak_megabytes()
    ours = parse_text(text, name=str(path)).root
    return PeerRun(path=str(path), parse_seconds=seconds, peak_mb=peak, agreement=agree(ours, peer))


# speed
@dataclass
class Speed:
    path: str
    runs: int
    ours: list
    peer: list

    @property
    def ratio_median(self):
        return statistics.median(self.peer) / statistics.median(self.ours)

    @property
    def ratio_minimum(self):
        return min(self.peer) / min(self.ours)


def speed(path, runs):
    """Alternate parses of one text by each parser, in this process, `runs` times each."""
    if runs < 1:
        raise LibertyError("the speed comparison needs at least one run")
    parse_liberty = peer_parser()
    text = read_source(path)
    ours, peer = [], []
    for _ in range(runs):
        start = time.perf_counter()
        parse_text(text, name=str(path))
        ours.append(time.perf_counter() - start)
        start = time.perf_counter()
        parse_liberty(text)
        peer.append(time.perf_counter() - start)
    return Speed(path=str(path), runs=runs, ours=ours, peer=peer)


# many files
@dataclass
class Batch:
    trips: list
    peers: list
    errors: list
    seconds: float
    workers: int

    @property
    def passed(self):
        return (not self.errors and all(trip.equal for trip in self.trips)
                and all(run.agreement.total == 0 for run in self.peers))


def run_batch(paths, workers=None, peer=False, output=None):
    """Every file round-tripped (and read by the peer) in its own process, largest first.

    A fresh process per task keeps each peak memory figure to its own file.
    """
    paths = [str(path) for path in paths]
    if not paths:
        raise LibertyError("no Liberty file to round-trip")
    if peer:
        peer_parser()
    workers = workers or os.cpu_count() or 1
    order = sorted(paths, key=lambda path: -os.path.getsize(path) if os.path.isfile(path) else 0)

    trips, peers, errors = {}, {}, []
    start = time.perf_counter()
    context = get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1) as pool:
        futures = {pool.submit(round_trip_file, path, output): ("trip", path) for path in order}
        if peer:
            futures.update({pool.submit(peer_file, path): ("peer", path) for path in order})
        for future in as_completed(futures):
            kind, path = futures[future]
            try:
                result = future.result()
            except LibertyError as error:
                errors.append(str(error))
                continue
            except Exception as error:
                errors.append(f"{path}: {kind} worker failed: {type(error).__name__}: {error}")
                continue
            (trips if kind == "trip" else peers)[path] = result
    seconds = time.perf_counter() - start

    return Batch(trips=[trips[path] for path in paths if path in trips],
                 peers=[peers[path] for path in paths if path in peers],
                 errors=sorted(set(errors)), seconds=seconds, workers=workers)


def place_rewrites(batch, output):
    """Rename the rewrites into place once every file has passed, else remove them."""
    keep = batch.passed
    placed = []
    for trip in batch.trips:
        if trip.written is None:
            continue
        temporary = Path(trip.written)
        if keep:
            target = Path(output) / Path(trip.path).name
            os.replace(temporary, target)
            placed.append(target)
        else:
            temporary.unlink(missing_ok=True)
    return placed


def peer_version():
    from importlib.metadata import PackageNotFoundError, version
    try:
        return version("liberty-parser")
    except PackageNotFoundError:
        raise LibertyError("liberty-parser is not installed") from None
