import csv
import json
import re
import statistics
from pathlib import Path

CLASSES = {
    "cell_rise": "delay rise",
    "cell_fall": "delay fall",
    "rise_transition": "transition rise",
    "fall_transition": "transition fall",
}
ARC_SHARE = 0.05
ARC_PICOSECONDS = 2.0


class ReportError(RuntimeError):
    pass


def relative_error_pct(own: float, kit: float) -> float:
    if kit == 0:
        raise ReportError("a kit entry of zero has no relative error")
    return 100.0 * abs(own - kit) / abs(kit)


def reference_rows(path: Path) -> list:
    """(cell, arc class, error %) of each delay and transition entry of signoff's reference csv."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"cell", "table", "own_ps", "kit_ps"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ReportError(f"{path} lacks the columns {', '.join(sorted(needed))}")
        for number, row in enumerate(reader, 2):
            table = row["table"]
            if table not in CLASSES:
                continue
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError:
                raise ReportError(f"{path}:{number}: cannot read {row}") from None
            rows.append((row["cell"], CLASSES[table], relative_error_pct(own, kit)))
    if not rows:
        raise ReportError(f"{path} holds no delay or transition entry")
    return rows


def reference_classes(path: Path) -> dict:
    """Median error against the kit per arc class, from signoff's reference csv."""
    rows = reference_rows(path)
    errors = {name: [error for _, kind, error in rows if kind == name] for name in CLASSES.values()}
    every = [error for _, _, error in rows]
    result = {name: {"entries": len(values), "median_pct": statistics.median(values) if values else None,
                     "histogram": histogram(values)} for name, values in errors.items()}
    result["all"] = {"entries": len(every), "median_pct": statistics.median(every), "histogram": histogram(every)}
    return result


def reference_cells(path: Path) -> dict:
    """Median error against the kit per cell, and per cell and arc class."""
    rows = reference_rows(path)
    result = {}
    for cell in sorted({cell for cell, _, _ in rows}):
        mine = [(kind, error) for name, kind, error in rows if name == cell]
        entry = {"entries": len(mine), "median_pct": statistics.median(error for _, error in mine)}
        for kind in CLASSES.values():
            values = [error for found, error in mine if found == kind]
            entry[kind] = statistics.median(values) if values else None
        result[cell] = entry
    return result


def draw_histograms(path: Path, folder: Path, prefix: str) -> list:
    """One PNG histogram of error against the kit for each arc class."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    rows = reference_rows(path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = []
    for kind in CLASSES.values():
        values = [error for _, name, error in rows if name == kind]
        if not values:
            raise ReportError(f"{path} holds no {kind} entry")
        figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
        axes.hist(values, bins=[5 * step for step in range(int(max(values) // 5) + 2)], color="#4a6f8a")
        axes.axvline(statistics.median(values), color="#b03a2e", linewidth=1,
                     label=f"median {statistics.median(values):.1f} %")
        axes.set_xlabel("error against the kit (%)")
        axes.set_ylabel("table entries")
        axes.set_title(f"{prefix}: {kind}, {len(values)} entries")
        axes.legend()
        figure.tight_layout()
        target = folder / f"{prefix}-{kind.replace(' ', '-')}.png"
        figure.savefig(target)
        pyplot.close(figure)
        drawn.append(target)
    return drawn


def histogram(values: list, width: float = 5.0, last: float = 50.0) -> list:
    edges = [width * step for step in range(int(last / width))]
    counts = [0] * (len(edges) + 1)
    for value in values:
        position = min(int(value // width), len(edges))
        counts[position] += 1
    labels = [f"{edge:g}-{edge + width:g}" for edge in edges] + [f">={last:g}"]
    return list(zip(labels, counts))


def arc_items(report_path: Path) -> list:
    """Delay and slew items of signoff's arcs check, with their error and bound ratio."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise ReportError(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{report_path} has no arcs check") from None
    found = []
    for item in items:
        if "/delay/" not in item["name"] and "/slew/" not in item["name"]:
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise ReportError(f"arcs item {item['name']} carries no figures")
        table = float(item["table_ps"])
        # the worst of the figures signoff gives for the item
        reference = max(item["ngspice_ps"], key=lambda value: abs(table - value))
        error = table - reference
        allowed = max(ARC_SHARE * abs(reference), ARC_PICOSECONDS)
        found.append({"name": item["name"], "table_ps": table, "ngspice_ps": reference,
                      "error_ps": error, "error_pct": 100.0 * error / abs(reference) if reference else None,
                      "bound_ratio": abs(error) / allowed, "status": item["status"]})
    if not found:
        raise ReportError(f"{report_path} holds no delay or slew item")
    return found


def worst(items: list) -> dict:
    return max(items, key=lambda item: item["bound_ratio"])


def load_summary(build: Path) -> dict:
    path = Path(build) / "summary.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run the characterisation first")
    return json.loads(path.read_text())


def signoff_report(build: Path, name: str) -> dict:
    path = Path(build) / "signoff" / name / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run signoff on {name} first")
    return json.loads(path.read_text())


