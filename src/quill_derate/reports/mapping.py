import json
from pathlib import Path

from .common import ReportError, markdown_table, with_section

MAPPING_TITLE = "# Mapping an adder with the written libraries"
SECTIONS = ("passed", "problems", "libraries", "mapped", "read_in_sta", "timed", "left_out")


def mapping_heading(set_name: str) -> str:
    return f"## {set_name} set"


def load_mapping(build: Path) -> dict:
    path = Path(build) / "mapping.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: no mapping check to read ({error})") from None
    if not isinstance(record, dict):
        raise ReportError(f"{path}: not a mapping record")
    missing = [name for name in SECTIONS if name not in record]
    if missing:
        raise ReportError(f"{path}: no section {missing[0]}")
    if "fresh" not in record["timed"]:
        raise ReportError(f"{path}: the adder was not timed on the fresh library")
    return record


def cells_text(cells: dict) -> str:
    return ", ".join(f"{count} {name}" for name, count in cells.items())


def arrival_rows(record: dict) -> list:
    fresh = record["timed"]["fresh"]["arrival_ns"]
    rows = []
    for label, timed in record["timed"].items():
        loss = "" if label == "fresh" else f"{100 * (timed['arrival_ns'] - fresh) / fresh:+.2f}"
        rows.append([label, f"{timed['arrival_ns']:.4f}", loss, f"{timed['summed_ns']:.4f}",
                     f"{timed['error_pct']:+.3f}"])
    return rows


def stage_rows(timed: dict) -> list:
    rows = []
    for stage in timed["stages"]:
        mark = " (extrapolated)" if stage["extrapolated"] else ""
        rows.append([stage["instance"], stage["cell"], f"{stage['from']} to {stage['to']}",
                     f"cell_{stage['edge']}", f"{stage['slew_ns']:.4f}", f"{1000 * stage['load_pf']:.3f}",
                     f"{1000 * stage['sta_ns']:.2f}", f"{1000 * stage['table_ns']:.2f}{mark}"])
    return rows


def mapping_section(set_name: str, record: dict, made_by: str) -> str:
    mapped, timed = record["mapped"], record["timed"]
    verdict = "passed" if record["passed"] else "failed"
    lines = [mapping_heading(set_name), "",
             f"Written by `quill-derate report --mapping` from `quill-derate check mapping` on the build of "
             f"{made_by}. The check {verdict}: Yosys mapped the adder with {len(mapped)} of the "
             f"{len(record['libraries'])} libraries the run wrote, and OpenSTA read with no warning the "
             f"{len(record['read_in_sta'])} that signoff does not read (the factor libraries and the validation's "
             "vector and factor libraries).", ""]
    if record["left_out"]:
        lines += ["The aged libraries below leave out cells of the fresh library, and the pending list names each "
                  "of those cells, so the check neither mapped the adder with these libraries nor timed it on them. "
                  "The reasons are those of build/omitted.txt.", ""]
        lines += markdown_table(["Library", "Cell left out", "Reasons"],
                                [[label, cell, "; ".join(reasons)] for label, cells in record["left_out"].items()
                                 for cell, reasons in cells.items()])
        lines.append("")
    if record["passed"]:
        lines += ["Yosys and ABC printed no warning or error beyond ABC's note on a combinational network and, for "
                  "a library with multi-output cells, its note on them.", ""]
    if record["problems"]:
        lines += ["Problems:", ""] + [f"- {problem}" for problem in record["problems"]] + [""]

    lines += ["### Cells of each mapping", ""]
    lines += markdown_table(["Library", "Cells", "By type"],
                            [[label, sum(entry["cells"].values()), cells_text(entry["cells"])]
                             for label, entry in mapped.items()])
    lines += ["", "### The adder in OpenSTA", "",
              f"The netlist mapped with the fresh library is timed on the fresh library and on the aged library "
              f"of each level. The arrival is that of the worst path to `{timed['fresh']['end']}`, the loss is "
              "its increase against fresh, and the sum is the same path read again from the library's tables.", ""]
    lines += markdown_table(["Library", "Arrival (ns)", "Loss (%)", "Summed from the tables (ns)", "Error (%)"],
                            arrival_rows(record))
    fresh = timed["fresh"]
    lines += ["", "### The fresh path stage by stage", "",
              f"From `{fresh['start']}` to `{fresh['end']}`. Slew and load are OpenSTA's, the table delay is "
              f"read at them by bilinear interpolation, and the wires and the input delay add "
              f"{1000 * (fresh['wires_ns'] + fresh['external_ns']):.2f} ps.", ""]
    lines += markdown_table(["Instance", "Cell", "Arc", "Table", "Slew (ns)", "Load (fF)", "OpenSTA (ps)",
                             "Table (ps)"], stage_rows(fresh))
    lines.append("")
    return "\n".join(lines) + "\n"


def mapping(text: str | None, set_name: str, record: dict, made_by: str) -> str:
    """reports/mapping.md with the set's section written again and the other set's section kept."""
    page = text if text else MAPPING_TITLE + "\n"
    return with_section(page, mapping_heading(set_name), mapping_section(set_name, record, made_by))
