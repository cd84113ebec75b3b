from .common import ReportError, markdown_table, stage_rows

RANKING_TITLE = "# Ranking against inv_1\n"


def ranking_heading(set_name: str) -> str:
    return f"## {set_name} set"


def ranking(found, set_name: str, made_by: str, picture: str, histogram_level: float,
            summary: dict | None = None) -> str:
    """One set's section of reports/ranking.md: the ranking at each level, the histogram and the stage times."""
    from .. import rank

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
