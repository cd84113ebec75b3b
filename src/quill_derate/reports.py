import csv
import json
import math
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


def ci_cells(build: Path, made_by: str) -> str:
    """The short report of a ci run: accuracy, Id-Vg, shared runs, %aging, linearity and time."""
    build = Path(build)
    summary = load_summary(build)
    shifts = load_shifts(build)
    levels = summary["levels_mv"]
    lines = ["# ci cells at tt, fresh and at three levels", "",
             f"Written by `quill-derate report` from {made_by}. Every figure below comes from that run.", ""]

    fresh = signoff_report(build, "fresh-ci")
    vectors = signoff_report(build, "vectors-ci")
    aged = signoff_report(build, "aged-ci")
    lines += [f"signoff verdicts: fresh-ci {fresh['verdict']}, vectors-ci {vectors['verdict']}, "
              f"aged-ci {aged['verdict']}.", ""]

    classes = reference_classes(build / "signoff" / "fresh-ci" / "models" / "reference.tt.csv")
    figure = fresh.get("figures", {}).get("kit_median_error_tt_plain_pct")
    lines += ["## Fresh tables against the kit", "",
              "The error of each fresh delay and transition entry against the kit's tt table, from signoff's "
              f"reference csv (signoff's own median over the same entries is {float(figure):.2f} %).", "",
              "| Arc class | Entries | Median error (%) |", "|---|---|---|"]
    for name in list(CLASSES.values()) + ["all"]:
        entry = classes[name]
        median = "" if entry["median_pct"] is None else f"{entry['median_pct']:.1f}"
        lines.append(f"| {name} | {entry['entries']} | {median} |")
    labels = [label for label, _ in classes["all"]["histogram"]]
    lines += ["", "Entries by error band (%):", "", "| Arc class | " + " | ".join(labels) + " |",
              "|---" * (len(labels) + 1) + "|"]
    for name in list(CLASSES.values()) + ["all"]:
        lines.append(f"| {name} | " + " | ".join(str(count) for _, count in classes[name]["histogram"]) + " |")
    lines.append("")

    lines += ["## Tables against signoff's own ngspice runs", "",
              "| Configuration | Items | Worst item | Table (ps) | ngspice (ps) | Error | Share of the bound |",
              "|---|---|---|---|---|---|---|"]
    for name, report in (("fresh-ci", fresh), ("vectors-ci", vectors)):
        items = arc_items(build / "signoff" / name / "report.json")
        top = worst(items)
        lines.append(f"| {name} | {len(items)} | {top['name']} | {top['table_ps']:.2f} | {top['ngspice_ps']:.2f} | "
                     f"{top['error_pct']:+.2f} % | {top['bound_ratio']:.2f} |")
    lines.append("")

    proof = summary["idvg"]
    lines += ["## Id-Vg shift", "",
              f"One pfet_01v8_hvt (W = 1 um, L = 0.15 um, |Vds| = 50 mV), threshold at |Id| = "
              f"{proof['target_a'] * 1e9:.1f} nA. Fresh threshold {proof['fresh_vth_v'] * 1000:.3f} mV.", "",
              "| dVth (mV) | Vth (mV) | Shift (mV) | Error (mV) |", "|---|---|---|---|"]
    for row in proof["levels"]:
        lines.append(f"| {row['dvth_mv']:g} | {row['vth_v'] * 1000:.3f} | {row['shift_mv']:.3f} | "
                     f"{round(row['error_mv'], 3) + 0.0:+.3f} |")
    lines.append("")

    lines += ["## Shared runs", "",
              "Vectors with equal stressed sets share one direct run, and a vector that stresses no device has a "
              "shift of exactly zero without a run.", "",
              "| Cell | Run | Vectors | Stressed PMOS |", "|---|---|---|---|"]
    for cell, entry in summary["shared_runs"].items():
        for run, found in entry["runs"].items():
            lines.append(f"| {cell} | {run.rsplit('__', 1)[1]} | {' '.join(found['vectors'])} | "
                         f"{' '.join(found['devices'])} |")
        if entry["unstressed"]:
            lines.append(f"| {cell} | none | {' '.join(entry['unstressed'])} | none |")
    lines.append("")

    lines += ["## %aging", "",
              "Per arc edge and vector, the summed shift over the summed fresh delay across the selection grid "
              "(kit slew and load positions 1, 3, 5 and 7), both from the pair's direct runs at the deck's time step.", "",
              "| Cell | Arc | Edge | Vector | " + " | ".join(f"{level:g} mV" for level in levels) + " |",
              "|---|---|---|---|" + "---|" * len(levels)]
    rows = {}
    for entry in summary["aging"]:
        rows.setdefault((entry["cell"], entry["arc"], entry["edge"], entry["vector"]), {})[entry["level_mv"]] = \
            entry["aging_pct"]
    for (cell, arc, edge, vector), found in rows.items():
        lines.append(f"| {cell} | {arc} | {edge} | {vector} | "
                     + " | ".join(f"{round(found[level], 2) + 0.0:+.2f} %" for level in levels) + " |")
    lines.append("")

    check = aging_by_hand(shifts, levels[-1])
    stated = rows[(check["cell"], check["arc"], check["edge"], check["vector"])][levels[-1]]
    lines += [f"Summed again in plain Python from the shift table entries of {check['cell']} {check['arc']} "
              f"{check['edge']} at {levels[-1]:g} mV ({check['run'].rsplit('__', 1)[1]}): the {check['count']} "
              f"selection entries sum to a shift of {check['shift_ps']:.3f} ps over a fresh delay of {check['fresh_ps']:.3f} ps, "
              f"{check['aging_pct']:.4f} %, against {stated:.4f} % above.", ""]

    if len(levels) == 3:
        low, middle, high = levels
        lines += ["## Linearity in dVth", "",
                  f"The shift at {middle:g} mV against the mean of the shifts at {low:g} and {high:g} mV, as the "
                  "measured basis for interpolating linearly in dVth. The gap is the largest over the direct-run "
                  "grid, and its %aging is summed over the selection grid like %aging itself.", "",
                  "| Cell | Run | Arc | Edge | Largest gap (ps) | Shift there (ps) | Summed gap (pp of %aging) |",
                  "|---|---|---|---|---|---|---|"]
        largest = None
        for entry in linearity(shifts, levels):
            lines.append(f"| {entry['cell']} | {entry['run'].rsplit('__', 1)[1]} | {entry['arc']} | {entry['edge']} | "
                         f"{entry['gap_ps']:.3f} | {entry['shift_ps']:.3f} | {entry['aging_pp']:+.3f} |")
            if largest is None or abs(entry["aging_pp"]) > abs(largest["aging_pp"]):
                largest = entry
        lines += ["", f"The largest summed gap is {largest['aging_pp']:+.3f} pp ({largest['cell']} {largest['arc']} "
                  f"{largest['edge']}).", ""]

    lines += worst_vectors(summary)
    lines += direct_grids(summary)
    lines += ["## Written grids and time", "",
              "| Cell | Arc | Written grid (slews x loads) |", "|---|---|---|"]
    for cell, arcs in sorted(summary["grids"].items()):
        for arc, (slews, loads) in sorted(arcs.items()):
            lines.append(f"| {cell} | {arc} | {slews} x {loads} |")
    lines += ["", "Each session is one ngspice process on one thread, and the fresh and aged sessions share one "
              "pool. A point is two transients, one for each input edge.", "",
              "| Stage | Sessions | Points | Session seconds | Mean seconds a transient |", "|---|---|---|---|---|"]
    for stage, timing in summary["timing"].items():
        seconds = timing["session_seconds"]
        lines.append(f"| {stage} | {len(timing['sessions'])} | {timing['points']} | {seconds:.0f} | "
                     f"{seconds / (2 * timing['points']):.3f} |")
    lines += ["", f"The whole run took {summary['seconds']:.0f} s on {summary['workers']} workers.", ""]
    lines += ["## Omitted timing groups", ""]
    lines += [f"- {cell} {key}: {reason}" for cell, key, reason in summary["omitted"]] or ["None."]
    return "\n".join(lines) + "\n"


