import json
from pathlib import Path

from .common import CLASSES, ReportError, arc_items, direct_grids, load_summary, markdown_table, reference_classes
from .common import signoff_report, worst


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


def load_shifts(build: Path) -> dict:
    path = Path(build) / "shifts.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run the characterisation first")
    return json.loads(path.read_text())


def _selection(edge: dict) -> tuple[list, list]:
    from .. import factors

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
