import json
import re
from pathlib import Path

from .common import ReportError, arc_items, direct_grids, markdown_table, stage_rows, worst

# a stage's label may hold spaces, as the fresh rows' labels did before they took hyphens
_STAMPED = re.compile(r"^(\d+) ([^:]+?): session (\S+), (\d+) points, ([\d.]+) s, (ok|FAILED|from the cache), "
                      r"(\d+) of (\d+) sessions$")
_PLANNED = re.compile(r"^(\d+) ([^:]+?): (\d+) sessions, (\d+) points to run$")
_SHARED = re.compile(r"^\d+ (\S+): (\d+) shared runs ")
FULL_HEADING = "## Full set"


def full_run(log_text: str, made_by: str, workers: int, summary: dict | None = None,
             signoff_runs: list | None = None) -> str:
    """Progress of a long run from its log, each line led by the epoch second it was printed.

    With the summary of a finished run, its stages and the pairs' grids per
    cell follow, and with (name, report.json) of signoff runs on its build,
    their verdicts and worst arc items.
    """
    planned, finished, start, shared = {}, [], None, {}
    for line in log_text.splitlines():
        match = _SHARED.match(line)
        if match:
            shared[match.group(1)] = int(match.group(2))
            continue
        match = _PLANNED.match(line)
        if match:
            stamp, stage, sessions, points = match.groups()
            before = planned.get(stage, (0, 0))
            planned[stage] = (before[0] + int(sessions), before[1] + int(points))
            start = int(stamp) if start is None else start
            continue
        match = _STAMPED.match(line)
        if match and start is not None:
            stamp, _, session, points, seconds, state, _, _ = match.groups()
            finished.append((int(stamp), session, int(points), float(seconds), state))
    if not planned or start is None:
        raise ReportError("the log holds no planned stage, so it is not a run's log")
    if any(state == "FAILED" for *_, state in finished):
        raise ReportError("a session failed in this run")
    last = max((stamp for stamp, *_ in finished), default=start)
    elapsed = last - start
    lines = [FULL_HEADING, "",
             f"Written by `quill-derate report --full-log` from the log of {made_by}, on {workers} workers. The "
             f"fresh sessions and the rounds of the direct-run grids of the {len(shared)} cells share one pool, "
             f"and the rounds serve {sum(shared.values())} distinct direct runs "
             f"({', '.join(f'{count} for {cell}' for cell, count in shared.items())}).", "",
             "| Stage | Sessions | Points | Transients |", "|---|---|---|---|"]
    for stage, (sessions, points) in planned.items():
        lines.append(f"| {stage} | {sessions} | {points} | {2 * points} |")
    done_points = sum(points for _, _, points, _, _ in finished)
    total_sessions = sum(sessions for sessions, _ in planned.values())
    total_points = sum(points for _, points in planned.values())
    busy = sum(seconds for *_, seconds, _ in finished)
    lines += ["", f"{len(finished)} of {total_sessions} sessions finished, {done_points} of {total_points} points, "
              f"in {elapsed / 3600:.2f} h of wall time, using {busy / 3600:.1f} session-hours.", ""]
    if finished and done_points < total_points and not elapsed:
        lines += ["No rate can be given, because the finished sessions ended within the first second.", ""]
    elif finished and done_points < total_points:
        rate = done_points / elapsed
        lines += [f"At the measured rate of {rate * 3600:.0f} points an hour on {workers} workers, the "
                  f"{total_points - done_points} points left would take about "
                  f"{(total_points - done_points) / rate / 3600:.1f} h more. The rate is that of the sessions "
                  "finished so far, and the cells still to come may run at another. Rounds of the direct-run grids "
                  "not yet planned are not counted.", ""]
    if summary is not None:
        lines += [f"The run ended after {summary['seconds']:.0f} s on {summary['workers']} workers.", ""]
        lines += markdown_table(["Stage", "Sessions", "Points", "Session seconds", "Pool wall time (s)"],
                                [[stage, len(timing["sessions"]), timing["points"], f"{timing['session_seconds']:.0f}",
                                  f"{timing['pool_seconds']:.0f}"] for stage, timing in summary["timing"].items()])
        stages = summary.get("stage_seconds")
        if stages:
            lines += ["", "Wall time of each step of the run:", ""]
            lines += markdown_table(["Step", "Wall time (s)"], stage_rows(stages))
        lines += [""] + direct_grids(summary, per_pair=False)[2:]
    for name, path in signoff_runs or []:
        report = json.loads(Path(path).read_text()) if Path(path).is_file() else None
        if report is None:
            raise ReportError(f"{path} is missing; run signoff on {name} first")
        if not (report.get("checks", {}).get("arcs") or {}).get("items"):
            states = ", ".join(f"{check} {entry['status']}" for check, entry in report["checks"].items())
            lines += [f"signoff {name}: {report['verdict']}, with no arcs item ({states}).", ""]
            continue
        items = arc_items(path)
        top = worst(items)
        lines += [f"signoff {name}: {report['verdict']}, {len(items)} delay and slew items of its arcs check, the "
                  f"worst `{top['name']}` at {top['table_ps']:.2f} ps against {top['ngspice_ps']:.2f} ps, "
                  f"{top['bound_ratio']:.2f} of its bound.", ""]
    return "\n".join(lines) + "\n"