def worst_vectors(summary: dict) -> list:
    """The vector each aged library takes for each arc edge, with its %aging from the written libraries."""
    found = summary.get("worst")
    if not found:
        raise ReportError("the summary holds no worst vectors")
    levels = sorted({entry["level_mv"] for entry in found})
    chosen = {}
    for entry in found:
        chosen.setdefault((entry["cell"], entry["arc"], entry["edge"]), {})[entry["level_mv"]] = entry

    def shown(entry):
        if entry is None:
            return "left out"
        return f"{entry['vector']} ({entry['agings'][entry['vector']]:+.2f} %)"

    rows = [[cell, arc, edge] + [shown(by_level.get(level)) for level in levels]
            for (cell, arc, edge), by_level in chosen.items()]
    lines = ["## Worst vectors", "",
             "The vector whose tables each aged library takes for an arc edge, with its %aging over the selection "
             "grid read from the written vector and fresh libraries. The largest %aging wins and a tie goes to the "
             "lower vector index. `reports/ranking.md` ranks the cells by these tables.", ""]
    lines += markdown_table(["Cell", "Arc", "Edge"] + [f"{level:g} mV" for level in levels], rows)
    left_out = [f"- {cell} {key}: {reason}" for cell, key, reason in summary.get("omitted", []) if "@aged_" in key]
    lines += ["", "Timing groups left out of an aged library:", ""] + left_out if left_out else []
    return lines + [""]