def direct_grids(summary: dict, per_pair: bool = True) -> list:
    """The pairs' direct-run grids: sizes, rounds and session starts per cell, and each pair's worst point."""
    from .. import factors, grids

    found = summary.get("pair_grids")
    if not found:
        raise ReportError("the summary holds no direct-run grids")
    lines = ["## Direct-run grids", "",
             "Each pair (one timing group of one shared run) belongs to a run class, the pairs of its timing group "
             "whose shifts agree on every device that does not stay off through the group. The class's first run "
             "grows one grid from kit slew and load positions 1, 3, 5 and 7 until two held-out points in every grid "
             f"cell meet their bounds at {grids.JUDGED_LEVEL_MV:g} mV (`reports/pair-grids.md` gives the rule), and "
             "every member takes its shift tables. Least, median and largest are over the cell's grown grids. A "
             "round runs a cell's growing grids together, and a session start is the time ngspice took before its "
             "first point. Points and session seconds are those of the cell's rounds.", ""]
    rows = []
    sessions = {name: figures for stage, timing in summary["timing"].items() if stage == "aged"
                for name, figures in timing["sessions"].items()}
    for cell, entry in found.items():
        if "classes" not in entry or "all_pairs" not in entry:
            raise ReportError(f"{cell}: the summary gives no run classes")
        sizes = grids.grid_sizes(entry["pairs"])
        starts = [transients["start_s"] for stage, timing in summary["timing"].items() if stage == "aged"
                  for session, transients in timing["transients"].items() if session in entry["sessions"]]
        if len(starts) != len(entry["sessions"]) or any(start is None for start in starts):
            raise ReportError(f"{cell}: a session of its rounds has no start time in the summary")
        if any(session not in sessions for session in entry["sessions"]):
            raise ReportError(f"{cell}: a session of its rounds has no points or seconds in the summary")
        met = sum(pair["state"] == grids.MET for pair in entry["pairs"])
        shares = [pair["worst"]["ratio"][factors.INTERPOLANT] for pair in entry["pairs"] if pair["worst"]]
        rows.append([cell, entry["all_pairs"], len(entry["classes"]), met]
                    + [f"{size[1]} x {size[2]}" for size in (sizes["least"], sizes["median"], sizes["largest"])]
                    + [sum(len(pair["slews"]) * len(pair["loads"]) for pair in entry["pairs"]), entry["rounds"],
                       len(starts), sum(sessions[session][0] for session in entry["sessions"]),
                       f"{sum(sessions[session][1] for session in entry['sessions']):.0f}",
                       f"{sum(starts):.1f}", f"{statistics.mean(starts):.2f}" if starts else "",
                       f"{max(shares):.2f}" if shares else ""])
    lines += markdown_table(["Cell", "Pairs", "Classes", "Met", "Least", "Median", "Largest", "Grid points", "Rounds",
                             "Sessions", "Points", "Session seconds", "Starts (s)", "Mean start (s)", "Worst share"],
                            rows)
    if not per_pair:
        return lines + [""]
    lines += ["", f"The worst held-out point of each grown grid, with the share of its bound that "
              f"{factors.INTERPOLANT} used (above 1 is a miss). Members are the other runs of its class, and off "
              "names the devices taken as off through the timing group.", ""]
    rows = []
    for cell, entry in found.items():
        members = {(group["arc"], group["runs"][0]): group for group in entry["classes"]}
        for pair in entry["pairs"]:
            group = members.get((pair["arc"], pair["run"]))
            if group is None:
                raise ReportError(f"{cell}: the grid of {pair['run']} {pair['arc']} is not a run class's")
            others = " ".join(run.rsplit("__", 1)[1] for run in group["runs"][1:]) or "none"
            worst = pair["worst"]
            where = "" if worst is None else (f"{worst['table']} at {worst['slew']:.4g} ns, {worst['load']:.4g} pF")
            share = "" if worst is None else f"{worst['ratio'][factors.INTERPOLANT]:.2f}"
            state = pair["state"] if pair["state"] != grids.LEFT_OUT else f"left out: {pair['reason']}"
            rows.append([cell, pair["run"].rsplit("__", 1)[1], pair["arc"], others, " ".join(group["off"]) or "none",
                         f"{len(pair['slews'])} x {len(pair['loads'])}", pair["rounds"], share, where, state])
    lines += markdown_table(["Cell", "Run", "Arc", "Members", "Off", "Grid", "Rounds", "Worst share", "Worst point",
                             "State"], rows)
    return lines + [""]


def markdown_table(header: list, rows: list) -> list:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def with_section(text: str, heading: str, section: str) -> str:
    """text with the section under heading replaced, or added at the end."""
    if heading in text:
        before, _, after = text.partition(heading)
        rest = re.search(r"^## ", after, re.MULTILINE)
        return before + section + ("\n" + after[rest.start():] if rest else "")
    return text.rstrip("\n") + "\n\n" + section


RUN_STAGES = ("idvg", "stress", "pool", "tables", "vector libraries", "validation", "misses left out",
              "aged libraries", "ranking", "set-up and summaries")


def stage_rows(stages: dict) -> list:
    """A run's stage times in the order the run takes them."""
    order = [stage for stage in RUN_STAGES if stage in stages] + [stage for stage in stages if stage not in RUN_STAGES]
    return [[stage, f"{stages[stage]:.1f}"] for stage in order]
