import json
import re
import statistics
from pathlib import Path

from .common import ReportError, markdown_table

# the CI budget of the architecture, in minutes, against the steps of .ci/run
BUDGET = [
    ("install and unit tests", 2, ("install", "tests")),
    ("round-trip", 4, ("liberty round-trip", "round-trip slacks")),
    ("fresh ci cells", 7, None),
    ("aged ci cells", 13, None),
    ("validation", 5, ("validation",)),
    ("path", 3, ()),
    ("signoff", 10, ("signoff",)),
    ("planted faults", 6, ()),
    ("margin", 10, ()),
]
_STAMP = re.compile(r"^== (\d\d):(\d\d):(\d\d) (.+)$")
_FAULTS = re.compile(r"^\w+\s+faults\s+(\d+) of (\d+) items passed, (\d+) s$")


def ci_steps(text: str) -> list:
    """(step, seconds) from the stamped lines of a .ci/run log, the last step ending at 'done'."""
    stamps = []
    for line in text.splitlines():
        match = _STAMP.match(line)
        if match:
            hours, minutes, seconds, name = match.groups()
            stamps.append((name, int(hours) * 3600 + int(minutes) * 60 + int(seconds)))
    if not stamps or stamps[-1][0] != "done":
        raise ReportError("the CI log has no stamped steps ending in 'done'")
    steps = []
    for (name, start), (_, end) in zip(stamps, stamps[1:]):
        steps.append((name, (end - start) % 86400))
    return steps


def stage_entries(summary: dict, stage: str, cell: str) -> list:
    entries = [entry for session, entry in summary["timing"].get(stage, {}).get("transients", {}).items()
               if session == cell or session.startswith(cell + "__")]
    if any(entry["cached"] for entry in entries):
        raise ReportError(f"{stage} {cell}: a session came from the cache, so its time is not a run's")
    return entries


def transient_figures(summary: dict, cells: list) -> list:
    """Per cell and stage: transients, mean and worst seconds of one transient analysis."""
    rows = []
    for stage in summary["timing"]:
        for cell in cells:
            entries = stage_entries(summary, stage, cell)
            if not entries:
                continue
            count = sum(entry["count"] for entry in entries)
            if count == 0:
                raise ReportError(f"{stage} {cell}: no transient time was printed")
            mean = sum(entry["mean_s"] * entry["count"] for entry in entries if entry["count"]) / count
            worst = max(entry["worst_s"] for entry in entries if entry["count"])
            rows.append((stage, cell, count, mean, worst))
    if not rows:
        raise ReportError("the summary holds no transient times")
    return rows


def start_figures(summary: dict, cells: list) -> dict:
    """Per cell: the sessions and the mean time of a session start, over every stage."""
    found = {}
    for cell in cells:
        starts = []
        for stage in summary["timing"]:
            for entry in stage_entries(summary, stage, cell):
                if entry.get("start_s") is None:
                    raise ReportError(f"{stage} {cell}: a session printed no start time")
                starts.append(entry["start_s"])
        if starts:
            found[cell] = (len(starts), statistics.mean(starts))
    return found


def load_starts(path: Path) -> dict:
    """Per-cell session starts of an older run ({"session_starts": {cell: seconds}})."""
    try:
        starts = json.loads(Path(path).read_text())["session_starts"]
        return {cell: float(seconds) for cell, seconds in starts.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path}: no session starts to read ({error})") from None


def budget_parts(summary: dict, ci_log: str) -> tuple[dict, list, int]:
    """Measured minutes of each budget part, the steps, and the whole run's seconds."""
    steps = ci_steps(ci_log)
    total = sum(seconds for _, seconds in steps)
    stages = {stage: timing["seconds"] for stage, timing in summary["timing"].items()}
    fresh = stages.get("fresh")
    aged = sum(seconds for stage, seconds in stages.items() if stage.startswith("aged"))
    if fresh is None or not aged:
        raise ReportError("the summary lacks the fresh or the aged stage")

    faults = [match.groups() for match in map(_FAULTS.match, ci_log.splitlines()) if match]
    fault_seconds = sum(int(seconds) for _, _, seconds in faults)
    fault_count = sum(int(total) for _, total, _ in faults)

    def measured(prefixes):
        found = [seconds for name, seconds in steps if any(name.startswith(prefix) for prefix in prefixes)]
        return sum(found) if found else None

    values = {}
    for part, _, prefixes in BUDGET:
        if part == "fresh ci cells":
            value = f"{fresh / 60:.1f}"
        elif part == "aged ci cells":
            value = f"{aged / 60:.1f}"
        elif part == "validation":
            shares = [seconds for stage, seconds in stages.items() if stage.startswith("validation")]
            value = f"{(sum(shares) + (measured(prefixes) or 0)) / 60:.1f}" if shares else "not built yet"
        elif part == "margin":
            value = ""
        elif part == "planted faults":
            value = (f"{fault_seconds / 60:.1f} ({fault_count} of three built, run inside signoff)"
                     if faults else "not built yet")
        elif part == "signoff" and faults:
            value = f"{(measured(prefixes) - fault_seconds) / 60:.1f} (less the planted faults)"
        elif prefixes:
            seconds = measured(prefixes)
            value = "not in the log" if seconds is None else f"{seconds / 60:.1f}"
        else:
            value = "not built yet"
        values[part] = value
    return values, steps, total