def direct_grids(summary: dict, per_pair: bool = True) -> list:
    """The pairs' direct-run grids: sizes, rounds and session starts per cell, and each pair's worst point."""
    from . import factors, grids

    found = summary.get("pair_grids")
    if not found:
        raise ReportError("the summary holds no direct-run grids")
    lines = ["## Direct-run grids", "",
             "Each pair (one timing group of one shared run) grows its own grid from kit slew and load positions "
             "1, 3, 5 and 7 until two held-out points in every grid cell meet their bounds at "
             f"{grids.JUDGED_LEVEL_MV:g} mV (`reports/pair-grids.md` gives the rule). Least, median and largest "
             "are over the cell's pairs; a round runs a cell's growing pairs together, and a session start is the "
             "time ngspice took before its first point.", ""]
    rows = []
    for cell, entry in found.items():
        sizes = grids.grid_sizes(entry["pairs"])
        starts = [transients["start_s"] for stage, timing in summary["timing"].items() if stage == "aged"
                  for session, transients in timing["transients"].items() if session in entry["sessions"]]
        if len(starts) != len(entry["sessions"]) or any(start is None for start in starts):
            raise ReportError(f"{cell}: a session of its rounds has no start time in the summary")
        met = sum(pair["state"] == grids.MET for pair in entry["pairs"])
        shares = [pair["worst"]["ratio"][factors.INTERPOLANT] for pair in entry["pairs"] if pair["worst"]]
        rows.append([cell, len(entry["pairs"]), met]
                    + [f"{size[1]} x {size[2]}" for size in (sizes["least"], sizes["median"], sizes["largest"])]
                    + [sum(len(pair["slews"]) * len(pair["loads"]) for pair in entry["pairs"]), entry["rounds"],
                       len(starts), f"{sum(starts):.1f}", f"{statistics.mean(starts):.2f}" if starts else "",
                       f"{max(shares):.2f}" if shares else ""])
    lines += markdown_table(["Cell", "Pairs", "Met", "Least", "Median", "Largest", "Grid points", "Rounds",
                             "Sessions", "Starts (s)", "Mean start (s)", "Worst share"], rows)
    if not per_pair:
        return lines + [""]
    lines += ["", f"The worst held-out point of each pair's final grid, with the share of its bound that "
              f"{factors.INTERPOLANT} used (above 1 is a miss).", ""]
    rows = []
    for cell, entry in found.items():
        for pair in entry["pairs"]:
            worst = pair["worst"]
            where = "" if worst is None else (f"{worst['table']} at {worst['slew']:.4g} ns, {worst['load']:.4g} pF")
            share = "" if worst is None else f"{worst['ratio'][factors.INTERPOLANT]:.2f}"
            state = pair["state"] if pair["state"] != grids.LEFT_OUT else f"left out: {pair['reason']}"
            rows.append([cell, pair["run"].rsplit("__", 1)[1], pair["arc"],
                         f"{len(pair['slews'])} x {len(pair['loads'])}", pair["rounds"], share, where, state])
    lines += markdown_table(["Cell", "Run", "Arc", "Grid", "Rounds", "Worst share", "Worst point", "State"], rows)
    return lines + [""]


def load_shifts(build: Path) -> dict:
    path = Path(build) / "shifts.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run the characterisation first")
    return json.loads(path.read_text())


def _selection(edge: dict) -> tuple[list, list]:
    from . import factors

    try:
        return (factors.selection_indices(edge["slew_positions"]),
                factors.selection_indices(edge["load_positions"]))
    except (KeyError, factors.FactorError) as error:
        raise ReportError(f"{edge.get('cell')} {edge.get('run')} {edge.get('arc')}: {error}") from None


def aging_by_hand(shifts: dict, level: float) -> dict:
    """%aging of the first stressed arc edge by plain sums over the selection entries."""
    if not shifts["edges"]:
        raise ReportError("the run holds no shift table")
    edge = shifts["edges"][0]
    rows, columns = _selection(edge)
    shift_total = fresh_total = 0.0
    count = 0
    for i in rows:
        for j in columns:
            shift_total += edge["shifts"][f"{level:g}"][edge["edge"]][i][j]
            fresh_total += edge["fresh"][edge["edge"]][i][j]
            count += 1
    vector = edge["run"].rsplit("__run_v", 1)[1]
    return {"cell": edge["cell"], "run": edge["run"], "arc": edge["arc"], "edge": edge["edge"], "vector": vector,
            "count": count, "shift_ps": shift_total * 1000, "fresh_ps": fresh_total * 1000,
            "aging_pct": 100 * shift_total / fresh_total}


def linearity(shifts: dict, levels: list) -> list:
    low, middle, high = (f"{level:g}" for level in levels)
    found = []
    for edge in shifts["edges"]:
        rows, columns = _selection(edge)
        name = edge["edge"]
        gaps = [[edge["shifts"][middle][name][i][j] - (edge["shifts"][low][name][i][j]
                                                        + edge["shifts"][high][name][i][j]) / 2
                 for j in range(len(edge["loads"]))] for i in range(len(edge["slews"]))]
        i, j = max(((i, j) for i in range(len(gaps)) for j in range(len(gaps[0]))),
                   key=lambda at: abs(gaps[at[0]][at[1]]))
        fresh = sum(edge["fresh"][name][a][b] for a in rows for b in columns)
        summed = sum(gaps[a][b] for a in rows for b in columns)
        found.append({"cell": edge["cell"], "run": edge["run"], "arc": edge["arc"], "edge": name,
                      "gap_ps": gaps[i][j] * 1000, "shift_ps": edge["shifts"][middle][name][i][j] * 1000,
                      "aging_pp": 100 * summed / fresh})
    return found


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


def markdown_table(header: list, rows: list) -> list:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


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


