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


def first_cells(build: Path, made_by: str) -> str:
    """The short report of a ci run: accuracy, Id-Vg, ageing and time."""
    build = Path(build)
    summary = load_summary(build)
    lines = ["# First cells at tt, fresh and at 51.5 mV", "",
             f"Written by `quill-derate report` from {made_by}. Every figure below comes from that run.", ""]

    fresh = signoff_report(build, "fresh-ci")
    vectors = signoff_report(build, "vectors-ci")
    lines += [f"signoff verdicts: fresh-ci {fresh['verdict']}, vectors-ci {vectors['verdict']}.", ""]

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

    lines += ["## Stressed devices", "", "| Cell | Vector | Stressed PMOS |", "|---|---|---|"]
    for cell, found in sorted(summary["stressed"].items()):
        for bits, devices in sorted(found.items()):
            lines.append(f"| {cell} | {bits} | {' '.join(devices) or 'none'} |")
    lines.append("")

    lines += [f"## %aging at {summary['level_mv']:g} mV", "",
              "Summed shift over summed fresh value across the written grid of each timing group.", "",
              "| Variant | Arc | cell_rise | cell_fall | rise_transition | fall_transition |",
              "|---|---|---|---|---|---|"]
    rows = {}
    for entry in summary["aging"]:
        rows.setdefault((entry["variant"], entry["arc"]), {})[entry["table"]] = entry["aging_pct"]
    for (variant, arc), tables in sorted(rows.items()):
        lines.append(f"| {variant} | {arc} | " + " | ".join(
            f"{round(tables[name], 2) + 0.0:+.2f} %" for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            + " |")
    lines.append("")

    lines += ["## Grids and time", "", "| Cell | Arc | Written grid (slews x loads) |", "|---|---|---|"]
    for cell, arcs in sorted(summary["grids"].items()):
        for arc, (slews, loads) in sorted(arcs.items()):
            lines.append(f"| {cell} | {arc} | {slews} x {loads} |")
    lines += ["", "Each session is one ngspice process on one thread. A point is two transients, one for each "
              "input edge, each from its own operating point, and the time a transient includes the session's model "
              "loading.", "",
              "| Stage | Session | Points | Seconds | Seconds a transient |", "|---|---|---|---|---|"]
    transients = seconds = 0.0
    for stage, timing in summary["timing"].items():
        for session, (points, elapsed) in sorted(timing["sessions"].items()):
            lines.append(f"| {stage} | {session} | {points} | {elapsed:.1f} | {elapsed / (2 * points):.3f} |")
            transients += 2 * points
            seconds += elapsed
    lines += ["", f"Mean time a transient over all sessions: {seconds / transients:.3f} s. The whole run took "
              f"{summary['seconds']:.0f} s on {summary['workers']} workers.", ""]
    omitted = summary["omitted"]
    lines += ["## Omitted timing groups", ""]
    lines += [f"- {cell} {key}: {reason}" for cell, key, reason in omitted] or ["None."]
    return "\n".join(lines) + "\n"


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
    ("validation", 5, ()),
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


def transient_figures(summary: dict, cells: list) -> list:
    """Per cell and stage: transients, mean and worst seconds of one transient analysis."""
    rows = []
    for stage, timing in summary["timing"].items():
        for cell in cells:
            entries = [entry for session, entry in timing.get("transients", {}).items()
                       if session == cell or session.startswith(cell + "__")]
            if not entries:
                continue
            if any(entry["cached"] for entry in entries):
                raise ReportError(f"{stage} {cell}: a session came from the cache, so its time is not a run's")
            count = sum(entry["count"] for entry in entries)
            if count == 0:
                raise ReportError(f"{stage} {cell}: no transient time was printed")
            mean = sum(entry["mean_s"] * entry["count"] for entry in entries if entry["count"]) / count
            worst = max(entry["worst_s"] for entry in entries if entry["count"])
            rows.append((stage, cell, count, mean, worst))
    if not rows:
        raise ReportError("the summary holds no transient times")
    return rows


def ci_budget(summary: dict, ci_log: str, made_by: str, cells: list) -> str:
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

    lines = [
        "# CI budget",
        "",
        f"Measured by {made_by}, and written by `quill-derate budget`. The budget is the architecture's, for "
        "`.ci/run` on two cores from a clean clone, and its 60 minutes do not move.",
        "",
        "| Part | Budget (min) | Measured (min) |",
        "|---|---|---|",
    ]
    for part, minutes, prefixes in BUDGET:
        if part == "fresh ci cells":
            value = f"{fresh / 60:.1f}"
        elif part == "aged ci cells":
            value = f"{aged / 60:.1f} (direct runs at 51.5 mV only)"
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
        lines.append(f"| {part} | {minutes} | {value} |")
    lines += [f"| whole `.ci/run` | 60 | {total / 60:.1f} |", "",
              "Steps with no line of their own (the second run from the result cache and the pin capacitance "
              "proof) count against the margin.", ""]

    lines += ["## Steps of `.ci/run`", "", "| Step | Seconds |", "|---|---|"]
    lines += [f"| {name} | {seconds} |" for name, seconds in steps]
    lines += ["", "## Stages of `quill-derate run --set ci`", "",
              f"The run took {summary['seconds']:.0f} s on {summary['workers']} workers.", "",
              "| Stage | Sessions | Points | Seconds |", "|---|---|---|---|"]
    for stage, timing in summary["timing"].items():
        lines.append(f"| {stage} | {len(timing['sessions'])} | {timing['points']} | {timing['seconds']:.0f} |")

    lines += ["", "## Time of one transient", "",
              "Each transient analysis prints its own time (ngspice's `rusage time` after a `reset`), so model "
              "loading and measurement are left out. A point is two transients, one an input edge.", "",
              "| Stage | Cell | Transients | Mean (s) | Worst (s) |", "|---|---|---|---|---|"]
    for stage, cell, count, mean, worst in transient_figures(summary, cells):
        lines.append(f"| {stage} | {cell} | {count} | {mean:.3f} | {worst:.3f} |")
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
