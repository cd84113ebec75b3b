import math
import re
from pathlib import Path

from .common import ReportError, markdown_table, with_section

VALIDATION_TITLE = "# Validation of the aged tables"
VALIDATION_SECTIONS = ("set", "every_vector_mv", "worst_vector_mv", "bounds", "targets", "judged", "left_out",
                       "cells", "review", "review_not_run", "missed", "class_rule")
PARTS = ("shift", "grid", "measurement")


def validation_heading(set_name: str) -> str:
    return f"## {set_name} set"


def load_validation(build: Path) -> dict:
    from .. import validate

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
    from .. import cellsets

    if not isinstance(report, dict) or "run" not in report:
        raise ReportError("not a validation report")
    if not report["run"]:
        raise ReportError(f"the validation was not run: {report.get('reason', 'no reason given')}")
    missing = [key for key in VALIDATION_SECTIONS if key not in report]
    if missing:
        raise ReportError(f"the validation report has no section {', '.join(missing)}")
    try:
        plan = cellsets.cell_set(set_name)
    except cellsets.CellListError as error:
        raise ReportError(str(error)) from None
    every, worst_levels = plan.every_vector_mv, plan.worst_vector_mv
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
    from .. import cellsets, factors, validate

    sets = {name: (found.every_vector_mv, found.worst_vector_mv) for name, found in cellsets.read().sets.items()}
    intervals = spoken(f"{int(position)}-{int(position) + 1}" for position in factors.VALIDATION_POSITIONS)
    judged = " ".join(f"The {name} set judges every arc edge and vector at {spoken(every)} mV and each arc "
                      f"edge's worst vector at {spoken(worst_levels)} mV." for name, (every, worst_levels)
                      in sets.items())
    split = bounds["split_pp"]
    lines = [VALIDATION_TITLE, "",
             "The scaled aged tables are judged against direct aged runs at levels and points from which no table "
             f"was made. The levels are {spoken(factors.UNSEEN_MV)} mV, between and below the written levels "
             f"{spoken(factors.LEVELS_MV)} mV, and the nine points of a cell lie at kit positions "
             f"{spoken(factors.VALIDATION_POSITIONS)} in slew and in load, geometric within the kit's intervals "
             f"{intervals}. No written or pair grid can take these coordinates, and the validation fails before "
             "its runs and again before judging if one of its slews or loads equals a grid's coordinate. "
             f"{judged} A worst vector is the one that the "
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
    from .. import factors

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
    from .. import validate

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
    from .. import stress, validate

    bounds = checked_validation(set_name, report)
    try:
        rows, notes = validation_rows(report, bounds)
        reviewed = review_rows(report["review"])
        missed = [f"- {stress.variant_name(entry['cell'], entry['vector'])} {entry['arc']}: {entry['reason']}"
                  for entry in report["missed"]]
        not_run = [f"- {key}" for key in sorted(report["review_not_run"])]
        class_rule = [f"- {stress.variant_name(entry['cell'], entry['vector'])} {entry['arc']}, in the class of "
                      f"{entry['representative']}, taken as off: {', '.join(entry['off']) or 'no device'}"
                      for entry in report["class_rule"]]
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
        lines += ["A review point is met when every arc from its pin meets both bounds at every level. A missed "
                  "point leaves its vector's timing group out as a miss of the fixed points does, and it is listed "
                  "with them below. A timing group that the %aging refinement left out is judged on its tables as "
                  "they were before. A level marked not judged had no written table of the point's timing groups.",
                  ""]
        lines += markdown_table(["Point", "Level (mV)", "Arcs", "State", "Worst bound ratio", "At",
                                 "Worst %aging error (pp)", "At"], reviewed)
    else:
        lines.append("No review point's cell is in this set.")
    lines += listed("Review rows not run", not_run,
                    "The cells of these review rows are not in the set, so they were not run:",
                    "Every review row's cell is in the set.")
    lines += listed("Misses left out of the written libraries", missed,
                    "The run left these timing groups out of every written library of their vector, each with its "
                    "worst missed point:",
                    "No point of the fixed set missed, so the run left nothing out of the written libraries.")
    lines += listed("Misses of the class rule", class_rule,
                    "These vectors missed where the representative of their run class was judged and met, so a "
                    "device that the class rule took as off changed the arc:",
                    "No member of a run class missed where its representative met.")
    return "\n".join(lines) + "\n"


def listed(heading: str, items: list, lead: str, empty: str) -> list:
    """A subsection that lists its items after a lead sentence, or says that there are none."""
    return ["", f"### {heading}", ""] + ([lead, ""] + items if items else [empty])


def refinement_lines(refinement) -> list:
    """The written grids of each cell before and after the %aging refinement, and what it left out."""
    if not isinstance(refinement, dict) or not refinement:
        raise ReportError("the validation report holds no refinement of the written grids")
    rows, gone = [], []
    for cell, arcs in sorted(refinement.items()):
        try:
            before = sum(entry["fresh"][0] * entry["fresh"][1] for entry in arcs.values())
            after = sum(entry["written"][0] * entry["written"][1] for entry in arcs.values())
            added = [entry for entry in arcs.values() if entry["added"]]
            largest = max(arcs.values(), key=lambda entry: entry["written"][0] * entry["written"][1])
            new_rows = sum(len(entry.get("rows", [])) for entry in arcs.values())
            gone += [(cell, arc, entry["left_out"]) for arc, entry in sorted(arcs.items()) if entry.get("left_out")]
        except (KeyError, TypeError, IndexError, AttributeError, ValueError) as error:
            raise ReportError(f"the refinement of {cell} is garbled ({type(error).__name__}: {error})") from None
        rows.append([cell, len(arcs), len(added), sum(len(entry["added"]) for entry in added), new_rows, before,
                     after, f"{largest['written'][0]} x {largest['written'][1]}"])
    lines = (["Once the shift tables exist, a simulated point off the written grid (a dense node, or a one-third or "
              "two-thirds point of a dense cell) adds a coordinate where the %aging read from the tables misses its "
              "own by more than 0.4 pp at any shared run and direct level, and where its fresh delay reaches the "
              "floor. A new row or column is a third point's own slew or load, simulated in one more fresh session. "
              "Grid points are summed over the cell's timing groups.", ""]
             + markdown_table(["Cell", "Timing groups", "Grown", "Coordinates added", "New dense rows or columns",
                               "Grid points before", "Grid points after", "Largest grid"], rows))
    if gone:
        lines += ["", "These timing groups would pass the written grid's 14 x 14, so the run left them out of the "
                  "vector and factor libraries of every vector that stresses a device and their cells out of every "
                  "aged library, each with its worst miss:", ""]
        lines += [f"- {cell} {arc}: {reason}" for cell, arc, reason in gone]
    else:
        lines += ["", "No timing group's grid would pass 14 x 14, so the refinement left nothing out."]
    return lines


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