def fresh(sections: list, output: Path) -> str:
    """reports/fresh.md from signoff's fresh runs: (set, signoff folder, the run that made it)."""
    output = Path(output)
    figures = output.with_suffix("")
    lines = ["# Fresh characterisation against the kit", "",
             "Each delay and transition entry of the fresh library is compared with the kit's tt table at the same "
             "index, as signoff's `reference` check lists it (`models/reference.tt.csv`). The error is "
             "|own - kit| / |kit|. The classes are delay rise (`cell_rise`), delay fall (`cell_fall`), transition "
             "rise (`rise_transition`) and transition fall (`fall_transition`). The worst arc item is the largest "
             "error against signoff's own ngspice runs as a share of its bound (5 % or 2 ps). This file and its figures "
             "are written by `quill-derate report --fresh`."]
    for set_name, folder, made_by in sections:
        folder = Path(folder)
        table = folder / "models" / "reference.tt.csv"
        classes = reference_classes(table)
        cells = reference_cells(table)
        drawn = draw_histograms(table, figures, set_name)
        worst_item = worst(arc_items(folder / "report.json"))
        lines += ["", f"## The {set_name} set", "", f"Made by {made_by}.", "",
                  "| Arc class | Entries | Median error (%) | Histogram |", "|---|---|---|---|"]
        for (kind, entry), path in zip(((kind, classes[kind]) for kind in CLASSES.values()), drawn):
            link = path.relative_to(output.parent).as_posix()
            lines.append(f"| {kind} | {entry['entries']} | {entry['median_pct']:.1f} | [{path.name}]({link}) |")
        lines.append(f"| all | {classes['all']['entries']} | {classes['all']['median_pct']:.1f} | |")
        lines += ["", "| Cell | Entries | Median (%) | Delay rise | Delay fall | Transition rise | Transition fall |",
                  "|---|---|---|---|---|---|---|"]
        for cell, entry in cells.items():
            shown = " | ".join("" if entry[kind] is None else f"{entry[kind]:.1f}" for kind in CLASSES.values())
            lines.append(f"| {cell} | {entry['entries']} | {entry['median_pct']:.1f} | {shown} |")
        lines += ["", f"Worst arc item against signoff's runs: `{worst_item['name']}`, table "
                      f"{worst_item['table_ps']:.2f} ps against {worst_item['ngspice_ps']:.2f} ps, "
                      f"{worst_item['bound_ratio']:.2f} of its bound ({worst_item['status']})."]
    return "\n".join(lines) + "\n"


def grid_study(summaries: dict, points: list, made_by: str, seconds: float, workers: int) -> str:
    """The study of the pairs' grids: sizes per cell and the interpolants on the final held-out points.

    summaries holds each cell's CellGrowth.summary(), and points the held-out
    points of every met pair's final grid.
    """
    from . import factors, grids, study

    lines = ["# Direct-run grids per arc and shared run", "",
             f"Written by `quill-derate study` from {made_by}. Every figure below comes from that run. The "
             f"invocation that wrote this report took {seconds:.0f} s on {workers} workers and took every session "
             "already in the result cache from it.", "",
             "Each pair (one timing group of one shared run, both edges) starts from kit slew and load positions "
             "1, 3, 5 and 7. Every cell of its grid holds two held-out points, at the geometric one-third in slew "
             "and in load and at the geometric two-thirds in both, each run at dvth 0 and "
             f"{grids.JUDGED_LEVEL_MV:g} mV at the deck's time step and at half of it. A held-out point is met "
             f"when the interpolated shift is within {factors.SHARE * 100:g} % of the direct aged value or "
             f"{factors.SECONDS_NS * 1000:g} ps, and, for a delay whose fresh value is at least "
             f"{factors.FLOOR_REPEATS} r, when %aging is within {factors.AGING_PP:g} percentage point; r is the "
             "difference between the shifts at the two time steps. Where a point misses, its slew or its load "
             "joins the pair's grid (the axis where PCHIP and linear interpolation disagree more around it), "
             "all of a round's additions at once. A pair whose grid would pass "
             f"{grids.MOST_SLEWS} x {grids.MOST_LOADS} positions is left out. The grids grow on "
             f"{factors.INTERPOLANT}, and the other interpolants are judged on the same held-out points.", ""]

    lines += ["## Grid sizes", "",
              "A grid's size is its slews x loads; least, median and largest are over the cell's pairs.", ""]
    rows = []
    for cell, summary in summaries.items():
        pairs = summary["pairs"]
        sizes = grids.grid_sizes(pairs)
        met = sum(pair["state"] == grids.MET for pair in pairs)
        rows.append([cell, len(pairs), met, len(pairs) - met]
                    + [f"{size[1]} x {size[2]}" for size in (sizes["least"], sizes["median"], sizes["largest"])]
                    + [summary["rounds"], len(summary["sessions"])])
    lines += markdown_table(["Cell", "Pairs", "Met", "Left out", "Least", "Median", "Largest", "Rounds",
                             "Sessions"], rows)

    found = study.compared(points)
    lines += ["", "## Interpolants on the held-out points of the final grids", "",
              "Share is the largest share of a bound used (above 1 is a miss).", ""]
    rows = []
    for name, entry in found.items():
        point = entry["worst"]
        judged = point.judged[name]
        aging = "under floor" if judged.aging_pp is None else f"{judged.aging_pp:.3f}"
        rows.append([name, entry["points"], entry["misses"], f"{judged.ratio:.2f}",
                     f"{point.cell} {point.run.rsplit('__', 1)[1]} {point.arc} {point.table}",
                     f"{point.slew:.4g}", f"{point.load:.4g}", f"{judged.error * 1000:.3f}",
                     f"{judged.bound * 1000:.3f}", aging])
    lines += markdown_table(["Interpolant", "Held-out values", "Misses", "Worst share", "Worst at", "Slew (ns)",
                             "Load (pF)", "Error (ps)", "Bound (ps)", "%aging error (pp)"], rows)

    delays = [point for point in points if point.table in factors.DELAY_TABLES]
    lines += ["", "## Repeatability and floors", "",
              f"Each floor is {factors.FLOOR_REPEATS} r; a delay under its floor (or with a fresh value of 0 or "
              "less) is judged on the delay bound alone. `quill-derate study --points FILE` lists every held-out "
              "point (in build/, because the list is bulk).", ""]
    rows = []
    for cell in summaries:
        values = sorted(point.r * 1000 for point in delays if point.cell == cell)
        if not values:
            continue
        under = sum(point.judged[factors.INTERPOLANT].aging_pp is None for point in delays if point.cell == cell)
        rows.append([cell, len(values), f"{values[0]:.4f}", f"{statistics.median(values):.4f}",
                     f"{values[-1]:.4f}", f"{values[-1] * factors.FLOOR_REPEATS:.1f}", under])
    lines += markdown_table(["Cell", "Held-out delays", "r min (ps)", "r median (ps)", "r max (ps)",
                             "Floor max (ps)", "Under the floor"], rows)

    left = [(cell, pair) for cell, summary in summaries.items() for pair in summary["pairs"]
            if pair["state"] != grids.MET]
    lines += ["", "## Pairs left out", ""]
    lines += [f"- {cell} {pair['run'].rsplit('__', 1)[1]} {pair['arc']}: {pair['reason']}" for cell, pair in left] \
        or ["None."]
    return "\n".join(lines) + "\n"


