import statistics
from pathlib import Path

from .common import ReportError


def corner_name(path: str) -> str:
    name = Path(path).name
    return name.removesuffix(".lib").split("__", 1)[-1]


def liberty_roundtrip(batch, speed, command: str, made_on: str, peer_version: str) -> str:
    """The short report of a round-trip of the kit's corners with the peer beside it."""
    if not batch.peers or speed is None:
        raise ReportError("the round-trip report needs the peer's runs and the speed comparison")
    peers = {run.path: run for run in batch.peers}
    noise = sum("ccsnoise" in trip.path for trip in batch.trips)
    lines = [
        "# Liberty round-trip",
        "",
        "Each sky130_fd_sc_hd corner file of the kit under `$PDK_ROOT` was parsed, written and parsed "
        "again, and the two trees were compared node by node in source order. liberty-parser "
        f"{peer_version} read the same files, and its tree was compared with the parse here group by "
        "group: group names and arguments, attribute names and values in order, `define` statements, "
        "and every index and table value as a number.",
        "",
        f"Made by `{command}` on {made_on}, with {batch.workers} worker processes and each file in a "
        f"process of its own. The batch took {batch.seconds:.0f} s. The kit ships {len(batch.trips)} "
        f"corner files ({len(batch.trips) - noise} NLDM files and {noise} ccsnoise files).",
        "",
        "## Corners",
        "",
        "| Corner | MB | Cells | Pins | Tables | Table values | Dropped | Round-trip | Parse (s) | "
        "Write (s) | Peak (MB) | Peer parse (s) | Peer peak (MB) | Peer differences |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for trip in sorted(batch.trips, key=lambda trip: corner_name(trip.path)):
        run = peers.get(trip.path)
        if run is None:
            raise ReportError(f"the peer did not read {trip.path}")
        counts = trip.counts
        lines.append(
            f"| {corner_name(trip.path)} | {trip.size / 1e6:.1f} | {counts.cells} | {counts.pins} | "
            f"{counts.tables} | {counts.table_values} | {len(trip.dropped)} | "
            f"{'equal' if trip.equal else 'DIFFERS'} | {trip.parse_seconds:.2f} | {trip.write_seconds:.2f} | "
            f"{trip.peak_mb:.0f} | {run.parse_seconds:.2f} | {run.peak_mb:.0f} | {run.agreement.total} |")

    lines += ["", "Peak is the largest resident size of the file's own process. A peer difference is a "
              "group, attribute, `define` list or table value that is not the same in both trees."]
    differing = [trip for trip in batch.trips if not trip.equal]
    disagreeing = [run for run in batch.peers if run.agreement.total]
    if differing or disagreeing:
        lines += ["", "## Differences", ""]
        lines += [f"- {corner_name(trip.path)}: {trip.difference}" for trip in differing]
        for run in disagreeing:
            lines += [f"- {corner_name(run.path)} against the peer: {text}" for text in run.agreement.differences]

    lines += ["", "## Dropped constructs", "",
              "The tree holds no comments, so they are dropped, counted and listed by line.", ""]
    listed = {}
    for trip in batch.trips:
        key = tuple(trip.dropped)
        listed.setdefault(key, []).append(corner_name(trip.path))
    for dropped, names in sorted(listed.items(), key=lambda item: item[1]):
        shown = "; ".join(f"line {line} `{' '.join(text.split())[:50]}`" for line, text in dropped) or "nothing"
        lines.append(f"- {', '.join(sorted(names))}: {len(dropped)} ({shown})")

    ours, peer = speed.ours, speed.peer
    lines += [
        "", "## Parse speed", "",
        f"The tt file ({corner_name(speed.path)}) was parsed {speed.runs} times by each parser, "
        "alternately in one process after the batch, from text already in memory.",
        "",
        "| Parser | Minimum (s) | Median (s) |",
        "|---|---|---|",
        f"| quill-derate | {min(ours):.2f} | {statistics.median(ours):.2f} |",
        f"| liberty-parser {peer_version} | {min(peer):.2f} | {statistics.median(peer):.2f} |",
        "",
        f"liberty-parser takes {speed.ratio_median:.1f} times as long by the medians and "
        f"{speed.ratio_minimum:.1f} times by the minimums.",
        "",
    ]
    return "\n".join(lines)