def ci_budget(summary: dict, ci_log: str, made_by: str, cells: list, before: dict | None = None) -> str:
    """reports/ci-budget.md; before holds an older run's summary, log, made_by and per-cell starts.

    With before, each table gains the older run's column and the stages
    table its rows.
    """
    values, steps, total = budget_parts(summary, ci_log)
    seconds = dict(steps)
    old_values, old_steps, old_total, old_seconds = {}, [], 0, {}
    old_transients, old_starts = {}, {}
    if before is not None:
        old_values, old_steps, old_total = budget_parts(before["summary"], before["log"])
        old_seconds = dict(old_steps)
        if len(old_seconds) != len(old_steps) or len(seconds) != len(steps):
            raise ReportError("a CI log holds one step twice")
        old_transients = {(stage, cell): (count, mean) for stage, cell, count, mean, _ in
                          transient_figures(before["summary"], cells)}
        old_starts = before.get("starts") or {cell: mean for cell, (_, mean) in
                                               start_figures(before["summary"], cells).items()}

    def extra(*cells):
        return list(cells) if before is not None else []

    lines = ["# CI budget", "",
             f"Measured by {made_by}, and written by `quill-derate budget`. The budget is the architecture's, for "
             "`.ci/run` on two cores from a clean clone, and its 60 minutes do not move."]
    if before is not None:
        lines += ["", f"The figures before are those of {before['made_by']}."]
    lines += [""] + markdown_table(
        ["Part", "Budget (min)", "Measured (min)"] + extra("Before (min)"),
        [[part, minutes, values[part]] + extra(old_values.get(part)) for part, minutes, _ in BUDGET]
        + [["whole `.ci/run`", 60, f"{total / 60:.1f}"] + extra(f"{old_total / 60:.1f}")])
    lines += ["", "The aged line is the summed time of the shift sessions over the workers, session starts included, "
              "and the fresh line the same for the fresh sessions."]
    covered = [prefix for _, _, prefixes in BUDGET for prefix in prefixes or ()] + ["characterisation", "pending"]
    unlisted = [name for name, _ in steps if not any(name.startswith(prefix) for prefix in covered)]
    if unlisted:
        lines += ["", f"Steps with no line of their own ({', '.join(unlisted)}) count against the margin."]
    lines.append("")

    lines += ["## Steps of `.ci/run`", ""] + markdown_table(
        ["Step", "Seconds"] + extra("Before (s)"),
        [[name, value] + extra(old_seconds.get(name, "no such step")) for name, value in steps]
        + [[name, "no such step", value] for name, value in old_steps if name not in seconds])
    lines += ["", "## Stages of `quill-derate run --set ci`", "",
              f"The run took {summary['seconds']:.0f} s on {summary['workers']} workers. The fresh and aged "
              "sessions share one pool, so a stage's share is its summed session time over the workers, and "
              "the measured lines above for the fresh and aged cells are these shares.", ""]
    runs = [("measured", summary)] + ([("before", before["summary"])] if before is not None else [])
    lines += markdown_table(
        ["Run", "Stage", "Sessions", "Points", "Session seconds", "Share (s)", "Pool wall time (s)"],
        [[label, stage, len(timing["sessions"]), timing["points"], f"{timing['session_seconds']:.0f}",
          f"{timing['seconds']:.0f}", f"{timing['pool_seconds']:.0f}"]
         for label, found in runs for stage, timing in found["timing"].items()])

    lines += ["", "## Time of one transient and of a session start", "",
              "A transient's own time is the difference of ngspice's running analysis time (`rusage time`) "
              "before and after it, so model loading and measurement are left out. A point is two transients, "
              "one an input edge. A session start is the elapsed time since ngspice started, as `rusage "
              "totalcputime` prints it before the first point: the program, the model library and the circuit.", ""]
    rows = []
    for stage, cell, count, mean, worst in transient_figures(summary, cells):
        old = old_transients.get((stage, cell))
        rows.append([stage, cell, count, f"{mean:.3f}", f"{worst:.3f}"]
                    + extra(*(("not run", "") if old is None else (old[0], f"{old[1]:.3f}"))))
    lines += markdown_table(["Stage", "Cell", "Transients", "Mean (s)", "Worst (s)"]
                            + extra("Transients before", "Mean before (s)"), rows)

    lines += [""] + markdown_table(
        ["Cell", "Sessions", "Mean start (s)"] + extra("Mean start before (s)"),
        [[cell, count, f"{mean:.2f}"]
         + extra("not measured" if old_starts.get(cell) is None else f"{old_starts[cell]:.2f}")
         for cell, (count, mean) in start_figures(summary, cells).items()])
    if before is not None and before.get("starts_made_by"):
        lines += ["", f"The starts before come from {before['starts_made_by']}."]
    return "\n".join(lines) + "\n"