def held_out_csv(points: list) -> str:
    from . import factors, grids

    chosen = factors.INTERPOLANT
    lines = ["# written by quill-derate study: every held-out point of every met pair's final grid, values in ps",
             "cell,run,arc,table,slew_ns,load_pf,fresh_ps,shift_ps,r_ps,floor_ps,"
             + ",".join(f"{name}_error_ps" for name in grids.COMPARED) + f",bound_ps,{chosen}_aging_pp,{chosen}_share"]
    for point in points:
        judged = point.judged[chosen]
        aging = "" if judged.aging_pp is None else f"{judged.aging_pp:.4f}"
        errors = ",".join(f"{point.judged[name].error * 1000:.4f}" for name in grids.COMPARED)
        lines.append(f"{point.cell},{point.run.rsplit('__', 1)[1]},{point.arc},{point.table},"
                     f"{point.slew:.6g},{point.load:.6g},{point.fresh * 1000:.4f},{point.shift * 1000:.4f},"
                     f"{point.r * 1000:.5f},{judged.floor * 1000:.3f},{errors},{judged.bound * 1000:.4f},"
                     f"{aging},{judged.ratio:.3f}")
    return "\n".join(lines) + "\n"


_STAMPED = re.compile(r"^(\d+) (\S+): session (\S+), (\d+) points, ([\d.]+) s, (ok|FAILED|from the cache), "
                      r"(\d+) of (\d+) sessions$")
_PLANNED = re.compile(r"^(\d+) ([\w-]+): (\d+) sessions, (\d+) points to run$")
_SHARED = re.compile(r"^\d+ (\S+): (\d+) shared runs ")


FULL_HEADING = "## Full set"


def with_section(text: str, heading: str, section: str) -> str:
    """text with the section under heading replaced, or added at the end."""
    if heading in text:
        before, _, after = text.partition(heading)
        rest = re.search(r"^## ", after, re.MULTILINE)
        return before + section + ("\n" + after[rest.start():] if rest else "")
    return text.rstrip("\n") + "\n\n" + section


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


RANKING_TITLE = "# Ranking against inv_1\n"
RUN_STAGES = ("idvg", "stress", "pool", "tables", "vector libraries", "aged libraries", "ranking",
              "set-up and summaries")


def stage_rows(stages: dict) -> list:
    """A run's stage times in the order the run takes them."""
    order = [stage for stage in RUN_STAGES if stage in stages] + [stage for stage in stages if stage not in RUN_STAGES]
    return [[stage, f"{stages[stage]:.1f}"] for stage in order]


def ranking_heading(set_name: str) -> str:
    return f"## {set_name} set"


def ranking(found, set_name: str, made_by: str, picture: str, histogram_level: float,
            summary: dict | None = None) -> str:
    """One set's section of reports/ranking.md: the ranking at each level, the histogram and the stage times."""
    from . import rank

    lines = [ranking_heading(set_name), "",
             f"Written by `quill-derate rank` from the aged libraries of {made_by}. A cell's %aging pools every "
             "arc edge of its aged library: the summed shift of the worst vectors' delays over the selection grid "
             "(kit slew and load positions 1, 3, 5 and 7) of every `cell_rise` and `cell_fall` table, over the "
             "summed fresh delay there. The ratio is the cell's %aging over inv_1's at the same level, and inv_1 "
             "underestimates a cell whose ratio is above 1. The 25.8 mV library is written from shifts "
             "interpolated in dVth between 17.2 and 34.3 mV.", ""]
    lines += rank.table_markdown(found, heading="###").splitlines()
    lines += ["", f"![arc-edge %aging per cell at {histogram_level:g} mV]({picture})", "",
              f"`{picture}` holds the histogram of arc-edge %aging per cell at {histogram_level:g} mV, with "
              "inv_1's pooled figure marked.", ""]
    if summary is not None:
        stages = summary.get("stage_seconds")
        if not stages:
            raise ReportError("the summary holds no stage times")
        lines += [f"The run took {summary['seconds']:.0f} s on {summary['workers']} workers.", ""]
        lines += markdown_table(["Stage", "Wall time (s)"], stage_rows(stages))
        lines.append("")
    return "\n".join(lines) + "\n"


VALIDATION_TITLE = "# Validation of the aged tables"
VALIDATION_SECTIONS = ("set", "every_vector_mv", "worst_vector_mv", "bounds", "targets", "judged", "left_out",
                       "cells", "review", "review_not_run", "missed")
PARTS = ("shift", "grid", "measurement")


def validation_heading(set_name: str) -> str:
    return f"## {set_name} set"


def load_validation(build: Path) -> dict:
    from . import validate

    try:
        return validate.load_report(build)
    except validate.ValidationError as error:
        raise ReportError(str(error)) from None


def spoken(items) -> str:
    """Numbers or names as a sentence lists them: 8.6, 25.8 and 42.9."""
    names = [item if isinstance(item, str) else f"{item:g}" for item in items]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def checked_validation(set_name: str, report: dict) -> dict:
    """The bounds of a validation report that ran on set_name and holds every section the page reads."""
    from . import validate

    if not isinstance(report, dict) or "run" not in report:
        raise ReportError("not a validation report")
    if not report["run"]:
        raise ReportError(f"the validation was not run: {report.get('reason', 'no reason given')}")
    missing = [key for key in VALIDATION_SECTIONS if key not in report]
    if missing:
        raise ReportError(f"the validation report has no section {', '.join(missing)}")
    try:
        every, worst_levels = validate.levels_of(set_name)
    except validate.ValidationError as error:
        raise ReportError(str(error)) from None
    if report["set"] != set_name:
        raise ReportError(f"the validation report is of the {report['set']} set, not the {set_name} set")
    if report["every_vector_mv"] != list(every) or report["worst_vector_mv"] != list(worst_levels):
        raise ReportError(f"the report judges every vector at {report['every_vector_mv']} mV and the worst at "
                          f"{report['worst_vector_mv']} mV, while the {set_name} set does at {list(every)} and "
                          f"{list(worst_levels)} mV")
    bounds = report["bounds"]
    needed = ("share", "seconds_ps", "aging_pp", "split_pp", "floor_repeats")
    if not isinstance(bounds, dict) or any(key not in bounds for key in needed) \
            or not isinstance(bounds["split_pp"], dict) or sorted(bounds["split_pp"]) != sorted(PARTS):
        raise ReportError(f"the validation report's bounds lack one of {', '.join(needed)} or the parts "
                          f"{', '.join(PARTS)}")
    figures = [bounds[key] for key in needed if key != "split_pp"] + list(bounds["split_pp"].values())
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf
               for value in figures):
        raise ReportError("a bound of the validation report is not a positive number")
    if not report["cells"]:
        raise ReportError("the validation judged no cell")
    return bounds


def validation_head(bounds: dict) -> str:
    """The design of the validation, with the bounds of the report being written."""
    from . import factors, validate

    sets = {name: validate.levels_of(name) for name in validate.EVERY_VECTOR_MV}
    intervals = spoken(f"{int(position)}-{int(position) + 1}" for position in factors.VALIDATION_POSITIONS)
    judged = " ".join(f"The {name} set judges every arc edge and vector at {spoken(every)} mV and each arc "
                      f"edge's worst vector at {spoken(worst_levels)} mV." for name, (every, worst_levels)
                      in sets.items())
    split = bounds["split_pp"]
    lines = [VALIDATION_TITLE, "",
             "The scaled aged tables are judged against direct aged runs at levels and points from which no table "
             f"was made. The levels are {spoken(factors.UNSEEN_MV)} mV, between and below the written levels "
             f"{spoken(factors.LEVELS_MV)} mV, and the nine points of a cell lie at the geometric midpoints of the "
             f"kit's intervals {intervals} in slew and in load. {judged} A worst vector is the one that the "
             "aged libraries' rule takes at that level from the vector libraries, and the vector libraries at "
             "the levels that have no written library are written under `build/validation` for this step "
             "only. Each review point of the pending list (a `quill:point` row) whose cell is in the set "
             f"is run on every arc from its pin at {spoken(validate.REVIEW_LEVELS_MV)} mV. The tables are "
             "read as OpenSTA reads them, bilinear on the written grid.", "",
             f"A delay or transition read from the tables must lie within {bounds['share'] * 100:g} % of the "
             f"direct aged value or within {bounds['seconds_ps']:g} ps, whichever is larger, and its bound ratio "
             "is its error over that bound. Where the direct fresh delay is at least its floor, the %aging of "
             f"the tables must also lie within {bounds['aging_pp']:g} pp of the direct runs' %aging. The floor "
             f"is {bounds['floor_repeats']:g} r, where r is the point's own repeatability, the difference of the "
             "shift between the deck's time step and half of it. A point under its floor is judged on the "
             f"delay and transition bound alone. The {bounds['aging_pp']:g} pp is split into three parts, and "
             "the tables below give each part of a point in pp with its share of its budget in parentheses. "
             "The shift and grid parts keep their sign, and their sum is the tables' %aging less the direct "
             "runs'.", ""]
    lines += markdown_table(["Part", "Budget (pp)", "Formed from"], [
        ["shift", f"{split['shift']:g}", "the interpolated shift less the direct shift, over the direct fresh delay"],
        ["grid", f"{split['grid']:g}", "the tables' %aging less that of the direct fresh delay with the "
                                       "interpolated shift"],
        ["measurement", f"{split['measurement']:g}", "2r over the direct fresh delay"]])
    return "\n".join(lines) + "\n"


def worst_table(record: dict) -> str:
    """The delay or transition table that gave a point its bound ratio, the delay on a tie."""
    from . import factors

    edge = record["edge"]
    return max((edge, factors.EDGES[edge]), key=lambda table: record[table]["ratio"])


def validation_place(record: dict, table: str) -> str:
    return (f"v{record['vector']} {record['arc']} {table}, {record['slew'] * 1000:.4g} ps, "
            f"{record['load'] * 1000:.4g} fF")


def aging_text(error) -> str:
    return "infinite" if math.isinf(error) else f"{error:.3f}"


def part_text(value, budget: float) -> str:
    if value is None:
        return ""
    return f"{round(value, 3) + 0.0:.3f} ({abs(value) / budget:.2f})"


def validation_rows(report: dict, bounds: dict) -> tuple[list, set]:
    """One row a cell and level, and the notes its rows call for."""
    split = bounds["split_pp"]
    levels = sorted(report["every_vector_mv"] + report["worst_vector_mv"])
    rows, notes = [], set()
    for cell, found in sorted(report["cells"].items()):
        stray = set(found) - {f"{level:g}" for level in levels}
        if stray:
            raise ReportError(f"{cell} is judged at {', '.join(sorted(stray))} mV, which the set does not judge")
        for level in levels:
            judged = "every vector" if level in report["every_vector_mv"] else "worst vectors"
            entry = found.get(f"{level:g}")
            if entry is None:
                rows.append([cell, f"{level:g}", judged, "none judged"] + [""] * 12)
                notes.add("none")
                continue
            ratio_at = entry["worst_ratio_at"]
            row = [cell, f"{level:g}", judged, entry["points"], entry["vectors"], f"{entry['worst_ratio']:.3f}",
                   validation_place(ratio_at, worst_table(ratio_at))]
            if entry["worst_aging_pp"] is None:
                row += ["all under the floor", "", "", "", ""]
                notes.add("under")
            else:
                aging_at = entry["worst_aging_at"]
                parts = aging_at["aging"]["parts"]
                row += [aging_text(entry["worst_aging_pp"]), validation_place(aging_at, aging_at["edge"])]
                row += [part_text(parts.get(name), split[name]) for name in PARTS]
                if math.isinf(entry["worst_aging_pp"]):
                    notes.add("infinite")
                if any(parts.get(name) is None for name in PARTS):
                    notes.add("blank")
            least, largest = entry["floor_ps"]
            rows.append(row + [f"{least:.1f}", f"{largest:.1f}", entry["under_floor"], entry["missed"]])
    return rows, notes


def review_rows(review: dict) -> list:
    """Per review point and level: its arcs, state and worst figures."""
    from . import validate

    rows = []
    for key, entry in sorted(review.items()):
        records = entry["records"]
        if (bool(records) and all(record["met"] for record in records)) != entry["met"]:
            raise ReportError(f"review point {key} is marked {'met' if entry['met'] else 'missed'} against "
                              "its own points")
        levels = sorted(set(validate.REVIEW_LEVELS_MV) | {record["level_mv"] for record in records})
        for level in levels:
            mine = [record for record in records if record["level_mv"] == level]
            if not mine:
                rows.append([key, f"{level:g}", 0, "not judged", "", "", "", ""])
                continue
            found = validate.worst_of(mine)
            state = "met" if all(record["met"] for record in mine) else "missed"
            ratio_at, aging_at = found["ratio_at"], found["aging_at"]
            rows.append([key, f"{level:g}", len(mine), state, f"{found['ratio']:.3f}",
                         f"{ratio_at['arc']} {worst_table(ratio_at)}",
                         "all under the floor" if aging_at is None else aging_text(found["aging_pp"]),
                         "" if aging_at is None else f"{aging_at['arc']} {aging_at['edge']}"])
    return rows


def validation_section(set_name: str, report: dict, made_by: str) -> str:
    """One set's section of reports/validation.md from the set's build/validation.json."""
    from . import stress, validate

    bounds = checked_validation(set_name, report)
    try:
        rows, notes = validation_rows(report, bounds)
        reviewed = review_rows(report["review"])
        missed = [f"- {stress.variant_name(entry['cell'], entry['vector'])} {entry['arc']}: {entry['reason']}"
                  for entry in report["missed"]]
        not_run = [f"- {key}" for key in sorted(report["review_not_run"])]
    except (KeyError, TypeError, ValueError, AttributeError, validate.ValidationError) as error:
        raise ReportError(f"the validation report is garbled ({type(error).__name__}: {error})") from None

    lines = [validation_heading(set_name), "", f"Made by {made_by}.", ""]
    if report["left_out"]:
        lines += [f"The run judged {report['judged']} of its {report['targets']} points, and the other "
                  f"{report['left_out']} lie in timing groups that their vector libraries had already left out.", ""]
    else:
        lines += [f"The run judged every one of its {report['targets']} points.", ""]
    lines += ["Each row holds one cell at one level. The worst bound ratio is the largest over the delays and "
              "transitions of its points, and the worst %aging error the largest over the points above their "
              "floor, whose parts follow it.", ""]
    lines += markdown_table(["Cell", "Level (mV)", "Judged", "Points", "Vectors", "Worst bound ratio", "At",
                             "Worst %aging error (pp)", "At", "Shift (pp)", "Grid (pp)", "Measurement (pp)",
                             "Least floor (ps)", "Largest floor (ps)", "Under the floor", "Missed"], rows)
    explained = {
        "none": "A level marked none judged holds no judged point of the cell.",
        "under": "Where every point lies under its floor, %aging is not judged at that level.",
        "infinite": "An infinite %aging error marks a point whose fresh table value is 0 or less, so the "
                    "tables give no %aging there.",
        "blank": "A blank part could not be formed. The grid part needs the tables' %aging and the shift part "
                 "the interpolated shift."}
    said = [text for name, text in explained.items() if name in notes]
    if said:
        lines += [""] + [" ".join(said)]

    lines += ["", "### %aging refinement of the written grids", ""] + refinement_lines(report.get("refinement"))
    lines += ["", "### Review points", ""]
    if reviewed:
        lines += ["A review point is met when every arc from its pin meets both bounds at every level.", ""]
        lines += markdown_table(["Point", "Level (mV)", "Arcs", "State", "Worst bound ratio", "At",
                                 "Worst %aging error (pp)", "At"], reviewed)
    else:
        lines.append("No review point's cell is in this set.")
    lines += ["", "### Review rows not run", ""]
    if not_run:
        lines += ["The cells of these review rows are not in the set, so they were not run:", ""] + not_run
    else:
        lines.append("Every review row's cell is in the set.")
    lines += ["", "### Misses left out of the written libraries", ""]
    if missed:
        lines += ["The run left these timing groups out of every written library of their vector, each with its "
                  "worst missed point:", ""] + missed
    else:
        lines.append("No point of the fixed set missed, so the run left nothing out of the written libraries.")
    return "\n".join(lines) + "\n"


def refinement_lines(refinement) -> list:
    """The written grids of each cell before and after the %aging refinement."""
    if not isinstance(refinement, dict) or not refinement:
        raise ReportError("the validation report holds no refinement of the written grids")
    rows = []
    for cell, arcs in sorted(refinement.items()):
        try:
            before = sum(entry["fresh"][0] * entry["fresh"][1] for entry in arcs.values())
            after = sum(entry["written"][0] * entry["written"][1] for entry in arcs.values())
            added = [entry for entry in arcs.values() if entry["added"]]
            largest = max(arcs.values(), key=lambda entry: entry["written"][0] * entry["written"][1])
        except (KeyError, TypeError, IndexError, AttributeError, ValueError) as error:
            raise ReportError(f"the refinement of {cell} is garbled ({type(error).__name__}: {error})") from None
        rows.append([cell, len(arcs), len(added), sum(len(entry["added"]) for entry in added), before, after,
                     f"{largest['written'][0]} x {largest['written'][1]}"])
    return (["Once the shift tables exist, a midpoint joins a timing group's written grid where the %aging read "
             "from its tables misses the midpoint's own by more than 0.4 pp at any shared run and direct level. "
             "Grid points are summed over the cell's timing groups.", ""]
            + markdown_table(["Cell", "Timing groups", "Grown", "Coordinates added", "Grid points before",
                              "Grid points after", "Largest grid"], rows))


def validation(text: str | None, set_name: str, report: dict, made_by: str) -> str:
    """reports/validation.md with the set's section written afresh and the other set's kept.

    The design at the top is written again from the bounds of this report.
    """
    section = validation_section(set_name, report, made_by)
    head = validation_head(report["bounds"])
    if text is None:
        return with_section(head, validation_heading(set_name), section)
    if not text.startswith(VALIDATION_TITLE + "\n"):
        raise ReportError(f"the page to update does not begin with {VALIDATION_TITLE!r}")
    first = re.search(r"^## ", text, re.MULTILINE)
    kept = text[first.start():] if first else ""
    return with_section(head + ("\n" + kept if kept else ""), validation_heading(set_name), section)
